* 2-tap FIR equaliser with active delay line

.include fir/parts.sp
.include fir/buffer.sp
.include fir/cell.sp
.include fir/tap.sp

.subckt fir inp inn outp outn cal b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 dly_0 dly_1 dly_2 dly_3
+ vcm ib0 ibuf ib1 idly vcc vdd vss

* code bit complements
xical cal calb vdd vss fir_inv
xib0 b1_0 b1b_0 vdd vss fir_inv
xib1 b1_1 b1b_1 vdd vss fir_inv
xib2 b1_2 b1b_2 vdd vss fir_inv
xib3 b1_3 b1b_3 vdd vss fir_inv
xib4 b1_4 b1b_4 vdd vss fir_inv
xib5 b1_5 b1b_5 vdd vss fir_inv
xid0 dly_0 dlyb_0 vdd vss fir_inv
xid1 dly_1 dlyb_1 vdd vss fir_inv
xid2 dly_2 dlyb_2 vdd vss fir_inv
xid3 dly_3 dlyb_3 vdd vss fir_inv

* input buffer, gain 0.52, so both taps and the chain see at most 210 mV
xbuf inp inn n0p n0n vcm cal calb ibuf vcc vdd vss fir_buffer

* cascode base for every tail
xvcas vcas vcc vss fir_vcas

* delay chain mirror, 16 x Nx=1 at 6.25 uA each
xdd idly idly vss vss fir_diode

* delay trim lines, a set bit moves its slice to the slow input
xsf0 idly fast0 dlyb_0 dly_0 vdd vss fir_switch w=3.2u
xsf1 idly fast1 dlyb_1 dly_1 vdd vss fir_switch w=6.4u
xsf2 idly fast2 dlyb_2 dly_2 vdd vss fir_switch w=12.8u
xsf3 idly fast3 dlyb_3 dly_3 vdd vss fir_switch w=25.6u
xss0 idly slow0 dly_0 dlyb_0 vdd vss fir_switch w=3.2u
xss1 idly slow1 dly_1 dlyb_1 vdd vss fir_switch w=6.4u
xss2 idly slow2 dly_2 dlyb_2 vdd vss fir_switch w=12.8u
xss3 idly slow3 dly_3 dlyb_3 vdd vss fir_switch w=25.6u

* delay chain, seven plain stages from n0
xc1 n0p n0n d1p d1n idly vcas vcc vss fir_stage
xc2 d1p d1n d2p d2n idly vcas vcc vss fir_stage
xc3 d2p d2n d3p d3n idly vcas vcc vss fir_stage
xc4 d3p d3n d4p d4n idly vcas vcc vss fir_stage
xc5 d4p d4n d5p d5n idly vcas vcc vss fir_stage
xc6 d5p d5n d6p d6n idly vcas vcc vss fir_stage
xc7 d6p d6n d7p d7n idly vcas vcc vss fir_stage

* trimmed end of the chain, from d3 at code 0 to d7 at code 15, into n4
* One interpolating cell at the end keeps every other stage a plain pole, so the delayed pulse
* stays close to a shifted copy of the main one at every code.
xci d7p d7n d3p d3n n4p n4n fast0 fast1 fast2 fast3 slow0 slow1 slow2 slow3 vcas vcc vss fir_cell

* main tap mirror, 16 x Nx=1 at 10 uA each from ib0 = 160 uA
xd0 ib0 ib0 vss vss fir_diode

* main tap, 14 x Nx=10 is 1.4 mA, 160 ohm a side for 0.22 V of degeneration
* The 67 fF across the emitters puts a zero on the shared load's pole, so the main pulse keeps
* its height behind the next stage's input.
xq0p outn n0p e0p vss npn13G2 Nx=2
xq0n outp n0n e0n vss npn13G2 Nx=2
xre0p e0p t0 vss rppd w=2u l=0.967u
xre0n e0n t0 vss rppd w=2u l=0.967u
xce0 e0p e0n cap_cmim w=6.7u l=6.7u
xc0 t0 vcas c0 vss npn13G2 Nx=10 m=14
xt0 c0 ib0 vss vss npn13G2 Nx=10 m=14

* delayed tap mirror, 16 x Nx=1 at 6.25 uA each
xd1 ib1 ib1 vss vss fir_diode

* delayed tap lines, signal slice while its bit is set, dump otherwise
xsg0 ib1 sig0 b1_0 b1b_0 vdd vss fir_switch w=0.8u
xsg1 ib1 sig1 b1_1 b1b_1 vdd vss fir_switch w=1.6u
xsg2 ib1 sig2 b1_2 b1b_2 vdd vss fir_switch w=3.2u
xsg3 ib1 sig3 b1_3 b1b_3 vdd vss fir_switch w=6.4u
xsg4 ib1 sig4 b1_4 b1b_4 vdd vss fir_switch w=12.8u
xsg5 ib1 sig5 b1_5 b1b_5 vdd vss fir_switch w=25.6u
xsd0 ib1 dump0 b1b_0 b1_0 vdd vss fir_switch w=0.8u
xsd1 ib1 dump1 b1b_1 b1_1 vdd vss fir_switch w=1.6u
xsd2 ib1 dump2 b1b_2 b1_2 vdd vss fir_switch w=3.2u
xsd3 ib1 dump3 b1b_3 b1_3 vdd vss fir_switch w=6.4u
xsd4 ib1 dump4 b1b_4 b1_4 vdd vss fir_switch w=12.8u
xsd5 ib1 dump5 b1b_5 b1_5 vdd vss fir_switch w=25.6u

* delayed tap
xtap1 n4p n4n outp outn sig0 sig1 sig2 sig3 sig4 sig5 dump0 dump1 dump2 dump3 dump4 dump5 vcas vcc vss fir_tap1

* shared load, 282 ohm a side drops 0.42 V with both taps' 3 mA
xrlp vcc outp vss rppd w=2u l=1.911u
xrln vcc outn vss rppd w=2u l=1.911u
.ends fir
