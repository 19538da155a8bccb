# TIA sizing

The TIA in designs/tia/params.tcl is the sizer's output. `bin/bharal size tia` reads the specification in signoff/tia.limits.toml, the gm/ID tables in build/tables/ and the sizing equations, and writes the sizes with its predicted figures at the 15 corner points. This note gives how the sizer works, the sized design, its predictions against ngspice, the study of its loop, two other specifications of our own, the planted fault gmid_wl_swapped, and the sign-off after extraction.

## The runs

Unless a section names another run, the figures come from the `.ci/run` on a clean clone of commit 13a208e with an empty HOME, on two cores of an 8-core machine (`taskset -c 0,1`). The design at that commit is the one committed now. `.ci/run` calls `make check`, which builds the tables, runs the tcltest suite, writes the netlist and the layout, runs `bin/bharal predict tia`, and then `signoff run signoff/tia.toml` (signoff 1.6c). The extraction takes wire resistance and capacitance. That run had 818 tests passed, none failed and one skipped, the listed miss that `make check` runs apart. The sign-off verdict was SIGNOFF PASS.

The sizes have not changed since commit fb9e57b, whose CI run on 8 cores made the earlier edition of this note. Its sign-off figures after extraction equal those of the run at 13a208e to the digits printed below.

## How the sizer sizes

