# TIA characterisation

Signoff holds the TIA of designs/tia/params.tcl to its rows at the five paired corners and three temperatures, on the extracted netlist. The characterisation runs every TIA bench at those 15 points, the offset bench over 40 mismatch samples of the input pair alone at each corner, the jitter bench once more with trnoise, and the ac and noise benches over the full cross of MOS, rppd and cap_cmim corners. This note gives the benches and methods, the results, a hand calculation of the offset, the comparison with a measurement outside the project, and the command's time on two cores. The tables at the end are those that the characterisation run printed.

## The runs

- **Characterisation run.** `taskset -c 2,3 make characterise JOBS=2` on a clean clone of commit c308d7a on the 8-core machine. The clone held build/signoff/tia from the CI run below, so the command ran on that sign-off's extracted netlist. Every table and plot in this note comes from this run unless it names another. The plots were drawn again from the run's results by `bin/bharal characterise tia --report` at commit cb3d747, which moves the bandwidth plot's key below the curves.
- **CI run.** `.ci/run` on a clean clone of commit dadbd7b with an empty HOME, held to six cores (`taskset -c 0,1,4-7`). It was green, with 1091 tests passed, none failed and SIGNOFF PASS, in 893 s. Its sign-off measured the offset row after extraction, and its extracted netlist is the one that the characterisation run read. The layout, the params file and the netlist are the same at c308d7a.
- **Schematic run.** `bin/bharal characterise tia --schematic --jobs 4` on a clean clone of commit c308d7a, held to four cores. It gives the input pair's Monte Carlo on the schematic.
- **Offset runs on the schematic.** `signoff sim signoff/tia.toml offset --schematic --corner tt --samples 40`, once in the CI run's clone and once in a worktree of commit e483dad to which we added benches/tia/offset.sp and its `[[bench]]` entry.

## Benches and methods

The command `bin/bharal characterise tia` (lib/bharal/characterise.tcl) plans 596 runs and gives them to the runner, which starts each in a child of its own with ngspice on one thread. A run that fails fails the command, and so do the two checks below. The results go to build/characterise/tia/results.tcl, the tables to build/characterise/tia/tables.md and the plots to doc/figures/, drawn by doc/figures/characterisation.gp.

| part | benches | points | runs |
|---|---|---|---|
| corner points | ac, noise, pulse, walk, jitter, startup, powerdown, offset | tt, ff, ss, fs, sf at -40, 27 and 85 C | 120 |
| trnoise cross-check | a copy of the jitter bench with trnoise | tt, 27 C | 1 |
| input pair's Monte Carlo | offset, seeds 1 to 40 | the five corners at 27 C | 200 |
| operating point for the hand calculation | op, on the schematic | the five corners at 27 C | 5 |
| crossed passive corners | ac, noise | five MOS corners, three rppd and three cap_cmim sections, three temperatures | 270 |

- **Offset bench** (benches/tia/offset.sp). The operating point with PD low and both inputs open, so that RF alone sets their level. It prints vos_mv, V(OUTP) - V(OUTN) in mV. signoff/tia.toml names it as `[[bench]] offset`, and signoff runs it over its 40 samples with every device mismatched for the stretch row offset_sigma. Without mismatch it reads 0.04 to 0.07 mV after extraction.
- **Input pair alone.** The command copies the netlist and adds `mm_ok=0` to every sg13_lv_nmos and sg13_lv_pmos whose gate is not on INP or INN. An extracted netlist names a net's pieces NET__*, so INP__label0xt1 is part of INP. With the MOS section `mos_<corner>_mismatch` each remaining device draws its own delvto, factuo, W and L from the seed. rppd and cap_cmim take their sections without mismatch. On the extraction the pair is 16 devices, 8 fingers of 4 x 0.13 um on each side. tests/characterise_simulation.test shows that a copy with the pair held as well reads the nominal offset under the mismatch section.
- **Trnoise copy.** The command writes the jitter bench with both `trrandom(2 50p 0 1 0)` sources replaced by `trnoise(1 50p 0 0)`, in a deck of its own, since a trrandom source beside trnoise stops repeating as well (reports/tia/timing.md, section Jitter). The deck sets the sources' rms as before. Trnoise interpolates linearly between its 50 ps values where trrandom holds them, so its spectrum falls as sinc^4 and not sinc^2. The static case measures what that costs, and the run still fails outside its 10 %.
- **Crossed corners.** The runner takes `-res` and `-cap` sections in place of the corner's own.

## Results at the corner points

The figures at the 15 points match signoff's. A short script outside the repository held the 121 figures of values.csv in the CI run, transimpedance to jitter, against the characterisation run's results, and found each within 4e-7 of its value.

