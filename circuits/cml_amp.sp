* two-stage linear amplifier

.subckt cml_amp inp inn outp outn ib vcc vss

* mirror diode, 16 x Nx=1 at 6.25 uA each
xd ib ib vss vss npn13G2 Nx=1 m=16

* cascode gate reference
* It runs from vcc and stays on while en is low, so the cascodes keep every tail collector
* under 1.2 V in idle, when iamp is off and the fir's loads lift the inputs to vcc.
* 86 kohm feeds about 12.5 uA, and a 4 um diode matches the cascodes' 3.125 uA/um.
xrg1 vcc vg vss rppd w=0.5u l=169.079u
xmg vg vg gx vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u
* 48 kohm holds the tail collectors near 0.6 V (0.5 V at ss_cold), so their base-collector
* junction stays under 0.4 V
xrg2 gx vss vss rppd w=0.5u l=94.248u

* stage 1, 1 mA, gain 0.67
xq1a s1n inp e1p vss npn13G2 Nx=1
xq1b s1p inn e1n vss npn13G2 Nx=1
* The 150 ohm common load drops stage 1's output cm by 0.15 V, so stage 2's base-collector
* junction stays under 0.4 V when both stages are overdriven.
xrc1 vcc c1 vss rppd w=8u l=4.353u
* 210 ohm gives 0.21 V of full swing, within stage 1's own base-collector limit at the top input cm
xrl1a c1 s1n vss rppd w=4u l=2.972u
xrl1b c1 s1p vss rppd w=4u l=2.972u
* Retune the gain (1.40 at tt) on these emitter resistors when the fir's main cursor changes,
* because they move no bias level.
xre1a e1p t1 vss rppd w=4u l=3.065u
xre1b e1n t1 vss rppd w=4u l=3.065u
* 15 fF across the emitters lifts stage 1 a little above 10 GHz against stage 2's roll-off
xce1 e1p e1n cap_cmim w=3.162u l=3.162u
* hv cascode, 320 um at 3.125 uA/um, takes up the input cm range in place of a tail resistor
xmc1 t1 vg m1 vss sg13_hv_nmos w=320u l=0.45u ng=32 ad=92.8p as=92.8p pd=640.6u ps=640.6u
* 100 kohm keeps about 8 uA in the cascode in idle, so its source sits well below its gate
xrb1 m1 vss vss rppd w=0.5u l=196.648u
* tail, 16 x Nx=10 at the diode's 6.25 uA per unit
xt1 m1 ib vss vss npn13G2 Nx=10 m=16

* stage 2, 2 mA, gain 2.1 into five sampler inputs and the wire
xq2a outn s1p e2p vss npn13G2 Nx=2
xq2b outp s1n e2n vss npn13G2 Nx=2
* 26 ohm of common load brings the output cm drop to 0.29 V at tt
xrc2 vcc c2 vss rppd w=8u l=0.532u
* 255 ohm gives 0.51 V of full swing, so the output stays linear to +-250 mV
xrl2a c2 outn vss rppd w=4u l=3.667u
xrl2b c2 outp vss rppd w=4u l=3.667u
* 75 ohm per side sets stage 2's gain with its loads
xre2a e2p t2 vss rppd w=4u l=0.888u
xre2b e2n t2 vss rppd w=4u l=0.888u
* 90 fF across the emitters cancels the output pole
xce2 e2p e2n cap_cmim w=7.746u l=7.746u
* hv cascode, 640 um at 3.125 uA/um
xmc2 t2 vg m2 vss sg13_hv_nmos w=640u l=0.45u ng=64 ad=185.6p as=185.6p pd=1280.6u ps=1280.6u
* idle bleed, as in stage 1
xrb2 m2 vss vss rppd w=0.5u l=196.648u
* tail, 32 x Nx=10
xt2 m2 ib vss vss npn13G2 Nx=10 m=32

.ends cml_amp
