export DESIGN_NAME = taivar_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SOURCES
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS = --threads 1

# CORNERS
# The kit's Liberty, the same views that the slack check reads, in place of the platform's older copies.
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
# The slack check derates by 5%, which the flow's repair does not.
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
# About 680 um2 of cells. The stock grid's TopMetal straps need a core over 54 um wide, and its rings
# 17.5 um around it.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export OR_SEED = 7
# Plain fill, no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
