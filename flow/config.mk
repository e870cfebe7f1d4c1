export DESIGN_NAME = calibration
export PLATFORM    = sky130hd

CALIBRATION_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
CALIBRATION_ROOT := $(abspath $(CALIBRATION_FLOW)/..)
CALIBRATION_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(CALIBRATION_ROOT)/rtl/calibration.sv
export SDC_FILE      = $(CALIBRATION_FLOW)/constraint.sdc

# SYNTHESIS
# Yosys's own reader stops on the RTL's SystemVerilog, so the slang frontend reads it.
export SYNTH_HDL_FRONTEND     = slang
export YOSYS_FLAGS            = -v 3 -m slang

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads the constraints under this name.
export CALIBRATION_SDC = $(CALIBRATION_FLOW)/constraint.sdc

# ABC takes its delay target in picoseconds, and the flow would hand it the SDC's period in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# FLOORPLAN
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CALIBRATION_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CALIBRATION_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CALIBRATION_FLOW)/post_cts.tcl

export NUM_CORES = 2
