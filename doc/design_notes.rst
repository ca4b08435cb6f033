Design notes
============

Each entry is a failure met while building the lane, with its cause and the fix that was taken.
The figures come from the schematic at the corner named.

Lane bench
----------

Supply nodes renamed on the lane's instance line
   A lane deck whose instance line named the node ``vdd`` connected every block's VDD to 0 V,
   because ngspice substituted the parameter ``vdd`` there. The bench supplies now drive nodes
   named ``rail_vcc`` and ``rail_vdd``, and the behavioural stand-ins name their supply ports
   ``pcc`` and ``pdd``.

Clock levels written as expressions
   The bench clocks' pulse levels were written as ``({vcc}-1.0+0.1)``, which ngspice did not
   evaluate, so the deserialiser clock never toggled. They are written as ``{vcc-1.0+0.1}``.

Coupling capacitors charged to the first bit
   The operating point charged the 100 nF coupling capacitors to the level of the first bit, and
   the 10 us time constant kept that offset through the run (the FIR output sat 370 mV off). The
   transmitter now rests at 0 V differential until the data starts.

Ideal delay lines stalled the transient
   An ideal T line with the default breakpoint control took 0.02 ps steps. The stand-in delays use
   ``rel=10``, as the channel's own delay does.

Parallel copies made the lane too slow to run
   The first lane had 1535 npn13G2 instances, three quarters of them parallel copies in mirror
   units and tails, each a whole VBIC with its own internal and thermal nodes. Every group whose
   matching sets no figure is now one instance with m on the npn13G2 line, which leaves 378 in
   the lane. The FIR buffer's input and calibration pairs keep four separate instances a side,
   because the kit draws mismatch per instance and their offset stays after calibration. The
   sdac's 1:1 mirror is one instance a side too, so its mismatch is one draw that scales the
   trim's LSB and the threshold's full scale, which the calibration and LMS loops take up. Each
   block bench was run at tt before and after: supply currents agreed within 0.01 % (bias, FIR
   7.039 mA, amplifier 5.458 mA, converter, sampler 5.771 against 5.770 mW, sdac), and the
   sampler's clock-to-Q (27.53 against 27.54 ps), the FIR's peaking at code 0 (-1.920 against
   -1.919 dB) and the sdac's full scales agreed within 0.1 %.

Transients that started from a partial state
   Every transient used to start with ``uic`` from ``.ic`` lines of the plain nodes, so each
   device's internal nodes started at 0 V and its thermal node at the ambient temperature. The
   pulse through channel and FIR then read a main cursor of 20 mV at ss_cold, where the FIR alone
   gives 52 to 69 mV. With the same deck started from its own operating point the main cursor at
   b1 = 0 and dly code 5 is 68.4 mV with h1 32.6 mV, which matches the FIR alone. No run now
   uses ``uic``.

Transient's own operating point failed where op converged
   From a zero start the transient's operating point stopped on "timestep too small" in the
   bias core (``xbias.xq1``) after gmin and source stepping failed, although ``op`` on the same
   deck converged in 30 s at ss_cold (the bias core, below). Pulse runs now give ngspice
   ``.nodeset`` values of every plain node from one op of the front end, and their own op then
   takes about 15 Newton iterations.

