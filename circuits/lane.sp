* copper-tap receive lane

.subckt lane
+ padp padn en cal g0_0 g0_1 g0_2 g0_3 g0_4 g0_5 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 dly_0 dly_1 dly_2
+ dly_3 t0_s t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_s t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t2_s t2_0 t2_1 t2_2
+ t2_3 t2_4 t2_5 t3_s t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t4_s t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 th_s th_0 th_1
+ th_2 th_3 th_4 ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ckdp ckdn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35
+ q36 q37 q38 q39 qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 qe8 qe9 wclk vcc vdd vss
* supply branches per block
* Zero-volt sources split each block's supply so the bench can read its current.
vicc_bias vcc vcc_bias 0
vidd_bias vdd vdd_bias 0
vicc_fir vcc vcc_fir 0
vidd_fir vdd vdd_fir 0
vicc_amp vcc vcc_amp 0
vicc_smp vcc vcc_smp 0
vicc_dac vcc vcc_dac 0
vidd_dac vdd vdd_dac 0
vicc_c2c vcc vcc_c2c 0
vidd_c2c vdd vdd_c2c 0
vidd_des vdd vdd_des 0

* pads and termination
xpadp padp inp vcc_bias vss rx_pad
xpadn padn inn vcc_bias vss rx_pad
xterm inp inn vcm vss rx_term
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_vcm vcm vss 40f

* bias and main-tap DAC
xbias en vcm ibuf ib1 idly iamp is0 is1 is2 is3 is4 ic0 ic1 ic2 ic3 ic4 ick irg it0 it1 it2 it3 it4 ith
+ vcc_bias vdd_bias vss bias
xgain g0_0 g0_1 g0_2 g0_3 g0_4 g0_5 en ib0 irg vdd_dac vss idac

* equaliser
xfir inp inn firp firn cal b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 dly_0 dly_1 dly_2 dly_3 vcm ib0 ibuf ib1 idly
+ vcc_fir vdd_fir vss fir
cw_firp firp vss 10f
cw_firn firn vss 10f

* amplifier
xamp firp firn ampp ampn iamp vcc_amp vss cml_amp
cw_ampp ampp vss 30f
cw_ampn ampn vss 30f

* clock wires
cw_ck0p ck0p vss 30f
cw_ck0n ck0n vss 30f
cw_ck1p ck1p vss 20f
cw_ck1n ck1n vss 20f
cw_ck2p ck2p vss 20f
cw_ck2n ck2n vss 20f
cw_ck3p ck3p vss 20f
cw_ck3n ck3n vss 20f
cw_ckdp ckdp vss 20f
cw_ckdn ckdn vss 20f

* data samplers, phases 0 to 270 degrees
xsmp0 ampp ampn ck0p ck0n s0p s0n i0p i0n is0 vcc_smp vss sampler
xsmp1 ampp ampn ck1p ck1n s1p s1n i1p i1n is1 vcc_smp vss sampler
xsmp2 ampp ampn ck2p ck2n s2p s2n i2p i2n is2 vcc_smp vss sampler
xsmp3 ampp ampn ck3p ck3n s3p s3n i3p i3n is3 vcc_smp vss sampler

* error sampler, phase 0
xsmp4 ampp ampn ck0p ck0n s4p s4n i4p i4n is4 vcc_smp vss sampler

* offset trims and error threshold
xtrim0 t0_s t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 en i0p i0n it0 vcc_dac vdd_dac vss sdac units=24
xtrim1 t1_s t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 en i1p i1n it1 vcc_dac vdd_dac vss sdac units=24
xtrim2 t2_s t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 en i2p i2n it2 vcc_dac vdd_dac vss sdac units=24
xtrim3 t3_s t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 en i3p i3n it3 vcc_dac vdd_dac vss sdac units=24
xtrim4 t4_s t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 en i4p i4n it4 vcc_dac vdd_dac vss sdac units=24
xthr th_s th_0 th_1 th_2 th_3 th_4 vss en i4p i4n ith vcc_dac vdd_dac vss sdac

* sampler output wires
cw_s0p s0p vss 10f
cw_s0n s0n vss 10f
cw_s1p s1p vss 10f
cw_s1n s1n vss 10f
cw_s2p s2p vss 10f
cw_s2n s2n vss 10f
cw_s3p s3p vss 10f
cw_s3n s3n vss 10f
cw_s4p s4p vss 10f
cw_s4n s4n vss 10f

* level converters, data and clock
xc2c0 s0p s0n d0 ic0 vcc_c2c vdd_c2c vss cml2cmos
xc2c1 s1p s1n d1 ic1 vcc_c2c vdd_c2c vss cml2cmos
xc2c2 s2p s2n d2 ic2 vcc_c2c vdd_c2c vss cml2cmos
xc2c3 s3p s3n d3 ic3 vcc_c2c vdd_c2c vss cml2cmos
xc2c4 s4p s4n e0 ic4 vcc_c2c vdd_c2c vss cml2cmos
xc2ck ckdp ckdn clkd ick vcc_c2c vdd_c2c vss cml2cmos
cw_d0 d0 vss 20f
cw_d1 d1 vss 20f
cw_d2 d2 vss 20f
cw_d3 d3 vss 20f
cw_e0 e0 vss 20f
cw_clkd clkd vss 20f

* deserialiser
xdes d0 d1 d2 d3 e0 clkd en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 qe8 qe9 wclk vdd_des vss deser

.ends lane
