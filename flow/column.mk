# The column's Gray latches and decision bit through the same flow, for their power and area alone.
include $(LEGRAMP_ROOT)/flow/config.mk

export DESIGN_NAME     = legramp_column
export DESIGN_NICKNAME = legramp_column
export VERILOG_FILES   = $(LEGRAMP_ROOT)/logic/legramp_column.sv
