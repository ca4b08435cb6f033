differential return loss at the pad
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}

* test port, 50 ohm a side behind the host board's 100 nF, ammeters at the pads
vportp sp 0 dc 0 ac 0.5
vportn sn 0 dc 0 ac 0.5 180
rportp sp cp 50
rportn sn cn 50
ccp cp mp 100n
ccn cn mn 100n
vmp mp padp 0
vmn mn padn 0

* pads and termination with the lane's wires
xpadp padp inp vcc 0 rx_pad
xpadn padn inn vcc 0 rx_pad
xterm inp inn vcm 0 rx_term
cwinp inp 0 20f
cwinn inn 0 20f
cwvcm vcm 0 40f

* bias and main-tap DAC at code 32
xbias en vcm ibuf ib1 idly iamp is0 is1 is2 is3 is4 ic0 ic1 ic2 ic3 ic4 ick irg it0 it1 it2 it3 it4 ith
+ vcc vdd 0 bias
vg0 g0_0 0 0
vg1 g0_1 0 0
vg2 g0_2 0 0
vg3 g0_3 0 0
vg4 g0_4 0 0
vg5 g0_5 0 {vdd}
xgain g0_0 g0_1 g0_2 g0_3 g0_4 g0_5 en ib0 irg vdd 0 idac

* bias outputs that feed the samplers, converters and sdacs, on resistors near their loads' levels
ris0 is0 0 5k
ris1 is1 0 5k
ris2 is2 0 5k
ris3 is3 0 5k
ris4 is4 0 5k
ric0 ic0 0 5k
ric1 ic1 0 5k
ric2 ic2 0 5k
ric3 ic3 0 5k
ric4 ic4 0 5k
rick ick 0 5k
rit0 vdd it0 50k
rit1 vdd it1 50k
rit2 vdd it2 50k
rit3 vdd it3 50k
rit4 vdd it4 50k
rith vdd ith 50k

* FIR in data mode at b1 = 48 and dly = 8, near the lane's codes
vcal cal 0 0
vb0 b1_0 0 0
vb1 b1_1 0 0
vb2 b1_2 0 0
vb3 b1_3 0 0
vb4 b1_4 0 {vdd}
vb5 b1_5 0 {vdd}
vd0 dly_0 0 0
vd1 dly_1 0 0
vd2 dly_2 0 0
vd3 dly_3 0 {vdd}
xfir inp inn firp firn cal b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 dly_0 dly_1 dly_2 dly_3 vcm ib0 ibuf ib1 idly
+ vcc vdd 0 fir
cwfirp firp 0 10f
cwfirn firn 0 10f

* amplifier, its outputs on the five samplers' inputs and the wire
xamp firp firn ampp ampn iamp vcc 0 cml_amp
campp ampp 0 60f
campn ampn 0 60f

.control
* operating point, then the port's differential impedance and sdd11
op
let pad_cm = (v(padp) + v(padn))/2
echo "pad_cm_v = $&pad_cm"
ac dec 40 50meg 5g
let zdiff = (v(padp) - v(padn))/((i(vmp) - i(vmn))/2)
let sdd11 = (zdiff - 100)/(zdiff + 100)
let rl = -20*log10(mag(sdd11))
let rl_min_db = vecmin(rl)
let last = length(rl) - 1
let rl_5g_db = rl[last]
let zdiff_dc = real(zdiff[0])

* frequency of the lowest return loss
let index = 0
let lowest = 0
while index <= last
  if rl[index] <= rl_min_db
    let lowest = index
  end
  let index = index + 1
end
let rl_min_ghz = real(frequency[lowest])/1e9
echo "rl_min_db = $&rl_min_db"
echo "rl_5g_db = $&rl_5g_db"
echo "rl_min_ghz = $&rl_min_ghz"
echo "zdiff_50meg_ohm = $&zdiff_dc"
.endc
.end
