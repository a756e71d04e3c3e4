# LOOP MODEL
# The typical parameters come from the sndr_model bench at tt, whose block
# simulations run on the extracted integrator 1.
.PHONY: sndr-levels spectrum test-model model-params-tt

MODEL_TT_RUN := build/signoff/model_tt/spec/sndr_model/tt
MODEL_TT_PARAMS ?= $(MODEL_TT_RUN)/model_params.txt

model-params-tt: $(MODEL_TT_RUN)/model_params.txt

$(MODEL_TT_RUN)/model_params.txt: scripts/model_params.tcl scripts/sndr_model.tcl
	$(MAKE) netlists rtl layout subckts
	-signoff sim signoff/hebdel.toml sndr_model --corner tt --out build/signoff/model_tt
	@test -s $@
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
