# MISMATCH
# Mismatch runs of the soft reset kept out of CI: the clearing current (tail x M8/M7) at ss and ff, and the
# soft-reset margin at the cap-low crossings, 30 samples each. Their results are recorded in the design notes.
MISMATCH_CONFIG := mismatch/mismatch.toml
MISMATCH_OUT := $(BUILD)/mismatch

.PHONY: mismatch
mismatch: all
	signoff sim $(MISMATCH_CONFIG) clearing --corner ss,ff --samples 30 --out $(MISMATCH_OUT)/clearing
	signoff sim $(MISMATCH_CONFIG) stability --corner tt_rc_low,ss_rc_low --samples 30 --out $(MISMATCH_OUT)/stability
	@cat $(MISMATCH_OUT)/clearing/spec/table.md $(MISMATCH_OUT)/stability/spec/table.md
