# TIA timing

The TIA of designs/tia/params.tcl is judged for time-of-flight work by its response to a laser pulse. The APD widens a 100 ps laser pulse to about 300 ps (the thesis on CMOS receivers for sub-ns pulsed TOF rangefinding, section 3.1), so three benches drive the floating source with Gaussian current pulses of 300 ps FWHM. benches/tia/pulse.sp gives the output's shape for the datasheet. benches/tia/walk.sp gives walk_ps, which signoff holds to the stretch row walk_error at the 15 points after extraction. benches/tia/jitter.sp gives jitter_ps, which signoff holds to the stretch row jitter at tt, 27 C after extraction. This note gives the benches, the pulse shapes, the walk at every point against the sizer's prediction, the comparison with a measurement outside the project, what meeting the walk row would cost, and the jitter.

## The runs

- **CI run.** `.ci/run` on a clean clone of commit e06107f with an empty HOME, held to six cores (`taskset -c 0,1,4-7`), on the 8-core machine. It ran the tcltest suite, the prediction check and `signoff run signoff/tia.toml` (signoff 1.6c), whose extraction takes wire resistance and capacitance. The walk and the jitter after extraction, each pulse's peak and crossing, and the prediction check's table come from this run.
- **Report run.** `tclsh reports/tia/timing.tcl --signoff DIR`, with DIR that run's build/signoff/tia, read signoff's values.csv, walk logs and jitter log, formed the sizer's predictions afresh from params.tcl and the built tables, and ran the walk bench on the schematic at the 15 points, the pulse bench at tt, 27 C on the schematic and on signoff's extracted netlist, and a copy of the walk bench on that netlist that writes its output for the plot. It held the jitter to the pulse bench's rise on the same netlist. Its tables are pasted below as it printed them.
- **Walk CI run and jitter CI run.** `.ci/run` on clean clones of commits 8e7f08b and 7b539d3 with an empty HOME, held to two cores (`taskset -c 2,3`). The times of sections Jitter and CI time come from these runs, on the design that both commits hold, not the one committed now.
- **Sizer runs.** `bin/bharal size tia --no-layout` on our specification and on tests/cases/size_limits_walk_free.toml, timed in reports/tia/sizing.md, section Time, and run once each in a clean copy of commit 7c13bdf with the built tables.

## Benches

Both benches drive the floating source from INN to INP with 0.5 pF per input and 50 fF per output, as the other benches do, and start from the operating point.

- **Pulses.** Each pulse is a Gaussian of sigma = 300 ps / (2 sqrt(2 ln 2)) = 127.40 ps. `bin/bharal pulses` writes it into each deck as a PWL from lib/bharal/pulses.tcl, sampled every 5 ps within 640 ps (5 sigma) of its centre, and zero one step beyond and between pulses. The breakpoints hold ngspice to 5 ps steps through each pulse, and between pulses it steps up to 200 ps. Two trial copies of the deck outside the repository, one with the Gaussians as a B source and ngspice's steps held to 5 ps throughout and one with this PWL, read the same walk within 0.07 ps on the schematic at tt, 27 C, and took 8.2 s and 1.9 s. `bin/bharal pulses --check` fails when a committed deck differs from what the generator writes, and tests/benches_timing.test runs it.
- **Pulse bench.** A 2 uA pulse at 5 ns and a 200 uA pulse at 25 ns. It prints each one's output peak, 10 to 90 % rise time and FWHM, all from the differential output less its value at 2 ns. Signoff runs only the benches that a row reads, so this bench runs in the report run and in `make characterise`, not in signoff.
- **Walk bench.** Pulses of 2, 6.3, 20, 63 and 200 uA peak at 5, 25, 45, 65 and 85 ns. The threshold is half the output peak of the 2 uA pulse. Each pulse's crossing is its first rising-edge crossing of the threshold within its own 20 ns window, less its centre, and walk_ps is the greatest crossing less the least. The bench prints each pulse's output peak beside its crossing. A 2 uA pulse that goes negative at the output prints no walk, and its echoed line fails the run.

The Gaussian alone crosses A1 / (2 A) of its peak sqrt(2 ln(2 A / A1)) sigma before its centre, so over these pulses it walks (3.2552 - 1.1774) sigma = 264.71 ps. That leaves the amplifier 35.29 ps of the 300 ps row.

