sampler aperture, sampling instant and clock to output
* supplies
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
rckp ckp clkp 50
rckn ckn clkn 50

* input, differential x around VCC-0.35 V, 200 ohm per side
* bits 1 0 1 0 at +-5 mV, each centred on its clock edge
vx x 0 pwl(0 5m 500p 5m 520p -5m 900p -5m 920p 5m 1300p 5m 1320p -5m)
.param incm={vcc-0.35}
vcm cm 0 {incm}
einp dp cm x 0 0.5
einn dn cm x 0 -0.5
rinp dp inp 200
rinn dn inn 200
* the other four samplers and the wire on the amplifier output
cinp inp 0 150f
cinn inn 0 150f

xs inp inn clkp clkn qp qn itp itn ib vccs 0 sampler

* one cml2cmos input and wire
cqp qp 0 40f
cqn qn 0 40f

* trim DAC at code 0
irt irt 0 20u
vts ts 0 0
xt ts 0 0 0 0 0 0 vddd itp itn irt vccd vddd 0 sdac

.control
setplot const

* clock to output over the pattern's changes
compose bits values 1 0 1 0
tran 1p 1.9n 0 4p
let qdiff = v(qp) - v(qn)
let errors = 0
let tqsum = 0
let tqn = 0
let k = 0
while k lt 4
  let tsample = 310p + 400p*k + 300p
  meas tran qk find qdiff at=$&tsample
  if qk*(2*bits[k] - 1) lt 0
    let errors = errors + 1
  end
  if k gt 0
    if abs(bits[k] - bits[k-1]) gt 0.5
      let tedge = 310p + 400p*k
      meas tran tq when qdiff=0 td=$&tedge cross=1
      let tqsum = tqsum + tq - tedge
      let tqn = tqn + 1
    end
  end
  let k = k + 1
end
let errs = errors
let tqavg = 1e12*tqsum/tqn
echo pattern_errors = $&errs
echo clock_to_q_ps = $&tqavg
destroy $curplot
setplot const

* aperture: the step time at which a -a to +b step flips the decision, for b/a = 9 and 1/9,
* spans 80 % of the sampling weight. The input is driven hard so that the window is the
* sampler's own and not the bench source's RC. The -a level starts only 155 ps before the edge,
* because held from the operating point it would add the HBTs' self-heating.
alter rinp = 10
alter rinn = 10
alter cinp = 1e-18
alter cinn = 1e-18
let decision = 0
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
  let early = 250p
  let late = 340p
  let step = 0
  while step lt 7
    let ts = (early + late)/2
    let ts2 = ts + 5p
    alter @vx[pwl] = [ 0 0 150p 0 155p $&before $&ts $&before $&ts2 $&after 2n $&after ]
    tran 0.5p 0.65n 0 2p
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
let flip_late_ps = 1e12*flip[0]
let flip_early_ps = 1e12*flip[1]
echo flip_late_ps = $&flip_late_ps
echo flip_early_ps = $&flip_early_ps
let aperture = 1e12*(flip[0] - flip[1])
let sampling = 1e12*((flip[0] + flip[1])/2 - 310p)
echo aperture_ps = $&aperture
echo sampling_instant_ps = $&sampling
rusage all
.endc
.end
