export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
export PDK_ROOT ?= /opt/pdk

export DESIGN_NAME = selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/src/rtl/selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow takes synthesis's period from the SDC's text, which holds it in a Tcl variable.
export ABC_CLOCK_PERIOD_IN_PS = 25000

export CORE_UTILIZATION = 40

# CORNERS
# Slow below the 1.62 V supply and above 70 C, fast at 1.95 V and below -20 C.
export CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
