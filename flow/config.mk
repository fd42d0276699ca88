# pll_ctrl through the stock OpenROAD flow on ihp-sg13g2 (make -C $FLOW_HOME DESIGN_CONFIG=this file, from flow/flow.py)
export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(wildcard $(PROJECT_ROOT)/rtl/*.sv)
export SDC_FILE = $(PROJECT_ROOT)/flow/pll_ctrl.sdc
# the RTL is SystemVerilog, read by the slang front end built into Yosys
export SYNTH_HDL_FRONTEND = slang

# repair and report at both library corners: slow 1.08 V 125 C, fast 1.32 V -40 C
export CORNERS = slow fast
# a small block of about 2000 cells: at 30% the detailed router ends without conflicts in a few minutes
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
export HOLD_SLACK_MARGIN = 0.1

# the cells' fanout limit of 8 binds the clock tree's leaves, and its root needs a buffer distance
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid and 30% of each layer kept back in global routing
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# per-corner slack and open nets, written by the final report step
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/report.tcl
