# TIA sizing

The TIA in designs/tia/params.tcl is the sizer's output. `bin/bharal size tia` reads the specification in signoff/tia.limits.toml, the gm/ID tables in build/tables/ and the sizing equations, and writes the sizes with its predicted figures at the 15 corner points. This note gives how the sizer searches, the sized design, its predictions against ngspice, the study of its loop, four other specifications of our own, the layout sweep, the planted fault gmid_wl_swapped, the sign-off after extraction and the sizer's time.

## The runs

Unless a section names another run, the figures come from the `.ci/run` on a clean clone of commit 59d3078 with an empty HOME, on the 8 cores of the machine. The design at that commit is the one committed now. `.ci/run` calls `make check`, which builds the tables, runs the tcltest suite, writes the netlist and the layout, runs `bin/bharal predict tia`, and then `signoff run signoff/tia.toml` (signoff 1.6c). The extraction takes wire resistance and capacitance. The sign-off verdict was SIGNOFF PASS. The run had 840 tests passed and one failed, size-simulation-peaking, which is now a listed miss (section Known misses and limits), so `make check` failed on it. A second `.ci/run`, on the commit that adds this note, is named in the issue's closing note.

## How the sizer searches

The sizer sizes the topology of the plan. It checks every design with the half-circuit solver of lib/bharal/smallsignal.tcl on device figures from the tables (lib/bharal/devices.tcl), and takes the least supply current at ff, 85 C that meets every binding row with its margin.

- **Fixed parts.** The tails and the bias diode run at gm/ID 12 at tt, 27 C, and they, the header and the power-down buffer are 0.13 um long (design review R5). MB is 8 um in two fingers, and RB sets the reference current from the diode's VGS. The bias line depends on these alone, so the search solves it once at each of its points.
- **Variables.** lib/bharal/size_search.tcl searches eleven variables in a unit cube: the input pair's current per side (0.03 to 6 mA, on a log scale), the gm/ID of the input pair (7 to 20) and of the core pair (7 to 18), the lengths of the input, core and feedback pairs (0.13 to 0.5 um, interpolated between the tables' lengths), the core and feedback pairs' currents over the input pair's (0.15 to 6 and 0.01 to 0.5), the drop across RL1 (0.1 to 0.65 V), the drop across RL2, and the loads' width per mA (1.5 to 6 um). The drop across RL2 runs over the output window at ss, -40 C, from outputs at 0.95 V to outputs at 0.85 V (design review R13). RL2 = drop / current sets the output load against RF, whose parallel value sets the core's gain.
- **RF.** Each design takes the RF that puts its lower transimpedance of ff, -40 C and ff, 85 C on the target, in a few steps.
- **Score.** A design scores its supply current at ff, 85 C over the limit, plus ten times the sum of its shortfalls: bandwidth at ss, 85 C, noise at ff, 85 C, peaking at ss, 85 C, ss, -40 C and ff, -40 C where the limits give the stretch row, and headroom. Headroom asks at each of the search's points for 0.265 V across every tail (the acceptance's 0.25 V and 15 mV for the layout's grid), both pairs in saturation, and the outputs inside the window at ss, -40 C. The targets are the limits with the sizer's margins of the earlier edition (transimpedance 10 %, bandwidth 20 %, noise 20 %, peaking 70 % of the stretch row), and the search aims 2 % further, 10 % for peaking, since the layout's grid moves each figure a little.
- **Search.** The search tries three shapes at five input-pair currents and starts from the one of least score. From there it runs tcllib's math::optimize::nelderMead twice, with first steps of 0.3 and 0.15 in the unit cube, each in two passes of 150 iterations, the second pass starting again from the first one's best with half the step. It keeps the best design that meets every target. The search is tcllib's, so no own search needs a test against it.
- **Acceptance.** The sizer puts the best design on the layout's grid (fingers of 0.1 um steps, lengths to 0.01 um, resistors to 0.05 um), predicts every figure at all 15 points, and accepts it only if each binding row and the peaking row meet their margins at their worst point, as before. A row short of its margin moves RF or the input pair's current, by count. It then checks every tail at 0.25 V and both pairs in saturation at all 15 points. A point that misses, or where the design cannot be predicted, joins the search's points for a second search. What still misses refuses the sizing.
- **Refusal.** Where no design of the search meets every target, the sizer names the row that fell shortest in the design nearest to meeting them, its point and its best figure. At that point it gives that design's transimpedance limit A0 fA / (2 pi CT f3dB^2) against its own transimpedance per side, and its gain-limited bandwidth sqrt(2) A0 / (2 pi RF CT) with A0, RF and CT, so that a user can tell an impossible specification from a search that failed.

