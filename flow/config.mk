# ============================================================================
# flow/config.mk    ORFS design configuration of trim_ctrl on SG13G2
# ============================================================================

FLOW_FOLDER := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

# ==== Design ================================================================
export DESIGN_NAME     = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(FLOW_FOLDER)/../rtl/trim_ctrl.sv
export SDC_FILE        = $(FLOW_FOLDER)/trim_ctrl.sdc

# ==== Corners ===============================================================
# Both corners are named, because the stock flow otherwise repairs only one.
# The platform's slow and fast Liberty files are used as they are.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ==== Floorplan and placement ===============================================
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ==== Clock tree ============================================================
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ==== Routing ===============================================================
# The platform's tracks miss the cells' grid, so tracks on the cells' pitches
# and a layer adjustment of 0.3 replace its two files.
export MAKE_TRACKS   = $(FLOW_FOLDER)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# ==== Finishing =============================================================
# Fill goes in after detailed routing, where decap cells' metal would cross
# the routed wires, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
