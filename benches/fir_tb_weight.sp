FIR delayed-tap weight, tail-scaled pair against switched slices
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0

* differential drive at the chain's output CM
vcm cm 0 {vcc-0.42}
vd d 0 0
ep inp cm d 0 0.5
en inn cm d 0 -0.5

* tail-scaled pair: the tap's 1.575 mA full tail and its 111 ohm a side
xqa oan inp ea vss npn13G2 Nx=2
xqb oap inn eb vss npn13G2 Nx=2
xrea ea tail vss rppd w=2u l=0.588u
xreb eb tail vss rppd w=2u l=0.588u
itail tail 0 1.575m
xrla vcc oap vss rppd w=2u l=1.911u
xrlb vcc oan vss rppd w=2u l=1.911u

* slice-weighted tap as built in the FIR, outputs on their own load
iib1 vdd ib1 100u
xd1 ib1 ib1 vss vss fir_diode
xvcas vcas vcc vss fir_vcas
vs0 b0 0 0
vs1 b1 0 0
vs2 b2 0 0
vs3 b3 0 0
vs4 b4 0 0
vs5 b5 0 0
xi0 b0 bb0 vdd vss fir_inv
xi1 b1 bb1 vdd vss fir_inv
xi2 b2 bb2 vdd vss fir_inv
xi3 b3 bb3 vdd vss fir_inv
xi4 b4 bb4 vdd vss fir_inv
xi5 b5 bb5 vdd vss fir_inv
xsg0 ib1 sig0 b0 bb0 vdd vss fir_switch w=0.8u
xsg1 ib1 sig1 b1 bb1 vdd vss fir_switch w=1.6u
xsg2 ib1 sig2 b2 bb2 vdd vss fir_switch w=3.2u
xsg3 ib1 sig3 b3 bb3 vdd vss fir_switch w=6.4u
xsg4 ib1 sig4 b4 bb4 vdd vss fir_switch w=12.8u
xsg5 ib1 sig5 b5 bb5 vdd vss fir_switch w=25.6u
xsd0 ib1 dump0 bb0 b0 vdd vss fir_switch w=0.8u
xsd1 ib1 dump1 bb1 b1 vdd vss fir_switch w=1.6u
xsd2 ib1 dump2 bb2 b2 vdd vss fir_switch w=3.2u
xsd3 ib1 dump3 bb3 b3 vdd vss fir_switch w=6.4u
xsd4 ib1 dump4 bb4 b4 vdd vss fir_switch w=12.8u
xsd5 ib1 dump5 bb5 b5 vdd vss fir_switch w=25.6u
xtap inp inn osp osn sig0 sig1 sig2 sig3 sig4 sig5 dump0 dump1 dump2 dump3 dump4 dump5 vcas vcc vss fir_tap1
xrsa vcc osp vss rppd w=2u l=1.911u
xrsb vcc osn vss rppd w=2u l=1.911u

.csparam vddc={vdd}
.control
* gain at 10 mV and the input where the gain has dropped 1 dB: pair at 100, 50 and 9 % tail, slices at codes 63 and 32
foreach case 100 50 9 63 32
  let itail = 1.575m*$case/100
  let code = 0
  if $case = 63 | $case = 32
    let itail = 1.575m
    let code = $case
  end
  alter itail dc=$&itail
  let bit = code
  let k = 0
  while k < 6
    let level = (bit - 2*floor(bit/2))*vddc
    alter vs$&k dc=$&level
    let bit = floor(bit/2)
    let k = k + 1
  end
  dc vd 0.01 0.6 0.01
  if $case = 100 | $case = 50 | $case = 9
    let out = v(oap)-v(oan)
    set tap = pair_tail
  else
    let out = v(osn)-v(osp)
    set tap = slice_code
  end
  let vin = v(d)
  let gain = out/vin
  let small = gain[0]
  let dev = -20*log10(gain/small)
  let inside = mean(dev lt 1)*length(dev)
  let last = length(dev) - 1
  if inside > last
    let range = vin[$&last]*1e3
  else
    let i1 = inside
    let i0 = i1 - 1
    let range = (vin[$&i0] + (1-dev[$&i0])*(vin[$&i1]-vin[$&i0])/(dev[$&i1]-dev[$&i0]))*1e3
  end
  echo "weight_gain_$tap$case = $&small"
  echo "weight_range_mv_$tap$case = $&range"
  destroy all
end
.endc
.end
