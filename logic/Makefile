ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/logic

IVERILOG := iverilog -g2012 -Wall
VVP      := vvp -n

.PHONY: all test clean

all: $(BUILD)/legramp_cosim.vvp

$(BUILD):
	mkdir -p $@

# d_cosim loads this file through sim_args, with legramp_cosim as the only root
$(BUILD)/legramp_cosim.vvp: legramp_cosim.sv legramp_ctrl.sv | $(BUILD)
	$(IVERILOG) -s legramp_cosim -o $@ $^

$(BUILD)/tb_legramp_ctrl.vvp: tb_legramp_ctrl.sv legramp_ctrl.sv | $(BUILD)
	$(IVERILOG) -s tb_legramp_ctrl -o $@ $^

# The bench prints its own pass and fail counts, the grep turns any failure into an exit code.
test: $(BUILD)/tb_legramp_ctrl.vvp
	$(VVP) $< | tee $(BUILD)/tb_legramp_ctrl.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/tb_legramp_ctrl.log

clean:
	rm -rf $(BUILD)
