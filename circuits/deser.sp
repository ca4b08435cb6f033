* deser: static 1:10 deserialiser

* minimum-length logic, drain areas from the width
.subckt deser_inv a y vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends deser_inv

.subckt deser_nand2 a b y vdd vss wn=0.6u wp=0.6u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends deser_nand2

* y = not (a and b and (c or d))
.subckt deser_oai211 a b c d y vdd vss
* three in series, sized to drive the word load buffer
xna y a m1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xnb m1 b m2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xnc m2 c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xnd m2 d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
* series pair twice the single pull-ups
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpc n c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpd y d n vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends deser_oai211

* y = not ((a or b) and c)
.subckt deser_oai21 a b c y vdd vss
* r5 reaches y through one wide device, so the ring closes inside a clk period at ss_cold
xnc y c m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xna m a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xnb m b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xpc y c vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
xpa n a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
xpb y b n vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
.ends deser_oai21

* storage latch, open while g is high, y = not d
* The keeper is long and narrow, so the pass gate overdrives it at ss_cold while it still
* sources microamps against the nanoamps that the closed gate leaks at ff_hot.
.subckt deser_store d g gb x y vdd vss
* pass gate and inverter
xtn d g x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtp d gb x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xn y x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xp y x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
* weak keeper
xkn x y vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xkp x y vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
.ends deser_store

* register latch, open while g is high, y = not d
* The feedback is switched off while the latch is open, so a write never fights it.
.subckt deser_latch d g gb x y vdd vss wn=0.3u wp=0.6u tn=0.45u tp=0.6u tl=0.13u
* pass gate, by default wider than the storage latch's, for the 2.5 GHz clock
xtn d g x vss sg13_lv_nmos w={tn} l={tl} ng=1 ad={tn*0.29u} as={tn*0.29u} pd={2*(tn+0.29u)} ps={2*(tn+0.29u)}
xtp d gb x vdd sg13_lv_pmos w={tp} l={tl} ng=1 ad={tp*0.29u} as={tp*0.29u} pd={2*(tp+0.29u)} ps={2*(tp+0.29u)}
xn y x vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xp y x vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
* minimum clocked feedback
xfp1 fp y vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xfp2 x g fp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xfn2 x gb fn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xfn1 fn y vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
.ends deser_latch

* register on the falling edge of g, q = d and qb = not d, m = not d from the master
.subckt deser_flop d g gb m q qb vdd vss wn=0.3u wp=0.6u tn=0.45u tp=0.6u tl=0.13u
* master inverter drives the slave's pass gate and its output inverter
xmaster d g gb xm m vdd vss deser_latch wn=0.45u wp=0.9u tn={tn} tp={tp} tl={tl}
xslave m gb g qb q vdd vss deser_latch wn={wn} wp={wp}
.ends deser_flop

* falling-edge latch behind an inverter, for d2
* The inverter's delay on the data moves with the corner as the clock stages do, which brings
* d2's capture back toward the middle of its bit. The latch's output then follows the data.
.subckt deser_delayed_latch d g gb x y vdd vss
xdelay d db vdd vss deser_inv
xlatch db g gb x y vdd vss deser_latch
.ends deser_delayed_latch

* nine slot latches and ten word latches
* Bit 9 has no slot. Its word latch reads hw, the inverse of h, while the front register still
* holds the bit.
.subckt deser_slots h hw p0 p1 p2 p3 p4 p5 p6 p7 p8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ w wb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss
xs0 h p0 pb0 sx0 sy0 vdd vss deser_store
xs1 h p1 pb1 sx1 sy1 vdd vss deser_store
xs2 h p2 pb2 sx2 sy2 vdd vss deser_store
xs3 h p3 pb3 sx3 sy3 vdd vss deser_store
xs4 h p4 pb4 sx4 sy4 vdd vss deser_store
xs5 h p5 pb5 sx5 sy5 vdd vss deser_store
xs6 h p6 pb6 sx6 sy6 vdd vss deser_store
xs7 h p7 pb7 sx7 sy7 vdd vss deser_store
xs8 h p8 pb8 sx8 sy8 vdd vss deser_store
xw0 sy0 w wb wx0 q0 vdd vss deser_store
xw1 sy1 w wb wx1 q1 vdd vss deser_store
xw2 sy2 w wb wx2 q2 vdd vss deser_store
xw3 sy3 w wb wx3 q3 vdd vss deser_store
xw4 sy4 w wb wx4 q4 vdd vss deser_store
xw5 sy5 w wb wx5 q5 vdd vss deser_store
xw6 sy6 w wb wx6 q6 vdd vss deser_store
xw7 sy7 w wb wx7 q7 vdd vss deser_store
xw8 sy8 w wb wx8 q8 vdd vss deser_store
xw9 hw w wb wx9 q9 vdd vss deser_store
.ends deser_slots

