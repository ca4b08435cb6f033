power-up of the ac-coupled input

* supplies ramp from zero, so every capacitor starts discharged
vvcc vcc 0 dc {vcc} pwl(0 0 1u 0 6u {vcc})
vvdd vdd 0 dc {vdd} pwl(0 0 2u 0 7u {vdd})
ven en 0 dc {vdd} pwl(0 0 2u 0 7u {vdd})

* quiet transmitter, 50 ohm per side to 0 V
rtxp txp 0 50
rtxn txn 0 50

* host board coupling capacitors
ccp txp padp 100n
ccn txn padn 100n

* pads, termination and the vcm driver, with ammeters on each side and on the centre tap
xpadp padp corep vcc 0 rx_pad
xpadn padn coren vcc 0 rx_pad
vtermp corep inp 0
vtermn coren inn 0
xterm inp inn vterm 0 rx_term
vmeas vcm vterm 0
xbias en vcm ibuf ib1 idly iamp is0 is1 is2 is3 is4 ic0 ic1 ic2 ic3 ic4 ick irg it0 it1 it2 it3 it4 ith
+ vcc vdd 0 bias

* receiving diodes on the bias outputs, four npn13G2 Nx=1 each
.subckt load100 in vss
xq1 in in vss vss npn13G2 Nx=1
xq2 in in vss vss npn13G2 Nx=1
xq3 in in vss vss npn13G2 Nx=1
xq4 in in vss vss npn13G2 Nx=1
.ends load100
xlbuf ibuf 0 load100
xlb1 ib1 0 load100
xldly idly 0 load100
xlamp iamp 0 load100
xls0 is0 0 load100
xls1 is1 0 load100
xls2 is2 0 load100
xls3 is3 0 load100
xls4 is4 0 load100
xlc0 ic0 0 load100
xlc1 ic1 0 load100
xlc2 ic2 0 load100
xlc3 ic3 0 load100
xlc4 ic4 0 load100
xlck ick 0 load100
rrg vdd irg 20k
rt0 vdd it0 20k
rt1 vdd it1 20k
rt2 vdd it2 20k
rt3 vdd it3 20k
rt4 vdd it4 20k
rth vdd ith 4k

.control
define mx(a, b) (a + b + abs(a - b))/2
* run 150 us with a step no finer than the count allows
* gear integration, because the trapezoidal rule stopped on a too small step at ss_cold as the
* bias core started
option method=gear
tran 100n 150u 0 100n
let padcm = (v(padp) + v(padn))/2
let final = padcm[length(padcm) - 1]
let err = abs(padcm - final) - 0.01
meas tran settle_s when err=0 cross=last
let vcm_settle_us = settle_s*1e6
let vcm_peak_ma = vecmax(i(vmeas))*1e3
let vcm_final = final
let term_peak_ma = mx(vecmax(abs(i(vtermp))), vecmax(abs(i(vtermn))))*1e3
print vcm_settle_us vcm_peak_ma vcm_final term_peak_ma

* keep the worst hbt stresses in the bias block
let vce_core = mx(vecmax(v(xbias.pa) - v(xbias.e2)), vecmax(v(xbias.k5)))
let vbc_core = mx(vecmax(v(xbias.d1) - v(xbias.pa)), vecmax(v(xbias.n5) - v(xbias.k5)))
print vce_core vbc_core
.endc
.end