Clocks as behavioural sources broke the lane's transient operating point
   With each clock side a behavioural source that carried its whole level, the whole lane's
   transient operating point failed at tt after 380 s (gmin stepping, source stepping and
   ngspice's transient op all failed, at the bias core). The same deck with DC clock sources
   converged in 152 s and 3997 iterations, as ``op`` does. Each clock side is now a DC source at
   its resting level in series with a behavioural source that stays at 0 V until the clock
   starts, and that deck converged in the same 3997 iterations.

Lane operating point wandered at the bias core
   Newton's op of the whole lane from a zero start ran for minutes or failed, and every failure
   named the bias core's diode (``xbias.xq1``). The core has a state with no current beside its
   running one. The bench now solves the bias block alone first, which its start-up takes to the
   running state at once, and gives the lane's op ``.nodeset`` values of the block's inner nodes
   and vcm. With them the flattened lane without its deserialiser, with the landed sdac or one
   data converter put back behind its sampler, converged at tt in 89 s each, so neither breaks
   the op by itself. The whole lane with a static deserialiser converged at tt in 121 s (3961
   iterations, through dynamic gmin stepping), at ss_cold in 148 s and at ff in 514 s. At ss it
   had not converged after 23 minutes and was stopped, and at ff_hot it failed after 1506 s, at
   ``xbias.xq1`` after the HBT model received NaN. Direct Newton fails on every block here, even
   the bias block alone, which takes 895 iterations through gmin stepping, so the lane's op
   depends on the path that gmin stepping takes. This is open: the corners whose op does not
   converge have no lane run and are listed.

Zero-current HBTs stop Newton
   A lone npn13G2 with its base and collector on sources converged by direct Newton in 7 to 11
   iterations at Vbe from 0.1 to 0.8 V, and failed after 101 iterations at 0.05 V and below,
   reverse bias included, with its nodes at NaN and the model printing "temperature limiting
   function received NaN". On a copy of the kit's model card, for diagnosis only, hrcf = 1
   converged in 6 iterations against the kit's 1000, so the quasi-saturation terms cause it. The
   lane has many such devices: off tap slices, off clock pairs, the sampler's Cbc-cancelling
   dummies (``xqk1``, ``xqk2``, base tied to emitter) and the sdac chain at code 0. A sampler
   alone failed Newton even from ``.nodeset`` values of its own converged op, and converged in 6
   iterations without the two dummies. The lane's ops therefore skip direct Newton and go
   straight to gmin stepping (``optran 0 1 0 0 1n 0``). At tt that converged with b1 = 40 in
   127 s, and with b1 = 63 in 111 s at 1 nS of gmin where 1 pS failed, at ss in 73 s and at
   ss_cold in 60 s (b1 = 40, 1 pS). At ff and ff_hot it failed after 250 to 320 s, at 1 pS and
   1 nS at both corners and at 0.1 nS at ff_hot. Whether the stepping gets through moves with
   its settings and with details far from any block. On one tt deck of the lane's first part,
   1 nS failed, 0.1 nS converged in 61 s, 1 nS with a step factor of 3 converged through true
   gmin stepping in 144 s, and 1 nS with 1 Gohm node shunts failed. The lane's decks therefore
   try a fixed list of settings in order (``LANE_OP_ATTEMPTS``, gmin from 1 nS to 1 pS, step
   factors 10 and 3) and take the first that converges; the bench prints how many it tried.
   With the four kinds of dummy device replaced by MIM capacitors of about their capacitance,
   in a copy for diagnosis, the whole lane's op converged at tt, and dynamic gmin stepping still
   failed at ss_cold, ff and ff_hot (those runs were stopped in true gmin stepping), so the
   dummies stay and are listed.

Converters and deserialiser in one operating point
   With the recipe above the whole lane's op failed at ff_hot (b1 = 45, dly 11). The same deck
   with blocks stood in converged every time: the front end with the five samplers in 28 s,
   with the sdacs added in 61 s, with the converters added in 49 s, with the deserialiser
   added in 48 s, and with everything but the deserialiser in 97 s. Only the converters and the
   deserialiser together failed, because the converters' outputs pass through mid-rail during
   gmin stepping and drive the deserialiser's gates there. The deserialiser's inputs are CMOS
   gates, so the lane run is now two transients. The first is the lane with the deserialiser
   stood in by the capacitance of each input, read from an ac run of the deserialiser at its
   operating point and rounded up to 0.5 fF. It records the converters' outputs and en. The
   second is the deserialiser alone, driven by those waveforms, whose op converges by itself.

Deserialiser transient on recorded waveforms
   The deserialiser's transient on the converters' recorded outputs, each a PWL source with all
   9357 time points of the lane's first part at tt, had not finished after 20 minutes, against
   628 s for the lane's first part. Every PWL corner is a breakpoint. The sources now merge
   stretches that stay within 2 mV of a straight line, which keeps 4064 of the 9357 points at
   tt. That run took 711 s in CI at tt, nearly as long as the lane's first part (834 s).
   Each source is now a behavioural source whose ``pwl()`` function sets no breakpoints. On the
   first 12 ns of the tt run it took 3010 time points and 100 s against 7008 and 222 s, and
   its outputs stayed within 21 mV and its edges within 3 ps of the PWL sources' run.

Held latches in the operating point
   The lane's ops held every clock with p low. Each sampler's slave latch then held an exactly
   balanced input, since the line is AC-coupled and has no mismatch, and its input pair, its
   master's latch pair and both clock pairs' off sides sat at zero current. The op was run alone
   on the lane's first part (gmin 1 nS, ``op`` in place of the transient) in variants. At ss
   the deck as it stood failed after 203 s, and so did a copy with the Cbc dummies replaced by
   capacitors. With the clocks held balanced it converged by dynamic gmin stepping in 56 s, and
   57 s with the dummies replaced as well, so the held latches and not the dummies stopped it
   there. At ff the balanced clocks failed gmin stepping, and so did 0.1 nS, KLU, the dummies
   replaced and the trims at +1 LSB, while source stepping converged in 44 s. Source stepping failed within 30 s at tt,
   ss, ss_cold and ff_hot, where gmin stepping converged at 1 nS in 165 s (tt), 56 s (ss), 40 s
   (ss_cold) and 116 s (ff_hot). The clocks now rest balanced at every op and until they start,
   and the lane's ops try source stepping first and then the list of gmin settings. Why gmin
   stepping fails at ff is not found. KLU in place of the default solver made the tt op fail
   at 1 nS, so the decks keep the default. With every code at either extreme (b1 0, dly 0, trims
   +63, threshold +31, and b1 63, dly 15, trims -63, threshold -31) the op converged at tt and ff
   and failed every setting at ss, ss_cold and ff_hot. At ss one gmin setting also failed with
   the trims alone at +63 or the threshold alone at +31, and converged with b1 and dly alone at
   0, so the DACs at full scale stop it there. This is open and listed.

Preamble bits in the first compared word
   In CI the lane gave one error in 160 bits at ss_cold. It was the first bit of the first
   compared word, sent as bit 16 in a run of four zeros, and the FIR output stayed between -91
   and -119 mV across it. The comparison window opened at the preamble's end plus the
   deserialiser's fill time, but a word read at time t carries bits sent about 100 UI earlier,
   so the first word held bits 16 to 55 of the preamble. Bit 16 reaches its sampler at the third
   clock edge after the clocks start. Words that carry any bit sent before ``PREAMBLE_BITS`` are now
   dropped, and the active stretch grew from 230 to 270 bits, so that four words or more remain
   at every corner.

Idle power read while the tails turned off
   The lane run's idle stretch lasts 4 ns, and its power was averaged over the stretch's last
   2 ns, which gave 15 to 28 % of the active power. The blocks' currents show that the tails
   were still turning off there. At ss the FIR's VCC current went from 10.9 mA before en fell
   to 6.9 mA after 2 ns and 3.9 mA after 3.9 ns, still falling by about a quarter each
   nanosecond, and the amplifier's from 2.6 to 0.3 mA. The idle power now comes from a run of
   its own. It starts at the lane's operating point with en low, runs the clocks from the
   start, and averages the last 1.6 ns of 3 ns, whose currents stayed within a few percent.
   The deserialiser's share is taken from the end of the lane run's idle stretch, where its
   CMOS current has settled. The lane run still prints the stretch's figure as
   ``idle_stretch_mw``. With every gated tail at zero current, the idle op failed every setting
   of the lane's list at ss_cold once the bias block had its second gate node, and gmin stepping
   that stops at 10 nS converged in 25 s, so the idle run tries that setting first.

Clock path stops in idle at ss_cold
   With the idle stretch moved 4 ns later, the word clock's count in idle read 0 at ss_cold. The
   earlier window had caught a wclk edge that came before the clock path stopped. The clock
   converter's output stops about 1.5 ns after en falls, with 5 of its 10 edges left in the
   4 ns idle stretch, and the other corners keep 9 or 10. A run of the bias block and the clock
   converter alone at ss_cold shows where it starts. When en falls, the series switches of the
   bias block's gated outputs open, and the gate node that their source devices share with the
   ungated ``ick`` output (``pa``) moves from 0.605 to 0.652 V. ``ick`` falls with it, and so
   does the converter's CMOS bias. With the gated sources' gates moved onto a node that an
   ideal copy held equal to pa, pa stayed at 0.6048 V, and the copy delivered 0.62 pC as the
   switches opened, about the channel charge that 140 sources take up as they leave
   saturation. The gated outputs now hang on a gate node of their own (``pg``), a diode fed by a
   third core branch (``xq3`` and ``xr3``, copies of ``xq2`` and ``xr1`` at the same Vce). An
   NMOS mirror feeding pg made the gated outputs 8.4 % high at ss_cold, because its drains sat
   0.18 V from their diodes in weak inversion. With pg alone, xq2's Vbc while VDD ramps rose
   past 0.4 V at tt and ss, because pa had lost the gates' capacitance, so a PMOS gate of the
   same area (``xcpa``) stays on pa. In ``benches/bias_tb.sp`` ick now moves at most 0.064 % over
   idle and wake, where it moved 80 to 100 %, and the clock converter keeps all 50 edges of a
   10 ns idle at every corner, where ss_cold kept 11. The lane bench counts the converter's
   clock edges in idle as well as wclk's, and with the fix it counted all 10 in the idle stretch
   at every corner.

Bias bench stopped as en fell
   With the idle step added to ``benches/bias_tb.sp`` and 20 ns steps, the run stopped on a too
   small step at an HBT 14 ns after en fell, with the trapezoidal rule and with gear alike. Gear
   with steps of at most 2 ns runs at every corner. 5 ns steps also ran but moved the core's
   Vbc by up to 2 mV.

Exact starting values of every node were slow
   ``.nodeset`` or ``.ic`` values of all 2100 plain nodes of the lane, from an op of the same
   deck, made each Newton iteration eight times slower (0.18 against 0.022 s at tt), because
   ngspice looks up each held node's matrix row on every iteration, and the op took 690 to
   950 s. With the values of all 2800 nodes of the lane with the static deserialiser, from its
   own converged op, the transient's op had not converged after 3 minutes and was stopped. The
   bias block alone converges from its own values in 13 iterations. Such values are given for
   the bias block and, in the small front-end deck, for the pulse runs.

Clock sources set a breakpoint at every edge
   Pulse sources put four breakpoints in every clock period of five clocks, and each breakpoint
   cut the time step, so the lane took 526 points a nanosecond. The bench clocks are now a sine
   squared off by tanh to the same 20 ps edges, which has no corners, and the same 8 ns run at
   tt took 287 points a nanosecond and half the time, with the same decisions and the FIR output
   within 0.03 mV.

Time step collapse at the first clock edges
   With steps allowed up to 10 ps the transient stopped on "timestep too small" at the first
   clock edges, in the clock converter's follower or the FIR's input pair, after the HBT model
   printed "The temperature limiting function received NaN". A long predicted step carries a
   junction far enough for the model's self-heating to fail. Steps are held to 4 ps, and gear is
   used, because a run with the trapezoidal rule through the same edges was stopped after three
   times gear's time.

Latches on a balanced input
   A latch whose clock ran while its input sat at exactly 0 V stalled the transient, since the
   whole lane is symmetric until data arrives. Pulse runs hold the clocks, and lane runs start
   them once data reaches the samplers.

Pulse runs on the front end
   Pulse and tap-search runs use the front end alone: pads, termination, bias, FIR, amplifier
   and the samplers' input stages, with the latches, DACs, converters and deserialiser stood in.
   The line rests at 0 V so the coupling capacitors hold the same charge as in the lane run, and
   the pulse steps to -1 before the isolated +1. The pulse's peak is searched from halfway
   through the -1 stretch after the step arrives, and its -1 level is taken just ahead of the
   peak.

Operating point with a trained threshold
   With the logic's codes at tt (b1 49, threshold 14, trims 0) the whole lane's op failed its
   first three settings: gmin stepping to 1 nS in steps of 3, source stepping, and gmin stepping
   to 1 nS. The same deck with the threshold at code 0 converged with the first setting in
   41 CPU-s (3138 iterations). Every lane run now solves its op with the trims and threshold at
   code 0, and their bits step to the lane's codes from 0.10 to 0.15 ns, 3.5 ns before the clocks
   start. The lane-points bench still solves its ops at the lane's codes.

Small step in the lane run at ff
   At ff with the logic's codes (b1 45, threshold 20, stepped in after the op) the lane's
   transient stopped on a too small step in sampler 0's mirror diode (``xsmp0.xin.xd``) at
   11.1 ns, with the waveforms up to there in order. Run by hand to 12 ns, the same deck ran on
   with the threshold held at code 0, with the threshold at 20 from the op on, and with the code
   step and steps of at most 4 ps. A lane run that stops on a too small step now runs once more
   with the other step limit, and the bench prints ``lane_fine_steps`` (1 for 4 ps). At ff the
   lane run starts with 4 ps steps, because the stopped 5 ps run cost about 2.5 CPU-minutes there.

Front register timing in the lane run
   The deserialiser's own bench sweeps copies of its front registers against a bench clock, so
   it does not see the edges that the converters really deliver. The lane bench now prints the
   setup and hold window of each front register over the compared bits of its deserialiser run.
   Setup runs from the last data crossing at the register's input to the capturing edge, and hold
   from that edge to the next data crossing, both at 50 % of VDD. The clock pin is ``ck`` in every
   stream (rising for d0, d1 and e0, falling for d2 and d3), because each pass gate closes on the
   later of its two gate signals, which is ``ck``. The d2 latch is read at its own input
   (``xs2.xfront.db``), behind its inverter. These are windows at the pins, and the registers'
   delays inside are not subtracted, so a short window is not by itself a failure.

   The first version took the clock converter's delay as the phase of its output within a clock
   period. At tt that gave -158 ps where the delay is 245 ps, and each register's window was read
   one clock period early. The delay is now taken from the converter's first rising edge after the
   bench clock starts.

   Run through ``signoff sim`` at tt (schematic, commit d9aa783, 160 bits compared without error),
   the lane bench printed these windows:

   ========  ==========  =========
   Register  Setup (ps)  Hold (ps)
   ========  ==========  =========
   d0        368.1       22.5
   d1        270.0       120.7
   d2        333.1       52.9
   d3        272.7       118.8
   e0        369.4       23.3
   ========  ==========  =========

   That run took 9.46 CPU-minutes in all, 1.08 of them in the deserialiser's runs. The added
   probes cost no time that could be seen: the ss_cold deserialiser deck took 56.1 s of analysis
   with them and 61.2 s without, run by hand beside other jobs.

   At ss_cold the lane bench first stopped in its word reading, because the word clock's first
   periods were irregular (Deserialiser, d2 hold behind the falling-edge latch). With wclk behind
   its own inverters again the lane at ss_cold compared 160 bits without error and printed a
   setup window of 19.6 ps for d0 and 12.4 ps for e0, with holds of 373 and 377 ps, and 34.5 ps
   of hold for d2 (``signoff sim``, schematic, 8.90 CPU-minutes). The windows are taken at the
   pins and leave out the registers' own setup and hold.

Model bench
-----------

Delay per code from ac runs
   The lane bench's delay trim runs 17 transients of the FIR and amplifier, 47 s at tt on a quiet
   machine. The model bench drives the same deck's circuit with ac instead and sums the response
   to the deck's 4 ns square wave as a Fourier series, then times both steps at their last
   midpoint crossings as the deck does. At tt the 16 delays agreed with the transient deck's
   within 0.07 to 0.42 ps and gave the same code (6); 200 harmonics to 50 GHz gave the same
   delays as 400 within 0.03 ps. Each op failed direct Newton after 400 iterations first, so the
   ac deck goes straight to gmin stepping, 722 iterations an op against 1123.

Pulse over a settling -1 level
   At b1 = 0 the -1 level ahead of the isolated +1 still fell by 0.44 mV a UI, because the
   channel's step settles slowly, and a flat -1 level gave the pulse a tail of -3 mV at 25 UI
   where the step says +0.4 mV. Each pulse run now starts with a step from rest to -1, whose
   response is read until the +1 arrives and is carried on by its own geometric decay, and the
   pulse is taken over that settling level.

Amplifier pulses not linear in the code
   At tt the amplifier's pulse at b1 = 32 lay 8.2 mV from the line between codes 0 and 63, where
   the FIR output's lay 0.81 mV from its line. At code 0 the -1 level of a long run sits near
   -320 mV at the amplifier's output, past its 250 mV linear range, so the code-0 pulse is
   compressed there. The model takes the samplers' pulses piecewise linear through codes 0, 32
   and 63 when the mid code misses by more than 2 mV, and the FIR output's stay linear.

200 ps symbols
   The 200 ps symbol's pulse differed from the sum of two 100 ps pulses by up to 16.2 mV at tt,
   most at the amplifier's output at code 0 (a main cursor of 211 against 194 mV), and by
   3.5 mV at the FIR output. Each pulse run also sends a 200 ps +1, and the half-rate model uses
   those pulses.

Operating points of the model's runs
   The front end's op failed direct Newton after 400 iterations and gmin stepping then took 3014
   more, where gmin stepping alone took 1225 (6.4 against 18.5 s at tt). The pulse runs first
   took ``.nodeset`` values of every node from that op. At its own code that start converged in
   13 iterations at tt, but at the other codes, and at ss at every code, the op fell to gmin
   stepping with every node held, and took up to 57 s of a 70 s run. Every front-end run now
   starts from the bias block's values alone and goes straight to gmin stepping.

Trip decks
   The first trip deck held all five preamps with their six DACs. Its op failed direct Newton at
   every corner, and gmin stepping took 1015 iterations at tt, 5500 at ss and 16000 at ss_cold,
   up to 85 s a run, while source stepping failed at tt and ss and took 3792 at ss_cold. Samplers
   0 to 3 gave the same trip and LSB within a nanovolt at tt, as they must on the nominal
   netlist, and the error sampler's trim LSB agreed within 2 ppm. The deck now holds samplers 0
   and 4 with their three DACs, which halves the time of each iteration, in two runs. The first
   tries source stepping and then gmin stepping, and the second starts with the one that
   converged.

Trip deck at ss with codes +31
   On the circuits of commit dfe8f25 the second trip run at ss (trim and threshold at +31)
   failed gmin stepping, the one setting left to it, and the model bench stopped. Source
   stepping failed there too, and gmin stepping that stops at 1 nS in steps of 3 converged in
   7 CPU-s. That setting is now the third, and the second run keeps every setting, with the one
   that converged first.

Pulse runs at 5 ps steps
   Pulse runs hold their clocks, so the 4 ps limit that guards the lane's clock edges is not
   needed there. At code 63 and tt a 5 ps limit moved no cursor by more than 0.3 mV and the eye
   over PRBS7 by 0.5 mV, and took a fifth less time. 10 ps moved cursors by up to 7 mV.

Wake run at ff_hot
   With steps of at most 5 ns, and again with 2 ns, the wake run at ff_hot stopped on a too small
   step in the FIR buffer's mirror diode 15 ns after en rose, at b1 = 48; at b1 = 46 it ran. With
   reltol 1e-4 it ran, and 0.5 ns steps gave the same settling times within 1 ns. The run uses
   2 ns steps with reltol 1e-4, falls back to 0.5 ns, and prints how many settings it tried.

Tails after wake
   In the front end's run from its idle operating point, the samplers' preamps drew 6.1 mA 4 ns
   after en rose against 3.1 mA settled, and the bias block's VDD current 3.4 against 1.7 mA.
   In ``make model CORNER=tt`` on commit f610ba7 every tail and bias supply came within 1 % of its
   settled current 435 ns after en rose, the preamps last, then the FIR (421 ns) and the bias
   block's VDD (413 ns), and at the other corners within 425 to 451 ns. The cause is not found
   yet, and the model's wake time includes the whole settling.

Bits sent and never compared
   The lane run compared only words whose word clock fell before its idle stretch, and a word is
   read about 96 UI after its first bit is sent, so the last 60 UI of the 270-bit active stretch
   reached the deserialiser and were never counted: 160 to 200 bits were compared out of 270.
   The bench now compares, bit by bit, every bit sent after the 40-bit preamble up to 160 of
   them, in whichever words they land. The PRBS alignment comes from the words read while the
   lane part still runs, and each word's first sent bit follows from the word clock. The lane
   part ends 1 ns after the last compared bit reaches the samplers, once the front registers
   hold it, and the deserialiser's part runs 7 ns longer with its clock's last period repeated
   and its data held, until that bit is in a word. At tt the word that holds bit 199 was read at
   28.2 ns, against the deserialiser's end at 31.1 ns.

Idle and wake out of the signed-off run
   The idle and wake stretch added 6 ns to the lane run, and its idle power came from a run of
   its own anyway. The signed-off bench now takes the idle figures from two steady runs at the
   idle operating point: the lane up to the converters for 3 ns, and the deserialiser on its
   recorded outputs for two word periods after its clock starts. The idle ratio is their power
   over the active power, and wclk's and the clock converter's edges are counted there. The
   transition into idle and back, where wclk must keep running, is the wake bench
   (``make lane-wake``), which runs today's lane with an idle and a wake stretch.

Lane bench CPU time
   The lane bench took 18.8 to 33.4 CPU-minutes a corner in CI on commit 5d6ca74, and 12.2 at
   tt on a quiet machine, where its 37 ns lane transient alone took 332 s. With the run plan
   above, 5 ps steps in the lane's own runs, 10 ps in the deserialiser's, its runs starting
   when the clocks do and each corner's fastest op setting first, each corner was run by itself
   on commit 9764574 (``signoff sim``, two corners at a time on a machine shared with other
   jobs). The CPU-minutes of each part are the bench's own figures.

   ======= ===== ========= ======= ======== ============ ====== ===== ============ =====
   Corner  Trim  Pulse     Lane op Lane run Deserialiser Idle   Trips Transistor   Bench
                 search                                               part
   ======= ===== ========= ======= ======== ============ ====== ===== ============ =====
   tt      0.70  1.43      0.23    3.47     1.13         1.06   0.06  5.89         8.07
   ss      0.80  5.73      0.28    3.10     1.15         1.04   0.09  5.57         12.18
   ff      0.83  1.42      0.22    3.41     1.10         0.91   0.25  5.64         8.14
   ss_cold 0.66  1.34      0.14    4.23     1.07         1.42   0.33  6.86         9.20
   ff_hot  1.09  8.86      1.40    3.51     1.35         2.01   0.12  8.26         18.34
   ======= ===== ========= ======= ======== ============ ====== ===== ============ =====

   The transistor part is the lane's op, its 24.1 ns transient, the deserialiser's run and the
   two idle runs. At ff_hot the lane's op took 84 s and the idle op 62 s, because at 105 C every
   op goes through gmin stepping. At ss and ff_hot the pulse runs spent 50 to 85 s each on their
   own ops for the same reason, and one at ff_hot took 229 s of transient. Against 4 ps steps
   at tt the 5 ps steps moved the FIR output by at most 1.0 mV and the converters' edges by at
   most 3.4 ps, with 18 % fewer time points; vntol 10 uV and abstol 10 pA took 11 % fewer Newton
   iterations but moved converter edges by up to 7 ps, so they were not taken. Cutting the
   channel's lossless delay from 2.68 to 0.1 ns would save 2.6 ns of every lane run and moves
   the pad's waveform over the compared bits by at most 1.0 mV, because the echo from the
   transmitter's 200 fF arrives 5.2 ns earlier; it was not taken.

Operating point settings by corner
   The lane's and the idle run's ops tried the same list in the same order at every corner, so
   each corner paid for the settings that fail or wander there before the one that converges.
   The op alone was timed with each setting on each corner's own decks (lane codes from the pulse
   search, this commit's circuits, a machine shared with other jobs). gmin stepping at 1 nS with
   a step factor of 3 converged fastest for the lane at tt (17 s, against 87 s at 1 nS with the
   default factor) and at ss (16 s), and for the idle op at tt (8.5 s against 69 s at 10 nS) and
   ss (15.5 s, where 10 nS and 1 nS failed). At ff the idle op converged only with source
   stepping (16 s), every gmin setting failing after 88 to 147 s, and the lane's op by source
   stepping in 15 s. At ss_cold the idle op converged at 0.1 nS in 23 s, after 1 nS with factor
   3, 10 nS, source stepping and 1 nS had failed. At ff_hot every gmin setting took 84 to 111 s
   for the lane and 62 to 76 s for idle. Each corner now leads with its fastest setting
   (``LANE_OP_LEAD``, ``IDLE_OP_LEAD``, else ``DEFAULT_LEAD``) and keeps the rest of the list
   behind it.

Operating point with every code at one end
   With b1 0, dly 0, trims +63 and threshold +31 the whole lane's op failed gmin stepping at
   1e-8, 1e-9 and 1e-10 S at ss, about 100 s each. With the six sdacs stood in it converged in
   17 s, and with the samplers cut to their input stages in 23 s; with the converters stood in
   it still failed. A one-sampler deck reproduces it in 10 s a run: the sampler, its trim DAC,
   the threshold DAC, its converter and the bias block, with the input held at the amplifier's
   common level and the clocks balanced. At the DAC codes (trim, threshold) of (0, 31),
   (63, -31), (-63, 31) and (0, -31) all four gmin settings (1e-8 to 1e-12 S) failed at ss,
   ss_cold and ff_hot and converged at ff, and at tt 5 of the 16 runs failed. At (0, 0) every
   run converged at every corner. So the DACs away from zero, which resolve the latches at the
   op, set it off, and b1 and dly do not. In that deck at ss_cold, the converter's idle detector
   with its input tied to VDD, or the converter without its CMOS stages, converged in all four
   settings. At ss neither helped; the sampler without its slave converged in all four, and
   removing the dummies, ideal slave loads or ideal tails did not. The dummy and sdac changes of
   the sampler's section left the deck failing at ss, ss_cold and ff_hot. A dc sweep of the
   codes from zero converged, but the op that follows it starts afresh and failed again, and
   ``.nodeset`` values of the latch and converter nodes scaled from a tt op did not help.
   Direct Newton is no way round it there, because a lone npn13G2 at 105 C fails direct Newton
   at every Vbe from 0 to 0.9 V, even from ``.nodeset`` values of its own op including its
   internal nodes, where at 27 C it fails only below 0.1 V and at -40 C nowhere. This is open
   and listed; ``make op-ends`` prints each corner's outcome.

Latches that take a side before their DACs do
   The one-sampler deck (sampler, its trim DAC, the threshold DAC, converter and bias block, as
   above) at ss failed gmin stepping at 1e-8 to 1e-10 S for the codes (trim, threshold) (0, 31),
   (63, 31), (-63, -31), (63, -31), (-63, 31) and (0, -31), and converged at (0, 0). At (0, 31)
   ngspice's dynamic gmin stepping stalled at 2.03 uS, and with the bias block stood in by ideal
   currents at 4.85 uS. At 6 uS the master latch sat on the side against the threshold DAC (mp
   2.288 V, mn 2.192 V) while the DAC steered almost nothing (itp and itn within 1 mV). gmin
   loads the DAC's reference and cascode bias nodes far more than the latches, so each latch
   takes a side before its DAC current is established, and the stepping folds when that current
   grows against it. The threshold DAC alone with the bias block and 400 ohm loads converged at
   every corner and code tried, and so did the sampler with an ideal 232 uA in place of the DAC.
   These starts also failed at ss (0, 31): ``.nodeset`` values of the latches in the DAC's
   direction, source stepping, true gmin stepping from
   0.1 and 1 uS, ngspice's transient op (1 ns steps to 1 us and 10 ps steps to 10 ns) and
   direct Newton.

   An ideal source that copies the DAC's current (232 uA out of itp at (0, 31)) let gmin
   stepping converge, and a dc sweep of that copy to zero ended at the circuit's own op, with
   the latch on the DAC's side (mp 2.061 V, mn 2.364 V) and the converter output low. With such
   copies 16 of the 18 code pairs above converged at ss, ss_cold and ff_hot. At ss (63, -31) and
   (-63, -31) the stepping then stalled at 0.89 uS, where the bias core's d1 sat at 0.43 to
   0.47 V against 0.62 V running, near the sub-threshold state that the core's start-up is
   there to leave. A
   5 uA sink on the core's pa, swept to zero with the copies, converged there with d1 at 0.622 V
   at the end.

   ``benches/op_ends.py`` therefore solves each end's op with these start currents, all scaled
   by one source, and a dc sweep takes them to zero in 20 steps (``start_currents``). The last
   point is the lane's op at those codes. With the copies and the core sink alone, on the
   schematic of commit 080568a, both ends converged at the first setting at tt, ss, ff and
   ff_hot, and at ss_cold the low end did while the high end failed all seven settings
   (16.0 CPU-minutes for the bench), its stepping stalling at 147 uS. On that high-end deck at
   ss_cold with gmin 1 nS the started op converged with g0 at 0 (11 s), with b1 and dly at 0
   (23 s), and with the trims and threshold at 0 (15 s, and 19 s without the core sink). With
   the copies at a half and at a quarter of the DAC currents it failed. A sink of 150 uA from
   the main tap's mirror node ib0, swept to zero with the rest, converged, and the sweep ended
   with sampler 0 deciding zero (s0p 2.175 V, s0n 2.373 V). With 80 uA the op converged and the
   sweep stopped short of zero. Why the main-tap sink helps is not found. The bench now adds a
   sink of 2.4 uA for each g0 code, about half the DAC's current. ``signoff sim`` of the op_ends
   bench on commit 3638388 (schematic, one corner at a time) gave:

   ======= ========================= ========================= =========== ============
   Corner  Low end                   High end                  Below 0.1 V CPU-minutes
   ======= ========================= ========================= =========== ============
   tt      converged, first setting  converged, first setting  0           1.62
   ss      converged, first setting  converged, first setting  0           0.80
   ff      converged, first setting  converged, first setting  0           1.62
   ss_cold converged, first setting  converged, third setting  0           4.12
   ff_hot  converged, first setting  converged, first setting  0           2.78
   ======= ========================= ========================= =========== ============

   In runs of the same bench made by hand with the corners' headers (1.67, 0.77, 1.77, 3.60 and
   2.23 CPU-minutes), all five samplers decide one at the low end and zero at the high end at
   every corner, and the bias core's d1 ends within 0.1 mV of its value in the block alone. The
   lowest Vbe in the lane, 0.135 to 0.166 V over the corners, is that of the parked FIR tails and
   the buffer's idle calibration pair. The column "Below 0.1 V" counts the HBTs under that Vbe.

   With the plain start, as the lane bench has it, the low end at ss failed all seven settings
   on the same circuits (about 14 CPU-minutes), and that run was stopped in the high end's first
   setting. The start currents move the lane far from its op: the core sink raises the bias
   outputs (the mirror diodes of is0, ibuf and iamp sit 2 to 4 mV higher at tt), and vcm sits 133 to 146 mV lower at the sweep's first point than at its last. A
   transient that starts from them must therefore not begin with the coupling capacitors
   charged at that point, so the lane's runs cannot take them over as they stand. A core sink
   of 1 uA in place of 5 uA, in a copy of the bench run by hand on the same circuits, converged
   at ss, ss_cold and ff_hot as before, but at tt the high end failed its first four settings,
   and that run was stopped there, so the sink stays at 5 uA.

