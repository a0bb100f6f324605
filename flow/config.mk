# ----------------------------------------------------------------------------
# config.mk    ORFS configuration of the test sequencer
# ----------------------------------------------------------------------------

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)
KIT_LIB        := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = lna_sequencer
export DESIGN_NICKNAME    = lna_sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/lna_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_FLOW)/constraint.sdc

# SDC_FILE is erased before the clock tree step, so the post-tree hook
# finds the constraints under this name.
export SEQUENCER_SDC      = $(SEQUENCER_FLOW)/constraint.sdc

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ---------------------------------------------------------------- floorplan
# The power ring sits 4.5 um to 16.5 um outside the core, so the core is
# kept 20 um inside the die.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(SEQUENCER_FLOW)/make_tracks.tcl

# The block sits east of the analog macro at the chip's top level, so the
# macro's four nets leave on the west side and the chip's pins on the east.
export IO_CONSTRAINTS     = $(SEQUENCER_FLOW)/io_pins.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0
export TNS_END_PERCENT        = 100

# ---------------------------------------------------------------- route
# The fill is placed after detailed routing, and decap cells carry Metal1
# inside the row that can short to routes already laid, so they are left out.
export FASTROUTE_TCL      = $(SEQUENCER_FLOW)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED            = 1

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/corner_slack.tcl
