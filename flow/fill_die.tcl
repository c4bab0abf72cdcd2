# PRE_DENSITY_FILL_TCL of the sequencer's flow (flow/config.mk). The stock step (density_fill.tcl)
# calls density_fill without -area, and OpenROAD then fills only the core.
# The die's margin around the core (room for the platform's TopMetal rings) is 63% of the die, so
# the flow bench so filled (the platform's fill.json) left Metal1 to Metal5 at 9.5 to 17.4% global
# density, under the kit's 35% minimum. This makes the stock call fill the whole die instead; the
# rules stay those of FILL_CONFIG (flow/fill.json).
if { [info commands density_fill] == "" } {
  error "fill_die.tcl: no density_fill command to fill the die with"
}
rename density_fill stock_density_fill
proc density_fill { args } {
  set die [ord::get_die_area]
  puts "fill_die.tcl: density_fill $args -area {$die}"
  stock_density_fill {*}$args -area $die
}
