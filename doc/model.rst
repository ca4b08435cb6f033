Statistical model
=================

The model predicts the lane's eye from pulse responses, in NumPy (``model/``). Every parameter
comes from block runs that the model bench makes at the corner it runs at, through the same
header and netlist as the transistor lane (``benches/blocks.py``). Nothing is carried from one
corner, bench or run to another.

Running it
----------

Run the model at one corner and print the eyes of one rate::

    make model CORNER=tt RATE=full

The target runs bench ``model`` of ``signoff/lane.toml`` (``python3 benches/lane.py --model``),
which makes the block runs and evaluates the model at both rates. It then prints the eyes at the
FIR output and at the sampler input for the rate you chose (``benches/model_report.py``) and
draws the bathtub of both rates to ``build/plots/bathtub_CORNER.png``
(``benches/model_plot.py``). The target fails when the bench crashed or printed no figures, and
ends cleanly when the run completed, whether or not its rows are met.

Outside signoff the same mode runs on every cell of the project::

    python3 benches/lane.py --model --corner tt --table-out build/model/tables

Results
-------

Every figure below comes from the model, built from block runs on the schematic. The tt row is
``make model CORNER=tt`` on commit f610ba7, the others ``signoff sim signoff/lane.toml model
--corner CORNER`` on commit 1e59a76, which prints the same figures. Eye heights are in mVppd at
an estimated error rate of 1e-12, with the noise of each row and 1 ps rms of assumed jitter; the
PRBS7 eye is over 127 bits without noise.

.. list-table::
   :header-rows: 1
   :widths: 10 8 12 14 12 12 14 10 10 8

   * - Corner
     - b1, 10 and 5 GBd
     - FIR eye, 10 GBd
     - FIR eye over PRBS7, 10 GBd
     - Sampler eye, 10 GBd
     - FIR eye, 5 GBd (half_rate_eye)
     - Sampler noise, input-referred
     - wake_ns
     - CPU-minutes
     - dly code
   * - tt
     - 49, 28
     - 94.6, 0.56 UI
     - 114.1
     - 97.9
     - 208.6
     - 3.33 mV
     - 461
     - 2.92
     - 6
   * - ss
     - 56, 31
     - 75.2, 0.47 UI
     - 95.2
     - 48.5
     - 211.5
     - 3.64 mV
     - 477
     - 2.76
     - 2
   * - ff
     - 45, 28
     - 113.0, 0.64 UI
     - 136.7
     - 152.5
     - 206.8
     - 3.03 mV
     - 451
     - 2.54
     - 11
   * - ss_cold
     - 48, 27
     - 102.0, 0.61 UI
     - 120.3
     - 113.2
     - 208.6
     - 3.02 mV
     - 467
     - 2.18
     - 2
   * - ff_hot
     - 48, 28
     - 94.2, 0.55 UI
     - 117.0
     - 93.6
     - 205.1
     - 3.63 mV
     - 455
     - 3.84
     - 11

The CPU-minutes are ``bench_cpu_minutes`` (ngspice and the model's own Python) on a machine
that ran three to six other simulations at the same time. The row half_rate_eye is met at every
corner, and so is the stretch row wake_stretch.

Block runs
----------

All runs are on the schematic. The front end is the lane with its samplers cut to their input
stages and the blocks behind them stood in, as in the lane bench's pulse runs.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Run
     - Figures printed
   * - Delay for each dly code
     - ac runs of ``benches/fir_delay.sp``'s circuit at 27 C and nominal supplies, one for each
       code, summed as the response to that deck's square wave
     - ``delay_code``, ``delay_ps``
   * - Pulse at b1 codes 0, 32 and 63
     - front end, one transient each: a step from rest to -1, an isolated +1 and a 200 ps +1
     - ``superposition_fir_mv``, ``superposition_sampler_mv``, ``long_symbol_superposition_mv``
   * - Sampler aperture, sampling instant, clock-to-q
     - ``benches/sampler_timing.sp``, a sampler with its trim DAC
     - ``aperture_ps``, ``sampling_instant_ps``, ``clock_to_q_ps``
   * - Noise
     - ``.noise`` of the front end at its operating point, default solver, 10 MHz to 100 GHz
     - ``noise_fir_mv``, ``noise_sampler_mv``
   * - Trip points and LSBs
     - DC sweeps of the preamps of samplers 0 and 4 with their trim DACs and the threshold DAC,
       at codes 0 and +31
     - ``tripN_mv``, ``trim_lsbN_mv``, ``threshold_lsb_mv``
   * - Delay cell spread
     - ac run of the delay chain, buffer output to the delayed tap's input, at the trimmed code
       with the kit's mismatch, seeds 1, 2 and 3
     - ``delay_spread_ps``
   * - Wake
     - front end from its idle operating point, en rising at 1 ns, 1.2 us
     - ``wake_settle_ns``, ``wake_ns``

The pulse at a b1 code is linear in the code between codes 0 and 63 when the pulse simulated at
code 32 lies within 2 mV of that line at every cursor from h-1 to h5. Otherwise the pulses are
piecewise linear through the three simulated codes. The bench decides this separately at the
FIR output and at the sampler input, and prints which it used. The 200 ps pulses of the half
rate are simulated, not summed from 100 ps ones.

The trip points come from the corner's nominal netlist, so they carry no mismatch, and samplers
1 to 3 take sampler 0's trip and LSB, as does the error sampler's trim LSB. The residual offset
is the one that the calibration rule below leaves from those trip points. The whole-path offset
bench with fixed mismatch seeds replaces them once it lands.

Model
-----

At sampling phase p the received value of a bit d is

    v = d h[0](p) + sum over k /= 0 of h[k](p) d[k] + n

with every d[k] an independent +1 or -1. The ISI term's distribution is the convolution of each
cursor's two-point distribution, on a 50 uV grid. The noise n is Gaussian with the rms of the
noise run. The sampling instant moves by a Gaussian jitter, and each distribution is the
jitter-weighted mixture of the distributions at the nearby phases (9 Gauss-Hermite nodes). At
the sampler input each pulse is first weighted by the sampler's aperture, a Gaussian with 80 %
of its weight inside the measured aperture.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Assumption
     - Value
   * - Probability of the eye's edges
     - 1e-12
   * - Sampling jitter
     - 1 ps rms, assumed; the bench's clocks are ideal
   * - Noise
     - from the noise run at the corner; the samplers' figure is input-referred through the
       preamp's gain and has no latch behind the preamp, so it is high rather than low
   * - Delay cell spread
     - the delayed tap moved by +-3 sigma of the mismatch runs, retrained, lower eye printed
   * - Cursors
     - h-2 to h37 at 10 GBd, h-2 to h17 at 5 GBd

Eye height is the largest opening over 64 phases of the UI between the lowest one and the
highest zero at that probability, in mV differential. Eye width is the share of those phases
whose estimated error rate at the decision threshold stays at or below it. The FIR output's
threshold is 0 V, and the sampler's is the largest residual offset. Every error rate the model
gives is an estimate for that noise and jitter, and a PRBS run of a few hundred bits on the
transistors proves no such rate.

The bench also prints the eye of the FIR output over 127 PRBS7 bits after a 40-bit preamble,
without noise, by the lane bench's own ``measure.eye``, so that it compares with the transistor
lane's ``fir_eye_height_mv`` on the same bits (``model.eye.deterministic_eye`` and
``model.eye.model_error_pct``).

