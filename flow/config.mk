# =============================================================================
# config.mk  sweep logic through the stock OpenROAD flow
# =============================================================================

FLOW_DIR    := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ---------------------------------------------------------------- design
export DESIGN_NAME          = sweep_logic
export PLATFORM             = ihp-sg13g2
export VERILOG_FILES        = $(PROJECT_DIR)/rtl/sweep_logic.sv
export SDC_FILE             = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND   = slang

# The flow places the mapped netlist of flow/synth.ys (make logic) in place
# of its own synthesis, so that the routed logic is the one simulated.
export SYNTH_NETLIST_FILES  = $(PROJECT_DIR)/build/logic/sweep_logic.v

# ---------------------------------------------------------------- corners
# Repaired and reported at both extremes rather than at the typical corner.
# Hold is repaired to 0.1 ns, a margin over the few tens of picoseconds by
# which the flow's slack and sign-off's can differ.
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES       = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN    = 0.1

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION     = 20
export PLACE_DENSITY        = 0.6
export MAKE_TRACKS          = $(FLOW_DIR)/tracks.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree's leaves, and the root needs a
# buffer distance as well.
export CTS_CLUSTER_SIZE     = 8
export CTS_BUF_DISTANCE     = 100

# ---------------------------------------------------------------- routing
# The platform's fill list also holds decap cells, which are kept out.
export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
export OR_SEED              = 1
