# ----------------------------------------------------------------------------
# Makefile    Gemthrow build, benches and sign-off
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PYTHON     ?= python3
CONFIG     := signoff/gemthrow.toml
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
ARMS       := sw_series_arm sw_shunt_arm
NETLISTS   := $(ARMS:%=build/xschem/%.spice)
SEQUENCER  := build/rtl/throw_sequencer.vvp
BENCH      ?= throws
CORNER     ?= tt

.PHONY: all netlists rtl test pytest signoff bench clean

all: signoff

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder, and
# comments out a top cell's .subckt line unless top_is_subckt is set.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

rtl: $(SEQUENCER)

$(SEQUENCER): rtl/throw_sequencer.sv rtl/throw_sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s throw_sequencer_cosim $^

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists rtl
	signoff run $(CONFIG)

# One bench at one corner: make bench BENCH=sparams CORNER=ss_hot
bench: netlists rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