Two additions of the earlier edition stay:
- The acceptance adds a wiring estimate of 9 fF at each input, 24 fF at each core node X and 10 fF at each output, from one extraction of an earlier design. The predictions written to params.tcl leave it out.
- The start-up prediction follows the bias line's charge and then the inputs' fall from the supply through RF in series with RL2.

The half circuit now also holds rppd's capacitance to the substrate at both ends of RL1, RL2 and RF, from the kit's subcircuit rppd: 90 aF/um^2 over half the body and its heads and 25 aF/um of edge. An ngspice ac run of a 2 x 20 um rppd at 1 GHz, outside the repository, read 2.42 fF at one end, where the formula gives 2.45 fF. This gives the loads' width a cost in the search.

## Sizes

| part | devices | size |
|---|---|---|
| input pair | M1, M2 | 39.2/0.14 um each, 8 fingers of 4.9 um |
| Cherry-Hooper pair | M3, M4 | 15.2/0.15 um, 4 fingers |
| active feedback pair | M5, M6 | 0.5/0.17 um |
| tails | M7, M8, M9 | 35.1 um in 9 fingers, 28.8 um in 8 fingers, 1.3 um, all 0.13 um long |
| bias | MB, RB | 8/0.13 um diode in 2 fingers, rppd 1 x 23.6 um |
| loads | RL1P/N, RL2P/N | rppd 1 x 5.8 um, 1 x 7.8 um |
| feedback | RFP, RFN | rppd 1 x 8.5 um |
| VBN decoupling | CB | cap_cmim 10 x 10 um |
| power-down | MPD, MDN, buffer | as the first cut |

The search takes the input pair to 0.14 um and the core pair to 0.15 um, and the feedback pair to its narrowest finger. Its best design had the input pair at gm/ID 15.0 and the core pair at 11.9, with drops of 0.34 and 0.36 V on RL1 and RL2 at their currents, as a run of the search alone outside the repository printed, with the code of 59d3078. The layout is 64.39 x 52.84 um, 3402 um^2, in the layout sweep below, against 3412 um^2 for the design of the earlier edition.

## Predictions against the benches

`bin/bharal predict tia` forms the predictions afresh from the sizes in params.tcl, the tables and the sizer's equations, at the points of the specification that params.tcl names. It runs the ac, noise, startup and powerdown benches on netlist/tia.spice at those points and compares transimpedance, bandwidth, noise and settling. It now also prints each row of the specification at its worst over the points on the schematic, and fails on a binding row that the schematic misses. In the CI run it took 12.8 s on 8 jobs, all 60 figures were within 30 %, the fresh predictions equalled those written, and every row was met on the schematic. Each cell is predicted / simulated (error), regrouped by point from the command's table with reports/tia/predictions.tcl.

