* bias and common-mode reference

* 10 uA pmos unit, l=1u keeps the copies within 2 % at 0.3 V of drain headroom
.subckt bias_punit d g vdd
xm d g vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u
.ends bias_punit

* gated 100 uA output: ten units, a series switch and an idle pull-down
.subckt bias_out100 out g enb vdd vss
xsrc mid g vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=10 ad=2.9p as=2.9p pd=20.6u ps=20.6u
* 20 um switch drops under 5 mV at 100 uA
xsw out enb mid vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=5.8p as=5.8p pd=41.2u ps=41.2u
xpd out enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends bias_out100

* 20 uA nmos sink unit, l=2u for output resistance
.subckt bias_nunit d g vss
xm d g vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
.ends bias_nunit

.subckt bias en vcm ibuf ib1 idly iamp is0 is1 is2 is3 is4 ic0 ic1 ic2 ic3 ic4 ick irg it0 it1 it2 it3 it4 ith
+ vcc vdd vss

* ptat core, 10 uA a branch, delta vbe of 8:1 density over 5.4 kohm
xq1 d1 d1 vss vss npn13G2 Nx=1 m=2
xq2 pa d1 e2 vss npn13G2 Nx=1 m=16
xr1 e2 vss vss rppd w=1u l=20.55u
xmp1 pa pa vdd bias_punit
xmp2 d1 pa vdd bias_punit

* start-up
* It senses the core current rather than a vbe, because the core can rest in a sub-threshold
* state where d1 already sits near 0.5 V. A copy of the core current beats a 1 uA sink once
* the core runs, and the inverter then releases pa.
xmss ss pa vdd bias_punit
xmsk ss vdd vss vss sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmsip st ss vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmsin st ss vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* The pull sits on an nmos diode, so it starts the core only once vdd nears two nmos thresholds
* (1.03 V at ss_cold in a 5 us ramp). Started lower, the core ran short of headroom with xmp2 in
* triode and xq2 at Vbc 0.45 V. On a 100 us ramp the diode's subthreshold current still starts
* the core near 0.77 V at ss_cold.
xms1 pa st sd vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmsd sd sd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* ctat current, vbe of xq5 over 72 kohm
* The resistor load on xq5 and the diode on xm7 leave n5 as the loop's only slow node,
* so the 9.6 pF there sets a dominant pole near 200 kHz. The cell starts by itself.
xrk vdd k5 vss rppd w=0.5u l=19.19u
xq5 k5 n5 vss vss npn13G2 Nx=1 m=4
xr5 n5 vss vss rppd w=0.5u l=139.85u
* l=4u raises the gate voltage on k5, which holds xq5's Vbc near 0.31 V at fast cold mos
xm7 pc k5 vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmpd pc pc vdd bias_punit
xm6 n5 pc vdd bias_punit
xcn5 n5 vss cap_cmim w=80u l=80u

* enable
xinp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xinn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* gate node of the gated outputs, a third core branch into its own diode
* A gated source takes up gate charge as its switch opens and it leaves saturation. On pa that
* charge cut ick by half 2 ns after en fell and held it over 5 % low for 0.6 us, so the gated
* sources hang on pg instead. xq3 copies xq2 at the same Vce, since pg sits one diode below vdd.
xq3 pg d1 e3 vss npn13G2 Nx=1 m=16
xr3 e3 vss vss rppd w=1u l=20.55u
xmpg pg pg vdd bias_punit

* gate capacitance kept on pa
* Without the gated sources' gates on pa, xq2's Vbc rose by 25 to 55 mV while vdd ramps in,
* past 0.4 V at tt and ss. This gate area stands in for theirs.
xcpa vdd pa vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=134 ad=2.9p as=2.9p pd=20.6u ps=20.6u

* ptat 100 uA outputs, gated
xoibuf ibuf pg enb vdd vss bias_out100
xoib1 ib1 pg enb vdd vss bias_out100
xoidly idly pg enb vdd vss bias_out100
xois0 is0 pg enb vdd vss bias_out100
xois1 is1 pg enb vdd vss bias_out100
xois2 is2 pg enb vdd vss bias_out100
xois3 is3 pg enb vdd vss bias_out100
xois4 is4 pg enb vdd vss bias_out100
xoic0 ic0 pg enb vdd vss bias_out100
xoic1 ic1 pg enb vdd vss bias_out100
xoic2 ic2 pg enb vdd vss bias_out100
xoic3 ic3 pg enb vdd vss bias_out100
xoic4 ic4 pg enb vdd vss bias_out100

* clock path output, never idled
* Its switch is held on so it drops the same as the gated outputs.
xoick ick pa vss vdd vss bias_out100

