# TIA sizing

The TIA in designs/tia/params.tcl is the sizer's output. `bin/bharal size tia` reads the specification in signoff/tia.limits.toml, the gm/ID tables in build/tables/ and the sizing equations, searches the design space, and then takes layout passes: it draws each design with layout/tia.tcl, extracts its capacitance with Magic and searches again with that wiring until the sizes settle. It writes the sizes, the wiring of its last pass and its predicted figures at the 15 corner points. This note gives how the sizer searches, its layout passes, the sized design, its predictions against ngspice on the schematic and after extraction, four other specifications of our own, the layout sweep, the planted fault gmid_wl_swapped and the sizer's time.

## The runs

Unless a section names another run, the figures come from the `.ci/run` on a clean clone of commit e06107f with an empty HOME, held to six cores (`taskset -c 0,1,4-7`) of the 8-core machine. The design at that commit is the one committed now. `.ci/run` calls `make check`, which builds the tables, runs the tcltest suite, writes the netlist and the layout, checks the space beside wide lines, runs `bin/bharal predict tia`, and then `signoff run signoff/tia.toml` (signoff 1.6c). Signoff's extraction takes wire resistance and capacitance. The run had 1114 tests passed and none failed, with the two listed misses run apart, and the sign-off verdict was SIGNOFF PASS.

Our specification's layout passes, the ac bench on the sizer's extraction and the sizer's figures at ss, 85 C come from the sizing run, one run of `bin/bharal size tia` with the code of e06107f and the built tables. The sizer's time and the other specifications come from the timing runs: `bin/bharal size tia` for each specification, one after another, in a clean copy of the project with the code of commit 8c99142 and the built tables, on the otherwise idle machine (load average 0.53 before them). For the two 1 pF specifications, one run of `bin/bharal size tia` and one with `--no-layout` for each at commit baf7b4f write the same sizes as the timing runs, and the layout-aware runs print the same passes, fits and ac bench figures. An XOR in KLayout of the drawings of these four designs by the generators of 8c99142 and baf7b4f is empty.

## How the sizer searches

The sizer sizes the topology of the plan. It checks every design with the half-circuit solver of lib/bharal/smallsignal.tcl on device figures from the tables (lib/bharal/devices.tcl), and takes the least supply current at ff, 85 C that meets every binding row with its margin.

- **Fixed parts.** The tails and the bias diode run at gm/ID 12 at tt, 27 C, and they, the header and the power-down buffer are 0.13 um long (design review R5). MB is 8 um in two fingers, and RB sets the reference current from the diode's VGS. The bias line depends on these alone, so the search solves it once at each of its points.
- **Variables.** lib/bharal/size_search.tcl searches eleven variables in a unit cube: the input pair's current per side (0.03 to 6 mA, on a log scale), the gm/ID of the input pair (7 to 20) and of the core pair (7 to 18), the lengths of the input, core and feedback pairs (0.13 to 0.5 um, interpolated between the tables' lengths), the core and feedback pairs' currents over the input pair's (0.15 to 6 and 0.01 to 0.5), the drop across RL1 (0.1 to 0.65 V), the drop across RL2, and the loads' width per mA (1.5 to 6 um). The drop across RL2 runs over the output window at ss, -40 C, from outputs at 0.95 V to outputs at 0.85 V (design review R13).
- **RF.** Each design takes the RF that puts its lower transimpedance of ff, -40 C and ff, 85 C on the target, in a few steps.
- **Score.** A design scores its supply current at ff, 85 C over the limit, plus ten times the sum of its shortfalls: bandwidth at ss, 85 C, noise at ff, 85 C, peaking at ss, 85 C, ss, -40 C and ff, -40 C where the limits give the stretch row, the walk at ss, 85 C where the search holds it (below), and headroom. Headroom asks at each of the search's points for 0.265 V across every tail (the acceptance's 0.25 V and 15 mV for the layout's grid), both pairs in saturation, and the outputs 5 mV inside the window at ss, -40 C, since the layout's grid moves them by a few mV. The targets are the limits with the sizer's margins (transimpedance 10 %, bandwidth 20 %, noise 20 %, peaking 70 % of the stretch row), and the search aims 2 % further, 10 % for peaking.
- **Walk.** Where the limits hold a walk row, the first sizing searches twice: without the walk's target, then with it. The walk's target is the amplifier's own walk, the walk less the 264.7 ps that the Gaussian input walks alone, with the margin of 20 % taken on the row's 35.3 ps left to the amplifier, so 292.9 ps, and the search aims 2 % further. Its shortfall is read at ss, 85 C from the half circuit's response to the walk bench's pulses (lib/bharal/pulses.tcl). The second design stands, and the layout passes keep the target, only where it meets the walk row with its margin. Otherwise the first stands, and the sizer prints what the second bought. reports/tia/timing.md gives the walk and its cost.
- **Search.** The first search tries three shapes at five input-pair currents and starts from the one of least score. From there it runs tcllib's math::optimize::nelderMead twice, with first steps of 0.3 and 0.15 in the unit cube, each in two passes of 150 iterations. Each layout pass then searches again from the last design with one run of first step 0.05, so that it follows the change of wiring rather than land on another of the many designs of nearly equal current. The search keeps the best design that meets every target, or where none does, the best that meets the binding rows' targets, since a stretch row never refuses.
- **Acceptance.** The sizer puts the best design on the layout's grid (fingers of 0.1 um steps, lengths to 0.01 um, resistors to 0.05 um), predicts every figure at all 15 points, and accepts it only if each binding row meets its margin at its worst point. A row short of its margin moves RF or the input pair's current, by count. It then checks every tail at 0.25 V and both pairs in saturation at all 15 points. A point that misses joins the search's points for a second search. What still misses refuses the sizing. A stretch row that misses is printed as missed, and the sizing stands (tests/size_simulation.test, size-simulation-stretch-miss).
- **Refusal.** Where no design of the search meets the binding rows' targets, the sizer names the binding row that fell shortest in the design nearest to meeting them, its point and its best figure. At that point it gives that design's transimpedance limit A0 fA / (2 pi CT f3dB^2) against its own transimpedance per side, and its gain-limited bandwidth sqrt(2) A0 / (2 pi RF CT) with A0, RF and CT.

