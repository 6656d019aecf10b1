# Timing of the routed block at one Liberty corner
foreach lib $::env(CTRL_LIBS) {
  read_liberty $lib
}
read_db $::env(CTRL_ODB)

# Read the SPEF before and after the SDC: the port budgets measure the tree with it, and
# the SDC's set_load is timed wrongly until the SPEF is read again.
read_spef $::env(CTRL_SPEF)
set ::clock_tree_built 1
source $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)

# report worst paths and slack
set report $::env(CTRL_REPORT)
sta::redirect_file_begin $report
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

# count standard cells, leaving out taps, fillers and decaps
set cells 0
set area 0.0
set block [ord::get_db_block]
set units [expr {double([$block getDbUnitsPerMicron])}]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE" || [regexp {^(TAPCELL|FILLER|DECAP)} [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight] / $units / $units}]
}
set handle [open $report a]
puts $handle "standard cells $cells"
puts $handle [format "cell area %.4f um2" $area]
close $handle
puts "corner report written to $report"
