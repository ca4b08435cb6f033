sdac codes into the error sampler preamp
* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* sampler tail reference, PTAT over rppd as bias makes it
vrs rs 0 1
xrs rs 0 0 rppd w=1u l=38u
bib vdd ib I=100u*(temper+273.15)/300.15*(-i(vrs))*9833

* input, differential vd around VCC-0.35 V through the amplifier's output resistance
vd d 0 0
vcmi cm 0 {vcc-0.35}
einp sp cm d 0 0.5
einn sn cm d 0 -0.5
rinp sp inp 200
rinn sn inn 200

* clock held low, so the master tracks and loads the preamp as in operation
vckp ckp 0 {vcc-1.1}
vckn ckn 0 {vcc-0.9}
rckp ckp clkp 50
rckn ckn clkn 50

xs inp inn clkp clkn qp qn itp itn ib vcc 0 sampler
cqp qp 0 40f
cqn qn 0 40f

* code sources: a signed code, decoded to CMOS levels for each DAC
vct ct 0 0
vce ce 0 0
.func bit(c, k) {floor((abs(c) + 0.5)/2**k) - 2*floor((abs(c) + 0.5)/2**(k + 1))}
.func sgn(c) {u(c + 0.5)}

* trim DAC, 20 uA reference, its mirror 16:24 as in the lane
vtp itp tp 0
vtn itn tn 0
irt irt 0 20u
bts ts 0 V={vdd}*sgn(v(ct))
bt0 t0 0 V={vdd}*bit(v(ct), 0)
bt1 t1 0 V={vdd}*bit(v(ct), 1)
bt2 t2 0 V={vdd}*bit(v(ct), 2)
bt3 t3 0 V={vdd}*bit(v(ct), 3)
bt4 t4 0 V={vdd}*bit(v(ct), 4)
bt5 t5 0 V={vdd}*bit(v(ct), 5)
xt ts t0 t1 t2 t3 t4 t5 vdd tp tn irt vcc vdd 0 sdac units=24

* threshold DAC, 120 uA reference, b5 tied low
vep itp ep 0
ven itn en 0
ire ire 0 120u
bes es 0 V={vdd}*sgn(v(ce))
be0 e0 0 V={vdd}*bit(v(ce), 0)
be1 e1 0 V={vdd}*bit(v(ce), 1)
be2 e2 0 V={vdd}*bit(v(ce), 2)
be3 e3 0 V={vdd}*bit(v(ce), 3)
be4 e4 0 V={vdd}*bit(v(ce), 4)
xe es e0 e1 e2 e3 e4 0 vdd ep en ire vcc vdd 0 sdac

* the sweep's first point, at -0.3 V, needs more Newton steps than the default
.option itl2=200

.control
setplot const

* preamp transfer at code 0; every code's trip point is read back through it,
* since the DAC outputs are current sources on the preamp outputs
dc vd -0.3 0.3 0.5e-3
let pre = v(itp) - v(itn)
meas dc pre_zero find pre at=0
set transfer = $curplot

* step through every signed code of one DAC, then the other
setplot const
let worst = vector(3)*0
foreach dac 1 2
  setplot const
  if $dac = 1
    set name = trim
    let ncode = 63
  else
    set name = thr
    let ncode = 31
  end
  let npt = 2*ncode + 1
  let trips = vector(npt)
  let out = vector(npt)
  let diode = vector(npt)
  let amps = vector(npt)
  let idx = 0
  while idx lt npt
    let code = idx - ncode
    if $dac = 1
      alter vct dc = $&code
      op
      let const.out[idx] = v(itp) - v(itn)
      let const.diode[idx] = v(xt.dac)
      let const.amps[idx] = i(vtp) - i(vtn)
    else
      alter vce dc = $&code
      op
      let const.out[idx] = v(itp) - v(itn)
      let const.diode[idx] = v(xe.dac)
      let const.amps[idx] = i(vep) - i(ven)
    end
    destroy $curplot
    setplot $transfer
    let target = pre_zero - const.out[idx]
    meas dc code_trip when pre=$&target
    let const.trips[idx] = code_trip
    setplot const
    let idx = idx + 1
  end
  alter vct dc = 0
  alter vce dc = 0

  * linearity and range
  let steps = trips[1,npt-1] - trips[0,npt-2]
  let lsbmeas = (trips[npt-1] - trips[0])/(npt-1)
  let dnl = steps/lsbmeas - 1
  let dnlmax = vecmax(abs(dnl))
  let stepmin = vecmin(steps)/lsbmeas
  let fsmv = 1e3*(trips[npt-1] - trips[0])/2
  let lsbmv = 1e3*lsbmeas
  let fsua = 1e6*amps[npt-1]
  let vdmax = vecmax(diode)
  echo {$name}_dnl_max_lsb = $&dnlmax
  echo {$name}_step_min_lsb = $&stepmin
  echo {$name}_lsb_mv = $&lsbmv
  echo {$name}_fullscale_mv = $&fsmv
  echo {$name}_fullscale_ua = $&fsua
  echo {$name}_diode_max_v = $&vdmax
  let worst[0] = max(worst[0], dnlmax)
  let worst[1] = max(worst[1], vdmax)
  if $dac = 1
    let worst[2] = fsmv
  end
end

* the figures held to the DAC limits, over both DACs
let dnlall = worst[0]
let diodeall = worst[1]
let fsall = worst[2]
echo dnl_max_lsb = $&dnlall
echo fullscale_mv = $&fsall
echo diode_max_v = $&diodeall
.endc
.end