The half circuit holds rppd's capacitance to the substrate at both ends of RL1, RL2 and RF, from the kit's subcircuit rppd. The start-up prediction follows the bias line's charge and then the inputs' fall from the supply through RF in series with RL2.

## Layout passes

lib/bharal/size_layout.tcl folds the layout into the acceptance (design review R17 to R21).

- **Drawing and extraction.** The first search takes a fixed wiring estimate of 9, 24 and 10 fF at the input, X and the output, from one extraction of an earlier design. Each pass then draws the last design with layout/tia.tcl, and in the same Magic session extracts a flat copy of it for capacitance only, with every coupling and without wire resistance. It draws a twin one finger step wider in every signal device too (4 fingers for M1/M2, 2 for M3/M4, 1 for M5/M6). Extracted in the cell hierarchy, Magic finds none of the seven rppd resistors, so the flat copy is needed. Each drawing is kept in build/size/layout/ under the MD5 sum of the parameter file that the generator reads and of the generator. None of it is committed, and signoff's extraction remains the sign-off.
- **Nets.** The layout labels only its ports. The sizer names XN, XP, the three tails and VBN from the devices around them, and fails where a net of the signal path is missing (tests/size_layout.test).
- **Folding.** Each capacitor between two nets becomes a capacitor of the half circuit, averaged over the two sides. A net that is neither an input, an X node nor an output (the tails, the supplies, the bias) is AC ground in differential mode. A capacitor between a node and its partner counts twice to ground. The half circuit keeps every coupling between the inputs, the X nodes and the outputs of both sides.
- **Fit.** From the design and its twin, the sizer fits capacitance per um of the devices on each node (M1 at the input, M1, M3 and M6 at X, M3 and M5 at the output) plus a wire part. The next search sees what width costs. A slope below zero counts as zero.
- **Settling.** The passes stop when no width moves by more than one finger step of its device, no resistor's width by more than 0.5 um and no length by more than 5 %, within 4 passes. A sizing that does not settle refuses, and a generator that fails refuses with the pass.
- **Final acceptance.** The settled design is drawn once more with its twin, and its predictions take its own fit. At ss and ff, -40 C, the points of most peaking, the sizer runs the ac bench on its own extraction, with its nets named and each MOS device at pre_layout=0 as signoff's extracted netlist has it. The bench's transimpedance, bandwidth and peaking stand for the half circuit's at those points.

Our specification's passes, from the sizer's printout in the sizing run. Each row gives the extraction of the design that the pass starts from, and the supply current of the design that its search finds.

| pass | input (fF) | X (fF) | output (fF) | supply at ff, 85 C (mA) | sizes moved by more than a step |
|---|---|---|---|---|---|
| 1 | 6.3 | 25.1 | 8.2 | 1.025 | M1/M2 27.2/0.14 to 30.4/0.13 um, M3/M4 14.8/0.14 to 14/0.13 um |
| 2 | 6.3 | 26.5 | 8.2 | 1.036 | none |

The final fit puts 26.3 fF on X, all of it wire, and 6.3 and 8.3 fF on the input and the output with slopes of 0.080 and 0.167 fF per um. The couplings are 2.28 fF from X to its own output, 0.84 fF to the other output, 1.04 fF from the input to X and 0.40 fF to the other X.

The ac bench on the sizer's extraction against the half circuit with the fitted wiring, in the sizing run:

