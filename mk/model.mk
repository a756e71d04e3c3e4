# LOOP MODEL
# The typical parameters default to the hand-typed test input. Point
# MODEL_TT_PARAMS at the extracted tt file once it exists.
.PHONY: sndr-levels spectrum test-model

MODEL_TT_PARAMS ?= tests/cases/model_params_tt.txt
MODEL_SOURCES := model/int_step.sv model/modulator.sv model/modulator_tb.sv

sndr-levels: doc/sndr_levels.md

doc/sndr_levels.md doc/sndr_levels.png &: scripts/sndr_levels.tcl scripts/sndr.tcl scripts/model_run.tcl $(MODEL_SOURCES) $(MODEL_TT_PARAMS)
	tclsh scripts/sndr_levels.tcl -params $(MODEL_TT_PARAMS) -out build/model/levels -record doc/sndr_levels.md -plot doc/sndr_levels.png

spectrum: doc/spectrum_tt.png

doc/spectrum_tt.png: scripts/sndr_levels.tcl scripts/sndr.tcl scripts/model_run.tcl $(MODEL_SOURCES) $(MODEL_TT_PARAMS)
	tclsh scripts/sndr_levels.tcl -params $(MODEL_TT_PARAMS) -out build/model/spectrum -spectrum $@

test-model:
	tclsh tests/sndr.test
	tclsh tests/model.test
