# cendel whole circuit: reset release and the first two SAR steps
source [file join [file dirname [info script]] lib wholechip.tcl]

set root [pwd]
cd [ngspice::env SIGNOFF_DIR]

set m 46
set vref_mv 1200.0
set a1 0.25
set bound_mv [measure::sinc2_bound_mv $m $vref_mv]
set release [wholechip::release_cycle]
set first_symbol [expr {int($release) + 7}]

# After the second decision the bench takes the logic's pins over through 10 ohm, holds
# int_rst and cal_short high, and steps the code through every trial code of the first
# two steps, so that the offset at each code in force comes from the same mismatch draw.
set force_cycle [expr {int($release) + 198}]

# Hold each code for two cycles. x1 is within 1.2 uV of its final value from the first cycle of a
# hold at every code of two runs with four-cycle holds (ss_cold sample 1, ff_hot sample 2).
set hold 2
set trial_codes {16 48 8 24 40 56}
set vddd [ngspice::env SIGNOFF_VDDD]
set t_force [wholechip::edge $force_cycle]
set stop [wholechip::edge [expr {$force_cycle + $hold * [llength $trial_codes]}]]

# build the takeover sources
set force "
* bench takeover of the logic pins
vforce_ctl fctl 0 pwl 0 0 $t_force 0 [expr {$t_force + 1e-9}] 1
vf_lo f_lo 0 0
vf_hi f_hi 0 $vddd
"
for {set bit 5} {$bit >= 0} {incr bit -1} {
    set points "0 0"
    set k 0
    foreach code $trial_codes {
        set t [wholechip::edge [expr {$force_cycle + $hold * $k}]]
        set level [expr {($code >> $bit) & 1 ? $vddd : 0}]
        append points " $t [lindex [split $points] end] [expr {$t + 1e-9}] $level"
        incr k
    }
    append force "vf_t$bit f_t$bit 0 pwl $points\n"
    append force "rf_trim$bit f_t$bit trim$bit r='v(fctl) > 0.5 ? 10 : 1e12'\n"
}
foreach pin {calshort intrst} {
    append force "rf_$pin f_hi $pin r='v(fctl) > 0.5 ? 10 : 1e12'\n"
}

set probes {v(qh) v(ql) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xcore.x1p) v(xcore.x1n)}
puts "mod_run: calibration from reset, corner [ngspice::env SIGNOFF_CORNER], seed [ngspice::env SIGNOFF_SEED]"
puts "mod_run: reset released at cycle $release, bench takes the pins at cycle $force_cycle"
wholechip::run [wholechip::deck "cendel mod_run" $root 0.0 0 0 $force $stop $probes]
set rows [measure::read_wrdata out.txt [llength $probes]]

# code on the pins a quarter period after a rising edge
proc code_at {rows n} {
    set t [expr {[wholechip::edge $n] + $wholechip::period / 4.0}]
    set volts {}
    foreach col {3 4 5 6 7 8} { lappend volts [measure::at $rows $col $t] }
    return [measure::code $volts $wholechip::threshold]
}

# amplifier offset beside u while int_rst holds. Cs1's p side lands on the amplifier's inn,
# so the offset beside u is V(inn) - V(inp); the reset switches tie inn to x1p and inp to x1n,
# so x1 reads that offset directly.
proc offset_mv {rows cycles} {
    return [wholechip::x1_mv $rows 9 10 $cycles]
}

# find the first two decisions
set start_code [code_at $rows [expr {int($release) + 1}]]
set codes {}
set changes {}
set previous $start_code
for {set n [expr {int($release) + 1}]} {$n < $force_cycle} {incr n} {
    set code [code_at $rows $n]
    if {$code != $previous} { lappend changes $n; lappend codes $code }
    set previous $code
}
puts "mod_run: code $start_code at release, changes at cycles $changes to codes $codes"
if {[llength $changes] < 2} { error "fewer than two SAR decisions before cycle $force_cycle" }
lassign $codes code_1 code_2

# offsets at each code, read in the last two cycles of each hold
set offsets [dict create 32 [offset_mv $rows [list [expr {int($release) - 3}] [expr {int($release) - 2}]]]]
set k 0
foreach code $trial_codes {
    set last [expr {$force_cycle + $hold * ($k + 1) - 1}]
    set read_code [code_at $rows $last]
    if {$read_code != $code} { error "pins read code $read_code during the hold at code $code" }
    dict set offsets $code [offset_mv $rows [list [expr {$last - 1}] $last]]
    incr k
}
foreach code [list $code_1 $code_2] {
    if {![dict exists $offsets $code]} { error "decision went to code $code, which the bench did not hold" }
}

set correct [expr {[measure::decision_correct $start_code $code_1 [dict get $offsets $start_code] \
                        [dict get $offsets $code_1] $bound_mv] + \
                   [measure::decision_correct $code_1 $code_2 [dict get $offsets $code_1] \
                        [dict get $offsets $code_2] $bound_mv]}]

# offset that the loop sees over the first step, at code 32
set symbols [wholechip::symbols $rows 1 2 $first_symbol [expr {2 * $m - 1}]]
set count [measure::sinc2_count $symbols $m]
set x1_start [wholechip::x1_mv $rows 9 10 [list $first_symbol]]
set x1_end [wholechip::x1_mv $rows 9 10 [list [expr {$first_symbol + 2 * $m - 1}]]]
set loop_mv [measure::window_offset_mv $symbols $x1_start $x1_end $a1 $vref_mv]

# resolution of that view: how far x1 still moves in the 5 ns before each reading
proc x1_read_error_mv {rows n} {
    set t [expr {[wholechip::edge $n] + $wholechip::period / 2.0 - 6e-9}]
    set now [expr {[measure::at $rows 9 $t] - [measure::at $rows 10 $t]}]
    set before [expr {[measure::at $rows 9 [expr {$t - 5e-9}]] - [measure::at $rows 10 [expr {$t - 5e-9}]]}]
    return [expr {1e3 * abs($now - $before)}]
}
set read_error [expr {[x1_read_error_mv $rows $first_symbol] + \
                      [x1_read_error_mv $rows [expr {$first_symbol + 2 * $m - 1}]]}]
set resolution_mv [expr {$read_error / ($a1 * (2 * $m - 1))}]

puts "code_at_release = $start_code"
foreach code [lsort -integer [dict keys $offsets]] {
    puts "offset_${code}_mv = [format %.4f [dict get $offsets $code]]"
}
puts "decision_1_code = $code_1"
puts "decision_2_code = $code_2"
puts "tie_bound_1_mv = [format %.4f $bound_mv]"
puts "tie_bound_2_mv = [format %.4f $bound_mv]"
puts "first_count = $count"
puts "loop_offset_mv = [format %.4f $loop_mv]"
puts "bitstream_offset_mv = [format %.4f [expr {$loop_mv - [dict get $offsets 32]}]]"
puts "bitstream_offset_resolution_mv = [format %.5f $resolution_mv]"
puts "sar_correct = $correct"
puts "sar_cycles = [format %.2f [expr {[lindex $changes 1] - $release}]]"