| point | transimpedance (kOhm), predicted / bench | bandwidth (MHz), predicted / bench | peaking (dB), predicted / bench |
|---|---|---|---|
| ff, -40 C | 3.402 / 3.461 | 1303 / 1386 | 0.232 / 0.601 |
| ss, -40 C | 4.087 / 4.169 | 1024 / 1094 | 0.177 / 0.591 |

The half circuit still reads peaking 0.37 and 0.41 dB low against the bench with the same wiring (design review R18). tests/size_simulation.test, size-simulation-ours-layout, holds it within 0.6 dB. In the CI run at 3dc3467, on the design of that commit, the bench still ran with the kit's pre-layout default and read 0.795 and 0.787 dB. That default adds gate overlap and fringe for wiring that the extraction holds itself, so we now set pre_layout=0.

**Against signoff's extraction of the same layout.** reports/tia/wiring_totals.tcl folds both netlists into the half circuit's nodes. Signoff's netlist is the one of the CI run. The node totals agree within 0.01 fF (design review R19):

| node of the half circuit | sizer's C-only extraction (fF) | signoff's extracted netlist (fF) |
|---|---|---|
| input to ground | 6.28 | 6.28 |
| X to ground | 26.25 | 26.24 |
| output to ground | 8.32 | 8.32 |
| input to the other X | 0.40 | 0.40 |
| input to the other output | 0.26 | 0.26 |
| input to X | 1.04 | 1.04 |
| input to the output | 0.01 | 0.01 |
| X to the other output | 0.84 | 0.84 |
| X to its own output | 2.28 | 2.28 |

Signoff read 0.547 and 0.546 dB of peaking at ff and ss, -40 C, and 1348 and 1071 MHz, against 0.601 and 0.591 dB and 1386 and 1094 MHz on the sizer's extraction. The capacitance is equal and both netlists hold their MOS devices at pre_layout=0, so what remains between them is mainly signoff's 561 wire resistors, about 0.05 dB of peaking. We did not run signoff's netlist without its resistors.

## Sizes

| part | devices | size |
|---|---|---|
| input pair | M1, M2 | 29.6/0.13 um each, 8 fingers of 3.7 um |
| Cherry-Hooper pair | M3, M4 | 14.4/0.13 um, 4 fingers |
| active feedback pair | M5, M6 | 0.5/0.18 um |
| tails | M7, M8, M9 | 39 um in 10 fingers, 30.4 um in 8 fingers, 1.3 um, all 0.13 um long |
| bias | MB, RB | 8/0.13 um diode in 2 fingers, rppd 1 x 23.6 um |
| loads | RL1P/N, RL2P/N | rppd 1 x 5.4 um, 1 x 8.15 um |
| feedback | RFP, RFN | rppd 1 x 8.55 um |
| VBN decoupling | CB | cap_cmim 10 x 10 um |
| power-down | MPD, MDN, buffer | as the first cut |

The layout is 3335 um^2 in the CI run's sign-off. The design that the sizer of 59d3078 sized with the fixed estimate was 3402 um^2.

## Predictions against the benches

`bin/bharal predict tia` forms the predictions afresh from the sizes in params.tcl, the tables and the sizer's equations, at the points of the specification that params.tcl names. It runs the ac, noise, startup and powerdown benches on netlist/tia.spice at those points and compares transimpedance, bandwidth, noise and settling, and it prints each row of the specification at its worst on the schematic. In the CI run it took 14.2 s on 6 jobs, all 75 figures were within 30 %, the fresh predictions equalled those written, and every binding row was met on the schematic. Each cell is predicted / simulated (error), regrouped by point from the command's table with reports/tia/predictions.tcl. The fifth figure is the amplifier's own walk, the walk bench's walk less the Gaussian's own (reports/tia/timing.md, section Prediction check).

