# gm/ID tables

`bharal tables` sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice and writes one table per corner, build/tables/CORNER.tsv. The sizer looks devices up in these tables by VGS, gm/ID or current density. This note says how the tables are made, how long they take, how they compare with a second simulation, and the first figures a designer reads off them.

The tables and times below come from runs of the tool at commit 05e0dbd. The first figures were read off the tt table of those runs by reports/tables_figures.tcl as committed in 2034aa6. The second simulation and the planted bugs are runs at commit 6c9246f, whose driver writes the same tt table to the last digit. All ran on an 8-core machine with ngspice 45 and the kit ihp-sg13g2 0.3.0.

## The grid and the columns

| axis | values |
|---|---|
| corner | tt, ff, ss, fs, sf (sections mos_tt to mos_sf of cornerMOSlv.lib) |
| temperature | -40, 27, 85 C |
| L | 0.13, 0.18, 0.26, 0.36, 0.5, 1.0 um |
| W | 2 um in one finger, written in every row |
| VGS | 0 to 1.2 V in 25 mV steps |
| VDS | 0.3, 0.6, 0.9 V |
| VSB | 0, 0.3 V |

Each corner's table has 10584 rows: two devices, six lengths, three temperatures, two VSB, three VDS and 49 VGS. The columns are corner, temp, device, W, L, VGS, VDS, VSB, ID, gm, gds, gmb, cgg, cgd, cdd, fT, gm/ID, gm/gds, ID/W and vth. Units are SI, except W and L in um and ID/W in A/um. A comment line at the top of each file gives the units, the kit and the corner, and the first line says which command wrote the file.

PMOS rows read in magnitudes. The deck turns the signs of the PMOS bias, and the model reports its operating-point values in magnitudes. gm of an off PMOS can be slightly negative (about -1e-14 S at VGS 0), where the drain leakage falls as VGS rises. The table keeps that value.

## How a table is made

One ngspice process runs per corner. It reads the corner's section of cornerMOSlv.lib once and runs every temperature (`option temp` between analyses), both devices and both analyses. Up to one process runs per core, each with one ngspice thread, and the tool reads and writes each corner's table while the next corner runs.

The circuit holds one device per length and type, 12 in all, with its source at 0 V. Three sources set the NMOS gate, drain and bulk, and voltage-controlled sources give the PMOS nodes the same voltages with the signs turned. Each device reaches its gate and its drain through a 0 V source of its own, whose current the ac runs read.

- **DC columns.** For each temperature and VSB, a nested dc sweep of VGS and VDS saves the model's ids, gm, gds, gmb and vth of every device.
- **Capacitances.** For each bias point, one ac run at 10, 15 and 20 MHz drives every gate with 1 V at 0 degrees and every drain with 1 V at 90 degrees. The gate current is then j omega cgg + omega cgd, so its imaginary part over omega gives cgg and its real part over omega gives cgd. The real part of the drain current is gm - omega cdd, so cdd is its change from 10 to 20 MHz over the change in omega. The same run gives gm once more, and the tool fails the table where it differs from the dc gm by more than 1 % (and 1 nS, for the off devices), which ties each ac row to its dc row.
- **Derived columns.** fT = gm/(2 pi cgg), gm/ID, gm/gds and ID/W.

We do not use the model's own cgg output. A `show` of a 2/0.13 um NMOS at VGS = VDS = 0.6 V, tt, 27 C, from a deck outside the repository, gave cgg 0.74 fF with the overlap capacitances cgsol 1.26 fF and cgdol 1.21 fF apart from it. The ac method gives 3.21 fF at the same point, which holds all three.

The tool reads only the lines it expects. A log line that no good run prints, a data file with a missing row, a value that is not a finite number, a dc row off its VGS, an ac row at another frequency, a capacitance, ID or gds that is not positive, or a disagreement between the two gm values fails the table.

## Lookup

`bharal::tables::lookup` takes the device, temperature, L, VDS and VSB, and one of VGS, gm/ID and ID/W, and returns every column at that point.

- Temperature, VDS and VSB must lie on the grid.
- VGS, gm/ID and ID/W interpolate between the two neighbouring VGS points, and L between the two neighbouring grid lengths. The current columns ID and ID/W interpolate on a log scale, because they change by a factor at each VGS step in weak inversion. Every other column interpolates linearly.
- gm/ID first rises a little with VGS in weak inversion and then falls. Where a gm/ID value is crossed twice, the crossing at the higher VGS counts.
- A request off the grid fails with a message that names the axis and its range. Nothing is clamped.

## Choosing the method

The first decks spent most of their time outside the simulation. These times are for one corner on one core, from decks outside the repository, run while the method was chosen.

