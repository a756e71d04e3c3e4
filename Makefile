# Hebdel build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ota1 ota2 comparator clockgen trimdac bootswitch
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl test sweep signoff ramp clean

all: netlists rtl

# LEAF CELLS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

clean:
	rm -rf build