| point | transimpedance (kOhm) | bandwidth (MHz) | input noise (nA) | settling (ns) |
|---|---|---|---|---|
| tt, -40 C | 3.729 / 3.804 (-1.96 %) | 1121 / 1251 (-10.36 %) | 188.6 / 197.1 (-4.31 %) | 5.95 / 6.178 (-3.70 %) |
| tt, 27 C | 3.706 / 3.765 (-1.56 %) | 1012 / 1117 (-9.41 %) | 202.8 / 208.8 (-2.88 %) | 6.122 / 6.409 (-4.47 %) |
| tt, 85 C | 3.681 / 3.727 (-1.25 %) | 904.7 / 990.7 (-8.68 %) | 210.9 / 215.1 (-1.95 %) | 6.332 / 6.65 (-4.78 %) |
| ff, -40 C | 3.413 / 3.474 (-1.76 %) | 1333 / 1473 (-9.52 %) | 202.4 / 210.3 (-3.79 %) | 5.553 / 5.814 (-4.49 %) |
| ff, 27 C | 3.392 / 3.441 (-1.41 %) | 1200 / 1320 (-9.10 %) | 217.3 / 223.5 (-2.76 %) | 5.719 / 6.041 (-5.32 %) |
| ff, 85 C | 3.368 / 3.407 (-1.14 %) | 1066 / 1169 (-8.78 %) | 225.4 / 230.4 (-2.19 %) | 5.908 / 6.258 (-5.60 %) |
| ss, -40 C | 4.102 / 4.184 (-1.96 %) | 1047 / 1166 (-10.24 %) | 181.4 / 190 (-4.51 %) | 6.377 / 6.556 (-2.73 %) |
| ss, 27 C | 4.058 / 4.13 (-1.74 %) | 921.3 / 1025 (-10.10 %) | 193.5 / 199.7 (-3.08 %) | 6.525 / 6.765 (-3.55 %) |
| ss, 85 C | 4.023 / 4.082 (-1.44 %) | 818.2 / 901.3 (-9.22 %) | 200.8 / 204.7 (-1.91 %) | 6.73 / 7.002 (-3.89 %) |
| fs, -40 C | 3.765 / 3.836 (-1.85 %) | 1182 / 1313 (-10.03 %) | 191.2 / 199.5 (-4.16 %) | 6.08 / 6.344 (-4.16 %) |
| fs, 27 C | 3.743 / 3.799 (-1.48 %) | 1066 / 1175 (-9.30 %) | 205.1 / 211.1 (-2.82 %) | 6.256 / 6.584 (-4.99 %) |
| fs, 85 C | 3.719 / 3.764 (-1.20 %) | 950.8 / 1042 (-8.75 %) | 212.8 / 217.1 (-1.97 %) | 6.467 / 6.824 (-5.23 %) |
| sf, -40 C | 3.724 / 3.799 (-1.98 %) | 1116 / 1244 (-10.27 %) | 189.4 / 198.1 (-4.36 %) | 5.851 / 6.041 (-3.15 %) |
| sf, 27 C | 3.693 / 3.753 (-1.60 %) | 997.5 / 1102 (-9.48 %) | 203.2 / 209.5 (-2.99 %) | 6.002 / 6.247 (-3.92 %) |
| sf, 85 C | 3.664 / 3.711 (-1.28 %) | 888.6 / 972.7 (-8.64 %) | 211.2 / 215.5 (-2.00 %) | 6.208 / 6.476 (-4.14 %) |

| figure | worst error | where |
|---|---|---|
| transimpedance | -1.98 % | sf, -40 C |
| bandwidth | -10.36 % | tt, -40 C |
| input noise | -4.51 % | ss, -40 C |
| settling | -5.60 % | ff, 85 C |

Every prediction falls on the low side, as in the earlier edition. The bandwidth prediction is 8.6 to 10.4 % low, where it was 7.1 to 8.5 % low for the design of the earlier edition.

The rows on the schematic in the same run:

| row | limit | worst | where |
|---|---|---|---|
| transimpedance | at least 3 kOhm | 3.407 | ff, 85 C |
| bandwidth | at least 700 MHz | 901.3 | ss, 85 C |
| input noise | at most 300 nA | 230.4 | ff, 85 C |
| supply current | at most 10 mA | 1.019 | ff, 85 C |
| settling | at most 300 ns | 7.002 | ss, 85 C |
| power-down current | at most 5 uA | 0.1638 | ff, 85 C |
| peaking (stretch) | at most 1 dB | 0.07026 | ff, -40 C |

tests/size_simulation.test holds the two currents at ff, 85 C to the ac and powerdown benches on the committed netlist. In the CI run it read 0.9913 mA predicted against 1.019 mA (-2.7 %), and 0.1635 uA against 0.1638 uA (-0.2 %).

## Transimpedance limit and active feedback

At ss, 85 C the sizer's half circuit, without the wiring estimate and with RF's input end at AC ground, gives the core a gain A0 of 4.50, a -3 dB frequency fA of 1.68 GHz and an input capacitance CT of 0.589 pF per side. The open-loop bench (benches/tia/openloop.sp) on the committed netlist gives 4.876, 1.661 GHz and 0.5904 pF in the CI run, so the sizer reads A0 7.8 % low, fA 1.0 % high and CT 0.2 % low (tests/size_simulation.test).

The transimpedance limit A0 fA / (2 pi CT f3dB^2), with the solver's 818.2 MHz, is 3.044 kOhm per side. The design's transimpedance per side is 2.012 kOhm, 66 % of the limit, against 63 % for the design of the earlier edition. Without M5/M6 the core's gain rises to 5.06 and its fA falls to 1.45 GHz, and the closed loop's bandwidth at ss, 85 C rises from 818.2 to 916.5 MHz. The search keeps the feedback pair at its narrowest finger, 0.5 um, as weak feedback, which is the damping the issue's probes found best. These figures are the sizer's printout at 59d3078.

## Supply current

