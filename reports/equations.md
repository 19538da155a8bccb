# Sizing equations and the half-circuit solver

The sizer works from two parts. lib/bharal/equations.tcl holds the closed forms that a designer uses to place the TIA's poles and budget its noise. lib/bharal/smallsignal.tcl solves the small-signal node equations of the TIA's differential half circuit over frequency, which is what the prediction check will hold against ngspice. This note gives each equation with its source and assumptions, the second simulations that check them, and the first-cut TIA run through the solver.

Every proc takes named arguments in SI units (ohm, farad, siemens, hertz, kelvin). Each argument is required and must be a finite positive number, and a missing, negative, zero or non-numeric argument fails with a message that names it. The one exception is the active-feedback gm of the Cherry-Hooper core, which may be 0 so that the core can be seen without M5 and M6.

## Equations

| proc | form | source |
|---|---|---|
| `transimpedance_limit`, `bandwidth_limit`, `transimpedance_check` | RT <= A fA / (2 pi CT f3dB^2) | the plan (bharal-sizer architecture, section Sizing equations) |
| `resistor_noise` | in = sqrt(4 k T B / R) | thermal noise of a resistor, as the thesis uses it in section 4.1.2 |
| `input_noise` | in^2 = 4kT/(2 RF) B1 + 4kT Gamma/(2 gm1) (2 pi CT)^2 B2^3/3 | the thesis, section 4.1.2, equation (5), with the halving for the floating source derived below |
| `cherry_hooper` | omega_n^2 = (1 + gm2 gmf R1 R2)/(R1 C1 R2 C2), zeta = (R1 C1 + R2 C2)/(2 omega_n R1 C1 R2 C2), A0 = gm1 R1 gm2 R2/(1 + gm2 gmf R1 R2) | derived below from the core's node equations |
| `tia_poles` | roots of (s^2/omega_n^2 + 2 zeta s/omega_n + 1)(1 + s RF CT) + A0 | derived below |
| `startup_time` | C_bias dV / I_bias + ln(50) tau of the slowest node | the plan, section Sizing equations |
| `jitter` | sigma_t = t_r / SNR | the thesis, section 2.2.1, equation (4) |

"The thesis" is Integrated CMOS receiver techniques for sub-ns based pulsed time-of-flight laser rangefinding (doctoral thesis, University of Oulu, 2019). Its equations did not survive the text extraction, so we took each form from the plan or derived it, and used the thesis's text and worked cases to check it. The thesis takes equation (5) from Säckinger (2005) and the jitter rule from Bertolini (1968). We did not have either of those sources.

### Transimpedance limit

RT and CT are per side. For the floating source between the inputs the TIA's transimpedance is 2 RT, so the sizer compares half of it with the limit. The gain-bandwidth A fA is given in hertz. The form is exact for a single-pole core in a loop with a closed-loop Q of 0.707, and it is an upper bound for a lower Q. `transimpedance_check` reports the ratio of RT to the limit and whether the design is over it.

### Noise

The floating source between the inputs sees the two feedback resistors in series, so the resistor term is that of 2 RF. The two input devices' noise voltages also add in series, and each works into its own CT. Both terms are therefore half the single-ended ones. gm1 is one input device's, and B1 and B2 are the noise bandwidths of the two terms. The form leaves out the small term of the input devices' noise voltage across RF, the gate current noise and flicker noise.

1.3 kOhm over 1.5 GHz at 300 K gives 138.3 nA. The thesis quotes about 160 nA for the same resistor and bandwidth (section 4.1.2), 16 % more. We cannot tell where the difference comes from. 160 nA would follow from a noise bandwidth of 2.0 GHz (159.6 nA) or from a temperature of 403 K. The test prints the thesis's figure beside ours and does not use it as a pass mark.

### Cherry-Hooper core and the closed loop

In the half circuit, stage one drives node X (R1, C1) with gm1, stage two drives node Y (R2, C2) with gm2 from X, and the active feedback returns gmf vY into X. The two stages each invert, so

- X: (1/R1 + s C1) vX = -gm1 vin + gmf vY
- Y: (1/R2 + s C2) vY = -gm2 vX

and vY/vin = gm1 R1 gm2 R2 / ((1 + s R1 C1)(1 + s R2 C2) + gm2 gmf R1 R2), which gives the three figures of the table. The poles are the roots of that denominator.