The sizer follows the order a designer would take, and checks every step with the half-circuit solver of lib/bharal/smallsignal.tcl on device figures from the tables (lib/bharal/devices.tcl, which corrects the tables' one 2 um finger for the finger count).

- **Bias and tails.** The tails and the bias diode run at gm/ID 12 at tt, 27 C, so that their saturation voltage of about 2 / (gm/ID) fits under the tail headroom. MB is 8 um in two fingers, and RB sets the reference current from the diode's VGS. Every tail, the diode and the pull-down are 0.13 um long (design review R5).
- **Loads.** Each load drops 0.34 V (0.30 V in one shape of the search) at tt, 27 C, from the currents of the operating point at that corner. The sizer then holds 0.25 V across every tail at all 15 points, and the outputs between 0.85 and 0.95 V at ss, -40 C.
- **Feedback resistor.** RF is set for the transimpedance row with a 10 % margin at the lower of the two points ff, -40 C and ff, 85 C, and rounds up to its 0.05 um length grid.
- **Input pair and core.** The search tries nine shapes of the design: the input pair's gm/ID (11, 13 or 15), the core pair's current against the input pair's (0.5 to 1.2), the feedback pair's (0.03 to 0.2) and the load drop. For each shape it steps up a grid of input-pair currents to the least that meets bandwidth with a 20 % margin at ss, 85 C, noise with a 20 % margin at ff, 85 C, and the stretch peaking row with a 70 % margin at ss, 85 C and ss, -40 C. It then bisects between that current and the step below.
- **Choice.** Among the shapes that meet their targets, the sizer keeps the one of least supply current at ff, 85 C. It then predicts every figure at all 15 points and accepts the design only if each binding row and the peaking row meet their margins at their worst point. A row short of its margin moves RF or the input pair's current, by count. A row that still misses refuses the sizing with the row, the point and the best figure.

Two additions came from the first sized layouts:
- The acceptance adds a wiring estimate of 9 fF at each input, 24 fF at each core node X and 10 fF at each output. These are the extracted capacitances of those nets in a sign-off run of an earlier sized design, which was never committed. Without the estimate, that design's peaking after extraction was 1.15 dB at ss, -40 C, over the stretch row's 1 dB, while the solver predicted 0.004 dB in a run outside the repository. The predictions written to params.tcl leave the estimate out, because the prediction check compares them with benches on the schematic.
- The start-up prediction follows the bias line's charge and then the inputs' fall from the supply through RF in series with RL2. The tails hold the core's currents in common mode, so the outputs carry RL2 / (RF + RL2) of the inputs' excess. An ngspice transient of the startup bench showed this tail in the outputs' settling, and an ac run with both inputs driven alike showed the outputs following the inputs with that share (0.58 at 1 to 100 MHz). Both runs were outside the repository.

## Sizes

| part | devices | size |
|---|---|---|
| input pair | M1, M2 | 32/0.13 um each, 16 fingers of 2 um |
| Cherry-Hooper pair | M3, M4 | 16/0.13 um, 4 fingers |
| active feedback pair | M5, M6 | 1/0.13 um |
| tails | M7, M8, M9 | 44 um in 11 fingers, 28 um in 8 fingers, 1.5 um, all 0.13 um long |
| bias | MB, RB | 8/0.13 um diode in 2 fingers, rppd 1 x 23.6 um |
| loads | RL1P/N, RL2P/N | rppd 1 x 5.4 um, 1 x 9.25 um |
| feedback | RFP, RFN | rppd 1 x 8.35 um |
| VBN decoupling | CB | cap_cmim 10 x 10 um |
| power-down | MPD, MDN, buffer | as the first cut |

The input pair sits at the least finger count that the layout's two ABBA rows take, so it runs at a higher gm/ID than the 11 of its shape. The layout is 3412.3 um2, against the first cut's 6424.3 um2 (reports/tia/first_cut.md).

## Predictions against the benches

`bin/bharal predict tia` forms the predictions afresh from the sizes in params.tcl, the tables in build/tables/ and the sizer's equations, at the points of the specification that params.tcl names (`set limits`). It runs the ac, noise and startup benches on netlist/tia.spice at those points and compares the two. It also prints where the fresh predictions differ from those that params.tcl writes at its four significant digits, which happens only when the tables or the sizes changed after sizing. In the CI run above it took 42.7 s on 2 jobs, all 60 figures were within 30 %, and the fresh predictions equalled those written. Each cell is predicted / simulated (error), regrouped by point from the command's table.

| point | transimpedance (kOhm) | bandwidth (MHz) | input noise (nA) | settling (ns) |
|---|---|---|---|---|
| tt, -40 C | 3.657 / 3.712 (-1.49 %) | 1161 / 1259 (-7.79 %) | 189.5 / 197.3 (-3.99 %) | 6.91 / 7.342 (-5.88 %) |
| tt, 27 C | 3.641 / 3.684 (-1.18 %) | 1055 / 1142 (-7.56 %) | 204.9 / 212.4 (-3.54 %) | 7.115 / 7.636 (-6.81 %) |
| tt, 85 C | 3.625 / 3.66 (-0.94 %) | 954.6 / 1031 (-7.42 %) | 214.3 / 221.1 (-3.06 %) | 7.344 / 7.944 (-7.55 %) |
| ff, -40 C | 3.347 / 3.393 (-1.35 %) | 1385 / 1491 (-7.08 %) | 201.7 / 208.9 (-3.45 %) | 6.448 / 6.927 (-6.91 %) |
| ff, 27 C | 3.334 / 3.369 (-1.06 %) | 1258 / 1356 (-7.20 %) | 218 / 225.4 (-3.26 %) | 6.636 / 7.215 (-8.03 %) |
| ff, 85 C | 3.318 / 3.347 (-0.84 %) | 1130 / 1220 (-7.41 %) | 227.6 / 234.9 (-3.11 %) | 6.852 / 7.501 (-8.65 %) |
| ss, -40 C | 4.026 / 4.089 (-1.55 %) | 1089 / 1185 (-8.07 %) | 183.4 / 191.7 (-4.31 %) | 7.419 / 7.772 (-4.55 %) |
| ss, 27 C | 3.99 / 4.047 (-1.39 %) | 966.4 / 1056 (-8.47 %) | 197.2 / 205 (-3.81 %) | 7.572 / 8.037 (-5.79 %) |
| ss, 85 C | 3.968 / 4.014 (-1.14 %) | 868.8 / 945.2 (-8.09 %) | 205.8 / 212.5 (-3.12 %) | 7.817 / 8.339 (-6.26 %) |
| fs, -40 C | 3.691 / 3.744 (-1.43 %) | 1223 / 1324 (-7.58 %) | 191.5 / 199.1 (-3.82 %) | 7.055 / 7.539 (-6.41 %) |
| fs, 27 C | 3.676 / 3.718 (-1.13 %) | 1112 / 1202 (-7.49 %) | 206.7 / 214 (-3.41 %) | 7.254 / 7.849 (-7.57 %) |
| fs, 85 C | 3.661 / 3.695 (-0.92 %) | 1003 / 1084 (-7.51 %) | 215.8 / 222.5 (-3.01 %) | 7.496 / 8.163 (-8.18 %) |
| sf, -40 C | 3.655 / 3.711 (-1.50 %) | 1163 / 1260 (-7.76 %) | 190.8 / 198.8 (-4.03 %) | 6.801 / 7.174 (-5.20 %) |
| sf, 27 C | 3.631 / 3.677 (-1.23 %) | 1046 / 1133 (-7.71 %) | 205.9 / 213.8 (-3.66 %) | 6.971 / 7.44 (-6.29 %) |
| sf, 85 C | 3.612 / 3.648 (-0.98 %) | 941.7 / 1018 (-7.48 %) | 215.3 / 222.4 (-3.17 %) | 7.206 / 7.73 (-6.78 %) |

| figure | worst error | where |
|---|---|---|
| transimpedance | -1.55 % | ss, -40 C |
| bandwidth | -8.47 % | ss, 27 C |
| input noise | -4.31 % | ss, -40 C |
| settling | -8.65 % | ff, 85 C |

The errors differ from the earlier edition's in the second decimal, because the check now compares the fresh predictions at full precision, where it compared the four digits written.

Every prediction falls on the low side. The bandwidth prediction is about 8 % low at every point, as it was for the first cut's half circuit against its benches (reports/equations.md).

The prediction check does not compare peaking, supply current or power-down current. For peaking, tests/size_simulation.test runs the ac bench on the fast specification's design below, whose loop peaks by more than a dB, and holds it at ff, -40 C to within 0.6 dB: 1.42 dB predicted against 1.91 dB simulated at a1d28c8. On this design the solver predicts less than 0.01 dB at every point, where the ac bench read 0.10 dB at ss, -40 C and 0.11 dB at ff, -40 C, in a run outside the repository at four points. The same file holds the two currents at ff, 85 C to the ac and powerdown benches on the committed netlist: 1.061 mA predicted against 1.081 mA (-1.8 %), and 0.1814 uA against 0.1802 uA (+0.6 %).

## Transimpedance limit and active feedback

At ss, 85 C the sizer's half circuit, without the wiring estimate and with RF's input end at AC ground, gives the core a gain A0 of 4.58, a -3 dB frequency fA of 1.85 GHz and an input capacitance CT of 0.568 pF per side. The open-loop bench (benches/tia/openloop.sp) on the committed netlist gives 4.902, 1.776 GHz and 0.5698 pF, so the sizer reads A0 6.5 % low, fA 4.0 % high and CT 0.3 % low (tests/size_simulation.test, in the CI run above).

The transimpedance limit A0 fA / (2 pi CT f3dB^2), with the solver's 868.8 MHz, is 3.14 kOhm per side. The design's transimpedance per side is 1.984 kOhm, 63 % of the limit. The issue that asked for the sizer gives 66 % for the first cut at the same point.

The core does not need its active feedback for bandwidth. Without M5/M6 the core's gain rises to 5.4 and its fA falls to 1.5 GHz, and the closed loop's bandwidth at ss, 85 C rises from 868.8 to 1017 MHz. The search keeps the feedback pair at its smallest shape (1 um), since no shape with more feedback met the targets on less current. The pair stays in the topology.

These figures are the sizer's printout at a1d28c8.

## Supply current

The sized design draws at most 1.067 mA, at ff, 85 C after extraction, against the first cut's 5.67 mA at the same point (reports/tia/first_cut.md), 19 % of it. The sizer predicted 1.061 mA there. The saving comes from the input pair. The 0.5 pF source dominates CT, so a small pair at high gm/ID reaches the bandwidth, and the row nearest its margin in the sizer's acceptance is noise, 230.4 nA at ff, 85 C against the sizer's target of 240 nA.

## Sign-off after extraction

| row | limit | worst | where | least | greatest | status |
|---|---|---|---|---|---|---|
| transimpedance | at least 3 kOhm | 3.3794 | ff, 85 C | 3.3794 | 4.1229 | met |
| bandwidth | at least 700 MHz | 928.76 | ss, 85 C | 928.76 | 1389.3 | met |
| input noise | at most 300 nA | 231.06 | ff, 85 C | 182.12 | 231.06 | met |
| supply current | at most 10 mA | 1.0671 | ff, 85 C | 0.64622 | 1.0671 | met |
| settling | at most 300 ns | 8.7279 | ss, 85 C | 7.2073 | 8.7279 | met |
| power-down current | at most 5 uA | 0.18011 | ff, 85 C | 0.0011103 | 0.18011 | met |
| peaking (stretch) | at most 1 dB | 0.62744 | ss, -40 C | 0.048256 | 0.62744 | met |

drc, lvs, pex and rebuilt passed. Every binding row that the first cut met is met. Noise rose from the first cut's 148.4 nA to 231.1 nA, and settling from 3.56 ns to 8.73 ns, both well within their limits. Peaking rose from 0.043 dB to 0.627 dB.

## Other specifications

`bin/bharal size tia --limits FILE --cin PF --out DIR` sizes for another specification without touching the committed design. Two of our own are in tests/cases/, each our rows with other numbers and without the stretch rows. For each, the sizer wrote a params file and a netlist in build/other/, and `bin/bharal predict tia --params ... --netlist ... --pending` with an empty pending file ran the benches at the 15 points. The prediction check holds the benches' input capacitors at the source that params.tcl names. These runs were made at a1d28c8, when the check still read the predictions written in params.tcl, and were not run again with the fresh predictions.

| specification | source | transimpedance | bandwidth | noise | supply at ff, 85 C | limit ratio | worst prediction errors |
|---|---|---|---|---|---|---|---|
| size_limits_fast | 0.3 pF | at least 2 kOhm | at least 1000 MHz | at most 400 nA | 0.673 mA | 120 % | -1.44 %, -2.53 %, -3.29 %, -11.06 % |
| size_limits_large_diode | 1 pF | at least 2.5 kOhm | at least 500 MHz | at most 350 nA | 1.381 mA | 40 % | -1.75 %, -12.75 %, -4.95 %, -8.81 % |

The worst errors are of transimpedance, bandwidth, noise and settling in that order. All 60 figures of each were within 30 %. The fast specification exceeds the transimpedance limit by 20 % and still meets its bandwidth in the solver and on the schematic. Its loop peaks by up to 1.42 dB in the sizer's prediction, which the limit's form does not allow for, and the specification has no peaking row to hold it. A third case, size_limits_unreachable, asks for 10 kOhm over 1.5 GHz from 1 pF. The sizer refuses it with "bandwidth at ss, 85 C: best 177.4 MHz against at least 1800 MHz with the sizer's margin", and writes nothing.

## The fault gmid_wl_swapped

tests/faults/gmid_wl_swapped.patch exchanges W and L in the table driver's instance line. The exchanged tables read cleanly, but they hold devices 2 um long and 0.13 to 1 um wide. The [[fault]] entry in signoff/tia.toml builds the tables on the patched copy with `bin/bharal tables` and runs `bin/bharal predict tia` alone. It looks for "not in signoff/pending", which only the prediction check's miss table prints. The design and the sizer are left as they are.

In the CI run above (13a208e, signoff's log build/signoff/tia/faults/), the fault passed: "the command exited with 1 and printed 'not in signoff/pending'". On the clean copy the command passed, with 60 of 60 figures compared, no miss, and the fresh predictions equal to those written. On the patched copy the tables built in 13.1 s, and the check printed "0 of 60 figures compared, 60 not formed, 0 runs failed, 60 misses of which 60 unlisted". No prediction could be formed at any of the 15 points, since the finger correction turns the bias diode's cgd negative. The miss table's first row reads:

```
| bharal:predict:tia:transimpedance:tt_-40 | not formed | 3.712 |  | not in signoff/pending | devices: sg13_lv_nmos of 8 um in 2 fingers has cgd -3.347e-16 F, not positive |
```

Over the 15 points that cgd lies between -0.17 and -0.39 fF. The benches still ran on the unchanged schematic, and their figures stand in the table beside each miss.

## Time

- **Sizing.** On an idle 8-core machine at a1d28c8, three runs of `bin/bharal size tia` read the five tables in 0.80 to 0.94 s and sized in 6.23 to 6.74 s. That is far from well under a second, and the row bharal:equations:sizer_seconds keeps it open, under the locked list's row for the sizing equations, since that list has no row of the sizer's own. The search takes about three quarters of it: some 400 operating points, each of about 50 device lookups, as a count of the calls in a run outside the repository showed.
- **CI.** `.ci/run` took 10 min 58 s of wall time on two cores in the run above, with the prediction check at 42.7 s, the signoff spec check at 351 s and the fault at 164 s. That is well inside the 45 minutes the plan allows. The run at 9d0b986, on two cores of the same machine, took 11 min 4 s, and the first cut's 16 min 24 s (reports/tia/first_cut.md).

## Known misses and limits

- The sizer takes about 6.5 s, not well under a second.
- The wiring estimate is three numbers from one extraction of an earlier design, not a model of the layout. The peaking after extraction (0.627 dB at ss, -40 C) is still well above the solver's, with the estimate, at that point.
- At the same VGS an NMOS in fingers of 4 um carries 11 to 24 % more current per um than the tables' 2 um finger (the runs of tests/cases/devices_fingers.sp). The sizer reads the signal devices at their current, where the error is 1.5 % in gm (tests/devices.test, devices-simulation-wide-3), and gives the bias diode and the tails fingers of about 4 um, so the mirror ratios hold. The tables do not correct it, and bharal:tables:finger_width keeps it open.
- The layout generator sizes its current-carrying wires for 60 uA per um of tail width. The tails run at gm/ID 12, which the tt table gives as 12 uA per um at 27 C, a fifth of that, so the wires are wider than they need to be. The load resistors' heads are as wide as the resistors (1 um). The sizer's operating point at ff, 85 C puts 0.29 mA through each RL1 and 0.18 mA through each RL2 (printed outside the repository at a1d28c8), and nothing checks the heads' current.
- The start-up model was formed from one transient and one ac run of an earlier sized design, outside the repository. Its predictions are 4.6 to 8.7 % low on this design, and at worst 11.1 % low on size_limits_fast.
