hebdel model parameters: input-referred offset of integrator 1 at trim code 16
* The analog core runs with the input shorted and feedback off (CAL) at the stored code of
* the agreement bench (16, HALF low), as in trim_range. Integrator 1 drifts by a1 times the
* net input-referred offset each cycle after the reset, which the model takes as ota1_vos.

.include board.inc
.include ../spice/stage1.spice
.include ../spice/integrator2.spice
.include ../spice/hebdel_core.spice
.param t_ramp = 1u
.param t_rel = {6.5*tcyc + 5n}

rinp inp vcm 1k
rinn inn vcm 1k

* CONTROL
vrst_unit rst_unit 0 pwl(0 1 {t_rel} 1 {t_rel + 1n} 0)
brst rst_host 0 v = v(vdd)*v(rst_unit)
rrst rst_host int_rst 100
rcal cal vdd 100
rhalf half 0 100
rt4 vdd trim4 100
rt3 trim3 0 100
rt2 trim2 0 100
rt1 trim1 0 100
rt0 trim0 0 100

xcore vdd 0 inp inn vrefp vrefn vcm ibias clk dout
+ cal half int_rst trim4 trim3 trim2 trim1 trim0 hebdel_core
cdout dout 0 50f

.control
set num_threads=1
save v(xcore.out1p) v(xcore.out1n)

* READ POINTS
* Mid phase 1 of the first cycle after the release at t_rel, and 16 cycles later.
let tcyc = 390.625e-9
let t_a = 6.5*tcyc + 5e-9 + tcyc/4
let t_b = t_a + 16*tcyc
let t_stop = t_b + tcyc
tran 1e-9 $&t_stop
let vout = v(xcore.out1p) - v(xcore.out1n)
meas tran v_a find vout at=$&t_a
meas tran v_b find vout at=$&t_b
.endc
.end
