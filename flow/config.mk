FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
RC_DIR := $(PDK_ROOT)/sky130A/libs.tech/openlane

export DESIGN_NAME = ringwell_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT_DIR)/rtl/ringwell_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SYNTHESIS
# Keep adders out of the generic ripple mapping
export SYNTH_ARGS = -noabc

# ABC maps with the typical library, about three times faster than the slow corner
export ABC_CLOCK_PERIOD_IN_PS = 3000

# The OR3 and OR4 cells take about 2 and 3 ns at 1.40 V and -40 C, which sizing
# can't recover, so the mapper builds those terms from NAND and NOR gates.
export DONT_USE_CELLS = $(foreach size,1 2 4,\
    sky130_fd_sc_hd__or3_$(size) sky130_fd_sc_hd__or3b_$(size) \
    sky130_fd_sc_hd__or4_$(size) sky130_fd_sc_hd__or4b_$(size) sky130_fd_sc_hd__or4bb_$(size))

# CORNERS
# The stock flow repairs one corner unless both are named. Slow is the sensor's own
# slow corner (1.40 V, -40 C), fast the kit's fastest library (1.95 V, 100 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Extraction rules of flow/run.sh's own timing, max RC at slow and min RC at fast
SLOW_RC_RULES = $(RC_DIR)/rules.openrcx.sky130A.max.calibre
FAST_RC_RULES = $(RC_DIR)/rules.openrcx.sky130A.min.calibre

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

export OR_SEED = 1
