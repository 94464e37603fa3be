# ---------------------------------------------------------------------------
# logic.mk   sar_cal builds for d_cosim and its Icarus benches
# ---------------------------------------------------------------------------

IVERILOG  ?= iverilog
VVP       ?= vvp
RTL_DIR   := $(BUILD)/rtl
LOGIC_DIR := $(BUILD)/logic
LOGIC_TB  := sar_cal_tb sar_cal_reset_tb

# d_cosim image
# The image must hold sar_cal as its only root, because ivlng maps the ports of
# the first root module it finds onto the d_cosim instance.
rtl: $(RTL_DIR)/sar_cal.vvp

$(RTL_DIR)/sar_cal.vvp: rtl/sar_cal.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sar_cal -o $@ $<

# benches
$(LOGIC_DIR)/%.vvp: tb/%.sv rtl/sar_cal.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ rtl/sar_cal.sv $<

logic: $(LOGIC_TB:%=$(LOGIC_DIR)/%.vvp)
	@for bench in $(LOGIC_TB); do $(VVP) -n $(LOGIC_DIR)/$$bench.vvp || exit 1; done

# OpenROAD flow and gate-level bench
.PHONY: flow

flow:
	python3 flow/flow.py $(BUILD)/flow