Device tables
-------------

HBT bias loop
   Holding Vce with a high-gain base feedback loop on twelve HBTs failed its operating point. The
   sweep now takes a plain DC sweep of Vbe first, then an operating point and an ac run at the Vbe
   interpolated for each target current, each checked to 2 % of its target.

Cold leakage floor
   At -40 C a floor near 1 pA makes Ic fall at the bottom of the Vbe sweep. Only the rising part
   below the peak is used.

Cbc from the wrong admittance
   Cbc taken from y21 absorbed the delay of gm and gave a negative Cbe at high current. Cbc now
   comes from y12 of a twin device driven at the collector.

fT read too high
   Cbc feedthrough flattens h21 at high frequency, so the largest h21 x f read 358 GHz against a
   plateau near 345 GHz. fT is now h21 x f where h21 = 10.

MOS gate capacitance without overlap
   The PSP ``cgg`` operating-point value leaves out the overlap capacitance (0.52 fF of 1.79 fF).
   The tables add ``cgsol`` and ``cgdol`` and check the sum against the ac gate admittance.

Channel
-------

Characteristic impedance ignored
   scikit-rf 2.3 ignores ``Z0=`` in ``DefinedGammaZ0`` with only a deprecation warning, and the
   target line silently became a matched 50 ohm line. It is passed as ``z0=``, and a test compares
   the target with ``DistributedCircuit``.

