deser testbench
.param t0=200p
.param clock_phase=200p
.param clock_delay=0
.param swing=0.25
.param cm='vcc-0.25'
.param t_idle=12.2n
.param vernier_start=-110p
.param vernier_step=20p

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
* place of a word shows up as an error. The error sampler shares phase 0 with d0.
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
ve0p a4p 0 pulse('cm-swing/4' 'cm+swing/4' 't0+000p' 20p 20p 780p 2000p)
ve0n a4n 0 pulse('cm+swing/4' 'cm-swing/4' 't0+000p' 20p 20p 780p 2000p)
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

* operating point aids
* The converters' bias mirrors leave the bench without an operating point at ss_cold unless their
* diodes start near a Vbe. The 10 Gohm shunts and the DC iteration limits are the lane bench's.
* The pins start low, where every source starts, because converters passing mid-rail into the
* deserialiser's gates failed every op setting at ss_cold_high.
.nodeset v(ib0)=0.85 v(ib1)=0.85 v(ib2)=0.85 v(ib3)=0.85 v(ib4)=0.85 v(ibc)=0.85
.nodeset v(d0)=0 v(d1)=0 v(d2)=0 v(d3)=0 v(e0)=0 v(clk)=0
.options rshunt=1e10 itl1=400 itl2=200

* front registers on their own
* Copies of the rising-edge register, of d3's falling-edge latch and of d2's delayed latch run
* from a copy of the data clock path, with about the loads of the real ones. Each data pulse
* repeats every two clock cycles plus vernier_step, so its leading edge walks across the capture
* edge, rising in one copy and falling in the other.
vvck vck0 0 pulse({vdd} 0 't0+clock_phase' 20p 20p 180p 400p)
xvclk vck0 vclk vdd 0 deser_inv wn=1u wp=2u
cvclk vclk 0 20f
xvclkin vclk vclkb vdd 0 deser_inv wn=1u wp=2u
xvclkbuf vclkb vclkr vdd 0 deser_inv wn=2u wp=4u
xvgate vclkr vdd vckb vdd 0 deser_nand2 wn=4u wp=4u
xvck vckb vck vdd 0 deser_inv wn=2u wp=4u
* the rest of the real clock nets' load, less the gates of the two delayed-latch copies (about
* 0.9 fF a latch on each net at tt)
cvck vck 0 6.2f
cvckb vckb 0 6.3f
vvr vr0 0 pulse(0 {vdd} 't0+clock_phase+vernier_start' 20p 20p 250p '800p+vernier_step')
vvf vf0 0 pulse({vdd} 0 't0+clock_phase+vernier_start' 20p 20p 250p '800p+vernier_step')
vvlr vlr0 0 pulse(0 {vdd} 't0+clock_phase+vernier_start+200p' 20p 20p 250p '800p+vernier_step')
vvlf vlf0 0 pulse({vdd} 0 't0+clock_phase+vernier_start+200p' 20p 20p 250p '800p+vernier_step')
vvyr vyr0 0 pulse(0 {vdd} 't0+clock_phase+vernier_start+200p' 20p 20p 250p '800p+vernier_step')
vvyf vyf0 0 pulse({vdd} 0 't0+clock_phase+vernier_start+200p' 20p 20p 250p '800p+vernier_step')
xvr vr0 vdrb vdd 0 deser_inv wn=1u wp=2u
xvr2 vdrb vdr vdd 0 deser_inv wn=1u wp=2u
xvf vf0 vdfb vdd 0 deser_inv wn=1u wp=2u
xvf2 vdfb vdf vdd 0 deser_inv wn=1u wp=2u
xvlr vlr0 vdlrb vdd 0 deser_inv wn=1u wp=2u
xvlr2 vdlrb vdlr vdd 0 deser_inv wn=1u wp=2u
xvlf vlf0 vdlfb vdd 0 deser_inv wn=1u wp=2u
xvlf2 vdlfb vdlf vdd 0 deser_inv wn=1u wp=2u
xvyr vyr0 vdyrb vdd 0 deser_inv wn=1u wp=2u
xvyr2 vdyrb vdyr vdd 0 deser_inv wn=1u wp=2u
xvyf vyf0 vdyfb vdd 0 deser_inv wn=1u wp=2u
xvyf2 vdyfb vdyf vdd 0 deser_inv wn=1u wp=2u
cvr vdr 0 20f
cvf vdf 0 20f
cvlr vdlr 0 20f
cvlf vdlf 0 20f
cvyr vdyr 0 20f
cvyf vdyf 0 20f
xregr vdr vckb vck vmr vqr vxr vdd 0 deser_flop wn=0.6u wp=1.2u tn=0.15u tp=0.3u tl=0.26u
xregf vdf vckb vck vmf vqf vxf vdd 0 deser_flop wn=0.6u wp=1.2u tn=0.15u tp=0.3u tl=0.26u
xlatr vdlr vck vckb vylr vqlr vdd 0 deser_latch
xlatf vdlf vck vckb vylf vqlf vdd 0 deser_latch
xdelr vdyr vck vckb vyyr vqyr vdd 0 deser_delayed_latch
xdelf vdyf vck vckb vyyf vqyf vdd 0 deser_delayed_latch
cvqr vqr 0 15f
cvqf vqf 0 15f
cvqlr vqlr 0 5f
cvqlf vqlf 0 5f
cvqyr vqyr 0 5f
cvqyf vqyf 0 5f

