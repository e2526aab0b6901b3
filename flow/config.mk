# ORFS configuration of the logic (rtl/) on the kit's platform ihp-sg13g2.
# Run through benches/flow.py, which sets WORK_HOME (and FLOW_VARIANT) inside its own run folder so
# nothing is written into $FLOW_HOME:
#   make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=... NUM_CORES=1
# Settings marked "closing" come from `signoff help closing` (the kit's fanout and track traps).

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = mystrobe_logic
export DESIGN_NICKNAME = mystrobe_logic
export PLATFORM        = ihp-sg13g2

# The same rtl/ files that the logic bench (Verilator) and the model's co-simulation read.
export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(ROOT_DIR)/rtl
export SYNTH_HDL_FRONTEND = slang

export SDC_FILE = $(FLOW_DIR)/mystrobe_logic.sdc
# the SDC again after the clock tree (POST_CTS_TCL), under a name of our own: SDC_FILE is unset then
export MYSTROBE_SDC = $(FLOW_DIR)/mystrobe_logic.sdc
# yosys-abc's target: the faster clock (fb_clk, 4.5 ns)
export ABC_CLOCK_PERIOD_IN_PS = 4500

# Two corners, each repaired (closing): setup judged at slow, hold at fast, on the kit's own Liberty
# (libs.ref/sg13g2_stdcell: a later revision than the platform's copy, and slower).
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan: a square core at 55 % cell area inside a 65 um margin. The kit's minimum densities (35 % of
# Activ and of each of Metal1..Metal5 over the whole layout) hold for a block this small only with the
# margin's fill: the rows with their own fill reach about 32 % Activ and 26 % Metal2, the margin with the
# kit's fill about 46 % and 49 %. With a 45 um margin Metal2 read 34.9 %.
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 65
export PLACE_DENSITY = 0.65

# The kit's tracks on the cells' grid (closing): pitches 0.48 x, 0.42 y on Metal1..Metal5, and a
# global-routing layer adjustment of 0.3.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree under Liberty's fanout limit of 8 (closing): leaves in clusters of 8 at most, root buffers
# every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree with the tree's real latencies (closing): the stock repair in CTS is
# skipped and flow/post_cts.tcl sources the SDC again and repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Filler without decaps, placed before detailed routing (closing). Metal fill by ORFS's density_fill with
# the project's flow/fill.json: the platform's shapes and spacings leave Metal2 and Metal3 near 17 %
# against the kit's 35 % minimum, so Metal1..Metal3 take 1 to 5 um squares at 0.45 um (the kit's filler
# rules: width 1..5 um, 0.42 um to fill and to metal), Metal4 and Metal5 at 1.0 to 1.2 um (their routing
# already covers more; the maximum is 60 %). TopMetal1 and TopMetal2 are left to the kit's script: both
# fills on one layer broke TM1Fil.b (3 um between fill shapes). ORFS fills only the core; after the flow the
# kit's own fill
# scripts (flow/kit_fill.py) fill Activ and GatPoly (ORFS's technology has no Activ layer) and the metals
# wherever room is left, the margin above all.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
# the platform sets FILL_CONFIG after this file is read: override it
override export FILL_CONFIG = $(FLOW_DIR)/fill.json
