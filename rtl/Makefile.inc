BUILD ?= build

# The wrapper goes first because its `timescale must also cover sequencer.sv.
SEQUENCER_SOURCES := rtl/sequencer_cosim.sv rtl/sequencer.sv

$(BUILD)/rtl/sequencer.vvp: $(SEQUENCER_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -s sequencer_cosim -o $@ $(SEQUENCER_SOURCES)

$(BUILD)/rtl/tb_sequencer.vvp: tests/rtl/tb_sequencer.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s tb_sequencer -o $@ tests/rtl/tb_sequencer.sv rtl/sequencer.sv

.PHONY: sequencer-bench
sequencer-bench: $(BUILD)/rtl/sequencer.vvp $(BUILD)/rtl/tb_sequencer.vvp
	vvp -n $(BUILD)/rtl/tb_sequencer.vvp