| point | transimpedance (kOhm) | bandwidth (MHz) | input noise (nA) | settling (ns) | amplifier's own walk (ps) |
|---|---|---|---|---|---|
| tt, -40 C | 3.711 / 3.784 (-1.91 %) | 1077 / 1200 (-10.21 %) | 188.5 / 198 (-4.82 %) | 6.361 / 6.759 (-5.89 %) | 43.37 / 41.87 (+3.58 %) |
| tt, 27 C | 3.699 / 3.759 (-1.59 %) | 986.8 / 1092 (-9.59 %) | 204.8 / 213.6 (-4.10 %) | 6.553 / 7.003 (-6.43 %) | 44.27 / 42.87 (+3.28 %) |
| tt, 85 C | 3.685 / 3.735 (-1.35 %) | 896.9 / 987.1 (-9.13 %) | 214.8 / 222.5 (-3.47 %) | 6.776 / 7.261 (-6.68 %) | 45.46 / 44.1 (+3.08 %) |
| ff, -40 C | 3.402 / 3.461 (-1.70 %) | 1295 / 1428 (-9.32 %) | 201.6 / 210.2 (-4.09 %) | 5.936 / 6.346 (-6.46 %) | 37.37 / 35.93 (+4.01 %) |
| ff, 27 C | 3.392 / 3.44 (-1.40 %) | 1185 / 1304 (-9.08 %) | 219 / 227.5 (-3.75 %) | 6.113 / 6.592 (-7.27 %) | 38.44 / 37.05 (+3.76 %) |
| ff, 85 C | 3.378 / 3.418 (-1.18 %) | 1069 / 1175 (-8.98 %) | 229 / 237.3 (-3.48 %) | 6.315 / 6.844 (-7.74 %) | 39.85 / 38.48 (+3.55 %) |
| ss, -40 C | 4.086 / 4.168 (-1.97 %) | 1010 / 1129 (-10.59 %) | 182.1 / 192.2 (-5.28 %) | 6.832 / 7.174 (-4.77 %) | 47.51 / 46.1 (+3.06 %) |
| ss, 27 C | 4.052 / 4.127 (-1.84 %) | 899.3 / 1007 (-10.71 %) | 196.5 / 205.8 (-4.54 %) | 6.973 / 7.397 (-5.73 %) | 48.97 / 47.45 (+3.22 %) |
| ss, 85 C | 4.029 / 4.095 (-1.59 %) | 811.2 / 901.4 (-10.02 %) | 205.4 / 213.3 (-3.69 %) | 7.201 / 7.651 (-5.87 %) | 50.29 / 48.81 (+3.04 %) |
| fs, -40 C | 3.75 / 3.819 (-1.81 %) | 1141 / 1267 (-9.91 %) | 190.9 / 200.2 (-4.63 %) | 6.498 / 6.926 (-6.18 %) | 42.15 / 40.68 (+3.61 %) |
| fs, 27 C | 3.739 / 3.796 (-1.50 %) | 1045 / 1154 (-9.45 %) | 207.1 / 215.8 (-4.00 %) | 6.684 / 7.185 (-6.98 %) | 43.12 / 41.72 (+3.35 %) |
| fs, 85 C | 3.726 / 3.774 (-1.28 %) | 947.2 / 1043 (-9.16 %) | 216.7 / 224.5 (-3.45 %) | 6.909 / 7.456 (-7.34 %) | 44.44 / 43.03 (+3.29 %) |
| sf, -40 C | 3.708 / 3.782 (-1.93 %) | 1076 / 1199 (-10.25 %) | 189.5 / 199.3 (-4.91 %) | 6.259 / 6.606 (-5.26 %) | 43.64 / 42.19 (+3.44 %) |
| sf, 27 C | 3.687 / 3.749 (-1.66 %) | 974.4 / 1080 (-9.80 %) | 205.7 / 214.7 (-4.23 %) | 6.427 / 6.833 (-5.95 %) | 44.77 / 43.37 (+3.22 %) |
| sf, 85 C | 3.669 / 3.721 (-1.41 %) | 881.4 / 971.2 (-9.24 %) | 215.5 / 223.4 (-3.57 %) | 6.635 / 7.078 (-6.27 %) | 46.05 / 44.69 (+3.05 %) |

| figure | worst error | where |
|---|---|---|
| transimpedance | -1.97 % | ss, -40 C |
| bandwidth | -10.71 % | ss, 27 C |
| input noise | -5.28 % | ss, -40 C |
| settling | -7.74 % | ff, 85 C |
| amplifier's own walk | +4.01 % | ff, -40 C |

Every prediction of the first four figures falls on the low side, as for the earlier designs, and every prediction of the own walk on the high side.

The rows on the schematic in the same run:

| row | limit | worst | where |
|---|---|---|---|
| transimpedance | at least 3 kOhm | 3.418 | ff, 85 C |
| bandwidth | at least 700 MHz | 901.4 | ss, 85 C |
| input noise | at most 300 nA | 237.3 | ff, 85 C |
| supply current | at most 10 mA | 1.062 | ff, 85 C |
| settling | at most 300 ns | 7.651 | ss, 85 C |
| power-down current | at most 5 uA | 0.1751 | ff, 85 C |
| walk (stretch, missed) | at most 300 ps | 313.5 | ss, 85 C |
| peaking (stretch) | at most 1 dB | 1.069e-06 | ff, -40 C |

tests/size_simulation.test holds the two currents at ff, 85 C to the ac and powerdown benches on the committed netlist. In the CI run it read 1.036 mA predicted against 1.062 mA (-2.4 %), and 0.1754 uA against 0.1751 uA (+0.2 %).

