PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
PYTHON ?= python3

CELLS := preamp soft_reset sample_hold inject col_mux pad_buffer bias
PIXEL_CELLS := preamp soft_reset sample_hold inject
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice) $(BUILD)/netlist/pixel_core.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl channel test signoff clean

all: netlists rtl layout

netlists: $(NETLISTS)

rtl: $(BUILD)/rtl/sequencer.vvp

# NETLISTS
# xschem wants its own folder under HOME, and undo in memory when several run at once.
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -Eq '\bnet[0-9]+\b' $@ || { echo "netlist of $* has an unnamed net"; grep -En '\bnet[0-9]+\b' $@; rm -f $@; exit 1; }

# The pixel core's schematic, for LVS and for simulation where it is not drawn, holds its leaves and no wire loads.
$(BUILD)/netlist/pixel_core.spice: $(PIXEL_CELLS:%=$(BUILD)/netlist/%.spice) spice/pixel_core.spice
	cat $^ > $@

include rtl/Makefile.inc
include crossings/Makefile.inc
include layout/Makefile.inc
include model/Makefile.inc

# RUNS
CHANNEL_RUN := $(BUILD)/signoff/issapix.sim.channel/spec/channel/tt

channel: all
	signoff sim signoff/issapix.toml channel --corner tt
	@echo "Held and pad levels at tt (schematic):"
	@grep -E '^(hold_hit|ped_pad|hit_pad)[0-9]' $(CHANNEL_RUN)/run.log
	@cat $(CHANNEL_RUN)/post.log

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) capm-check
	$(MAKE) signoff

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
