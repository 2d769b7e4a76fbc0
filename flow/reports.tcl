# Reports of the routed bq_ctrl at one corner: slack, unrouted nets, antennas, cells
read_db $::env(BQ_ODB)
read_liberty $::env(BQ_LIBERTY)
read_sdc $::env(BQ_SDC)
set_propagated_clock [all_clocks]

# Parasitics from the OpenRCX rules of this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BQ_RCX_RULES)
write_spef $::env(BQ_SPEF)
file delete bq_ctrl.totCap
read_spef $::env(BQ_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Slack
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 4
puts "section setup"
report_worst_slack -max -digits 4
puts "section hold"
report_worst_slack -min -digits 4

# Nets that need a wire and have none
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    puts "unrouted [$net getName]"
    incr unrouted
  }
}
puts "section unrouted"
puts "unrouted nets $unrouted"

puts "section antenna"
check_antennas -verbose

puts "section cells"
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] || [string match sg13g2_fill_* [$master getName]] } {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight] / double($micron * $micron)}]
}
puts "cells $cells area [format %.1f $area]"
