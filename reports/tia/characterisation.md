# TIA characterisation

Signoff holds the TIA of designs/tia/params.tcl to its rows at the five paired corners and three temperatures, on the extracted netlist. The characterisation runs every TIA bench at those 15 points, the offset bench over 40 mismatch samples of the input pair alone at each corner, the jitter bench once more with trnoise, and the ac and noise benches over the full cross of MOS, rppd and cap_cmim corners. This note gives the benches and methods, the results, a hand calculation of the offset, the comparison with a measurement outside the project, and the command's time on two cores. The tables at the end are those that the characterisation run printed.

## The runs

- **Characterisation run.** `taskset -c 2,3 make characterise JOBS=2` in the clone of the CI run below, a clean clone of commit e06107f on the 8-core machine. The clone held build/signoff/tia from the CI run, so the command ran on that sign-off's extracted netlist. Every table and plot in this note comes from this run unless it names another.
- **CI run.** `.ci/run` on a clean clone of commit e06107f with an empty HOME, held to six cores (`taskset -c 0,1,4-7`). It was green, with 1114 tests passed, none failed and SIGNOFF PASS, in 558 s. Its sign-off measured the offset row after extraction, and its extracted netlist is the one that the characterisation run read.
- **Schematic run.** `bin/bharal characterise tia --schematic --jobs 4` in a copy of the CI run's clone, held to four cores (`taskset -c 4-7`). It gives the input pair's Monte Carlo on the schematic.
- **Offset runs on the schematic.** `signoff sim signoff/tia.toml offset --schematic --corner tt --samples 40` in a copy of the CI run's clone, held to two cores. Two earlier runs of the same command give the older rows under All devices, one in the clone of an earlier CI run at commit dadbd7b and one in a worktree of commit e483dad to which we added benches/tia/offset.sp and its `[[bench]]` entry.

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
- **Input pair alone.** The command copies the netlist and adds `mm_ok=0` to every sg13_lv_nmos and sg13_lv_pmos whose gate is not on INP or INN. An extracted netlist names a net's pieces NET__*, so INP__label0xt1 is part of INP. With the MOS section `mos_<corner>_mismatch` each remaining device draws its own delvto, factuo, W and L from the seed. rppd and cap_cmim take their sections without mismatch. On the extraction the pair is 16 devices, 8 fingers of 3.7 x 0.13 um on each side. tests/characterise_simulation.test shows that a copy with the pair held as well reads the nominal offset under the mismatch section.
- **Trnoise copy.** The command writes the jitter bench with both `trrandom(2 50p 0 1 0)` sources replaced by `trnoise(1 50p 0 0)`, in a deck of its own, since a trrandom source beside trnoise stops repeating as well (reports/tia/timing.md, section Jitter). The deck sets the sources' rms as before. Trnoise interpolates linearly between its 50 ps values where trrandom holds them, so its spectrum falls as sinc^4 and not sinc^2. The static case measures what that costs, and the run still fails outside its 10 %.
- **Crossed corners.** The runner takes `-res` and `-cap` sections in place of the corner's own.

## Results at the corner points

The figures at the 15 points match signoff's. A short script outside the repository held the 121 figures of values.csv in the CI run, transimpedance to jitter, against the characterisation run's results, and found each within 4e-7 of its value.

| row | limit | worst over the 15 points | at |
|---|---|---|---|
| transimpedance | at least 3.0 kOhm | 3.447 kOhm | ff, 85 C |
| bandwidth | at least 700 MHz | 900.6 MHz | ss, 85 C |
| input_noise | at most 300 nA | 233 nA | ff, 85 C |
| supply_current | at most 10 mA | 1.048 mA | ff, 85 C |
| settling | at most 300 ns | 8.009 ns | ss, 85 C |
| powerdown_current | at most 5 uA | 0.175 uA | ff, 85 C |
| peaking (stretch) | at most 1 dB | 0.5467 dB | ff, -40 C |
| walk_error (stretch) | at most 300 ps | 327.9 ps | ss, 85 C |
| jitter (stretch, signoff at tt, 27 C only) | at most 10 ps | 2.896 ps | ss, 85 C |

The jitter lies between 2.556 and 2.896 ps over the 15 points. Its static ratio stays between 0.989 and 1.007, well inside the bench's 10 %.

![Transimpedance against frequency at the five corners, 27 C](../../doc/figures/tia_zt_corners.png)

## Jitter with trnoise