* stream captured on the rising edge of ck
.subckt deser_rise d ck ckb p0 p1 p2 p3 p4 p5 p6 p7 p8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ w wb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss
* slave inverter drives nine slots
* The master's pass gate is narrow and long. Its delay on the data moves with the corner as the
* four clock stages do, which brings capture back toward the middle of the data window, and
* rising and falling data flip the master within a few picoseconds of each other.
xfront d ckb ck hm h hx vdd vss deser_flop wn=0.6u wp=1.2u tn=0.15u tp=0.3u tl=0.26u
xinvert h hw vdd vss deser_inv
xslots h hw p0 p1 p2 p3 p4 p5 p6 p7 p8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ w wb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss deser_slots
.ends deser_rise

* stream captured on the falling edge of ck
* One latch does the work of a register here. It holds from the falling edge to the next rising
* edge, and every slot closes inside that half cycle.
.subckt deser_fall d ck ckb p0 p1 p2 p3 p4 p5 p6 p7 p8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ w wb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss
xfront d ck ckb x hw vdd vss deser_latch
* drives nine slots
xdrive hw h vdd vss deser_inv wn=0.6u wp=1.2u
xslots h hw p0 p1 p2 p3 p4 p5 p6 p7 p8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ w wb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss deser_slots
.ends deser_fall

* d2, captured on the falling edge of ck behind the delayed latch
* The latch drives the slots itself, so h settles later after ck rises than in the other
* streams, and the inverse for word latch 9 a stage after that.
.subckt deser_fall_delayed d ck ckb p0 p1 p2 p3 p4 p5 p6 p7 p8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ w wb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss
xfront d ck ckb x h vdd vss deser_delayed_latch
xinvert h hw vdd vss deser_inv
xslots h hw p0 p1 p2 p3 p4 p5 p6 p7 p8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ w wb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss deser_slots
.ends deser_fall_delayed

.subckt deser d0 d1 d2 d3 e0 clk en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 qe8 qe9 wclk vdd vss

* clock input, one small inverter
* The clock converter's output stage is sized for about 25 fF in all, so clk sees one small
* inverter and the clock drivers hang behind it.
xclkin clk clkb vdd vss deser_inv wn=1u wp=2u
xclkbuf clkb clkr vdd vss deser_inv wn=2u wp=4u

* data clock, low while en is low
* Each of ck and ckb drives about 12 fF of pass and feedback gates, which the gate must swing
* fully in a half period at ss_cold.
xgate clkr en ckb vdd vss deser_nand2 wn=4u wp=4u
xck ckb ck vdd vss deser_inv wn=2u wp=4u

* divider clock, never stopped
* drives five registers and the word load gate, full swing at ss_cold
xdivb clkr ckdb vdd vss deser_inv wn=2u wp=4u
xdiv ckdb ckd vdd vss deser_inv wn=2u wp=4u

* divide by ten, five-stage twisted ring on the falling edge of clk
* Stage 1 takes not ((rb1 or r4) and r5) in place of rb5, so each of the 32 states joins the
* ten-state cycle within ten clk cycles and the divider needs no reset.
xfix rb1 r4 r5 j1 vdd vss deser_oai21
* slave inverters drive the decoders and the ring's next stage
xr1 j1 ckd ckdb rm1 r1 rx1 vdd vss deser_flop wn=0.6u wp=1.2u
xr2 r1 ckd ckdb rm2 r2 rx2 vdd vss deser_flop wn=0.6u wp=1.2u
xr3 r2 ckd ckdb rm3 r3 rx3 vdd vss deser_flop wn=0.6u wp=1.2u
xr4 r3 ckd ckdb rm4 r4 rx4 vdd vss deser_flop wn=0.6u wp=1.2u
xr5 r4 ckd ckdb rm5 r5 rx5 vdd vss deser_flop wn=0.6u wp=1.2u
xrb1 r1 rb1 vdd vss deser_inv
xrb2 r2 rb2 vdd vss deser_inv
xrb3 r3 rb3 vdd vss deser_inv
xrb4 r4 rb4 vdd vss deser_inv
xrb5 r5 rb5 vdd vss deser_inv
* copy of r5 for the decoder and the word load, which keeps r5 light for the ring
xr5w rb5 r5w vdd vss deser_inv