The sized design draws at most 1.0055 mA, at ff, 85 C after extraction, against 1.0671 mA for the design of the nine-shape search (the earlier edition), 5.8 % less. The sizer predicted 0.9913 mA there. The row nearest its margin in the sizer's acceptance is bandwidth, 845.1 MHz at ss, 85 C against the sizer's target of 840 MHz.

The search's optimum moves with Nelder-Mead's first step. For our specification, runs outside the repository at 37216c2, each one run of two passes from the same start, reached 1.076, 1.014, 1.019, 1.019 and 0.991 mA with first steps of 0.1, 0.15, 0.2, 0.25 and 0.3, and the sizer's two runs (0.3 and 0.15) reach 0.991 mA. For the high-gain specification below, the run of 0.3 alone reached 1.831 mA and the two runs 1.616 mA. So the sizer takes the best of two runs, and the current it gives is a good design, not the proven least.

## Sign-off after extraction

| row | limit | worst | where | least | greatest | status |
|---|---|---|---|---|---|---|
| transimpedance | at least 3 kOhm | 3.4388 | ff, 85 C | 3.4388 | 4.2177 | met |
| bandwidth | at least 700 MHz | 879.06 | ss, 85 C | 879.06 | 1347.3 | met |
| input noise | at most 300 nA | 223.31 | ff, 85 C | 177.25 | 223.31 | met |
| supply current | at most 10 mA | 1.0055 | ff, 85 C | 0.60527 | 1.0055 | met |
| settling | at most 300 ns | 7.3399 | ss, 85 C | 6.0587 | 7.3399 | met |
| power-down current | at most 5 uA | 0.16366 | ff, 85 C | 0.0010148 | 0.16366 | met |
| peaking (stretch) | at most 1 dB | 0.88862 | ss, -40 C | 0.11452 | 0.88862 | met |

drc, lvs, pex, rebuilt and faults passed. The peaking after extraction, 0.889 dB at ss, -40 C, is close to the stretch row's 1 dB. The sizer predicted 0.256 dB with the wiring estimate, at ff, -40 C, and the schematic's ac bench read 0.070 dB. The layout-aware sizing issue answers this miss (the design review of the plan, R17 to R21).

## Other specifications

`bin/bharal size tia --limits FILE --cin PF --out DIR` sizes for another specification without touching the committed design. Four of our own are in tests/cases/, each our rows with other numbers. The two new ones have sources of 1 pF or more and the stretch peaking row of 1 dB:
- size_limits_high_gain, 1 pF per input, transimpedance at least 4.5 kOhm (1.5 times ours), bandwidth at least 500 MHz, noise at most 300 nA;
- size_limits_large_source, 1.5 pF per input, transimpedance at least 3 kOhm, bandwidth at least 500 MHz, noise at most 300 nA.

The sizer of commit 342e8be refuses both. Run in a worktree of that commit on the same tables, it printed "refused, bandwidth at ss, 85 C: best 417.9 MHz against at least 600 MHz with the sizer's margin" for the first and "best 415.1 MHz against at least 600 MHz" for the second.

For each specification, the sizer at 59d3078 wrote a params file and a netlist in build/other/, and `bin/bharal predict tia --params ... --netlist ... --pending` with an empty pending file ran the four benches at the 15 points, at 59d3078 for the two new specifications and at 37216c2, whose lib/ is the same, for the other two, with the benches' input capacitors at the source that params.tcl names. Every row was met on the schematic at every point, and all 60 figures of each were within 30 %.

| specification | source | supply at ff, 85 C, sizer | the same, schematic | limit ratio | worst prediction errors | earlier edition |
|---|---|---|---|---|---|---|
| size_limits_high_gain | 1 pF | 1.616 mA | 1.663 mA | 89 % | -0.94, -8.59, -3.88, -13.39 % | refused |
| size_limits_large_source | 1.5 pF | 2.056 mA | 2.116 mA | 89 % | -0.90, -7.54, -2.68, -10.99 % | refused |
| size_limits_fast | 0.3 pF | 0.6053 mA | 0.6185 mA | 144 % | -1.61, -3.38, -2.20, -13.28 % | 0.673 mA, 120 % |
| size_limits_large_diode | 1 pF | 0.6979 mA | 0.7107 mA | 99 % | -1.34, -5.87, +2.76, -11.37 % | 1.381 mA, 40 % |

The worst errors are of transimpedance, bandwidth, noise and settling in that order. The limit ratio is the sizer's study at ss, 85 C.