At tt, 27 C the trnoise copy read 2.850 ps against 2.709 ps with trrandom, a difference of 0.141 ps. Each jitter is an rms over 200 pulses and carries a standard error of jitter / sqrt(2 x 199), 5.0 %. Their difference carries 0.197 ps, and the command fails beyond three of those, 0.591 ps. The trnoise copy's static ratio was 1.011 against 0.999, so this run shows no loss from the sinc^4 spectrum. Trnoise does not repeat, so another run gives another figure. A first run of the command at commit b4f8db6, whose report step then failed as described under Time, read 2.644 ps with trnoise.

## Input pair's Monte Carlo

| netlist | mean (mV) | sigma (mV) | hand calculation (mV) | sigma over hand calculation |
|---|---|---|---|---|
| extracted, tt, 27 C | 0.144 | 2.577 | 2.402 | 1.073 |
| schematic, tt, 27 C (schematic run) | 1.148 | 3.012 | 2.667 | 1.129 |

The five corners use the same seeds, so they draw the same mismatch, and their sigmas lie within 0.5 % of each other (table at the end). They are one draw and not five. A sigma over 40 samples carries a standard error of 1/sqrt(78), 11 %.

![Offset histogram of the 40 samples at tt, 27 C](../../doc/figures/tia_offset_histogram.png)

### Hand calculation

bharal::characterise::pelgrom forms the offset's sigma from the kit's mismatch parameters in sg13g2_moslv_mismatch.lib, for sg13_lv_nmos delvto 3.9 mV um, factuo 0.5 % um, dw 4 nm and dl 2 nm. The kit scales delvto and factuo with 1/sqrt(W L) of each instance, and draws dw and dl at the same size for every instance, whatever its area. For each side of the pair, with total width W, length L and instances of width w_i,

- threshold: delvto^2 / (W L),
- current: (factuo^2 / (W L) + (dl / L)^2 sum(w_i^2) / W^2 + dw^2 N / W^2) / (gm/ID)^2, with N instances, taking the current as a long channel's, proportional to W / L.

The two sides add, and the sum goes to the output through the loop. With both inputs open no current flows in RF, so an input offset reaches the output as A / (1 + A). We take that gain as Zt / (2 RF), with Zt from the ac bench at the same corner and RF and gm/ID from benches/tia/op.sp on the schematic. Zt / (2 RF) leaves out the amplifier's output resistance, which lowers Zt and not the offset's gain. tests/characterise_simulation.test puts 2 mV in series with XM1's gate. One run of that netlist copy with bharal::spice::run, on the schematic of dadbd7b, read 1.794 mV against 2 mV x Zt / (2 RF) = 1.664 mV, 7.8 % more.

We formed each term with bharal::characterise::pelgrom and one kit parameter at a time. At tt, 27 C with gm/ID 14.11 and a gain of 0.8354 the terms are, in mV at the output:

| term | extraction (8 fingers a side) | schematic (one instance a side) |
|---|---|---|
| delvto | 2.349 | 2.331 |
| factuo | 0.213 | 0.212 |
| dl | 0.455 | 1.278 |
| dw | 0.032 | 0.011 |
| all | 2.402 | 2.667 |

The schematic column takes its gain of 0.8291 from the schematic run. The command holds the sigma within a factor of 1.4 of the hand calculation either way, which lies 2.5 standard errors of a 40-sample sigma below and 3.5 above. A factor of 2 either way fails, and tests/characterise.test shows it. The ratios are 1.06 to 1.08 after extraction and 1.10 to 1.15 on the schematic.

The hand calculation puts the difference between the two netlists in the dl term. The kit draws one L for XM1 with its 8 fingers on the schematic, and one for each finger after extraction, so the extraction averages 8 draws. A real finger's length varies with its own edges, so we take the extraction as the closer of the two. The Monte Carlo's gap, 3.012 against 2.577 mV, is wider than the hand calculation's, 2.667 against 2.402 mV. The schematic's sigma lies 1.1 standard errors above its hand calculation and the extraction's 0.6, so the rest of the gap is the samples' spread.

### All devices, and the measurement outside the project

| run | devices mismatched | sigma over 40 samples (mV) |
|---|---|---|
| outside the project, schematic at e483dad, another seed | all | 3.33 |
| offset run on the schematic at e483dad | all | 3.516 |
| offset run on the schematic at dadbd7b | all | 3.475 |
| offset run on the schematic at e06107f | all | 3.538 |
| CI run, after extraction | all | 2.804 |
| schematic run | input pair | 3.012 |
| characterisation run, after extraction | input pair | 2.577 |

On the same schematic, e483dad, our figure is 0.19 mV or 5.6 % above the measurement outside the project. Two sigmas over 40 samples each differ by 16 % at one standard error, so the two agree. Signoff's samples use seeds 1 to 40, as ours do, and the outside deck another seed. On the schematic of the committed design, at e06107f, the figure is 0.6 % higher. The stretch row offset_sigma allows 5 mV. Signoff measures it after extraction at 2.804 mV, so the row has left signoff/pending.

