hebdel offset calibration: power-up, co-simulated search, MEAS drift
* The supply ramps over 2 us with every capacitor at 0 V, RST_N rises 5 us later and
* the controller searches the trim code. MEAS then rises, the controller resets the
* integrators once more and holds the input short with HALF low. The drift of
* integrator 1 over 16 cycles, divided by 16 a1, is the residual input-referred offset.
* The same drift in the first trial (code 16 with HALF, no correction) is the offset
* before trim. Both include switch charge injection.

.include board.inc
.include ip.inc
.param t_ramp = 2u
.param t_rstn = {18*tcyc + tcyc/4}
.param t_meas = {114*tcyc + tcyc/4}

* INPUT AT MID-SCALE
rinp inp vcm 1k
rinn inn vcm 1k

* CONTROL PINS
vrst_unit rst_unit 0 pwl(0 0 {t_rstn} 0 {t_rstn + 1n} 1)
brst rst_host 0 v = v(vdd)*v(rst_unit)
rrst rst_host rst_n 100
vmeas_unit meas_unit 0 pwl(0 0 {t_meas} 0 {t_meas + 1n} 1)
bmeas meas_host 0 v = v(vdd)*v(meas_unit)
rmeas meas_host meas 100
rload load 0 100
rt4 trim_in4 0 100
rt3 trim_in3 0 100
rt2 trim_in2 0 100
rt1 trim_in1 0 100
rt0 trim_in0 0 100

xdut vdd 0 inp inn vrefp vrefn vcm ibias clk rst_n load meas trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 dout cal_done hebdel
cdout dout 0 50f
cdone cal_done 0 50f

.control
set num_threads=1
set numdgt=9
let tcyc = 390.625e-9
let t_rstn = 18*tcyc + tcyc/4
save v(xdut.xcore.out1p) v(xdut.xcore.out1n) v(xdut.int_rst) v(cal_done)
+ v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
let t_stop = 137*tcyc
tran 1e-9 $&t_stop
let vout = v(xdut.xcore.out1p) - v(xdut.xcore.out1n)

* SEARCH
meas tran t_done when v(cal_done)=0.5 rise=1
let cal_done_cycles = (t_done - t_rstn)/tcyc
meas tran t_first when v(xdut.int_rst)=0.5 fall=1
let t_a = t_first + tcyc/4
let t_b = t_first + 16.25*tcyc
meas tran first_start find vout at=$&t_a
meas tran first_end find vout at=$&t_b

* TRIM CODE
meas tran b4 find v(xdut.trim4) at=$&t_done
meas tran b3 find v(xdut.trim3) at=$&t_done
meas tran b2 find v(xdut.trim2) at=$&t_done
meas tran b1 find v(xdut.trim1) at=$&t_done
meas tran b0 find v(xdut.trim0) at=$&t_done
let trim_code = 16*(b4 gt 0.5) + 8*(b3 gt 0.5) + 4*(b2 gt 0.5) + 2*(b1 gt 0.5) + (b0 gt 0.5)

* RESIDUAL
meas tran t_meas_rst when v(xdut.int_rst)=0.5 fall=last
let t_a = t_meas_rst + tcyc/4
let t_b = t_meas_rst + 16.25*tcyc
meas tran residual_start find vout at=$&t_a
meas tran residual_end find vout at=$&t_b
if t_meas_rst lt t_done
  echo Error: no integrator reset followed MEAS
end
print cal_done_cycles trim_code
.endc
.end
