# Worst slack of each corner, written after the flow's final report
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $filename w]
close $channel

proc note {filename text} {
    set channel [open $filename a]
    puts $channel $text
    close $channel
}

foreach corner $::env(CORNERS) {
    note $filename "Corner: $corner"
    note $filename "Setup:"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $filename
    note $filename "Hold:"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $filename
}

# Anything that check_setup prints below this line is a constraint hole.
note $filename "Constraint checks:"
check_setup -verbose >> $filename

# The flow's pictures come next, and the GUI can wait forever on a net that clock tree synthesis
# left empty. The session ends here, since every report is written.
exit
