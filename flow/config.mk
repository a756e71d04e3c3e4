HEBDEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(HEBDEL_FLOW)/../rtl/cal_ctrl.sv
export SDC_FILE           = $(HEBDEL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC would read a period of 0 from the SDC's -period $clk_period
export ABC_CLOCK_PERIOD_IN_PS = 390625

# CORNERS
# The flow repairs only the corners it has loaded, so give it both ends.
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES   = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.7

# The platform's tracks miss the cell grid, so routing gets tracks on the cell pitches.
# Both scripts are written into WORK_HOME by flow/run.tcl.
export MAKE_TRACKS   = $(WORK_HOME)/hebdel_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/hebdel_fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds for the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
