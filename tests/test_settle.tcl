# cendel settling figures tests
source [file join [file dirname [info script]] .. benches lib settledeck.tcl]
source [file join [file dirname [info script]] harness.tcl]

# log with the five figures
proc log {t_settle} {
    return "noise line
settle_figure t_settle_ns $t_settle
settle_figure x1_start_mv -149.7
settle_figure x1_final_mv -600.4
settle_figure x1_phase2_high_mv 48.2
settle_figure x1_phase2_low_mv -625.7
"
}

puts "reading figures"
set found [settle::figures [log 89.159]]
check "reads t_settle_ns" {[dict get $found t_settle_ns] == 89.159}
check "reads a negative figure" {[dict get $found x1_final_mv] == -600.4}
check "missing figure fails" {[fails {settle::figures [string map {"settle_figure x1_start_mv -149.7\n" ""} [log 1]]}]}
check "garbled figure fails" {[fails {settle::figures [log 8x.1]}]}
check "empty log fails" {[fails {settle::figures ""}]}
check "figure printed twice fails" {[fails {settle::figures "[log 1][log 2]"}]}

puts "picking the slower run"
set a [settle::figures [log 85.7]]
set b [settle::figures [log 89.2]]
check "slower second" {[lindex [settle::worst [dict create 1.55 $a 1.75 $b]] 0] == 1.75}
check "slower first" {[lindex [settle::worst [dict create 1.55 $b 1.75 $a]] 0] == 1.55}
check "worst keeps its figure" {[dict get [lindex [settle::worst [dict create 1.55 $a 1.75 $b]] 1] t_settle_ns] == 89.2}
check "no runs fail" {[fails {settle::worst {}}]}

report
