# Logic flow configuration
LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LOGIC_ROOT     := $(patsubst %/,%,$(dir $(LOGIC_FLOW_DIR)))

export DESIGN_NAME     = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM        = ihp-sg13g2

# SystemVerilog through read_slang, built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv))
export SDC_FILE           = $(LOGIC_FLOW_DIR)/constraint.sdc
# the same SDC for the post-CTS repair, where SDC_FILE is unset
export LOGIC_SDC          = $(LOGIC_FLOW_DIR)/constraint.sdc

# both Liberty corners in every timing step; repair covers both
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.2

# floorplan and placement
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.70
# The kit's density rules hold for the whole block: at least 35 % of Activ and of each of
# Metal1-Metal5. The routed core reaches only 16-18 % on Metal2 and Metal3 with fill, and the power
# ring's band 34 %, so a band of fill about 100 um wide lies outside the ring (the platform's
# margin is 17.5 um): filled at 46-50 %, it brings the whole block over 35 %.
export CORE_MARGIN      = 120
export TNS_END_PERCENT  = 100

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(LOGIC_FLOW_DIR)/post_cts.tcl

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(LOGIC_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl

# plain fill cells (decap cells break M1.b), and the platform's metal density fill over the
# whole die (the stock step fills the core alone)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
export POST_DENSITY_FILL_TCL = $(LOGIC_FLOW_DIR)/fill_die.tcl