tests/benches_timing.test checks both benches on stand-ins of tests/cases. The bench's figures below are from one run of each deck on each stand-in at commit 8e7f08b:

| stand-in | figure | hand calculation | bench |
|---|---|---|---|
| 4 kOhm, one pole at 100 GHz | walk | 264.71 ps | 264.77 ps |
| | crossing of 2 uA | -148.41 ps | -148.44 ps |
| | rise, FWHM | 214.91, 300.00 ps | 214.98, 300.06 ps |
| 4 kOhm, one pole at 500 MHz | walk | 297.19 ps | 297.23 ps |
| | crossing of 2 uA, of 200 uA | -53.35, -350.54 ps | -53.38, -350.61 ps |
| | rise, FWHM | 257.28, 502.00 ps | 257.31, 502.05 ps |
| | peak of 2 uA | 4.2442 mV | 4.2437 mV |

The one-pole figures are those of the exponentially modified Gaussian, the Gaussian convolved with exp(-t / tau) / tau, solved in the test by bisection with erfc integrated by Simpson's rule. Two deliberate test bugs, applied to copies of the walk bench as patches, take the crossings on the falling edge and flip the output's sign. The first puts all five crossings and the walk outside the test's 1 ps, and the second makes the run fail with the bench's own line.

## Pulse shapes

The pulse bench in the report run, at tt, 27 C, on the schematic and on signoff's extracted netlist. The input Gaussian alone rises in 214.9 ps (10 to 90 %) and is 300 ps wide.

| netlist | small peak (mV) | small rise (ps) | small FWHM (ps) | large peak (mV) | large rise (ps) | large FWHM (ps) |
|---|---|---|---|---|---|---|
| schematic | 5.469 | 264.1 | 421.2 | 315.3 | 256.2 | 702.8 |
| extraction | 5.444 | 281.1 | 455.2 | 313.9 | 286.9 | 743.9 |

The plot shows the walk bench's output on signoff's extracted netlist at tt, 27 C, each pulse from its own centre on a log scale, with the threshold (reports/tia/timing_pulses.png, drawn by reports/tia/timing.gp from the report run).

