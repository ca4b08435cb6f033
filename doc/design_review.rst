Design review
=============

The lane plan was reviewed before any design work by reviewers who took no part in it. They
worked concrete cases through the plan by hand and with the kit's model files, and simulated
nothing. This table keeps each finding with its failing case, its severity, the fix taken and the
test or run that covers it now. "Not built yet" means that the test does not exist yet and the
item stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Calibration with the tap tails off sees no FIR offset, while the amplifier runs at a point
       it never uses in data mode. The FIR then adds 12.5 to 19 mV sigma at ss, and a retrain of
       b1 moves it by about 10 mV sigma.
     - serious
     - The FIR input buffer has a calibration pair with its bases at VCM, so the whole path is
       calibrated with both taps on. Trims are 7-bit signed, +-80 mV. Calibration runs again at
       the trained codes.
     - The calibration pair is in ``circuits/fir.sp``. The offset bench (row sampler_offset) and
       the mismatch lane run at ss are not built yet.
   * - R2
     - A lone +1 after six -1s needs the delayed path to carry 270 to 340 mV linearly. A
       +-250 mV range falls 19 to 86 mV short, and a linear model can't see it.
     - serious
     - The input buffer, both taps and every delay cell are linear to +-400 mV differential.
     - ``benches/fir_ac.sp`` prints the input at 1 dB compression at b1 = 0 and at full scale.
       The PRBS comparison of cursors against superposed pulse responses is not built yet.
   * - R3
     - First-order cells that keep 0.7 of their gain at 5 GHz need 14 cells, 11.5 to 15 mA and
       more offset, and lose DC gain at 105 C.
     - serious
     - Four to six cells with PTAT-over-R tails and no gain target at 5 GHz.
     - ``benches/fir_ac.sp`` prints delay, DC gain and 5 GHz gain for every delay code.
   * - R4
     - With b1/b0 limited to -0.65, peaking at ss is 7.4 to 10.4 dB, short of 12 dB.
     - serious
     - b1 reaches -1.0 x b0 at full scale, 6 bits, designed for 13 dB at ss.
     - Rows fir_peaking_max and fir_peaking_min at ss (``make fir-bench``).
   * - R5
     - One capture edge leaves a 100 ps window for four streams staggered by 100 ps, and the
       kit's flip-flop needs more.
     - serious
     - A hand-written CMOS front register captures d0, d1 and e0 on one clock edge and d2 and d3
       on the other.
     - ``benches/deser_tb.sp`` sweeps the clock by +-40 ps and prints each front register's
       margin, 87.6 ps or more at the five corners and four crossed corners (schematic). The lane
       bench prints each front register's setup and hold window at its pins over the compared
       bits (at tt 270.0 ps of setup and 22.5 ps of hold at the smallest). The windows leave out
       the registers' own setup and hold, and combining the two into a margin of the lane is
       still open (``signoff/pending``, row ``review:lane:r5_register_windows``).
   * - R6
     - The deserialiser fallback and a 14-cell chain take the lane to 13.2 to 13.4 pJ/bit.
     - serious
     - The short chain keeps the FIR near its budget, and the fallback is budgeted.
     - Row energy_10g at tt; the lane bench prints each block's supply current.
   * - R7
     - At -40 C an HBT mirror diode sits at 0.87 to 0.95 V, leaving the PMOS DAC cell too little
       headroom, and a series sign switch needs more.
     - serious
     - 25 uA or less per Nx = 1 unit, no degeneration, the diode node at or below 0.84 V, and the
       sdac's sign steered by an HBT pair.
     - ``benches/idac_dc.sp`` and ``benches/sdac_dc.sp`` sweep every code into the real mirror at
       tt, ss_cold and ff.
   * - R8
     - With en low the mirror bases float, tails see 1.87 V, and avalanche current can turn a
       high-ratio mirror back on and lift CMOS gates to 1.45 to 1.8 V.
     - serious
     - An NMOS pulls each mirror base to vss in idle, CMOS gates behind level shifts are clamped,
       tails stay at or below 1.2 V, and the corner ff_hot is added.
     - The lane bench prints the largest Vce of signal and tail HBTs and the largest sg13_lv gate
       voltage at its active and idle operating points; row idle_power at every corner.
   * - R9
     - Idle stopped the logic's only clock, so nothing could wake the lane.
     - serious
     - The clock path (its cml2cmos, the divider and wclk) is never idled. The gated bias outputs
       have a gate node of their own, so idling them no longer moves the clock converter's bias
       ``ick`` (design notes, "Clock path stops in idle at ss_cold").
     - The wake bench (``make lane-wake``) runs the lane through an idle and a wake stretch and
       fails unless wclk and the clock converter ran throughout (``wclk_ran_in_idle = 1`` at tt,
       0 errors in 160 bits). ``benches/bias_tb.sp`` prints ick's largest move over idle and
       wake (0.049 to 0.065 % at the five corners). The logic bench's idle and wake case holds
       every code through 2000 idle words and locks again without retraining (``make logic``).
   * - R10
     - Training could start before the AC-coupled input has settled at power-up.
     - serious
     - The sequencer waits a settle count first (16384 words by default, 65.5 us at 250 MHz).
     - ``benches/powerup.sp`` prints the common-mode settle time, 49.3 to 54.5 us at the five
       corners. The logic bench's settle case checks that ``cal`` rises exactly 3 words after
       the count (``make logic``).
   * - R11
     - Trims found on a model with other offsets would be wrong for the lane that uses them.
     - minor
     - The model's offsets come from the same netlist and seed as the deck that uses its codes.
     - The lane bench trains the logic on a model table that its own block runs made at the same
       corner, and prints each sampler's trip point at the sampler input with the codes used
       (``sampler0_trip_mv`` to ``sampler4_trip_mv``). The data samplers were within 0.20 LSB of
       zero at all five corners (schematic, nominal netlist). Trip points with mismatch seeds
       wait for the offset bench (``signoff/pending``, row ``plan:model:offset_seeds``).
   * - R12
     - Four corners with per-step offset transients took 30 to 45 minutes of CI.
     - minor
     - Short transients with bisection, all samplers in one run, FIR responses at a subset of
       codes, faults on one-corner rows.
     - CI prints its wall time, each command bench's CPU-minutes, their sum and the whole check's
       CPU time (``benches/cpu_report.py``).

