Training logic
==============

The training logic takes the deserialiser's 40-bit words, pairs them into 80-bit words, and
trains the lane. It calibrates the offset of all five samplers, trains the delayed tap (b1) and
the error threshold by sign-sign LMS, and checks PRBS7 on the received words. Every control that
the lane reads (``en``, ``cal`` and the DAC codes) comes straight from a flip-flop, and the
registers behind them can be read and written over a small register bus. The source is
synthesisable SystemVerilog in ``rtl/``, one module a file, with ``lane_logic`` at the top.

Clocks and reset
----------------

The logic has one clock, ``wclk``, which comes from the deserialiser and runs at 250 MHz at
10 GBd and 125 MHz at 5 GBd. Its path is never idled. The 2:1 stage (``word_pair``) updates
``data`` every second ``wclk`` cycle and holds it for two cycles, with ``data_valid`` high in the
first of them. Everything behind it, the register bus included, runs on ``wclk`` with that
enable, so there is no divided clock and no clock crossing.

``rst_n`` is active low. It is asserted asynchronously and released on ``wclk`` through a
two-stage synchroniser (``reset_sync``), so the logic leaves reset on the second ``wclk`` edge
after ``rst_n`` rises. After reset the registers hold their reset codes and ``en`` is high, so the
tails are on.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 62

   * - Port
     - Dir
     - Bits
     - Use
   * - ``wclk``
     - in
     - 1
     - word clock
   * - ``rst_n``
     - in
     - 1
     - reset, asserted low and asynchronously
   * - ``q``
     - in
     - 40
     - ``q[4c+p]`` is the decision of data sampler p in clock cycle c, bit 0 the earliest
   * - ``qe``
     - in
     - 10
     - ``qe[c]`` is the error sampler's decision on the bit of ``q[4c]``
   * - ``reg_address``
     - in
     - 4
     - register address
   * - ``reg_write_data``
     - in
     - 16
     - data to write
   * - ``reg_write``
     - in
     - 1
     - writes ``reg_write_data`` on this ``wclk`` edge
   * - ``reg_read_data``
     - out
     - 16
     - the register at ``reg_address``, one cycle later
   * - ``data``
     - out
     - 80
     - received word, ``data[39:0]`` the earlier of its two deserialiser words
   * - ``data_valid``
     - out
     - 1
     - high in the first of the two cycles that ``data`` holds
   * - ``rate``
     - out
     - 1
     - 0 for 10 GBd, 1 for 5 GBd, for the clock source
   * - ``lock``
     - out
     - 1
     - the PRBS7 checker is locked in data mode
   * - ``en``
     - out
     - 1
     - lane enable, low in idle
   * - ``cal``
     - out
     - 1
     - selects the FIR's calibration pair
   * - ``g0_0`` .. ``g0_5``
     - out
     - 6
     - main tap code
   * - ``b1_0`` .. ``b1_5``
     - out
     - 6
     - delayed tap code
   * - ``dly_0`` .. ``dly_3``
     - out
     - 4
     - delay trim code
   * - ``tN_s``, ``tN_0`` .. ``tN_5``
     - out
     - 7
     - trim of sampler N (0 to 3 data, 4 error), N = 0 to 4
   * - ``th_s``, ``th_0`` .. ``th_4``
     - out
     - 6
     - error threshold, code 0 while ``cal`` is high

The lane ports carry the names of ``circuits/lane.sp``. A signed code drives its sign bit
(``tN_s``, ``th_s``) for positive codes and its magnitude on the other bits. A positive trim or
threshold code raises its sampler's trip point.

Registers
---------

Every register is 16 bits wide on the bus. Signed codes are stored in two's complement and read
back sign-extended. A write of -64 to a trim stores -63, and a write of -32 to the threshold
stores -31. Writes from the bus win over updates from training in the same cycle. Address 0xf
reads 0.

