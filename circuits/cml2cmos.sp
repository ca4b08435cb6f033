* cml2cmos: CML to CMOS converter

.subckt cml2cmos inp inn out ib vcc vdd vss

* bias mirror, 12.5 uA per unit
xqd ib ib vss vss npn13G2 Nx=1 m=8
xqt tail ib vss vss npn13G2 Nx=1 m=8
xqsp fps ib vss vss npn13G2 Nx=1 m=4
xqsn fns ib vss vss npn13G2 Nx=1 m=4
xqb pb ib vss vss npn13G2 Nx=1 m=2

* input pair, 100 uA, limiting
* The tail resistor drops about 0.75 V, so the tail keeps Vce under 1.2 V at the top of the input range.
xq1 cp inp emit vss npn13G2 Nx=1
xq2 cn inn emit vss npn13G2 Nx=1
xrt emit tail vss rppd w=0.5u l=14u
xrup cp vcc vss rppd w=0.5u l=4.8u
xrun cn vcc vss rppd w=0.5u l=4.8u

* level shift, follower and divider
* The 0.6 divider from the follower keeps the gates under 1.3 V with ib off and leaves them within
* 0.81 to 1.15 V over the corners, because the follower's Vbe offsets vcc between ss and ff.
xqfp vcc cp fp vss npn13G2 Nx=1
xqfn vcc cn fn vss npn13G2 Nx=1
* 14 kohm drops 0.7 V of the follower's 50 uA, so the sinks keep Vce under 1.2 V
xrsp fp fps vss rppd w=0.5u l=27.29u
xrsn fn fns vss rppd w=0.5u l=27.29u
xrfp fp mp vss rppd w=0.5u l=77u
xrfn fn mn vss rppd w=0.5u l=77u
xrdp mp vss vss rppd w=0.5u l=117u
xrdn mn vss vss rppd w=0.5u l=117u
xcfp fp mp cap_cmim w=4.1u l=4.1u
xcfn fn mn cap_cmim w=4.1u l=4.1u

* CMOS bias, 25 uA in, 150 and 200 uA tails
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xpm nb pb vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xnb nb nb vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnta ta nb vss vss sg13_lv_nmos w=6u l=0.26u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xntb tb nb vss vss sg13_lv_nmos w=8u l=0.26u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u

* preamplifier, resistor loads
xna1 an mp ta vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xna2 ap mn ta vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrap ap vdd vss rppd w=0.5u l=5.6u
xran an vdd vss rppd w=0.5u l=5.6u

* comparator, mirror load
xn1 oa an tb vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xn2 ob ap tb vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xp1 oa oa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xp2 ob oa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u

* output buffer, gated low in idle
xn3 o1 ob n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xn3b n3 active vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp3 o1 ob vdd vdd sg13_lv_pmos w=1.24u l=0.13u ng=1 ad=0.3596p as=0.3596p pd=3.06u ps=3.06u
xp3b o1 active vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xn4 out o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp4 out o1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* idle detect, ib pulled to vss
* A weak PMOS puts the threshold near 0.4 V so the hot diode voltage still reads as active.
xni idle ib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpi idle ib vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* CMOS bias off in idle
xna active idle vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xpa active idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpkb pb active vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnkb nb idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

.ends cml2cmos
