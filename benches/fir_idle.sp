FIR tail and CMOS voltages in idle, calibration and data mode
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0

* input at vcm through the 50 ohm termination
vcmsrc vcmx 0 {vcc-0.8}
rcm vcmx vcm 10
rtp vcm inp 50
rtn vcm inn 50

* next stage, the amplifier's input behind 10 fF of wire, its outputs on 45 fF, on its own supply
cwp outp 0 10f
cwn outn 0 10f
vcca vcca 0 {vcc}
xamp outp outn ampp ampn iamp vcca vss cml_amp
cap ampp 0 45f
can ampn 0 45f

* bias stand-in, PTAT over an rppd resistor, gated by on with the bias block's pull-downs
von on 0 {vdd}
voff off 0 0
bptat ptat 0 v=0.26*(temper+273.15)/300.15
xrref ptat sense 0 rppd w=1u l=9.844u
vsense sense 0 0
bib0 vdd ib0 i=1.6*i(vsense)*u(v(on)-0.6)
bibuf vdd ibuf i=i(vsense)*u(v(on)-0.6)
bib1 vdd ib1 i=i(vsense)*u(v(on)-0.6)
bidly vdd idly i=i(vsense)*u(v(on)-0.6)
biamp vdd iamp i=100u*u(v(on)-0.6)
xpd0 ib0 off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpdbuf ibuf off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpd1 ib1 off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpddly idly off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpdamp iamp off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* codes, b1 = 63 and dly = 8, so both sides of every switched group are seen
vcal cal 0 0
vb0 b1_0 0 {vdd}
vb1 b1_1 0 {vdd}
vb2 b1_2 0 {vdd}
vb3 b1_3 0 {vdd}
vb4 b1_4 0 {vdd}
vb5 b1_5 0 {vdd}
vd0 dly_0 0 0
vd1 dly_1 0 0
vd2 dly_2 0 0
vd3 dly_3 0 {vdd}

xf inp inn outp outn cal b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 dly_0 dly_1 dly_2 dly_3 vcm ib0 ibuf ib1 idly vcc vdd vss fir

.csparam vddc={vdd}
.control
define mx(a, b) (a + b + abs(a - b))/2
define mn(a, b) (a + b - abs(a - b))/2

* list the collectors of every HBT whose emitter is on vss: mirror diodes, tails and dump tails
set tails = ( ib0 ibuf ib1 idly xf.xvcas.vd xf.xbuf.sin xf.xbuf.scal xf.c0 )
set tails = ( $tails xf.xc1.c xf.xc2.c xf.xc3.c xf.xc4.c xf.xc5.c xf.xc6.c xf.xc7.c )
set tails = ( $tails xf.xci.xf0.c xf.xci.xf1.c xf.xci.xf2.c xf.xci.xf3.c )
set tails = ( $tails xf.xci.xs0.c xf.xci.xs1.c xf.xci.xs2.c xf.xci.xs3.c )
set tails = ( $tails xf.xtap1.xs0.c xf.xtap1.xs1.c xf.xtap1.xs2.c xf.xtap1.xs3.c )
set tails = ( $tails xf.xtap1.xs4.c xf.xtap1.xs5.c xf.xtap1.dc )

* list every node an sg13_lv device touches, whose spread bounds any device's terminal voltage
set cmos = ( vdd cal xf.calb ibuf ib1 idly xf.xbuf.lin xf.xbuf.lcal )
set cmos = ( $cmos b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 xf.b1b_0 xf.b1b_1 xf.b1b_2 xf.b1b_3 xf.b1b_4 xf.b1b_5 )
set cmos = ( $cmos dly_0 dly_1 dly_2 dly_3 xf.dlyb_0 xf.dlyb_1 xf.dlyb_2 xf.dlyb_3 )
set cmos = ( $cmos xf.fast0 xf.fast1 xf.fast2 xf.fast3 xf.slow0 xf.slow1 xf.slow2 xf.slow3 )
set cmos = ( $cmos xf.sig0 xf.sig1 xf.sig2 xf.sig3 xf.sig4 xf.sig5 )
set cmos = ( $cmos xf.dump0 xf.dump1 xf.dump2 xf.dump3 xf.dump4 xf.dump5 )

let mode = 0
while mode < 3
  if mode = 0
    set name = idle
    alter von dc=0
    alter voff dc=$&vddc
    alter vcal dc=0
  end
  if mode = 1
    set name = cal
    alter von dc=$&vddc
    alter voff dc=0
    alter vcal dc=$&vddc
  end
  if mode = 2
    set name = data
    alter vcal dc=0
  end
  op

  * find the largest tail Vce and the spread of the sg13_lv nodes
  * A node that is not in the circuit leaves its value at the sentinel, and the run fails.
  let tail = -1
  foreach node $tails
    let value = -99
    let value = v($node)
    if value = -99
      echo "Error: no operating-point voltage for $node"
    end
    if value gt tail
      let tail = value
      set worst = $node
    end
  end
  let high = 0
  let low = 0
  foreach node $cmos
    let value = -99
    let value = v($node)
    if value = -99
      echo "Error: no operating-point voltage for $node"
    end
    let high = mx(high, value)
    let low = mn(low, value)
  end
  let span = high - low
  let icc = -i(vcc)*1e3
  echo "tail_vce_max_v_$name = $&tail"
  echo "worst tail collector in $name: $worst"
  echo "lv_span_v_$name = $&span"
  echo "fir_icc_ma_$name = $&icc"
  destroy all
  let mode = mode + 1
end
.endc
.end
