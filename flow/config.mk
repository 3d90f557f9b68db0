export DESIGN_NAME = kabru_decoder
export PLATFORM = sky130hd

KABRU_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export KABRU_ROOT := $(abspath $(KABRU_FLOW)/..)
export KABRU_PYTHON ?= python3
KIT_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(KABRU_ROOT)/rtl/kabru_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KABRU_FLOW)/constraint.sdc
# abc takes the period in ps, and the flow would otherwise pass it the SDC's 20 (ns)
export ABC_CLOCK_PERIOD_IN_PS = 20000

# the flow unsets SDC_FILE after synthesis, and the tree step reads the constraints again
export KABRU_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# The block needs no buffers for timing, and each one toggles with a tap. Port
# buffers are left out, the fanout buffers of synthesis are removed, and the
# placer is not timing driven because it would put them back.
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0

# clock tree of small buffers and without the dummy load that balances its branches
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load

# repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KABRU_FLOW)/post_cts.tcl

# tie cells
export PRE_DETAIL_PLACE_TCL = $(KABRU_FLOW)/padding.tcl
export PRE_CTS_TCL = $(KABRU_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(KABRU_FLOW)/padding.tcl

# final report
export PRE_FINAL_REPORT_TCL = $(KABRU_FLOW)/activity.tcl
export POST_FINAL_REPORT_TCL = $(KABRU_FLOW)/corners.tcl

export NUM_CORES ?= 2
