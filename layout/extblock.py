"""Add the EXTBlock layer over every rppd body of a GDS written by Magic, in place."""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    enclosure = int(round(ENCLOSURE_UM / layout.dbu))

    # Each cell that draws an rppd body gets EXTBlock 0.18 um around the
    # body and its contact heads, as the kit's PCell draws it. What is
    # already there is not drawn twice, so a second run changes nothing.
    resistors = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        poly = (db.Region(cell.shapes(gatpoly)) + bodies).merged().interacting(bodies)
        wanted = poly.sized(enclosure)
        present = db.Region(cell.shapes(extblock))
        missing = wanted - present
        if not missing.is_empty():
            cell.shapes(extblock).insert(missing)
        resistors += 1
    if resistors == 0:
        sys.exit(f"{path}: no rppd body (layer 128/0) found")
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    print(f"{path}: EXTBlock over {resistors} rppd cell(s)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    main(sys.argv[1])
