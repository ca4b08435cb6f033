deser testbench
.param t0=200p
.param clock_phase=200p
.param clock_delay=0
.param swing=0.25
.param cm='vcc-0.25'
.param t_idle=12.2n
.param vernier_start=-170p

* supplies, the deserialiser on its own source
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
ven en 0 pwl(0 {vdd} 't_idle' {vdd} 't_idle+50p' 0)

* bias stand-in for six converters, 100 uA PTAT over rppd
bvref rtop 0 v='(temper+273.15)/300.15'
vsense rtop rmid 0
xrref rmid 0 0 rppd w=2u l=76.9u
fi0 vdd ib0 vsense 1
fi1 vdd ib1 vsense 1
fi2 vdd ib2 vsense 1
fi3 vdd ib3 vsense 1
fi4 vdd ib4 vsense 1
fic vdd ibc vsense 1

* sampler stand-ins, 50 ohm per side, 20 ps edges
* Stream s changes at t0 + s x 100 ps and repeats h ones then p - h zeros: d0 3 of 7, d1 4 of 9,
* d2 5 of 11, d3 6 of 13, e0 2 of 5. The periods share no factor with 10, so a bit in the wrong
* place of a word shows up as an error.
vd0p a0p 0 pulse('cm-swing/4' 'cm+swing/4' 't0+000p' 20p 20p 1180p 2800p)
vd0n a0n 0 pulse('cm+swing/4' 'cm-swing/4' 't0+000p' 20p 20p 1180p 2800p)
r0p a0p i0p 50
r0n a0n i0n 50
vd1p a1p 0 pulse('cm-swing/4' 'cm+swing/4' 't0+100p' 20p 20p 1580p 3600p)
vd1n a1n 0 pulse('cm+swing/4' 'cm-swing/4' 't0+100p' 20p 20p 1580p 3600p)
r1p a1p i1p 50
r1n a1n i1n 50
vd2p a2p 0 pulse('cm-swing/4' 'cm+swing/4' 't0+200p' 20p 20p 1980p 4400p)
vd2n a2n 0 pulse('cm+swing/4' 'cm-swing/4' 't0+200p' 20p 20p 1980p 4400p)
r2p a2p i2p 50
r2n a2n i2n 50
vd3p a3p 0 pulse('cm-swing/4' 'cm+swing/4' 't0+300p' 20p 20p 2380p 5200p)
vd3n a3n 0 pulse('cm+swing/4' 'cm-swing/4' 't0+300p' 20p 20p 2380p 5200p)
r3p a3p i3p 50
r3n a3n i3n 50
ve0p a4p 0 pulse('cm-swing/4' 'cm+swing/4' 't0+400p' 20p 20p 780p 2000p)
ve0n a4n 0 pulse('cm+swing/4' 'cm-swing/4' 't0+400p' 20p 20p 780p 2000p)
r4p a4p i4p 50
r4n a4n i4n 50

* bench clock, 2.5 GHz, rising crossing clock_phase after d0 changes
vckp ckp 0 pulse('cm-swing/4' 'cm+swing/4' 't0+clock_phase+clock_delay' 20p 20p 180p 400p)
vckn ckn 0 pulse('cm+swing/4' 'cm-swing/4' 't0+clock_phase+clock_delay' 20p 20p 180p 400p)
rckp ckp ickp 50
rckn ckn ickn 50

* converters and their wire loads as in the lane
xc0 i0p i0n d0 ib0 vcc vdd 0 cml2cmos
xc1 i1p i1n d1 ib1 vcc vdd 0 cml2cmos
xc2 i2p i2n d2 ib2 vcc vdd 0 cml2cmos
xc3 i3p i3n d3 ib3 vcc vdd 0 cml2cmos
xc4 i4p i4n e0 ib4 vcc vdd 0 cml2cmos
xcc ickp ickn clk ibc vcc vdd 0 cml2cmos
cw0 d0 0 20f
cw1 d1 0 20f
cw2 d2 0 20f
cw3 d3 0 20f
cw4 e0 0 20f
cwc clk 0 20f

* deserialiser under test, 2 fF per word bit and 10 fF on wclk
xdes d0 d1 d2 d3 e0 clk en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 qe8 qe9 wclk vddd 0 deser
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f
cq8 q8 0 2f
cq9 q9 0 2f
cq10 q10 0 2f
cq11 q11 0 2f
cq12 q12 0 2f
cq13 q13 0 2f
cq14 q14 0 2f
cq15 q15 0 2f
cq16 q16 0 2f
cq17 q17 0 2f
cq18 q18 0 2f
cq19 q19 0 2f
cq20 q20 0 2f
cq21 q21 0 2f
cq22 q22 0 2f
cq23 q23 0 2f
cq24 q24 0 2f
cq25 q25 0 2f
cq26 q26 0 2f
cq27 q27 0 2f
cq28 q28 0 2f
cq29 q29 0 2f
cq30 q30 0 2f
cq31 q31 0 2f
cq32 q32 0 2f
cq33 q33 0 2f
cq34 q34 0 2f
cq35 q35 0 2f
cq36 q36 0 2f
cq37 q37 0 2f
cq38 q38 0 2f
cq39 q39 0 2f
cqe0 qe0 0 2f
cqe1 qe1 0 2f
cqe2 qe2 0 2f
cqe3 qe3 0 2f
cqe4 qe4 0 2f
cqe5 qe5 0 2f
cqe6 qe6 0 2f
cqe7 qe7 0 2f
cqe8 qe8 0 2f
cqe9 qe9 0 2f
cwclk wclk 0 10f