With the input pair alone the sigma is 3.012 mV on the schematic against 3.538 mV with every device, so the pair gives 72 % of the variance there. After extraction it gives 84 %. A trial outside the repository, on the design of dadbd7b, ran signoff's sample deck on the schematic with the MOS section without mismatch, over seeds 1 to 40 with ngspice alone. It read 0.668 mV from the rppd and cap_cmim mismatch, 4 % of the variance that the offset run on the schematic at dadbd7b measured. So on that design most of the rest came from the other MOS devices. We have not run the trial again on e06107f.

## Crossed passive corners

The plan pairs ff with rppd and cap_cmim at bcs and ss with both at wcs. The table under Pairing at the end gives, for each of the three rows that the crossed corners bear on, the worst paired and crossed figure and how many crossed corners miss the limit.

- **Bandwidth.** The paired ss corner with wcs is the worst of all 45 at each temperature, 900.6 MHz at 85 C. The pairing holds.
- **Input noise.** The paired ff corner with bcs is the worst of all 45, 233 nA at 85 C. The pairing holds.
- **Transimpedance.** The pairing does not bound it. ss devices with the low rppd of bcs give the least, 3.309 kOhm at 85 C, 4.0 % below the paired worst of 3.447 kOhm at ff. Slow devices lower the loop gain A and so Zt = 2 RF A / (1 + A), and the bcs rppd lowers RF. All 45 corners still meet the 3.0 kOhm limit at every temperature, with 10 % to spare.
- **cap_cmim.** Its three sections give the same figures to four digits. The design's one cap_cmim decouples the bias node VBN, where the sections' 10 % of its capacitance changes no figure.

No crossed corner misses a limit, so no row is added to signoff/pending. A specification with less margin in transimpedance would need the crossed ss corner with bcs in its sign-off.

![Bandwidth over the crossed corners](../../doc/figures/tia_bandwidth_crossed.png)

## Time

The characterisation run's 596 runs took 1288 s of wall time on two cores, and `make characterise` 1289 s with the netlist's rule before it. The 15 jitter runs take most of it, 108 to 130 s each on one core by their folders' file times, 1765 s of the 2577 s of core time. The trnoise run took 111 s. The schematic run used four other cores of the machine for the run's first 3 minutes. The offset run on the schematic and a prediction check used two other cores for about 4 minutes, and a layout sweep four other cores for about 1 minute.

A first run of the command, at commit b4f8db6 in the same way, finished its 596 runs in 2309 s and then failed in its report step. The run's name holds "signoff's", whose quote ended gnuplot's string. Commit c308d7a doubles the quote, and the report test now names signoff's netlist, so it fails without the mend. During that first run a CI run used six other cores for 15 of its 38 minutes.

`make characterise` is not part of CI. CI runs the characterisation's unit tests, its report on made-up results, and the pair's Monte Carlo on the schematic (tests/characterise.test and tests/characterise_simulation.test).

## Open

- The walk row stays open as before (reports/tia/timing.md).
- The datasheet that the plan builds from these reports belongs to the hand-over views, bharal:views in signoff/pending.

## Tables

Written by `bin/bharal characterise tia` from build/characterise/tia/results.tcl. Every table here is from one run, `bin/bharal characterise tia` at e06107f on signoff's extracted netlist build/signoff/tia/netlists/tia.spice, 596 runs on 2 jobs with 2 cores in 1288 s of wall time.

### Benches at the corner points

#### ac

