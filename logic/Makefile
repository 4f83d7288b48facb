ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/logic

# controller sources, top first, listed from the project root
CONTROLLER := $(addprefix $(ROOT)/,$(shell cat $(ROOT)/logic/legramp_ctrl.f))

# ICARUS
# ngspice's d_cosim bridge runs the controller in its own libvvp, which refuses a file compiled by
# another Icarus version. The compiler is taken from PATH when its version is the bridge's, else
# from beside the bridge's install, and the build stops when neither matches.
BRIDGE_LIB     ?= $(firstword $(wildcard /usr/local/lib/ngspice/libvvp.so /usr/lib/ngspice/libvvp.so /usr/lib/x86_64-linux-gnu/ngspice/libvvp.so))
BRIDGE_VERSION := $(if $(BRIDGE_LIB),$(shell grep -aoE '[0-9]+\.[0-9]+ \((stable|devel)\)' $(BRIDGE_LIB) | head -n 1 | cut -d' ' -f1))
icarus_version  = $(shell $(1) -V 2>/dev/null | sed -nE '1s/^Icarus Verilog version ([0-9]+\.[0-9]+).*/\1/p')
ICARUS_BIN     := $(firstword $(foreach bin,$(shell which -a iverilog 2>/dev/null) /usr/local/bin/iverilog,$(if $(filter $(BRIDGE_VERSION),$(call icarus_version,$(bin))),$(bin))))

IVERILOG  := $(ICARUS_BIN) -g2012 -Wall
VVP       := $(dir $(ICARUS_BIN))vvp -n
VERILATOR := verilator
LINT      := -Wall

.PHONY: all icarus test bench activity clean

all: $(BUILD)/legramp_cosim.vvp

$(BUILD):
	mkdir -p $@

icarus:
	@test -n "$(BRIDGE_LIB)" || { echo "ngspice's Icarus bridge library libvvp.so was not found; set BRIDGE_LIB"; exit 1; }
	@test -n "$(BRIDGE_VERSION)" || { echo "no Icarus version found in $(BRIDGE_LIB)"; exit 1; }
	@test -n "$(ICARUS_BIN)" || { echo "ngspice's bridge runs Icarus $(BRIDGE_VERSION) ($(BRIDGE_LIB)), but iverilog on PATH is $(call icarus_version,iverilog); install Icarus $(BRIDGE_VERSION) or put it first on PATH"; exit 1; }

# d_cosim loads this file through sim_args, with legramp_cosim as the only root
$(BUILD)/legramp_cosim.vvp: legramp_cosim.sv $(CONTROLLER) | $(BUILD) icarus
	$(IVERILOG) -s legramp_cosim -o $@ $^

$(BUILD)/tb_legramp_ctrl.vvp: tb_legramp_ctrl.sv $(CONTROLLER) | $(BUILD) icarus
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

$(BUILD)/tb_legramp_reset.vvp: tb_legramp_reset.sv $(CONTROLLER) | $(BUILD) icarus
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

$(BUILD)/tb_legramp_activity.vvp: tb_legramp_activity.sv $(CONTROLLER) | $(BUILD) icarus
	$(IVERILOG) -s tb_legramp_activity -o $@ $^

activity: $(BUILD)/tb_legramp_activity.vvp
	rm -f $(ACTIVITY)
	$(VVP) $< +vcd=$(ACTIVITY) > $(BUILD)/activity.log 2>&1 || (cat $(BUILD)/activity.log; rm -f $(ACTIVITY); exit 1)
	grep -E '^bench_failures = [0-9]+$$' $(BUILD)/activity.log || (cat $(BUILD)/activity.log; rm -f $(ACTIVITY); exit 1)
	grep -q '^activity conversion: code 128 over 256 steps$$' $(BUILD)/activity.log || rm -f $(ACTIVITY)

clean:
	rm -rf $(BUILD)
