PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_DIR)/flow/sequencer.sdc

# OUTPUT
export WORK_HOME = $(PROJECT_DIR)/build/flow
export FLOW_VARIANT = base

# CORNERS
# The cold slow view is used because at 1.60 V it leaves less setup slack on this block than
# ss_100C_1v60 does (temperature inversion).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# The stock flow takes the synthesis target from the SDC's clock line, which holds a variable here,
# so the period is given in picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# TIMING REPAIR
# The flow repairs without the 5% derate, so hold is fixed with some room to spare.
export HOLD_SLACK_MARGIN = 0.2