| row | limit | worst over the 15 points | at |
|---|---|---|---|
| transimpedance | at least 3.0 kOhm | 3.458 kOhm | ff, 85 C |
| bandwidth | at least 700 MHz | 906.1 MHz | ss, 85 C |
| input_noise | at most 300 nA | 229 nA | ff, 85 C |
| supply_current | at most 10 mA | 1.061 mA | ff, 85 C |
| settling | at most 300 ns | 7.954 ns | ss, 85 C |
| powerdown_current | at most 5 uA | 0.1777 uA | ff, 85 C |
| peaking (stretch) | at most 1 dB | 0.5923 dB | ss, -40 C |
| walk_error (stretch) | at most 300 ps | 328 ps | ss, 85 C |
| jitter (stretch, signoff at tt, 27 C only) | at most 10 ps | 2.894 ps | ss, 85 C |

The jitter lies between 2.553 and 2.894 ps over the 15 points. Its static ratio stays between 0.989 and 1.006, well inside the bench's 10 %.

![Transimpedance against frequency at the five corners, 27 C](../../doc/figures/tia_zt_corners.png)

## Jitter with trnoise

At tt, 27 C the trnoise copy read 2.671 ps against 2.708 ps with trrandom, a difference of -0.037 ps. Each jitter is an rms over 200 pulses and carries a standard error of jitter / sqrt(2 x 199), 5.0 %. Their difference carries 0.191 ps, and the command fails beyond three of those, 0.572 ps. The trnoise copy's static ratio was 0.955 against 0.998, a little lower for the sinc^4 spectrum. Trnoise does not repeat, so another run gives another figure. A first run of the command at commit b4f8db6, whose report step then failed as described under Time, read 2.644 ps with trnoise.

## Input pair's Monte Carlo

| netlist | mean (mV) | sigma (mV) | hand calculation (mV) | sigma over hand calculation |
|---|---|---|---|---|
| extracted, tt, 27 C | -0.691 | 1.968 | 2.321 | 0.848 |
| schematic, tt, 27 C (schematic run) | 1.133 | 2.965 | 2.589 | 1.145 |

The five corners use the same seeds, so they draw the same mismatch, and their sigmas lie within 0.5 % of each other (table at the end). They are one draw and not five. A sigma over 40 samples carries a standard error of 1/sqrt(78), 11 %.

![Offset histogram of the 40 samples at tt, 27 C](../../doc/figures/tia_offset_histogram.png)

### Hand calculation

bharal::characterise::pelgrom forms the offset's sigma from the kit's mismatch parameters in sg13g2_moslv_mismatch.lib, for sg13_lv_nmos delvto 3.9 mV um, factuo 0.5 % um, dw 4 nm and dl 2 nm. The kit scales delvto and factuo with 1/sqrt(W L) of each instance, and draws dw and dl at the same size for every instance, whatever its area. For each side of the pair, with total width W, length L and instances of width w_i,

- threshold: delvto^2 / (W L),
- current: (factuo^2 / (W L) + (dl / L)^2 sum(w_i^2) / W^2 + dw^2 N / W^2) / (gm/ID)^2, with N instances, taking the current as a long channel's, proportional to W / L.

The two sides add, and the sum goes to the output through the loop. With both inputs open no current flows in RF, so an input offset reaches the output as A / (1 + A). We take that gain as Zt / (2 RF), with Zt from the ac bench at the same corner and RF and gm/ID from benches/tia/op.sp on the schematic. Zt / (2 RF) leaves out the amplifier's output resistance, which lowers Zt and not the offset's gain. tests/characterise_simulation.test puts 2 mV in series with XM1's gate. One run of that netlist copy with bharal::spice::run, on the schematic of dadbd7b, read 1.794 mV against 2 mV x Zt / (2 RF) = 1.664 mV, 7.8 % more.

We formed each term with bharal::characterise::pelgrom and one kit parameter at a time. At tt, 27 C with gm/ID 14.31 and a gain of 0.8385 the terms are, in mV at the output:

| term | extraction (8 fingers a side) | schematic (one instance a side) |
|---|---|---|
| delvto | 2.267 | 2.250 |
| factuo | 0.203 | 0.202 |
| dl | 0.451 | 1.265 |
| dw | 0.029 | 0.010 |
| all | 2.321 | 2.589 |

The schematic column takes its gain of 0.8322 from the schematic run. The command holds the sigma within a factor of 1.4 of the hand calculation either way, which lies 2.5 standard errors of a 40-sample sigma below and 3.5 above. A factor of 2 either way fails, and tests/characterise.test shows it. The ratios are 0.84 to 0.85 after extraction and 1.12 to 1.17 on the schematic.

The hand calculation puts the difference between the two netlists in the dl term. The kit draws one L for XM1 with its 8 fingers on the schematic, and one for each finger after extraction, so the extraction averages 8 draws. A real finger's length varies with its own edges, so we take the extraction as the closer of the two. The Monte Carlo's gap, 2.965 against 1.968 mV, is wider than the hand calculation's, 2.589 against 2.321 mV. The two sigmas lie 1.3 standard errors above and below their hand calculations, so the rest of the gap is the samples' spread.

