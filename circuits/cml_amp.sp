* two-stage linear amplifier

.subckt cml_amp inp inn outp outn ib vcc vss

* mirror diode, 16 x Nx=1 at 6.25 uA each
xd ib ib vss vss npn13G2 Nx=1 m=16

* stage 1, 2 mA, gain 1.1
* The 84 ohm common load drops the stage's output cm by 0.17 V, so stage 2's base-collector
* junction stays under 0.4 V when stage 1 is overdriven.
xq1a s1n inp e1p vss npn13G2 Nx=2
xq1b s1p inn e1n vss npn13G2 Nx=2
xrc1 vcc c1 vss rppd w=8u l=2.317u
xrl1a c1 s1n vss rppd w=4u l=1.656u
xrl1b c1 s1p vss rppd w=4u l=1.656u
xre1a e1p t1 vss rppd w=4u l=0.994u
xre1b e1n t1 vss rppd w=4u l=0.994u
* 120 fF across the emitters cancels the load pole
xce1 e1p e1n cap_cmim w=9u l=9u
* The tail resistor is silicided poly, whose +3100 ppm/K drop keeps the tail mirror under
* 1.2 V of vce at 105 C and inside its base-collector limit at -40 C over the input cm range.
xrt1 t1 m1 vss rsil w=2u l=76u
* tail, 32 x Nx=10 at the diode's 6.25 uA per unit
xt1 m1 ib vss vss npn13G2 Nx=10 m=32

* stage 2, 4 mA, gain 2.4 into the sampler load
xq2a outn s1p e2p vss npn13G2 Nx=4
xq2b outp s1n e2n vss npn13G2 Nx=4
xrc2 vcc c2 vss rppd w=8u l=0.346u
xrl2a c2 outn vss rppd w=4u l=1.579u
xrl2b c2 outp vss rppd w=4u l=1.579u
xre2a e2p t2 vss rppd w=16u l=0.962u
xre2b e2n t2 vss rppd w=16u l=0.962u
* 340 fF across the emitters cancels the 200 fF load's pole
xce2 e2p e2n cap_cmim w=15u l=15u
xrt2 t2 m2 vss rppd w=8u l=4.134u
* tail, 64 x Nx=10
xt2 m2 ib vss vss npn13G2 Nx=10 m=64

.ends cml_amp
