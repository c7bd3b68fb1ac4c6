# ============================================================================
# config.mk  ORFS design configuration of lerset_logic
# ============================================================================
export DESIGN_NAME     = lerset_logic
export DESIGN_NICKNAME = lerset_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(LERSET_ROOT)/rtl/lerset_logic.sv
export SDC_FILE           = $(LERSET_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ---- floorplan
# A fixed 64 um core, mostly empty: the platform's TopMetal straps need that width, and its
# rings the 17.5 um margin around it.
export DIE_AREA  = 0 0 99.36 99.12
export CORE_AREA = 17.76 17.64 81.60 81.48
export PLACE_DENSITY = 0.40

# ---- clock tree and routing
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS   = $(LERSET_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LERSET_ROOT)/flow/fastroute.tcl

# No decap cells among the fillers: placed before detailed routing, the rest are clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