### All devices, and the measurement outside the project

| run | devices mismatched | sigma over 40 samples (mV) |
|---|---|---|
| outside the project, schematic at e483dad, another seed | all | 3.33 |
| offset run on the schematic at e483dad | all | 3.516 |
| offset run on the schematic at dadbd7b | all | 3.475 |
| CI run, after extraction | all | 2.974 |
| schematic run | input pair | 2.965 |
| characterisation run, after extraction | input pair | 1.968 |

On the same schematic, e483dad, our figure is 0.19 mV or 5.6 % above the measurement outside the project. Two sigmas over 40 samples each differ by 16 % at one standard error, so the two agree. Signoff's samples use seeds 1 to 40, as ours do, and the outside deck another seed. The design has since been sized again, and on its schematic the figure is 1.2 % lower. The stretch row offset_sigma allows 5 mV. Signoff measures it after extraction at 2.974 mV, so the row has left signoff/pending.

With the input pair alone the sigma is 2.965 mV on the schematic against 3.475 mV with every device, so the pair gives 73 % of the variance there. After extraction it gives 44 %. A trial outside the repository ran signoff's sample deck on the schematic with the MOS section without mismatch, over seeds 1 to 40 with ngspice alone, and read 0.668 mV from the rppd and cap_cmim mismatch, 4 % of the variance. So most of the rest comes from the other MOS devices.

## Crossed passive corners

The plan pairs ff with rppd and cap_cmim at bcs and ss with both at wcs. The table under Pairing at the end gives, for each of the three rows that the crossed corners bear on, the worst paired and crossed figure and how many crossed corners miss the limit.

- **Bandwidth.** The paired ss corner with wcs is the worst of all 45 at each temperature, 906.1 MHz at 85 C. The pairing holds.
- **Input noise.** The paired ff corner with bcs is the worst of all 45, 229 nA at 85 C. The pairing holds.
- **Transimpedance.** The pairing does not bound it. ss devices with the low rppd of bcs give the least, 3.323 kOhm at 85 C, 3.9 % below the paired worst of 3.458 kOhm at ff. Slow devices lower the loop gain A and so Zt = 2 RF A / (1 + A), and the bcs rppd lowers RF. All 45 corners still meet the 3.0 kOhm limit at every temperature, with 11 % to spare.
- **cap_cmim.** Its three sections give the same figures to four digits. The design's one cap_cmim decouples the bias node VBN, where the sections' 10 % of its capacitance changes no figure.

No crossed corner misses a limit, so no row is added to signoff/pending. A specification with less margin in transimpedance would need the crossed ss corner with bcs in its sign-off.

![Bandwidth over the crossed corners](../../doc/figures/tia_bandwidth_crossed.png)

## Time

The characterisation run's 596 runs took 2214 s of wall time on two cores, and `make characterise` 2215 s with the netlist's rule before it. The 15 jitter runs take most of it, 193 to 221 s each on one core by their folders' file times, 3105 s of the 4428 s of core time. The trnoise run took 202 s. The schematic run used four other cores of the machine for the run's first 4 minutes.

A first run of the command, at commit b4f8db6 in the same way, finished its 596 runs in 2309 s and then failed in its report step. The run's name holds "signoff's", whose quote ended gnuplot's string. Commit c308d7a doubles the quote, and the report test now names signoff's netlist, so it fails without the mend. During that first run a CI run used six other cores for 15 of its 38 minutes.

`make characterise` is not part of CI. CI runs the characterisation's unit tests, its report on made-up results, and the pair's Monte Carlo on the schematic (tests/characterise.test and tests/characterise_simulation.test).

## Open

- The walk row stays open as before (reports/tia/timing.md).
- The datasheet that the plan builds from these reports belongs to the hand-over views, bharal:views in signoff/pending.

## Tables

Written by `bin/bharal characterise tia` from build/characterise/tia/results.tcl. Every table here is from one run, `bin/bharal characterise tia` at c308d7a on signoff's extracted netlist build/signoff/tia/netlists/tia.spice, 596 runs on 2 jobs with 2 cores in 2214 s of wall time.

### Benches at the corner points

#### ac

