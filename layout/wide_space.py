"""Space beside wide lines of Metal1 to Metal5 (rules M1.e, M1.f, Mn.e and Mn.f) in a GDS."""
import json
import os
import sys

import klayout.db as db

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}


class Unreadable(Exception):
    pass


# RULES FROM THE KIT
# Each rule as {name, layer, space, width, run} in um, from the values that the kit's KLayout
# deck reads, so that no figure of the kit is copied here.
def rules():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.environ.get("PDK", "ihp-sg13g2")
    path = os.path.join(root, kit, "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    try:
        with open(path) as channel:
            values = json.load(channel)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as problem:
        raise Unreadable(f"cannot read the kit's rule values {path}: {problem}")
    found = []
    for layer, (number, datatype) in METALS.items():
        prefix = "M1" if layer == "Metal1" else "Mn"
        short = "M1" if layer == "Metal1" else f"M{layer[-1]}"
        for letter in ("e", "f"):
            key = f"{prefix}_{letter}"
            try:
                space, width, run = (float(values[k]) for k in (key, key + "_w", key + "_cr"))
            except (KeyError, TypeError, ValueError):
                raise Unreadable(f"the kit's rule values {path} lack {key}, {key}_w or {key}_cr")
            found.append({"name": f"{short}.{letter}", "layer": (number, datatype),
                          "space": space, "width": width, "run": run})
    return found


# PARALLEL RUN OF TWO EDGES
def run_length(a, b):
    if a.dx() == 0:
        low = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
        high = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
    else:
        low = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
        high = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
    return high - low


# ONE RULE
# The kit's deck checks the space from the metal to its wide part with a two-layer separation,
# which reports nothing where both lines are wide. We take every space on the metal instead and
# keep those where one side, on its wide part alone, runs along the other for more than the run.
# A close pair with a slanted side fails the check, since its run is not measured here.
def violations(top, dbu, rule):
    metal = db.Region(top.begin_shapes_rec(top.layout().layer(*rule["layer"])))
    metal.merge()
    half = round(rule["width"] / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    wide_edges = metal.edges() & wide.edges()
    run = round(rule["run"] / dbu)
    pairs = metal.space_check(round(rule["space"] / dbu), False, db.Metrics.Euclidian, None, run + 1, None)
    found = []
    for pair in pairs.each():
        longest = 0
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            if side.dx() != 0 and side.dy() != 0:
                centre = pair.bbox().center()
                raise Unreadable(f"{rule['name']}: a slanted edge at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) "
                                 f"lies closer than {rule['space']:g} um to another, and its run is not measured")
            for part in (db.Edges([side]) & wide_edges).each():
                longest = max(longest, run_length(part, other))
        if longest > run:
            centre = pair.bbox().center()
            found.append((centre.x * dbu, centre.y * dbu, pair.distance() * dbu, longest * dbu))
    return sorted(found)


def main(path):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise Unreadable(f"{path}: cannot be read as a layout: {problem}")
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells, where one is checked")
    top = layout.cell(tops[0])

    # Some metal must be there
    # A GDS with none on any of the five layers is a wrong layer map or a broken drawing.
    if all(db.Region(top.begin_shapes_rec(layout.layer(*layer))).is_empty() for layer in METALS.values()):
        raise Unreadable(f"{path}: no shape on Metal1 to Metal5")

    # CHECK
    count = 0
    checked = rules()
    for rule in checked:
        for x, y, space, run in violations(top, layout.dbu, rule):
            print(f"{rule['name']}: {space:.3f} um at ({x:.3f}, {y:.3f}) over a run of {run:.3f} um, "
                  f"against at least {rule['space']:g} um beside a line wider than {rule['width']:g} um "
                  f"over a run of more than {rule['run']:g} um")
            count += 1
    names = ", ".join(rule["name"] for rule in checked)
    if count:
        print(f"wide_space: {path}: {count} violations of {names}")
        return 1
    print(f"wide_space: {path}: no violation of {names}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: wide_space.py GDS")
    try:
        sys.exit(main(sys.argv[1]))
    except Unreadable as problem:
        print(f"wide_space: {problem}", file=sys.stderr)
        sys.exit(2)
