# LAYOUT
# The pixel core is drawn by one Magic script; the GDS stays in build/. `make layout` builds it,
# `make layout-picture` renders it into doc/pixel_core_layout.png (KLayout's Python module, $PYTHON_EXE).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-picture

layout: $(BUILD)/gds/pixel_core.gds

$(BUILD)/gds/pixel_core.gds: layout/pixel_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	GDS_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/pixel_core.tcl > $(BUILD)/gds/pixel_core.log 2>&1 \
	  || { tail -20 $(BUILD)/gds/pixel_core.log; exit 1; }
	@! grep -i error $(BUILD)/gds/pixel_core.log || { rm -f $@; echo "magic reported an error; see $(BUILD)/gds/pixel_core.log"; exit 1; }
	@test -s $@ || { echo "magic wrote no $@; see $(BUILD)/gds/pixel_core.log"; exit 1; }

layout-picture: doc/pixel_core_layout.png

doc/pixel_core_layout.png: $(BUILD)/gds/pixel_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ 1000

# The kit's KLayout deck has no rule capm.10, so this check stands in for it.
.PHONY: capm-check
capm-check: $(BUILD)/gds/pixel_core.gds
	$(PYTHON) layout/capm_check.py $< pixel_core
