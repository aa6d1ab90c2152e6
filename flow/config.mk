# ==============================================================================
# config.mk                      OpenROAD flow settings of the controller
# ==============================================================================

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ------------------------------------------------------------------ design
export DESIGN_NAME           = madtdc_ctrl
export DESIGN_NICKNAME       = madtdc_ctrl
export PLATFORM              = ihp-sg13g2
export VERILOG_FILES         = $(PROJECT_DIR)/rtl/madtdc_ctrl.sv
export SDC_FILE              = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND    = slang

# The flow's Kogge-Stone adder map made ABC run for 14 minutes, and it buys
# nothing at 125 ns. Any operation argument replaces it, and Booth mapping is
# idle here since the design has no multiplier. The speed script gave 28,000
# cells, 8,000 of them buffers, where the area script gave 18,000.
export SYNTH_OPERATIONS_ARGS = -booth
export ABC_AREA              = 1

# ------------------------------------------------------------------ corners
# The flow repairs timing at both extremes, as the corner timing judges them.
export CORNERS               = slow fast
export HOLD_SLACK_MARGIN     = 0.1

# ------------------------------------------------------------------ floorplan
export CORE_UTILIZATION      = 45
export PLACE_DENSITY         = 0.60
export MAKE_TRACKS           = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------ clock tree
# Liberty's fanout limit of 8 binds the tree's leaves, and the root needs
# buffers along its run to stay within it.
export CTS_CLUSTER_SIZE      = 8
export CTS_BUF_DISTANCE      = 100

# ------------------------------------------------------------------ finish
# Fill goes in after detailed routing, so the decap cells are left out. Their
# Metal1 fingers would land on wires that the router has already laid.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
