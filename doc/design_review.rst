Design review
=============

The plan was given to three reviewers, who looked for failures of ordinary operation, of limits and mode changes, and of budgets. A second review read the plan and the specification for cases that the benches could miss. This table holds each finding, the fix that the project took, and the test or run that covers it now. A finding whose part is not built yet says so and names the row in signoff/pending that keeps it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With i(INP) - i(INN) or a single-ended source as the input, the bench reads half the transimpedance and twice the noise of a photodiode between the inputs.
     - high
     - The stimulus is a floating current source from INN to INP with 0.5 pF per input, in every bench. The ac bench also prints the single-ended figure for the datasheet.
     - ac and noise benches, and their stand-ins in tests/benches.test, which tell a differential figure from one of half the size. The solver's hand case in tests/smallsignal.test reads 3940.6 Ohm for the floating source and 1970.3 Ohm for one input driven.
   * - R2
     - The budget's input capacitance left out the Miller part of Cgd1, so it promised 647 to 661 MHz where the circuit gives less.
     - high
     - CT includes Cgd1 (1 + A_X). The first cut was sized on ngspice runs of the whole circuit, which hold the Miller part.
     - ac bench at ss, 85 C in every signoff run. The solver's Miller test in tests/smallsignal.test gives 403.6 MHz for a hand case, where CT without the Miller part would give 533.7 MHz.
   * - R3
     - A core amplifier far faster than the loop needs overdamps it, so the bandwidth falls to (1 + A)/(2 pi RF CT) while the transimpedance limit still shows a wide margin.
     - high
     - The sizer accepts a design only on the nodal solver's figures at all 15 points, and it reports the transimpedance-limit figure as a study, not as a test (reports/tia/sizing.md). Its search also holds the closed loop's peaking at the slow corner, hot and cold, under its target, which keeps the loop near the damping the plan asks for.
     - ac bench over 5 corners and 3 temperatures in every signoff run, and `bharal predict tia` at all 15 points in every CI run.
   * - R4
     - Supply current binds at ff, 85 C, not at ff, -40 C.
     - medium
     - The limit is judged at every corner and temperature, and the sizer takes the greatest supply current over all 15 points.
     - ac bench at ff, 85 C in every signoff run. tests/size.test picks the worst of unequal currents at two points in both orders.
   * - R5
     - Longer NMOS devices leak more at VGS = 0 on this kit, so long tails break the power-down limit.
     - high
     - Every tail, the bias diode and the pull-down use L = 0.13 um. The sizer sums W times the VGS = 0 current at the supply of every device that power-down leaves off with the supply across it, at every point, and keeps the greatest under half the limit.
     - powerdown bench at ff, 85 C in every signoff run. tests/size.test holds the sum to the devices' leakage and has cases just inside and just past half the limit.
   * - R6
     - With MPD's gate on the PD port, the planted gate short joins PD and VSS, and the bench may crash or read 0 uA.
     - medium
     - PD enters through a buffer of two inverters. Its output PDI drives MPD and the VBN pull-down, and benches drive PD through 1 kOhm.
     - Drawn in the schematic and the layout. The faults pd_gate_short_lvs and pd_gate_short_current are planned, issue to come.
   * - R7
     - Narrowing M5/M6 fourfold raises the core gain, so the closed loop gets faster and spec:bandwidth cannot fail.
     - medium
     - The narrowed case runs through the predictor and the ac bench before its fault entry is written, and stays listed if it is not caught.
     - Planned, issue to come.
   * - R8
     - Exchanged W and L columns leave no row at L = 0.13 um, so the prediction check stops on a table error, which is no catch.
     - medium
     - The fault exchanges W and L where the table driver writes each instance. The prediction check forms its predictions from the tables in use, and a prediction that cannot be formed is a miss with its reason.
     - The fault gmid_wl_swapped in signoff/tia.toml patches the driver's instance line, builds the tables, and runs `bin/bharal predict tia` alone. The prediction check forms its predictions afresh from those tables, and at every point the bias diode's cgd comes out negative, so each figure is a miss that was not formed, with that reason, in the miss table. The fault is caught on the miss table's line in the CI run named in reports/tia/sizing.md, section "The fault gmid_wl_swapped". tests/predict.test builds an exchanged table with the same patch and holds the reason to the miss table (predict-exchanged-1, predict-command-3).
   * - R9
     - With a resistor-and-diode reference the post-amplifier's gain spans 18.7 to 21.4 dB and cannot fit 19 to 21 dB.
     - high
     - The post-amplifier takes a constant-gm reference built with rppd.
     - Planned, issue to come (post-amplifier).
   * - R10
     - The hold bench read the offset after the loop had re-acquired, and without mismatch both hold nodes leak alike.
     - medium
     - drift_mv is read on the hold nodes, and a second row runs 20 mismatch samples at ff, 85 C.
     - Planned, issue to come (post-amplifier).
   * - R11
     - A comparator of plain resistor-loaded pairs and inverters cannot meet delay and dispersion together.
     - high
     - Cherry-Hooper gain stages and a replica-biased CMOS converter, budgeted from AC fT at ss, 85 C.
     - Planned, issue to come (comparator).
   * - R12
     - settle_ns read on the transient's own time axis carries the 10 ns before release.
     - medium
     - settle_ns counts from the release edge.
     - startup bench, and its stand-in in tests/benches.test with a release away from t = 0.