* setup and hold of the front register on its own
* A copy of the register is clocked through the same gate and buffers as the front registers, with
* about the same loads. Its data pulse repeats every two clock cycles plus 20 ps, so the data edge
* walks across the clock edge, rising in one copy and falling in the other.
vvck vck0 0 pulse(0 {vdd} 't0+clock_phase' 20p 20p 180p 400p)
xvck1 vck0 vck1 vdd 0 deser_inv wn=1u wp=2u
xvgate vck1 vdd vck2 vdd 0 deser_nand2 wn=2u wp=2u
xvck3 vck2 vck3 vdd 0 deser_inv wn=3u wp=6u
cvck3 vck3 0 30f
xvck4 vck3 vck4 vdd 0 deser_inv wn=0.6u wp=1.2u
xvck vck4 vck vdd 0 deser_inv wn=1u wp=2u
cvck vck 0 5f
vvr vr0 0 pulse({vdd} 0 't0+clock_phase+vernier_start+40p' 20p 20p 250p 820p)
xvr vr0 vdr vdd 0 deser_inv wn=1u wp=2u
vvf vf0 0 pulse(0 {vdd} 't0+clock_phase+vernier_start+40p' 20p 20p 250p 820p)
xvf vf0 vdf vdd 0 deser_inv wn=1u wp=2u
cvr vdr 0 20f
cvf vdf 0 20f
xregr vdr vck vqr vdd 0 deser_tspc
xregf vdf vck vqf vdd 0 deser_tspc
cvqr vqr 0 10f
cvqf vqf 0 10f

* Dynamic nodes in the deserialiser leave the operating point without a solution at ss, so every
* node gets 10 Gohm to ground. It drains a held 2 fF node by at most 60 mV per ns.
.options rshunt=1e10

.control
set delays = ( 0 -40p 40p )
let run = 0
let errors = 0
let bits_checked = 0
let flips_rise_lo = -1
compose setup_slack values 1 1 1 1 1
compose hold_slack values 1 1 1 1 1
let setup_nominal = vector(5)
let hold_nominal = vector(5)
let rise_new_max = -1
let rise_old_min = 1
let fall_new_max = -1
let fall_old_min = 1
compose pattern_high values 3 4 5 6 2
compose pattern_period values 7 9 11 13 5
foreach delay $delays
  alterparam clock_delay = $delay
  if run > 0
    alterparam t_idle = 1
  end
  let vstart = -170p + 7p*run
  alterparam vernier_start = $&vstart
  reset
  tran 1p 14n
  meas tran supply find v(vddd) at=1n
  let half = supply/2

  * read two words on the falling edge of wclk
  let got = vector(100)
  let w = 0
  while w < 2
    let edge = w + 1
    meas tran tread when v(wclk)=half fall=$&edge from=7n
    let s = 0
    while s < 5
      let i = 0
      while i < 10
        if s < 4
          let bitnode = 4*i+s
          meas tran level find v(q$&bitnode) at=$&tread
        else
          meas tran level find v(qe$&i) at=$&tread
        end
        let got[50*w+10*s+i] = level > half
        let i = i + 1
      end
      let s = s + 1
    end
    let w = w + 1
  end

  * compare with the pattern at the best alignment
  let best = 1000
  let start = 0
  while start < 40
    let miss = 0
    let w = 0
    while w < 2
      let s = 0
      while s < 5
        let i = 0
        while i < 10
          let n = start + 10*w + i
          let n = n - pattern_period[s]*floor(n/pattern_period[s])
          let expect = n < pattern_high[s]
          if got[50*w+10*s+i] <> expect
            let miss = miss + 1
          end
          let i = i + 1
        end
        let s = s + 1
      end
      let w = w + 1
    end
    if miss < best
      let best = miss
    end
    let start = start + 1
  end
  let errors = errors + best
  let bits_checked = bits_checked + 100

  * slack of each front register between 7 and 12 ns
  let s = 0
  while s < 5
    let k = 1
    let setup_run = 1
    let hold_run = 1
    while k <= 6
      if s = 0
        meas tran tdata when v(d0)=half cross=$&k from=7n
      end
      if s = 1
        meas tran tdata when v(d1)=half cross=$&k from=7n
      end
      if s = 2
        meas tran tdata when v(d2)=half cross=$&k from=7n
      end
      if s = 3
        meas tran tdata when v(d3)=half cross=$&k from=7n
      end
      if s = 4
        meas tran tdata when v(e0)=half cross=$&k from=7n
      end
      let tback = tdata - 400p
      if s = 2 | s = 3
        meas tran tnext when v(xdes.ckf)=half rise=1 from=$&tdata
        meas tran tprev when v(xdes.ckf)=half rise=1 from=$&tback
      else
        meas tran tnext when v(xdes.ckr)=half rise=1 from=$&tdata
        meas tran tprev when v(xdes.ckr)=half rise=1 from=$&tback
      end
      let setup_run = min(setup_run, tnext - tdata)
      let hold_run = min(hold_run, tdata - tprev)
      let k = k + 1
    end
    let setup_slack[s] = min(setup_slack[s], setup_run)
    let hold_slack[s] = min(hold_slack[s], hold_run)
    if run = 0
      let setup_nominal[s] = setup_run
      let hold_nominal[s] = hold_run
    end
    let s = s + 1
  end

  * vernier register: data edge against clock edge, and what was captured
  let j = 1
  while j <= 16
    meas tran tdr when v(vdr)=half rise=$&j
    let tfrom = tdr - 100p
    meas tran ter when v(vck)=half rise=1 from=$&tfrom
    let tlook = ter + 250p
    meas tran qr find v(vqr) at=$&tlook
    let offset = tdr - ter
    if qr < half
      let rise_new_max = max(rise_new_max, offset)
    else
      let rise_old_min = min(rise_old_min, offset)
    end
    meas tran tdf when v(vdf)=half fall=$&j
    let tfrom = tdf - 100p
    meas tran tef when v(vck)=half rise=1 from=$&tfrom
    let tlook = tef + 250p
    meas tran qf find v(vqf) at=$&tlook
    let offset = tdf - tef
    if qf > half
      let fall_new_max = max(fall_new_max, offset)
    else
      let fall_old_min = min(fall_old_min, offset)
    end
    let j = j + 1
  end

  * deserialiser supply with en high and, in the first run, en low
  if run = 0
    meas tran idd_active avg i(vvddd) from=7n to=12n
    meas tran idd_idle avg i(vvddd) from=12.6n to=14n
    meas tran wclk_in_idle when v(wclk)=half rise=1 from=12.6n
    let power_active_mw = -idd_active*supply*1e3
    let power_idle_mw = -idd_idle*supply*1e3
  end
  let run = run + 1