| method | time per corner |
|---|---|
| two devices per length and type, one with its gate driven and one with its drain driven, one ac run per bias point, each capacitance computed and echoed by the control script | 8.8 s |
| the same, with each run's currents appended to a file (`wrdata`) | 6.7 s |
| the same, written as a binary rawfile | 5.8 s |
| the same, with the model values saved only for the dc sweeps | 4.4 s |
| one device per length and type with its drain driven at 90 degrees, in seven copies at gates seven VGS steps apart, so that one ac run covers seven points | 4.4 s |
| the same in 49 copies, one ac run for every VDS | 73 s |
| the same in one copy, one ac run per bias point: the method kept | 2.2 to 2.5 s |

Saving the model's operating-point values costs time in every analysis that follows, so the deck saves them only for the dc sweeps and saves only the source currents for the ac runs. Copies of the devices did not help, because the time goes with the number of device evaluations and with the width of each written row.

## Time and size

`make tables` on two cores, run as `taskset -c 0,1 make tables` (two jobs, as `nproc` gives under taskset), and the baseline beside it: a plain nested dc sweep of the same grid without capacitances, the usual way of gm/ID tools, run as `taskset -c 0,1 bin/bharal tables --baseline` on the same circuit with its ac runs left out. Each was run twice in a row.

| run | two cores | all eight cores |
|---|---|---|
| `make tables`, five corners | 7.8 s and 8.7 s | 5.2 s and 4.7 s |
| baseline, nested dc sweep only | 2.5 s and 2.0 s | 1.1 s and 1.0 s |

The whole set meets the target of 10 s on two cores. One corner's ngspice run takes 2.5 s (ngspice's `rusage` on the tt deck): 0.26 s to read the netlist and models, 1.5 s of analysis, and about 0.7 s in the control script's loops and writes. Reading the results and writing the table takes about 0.5 s of Tcl per corner. Five corners on two cores run in three waves, so the two-core time is about three corner runs and one table write. On eight cores all five corners run at once, and the tables are written one after another.

Each table is 1.9 MB, 9.2 MB for the five corners. Loading one table into the lookup takes about 0.55 s (three timed loads of the tt table with the reader at commit 7854068).

## Second simulation

`bin/bharal crosscheck` compares the tt table with a separate single-transistor deck at L 0.13 um, VDS 0.6 V, VSB 0 and the VGS where the table gives gm/ID 12 at 27 C. The deck gives ID, gm and vth from the operating point, gds and gmb from 20 mV steps of VDS and VSB, and fT from the current gain h21 with the gate fed by an ac current through a 1 H choke and the drain shorted by its source. vth is the model's own value in both, so its row checks only that the table puts each value in its place. Two more instances give cgg, cgd and cdd the plain way, one with its gate driven and one with its drain driven, at 10 MHz. `make check` runs the same comparison, with a 5 % limit on every figure, on a tt table that its test builds (tests/tables_simulation.test).

| device | VGS (V) | figure | table | single transistor | error |
|---|---|---|---|---|---|
| sg13_lv_nmos | 0.5488 | ID/W (A/um) | 1.2011e-05 | 1.2019e-05 | -0.06 % |
| sg13_lv_nmos | 0.5488 | gm/ID (1/V) | 12 | 11.996 | +0.03 % |
| sg13_lv_nmos | 0.5488 | gm/gds | 17.086 | 17.086 | +0.00 % |
| sg13_lv_nmos | 0.5488 | gmb (S) | 3.3914e-05 | 3.3893e-05 | +0.06 % |
| sg13_lv_nmos | 0.5488 | fT (Hz) | 1.4745e+10 | 1.4745e+10 | -0.00 % |
| sg13_lv_nmos | 0.5488 | cgg (F) | 3.1137e-15 | 3.1139e-15 | -0.01 % |
| sg13_lv_nmos | 0.5488 | cgd (F) | 1.2083e-15 | 1.2082e-15 | +0.01 % |
| sg13_lv_nmos | 0.5488 | cdd (F) | 1.8898e-15 | 1.8898e-15 | +0.00 % |
| sg13_lv_nmos | 0.5488 | vth (V) | 0.44998 | 0.44998 | +0.00 % |
| sg13_lv_pmos | 0.5329 | ID/W (A/um) | 6.4979e-06 | 6.5211e-06 | -0.36 % |
| sg13_lv_pmos | 0.5329 | gm/ID (1/V) | 12 | 11.975 | +0.21 % |
| sg13_lv_pmos | 0.5329 | gm/gds | 17.955 | 17.946 | +0.05 % |
| sg13_lv_pmos | 0.5329 | gmb (S) | 2.4015e-05 | 2.399e-05 | +0.11 % |
| sg13_lv_pmos | 0.5329 | fT (Hz) | 9.2079e+09 | 9.2125e+09 | -0.05 % |
| sg13_lv_pmos | 0.5329 | cgg (F) | 2.7006e-15 | 2.7013e-15 | -0.03 % |
| sg13_lv_pmos | 0.5329 | cgd (F) | 9.3396e-16 | 9.338e-16 | +0.02 % |
| sg13_lv_pmos | 0.5329 | cdd (F) | 1.5564e-15 | 1.5564e-15 | +0.00 % |
| sg13_lv_pmos | 0.5329 | vth (V) | 0.41442 | 0.41442 | +0.00 % |

