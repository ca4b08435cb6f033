FIR peaking, delay chain and linear range
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0

* input at vcm through 50 ohm a side, the inn side mirrors the inp side about vcm
vcmsrc vcmx 0 {vcc-0.8}
rcm vcmx vcm 10
vinp sp vcm dc 0 ac 0.5
einn sn vcm sp vcm -1
rsp sp inp 50
rsn sn inn 50

* next stage, the amplifier's input behind 10 fF of wire, its outputs on 45 fF
* The amplifier has its own supply, so the supply figures are the FIR's alone.
vcca vcca 0 {vcc}
cwp outp 0 10f
cwn outn 0 10f
xamp outp outn ampp ampn iamp vcca vss cml_amp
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

* codes, b1 set in the loops, dly at mid code 8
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
vd3 dly_3 0 {vdd}

xf inp inn outp outn cal b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 dly_0 dly_1 dly_2 dly_3 vcm ib0 ibuf ib1 idly vcc vdd vss fir

.csparam vddc={vdd}
.control
* read the supply currents and output common mode at b1 = 0
* The VDD figure leaves out the bias stand-in's 460 uA and the amplifier's 100 uA.
op
let icc = -i(vcc)*1e3
let idd = (-i(vdd) - 4.6*i(vsense) - 100u)*1e6
let ocm = (v(outp)+v(outn))/2
echo "fir_icc_ma = $&icc"
echo "fir_idd_ua = $&idd"
echo "fir_ocm_v = $&ocm"
destroy all

* peaking at 5 GHz over DC (1 MHz) for a subset of b1 codes
foreach code 0 1 2 4 8 16 24 32 40 48 56 62 63
  let bit = $code
  let k = 0
  while k < 6
    let level = (bit - 2*floor(bit/2))*vddc
    alter vb$&k dc=$&level
    let bit = floor(bit/2)
    let k = k + 1
  end
  ac lin 3 1e6 5e9
  let gain = mag(v(outp)-v(outn))
  let peak = 20*log10(gain[2]/gain[0])
  let gdc = gain[0]
  let g5 = gain[2]
  if $code < 10
    echo "peak_db_c0$code = $&peak"
  else
    echo "peak_db_c$code = $&peak"
  end
  if $code = 0
    set peakmin = $&peak
    echo "fir_gain_dc_c00 = $&gdc"
    echo "fir_gain_5g_c00 = $&g5"
  end
  if $code = 63
    set peakmax = $&peak
    echo "fir_gain_dc_c63 = $&gdc"
    echo "fir_gain_5g_c63 = $&g5"
  end
  destroy all
end
echo "peak_max_db = $peakmax"
echo "peak_min_db = $peakmin"

* delay chain from the main tap's input (n0) to the delayed tap's input (n4), b1 = 0
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
alter vb5 dc=0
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
  ac lin 3 1e6 5e9
  let chain = (v(xf.n4p)-v(xf.n4n))/(v(xf.n0p)-v(xf.n0n))
  let cdc = mag(chain[0])
  let c5 = mag(chain[2])
  let ph5 = 180/pi*cph(chain)
  let ph5 = ph5[2]
  let k = code
  echo "chain_dc_gain_d$&k = $&cdc"
  echo "chain_g5_d$&k = $&c5"
  echo "chain_ph5_deg_d$&k = $&ph5"
  destroy all
  let code = code + 1
end

* large-signal range, input where the gain leaves its small-signal value by 1 dB, dly back at 8
* The first point that leaves 1 dB counts, and 600 means the gain stays within 1 dB up to the
* end of the sweep.
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=$&vddc
foreach code 0 63
  let level = 0
  if $code = 63
    let level = vddc
  end
  alter vb0 dc=$&level
  alter vb1 dc=$&level
  alter vb2 dc=$&level
  alter vb3 dc=$&level
  alter vb4 dc=$&level
  alter vb5 dc=$&level
  dc vinp 0.005 0.3 0.005
  let up = v(outp)-v(outn)
  let vin = 2*v(sp)-2*v(vcm)
  dc vinp -0.005 -0.3 -0.005
  let down = v(outp)-v(outn)
  let small = (dc1.up[0]-down[0])/(2*dc1.vin[0])
  let ratio = (dc1.up-down)/(2*dc1.vin*small)

  * count a gain that has changed sign as far off, since near a null the output can cross zero
  let dev = abs(20*log10(abs(ratio) + 1e-12)) + 100*(ratio le 0)
  let last = length(dev) - 1
  let i1 = 0
  while i1 <= last
    if dev[$&i1] >= 1
      break
    end
    let i1 = i1 + 1
  end
  if i1 > last
    let range = dc1.vin[$&last]*1e3
  end
  if i1 = 0
    let range = dc1.vin[0]*1e3
  end
  if i1 > 0 & i1 <= last
    let i0 = i1 - 1
    let range = (dc1.vin[$&i0] + (1-dev[$&i0])*(dc1.vin[$&i1]-dc1.vin[$&i0])/(dev[$&i1]-dev[$&i0]))*1e3
  end
  echo "lin_range_mv_c$code = $&range"

  * largest departure from the small-signal line up to 400 mV, at the output
  let upto = 0
  while dc1.vin[$&upto] < 0.4 - 1e-6
    let upto = upto + 1
  end
  let upper = abs(dc1.up[0,$&upto] - small*dc1.vin[0,$&upto])
  let lower = abs(down[0,$&upto] + small*dc1.vin[0,$&upto])
  let error = max(vecmax(upper), vecmax(lower))*1e3
  echo "lin_error_mv_c$code = $&error"
  destroy all
end
.endc
.end
