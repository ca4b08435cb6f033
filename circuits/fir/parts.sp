* FIR common parts

* mirror diode, 16 x Nx=1 as one instance
* Parallel HBTs are one instance with m throughout. Nx stays at 10 or below, because the kit's
* substrate capacitance is 23 fF - 1.5 fF x Nx and turns negative above Nx = 15.
.subckt fir_diode c b e vss
xq c b e vss npn13G2 Nx=1 m=16
.ends fir_diode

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

* park an unselected line at an eighth of VDD
* A line pulled to vss left its tails at a Vbe of microvolts, where npn13G2 fails Newton. A fifth of
* VDD let the parked tails move the FIR's DC gain at b1 = 63 by 3 % at ff_hot. The divider draws
* 6 uA only while its line is unselected.
xmup up sel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xrup up line vss rppd w=0.5u l=344.341u
xmoff line selb down vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xrdown down vss vss rppd w=0.5u l=48.955u
.ends fir_switch

* cascode base, one diode plus 0.52 V
* Holds every cascoded tail at 0.45 V or more, so its Vbc stays under 0.4 V at ss_cold, and
* keeps a tail that is off, or idle, near 1.05 V at ff_hot.
.subckt fir_vcas vcas vcc vss
xrtop vcc vcas vss rppd w=1u l=52.26u
xrs vcas vd vss rppd w=1u l=21.13u
xd vd vd vss vss fir_diode
xc vcas vss cap_cmim w=20u l=20u
.ends fir_vcas

