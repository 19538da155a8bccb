# bharal-sizer: sized TIA, its views and its sign-off.

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= python3
export PYTHON_EXE

BLOCKS := tia
BENCHES := ac noise startup powerdown walk jitter offset

# Tests that fail and stay in as listed misses, as FILE:TEST. make check runs them apart, prints
# their results and does not fail on them.
LISTED_MISSES := devices.test:devices-simulation-wide-2 size_simulation.test:size-simulation-peaking

.PHONY: all size predict predict-extracted timing characterise netlist schematic layout wide-space layout-sweep benches tables short-table figures tests check signoff listed-misses pending clean

all: size netlist layout benches

# SIZING
# The sizer rewrites designs/tia/params.tcl from the specification and the tables.
size: build/tables/tt.tsv
	bin/bharal size tia

# The prediction check of the committed design against the benches on its schematic, and against
# those on signoff's extracted netlist of its last run.
predict: netlist/tia.spice
	bin/bharal predict tia

predict-extracted:
	bin/bharal predict tia --extracted

# The tables of reports/tia/timing.md and its plot, from signoff's last run.
timing: netlist/tia.spice
	tclsh reports/tia/timing.tcl

# The characterisation of reports/tia/characterisation.md on signoff's extracted netlist of its last
# run, or on the schematic when there is none, with JOBS runs side by side (all cores by default).
characterise: netlist/tia.spice
	bin/bharal characterise tia $(if $(JOBS),--jobs $(JOBS))

# SCHEMATIC AND NETLIST
netlist: netlist/tia.spice

schematic: netlist

netlist/tia.spice xschem/tia.sch: xschem/templates/tia.sch designs/tia/params.tcl lib/bharal/schematic.tcl
	bin/bharal schematic tia

# Fresh views for the rebuilt check, written apart from the committed ones.
build/views/netlist/tia.spice: xschem/templates/tia.sch designs/tia/params.tcl lib/bharal/schematic.tcl
	bin/bharal schematic tia --out build/views

# LAYOUT
include layout/layout.mk

layout: build/layout/tia.gds

# Space beside wide lines, which signoff's DRC does not see between two wide lines.
wide-space: build/layout/tia.gds
	$(PYTHON_EXE) layout/wide_space.py build/layout/tia.gds

# The committed design and each tests/cases/layout_variant_*.tcl through DRC, LVS and the space
# beside wide lines, each in a copy of the project under build/sweep.
layout-sweep:
	bash layout/sweep.sh

# GM/ID TABLES
tables:
	bin/bharal tables

build/tables/tt.tsv: lib/bharal/tables.tcl
	bin/bharal tables

# The unit tests' short table, written by the driver on a coarse grid.
short-table:
	bin/bharal tables --corner tt --lengths 0.13,0.5 --temps 27,85 --vgs-step 0.1 --out build/tables-short
	cp build/tables-short/tt.tsv tests/cases/tables_short_tt.tsv

# gm/ID charts of the tt table.
figures:
	bin/bharal tables --corner tt
	gnuplot -e "table='build/tables/tt.tsv'" doc/figures/gmid.gp

# TYPICAL BENCHES ON THE SCHEMATIC
benches: netlist
	@for bench in $(BENCHES); do \
	    echo "== $$bench"; \
	    signoff sim signoff/tia.toml $$bench --schematic --corner tt || exit 1; \
	done

# TESTS AND SIGN-OFF
tests:
	@mkdir -p build
	tclsh tests/all.tcl

signoff: build/views/netlist/tia.spice build/layout/tia.gds
	signoff run signoff/tia.toml

listed-misses:
	@echo "== listed misses, run apart and not gating"
	@for miss in $(LISTED_MISSES); do \
	    tclsh tests/$${miss%%:*} -constraints listedMiss -match $${miss#*:} 2>&1 || true; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check:
	@mkdir -p build
	@status=0; \
	bin/bharal tables || status=1; \
	tclsh tests/all.tcl > build/tests.txt 2>&1 || status=1; \
	cat build/tests.txt; \
	$(MAKE) --no-print-directory listed-misses; \
	$(MAKE) --no-print-directory build/views/netlist/tia.spice build/layout/tia.gds || status=1; \
	$(MAKE) --no-print-directory wide-space || status=1; \
	bin/bharal predict tia || status=1; \
	signoff run signoff/tia.toml || status=1; \
	$(MAKE) --no-print-directory pending; \
	awk '/^all.tcl:/ { total = $$3; passed = $$5; failed = $$9 } END { if (total == "") { print "0 passed, 1 failed (no test summary)"; exit 1 } print passed " passed, " failed " failed" }' build/tests.txt || status=1; \
	exit $$status

clean:
	rm -rf build
