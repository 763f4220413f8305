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
include mismatch/Makefile.inc
include layout/Makefile.inc
include model/Makefile.inc

# RUNS
CHANNEL_RUN := $(BUILD)/signoff/issapix.sim.channel/spec/channel/tt

CHANNEL_VALUES := $(foreach column,0 1 2 3,electrons$(column) hold_hit$(column) ped_pad$(column) hit_pad$(column))
CHANNEL_VALUES += power_uw min_signal_mv gain_mv_per_fc settle_error_mv

# The table is read from what the run wrote, and a value or label that the run did not write stops it.
define CHANNEL_TABLE
FILENAME ~ /run\.sp$$/ && FNR == 1 && /^\* run at / { run = substr($$0, 10) }
FILENAME ~ /cells\.spice$$/ && $$0 == "* pixel_core, extracted by Magic" { extracted = 1 }
FILENAME ~ /\.log$$/ && $$2 == "=" && $$3 ~ /^[-+.0-9eE]+$$/ { value[$$1] = $$3 }
END {
  if (run == "") { print "run.sp has no title line naming its corner"; exit 1 }
  if (!extracted) { print "cells.spice holds no extracted pixel core"; exit 1 }
  count = split(names, wanted, " ")
  for (i = 1; i <= count; i++)
    if (!(wanted[i] in value)) { print "not printed by the channel run: " wanted[i]; failed = 1 }
  if (failed) exit 1
  printf "Channel at %s, pixel core as extracted by Magic (%s)\n", run, folder
  printf "%-7s %10s %13s %13s %13s %11s\n", "column", "charge", "held, hit", "pad, no hit", "pad, hit", "pad signal"
  for (column = 0; column < 4; column++)
    printf "%-7d %7d e- %11.4f V %11.4f V %11.4f V %8.2f mV\n", column, value["electrons" column],
      value["hold_hit" column], value["ped_pad" column], value["hit_pad" column],
      (value["hit_pad" column] - value["ped_pad" column]) * 1e3
  printf "smallest pad signal or step between columns  %8.2f mV\n", value["min_signal_mv"]
  printf "lowest gain over the columns                 %8.1f mV/fC\n", value["gain_mv_per_fc"]
  printf "pad error 250 ns into a column's slot        %8.3f mV\n", value["settle_error_mv"]
  printf "supply power over the hit frame              %8.1f uW\n", value["power_uw"]
}
endef
export CHANNEL_TABLE

channel: all
	signoff sim signoff/issapix.toml channel --corner tt -j 2
	@cd $(CHANNEL_RUN) && awk -v names="$(CHANNEL_VALUES)" -v folder="$(CHANNEL_RUN)" "$$CHANNEL_TABLE" \
	  run.sp cells.spice run.log post.log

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