| corner | temp (C) | idd_ma | out_dc_v | x_dc_v | tail1_v | tail2_v | tail3_v | zt_kohm | bw_mhz | peaking_db | zt_se_kohm |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.7688 | 0.8871 | 0.9194 | 0.3218 | 0.3191 | 0.3143 | 3.812 | 1149 | 0.4002 | 1.906 |
| tt | 27 | 0.8128 | 0.866 | 0.9005 | 0.334 | 0.3304 | 0.3214 | 3.787 | 1070 | 0.1705 | 1.893 |
| tt | 85 | 0.8559 | 0.8442 | 0.8809 | 0.3414 | 0.3367 | 0.3236 | 3.763 | 987.4 | 0.03742 | 1.882 |
| ff | -40 | 0.9476 | 0.8495 | 0.8852 | 0.3228 | 0.321 | 0.3185 | 3.49 | 1348 | 0.5467 | 1.745 |
| ff | 27 | 0.9994 | 0.8268 | 0.865 | 0.3328 | 0.3302 | 0.3227 | 3.469 | 1258 | 0.2755 | 1.734 |
| ff | 85 | 1.048 | 0.8043 | 0.8448 | 0.3387 | 0.3348 | 0.3228 | 3.447 | 1158 | 0.09113 | 1.723 |
| ss | -40 | 0.6343 | 0.9182 | 0.9479 | 0.3152 | 0.3133 | 0.3043 | 4.198 | 1071 | 0.5463 | 2.099 |
| ss | 27 | 0.6668 | 0.901 | 0.9325 | 0.3293 | 0.3262 | 0.3149 | 4.157 | 982.7 | 0.2397 | 2.078 |
| ss | 85 | 0.7017 | 0.8817 | 0.9151 | 0.3386 | 0.3341 | 0.3201 | 4.123 | 900.6 | 0.06513 | 2.062 |
| fs | -40 | 0.8107 | 0.8689 | 0.9033 | 0.326 | 0.3246 | 0.3206 | 3.848 | 1203 | 0.5045 | 1.924 |
| fs | 27 | 0.8561 | 0.8469 | 0.8838 | 0.3373 | 0.335 | 0.3265 | 3.825 | 1121 | 0.2432 | 1.912 |
| fs | 85 | 0.9 | 0.8245 | 0.8636 | 0.3439 | 0.3405 | 0.3278 | 3.803 | 1035 | 0.07511 | 1.901 |
| sf | -40 | 0.7335 | 0.9022 | 0.9329 | 0.3153 | 0.3123 | 0.3057 | 3.81 | 1144 | 0.4381 | 1.905 |
| sf | 27 | 0.7734 | 0.8831 | 0.9158 | 0.3283 | 0.3243 | 0.3143 | 3.778 | 1058 | 0.1828 | 1.889 |
| sf | 85 | 0.8139 | 0.8627 | 0.8974 | 0.3367 | 0.3313 | 0.3179 | 3.749 | 971.8 | 0.03942 | 1.875 |

#### jitter

| corner | temp (C) | density_pa | amplitude_ua | peak_mv | snr | clean_cross_ps | slope_mv_per_ps | noise_mv | static_mv | static_ratio | cross_ps | jitter_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 7.515 | 25.7 | 72.8 | 99.98 | 71.42 | 0.2551 | 0.7281 | 0.7244 | 0.995 | 71.4 | 2.682 |
| tt | 27 | 8.46 | 28.94 | 77.86 | 99.99 | 73.11 | 0.2709 | 0.7787 | 0.7776 | 0.9985 | 73.09 | 2.709 |
| tt | 85 | 9.188 | 31.5 | 80.37 | 99.99 | 76.05 | 0.2771 | 0.8038 | 0.8056 | 1.002 | 76.04 | 2.741 |
| ff | -40 | 7.533 | 25.59 | 72.72 | 99.99 | 51.46 | 0.2641 | 0.7273 | 0.7193 | 0.989 | 51.42 | 2.556 |
| ff | 27 | 8.496 | 28.81 | 77.92 | 99.99 | 53.16 | 0.2811 | 0.7792 | 0.7731 | 0.9921 | 53.13 | 2.58 |
| ff | 85 | 9.246 | 31.36 | 80.31 | 99.99 | 56.38 | 0.2873 | 0.8031 | 0.7996 | 0.9956 | 56.36 | 2.613 |
| ss | -40 | 7.366 | 25.43 | 76.38 | 99.97 | 86.97 | 0.2583 | 0.764 | 0.7622 | 0.9977 | 87 | 2.785 |
| ss | 27 | 8.32 | 28.83 | 80.8 | 99.97 | 89.89 | 0.2706 | 0.8082 | 0.8101 | 1.002 | 89.91 | 2.838 |
| ss | 85 | 9.043 | 31.5 | 82.89 | 99.98 | 93.46 | 0.2749 | 0.8291 | 0.8347 | 1.007 | 93.48 | 2.896 |
| fs | -40 | 7.437 | 25.33 | 74.71 | 99.99 | 67.38 | 0.2638 | 0.7472 | 0.7419 | 0.9929 | 67.37 | 2.65 |
| fs | 27 | 8.368 | 28.54 | 79.85 | 99.99 | 68.82 | 0.2803 | 0.7986 | 0.7957 | 0.9964 | 68.81 | 2.688 |
| fs | 85 | 9.085 | 31.07 | 82.3 | 99.99 | 71.76 | 0.2865 | 0.8231 | 0.8232 | 1 | 71.74 | 2.721 |
| sf | -40 | 7.546 | 25.83 | 73.05 | 99.98 | 73.36 | 0.255 | 0.7306 | 0.727 | 0.9951 | 73.34 | 2.679 |
| sf | 27 | 8.521 | 29.19 | 77.83 | 99.98 | 75.74 | 0.2692 | 0.7785 | 0.7777 | 0.999 | 75.73 | 2.722 |
| sf | 85 | 9.267 | 31.86 | 80.14 | 99.98 | 78.98 | 0.2745 | 0.8015 | 0.8039 | 1.003 | 78.98 | 2.762 |

