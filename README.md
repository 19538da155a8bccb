# bharal-sizer

bharal-sizer sizes wideband transimpedance amplifiers (TIAs) for pulsed time-of-flight laser receivers on the IHP SG13G2 open PDK, with its 1.2 V devices sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim. It is written in Tcl (tclsh 8.6, tcllib, tcltest) and drives ngspice, xschem and Magic.

The tool's first part builds gm/ID tables of sg13_lv_nmos and sg13_lv_pmos with ngspice, one file per corner under build/tables/, and looks devices up in them by VGS, gm/ID or current density (lib/bharal/tables.tcl). reports/tables.md says how the tables are made and what they show.

Its second part holds the sizing equations (lib/bharal/equations.tcl) and a small-signal solver of the TIA's differential half circuit (lib/bharal/smallsignal.tcl). reports/equations.md gives each equation with its source and the ngspice runs that check it.

The first block is a fully differential shunt-feedback TIA with a Cherry-Hooper core amplifier. The sizer (lib/bharal/size_tia.tcl, with its search in lib/bharal/size_search.tcl) reads the specification in signoff/tia.limits.toml and the tables, searches the topology's design space with tcllib's Nelder-Mead, and writes the sizes and its predicted figures at every corner point to designs/tia/params.tcl. Its layout passes (lib/bharal/size_layout.tcl) draw each design with the layout generator, extract its capacitance with Magic, and search again with that wiring until the sizes settle. From that file the tool writes the schematic (xschem/tia.sch), the netlist (netlist/tia.spice) and the layout (build/layout/tia.gds, from the Magic generator layout/tia.tcl). The benches in benches/tia/ measure it in ngspice, and the prediction check holds the sizer's figures against them. reports/tia/sizing.md gives the sized design and its figures, reports/tia/timing.md its pulse shapes, walk and jitter, reports/tia/characterisation.md its figures over corners, crossed passive corners and the input pair's mismatch, and reports/tia/first_cut.md the hand-sized first cut that it replaced.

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
| `make` | the main job: sizes the TIA, writes its schematic, netlist and layout, and runs the typical-corner benches on the schematic |
| `make check` | the test command: the gm/ID tables, the tcltest suite, the netlist and layout from source, the space beside wide lines in the layout (`make wide-space`), the prediction check, and `signoff run signoff/tia.toml` whole; it prints signoff/pending and ends with a line `N passed, N failed` for the tests |
| `bin/bharal size tia [--limits FILE] [--cin PF] [--out DIR] [--tables DIR] [--no-layout]` | sizes the TIA from a specification and a source capacitance per input (ours by default) and writes designs/tia/params.tcl, or with `--out` a params.tcl, a schematic and a netlist in DIR; it refuses a specification it cannot meet, with the binding row, the point, the best figure, and there the transimpedance limit and the gain-limited bandwidth, and prints a stretch row that it misses as missed. Where the specification has a walk row, it searches once more with the walk as a target and prints what that costs in supply current. Its layout passes need Magic and keep their drawings and extractions in build/size/layout/, one folder for each set of sizes and each state of the generator. `--no-layout` sizes with a fixed wiring estimate instead |
| `bin/bharal predict tia [--params FILE] [--netlist FILE] [--pending FILE] [--tables DIR] [--jobs N] [--points P] [--extracted]` | forms the predictions afresh from the sizes in the params file and the tables in build/tables/, and holds them against the ac, noise, startup and walk benches at the corner points of the specification that the params file names (with `--extracted`, on signoff's extracted netlist of its last run, build/signoff/tia/netlists/tia.spice, with the wiring that the params file writes); a figure more than 30 % off, or one that cannot be formed, is a miss, and each miss must stand in signoff/pending. It also prints where the fresh predictions differ from those that the params file writes, and each row of the specification at its worst on the schematic, with the powerdown bench, and fails on a binding row that the schematic misses |
| `bin/bharal pulses [--check]` | writes the Gaussian current pulses of benches/tia/walk.sp and pulse.sp as PWL sources, and the pulse train of benches/tia/jitter.sp as a closed form of time, from lib/bharal/pulses.tcl, or with `--check` fails where a committed deck differs |
| `bin/bharal characterise tia [--jobs N] [--schematic] [--report]` | runs every TIA bench (ac, noise, pulse, walk, jitter, startup, powerdown, offset) at the 15 corner points, the offset bench over seeds 1 to 40 with the input pair alone mismatched at the five corners, the jitter bench with trnoise at tt, 27 C, and the ac and noise benches over the crossed MOS, rppd and cap_cmim corners, side by side on N jobs (all cores by default). It runs on signoff's extracted netlist of its last run, or on the schematic when there is none or with `--schematic`, and says which. It writes the tables to build/characterise/tia/tables.md and the plots to doc/figures/, and fails on a failed run, on a Monte Carlo sigma too far from its hand calculation, or on a trnoise jitter outside the trrandom one's statistical error (reports/tia/characterisation.md gives both limits). `--report` writes the tables and plots again from the last run's results |
| `make tables` | gm/ID tables of both devices for the five corners and three temperatures, in build/tables/ |
| `make figures` | the tt table and its gm/ID charts in doc/figures/ |
| `bin/bharal crosscheck` | the tt table in build/tables/ against a second simulation of a single transistor. `make check` runs the same check on a tt table that its test builds |
| `bin/bharal solve tia [--corner C] [--temp T] [--values FILE]` | the half-circuit solver on the schematic's operating point (benches/tia/op.sp), beside the ac and noise benches on the same netlist, and beside signoff's spec/values.csv when given |

`make size`, `make netlist`, `make layout`, `make predict` and `make signoff` run one step each, and `make predict-extracted` runs the prediction check with `--extracted` after a sign-off. `make layout-sweep` draws the committed design and each tests/cases/layout_variant_*.tcl and runs signoff's DRC and LVS and layout/wide_space.py on each, in copies of the project under build/sweep/. `make short-table` writes the unit tests' short table, tests/cases/tables_short_tt.tsv. `make timing` prints the tables of reports/tia/timing.md from signoff's last run and draws its plot. `make characterise` runs the characterisation of reports/tia/characterisation.md, with `JOBS=N` runs side by side. It is not part of `make check`.

## Sign-off

`signoff` is a tool that the project needs. It judges the extracted layout against the specification in signoff/tia.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not met or not built yet.

Signoff's DRC runs the kit's KLayout deck. That deck checks the space beside wide lines (M1.e, M1.f and M2.e to M5.f) from the metal to its own wide part, which reports nothing where both lines are wide. layout/wide_space.py checks these rules on Metal1 to Metal5 with the values that the deck reads, and `make check` fails on a violation in the layout.
