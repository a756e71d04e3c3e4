.subckt cal_ctrl_cosim VDD VSS CLK RST_N LOAD MEAS DOUT TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ CAL HALF INT_RST CAL_DONE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* INPUT BRIDGES
* in_low equals in_high, so a slow edge never reaches Icarus as x, which
* a posedge could count twice.
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(LOAD VSS) %vd(MEAS VSS) %vd(DOUT VSS)
+ %vd(TRIM_IN4 VSS) %vd(TRIM_IN3 VSS) %vd(TRIM_IN2 VSS) %vd(TRIM_IN1 VSS) %vd(TRIM_IN0 VSS)]
+ [d_clk d_rst_n d_load d_meas d_dout d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0]
+ cal_bridge_in
.model cal_bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* CONTROLLER
* Nodes map onto the vectors of cal_cosim most significant bit first.
acontroller [d_clk d_rst_n d_load d_meas d_dout d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0]
+ [d_cal d_half d_int_rst d_cal_done d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ cal_controller
.model cal_controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_cosim.vvp"]

* OUTPUT BRIDGES
aout [d_cal d_half d_int_rst d_cal_done d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [CAL HALF INT_RST CAL_DONE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0]
+ cal_bridge_out
.model cal_bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=1n t_fall=1n

.ends cal_ctrl_cosim