.control
set delays = ( 0 -40p 40p )
compose pattern_high values 3 4 5 6 2
compose pattern_period values 7 9 11 13 5

* figures kept across runs live in the const plot
setplot const
let run = 0
let errors = 0
let bits_checked = 0
let words_skipped = 0
let read_margin = 1
compose setup_slack values 1 1 1 1 1
compose hold_slack values 1 1 1 1 1
let setup_nominal = vector(5)
let hold_nominal = vector(5)
let new_max = vector(6)*0 - 1
let old_min = vector(6)*0 + 1
let slot_hold = 0
let word_hold = 0
let droop = 0
let power_active_mw = 0
let power_idle_mw = 0
let idd_idle_ua = 0
let wclk_idle_half_period_ns = 0
foreach delay $delays
  alterparam clock_delay = $delay
  if run gt 0
    alterparam t_idle = 1
  end
  let vstart = -110p + 7p*run
  alterparam vernier_start = $&vstart
  reset
  if run = 0
    tran 5p 17n 0 20p
  else
    tran 5p 12.8n 0 20p
  end
  meas tran supply find v(vddd) at=1n
  let half = supply/2

  * first data edge of the last stream to start, at the deserialiser's pins
  let data_begin = 0
  meas tran first_edge when v(d0)=half rise=1
  let data_begin = max(data_begin, first_edge)
  meas tran first_edge when v(d1)=half rise=1
  let data_begin = max(data_begin, first_edge)
  meas tran first_edge when v(d2)=half rise=1
  let data_begin = max(data_begin, first_edge)
  meas tran first_edge when v(d3)=half rise=1
  let data_begin = max(data_begin, first_edge)
  meas tran first_edge when v(e0)=half rise=1
  let data_begin = max(data_begin, first_edge)

  * read each word on the falling edge of wclk and again at the end of its hold
  * The second read is 50 ps before the word latches start to open for the next word, which is
  * when wb falls. Each run starts from its own operating point, so the divider can load its first
  * word early enough that slot 0 was filled before the data began. A word is skipped unless its
  * slot 0 closed a clock period or more after data_begin. The first run tries two words and the
  * others try up to two for their one word.
  let words = 1
  if run = 0
    let words = 2
  end
  let got = vector(200)
  let tsearch = 5.5e-9
  let tried = 0
  let w = 0
  while tried lt 2 & w lt words
    meas tran tmid when v(wclk)=half fall=1 from=$&tsearch
    let tsearch = tmid + 100p
    let tried = tried + 1

    * find the word's load and its slot 0
    * The load ends as the ring enters state 0, about 2 ns before wclk falls, and slot 0 closes
    * at the end of the state 0 before it, about 3.6 ns before the load ends.
    let tback = tmid - 3n
    meas tran tload when v(xdes.wb)=half rise=1 from=$&tback
    let tfill = tload - 3.8n
    meas tran tslot when v(xdes.pb0)=half rise=1 from=$&tfill
    if tload ge tmid | tslot ge tload
      echo Error: word read at $&tmid has no load or slot 0 closing before it
    end
    echo word read at $&tmid loaded at $&tload slot 0 closed at $&tslot data from $&data_begin

    if tslot - 400p lt data_begin
      let words_skipped = words_skipped + 1
    else
      meas tran topen when v(xdes.wb)=half fall=1 from=$&tmid
      let tlate = topen - 50p
      let r = 0
      while r lt 2
        let tread = tmid
        if r = 1
          let tread = tlate
        end
        let s = 0
        while s lt 5
          let i = 0
          while i lt 10
            if s lt 4
              let bitnode = 4*i+s
              meas tran level find v(q$&bitnode) at=$&tread
            else
              meas tran level find v(qe$&i) at=$&tread
            end
            let got[50*(2*w+r)+10*s+i] = level gt half
            let read_margin = min(read_margin, abs(level - half))
            let i = i + 1
          end
          let s = s + 1
        end
        let r = r + 1
      end
      let w = w + 1
    end
  end
  let words_read = w
  if words_read = 0
    echo Error: run $&run found no word loaded after its data began
  end

  * compare with the pattern at the best alignment
  let best = 1000
  let start = 0
  while start lt 40
    let miss = 0
    let k = 0
    while k lt 2*words_read
      let w = floor(k/2)
      let s = 0
      while s lt 5
        let i = 0
        while i lt 10
          let n = start + 10*w + i
          let n = n - pattern_period[s]*floor(n/pattern_period[s])
          let expect = n lt pattern_high[s]
          if got[50*k+10*s+i] <> expect
            let miss = miss + 1
          end
          let i = i + 1
        end
        let s = s + 1
      end
      let k = k + 1
    end
    if miss lt best
      let best = miss
    end
    let start = start + 1
  end
  let errors = errors + best
  let bits_checked = bits_checked + 100*words_read

  * slack of each front register between 4.5 and 9 ns
  * d0, d1 and e0 are captured on the rising edge of the data clock, d2 and d3 on its falling edge.
  * A data edge's capture edge is the first one more than 80 ps after it, because the registers
  * sample about that long before their clock edge. The slack to the edge before that one is the
  * previous bit's hold slack.
  let s = 0
  while s lt 5
    let k = 1
    let setup_run = 1
    let hold_run = 1
    while k le 2
      if s = 0
        meas tran tdata when v(d0)=half cross=$&k from=4.5n
      end
      if s = 1
        meas tran tdata when v(d1)=half cross=$&k from=4.5n
      end
      if s = 2
        meas tran tdata when v(d2)=half cross=$&k from=4.5n
      end
      if s = 3
        meas tran tdata when v(d3)=half cross=$&k from=4.5n
      end
      if s = 4
        meas tran tdata when v(e0)=half cross=$&k from=4.5n
      end
      let tfrom = tdata + 80p
      let tback = tfrom - 400p
      if s = 2 | s = 3
        meas tran tnext when v(xdes.ck)=half fall=1 from=$&tfrom
        meas tran tprev when v(xdes.ck)=half fall=1 from=$&tback
      else
        meas tran tnext when v(xdes.ck)=half rise=1 from=$&tfrom
        meas tran tprev when v(xdes.ck)=half rise=1 from=$&tback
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

  * register copies: data edge against capture edge, and what was captured
  * Copy 0 is the register with rising data, 1 with falling data, 2 and 3 the latch likewise,
  * and 4 and 5 the delayed latch. The outputs of the register and of the delayed latch follow
  * their data, and the latch's output is inverted.
  let j = 2
  while j le 12
    let c = 0
    while c lt 6
      if c = 0
        meas tran tdat when v(vdr)=half rise=$&j
      end
      if c = 1
        meas tran tdat when v(vdf)=half fall=$&j
      end
      if c = 2
        meas tran tdat when v(vdlr)=half rise=$&j
      end
      if c = 3
        meas tran tdat when v(vdlf)=half fall=$&j
      end
      if c = 4
        meas tran tdat when v(vdyr)=half rise=$&j
      end
      if c = 5
        meas tran tdat when v(vdyf)=half fall=$&j
      end
      let tfrom = tdat - 150p
      if c lt 2
        meas tran tclk when v(vck)=half rise=1 from=$&tfrom
        let tlook = tclk + 300p
      else
        meas tran tclk when v(vck)=half fall=1 from=$&tfrom
        let tlook = tclk + 150p
      end
      if c = 0
        meas tran out find v(vqr) at=$&tlook
        let captured = out gt half
      end
      if c = 1
        meas tran out find v(vqf) at=$&tlook
        let captured = out lt half
      end
      if c = 2
        meas tran out find v(vqlr) at=$&tlook
        let captured = out lt half
      end
      if c = 3
        meas tran out find v(vqlf) at=$&tlook
        let captured = out gt half
      end
      if c = 4
        meas tran out find v(vqyr) at=$&tlook
        let captured = out gt half
      end
      if c = 5
        meas tran out find v(vqyf) at=$&tlook
        let captured = out lt half
      end
      let offset = tdat - tclk
      if captured
        let new_max[c] = max(new_max[c], offset)
      else
        let old_min[c] = min(old_min[c], offset)
      end
      let c = c + 1
    end
    let j = j + 1
  end

  * slot and word storage through their longest holds, and supply current
  * Slot 0 holds from the end of state 0 until it opens again, and each word latch from the end of
  * one load to the start of the next. A pass gate is fully closed once its pmos gate has risen
  * and starts to open as that gate falls. The droop is how far a held node is from its nearer
  * rail 100 ps before its gate starts to open.
  if run = 0
    meas tran tslot when v(xdes.pb0)=half rise=1 from=6n
    meas tran tslot_open when v(xdes.pb0)=half fall=1 from=$&tslot
    meas tran tload when v(xdes.wb)=half rise=1 from=6n
    meas tran tload_open when v(xdes.wb)=half fall=1 from=$&tload
    let slot_hold = tslot_open - tslot
    let word_hold = tload_open - tload
    let tsample = tslot_open - 100p
    let wsample = tload_open - 100p
    let held = vector(10)
    meas tran level find v(xdes.xs0.xslots.sx0) at=$&tsample
    let held[0] = level
    meas tran level find v(xdes.xs1.xslots.sx0) at=$&tsample
    let held[1] = level
    meas tran level find v(xdes.xs2.xslots.sx0) at=$&tsample
    let held[2] = level
    meas tran level find v(xdes.xs3.xslots.sx0) at=$&tsample
    let held[3] = level
    meas tran level find v(xdes.xse.xslots.sx0) at=$&tsample
    let held[4] = level
    meas tran level find v(xdes.xs0.xslots.wx0) at=$&wsample
    let held[5] = level
    meas tran level find v(xdes.xs1.xslots.wx0) at=$&wsample
    let held[6] = level
    meas tran level find v(xdes.xs2.xslots.wx0) at=$&wsample
    let held[7] = level
    meas tran level find v(xdes.xs3.xslots.wx0) at=$&wsample
    let held[8] = level
    meas tran level find v(xdes.xse.xslots.wx0) at=$&wsample
    let held[9] = level
    let k = 0
    while k lt 10
      let level = held[k]
      let droop = max(droop, min(abs(level), abs(supply - level)))
      let k = k + 1
    end
    meas tran idd_active avg i(vvddd) from=6.5n to=10.5n
    meas tran idd_idle avg i(vvddd) from=12.8n to=16.8n
    meas tran wclk_idle_rise when v(wclk)=half rise=1 from=12.8n
    meas tran wclk_idle_fall when v(wclk)=half fall=1 from=12.8n
    let wclk_idle_half_period_ns = abs(wclk_idle_fall - wclk_idle_rise)*1e9
    let power_active_mw = -idd_active*supply*1e3
    let power_idle_mw = -idd_idle*supply*1e3
    let idd_idle_ua = -idd_idle*1e6
  end
  let run = run + 1