Second review of the plan
-------------------------

A second reading of the plan and the specification found five more cases. Each was checked with
the shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A degenerated delayed tap whose weight is set by its tail current stays linear only at full
       scale. At half the tail it clips near 177 mV, and at 9 % near 55 mV (tt), while runs
       reach 390 mV.
     - serious
     - The delayed tap is 63 binary-weighted degenerated slices of fixed current. Each code bit
       steers its slices between the tap and a dump pair that loads both outputs equally, so the
       linear range and the output common mode do not move with the code.
     - ``benches/fir_tb_weight.sp`` (before and after at tt); rows fir_peaking_max and
       fir_peaking_min.
   * - S2
     - A linear, resistively loaded cell's delay is its load's R x C, so a tail trim of
       +-30 % moves the chain from 100.5 to 101.3 ps at tt, and at ss no setting reaches 100 ps
       (123 to 124 ps).
     - serious
     - Three of the four cells blend a fast and a slow path with binary slices of fixed current,
       so the trim spans 55 to 141 ps at tt and 70 to 173 ps at ss.
     - ``benches/fir_tb_trim.sp`` (before and after); ``benches/fir_delay.sp`` prints every code.
   * - S3
     - A lane bench that retrims the delay at each corner gives one chip two codes, one at 105 C
       and one at -40 C.
     - serious
     - The lane bench trims once per process, at 27 C and nominal supplies, and uses that code at
       the process's hot and cold corners. At process ss the code found at 27 C gives 105.3 ps at
       ss and 100.8 ps at ss_cold.
     - ``benches/lane.py`` (its delay_trim run); the hot and cold delays come from the FIR's block
       runs.
   * - S4
     - The 100 nF coupling capacitors start discharged, and charging them to VCM at the bias
       block's 0.5 mA takes about 0.7 ms, beyond the 66 us settle count.
     - serious
     - The VCM driver sources 27 to 34 mA into the 200 nF. The settle count is the slowest charge
       over the corners with 20 % margin (``doc/logic.rst``).
     - ``benches/powerup.sp`` prints vcm_settle_us, 49.3 to 54.5 us over the corners (schematic,
       commit be662e5), against the count's 65.5 us. The logic bench's settle case holds the
       count.
   * - S5
     - Calibration trims the calibration pair's offset and then releases it, so the difference
       of the two pairs' mismatch remains (about 5.2 mV sigma for single instances).
     - serious
     - Both pairs are four parallel instances a side. Calibrating through the real input pair,
       or budgeting both pairs at the highest path gain, is still open.
     - ``benches/offset.py`` releases cal after calibrating and prints the largest residual at
       any sampler's input. Over 20 seeds the cal-to-data step had a sigma of 1.40 mV (worst
       -3.06 mV) at tt and 1.83 mV (worst -4.01 mV) at ss (schematic). The budget at every
       corner waits for CI's run of the bench (``signoff/pending``, row
       ``review:s5_calibration_pair``).

Review of the first transistor lane
-----------------------------------

