# TIA layout: Magic draws it from the sized parameters, then KLayout adds EXTBlock.

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/layout/tia.gds: layout/tia.tcl designs/tia/params.tcl layout/extblock.py
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tia.tcl
	$(PYTHON_EXE) layout/extblock.py $@ || { rm -f $@; exit 1; }