With the core in the shunt-feedback loop, RF from the output of the other side to the input and CT at the input, the half circuit's transimpedance is RF A/(1 + A + s RF CT). The closed-loop poles are then the roots of the cubic in the table. The form takes the core's output as unloaded by RF, and leaves out the current that RF feeds forward to the output.

The roots come from bisection of the cubic's one real root, which holds for repeated roots too, and a quadratic for the rest. A triple root is found to about 5e-6 of its size, which is the limit that rounding sets.

### Start-up

The bias node charges at I_bias until it has moved by dV. Then the slowest signal node settles to 2 % of its step, which takes ln(50), about 3.9, of its time constants. The proc takes the signal nodes as a dict of name to time constant and reports which one is the slowest.

### Jitter

sigma_t = t_r / SNR, with t_r the 10 to 90 % rise time. SNR 10 and a 1 ns rise time give 100 ps, the thesis's worked case in section 2.2.1.

## The half-circuit solver

The solver takes a half circuit of nodes and elements: resistors with their thermal noise, noiseless conductances, capacitors, transconductances and noise current sources. A node reference may name the mirror node on the other side, which carries the negative voltage in differential mode. An element to a mirror node stamps the two nodes with the same sign. This is how the cross-connected RF and the active-feedback pair enter a half circuit.

For the TIA, `bharal::smallsignal::tia` builds the half circuit on the nodes INP, XN and OUTP from the figures of M1, M3 and M6 (gm, gds, cgg, cgd, cdd and the channel noise density sid), RF, RL1, RL2, the source capacitance and the load. The tails carry no differential signal and stand out of the half circuit.

At each frequency the solver builds the nodal matrix with complex numbers from tcllib's math::complexnumbers and solves the transposed matrix once. That gives the output voltage per ampere into every node. From it the solver reads, as the ac and noise benches read them:

- the transimpedance at 10 MHz for the floating source, which is twice the half circuit's, and the single-ended figure, which is the half circuit's;
- the -3 dB bandwidth, the first fall through 0.7079 of the 10 MHz value above 10 MHz on a grid of 100 points a decade to 10 GHz, refined by bisection;
- the peaking above the 10 MHz value, refined by golden section, and never below 0 dB;
- the output noise of each source, integrated from 1 kHz to 2 GHz by the trapezoid rule, and the total over the transimpedance at 10 MHz. Each source stands on both sides and adds in power.

A solve of the first cut at tt, 27 C took 0.48 to 0.55 s in three runs of `bharal::smallsignal::solve` on one core, with the tool at commit 5a46487.

What the solver leaves out:

- the capacitance of the rppd bodies to the substrate, which the operating point does not report. An AC run of a lone rppd at 100 MHz, made outside the repository, measured 0.61 fF at each end of a 1 x 7.8 um RF and 2.0 fF at each end of a 6 x 5.8 um RL1;
- the difference between cdg and cgd, about 19 fF for M1, which moves the current into X by under 1 % at 1 GHz;
- the gate resistance, the gate current noise and flicker noise;
- everything common-mode, the tails among it.

## Second simulations

Each equation and each figure of the solver is checked against an ngspice run of linear elements holding the same values. The equation decks are plain ngspice decks in tests/cases/equations_*.sp, and the tests read each deck's values from its `.param` lines. The solver's stand-in deck is written by `bharal::smallsignal::deck` from the solver's own input. It holds the whole differential circuit, each element on both sides, a conductance as a noiseless self-controlled G source, and each noise source as a G source driven by the thermal noise of 1 Ohm. Each check must agree within 2 %.

The figures below are the output of `tclsh tests/equations_simulation.test` and `tclsh tests/smallsignal_simulation.test` with the tool at commit 5a46487. `make check` runs both.