end

* each copy's own setup and hold from its flip points
setplot const
let flip = (new_max + old_min)/2
let c = 0
while c lt 6
  if new_max[c] ge old_min[c]
    echo Error: register copy $&c captured out of order, so its flip point is undefined
  end
  if new_max[c] lt -0.5
    echo Error: register copy $&c captured no edge, so the sweep missed its flip point
  end
  if old_min[c] gt 0.5
    echo Error: register copy $&c captured every edge, so the sweep missed its flip point
  end
  let c = c + 1
end
let rise_register_setup_ps = -min(flip[0], flip[1])*1e12
let rise_register_hold_ps = max(flip[0], flip[1])*1e12
let fall_register_setup_ps = -min(flip[2], flip[3])*1e12
let fall_register_hold_ps = max(flip[2], flip[3])*1e12
let delayed_register_setup_ps = -min(flip[4], flip[5])*1e12
let delayed_register_hold_ps = max(flip[4], flip[5])*1e12
let register_setup = vector(5)*0 + rise_register_setup_ps
let register_hold = vector(5)*0 + rise_register_hold_ps
let register_setup[2] = delayed_register_setup_ps
let register_setup[3] = fall_register_setup_ps
let register_hold[2] = delayed_register_hold_ps
let register_hold[3] = fall_register_hold_ps
let setup_margin = setup_slack*1e12 - register_setup
let hold_margin = hold_slack*1e12 - register_hold
let setup_nominal_margin = setup_nominal*1e12 - register_setup
let hold_nominal_margin = hold_nominal*1e12 - register_hold
let setup_margin_ps_d0 = setup_margin[0]
let setup_margin_ps_d1 = setup_margin[1]
let setup_margin_ps_d2 = setup_margin[2]
let setup_margin_ps_d3 = setup_margin[3]
let setup_margin_ps_e0 = setup_margin[4]
let hold_margin_ps_d0 = hold_margin[0]
let hold_margin_ps_d1 = hold_margin[1]
let hold_margin_ps_d2 = hold_margin[2]
let hold_margin_ps_d3 = hold_margin[3]
let hold_margin_ps_e0 = hold_margin[4]
let setup_nominal_ps_d0 = setup_nominal_margin[0]
let setup_nominal_ps_d1 = setup_nominal_margin[1]
let setup_nominal_ps_d2 = setup_nominal_margin[2]
let setup_nominal_ps_d3 = setup_nominal_margin[3]
let setup_nominal_ps_e0 = setup_nominal_margin[4]
let hold_nominal_ps_d0 = hold_nominal_margin[0]
let hold_nominal_ps_d1 = hold_nominal_margin[1]
let hold_nominal_ps_d2 = hold_nominal_margin[2]
let hold_nominal_ps_d3 = hold_nominal_margin[3]
let hold_nominal_ps_e0 = hold_nominal_margin[4]
let vernier_step_ps = 7
let read_margin_mv = read_margin*1e3
let slot_hold_ns = slot_hold*1e9
let word_hold_ns = word_hold*1e9
let hold_longest_ns = max(slot_hold_ns, word_hold_ns)
let storage_droop_mv = droop*1e3
echo
echo results
print errors bits_checked words_skipped read_margin_mv
print rise_register_setup_ps rise_register_hold_ps fall_register_setup_ps fall_register_hold_ps
print delayed_register_setup_ps delayed_register_hold_ps vernier_step_ps
print setup_margin_ps_d0 setup_margin_ps_d1 setup_margin_ps_d2 setup_margin_ps_d3 setup_margin_ps_e0
print hold_margin_ps_d0 hold_margin_ps_d1 hold_margin_ps_d2 hold_margin_ps_d3 hold_margin_ps_e0
print setup_nominal_ps_d0 setup_nominal_ps_d1 setup_nominal_ps_d2 setup_nominal_ps_d3 setup_nominal_ps_e0
print hold_nominal_ps_d0 hold_nominal_ps_d1 hold_nominal_ps_d2 hold_nominal_ps_d3 hold_nominal_ps_e0
print slot_hold_ns word_hold_ns hold_longest_ns storage_droop_mv
print power_active_mw power_idle_mw idd_idle_ua wclk_idle_half_period_ns
.endc
.end