**After extraction.** `bin/bharal predict tia --extracted` forms transimpedance, bandwidth, peaking and noise from the half circuit with the wiring that params.tcl writes, and runs the benches on signoff's extracted netlist of its last run, without the ac bench's headroom prints, whose internal nets that netlist does not name. We ran it in a copy of the CI run's clone after the CI run, on its extracted netlist, held to two cores. It took 190.8 s on 2 jobs, all 75 figures were within 30 %, and its rows at their worst equal the sign-off's below. In the same form as the schematic's table:

| point | transimpedance (kOhm) | bandwidth (MHz) | input noise (nA) | settling (ns) | amplifier's own walk (ps) |
|---|---|---|---|---|---|
| tt, -40 C | 3.711 / 3.812 (-2.64 %) | 1099 / 1149 (-4.30 %) | 185.5 / 191 (-2.87 %) | 6.361 / 7.062 (-9.93 %) | 54.28 / 54.92 (-1.18 %) |
| tt, 27 C | 3.699 / 3.787 (-2.32 %) | 1024 / 1070 (-4.23 %) | 201.1 / 205.6 (-2.20 %) | 6.553 / 7.307 (-10.32 %) | 55.02 / 55.74 (-1.29 %) |
| tt, 85 C | 3.685 / 3.763 (-2.08 %) | 944.1 / 987.4 (-4.39 %) | 210.1 / 213.6 (-1.61 %) | 6.776 / 7.565 (-10.44 %) | 56.11 / 56.83 (-1.26 %) |
| ff, -40 C | 3.402 / 3.49 (-2.52 %) | 1303 / 1348 (-3.27 %) | 203.1 / 208.4 (-2.53 %) | 5.936 / 6.614 (-10.24 %) | 46.79 / 47.39 (-1.27 %) |
| ff, 27 C | 3.392 / 3.469 (-2.22 %) | 1215 / 1258 (-3.38 %) | 219.7 / 224.6 (-2.21 %) | 6.113 / 6.854 (-10.81 %) | 47.74 / 48.39 (-1.36 %) |
| ff, 85 C | 3.378 / 3.447 (-1.99 %) | 1115 / 1158 (-3.76 %) | 228.5 / 233 (-1.95 %) | 6.315 / 7.099 (-11.05 %) | 49.19 / 49.76 (-1.14 %) |
| ss, -40 C | 4.087 / 4.198 (-2.65 %) | 1024 / 1071 (-4.42 %) | 176.6 / 182 (-2.97 %) | 6.832 / 7.537 (-9.35 %) | 59.89 / 60.87 (-1.61 %) |
| ss, 27 C | 4.052 / 4.157 (-2.52 %) | 931.9 / 982.7 (-5.17 %) | 189.9 / 194.4 (-2.36 %) | 6.973 / 7.758 (-10.12 %) | 61.19 / 62.02 (-1.33 %) |
| ss, 85 C | 4.03 / 4.123 (-2.27 %) | 853.4 / 900.6 (-5.24 %) | 197.9 / 201.1 (-1.56 %) | 7.201 / 8.009 (-10.09 %) | 62.3 / 63.15 (-1.34 %) |
| fs, -40 C | 3.75 / 3.848 (-2.54 %) | 1155 / 1203 (-3.99 %) | 188.8 / 194.2 (-2.78 %) | 6.498 / 7.229 (-10.12 %) | 52.91 / 53.52 (-1.15 %) |
| fs, 27 C | 3.739 / 3.825 (-2.24 %) | 1077 / 1121 (-3.98 %) | 204.2 / 208.8 (-2.18 %) | 6.684 / 7.487 (-10.73 %) | 53.68 / 54.42 (-1.35 %) |
| fs, 85 C | 3.726 / 3.803 (-2.02 %) | 991.2 / 1035 (-4.23 %) | 212.8 / 216.5 (-1.68 %) | 6.909 / 7.755 (-10.92 %) | 54.96 / 55.62 (-1.19 %) |
| sf, -40 C | 3.709 / 3.81 (-2.67 %) | 1096 / 1144 (-4.18 %) | 186.3 / 191.7 (-2.84 %) | 6.259 / 6.921 (-9.56 %) | 54.72 / 55.51 (-1.43 %) |
| sf, 27 C | 3.687 / 3.778 (-2.40 %) | 1012 / 1058 (-4.34 %) | 201.5 / 206.1 (-2.23 %) | 6.427 / 7.142 (-10.02 %) | 55.7 / 56.51 (-1.44 %) |
| sf, 85 C | 3.669 / 3.749 (-2.14 %) | 928.4 / 971.8 (-4.47 %) | 210.3 / 213.8 (-1.63 %) | 6.635 / 7.385 (-10.16 %) | 56.89 / 57.66 (-1.33 %) |

| figure | worst error | where |
|---|---|---|
| transimpedance | -2.67 % | sf, -40 C |
| bandwidth | -5.24 % | ss, 85 C |
| input noise | -2.97 % | ss, -40 C |
| settling | -11.05 % | ff, 85 C |
| amplifier's own walk | -1.61 % | ss, -40 C |

