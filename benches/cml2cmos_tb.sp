cml2cmos testbench
.param cm_mid='vcc-0.25'
.param cm_low='vcc-0.4'
.param cm_high='vcc-0.1'
.param swing=0.125
.param rload=50

* supplies, one pair for the measured copy
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvcca vcca 0 {vcc}
vvdda vdda 0 {vdd}

* bias stand-in, 100 uA PTAT over rppd
bvref rtop 0 v='(temper+273.15)/300.15'
vsense rtop rmid 0
xrref rmid 0 0 rppd w=2u l=76.9u
fia vdd iba vsense 1
fib vdd ibb vsense 1
fic vdd ibc vsense 1

* bench clocks, 2.5 GHz, 20 ps edges, 50 ohm per side
vsap sap 0 pulse('cm_mid-swing/2' 'cm_mid+swing/2' 100p 20p 20p 180p 400p)
vsan san 0 pulse('cm_mid+swing/2' 'cm_mid-swing/2' 100p 20p 20p 180p 400p)
vsbp sbp 0 pulse('cm_low-swing/2' 'cm_low+swing/2' 100p 20p 20p 180p 400p)
vsbn sbn 0 pulse('cm_low+swing/2' 'cm_low-swing/2' 100p 20p 20p 180p 400p)
vscp scp 0 pulse('cm_high-swing/2' 'cm_high+swing/2' 100p 20p 20p 180p 400p)
vscn scn 0 pulse('cm_high+swing/2' 'cm_high-swing/2' 100p 20p 20p 180p 400p)
rsap sap ipa {rload}
rsan san ina {rload}
rsbp sbp ipb {rload}
rsbn sbn inb {rload}
rscp scp ipc {rload}
rscn scn inc {rload}

* converters under test
xa ipa ina outa iba vcca vdda 0 cml2cmos
xb ipb inb outb ibb vcc vdd 0 cml2cmos
xc ipc inc outc ibc vcc vdd 0 cml2cmos
cla outa 0 25f
clb outb 0 25f
clc outc 0 25f

* idle copy, ib held low as bias does, sampler outputs at vcc
vvcci vcci 0 {vcc}
vvddi vddi 0 {vdd}
rsip vcc ipi {rload}
rsin vcc ini {rload}
xnoff ibi vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xi ipi ini outi ibi vcci vddi 0 cml2cmos
cli outi 0 25f

.control
tran 1p 8n

* delay from the input crossing to the output half level, mid input level
let vda = v(ipa)-v(ina)
meas tran supply find v(vdda) at=1n
let half = supply/2
meas tran cross_rise when vda=0 rise=10
meas tran cross_fall when vda=0 fall=10
meas tran out_rise when v(outa)=half rise=1 from=$&cross_rise
meas tran out_fall when v(outa)=half fall=1 from=$&cross_fall
let delay_rise_ps = (out_rise-cross_rise)*1e12
let delay_fall_ps = (out_fall-cross_fall)*1e12
let delay_ps = (delay_rise_ps+delay_fall_ps)/2
print delay_rise_ps delay_fall_ps delay_ps

* duty over four cycles at the three input levels
meas tran rise_a when v(outa)=half rise=10
meas tran fall_a when v(outa)=half fall=1 from=$&rise_a
meas tran end_a when v(outa)=half rise=14
meas tran rise_b when v(outb)=half rise=10
meas tran fall_b when v(outb)=half fall=1 from=$&rise_b
meas tran end_b when v(outb)=half rise=14
meas tran rise_c when v(outc)=half rise=10
meas tran fall_c when v(outc)=half fall=1 from=$&rise_c
meas tran end_c when v(outc)=half rise=14
let duty_mid_pct = 100*(fall_a-rise_a)/((end_a-rise_a)/4)
let duty_low_pct = 100*(fall_b-rise_b)/((end_b-rise_b)/4)
let duty_high_pct = 100*(fall_c-rise_c)/((end_c-rise_c)/4)
let period_ps = (end_a-rise_a)/4*1e12
print duty_mid_pct duty_low_pct duty_high_pct period_ps

* supply currents of the measured copy
meas tran ivcc avg i(vvcca) from=4n to=8n
meas tran ivdd avg i(vvdda) from=4n to=8n
let vcc_current_ua = -ivcc*1e6
let vdd_current_ua = -ivdd*1e6
let power_uw = -(ivcc*v(vcca)[0]+ivdd*v(vdda)[0])*1e6
print vcc_current_ua vdd_current_ua power_uw

