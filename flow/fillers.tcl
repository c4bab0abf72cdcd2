# PRE_DETAIL_ROUTE_TCL of the sequencer's flow (flow/config.mk): fills the rows' empty sites with
# FILL_CELLS, decap cells first, before detailed routing. The stock step does it after detailed
# routing (scripts/fillcell.tcl), where a decap cell's Metal1 can break spacing to wires already
# drawn; placed before, the router sees them, and the stock step later finds no gap left.
filler_placement $::env(FILL_CELLS)
# Their supply pins, on the platform's global connections.
global_connect
check_placement
