* FIR common parts

* parallel HBT groups, one mismatch draw per instance
* Keep nx at 10 or below. The kit's substrate capacitance is 23 fF - 1.5 fF x Nx, which turns
* negative above Nx = 15 and makes the transient ring until it fails.
.subckt fir_q1 c b e vss params: nx=1
xq c b e vss npn13G2 Nx={nx}
.ends fir_q1

.subckt fir_q2 c b e vss params: nx=1
x1 c b e vss fir_q1 nx={nx}
x2 c b e vss fir_q1 nx={nx}
.ends fir_q2

.subckt fir_q4 c b e vss params: nx=1
x1 c b e vss fir_q2 nx={nx}
x2 c b e vss fir_q2 nx={nx}
.ends fir_q4

.subckt fir_q8 c b e vss params: nx=1
x1 c b e vss fir_q4 nx={nx}
x2 c b e vss fir_q4 nx={nx}
.ends fir_q8

.subckt fir_q16 c b e vss params: nx=1
x1 c b e vss fir_q8 nx={nx}
x2 c b e vss fir_q8 nx={nx}
.ends fir_q16

.subckt fir_q32 c b e vss params: nx=1
x1 c b e vss fir_q16 nx={nx}
x2 c b e vss fir_q16 nx={nx}
.ends fir_q32

* CMOS inverter for the code bits
.subckt fir_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends fir_inv

* mirror line switch
* The pass gate carries the base current of its tails, so w scales with their Nx (0.2 um per unit)
* and every switched line drops the same few tenths of a millivolt.
.subckt fir_switch master line sel selb vdd vss params: w=1u
xmn master sel line vss sg13_lv_nmos w={w} l=0.13u ng=1 ad={w*0.29u} as={w*0.29u} pd={2*(w+0.29u)} ps={2*(w+0.29u)}
xmp master selb line vdd sg13_lv_pmos w={w} l=0.13u ng=1 ad={w*0.29u} as={w*0.29u} pd={2*(w+0.29u)} ps={2*(w+0.29u)}
xmoff line selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends fir_switch

* cascode base, one diode plus 0.52 V
* Holds every switched tail at 0.45 V or more, so its Vbc stays under 0.4 V at ss_cold,
* and keeps an idle tail under 1 V when its slice is off.
.subckt fir_vcas vcas vcc vss
xrtop vcc vcas vss rppd w=1u l=52.26u
xrs vcas vd vss rppd w=1u l=21.13u
xd vd vd vss vss fir_q16 nx=1
xc vcas vss cap_cmim w=20u l=20u
.ends fir_vcas

