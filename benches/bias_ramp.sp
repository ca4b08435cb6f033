bias block on a slow vdd ramp

* vcc ramps as in bias_tb.sp, then vdd and en ramp over 100 us
vvcc vcc 0 dc {vcc} pwl(0 0 2u 0 7u {vcc})
vvdd vdd 0 dc {vdd} pwl(0 0 4u 0 104u {vdd})
ven en 0 dc {vdd} pwl(0 0 4u 0 104u {vdd})

* receiving mirror diode, four npn13G2 Nx=1, behind an ammeter
.subckt load100 in vss
vm in d 0
xq1 d d vss vss npn13G2 Nx=1
xq2 d d vss vss npn13G2 Nx=1
xq3 d d vss vss npn13G2 Nx=1
xq4 d d vss vss npn13G2 Nx=1
.ends load100

* dac pmos reference diode, 20 uA a unit
.subckt dacref out vdd m=1
vm d out 0
xp d d vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m={m} ad=1.16p as=1.16p pd=8.58u ps=8.58u
.ends dacref

xbias en vcm ibuf ib1 idly iamp is0 is1 is2 is3 is4 ic0 ic1 ic2 ic3 ic4 ick irg it0 it1 it2 it3 it4 ith
+ vcc vdd 0 bias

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
xdrg irg vdd dacref
xdt0 it0 vdd dacref
xdt1 it1 vdd dacref
xdt2 it2 vdd dacref
xdt3 it3 vdd dacref
xdt4 it4 vdd dacref
xdth ith vdd dacref m=6

* termination on vcm, pads open
xterm padp padn vcm 0 rx_term

.control
define mx(a, b) (a + b + abs(a - b))/2

* ramp, with steps held to 20 ns
option method=gear
tran 50n 106u 0 20n

* keep the worst hbt stresses over the ramp
let vce_ptat = mx(vecmax(v(xbias.pa) - v(xbias.e2)), vecmax(v(xbias.pg) - v(xbias.e3)))
let vbc_ptat = mx(vecmax(v(xbias.d1) - v(xbias.pa)), vecmax(v(xbias.d1) - v(xbias.pg)))
let ramp_vce_core = mx(vce_ptat, vecmax(v(xbias.k5)))
let ramp_vbc_core = mx(vbc_ptat, vecmax(v(xbias.n5) - v(xbias.k5)))
print ramp_vce_core ramp_vbc_core
.endc
.end