**Why the earlier sizer refused, by hand.** With 1 pF per input the loop is overdamped and its bandwidth is close to sqrt(2) A0 / (2 pi RF CT). The transimpedance row at ff, -40 C with res bcs needs 2 RF A0 / (1 + A0) of at least 4.95 kOhm with the margin, so RF is at least 2.75 kOhm there and about 3.4 kOhm at ss, 85 C with res wcs. The nine fixed shapes kept the core's gain near 4.6, and CT is about 1.2 pF, which gives sqrt(2) x 4.6 / (2 pi x 3.4 kOhm x 1.2 pF) = 254 MHz, well short of 500 MHz, whatever the current. The high-gain sizing has A0 9.58, CT 1.22 pF and RF 3.414 kOhm at ss, 85 C, which give 517.6 MHz by the same formula, and 2 x 2.749 kOhm x 9.58 / 10.58 = 4.98 kOhm at ff, -40 C, both past their limits. The solver reads 603.1 MHz, and tests/size_simulation.test holds the gain-limited figure within 25 % of it (0.860 in the CI run). The search reaches the gain with the core pair at gm/ID 16.9 and the loads' drops near their greatest (0.51 V on RL1), where the nine shapes kept 0.34 V, as a second such run printed.

**The high-gain specification at the 15 points**, predicted / simulated (error), from build/other/high_gain/predict.txt of the run above, regrouped with reports/tia/predictions.tcl. The check took 23.6 s on 4 jobs.

| point | transimpedance (kOhm) | bandwidth (MHz) | input noise (nA) | settling (ns) |
|---|---|---|---|---|
| tt, -40 C | 5.577 / 5.629 (-0.93 %) | 775 / 846.2 (-8.41 %) | 144.1 / 148.7 (-3.07 %) | 10.96 / 12.07 (-9.17 %) |
| tt, 27 C | 5.588 / 5.628 (-0.71 %) | 706 / 766.4 (-7.89 %) | 154.1 / 156.4 (-1.41 %) | 11.38 / 12.81 (-11.16 %) |
| tt, 85 C | 5.6 / 5.629 (-0.52 %) | 632.8 / 682.6 (-7.30 %) | 158.5 / 158.8 (-0.18 %) | 11.87 / 13.56 (-12.41 %) |
| ff, -40 C | 5.053 / 5.095 (-0.84 %) | 890.9 / 964.1 (-7.59 %) | 156.9 / 159.8 (-1.83 %) | 10.48 / 11.66 (-10.18 %) |
| ff, 27 C | 5.063 / 5.094 (-0.61 %) | 809.3 / 872 (-7.19 %) | 167.3 / 168.3 (-0.59 %) | 10.86 / 12.38 (-12.21 %) |
| ff, 85 C | 5.073 / 5.092 (-0.38 %) | 722.9 / 771.5 (-6.30 %) | 171.6 / 170.9 (+0.40 %) | 11.3 / 13.05 (-13.39 %) |
| ss, -40 C | 6.154 / 6.212 (-0.93 %) | 754.7 / 824.5 (-8.46 %) | 140.8 / 146.5 (-3.88 %) | 11.48 / 12.43 (-7.68 %) |
| ss, 27 C | 6.157 / 6.205 (-0.79 %) | 675.9 / 739.5 (-8.59 %) | 148.9 / 152.4 (-2.35 %) | 11.83 / 13.11 (-9.76 %) |
| ss, 85 C | 6.166 / 6.205 (-0.63 %) | 603.1 / 657.2 (-8.22 %) | 152.2 / 153.8 (-0.99 %) | 12.33 / 13.85 (-10.99 %) |
| fs, -40 C | 5.593 / 5.643 (-0.88 %) | 797.9 / 868.9 (-8.17 %) | 145.2 / 149 (-2.50 %) | 11.28 / 12.52 (-9.86 %) |
| fs, 27 C | 5.605 / 5.643 (-0.67 %) | 725.6 / 785.9 (-7.67 %) | 155.1 / 156.5 (-0.92 %) | 11.71 / 13.29 (-11.93 %) |
| fs, 85 C | 5.617 / 5.644 (-0.48 %) | 648.7 / 698 (-7.06 %) | 159.1 / 158.8 (+0.18 %) | 12.2 / 14.05 (-13.18 %) |
| sf, -40 C | 5.585 / 5.638 (-0.94 %) | 791.8 / 864.4 (-8.40 %) | 147 / 152.4 (-3.51 %) | 10.7 / 11.66 (-8.24 %) |
| sf, 27 C | 5.593 / 5.635 (-0.73 %) | 717.1 / 780 (-8.06 %) | 156.6 / 159.7 (-1.96 %) | 11.08 / 12.34 (-10.19 %) |
| sf, 85 C | 5.605 / 5.635 (-0.53 %) | 643.1 / 694.7 (-7.42 %) | 160.9 / 161.9 (-0.58 %) | 11.57 / 13.04 (-11.33 %) |

