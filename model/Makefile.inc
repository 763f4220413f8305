MODEL_RUN := $(BUILD)/signoff/issapix.sim.model/spec/model
SIGNOFF_RUN := $(BUILD)/signoff/issapix

# Sweeps of the model at tt, ss and ff, with parameters from the model bench's own block simulations.
.PHONY: model-sweeps datasheet
model-sweeps: all
	signoff sim signoff/issapix.toml model
	@mkdir -p $(BUILD)/model
	$(PYTHON) model/sweeps.py $(MODEL_RUN) doc/model_sweeps.rst $(BUILD)/model/sweeps.json

# The datasheet's results and plots, from the last `make signoff` and `make model-sweeps`. DATASHEET_RUN names that
# signoff run (command and commit), which the build folder does not record.
datasheet:
	@test -n "$(DATASHEET_RUN)" || { echo "set DATASHEET_RUN to the run in $(SIGNOFF_RUN)"; exit 1; }
	$(PYTHON) doc/results.py $(SIGNOFF_RUN) doc/datasheet_results.rst "$(DATASHEET_RUN)"
	$(PYTHON) doc/plots.py $(BUILD)/model/sweeps.json $(SIGNOFF_RUN) doc "$(DATASHEET_RUN)"