#### noise

| corner | temp (C) | in_na |
|---|---|---|
| tt | -40 | 191 |
| tt | 27 | 205.6 |
| tt | 85 | 213.6 |
| ff | -40 | 208.4 |
| ff | 27 | 224.6 |
| ff | 85 | 233 |
| ss | -40 | 182 |
| ss | 27 | 194.4 |
| ss | 85 | 201.1 |
| fs | -40 | 194.2 |
| fs | 27 | 208.8 |
| fs | 85 | 216.5 |
| sf | -40 | 191.7 |
| sf | 27 | 206.1 |
| sf | 85 | 213.8 |

#### offset

| corner | temp (C) | vos_mv |
|---|---|---|
| tt | -40 | 0.05408 |
| tt | 27 | 0.05806 |
| tt | 85 | 0.06223 |
| ff | -40 | 0.0642 |
| ff | 27 | 0.069 |
| ff | 85 | 0.07396 |
| ss | -40 | 0.04461 |
| ss | 27 | 0.04803 |
| ss | 85 | 0.0516 |
| fs | -40 | 0.05556 |
| fs | 27 | 0.05968 |
| fs | 85 | 0.064 |
| sf | -40 | 0.05196 |
| sf | 27 | 0.05587 |
| sf | 85 | 0.05992 |

#### powerdown

| corner | temp (C) | ipd_ua |
|---|---|---|
| tt | -40 | 0.001183 |
| tt | 27 | 0.003547 |
| tt | 85 | 0.03711 |
| ff | -40 | 0.001674 |
| ff | 27 | 0.01801 |
| ff | 85 | 0.175 |
| ss | -40 | 0.001049 |
| ss | 27 | 0.001385 |
| ss | 85 | 0.004388 |
| fs | -40 | 0.001266 |
| fs | 27 | 0.006794 |
| fs | 85 | 0.0743 |
| sf | -40 | 0.001142 |
| sf | 27 | 0.00251 |
| sf | 85 | 0.01915 |

#### pulse

| corner | temp (C) | peak_small_mv | rise_small_ps | fwhm_small_ps | peak_large_mv | rise_large_ps | fwhm_large_ps |
|---|---|---|---|---|---|---|---|
| tt | -40 | 5.738 | 279.2 | 443 | 296.7 | 276.4 | 787.2 |
| tt | 27 | 5.444 | 281.1 | 455.2 | 313.9 | 286.9 | 743.9 |
| tt | 85 | 5.155 | 283.3 | 469.6 | 327.9 | 296.9 | 708.4 |
| ff | -40 | 5.731 | 268 | 406.4 | 335.8 | 270.4 | 656.5 |
| ff | 27 | 5.455 | 270 | 417.3 | 351.8 | 280 | 623.8 |
| ff | 85 | 5.165 | 272.5 | 430.7 | 361.4 | 288.1 | 601.2 |
| ss | -40 | 6.092 | 287.9 | 466.8 | 265.6 | 279.3 | 944.5 |
| ss | 27 | 5.685 | 290.5 | 484 | 280 | 291.1 | 896.6 |
| ss | 85 | 5.333 | 293.2 | 501.7 | 294.5 | 303 | 851.2 |
| fs | -40 | 5.957 | 276.8 | 433.1 | 317 | 276.7 | 754.7 |
| fs | 27 | 5.656 | 278.7 | 445 | 334.4 | 286.7 | 713.7 |
| fs | 85 | 5.355 | 281.1 | 459.3 | 347.7 | 296.4 | 682.6 |
| sf | -40 | 5.729 | 280.1 | 444.9 | 281 | 273.4 | 821.3 |
| sf | 27 | 5.396 | 282.3 | 459 | 296.8 | 284.5 | 776.8 |
| sf | 85 | 5.087 | 284.8 | 474.5 | 310.8 | 295.5 | 739.3 |

#### startup

| corner | temp (C) | settle_ns |
|---|---|---|
| tt | -40 | 7.062 |
| tt | 27 | 7.307 |
| tt | 85 | 7.565 |
| ff | -40 | 6.614 |
| ff | 27 | 6.854 |
| ff | 85 | 7.099 |
| ss | -40 | 7.537 |
| ss | 27 | 7.758 |
| ss | 85 | 8.009 |
| fs | -40 | 7.229 |
| fs | 27 | 7.487 |
| fs | 85 | 7.755 |
| sf | -40 | 6.921 |
| sf | 27 | 7.142 |
| sf | 85 | 7.385 |

