# Hebdel build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ota1 ota2 comparator clockgen trimdac bootswitch resetswitch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER   ?= tt
RAMP_RUN := build/signoff/hebdel.sim.ramp/spec/ramp/$(CORNER)
STEP_RUN := build/signoff/step/spec/int1_step/tt

.PHONY: all deps netlists symbols subckts layout layout-png test ramp step-plot speed signoff crossings calibration-codes results-table clean

all: netlists rtl

include mk/logic.mk
include mk/model.mk
include mk/flow.mk

# TOOLS FROM THE DISTRIBUTION
deps:
	@command -v gnuplot >/dev/null || (apt-get update -qq && apt-get install -y -qq gnuplot-nox >/dev/null)
	@mkdir -p $(HOME)/.xschem

# LEAF CELLS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

# SYMBOLS
# xschem/*.sym are made from the schematics by xschem's make_symbol, with the pins in
# the order of the .subckt line. It rewrites the schematic it reads, so it works on a
# copy. Run after a pin changes and commit the result.
symbols:
	@mkdir -p $(HOME)/.xschem build/symbols
	for cell in $(CELLS); do \
	  cp xschem/$$cell.sch build/symbols/ && \
	  (cd build/symbols && xschem -n -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    --command 'xschem make_symbol; xschem exit closewindow force' $$cell.sch) && \
	  test -s build/symbols/$$cell.sym && cp build/symbols/$$cell.sym xschem/ || exit 1; \
	done

# SUBCIRCUIT COPIES
# The netlists with their .subckt and .ends lines restored, for decks that include them.
SUBCKTS := $(CELLS:%=build/xschem/sub/%.spice)
subckts: $(SUBCKTS)

build/xschem/sub/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' $< > $@

# LAYOUT
# Magic in batch, from a clean folder: a cell that is already on disk would be loaded and drawn over.
MAGIC := timeout 300 magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/ota1.mag build/layout/bootswitch.mag build/layout/resetswitch.mag build/layout/integrator1.mag

layout: $(LAYOUT)

build/layout/ota1.mag: layout/ota1.tcl layout/procs.tcl build/xschem/ota1.spice
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/ota1.tcl </dev/null
	@test -s $@

build/layout/bootswitch.mag build/layout/resetswitch.mag build/layout/integrator1.mag &: layout/integrator1.tcl layout/procs.tcl build/layout/ota1.mag build/xschem/bootswitch.spice build/xschem/resetswitch.spice
	rm -f build/layout/bootswitch.mag build/layout/resetswitch.mag build/layout/integrator1.mag
	cd build/layout && $(MAGIC) ../../layout/integrator1.tcl </dev/null
	@test -s build/layout/bootswitch.mag && test -s build/layout/resetswitch.mag && test -s build/layout/integrator1.mag

layout-png: doc/integrator1_layout.png

doc/integrator1_layout.png: scripts/layout_png.tcl $(LAYOUT)
	tclsh scripts/layout_png.tcl integrator1 $@

# TESTS
test: netlists rtl test-tcl test-rtl

# MAIN JOB
# The whole modulator at one corner, then its bitstream density against the input ramp.
ramp: deps netlists rtl layout
	signoff sim signoff/hebdel.toml ramp --corner $(CORNER)
	tclsh scripts/plot_ramp.tcl -run "signoff sim ramp at $(CORNER), extracted integrator 1" \
	  $(RAMP_RUN)/density.txt build/plots/ramp_$(CORNER).png

# INTEGRATOR-1 STEP
# The full-scale step of int1_step at tt on the extracted integrator 1. The window is the
# phase 2 that follows the walk to the state extreme (cycle 12 after 8 reset cycles). A missed
# row does not stop the plot, but a missing step file does.
step-plot: deps netlists rtl layout subckts
	-signoff sim signoff/hebdel.toml int1_step --corner tt --out build/signoff/step
	tclsh scripts/plot_step.tcl -run "signoff sim int1_step at tt, extracted integrator 1" \
	  $(STEP_RUN)/step.txt doc/int1_step_tt.png 4660 4900
	rm -f doc/int1_step_tt.dat

# SIMULATION SPEED
# Twenty cycles of the whole IP at ss_cold, which sets the lengths and time limits of the benches.
speed: netlists rtl layout
	bash -c 'time signoff sim signoff/hebdel.toml speed --corner ss_cold'

# SIGN-OFF
signoff: netlists rtl layout subckts
	signoff run signoff/integrator1.toml
	signoff run signoff/hebdel.toml

clean:
	rm -rf build

# CORNER CROSSINGS
# One short bench of each block at the crossings of the specified ranges, outside CI,
# three runs at a time on one core each.
crossings: netlists rtl layout
	tclsh scripts/crossings.tcl doc/crossings.md 3

# RESULTS TABLE
# The rows of the last sign-off of both configurations, as markdown. RUN names that
# run in the table, for example make results-table RUN="the CI run of 1234abc".
results-table:
	tclsh scripts/results_table.tcl $(if $(RUN),-run "$(RUN)") build/results_table.md \
	  signoff/integrator1.toml build/signoff/integrator1 signoff/hebdel.toml build/signoff/hebdel

# CALIBRATION CODES
# Chosen against nearest trim code, and every trial of the search, for each sample of a
# sign-off run: the last full run unless CAL_RUN names the spec folder of another.
CAL_RUN ?= build/signoff/hebdel/spec
calibration-codes:
	tclsh scripts/calibration_codes.tcl $(CAL_RUN) doc/calibration_codes.md
