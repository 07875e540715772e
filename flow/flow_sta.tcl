# paths come from flow_figures.py in the FLOW_* variables
define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Derates are set here as well, so that the figures carry them whatever the SDC holds.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

foreach corner {slow fast} {
  puts "slack $corner setup [sta::worst_slack -max -corner $corner]"
  puts "slack $corner hold [sta::worst_slack -min -corner $corner]"
}

# ORFS counts no unrouted nets: a signal net with two pins or more and no wire is one
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets $unrouted"
puts "sta done"