end

* register's own setup and hold from the flip points of the vernier
let flip_rise = (rise_new_max + rise_old_min)/2
let flip_fall = (fall_new_max + fall_old_min)/2
let register_setup_ps = -min(flip_rise, flip_fall)*1e12
let register_hold_ps = max(flip_rise, flip_fall)*1e12
let setup_margin_ps_d0 = setup_slack[0]*1e12 - register_setup_ps
let setup_margin_ps_d1 = setup_slack[1]*1e12 - register_setup_ps
let setup_margin_ps_d2 = setup_slack[2]*1e12 - register_setup_ps
let setup_margin_ps_d3 = setup_slack[3]*1e12 - register_setup_ps
let setup_margin_ps_e0 = setup_slack[4]*1e12 - register_setup_ps
let hold_margin_ps_d0 = hold_slack[0]*1e12 - register_hold_ps
let hold_margin_ps_d1 = hold_slack[1]*1e12 - register_hold_ps
let hold_margin_ps_d2 = hold_slack[2]*1e12 - register_hold_ps
let hold_margin_ps_d3 = hold_slack[3]*1e12 - register_hold_ps
let hold_margin_ps_e0 = hold_slack[4]*1e12 - register_hold_ps
let setup_nominal_ps_d0 = setup_nominal[0]*1e12 - register_setup_ps
let setup_nominal_ps_d1 = setup_nominal[1]*1e12 - register_setup_ps
let setup_nominal_ps_d2 = setup_nominal[2]*1e12 - register_setup_ps
let setup_nominal_ps_d3 = setup_nominal[3]*1e12 - register_setup_ps
let setup_nominal_ps_e0 = setup_nominal[4]*1e12 - register_setup_ps
let hold_nominal_ps_d0 = hold_nominal[0]*1e12 - register_hold_ps
let hold_nominal_ps_d1 = hold_nominal[1]*1e12 - register_hold_ps
let hold_nominal_ps_d2 = hold_nominal[2]*1e12 - register_hold_ps
let hold_nominal_ps_d3 = hold_nominal[3]*1e12 - register_hold_ps
let hold_nominal_ps_e0 = hold_nominal[4]*1e12 - register_hold_ps
let vernier_step_ps = 7
echo
echo results
print errors bits_checked
print register_setup_ps register_hold_ps vernier_step_ps
print setup_margin_ps_d0 setup_margin_ps_d1 setup_margin_ps_d2 setup_margin_ps_d3 setup_margin_ps_e0
print hold_margin_ps_d0 hold_margin_ps_d1 hold_margin_ps_d2 hold_margin_ps_d3 hold_margin_ps_e0
print setup_nominal_ps_d0 setup_nominal_ps_d1 setup_nominal_ps_d2 setup_nominal_ps_d3 setup_nominal_ps_e0
print hold_nominal_ps_d0 hold_nominal_ps_d1 hold_nominal_ps_d2 hold_nominal_ps_d3 hold_nominal_ps_e0
print power_active_mw power_idle_mw
.endc
.end
