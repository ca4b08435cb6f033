* cml2cmos: CML to CMOS converter

.subckt cml2cmos inp inn out ib vcc vdd vss

* bias mirror, 12.5 uA per unit
xqd ib ib vss vss npn13G2 Nx=1 m=8
xqt tail ib vss vss npn13G2 Nx=1 m=8
xqsp fps ib vss vss npn13G2 Nx=1 m=4
xqsn fns ib vss vss npn13G2 Nx=1 m=4
xqb pb ib vss vss npn13G2 Nx=1 m=2

* cascodes on the tail and the follower sinks
* In idle the sampler outputs sit at VCC and the emitters follow them up, so 3.3 V nmos
* cascodes hold the mirrors at their gate less one Vgs. Each runs at 10 uA per um.
xmt emit vg tail vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmsp fp vg fps vss sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xmsn fn vg fns vss sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
* 150 kohm bleeds give each cascode a defined Vgs while its mirror is off
xrbt tail vss vss rppd w=0.5u l=295.11u
xrbp fps vss vss rppd w=0.5u l=295.11u
xrbn fns vss vss rppd w=0.5u l=295.11u

* cascode gate reference, 15 uA from VCC into a replica at the cascodes' density
* It stays on in idle. 36.7 kohm puts the mirror collectors near 0.55 V (0.5 V at ss_cold).
xrg1 vcc vg vss rppd w=0.5u l=123.786u
xmg vg vg gx vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xrg2 gx vss vss rppd w=0.5u l=71.93u
xcg vg vss cap_cmim w=25.82u l=25.82u

* input pair, 100 uA, limiting
xq1 cp inp emit vss npn13G2 Nx=1
xq2 cn inn emit vss npn13G2 Nx=1
xrup cp vcc vss rppd w=0.5u l=4.8u
xrun cn vcc vss rppd w=0.5u l=4.8u

* level shift, follower and divider
* The 0.6 divider from the follower keeps the gates under 1.3 V with ib off and leaves them within
* 0.81 to 1.15 V over the corners, because the follower's Vbe offsets vcc between ss and ff.
xqfp vcc cp fp vss npn13G2 Nx=1
xqfn vcc cn fn vss npn13G2 Nx=1
xrfp fp mp vss rppd w=0.5u l=77u
xrfn fn mn vss rppd w=0.5u l=77u
xrdp mp vss vss rppd w=0.5u l=117u
xrdn mn vss vss rppd w=0.5u l=117u
xcfp fp mp cap_cmim w=4.1u l=4.1u
xcfn fn mn cap_cmim w=4.1u l=4.1u

* CMOS bias, 25 uA in, 150 uA to the preamp and 200 uA to each comparator
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xpm nb pb vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xnb nb nb vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnta ta nb vss vss sg13_lv_nmos w=6u l=0.26u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xntb tb nb vss vss sg13_lv_nmos w=8u l=0.26u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xntc tc nb vss vss sg13_lv_nmos w=8u l=0.26u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u

* preamplifier, resistor loads
xna1 an mp ta vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xna2 ap mn ta vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrap ap vdd vss rppd w=0.5u l=5.6u
xran an vdd vss rppd w=0.5u l=5.6u

* comparators, mirror loads, one for each polarity
* A mirror-load output rises more slowly than it falls, by an amount that moves with the
* corner. The two polarities pass through equal buffers that are tied together below, so
* each edge of out comes from a rising and a falling comparator edge at once.
xn1 oa an tb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xn2 ob ap tb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xp1 oa oa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xp2 ob oa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xn5 oc ap tc vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xn6 od an tc vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xp5 oc oc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xp6 od oc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u

* first inverters, switched off in idle with o1 held high and o2 low
* Each has an enable device on both rails, so the two edges slow alike. Holding ob or od
* instead would pass the mirror current through a pair whose gates sit at VDD in idle.
xn3 o1 ob n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xn3s n3 active vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xp3 o1 ob p3 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.319p as=0.319p pd=2.78u ps=2.78u
xp3s p3 idle vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.638p as=0.638p pd=4.98u ps=4.98u
xp3k o1 active vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xn7 o2 od n7 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xn7s n7 active vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xp7 o2 od p7 vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.319p as=0.319p pd=2.78u ps=2.78u
xp7s p7 idle vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.638p as=0.638p pd=4.98u ps=4.98u
xn7k o2 idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* output buffers, out low and its twin high in idle
xn4 out o1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xp4 out o1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.522p as=0.522p pd=4.18u ps=4.18u
xn8 outb o2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xp8 outb o2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.522p as=0.522p pd=4.18u ps=4.18u
* 25 fF on the twin matches the bench's load on out
xcd outb vss cap_cmim w=4.08u l=4.08u

* cross-coupled inverters, weak against the buffers, pull each twin pair to one crossing
xnc1 o2 o1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xpc1 o2 o1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnc2 o1 o2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xpc2 o1 o2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnc3 outb out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpc3 outb out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xnc4 out outb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpc4 out outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* idle detect, ib pulled to vss
* A weak PMOS puts the threshold near 0.4 V so the hot diode voltage still reads as active.
xni idle ib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpi idle ib vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* CMOS bias off in idle
xna active idle vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xpa active idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnkb nb idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* A pull-up on pb would leave xqb at VDD, above the 1.2 V mirror limit at ff. This long nmos
* draws about 2 uA through the pmos diode instead, which holds pb near 1 V or below.
xnkp pb idle vss vss sg13_lv_nmos w=0.15u l=12u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

.ends cml2cmos
