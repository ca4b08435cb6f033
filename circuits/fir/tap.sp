* FIR delayed tap

* signal slice, tail of Nx=4 units (25 uA each), one instance with m at the slice weight
.subckt fir_tap_slice1 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re}
xc t vcas c vss npn13G2 Nx=4
xt c line vss vss npn13G2 Nx=4
.ends fir_tap_slice1
.subckt fir_tap_slice2 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re}
xc t vcas c vss npn13G2 Nx=4 m=2
xt c line vss vss npn13G2 Nx=4 m=2
.ends fir_tap_slice2
.subckt fir_tap_slice4 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re}
xc t vcas c vss npn13G2 Nx=4 m=4
xt c line vss vss npn13G2 Nx=4 m=4
.ends fir_tap_slice4
.subckt fir_tap_slice8 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re}
xc t vcas c vss npn13G2 Nx=8 m=4
xt c line vss vss npn13G2 Nx=4 m=8
.ends fir_tap_slice8
.subckt fir_tap_slice16 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re}
xc t vcas c vss npn13G2 Nx=8 m=8
xt c line vss vss npn13G2 Nx=4 m=16
.ends fir_tap_slice16
.subckt fir_tap_slice32 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re} nx=2
xc t vcas c vss npn13G2 Nx=8 m=16
xt c line vss vss npn13G2 Nx=4 m=32
.ends fir_tap_slice32

* delayed tap, 63 units of 25 uA with 0.175 V of degeneration at every code
* Outputs are crossed so the tap subtracts. A slice that is off sends its current
* into the dump pair, which loads both outputs equally, so the output CM holds at every code.
.subckt fir_tap1 inp inn outp outn sig0 sig1 sig2 sig3 sig4 sig5 dump0 dump1 dump2 dump3 dump4 dump5 vcas vcc vss
xs0 inp inn outn outp sig0 vcas vss fir_tap_slice1 re=7000
xs1 inp inn outn outp sig1 vcas vss fir_tap_slice2 re=3500
xs2 inp inn outn outp sig2 vcas vss fir_tap_slice4 re=1750
xs3 inp inn outn outp sig3 vcas vss fir_tap_slice8 re=875
xs4 inp inn outn outp sig4 vcas vss fir_tap_slice16 re=437.5
xs5 inp inn outn outp sig5 vcas vss fir_tap_slice32 re=218.75

* dump tails share one cascode, whose emitter holds an idle tail near 1 V
xd0 dc dump0 vss vss npn13G2 Nx=4
xd1 dc dump1 vss vss npn13G2 Nx=8
xd2 dc dump2 vss vss npn13G2 Nx=8 m=2
xd3 dc dump3 vss vss npn13G2 Nx=8 m=4
xd4 dc dump4 vss vss npn13G2 Nx=8 m=8
xd5 dc dump5 vss vss npn13G2 Nx=8 m=16
xdc td vcas dc vss npn13G2 Nx=8 m=32

* cancel the slices' base-collector coupling from the output back into the chain
* Without it the main signal on the output reached n4 and notched the delayed path near 6 GHz.
* 11.8 fF, set by simulation, where the interpolating cell's response into n4 is a clean pole.
xcxp inp outn cap_cmim w=2.8u l=2.8u
xcxn inn outp cap_cmim w=2.8u l=2.8u

* dump pair, bases at the input's CM, 254 ohm a side against its own mismatch
xrmp inp vmid vss rppd w=1u l=38.64u
xrmn inn vmid vss rppd w=1u l=38.64u
xqdp outp vmid edp vss npn13G2 Nx=1 m=2
xqdn outn vmid edn vss npn13G2 Nx=1 m=2
xredp edp td vss rppd w=2u l=1.704u
xredn edn td vss rppd w=2u l=1.704u
.ends fir_tap1