* largest gate voltage behind the level shift, active at three input levels and idle
meas tran gate_a_p max v(xa.mp) from=1n to=8n
meas tran gate_a_n max v(xa.mn) from=1n to=8n
meas tran gate_b_p max v(xb.mp) from=1n to=8n
meas tran gate_b_n max v(xb.mn) from=1n to=8n
meas tran gate_c_p max v(xc.mp) from=1n to=8n
meas tran gate_c_n max v(xc.mn) from=1n to=8n
meas tran gate_i_p max v(xi.mp) from=0 to=8n
meas tran gate_i_n max v(xi.mn) from=0 to=8n
let gates = vector(6)
let gates[0] = gate_a_p
let gates[1] = gate_a_n
let gates[2] = gate_b_p
let gates[3] = gate_b_n
let gates[4] = gate_c_p
let gates[5] = gate_c_n
let gate_max_active = vecmax(gates)
let idle_gates = vector(2)
let idle_gates[0] = gate_i_p
let idle_gates[1] = gate_i_n
let gate_max_idle = vecmax(idle_gates)
print gate_max_active gate_max_idle

* HBT stress at the low and high input levels
let vce_pair_b = v(xb.cp)-v(xb.emit)
let vbc_pair_c = v(ipc)-v(xc.cp)
let vce_follower_b = v(vcc)-v(xb.fp)
meas tran vce_pair_low max vce_pair_b from=1n to=8n
meas tran vbc_pair_high max vbc_pair_c from=1n to=8n
meas tran vce_tail_high max v(xc.tail) from=1n to=8n
meas tran vce_follower_low max vce_follower_b from=1n to=8n
meas tran vce_tail_idle max v(xi.tail) from=0 to=8n

* mirror and cascode voltages: Vce at the high input level, Vbc and cascode Vds at the low one
meas tran tail_high max v(xc.tail) from=1n to=8n
meas tran sinkp_high max v(xc.fps) from=1n to=8n
meas tran sinkn_high max v(xc.fns) from=1n to=8n
meas tran bias_high max v(xc.pb) from=1n to=8n
meas tran ib_low max v(ibb) from=1n to=8n
meas tran tail_low min v(xb.tail) from=1n to=8n
meas tran sinkp_low min v(xb.fps) from=1n to=8n
meas tran sinkn_low min v(xb.fns) from=1n to=8n
meas tran bias_low min v(xb.pb) from=1n to=8n
let vds_tail_b = v(xb.emit)-v(xb.tail)
let vds_sinkp_b = v(xb.fp)-v(xb.fps)
let vds_sinkn_b = v(xb.fn)-v(xb.fns)
meas tran vds_tail_low min vds_tail_b from=1n to=8n
meas tran vds_sinkp_low min vds_sinkp_b from=1n to=8n
meas tran vds_sinkn_low min vds_sinkn_b from=1n to=8n
meas tran tail_idle max v(xi.tail) from=0 to=8n
meas tran sinkp_idle max v(xi.fps) from=0 to=8n
meas tran sinkn_idle max v(xi.fns) from=0 to=8n
meas tran bias_idle max v(xi.pb) from=0 to=8n
let mirrors_high = vector(4)
let mirrors_high[0] = tail_high
let mirrors_high[1] = sinkp_high
let mirrors_high[2] = sinkn_high
let mirrors_high[3] = bias_high
let mirrors_low = vector(4)
let mirrors_low[0] = tail_low
let mirrors_low[1] = sinkp_low
let mirrors_low[2] = sinkn_low
let mirrors_low[3] = bias_low
let cascodes = vector(3)
let cascodes[0] = vds_tail_low
let cascodes[1] = vds_sinkp_low
let cascodes[2] = vds_sinkn_low
let mirrors_idle = vector(4)
let mirrors_idle[0] = tail_idle
let mirrors_idle[1] = sinkp_idle
let mirrors_idle[2] = sinkn_idle
let mirrors_idle[3] = bias_idle
let vce_mirror_active = vecmax(mirrors_high)
let vbc_mirror_low = ib_low - vecmin(mirrors_low)
let vds_cascode_low = vecmin(cascodes)
let vce_mirror_idle = vecmax(mirrors_idle)
print vce_mirror_active vbc_mirror_low vds_cascode_low vce_mirror_idle

* idle copy
meas tran ivcci avg i(vvcci) from=4n to=8n
meas tran ivddi avg i(vvddi) from=4n to=8n
meas tran out_idle max v(outi) from=4n to=8n
let idle_vcc_current_ua = -ivcci*1e6
let idle_vdd_current_ua = -ivddi*1e6
print idle_vcc_current_ua idle_vdd_current_ua out_idle
.endc
.end