AC measures in ngspice
   ``.meas ac`` with ``find vdb(x)`` is not parsed, and ``find v(x)`` returns the real part. The
   fit's decks take magnitudes in a ``.control`` block with ``db()``.

Low-frequency return loss of the ladder
   A short lumped ladder behind a lossless 50 ohm line can't reproduce the long line's complex
   impedance below about 100 MHz, so the SDD11 error peaks at 0.094 near 50 MHz. Moving sections
   ahead of the delay line lowered it but raised the SDD21 error, so the simpler ladder was kept.

Bias, VCM and amplifier
-----------------------

VCM from an emitter follower
   An npn follower can't give VCC - 0.8 V at -40 C, because its base would sit above VCC. VCM is
   driven by an sg13_hv PMOS pass device under a compensated error amplifier, with a 100 uA bleed
   and a reference at VCC - 21 uA x 37.7 kohm.

HBT pair and sinks in the VCM loop
   An HBT error pair reached Vbc 0.64 to 0.74 V and Vce 1.75 V while VCM was low at power-up, and
   HBT sinks broke their limits while the supplies ramped. Both were replaced with sg13_hv NMOS.

Bias core start-up
   The start-up sensed a Vbe and stalled where that node already sat at 0.5 V below threshold, and
   the three-node CTAT loop was unstable. The start-up now senses the core current, and the loop
   has a resistor load, a diode load and 9.6 pF on its single slow node.

Bias core Vbc while VDD ramps
   The start-up pulled pa as soon as VDD passed one NMOS threshold, so the PTAT core ran before
   it had headroom. With xmp2 in triode, xq2's Vbc is the gate voltage of xmp1 less the small
   drain voltage of xmp2. ``benches/bias_tb.sp`` gave 0.456 V for xq2 and 0.4005 V for xq3 at
   ss_cold (schematic). Swept down from the running state in a copy of the bench, the core holds
   Vbc above 0.4 V below a VDD of 0.91 V at ss_cold and ss_cold_high, 0.78 V at tt, 0.75 V at
   ss_fast_rc and 0.72 V at ss, and at no VDD at ff, ff_hot, ff_hot_low and ff_slow_rc. These
   copies of the block were run in the bench's ramp at ss_cold (the bench cut at 12 us):

   .. list-table::
      :header-rows: 1

      * - Change
        - xq2 Vbc
      * - xms1 at w = 0.5 um, l = 8 um
        - 0.432 V
      * - xq1 at m = 8, xq2 and xq3 at m = 64
        - 0.449 V
      * - xms1 on an NMOS diode (xmsd)
        - 0.213 V

   The last is in the block. The pull is weak below about two NMOS thresholds, and in the
   bench's ramp the core starts near 1.03 V at ss_cold. The five locked corners now give 0.160 to
   0.365 V in ``bias_tb.sp`` and 0.155 to 0.317 V in ``benches/powerup.sp``.

VCM settle with the later core start
   Held off to near 1 V, the PTAT core started the VCM amplifier's tail later, and
   ``powerup.sp`` settled in 55.56 us at ss_cold_high against 54.72 us before. One of the tail's
   two units now comes from the CTAT mirror (pc), which runs from a lower VDD, and the settle is
   54.69 us there and 49.33 to 54.49 us at the locked corners. With the trapezoidal rule
   ``powerup.sp`` stopped on a too small time step at ss_cold as the core started, so it now
   integrates with gear. The old block gives 54.71 us at ss_cold_high with the trapezoidal rule
   and 54.72 us with gear. VCM now runs up to 0.13 V above its final value before the PTAT core
   starts, and each termination's peak rose by about 0.8 mA (17.2 against 16.4 mA at
   ss_cold_high, 15.0 against 14.2 mA at ss_cold), which with a full-swing input's 4 mA stays
   under the 24 mA that a 20 um rppd is rated for.

CTAT device Vbc at fast cold MOS
   xq5's Vbc is its Vbe less the gate voltage of xm7 on k5, which fast MOS at -40 C makes low.
   ``bias_tb.sp`` gave 0.418 V at ff and 0.432 V at ff_slow_rc in steady operation, and 0.49 V
   for a few nanoseconds as en rises, when pc dips by 40 mV and k5 by 60 mV (ff_slow_rc, a copy
   of the bench that steps en alone). xm7 at l = 4 um in place of 1 um raises k5 by about 0.1 V, so xq5 sits at 0.315 V at
   ff_slow_rc and reaches 0.378 V as en rises. Against the old block, iamp is 0.3 to 1.0 % lower
   and VCC - VCM 3 to 10 mV smaller at the five locked corners.

Supply ramps slower than the benches'
   ``bias_tb.sp`` and ``powerup.sp`` ramp VDD in 5 us. ``benches/bias_ramp.sp`` ramps VDD and en
   over 100 us, after VCC, and prints the core devices' worst Vbc and Vce over the ramp. The
   stacked start-up's pull is subthreshold below two NMOS thresholds, not off, and on that ramp
   it starts the core at 0.77 V of VDD at ss_cold. Its Vbc reaches 0.475 V at ss_cold, 0.432 V at
   ss and 0.422 V at tt, with 0.473 V at ss_cold_high and 0.446 V at ss_fast_rc, and stays at
   0.353 to 0.393 V at the four fast corners (schematic, commit be662e5). The block before the
   start-up change gave the same within 3 mV. These copies of the block were tried:

   .. list-table::
      :header-rows: 1

      * - Change
        - Result
      * - PMOS keeper on pa, gate on ss, w = 0.5 um, l = 2 um
        - 0.258 V at ss_cold on the slow ramp, but the core starts at 0.73 V at tt and 0.62 V at
          ss, with 0.416 and 0.431 V
      * - The same keeper at l = 4 um
        - 0.358 V at ss_cold, 0.422 V at tt, 0.431 V at ss
      * - One sg13_hv NMOS as the pull, w = 1 um, l = 0.45 um
        - 0.477 V at ss_cold
      * - NMOS source followers from xq2's and xq3's collectors to pa and pg
        - outputs 11 % high at ss_cold, and 0.74 V in the 5 us ramp, where xq2's and xq3's
          collectors fell near 0 V as the core started
      * - A CTAT unit (10 uA from pc) as the keeper, switched by ss, and the stacked pull at
          w = 2 um (commit 83819cf)
        - 0.353 V or less on both ramps at all nine corners, but after the 5 us ramp the core
          stayed at part current: ibuf 72.6 against 88.3 uA at ff and 64.1 against 72.7 uA at
          ff_slow_rc, with ick moving 6.0 and 6.6 % as en toggled, because ss rests near the
          inverter's threshold and leaves the keeper on
      * - The same keeper switched by a skewed inverter on st
        - ff and ff_slow_rc settle in full, but ss_cold stays at 55.2 against 69.2 uA, ick moves
          57.5 % at ss_cold_high, and ``powerup.sp`` stops on a too small step at ss_cold
      * - A keeper of a quarter unit and the stacked pull at w = 0.5 um
        - ff stays at 72.8 against 88.3 uA, and the operating point fails at ss_cold
      * - A schmitt trigger on ss, whose output drives the stacked pull (w = 2 um) and, through
          an inverter, the switch of the 10 uA keeper (commit 77691d1)
        - Vbc 0.375 V or less in ``bias_tb.sp`` and 0.353 V or less on the 100 us ramp at all
          nine corners, with every output at full current after the ramps, but ngspice stopped
          on a too small step as the core started: ``powerup.sp`` at ss_cold with 100 ns steps,
          and ``bias_ramp.sp`` at ff with 20 ns steps and at ss_fast_rc with 10 ns steps

   This stays open. A hold-off must release the core at a VDD that follows the core's own need
   (Vbe + Vsg - 0.4 V, from 0.72 V at ss to 0.91 V at ss_cold) and must then turn fully off. A
   CTAT keeper against a stacked pull does the first. Behind a plain inverter it does not turn
   off, and behind a schmitt trigger the benches can't follow the core's start at every corner.
   The block keeps the stacked pull alone.

VCM drive into the coupling capacitors
   The first driver gave 9.6 mA and settled in 67.5 us, beyond the 66 us settle count. A 4000 um
   pass device driven over the full gate swing gives 27 to 34 mA and settles in 49.7 to 54.6 us.

Termination current at power-up
   That charge runs through the two 50 ohm terminations, which were 10 um wide for 8 mA.
   ``benches/powerup.sp`` now reads each side's current and gave a peak of 13.7 mA (ss) to
   17.3 mA (ff) a side. The kit's resistor cell rates rppd at 1.2 mA per um of width, so the
   terminations are 20 um wide (3.581 um long), which keeps the charge and a full-swing input's
   4 mA under their rating. Limiting the driver instead would have slowed the settle, which an
   ideal VCM source already puts near 51 us through the 100 ohm of each side. The settle time
   stayed at 49.4 to 54.9 us over the five corners, and the return loss at 5 GHz fell by 0.1 to
   0.2 dB (``benches/rl.sp``).

PTAT amplifier bias
   With a PTAT tail the amplifier's I x R grows 26 % at 105 C and falls 22 % at -40 C, so the
   base-collector limit and the +-250 mV linear range can't both hold. iamp is nearly flat in
   temperature (+700 ppm/K), and an 84 ohm common load shifts the level between the stages.

Amplifier tail window
   No rppd tail resistor kept the tail at or below 1.2 V at ff_hot with a high input CM and Vbc at
   or below 0.4 V at ss_cold with a low one. The tail resistor is rsil, whose +3100 ppm/K behaves
   like a PTAT drop.

Amplifier mirror base current
   The amplifier's tail mirror (ratio 60) lost 18 % of its current to base current at ss. The
   +700 ppm/K slope of iamp covers it.

Amplifier base-collector margin
   The amplifier reached Vbc 0.416 V at ff under a step input. The first stage's common load went
   from 90 to 84 ohm.

Amplifier tails in idle
   With iamp at 0 V in idle the tails behind the tail resistors floated to 1.8 to 2.3 V of Vce.
   Each tail now sits under an sg13_hv NMOS cascode whose gate comes from an always-on
   reference from VCC, which replaces the rsil and rppd tail resistors of the entries above. An
   HBT cascode did not fit at ss_cold with a low input common mode. The cascode's subthreshold
   leakage then took an idle tail collector to 1.18 V at ff_hot, so a 100 kohm bleed sits on
   each one (0.92 V). The first cascode bias (38.4 and 80 kohm) left the tails at Vbc 0.408 V at
   ss_cold, and 48 and 86 kohm gives 0.35 V.

Amplifier gain with the faster FIR
   With the FIR's main cursor raised by about 1.6 times, the old gain of 2.57 would have taken
   the samplers past their +-250 mV range. Stage 1 runs at 1 mA with a gain of 0.67 and stage 2
   at 2 mA with 2.1, for 1.40 at tt (1.22 to 1.57 over the corners) and 2.86 mA instead of
   5.46 mA. A 30 fF stage-1 emitter capacitor overshot stage 1 to Vbc 0.396 V at ss_cold under
   a 0.4 V step; 15 fF there and 90 fF on stage 2 give 0.352 V.

FIR
---

Negative substrate capacitance above Nx = 15
   Transients stopped with "timestep too small", because npn13G2's substrate capacitance is
   23 fF - 1.5 fF x Nx and goes negative above Nx = 15. Every block now uses groups of instances
   with Nx of 10 or less.

Leak paths made off slices conduct
   Small leak paths added while chasing the timestep fault let the off trim pairs conduct without
   degeneration, adding 6 % of gain and 5 % of compression a cell. They were removed.

Off switched tails above 1.2 V
   Switched tails that were off floated above the 1.2 V tail limit. They are cascoded, with
   same-density cascodes and a cascode base at one diode plus 0.52 V, which also keeps their Vbc
   at or below 0.4 V at ss_cold.

Idle calibration pair
   The idle calibration pair's tail reached 1.24 V at ff_hot in data mode. A 5 kohm keep-alive
   resistor holds it on, and a PMOS opens it when cal is high, because as a plain resistor it let
   +-49 mV of input through in calibration.

Calibration edge spikes
   In calibration the idle input pair coupled +-39 mV of edges to the output through its
   base-collector capacitance. Crossed dummy transistors cancel it to +-0.11 mV.

Buffer Vce at ss_cold
   The buffer's input pair reached Vce 1.63 V at ss_cold. Its common load resistor went from 198
   to 300 ohm.