| check | values | equation or solver | ngspice | error |
|---|---|---|---|---|
| resistor noise, .noise of a resistor | 1.3 kOhm, 1.5 GHz, 300 K | 138.26 nA | 138.26 nA | 0.00 % |
| input noise, total | RF 2 kOhm, gm 20 mS, Gamma 1, CT 0.9 pF, B1 = B2 = 1.5 GHz, ideal virtual grounds | 145.30 nA | 145.30 nA | 0.00 % |
| input noise, resistor term | the same | 78.82 nA | 78.82 nA | 0.00 % |
| input noise, channel term | the same | 122.07 nA | 122.07 nA | 0.00 % |
| Cherry-Hooper gain, AC run of the linear core | gm1 = gm2 = 10 mS, gmf 0.4 mS, 1 kOhm and 100 fF, 500 Ohm and 300 fF | 16.667 | 16.667 | 0.00 % |
| Cherry-Hooper natural frequency, at the -90 degree point | the same | 2.2508 GHz | 2.2508 GHz | 0.00 % |
| Cherry-Hooper damping, from the gain at f_n | the same | 0.58926 | 0.58926 | 0.00 % |
| closed-loop poles, ngspice `pz` | the same core, RF 5 kOhm, CT 1 pF | -4.879e9, -5.994e9 ± j1.044e10 rad/s | the same | 0.00 % of each magnitude |
| start-up, bias ramp, transient | 2 pF, 0.5 V, 100 uA | 10.000 ns | 9.994 ns | +0.06 % |
| start-up, slowest node at 98 % | 3 ns beside 0.5 ns | 21.736 ns | 21.736 ns | 0.00 % |
| transimpedance limit, Butterworth loop | A0 20, fA 1 GHz, CT 0.5 pF, RF 12.72 kOhm (Q 0.7072) | 12110 Ohm at ngspice's f3dB | RT = 12114 Ohm | -0.03 % |
| bandwidth limit | the same | 724.92 MHz | 725.04 MHz | -0.02 % |
| solver, transimpedance | a half circuit with about 2 dB of peaking (tests/cases/smallsignal_peaking.tcl) | 3747.04 Ohm | 3747.04 Ohm | 0.00 % |
| solver, bandwidth | the same | 1098.85 MHz | 1098.91 MHz | -0.01 % |
| solver, peaking | the same | 1.9541 dB | 1.9540 dB | +0.00 % |
| solver, output noise | the same | 452.12 uV | 452.07 uV | +0.01 % |
| solver, transimpedance | the first cut at tt, 27 C | 3746.69 Ohm | 3746.69 Ohm | 0.00 % |
| solver, bandwidth | the same | 1290.57 MHz | 1290.57 MHz | 0.00 % |
| solver, output noise | the same | 505.51 uV | 505.51 uV | 0.00 % |

The start-up deck tapers the charging current over the last millivolt, because a hard switch at dV stalled ngspice's time step. The taper accounts for the 0.06 %. The noise decks sweep linearly, because a `dec` sweep stops at its last whole step below the stop frequency, which cost 3 % of the noise current in a first try. The first cut's peaking is 0 dB in ngspice and 7e-6 dB in the solver. A flat response reads 0 dB in both, so peaking is held to 2 % or 0.01 dB, whichever is larger.

Each check was tried against planted slips, each applied once to a copy of the tool outside the repository, and none is kept:

- In the equations, 15 slips were tried, with the root finder as it stood before commit e6f483a. Among them were twice the noise power, RF in place of 2 RF, gm in place of 2 gm, 1 + 2 gm2 gmf R1 R2 in omega_n, R1 C2 in place of R1 C1, twice the damping, twice the gain, 2 RF CT in the closed loop, twice the ramp and the fastest node in place of the slowest. Every slip failed at least one second simulation and one unit test, and each moved the figure that failed by 11 % or more.
- In the solver:
  - The floating-source factor of 2 left out halved the transimpedance, and the stand-in check failed.
  - A mirror node stamped with the sign of a plain node failed on transimpedance, bandwidth and noise.
  - The noise of one side only cut the noise by 29 %.
  - omega taken as pi f doubled the bandwidth.
- RF joined to the same side's output, a slip in the TIA builder, reaches the stand-in deck as well, so the stand-in check passes it. The unit test of the builder's crossed elements fails on it, and so does the comparison with the benches below (bandwidth -58 %, noise -38 %).
- cgd counted twice at the drain raises the solver's bandwidth for the first cut by 5.5 %. Only the unit test of the builder's capacitances catches it.

The operating-point deck reads each rppd's r_dc. An AC run at 10 MHz of a lone 1 x 7.8 um rppd (tests/cases/rppd_resistance.sp, printed by `tclsh tests/smallsignal_simulation.test` with the tool at commit 5a46487) measures 2073.96 Ohm with no current and 2073.97 Ohm with 0.3 V across. r_dc agrees within 0.001 %. The model's r_ac reads 2004 Ohm in both cases, because it leaves out the two contact resistances.

