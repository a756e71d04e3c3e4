# LOOP MODEL
# The typical parameters come from the sndr_model bench at tt, whose block
# simulations run on the extracted integrator 1.
.PHONY: sndr-levels spectrum test-model model-params-tt model-params-ss search-yield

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

# OFFSET SEARCH
# The controller around the model for 1000 draws of the offsets and reset states
# of model/search_spreads.txt, with the parameters of the sndr_model bench at
# ss_cold, where the specification holds the residual offset.
MODEL_SS_RUN := build/signoff/model_ss_cold/spec/sndr_model/ss_cold
MODEL_SS_PARAMS ?= $(MODEL_SS_RUN)/model_params.txt
SEARCH_SPREADS ?= model/search_spreads.txt

model-params-ss: $(MODEL_SS_RUN)/model_params.txt

$(MODEL_SS_RUN)/model_params.txt: scripts/model_params.tcl scripts/sndr_model.tcl
	$(MAKE) netlists rtl layout subckts
	-signoff sim signoff/hebdel.toml sndr_model --corner ss_cold --out build/signoff/model_ss_cold
	@test -s $@

search-yield: doc/search_yield.md

doc/search_yield.md: scripts/search_yield.tcl scripts/provenance.tcl $(SEARCH_SPREADS) rtl/cal_ctrl.sv model/search_tb.sv $(MODEL_SOURCES) $(MODEL_SS_PARAMS)
	tclsh scripts/search_yield.tcl -spreads $(SEARCH_SPREADS) -params $(MODEL_SS_PARAMS) -out build/search_yield -record $@

test-model:
	tclsh tests/sndr.test
	tclsh tests/model.test
	tclsh tests/search_yield.test
