# perlow_seq through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2).
# flow/run_flow.py calls: make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder>

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PERLOW_ROOT := $(abspath $(FLOW_DIR)/..)
PDK_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = perlow_seq
export DESIGN_NICKNAME = perlow_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PERLOW_ROOT)/rtl/perlow_seq.sv
export SDC_FILE      = $(FLOW_DIR)/perlow_seq.sdc
# SDC_FILE is unset by the clock tree step; flow/post_cts.tcl reads it under this name
export PERLOW_SDC    = $(FLOW_DIR)/perlow_seq.sdc

# LIBERTY
# The kit's own views (revision 0.1.4), the ones the script signs off with; the platform's
# copies are revision 0.1.3, with other tables. Both corners in every step, so that the flow
# repairs setup and hold at each.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(PDK_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
# 34 cells and 740 um2 from synthesis, 11 of them flops. The platform's grid sets the size: its
# TopMetal stripes (pitch 75.6 um, offset 13.6 um, a VDD and a VSS strap) need some 54 um of
# core each way (PDN-0185 at 40 um). A core of 115 sites by 16 rows (55.2 by 60.48 um), about a
# quarter full, inside the platform's 17.5 um margin, where its TopMetal rings run; its lower
# edge on the row grid (5 rows of 3.78 um), where the floorplan would snap it.
export DIE_AREA  = 0 0 90.72 98.28
export CORE_AREA = 17.76 18.9 72.96 79.38
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too: leaves of 8 sinks at most, and buffers no
# more than 100 um apart on the way from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing repair after the tree runs in post_cts.tcl, once the SDC's port budgets are taken
# against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# Hold is repaired at the fast corner with 100 ps to spare for extraction against estimates.
export HOLD_SLACK_MARGIN = 0.1

# ROUTE
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Fillers only, no decap cells ('signoff help closing'); none are wanted on the always-on
# supply of a nanoamp design either, where they would only add leakage. Placed before detailed
# routing (pre_route.tcl), so that the router sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl
