# jiaport_ctrl on sky130hd
CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
CTRL_LIB_DIR   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = jiaport_ctrl
export DESIGN_NICKNAME = jiaport_ctrl
export PLATFORM        = sky130hd

# Sources
export VERILOG_FILES = $(CTRL_FLOW_DIR)/../../rtl/jiaport_ctrl.sv
export SDC_FILE      = $(CTRL_FLOW_DIR)/jiaport_ctrl.sdc

# The SDC again after the clock tree: SDC_FILE is unset by then
export CTRL_SDC      = $(SDC_FILE)

# Timing corners
# The kit has no 1.62 V or 1.98 V library: 1.60 V and 1.95 V are the nearest. Both are at -40 C,
# where the slow library's flip-flops are slower than at 100 C (clock to Q 0.70 ns against
# 0.65 ns) and the fast library's falling edges are faster.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# About 250 cells with the taps, hold delays and clock tree fill 30% of the core.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 5.52 5.44 94.3 94.56
export PLACE_DENSITY = 0.45

# Ports
# The registers drive the macro's wires themselves: port buffers would add a stage to every
# output's budget.
export DONT_BUFFER_PORTS = 1

# Clock tree
# The tree is built on CLKA and CLKB alone, with no delay buffers to balance the clock gates'
# branches: each gate drives its 16 DIN registers itself, no path joins the two branches, and
# every added stage lengthens the clock to the outputs.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -clk_nets {clka clkb}

# Tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL             = $(CTRL_FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CTRL_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(CTRL_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(CTRL_FLOW_DIR)/padding.tcl

# Timing repair
# Repair after the tree in POST_CTS_TCL, once the SDC has been read with the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CTRL_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.2
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100
