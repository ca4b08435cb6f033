* FIR input buffer with calibration pair

.subckt fir_buffer inp inn outp outn vcm cal calb ibuf vcc vdd vss

* mirror diode, 16 x Nx=1 at 6.25 uA each
xd ibuf ibuf vss vss fir_diode

* steer the tail by its mirror line, input pair while cal is low
xsin ibuf lin calb cal vdd vss fir_switch w=40u
xscal ibuf lcal cal calb vdd vss fir_switch w=40u

* tails, 20 x Nx=10 is 1.25 mA each
xtin tin lin vss vss npn13G2 Nx=10 m=20
xtcal tcal lcal vss vss npn13G2 Nx=10 m=20

* input pair, 4 x Nx=1 a side, 462 ohm a side for 0.6 V of degeneration
* Four separate instances a side, because the kit draws mismatch per instance and this pair's
* offset is left after calibration. The emitter resistors are 4 um wide for the same reason.
xqinp1 outn inp ein vss npn13G2 Nx=1
xqinp2 outn inp ein vss npn13G2 Nx=1
xqinp3 outn inp ein vss npn13G2 Nx=1
xqinp4 outn inp ein vss npn13G2 Nx=1
xqinn1 outp inn eip vss npn13G2 Nx=1
xqinn2 outp inn eip vss npn13G2 Nx=1
xqinn3 outp inn eip vss npn13G2 Nx=1
xqinn4 outp inn eip vss npn13G2 Nx=1
xrein ein tin vss rppd w=4u l=6.92u
xreip eip tin vss rppd w=4u l=6.92u

* cancel the input pair's base-collector coupling with crossed dummies, base and emitter shorted
* While cal is high the idle input pair would otherwise put 40 mV edge spikes on the output.
xqnp outp inp inp vss npn13G2 Nx=1 m=4
xqnn outn inn inn vss npn13G2 Nx=1 m=4

* calibration pair, same as the input pair with both bases at vcm, separate instances too
xqcalp1 outn vcm ecn vss npn13G2 Nx=1
xqcalp2 outn vcm ecn vss npn13G2 Nx=1
xqcalp3 outn vcm ecn vss npn13G2 Nx=1
xqcalp4 outn vcm ecn vss npn13G2 Nx=1
xqcaln1 outp vcm ecp vss npn13G2 Nx=1
xqcaln2 outp vcm ecp vss npn13G2 Nx=1
xqcaln3 outp vcm ecp vss npn13G2 Nx=1
xqcaln4 outp vcm ecp vss npn13G2 Nx=1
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
