cml_amp testbench

* supplies, and bias for iamp and the sampler inputs
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en vcm ibuf ib1 idly ib is0 is1 is2 is3 is4 ic0 ic1 ic2 ic3 ic4 ick irg it0 it1 it2 it3 it4 ith
+ vcc vdd 0 bias

* bench source standing for the fir output, 150 ohm per side
* The fir output cm moves with vcc and temperature (tt 2.108, ss 1.919, ff 2.298, ss_cold 2.087
* and ff_hot 2.107 V at its own op point). This fit is within 13 mV of each. cmstep moves the
* cm off it, and cmidle puts the input at vcc as the fir's idle loads do.
.param cmstep=0 cmidle=0
bcm cm 0 v = (1 - cmidle)*(0.84*v(vcc) + 0.008 - 1.24m*(temper - 27) + cmstep) + cmidle*v(vcc)
vdiff dp 0 dc 0 ac 1 pulse(0 0 0 20p 20p 1n 2n)
esp sp cm dp 0 0.5
esn sn cm dp 0 -0.5
rsp sp inp 150
rsn sn inn 150

* amplifier, its wire and the five sampler input stages
vicc vcc vcca 0
xamp inp inn outp outn ib vcca 0 cml_amp
cwp outp 0 30f
cwn outn 0 30f
xs0 outp outn s0p s0n is0 vcc 0 sampler_input
xs1 outp outn s1p s1n is1 vcc 0 sampler_input
xs2 outp outn s2p s2n is2 vcc 0 sampler_input
xs3 outp outn s3p s3n is3 vcc 0 sampler_input
xs4 outp outn s4p s4n is4 vcc 0 sampler_input

.control
define mx(a, b) (a + b + abs(a - b))/2
define mn(a, b) (a + b - abs(a - b))/2

* check the operating point at the centre input cm
op
let icc_ma = i(vicc)*1e3
let ocm_drop = v(vcc) - (v(outp) + v(outn))/2
let icm = (v(inp) + v(inn))/2
let ib_node = v(ib)
print icc_ma ocm_drop icm ib_node

* start the worst-case records
let vce_sig = 0
let vce_tail = 0
let vbc_max = -1
let comp_db = 0
let ocm_min = 1
let ocm_max = 0

* measure small-signal gain, flatness and bandwidth
ac dec 50 1e7 4e10
let gdb = db(abs(v(outp) - v(outn)))
meas ac gain_db find gdb at=1e8
let gain = 10^(gain_db/20)
print gain
meas ac peak_db max gdb
meas ac g5_db find gdb at=5e9
let peaking_db = peak_db - gain_db
let droop5_db = gain_db - g5_db
print peaking_db droop5_db
* the sweep ends at 40 GHz, so a response that never falls 3 dB reads as 40 GHz
let g3 = gain_db - 3
let below = gdb - g3
let bw_ghz = 40
if vecmin(below) < 0
  meas ac bw_hz when gdb=g3 fall=last
  let bw_ghz = bw_hz/1e9
end
print bw_ghz

* sweep the transfer 100 mV either side of the fir cm and keep the worst stresses in the op plot
foreach step -0.1 0 0.1
  alterparam cmstep = $step
  reset
  dc vdiff -0.4025 0.4 0.005
  let vo = v(outp) - v(outn)
  let vi = v(inp) - v(inn)
  let ratio = vo/vi
  let g0 = ratio[80]
  meas dc vi_pos find vi when vo=0.25
  meas dc vi_neg find vi when vo=-0.25
  let cp = 20*log10(g0*vi_pos/0.25)
  let cn = 20*log10(-g0*vi_neg/0.25)
  let op1.comp_db = mx(op1.comp_db, mx(cp, cn))
  let cmo = v(vcc) - (v(outp) + v(outn))/2
  let op1.ocm_min = mn(op1.ocm_min, cmo[80])
  let op1.ocm_max = mx(op1.ocm_max, cmo[80])
  let vce1 = mx(vecmax(v(xamp.s1n) - v(xamp.e1p)), vecmax(v(xamp.s1p) - v(xamp.e1n)))
  let vce2 = mx(vecmax(v(outn) - v(xamp.e2p)), vecmax(v(outp) - v(xamp.e2n)))
  let op1.vce_sig = mx(op1.vce_sig, mx(vce1, vce2))
  let op1.vce_tail = mx(op1.vce_tail, mx(vecmax(v(xamp.m1)), vecmax(v(xamp.m2))))
  let vbc1 = mx(vecmax(v(inp) - v(xamp.s1n)), vecmax(v(inn) - v(xamp.s1p)))
  let vbc2 = mx(vecmax(v(xamp.s1p) - v(outn)), vecmax(v(xamp.s1n) - v(outp)))
  let vbct = mx(vecmax(v(ib) - v(xamp.m1)), vecmax(v(ib) - v(xamp.m2)))
  let op1.vbc_max = mx(op1.vbc_max, mx(mx(vbc1, vbc2), vbct))
end

* step the input between +-400 mV with 20 ps edges at the highest input cm
alterparam cmstep = 0.1
reset
alter @vdiff[pulse] = [ -0.4 0.4 100p 20p 20p 180p 400p ]
tran 2p 1.2n
let vce1 = mx(vecmax(v(xamp.s1n) - v(xamp.e1p)), vecmax(v(xamp.s1p) - v(xamp.e1n)))
let vce2 = mx(vecmax(v(outn) - v(xamp.e2p)), vecmax(v(outp) - v(xamp.e2n)))
let op1.vce_sig = mx(op1.vce_sig, mx(vce1, vce2))
let op1.vce_tail = mx(op1.vce_tail, mx(vecmax(v(xamp.m1)), vecmax(v(xamp.m2))))
let vbc1 = mx(vecmax(v(inp) - v(xamp.s1n)), vecmax(v(inn) - v(xamp.s1p)))
let vbc2 = mx(vecmax(v(xamp.s1p) - v(outn)), vecmax(v(xamp.s1n) - v(outp)))
let vbct = mx(vecmax(v(ib) - v(xamp.m1)), vecmax(v(ib) - v(xamp.m2)))
let op1.vbc_max = mx(op1.vbc_max, mx(mx(vbc1, vbc2), vbct))

* idle: en low turns iamp off and the fir's loads pull the input to vcc
alterparam cmstep = 0
alterparam cmidle = 1
reset
alter ven dc=0
op
let icc_idle_ua = i(vicc)*1e6
let vce_tail_idle = mx(mx(v(xamp.m1), v(xamp.m2)), v(ib))
let vce1 = mx(v(xamp.s1n) - v(xamp.e1p), v(xamp.s1p) - v(xamp.e1n))
let vce2 = mx(v(outn) - v(xamp.e2p), v(outp) - v(xamp.e2n))
let vce_sig_idle = mx(vce1, vce2)
let vbc1 = mx(v(inp) - v(xamp.s1n), v(inn) - v(xamp.s1p))
let vbc2 = mx(v(xamp.s1p) - v(outn), v(xamp.s1n) - v(outp))
let vbc_idle = mx(vbc1, vbc2)
print icc_idle_ua vce_tail_idle vce_sig_idle vbc_idle

setplot op1
print comp_db ocm_min ocm_max vce_sig vce_tail vbc_max
.endc
.end
