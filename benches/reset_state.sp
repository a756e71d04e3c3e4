hebdel integrator reset state after a large calibration trial
* The analog core in CAL, driven as the controller drives it: power-up reset, then two
* 8-cycle trials at the extreme trim codes, each ended by a one-cycle INT_RST. The reset state
* of an integrator is the differential charge on its Ci at the end of the reset, read as
* the differential output less the differential summing node. The ideal state is zero.

.include board.inc
.include ../spice/stage1.spice
.include ../spice/integrator2.spice
.include ../spice/hebdel_core.spice
.param t_ramp = 1u
.param n_rst = 8
.param t_rel0 = {(n_rst + 0.5)*tcyc + 5n}
.param t_rst1 = {t_rel0 + 8*tcyc}
.param t_rst2 = {t_rst1 + 9*tcyc}

* INPUT SHORTED TO VCM
rinp inp vcm 1k
rinn inn vcm 1k

* CONTROL
* CAL high throughout. The trials run at the extreme codes 0 and 31 with HALF low, so both
* integrators reach large states. Each reset runs at code 16 with HALF, which is zero trim,
* so the first-stage current in reset is the OTA's own offset current, as near the end of
* a search. The code changes on the reset edges, as the controller changes it.
.param t_run1 = {t_rst1 + tcyc}
.param t_run2 = {t_rst2 + tcyc}
vrst_unit rst_unit 0 pwl(0 1 {t_rel0} 1 {t_rel0 + 1n} 0 {t_rst1} 0 {t_rst1 + 1n} 1
+ {t_run1} 1 {t_run1 + 1n} 0 {t_rst2} 0 {t_rst2 + 1n} 1 {t_run2} 1 {t_run2 + 1n} 0)
vtop_unit top_unit 0 pwl(0 1 {t_rel0} 1 {t_rel0 + 1n} 0 {t_rst1} 0 {t_rst1 + 1n} 1)
vlow_unit low_unit 0 pwl(0 0 {t_run1} 0 {t_run1 + 1n} 1 {t_rst2} 1 {t_rst2 + 1n} 0)
vhalf_unit half_unit 0 pwl(0 1 {t_rel0} 1 {t_rel0 + 1n} 0 {t_rst1} 0 {t_rst1 + 1n} 1
+ {t_run1} 1 {t_run1 + 1n} 0 {t_rst2} 0 {t_rst2 + 1n} 1)
brst int_rst_host 0 v = v(vdd)*v(rst_unit)
btop top_host 0 v = v(vdd)*v(top_unit)
blow low_host 0 v = v(vdd)*v(low_unit)
bhalf half_host 0 v = v(vdd)*v(half_unit)
rrst int_rst_host int_rst 100
bcal cal_host 0 v = v(vdd)
rcal cal_host cal 100
rhalf half_host half 100
rt4 top_host trim4 100
rt3 low_host trim3 100
rt2 low_host trim2 100
rt1 low_host trim1 100
rt0 low_host trim0 100

xcore vdd 0 inp inn vrefp vrefn vcm ibias clk dout cal half int_rst trim4 trim3 trim2 trim1 trim0
+ hebdel_core
cdout dout 0 50f

.control
set num_threads=1
set numdgt=9
let tcyc = 390.625e-9
let n_rst = 8
let t_rel0 = (n_rst + 0.5)*tcyc + 5e-9
let t_stop = t_rel0 + 18*tcyc + 10e-9
save v(xcore.out1p) v(xcore.out1n) v(xcore.xint1.sp) v(xcore.xint1.sn)
+ v(xcore.out2p) v(xcore.out2n) v(xcore.xint2.sp) v(xcore.xint2.sn) v(xcore.int_rst_buf)
tran 1e-9 $&t_stop

let ci1_diff = v(xcore.out1p) - v(xcore.out1n) - v(xcore.xint1.sp) + v(xcore.xint1.sn)
let ci2_diff = v(xcore.out2p) - v(xcore.out2n) - v(xcore.xint2.sp) + v(xcore.xint2.sn)
let out1_diff = v(xcore.out1p) - v(xcore.out1n)
let out2_diff = v(xcore.out2p) - v(xcore.out2n)

* TRIAL STATES BEFORE EACH RESET
let t_a = t_rel0 + 8*tcyc - 5e-9
let t_b = t_rel0 + 17*tcyc - 5e-9
meas tran int1_trial_a find out1_diff at=$&t_a
meas tran int2_trial_a find out2_diff at=$&t_a
meas tran int1_trial_b find out1_diff at=$&t_b
meas tran int2_trial_b find out2_diff at=$&t_b

* RESET STATES
* Read 2 ns before the buffered INT_RST falls, while both shorts still hold. After the
* release the summing nodes move to the OTA's offset and draw charge from Ci in proportion,
* which scales the trial gain but does not move the decision point.
meas tran t_fall0 when v(xcore.int_rst_buf)=0.5 fall=1
meas tran t_fall1 when v(xcore.int_rst_buf)=0.5 fall=2
meas tran t_fall2 when v(xcore.int_rst_buf)=0.5 fall=3
let t_end0 = t_fall0 - 2e-9
let t_end1 = t_fall1 - 2e-9
let t_end2 = t_fall2 - 2e-9
meas tran ci1_a find ci1_diff at=$&t_end1
meas tran ci2_a find ci2_diff at=$&t_end1
meas tran ci1_b find ci1_diff at=$&t_end2
meas tran ci2_b find ci2_diff at=$&t_end2
let int1_reset_a_uv = 1e6*ci1_a
let int1_reset_b_uv = 1e6*ci1_b
let int2_reset_a_uv = 1e6*ci2_a
let int2_reset_b_uv = 1e6*ci2_b
* The power-up reset, which the first trial of a search follows. INT_RST is high from
* the supply ramp on, so the boost capacitors of the reset shorts have never charged.
meas tran ci1_up find ci1_diff at=$&t_end0
meas tran ci2_up find ci2_diff at=$&t_end0
let int1_powerup_state_uv = abs(1e6*ci1_up)
let int2_powerup_state_uv = abs(1e6*ci2_up)
print int1_powerup_state_uv int2_powerup_state_uv
let int1_reset_state_uv = max(abs(int1_reset_a_uv), abs(int1_reset_b_uv))
let int2_reset_state_uv = max(abs(int2_reset_a_uv), abs(int2_reset_b_uv))
print int1_reset_a_uv int1_reset_b_uv int2_reset_a_uv int2_reset_b_uv
print int1_reset_state_uv int2_reset_state_uv
.endc
.end