| row | limit | worst on the schematic | where |
|---|---|---|---|
| transimpedance | at least 4.5 kOhm | 5.092 | ff, 85 C |
| bandwidth | at least 500 MHz | 657.2 | ss, 85 C |
| input noise | at most 300 nA | 170.9 | ff, 85 C |
| supply current | at most 10 mA | 1.663 | ff, 85 C |
| settling | at most 300 ns | 14.05 | fs, 85 C |
| power-down current | at most 5 uA | 0.277 | ff, 85 C |
| peaking (stretch) | at most 1 dB | 0.271 | ss, -40 C |

Its sizes: M1/M2 88/0.13 um in 20 fingers, M3/M4 57.6/0.13 um in 12, M5/M6 0.9/0.35 um, tails 78, 35.1 and 1.8 um, RL1 1.5 x 6 um, RL2 1 x 6.9 um, RF 1 x 11.7 um. Its outputs sit at 0.835 V at ff, 85 C and 0.940 V at ss, -40 C in the sizer's predictions, so an output window held at every point would have refused it (design review R13).

**The large-source specification at the 15 points**, from build/other/large_source/predict.txt of the run above, in the same form. The check took 24.3 s on 4 jobs.

| point | transimpedance (kOhm) | bandwidth (MHz) | input noise (nA) | settling (ns) |
|---|---|---|---|---|
| tt, -40 C | 3.728 / 3.761 (-0.90 %) | 798.7 / 863 (-7.45 %) | 188.9 / 193 (-2.11 %) | 12.78 / 13.72 (-6.89 %) |
| tt, 27 C | 3.731 / 3.753 (-0.58 %) | 717.8 / 770.2 (-6.80 %) | 200.5 / 200.6 (-0.05 %) | 13.24 / 14.51 (-8.78 %) |
| tt, 85 C | 3.733 / 3.746 (-0.35 %) | 631.8 / 676.2 (-6.56 %) | 204.3 / 202.3 (+0.96 %) | 13.78 / 15.3 (-9.96 %) |
| ff, -40 C | 3.38 / 3.409 (-0.85 %) | 913.5 / 981.1 (-6.89 %) | 204.9 / 207.1 (-1.07 %) | 12.19 / 13.25 (-8.04 %) |
| ff, 27 C | 3.384 / 3.401 (-0.50 %) | 820.3 / 874.5 (-6.20 %) | 216.9 / 215.6 (+0.62 %) | 12.6 / 14 (-10.03 %) |
| ff, 85 C | 3.386 / 3.393 (-0.19 %) | 721.7 / 763 (-5.41 %) | 220.9 / 217.6 (+1.53 %) | 13.1 / 14.71 (-10.99 %) |
| ss, -40 C | 4.109 / 4.145 (-0.88 %) | 777.9 / 840.3 (-7.42 %) | 184.8 / 189.9 (-2.68 %) | 13.38 / 14.14 (-5.34 %) |
| ss, 27 C | 4.106 / 4.133 (-0.66 %) | 688.1 / 744.1 (-7.54 %) | 193.7 / 195.3 (-0.86 %) | 13.79 / 14.86 (-7.24 %) |
| ss, 85 C | 4.107 / 4.126 (-0.45 %) | 605.1 / 652.6 (-7.28 %) | 196.6 / 195.7 (+0.46 %) | 14.33 / 15.66 (-8.45 %) |
| fs, -40 C | 3.738 / 3.771 (-0.87 %) | 820.8 / 885.3 (-7.28 %) | 190.3 / 193.3 (-1.59 %) | 13.12 / 14.21 (-7.72 %) |
| fs, 27 C | 3.742 / 3.762 (-0.55 %) | 736.5 / 788.9 (-6.65 %) | 201.5 / 200.8 (+0.37 %) | 13.59 / 15.03 (-9.60 %) |
| fs, 85 C | 3.744 / 3.756 (-0.32 %) | 646.6 / 690.7 (-6.38 %) | 205 / 202.5 (+1.25 %) | 14.12 / 15.83 (-10.84 %) |
| sf, -40 C | 3.734 / 3.768 (-0.90 %) | 816.2 / 881.1 (-7.37 %) | 192.7 / 197.6 (-2.49 %) | 12.48 / 13.28 (-6.00 %) |
| sf, 27 C | 3.735 / 3.757 (-0.60 %) | 729.8 / 784.3 (-6.95 %) | 203.6 / 204.7 (-0.54 %) | 12.91 / 14 (-7.76 %) |
| sf, 85 C | 3.737 / 3.75 (-0.36 %) | 643.5 / 688.9 (-6.59 %) | 207.4 / 206 (+0.67 %) | 13.43 / 14.75 (-8.95 %) |

