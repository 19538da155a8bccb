# TIA first cut

The first cut of the TIA is sized from the plan's budget, as the design review corrected it, and drawn in full. This note gives its sizes, the figures of a whole `signoff run` after extraction, and the time of CI.

## The run

The figures below come from one run of `.ci/run` on a clean clone of commit f5e9688, with an empty HOME and the command held to two cores (`taskset -c 0,1 .ci/run`) on an 8-core machine. `.ci/run` calls `make check`, which runs `signoff run signoff/tia.toml` (signoff 1.6c) on the layout and netlist it has just built. The extraction takes wire resistance and capacitance (`parasitics = "rc"`). The tables are signoff's spec/table.md, and the per-corner table was printed from its spec/values.csv by `tclsh reports/tia/table.tcl`.

The verdict was SIGNOFF PASS for the cell: drc, lvs, pex, rebuilt and spec passed. lef, goals and faults had nothing to judge. lock read N/A in the clone, because the locked files are compared only where the shared folder stands beside the project.

## Sizes

| part | devices | size |
|---|---|---|
| input pair | M1, M2 | 160/0.13 um each, 40 fingers |
| Cherry-Hooper pair | M3, M4 | 80/0.13 um, 20 fingers |
| active feedback pair | M5, M6 | 2/0.13 um |
| tails | M7, M8, M9 | 76, 52 and 1 um, all 0.13 um long |
| bias | MB, RB | 4/0.13 um diode, rppd 1 x 10 um |
| loads | RL1P/N, RL2P/N | rppd 6 x 5.8 um (about 263 Ohm), 4 x 6 um (about 407 Ohm) |
| feedback | RFP, RFN | rppd 1 x 7.8 um (about 2.09 kOhm) |
| VBN decoupling | CB | cap_cmim 10 x 10 um |
| power-down | MPD, MDN, buffer | 4 um PMOS header, 1 um pull-down, inverters of 1 um NMOS and 2 um PMOS |

The resistances are the kit's rppd formula at the typical corner, 70 Ohm um / w + 260 Ohm per square.

## Design choices

- The core gain sets the bandwidth. With 2.09 kOhm feedback resistors and the budget's estimate of about 0.85 pF at each input (0.5 pF source, gate and Miller capacitance of the pair, wiring), the input pole lies near 90 MHz, so the closed loop needs a core gain near 9 to reach 700 MHz at ss, 85 C with margin for extraction. The transimpedance at tt, 27 C (3.772 kOhm, from 2 RF A/(1+A) with RF = 2.086 kOhm) gives A = 9.4.
- The active feedback is light. A stronger M5/M6 pair lowers the core gain and speeds up a core that is already far faster than the loop needs, which overdamps the loop (design review R3). An ngspice operating point of the schematic at tt, 27 C, from a deck outside the repository, gave gm3 = 11 mS and gmf = 0.19 mS, so the local loop gain gm3 gmf RL1 RL2 is about 0.2. The response has no peaking above 0.05 dB at any corner.
- The drops across the loads are as large as the headroom allows. At ss, -40 C the outputs sit at 0.884 V, inside the plan's 0.85 to 0.95 V, and the tail drains at 0.267 to 0.277 V, above the 0.2 V the tails need. These levels are the ac bench's out_dc_v and tail figures in the run above.
- Every tail, the bias diode and the pull-down are 0.13 um long, which keeps the power-down current at 0.31 uA at ff, 85 C (design review R5).

## Layout

The layout is 6424 um2. The input pair stands in two rows, ABBA and BAAB, with a dummy finger at each row end and a contacted p-tap ring to VSS around it. An n-tap ring to VDD surrounds the PMOS devices. Wires that carry the tail currents are sized for 60 uA per um of tail width, times the 1.35 spread to ff, 85 C, at 1 mA per um of metal width. The 1 mA per um is the generator's own assumption. We did not find the kit's current-density rule, and signoff does not check current density.

## Figures after extraction

