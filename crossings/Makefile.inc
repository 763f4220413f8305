# CROSSINGS
# Each block's shortest bench once at the crossings, outside CI, two simulations at a time.
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_OUT := $(BUILD)/crossings
CROSSINGS_ALL := ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ss_rc_low,ff_rc_high,tt_rc_high,tt_rc_low,sf_cold_low,fs_hot_low
# Injection follows Cinj's cap corner, linearity loses headroom when slow and cold, and the large hit
# is taken at the same four.
CROSSINGS_FEW := ss_rc_low,ff_rc_high,ss_cold_high,sf_cold_low
CROSSINGS_RUNS := gain=$(CROSSINGS_ALL) recovery=$(CROSSINGS_ALL) startup=$(CROSSINGS_ALL) \
  injection=$(CROSSINGS_FEW) linearity=$(CROSSINGS_FEW) large_hit=$(CROSSINGS_FEW)

# The stability bench joins once its deck exists.
ifneq ($(wildcard benches/stability.sp),)
CROSSINGS_RUNS += stability=$(CROSSINGS_ALL)
endif

.PHONY: crossings
crossings: all
	@status=0; \
	for run in $(CROSSINGS_RUNS); do \
	  bench=$${run%%=*}; \
	  signoff sim $(CROSSINGS_CONFIG) $$bench --corner $${run#*=} --samples 0 -j 2 \
	    --out $(CROSSINGS_OUT)/$$bench || status=1; \
	done; \
	$(PYTHON) crossings/table.py $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) crossings/results.md $(CROSSINGS_RUNS) || status=1; \
	cat crossings/results.md; \
	exit $$status