| row | limit | worst on the schematic | where |
|---|---|---|---|
| transimpedance | at least 3 kOhm | 3.393 | ff, 85 C |
| bandwidth | at least 500 MHz | 652.6 | ss, 85 C |
| input noise | at most 300 nA | 217.6 | ff, 85 C |
| supply current | at most 10 mA | 2.116 | ff, 85 C |
| settling | at most 300 ns | 15.83 | fs, 85 C |
| power-down current | at most 5 uA | 0.3507 | ff, 85 C |
| peaking (stretch) | at most 1 dB | 0.2985 | ss, -40 C |

Its sizes: M1/M2 140.8/0.13 um in 32 fingers, M3/M4 78.4/0.14 um in 16, M5/M6 1/0.34 um, tails 101.4, 44.4 and 2.2 um, RL1 1.5 x 4.55 um, RL2 1 x 5.5 um, RF 1 x 7.7 um. A first version of this specification asked for 550 MHz. An earlier state of the new search, in a run outside the repository during the work, refused it with "bandwidth at ss, 85 C: best 641.2 MHz against at least 660 MHz", where the transimpedance limit of its nearest design was 2.125 kOhm per side against the design's 2.007 kOhm and the gain-limited bandwidth 562.5 MHz (a run outside the repository during the work). We took 500 MHz, which the search meets with margin.

A fifth case, size_limits_unreachable, asks for 10 kOhm over 1.5 GHz from 1 pF. The sizer refuses it with the row, the point, the best figure and the limit's argument (tests/size_simulation.test, size-simulation-unreachable), and writes nothing.

## Layout sweep

layout/tia.tcl now draws pair lengths up to 0.5 um, input pairs from 8 fingers, tails up to 64 fingers, finger widths off the 0.5 um grid, and loads up to 10 um wide. `make layout-sweep` draws the committed design and each tests/cases/layout_variant_*.tcl in a copy of the project of its own, and runs signoff's DRC and LVS on each. The two variants high_gain and large_source are the sizes that the sizer wrote for the two new specifications. It ran on commit 37216c2, on 4 cores, in 132 s. The area is the GDS bounding box of the top cell.

| variant | what it varies | area, um x um = um^2 | DRC | LVS |
|---|---|---|---|---|
| committed | the committed design | 64.39 x 52.84 = 3402 | pass | pass |
| fewest_fingers | the fewest fingers and the shortest resistors | 60.56 x 37.62 = 2278 | pass | pass |
| high_gain | the sizing of size_limits_high_gain at 1 pF | 78.67 x 65.96 = 5189 | pass | pass |
| large | a large design with tails of up to 64 fingers | 128.79 x 162.80 = 20966 | pass | pass |
| large_source | the sizing of size_limits_large_source at 1.5 pF | 91.10 x 69.12 = 6297 | pass | pass |
| largest | every MOS of M1 to M9 in its most fingers of 5 um | 151.38 x 236.87 = 35857 | pass | pass |
| long_pairs | M1/M2 at 0.25 um, M3/M4 at 0.2 um, M5/M6 at 0.36 um | 71.90 x 49.66 = 3570 | pass | pass |
| longest_smallest | the largest lengths with the smallest widths | 66.48 x 88.62 = 5891 | pass | pass |
| most_fingers | the most fingers and the widest, shortest resistors | 144.69 x 65.85 = 9528 | pass | pass |
| odd_fingers | odd finger counts where the ranges allow them | 75.66 x 51.48 = 3895 | pass | pass |
| pair_8_fingers | the input pair in 8 fingers of 4 um | 64.64 x 53.66 = 3468 | pass | pass |
| source_1pf | shaped like a sizing for a 1 pF source | 86.95 x 86.28 = 7502 | pass | pass |
| wide_core_tail | M8 256 um in 64 fingers of 4 um | 97.15 x 108.50 = 10541 | pass | pass |
| wide_short_loads | RL2 2 x 4.5 um, RL1 4 x 5.4 um | 72.46 x 48.76 = 3533 | pass | pass |

The generator refuses a wire over 29 um wide, since it draws no slits. With the committed design's other sizes it draws M8 up to 256 um and refuses 288 um, and it takes about 715 um of M7, M8, M9 and MB together. These limits come from Magic runs outside the sweep, of which only the 256 um case went through DRC and LVS.

## The fault gmid_wl_swapped

tests/faults/gmid_wl_swapped.patch exchanges W and L in the table driver's instance line. The [[fault]] entry in signoff/tia.toml builds the tables on the patched copy with `bin/bharal tables` and runs `bin/bharal predict tia` alone. It looks for "not in signoff/pending", which only the prediction check's miss table prints.

In the CI run (signoff's log build/signoff/tia/faults/) the fault passed in 210.6 s: "the command exited with 1 and printed 'not in signoff/pending'". The patched copy built its tables in 10.9 s on 1 job, and the check printed "0 of 60 figures compared, 60 not formed, 0 runs failed, 60 misses of which 60 unlisted", with the bias diode's cgd between -0.17 and -0.39 fF over the 15 points. The miss table's first row reads:

```
| bharal:predict:tia:transimpedance:tt_-40 | not formed | 3.804 |  | not in signoff/pending | devices: sg13_lv_nmos of 8 um in 2 fingers has cgd -3.347e-16 F, not positive |
```

## Time

- **Sizing.** We timed `bin/bharal size tia` three times in each of two sessions on the 8-core machine, each session beside three runs of the sizer of commit 342e8be from a worktree of that commit on the same tables. The sizer's code was that of 59d3078 in the first session and that of the commit that adds this table in the second, which writes the same params file. The tables took 0.52 to 0.85 s to read in both.

  | session | wider search | nine-shape search of 342e8be |
  |---|---|---|
  | first, load average 0.9 before the runs | 11.66 to 14.28 s | 4.43 to 6.01 s |
  | second, load average 0.3 before the runs | 7.61 to 8.14 s | 3.36 to 4.03 s |

  Each run of the wider search evaluated 554 designs and 2227 operating points in all, counted by the sizer's own printout. The sizer of 342e8be evaluated 398 operating points, counted by a wrapper around its operating_point outside the repository. So the wider search reads 5.6 times the operating points in about twice the time. It misses the issue's aims of less time than the nine-shape search and of under a second, and bharal:equations:sizer_seconds stands in signoff/pending with these figures. The search's operating points are cheaper than the acceptance's, since they share a memo of the tails' current and settle their tails on linear devices between lookups. A profile of one search outside the repository put about a third of the time in the devices' lookups between the tables' lengths, and most of the rest in the half circuit's solutions.
- **CI.** `.ci/run` took 7 min 34 s of wall time on 8 cores in the run above, with the prediction check at 12.8 s, signoff's spec check at 72 s and the fault at 210.6 s. That is well inside the 45 minutes the plan allows.

## Known misses and limits

- The sizer takes 7.6 to 14.3 s, about twice the nine-shape search's time on the same machine, against the aim of under a second.
- The search's optimum moves by up to 9 % with Nelder-Mead's first step (section Supply current). The sizer takes the best of two runs.
- tests/size_simulation.test, size-simulation-peaking, is a listed miss. The fast specification has no peaking row, and the wider search sizes it to peak by 3.67 dB predicted against 4.35 dB on the ac bench at ff, -40 C, 0.68 dB apart, where the test allows 0.6 dB. The earlier design of that specification peaked by 1.42 and 1.91 dB.
- The peaking after extraction, 0.889 dB at ss, -40 C, is within the stretch row but far above the solver's figure with the wiring estimate. The wiring estimate is three numbers from one extraction of an earlier design.
- At the same VGS an NMOS in fingers of 4 um carries 11 to 24 % more current per um than the tables' 2 um finger (the runs of tests/cases/devices_fingers.sp), which bharal:tables:finger_width keeps open.
- The layout generator sizes its current-carrying wires for 60 uA per um of tail width, about five times what the tails carry at gm/ID 12, and nothing checks the current in the load resistors' heads.
- The start-up model was formed from one transient and one ac run of an earlier design, outside the repository. Its predictions are 2.7 to 5.6 % low on this design, and at worst 13.4 % low on size_limits_high_gain.
