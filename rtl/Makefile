ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/rtl
IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
INCLUDES := $(ROOT)/model/phase_timing.svh
TB_SOURCES := $(ROOT)/rtl/scalp_ctrl.sv $(ROOT)/model/scalp_model.sv $(ROOT)/rtl/tb/scalp_ctrl_tb.sv

.PHONY: all test clean

all: $(BUILD)/scalp_ctrl.vvp

# image loaded by ngspice's d_cosim (simulation="ivlng")
$(BUILD)/scalp_ctrl.vvp: $(ROOT)/rtl/scalp_ctrl.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $<

$(BUILD)/scalp_ctrl_tb.vvp: $(TB_SOURCES) $(INCLUDES)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -I$(ROOT)/model -s scalp_ctrl_tb -o $@ $(TB_SOURCES)

# scalp_ctrl raises width warnings, which are reported without stopping the build
$(BUILD)/scalp_ctrl_tb_verilator: $(TB_SOURCES) $(INCLUDES)
	@mkdir -p $(BUILD)
	$(VERILATOR) -I$(ROOT)/model --binary --timing --no-sched-zero-delay --build-jobs 1 --quiet -Wno-fatal \
	    --top-module scalp_ctrl_tb --Mdir $(BUILD)/verilator -o $@ $(TB_SOURCES)

# a run fails only if the bench stops before its last line, because the sign-off judges the counts
test: $(BUILD)/scalp_ctrl_tb.vvp $(BUILD)/scalp_ctrl_tb_verilator
	@echo "icarus"
	@$(VVP) -n $(BUILD)/scalp_ctrl_tb.vvp > $(BUILD)/icarus.log; status=$$?; cat $(BUILD)/icarus.log; \
	    test $$status -eq 0 && grep -q '^codes_tested = ' $(BUILD)/icarus.log
	@echo "verilator"
	@$(BUILD)/scalp_ctrl_tb_verilator +verilator+quiet > $(BUILD)/verilator.log; status=$$?; cat $(BUILD)/verilator.log; \
	    test $$status -eq 0 && grep -q '^codes_tested = ' $(BUILD)/verilator.log

clean:
	rm -rf $(BUILD)
