# ---------------------------------------------------------------------------
# Makefile   builds, main job and tests of the Dicke switch
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/dicke_switch.toml
CORNER  ?= tt
SIMDIR  := $(BUILD)/signoff/dicke_switch.sim.sparam/spec/sparam/$(CORNER)

# KLayout's Python, with the klayout module, for the layout scripts
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN      := shunt_pair base_dac replica

# The benches run python3 from PATH, so the project's environment goes first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv sparam plot plots datasheet current-density rtl logic layout extracted va test clean

# main job: calibrate, then S-parameters of both states
all: sparam

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

layout: $(patsubst %,$(BUILD)/gds/%.gds,$(filter $(DRAWN),$(patsubst layout/%.py,%,$(wildcard layout/*.py))))

# The kit's PCell library writes and deletes fixed files under /tmp when it
# loads, so two KLayout runs at once (a fault's copy beside the project, or
# make -j) can fail. Every run that loads it takes this lock.
PCELL_LOCK := flock /tmp/sg13g2_pycell.lock

$(BUILD)/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	$(PCELL_LOCK) $(PYTHON_EXE) $< $@

# shunt loop inductance from the drawn stack, since extraction gives capacitance only
layout: $(BUILD)/layout/shunt_loop.spice

$(BUILD)/layout/shunt_loop.spice: $(BUILD)/gds/shunt_pair.gds scripts/shunt_loop.py dicke/inductance.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) scripts/shunt_loop.py $< $@

# replica wiring from its drawn force and sense paths, for the same reason
layout: $(BUILD)/layout/replica_wiring.spice

$(BUILD)/layout/replica_wiring.spice: $(BUILD)/gds/replica.gds scripts/replica_wiring.py dicke/wiring.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) scripts/replica_wiring.py extract $< $@

# Magic gives every finger its own device, which would make the whole-IP
# benches several times slower, so the benches simulate a copy with parallel
# fingers merged and every capacitor kept. The level shifters are drawn
# inside base_dac and replica, so their schematic is a reference of LVS too.
extracted: $(patsubst %,$(BUILD)/merged/%.spice,$(DRAWN))

$(BUILD)/merged/%.spice: $(BUILD)/gds/%.gds spice/%.spice spice/level_shifter.spice signoff/%.toml \
                         scripts/merge_extracted.py dicke/netlist.py | venv
	signoff extract signoff/$*.toml $* $(if $(filter replica,$*),-D wired=) --to $(BUILD)/merged/magic --out $(BUILD)/signoff/extract_$*
	$(PYTHON) scripts/merge_extracted.py $(BUILD)/merged/magic/$*.spice $@
	$(if $(filter replica,$*),$(PYTHON) scripts/replica_wiring.py split $(BUILD)/layout/replica_wiring.spice $@)

# The replica's netlist gets the wiring of its force and sense paths on split
# nets, which the check of a project's own extraction joins again. Its own
# configuration names this netlist, so Magic's is asked for with wired empty.
$(BUILD)/merged/replica.spice: $(BUILD)/layout/replica_wiring.spice

# The DAC linearity and replica block benches simulate every finger with its
# own mismatch draw, as the subcircuit CELL_units. Fingers can't be merged
# within a unit, because the units of a bit share every terminal.
UNITS := base_dac replica

extracted: $(patsubst %,$(BUILD)/units/%.spice,$(UNITS))

$(BUILD)/units/%.spice: $(BUILD)/merged/%.spice scripts/merge_extracted.py dicke/netlist.py | venv
	$(PYTHON) scripts/merge_extracted.py --fingers $*_units $(BUILD)/merged/magic/$*.spice $@

# ---------------------------------------------------------------------------
# Verilog-A shunt model
# ---------------------------------------------------------------------------

va: $(BUILD)/va/dicke_shunt.osdi

$(BUILD)/va/%.osdi: va/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ---------------------------------------------------------------------------
# Main job and datasheet plot
# ---------------------------------------------------------------------------

sparam: venv rtl va layout extracted
	signoff sim $(CONFIG) sparam --corner $(CORNER)
	@mkdir -p $(BUILD)/sparam
	cp $(SIMDIR)/*.s3p $(BUILD)/sparam/
	$(PYTHON) scripts/sparam_table.py $(BUILD)/sparam/dicke_switch_$(CORNER)_a.s3p $(BUILD)/sparam/dicke_switch_$(CORNER)_b.s3p

plot: venv
	$(PYTHON) scripts/sparam_plot.py $(BUILD)/sparam/dicke_switch_$(CORNER)_a.s3p $(BUILD)/sparam/dicke_switch_$(CORNER)_b.s3p \
	  "Extracted core at $(CORNER) after calibration (make)" $(BUILD)/sparam/sparam_$(CORNER).png

# datasheet figures from the last full sign-off run, and the drawn blocks
plots: venv layout
	$(PYTHON) scripts/datasheet_plots.py $(BUILD)/signoff/dicke_switch doc
	$(PYTHON_EXE) scripts/layout_picture.py --out doc $(patsubst %,$(BUILD)/gds/%.gds,$(DRAWN))

# datasheet tables of the same run, which RUN names (RUN="the CI run of ...")
datasheet: plots
	@test -n "$(RUN)" || { echo "datasheet: RUN must name the sign-off run"; exit 1; }
	$(PYTHON) scripts/datasheet_tables.py --root $(BUILD)/signoff --run "$(RUN)" --out doc/datasheet_figures.rst

# current density of every drawn DC path over 0.4 mA, from the built GDS
current-density: layout
	$(PYTHON_EXE) scripts/current_density.py $(BUILD)/gds doc/current_density.rst

include rtl/logic.mk

test: venv rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# Record outside CI
# ---------------------------------------------------------------------------

.PHONY: drift-record

# held codes from -20 to 85 C with the Verilog-A shunts, for doc/drift_model.rst
drift-record: venv rtl va layout extracted
	signoff sim records/drift_model.toml drift_model --corner tt
