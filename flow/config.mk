# The wake-up sequencer (rtl/perwake_seq.sv) through the kit's stock OpenROAD flow, platform
# ihp-sg13g2. flow/run.sh runs it with WORK_HOME under $SIGNOFF_DIR and NUM_CORES=2.
export DESIGN_NAME = perwake_seq
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# Read with read_slang (built into yosys), as scripts/synth_seq.tcl does; default parameters.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/perwake_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# The platform lists sg13g2_lgcp_1 as dont_use: synthesis and repair never pick it, and the RTL's
# instance u_cg stays as written (6_final.v).

# The stock flow times and repairs one corner unless told otherwise: give it the two that the bench
# judges, slow (1.08 V, 125 C) and fast (1.32 V, -40 C). Both sit in one session there, one at a
# time in flow/sta.tcl, so the flow repairs hold to 100 ps rather than to 0.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: 40 cells of 709 um2 after synthesis (reports/.../synth_stat.txt). The platform's
# power grid needs rows at least 53.6 um each way (TopMetal1 and TopMetal2 straps 13.6 um in, then
# a pair 40 um across; PDN-0185 below that), so 112 sites by 15 rows (53.76 x 56.70 um, 25% used).
# The core's corner lies on the tracks' grid and on the rows' (the floorplan moves rows to whole
# row heights from the die's origin): 36 x 0.48 and 5 x 3.78 um in, room for the platform's TopMetal
# rings (4.5 + 5 + 2 + 5 um outside the core).
export DIE_AREA  = 0 0 88.32 94.50
export CORE_AREA = 17.28 18.90 71.04 75.60
# Cells spread to half of the local area, about twice the core's use, which keeps wires short and
# leaves room for the buffers that repair and the clock tree add.
export PLACE_DENSITY = 0.5

# Tracks on the cells' grid and their global-routing capacity (flow/make_tracks.tcl, fastroute.tcl).
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree: the kit's Liberty limits every output to a fanout of 8 (default_max_fanout), the
# tree's leaves included, so clusters of 8 sinks at most; a buffer at least every 100 um from the
# root (`signoff help closing`: 50 to 200 served). The gated clock has 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells in the rows' empty sites, decap cells first: the core is 26% used, and the kit's Activ
# fill can't go between its rows (rows 3.78 um high; its 3.4 um squares keep 1.0 um from NWell
# edges), so the sites themselves must bring the Activ. The flow bench with sg13g2_fill_1 and _2
# alone gave a global Activ density of 32.69%, under the kit's AFil.g minimum of 35%; as set here,
# 38.02%. flow/fillers.tcl places them before detailed routing: placed after it, as the stock
# step does, a decap cell's Metal1 can break spacing to wires already drawn.
export FILL_CELLS = sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fillers.tcl

# Metal fill over the whole die (flow/fill_die.tcl; the stock step fills only the core) by the
# rules of flow/fill.json, which the platform's config.mk would replace with its own fill.json
# unless overridden. The flow bench with the platform's file (2 x 5 um shapes, 1.2 um apart and
# 1.0 um from other metal) over the die gave Metal1 to Metal4 28.20, 26.95, 30.62 and 32.84%, under
# the kit's 35% minimum (Mn.j): Metal1 fill didn't fit between the rails, 3.78 um apart, that cross
# the margin. flow/fill.json keeps its shapes and adds 2 x 2 um ones, 0.9 um apart and 0.6 um from
# other metal (the kit's filler rules: width 1 to 5 um, 0.42 um to fill and to metal); as set here,
# Metal1 to Metal5 49.56, 43.55, 45.05, 49.16 and 50.28%, inside the kit's 35 to 60%. TopMetal1
# and TopMetal2 keep the platform's rules (41.32 and 40.46%).
export USE_FILL = 1
override export FILL_CONFIG = $(FLOW_DIR)/fill.json
export PRE_DENSITY_FILL_TCL = $(FLOW_DIR)/fill_die.tcl
