sampler decisions, clock to output, aperture and trip point
* supplies, one source per block so each block's power reads apart
vccs vccs 0 {vcc}
vccd vccd 0 {vcc}
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}

* sampler tail reference, PTAT over rppd as bias makes it
vrs rs 0 1
xrs rs 0 0 rppd w=1u l=38u
bib vddb ib I=100u*(temper+273.15)/300.15*(-i(vrs))*9833

* clock, 2.5 GHz, CM VCC-1.0 V and 400 mVppd, 50 ohm per side and 20 ps edges
* clkp crosses upward at 310 ps + k 400 ps
.param ckcm={vcc-1.0} cka=0.1
vckp ckp 0 pulse({ckcm-cka} {ckcm+cka} 300p 20p 20p 180p 400p)
vckn ckn 0 pulse({ckcm+cka} {ckcm-cka} 300p 20p 20p 180p 400p)
rckp ckp ckps 50
rckn ckn ckns 50
vsck ckps clkp 0
vsckn ckns clkn 0

* input, differential x + offset around VCC-0.35 V, 200 ohm per side
* bit k is centred on clock edge k with 20 ps edges midway between edges
* pattern 1 0 1 1 0 0 0 1 1 1 0 1 0 0 1 0 at +-5 mV
vx x 0 pwl(0 5m 500p 5m 520p -5m 900p -5m 920p 5m 1700p 5m 1720p -5m 2900p -5m 2920p 5m
+ 4100p 5m 4120p -5m 4500p -5m 4520p 5m 4900p 5m 4920p -5m 5700p -5m 5720p 5m 6100p 5m 6120p -5m 7000p -5m)
vxo xo x 0
.param incm={vcc-0.35}
vcm cm 0 {incm}
einp dp cm xo 0 0.5
einn dn cm xo 0 -0.5
rinp dp inps 200
rinn dn inns 200
* the other four samplers and the wire on the amplifier output
cinp inps 0 150f
cinn inns 0 150f
vsin inps inp 0 ac 1
vsinn inns inn 0

xs inp inn clkp clkn qp qn itp itn ib vccs 0 sampler

* one cml2cmos input and wire
cqp qp 0 40f
cqn qn 0 40f

* trim DAC at code 0
irt irt 0 20u
vts ts 0 0
xt ts 0 0 0 0 0 0 vddd itp itn irt vccd vddd 0 sdac

* idle copy, ib held low as bias holds it, amplifier outputs at VCC and clocks running
vccsi vccsi 0 {vcc}
vddi vddi 0 {vdd}
vckpi ckpi 0 pulse({ckcm-cka} {ckcm+cka} 300p 20p 20p 180p 400p)
vckni ckni 0 pulse({ckcm+cka} {ckcm-cka} 300p 20p 20p 180p 400p)
rckpi ckpi clkpi 50
rckni ckni clkni 50
rinpi vccsi inpi 200
rinni vccsi inni 200
xnoff ibi vddi 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsi inpi inni clkpi clkni qpi qni itpi itni ibi vccsi 0 sampler
cqpi qpi 0 40f
cqni qni 0 40f

.csparam vccv={vcc}
.csparam vddv={vdd}
.csparam ckav={cka}

.control
setplot const

* input and clock capacitance at 5 GHz, clock held low
op
ac lin 1 5e9 5e9
let cin = imag(i(vsin)/v(inp))/(2*pi*5e9)
let cinff = 1e15*cin
echo cin_ff = $&cinff
destroy $curplot
setplot const

* pattern at +-5 mV
compose bits values 1 0 1 1 0 0 0 1 1 1 0 1 0 0 1 0
tran 1p 6.7n
let qdiff = v(qp) - v(qn)
let errors = 0
let qmin = 1
let tqmax = 0
let tqsum = 0
let tqn = 0
let k = 0
while k lt 16
  let tsample = 310p + 400p*k + 300p
  meas tran qk find qdiff at=$&tsample
  let want = 2*bits[k] - 1
  if qk*want lt 0
    let errors = errors + 1
  end
  if abs(qk) lt qmin
    let qmin = abs(qk)
  end
  if k gt 0
    if abs(bits[k] - bits[k-1]) gt 0.5
      let tedge = 310p + 400p*k
      meas tran tq when qdiff=0 td=$&tedge cross=1
      let delay = tq - tedge
      let tqsum = tqsum + delay
      let tqn = tqn + 1
      if delay gt tqmax
        let tqmax = delay
      end
    end
  end
  let k = k + 1
end
* tail and cascode voltages over the pattern, active and idle
meas tran pre_max max v(xs.xin.pt) from=0 to=6.7n
meas tran mas_max max v(xs.mt) from=0 to=6.7n
meas tran sla_max max v(xs.st) from=0 to=6.7n
meas tran pre_min min v(xs.xin.pt) from=0 to=6.7n
meas tran mas_min min v(xs.mt) from=0 to=6.7n
meas tran sla_min min v(xs.st) from=0 to=6.7n
meas tran ib_max max v(ib) from=0 to=6.7n
let casvds = v(xs.xin.pc) - v(xs.xin.pt)
meas tran cascode_vds_min min casvds from=0 to=6.7n
meas tran pre_idle max v(xsi.xin.pt) from=0 to=6.7n
meas tran mas_idle max v(xsi.mt) from=0 to=6.7n
meas tran sla_idle max v(xsi.st) from=0 to=6.7n
meas tran ivccsi avg i(vccsi) from=0.71n to=6.31n
meas tran qcm avg v(qp) from=1n to=6.4n
meas tran ivccs avg i(vccs) from=0.71n to=6.31n
meas tran ivccd avg i(vccd) from=0.71n to=6.31n
meas tran ivddd avg i(vddd) from=0.71n to=6.31n
meas tran ivddb avg i(vddb) from=0.71n to=6.31n