Slow delay cells
   The trim slices' collector capacitance (about 70 fF a node) made the cells too slow. The load
   went down to 533 ohm at 0.75 mA a cell.

Peaking at ss
   Peaking at code 63 was 12.4 dB at ss, with little margin over 12 dB. The delayed tap's full
   scale went to 1.04 times the main tap. With a temperature-flat bench current the chain's gain
   falls at 105 C and peaking drops near 10.5 dB, so the FIR benches use a PTAT bias stand-in, as
   the bias block gives.

Linear range at full scale
   At code 63 the 1 dB range was 58 mV, then 366 mV. The first came from the leak paths; the
   second from the two paths compressing differently, and the main tap's degeneration was made
   lighter than the chain's to match them.

Linear range at ss_cold
   The 1 dB range at ss_cold was 390 mV. The buffer's gain went from 0.5 to 0.4, which leaves the
   FIR's DC gain at 0.48 against the plan's 1.5.

Delayed pulse twice as wide as the main one
   The three interpolating cells around slow poles left the chain 13 to 19 dB down at 5 GHz,
   with a notch near 6 GHz, so the delayed tap's pulse was about twice as wide as the main
   tap's and b1 over-cancelled h2 and h3 before it cancelled h1 (38 mVppd at best behind the
   channel at ss_cold). The chain is now seven plain stages of about 15 ps, each at 0.75 mA with
   a cascoded tail, and one interpolating cell that mixes the third and seventh stages' outputs.

Main output fed back into the chain
   The delayed tap's base-collector capacitance carried the main output back into the chain's
   last node and notched the delayed path. Crossed 11.8 fF capacitors cancel it.

Slow interpolating cell
   The delayed tap loads the last chain node with about 70 fF, which made the 533 ohm cell a
   35 to 40 ps pole. Its load is 200 ohm at 1.5 mA.

Chain compression
   At 0.25 V of degeneration the seven stages compressed 27 % at 400 mV at ss_cold. They run
   0.6 V, and the main tap's degeneration was lowered so that both paths compress alike.

FIR gain
   The buffer's gain went from 0.4 to 0.52, the main tap's degeneration to 160 ohm with 67 fF
   across its emitters, and the shared load to 282 ohm. Behind the channel the main cursor at
   b1 = 0 went from 68.6 to 111.8 mV at ss_cold, and the superposed eye at the FIR output at the
   best code is 97.5 mVppd at ss and 105.6 mVppd at ss_cold (``benches/fir_pulse.py``).

Trapezoidal rule in the FIR benches
   With the fast stages the trapezoidal rule took 10 to 25 Newton iterations a step at ss. The
   FIR benches use gear, which gave the same delays within 0.02 ps.

Buffer tail in calibration
   The buffer's tails have no headroom for a cascode (0.49 V at ss_cold). Thick-oxide switches,
   driven from cal through a cross-coupled level shifter, open with each tail, and 9 kohm bleeds
   hold an idle tail at or below 1.2 V. The keep-alive resistor and its PMOS, which saw 1.5 V,
   are gone. Calibration-mode tails are at most 0.995 V at the five corners, idle ones 1.143 V
   (``benches/fir_idle.sp``).

Calibration pair floating while cal is low
   The FIR alone, with ideal bias currents and the amplifier as its load, failed direct Newton
   from its own op values at tt with b1 and dly at 0 and 0, 63 and 15, and 32 and 8. With cal
   low the calibration pair's tail switch is open and its emitters float, Vbe 0.14 V. An ideal
   2 uA sink on its tail node (``tcal``) made all three converge in 11 iterations, and the off
   slices, with their lines held at 0.45 V instead of vss, and the buffer's dummies made no
   difference. The buffer's tail node needs a small bleed, which is listed.

Capacitor below the minimum area
   A 1.14 um square cap_cmim is 1.2996 um2, under the kit's 1.3 um2 minimum, so 1.15 um is used.

Linear range at full tap weight
   At b1 = 63 the delayed tap nearly cancels the DC gain at tt, ff and ff_hot (0.075, 0.020 and
   0.045 against about 0.69), and a 1 to 2 % difference in the two paths' compression reads as
   1 dB. The 1 dB range there is 299, 85 and 308 mV, with 4.1, 10.7 and 3.4 mV of error at
   400 mV. The delayed weight moves from 0.76 (ss) to 0.97 (ff) at a fixed code, because the
   chain mirror feeds about 1100 units from a 16-unit diode and loses 20 % of idly to base
   current at ss. This is open and listed.

Buffer dummies at zero current
   The crossed dummies ``xqnp`` and ``xqnn`` had base and emitter shorted, so they sat at
   Vbe = 0, where npn13G2 fails Newton. The buffer alone failed its op for one seed of three at
   tt. Their emitters now sit on a divider at 0.88 vcm (4 and 30 kohm, 50 uA from vcm), which
   gives each dummy about 0.2 V of Vbe and fA to nA of current, and the buffer alone converged
   for all 80 seeds tried. ``make fir-bench`` at ss gave 12.847 dB at b1 = 63 and -0.642 dB at
   code 0 (12.851 and -0.639 dB before), the 1 dB range stayed at 600 mV with 8.75 and 0.84 mV
   of error at 400 mV (8.75 and 0.84 before), ``benches/fir_pulse.py`` at ss gave 97.6 mVppd
   and 0.77 UI at code 40. The dummies' base-emitter capacitance now loads the pads, and the
   return loss at 5 GHz fell by 0.2 to 0.4 dB, to 12.85 dB at ss (``benches/rl.sp``).

