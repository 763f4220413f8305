MODEL_RUN := $(BUILD)/signoff/issapix.sim.model/spec/model

# Sweeps of the model at tt, ss and ff, with parameters from the model bench's own block simulations.
.PHONY: model-sweeps
model-sweeps: all
	signoff sim signoff/issapix.toml model
	@mkdir -p $(BUILD)/model
	$(PYTHON) model/sweeps.py $(MODEL_RUN) doc/model_sweeps.rst $(BUILD)/model/sweeps.json
	$(PYTHON) model/plots.py $(BUILD)/model/sweeps.json doc