The bandwidth prediction with the wiring is 3.3 to 5.2 % low after extraction, 853.4 against 900.6 MHz at ss, 85 C, where the prediction without wiring is 9.0 to 10.7 % low on the schematic.

## Transimpedance limit and active feedback

At ss, 85 C the sizer's half circuit, without wiring and with RF's input end at AC ground, gives the core a gain A0 of 4.41, a -3 dB frequency fA of 1.82 GHz and an input capacitance CT of 0.565 pF per side. The open-loop bench (benches/tia/openloop.sp) on the committed netlist gives 4.814, 1.796 GHz and 0.5651 pF in the CI run, so the sizer reads A0 8.3 % low, fA 1.5 % high and CT 0.1 % low (tests/size_simulation.test).

The transimpedance limit A0 fA / (2 pi CT f3dB^2), with the solver's 811.2 MHz, is 3.447 kOhm per side. The design's transimpedance per side is 2.015 kOhm, 58 % of the limit. Without M5/M6 the core's gain rises to 4.96 and its fA falls to 1.57 GHz, and the closed loop's bandwidth at ss, 85 C rises from 811.2 to 916.7 MHz. These figures are the sizer's printout in the sizing run.

## Supply current

The sized design draws at most 1.0480 mA, at ff, 85 C after extraction. The sizer predicted 1.036 mA there. The design that the sizer of 59d3078 sized with the fixed estimate drew 1.0055 mA after extraction and peaked by 0.889 dB at ss, -40 C in the sign-off of that commit. So the layout-aware sizing spends 4.2 % more current and takes 0.34 dB off the peaking, to 0.547 dB at ff, -40 C. Today's sizer with --no-layout sizes our specification to 1.035 mA predicted, and that design reads 0.765 dB of peaking at ss, -40 C on its own C-only extraction in the timing run. The row nearest its margin in the sizer's acceptance is bandwidth, 853.4 MHz at ss, 85 C against the sizer's target of 840 MHz.

The stretch peaking row is met after extraction but not with the sizer's margin of 70 %, whose target is 0.3 dB. The sizer prints it as met, short of its margin.

The search's optimum moves with Nelder-Mead's first step, by up to 9 % for our specification in runs at 37216c2 outside the repository. So the first search takes the best of two runs, and the current it gives is a good design, not the proven least.

## Sign-off after extraction

| row | limit | worst | where | least | greatest | status |
|---|---|---|---|---|---|---|
| transimpedance | at least 3 kOhm | 3.4465 | ff, 85 C | 3.4465 | 4.1979 | met |
| bandwidth | at least 700 MHz | 900.60 | ss, 85 C | 900.60 | 1347.5 | met |
| input noise | at most 300 nA | 233.02 | ff, 85 C | 182.00 | 233.02 | met |
| supply current | at most 10 mA | 1.0480 | ff, 85 C | 0.63430 | 1.0480 | met |
| settling | at most 300 ns | 8.0094 | ss, 85 C | 6.6137 | 8.0094 | met |
| power-down current | at most 5 uA | 0.17499 | ff, 85 C | 0.0010490 | 0.17499 | met |
| peaking (stretch) | at most 1 dB | 0.54667 | ff, -40 C | 0.037415 | 0.54667 | met |

drc, lvs, pex, rebuilt and faults passed, and layout/wide_space.py found no violation in the layout. The stretch walk row misses at every point after extraction, 312.11 to 327.86 ps against at most 300 ps (reports/tia/timing.md, section Walk after extraction).

## Other specifications

`bin/bharal size tia --limits FILE --cin PF --out DIR` sizes for another specification without touching the committed design. Four of our own are in tests/cases/, each our rows with other numbers:
- size_limits_high_gain, 1 pF per input, transimpedance at least 4.5 kOhm, bandwidth at least 500 MHz, noise at most 300 nA, and the stretch peaking row of 1 dB;
- size_limits_large_source, 1.5 pF per input, transimpedance at least 3 kOhm, bandwidth at least 500 MHz, noise at most 300 nA, and the same stretch row;
- size_limits_fast, 0.3 pF, at least 2 kOhm over 1 GHz, without a peaking row;
- size_limits_large_diode, 1 pF, without a peaking row.

The sizer of commit 342e8be refused the first two (bandwidth at ss, 85 C, best 417.9 and 415.1 MHz against 600 MHz with the margin). With 1 pF per input the loop is overdamped and its bandwidth is close to sqrt(2) A0 / (2 pi RF CT). The nine fixed shapes of that sizer kept the core's gain near 4.6, which with CT about 1.2 pF and RF about 3.4 kOhm gives 254 MHz whatever the current. The high-gain sizing has A0 10.3 and CT 1.3 pF at ss, 85 C, and tests/size_simulation.test holds the gain-limited figure within 25 % of the solver's bandwidth (526.4 against 595.5 MHz, 0.884, in the CI run).