* amplifier output, 100 uA nearly flat in temperature
* The amplifier needs a nearly fixed I x R so its swing and headroom hold at both ends of the
* range. 4.3 ptat units and 5 ctat units rise 700 ppm/K, which was set against a tail mirror of
* ratio 60; with the present ratio of 30 the amplifier's I x R rises 5 to 8 % from -40 to 105 C.
xoamp_p mamp pg vdd vdd sg13_lv_pmos w=10.75u l=1u ng=2 m=4 ad=3.12p as=3.12p pd=22.1u ps=22.1u
xoamp_c mamp pc vdd vdd sg13_lv_pmos w=6.29u l=1u ng=2 m=8 ad=1.82p as=1.82p pd=13.2u ps=13.2u
xoamp_sw iamp enb mamp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=5.8p as=5.8p pd=41.2u ps=41.2u
xoamp_pd iamp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* dac reference sinks, ptat, always on
xmn0f n0 pa vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u
xmn0 n0 n0 vss bias_nunit
xmnrg irg n0 vss bias_nunit
xmnt0 it0 n0 vss bias_nunit
xmnt1 it1 n0 vss bias_nunit
xmnt2 it2 n0 vss bias_nunit
xmnt3 it3 n0 vss bias_nunit
xmnt4 it4 n0 vss bias_nunit
xmnth1 ith n0 vss bias_nunit
xmnth2 ith n0 vss bias_nunit
xmnth3 ith n0 vss bias_nunit
xmnth4 ith n0 vss bias_nunit
xmnth5 ith n0 vss bias_nunit
xmnth6 ith n0 vss bias_nunit

* vcm reference, vcc minus 21 uA over 37.7 kohm, flat in temperature
* 3.3 V nmos sinks hold vref and the amplifier tail whatever the order in which the supplies
* come up, which no hbt mirror does under 1.2 V of vce.
xmz_p nz pa vdd vdd sg13_lv_pmos w=5.54u l=1u ng=2 m=1 ad=1.61p as=1.61p pd=11.7u ps=11.7u
xmz_c nz pc vdd vdd sg13_lv_pmos w=6.82u l=1u ng=2 m=2 ad=1.98p as=1.98p pd=14.2u ps=14.2u
xnzd nz nz vss vss sg13_hv_nmos w=160u l=4u ng=8 ad=46.4p as=46.4p pd=320.6u ps=320.6u
xnz vref nz vss vss sg13_hv_nmos w=160u l=4u ng=8 ad=46.4p as=46.4p pd=320.6u ps=320.6u
xrtop vcc vref vss rppd w=1u l=145.4u
xcref vref vcc cap_cmim w=26u l=26u

* vcm amplifier tail, one ptat and one ctat unit
* The ctat unit runs the amplifier before the start-up releases the ptat core near 1 V of vdd at
* ss_cold. With a ptat tail alone VCM settled 0.8 us later at ss_cold with the supplies high.
xmt nt pa vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1 ad=2.9p as=2.9p pd=20.6u ps=20.6u
xmtc nt pc vdd bias_punit
xntd nt nt vss vss sg13_hv_nmos w=160u l=4u ng=8 ad=46.4p as=46.4p pd=320.6u ps=320.6u
xnt tl nt vss vss sg13_hv_nmos w=160u l=4u ng=8 ad=46.4p as=46.4p pd=320.6u ps=320.6u

* vcm amplifier
* A 3.3 V nmos pair lets the pass gate swing far below vref while vcm is still low at power-up,
* where an hbt pair would forward-bias its base-collector junction. 10 kohm of source
* degeneration keeps the miller capacitor small.
xma g vref sa vss sg13_hv_nmos w=40u l=1u ng=4 ad=11.6p as=11.6p pd=80.6u ps=80.6u
xmb gb vcm sb vss sg13_hv_nmos w=40u l=1u ng=4 ad=11.6p as=11.6p pd=80.6u ps=80.6u
xrsa sa tl vss rppd w=0.5u l=19.19u
xrsb sb tl vss rppd w=0.5u l=19.19u
xml1 gb gb vcc vcc sg13_hv_pmos w=400u l=0.5u ng=40 ad=116p as=116p pd=800.6u ps=800.6u
xml2 g gb vcc vcc sg13_hv_pmos w=400u l=0.5u ng=40 ad=116p as=116p pd=800.6u ps=800.6u

* pass device, ten times the load so it idles at 100 uA into the bleed
* It sources 27 to 34 mA while the 200 nF of host coupling charges at power-up.
xmpass vcm g vcc vcc sg13_hv_pmos w=4000u l=0.5u ng=400 ad=1160p as=1160p pd=8006u ps=8006u
xrbleed vcm vss vss rppd w=1u l=65.51u
xcc2 g vcm cap_cmim w=40u l=40u

.ends bias