The deck's fT is |h21| times frequency at 1 GHz, where h21 falls at 20 dB per decade. h21 itself crosses 1 higher, at 16.5 GHz for the NMOS and 10.2 GHz for the PMOS, 12 % and 11 % above gm/(2 pi cgg). Near fT the drain current holds the feed-through j omega cdg beside gm, which lifts |h21|, and so the unity crossing is not the figure that gm/(2 pi cgg) estimates.

We planted three bugs in copies of the library taken during this work, built the tt table with each and ran `bin/bharal crosscheck` on it, once each. None of these copies is kept.

| planted bug | seen |
|---|---|
| W and L exchanged in each device line | the table read cleanly, and every figure of both devices missed, by 13 % to over 3000 % |
| ID/W from half the width | ID/W missed by +99.9 % (NMOS) and +99.3 % (PMOS), every other figure within 0.4 % |
| drain and source exchanged in each device line | the same table to the printed digits, so the check passed |

The last row is not a miss of the check. The model is symmetric and takes the terminal at the lower potential as its source, so a device with its drain and source exchanged, biased from the same nodes, is the same device at the same point.

## First figures at tt, 27 C

From `tclsh reports/tables_figures.tcl build/tables/tt.tsv`, at VDS 0.6 V and VSB 0. fT and gm/gds are read at gm/ID 10.

| device | L (um) | gm/ID at 0.1 uA/um | gm/ID at 1 uA/um | gm/ID at 10 uA/um | fT at gm/ID 10 (GHz) | gm/gds at gm/ID 10 |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.13 | 27.3 | 23.2 | 12.7 | 21.4 | 17.9 |
| sg13_lv_nmos | 0.5 | 29.5 | 21.2 | 9.9 | 3.7 | 26.3 |
| sg13_lv_pmos | 0.13 | 26.0 | 20.9 | 10.2 | 12.0 | 16.8 |
| sg13_lv_pmos | 0.5 | 26.5 | 14.8 | 5.5 | 1.0 | 86.0 |

The same script reads the NMOS at the points of the plan's first-cut budget, L 0.13 um, VDS 0.6 V and VSB 0.3 V.

| gm/ID (1/V) | VGS (V) | ID/W (uA/um) | fT (GHz) | gm/gds | cgg/W (fF/um) | cgd/W (fF/um) |
|---|---|---|---|---|---|---|
| 13 | 0.553 | 8.5 | 11.6 | 14.8 | 1.52 | 0.60 |
| 11 | 0.601 | 15.0 | 16.6 | 15.8 | 1.58 | 0.61 |
| 8 | 0.702 | 39.0 | 29.9 | 16.9 | 1.66 | 0.62 |

The current densities agree with the budget (8.7, 16 and 40 uA/um) within 7 %, and gm/gds with its "about 15". fT is 19 to 23 % lower than the budget's 15, 21 and 37 GHz, and Cgd is 0.60 fF/um against its 0.46 fF/um. The difference is the finger. An ac run of the same deck outside the repository, at gm/ID 13 (VGS 0.553 V), gave 1.52 fF/um of cgg for 2 um in one finger, 1.53 fF/um for 4 um in one finger, and 1.14 fF/um for 160 um in 40 fingers, the TIA's input pair. Cgd was 0.60 and 0.41 fF/um for the one-finger and the 40-finger device. The tables hold one 2 um finger, so their capacitances per um are a third (cgg) to a half (cgd) too high for a wide device of many fingers, and their fT too low. The sizer has to correct for that, and the row bharal:tables:fingers in signoff/pending keeps it open until it does.

## Charts

gm/ID against ID/W, fT against gm/ID and gm/gds against gm/ID at tt, 27 C, VDS 0.6 V and VSB 0, one line per length, NMOS left and PMOS right. `make figures` writes the tt table and draws them with gnuplot from doc/figures/gmid.gp.

![gm/ID against ID/W](../doc/figures/gmid_idw.png)

![fT against gm/ID](../doc/figures/ft_gmid.png)

![gm/gds against gm/ID](../doc/figures/gain_gmid.png)
