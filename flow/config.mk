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

# Fillers only: the platform's list adds decap cells, whose metal can break spacing to the wires
# that the router has already drawn (filler_placement runs after detailed routing).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
