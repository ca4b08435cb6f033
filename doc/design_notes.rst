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

Whole-lane operating point
   The operating point of the whole lane failed in gmin and source stepping. With the
   deserialiser replaced by behavioural stand-ins it converged, so its dynamic registers, which
   have no reliable DC solution while the clock is held, were one cause; the sampler's sdac was
   another, and it converged only with more DC iterations. The bench now solves one operating
   point with a stand-in for the deserialiser (outputs on 1 kohm, inputs on 1 Gohm), a 10 Gohm
   shunt on every node and ``itl1=400 itl2=200``, and starts each transient from it with
   ``uic``. Outputs of the stand-in left on 1 Gohm kept the operating point from converging.

Transient stall at a clock edge
   The lane's transient stopped with "timestep too small" in the clock converter at a clock
   edge under the trapezoidal rule. Transients run with gear at reltol 2e-3. Both options made
   the operating point fail, so they are set only for the transient.

Open: transient stall when the clocks start
   At ss_cold the lane's transient stopped with "timestep too small" in the clock converter's
   follower 0.4 ns after the bench clocks started (4.0 ns), with gear at reltol 2e-3. The cause
   is not found yet, so no lane run has completed.

Open: FIR output too small at ss_cold
   At ss_cold the pulse through channel and FIR gave a main cursor of 20 mV at the FIR output,
   and even b1 = 63 left a first post-cursor of +5.7 mV. The FIR's DC gain of 0.48 leaves little
   for the eye limit of 60 mVppd, so the FIR's gain must rise before the lane can meet its eye
   rows.

Operating point at other codes
   The operating point at b1 = 63 had not converged after seven minutes, where b1 = 0 took
   86 s. Every run starts from the b1 = 0 point, and its code bits move to their values between
   0.1 and 0.6 ns, as a register write would. Starting a b1 = 63 run straight from the b1 = 0
   point stopped on its first picosecond.

Latches on a balanced input
   A latch whose clock ran while its input sat at exactly 0 V stalled the transient, since the
   whole lane is symmetric until data arrives. Pulse runs hold the clocks, and lane runs start
   them once data reaches the samplers.

Pulse runs and the shared operating point
   The lane run must start with the coupling capacitors charged at 0 V differential, so the
   pulse runs start there too and step to -1 before the isolated +1. The pulse's peak is
   searched from halfway through the -1 stretch after the step arrives, and its -1 level is taken just ahead of
   the peak.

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

VCM drive into the coupling capacitors
   The first driver gave 9.6 mA and settled in 67.5 us, beyond the 66 us settle count. A 4000 um
   pass device driven over the full gate swing gives 27 to 34 mA and settles in 49.7 to 54.6 us.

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
   With its dynamic nodes the deserialiser has no reliable DC solution while its clock is held.
   The lane bench takes the operating point of the rest of the lane with a stand-in for the
   deserialiser (outputs on 1 kohm, inputs on 1 Gohm) and starts the transient from it with
   ``uic``.
