* sdac: signed current DAC for sampler trim and threshold

.subckt sdac_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends sdac_inv

.subckt sdac_nand a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends sdac_nand

* one current-source unit and its switch; m scales both so every unit sees the same drops
.subckt sdac_cell g sw out vdd
xsrc d g vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* A 0.5 um switch keeps an off unit's leakage out of the output. At l = 0.13 um the off units'
* leakage moved the step from code -1 to 0 by 0.6 LSB at ff_hot.
xsw out sw d vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends sdac_cell

.subckt sdac s b0 b1 b2 b3 b4 b5 en outp outn iref vcc vdd vss params: units=16

* decode
xsb s sb vdd vss sdac_inv
xspos sb spos vdd vss sdac_inv
xsneg s sneg vdd vss sdac_inv
xg0 b0 en g0 vdd vss sdac_nand
xg1 b1 en g1 vdd vss sdac_nand
xg2 b2 en g2 vdd vss sdac_nand
xg3 b3 en g3 vdd vss sdac_nand
xg4 b4 en g4 vdd vss sdac_nand
xg5 b5 en g5 vdd vss sdac_nand

* PMOS reference, 16 units, so one unit is iref/16
xref iref iref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=16 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* binary units into the mirror diode
xc0 iref g0 dac vdd sdac_cell m=1
xc1 iref g1 dac vdd sdac_cell m=2
xc2 iref g2 dac vdd sdac_cell m=4
xc3 iref g3 dac vdd sdac_cell m=8
xc4 iref g4 dac vdd sdac_cell m=16
xc5 iref g5 dac vdd sdac_cell m=32

* mirror, 16 x Nx=2 in the diode and units x Nx=2 out; 232 uA of threshold full scale is 7.3 uA
* per Nx=1 unit, 0.80 V at ss_cold, and Nx=2 lowers the diode by 14 mV at -40 C for the cascode's
* headroom. The threshold keeps 1:1. The trims set units=24, 1.5 times their reference, because
* the path's offset at the sampler input spreads further than 63 codes of the 1:1 step reach.
* At units=32 the wider step itself broke the 8 mV residual at ff_hot.
* Each side is one instance. Its mismatch scales the trim's LSB and the threshold's full
* scale by one draw, which the calibration and LMS loops take up.
xdiode dac dac vss vss npn13G2 Nx=2 m=16
xmirror mo dac vss vss npn13G2 Nx=2 m={units}

* floor current, about 1/64 of a unit, on at every code and in idle
* With no current at code 0 the mirror's output and the sign pair's emitters were held only by
* leakage, and the lane's operating point did not converge. The floor keeps them biased and adds
* under 0.02 LSB at the sampler input, on the side the sign bit picks.
xfloor dac iref vdd vdd sg13_lv_pmos w=1u l=16u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* cascode and sign pair
* the cascode holds the mirror under 1.2 V while the sign pair sits near VCC,
* which keeps the sign pair's own Vce under 1.6 V at ff
xqcas st vcm mo vss npn13G2 Nx=8
xqsp outp sp st vss npn13G2 Nx=1
xqsn outn sn st vss npn13G2 Nx=1

* cascode bias, 20 uA
* vcm at 0.53 VCC keeps the mirror under 1.2 V even with no current at ff_hot
* and its Vbc under 0.4 V at full scale at ss_cold; vcl at 0.68 VCC does the same
* for the level-shift pair, whose base swings to VDD
xrv1 vcc vcl vss rppd w=0.5u l=76.7u
xrv2 vcl vcm vss rppd w=0.5u l=35.8u
xrv3 vcm vss vss rppd w=0.5u l=127.1u

* sign level shift
* a CMOS-driven pair needs cascodes, because its emitters sit below VDD and its
* collectors near VCC would break the 1.6 V Vce limit; it stays on in idle so
* the off side keeps its emitter up
xqlp lcp bp le vss npn13G2 Nx=1
xqln lcn bn le vss npn13G2 Nx=1
xqlcp sn vcl lcp vss npn13G2 Nx=1
xqlcn sp vcl lcn vss npn13G2 Nx=1
* base dividers put a low input at 0.72 VDD, so the off side keeps about 0.45 V of Vbe
* A base at vss left it reverse biased at every code, and direct Newton then failed at tt even
* from the DAC's own operating point. The 40 kohm they present costs the on side under 10 mV.
xrbp1 spos bp vss rppd w=0.5u l=283.3u
xrbp2 vdd bp vss rppd w=0.5u l=108u
xrbn1 sneg bn vss rppd w=0.5u l=283.3u
xrbn2 vdd bn vss rppd w=0.5u l=108u
* 16 kohm gives 18 to 37 uA over the corners, and R0 keeps the high level 0.12 V or more
* below VCC for the sign pair's Vbc
* The 8 kohm loads keep 0.15 to 0.3 V of steering, still over 7 Vt at every corner. With more the
* sign pair's off side fell to Vbe 0.12 V at code 0, where only the floor current flows.
xrtl le vss vss rppd w=1u l=61.3u
xr0 vcc top vss rppd w=1u l=25.1u
xrcp top sp vss rppd w=1u l=31.0u
xrcn top sn vss rppd w=1u l=31.0u

.ends sdac