Review of the sizer search
--------------------------

The design review of the plan, in its section on the sizer search, the prediction check and the timing benches, adds the findings below. The sizer-search issue answers R13, the walk issue R14, and the jitter issue R15 and R16.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R13
     - The plan held the outputs' window of 0.85 to 0.95 V at all 15 points. The drop on RL2 follows the reference current and spreads by about 1.4 over the points, where the window allows 1.4 at most, so a continuous search would refuse designs that sign off. The drop's range also started at 0.2 V, which puts the outputs at 1.0 V.
     - high
     - The search holds the window at ss, -40 C only. Its variable for the drop on RL2 runs over the window there, from outputs at 0.95 V to outputs at 0.85 V. At every point that it reads, each tail keeps the sizer's 0.25 V and a further 15 mV, and both pairs stay saturated, with VGS from the tables. The acceptance then checks the tails and the pairs at all 15 points, and a point that misses joins the points of a second search.
     - tests/size.test holds the window at ss, -40 C (size-headroom-3 and 4) and passes outputs above 0.95 V at ff, 85 C (size-headroom-7). The TIA of the layout-aware sizing puts its outputs at 0.810 V at ff, 85 C and 0.927 V at ss, -40 C in the sizer's predictions, formed from the committed params.tcl and the built tables with bharal::size::predict_point, and the design signs off in the CI run named in reports/tia/sizing.md. The layout-aware sizing for tests/cases/size_limits_high_gain.toml of the timing runs in that note puts its outputs at 0.826 to 0.935 V in the same way, and meets every row at the 15 points on its schematic (reports/tia/sizing.md, section Other specifications).
   * - R14
     - The walk prediction within 30 % cannot fail. The schematic walks 300.6 to 313.5 ps, and a predictor that ignores the amplifier and prints the Gaussian's own 264.7 ps is off by only 12 to 16 %.
     - medium
     - The prediction check compares the amplifier's own walk, the walk less the 264.7 ps that the Gaussian input walks alone, as its fifth figure. The sizer predicts the walk from its half circuit's response to the walk bench's pulses (lib/bharal/pulses.tcl).
     - tests/predict.test, predict-walk-2, replaces the sizer's walk with the Gaussian's 264.7 ps and misses by -100 % at tt, 27 C, where predict-walk-1 meets the bench's 42.87 ps with the sizer's 44.27 ps. `bin/bharal predict tia` compares the own walk at all 15 points in every CI run (reports/tia/timing.md, section Prediction check).
   * - R15
     - 200 jitter pulses at the walk bench's 20 ns spacing make 4 us of transient with 50 ps noise steps, about 9.7 minutes a run on the schematic, before extraction slows it.
     - medium
     - The pulses come 5 ns apart, 1 us in all, since the output settles within 3 ns of even the 200 uA pulse. The bench also writes its Gaussian as a closed form of time instead of a PWL. A PWL's breakpoints every 5 ps cost ngspice about five steps each. In a trial copy outside the repository, run once each way with bharal::spice::run, 40 ns of the static case on signoff's extracted netlist took 17444 time points with the PWL and 3995 with the closed form. The bench is timed on the extracted netlist before it joins signoff.
     - reports/tia/timing.md, section Jitter, gives the bench's time on one core on signoff's extracted netlist and on the schematic, and CI's time on two cores with the bench in signoff.
   * - R16
     - trnoise does not repeat under a seed: two runs of the same TIA deck gave 20.82 and 21.18 mV rms. A repeatability test that allows "say why not" can never fail.
     - low
     - The gated bench uses Gaussian trrandom sources with a 50 ps step, which repeat, and says why in its deck. trnoise runs once in the characterisation as a cross-check.
     - tests/benches_timing.test: benches-timing-jitter-2.1 runs the bench twice on its stand-in and gets the same static rms, jitter and mean crossing, and benches-timing-jitter-2.2 runs a trnoise deck twice and gets two different figures. The characterisation runs the jitter bench once more with trnoise in a deck of its own and holds its jitter to the trrandom one (reports/tia/characterisation.md, section Jitter with trnoise).

Review of the layout-aware sizing
---------------------------------

