# The column's Gray latches and decision bit through the same flow, for their power and area alone.
include $(LEGRAMP_ROOT)/flow/config.mk

export DESIGN_NAME     = legramp_column
export DESIGN_NICKNAME = legramp_column
export VERILOG_FILES   = $(LEGRAMP_ROOT)/logic/legramp_column.sv

# The stock power grid needs a core over 30 um wide for its met4 straps.
export CORE_UTILIZATION = 4

# A column inside the controller has no port buffers, so none are added here.
export DONT_BUFFER_PORTS = 1