* word clock, rising as the ring enters state 0
* Driving wclk from r5w instead left the ring's first four cycles irregular at ss_cold.
xwclk1 rb5 wck1 vdd vss deser_inv
* drives the logic's clock input and its wire
xwclk2 wck1 wclk vdd vss deser_inv wn=1u wp=2u

* slot enables, one per state
xdec0 rb1 rb5 pb0 vdd vss deser_nand2
xdec1 r1 rb2 pb1 vdd vss deser_nand2
xdec2 r2 rb3 pb2 vdd vss deser_nand2
xdec3 r3 rb4 pb3 vdd vss deser_nand2
xdec4 r4 rb5 pb4 vdd vss deser_nand2
xdec5 r1 r5w pb5 vdd vss deser_nand2
xdec6 rb1 r2 pb6 vdd vss deser_nand2
xdec7 rb2 r3 pb7 vdd vss deser_nand2
xdec8 rb3 r4 pb8 vdd vss deser_nand2
* each enable drives five slot pass gates
xen0 pb0 p0 vdd vss deser_inv wn=0.45u wp=0.9u
xen1 pb1 p1 vdd vss deser_inv wn=0.45u wp=0.9u
xen2 pb2 p2 vdd vss deser_inv wn=0.45u wp=0.9u
xen3 pb3 p3 vdd vss deser_inv wn=0.45u wp=0.9u
xen4 pb4 p4 vdd vss deser_inv wn=0.45u wp=0.9u
xen5 pb5 p5 vdd vss deser_inv wn=0.45u wp=0.9u
xen6 pb6 p6 vdd vss deser_inv wn=0.45u wp=0.9u
xen7 pb7 p7 vdd vss deser_inv wn=0.45u wp=0.9u
xen8 pb8 p8 vdd vss deser_inv wn=0.45u wp=0.9u

* word load from the start of state 9 until the falling edge of clk
* rn5, the ring's next r5, stays high until clk rises in state 9 and is low after, so the load
* spans the first low and the high half of state 9 and ends a few gates after clk falls. Slot 0
* opens only after the ring has moved and the decoder has followed, so word latch 0 keeps the
* old slot 0.
xnext5 rm5 rn5 vdd vss deser_inv
xword rb4 r5w ckd rn5 wload vdd vss deser_oai211
* taper to the fifty word pass gates on w and on wb
xwordp wload wpre vdd vss deser_inv wn=1u wp=2u
xwordn wpre wb vdd vss deser_inv wn=3u wp=6u
xwordd wb w vdd vss deser_inv wn=2u wp=4u

* streams
xs0 d0 ck ckb p0 p1 p2 p3 p4 p5 p6 p7 p8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ w wb q0 q4 q8 q12 q16 q20 q24 q28 q32 q36 vdd vss deser_rise
xs1 d1 ck ckb p0 p1 p2 p3 p4 p5 p6 p7 p8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ w wb q1 q5 q9 q13 q17 q21 q25 q29 q33 q37 vdd vss deser_rise
xs2 d2 ck ckb p0 p1 p2 p3 p4 p5 p6 p7 p8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ w wb q2 q6 q10 q14 q18 q22 q26 q30 q34 q38 vdd vss deser_fall_delayed
xs3 d3 ck ckb p0 p1 p2 p3 p4 p5 p6 p7 p8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ w wb q3 q7 q11 q15 q19 q23 q27 q31 q35 q39 vdd vss deser_fall
xse e0 ck ckb p0 p1 p2 p3 p4 p5 p6 p7 p8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ w wb qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 qe8 qe9 vdd vss deser_rise

.ends deser
