* FIR input buffer with calibration pair

.subckt fir_buffer inp inn outp outn vcm cal calb ibuf vcc vdd vss

* mirror diode, 16 x Nx=1 at 6.25 uA each
xd ibuf ibuf vss vss fir_diode

* steer the tail by its mirror line, input pair while cal is low
xsin ibuf lin calb cal vdd vss fir_switch w=40u
xscal ibuf lcal cal calb vdd vss fir_switch w=40u

* tails, 20 x Nx=10 is 1.25 mA each
xtin sin lin vss vss npn13G2 Nx=10 m=20
xtcal scal lcal vss vss npn13G2 Nx=10 m=20

* tail switches, 36 to 54 ohm
* A pair whose tail is off floats up to its base less a leakage Vbe, 1.5 V at ff_hot, and the
* tail node has no room for a cascode at ss_cold. Thick-oxide switches open with the tail and
* take that voltage off the tail transistor.
xmsin tin gin sin vss sg13_hv_nmos w=60u l=0.45u ng=10 ad=17.4p as=17.4p pd=72.6u ps=72.6u
xmscal tcal gcal scal vss sg13_hv_nmos w=60u l=0.45u ng=10 ad=17.4p as=17.4p pd=72.6u ps=72.6u

* tail bleeds, 9 kohm
* With the bias off, the pair behind a closed switch draws about 130 uA through its bleed, which
* holds its tail under 1.2 V at ff_hot.
xrbin sin vss vss rppd w=1u l=34.75u
xrbcal scal vss vss rppd w=1u l=34.75u

* switch gates at VCC levels from cal
xmgin gin cal vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmgcal gcal calb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmhin gin gcal vcc vcc sg13_hv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmhcal gcal gin vcc vcc sg13_hv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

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

* cancel the input pair's base-collector coupling with crossed dummies
* While cal is high the idle input pair would otherwise put 40 mV edge spikes on the output.
* Their emitters sit 0.2 V below vcm on a divider, so each dummy has a small defined Vbe. With
* base and emitter shorted they sat at zero current, where npn13G2 fails Newton.
xqnp outp inp edum vss npn13G2 Nx=1 m=4
xqnn outn inn edum vss npn13G2 Nx=1 m=4
xrdt vcm edum vss rppd w=0.5u l=7.601u
xrdb edum vss vss rppd w=0.5u l=58.801u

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

* load, 280 ohm for a gain of 0.52, 257 ohm common for a 0.5 V drop
xrlp top outp vss rppd w=2u l=1.896u
xrln top outn vss rppd w=2u l=1.896u
xrlc vcc top vss rppd w=2u l=1.718u
.ends fir_buffer