#### walk

| corner | temp (C) | peak_2u_mv | cross_2u_ps | peak_6u3_mv | cross_6u3_ps | peak_20u_mv | cross_20u_ps | peak_63u_mv | cross_63u_ps | peak_200u_mv | cross_200u_ps | walk_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 5.738 | 72.46 | 18.07 | -46.96 | 57.08 | -128.1 | 171 | -192.2 | 296.7 | -247.2 | 319.6 |
| tt | 27 | 5.444 | 73.98 | 17.14 | -45.97 | 54.21 | -127.3 | 164.2 | -191.5 | 313.9 | -246.5 | 320.5 |
| tt | 85 | 5.155 | 76.78 | 16.23 | -43.85 | 51.37 | -125.4 | 156.8 | -189.7 | 327.9 | -244.8 | 321.5 |
| ff | -40 | 5.731 | 51.98 | 18.05 | -63.5 | 57.1 | -142.8 | 173.4 | -205.9 | 335.8 | -260.1 | 312.1 |
| ff | 27 | 5.455 | 53.74 | 17.18 | -62.33 | 54.38 | -141.9 | 166.3 | -205.1 | 351.8 | -259.4 | 313.1 |
| ff | 85 | 5.165 | 56.98 | 16.27 | -59.88 | 51.52 | -139.7 | 158.3 | -203.1 | 361.4 | -257.5 | 314.5 |
| ss | -40 | 6.092 | 88.05 | 19.18 | -34.45 | 60.47 | -117 | 177.2 | -182 | 265.6 | -237.5 | 325.6 |
| ss | 27 | 5.685 | 90.98 | 17.9 | -32.29 | 56.52 | -115.1 | 168.5 | -180.2 | 280 | -235.8 | 326.7 |
| ss | 85 | 5.333 | 94.44 | 16.79 | -29.62 | 53.08 | -112.7 | 160.2 | -177.9 | 294.5 | -233.4 | 327.9 |
| fs | -40 | 5.957 | 68.1 | 18.76 | -50.51 | 59.29 | -131.3 | 178.3 | -195.3 | 317 | -250.1 | 318.2 |
| fs | 27 | 5.656 | 69.67 | 17.81 | -49.5 | 56.35 | -130.5 | 171.1 | -194.6 | 334.4 | -249.5 | 319.1 |
| fs | 85 | 5.355 | 72.6 | 16.86 | -47.3 | 53.38 | -128.6 | 163.2 | -192.8 | 347.7 | -247.7 | 320.3 |
| sf | -40 | 5.729 | 74.38 | 18.04 | -45.35 | 56.95 | -126.6 | 169.5 | -190.9 | 281 | -245.8 | 320.2 |
| sf | 27 | 5.396 | 76.63 | 16.99 | -43.75 | 53.71 | -125.2 | 162 | -189.6 | 296.8 | -244.6 | 321.2 |
| sf | 85 | 5.087 | 79.81 | 16.02 | -41.32 | 50.68 | -123.1 | 154.2 | -187.5 | 310.8 | -242.6 | 322.4 |

### Jitter with trnoise at tt, 27 C

| source | jitter_ps | cross_ps | noise_mv | static_mv | static_ratio |
|---|---|---|---|---|---|
| trrandom | 2.709 | 73.09 | 0.7787 | 0.7776 | 0.9985 |
| trnoise | 2.85 | 72.76 | 0.7787 | 0.7876 | 1.011 |

The trnoise jitter differs by 0.1415 ps. Over 200 pulses each jitter has a standard error of jitter / sqrt(2 (200 - 1)), and their difference 0.1971 ps, so the limit is 3 of them, 0.5913 ps.

### Input pair's Monte Carlo at 27 C

| corner | samples | mean (mV) | sigma (mV) | least (mV) | greatest (mV) | gm/ID (1/V) | Zt / 2 RF | hand calculation (mV) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | 40 | 0.1441 | 2.577 | -5.479 | 5.395 | 14.11 | 0.8354 | 2.402 | 1.073 |
| ff | 40 | 0.155 | 2.59 | -5.508 | 5.449 | 13.34 | 0.8473 | 2.443 | 1.06 |
| ss | 40 | 0.1341 | 2.586 | -5.494 | 5.364 | 15.49 | 0.8359 | 2.395 | 1.08 |
| fs | 40 | 0.1457 | 2.588 | -5.505 | 5.419 | 13.93 | 0.8437 | 2.428 | 1.066 |
| sf | 40 | 0.142 | 2.578 | -5.478 | 5.383 | 14.54 | 0.8334 | 2.393 | 1.077 |