| row | limit | worst | where | least | greatest | status |
|---|---|---|---|---|---|---|
| transimpedance | at least 3 kOhm | 3.4156 | ff, 85 C | 3.4156 | 4.1682 | met |
| bandwidth | at least 700 MHz | 999.78 | ss, 85 C | 999.78 | 1528.1 | met |
| input noise | at most 300 nA | 148.38 | ff, 85 C | 124.07 | 148.38 | met |
| supply current | at most 10 mA | 5.6668 | ff, 85 C | 3.6494 | 5.6668 | met |
| settling | at most 300 ns | 3.5596 | ss, 85 C | 3.0253 | 3.5596 | met |
| power-down current | at most 5 uA | 0.31264 | ff, 85 C | 0.0026424 | 0.31264 | met |
| walk error (stretch) | at most 300 ps | | | | | not measured, no walk bench yet |
| jitter (stretch) | at most 10 ps | | | | | not measured, no jitter bench yet |
| peaking (stretch) | at most 1 dB | 0.043257 | ss, -40 C | 0 | 0.043257 | met |
| offset sigma (stretch) | at most 5 mV | | | | | not measured, no offset bench yet |

Every corner and temperature:

| corner, temperature | transimpedance (kOhm) | bandwidth (MHz) | input_noise (nA) | supply_current (mA) | settling (ns) | powerdown_current (uA) | peaking (dB) |
|---|---|---|---|---|---|---|---|
| tt temp=-40 | 3.788 | 1338 | 126.9 | 4.357 | 3.205 | 0.002885 | 0.003177 |
| tt temp=27 | 3.772 | 1195 | 135.5 | 4.528 | 3.215 | 0.00749 | 0 |
| tt temp=85 | 3.756 | 1055 | 139.5 | 4.674 | 3.44 | 0.06744 | 0 |
| ff temp=-40 | 3.443 | 1528 | 134 | 5.31 | 3.025 | 0.003689 | 0.0143 |
| ff temp=27 | 3.43 | 1371 | 143.7 | 5.509 | 3.147 | 0.03226 | 0 |
| ff temp=85 | 3.416 | 1208 | 148.4 | 5.667 | 3.266 | 0.3126 | 0 |
| ss temp=-40 | 4.168 | 1288 | 124.1 | 3.649 | 3.352 | 0.002642 | 0.04326 |
| ss temp=27 | 4.146 | 1139 | 131.6 | 3.772 | 3.421 | 0.003418 | 0 |
| ss temp=85 | 4.127 | 999.8 | 134.8 | 3.89 | 3.56 | 0.009175 | 0 |
| fs temp=-40 | 3.802 | 1378 | 127.5 | 4.559 | 3.272 | 0.003035 | 0.01024 |
| fs temp=27 | 3.787 | 1231 | 136 | 4.726 | 3.42 | 0.01365 | 0 |
| fs temp=85 | 3.772 | 1085 | 140 | 4.87 | 3.496 | 0.1393 | 0 |
| sf temp=-40 | 3.793 | 1359 | 128.4 | 4.199 | 3.175 | 0.002779 | 0.0147 |
| sf temp=27 | 3.774 | 1211 | 137.1 | 4.358 | 3.161 | 0.004948 | 0 |
| sf temp=85 | 3.757 | 1066 | 141 | 4.498 | 3.225 | 0.02991 | 0 |

Mismatch was not simulated. No row of the specification names samples for the TIA's binding rows, and the offset bench comes in a later issue.

## CI time

`.ci/run` took 16 min 24 s of wall time on two cores, well inside the 45-minute budget. The spec check took 972 s of it: 60 runs of the four benches on the extracted netlist, of which the startup bench's 2 us transients take about three quarters (summed from the run folders' file times). signoff ran drc (28 s), pex (13 s) and lvs (3 s) beside it. The tests, the netlist and the layout take under a minute together. An earlier run of `.ci/run` at commit ca435aa, held to two cores in the same way, took 13 min 56 s.
