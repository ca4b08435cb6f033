* deser: 1:10 deserialiser for four data streams and one error stream

* TSPC register, inverting, captures on the rising edge of ck
* The series PMOS set the setup time for falling data. The small n3 limits how far late rising
* data can pull node a while ck is high, which sets the hold time.
.subckt deser_tspc d ck qb vdd vss
xp1 n1 d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xp2 a ck n1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xn3 a d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xp4 b ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xn5 b a n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xn6 n2 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xp7 qb b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xn8 qb ck n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xn9 n3 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
.ends deser_tspc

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

* slot pulse: high while ck and both state literals are high
.subckt deser_pulse ck a b p pb vdd vss
xna pb ck m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xnb m1 a m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xnc m2 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xpa pb ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpb pb a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpc pb b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xni p pb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xpi p pb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
.ends deser_pulse

* one bit: transmission gate into a slot node, then a clocked inverter as word latch
* Both nodes are dynamic. The slot holds for at most one word and the word for one wclk period.
* The latch's clocked devices have equal widths so their feedthrough cancels on the held output.
.subckt deser_bit h p pb w wb q vdd vss
xtn h p slot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtp h pb slot vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xp1 m1 slot vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xp2 q wb m1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
xn2 q w m2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
xn1 m2 slot vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
.ends deser_bit

* one stream: front register, one rising-edge register, ten slots
* The second register puts d2 and d3 (front register on the falling edge) on the rising edge,
* and delays d0, d1 and e0 by one cycle, so all five streams reach the slots in the same cycle.
.subckt deser_stream d ckf ck p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9
+ w wb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss
xfront d ckf f vdd vss deser_tspc
xalign f ck g vdd vss deser_tspc
xdrive g h vdd vss deser_inv wn=0.6u wp=1.2u
xbit0 h p0 pb0 w wb q0 vdd vss deser_bit
xbit1 h p1 pb1 w wb q1 vdd vss deser_bit
xbit2 h p2 pb2 w wb q2 vdd vss deser_bit
xbit3 h p3 pb3 w wb q3 vdd vss deser_bit
xbit4 h p4 pb4 w wb q4 vdd vss deser_bit
xbit5 h p5 pb5 w wb q5 vdd vss deser_bit
xbit6 h p6 pb6 w wb q6 vdd vss deser_bit
xbit7 h p7 pb7 w wb q7 vdd vss deser_bit
xbit8 h p8 pb8 w wb q8 vdd vss deser_bit
xbit9 h p9 pb9 w wb q9 vdd vss deser_bit
.ends deser_stream

.subckt deser d0 d1 d2 d3 e0 clk en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 qe8 qe9 wclk vdd vss

* data clocks, stopped low while en is low
xgater clk en ckr_b vdd vss deser_nand2 wn=2u wp=2u
xckr ckr_b ckr vdd vss deser_inv wn=3u wp=6u
xclkb clk clk_b vdd vss deser_inv wn=1u wp=2u
xgatef clk_b en ckf_b vdd vss deser_nand2 wn=2u wp=2u
xckf ckf_b ckf vdd vss deser_inv wn=1.5u wp=3u

* front register clock, two stages behind ckr
* The second registers of d0, d1 and e0 sample the front registers on ckr, before the front
* registers' own edge, so their hold margin is the clock-to-output time plus this delay.
xckq1 ckr ckq_b vdd vss deser_inv wn=0.6u wp=1.2u
xckq2 ckq_b ckq vdd vss deser_inv wn=1u wp=2u

* slot clock, four stages behind ckr
* The delay lets the word latches close before slot 0 opens on the same rising edge of clk. It must
* stay shorter than the divider's clock-to-state delay, or a slot pulse would open one state early.
xckp1 ckr ckp1 vdd vss deser_inv
xckp2 ckp1 ckp2 vdd vss deser_inv
xckp3 ckp2 ckp3 vdd vss deser_inv wn=0.6u wp=1.2u
xckp4 ckp3 ckp vdd vss deser_inv wn=1u wp=2u

