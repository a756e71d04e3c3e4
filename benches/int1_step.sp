hebdel integrator 1 full-scale step from the integrator-state extreme
* Integrator 1 with integrator 2 as its load. The reset is held for n_rst cycles after
* the supply ramp, long enough to clear a power-up latch at every corner. After it,
* three cycles with the input at -1/15 FS and the DAC at +FS walk the output to -0.64 V
* differential. The next cycle samples u_step FS and integrates with the DAC at -FS
* (u_step = 1 is a 0.4 V differential step). CLK then stays low, so one run gives the
* nominal end of phase 2 and a long phase 2 (2 us later). The runs take a full step, an
* eighth of it and a zero-size step, which carries the constant charge of each transfer.

.include board.inc
.include ../spice/stage1.spice
.include ../spice/integrator2.spice
.include ../spice/hebdel_core.spice
.param t_ramp = 0.5u
.param n_rst = 8
.param t_rel = {(n_rst + 0.5)*tcyc + 5n}
.param t_in = {(n_rst + 3)*tcyc + 20n}
.param t_dac = {(n_rst + 3.5)*tcyc + 5n}
.param t_hold = {(n_rst + 4.25)*tcyc}
.param u_step = 1
.param gate_wire = 10f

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
brst int_rst_host 0 v = v(vdd)*v(rst_unit)
brstb int_rstb_host 0 v = v(vdd)*(1 - v(rst_unit))
bd d_host 0 v = v(vdd)*v(d_unit)
bdb db_host 0 v = v(vdd)*(1 - v(d_unit))
rrst int_rst_host int_rst 100
rrstb int_rstb_host int_rstb 100
rd d_host d 100
rdb db_host db 100
rcal cal 0 100
rcalb calb vdd 100
rt4 trim4 vdd 100
rt3 trim3 0 100
rt2 trim2 0 100
rt1 trim1 0 100
rt0 trim0 0 100
rhalf half 0 100

* CIRCUIT
xbias vdd 0 ibias vcmx ib1 ib2 ibt ibe hebdel_bias
xclk vdd 0 clk_dut p1 p1b p2 p2b p1d p1db p2d p2db clockgen
xint1 vdd 0 inp inn vrefp vrefn vcmx vcm ib1 ibe out1p out1n
+ p1 p1b p2 p2b p1d p1db p2d p2db d db cal calb int_rst int_rstb trp trn stage1 gate_wire={gate_wire}
xint2 vdd 0 out1p out1n vrefp vrefn vcmx vcm ib2 out2p out2n
+ p1 p1b p2 p2b p1d p1db p2d p2db d db cal calb int_rst int_rstb integrator2
xtrim vdd 0 ibt trim4 trim3 trim2 trim1 trim0 half trn trp trimdac
c2p out2p 0 20f
c2n out2n 0 20f

.control
set num_threads=1
set numdgt=9
let tcyc = 390.625e-9
let n_rst = 8
let t_check = (n_rst + 0.5)*tcyc
let t_start = (n_rst + 4)*tcyc - 1e-9
let t_nom = (n_rst + 4.5)*tcyc - 1e-9
let t_long = t_nom + 2e-6
let t_sum = (n_rst + 4)*tcyc
let t_stop = t_long + 50e-9
save v(out1p) v(out1n) v(xint1.sp) v(xint1.sn) v(inp) v(inn) v(vrefp) v(vrefn) v(vcmx) v(vcm)
foreach ustep 1 -0.75 -1
  alterparam u_step = $ustep
  reset
  tran 0.1e-9 $&t_stop 0 1e-9

  * RESET STATE
  * Summing nodes at VCMX and outputs at VCM just before the release.
  if $ustep = 1
    meas tran s_p find v(xint1.sp) at=$&t_check
    meas tran s_n find v(xint1.sn) at=$&t_check
    meas tran o_p find v(out1p) at=$&t_check
    meas tran o_n find v(out1n) at=$&t_check
    meas tran vx find v(vcmx) at=$&t_check
    meas tran vc find v(vcm) at=$&t_check
    let sum_cm_error_mv = 1000*abs((s_p + s_n)/2 - vx)
    let out_cm_error_mv = 1000*abs((o_p + o_n)/2 - vc)
    print sum_cm_error_mv out_cm_error_mv
  end

  * STEP
  let vout = v(out1p) - v(out1n)
  meas tran v_start find vout at=$&t_start
  meas tran v_nom find vout at=$&t_nom
  meas tran v_long find vout at=$&t_long
  meas tran vin_s find v(inp) at=$&t_start
  meas tran vin_n find v(inn) at=$&t_start
  meas tran vrp find v(vrefp) at=$&t_nom
  meas tran vrn find v(vrefn) at=$&t_nom
  let step_ideal = 0.25*((vin_s - vin_n) - (vrn - vrp))
  let step_long = v_long - v_start
  if $ustep = 1
    * Output common mode at the state extreme, with the trim DAC attached
    meas tran e_p find v(out1p) at=$&t_start
    meas tran e_n find v(out1n) at=$&t_start
    meas tran e_c find v(vcm) at=$&t_start
    let extreme_cm_mv = 1000*((e_p + e_n)/2 - e_c)
    print extreme_cm_mv
    meas tran sp_min min v(xint1.sp) from=$&t_sum to=$&t_nom
    meas tran sn_min min v(xint1.sn) from=$&t_sum to=$&t_nom
    let sum_node_min_v = min(sp_min, sn_min)
    let settling_error_pct = 100*abs(v_nom - v_long)/abs(step_long)
    set wr_singlescale
    set wr_vecnames
    wrdata step.txt vout v(xint1.sp) v(xint1.sn)
    print settling_error_pct sum_node_min_v v_start step_long
    echo "full_start = $&v_start"
    echo "full_end = $&v_nom"
    echo "full_ideal = $&step_ideal"
  end
  if $ustep = -0.75
    let small_settling_pct = 100*abs(v_nom - v_long)/abs(step_long)
    print small_settling_pct
    echo "small_start = $&v_start"
    echo "small_end = $&v_nom"
    echo "small_ideal = $&step_ideal"
  end
  if $ustep = -1
    echo "zero_start = $&v_start"
    echo "zero_end = $&v_nom"
  end
end
.endc
.end
