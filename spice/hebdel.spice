* Hebdel modulator: analog core and calibration controller
* The controller runs as co-simulated logic behind cal_ctrl_cosim.

.subckt hebdel VDD VSS INP INN VREFP VREFN VCM IBIAS CLK RST_N LOAD MEAS
+ TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 DOUT CAL_DONE
xcore VDD VSS INP INN VREFP VREFN VCM IBIAS CLK DOUT
+ CTL_CAL CTL_HALF CTL_RST CTL_T4 CTL_T3 CTL_T2 CTL_T1 CTL_T0 hebdel_core
xctl VDD VSS CLK RST_N LOAD MEAS DOUT TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ CTL_CAL CTL_HALF CTL_RST CTL_DONE CTL_T4 CTL_T3 CTL_T2 CTL_T1 CTL_T0 cal_ctrl_cosim
xbdone CAL_DONE CTL_DONE VDD VSS sg13g2_buf_1
.ends hebdel
