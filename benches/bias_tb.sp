bias testbench

* supplies ramp in for the start-up run, dc values for the operating points
* en idles from 26 to 28 us, after the load step has settled
vvcc vcc 0 dc {vcc} pwl(0 0 2u 0 7u {vcc})
vvdd vdd 0 dc {vdd} pwl(0 0 4u 0 9u {vdd})
ven en 0 dc {vdd} pwl(0 0 4u 0 9u {vdd} 26u {vdd} 26.00005u 0 28u 0 28.00005u {vdd})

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

* termination on vcm, pads open, and a 100 uA load step once the supplies are up
xterm padp padn vcm 0 rx_term
iload vcm 0 dc 0 pulse(0 100u 20u 10n 10n 4u 100u)

.control
define mx(a, b) (a + b + abs(a - b))/2

* measure every output with en high
op
let ibuf_ua = i(v.xlbuf.vm)*1e6
let ib1_ua = i(v.xlb1.vm)*1e6
let idly_ua = i(v.xldly.vm)*1e6
let iamp_ua = i(v.xlamp.vm)*1e6
let is0_ua = i(v.xls0.vm)*1e6
let is1_ua = i(v.xls1.vm)*1e6
let is2_ua = i(v.xls2.vm)*1e6
let is3_ua = i(v.xls3.vm)*1e6
let is4_ua = i(v.xls4.vm)*1e6
let ic0_ua = i(v.xlc0.vm)*1e6
let ic1_ua = i(v.xlc1.vm)*1e6
let ic2_ua = i(v.xlc2.vm)*1e6
let ic3_ua = i(v.xlc3.vm)*1e6
let ic4_ua = i(v.xlc4.vm)*1e6
let ick_ua = i(v.xlck.vm)*1e6
let irg_ua = i(v.xdrg.vm)*1e6
let it0_ua = i(v.xdt0.vm)*1e6
let it1_ua = i(v.xdt1.vm)*1e6
let it2_ua = i(v.xdt2.vm)*1e6
let it3_ua = i(v.xdt3.vm)*1e6
let it4_ua = i(v.xdt4.vm)*1e6
let ith_ua = i(v.xdth.vm)*1e6
print ibuf_ua ib1_ua idly_ua iamp_ua is0_ua is1_ua is2_ua is3_ua is4_ua
print ic0_ua ic1_ua ic2_ua ic3_ua ic4_ua ick_ua
print irg_ua it0_ua it1_ua it2_ua it3_ua it4_ua ith_ua
let diode_mv = v(xlbuf.d)*1e3
let vcm_drop_mv = (v(vcc) - v(vcm))*1e3
let icc_ma = -i(vvcc)*1e3
let idd_ma = -i(vvdd)*1e3
print diode_mv vcm_drop_mv icc_ma idd_ma

* idle: en low, every gated output off and pulled down
alter ven dc = 0
op
let gated = vector(13)
let gated[0] = i(v.xlbuf.vm)
let gated[1] = i(v.xlb1.vm)
let gated[2] = i(v.xldly.vm)
let gated[3] = i(v.xlamp.vm)
let gated[4] = i(v.xls0.vm)
let gated[5] = i(v.xls1.vm)
let gated[6] = i(v.xls2.vm)
let gated[7] = i(v.xls3.vm)
let gated[8] = i(v.xls4.vm)
let gated[9] = i(v.xlc0.vm)
let gated[10] = i(v.xlc1.vm)
let gated[11] = i(v.xlc2.vm)
let gated[12] = i(v.xlc3.vm)
let pulled = vector(14)
let pulled[0] = v(ibuf)
let pulled[1] = v(ib1)
let pulled[2] = v(idly)
let pulled[3] = v(iamp)
let pulled[4] = v(is0)
let pulled[5] = v(is1)
let pulled[6] = v(is2)
let pulled[7] = v(is3)
let pulled[8] = v(is4)
let pulled[9] = v(ic0)
let pulled[10] = v(ic1)
let pulled[11] = v(ic2)
let pulled[12] = v(ic3)
let pulled[13] = v(ic4)
let idle_gated_max_ua = mx(vecmax(abs(gated)), abs(i(v.xlc4.vm)))*1e6
let idle_pulldown_mv = vecmax(abs(pulled))*1e3
let idle_ick_ua = i(v.xlck.vm)*1e6
let idle_irg_ua = i(v.xdrg.vm)*1e6
let idle_ith_ua = i(v.xdth.vm)*1e6
let idle_vcm_drop_mv = (v(vcc) - v(vcm))*1e3
let idle_icc_ma = -i(vvcc)*1e3
let idle_idd_ma = -i(vvdd)*1e3
print idle_gated_max_ua idle_pulldown_mv idle_ick_ua idle_irg_ua idle_ith_ua
print idle_vcm_drop_mv idle_icc_ma idle_idd_ma
alter ven dc = {vdd}

