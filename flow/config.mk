JELRA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
JELRA_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = jelra_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(JELRA_ROOT)/rtl/jelra_logic.sv
export SDC_FILE = $(JELRA_ROOT)/flow/jelra_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# The kit has no Liberty at ss 1.71 V 125 C or ff 1.89 V -40 C, so repair and timing use the nearest, ss 1.60 V 100 C
# and ff 1.95 V -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(JELRA_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(JELRA_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 30
# a wider margin keeps the edge pins clear of the via stacks of the power grid's edge stripe
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
export SKIP_LAST_GASP = 1

# timing repair after the clock tree against the SDC read again (flow/post_cts.tcl)
export JELRA_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(JELRA_ROOT)/flow/post_cts.tcl
