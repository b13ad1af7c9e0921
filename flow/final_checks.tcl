# ----------------------------------------------------------------------
# final_checks.tcl  worst slack by corner and antennas, final design
# ----------------------------------------------------------------------
# The stock final report gives one worst slack over all corners, so
# each corner's is written here, in the same section format.
proc final_section {report title lines} {
    puts $report "\n=========================================================================="
    puts $report "finish $title"
    puts $report "--------------------------------------------------------------------------"
    foreach line $lines { puts $report $line }
}

set report [open $::env(REPORTS_DIR)/6_final_checks.rpt w]

# worst slack by corner
foreach corner $::env(CORNERS) {
    set lines {}
    foreach side {max min} {
        lappend lines [format "worst slack %s %.4f" $side [sta::worst_slack -scene $corner -$side]]
    }
    final_section $report "worst slack $corner" $lines
}

# antennas after fill
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]
final_section $report "check_antennas" [list "antenna violation count $antenna_nets"]

close $report
