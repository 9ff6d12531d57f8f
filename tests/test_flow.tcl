# cendel flow report tests
set here [file dirname [info script]]
source [file join $here .. flow cendel_cal.tcl]
source [file join $here harness.tcl]

proc case {name} {
    return [flow::read_file [file join $::here cases $name]]
}

set route [case flow_route.log]
set drc [case flow_drc.rpt]
set slow [case flow_slow.log]
set fast [case flow_fast.log]

# a session log with its figures replaced
proc session {text args} {
    foreach {name value} $args {
        regsub -line "^$name = .*\$" $text "$name = $value" text
    }
    return $text
}

puts "reading the router's reports"
check "last route count, not the largest" {[flow::route_violations $route] == 3}
check "no route count fails" {[fails {flow::route_violations [string map {"Number of violations" "Violations"} $route]}]}
check "three DRC entries" {[flow::drc_entries $drc] == 3}
check "empty DRC report is clean" {[flow::drc_entries ""] == 0}
check "garbled DRC line fails" {[fails {flow::drc_entries "$drc\nviolation: Short\n"}]}
check "DRC entry without a bbox fails" {[fails {flow::drc_entries "violation type: Short\n\tsrcs: net:a net:b\n"}]}
check "missing report fails" {[fails {flow::read_file [file join $here cases flow_none.rpt]}]}

puts "reading a corner session"
set figures [flow::corner_figures $slow slow]
check "setup slack" {[dict get $figures setup_slack_ns] == 18.0466}
check "hold slack" {[dict get $figures hold_slack_ns] == 0.3447}
check "negative slack" {[dict get [flow::corner_figures [session $slow hold_slack_ns -0.25] slow] hold_slack_ns] == -0.25}
check "unrouted count" {[dict get [flow::corner_figures [session $slow unrouted_nets 2] slow] unrouted_nets] == 2}
check "antenna count" {[dict get [flow::corner_figures [string map {"Found 0 net" "Found 5 net"} $slow] slow] antenna_nets] == 5}
check "unfinished session fails" {[fails {flow::corner_figures [string map {"corner slow\n" ""} $slow] slow}]}
check "other corner's log fails" {[fails {flow::corner_figures $fast slow}]}
check "missing slack fails" {[fails {flow::corner_figures [string map {"hold_slack_ns = 0.3447\n" ""} $slow] slow}]}
check "slack printed twice fails" {[fails {flow::corner_figures "$slow\nsetup_slack_ns = 18.0466\n" slow}]}
check "garbled slack fails" {[fails {flow::corner_figures [session $slow setup_slack_ns nan] slow}]}
check "garbled number fails" {[fails {flow::corner_figures [session $slow setup_slack_ns 1.2.3] slow}]}
check "missing antenna count fails" {[fails {flow::corner_figures [string map {"ANT-0002" "ANT-0003"} $slow] slow}]}

puts "combining the corners"
set clean [string map {"Number of violations = 3." "Number of violations = 0."} $route]
set result [flow::summary $clean "" [dict create slow $slow fast $fast]]
check "clean block" {[dict get $result violations] == 0}
check "worst setup at slow" {[dict get $result setup_slack_ns] == 18.0466 && [dict get $result setup_corner] eq "slow"}
check "worst hold at fast" {[dict get $result hold_slack_ns] == 0.1264 && [dict get $result hold_corner] eq "fast"}
set swapped [dict create slow [session $slow setup_slack_ns 19.1985 hold_slack_ns 0.1264] \
    fast [session $fast setup_slack_ns 18.0466 hold_slack_ns 0.3447]]
set result [flow::summary $clean "" $swapped]
check "worst setup at fast" {[dict get $result setup_slack_ns] == 18.0466 && [dict get $result setup_corner] eq "fast"}
check "worst hold at slow" {[dict get $result hold_slack_ns] == 0.1264 && [dict get $result hold_corner] eq "slow"}
set result [flow::summary $clean "" [dict create fast $fast slow [session $slow hold_slack_ns -0.02]]]
check "negative hold wins" {[dict get $result hold_slack_ns] == -0.02 && [dict get $result hold_corner] eq "slow"}
set broken [dict create slow [session $slow unrouted_nets 1] fast [string map {"Found 0 net" "Found 2 net"} $fast]]
check "violations add up" {[dict get [flow::summary $route $drc $broken] violations] == 6}
check "route log against DRC report fails" {[fails {flow::summary $route "" [dict create slow $slow fast $fast]}]}
check "no corner fails" {[fails {flow::summary $clean "" {}}]}

puts "reading the cell usage"
set usage [flow::cell_usage [case flow_report.log]]
check "cells without fill" {[dict get $usage cells] == 604}
check "design area" {[dict get $usage area_um2] == 7840}
check "missing total fails" {[fails {flow::cell_usage [string map {Total Sum} [case flow_report.log]]}]}
check "missing area fails" {[fails {flow::cell_usage [string map {"Design area" "Area"} [case flow_report.log]]}]}

report
