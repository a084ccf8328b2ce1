# PER-CORNER FIGURES
# The slack and power reports name no corner, so each block goes under a
# heading line that the flow bench reads.
set figures [file join $::env(REPORTS_DIR) 6_corners.rpt]
file delete $figures

# OpenSTA's default input activity, set explicitly
set_power_activity -input -activity 0.1

sta::redirect_file_append_begin $figures

puts "==== units"
report_units

foreach corner $::env(CORNERS) {
  puts "==== setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only
  puts "==== hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only
  puts "==== power $corner"
  report_power -corner $corner
}

puts "==== check_setup"
check_setup -verbose
puts "==== end"

sta::redirect_file_end