The lane bench (``benches/lane.py``) makes the same block runs at its corner, writes the
full-rate table in its run folder and trains the logic on it with ``build/logic/train``. The
transistor lane then runs on the logic's codes, and the bench draws this eye from the model's FIR
pulse at the lane's b1 code over the bits that the lane compared. The difference from the
transistor lane's eye height is printed as ``eye_model_error_pct`` (row ``model_vs_transistors``).

Training rules
--------------

The model trains as the logic does, where the rule can be stated on cursors.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Code
     - Rule
   * - b1
     - Sign-sign LMS from code 0 settles where the first post-cursor at the samplers' input
       crosses zero, and the code nearer zero is taken. The clocks sample at the peak of the
       trained code's pulse, so code and instant are found together.
   * - Threshold
     - The median of the ones, the main cursor, less the error sampler's trimmed trip, in
       threshold LSBs.
   * - Trims
     - From code 0, raised while the trip is below zero and lowered otherwise, up to the first
       code where that flips. Counts are taken as noise-free.

At 5 GBd the clocks run at 1.25 GHz, the delay stays at its trimmed code (half a UI), and b1 and
the threshold are retrained at the longer UI.

Wake
----

``wake_ns`` is the time from en rising until every tail and bias supply of the front end is
within 1 % of its settled current, plus the deserialiser's fill of 100 UI (10 ns) and two of the
logic's 80-bit words at 125 MHz (16 ns) for its 2:1 stage and PRBS checker.

Model table
-----------

The model writes one table for each corner and rate, ``CORNER_full.txt`` and ``CORNER_half.txt``
(in the run folder's ``tables/``, or the folder of ``--table-out``). The logic's harness reads it.
``model/table.py`` has the writer and a reader that fails on a missing or repeated key, a missing
b1 code, a wrong count of values or an unreadable number.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Line
     - Meaning
   * - ``corner NAME``
     - the corner
   * - ``rate full`` or ``half``
     - 10 GBd (``ui_ps 100``) or 5 GBd (``ui_ps 200``)
   * - ``noise_mv X``
     - rms noise at the sampler input, input-referred
   * - ``cursor_first K``, ``cursors N``
     - index of the first cursor on each b1 line, and the count
   * - ``b1 CODE h...``
     - one line for each code 0 to 63, cursors in mV at the samplers' input at their sampling
       instant, for a +1 against -1s
   * - ``trip I T L``
     - sampler I (0 to 3 data, 4 error): trip at trim code 0 in mV, and mV per trim code
   * - ``cal_trip I T``
     - optional: the trip with cal high, where it differs from ``trip``
   * - ``threshold_lsb X``
     - mV per threshold code at the error sampler's input

The received value of bit n is v[n] = sum over k of h[k](b1) d[n-k], with d = +-1. Data
sampler i decides 1 when v plus noise exceeds trip_i + trim_i x lsb_i, and the error sampler,
on the same bit as sampler 0, when it exceeds trip_4 + trim_4 x lsb_4 + thr x threshold_lsb. A
positive code raises the trip. The tables carry no ``cal_trip`` lines yet, because the nominal
netlist has no offset between the input and calibration pairs.
