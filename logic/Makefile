ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/logic

# controller sources, top first, listed from the project root
CONTROLLER := $(addprefix $(ROOT)/,$(shell cat $(ROOT)/logic/legramp_ctrl.f))

IVERILOG  := iverilog -g2012 -Wall
VVP       := vvp -n
VERILATOR := verilator
LINT      := -Wall

.PHONY: all test bench activity clean

all: $(BUILD)/legramp_cosim.vvp

$(BUILD):
	mkdir -p $@

# d_cosim loads this file through sim_args, with legramp_cosim as the only root
$(BUILD)/legramp_cosim.vvp: legramp_cosim.sv $(CONTROLLER) | $(BUILD)
	$(IVERILOG) -s legramp_cosim -o $@ $^

$(BUILD)/tb_legramp_ctrl.vvp: tb_legramp_ctrl.sv $(CONTROLLER) | $(BUILD)
	$(IVERILOG) -s tb_legramp_ctrl -o $@ $^

# The bench prints its own pass and fail counts, the grep turns any failure into an exit code.
test: $(BUILD)/tb_legramp_ctrl.vvp
	$(VVP) $< | tee $(BUILD)/tb_legramp_ctrl.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/tb_legramp_ctrl.log

# LOGIC BENCH
# The Verilator bench against the reference model, then the Icarus reset test. Each prints its
# figure; a tool that is missing or a simulation that stops early fails the target.
$(BUILD)/model/tb_legramp_model: tb_legramp_model.cpp legramp_model.h $(CONTROLLER) | $(BUILD)
	$(VERILATOR) --cc --exe --build -j 2 $(LINT) --top-module legramp_ctrl -Mdir $(BUILD)/model \
	  -o tb_legramp_model -CFLAGS "-std=c++17 -O1 -I$(ROOT)/logic" $(CONTROLLER) \
	  $(ROOT)/logic/tb_legramp_model.cpp > $(BUILD)/model.log 2>&1 || (tail -30 $(BUILD)/model.log; exit 1)

$(BUILD)/tb_legramp_reset.vvp: tb_legramp_reset.sv $(CONTROLLER) | $(BUILD)
	$(IVERILOG) -s tb_legramp_reset -o $@ $^

bench: $(BUILD)/model/tb_legramp_model $(BUILD)/tb_legramp_reset.vvp $(BUILD)/tb_legramp_activity.vvp
	$(BUILD)/model/tb_legramp_model
	$(VVP) $(BUILD)/tb_legramp_reset.vvp
	$(MAKE) -s activity

# ACTIVITY
# One full-ramp conversion with a decision mid-ramp, dumped for the flow's power report. The old
# dump goes first, so a failed run leaves no file behind. A wrong code prints its failure for the
# bench and removes the dump, so the flow cannot read the activity of a wrong conversion.
ACTIVITY ?= $(BUILD)/activity.vcd

$(BUILD)/tb_legramp_activity.vvp: tb_legramp_activity.sv $(CONTROLLER) | $(BUILD)
	$(IVERILOG) -s tb_legramp_activity -o $@ $^

activity: $(BUILD)/tb_legramp_activity.vvp
	rm -f $(ACTIVITY)
	$(VVP) $< +vcd=$(ACTIVITY) > $(BUILD)/activity.log 2>&1 || (cat $(BUILD)/activity.log; rm -f $(ACTIVITY); exit 1)
	grep -E '^bench_failures = [0-9]+$$' $(BUILD)/activity.log || (cat $(BUILD)/activity.log; rm -f $(ACTIVITY); exit 1)
	grep -q '^activity conversion: code 128 over 256 steps$$' $(BUILD)/activity.log || rm -f $(ACTIVITY)

clean:
	rm -rf $(BUILD)
