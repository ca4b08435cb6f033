* FIR delay cells

* degenerated pair, non-inverting
.subckt fir_pair inp inn outp outn tail vss params: re=1k nx=1
xqa outn inp ea vss npn13G2 Nx={nx}
xqb outp inn eb vss npn13G2 Nx={nx}
xrea ea tail vss rppd w=1u l={(re-70)/257*1u}
xreb eb tail vss rppd w=1u l={(re-70)/257*1u}
.ends fir_pair

* trim slices, a pair behind a switched and cascoded tail of 1, 2, 4 or 8 units of Nx=8
.subckt fir_slice1 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re}
xc t vcas c vss npn13G2 Nx=8
xt c line vss vss npn13G2 Nx=8
.ends fir_slice1

.subckt fir_slice2 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re}
xc t vcas c vss npn13G2 Nx=8 m=2
xt c line vss vss npn13G2 Nx=8 m=2
.ends fir_slice2

.subckt fir_slice4 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re}
xc t vcas c vss npn13G2 Nx=8 m=4
xt c line vss vss npn13G2 Nx=8 m=4
.ends fir_slice4

.subckt fir_slice8 inp inn outp outn line vcas vss params: re=1k
xp inp inn outp outn t vss fir_pair re={re}
xc t vcas c vss npn13G2 Nx=8 m=8
xt c line vss vss npn13G2 Nx=8 m=8
.ends fir_slice8

* load, 533 ohm a side, 293 ohm common for a 0.42 V drop
.subckt fir_load outp outn vcc vss
xrp top outp vss rppd w=2u l=3.875u
xrn top outn vss rppd w=2u l=3.875u
xrc vcc top vss rppd w=2u l=2.008u
.ends fir_load

* first cell, one pair on 15 units of 50 uA
.subckt fir_cell1 inp inn outp outn bias vcc vss
xp inp inn outp outn t vss fir_pair re=480
* series resistor keeps the tail under 1.2 V at ff_hot
xrt t c vss rppd w=2u l=2.32u
xt c bias vss vss npn13G2 Nx=8 m=15
xl outp outn vcc vss fir_load
* extra capacitance on cell 1, which only the slower codes pass through, widens the trim range
xcd outp outn cap_cmim w=4.2u l=4.2u
.ends fir_cell1

* trimmed cell, slow input from the previous node and fast input from the one before
* Each code bit moves its slice's current from the fast pair to the slow one, so the
* current and the linear range stay the same at every code.
.subckt fir_cell inp inn fastp fastn outp outn fast0 fast1 fast2 fast3 slow0 slow1 slow2 slow3 vcas vcc vss
xf0 fastp fastn outp outn fast0 vcas vss fir_slice1 re=7200
xf1 fastp fastn outp outn fast1 vcas vss fir_slice2 re=3600
xf2 fastp fastn outp outn fast2 vcas vss fir_slice4 re=1800
xf3 fastp fastn outp outn fast3 vcas vss fir_slice8 re=900
xs0 inp inn outp outn slow0 vcas vss fir_slice1 re=7200
xs1 inp inn outp outn slow1 vcas vss fir_slice2 re=3600
xs2 inp inn outp outn slow2 vcas vss fir_slice4 re=1800
xs3 inp inn outp outn slow3 vcas vss fir_slice8 re=900
xl outp outn vcc vss fir_load
.ends fir_cell
