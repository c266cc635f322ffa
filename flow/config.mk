flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sinc3_decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/sinc3_decimator.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow reads the period for abc out of the sdc with sed, which can't follow a tcl variable
export ABC_CLOCK_PERIOD_IN_PS = 1953125
export ABC_AREA = 1

# timing corners
liberty_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# timing repair after cts runs in a hook, because port delays count from the built tree
# the flow unsets SDC_FILE before then, so the hook gets the path under its own name
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export DECIMATOR_SDC = $(SDC_FILE)

# tie cell spacing
export PRE_DETAIL_PLACE_TCL = $(flow_dir)/padding.tcl
export PRE_CTS_TCL = $(flow_dir)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/padding.tcl

export NUM_CORES = 1