The ratio must lie within a factor of 1.4 either way.

### Crossed passive corners

| MOS | rppd | cap_cmim | ac.zt_kohm at -40 C | ac.zt_kohm at 27 C | ac.zt_kohm at 85 C | ac.bw_mhz at -40 C | ac.bw_mhz at 27 C | ac.bw_mhz at 85 C | noise.in_na at -40 C | noise.in_na at 27 C | noise.in_na at 85 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | typ | typ | 3.812 | 3.787 | 3.763 | 1149 | 1070 | 987.4 | 191 | 205.6 | 213.6 |
| tt | typ | bcs | 3.812 | 3.787 | 3.763 | 1149 | 1070 | 987.4 | 191 | 205.6 | 213.6 |
| tt | typ | wcs | 3.812 | 3.787 | 3.763 | 1149 | 1070 | 987.4 | 191 | 205.6 | 213.6 |
| tt | bcs | typ | 3.412 | 3.385 | 3.358 | 1209 | 1122 | 1031 | 200.6 | 216.7 | 225.7 |
| tt | bcs | bcs | 3.412 | 3.385 | 3.358 | 1209 | 1122 | 1031 | 200.6 | 216.7 | 225.7 |
| tt | bcs | wcs | 3.412 | 3.385 | 3.358 | 1209 | 1122 | 1031 | 200.6 | 216.7 | 225.7 |
| tt | wcs | typ | 4.213 | 4.191 | 4.17 | 1095 | 1023 | 947.1 | 182.1 | 195.5 | 202.6 |
| tt | wcs | bcs | 4.213 | 4.191 | 4.17 | 1095 | 1023 | 947.1 | 182.1 | 195.5 | 202.6 |
| tt | wcs | wcs | 4.213 | 4.191 | 4.17 | 1095 | 1023 | 947.1 | 182.1 | 195.5 | 202.6 |
| ff | typ | typ | 3.892 | 3.873 | 3.853 | 1275 | 1193 | 1102 | 198.9 | 213.7 | 221.1 |
| ff | typ | bcs | 3.892 | 3.873 | 3.853 | 1275 | 1193 | 1102 | 198.9 | 213.7 | 221.1 |
| ff | typ | wcs | 3.892 | 3.873 | 3.853 | 1275 | 1193 | 1102 | 198.9 | 213.7 | 221.1 |
| ff | bcs | typ | 3.49 | 3.469 | 3.447 | 1348 | 1258 | 1158 | 208.4 | 224.6 | 233 |
| ff | bcs | bcs | 3.49 | 3.469 | 3.447 | 1348 | 1258 | 1158 | 208.4 | 224.6 | 233 |
| ff | bcs | wcs | 3.49 | 3.469 | 3.447 | 1348 | 1258 | 1158 | 208.4 | 224.6 | 233 |
| ff | wcs | typ | 4.295 | 4.278 | 4.261 | 1211 | 1136 | 1052 | 189.9 | 203.5 | 210.1 |
| ff | wcs | bcs | 4.295 | 4.278 | 4.261 | 1211 | 1136 | 1052 | 189.9 | 203.5 | 210.1 |
| ff | wcs | wcs | 4.295 | 4.278 | 4.261 | 1211 | 1136 | 1052 | 189.9 | 203.5 | 210.1 |
| ss | typ | typ | 3.795 | 3.752 | 3.716 | 1121 | 1024 | 935.1 | 190.7 | 204.5 | 212 |
| ss | typ | bcs | 3.795 | 3.752 | 3.716 | 1121 | 1024 | 935.1 | 190.7 | 204.5 | 212 |
| ss | typ | wcs | 3.795 | 3.752 | 3.716 | 1121 | 1024 | 935.1 | 190.7 | 204.5 | 212 |
| ss | bcs | typ | 3.392 | 3.348 | 3.309 | 1175 | 1070 | 972 | 200.2 | 215.5 | 224.2 |
| ss | bcs | bcs | 3.392 | 3.348 | 3.309 | 1175 | 1070 | 972 | 200.2 | 215.5 | 224.2 |
| ss | bcs | wcs | 3.392 | 3.348 | 3.309 | 1175 | 1070 | 972 | 200.2 | 215.5 | 224.2 |
| ss | wcs | typ | 4.198 | 4.157 | 4.123 | 1071 | 982.7 | 900.6 | 182 | 194.4 | 201.1 |
| ss | wcs | bcs | 4.198 | 4.157 | 4.123 | 1071 | 982.7 | 900.6 | 182 | 194.4 | 201.1 |
| ss | wcs | wcs | 4.198 | 4.157 | 4.123 | 1071 | 982.7 | 900.6 | 182 | 194.4 | 201.1 |
| fs | typ | typ | 3.848 | 3.825 | 3.803 | 1203 | 1121 | 1035 | 194.2 | 208.8 | 216.5 |
| fs | typ | bcs | 3.848 | 3.825 | 3.803 | 1203 | 1121 | 1035 | 194.2 | 208.8 | 216.5 |
| fs | typ | wcs | 3.848 | 3.825 | 3.803 | 1203 | 1121 | 1035 | 194.2 | 208.8 | 216.5 |
| fs | bcs | typ | 3.446 | 3.421 | 3.396 | 1267 | 1178 | 1083 | 203.7 | 219.7 | 228.4 |
| fs | bcs | bcs | 3.446 | 3.421 | 3.396 | 1267 | 1178 | 1083 | 203.7 | 219.7 | 228.4 |
| fs | bcs | wcs | 3.446 | 3.421 | 3.396 | 1267 | 1178 | 1083 | 203.7 | 219.7 | 228.4 |
| fs | wcs | typ | 4.25 | 4.23 | 4.21 | 1145 | 1071 | 991.2 | 185.3 | 198.7 | 205.6 |
| fs | wcs | bcs | 4.25 | 4.23 | 4.21 | 1145 | 1071 | 991.2 | 185.3 | 198.7 | 205.6 |
| fs | wcs | wcs | 4.25 | 4.23 | 4.21 | 1145 | 1071 | 991.2 | 185.3 | 198.7 | 205.6 |
| sf | typ | typ | 3.81 | 3.778 | 3.749 | 1144 | 1058 | 971.8 | 191.7 | 206.1 | 213.8 |
| sf | typ | bcs | 3.81 | 3.778 | 3.749 | 1144 | 1058 | 971.8 | 191.7 | 206.1 | 213.8 |
| sf | typ | wcs | 3.81 | 3.778 | 3.749 | 1144 | 1058 | 971.8 | 191.7 | 206.1 | 213.8 |
| sf | bcs | typ | 3.409 | 3.375 | 3.344 | 1204 | 1108 | 1014 | 201.4 | 217.2 | 226 |
| sf | bcs | bcs | 3.409 | 3.375 | 3.344 | 1204 | 1108 | 1014 | 201.4 | 217.2 | 226 |
| sf | bcs | wcs | 3.409 | 3.375 | 3.344 | 1204 | 1108 | 1014 | 201.4 | 217.2 | 226 |
| sf | wcs | typ | 4.212 | 4.182 | 4.156 | 1091 | 1012 | 932.8 | 182.8 | 195.9 | 202.8 |
| sf | wcs | bcs | 4.212 | 4.182 | 4.156 | 1091 | 1012 | 932.8 | 182.8 | 195.9 | 202.8 |
| sf | wcs | wcs | 4.212 | 4.182 | 4.156 | 1091 | 1012 | 932.8 | 182.8 | 195.9 | 202.8 |