| corner | temp (C) | idd_ma | out_dc_v | x_dc_v | tail1_v | tail2_v | tail3_v | zt_kohm | bw_mhz | peaking_db | zt_se_kohm |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.7787 | 0.8923 | 0.9061 | 0.3298 | 0.3016 | 0.3353 | 3.827 | 1158 | 0.4321 | 1.914 |
| tt | 27 | 0.823 | 0.8722 | 0.8862 | 0.3428 | 0.312 | 0.3425 | 3.801 | 1077 | 0.1876 | 1.901 |
| tt | 85 | 0.8663 | 0.8513 | 0.8655 | 0.3509 | 0.3174 | 0.3448 | 3.776 | 992.1 | 0.04312 | 1.888 |
| ff | -40 | 0.9594 | 0.8553 | 0.8707 | 0.3315 | 0.3023 | 0.34 | 3.502 | 1357 | 0.5791 | 1.751 |
| ff | 27 | 1.012 | 0.8337 | 0.8493 | 0.3423 | 0.3105 | 0.3442 | 3.481 | 1266 | 0.2945 | 1.74 |
| ff | 85 | 1.061 | 0.8122 | 0.8279 | 0.349 | 0.3142 | 0.3443 | 3.458 | 1163 | 0.09873 | 1.729 |
| ss | -40 | 0.6428 | 0.9226 | 0.9359 | 0.3225 | 0.297 | 0.3243 | 4.215 | 1081 | 0.5923 | 2.108 |
| ss | 27 | 0.6755 | 0.9063 | 0.9196 | 0.3373 | 0.309 | 0.3354 | 4.173 | 990.4 | 0.2661 | 2.087 |
| ss | 85 | 0.7106 | 0.8877 | 0.9012 | 0.3473 | 0.3161 | 0.3409 | 4.139 | 906.1 | 0.076 | 2.069 |
| fs | -40 | 0.8211 | 0.8744 | 0.8894 | 0.3343 | 0.3066 | 0.3417 | 3.862 | 1212 | 0.5381 | 1.931 |
| fs | 27 | 0.8667 | 0.8535 | 0.8687 | 0.3463 | 0.3161 | 0.3478 | 3.839 | 1129 | 0.2623 | 1.919 |
| fs | 85 | 0.9109 | 0.832 | 0.8475 | 0.3537 | 0.3206 | 0.3491 | 3.815 | 1040 | 0.08252 | 1.907 |
| sf | -40 | 0.7431 | 0.907 | 0.9203 | 0.323 | 0.2953 | 0.3263 | 3.826 | 1154 | 0.4752 | 1.913 |
| sf | 27 | 0.7833 | 0.8888 | 0.9021 | 0.3367 | 0.3064 | 0.3351 | 3.793 | 1065 | 0.2033 | 1.896 |
| sf | 85 | 0.824 | 0.8693 | 0.8828 | 0.3458 | 0.3125 | 0.3388 | 3.763 | 977.2 | 0.0467 | 1.882 |

#### jitter

| corner | temp (C) | density_pa | amplitude_ua | peak_mv | snr | clean_cross_ps | slope_mv_per_ps | noise_mv | static_mv | static_ratio | cross_ps | jitter_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 7.363 | 25.18 | 71.98 | 99.98 | 71.71 | 0.2524 | 0.7199 | 0.716 | 0.9946 | 71.68 | 2.674 |
| tt | 27 | 8.287 | 28.34 | 76.85 | 99.99 | 73.5 | 0.2675 | 0.7686 | 0.7672 | 0.9982 | 73.48 | 2.708 |
| tt | 85 | 9.002 | 30.86 | 79.21 | 99.99 | 76.55 | 0.2731 | 0.7922 | 0.7938 | 1.002 | 76.55 | 2.745 |
| ff | -40 | 7.385 | 25.1 | 71.91 | 99.99 | 51.65 | 0.2613 | 0.7192 | 0.711 | 0.9886 | 51.62 | 2.553 |
| ff | 27 | 8.327 | 28.25 | 76.91 | 99.99 | 53.44 | 0.2776 | 0.7692 | 0.7629 | 0.9918 | 53.41 | 2.574 |
| ff | 85 | 9.064 | 30.75 | 79.17 | 99.99 | 56.76 | 0.2833 | 0.7917 | 0.7881 | 0.9954 | 56.74 | 2.613 |
| ss | -40 | 7.213 | 24.91 | 75.58 | 99.97 | 87.36 | 0.2557 | 0.756 | 0.7538 | 0.9972 | 87.38 | 2.779 |
| ss | 27 | 8.144 | 28.22 | 79.8 | 99.97 | 90.38 | 0.2673 | 0.7982 | 0.7998 | 1.002 | 90.4 | 2.838 |
| ss | 85 | 8.855 | 30.84 | 81.74 | 99.97 | 94.09 | 0.271 | 0.8176 | 0.8228 | 1.006 | 94.1 | 2.894 |
| fs | -40 | 7.288 | 24.83 | 73.87 | 99.99 | 67.64 | 0.261 | 0.7388 | 0.7333 | 0.9925 | 67.63 | 2.646 |
| fs | 27 | 8.199 | 27.97 | 78.81 | 99.99 | 69.18 | 0.2767 | 0.7882 | 0.7852 | 0.9961 | 69.17 | 2.679 |
| fs | 85 | 8.904 | 30.45 | 81.12 | 99.99 | 72.25 | 0.2824 | 0.8113 | 0.8112 | 0.9999 | 72.22 | 2.718 |
| sf | -40 | 7.392 | 25.31 | 72.26 | 99.98 | 73.67 | 0.2523 | 0.7227 | 0.7188 | 0.9946 | 73.66 | 2.681 |
| sf | 27 | 8.344 | 28.59 | 76.85 | 99.98 | 76.15 | 0.2658 | 0.7686 | 0.7676 | 0.9986 | 76.15 | 2.717 |
| sf | 85 | 9.078 | 31.2 | 79.01 | 99.98 | 79.51 | 0.2706 | 0.7902 | 0.7923 | 1.003 | 79.51 | 2.766 |

