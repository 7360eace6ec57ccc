ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/model
IVERILOG ?= iverilog
VERILATOR ?= verilator
INCLUDES := $(ROOT)/model/phase_timing.svh
SOURCES := $(ROOT)/rtl/scalp_ctrl.sv $(ROOT)/model/scalp_model.sv $(ROOT)/model/scalp_model_tb.sv

.PHONY: all icarus verilator clean

all: icarus verilator

icarus: $(BUILD)/scalp_model.vvp

verilator: $(BUILD)/scalp_model_verilator

$(BUILD)/scalp_model.vvp: $(SOURCES) $(INCLUDES)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -I$(ROOT)/model -s scalp_model_tb -o $@ $(SOURCES)

# scalp_ctrl is taken as it is, so its lint warnings are reported without stopping the build
$(BUILD)/scalp_model_verilator: $(SOURCES) $(INCLUDES)
	@mkdir -p $(BUILD)
	$(VERILATOR) -I$(ROOT)/model --binary --timing --no-sched-zero-delay --build-jobs 2 -Wno-fatal --top-module scalp_model_tb \
	    --Mdir $(BUILD)/verilator -o $@ $(SOURCES)

clean:
	rm -rf $(BUILD)