**The two 1 pF specifications with and without the layout passes**, in the timing runs. The prediction check ran the four benches at the 15 points on each layout-aware sizing's schematic, with an empty pending file and the benches' input capacitors at the source that params.tcl names. Every row was met on the schematic and all 60 figures of each were within 30 %.

| | high_gain | large_source |
|---|---|---|
| passes until settled | 3 | 4 |
| final fit, X (fF) | 80.2, 0.286 fF/um over 228.7 um and 14.8 fF of wire | 88.6, 0.280 fF/um over 247.2 um and 19.5 fF of wire |
| supply at ff, 85 C, sizer / schematic (mA) | 2.851 / 2.938 | 3.053 / 3.160 |
| bandwidth at ss, 85 C, schematic (MHz) | 643.0 | 648.8 |
| peaking at ss, -40 C, half circuit / bench on the sizer's extraction (dB) | 0.311 / 0.611 | 0.306 / 0.600 |
| bandwidth at ss, -40 C, half circuit / bench on the sizer's extraction (MHz) | 730.9 / 754.9 | 744.3 / 775.8 |
| peaking at ff, -40 C, half circuit / bench on the sizer's extraction (dB) | 0.184 / 0.401 | 0.184 / 0.396 |
| limit ratio at ss, 85 C | 79 % | 75 % |
| worst prediction errors on the schematic (transimpedance, bandwidth, noise, settling) | -0.76, -8.01, -3.27, -14.74 % | -0.89, -8.35, -3.13, -12.55 % |
| with --no-layout, supply at ff, 85 C, sizer (mA) | 1.616 | 2.046 |
| with --no-layout, peaking at ss, -40 C on its own extraction (dB) | 1.168 | 1.326 |

The layout passes find three to four times the fixed estimate's 24 fF on X at these widths, and the sizings of --no-layout peak past the stretch row's 1 dB on their own extraction. Their bandwidth at ss, 85 C on that extraction is 636.9 and 650.5 MHz, within the sizer's target. So the 76 % and 49 % more current of the layout-aware sizings buys the stretch peaking row. The figures of the --no-layout designs on their extraction come from the ac bench on the drawings that their first layout pass left in the timing run's build/size/layout/.

size_limits_fast and size_limits_large_diode are sized with --no-layout in tests/size_simulation.test, which checks the printout of the fixed estimate. In the CI run they drew 0.5949 and 0.6873 mA at ff, 85 C in the sizer's prediction, with limit ratios of 138 % and 108 %.

A fifth case, size_limits_unreachable, asks for 10 kOhm over 1.5 GHz from 1 pF. The sizer refuses it in its first search with the row, the point, the best figure and the limit's argument (tests/size_simulation.test, size-simulation-unreachable), and writes nothing. A sixth, size_limits_fast_stretch, adds a stretch peaking row of at most -0.1 dB, which no response meets. The sizer prints it as missed and writes its design (size-simulation-stretch-miss).

## Layout sweep

`make layout-sweep` draws the committed design and each tests/cases/layout_variant_*.tcl in a copy of the project of its own, and runs signoff's DRC and LVS and layout/wide_space.py on each. The variants high_gain and large_source hold the layout-aware sizings of the two 1 pF specifications above. It ran on commit e06107f, on 4 cores, in 69 s. The area is the GDS bounding box of the top cell.

| variant | what it varies | area, um x um = um^2 | DRC | LVS | wide space |
|---|---|---|---|---|---|
| committed | the committed design | 64.52 x 51.69 = 3335 | pass | pass | pass |
| fewest_fingers | the fewest fingers and the shortest resistors | 60.56 x 37.62 = 2278 | pass | pass | pass |
| high_gain | the sizing of size_limits_high_gain at 1 pF | 98.60 x 86.90 = 8568 | pass | pass | pass |
| large | a large design with tails of up to 64 fingers | 128.79 x 162.80 = 20966 | pass | pass | pass |
| large_source | the sizing of size_limits_large_source at 1.5 pF | 100.16 x 87.31 = 8744 | pass | pass | pass |
| largest | every MOS of M1 to M9 in its most fingers of 5 um | 151.38 x 236.87 = 35857 | pass | pass | pass |
| long_pairs | M1/M2 at 0.25 um, M3/M4 at 0.2 um, M5/M6 at 0.36 um | 71.90 x 49.66 = 3570 | pass | pass | pass |
| longest_smallest | the largest lengths with the smallest widths | 66.48 x 88.62 = 5891 | pass | pass | pass |
| most_fingers | the most fingers and the widest, shortest resistors | 144.69 x 65.85 = 9528 | pass | pass | pass |
| odd_fingers | odd finger counts where the ranges allow them | 75.66 x 51.48 = 3895 | pass | pass | pass |
| pair_8_fingers | the input pair in 8 fingers of 4 um | 64.64 x 53.66 = 3468 | pass | pass | pass |
| source_1pf | shaped like a sizing for a 1 pF source | 86.95 x 86.28 = 7502 | pass | pass | pass |
| wide_core_tail | M8 256 um in 64 fingers of 4 um | 97.15 x 108.50 = 10541 | pass | pass | pass |
| wide_short_loads | RL2 2 x 4.5 um, RL1 4 x 5.4 um | 72.46 x 48.76 = 3533 | pass | pass | pass |