#### noise

| corner | temp (C) | in_na |
|---|---|---|
| tt | -40 | 188.1 |
| tt | 27 | 202.2 |
| tt | 85 | 209.8 |
| ff | -40 | 205.3 |
| ff | 27 | 221 |
| ff | 85 | 229 |
| ss | -40 | 179.3 |
| ss | 27 | 191.3 |
| ss | 85 | 197.5 |
| fs | -40 | 191.3 |
| fs | 27 | 205.3 |
| fs | 85 | 212.7 |
| sf | -40 | 188.9 |
| sf | 27 | 202.7 |
| sf | 85 | 210 |

#### offset

| corner | temp (C) | vos_mv |
|---|---|---|
| tt | -40 | 0.05109 |
| tt | 27 | 0.05476 |
| tt | 85 | 0.05863 |
| ff | -40 | 0.06069 |
| ff | 27 | 0.06513 |
| ff | 85 | 0.06973 |
| ss | -40 | 0.04214 |
| ss | 27 | 0.04531 |
| ss | 85 | 0.04862 |
| fs | -40 | 0.0525 |
| fs | 27 | 0.05632 |
| fs | 85 | 0.06033 |
| sf | -40 | 0.04908 |
| sf | 27 | 0.05269 |
| sf | 85 | 0.05645 |

#### powerdown

| corner | temp (C) | ipd_ua |
|---|---|---|
| tt | -40 | 0.001198 |
| tt | 27 | 0.003603 |
| tt | 85 | 0.03773 |
| ff | -40 | 0.001695 |
| ff | 27 | 0.0183 |
| ff | 85 | 0.1777 |
| ss | -40 | 0.001063 |
| ss | 27 | 0.001404 |
| ss | 85 | 0.004459 |
| fs | -40 | 0.001283 |
| fs | 27 | 0.006915 |
| fs | 85 | 0.0756 |
| sf | -40 | 0.001156 |
| sf | 27 | 0.002536 |
| sf | 85 | 0.01935 |

#### pulse

| corner | temp (C) | peak_small_mv | rise_small_ps | fwhm_small_ps | peak_large_mv | rise_large_ps | fwhm_large_ps |
|---|---|---|---|---|---|---|---|
| tt | -40 | 5.792 | 279.1 | 441.7 | 294.3 | 274.6 | 795.7 |
| tt | 27 | 5.486 | 281 | 454.2 | 310.7 | 284.4 | 753 |
| tt | 85 | 5.186 | 283.4 | 468.9 | 324.4 | 294.3 | 717.1 |
| ff | -40 | 5.779 | 267.9 | 405.3 | 332.8 | 268.2 | 663.6 |
| ff | 27 | 5.494 | 269.9 | 416.4 | 348.3 | 277.5 | 630.8 |
| ff | 85 | 5.195 | 272.4 | 430.1 | 358.1 | 285.9 | 607.3 |
| ss | -40 | 6.157 | 287.8 | 465.2 | 264.1 | 278.1 | 953.3 |
| ss | 27 | 5.738 | 290.5 | 482.7 | 277.6 | 289.1 | 906.5 |
| ss | 85 | 5.372 | 293.3 | 500.8 | 291.4 | 300.4 | 862.1 |
| fs | -40 | 6.01 | 276.7 | 431.8 | 314.4 | 274.7 | 762.9 |
| fs | 27 | 5.699 | 278.6 | 444.1 | 330.9 | 284.1 | 722.1 |
| fs | 85 | 5.386 | 281.1 | 458.6 | 344 | 293.7 | 690.5 |
| sf | -40 | 5.786 | 280 | 443.6 | 279.1 | 271.8 | 830.3 |
| sf | 27 | 5.442 | 282.3 | 457.9 | 294 | 282.2 | 785.9 |
| sf | 85 | 5.122 | 284.8 | 473.8 | 307.5 | 293 | 748.5 |

#### startup

