hebdel integrator 1 full-scale step from the integrator-state extreme
* Integrator 1 with integrator 2 as its load. After reset, three cycles with the input
* at -1/15 FS and the DAC at +FS walk the output to -0.64 V differential. The next cycle
* samples +FS and integrates with the DAC at -FS, a 0.4 V differential step. CLK then
* stays low, so the same run gives the nominal end of phase 2 (CLK rise at 7.5 cycles)
* and a long phase 2 (2 us later). A second run repeats it with a step of 1/8 of that.

.include board.inc
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/hebdel_core.spice
.param t_ramp = 0.5u
.param t_rel = {3.5*tcyc + 5n}
.param t_in = {6*tcyc + 20n}
.param t_dac = {6.5*tcyc + 5n}
.param t_hold = {7.25*tcyc}
.param u_step = 1

* Settling to 0.001% needs a tighter tolerance than the whole-IP benches use.
.options reltol=1e-4

* CLOCK HELD LOW AFTER THE STEP CYCLE
* The board clock is replaced: CLK runs until 7 cycles and stays low from there.
vgate clk_gate 0 pwl(0 1 {t_hold} 1 {t_hold + 1n} 0)
bclk_step clk_step 0 v = v(vdd)*v(clk_unit)*v(clk_gate)
rclk_step clk_step clk_dut 100

* INPUT
vu u 0 pwl(0 {-1/15} {t_in} {-1/15} {t_in + 1n} {u_step})
binp inp_host 0 v = v(vdd)*(0.5 + 0.4*v(u)/{vdd})
binn inn_host 0 v = v(vdd)*(0.5 - 0.4*v(u)/{vdd})
rinp inp_host inp 1k
rinn inn_host inn 1k

* CONTROL
* D high while walking to the extreme, low for the step. CAL low, trim code 16.
vrst_unit rst_unit 0 pwl(0 1 {t_rel} 1 {t_rel + 1n} 0)
vd_unit d_unit 0 pwl(0 1 {t_dac} 1 {t_dac + 1n} 0)
brst rst_host 0 v = v(vdd)*v(rst_unit)
brstb rstb_host 0 v = v(vdd)*(1 - v(rst_unit))
bd d_host 0 v = v(vdd)*v(d_unit)
bdb db_host 0 v = v(vdd)*(1 - v(d_unit))
rrst rst_host rst 100
rrstb rstb_host rstb 100
rd d_host d 100
rdb db_host db 100
rcal cal 0 100
rcalb calb vdd 100
rt4 t4 vdd 100
rt3 t3 0 100
rt2 t2 0 100
rt1 t1 0 100
rt0 t0 0 100
rhalf half 0 100

* CIRCUIT
xbias vdd 0 ibias vcmx ib1 ib2 ibt hebdel_bias
xclk vdd 0 clk_dut p1 p1b p2 p2b p1d p1db p2d p2db clockgen
xint1 vdd 0 inp inn vrefp vrefn vcmx vcm ib1 out1p out1n
+ p1 p1b p2 p2b p1d p1db p2d p2db d db cal calb rst rstb trimp trimn integrator1
xint2 vdd 0 out1p out1n vrefp vrefn vcmx vcm ib2 out2p out2n
+ p1 p1b p2 p2b p1d p1db p2d p2db d db cal calb rst rstb integrator2
xtrim vdd 0 ibt t4 t3 t2 t1 t0 half trimn trimp trimdac
c2p out2p 0 20f
c2n out2n 0 20f

.control
set num_threads=1
let ratio_full = 0
save v(out1p) v(out1n) v(xint1.sp) v(xint1.sn) v(inp) v(inn) v(vrefp) v(vrefn)
foreach ustep 1 -0.75
  alterparam u_step = $ustep
  reset
  tran 0.1e-9 4.98e-6 0 1e-9

  * STEP
  let vout = v(out1p) - v(out1n)
  meas tran v_start find vout at=2.7334e-6
  meas tran v_nom find vout at=2.9287e-6
  meas tran v_long find vout at=4.9287e-6
  meas tran vin_s find v(inp) at=2.7334e-6
  meas tran vin_n find v(inn) at=2.7334e-6
  meas tran vrp find v(vrefp) at=2.9287e-6
  meas tran vrn find v(vrefn) at=2.9287e-6
  let step_ideal = 0.25*((vin_s - vin_n) - (vrn - vrp))
  let step_long = v_long - v_start
  if $ustep = 1
    meas tran sp_min min v(xint1.sp) from=2.7344e-6 to=2.9287e-6
    meas tran sn_min min v(xint1.sn) from=2.7344e-6 to=2.9287e-6
    let sum_node_min_v = min(sp_min, sn_min)
    let settling_error_pct = 100*abs(v_nom - v_long)/abs(step_long)
    let step_ratio = step_long/step_ideal
    let const.ratio_full = (v_nom - v_start)/step_ideal
    print settling_error_pct sum_node_min_v step_ratio v_start step_long
  else
    let ratio_small = (v_nom - v_start)/step_ideal
    let small_settling_pct = 100*abs(v_nom - v_long)/abs(step_long)
    let step_linearity_pct = 100*abs(const.ratio_full/ratio_small - 1)
    print small_settling_pct step_linearity_pct
  end
end
.endc
.end
