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
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE       := build/layout/sw_core.mag
EXTRACTED  := build/extracted/sw_core.spice
PYTHON_EXE ?= python3
BENCH      ?= throws
CORNER     ?= tt
RUNS       ?= build/signoff/gemthrow
CORNERS    ?=

.PHONY: all netlists rtl layout extracted layout-png plots flow test pytest pending sequencer signoff signoff-core bench clean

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

layout: $(CORE)

$(CORE): layout/sw_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }

# Merged-finger netlist of the drawn core for the whole-circuit benches, with
# the well overlap capacitance left to the diodes of sw_wells
extracted: $(EXTRACTED)

$(EXTRACTED): $(CORE) layout/extract_core.tcl layout/merge_fingers.py spice/sw_core.spice
	@mkdir -p $(@D) build/layout/extract
	rm -f build/layout/extract/sw_core_rc.spice build/layout/extract/sw_core_c.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_core.tcl > build/layout/extract/magic.log 2>&1 \
	    || { tail -20 build/layout/extract/magic.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/extract/sw_core_rc.spice \
	    build/layout/extract/sw_core_c.spice spice/sw_core.spice $@ --no-well-overlap

# The PNG is committed; its generator is layout/plot_core.py.
layout-png: doc/plots/sw_core.png

doc/plots/sw_core.png: $(CORE) layout/plot_core.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/plot_core.py build/layout/sw_core.gds $@

# Datasheet plots from a finished sign-off run. The PNGs are committed;
# their generator is doc/plots/make_plots.py.
# make plots RUNS="build/signoff/gemthrow" CORNERS=tt NAME="..."
plots:
	$(PYTHON) doc/plots/make_plots.py --runs $(RUNS) $(if $(CORNERS),--corners $(CORNERS)) \
	    $(if $(NAME),--name "$(NAME)")

# Sequencer through the stock ORFS flow, into build/flow
flow:
	bash flow/run.sh

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# The strap test reads the drawn core's RC extraction, so it runs after
# the sign-off of sw_core. The open items close the log: signoff prints only
# the rows that fail in its run, so the project's own rows are printed here.
test: signoff pytest pending

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# Sequencer logic bench and reset test, in Icarus
sequencer:
	benches/sequencer.sh

signoff: netlists rtl layout extracted
	signoff run signoff/sw_core.toml
	signoff run $(CONFIG)

# Drawn core alone: DRC, LVS, extraction and its loss row
signoff-core: netlists layout
	signoff run signoff/sw_core.toml

# One bench at one corner: make bench BENCH=sparams CORNER=ss_hot
bench: netlists rtl layout extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