| corner | temp (C) | settle_ns |
|---|---|---|
| tt | -40 | 7.02 |
| tt | 27 | 7.261 |
| tt | 85 | 7.517 |
| ff | -40 | 6.578 |
| ff | 27 | 6.816 |
| ff | 85 | 7.059 |
| ss | -40 | 7.49 |
| ss | 27 | 7.706 |
| ss | 85 | 7.954 |
| fs | -40 | 7.188 |
| fs | 27 | 7.443 |
| fs | 85 | 7.708 |
| sf | -40 | 6.879 |
| sf | 27 | 7.097 |
| sf | 85 | 7.337 |

#### walk

| corner | temp (C) | peak_2u_mv | cross_2u_ps | peak_6u3_mv | cross_6u3_ps | peak_20u_mv | cross_20u_ps | peak_63u_mv | cross_63u_ps | peak_200u_mv | cross_200u_ps | walk_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 5.792 | 72.79 | 18.23 | -46.61 | 57.59 | -127.7 | 171.9 | -191.9 | 294.3 | -246.8 | 319.6 |
| tt | 27 | 5.486 | 74.43 | 17.28 | -45.53 | 54.62 | -126.8 | 165 | -191.1 | 310.7 | -246.1 | 320.5 |
| tt | 85 | 5.186 | 77.33 | 16.33 | -43.33 | 51.67 | -124.9 | 157.4 | -189.2 | 324.4 | -244.3 | 321.6 |
| ff | -40 | 5.779 | 52.21 | 18.2 | -63.23 | 57.55 | -142.5 | 174.3 | -205.6 | 332.8 | -259.9 | 312.1 |
| ff | 27 | 5.494 | 54.06 | 17.3 | -61.99 | 54.75 | -141.5 | 167 | -204.7 | 348.3 | -259 | 313.1 |
| ff | 85 | 5.195 | 57.41 | 16.36 | -59.46 | 51.8 | -139.3 | 158.9 | -202.7 | 358.1 | -257.1 | 314.5 |
| ss | -40 | 6.157 | 88.49 | 19.38 | -34.01 | 61.08 | -116.6 | 178.2 | -181.6 | 264.1 | -237.1 | 325.6 |
| ss | 27 | 5.738 | 91.54 | 18.06 | -31.76 | 57.02 | -114.6 | 169.4 | -179.7 | 277.6 | -235.2 | 326.8 |
| ss | 85 | 5.372 | 95.12 | 16.91 | -28.99 | 53.46 | -112.1 | 160.8 | -177.3 | 291.4 | -232.8 | 328 |
| fs | -40 | 6.01 | 68.41 | 18.92 | -50.18 | 59.79 | -131 | 179.2 | -194.9 | 314.4 | -249.8 | 318.2 |
| fs | 27 | 5.699 | 70.08 | 17.95 | -49.09 | 56.75 | -130.1 | 171.9 | -194.2 | 330.9 | -249.1 | 319.1 |
| fs | 85 | 5.386 | 73.11 | 16.96 | -46.81 | 53.68 | -128.1 | 163.8 | -192.3 | 344 | -247.3 | 320.4 |
| sf | -40 | 5.786 | 74.74 | 18.22 | -44.97 | 57.49 | -126.2 | 170.5 | -190.5 | 279.1 | -245.5 | 320.2 |
| sf | 27 | 5.442 | 77.09 | 17.14 | -43.29 | 54.15 | -124.8 | 162.8 | -189.1 | 294 | -244.2 | 321.3 |
| sf | 85 | 5.122 | 80.39 | 16.13 | -40.77 | 51.01 | -122.5 | 154.9 | -187 | 307.5 | -242.1 | 322.4 |

### Jitter with trnoise at tt, 27 C

| source | jitter_ps | cross_ps | noise_mv | static_mv | static_ratio |
|---|---|---|---|---|---|
| trrandom | 2.708 | 73.48 | 0.7686 | 0.7672 | 0.9982 |
| trnoise | 2.671 | 73.65 | 0.7686 | 0.7343 | 0.9554 |

The trnoise jitter differs by -0.03704 ps. Over 200 pulses each jitter has a standard error of jitter / sqrt(2 (200 - 1)), and their difference 0.1907 ps, so the limit is 3 of them, 0.572 ps.

### Input pair's Monte Carlo at 27 C

| corner | samples | mean (mV) | sigma (mV) | least (mV) | greatest (mV) | gm/ID (1/V) | Zt / 2 RF | hand calculation (mV) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | 40 | -0.691 | 1.968 | -4.24 | 3.276 | 14.31 | 0.8385 | 2.321 | 0.8479 |
| ff | 40 | -0.6869 | 1.978 | -4.255 | 3.285 | 13.54 | 0.8503 | 2.36 | 0.8381 |
| ss | 40 | -0.6988 | 1.971 | -4.261 | 3.3 | 15.7 | 0.8393 | 2.314 | 0.8517 |
| fs | 40 | -0.6931 | 1.975 | -4.258 | 3.286 | 14.13 | 0.8468 | 2.345 | 0.842 |
| sf | 40 | -0.6918 | 1.968 | -4.242 | 3.283 | 14.75 | 0.8367 | 2.313 | 0.8509 |