Input pair mismatch after release
   The calibration pair trims its own mismatch, and the input pair's returns when cal falls.
   A Monte Carlo of the buffer alone (80 seeds at tt, cal minus data at the buffer's input)
   gave 3.4 to 3.6 mV sigma with four Nx=1 instances a side, of which the HBT area spread
   makes about 3.6 mV and the emitter resistors 2.3 mV (20 seeds each with the other parts'
   mismatch off). Three changes were tried, each with ``benches/fir_ac.sp`` at ss.

   ======================================================  ===========  =====================
   Change                                                  Sigma (tt)   Peaking at b1 = 63
   ======================================================  ===========  =====================
   both pairs 8 instances a side, emitter resistors 2x     2.5 mV       11.33 dB
   both pairs 12 instances a side, emitter resistors 3x    2.2 mV       9.74 dB
   emitter resistors 4x area (8 by 13.97 um) alone         3.1 mV       12.88 dB
   ======================================================  ===========  =====================

   Each instance adds its collector and base capacitance to the buffer's output, so the first
   two break the 12 dB peaking row, and the third is within the spread of 80 seeds, so none was
   taken. Calibrating through the input pair with its inputs held at vcm needs a quiet line,
   since a switch across the pads can't short the host's swing, and the calibration at the
   trained codes runs with data on the line. The residual reaches the sampler through the FIR's
   DC gain, which falls with b1 (0.66 at code 0, 0.16 at code 63, ss). At b1 = 45, the lowest
   code the lane's search found at any corner, the pad to sampler gain is 0.31 at tt against
   about 1.0 at code 0, so the offset bench calibrates there (Offset bench, below).

Unselected mirror lines parked at an eighth of VDD
   ``fir_switch`` pulled an unselected mirror line to vss, so the buffer's unused tail and every
   unselected tap and delay slice sat at a Vbe of a few microvolts, where npn13G2 fails Newton.
   An unselected line is now held at an eighth of VDD (0.17 V at ff_hot) by a 175 and 25 kohm
   divider, which its own switches connect only while the line is unselected and which draws
   6 uA from VDD. On the schematic in ``benches/fir_ac.sp``:

   ======= ============================ ================= ==================
   Corner  Figure                       Line at vss       Line parked
   ======= ============================ ================= ==================
   tt      peaking at b1 = 63           21.009 dB         21.010 dB
   tt      1 dB range at b1 = 63        299.3 mV          299.2 mV
   tt      VDD current at b1 = 0        0 uA              64.2 uA
   ss      peaking at b1 = 63, code 0   12.847, -0.642 dB 12.849, -0.642 dB
   ff_hot  peaking at b1 = 63           26.00 dB          26.22 dB
   ff_hot  DC gain at b1 = 63           0.0448            0.0437
   ff_hot  1 dB range at b1 = 63        307.9 mV          304.5 mV
   ======= ============================ ================= ==================

   Every other figure at tt moved by under 0.01 dB or 0.1 %, and in ``benches/fir_delay.sp`` at
   tt every delay code's delay moved by 0.001 ps or less (76.43 to 138.88 ps). The ss figures
   before the change are those of the FIR buffer's dummies above. At ff_hot the delayed tap's
   mirror node ib1 sits 0.07 mV higher with the lines parked, which fits less leakage through the
   off pass gates into a line at 0.17 V than into one at 0 V. The selected slices then carry
   about 0.2 % more, and the DC gain at b1 = 63, where the two taps nearly cancel, moves by
   0.0011. A park at a fifth of VDD gave the same shift, so it does not come from the parked
   tails' own current.

Sampler and sdac
----------------

Slave kick into the master
   At +-5 mV the decisions stuck, because the slave pair's Cbc kicked the old decision into the
   master (about +17 mV) at the sampling edge. Cross-coupled dummy HBTs cancel it.

Slow tracking
   A 650 ohm preamp load with a 0.6 mA, 500 ohm master gave a 78 ps aperture. A 400 ohm preamp and
   a 1.2 mA, 230 ohm master gave 31 ps at tt. A faster version (250 ohm, 120 ohm, 18.75 ps) latched
   permanently after three ones and was reverted.

sdac mirror and sign pair
   The sdac mirror floated to Vce 1.22 V at zero current at ff_hot, and the sign pair broke 1.6 V
   at ff with one bias level. The mirror has its own cascode at 0.53 VCC with Nx = 2 units, and the
   sign pair's levels come from a cascoded level shifter.

sdac bench time
   Every code of the DC sweep forced a gmin-stepped operating point. The bench takes one
   operating point per code and maps it to the input through one preamp transfer sweep, which
   agreed with a direct bisection within 5 uV.

ngspice control language
   ``let x = a > b`` is read as output redirection, so the benches use ``gt`` and ``lt``.

Preamp tail in idle
   With ib off the preamp tail reached 2.35 V at ff_hot and 1.88 V at ss_cold. It now sits under
   an sg13_hv NMOS cascode whose gate comes from a 15 uA reference that stays on in idle, with a
   150 kohm bleed, in place of the tail resistor. An HBT cascode left only about 35 mV between its
   own and the tail's base-collector limits at ss_cold. An 80 um cascode widened the aperture by
   about 1 ps at tt, so it is 40 um. The latch tails, whose clock pairs' emitters floated to
   1.40 V at ff_hot with the clocks running, have 100 kohm bleeds (1.10 V).

sdac output held by leakage at code 0
   At code 0 and in idle the sdac pulled its mirror diode to vss, so the mirror's output and the
   sign pair's emitters were held only by leakage. With the samplers and sdacs both in the lane,
   its op did not converge, where either one stood in converged in 53 to 58 s. A floor current of
   about 1/64 of a unit now runs at every code and in idle, and the zero-code logic is gone. It
   adds under 0.02 LSB at the sampler input; the largest DNL at tt is 0.051 LSB, at the step
   through zero.

Trims short of the path's offset
   With cal high, the path's offset at the sampler input spread further than the trims' 63 codes
   of 1.3 to 2.2 mV could follow (Path offset beyond the trims' reach, under Offset bench). The
   trim sdacs now scale their mirror output with ``units`` on each ``xtrim`` instance, Nx=2 units
   out against 16 in the diode, while the threshold stays 1:1. The diode and its headroom are
   unchanged. Each attempt below was run with ``benches/offset.py`` over seeds 1 to 20 on the
   schematic, one seed a run.

   ==========  =====================  ==============================  ==============================
   units       Trim full scale, tt    tt, seeds 1 to 20               ff_hot, seeds 1 to 20
   ==========  =====================  ==============================  ==============================
   16          84.87 mV               see Offset bench outside the    see Offset bench outside the
                                      sign-off                        sign-off
   32          169.74 mV              7.18 mV at most (seed 9), no    8.85 (seed 9), 8.38 (seed 5)
                                      trim out of codes, codes        and 8.27 mV (seed 19), no
                                      within +-37                     trim out of codes, codes
                                                                      within +-35
   24          127.29 mV              6.31 mV at most (seed 9), no    7.67 mV at most (seed 9), no
                                      trim out of codes, codes        trim out of codes, codes
                                      within +-49                     within +-47
   ==========  =====================  ==============================  ==============================

   At 32 units the trims reached every seed, and the wider step itself broke the limit, because
   ``offset_mv`` adds one LSB to the cal-to-data step and the bench read LSBs up to 5.5 mV at
   ff_hot. The lane keeps 24 units. Over the same seeds the path's offset at the sampler input
   had a sigma of 33.1 mV at tt and 41.3 mV at ff_hot (largest 57.8 and 72.3 mV). The 24 unit
   trim reaches about 119 mV at ff_hot, scaled from the 32 unit figure below, which is 2.9
   sigma of that corner, short of the 4 sigma aimed for. A wider reach and a smaller residual
   together need either a tighter LSB read or more trim bits. At 24 units ss gave 7.83 mV at
   most (seed 9) over seeds 1 to 20, with no trim out of codes and codes within +-42. ff and
   ss_cold were not run with either new mirror, nor ss with 32 units.

   Note that the seeds no longer draw what they drew in the 16 unit runs. On commit 324755e,
   before the change, tt seed 6 gave a path offset of 19.51 mV and ``offset_mv`` of 2.78 mV,
   where commit 334a105 gave -101.4 and 51.2 mV. Why the draws moved was not looked into.

   In ``benches/sdac_dc.sp`` (schematic, 32 units, commit df874e4) the trim full scale at the
   sampler input went from 84.87 to 169.74 mV at tt and from 79.07 to 158.07 mV at ff_hot, and
   the threshold's stayed at 244.83 and 228.25 mV.

   ==============  ================  ========  =================  ===================
   Corner          Trim full scale   LSB       Largest trim DNL   Trim diode, most
   ==============  ================  ========  =================  ===================
   tt              169.74 mV         2.69 mV   0.047 LSB          0.689 V
   ss_cold         180.35 mV         2.86 mV   0.049 LSB          0.781 V
   ff_hot          158.07 mV         2.51 mV   0.114 LSB          0.576 V
   ff_hot_low      156.6 mV                    0.115 LSB          0.611 V (threshold)
   ==============  ================  ========  =================  ===================

   The ff_hot_low row comes from ``benches/crossed.py --crossing ff_hot_low --block sdac``. The
   threshold's diode reached 0.803 V at ss_cold against the 0.84 V rule. ``python3
   benches/sign.py --corner tt`` gave trips of +-92.30 mV at trim code +-31 and +-263.35 mV at
   threshold code +-31, rising with the code. At 24 units the same bench gave +-69.26 mV at trim
   code +-31 and the same threshold trips, and ``benches/sdac_dc.sp`` at tt gave a trim full
   scale of 127.29 mV, an LSB of 2.02 mV and a largest DNL of 0.048 LSB, with the threshold at
   244.83 mV. The ff corner's full scales were not run again. ``signoff sim signoff/lane.toml
   lane --corner tt`` on commit 6ea3062 carried 160 bits of PRBS7 with no error on the logic's
   codes (b1 49, threshold 14, trims 0) in 8.54 CPU-minutes, with a trim LSB of 2.24 mV at the
   sampler input.

Trim line read too far from the balance
   With the doubled trim, the offset bench's DC states at codes -40 and +40 put about 108 mV of
   trim either side of the input. The states now sit at -20 and +20 codes, about the same 54 mV
   of trim as the old +-40, so the master is read over the span the bench was built on. At tt
   the bench's LSB went from 3.27 to 4.65 mV to 3.10 to 4.00 mV at seed 1 and from 2.31 to 3.11
   mV to 2.27 to 2.95 mV at seed 6. Over seeds 1 to 20 it still reads 2.1 to 4.1 mV at tt and
   2.8 to 5.5 mV at ff_hot, against 2.69 and 2.51 mV in ``benches/sdac_dc.sp``. The bench
   divides the line's slope by the master's gain read at code B, away from the balance, and
   whether that or the mismatch sets the difference has not been checked. Because
   ``offset_mv`` adds one such LSB to the cal-to-data step, the LSB read here sets how far the
   trim can be widened.

Offset bench
------------

Trims and cal stepped inside a transient
   With the trims, cal and the pad stepped in one transient and read after 1 to 6 ns, the
   masters and the amplifier output still drifted by 1 to 5 mV. npn13G2's self-heating has a
   time constant near 5 ns (rth 11.4 K/mW and cth 0.43 pF at Nx=1, about the same at Nx=10),
   and each step moves the pairs' power. A line through two codes read that way put the
   balance code two codes off by hand. The codes now come from DC states, where every device
   is at its own temperature.

Every analysis solves its own operating point
   A second ``op`` after ``alter``, a ``dc`` sweep and a transient each solved the whole path
   from scratch, about 6000 Newton iterations through gmin stepping each at tt, and
   ``.nodeset`` values of all 1500 plain nodes made the second op take 366 s. ``.ic`` on the
   devices' internal nodes is refused. The bench therefore drives ngspice in pipe mode and
   pauses one DC sweep after each point (``stop after``), changes sources with ``alter`` and
   resumes, so each state converges from the last one.

Operating points near a sampler's balance
   With every master tracking near its balance, each slave holds a nearly balanced input, and
   the op failed three settings of four at tt. Stepping all five trims from code B to the
   settled codes in one sweep point ran out of iterations and fell back to gmin stepping, and
   ramping the code bits through mid-rail failed outright. The DC states stay at codes A and B
   (-40 and +40), where every master is far from its balance, and the residual after release
   follows from the trim line. In the whole-path bench, whether the first op converged moved
   with the seed, the code and the clocks' rest. At tt seed 2 it failed all eight settings at
   code -40 with the clocks held low and converged at +63, at seeds 1 and 3 +63 failed, and at
   seed 3 -40 converged with the clocks balanced and failed with them held low, at about a
   minute an attempt. In the split decks (below) each sampler's op starts at code A with its
   clock held p low, and the clocked run starts from the DC states' node values.

DC trips leave out the latch pair
   At tt seed 1 the clocked run put the input one LSB above the highest DC trip and one below
   the lowest, and all five samplers decided against the DC trip at one of the two levels.
   Read in the run, masters that tracked +2.1 to +2.6 mV latched low and ones that tracked
   -2.5 to -4.1 mV latched high. The master's latch pair (two Nx=1 instances) is off while
   the master tracks, so its own mismatch, a few mV, is missing from every DC trip. The real
   loop counts clocked decisions and trims that offset out with the rest, and stops within one
   LSB of each sampler's clocked balance at the calibration input. Releasing cal then moves
   every sampler's input by the same step, the calibration pair's offset less the input
   pair's, which the amplifier output gives directly. The bench therefore reports the residual
   as that step plus one LSB (``offset_mv``), beside the DC trips' own residual
   (``dc_offset_mv``) and the count of decisions that disagree. A sampler whose trim runs out
   of codes (``cal_fail``) never reaches its balance, and its DC trip is reported instead. A
   dead band from the slave's kick at the sampling edge would add to the residual and is not
   measured.

Path offset beyond the trims' reach
   With cal high at b1 = 45 the path's offset at the sampler input over seeds 1 to 20 at tt had
   a mean of -22 mV and a sigma of 41 mV (benches/offset.py, schematic, commit 334a105). It
   reached -100.1 mV at seed 3 and -101.4 mV at seed 6, where the trims' 63 codes of 1.3 to
   2.2 mV ran out at two and more samplers, and offset_mv was 15.6 and 51.2 mV. An op of the
   whole path at tt seed 3 put every stage in its linear range and found no device of the
   signal path at zero current. The differential offsets were 1.3 mV at n0, 5.1, 19.4, 22.5,
   27.5, 33.0, 29.2 and 24.8 mV at d1 to d7, 24.2 mV at n4, -52.2 mV at the FIR output,
   -39.4 mV at the amplifier's first stage and -100.1 mV at its output. Over the 20 seeds the
   chain built up a sigma of 14 mV at n4, the FIR output 25 mV and the amplifier output 41 mV,
   and the amplifier's second stage added -30 to +4 mV of its own at seeds 1, 2, 3 and 6. The
   spread is therefore set by the mismatch of many small devices, and the two seeds near
   -100 mV are draws near 2 sigma rather than a limit. The trims need a reach of about 3 sigma
   of the path, or a calibration DAC ahead of the samplers takes the offset that all five
   share. Neither is in the blocks this bench may change.

Split decks
   The whole path with five samplers cost about 10 ms a Newton iteration at tt, and each of
   its operating points took some 5000 iterations of gmin stepping. The bench now runs the
   path from the pads to the five preamps in one deck, with cal high and then low, and reads
   the amplifier output and the bias currents that each sampler and sdac draw. Each sampler
   then runs in a deck of its own with its trim sdac (and the threshold sdac at code 0 for the
   error sampler), fed those currents and driven from the amplifier output's cal-high levels
   through the stage's 255 ohm load. A sampler deck costs about 1 ms an iteration. Each
   sampler deck draws its own mismatch from seed x 100 + 1 + k, because five copies of one
   deck with one seed would give five equal samplers. The path's draws come first in its
   deck, so the path deck and the old whole-path deck gave the same amplifier output at tt
   seed 3 (-100.09 and -100.06 mV). Kick-back between samplers through the shared amplifier
   output is not in the split decks, and each sampler's base current drops across the 255 ohm
   once more (about 0.3 mV common, under 0.05 mV differential).

Cal switch inside a sweep
   The cal-low point does not follow from the cal-high point by Newton in a paused sweep,
   because the buffer's switch gates come from a cross-coupled level shifter that flips. The
   point fell back to gmin stepping, and with itl2 at 2000 in place of 200 the same step took
   42125 iterations. The cal-low state is now its own op, started from the cal-high node
   values with the buffer's input-pair and calibration-pair names swapped. The idle pair's
   tail and emitters float on leakage behind the open switch, and a .nodeset there made direct
   Newton fail even from the same state's own values, so they are left free. Direct Newton
   then took 23 iterations at tt seed 3. Over seeds 1 to 20 it converged at every seed at ff
   and ss_cold and at 14 of 20 at tt, and failed at every seed at ss and ff_hot, there even
   from the true cal-low values (taken from the op that the fallback found). Those two corners
   therefore go straight to gmin stepping for the cal-low op.

.nodeset values slow every iteration
   With .nodeset values on all 940 nodes of the path deck, the same 1001 iterations of gmin
   stepping took 17.5 s against 3.0 s with the bias block's 55 alone (ss seed 10), and a
   failing direct attempt took 35 s for 400 iterations. The cal-low op's fallbacks start from
   the bias block's values alone, which cut a run at ss seed 10 from 51 to 28 CPU-s and one at
   ff_hot seed 10 from 74 to 55 CPU-s. A direct attempt runs with itl1 at 60 and ended after
   about 100 iterations where it failed. The clocked runs keep their .nodeset values, because
   at ss seed 10 gmin stepping without them took 2200 to 5600 iterations, more than with them.

Path deck operating point settings
   At tt seed 3 the path deck's op took 3128 iterations with the lane's lead setting (gmin
   1 nS, factor 3) and over 5200 with gmin stepping by factors of 10 or with ngspice's own
   sequence, whose dynamic gmin stepping failed. With the sdac stand-ins left open in place of
   their reference diodes, gmin stepping from 0.1 nS by factors of 10 took 1292. Spice3 gmin
   stepping (gminsteps 10 and 20) and transient ops of 3 to 100 ns failed. Direct Newton
   converged in 14 iterations from the same seed's own node values and failed from another
   seed's, so no start from a nominal op helps. The bench takes the lane's list of settings,
   with the corner's lead first, and this first op is most of every run's time.

Clocked check
   The clocked run at each sampler runs 0.68 ns with the clock from its trough, so that one
   decision is read with the input one LSB above the trip at the settled code and one with it
   one LSB below. Its op starts from the DC state at code B, where the trim sdac's nodes are
   taken, unit by unit, from a unit of the same state that code B also turns on or off, and
   from the state of the same sign. From the state's own sdac values direct Newton failed, and
   from these it converged in 7 to 15 iterations at tt. At tt seeds 1 and 3 five of ten
   decisions disagreed with the DC trip, as the latch pair's mismatch predicts (DC trips leave
   out the latch pair, above).

Offset bench outside the sign-off
   Seeds 1 to 20 were run by hand at each corner on the schematic (``make offset``): tt on
   commit 334a105, ff and ss_cold on 1b66f06, and ss and ff_hot on 846e4ea. The changes
   between those commits touch only how the ops start, and ss seed 10 and ff_hot seed 10 gave
   the same figures before and after. The machine ran other simulations beside them, which
   lengthens CPU times.

   =======  =================  =================  ==================  ====================
   Corner   offset_mv seed 6   offset_mv seed 3   other seeds, most   CPU-s a run, mean
   =======  =================  =================  ==================  ====================
   tt       51.2 mV            15.6 mV            5.2 mV              32.8 (19.2 to 75.4)
   ss       32.1 mV            3.4 mV             6.6 mV              36.9 (30.1 to 49.1)
   ff       64.5 mV            27.9 mV            4.2 mV              26.5 (18.0 to 52.8)
   ss_cold  46.9 mV            17.1 mV            4.0 mV              31.1 (17.2 to 75.7)
   ff_hot   56.3 mV            14.9 mV            6.4 mV              62.1 (40.4 to 111)
   =======  =================  =================  ==================  ====================

   The row's limit of 8 mV is missed at seed 6 at every corner and at seed 3 at all but ss,
   where trims ran out of codes (Path offset beyond the trims' reach, above), and met at every
   other seed. The 100 runs took 63 CPU-minutes, against the 30 CPU-s a run that CI can
   afford, so the bench is not in ``signoff/lane.toml``. The path deck's first op, 5 to 40 s
   through gmin stepping, is most of a run. ``signoff sim`` ran the bench from a copy of
   the configuration with two samples at tt and gave the same figures as the runs by hand
   (2.74347 and 2.4654 mV).

Pad steps overshoot at the sampler
   At b1 = 45 the FIR peaks at 5 GHz, and a pad step reached the sampler about three times
   over its final value after 100 ps and settled within 0.4 mV after 350 ps. Decisions count
   400 ps or more after each level change.

Cbc dummies at Vbe 0
   A sampler alone, with its input at the amplifier's common level and its clocks balanced,
   failed direct Newton at tt even from ``.nodeset`` values of its own converged op, balanced or
   with 50 mV at its input. The dummies ``xqk1`` and ``xqk2`` had their emitters on their bases.
   Each emitter now sinks one 6.25 uA mirror unit (``xtk1``, ``xtk2``), and the same test
   converges in 7 iterations. In ``benches/sampler_tb.sp`` at tt the aperture went from 30.5 to
   29.5 ps, clock to output from 27.4 to 27.8 ps and VCC power from 5.85 to 5.88 mW, with no
   decision errors.

sdac off devices in direct Newton
   The sdac alone, with 400 ohm loads and a 20 uA reference, failed direct Newton at tt from its
   own op values at every code tried (0, +-5, +-63), while ss_cold and ff converged. Two
   devices sat at no current. The level-shift pair's off side had its base at vss and its
   emitter 0.45 V higher, and at code 0 the sign pair's off side sat at Vbe 0.12 V, because the
   0.36 V of steering exceeded the on side's Vbe at the floor current. The level-shift bases now
   come through dividers that put a low input at 0.72 VDD, and the steering loads are halved to
   8 kohm, which leaves 0.15 to 0.3 V of steering, more than 7 Vt at every corner. The same
   test then converged in 6 to 8 iterations at every code at tt, ss_cold and ff. In
   ``benches/sdac_dc.sp`` at tt the trim full scale went from 85.04 to 85.00 mV, the threshold's
   from 247.09 to 246.94 mV and the largest DNL from 0.0510 to 0.0511 LSB. At ff_hot the trim
   DAC's DNL is 0.603 LSB before and after the change, against the plan's 0.5 LSB, which is
   listed.

Trim DNL from off unit switches at ff_hot
   The off unit switches' leakage moved the trim DAC's step from code -1 to 0 by 0.603 LSB at
   ff_hot in ``benches/sdac_dc.sp`` (Leakage of the sdac's off unit switches, under Crossed
   corners). The unit switches are now 0.5 um long in place of 0.13 um. On the schematic the
   largest trim DNL is then 0.049 LSB at tt, 0.115 LSB at ff_hot and 0.116 LSB at ff_hot_low
   (``benches/crossed.py --crossing ff_hot_low --block sdac``). The full scales at tt moved from
   85.00 to 84.87 mV (trim) and from 246.94 to 244.83 mV (threshold). At ff they are 75.92 and
   219.56 mV, 10.5 % and 10.3 % under tt, where the 0.13 um switches gave 76.01 and 220.98 mV
   (10.6 % and 10.5 %). ``python3 benches/sign.py --corner tt`` gives trips of +-263.36 mV at
   threshold code +-31 and +-46.20 mV at trim code +-31, rising with the code. In the
   one-sampler op deck at ff_hot with both DACs at code 0, gmin stepping at 1 nS failed with the
   0.5 um switches and converged with the 0.13 um ones, while 0.1 nS, and 1 nS with a step
   factor of 3, converged. The whole lane's op at the lane's codes (g0 32, b1 45, dly 11, trims
   and threshold 0), with the FIR's parked lines as well, converged at its first setting at
   every corner (``lane_state`` run by hand, 0.33 to 1.30 CPU-minutes a corner).

cml2cmos and deserialiser
-------------------------

Divider straight off the HBT collectors
   Only +-40 mV reached the CMOS gates, too little to switch fast. Followers and an NMOS preamp
   come before the CMOS stages.

PTAT level shift
   A PTAT level shift took a CMOS gate to 1.325 V at ff. A plain divider from the follower keeps
   the gates at 0.9 to 1.15 V and also clamps them while ib is off.

Comparator duty
   A symmetric-load comparator and a PMOS-load preamp were too slow or too lopsided in duty. An
   NMOS preamp with a mirror-load comparator works, and a dual-polarity version with an output
   latch made the ss duty worse (41 %) and was reverted.

Idle VDD current
   140 uA leaked through the comparator pair and an output keeper in idle. The output NAND is
   gated by an idle detector on the ib node, and the PMOS bias switches off.

Shift-register deserialiser too slow to simulate
   The first deserialiser (shift registers, about 1070 MOSFETs) took 23 s of CPU a nanosecond
   alone. A slot architecture (about 605 MOSFETs) replaced it.

Hold race in the front registers
   The first functional run at tt had 15 errors in 100 bits on d0, d2 and e0, because the
   internal clock buffer's 132 ps left 8 to 16 ps of hold slack. The clock buffers were enlarged
   and the capture edge moved.

Follower sinks above the tail limit
   The lane's operating point at tt showed the converters' follower sinks at Vce 1.72 V, above
   the 1.2 V tail limit and the model's 1.6 V. A 14 kohm rppd between each follower and its sink
   drops 0.7 V of the 50 uA.

Deserialiser operating point
   With its dynamic nodes the deserialiser had no reliable DC solution while its clock was held,
   and the lane bench once started the transient from the rest of the lane's op with ``uic``.
   The storage is now static and the divider needs no reset, so the deserialiser alone has a
   proper op, and no run uses ``uic``.

Deserialiser bench too slow for the unit tests
   The static deserialiser's bench ran for more than 20 minutes in the unit tests, because its
   behavioural stand-ins used 1 fs delay lines for zero delays, which stalled the time step
   under the 10 Gohm shunts. Zero delays are now a direct copy, and the stand-in tests take 27
   to 46 s each. On the real circuit one corner takes 15 to 24 minutes.

Front registers captured late
   ``benches/deser_tb.sp`` gave hold margins of 38.5 ps (d0), 41.0 ps (d2) and 40.8 ps (e0) at
   ss against 80 ps, with 96 ps or more of setup, because capture sits behind four CMOS clock
   stages. Four versions that took the enable gate or the divider off the capture path moved
   capture 40 to 100 ps earlier, but spread the flip points of rising and falling data to 41 to
   88 ps, because the pass gate's NMOS and PMOS then turned off a whole slow stage apart. The
   rising-edge register's master now has a narrow, long pass gate (0.15 and 0.3 um at 0.26 um),
   whose delay on the data moves with the corner as the clock stages do. Rising and falling
   data then flip within 10 to 13 ps of each other at ss, ss_cold and tt (32 ps before at ss),
   and d0 and e0 hold 88 ps or more there. The same gate on the falling-edge latch of d2 and d3
   met every margin at ss and ff but gave 6 errors at ss, all in bit 9 of d2, whose word latch
   reads the latch's output directly behind the slow pull-up; a stronger inverter there cleared
   ss but gave 12 errors at ss_cold, so that latch is unchanged and d2's hold is listed. With the
   narrow master the data need about 170 ps to capture at ss, so the transparent half period
   sets the limit as well, which the bench's sweep of its register copies does not see; only
   its error count catches it.

d2 hold behind the falling-edge latch
   With the plain falling-edge latch d2 kept 41.1 to 78.5 ps of hold margin at the five corners
   (41.7 ps at ss), because it changes 200 ps before its capture edge as d0 does, behind the same
   four clock stages. The narrow pass gate that fixed d0 gave errors in bit 9 of d2 (Front
   registers captured late). d2's latch now takes its data through one minimum inverter
   (``deser_delayed_latch``), and its pass gate keeps its width, so the transparent half is as
   fast as before. The inverter moved the latch copy's flip points 44 to 75 ps later at ss and
   ss_cold. Because the latch's output now follows the data, a small inverter makes the inverse
   for word latch 9. The two MOSFETs this adds are paid for by driving wclk from r5w in place of
   its own pair of inverters, so the count stayed at 830.

   In the lane at ss_cold that wclk driver left the ring's first four periods irregular: the
   deserialiser's run on the lane's recorded converter outputs (schematic, circuits of commit
   9ce5eea) gave wclk falls at 1.77, 2.97, 4.56 and 5.77 ns and every 4 ns after, and the lane
   bench found two words in one word period. The same run with wclk behind its own pair of
   inverters again fell first at 4.97 ns and every 4 ns after, so that pair is back and the count
   is 832.

   The table gives the margins after the clock sweep of +-40 ps, against 80 ps, from
   ``benches/deser_tb.sp`` on the schematic (circuits of commit 5264196). Each row is one run by
   hand, or through ``benches/crossed.py`` at a crossing. The ff_hot_low and ss_fast_rc runs used
   the bench before its ``.nodeset`` on the pins (Deserialiser hold and the bench's first word),
   and every other run used the bench as it stands. The five corners had also run on earlier
   states of the bench (all five before that nodeset, and ss and ss_cold before the bench skipped
   early words) and gave the same margins and errors. Their CPU times varied with the machine's
   load, from 7.1 to 13.6 CPU-minutes at ss.

   .. list-table:: Front register margins with d2 behind the inverter (schematic)
      :header-rows: 1

      * - Corner
        - d2 setup (ps)
        - d2 hold (ps)
        - Smallest other margin (ps)
        - Errors
        - CPU-minutes
      * - ss
        - 162.7
        - 113.6
        - 100.4, d0 hold
        - 0 in 400 bits
        - 7.1
      * - ss_cold
        - 166.8
        - 112.8
        - 87.6, e0 hold
        - 0 in 400 bits
        - 9.4
      * - tt
        - 175.9
        - 108.6
        - 101.3, e0 hold
        - 0 in 400 bits
        - 8.5
      * - ff
        - 171.4
        - 114.4
        - 91.7, d1 setup
        - 0 in 300 bits
        - 9.6
      * - ff_hot
        - 173.5
        - 116.8
        - 90.0, d1 setup
        - 0 in 300 bits
        - 6.9
      * - ff_hot_low
        - 174.4
        - 111.8
        - 103.0, d1 setup
        - 0 in 400 bits
        - 8.1
      * - ss_fast_rc
        - 153.7
        - 121.9
        - 101.1, e0 hold
        - 0 in 400 bits
        - 10.6
      * - ss_cold_high
        - 169.4
        - 105.6
        - 91.5, e0 hold
        - 0 in 400 bits
        - 12.5
      * - ff_slow_rc
        - 178.8
        - 107.1
        - 95.9, d1 setup
        - 0 in 300 bits
        - 8.1

Words loaded before the data
   Each of the bench's three runs starts from its own operating point, and the divider can come
   out of it in any state. At ss_cold_high the first word read had been loaded at 3.72 ns, so its
   slots 0 to 2 had not been written since the operating point (Deserialiser hold and the
   bench's first word). The bench now finds, for each word it reads, the load that ended before
   the wclk fall and the closing of slot 0 before that load. It skips the word unless slot 0
   closed at least one clock period (400 ps) after the first rising edge of the last stream to
   start, measured at the deserialiser's pins. The first run tries two words, and the other runs
   try up to two for their one word, so ``words_skipped`` and ``bits_checked`` are printed with
   the errors. The rule is conservative by up to a bit, so it can skip a word that was in fact
   filled from the data. At ff every run skipped its first word, whose slot 0 closed 315 to
   396 ps after the data began, so that corner compared 300 bits in place of 400.

Converter tail and sinks in idle
   With ib off the converter's tail reached 1.8 to 2.4 V. The tail and both follower sinks now
   sit under sg13_hv NMOS cascodes with 150 kohm bleeds, in place of their resistors, and idle
   mirror Vce is at most 0.975 V. The pull-up that held the CMOS-bias mirror in idle put VDD
   across it, so a long NMOS draws about 2 uA through the PMOS diode instead.

Clock duty over the corners
   With one mirror-load comparator an odd number of inverting stages let PMOS against NMOS
   strength move the duty, 42.4 % at ss_cold, and chains of three and one inverters still spread
   8 to 12 %. Two comparators, one for each polarity, feed two equal buffer chains tied by weak
   cross-coupled inverters, which gives 48.5 to 52.0 % at the five corners at 14 % more delay
   (242 ps at tt) and 0.5 mW more. Pulling the comparator's output low in idle drew 160 uA from
   VDD, and switching the preamp load off broke gmin and source stepping, so the first inverters
   are switched off on both rails instead.

Logic
-----

These figures come from the logic bench (``make logic``) on the stand-in model tables.

Training ended before b1 arrived
   The first LMS ended training once b1 and the threshold had each turned four times. Sign-sign
   votes turn b1 now and then while it is still climbing, so at tt training stopped at b1 = 44
   against the null at 49, and every corner stopped 4 to 5 codes short. Training now ends after
   two windows of 512 words in a row in which neither code moved more than one step, and b1
   lands within 1 code of the null at all five corners.

Register writes lost in the reset synchroniser
   The training binary wrote g0 and dly on the first cycles after ``rst_n`` rose, while the reset
   synchroniser still held the registers in reset, so ``--g0`` and ``--dly`` had no effect
   (``tests/test_logic.py`` caught it). The harness now clocks through the synchroniser's two
   edges before it writes.

Verilator's output folder on a clean copy
   Verilator does not make the parents of its ``--Mdir``, so the first build in a fresh copy of the
   project failed. The build rule makes the folder first.

Crossed corners
---------------

The five locked corners move the passives and the HBTs with the MOS, and pair cold with low
supplies and hot with high ones. Four crossings inside the specification's ranges fall between
them. Each block's shortest bench runs once at each crossing on the schematic, with
``make crossed`` (``benches/crossed.py``, with the crossings and the checks in
``benches/crossed.toml``). CI does not run it. Its run on the circuits of commit a2b3f77 took
96.9 CPU-minutes and 48.7 minutes of wall time with two benches at once, and the deserialiser's
bench took 46.6 of those CPU-minutes. The runner fails while a miss has no row in
``signoff/pending`` or a listed crossing no longer misses. It keeps every figure in
``build/crossed/results.json``, and ``python3 benches/crossed.py --results
build/crossed/results.json`` judges them again without running, for example after a change to
``signoff/pending``. ``--crossing`` and ``--block`` run a part of it.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - MOS
     - rppd and MIM
     - HBT
     - Junction
     - VDD
     - VCC
   * - ss_cold_high
     - ss
     - wcs
     - wcs
     - -40 C
     - 1.26 V
     - 2.625 V
   * - ff_hot_low
     - ff
     - bcs
     - bcs
     - 105 C
     - 1.14 V
     - 2.375 V
   * - ff_slow_rc
     - ff
     - wcs
     - bcs
     - -40 C
     - 1.26 V
     - 2.625 V
   * - ss_fast_rc
     - ss
     - bcs
     - wcs
     - 105 C
     - 1.14 V
     - 2.375 V

The FIR's figures come from ``fir_delay.sp``, ``fir_ac.sp`` and the pulse runs of
``benches/fir_pulse.py``, because only the pulse runs give an eye. Its peaking and eye are held
to the specification's limits at the two crossings of the ss process, since the specification
names the slow corner for them, and printed at the other two. The DAC full scales are held
within 10 % of the same bench at tt (idac 314.0 uA, trim 85.04 mV, threshold 247.1 mV). Every
deck ran at every crossing as written. ``fir_pulse.py`` and ``sign.py`` take a locked corner's
name, so the runner calls their functions with the crossing's model sections.

Each cell of the next table names the figure that decides it, which is the worst miss or, where
the block works, the figure nearest its limit. The bias, powerup, sdac and deser cells come from
their blocks' reruns at the crossings after the mends described under each block (``make
crossed`` with ``--block``), the others from the run on commit a2b3f77. At ff_hot_low the trim
DAC gave a DNL of 0.562 LSB with unit switches 0.13 um long, before they were lengthened.

.. list-table:: Blocks at the crossed corners (schematic, ``make crossed``)
   :header-rows: 1

   * - Block
     - ss_cold_high
     - ff_hot_low
     - ff_slow_rc
     - ss_fast_rc
   * - bias
     - misses, Vbc 0.473 V on the 100 us ramp
     - works, Vbc 0.353 V on the 100 us ramp
     - works, Vbc 0.383 V on the 100 us ramp
     - misses, Vbc 0.446 V on the 100 us ramp
   * - idac
     - works, diode 824 mV
     - works, diode 646 mV
     - works, diode 813 mV
     - works, diode 664 mV
   * - sdac
     - works, diode 0.803 V
     - works, trim DNL 0.116 LSB
     - works, diode 0.793 V
     - works, threshold full scale 7.8 % low
   * - fir
     - works, range at b1 = 0 407 mV
     - misses, range at b1 = 63 310 mV
     - misses, range at b1 = 63 110 mV
     - works, peaking 12.17 dB
   * - cml_amp
     - works, Vbc 0.345 V
     - works, Vbc 0.359 V
     - works, Vbc 0.367 V
     - works, Vbc 0.322 V
   * - sampler
     - misses, aperture 34.2 ps
     - misses, aperture 25.8 ps
     - misses, aperture 31.4 ps
     - misses, aperture 30.5 ps
   * - cml2cmos
     - works, duty 50.9 %
     - works, duty 50.5 %
     - works, duty 52.3 %
     - works, duty 47.5 %
   * - deser
     - works, e0 hold 91.5 ps
     - works, d1 setup 103.0 ps
     - works, d1 setup 95.9 ps
     - works, e0 hold 101.1 ps
   * - powerup
     - works, settle 54.69 us
     - works, settle 49.26 us
     - works, settle 54.49 us
     - works, settle 49.30 us
   * - sign
     - works
     - works
     - works
     - works

.. list-table:: Other figures of the same run
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ff_slow_rc
     - ss_fast_rc
   * - FIR delay over the 16 codes
     - 88.9 to 162.4 ps
     - 65.3 to 118.2 ps
     - 76.9 to 138.9 ps
     - 76.2 to 139.9 ps
   * - Factory code (nearest 100 ps at 27 C), its delay here
     - 2, 97.0 ps
     - 11, 103.8 ps
     - 5, 96.3 ps
     - 8, 103.6 ps
   * - FIR peaking at b1 = 0 and 63
     - -0.28 and 18.1 dB
     - -0.22 and 25.8 dB
     - +0.36 and 55.9 dB
     - -0.74 and 12.17 dB
   * - FIR eye behind the channel, best b1
     - 106.3 mVppd, 0.72 UI (42)
     - 110.2 mVppd, 0.69 UI (46)
     - 124.9 mVppd, 0.72 UI (39)
     - 87.2 mVppd, 0.70 UI (55)
   * - Amplifier gain
     - 1.46
     - 1.34
     - 1.67
     - 1.15
   * - Trip at threshold and trim code +31 (``sign.py``)
     - 208.0 and 36.0 mV
     - 336.3 and 58.9 mV
     - 222.0 and 38.5 mV
     - 317.5 and 55.8 mV
   * - Converter delay
     - 270 ps
     - 217 ps
     - 225 ps
     - 278 ps
   * - VCM settle at power-up
     - 54.69 us
     - 49.26 us
     - 54.49 us
     - 49.30 us

The bias and powerup rows and the VCM settle come from a later run of ``benches/crossed.py
--block bias powerup`` on commit be662e5, after the bias block's start-up and CTAT diode were
changed and ``bias_ramp.sp`` joined the bias block's runs (Bias, VCM and amplifier). That run
took 2.3 CPU-minutes for its eight block runs. In the 5 us ramp of ``bias_tb.sp`` the bias block
works at all four crossings, with Vbc at most 0.378 V (ff_slow_rc).

The amplifier bench drives its input at a common mode fitted to the FIR's output at the locked
corners. At the crossings the FIR's own output common mode (``fir_ac.sp``) lies within 49 mV of
that fit, inside the bench's +-100 mV sweep. The trips of ``sign.py`` come through the bias
block's PTAT references, so the threshold's full scale at the sampler input follows absolute
temperature there (22 % under tt's 266 mV at -40 C and 26 % over it at 105 C), while
``sdac_dc.sp`` with its fixed references keeps it within 10 %. The 10 % rule is judged on
``sdac_dc.sp``, as it is for the locked corners.

Leakage of the sdac's off unit switches
   At ff_hot_low the trim DAC's step from code -1 to 0 is 1.56 LSB (DNL 0.562 LSB), and every
   other step is within 0.01 LSB. At code 0 the DAC gives 0.36 uA where its floor is meant to
   give about 0.02 uA. The rest is the subthreshold leakage of the 63 off unit switches (0.13 um
   PMOS), which the sign pair moves to the other side as the code changes sign. The same bench at
   the locked ff_hot gives 0.603 LSB. The unit switches are now 0.5 um long, which gives
   0.116 LSB at ff_hot_low (Trim DNL from off unit switches at ff_hot, under Sampler and sdac).

FIR linear range at full tap weight
   At ff_hot_low and ff_slow_rc the 1 dB input range at b1 = 63 is 310 and 110 mV, because the
   delayed tap cancels the DC gain to 0.046 and 0.0015, and the error at 400 mV is 3.4 and
   12.6 mV. This is the case of the same name above.

Sampler aperture
   The aperture is 25.8 to 34.2 ps at the crossings, as at the locked corners (Slow tracking).

Deserialiser hold and the bench's first word
   d2 keeps 47.6 to 76.4 ps of hold margin against 80 ps, as at the locked corners (Front
   registers captured late). At ss_cold_high the bench also counted 134 errors in 400 bits. The
   divider came out of its operating point in a state that loaded the first word read at
   3.72 ns, when slots 0 to 2 had not been written since the operating point, so that word
   starts three bits before the data. The bench aligns words by a start of 0 to 39 bits and
   can't represent such a word, so d1, d2 and d3 read as wrong in both words of the first run,
   while d0 and e0, whose periods divide 35, matched in the second word. A copy of the first run
   that writes out the front registers' outputs, the slot enables and the word load shows that
   the second word held exactly what the front registers gave at each slot's closing edge, and
   that those outputs followed all five source patterns at one common bit offset. The error
   count therefore belongs to the bench. The two shorter runs with the clock moved by 40 ps
   were not rerun this way.

   With d2 behind an inverter (d2 hold behind the falling-edge latch) and early words skipped
   (Words loaded before the data), the deserialiser works at the crossings, and its row in the
   table above comes from those runs on the circuits of commit 5264196. At ss_cold_high the new
   circuit's bench first failed its operating point in all three runs, with dynamic and true
   gmin stepping, source stepping and the transient op all failing and the converters' VBIC
   self-heating reading NaN. A copy without the two new latch copies converged through the
   transient op, and so did the full bench with ``.nodeset`` holding the six pins at 0 V, where
   every source starts. The bench keeps those nodesets, and with them the ss_cold_high run
   converged through the transient op in each of its three runs. In that run the divider loaded
   its first word at 6.48 ns, so the early word of the earlier run did not recur there, and the
   stand-in test of the skip holds that case.
