# bharal-sizer

bharal-sizer sizes wideband transimpedance amplifiers (TIAs) for pulsed time-of-flight laser receivers on the IHP SG13G2 open PDK, with its 1.2 V devices sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim. It is written in Tcl (tclsh 8.6, tcllib, tcltest) and drives ngspice, xschem and Magic.

The tool's first part builds gm/ID tables of sg13_lv_nmos and sg13_lv_pmos with ngspice, one file per corner under build/tables/, and looks devices up in them by VGS, gm/ID or current density (lib/bharal/tables.tcl). reports/tables.md says how the tables are made and what they show.

Its second part holds the sizing equations (lib/bharal/equations.tcl) and a small-signal solver of the TIA's differential half circuit (lib/bharal/smallsignal.tcl). reports/equations.md gives each equation with its source and the ngspice runs that check it.

The first block is a fully differential shunt-feedback TIA with a Cherry-Hooper core amplifier. In this first cut its sizes are chosen from the plan's budget and set in designs/tia/params.tcl. From that file the tool writes the schematic (xschem/tia.sch), the netlist (netlist/tia.spice) and the layout (build/layout/tia.gds, from the Magic generator layout/tia.tcl). The benches in benches/tia/ measure it in ngspice.

## Set-up

The project needs these tools on the PATH, with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk):

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the tool and its tests |
| ngspice | benches |
| xschem 3.4 | schematic and netlist |
| Magic 8.3 | layout |
| KLayout's Python module (`$PYTHON_EXE`) | adds EXTBlock over rppd bodies in the GDS |
| gnuplot | the gm/ID charts in doc/figures/ |
| `signoff` | sign-off: DRC, LVS, extraction and the specification's rows on the extracted netlist |

`.ci/run` installs what is missing with apt-get and runs the tests.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: writes the TIA's schematic, netlist and layout, and runs the typical-corner benches on the schematic |
| `make check` | the test command: the tcltest suite, the netlist and layout from source, and `signoff run signoff/tia.toml` whole; it prints signoff/pending and ends with a line `N passed, N failed` for the tests |
| `make tables` | gm/ID tables of both devices for the five corners and three temperatures, in build/tables/ |
| `make figures` | the tt table and its gm/ID charts in doc/figures/ |
| `bin/bharal crosscheck` | the tt table in build/tables/ against a second simulation of a single transistor. `make check` runs the same check on a tt table that its test builds |
| `bin/bharal solve tia [--corner C] [--temp T] [--values FILE]` | the half-circuit solver on the schematic's operating point (benches/tia/op.sp), beside the ac and noise benches on the same netlist, and beside signoff's spec/values.csv when given |

`make netlist`, `make layout` and `make signoff` run one step each. `make short-table` writes the unit tests' short table, tests/cases/tables_short_tt.tsv.

## Sign-off

`signoff` is a tool that the project needs. It judges the extracted layout against the specification in signoff/tia.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not met or not built yet.
