FIR delay chain, step delay per trim code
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

* next stage
cop outp 0 40f
con outn 0 40f

* bias stand-in, PTAT over an rppd resistor like the bias block, 100 uA at 27 C and typical rppd
bptat ptat 0 v=0.26*(temper+273.15)/300.15
xrref ptat sense 0 rppd w=1u l=9.844u
vsense sense 0 0
fib0 vdd ib0 vsense 1.6
fibuf vdd ibuf vsense 1
fib1 vdd ib1 vsense 1
fidly vdd idly vsense 1

* codes, b1 = 0, dly set in the loop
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

.csparam vddc={vdd}
.control
* delay is the step's 50 % crossing at the delayed tap's input (n4) minus that at the main tap's input (n0)
let code = 0
while code < 16
  let bit = code
  let k = 0
  while k < 4
    let level = (bit - 2*floor(bit/2))*vddc
    alter vd$&k dc=$&level
    let bit = floor(bit/2)
    let k = k + 1
  end
  tran 2p 450p

  * resample on the 2 ps step and find each crossing by counting the samples below the midpoint
  * This assumes one crossing, which holds for the overdamped chain.
  linearize v(xf.n0p) v(xf.n0n) v(xf.n4p) v(xf.n4n)
  let last = length(time) - 1
  let y = v(xf.n0p)-v(xf.n0n)
  let y = y - (y[0]+y[$&last])/2
  let i1 = mean(y lt 0)*length(y)
  let i0 = i1 - 1
  let tmain = time[$&i0] - y[$&i0]*(time[$&i1]-time[$&i0])/(y[$&i1]-y[$&i0])
  let y = v(xf.n4p)-v(xf.n4n)
  let y = y - (y[0]+y[$&last])/2
  let i1 = mean(y lt 0)*length(y)
  let i0 = i1 - 1
  let tlate = time[$&i0] - y[$&i0]*(time[$&i1]-time[$&i0])/(y[$&i1]-y[$&i0])
  let delay = (tlate-tmain)*1e12
  let k = code
  echo "delay_ps_d$&k = $&delay"
  destroy all
  let code = code + 1
end
.endc
.end