The ratio must lie within a factor of 1.4 either way.

### Crossed passive corners

| MOS | rppd | cap_cmim | ac.zt_kohm at -40 C | ac.zt_kohm at 27 C | ac.zt_kohm at 85 C | ac.bw_mhz at -40 C | ac.bw_mhz at 27 C | ac.bw_mhz at 85 C | noise.in_na at -40 C | noise.in_na at 27 C | noise.in_na at 85 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | typ | typ | 3.827 | 3.801 | 3.776 | 1158 | 1077 | 992.1 | 188.1 | 202.2 | 209.8 |
| tt | typ | bcs | 3.827 | 3.801 | 3.776 | 1158 | 1077 | 992.1 | 188.1 | 202.2 | 209.8 |
| tt | typ | wcs | 3.827 | 3.801 | 3.776 | 1158 | 1077 | 992.1 | 188.1 | 202.2 | 209.8 |
| tt | bcs | typ | 3.426 | 3.398 | 3.371 | 1219 | 1129 | 1036 | 197.6 | 213.1 | 221.7 |
| tt | bcs | bcs | 3.426 | 3.398 | 3.371 | 1219 | 1129 | 1036 | 197.6 | 213.1 | 221.7 |
| tt | bcs | wcs | 3.426 | 3.398 | 3.371 | 1219 | 1129 | 1036 | 197.6 | 213.1 | 221.7 |
| tt | wcs | typ | 4.229 | 4.205 | 4.183 | 1104 | 1029 | 951.4 | 179.3 | 192.2 | 199 |
| tt | wcs | bcs | 4.229 | 4.205 | 4.183 | 1104 | 1029 | 951.4 | 179.3 | 192.2 | 199 |
| tt | wcs | wcs | 4.229 | 4.205 | 4.183 | 1104 | 1029 | 951.4 | 179.3 | 192.2 | 199 |
| ff | typ | typ | 3.906 | 3.886 | 3.865 | 1285 | 1201 | 1107 | 196 | 210.2 | 217.2 |
| ff | typ | bcs | 3.906 | 3.886 | 3.865 | 1285 | 1201 | 1107 | 196 | 210.2 | 217.2 |
| ff | typ | wcs | 3.906 | 3.886 | 3.865 | 1285 | 1201 | 1107 | 196 | 210.2 | 217.2 |
| ff | bcs | typ | 3.502 | 3.481 | 3.458 | 1357 | 1266 | 1163 | 205.3 | 221 | 229 |
| ff | bcs | bcs | 3.502 | 3.481 | 3.458 | 1357 | 1266 | 1163 | 205.3 | 221 | 229 |
| ff | bcs | wcs | 3.502 | 3.481 | 3.458 | 1357 | 1266 | 1163 | 205.3 | 221 | 229 |
| ff | wcs | typ | 4.31 | 4.292 | 4.273 | 1220 | 1143 | 1056 | 187.1 | 200.1 | 206.4 |
| ff | wcs | bcs | 4.31 | 4.292 | 4.273 | 1220 | 1143 | 1056 | 187.1 | 200.1 | 206.4 |
| ff | wcs | wcs | 4.31 | 4.292 | 4.273 | 1220 | 1143 | 1056 | 187.1 | 200.1 | 206.4 |
| ss | typ | typ | 3.811 | 3.768 | 3.731 | 1131 | 1033 | 941 | 187.9 | 201.2 | 208.3 |
| ss | typ | bcs | 3.811 | 3.768 | 3.731 | 1131 | 1033 | 941 | 187.9 | 201.2 | 208.3 |
| ss | typ | wcs | 3.811 | 3.768 | 3.731 | 1131 | 1033 | 941 | 187.9 | 201.2 | 208.3 |
| ss | bcs | typ | 3.407 | 3.363 | 3.323 | 1186 | 1079 | 978.5 | 197.2 | 212 | 220.2 |
| ss | bcs | bcs | 3.407 | 3.363 | 3.323 | 1186 | 1079 | 978.5 | 197.2 | 212 | 220.2 |
| ss | bcs | wcs | 3.407 | 3.363 | 3.323 | 1186 | 1079 | 978.5 | 197.2 | 212 | 220.2 |
| ss | wcs | typ | 4.215 | 4.173 | 4.139 | 1081 | 990.4 | 906.1 | 179.3 | 191.3 | 197.5 |
| ss | wcs | bcs | 4.215 | 4.173 | 4.139 | 1081 | 990.4 | 906.1 | 179.3 | 191.3 | 197.5 |
| ss | wcs | wcs | 4.215 | 4.173 | 4.139 | 1081 | 990.4 | 906.1 | 179.3 | 191.3 | 197.5 |
| fs | typ | typ | 3.862 | 3.839 | 3.815 | 1212 | 1129 | 1040 | 191.3 | 205.3 | 212.7 |
| fs | typ | bcs | 3.862 | 3.839 | 3.815 | 1212 | 1129 | 1040 | 191.3 | 205.3 | 212.7 |
| fs | typ | wcs | 3.862 | 3.839 | 3.815 | 1212 | 1129 | 1040 | 191.3 | 205.3 | 212.7 |
| fs | bcs | typ | 3.459 | 3.434 | 3.408 | 1276 | 1185 | 1088 | 200.6 | 216.1 | 224.4 |
| fs | bcs | bcs | 3.459 | 3.434 | 3.408 | 1276 | 1185 | 1088 | 200.6 | 216.1 | 224.4 |
| fs | bcs | wcs | 3.459 | 3.434 | 3.408 | 1276 | 1185 | 1088 | 200.6 | 216.1 | 224.4 |
| fs | wcs | typ | 4.266 | 4.244 | 4.223 | 1154 | 1078 | 995.5 | 182.5 | 195.4 | 201.9 |
| fs | wcs | bcs | 4.266 | 4.244 | 4.223 | 1154 | 1078 | 995.5 | 182.5 | 195.4 | 201.9 |
| fs | wcs | wcs | 4.266 | 4.244 | 4.223 | 1154 | 1078 | 995.5 | 182.5 | 195.4 | 201.9 |
| sf | typ | typ | 3.826 | 3.793 | 3.763 | 1154 | 1065 | 977.2 | 188.9 | 202.7 | 210 |
| sf | typ | bcs | 3.826 | 3.793 | 3.763 | 1154 | 1065 | 977.2 | 188.9 | 202.7 | 210 |
| sf | typ | wcs | 3.826 | 3.793 | 3.763 | 1154 | 1065 | 977.2 | 188.9 | 202.7 | 210 |
| sf | bcs | typ | 3.424 | 3.39 | 3.357 | 1214 | 1117 | 1020 | 198.4 | 213.6 | 222 |
| sf | bcs | bcs | 3.424 | 3.39 | 3.357 | 1214 | 1117 | 1020 | 198.4 | 213.6 | 222 |
| sf | bcs | wcs | 3.424 | 3.39 | 3.357 | 1214 | 1117 | 1020 | 198.4 | 213.6 | 222 |
| sf | wcs | typ | 4.229 | 4.197 | 4.17 | 1100 | 1019 | 937.7 | 180.1 | 192.6 | 199.2 |
| sf | wcs | bcs | 4.229 | 4.197 | 4.17 | 1100 | 1019 | 937.7 | 180.1 | 192.6 | 199.2 |
| sf | wcs | wcs | 4.229 | 4.197 | 4.17 | 1100 | 1019 | 937.7 | 180.1 | 192.6 | 199.2 |