## The first cut through the solver

benches/tia/op.sp runs an operating point of netlist/tia.spice with the benches' supply, PD drive, source capacitance and load. It prints the figures of M1, M3 and M6 and the r_dc of RFP, RL1N and RL2P. The model's cgg, cgd and cdd hold only the intrinsic charge, so the deck adds the overlap capacitances cgsol and cgdol and the drain junction cjd to them. On a lone 160/0.13 um, 40-finger device at VGS 0.6 V, VDS 0.6 V and VSB 0.3 V, these sums came within 0.01 % of an AC run for cgg and cgd, and 1.3 % below it for cdd. That lone-device run was made outside the repository. The channel noise is the model's sid, which gives Gamma = sid / (4 k T gm) of about 0.84 for M1.

The half circuit at tt, 27 C, as the deck printed it through our runner on netlist/tia.spice at commit 3b15d4e:

| part | gm (mS) | gds (mS) | cgg (fF) | cgd (fF) | cdd (fF) | sid (A^2/Hz) |
|---|---|---|---|---|---|---|
| M1 | 17.76 | 1.240 | 180.8 | 65.63 | 93.36 | 2.48e-22 |
| M3 | 11.04 | 0.745 | 93.81 | 33.39 | 47.29 | 1.53e-22 |
| M6 | 0.187 | 0.0134 | 3.006 | 1.211 | 1.840 | 2.60e-24 |

RF is 2074.0 Ohm, RL1 262.5 Ohm and RL2 406.3 Ohm.

`bin/bharal solve tia --values FILE` prints the solver beside the ac and noise benches, run on the same netlist through our own runner, and beside signoff's figures from its last run, which are on the extracted layout. The table below is that command's output with the tool at commit 3b15d4e. FILE is the spec/values.csv of the `signoff run` in `.ci/run` on a clean clone of the same commit, which ended in SIGNOFF PASS.

| figure | solver | schematic bench | error | signoff's last run |
|---|---|---|---|---|
| transimpedance (kOhm) | 3.747 | 3.747 | -0.0 % | 3.771701 (layout) |
| bandwidth (MHz) | 1291 | 1309 | -1.4 % | 1195.372 (layout) |
| peaking (dB) | 7.233e-06 | 0 |  | 0.0 (layout) |
| input noise (nA) | 134.9 | 135.8 | -0.6 % | 135.46099194 (layout) |

Against signoff's extracted figures the solver is 0.7 % low on transimpedance, 8.0 % high on bandwidth and 0.4 % low on noise.

The solver predicts the schematic within 1.5 % on transimpedance, bandwidth and noise. We did not trace the last 1.4 % of bandwidth. The parts that the solver leaves out, listed above, are the candidates. The solver works from the schematic. The extracted netlist adds 372 fF of wiring, and signoff's bandwidth at tt, 27 C lies 8.7 % below the schematic bench's, so most of the 8 % lies in the wiring rather than in the solver. The prediction check of the next step compares with the schematic, as the plan says.

The same command at three more points, with the tool at commit 3b15d4e, without signoff's figures:

| point | transimpedance | bandwidth | input noise |
|---|---|---|---|
| ss, 85 C | 4.102 against 4.102 kOhm, 0.0 % | 1072 against 1085 MHz, -1.3 % | 137.0 against 137.8 nA, -0.5 % |
| ff, -40 C | 3.417 against 3.417 kOhm, 0.0 % | 1679 against 1705 MHz, -1.5 % | 129.8 against 130.8 nA, -0.8 % |
| ff, 85 C | 3.391 against 3.391 kOhm, 0.0 % | 1293 against 1311 MHz, -1.4 % | 146.1 against 147.1 nA, -0.7 % |

The first figure of each pair is the solver's and the second the schematic bench's. The other eleven points were not run here. The prediction check of the next step runs all 15.

The noise of each source, referred to the input:

| source | nA |
|---|---|
| RF | 71.52 |
| RL1 | 46.03 |
| RL2 | 23.26 |
| M1.channel | 91.16 |
| M3.channel | 45.06 |
| M6.channel | 9.346 |

The input pair gives the largest part, and RF the second. The RF term is 71.5 nA against the plan's estimate of about 60 nA.