The first transistor lane was read as a designer would (netlists, benches, lane bench and pending
list), and a few short decks were run on the landed netlists. These findings and their status:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - 1535 HBT instances, three quarters of them parallel copies, made the lane too slow to run
       at five corners.
     - serious
     - Parallel groups are one instance with m, except the FIR buffer's pairs. The lane has 378
       npn13G2 instances. Pulse and tap-search runs use the front end alone, the bench clocks
       set no breakpoints, steps are held to 4 ps, and the deserialiser runs in a second
       transient of its own.
     - Block benches before and after at tt (design notes, "Parallel copies made the lane too
       slow to run"). The lane bench prints ``bench_cpu_minutes`` at every corner, and the README
       gives each corner's time from CI's signoff report.
   * - L2
     - The lane's operating point did not converge, transients started from a partial state, the
       clock converter stalled at the clocks' start, and the lane read a 20 mV main cursor.
     - serious
     - No run uses ``uic``. Pulse runs start from ``.nodeset`` values of the front end's op. The
       lane's ops skip direct Newton, which the kit's zero-current HBTs stop. The clocks rest
       balanced until they start, so no sampler latch holds a balanced input at the op, and the
       op tries source stepping and then a fixed list of gmin settings. The deserialiser, which
       broke the op together with the converters, runs in a second transient. The sdac got a
       floor current. The stall was the HBT model's self-heating receiving NaN on long steps at
       the first clock edges, and the 20 mV cursor the partial start.
     - The lane bench at every corner in CI, which ends in an error count or stops with the
       simulator's message; the tests of ``tests/test_lane_bench.py`` for the clocks' balanced
       rest, the settings list, the deserialiser's input loads and the two parts' merge. Corners
       without a run are listed in ``signoff/pending``.
   * - L3
     - The deserialiser's dynamic storage loses its data at ff_hot.
     - serious
     - Static storage throughout, and a divider that needs no reset (see the deserialiser's
       notes).
     - ``benches/deser_tb.sp`` at all five corners and the four crossed corners prints every
       front register's margin with the clock swept +-40 ps. With d2's latch behind an inverter,
       every stream keeps 87.6 ps or more against 80 ps and every word was error-free
       (schematic). Held nodes stayed within 2.4 mV after 3.68 ns at ff_hot. The lane runs in
       CI.
   * - L4
     - In idle the uncascoded tails float far above 1.2 V, and the bench checked only the active
       point.
     - serious
     - Cascodes or clamps on the amplifier, FIR, sampler and converter tails.
     - The ``lane_points`` bench (``make lane-points``) prints device voltages at the whole
       lane's active and idle operating points (``idle_vce_max_tail_v`` and the rest);
       ``benches/fir_idle.sp`` and ``benches/cml_amp_tb.sp`` print their idle tails. CI does not
       run ``lane_points``; this is listed in ``signoff/pending``.
   * - L5
     - The FIR output eye was about 38 mVppd at best against 60, and more FIR gain alone would
       push the amplifier past the sampler's range.
     - serious
     - FIR gain raised with matched tap shapes, amplifier gain lowered to about 1.4.
     - The lane bench prints ``fir_main_cursor_mv``, ``amp_main_cursor_mv`` and
       ``threshold_full_scale_mv`` at every corner; ``benches/fir_pulse.py`` gives the FIR's
       cursors and superposed eye.
   * - L6
     - The error sampler's words were captured and never compared.
     - minor
     - The error bits are compared with the phase-0 data bits of the same words. Above a
       positive threshold an error bit of 1 on a data 0 is a disagreement, mirrored for a
       negative threshold, and at code 0 the two must agree.
     - The lane bench prints ``error_bits_disagree``, ``error_bits_compared`` and
       ``error_ones_above_threshold`` at the logic's threshold code.
   * - L7
     - FIR benches loaded the FIR with 40 fF and timed the delay between internal nodes.
     - minor
     - The FIR benches load it with the amplifier's input and its wire, and time the delay
       between the two taps' contributions at the FIR output.
     - ``benches/fir_ac.sp`` and ``benches/fir_delay.sp``.
   * - L8
     - Calibration leaves the input pair's mismatch, about 5 mV sigma at the sampler input.
     - serious
     - The offset bench measures the residual after whole-path calibration with cal released.
       The cal-to-data step it leaves had a sigma of 1.40 mV at tt and 1.83 mV at ss over 20
       seeds (schematic), and the pairs keep their size, because resizing both broke the 12 dB
       peaking row (design notes, "Input pair mismatch after release"). The path's own offset at the sampler
       input (sigma 33 to 41 mV) outran the trims, whose output mirror now takes 24 units against
       16 in the diode (2.02 mV a step, +-127 mV at tt).
     - ``benches/offset.py`` (row sampler_offset, 20 seeds at every corner in CI). In CI on
       commit 8e85523 the worst of the 100 runs was 7.83 mV (ss, sample 9) against 8 mV, after two
       clocked runs at ff that had stopped on a too small step got a rerun with 1 ps steps. The trims' reach is about 2.9 sigma of the path's offset at ff_hot
       (``signoff/pending``, rows ``review:offset:trim_reach`` and
       ``review:s5_calibration_pair``).
   * - L9
     - The power-up VCM charge runs about twice the termination's rated current through it.
     - minor
     - The terminations are 20 um wide, rated for the charge (design notes, "Termination current
       at power-up").
     - ``benches/powerup.sp`` prints each side's peak current, 13.7 to 17.3 mA at the five
       corners before the bias block's start-up was mended and about 0.8 mA more since (17.2 mA
       at ss_cold_high), against a 24 mA rating with a full-swing input's 4 mA beside it, and ``benches/rl.sp`` (row return_loss, ``make rl``)
       gives 12.85 dB (ss) to 15.02 dB (ff) against 10 dB.
   * - L10
     - Three pending rows claimed three recorded attempts that the design notes record only in
       part.
     - minor
     - The pending rows now claim only the attempts that the design notes record.
     - ``signoff/pending`` against ``doc/design_notes.rst``.

Review of the lane that runs
----------------------------

The lane that ran at five corners was read against the work still to come (model, logic, offset
bench, layout), with a few reruns of its benches and of CI on two cores.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L11
     - The lane cost 18 to 40 CPU-minutes a corner, and CI would not finish within 120 minutes
       on two cores once the rest of the specification is built.
     - serious
     - Every active bit that reaches a word is compared, and the active stretch is what 160
       compared bits need. Idle and wake left the signed-off run for a steady idle run and the
       wake bench. The logic's codes replaced the pulse search, and each corner's op starts with
       the setting that converges there. The lane bench prints its parts' CPU time.
     - CI prints each command bench's CPU-minutes, their sum and the whole check's CPU time. By
       hand (``signoff sim``, schematic, beside other jobs) the lane bench took 7.8 to 12.5
       CPU-minutes a corner, over 10 at tt, ss_cold and ff_hot (``signoff/pending``, row
       ``plan:lane:cpu_budget``). The README gives CI's figures.
   * - L12
     - A positive trim or threshold code lowered the trip point on the transistors and raised it
       in the stand-in.
     - serious
     - A positive code raises the trip point in the circuit, the lane bench, the stand-in, the
       model and the logic, and the logic's update rules are written on register codes
       (``doc/logic.rst``).
     - ``make sign`` prints the trip at the sampler input at codes -31, 0 and +31 (tt,
       schematic, commit 6ea3062: -263.35 and +263.35 mV for the threshold at -31 and +31,
       -69.26 and +69.26 mV for a trim), and ``tests/test_sign.py`` holds its sign. The lane bench prints each sampler's
       trip at the logic's codes.
   * - L13
     - The extracted FIR, flat with only m multiplying, would bring back 670 HBT instances.
     - serious
     - Open, with the FIR's layout.
     - Not built yet (``signoff/pending``, rows ``make-layout`` and ``fir-config``).
   * - L14
     - The whole lane's op failed at extreme codes at ss, ss_cold and ff_hot.
     - serious
     - Unselected FIR mirror lines are parked at VDD/8 instead of vss, the sampler's Cbc dummies
       sink one mirror unit, and the sdac's level-shift bases sit on dividers. The latches took a
       side before their DAC currents existed under gmin stepping, so the op at the ends starts
       from temporary currents (copies of the DAC currents, a bias core start-up sink) that a
       DC sweep takes to zero.
     - ``make op-ends`` converged at both ends of every code at all five corners with no HBT
       below 0.1 V of Vbe (schematic). The lane bench's own op still starts plainly, and with it
       the low end at ss failed all seven settings (``signoff/pending``, row
       ``review:lane:l2_operating_point``). At the logic's codes the lane ran at all five
       corners.
   * - L15
     - An offset bench that calibrates in transients would cost about 4 CPU-minutes a seed.
     - serious
     - Each sampler's trip is read from DC operating points at two trim codes with the master
       tracking, and the code is computed as the loop would settle it, then checked by one short
       clocked run at +-1 LSB. The path runs once up to the preamps, and each sampler runs in a
       small deck of its own fed with the path's measured currents.
     - ``benches/offset.py`` prints its CPU time. By hand a run took a mean of 36.4 CPU-s at tt,
       39.5 at ss and 62.1 at ff_hot, against 30, where the path deck's first op is most of it
       (``signoff/pending``, row ``plan:offset:cpu_budget``). The clocked check shows the master's
       latch pair, which the DC trips leave out (row ``review:offset:latch_pair``).
