# Routed logic at one library corner

set corner $::env(NERPIPE_CORNER)
set results $::env(NERPIPE_RESULTS)

# Load the routed block, one library and its parasitics
read_db $results/6_final.odb
read_liberty $::env(NERPIPE_LIBERTY)
set ::clock_tree_built 1
source $::env(NERPIPE_SDC)
read_spef $results/6_final.spef

# Report the worst paths for the log
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Check that every path is constrained
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set problems [string trim [sta::redirect_string_end]]
set count [expr {$problems eq "" ? 0 : [llength [split $problems \n]]}]

# Capture the power at this corner's library
sta::redirect_string_begin
report_power -digits 6
set power [sta::redirect_string_end]

# Write the figures that the parser reads
set block [ord::get_db_block]
set die [$block getDieArea]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set report [open $::env(NERPIPE_REPORT) w]
puts $report "corner $corner"
puts $report "liberty [file tail $::env(NERPIPE_LIBERTY)]"
puts $report "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
puts $report "die_um [format %.3f [expr {[$die dx] / $micron}]] [format %.3f [expr {[$die dy] / $micron}]]"
puts $report "cell_area_um2 [format %.1f [expr {[rsz::design_area] * 1e12}]]"
puts $report "check_setup $count"
if {$count > 0} {
  puts $report $problems
}
puts $report "power"
puts -nonewline $report $power
close $report
