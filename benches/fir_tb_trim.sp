FIR delay trim, tail-trimmed plain cells
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0

* 100 mV differential step with 25 ps edges at the chain's CM
vcm cm 0 {vcc-0.38}
vd d 0 pulse(-0.05 0.05 20p 25p 25p 2n 4n)
ep n0p cm d 0 0.5
en n0n cm d 0 -0.5

* four plain stages, the tail trim scales their common mirror current
iidly vdd idly 100u
xdd idly idly vss vss fir_diode
xvcas vcas vcc vss fir_vcas
xc1 n0p n0n n1p n1n idly vcas vcc vss fir_stage
xc2 n1p n1n n2p n2n idly vcas vcc vss fir_stage
xc3 n2p n2n n3p n3n idly vcas vcc vss fir_stage
xc4 n3p n3n n4p n4n idly vcas vcc vss fir_stage

.control
* 50 % crossing delay from n0 to n4 and DC gain at 70, 100 and 130 % tail
foreach pct 70 100 130
  let itrim = 1u*$pct
  alter iidly dc=$&itrim
  tran 0.5p 600p
  linearize v(n0p) v(n0n) v(n4p) v(n4n)
  let last = length(time) - 1
  let y = v(n0p)-v(n0n)
  let swing0 = y[$&last]-y[0]
  let y = y - (y[0]+y[$&last])/2
  let i1 = mean(y lt 0)*length(y)
  let i0 = i1 - 1
  let tmain = time[$&i0] - y[$&i0]*(time[$&i1]-time[$&i0])/(y[$&i1]-y[$&i0])
  let y = v(n4p)-v(n4n)
  let gain = (y[$&last]-y[0])/swing0
  let y = y - (y[0]+y[$&last])/2
  let i1 = mean(y lt 0)*length(y)
  let i0 = i1 - 1
  let tlate = time[$&i0] - y[$&i0]*(time[$&i1]-time[$&i0])/(y[$&i1]-y[$&i0])
  let delay = (tlate-tmain)*1e12
  echo "trim_delay_ps_tail$pct = $&delay"
  echo "trim_gain_tail$pct = $&gain"
  destroy all
end
.endc
.end