#### Pairing

| row | temp (C) | limit | worst at the paired corners | worst over the crossed corners | beyond the paired worst | crossed corners that miss |
|---|---|---|---|---|---|---|
| transimpedance | -40 | min 3.0 | 3.49 at ff bcs bcs | 3.392 at ss bcs typ | 2.8 % | 0 of 45 |
| transimpedance | 27 | min 3.0 | 3.469 at ff bcs bcs | 3.348 at ss bcs typ | 3.5 % | 0 of 45 |
| transimpedance | 85 | min 3.0 | 3.447 at ff bcs bcs | 3.309 at ss bcs typ | 4.0 % | 0 of 45 |
| bandwidth | -40 | min 700 | 1071 at ss wcs wcs | 1071 at ss wcs typ | 0.0 % | 0 of 45 |
| bandwidth | 27 | min 700 | 982.7 at ss wcs wcs | 982.7 at ss wcs typ | 0.0 % | 0 of 45 |
| bandwidth | 85 | min 700 | 900.6 at ss wcs wcs | 900.6 at ss wcs typ | 0.0 % | 0 of 45 |
| input_noise | -40 | max 300 | 208.4 at ff bcs bcs | 208.4 at ff bcs typ | 0.0 % | 0 of 45 |
| input_noise | 27 | max 300 | 224.6 at ff bcs bcs | 224.6 at ff bcs typ | 0.0 % | 0 of 45 |
| input_noise | 85 | max 300 | 233 at ff bcs bcs | 233 at ff bcs typ | 0.0 % | 0 of 45 |

Signoff's offset row in its last run, with every device mismatched: `offset_sigma,"tt temp=27, sigma of 40 samples",2.8041232514193903,mV,layout`.
