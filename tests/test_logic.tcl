# cendel logic bench tests
source [file join [file dirname [info script]] .. benches logic.tcl]
source [file join [file dirname [info script]] harness.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests logic]
file mkdir $work
cd $work

proc near {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

# case list at 100 uV: 4 review cases, 448 full-range points, 3 x 25 fine points and 21 others
set lines [logic::cases 100]
set names {}
foreach line $lines { lappend names [lindex $line 1] }
check "case count" {[llength $lines] == 548}
check "names are unique" {[llength [lsort -unique $names]] == 548}
check "every line has six fields" {[lsearch -not -exact [lmap line $lines {llength $line}] 6] < 0}
set r4 [lsearch -inline -index 1 $lines r4/high_072]
check "review case at 0.72 mV a code" {[lindex $r4 2] == 12.455 && [lindex $r4 3] == 0.72}
check "review bound L/2 + 0.25 mV" {[near [lindex $r4 5] 0.61]}
check "full sweep starts at -22.0 mV" {[lsearch -index 1 $lines full/-22.0] >= 0 && [lsearch -index 1 $lines full/-22.1] < 0}
check "full sweep ends at +22.7 mV" {[lsearch -index 1 $lines full/+22.7] >= 0 && [lsearch -index 1 $lines full/+22.8] < 0}
check "code 16 reads zero at +11.2 mV" {[lsearch -index 1 $lines fine16/+11.200] >= 0}
check "code 48 reads zero at -11.2 mV" {[lsearch -index 1 $lines fine48/-11.200] >= 0}
check "fine sweep spans 1.2 mV" {[lsearch -index 1 $lines fine32/-1.200] >= 0 && [lsearch -index 1 $lines fine32/+1.200] >= 0}
check "fine sweep of 1 uV" {[llength [lsearch -all -glob -index 1 [logic::cases 1] fine48/*]] == 2401}
check "converging sign is positive" {[lindex [lsearch -inline -index 1 $lines full/+1.0] 4] == 1}
check "reversed sign is negative" {[lindex [lsearch -inline -index 1 $lines reversed/+3.0] 4] == -1}
check "bypass walks its one to bit 5" {[lsearch -index 1 $lines bypass/100000] >= 0}
check "zero step fails" {[fails {logic::cases 0}]}
check "fractional step fails" {[fails {logic::cases 2.5}]}
check "garbled step fails" {[fails {logic::cases abc}]}

# a known testbench log
set known {r4/high_072 full/+1.0 full/+2.0 reversed/+3.0 bypass/000001}
proc log_text {args} {
    array set p {first 0.2150 second 0.4000 cycles 1030.00 closing 5}
    array set p $args
    return "model params loop.params
model mode bench, seed 1
model note: amplifier noise is an estimate from .noise (white 0.000e+00 V^2/Hz folded over 0.000e+00 Hz, flicker K 0.000e+00 V^2)
model input-referred noise a sample: kT/C 0.000e+00 V^2, amplifier white 0.000e+00 V^2
pass r4/high_072 cal code 15 residual_mv $p(first) cycles 994.75 start_code 32 done 1 bound_mv 0.6100
FAIL full/+1.0 cal code 30 residual_mv $p(second) cycles $p(cycles) start_code 32 done 1 bound_mv 0.6000
pass full/+2.0 cal code 29 residual_mv 0.1000 cycles 994.75 start_code 32 done 1 bound_mv 0.6000
pass reversed/+3.0 far code 0 residual_mv 25.4000 cycles 994.75 start_code 32 done 1 least_mv 10.0000
pass bypass/000001 load code_in 000001 trim 000001 cycles 2.75 start_code 32 done 1
pass bypass/000001 hold code_in 111110 trim 000001 cal_done 1 cal_short 0 int_rst 0
tb cases $p(closing)
model x1_max_v 0.3064
model x2_max_v 0.4432
model done
/work/main/model/cendel_mod.sv:667: \$finish called at 2474812023 (1ps)
"
}
set result [logic::tally [log_text] $known {}]
check "six checks" {[dict get $result checks] == 6}
check "one failure" {[dict get $result failures] == 1}
check "failed line kept" {[string match "FAIL full/+1.0 *" [lindex [dict get $result failed_lines] 0]]}
check "worst cycles" {[dict get $result worst_cycles] == 1030.00 && [dict get $result worst_cycles_case] eq "full/+1.0"}
set full [dict get $result groups full]
check "full group counts" {[dict get $full checks] == 2 && [dict get $full failed] == 1}
check "worst residual of a group" {[dict get $full worst] == 0.4 && [dict get $full worst_case] eq "full/+1.0"}
check "far case gives the least residual" {[dict get $result groups reversed least] == 25.4}
check "far case is no worst residual" {![dict exists [dict get $result groups reversed] worst]}
check "bypass counts two checks" {[dict get $result groups bypass checks] == 2}

# worst residual and cycles picked in both orders
set swapped [logic::tally [string map {"code 30 residual_mv 0.4000" "code 30 residual_mv 0.0500"} [log_text]] $known {}]
check "worst residual, other order" {[dict get $swapped groups full worst] == 0.1 && [dict get $swapped groups full worst_case] eq "full/+2.0"}
set early [logic::tally [log_text cycles 994.00] $known {}]
check "worst cycles, other order" {[dict get $early worst_cycles] == 994.75 && [dict get $early worst_cycles_case] eq "r4/high_072"}

# listed misses
set listed [logic::tally [log_text] $known [dict create full/+1.0 "reason"]]
check "listed miss stays out of failures" {[dict get $listed failures] == 0 && [llength [dict get $listed listed_lines]] == 1}
check "listed miss still counts as a check" {[dict get $listed checks] == 6}
set stale [logic::tally [log_text] $known [dict create full/+2.0 "reason"]]
check "listed case that passes fails" {[dict get $stale failures] == 2 && [dict get $stale passing_listed] eq "full/+2.0"}
set f [open misses.txt w]
puts $f "# known misses\nfull/+1.0 the last step cannot reach it\n"
close $f
check "miss list reads" {[dict get [logic::read_misses misses.txt $known] full/+1.0] eq "the last step cannot reach it"}
check "no miss list, no misses" {[dict size [logic::read_misses no_such.txt $known]] == 0}
set f [open misses.txt w]
puts $f "full/+9.9 no such case"
close $f
check "miss of an unknown case fails" {[fails {logic::read_misses misses.txt $known}]}
set f [open misses.txt w]
puts $f "full/+1.0"
close $f
check "miss without a reason fails" {[fails {logic::read_misses misses.txt $known}]}

# a log without its lines, or garbled, fails
check "missing case count fails" {[fails {logic::tally [regsub -line {^tb cases .*$} [log_text] ""] $known {}}]}
check "short case count fails" {[fails {logic::tally [log_text closing 4] $known {}}]}
check "garbled case count fails" {[fails {logic::tally [log_text closing 5x] $known {}}]}
check "missing model done fails" {[fails {logic::tally [regsub -line {^model done$} [log_text] ""] $known {}}]}
check "case without a check fails" {[fails {logic::tally [log_text closing 6] [linsert $known end full/+3.0] {}}]}
check "garbled residual fails" {[fails {logic::tally [log_text second 0.4x] $known {}}]}
check "garbled cycles fail" {[fails {logic::tally [log_text cycles nan] $known {}}]}
check "unknown line fails" {[fails {logic::tally "VVP ERROR: operand width mismatch\n[log_text]" $known {}}]}
check "model error fails" {[fails {logic::tally "model error: unknown logic output at 100\n[log_text]" $known {}}]}
check "testbench error fails" {[fails {logic::tally "tb error: line 3 of cases.txt is garbled\n[log_text]" $known {}}]}
check "check of an unknown case fails" {[fails {logic::tally [log_text] [lrange $known 1 end] {}}]}
check "odd figures fail" {[fails {logic::tally [string map {"done 1 bound_mv 0.6000" "done 1 bound_mv"} [log_text]] $known {}}]}

# the reset test's count
set reset_log "reset_tb in_reset unknown_bits 1 mask 00000000100
reset_tb calibrating unknown_bits 0 mask 00000000000
reset_tb unknown_outputs 1 mask 00000000100
reset_tb done
benches/cendel_cal_reset_tb.sv:95: \$finish called at 445604361 (1ps)
"
check "unknown count" {[logic::unknown $reset_log] == 1}
check "zero unknown count" {[logic::unknown [string map {"outputs 1 mask" "outputs 0 mask"} $reset_log]] == 0}
check "missing count fails" {[fails {logic::unknown [regsub -line {^reset_tb unknown_outputs .*$} $reset_log ""]}]}
check "garbled count fails" {[fails {logic::unknown [string map {"outputs 1 mask" "outputs 1x mask"} $reset_log]}]}
check "count over 11 bits fails" {[fails {logic::unknown [string map {"outputs 1 mask" "outputs 12 mask"} $reset_log]}]}
check "missing done fails" {[fails {logic::unknown [regsub -line {^reset_tb done$} $reset_log ""]}]}
check "no phase fails" {[fails {logic::unknown [regsub -all -line {^reset_tb \S+ unknown_bits .*$} $reset_log ""]}]}
check "unparsed line fails" {[fails {logic::unknown "Segmentation fault\n$reset_log"}]}

# the bench exits non-zero when the logic does not compile
set copy [file join $work tree]
file delete -force $copy
foreach folder {benches model rtl tests} { file mkdir [file join $copy $folder] }
file copy [file join $root benches logic.tcl] [file join $root benches cendel_cal_tb.sv] \
    [file join $root benches cendel_cal_reset_tb.sv] [file join $copy benches]
file copy [file join $root benches lib] [file join $copy benches lib]
file copy [file join $root model cendel_mod.sv] [file join $copy model]
set f [open [file join $copy rtl cendel_cal.sv] w]
puts $f "module cendel_cal (input logic clk"
close $f
set status [catch {exec sh -c "cd $copy && SIGNOFF_DIR=$copy/run tclsh benches/logic.tcl" 2>@1} output]
check "compile error exits non-zero" {$status != 0 && [string match "*iverilog failed*" $output]}
check "compile error prints no counts" {![string match "*failures =*" $output]}

report
