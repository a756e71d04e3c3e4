* Hebdel modulator: analog core and calibration controller
* The controller runs as co-simulated logic behind cal_ctrl_cosim.

.subckt hebdel VDD VSS INP INN VREFP VREFN VCM IBIAS CLK RST_N LOAD MEAS
+ TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 DOUT CAL_DONE
xcore VDD VSS INP INN VREFP VREFN VCM IBIAS CLK DOUT
+ CAL HALF INT_RST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 hebdel_core
xctl VDD VSS CLK RST_N LOAD MEAS DOUT TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ CAL HALF INT_RST CAL_DONE_RAW TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cal_ctrl_cosim
xbdone CAL_DONE CAL_DONE_RAW VDD VSS sg13g2_buf_1
.ends hebdel