![Output of the walk bench's five pulses at tt, 27 C after extraction](timing_pulses.png)

The amplifier leaves its linear range between the 20 and the 63 uA pulse. At tt, 27 C after extraction the 20 uA pulse peaks at 54.21 mV, 9.96 times the 2 uA pulse's 5.444 mV, and the 63 uA pulse at 164.2 mV, 30.2 times against 31.5 for a linear amplifier, 4.2 % short. The 200 uA pulse peaks at 313.9 mV, 58 times, so the outputs limit there. Over the 15 points (table in section Walk after extraction) the 20 uA pulse stays within 0.8 % of linear, the 63 uA pulse falls 2.8 to 7.6 % short, most at ss, -40 C, and the 200 uA pulse reaches 44 to 70 % of its linear peak. Each pulse's first crossing lies on the leading edge at 2.54 to 3.05 mV, where all five pulses are still linear, so the walk is that of the linear response. After extraction the 200 uA pulse's response rings back above the threshold after its first crossing at every corner at -40 C and at ff and fs at 27 C, so only the first crossing of a shot marks its arrival.

## Walk after extraction

The report run's first table. The extraction's column is signoff's walk_ps, and the own walk is the walk less 264.71 ps. The last column gives the sizer's own walk with the wiring of params.tcl, and in brackets its error against the extraction's.

| point | extraction | predicted with wiring | schematic | predicted without wiring | extraction's own walk | predicted own walk |
|---|---|---|---|---|---|---|
| tt, -40 C | 319.6 | 319.0 | 306.6 | 308.1 | 54.9 | 54.3 (-1.2 %) |
| tt, 27 C | 320.5 | 319.7 | 307.6 | 309.0 | 55.7 | 55.0 (-1.3 %) |
| tt, 85 C | 321.5 | 320.8 | 308.8 | 310.2 | 56.8 | 56.1 (-1.3 %) |
| ff, -40 C | 312.1 | 311.5 | 300.6 | 302.1 | 47.4 | 46.8 (-1.3 %) |
| ff, 27 C | 313.1 | 312.4 | 301.8 | 303.2 | 48.4 | 47.7 (-1.4 %) |
| ff, 85 C | 314.5 | 313.9 | 303.2 | 304.6 | 49.8 | 49.2 (-1.1 %) |
| ss, -40 C | 325.6 | 324.6 | 310.8 | 312.2 | 60.9 | 59.9 (-1.6 %) |
| ss, 27 C | 326.7 | 325.9 | 312.2 | 313.7 | 62.0 | 61.2 (-1.3 %) |
| ss, 85 C | 327.9 | 327.0 | 313.5 | 315.0 | 63.1 | 62.3 (-1.3 %) |
| fs, -40 C | 318.2 | 317.6 | 305.4 | 306.9 | 53.5 | 52.9 (-1.1 %) |
| fs, 27 C | 319.1 | 318.4 | 306.4 | 307.8 | 54.4 | 53.7 (-1.3 %) |
| fs, 85 C | 320.3 | 319.7 | 307.7 | 309.2 | 55.6 | 55.0 (-1.2 %) |
| sf, -40 C | 320.2 | 319.4 | 306.9 | 308.4 | 55.5 | 54.7 (-1.4 %) |
| sf, 27 C | 321.2 | 320.4 | 308.1 | 309.5 | 56.5 | 55.7 (-1.4 %) |
| sf, 85 C | 322.4 | 321.6 | 309.4 | 310.8 | 57.7 | 56.9 (-1.3 %) |

The row holds nowhere. The walk after extraction runs from 312.1 ps at ff, -40 C to 327.86 ps at ss, 85 C, against at most 300 ps. The amplifier's own part is 47.4 to 63.1 ps, where the row leaves it 35.29 ps. The extraction adds 11 to 15 ps to the schematic's walk at every point, and the sizer's half circuit with the wiring of params.tcl predicts the walk after extraction within 1.0 ps, its own part 1.1 to 1.6 % low.

Each pulse's output peak (mV) and its crossing from its centre (ps) on signoff's extracted netlist, from the walk logs of the CI run:

| point | 2 uA | 6.3 uA | 20 uA | 63 uA | 200 uA |
|---|---|---|---|---|---|
| tt, -40 C | 5.74, +72.5 | 18.07, -47.0 | 57.08, -128.1 | 170.96, -192.2 | 296.65, -247.2 |
| tt, 27 C | 5.44, +74.0 | 17.14, -46.0 | 54.21, -127.3 | 164.24, -191.5 | 313.92, -246.5 |
| tt, 85 C | 5.15, +76.8 | 16.23, -43.9 | 51.37, -125.4 | 156.84, -189.7 | 327.93, -244.8 |
| ff, -40 C | 5.73, +52.0 | 18.05, -63.5 | 57.10, -142.8 | 173.37, -205.9 | 335.78, -260.1 |
| ff, 27 C | 5.46, +53.7 | 17.18, -62.3 | 54.38, -141.9 | 166.25, -205.1 | 351.82, -259.4 |
| ff, 85 C | 5.17, +57.0 | 16.27, -59.9 | 51.52, -139.7 | 158.26, -203.1 | 361.38, -257.5 |
| ss, -40 C | 6.09, +88.0 | 19.18, -34.5 | 60.47, -117.0 | 177.22, -182.0 | 265.60, -237.5 |
| ss, 27 C | 5.69, +91.0 | 17.90, -32.3 | 56.52, -115.1 | 168.51, -180.2 | 280.00, -235.8 |
| ss, 85 C | 5.33, +94.4 | 16.79, -29.6 | 53.08, -112.7 | 160.16, -177.9 | 294.53, -233.4 |
| fs, -40 C | 5.96, +68.1 | 18.76, -50.5 | 59.29, -131.3 | 178.27, -195.3 | 317.01, -250.1 |
| fs, 27 C | 5.66, +69.7 | 17.81, -49.5 | 56.35, -130.5 | 171.12, -194.6 | 334.38, -249.5 |
| fs, 85 C | 5.35, +72.6 | 16.86, -47.3 | 53.38, -128.6 | 163.20, -192.8 | 347.69, -247.7 |
| sf, -40 C | 5.73, +74.4 | 18.04, -45.4 | 56.95, -126.6 | 169.54, -190.9 | 281.05, -245.8 |
| sf, 27 C | 5.40, +76.6 | 16.99, -43.8 | 53.71, -125.2 | 161.97, -189.6 | 296.82, -244.6 |
| sf, 85 C | 5.09, +79.8 | 16.02, -41.3 | 50.68, -123.1 | 154.20, -187.5 | 310.76, -242.6 |

## Prediction check

The prediction check compares the amplifier's own walk, the walk bench's walk less 264.71 ps, as its fifth figure (design review R14). In the CI run it held the sizer's own walk within 3.04 to 4.01 % of the schematic's at all 15 points, for example 44.27 ps against 42.87 ps at tt, 27 C. tests/predict.test, predict-walk-2, replaces the sizer's walk with the Gaussian's 264.71 ps, and the check misses by -100 %. On the walk itself it would have read -13.9 %, inside the 30 %.

The sizer forms the walk from its half circuit's transfer, in controllable canonical form, stepped by the trapezoidal rule every 5 ps through the Gaussian, and reads the five crossings on the rising edge as the bench does (lib/bharal/pulses.tcl). tests/pulses.test holds it to the one-pole hand calculation within 0.2 ps. Tcl's `time` of five calls at ss, 85 C with the committed design and its wiring gave 2.3 ms a call in one run at e06107f, on one core held by `taskset`.

## Against the measurement outside the project

A deck with the same definitions, run outside the project on the schematic committed at e483dad, read 307 ps at tt, 27 C and 313 ps at ss, 85 C. The project's walk bench on that commit's netlist/tia.spice, run once each with bharal::spice::run, reads 307.47 ps at tt, 27 C and 313.46 ps at ss, 85 C, within half a picosecond of both. The committed design comes from the layout-aware sizer. On its schematic the bench reads 307.6 ps at tt, 27 C and 313.5 ps at ss, 85 C (table above), within 0.1 ps of its figures at e483dad. Signoff's figures are larger, 320.5 and 327.86 ps, because they are taken after extraction, whose wiring slows the amplifier's edge.

## What meeting the row would cost

The sizer takes walk_error as a target where the binding rows allow it (reports/tia/sizing.md, section How the sizer searches). In the sizer run on our specification, the search with the walk as a target raised the supply current from 1.035 mA to 4.562 mA and reached 302.7 ps at ss, 85 C in its half circuit with the fixed wiring estimate, where the design without the target walks 325.8 ps. It missed the target of 292.9 ps, and the design without the target stands. The same search, run once more from a script with bharal::size::size and bharal::size::study, puts the extra current into a faster core. Its A0 is 5.71 and its fA 3.06 GHz at ss, 85 C, against 4.4 and 1.77 GHz for the design that stands, with M1 and M2 of 75.2 um and M7 of 208 um. Its bandwidth there barely moves, 854 MHz against 816.5 MHz in the half circuit without wiring, since with 0.5 pF per input the loop is gain-limited (reports/tia/sizing.md, section Transimpedance limit and active feedback). The walk follows the response's shape more than its bandwidth. The one-pole stand-in at 500 MHz walks only 297.19 ps.

Peaking does not buy it either. On tests/cases/size_limits_walk_free.toml, ours without the stretch peaking row, the search with the walk as a target reached 302.0 ps with 5.622 mA, and the design without the target, sized with no peaking target at all, walks 342.3 ps at ss, -40 C with 0.674 mA.

So within the binding rows the sizer's search finds no design that meets the row with its margin, even at four to five times the current. The extraction adds a further 11 to 15 ps. bharal:stretch:tia:walk_error stays open in signoff/pending with the worst figure after extraction, 327.86 ps at ss, 85 C. These are one search of the sizer each, not the three recorded attempts that would show the row out of reach.

## Jitter

The jitter bench drives the TIA as the other timing benches do, with a noise source added at each input. ngspice's transient carries no device noise, so the bench forms that noise from the noise analysis at its own point.

- **Noise sources.** Each input takes a current from VSS, the transconductance of a Gaussian trrandom voltage held for 50 ps. A held Gaussian of rms sigma has the one-sided density 2 sigma^2 (50 ps) sinc^2(pi f 50 ps), flat within 3.3 % up to 2 GHz. The specification names trnoise, but ngspice 45's trnoise does not repeat under a fixed seed (design review R16), so the bench uses trrandom, and its deck says why.
- **Density.** The bench runs the noise bench's analysis, the output rms from 1 kHz to 2 GHz, then the transfer from each source to the differential output from 1 kHz to 20 GHz, the held steps' first null. It sets each source's rms so that the two sources give the noise analysis' rms at the output. Nothing is typed in, so the density follows the corner, the temperature and the netlist.
- **Static case.** Noise alone for 40 periods of 5 ns after the first. The bench prints the transient's rms about its mean beside the noise analysis' rms, and their ratio. A ratio outside 10 % prints no jitter, and the echoed line fails the run.
- **Pulse.** A Gaussian of 300 ps FWHM in every period but the first. `bin/bharal pulses` writes it as a closed form of time rather than a PWL (design review R15). Two noiseless runs of one pulse set its amplitude so that its peak is 100 times the noise analysis' rms, the first at 2 uA, where the amplifier is linear, and the second correcting for the amplifier's compression. A third noiseless run gives the threshold at half the peak, the crossing there, and the slope as the chord from 45 to 55 % of the peak.
- **Pulse train.** 200 pulses with the noise, 5 ns apart, 1005 ns in all. Each crossing is the first rising crossing of the threshold in the pulse's own period, less its centre. jitter_ps is the crossings' standard deviation over 199 degrees of freedom, and cross_ps their mean.

The run's length is a count of periods, and its transient steps are fixed at 5 ps for output and at most 50 ps. Within a pulse ngspice's own error control keeps the steps shorter. A trial copy of a draft of the deck outside the repository, with the maximum step held to 5 ps and run once with bharal::spice::run before 7b539d3, read a jitter of 2.5305 ps on the schematic at tt, 27 C, against 2.5291 ps for the draft and for the committed deck, and the noiseless crossing 0.2 ps later. The trial took 98 s and the draft 46 s.

### Stand-in

tests/benches_timing.test runs the bench on tests/cases/tia_jitter_pole.spice, the one-pole stand-in of the walk checks with the thermal noise of 1 kOhm sensed at each input. A hand calculation gives each figure: the noise of two 1 kOhm resistors through 2 kOhm and a 500 MHz pole, the density from the same integral with the sinc^2 weight by Simpson's rule, and the crossing and slope from the exponentially modified Gaussian. At SNR 100 the jitter is sigma_v over the slope at the half point, the peak over 100 times the response's derivative there. The bench's figures are from one run at the commit of the jitter CI run.

| figure | hand calculation | bench |
|---|---|---|
| noise analysis rms | 0.29649 mV | 0.29643 mV |
| density per input | 3.8388 pA/sqrt(Hz) | 3.8378 pA/sqrt(Hz) |
| static rms | 0.29649 mV, within 10 % | 0.30257 mV |
| amplitude at SNR 100 | 13.972 uA | 13.988 uA |
| noiseless crossing | -53.35 ps | -53.65 ps |
| slope, 45 to 55 % | 0.11400 mV/ps | 0.11344 mV/ps |
| jitter | 2.595 ps | 2.622 ps |

The jitter of 200 pulses carries a statistical error of 1/sqrt(398), 5 %, so the test holds it within 15 %. Two deliberate test bugs, applied to copies of the bench as patches, read the crossings on the falling edge and double the jitter. bharal::jitter::check, given under After extraction, fails both: the first puts the crossings' mean at +449.1 ps against the noiseless crossing's -53.6 ps, and the second reads 2.0 times both estimates. Copies with the sources scaled to put the static ratio at 0.89 and 1.11 fail their runs, and at 0.91 and 1.09 pass. Two runs of the bench give the same static rms, jitter and mean crossing. A deck of one trnoise source through an RC, tests/cases/jitter_trnoise.sp, gives a different rms on each run. Three runs of it with bharal::spice::run, in the working tree before 7b539d3, read 273.9, 254.6 and 284.7 mV.

### After extraction

The report run's jitter tables, at tt, 27 C on signoff's extracted netlist:

| noise analysis rms (mV) | static rms (mV) | ratio | density per input (pA/sqrt(Hz)) | pulse (uA) | peak (mV) | SNR | jitter (ps) |
|---|---|---|---|---|---|---|---|
| 0.7787 | 0.7776 | 0.9985 | 8.460 | 28.94 | 77.86 | 99.99 | 2.709 |

| estimate | from | value (ps) | jitter over estimate |
|---|---|---|---|
| t_r / SNR | rise 281.1 ps, SNR 99.99 | 2.811 | 0.964 |
| sigma_v / slope | 0.7787 mV over 0.2709 mV/ps | 2.874 | 0.942 |

The crossings' mean lies at +73.09 ps from the centre, the noiseless pulse's crossing at +73.11 ps.

The static rms lies within 0.2 % of the noise analysis' rms. That rms over the 10 MHz transimpedance, 0.77874 mV over 3.7870 kOhm, is 205.63 nA, the noise bench's input_noise at the point in the same run to five digits. The jitter of 2.709 ps meets the row of at most 10 ps. bharal:stretch:tia:jitter has left signoff/pending.

bharal::jitter::check (lib/bharal/jitter.tcl) holds the jitter within 30 % of both estimates, and the report script fails where it misses. For a Gaussian the two estimates nearly agree: its 10 to 90 % rise is 1.687 sigma and its slope at the half point 0.589 of the peak per sigma, so t_r / SNR = 1.687 sigma / SNR and sigma_v / slope = 1.699 sigma / SNR. tests/jitter.test holds the check just inside and just past 30 % on each side of each estimate, and fails a falling slope, a mean crossing more than one jitter from the noiseless crossing on either side, and missing or garbled figures.

### Time

One run of the bench from the jitter CI run's clone, with bharal::spice::run on one core held by `taskset`, took 247.5 s on that run's extracted netlist and 42.1 s on the schematic. Two earlier runs of the same deck, on the extracted netlist of a sign-off of the same layout in a copy of the working tree and on the schematic, took 199.9 s and 31.0 s, so the time varies by a fifth or more between runs on this machine. In the jitter CI run signoff's jitter run took 209.6 s, from its run folder's file times, and the spec check 479 s on the two cores.

## CI time

The jitter CI run took 17 min 18 s of wall time on two cores, 2 min 26 s more than the walk CI run below. 1031 tests passed and none failed, the two listed misses ran apart, and the verdict was SIGNOFF PASS. Signoff's spec check took 479 s against 309 s, and its fault 220 s. Signoff started the jitter run of 209.6 s last, as the other runs ended, and it ran alone on one core for its last 200 s, by the run folders' file times. The run stays well within the plan's 45 minutes on a two-core machine.

The walk CI run took 14 min 52 s of wall time on two cores, against 10 min 8 s before the walk bench, the figure that the walk issue gives. 981 tests passed and none failed, the two listed misses ran apart, and the verdict was SIGNOFF PASS. Within the run signoff's spec check took 309 s and its fault 258 s, and the prediction check 60.9 s on 2 jobs.

The walk bench adds 15 runs on the extracted netlist to the spec check, which took 11.0 s at tt, 27 C and 14.0 s at ss, 85 C on one core, one run each with bharal::spice::run on the extracted netlist of a sign-off of this layout made before 7c13bdf in a copy of the working tree, and 15 runs on the schematic, about 2 to 3 s each, to the prediction check and again to the fault, which runs the prediction check on exchanged tables. The first sizing of our specification now searches twice in tests/size_simulation.test. The run stays well within the plan's 45 minutes on a two-core machine.

## Known misses and limits

- The walk row misses at all 15 points after extraction, by 12.1 to 27.9 ps (section Walk after extraction).
- The pulse bench is not in signoff's configuration, since signoff runs only the benches that a row reads. Its figures here are at tt, 27 C only, and reports/tia/characterisation.md gives them at all 15 points after extraction.
- Signoff measures the jitter at tt, 27 C only, the one point that the specification names. reports/tia/characterisation.md gives it at all 15 points, and the trnoise cross-check at tt, 27 C.
- The sizer's walk search costs a second search in the first sizing of a specification with a walk row, and that search is not repeated in the layout passes, so the cost above holds for the fixed wiring estimate.
