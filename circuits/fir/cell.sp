* FIR delay cells

* degenerated pair, non-inverting
.subckt fir_pair inp inn outp outn tail vss params: re=1k nx=1
xqa outn inp ea vss npn13G2 Nx={nx}
xqb outp inn eb vss npn13G2 Nx={nx}
xrea ea tail vss rppd w=1u l={(re-70)/257*1u}
xreb eb tail vss rppd w=1u l={(re-70)/257*1u}
.ends fir_pair

* plain stage, 0.75 mA with 0.6 V of degeneration and gain 0.96
* Its own devices set a pole near 12 ps, and 2 fF across the outputs brings it to the 15 ps that
* spreads the trim over 75 to 140 ps. The degeneration keeps the seven stages within 3 % of
* linear at 400 mV in at ss_cold.
.subckt fir_stage inp inn outp outn bias vcas vcc vss
xp inp inn outp outn t vss fir_pair re=800
xc t vcas c vss npn13G2 Nx=10 m=12
xt c bias vss vss npn13G2 Nx=10 m=12
xrp vcc outp vss rppd w=1u l=3.075u
xrn vcc outn vss rppd w=1u l=3.075u
xcd outp outn cap_cmim w=1.15u l=1.15u
.ends fir_stage

* trim slices, a pair behind a switched and cascoded tail of 1, 2, 4 or 8 units of 100 uA
.subckt fir_slice1 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re}
xc t vcas c vss npn13G2 Nx=8 m=2
xt c line vss vss npn13G2 Nx=8 m=2
.ends fir_slice1

.subckt fir_slice2 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re}
xc t vcas c vss npn13G2 Nx=8 m=4
xt c line vss vss npn13G2 Nx=8 m=4
.ends fir_slice2

.subckt fir_slice4 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re}
xc t vcas c vss npn13G2 Nx=8 m=8
xt c line vss vss npn13G2 Nx=8 m=8
.ends fir_slice4

.subckt fir_slice8 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re}
xc t vcas c vss npn13G2 Nx=8 m=16
xt c line vss vss npn13G2 Nx=8 m=16
.ends fir_slice8

* load, 200 ohm a side, 180 ohm common for a 0.42 V drop
* The delayed tap's inputs load this node with about 70 fF, so the load is low and the cell
* runs on 1.5 mA.
.subckt fir_load outp outn vcc vss
xrp top outp vss rppd w=2u l=1.277u
xrn top outn vss rppd w=2u l=1.277u
xrc vcc top vss rppd w=2u l=1.122u
.ends fir_load

* interpolating cell, slow input from the end of the chain and fast input from further up
* Each code bit moves its slice's current from the fast pair to the slow one, so the
* current and the linear range stay the same at every code.
.subckt fir_cell inp inn fastp fastn outp outn fast0 fast1 fast2 fast3 slow0 slow1 slow2 slow3 vcas vcc vss
xf0 fastp fastn outp outn fast0 vcas vss fir_slice1 re=2500
xf1 fastp fastn outp outn fast1 vcas vss fir_slice2 re=1250
xf2 fastp fastn outp outn fast2 vcas vss fir_slice4 re=625
xf3 fastp fastn outp outn fast3 vcas vss fir_slice8 re=312.5
xs0 inp inn outp outn slow0 vcas vss fir_slice1 re=2500
xs1 inp inn outp outn slow1 vcas vss fir_slice2 re=1250
xs2 inp inn outp outn slow2 vcas vss fir_slice4 re=625
xs3 inp inn outp outn slow3 vcas vss fir_slice8 re=312.5
xl outp outn vcc vss fir_load
.ends fir_cell