* charge drawn by clkp over one rising edge, as an effective capacitance
meas tran qck integ i(vsck) from=2.7n to=2.8n
let cclk = 1e15*abs(qck)/(2*ckav)

let errs = errors
let qswing = 2e3*qmin
let tqavg = 1e12*tqsum/tqn
let tqworst = 1e12*tqmax
let qcmv = qcm - vccv
let pvcc = -1e3*vccv*ivccs
let pvdd = -1e3*vddv*ivddb
let pdac = -1e3*(vccv*ivccd + vddv*ivddd)
echo errors = $&errs
echo q_swing_min_mvppd = $&qswing
echo q_cm_below_vcc_v = $&qcmv
echo clk_to_q_ps = $&tqavg
echo clk_to_q_max_ps = $&tqworst
echo cclk_ff = $&cclk
echo power_vcc_mw = $&pvcc
echo power_vdd_mw = $&pvdd
echo trim_dac_power_mw = $&pdac
let tails = vector(3)
let tails[0] = pre_max
let tails[1] = mas_max
let tails[2] = sla_max
let lows = vector(3)
let lows[0] = pre_min
let lows[1] = mas_min
let lows[2] = sla_min
let idles = vector(3)
let idles[0] = pre_idle
let idles[1] = mas_idle
let idles[2] = sla_idle
let tail_vce_max = vecmax(tails)
let tail_vbc_max = ib_max - vecmin(lows)
let idle_tail_vce_max = vecmax(idles)
let idle_current = -1e6*ivccsi
echo tail_vce_max_v = $&tail_vce_max
echo tail_vbc_max_v = $&tail_vbc_max
echo cascode_vds_min_v = $&cascode_vds_min
echo idle_tail_vce_max_v = $&idle_tail_vce_max
echo idle_vcc_current_ua = $&idle_current
destroy $curplot
setplot const

* trip point by bisection on a steady input, 3 cycles a step
let decision = 0
alter @vx[pwl] = [ 0 0 1n 0 ]
let lo = -40m
let hi = 40m
let step = 0
while step lt 10
  let mid = (lo + hi)/2
  alter vxo dc = $&mid
  tran 1p 1.3n
  let qdiff = v(qp) - v(qn)
  meas tran qd find qdiff at=1.22n
  set tplot = $curplot
  let const.decision = qd
  setplot const
  destroy $tplot
  if decision gt 0
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let trip = 1e3*(lo + hi)/2
echo trip_mv = $&trip
alter vxo dc = 0

* sensitivity: the smallest amplitude of an input that alternates every clock
* (so every decision follows an opposite one) still resolved, by bisection on a log scale
let small = 0.01m
let large = 5m
let step = 0
while step lt 8
  let amp = sqrt(small*large)
  let neg = -amp
  alter @vx[pwl] = [ 0 $&amp 500p $&amp 520p $&neg 900p $&neg 920p $&amp 1300p $&amp 1320p $&neg 2n $&neg ]
  tran 1p 1.85n
  let qdiff = v(qp) - v(qn)
  meas tran qa find qdiff at=1.41n
  meas tran qb find qdiff at=1.81n
  set tplot = $curplot
  let const.decision = (qa gt 0)*(qb lt 0)
  setplot const
  destroy $tplot
  if decision gt 0.5
    let large = amp
  else
    let small = amp
  end
  let step = step + 1
end
let sens = 1e3*large
echo sensitivity_mv = $&sens

* aperture: the step time at which a -a to +b step flips the decision,
* for b/a = 9 and 1/9, spans 80 % of the sampling weight; the input is driven
* hard here so the window is the sampler's own and not the bench source's RC.
* The -a level starts only 155 ps before the edge: held from the operating
* point, it would add the HBTs' self-heating, a slow memory of a few percent
* that belongs to the data pattern and not to the aperture.
alter rinp = 10
alter rinn = 10
alter cinp = 1e-18
alter cinn = 1e-18
let flip = vector(2)
let idx = 0
while idx lt 2
  if idx = 0
    let before = -1m
    let after = 9m
  else
    let before = -9m
    let after = 1m
  end
  let early = 160p
  let late = 400p
  let step = 0
  while step lt 9
    let ts = (early + late)/2
    let ts2 = ts + 5p
    alter @vx[pwl] = [ 0 0 150p 0 155p $&before $&ts $&before $&ts2 $&after 2n $&after ]
    tran 0.5p 0.65n
    let qdiff = v(qp) - v(qn)
    meas tran qa find qdiff at=0.61n
    set tplot = $curplot
    let const.decision = qa
    setplot const
    destroy $tplot
    if decision gt 0
      let early = ts
    else
      let late = ts
    end
    let step = step + 1
  end
  let flip[idx] = (early + late)/2 + 2.5p
  let idx = idx + 1
end
let aperture = 1e12*(flip[0] - flip[1])
let sampling = 1e12*((flip[0] + flip[1])/2 - 310p)
echo aperture_ps = $&aperture
echo sampling_instant_ps = $&sampling
.endc
.end
