# Timing of the synthesised block at one Liberty corner
foreach lib $::env(CTRL_LIBS) {
  read_liberty $lib
}
read_db $::env(CTRL_ODB)
source $::env(CTRL_SDC)

# Repair slew and load as the flow's placement would
# The reset synchroniser drives every counter flop from one unbuffered output, which would
# otherwise fail recovery on a slew that placement always repairs.
source $::env(PLATFORM_DIR)/setRC.tcl
repair_design

# report worst paths and slack
set report $::env(CTRL_REPORT)
sta::redirect_file_begin $report
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 4
sta::redirect_file_end
puts "corner report written to $report"