The generator refuses a wire over 29 um wide, since it draws no slits. With the earlier committed design's other sizes it drew M8 up to 256 um and refused 288 um, in Magic runs outside the sweep, of which only the 256 um case went through DRC and LVS.

## The fault gmid_wl_swapped

tests/faults/gmid_wl_swapped.patch exchanges W and L in the table driver's instance line. The [[fault]] entry in signoff/tia.toml builds the tables on the patched copy with `bin/bharal tables` and runs `bin/bharal predict tia` alone. It looks for "not in signoff/pending", which only the prediction check's miss table prints. In the CI run the fault passed in 160.8 s: "the command exited with 1 and printed 'not in signoff/pending'".

## Time

- **Sizing.** The timing runs, each once, with the Magic drawings' cache empty at the first:

  | specification | layout passes, cache empty | layout passes, cache full | --no-layout |
  |---|---|---|---|
  | ours | 46.45 s, 8 drawings in 10.49 s of Magic | 34.32 s | 12.37 s |
  | size_limits_high_gain | 46.33 s, 8 drawings in 12.14 s | | 10.76 s |
  | size_limits_large_source | 57.90 s, 10 drawings in 16.22 s | | 9.32 s |

  The tables took 0.57 to 0.86 s to read besides. A drawing costs 1.3 to 1.6 s of Magic, of which the flat C-only extraction in the generator's session took 0.05 to 0.11 s in runs of a copy of the generator outside the repository. The rest of the layout passes' time is the local searches and the two ac runs of the final acceptance, which were not timed apart. Design review R21 expected about 35 s against 6 s. The aim of sizing in under a second, which applies to --no-layout, stays missed, and bharal:equations:sizer_seconds stands in signoff/pending with these figures.
  The walk's second search came after these runs. Timed once each in a clean copy of commit 7c13bdf with the built tables, on the otherwise idle machine, our specification sized in 58.80 s with the layout passes and the drawings' cache empty (8 drawings in 10.73 s of Magic), in 35.23 s with it full, and in 19.82 s with --no-layout. tests/cases/size_limits_high_gain.toml, which has no walk row, sized in 9.02 s with --no-layout.
- **CI.** `.ci/run` took 9 min 18 s of wall time on six cores in the CI run, with the prediction check at 14.2 s, signoff's spec check at 170 s and the fault at 160.8 s. The layout-aware sizings of three specifications in tests/size_simulation.test draw their layouts afresh in a clean clone.

## Known misses and limits

- The sizer takes 34 to 59 s with its layout passes and 9 to 20 s with --no-layout, against the aim of under a second.
- The half circuit reads peaking 0.21 to 0.41 dB low against the ac bench with the same wiring, over the three layout-aware sizings here. The final acceptance uses that bench at ss and ff, -40 C, but the searches steer by the half circuit.
- The stretch peaking row is met after extraction by every layout-aware sizing here, on signoff's extraction for ours and on the sizer's own for the two 1 pF sizings, but none keeps the sizer's margin of 70 %. The sizer does not yet search again with the bench's peaking, so what the margin would cost in current is not known.
- A single twin one finger step wider can give X less capacitance than the design, as the floorplan steps. The fit then takes a slope of zero, as for our design, and the search sees no cost of width at X.
- The search's optimum moves by up to 9 % with Nelder-Mead's first step (section Supply current).
- tests/size_simulation.test, size-simulation-peaking, is a listed miss. The fast specification has no peaking row, and in the CI run the sizer's design of it peaked by 3.19 dB predicted against 3.96 dB on the ac bench at ff, -40 C, 0.78 dB apart, where the test allows 0.6 dB.
- At the same VGS an NMOS in fingers of 4 um carries 11 to 24 % more current per um than the tables' 2 um finger (the runs of tests/cases/devices_fingers.sp), which bharal:tables:finger_width keeps open.
- The layout generator sizes its current-carrying wires for 60 uA per um of tail width, and nothing checks the current in the load resistors' heads.
- The start-up model was formed from one transient and one ac run of an earlier design, outside the repository. Its predictions are 4.3 to 7.6 % low on this design, and at worst 14.7 % low on size_limits_high_gain.
