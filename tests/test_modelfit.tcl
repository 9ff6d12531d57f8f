# cendel model bench measurement tests
source [file join [file dirname [info script]] .. benches lib modelfit.tcl]
source [file join [file dirname [info script]] harness.tcl]

proc within {a b fraction} {
    return [expr {abs($a - $b) <= $fraction * abs($b)}]
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

set scratch [file join [pwd] build tests modelfit]
file mkdir $scratch

# gain curve, printed out of order
puts "gain curve"
set log ""
foreach out {0.4 -1.2 -0.8 0 -0.4 0.8 1.2} gain {82 70 80 83 81 79 65} {
    append log "amplifier_gain $out $gain\n"
}
lassign [modelfit::gain_curve $log] outs gains
check "gain curve ascending" {$outs eq {-1.2 -0.8 -0.4 0 0.4 0.8 1.2}}
check "gain follows its output" {$gains eq {70 80 81 83 82 79 65}}
check "garbled gain line fails" {[fails {modelfit::gain_curve "$log\namplifier_gain 0.5 nan\n"}]}
check "short gain line fails" {[fails {modelfit::gain_curve "$log\namplifier_gain 0.5\n"}]}
check "too few gain points fail" {[fails {modelfit::gain_curve "amplifier_gain 0 80\namplifier_gain 1 80\n"}]}
check "repeated output fails" {[fails {modelfit::gain_curve "$log\namplifier_gain 0 80\n"}]}
check "no gain lines fail" {[fails {modelfit::gain_curve ""}]}

# noise: S = 1e-16 + 1e-12/f from 10 Hz to 100 MHz, ten points a decade
puts "noise fit"
proc spectrum {white k} {
    set rows {}
    for {set i 0} {$i <= 70} {incr i} {
        set f [expr {10.0 * 10 ** ($i / 10.0)}]
        lappend rows [list $f [expr {$white + $k / $f}]]
    }
    return $rows
}
lassign [modelfit::noise_fit [spectrum 1e-16 1e-12] 1e6 4e6 10 1e4] white k
check "white floor 1e-16" {[within $white 1e-16 0.01]}
check "flicker K 1e-12" {[within $k 1e-12 0.01]}
lassign [modelfit::noise_fit [spectrum 2e-16 3e-11] 1e6 4e6 10 1e4] white k
check "white floor 2e-16 beside a strong tail" {[within $white 2e-16 0.02]}
check "flicker K 3e-11" {[within $k 3e-11 0.01]}
check "no points in the band fails" {[fails {modelfit::noise_fit [spectrum 1e-16 1e-12] 1e9 2e9 10 1e4]}]}

# spectrum file from wrdata, in V/rtHz
set path [file join $scratch noise.txt]
write_file $path " 1.0e+01  1.0e-07\n 1.0e+02  2.0e-08\n"
check "short spectrum fails" {[fails {modelfit::read_spectrum $path}]}
set text ""
for {set i 0} {$i < 12} {incr i} { append text " [expr {10.0 * 10 ** $i}]  3.0e-08\n" }
write_file $path $text
set rows [modelfit::read_spectrum $path]
check "density squared" {[within [lindex $rows 0 1] 9e-16 1e-9]}
write_file $path "$text 1e15 nan\n"
check "garbled spectrum fails" {[fails {modelfit::read_spectrum $path}]}
check "missing spectrum fails" {[fails {modelfit::read_spectrum [file join $scratch none.txt]}]}

# noise contributions by name
set log "onoise_total = 1e-4\nonoise_total_n.xdut.xr4.nr1_body thermal noise = 2e-6\n"
append log "onoise_total_n.xdut.xr5.nr1_body thermal noise = 3e-6\nonoise_total_xdut.xm1_id = 5e-5\n"
check "rppd thermal noise summed" {[within [modelfit::contribution $log "*body thermal noise"] 5e-6 1e-9]}
check "no match fails" {[fails {modelfit::contribution $log "*xr9*"}]}
check "garbled contribution fails" {[fails {modelfit::contribution "onoise_total_x.body thermal noise = abc\n" "*thermal*"}]}