* start-up: both supplies ramp from zero, vdd after vcc
* Steps are held to 2 ns, because with 20 ns steps the run stopped on a too small step at the
* hbts as en fell, with either integration method.
option method=gear
tran 20n 30u 0 2n
meas tran su_ibuf find i(v.xlbuf.vm) at=19u
meas tran su_iamp find i(v.xlamp.vm) at=19u
meas tran su_vcm find v(vcm) at=19u
meas tran su_ibuf_t when i(v.xlbuf.vm)=50u rise=1
let su_ibuf_ua = su_ibuf*1e6
let su_iamp_ua = su_iamp*1e6
let su_vcm_drop_mv = (v(vcc)[length(v(vcc)) - 1] - su_vcm)*1e3
let su_ibuf_us = su_ibuf_t*1e6
print su_ibuf_ua su_iamp_ua su_vcm_drop_mv su_ibuf_us

* vcm load step
meas tran vcm_before find v(vcm) at=19.99u
meas tran vcm_dip min v(vcm) from=20u to=24u
meas tran vcm_late find v(vcm) at=22u
let step_dip_mv = (vcm_before - vcm_dip)*1e3
let step_late_mv = (vcm_before - vcm_late)*1e3
print step_dip_mv step_late_mv

* idle and wake: ick's largest move, and the gated outputs' time to 90 % from en's midpoint
meas tran ick_before find i(v.xlck.vm) at=25.99u
meas tran ick_low min i(v.xlck.vm) from=25.99u to=30u
meas tran ick_high max i(v.xlck.vm) from=25.99u to=30u
let ick_step_pct = mx(ick_high - ick_before, ick_before - ick_low)/ick_before*100
meas tran ibuf_before find i(v.xlbuf.vm) at=25.99u
meas tran iamp_before find i(v.xlamp.vm) at=25.99u
let en_half = v(vdd)[length(v(vdd)) - 1]/2
let ibuf_90 = 0.9*ibuf_before
let iamp_90 = 0.9*iamp_before
meas tran en_up when v(en)=$&en_half rise=1 from=27u
meas tran ibuf_up when i(v.xlbuf.vm)=$&ibuf_90 rise=1 from=27u
meas tran iamp_up when i(v.xlamp.vm)=$&iamp_90 rise=1 from=27u
let wake_ibuf_ns = (ibuf_up - en_up)*1e9
let wake_iamp_ns = (iamp_up - en_up)*1e9
print ick_step_pct wake_ibuf_ns wake_iamp_ns

* keep the worst hbt stresses over the ramp, the step and the idle
let vce_ptat = mx(vecmax(v(xbias.pa) - v(xbias.e2)), vecmax(v(xbias.pg) - v(xbias.e3)))
let vbc_ptat = mx(vecmax(v(xbias.d1) - v(xbias.pa)), vecmax(v(xbias.d1) - v(xbias.pg)))
let vce_core = mx(vce_ptat, vecmax(v(xbias.k5)))
let vbc_core = mx(vbc_ptat, vecmax(v(xbias.n5) - v(xbias.k5)))
print vce_core vbc_core
.endc
.end
