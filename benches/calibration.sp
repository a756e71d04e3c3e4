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
+ v(xdut.xcore.xint1.sp) v(xdut.xcore.xint1.sn) v(xdut.xcore.out2p) v(xdut.xcore.out2n)
+ v(xdut.xcore.p1) v(dout) v(vdd)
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

* TRIALS
* Each trial of the search writes one row of trials.txt. Its measures go to /dev/null,
* so that the log holds only the figures above. The controller reads DOUT at the edge
* that raises INT_RST again, and that DOUT was latched at the P1 rise one cycle before.
let sum1 = v(xdut.xcore.xint1.sp) - v(xdut.xcore.xint1.sn)
let vout2 = v(xdut.xcore.out2p) - v(xdut.xcore.out2n)
let p1_level = v(xdut.xcore.p1) - 0.5*v(vdd)
echo "trial code t_release t_latch int1_start int1_end sum1_start int2_latch dout" > trials.txt
foreach trial 1 2 3 4 5
  * A failed measure keeps its old value, so each trial starts with none.
  unlet t_release t_decide t_latch trial_start trial_end trial_sum trial_int2 trial_dout
  unlet trial_vdd c4 c3 c2 c1 c0 half_vdd trial_code trial_bit
  meas tran t_release when v(xdut.int_rst)=0.5 fall=$trial > /dev/null
  meas tran t_decide when v(xdut.int_rst)=0.5 rise=1 td=$&t_release > /dev/null
  let t_a = t_release + tcyc/4
  let t_b = t_release + 16.25*tcyc
  let t_c = t_decide - 1.5*tcyc
  meas tran t_latch when p1_level=0 rise=1 td=$&t_c > /dev/null
  meas tran trial_start find vout at=$&t_a > /dev/null
  meas tran trial_end find vout at=$&t_b > /dev/null
  meas tran trial_sum find sum1 at=$&t_a > /dev/null
  meas tran trial_int2 find vout2 at=$&t_latch > /dev/null
  meas tran trial_dout find v(dout) at=$&t_decide > /dev/null
  meas tran trial_vdd find v(vdd) at=$&t_decide > /dev/null
  meas tran c4 find v(xdut.trim4) at=$&t_a > /dev/null
  meas tran c3 find v(xdut.trim3) at=$&t_a > /dev/null
  meas tran c2 find v(xdut.trim2) at=$&t_a > /dev/null
  meas tran c1 find v(xdut.trim1) at=$&t_a > /dev/null
  meas tran c0 find v(xdut.trim0) at=$&t_a > /dev/null
  let half_vdd = trial_vdd/2
  let trial_code = 16*(c4 gt half_vdd) + 8*(c3 gt half_vdd) + 4*(c2 gt half_vdd) + 2*(c1 gt half_vdd) + (c0 gt half_vdd)
  let trial_bit = trial_dout gt half_vdd
  echo "$trial $&trial_code $&t_release $&t_latch $&trial_start $&trial_end $&trial_sum $&trial_int2 $&trial_bit" >> trials.txt
end

print cal_done_cycles trim_code
.endc
.end
