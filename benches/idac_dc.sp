idac dc transfer

vvdd vdd 0 dc {vdd}
ven en 0 dc {vdd}

* reference, the 20 uA that bias sinks
iiref iref 0 dc 20u

* code sweep drives the six bit lines at cmos levels
vcode code 0 dc 0
bb0 b0 0 v = {vdd}*(v(code) - 2*floor(v(code)/2 + 0.01))
bb1 b1 0 v = {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
bb2 b2 0 v = {vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
bb3 b3 0 v = {vdd}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
bb4 b4 0 v = {vdd}*(floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))
bb5 b5 0 v = {vdd}*(floor(v(code)/32 + 0.01) - 2*floor(v(code)/64 + 0.01))

xdac b0 b1 b2 b3 b4 b5 en iout iref vdd 0 idac

* receiving hbt mirror diode, 16 x Nx=1, behind an ammeter
vm iout dd 0
xd1 dd dd 0 0 npn13G2 Nx=1
xd2 dd dd 0 0 npn13G2 Nx=1
xd3 dd dd 0 0 npn13G2 Nx=1
xd4 dd dd 0 0 npn13G2 Nx=1
xd5 dd dd 0 0 npn13G2 Nx=1
xd6 dd dd 0 0 npn13G2 Nx=1
xd7 dd dd 0 0 npn13G2 Nx=1
xd8 dd dd 0 0 npn13G2 Nx=1
xd9 dd dd 0 0 npn13G2 Nx=1
xd10 dd dd 0 0 npn13G2 Nx=1
xd11 dd dd 0 0 npn13G2 Nx=1
xd12 dd dd 0 0 npn13G2 Nx=1
xd13 dd dd 0 0 npn13G2 Nx=1
xd14 dd dd 0 0 npn13G2 Nx=1
xd15 dd dd 0 0 npn13G2 Nx=1
xd16 dd dd 0 0 npn13G2 Nx=1

.control
* sweep all 64 codes
dc vcode 0 63 1
let iout_ua = i(vm)*1e6
let lsb = (iout_ua[63] - iout_ua[0])/63
let steps = iout_ua[1,63] - iout_ua[0,62]
let dnl = steps/lsb - 1
let ideal = iout_ua[0] + lsb*v(code)
let inl = (iout_ua - ideal)/lsb
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let step_min_ua = vecmin(steps)
let fullscale_ua = iout_ua[63]
let lsb_ua = lsb
let diode_max_mv = vecmax(v(dd))*1e3
let headroom_min_mv = (v(vdd)[0] - vecmax(v(dd)))*1e3
print dnl_max_lsb inl_max_lsb step_min_ua fullscale_ua lsb_ua diode_max_mv headroom_min_mv

* idle: en low
alter ven dc = 0
op
let idle_iout_ua = i(vm)*1e6
let idle_node_mv = v(iout)*1e3
print idle_iout_ua idle_node_mv
.endc
.end
