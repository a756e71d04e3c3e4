hebdel trim range: integrator-1 drift at trim codes 0 and 31
* The analog core runs with the input shorted and feedback off (CAL), as in the search,
* but with HALF low. After one reset cycle integrator 1 drifts by a1 times the net
* input-referred offset each cycle. The post script divides the drift over 16 cycles by
* 16 a1 for the offset at each code and takes the smaller magnitude of the two as the range.

.include board.inc
.include ../spice/stage1.spice
.include ../spice/integrator2.spice
.include ../spice/hebdel_core.spice
.param t_ramp = 1u
.param t_rel = {6.5*tcyc + 5n}
.param bits = 0

rinp inp vcm 1k
rinn inn vcm 1k

* CONTROL
vrst_unit rst_unit 0 pwl(0 1 {t_rel} 1 {t_rel + 1n} 0)
brst rst_host 0 v = v(vdd)*v(rst_unit)
rrst rst_host int_rst 100
rcal cal vdd 100
rhalf half 0 100
bt t_host 0 v = v(vdd)*{bits}
rt4 t_host trim4 100
rt3 t_host trim3 100
rt2 t_host trim2 100
rt1 t_host trim1 100
rt0 t_host trim0 100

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

foreach code 0 31
  if $code = 0
    alterparam bits = 0
  else
    alterparam bits = 1
  end
  reset
  tran 1e-9 $&t_stop
  let trim_code = $code
  print trim_code
  let vout = v(xcore.out1p) - v(xcore.out1n)
  meas tran v_a find vout at=$&t_a
  meas tran v_b find vout at=$&t_b
end
.endc
.end
