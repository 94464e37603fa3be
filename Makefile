# ---------------------------------------------------------------------------
# Makefile   builds, main job and tests of the Dicke switch
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
BUILD   := build
CONFIG  := signoff/dicke_switch.toml
CORNER  ?= tt
SIMDIR  := $(BUILD)/signoff/dicke_switch.sim.sparam/spec/sparam/$(CORNER)

.PHONY: all sparam plot rtl logic test clean

# main job: calibrate, then S-parameters of both states
all: sparam

sparam: rtl
	signoff sim $(CONFIG) sparam --corner $(CORNER)
	@mkdir -p $(BUILD)/sparam
	cp $(SIMDIR)/*.s3p $(BUILD)/sparam/
	$(PYTHON) scripts/sparam_table.py $(BUILD)/sparam/dicke_switch_$(CORNER)_a.s3p $(BUILD)/sparam/dicke_switch_$(CORNER)_b.s3p

# datasheet plot of the main job's Touchstone files
plot:
	$(PYTHON) scripts/sparam_plot.py $(BUILD)/sparam/dicke_switch_$(CORNER)_a.s3p $(BUILD)/sparam/dicke_switch_$(CORNER)_b.s3p \
	  "Schematic at $(CORNER) after calibration (make)" doc/sparam_$(CORNER).png

include rtl/logic.mk

test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
