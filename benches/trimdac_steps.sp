* trim DAC unit current, steps and half step

.param ibias=0.72u

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iib vdd ib {ibias}

* CODE AND HALF
* codes 32 to 63 repeat 0 to 31 with HALF high
vcode code 0 0
bt0 trim0 0 v = v(vdd)*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
bt1 trim1 0 v = v(vdd)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bt2 trim2 0 v = v(vdd)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bt3 trim3 0 v = v(vdd)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bt4 trim4 0 v = v(vdd)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bhalf half 0 v = v(vdd)*floor((v(code)+0.5)/32)

* OUTPUTS HELD AT THE OTA1 FIRST-STAGE LEVEL
vout out 0 0.45
vop iop out 0
von ion out 0

xdut vdd 0 ib trim4 trim3 trim2 trim1 trim0 half iop ion trimdac

.control
set num_threads=1
dc vcode 0 63 1
let difference = i(vop) - i(von)
let iu = (difference[31] - difference[0])/62
let iu_na = iu*1e9
echo "iu_na = $&iu_na"

* STEPS
* each code step should move the difference by exactly 2 Iu
let steps = difference[1,31] - difference[0,30]
let dnl_lsb = vecmax(abs(steps/(2*iu) - 1))
echo "dnl_lsb = $&dnl_lsb"

* HALF STEP
let half_lsb = (difference[16] - difference[48])/iu
echo "half_lsb = $&half_lsb"
let supply = -i(vsup)
let idd_ua = vecmax(supply)*1e6
let vib = v(ib)
let ib_pin_v = vecmin(vib)
echo "idd_ua = $&idd_ua"
echo "ib_pin_v = $&ib_pin_v"

* OUTPUT SWING
* full-scale difference with both outputs over the first-stage range
alter vcode dc = 31
dc vout 0.3 0.65 0.05
let span = i(vop) - i(von)
let swing_change_pct = vecmax(abs(span/span[3] - 1))*100
echo "swing_change_pct = $&swing_change_pct"
.endc

.end
