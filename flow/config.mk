# LOGIC SOURCES
# The controller's file list, one path a line from the project's root, shared with the logic bench.
LOGIC_SOURCES := $(shell cat $(LEGRAMP_ROOT)/logic/legramp_ctrl.f)
ifeq ($(strip $(LOGIC_SOURCES)),)
$(error no controller sources in $(LEGRAMP_ROOT)/logic/legramp_ctrl.f)
endif

export DESIGN_NAME     = legramp_ctrl
export DESIGN_NICKNAME = legramp_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(addprefix $(LEGRAMP_ROOT)/,$(LOGIC_SOURCES))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LEGRAMP_ROOT)/flow/constraint.sdc

# CORNERS
# The slow view is the kit's ss 1.60 V -40 C, below the specification's slow corner in both supply and
# temperature; at 1.6 V this library is slower cold than hot. The fast view is ff 1.95 V 100 C, the
# kit's nearest to ff 1.98 V 85 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# REPORTS
export POST_FINAL_REPORT_TCL = $(LEGRAMP_ROOT)/flow/report_corners.tcl