# settling: 20 V/us slew for a -0.45 V step until the error is slew times tau, then tau = 10 ns
puts "settling"
proc waveform {step slew tau start} {
    set linear [expr {$slew * $tau}]
    set slewing [expr {(abs($step) - $linear) / $slew}]
    set sign [expr {$step < 0 ? -1 : 1}]
    set rows {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$start + $i * 0.1e-9}]
        set dt [expr {$t - $start}]
        if {$dt < $slewing} {
            set v [expr {$sign * $slew * $dt}]
        } else {
            set v [expr {$step - $sign * $linear * exp(-($dt - $slewing) / $tau)}]
        }
        lappend rows [list $t 0.0 $v]
    }
    return $rows
}
set rows [waveform -0.45 20e6 10e-9 1e-6]
set result [modelfit::settling $rows 2 1e-6 1.2e-6 1e-9]
check "step -0.45 V" {[within [dict get $result step] -0.45 1e-3]}
check "slew 20 V/us" {[within [dict get $result slew] 20e6 0.02]}
check "tau 10 ns" {[within [dict get $result tau] 10e-9 0.03]}
set result [modelfit::settling [waveform 0.3 10e6 20e-9 0] 2 0 200e-9 1e-9]
check "rising step 0.3 V" {[within [dict get $result step] 0.3 1e-3]}
check "slew 10 V/us" {[within [dict get $result slew] 10e6 0.02]}
check "tau 20 ns" {[within [dict get $result tau] 20e-9 0.03]}
set kicked [lmap row [waveform -0.45 20e6 10e-9 0] {
    lassign $row t zero v
    if {$t >= 1e-9 && $t < 3e-9} { set v [expr {$v + 0.2 * ($t - 1e-9) / 2e-9}] }
    if {$t >= 3e-9} { set v [expr {$v + 0.2 * max(0.0, 103e-9 - $t) / 100e-9}] }
    list $t $zero $v
}]
set result [modelfit::settling $kicked 2 0 200e-9 1e-9]
check "a wrong-way kick of 100 V/us does not set the slew" {[within [dict get $result slew] 22e6 0.02]}
set early [lmap row [waveform -0.45 20e6 10e-9 0] {
    lassign $row t zero v
    set jump [expr {$t < 0.2e-9 ? 0.0 : ($t < 0.7e-9 ? -0.02 * ($t - 0.2e-9) / 0.5e-9 : -0.02)}]
    list $t $zero [expr {$v + $jump}]
}]
set result [modelfit::settling $early 2 0 200e-9 1e-9]
check "a 40 V/us feedthrough under 10% does not set the slew" {[within [dict get $result slew] 20e6 0.02]}
set result [modelfit::settling [waveform 0.6 10e6 40e-9 0] 2 0 150e-9 1e-9]
check "unsettled tail: tau 40 ns" {[within [dict get $result tau] 40e-9 0.01]}
check "unsettled tail: step to the asymptote" {[within [dict get $result step] 0.6 0.001]}
check "unsettled tail: slew 10 V/us" {[within [dict get $result slew] 10e6 0.02]}
check "unsettled tail is flagged" {![dict get $result settled]}
check "settled tail is flagged" {[dict get [modelfit::settling [waveform 0.3 10e6 20e-9 0] 2 0 200e-9 1e-9] settled]}
set ramp {}
for {set i 0} {$i <= 200} {incr i} { lappend ramp [list [expr {$i * 1e-9}] 0.0 [expr {$i * 1e-3 + $i * $i * 1e-6}]] }
set result [modelfit::settling $ramp 2 0 200e-9 1e-9]
check "a ramp that never settles has no tau" {[dict get $result tau] eq {} && ![dict get $result settled]}
check "the ramp's slope is its slew" {[within [dict get $result slew] 1.36e6 0.02]}
check "flat window fails" {[fails {modelfit::settling [waveform 0.0 10e6 40e-9 0] 2 0 100e-9 1e-9]}]}

# crossings of a triangle
set rows {}
for {set i 0} {$i <= 40} {incr i} { lappend rows [list [expr {$i * 1e-9}] [expr {abs(20 - $i) / 10.0}]] }
check "falling crossing at 10 ns" {[within [lindex [modelfit::crossings $rows 1 1.0 -1] 0] 10e-9 1e-6]}
check "rising crossing at 30 ns" {[within [lindex [modelfit::crossings $rows 1 1.0 1] 0] 30e-9 1e-6]}

# comparators
puts "comparators"
set log "comparator_trip 11 0.1520 0.1519 0.1521\ncomparator_trip 12 0.1500 0.1499 0.1501\n"
append log "comparator_trip 21 -0.1480 -0.1481 -0.1479\ncomparator_trip 22 -0.1490 -0.1491 -0.1489\n"
set trips [modelfit::trips $log]
set upper [modelfit::comparator [dict get $trips 11] [dict get $trips 12] 0.15]
check "upper offset +1 mV" {[within [dict get $upper offset] 1e-3 1e-6]}
check "upper hysteresis +2 mV" {[within [dict get $upper hysteresis] 2e-3 1e-6]}
set lower [modelfit::comparator [dict get $trips 21] [dict get $trips 22] -0.15]
check "lower offset +1.5 mV" {[within [dict get $lower offset] 1.5e-3 1e-6]}
check "lower hysteresis +1 mV" {[within [dict get $lower hysteresis] 1e-3 1e-6]}
set swapped [modelfit::comparator [dict get $trips 12] [dict get $trips 11] 0.15]
check "swapped sides flip the hysteresis" {[within [dict get $swapped hysteresis] -2e-3 1e-6]}
check "missing trip fails" {[fails {modelfit::trips "comparator_trip 11 0.15 0.149 0.151\n"}]}
check "trip outside its bracket fails" {[fails {modelfit::trips [string map {"0.1520 0.1519" "0.1530 0.1519"} $log]}]}

# tagged lines
puts "tagged lines"
set log "amplifier_loop 2.5e7 2.0e7 0.78\nnoise\n"
check "loop line read" {[lindex [modelfit::line $log amplifier_loop 3] 2] == 0.78}
check "repeated line fails" {[fails {modelfit::line "$log$log" amplifier_loop 3]}]}
check "missing line fails" {[fails {modelfit::line "noise\n" amplifier_loop 3]}]}
check "short line fails" {[fails {modelfit::line "amplifier_loop 2.5e7 0.78\n" amplifier_loop 3]}]}
check "word in a number fails" {[fails {modelfit::line "amplifier_loop 2.5e7 x 0.78\n" amplifier_loop 3]}]}

# parameter file
puts "parameter file"
set params [dict create]
foreach name [modelfit::parameter_names] { dict set params $name 1.5 }
dict set params gain_db {70 80 70}
set text [modelfit::parameter_text $params]
check "one line a parameter" {[llength [split [string trim $text] \n]] == [llength [modelfit::parameter_names]]}
check "lists on one line" {[string first "gain_db 70 80 70\n" $text] >= 0}
check "missing parameter fails" {[fails {modelfit::parameter_text [dict remove $params trim_g]}]}
check "unknown parameter fails" {[fails {modelfit::parameter_text [dict merge $params {extra 1}]}]}
check "non-numeric value fails" {[fails {modelfit::parameter_text [dict merge $params {trim_g abc}]}]}
check "empty list fails" {[fails {modelfit::parameter_text [dict merge $params {gain_db {}}]}]}

report
