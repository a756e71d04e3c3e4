# Hebdel build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ota1 ota2 comparator clockgen trimdac bootswitch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER   ?= tt
RAMP_RUN := build/signoff/hebdel.sim.ramp/spec/ramp/$(CORNER)

.PHONY: all deps netlists test ramp speed signoff crossings clean

all: netlists rtl

include mk/logic.mk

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

# TESTS
test: netlists rtl test-tcl test-rtl

# MAIN JOB
# The whole modulator at one corner, then its bitstream density against the input ramp.
ramp: deps netlists rtl
	signoff sim signoff/hebdel.toml ramp --corner $(CORNER)
	tclsh scripts/plot_ramp.tcl $(RAMP_RUN)/density.txt build/plots/ramp_$(CORNER).png

# SIMULATION SPEED
# Twenty cycles of the whole IP at ss_cold, which sets the lengths and time limits of the benches.
speed: netlists rtl
	bash -c 'time signoff sim signoff/hebdel.toml speed --corner ss_cold'

# SIGN-OFF
signoff: netlists rtl
	signoff run signoff/hebdel.toml

clean:
	rm -rf build

# CORNER CROSSINGS
# One short bench of each block at the crossings of the specified ranges, outside CI.
crossings: netlists rtl
	tclsh scripts/crossings.tcl doc/crossings.md 6
