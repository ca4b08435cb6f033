* FIR input buffer with calibration pair

.subckt fir_buffer inp inn outp outn vcm cal calb ibuf vcc vdd vss

* mirror diode, 16 x Nx=1 at 6.25 uA each
xd ibuf ibuf vss vss fir_q16 nx=1

* steer the tail by its mirror line, input pair while cal is low
xsin ibuf lin calb cal vdd vss fir_switch w=40u
xscal ibuf lcal cal calb vdd vss fir_switch w=40u

* tails, 20 x Nx=10 is 1.25 mA each
xtin tin lin vss vss fir_q16 nx=10
xtin2 tin lin vss vss fir_q4 nx=10
xtcal tcal lcal vss vss fir_q16 nx=10
xtcal2 tcal lcal vss vss fir_q4 nx=10

* input pair, 4 x Nx=1 a side to average mismatch, 462 ohm a side for 0.6 V of degeneration
* The emitter resistors are 4 um wide because their mismatch sets as much of the offset left
* after calibration as the transistors do.
xqinp outn inp ein vss fir_q4 nx=1
xqinn outp inn eip vss fir_q4 nx=1
xrein ein tin vss rppd w=4u l=6.92u
xreip eip tin vss rppd w=4u l=6.92u

* cancel the input pair's base-collector coupling with crossed dummies, base and emitter shorted
* While cal is high the idle input pair would otherwise put 40 mV edge spikes on the output.
xqnp outp inp inp vss fir_q4 nx=1
xqnn outn inn inn vss fir_q4 nx=1

* calibration pair, same as the input pair with both bases at vcm
xqcalp outn vcm ecn vss fir_q4 nx=1
xqcaln outp vcm ecp vss fir_q4 nx=1
xrecn ecn tcal vss rppd w=4u l=6.92u
xrecp ecp tcal vss rppd w=4u l=6.92u

* keep the calibration pair conducting about 60 uA while it is idle
* Without it its emitters float up to about vcm - 0.45 V and its tail exceeds 1.2 V at ff_hot.
* The pmos opens while cal is high, so the idle input pair passes no signal during calibration.
xrtie tin tmid vss rppd w=1u l=19.18u
xmtie tmid cal tcal vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* load, 200 ohm for a gain of 0.4, 300 ohm common for a 0.5 V drop
xrlp top outp vss rppd w=2u l=1.284u
xrln top outn vss rppd w=2u l=1.284u
xrlc vcc top vss rppd w=2u l=2.062u
.ends fir_buffer
