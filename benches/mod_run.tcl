# cendel whole circuit: reset release and the first two SAR steps
source [file join [file dirname [info script]] lib wholechip.tcl]

set root [pwd]
cd [wholechip::env SIGNOFF_DIR]

set m 46
set vref_mv 1200.0
set bound_mv [measure::sinc2_bound_mv $m $vref_mv]
set release $wholechip::release_cycle

# After the second decision the bench takes the code pins over through 10 ohm, with
# int_rst and cal_short high, so that the same amplifier draw is measured at both trial
# codes of the second step.
set force_cycle 222
set window 16
set vddd [wholechip::env SIGNOFF_VDDD]
set t_force [wholechip::edge $force_cycle]
set t_second [wholechip::edge [expr {$force_cycle + $window}]]
set stop [wholechip::edge [expr {$force_cycle + 2 * $window}]]
set force "
* bench takeover of the logic pins
vforce_ctl fctl 0 pwl 0 0 $t_force 0 [expr {$t_force + 1e-9}] 1
vf_t5 f_t5 0 pwl 0 0 $t_second 0 [expr {$t_second + 1e-9}] $vddd
vf_t4 f_t4 0 $vddd
vf_lo f_lo 0 0
vf_hi f_hi 0 $vddd
"
foreach {pin source} {trim5 f_t5 trim4 f_t4 trim3 f_lo trim2 f_lo trim1 f_lo trim0 f_lo calshort f_hi intrst f_hi} {
    append force "rf_$pin $source $pin r='v(fctl) > 0.5 ? 10 : 1e12'\n"
}

set probes {v(qh) v(ql) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xcore.x1p) v(xcore.x1n)}
puts "mod_run: calibration from reset, corner [wholechip::env SIGNOFF_CORNER], seed [wholechip::env SIGNOFF_SEED]"
wholechip::run [wholechip::deck "cendel mod_run" $root 0.0 0 0 $force $stop $probes]
set rows [measure::read_wrdata out.txt [llength $probes]]

# code on the pins a quarter period after each rising edge
proc code_at {rows n} {
    set t [expr {[wholechip::edge $n] + $wholechip::period / 4.0}]
    set volts {}
    foreach col {3 4 5 6 7 8} { lappend volts [measure::at $rows $col $t] }
    return [measure::code $volts $wholechip::threshold]
}

set codes {}
set changes {}
set previous [code_at $rows [expr {int($release) + 1}]]
for {set n [expr {int($release) + 1}]} {$n < $force_cycle} {incr n} {
    set code [code_at $rows $n]
    if {$code != $previous} { lappend changes $n; lappend codes $code }
    set previous $code
}
puts "code changes at cycles $changes to codes $codes"
if {[llength $changes] < 2} { error "fewer than two SAR decisions before cycle $force_cycle" }
set code_1 [lindex $codes 0]
set code_2 [lindex $codes 1]
set trial [code_at $rows [expr {int($release) + 1}]]

# offsets at the code in force, from int_rst holds of the same run
set offset_32 [wholechip::x1_mv $rows 9 10 [list 19 20 21 22 23]]
set offset_16 [wholechip::x1_mv $rows 9 10 [list [expr {$force_cycle + 11}] [expr {$force_cycle + 12}] [expr {$force_cycle + 13}] [expr {$force_cycle + 14}]]]
set offset_48 [wholechip::x1_mv $rows 9 10 [list [expr {$force_cycle + $window + 11}] [expr {$force_cycle + $window + 12}] [expr {$force_cycle + $window + 13}] [expr {$force_cycle + $window + 14}]]]
set offset_trial [expr {$code_1 == 16 ? $offset_16 : ($code_1 == 48 ? $offset_48 : "")}]
if {$offset_trial eq ""} { error "first decision went to code $code_1, not 16 or 48" }

set correct [expr {[measure::decision_correct $trial $code_1 $offset_32 $bound_mv] + \
                   [measure::decision_correct $code_1 $code_2 $offset_trial $bound_mv]}]

# bitstream offset of the first step at code 32
set first [expr {int($release) + 7}]
set count [measure::sinc2_count [wholechip::symbols $rows 1 2 $first [expr {2 * $m - 1}]] $m]
set bitstream_mv [measure::sinc2_mv $count $m $vref_mv]

puts "offset_32_mv = [format %.4f $offset_32]"
puts "offset_16_mv = [format %.4f $offset_16]"
puts "offset_48_mv = [format %.4f $offset_48]"
puts "decision_1_code = $code_1"
puts "decision_2_code = $code_2"
puts "tie_bound_1_mv = [format %.4f $bound_mv]"
puts "tie_bound_2_mv = [format %.4f $bound_mv]"
puts "bitstream_offset_mv = [format %.4f [expr {$bitstream_mv - $offset_32}]]"
puts "sar_correct = $correct"
puts "sar_cycles = [format %.2f [expr {[lindex $changes 1] - $release}]]"
