FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = gopowersense_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/gopowersense_sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the state register is the output register, so its encoding stays as written
export SYNTH_ARGS = -nofsm

# floorplan
# A core narrower than about 30 um has no room for the platform's met4 straps
# (PDN-0185), so the utilization stays low for this small block.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# repair at the slow and fast corners that are timed after the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired once the tree is built, against the constraints read again
# with propagated clocks. The flow unsets SDC_FILE by then, so the path is
# passed under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