#### Pairing

| row | temp (C) | limit | worst at the paired corners | worst over the crossed corners | beyond the paired worst | crossed corners that miss |
|---|---|---|---|---|---|---|
| transimpedance | -40 | min 3.0 | 3.502 at ff bcs bcs | 3.407 at ss bcs typ | 2.7 % | 0 of 45 |
| transimpedance | 27 | min 3.0 | 3.481 at ff bcs bcs | 3.363 at ss bcs typ | 3.4 % | 0 of 45 |
| transimpedance | 85 | min 3.0 | 3.458 at ff bcs bcs | 3.323 at ss bcs typ | 3.9 % | 0 of 45 |
| bandwidth | -40 | min 700 | 1081 at ss wcs wcs | 1081 at ss wcs typ | 0.0 % | 0 of 45 |
| bandwidth | 27 | min 700 | 990.4 at ss wcs wcs | 990.4 at ss wcs typ | 0.0 % | 0 of 45 |
| bandwidth | 85 | min 700 | 906.1 at ss wcs wcs | 906.1 at ss wcs wcs | 0.0 % | 0 of 45 |
| input_noise | -40 | max 300 | 205.3 at ff bcs bcs | 205.3 at ff bcs typ | 0.0 % | 0 of 45 |
| input_noise | 27 | max 300 | 221 at ff bcs bcs | 221 at ff bcs typ | 0.0 % | 0 of 45 |
| input_noise | 85 | max 300 | 229 at ff bcs bcs | 229 at ff bcs typ | 0.0 % | 0 of 45 |

Signoff's offset row in its last run, with every device mismatched: `offset_sigma,"tt temp=27, sigma of 40 samples",2.973736992410126,mV,layout`.