* divider clock, never stopped, rising on the falling edge of clk
* Four stages keep the state change later than the end of the slot pulses.
xdiv1 clk_b dv1 vdd vss deser_inv
xdiv2 dv1 dv2 vdd vss deser_inv
xdiv3 dv2 dv3 vdd vss deser_inv wn=0.6u wp=1.2u
xdiv4 dv3 ckdiv vdd vss deser_inv wn=1u wp=2u

* divide by ten, twisted ring of five inverting registers
* Stage 2 takes y1 and not (y2 and y5), so each of the 32 states joins the ten-state cycle within
* ten clk cycles and the divider needs no reset.
xj1 y5 ckdiv y1 vdd vss deser_tspc
xfix1 y2 y5 fx1 vdd vss deser_nand2
xfix2 y1 fx1 fx2 vdd vss deser_nand2
xfix3 fx2 j2 vdd vss deser_inv
xj2 j2 ckdiv y2 vdd vss deser_tspc
xj3 y2 ckdiv y3 vdd vss deser_tspc
xj4 y3 ckdiv y4 vdd vss deser_tspc
xj5 y4 ckdiv y5 vdd vss deser_tspc
xyb1 y1 yb1 vdd vss deser_inv
xyb2 y2 yb2 vdd vss deser_inv
xyb3 y3 yb3 vdd vss deser_inv
xyb4 y4 yb4 vdd vss deser_inv
xyb5 y5 yb5 vdd vss deser_inv

* word clock, rising as the ring enters state 0 (y1 and y2 high)
xwc1 y1 wc1 vdd vss deser_inv wn=0.6u wp=1.2u
xwc2 wc1 wclk vdd vss deser_inv wn=1u wp=2u

* slot pulses, one per state while clk is high
xpulse0 ckp y1 y2 p0 pb0 vdd vss deser_pulse
xpulse1 ckp yb2 yb3 p1 pb1 vdd vss deser_pulse
xpulse2 ckp y3 y4 p2 pb2 vdd vss deser_pulse
xpulse3 ckp yb4 yb5 p3 pb3 vdd vss deser_pulse
xpulse4 ckp y1 y5 p4 pb4 vdd vss deser_pulse
xpulse5 ckp yb1 yb2 p5 pb5 vdd vss deser_pulse
xpulse6 ckp y2 y3 p6 pb6 vdd vss deser_pulse
xpulse7 ckp yb3 yb4 p7 pb7 vdd vss deser_pulse
xpulse8 ckp y4 y5 p8 pb8 vdd vss deser_pulse
xpulse9 ckp yb1 yb5 p9 pb9 vdd vss deser_pulse

* word pulse while clk is low after slot 9 is written
* State 9 (y1 and y5 low) is taken again on the rising edge, so the pulse is decoded from a state that
* cannot change while clk is low and never glitches at either end.
xz1 y1 ckr zb1 vdd vss deser_tspc
xz5 y5 ckr zb5 vdd vss deser_tspc
xwpulse ckf zb1 zb5 w0 wb0 vdd vss deser_pulse
xwd1 wb0 w vdd vss deser_inv wn=2u wp=4u
xwd2 w wb vdd vss deser_inv wn=2u wp=4u

* streams, d2 and d3 captured on the falling edge of clk
xs0 d0 ckq ckr p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 w wb q0 q4 q8 q12 q16 q20 q24 q28 q32 q36 vdd vss deser_stream
xs1 d1 ckq ckr p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 w wb q1 q5 q9 q13 q17 q21 q25 q29 q33 q37 vdd vss deser_stream
xs2 d2 ckf ckr p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 w wb q2 q6 q10 q14 q18 q22 q26 q30 q34 q38 vdd vss deser_stream
xs3 d3 ckf ckr p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 w wb q3 q7 q11 q15 q19 q23 q27 q31 q35 q39 vdd vss deser_stream
xse e0 ckq ckr p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 w wb qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 qe8 qe9 vdd vss deser_stream

.ends deser
