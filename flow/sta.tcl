# Worst setup and hold slack of the routed sequencer at one corner, loaded alone: the final database
# of the stock flow, its extracted parasitics (6_final.spef, OpenRCX with the platform's rules) and
# flow/constraint.sdc, with a 5% derate. flow/run.sh runs it once for each corner:
#   openroad -no_init -exit flow/sta.tcl    with STA_LIB, STA_ODB, STA_SPEF, STA_SDC, STA_CORNER set
# Prints "setup_slack_<corner>_ns = x", "hold_slack_<corner>_ns = y" and "drv_<corner> = n" (max
# slew, capacitance and fanout violations); any error stops it with a non-zero exit.
foreach var {STA_LIB STA_ODB STA_SPEF STA_SDC STA_CORNER} {
  if { ![info exists ::env($var)] || ($var != "STA_CORNER" && ![file readable $::env($var)]) } {
    puts stderr "sta.tcl: $var is not set or not readable"
    exit 1
  }
}
set corner $::env(STA_CORNER)

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
report_parasitic_annotation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Every register clocked, no loop, every endpoint constrained: an untimed path would show no slack at
# all. The one endpoint allowed to stay untimed is the clock gate's GATE pin, reached only from EN
# (a false path in the SDC).
set bad 0
foreach error [sta::check_timing_cmd 0 0 1 1 1 1 1] {
  set objects [lrange $error 1 end]
  puts "check_timing: [lindex $error 0] $objects"
  if { ![string match "*unconstrained endpoint*" [lindex $error 0]] || $objects != {u_cg/GATE} } {
    set bad 1
  }
}
if { $bad } {
  puts stderr "sta.tcl: timing checks left out at corner $corner (see check_timing above)"
  exit 1
}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  # OpenSTA gives a huge number when nothing is timed: that is no slack to report.
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    puts stderr "sta.tcl: no $name path timed at corner $corner ($value)"
    exit 1
  }
}
set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
puts [format "drv_%s = %d" $corner $drv]
