# CONTROLLER, MEASUREMENTS AND MODEL
.PHONY: rtl test-rtl test-tcl sweep

rtl: build/cal_cosim.vvp

build/cal_cosim.vvp: rtl/cal_ctrl.sv rtl/cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s cal_cosim -o $@ $^

test-rtl:
	tclsh tests/cal_ctrl_tb.tcl

TCL_TESTS := density values loopgain offset power linearity calibration sndr model model_params flow search_yield results_table

test-tcl:
	@status=0; for name in $(TCL_TESTS); do tclsh tests/$$name.test || status=1; done; exit $$status

sweep:
	tclsh scripts/ota1_sweep.tcl
