FIR tap-to-tap delay per trim code
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0

* input at vcm through 50 ohm a side, a 100 mV step with 25 ps edges
vcmsrc vcmx 0 {vcc-0.8}
rcm vcmx vcm 10
vstepp sp vcm pulse(-25m 25m 20p 25p 25p 2n 4n)
vstepn sn vcm pulse(25m -25m 20p 25p 25p 2n 4n)
rsp sp inp 50
rsn sn inn 50

* next stage, the amplifier's input behind 10 fF of wire, its outputs on 45 fF
cwp outp 0 10f
cwn outn 0 10f
xamp outp outn ampp ampn iamp vcc vss cml_amp
iiamp vdd iamp 100u
cap ampp 0 45f
can ampn 0 45f

* bias stand-in, PTAT over an rppd resistor like the bias block, 100 uA at 27 C and typical rppd
bptat ptat 0 v=0.26*(temper+273.15)/300.15
xrref ptat sense 0 rppd w=1u l=9.844u
vsense sense 0 0
fib0 vdd ib0 vsense 1.6
fibuf vdd ibuf vsense 1
fib1 vdd ib1 vsense 1
fidly vdd idly vsense 1

* codes, b1 and dly set in the loop
vcal cal 0 0
vb0 b1_0 0 0
vb1 b1_1 0 0
vb2 b1_2 0 0
vb3 b1_3 0 0
vb4 b1_4 0 0
vb5 b1_5 0 0
vd0 dly_0 0 0
vd1 dly_1 0 0
vd2 dly_2 0 0
vd3 dly_3 0 0

xf inp inn outp outn cal b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 dly_0 dly_1 dly_2 dly_3 vcm ib0 ibuf ib1 idly vcc vdd vss fir

.save v(outp) v(outn)
.csparam vddc={vdd}
.control
* Gear integration, because the trapezoidal rule took ten Newton iterations a step at ss
option method=gear

* keep the loop counters in the constants plot, where every run's plot can read them
let code = 0
let bit = 0
let k = 0
let level = 0

* run the main tap alone at b1 = 0, once
* The trim code moves only the interpolating cell, which drives nothing but the delayed tap, so
* the main tap's step is the same at every code.
tran 2p 800p
linearize v(outp) v(outn)
let last = length(time) - 1
let index = vector(length(time))
let y = v(outp)-v(outn)
let y = (y - y[0])/(y[$&last] - y[0]) - 0.5
let i0 = vecmax((y lt 0)*index)
let i1 = i0 + 1
let tmain = time[$&i0] - y[$&i0]*(time[$&i1]-time[$&i0])/(y[$&i1]-y[$&i0])
let main = v(outp)-v(outn)
set mainplot = $curplot
let tmain_ps = tmain*1e12
echo "main_t50_ps = $&tmain_ps"

* time the delayed tap's share of the step at b1 = 63 for each code, at its last midpoint crossing
alter vb0 dc=$&vddc
alter vb1 dc=$&vddc
alter vb2 dc=$&vddc
alter vb3 dc=$&vddc
alter vb4 dc=$&vddc
alter vb5 dc=$&vddc
while code < 16
  let bit = code
  let k = 0
  while k < 4
    let level = (bit - 2*floor(bit/2))*vddc
    alter vd$&k dc=$&level
    let bit = floor(bit/2)
    let k = k + 1
  end
  tran 2p 800p
  linearize v(outp) v(outn)
  let last = length(time) - 1
  let y = v(outp)-v(outn) - {$mainplot}.main
  let y = (y - y[0])/(y[$&last] - y[0]) - 0.5
  let i0 = vecmax((y lt 0)*{$mainplot}.index)
  let i1 = i0 + 1
  let tlate = time[$&i0] - y[$&i0]*(time[$&i1]-time[$&i0])/(y[$&i1]-y[$&i0])
  let delay = (tlate-{$mainplot}.tmain)*1e12
  let k = code
  echo "delay_ps_d$&k = $&delay"
  let code = code + 1
end
.endc
.end