.. list-table::
   :header-rows: 1
   :widths: 9 15 12 10 54

   * - Address
     - Name
     - Bits
     - Reset
     - Content
   * - 0x0
     - control
     - 1:0
     - 0b01
     - bit 0 ``en`` (0 is idle), bit 1 rate (0 full, 1 half). A new rate retrains.
   * - 0x1
     - g0
     - 5:0
     - 32
     - main tap code
   * - 0x2
     - b1
     - 5:0
     - 32
     - delayed tap code, trained
   * - 0x3
     - dly
     - 3:0
     - 8
     - delay trim code, the code whose FIR delay (defined in the README's section "The lane on
       the logic's codes") is nearest 100 ps (one UI) at 27 C and nominal supplies, found once
       for each part. Write it after every reset, before the settle count ends, so that
       calibration and training run at it. The reset code 8 is not a trim, and a slow part left
       at it trains b1 to 63 and has a FIR eye narrower than 0.5 UI.
   * - 0x4 to 0x8
     - trim0 to trim4
     - 6:0 signed
     - 0
     - sampler trims, -63 to +63, calibrated
   * - 0x9
     - threshold
     - 5:0 signed
     - 0
     - error threshold, -31 to +31, trained
   * - 0xa
     - settle
     - 15:0
     - 16384
     - ``wclk`` words from reset to the first calibration
   * - 0xb
     - train_limit
     - 15:0
     - 32768
     - training time-out in ``wclk`` words
   * - 0xc
     - cal_limit
     - 7:0
     - 160
     - calibration time-out in steps (0 acts as 1)
   * - 0xd
     - status
     - 11:0
     - 0
     - read only: bit 0 lock, bit 1 cal_fail, bit 2 calibration time-out, bit 3 training
       time-out, bits 8:4 samplers that failed calibration, bits 11:9 sequencer state
   * - 0xe
     - errors
     - 15:0
     - 0
     - PRBS7 errors counted while locked, saturating at 65535. Any write clears it.

The sequencer state in the status register is 0 while settling, 1 in the first calibration, 2 in
training, 3 in the second calibration, 4 in data mode and 5 after a rate change.

Training sequence
-----------------

After reset the sequencer runs these steps once and then stays in data mode.

1. Settle. The sequencer waits ``settle`` words so that the 100 nF host coupling capacitors
   charge to VCM before anything is trained. The slowest charge over the five corners is 54.5 us
   (``benches/powerup.sp`` on the schematic at ss, commit be662e5), measured from the start of
   the supply ramp. With 20 % margin at 250 MHz that is 16350 words, so the default is 16384 words
   (65.5 us). The count starts only after the supplies and ``wclk`` are up, which adds to the
   margin, and at 5 GBd the same count lasts twice as long. The count runs in idle too, because
   VCM charges with the tails off.
2. Calibration. ``cal`` rises, the threshold port reads code 0, and every sampler sees the whole
   path's offset with zero input. The five trims step together. After each step the logic waits 4
   words, then counts each sampler's ones over 16 words (320 decisions a sampler) and steps each
   trim by the trim rule below. A trim stops when its direction turns, at whichever of its last
   two codes was nearer balance.
3. Training. ``cal`` falls. After a 4-word wait, every 80-bit word gives one vote from each of its
   20 phase-0 bits where the data sampler decided d_k = 1, to b1 and to the threshold by the rules
   below. Training ends when neither code has moved more than one step over two windows of 512
   words in a row.
4. Calibration at the trained codes, starting from the trims that step 2 found, because the FIR's
   offset moves with b1.
5. Data mode. The PRBS7 checker runs, and ``lock`` rises once it has locked.

Update rules
------------

The rules work on register codes. A positive trim or threshold code raises its sampler's trip
point, and a larger b1 cancels more of the first post-cursor h1.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Code
     - Rule
     - Step
   * - trim_i
     - trim_i + 1 while sampler i decides more ones than zeros over the window, trim_i - 1
       otherwise
     - 1 code a window
   * - b1
     - b1 + mu_b1 e_k d_(k-1)
     - mu_b1 = 1/64 code a vote
   * - thr
     - thr + mu_thr e_k
     - mu_thr = 1/16 code a vote

Here e_k is +1 when the error sampler decides that the signal is above the threshold and -1
otherwise, and d_(k-1) = +-1 is the bit before d_k (for the first bit of a word, the last bit of
the word before). Each of b1 and the threshold keeps a fraction below its register code, so a code
moves by one after 64 or 16 net votes. Both saturate at the ends of their ranges (0 to 63 and -31
to +31).

Time-outs and failures
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Loop
     - Limit
     - On reaching it
   * - Calibration
     - ``cal_limit`` steps, 160 by default
     - The trims keep the codes they had, every sampler that had not settled is flagged in the
       status register, cal_fail is set and the sequence goes on.
   * - Calibration trim
     - +-63
     - A trim that would step past the end of its range stays there, and its sampler fails as
       above.
   * - Training
     - ``train_limit`` words, 32768 by default (131 us at 250 MHz)
     - Training ends with its last codes and sets the training time-out flag, and the sequence
       goes on with the second calibration.

cal_fail, the calibration time-out and the failed samplers stay flagged until reset. The training
time-out flag shows the last training. With 160 steps the calibration limit is reached only when
you set ``cal_limit`` lower, because a trim that runs the whole way from -63 to +63 saturates
first.

Idle, wake and rate change
--------------------------

Writing ``en`` low takes the lane to idle. Every code is kept, and the loops and the checker pause.
When ``en`` rises again the logic waits 64 words (256 ns at 250 MHz) for the tails to settle, and
then carries on where it was. In data mode that means the checker hunts and locks again, and
nothing is retrained. An idle in the middle of a calibration or training drops the current window
and resumes the loop after the wake.

Writing a new rate to the control register keeps the trims, loads b1 and the threshold with their
reset codes (32 and 0), waits 256 words for the clocks, trains, and calibrates the offsets at the
new codes. It does not wait the settle count again.

PRBS7 checker
-------------

The checker (``prbs7_checker`` with ``prbs7_gen``, x^7 + x^6 + 1 as ``prbs7`` in
``benches/measure.py``) predicts each 80-bit word from the last seven bits of the word before
while it hunts. It locks after 4 clean words, then runs its generator on by itself and counts
every bit that differs. It loses lock after 4 words in a row with more than 8 errors each. The
count stays through idle and loss of lock.

Logic bench
-----------

You run the logic's benches with::

    make logic

It builds the logic with Verilator and runs ``build/logic/bench``, which closes the loops around
the model tables in ``tests/cases/model_tables/``, and then an Icarus reset test. It draws the
training trace at tt into ``build/plots/training_trace.png``. signoff runs the same script
(``benches/logic/run.py``) as the command bench ``logic`` with no corners, and its figures go to
the rows logic_bench, logic_bench_checks, logic_cal_fail_case and logic_reset.

The C++ harness plays the lane. Each ``wclk`` cycle it makes one 40-bit word from the codes
that the logic drove 3 words earlier, from the table's cursors, trips, trims and threshold with
seeded Gaussian noise, and from PRBS7 data out of the harness's own transmitter. In idle the words
are zeros, and for 25 words after wake they are random. These cases run:

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Case
     - Checks
   * - Transmitter
     - the harness's PRBS7 matches ``measure.prbs7`` from state 0x7f
   * - Table reader
     - keys in any order, and refusal of a missing key, a missing b1 code, wrong value counts, an
       unparsable or infinite number, a wrong UI, an unknown key, a repeated sampler and a missing
       file
   * - Registers
     - reset codes, read-back, clamping, sign and magnitude at the ports, and the asynchronous reset
   * - Settle
     - ``cal`` rises exactly 3 words after the settle count (two synchroniser edges and the output
       register), at the default and at a written count
   * - Corners
     - at tt, ss, ff, ss_cold and ff_hot: lock, no flags, b1 within 3 of the code that nulls h1, each
       trim within 1 of its ideal code, the threshold inside the levels of the ones, threshold code
       0 whenever ``cal`` is high, and no errors in 80000 bits after lock
   * - Calibration that can't succeed
     - sampler 2 trips at +120 mV, beyond the trims' 94 mV: cal_fail, only sampler 2 flagged, its
       trim at -63, the others calibrated, training done and data mode reached
   * - Calibration time-out
     - ``cal_limit`` 3 with sampler 1 at +30 mV: the time-out flag, sampler 1 flagged at trim -3,
       and the sequence goes on
   * - Training time-out
     - ``train_limit`` 400: the flag, and b1 left part of the way to its null
   * - Idle and wake
     - ``en`` low for 2000 words: codes unchanged through idle and wake, no calibration, lock again
       and no errors counted
   * - Idle in training
     - codes held in idle, and training completes after wake
   * - Rate change
     - to half rate and back: b1 and the threshold restart from their reset codes, trims unchanged
       until the one calibration after training, lock, codes checked on that rate's table, and no
       errors after lock
   * - Checker
     - 5 injected errors counted exactly 5, lock held through them, lost on a burst of garbled words
       and regained

The bench prints ``failures``, ``checks`` and ``cal_fail_flagged``, and the reset test prints
``unknown_outputs``. A harness or simulator that fails to build or run makes the script exit
non-zero with no figures.

The reset test (``benches/logic/reset_tb.sv``) holds reset with every input unknown, releases it
between clock edges, sets a settle count of 64 words and runs 6000 cycles of random words, then
asserts reset again between edges. It samples all 158 output bits at every cycle and counts the
bits that were ever unknown or floating.

Results
-------

These figures come from ``make logic`` on the model tables in ``tests/cases/model_tables``,
which the statistical model wrote from block runs of the schematic at each corner (circuits of
commit dfe8f25). They are RTL results on the model and prove nothing about the transistor lane's
error rate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Row
   * - failures
     - 0
     - logic_bench, at most 0
   * - checks
     - 180
     - logic_bench_checks, at least 1
   * - cal_fail_flagged
     - 1
     - logic_cal_fail_case, at least 1
   * - unknown_outputs
     - 0 of 158 bits
     - logic_reset, at most 0

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 28 16

   * - Corner
     - b1
     - h1 null
     - Threshold
     - Trims 0 to 4
     - Lock at word
   * - tt
     - 50
     - 49
     - 14
     - 0, 0, 0, 0, 0
     - 19650
   * - ss
     - 56
     - 55
     - 10
     - 0, 0, 0, 0, 0
     - 20674
   * - ff
     - 45
     - 45
     - 20
     - 0, 0, 0, 0, 0
     - 19650
   * - ss_cold
     - 47
     - 47
     - 19
     - 0, 0, 0, 0, 0
     - 19650
   * - ff_hot
     - 48
     - 48
     - 10
     - 0, 0, 0, 0, 1
     - 19650

At tt the half-rate table trained b1 to 29 (null at 28) and the threshold to 21, and the lane
locked again 77 words after a wake. The bench ran in 2.2 CPU-s and the reset test in about 2, and
a build from clean took 23 CPU-s.

.. figure:: plots/training_trace.png

   Codes at the logic's ports against ``wclk`` words at tt, full rate, drawn by
   ``benches/logic/plot_trace.py`` from the trace of that ``make logic`` run. The threshold port
   reads 0 while ``cal`` is high.

Training binary
---------------

``make build`` builds ``build/logic/train``, which runs the same logic on one table::

    build/logic/train TABLE [--seed N] [--g0 N] [--dly N]

It resets the logic, writes g0 and dly when you give them, and runs the whole sequence with the
default settle count until lock, or for 327680 words. It prints ``b1_code``, ``threshold_code``,
``trim0_code`` to ``trim4_code``, ``g0_code``, ``dly_code``, ``cal_fail``, ``locked`` and ``words``
(``wclk`` words from the release of reset) as ``name = value`` lines. It exits 0 when the run
completed, whatever the flags say, and non-zero for an unreadable table or a bad option. The seed
sets the noise.

Model tables
------------

The harness reads one plain-text table for each corner and rate, named ``CORNER_RATE.txt`` (for
example ``tt_full.txt``). The files in ``tests/cases/model_tables/`` were written by the
statistical model at the five corners, and their first lines name the generator::

    python3 benches/lane.py --model --corner CORNER --table-out tests/cases/model_tables

The lane bench writes its own full-rate table in its run folder at each corner and trains on it.
Lines are whitespace-separated, ``#`` starts a
comment, and keys may come in any order. The reader refuses a missing, repeated or unknown key, a
missing b1 code, a wrong count of values and an unparsable number.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Line
     - Content
   * - ``corner NAME``
     - corner of the table
   * - ``rate full|half``
     - 10 GBd or 5 GBd
   * - ``ui_ps 100|200``
     - UI, which must match the rate
   * - ``noise_mv X``
     - rms noise at the sampler input
   * - ``cursor_first K``
     - index of the first cursor on each b1 line, 0 or below
   * - ``cursors N``
     - cursors on each b1 line, reaching h1 at least
   * - ``b1 CODE h...``
     - one line for each code 0 to 63, the cursors in mV at the data samplers' input
   * - ``trip I T LSB``
     - sampler I (0 to 3 data, 4 error): trip at trim code 0 in data mode and trim LSB, mV
   * - ``cal_trip I T``
     - optional trip with ``cal`` high, where it differs from ``trip``
   * - ``threshold_lsb X``
     - mV per threshold code at the error sampler's input

The received value of bit n is v[n], the sum over k of h[k](b1) d[n-k] with d = +-1. Data sampler
i decides 1 when v plus noise exceeds trip_i + trim_i LSB_i. The error sampler decides on the bit
of sampler 0 against trip_4 + trim_4 LSB_4 + thr threshold_lsb, with noise of its own. With
``cal`` high every sampler sees v = 0 against its ``cal_trip``.

Synthesis and the planted fault
-------------------------------

The logic reads into Yosys with its built-in ``read_slang`` and synthesises with ``synth``,
which ``tests/test_logic.py`` runs. At the generic level it came to 5149 cells with 738
flip-flops and no latches. The OpenROAD flow for the logic is not built yet.

``tests/faults/logic_b1_sign.patch`` is a planted slip that flips the sign of the b1 vote. Applied
by hand to a copy of the project, it drove b1 to 0 at every corner and the bench printed
``failures = 10``, so row logic_bench fails with it.