The same review's findings R17 to R21 concern the sizer's acceptance, which followed a fixed wiring estimate instead of the layout. The layout-aware sizing issue answers them. The runs named here are in reports/tia/sizing.md, section Layout passes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R17
     - Fed back as absolute femtofarads, the extraction made the sizer widen the input pair pass after pass until the generator failed. With the margins kept, the first pass refused on the stretch peaking row, and the refusal crashed.
     - high
     - Each pass draws the design and a twin one finger step wider in every signal device, and fits capacitance per um of the devices on each node plus a wire part from the two extractions. Passes after the first search start from the last design with a small step. They stop when no width moves by more than one finger step and no length by more than 5 %, within 4 passes, and a sizing that does not settle refuses. A generator failure refuses with the pass. Stretch rows never refuse, in the search or in the acceptance.
     - tests/size_layout.test: size-layout-passes-settle and size-layout-passes-past-count (a count just past the passes), size-layout-generator-design and -twin, size-layout-stretch-miss. tests/size.test size-refuse-peaking, and tests/size_simulation.test size-simulation-stretch-miss, a stretch row that no design meets, printed as missed. The sizings of our specification and of the 1 and 1.5 pF specifications settle in 2, 3 and 4 passes.
   * - R18
     - The half circuit reads peaking about 0.4 dB low against ngspice with the same capacitance.
     - medium
     - At ss and ff, -40 C the final acceptance runs the ac bench on the sizer's own extraction, and the bench's transimpedance, bandwidth and peaking stand for the half circuit's there. The half circuit still reads peaking low, 0.37 and 0.41 dB below that bench for our design.
     - tests/size_simulation.test size-simulation-ours-layout holds the half circuit's peaking within 0.6 dB of that bench at both points.
   * - R19
     - Magic's C-only extraction and signoff's rc netlist differ, and the solver reads different peaking from them.
     - medium
     - The sizer's extraction is C-only and says so. Its MOS devices take pre_layout=0 on the bench, as signoff's do.
     - reports/tia/sizing.md compares the node totals of the two for the committed layout with reports/tia/wiring_totals.tcl. They agree within 0.01 fF. The bench on the sizer's extraction reads 0.60 dB of peaking at ff, -40 C and signoff 0.55 dB, a difference that lies mainly in signoff's wire resistors. Without pre_layout=0 the bench read 0.79 dB on the design of 3dc3467.
   * - R20
     - Lumping each net at one node loses the couplings between X, the outputs and the inputs.
     - medium-low
     - The half circuit takes every coupling between the inputs, the X nodes and the outputs of both sides that the extraction gives, and a node's coupling to its partner as twice its value to ground.
     - tests/smallsignal_simulation.test smallsignal-simulation-couplings holds the half circuit with four couplings to its ngspice stand-in within 2 %. tests/size_layout.test size-layout-fold-1 and size-layout-fold-orders check the folding by hand and in both orders of the nets.
   * - R21
     - Three passes of generator and extraction were estimated at about 35 s against 6 s.
     - medium for the sizing aim
     - The extraction runs in the generator's own Magic session, flat and without resistance, and each drawing is kept in build/size/layout/ under the MD5 sum of its parameter file and of the generator. `--no-layout` keeps the fixed estimate.
     - reports/tia/sizing.md, section Time, gives each sizing's time with and without the layout passes. The under-a-second aim stays missed (bharal:equations:sizer_seconds).

Second review
-------------

The second review read the plan and the specification. Its four cases all concern the post-amplifier and the comparator, which are not built yet, so none was simulated here. Read against the plan's text, each holds: the plan defines no held correction in the startup bench, no THP/THN common mode, no STOP level in power-down, and a signed drift_mv. The rule that answers it is written into the block's note (doc/postamp.rst, doc/comparator.rst), and the case stands in signoff/pending until the block's bench shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - #
     - failing case
     - rule
     - pending row
   * - S1
     - The post-amplifier's startup bench starts from an operating point with PD high and no offset, so there is no correction to lose, and a final value taken 2 us after release sits inside the 2 % band of an output that has lost its correction.
     - Start active with a 5 mV input offset and the loop settled, hold PD for 20 us, and take the final values from before power-down.
     - bharal:postamp:startup_correction_held
   * - S2
     - The threshold pair and the signal pair have separate tails, so a difference between their common modes moves the trip point. The review's square-law estimate, not repeated here, gives 13 mV at a 200 mV threshold for a 50 mV difference, against a 5 mV limit.
     - THP/THN have a stated common mode relative to the post-amplifier's output, with a tolerance, and the threshold bench runs at both ends of it.
     - bharal:comparator:threshold_common_mode
   * - S3
     - STOP is undefined while PD is high and while the bias settles after release, so a power-down can send a false timing edge that no row watches.
     - STOP is held low from PD assertion until the preamplifier and the replica have settled, and the startup and powerdown benches fail on any STOP edge with the input below threshold.
     - bharal:comparator:stop_quiet_in_powerdown
   * - S4
     - drift_mv is signed and has only a maximum, so a large negative droop passes.
     - drift_mv is the absolute value of the hold-node change times the gain, tested with changes just past 2 mV in both directions.
     - bharal:postamp:drift_absolute
