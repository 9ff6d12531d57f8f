# cendel trim sweep tests
source [file join [file dirname [info script]] .. benches lib trimsweep.tcl]

source [file join [file dirname [info script]] harness.tcl]

proc near {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

# build a sweep of offset(code) = base + lsb * (code - 32)
proc ideal {base lsb} {
    set offsets {}
    for {set code 0} {$code < 64} {incr code} {
        lappend offsets [expr {$base + $lsb * ($code - 32)}]
    }
    return $offsets
}

# ideal sweep, rising
set rising [ideal 3.0 0.7]
check "63 steps" {[llength [trimsweep::steps $rising]] == 63}
check "mean step 0.7" {[near [trimsweep::mean_step $rising] 0.7]}
check "rising polarity +1" {[trimsweep::polarity $rising] == 1}
check "least step 0.7" {[near [trimsweep::step_min $rising] 0.7]}
check "largest step 0.7" {[near [trimsweep::step_max $rising] 0.7]}
check "untrimmed is code 32" {[near [trimsweep::untrimmed $rising] 3.0]}
check "low reach 32 steps" {[near [trimsweep::reach_low $rising] 22.4]}
check "high reach 31 steps" {[near [trimsweep::reach_high $rising] 21.7]}

# falling sweep: sign flips, magnitudes stay
set falling [ideal -2.0 -0.7]
check "falling polarity -1" {[trimsweep::polarity $falling] == -1}
check "falling mean step -0.7" {[near [trimsweep::mean_step $falling] -0.7]}
check "falling least step 0.7" {[near [trimsweep::step_min $falling] 0.7]}
check "falling largest step 0.7" {[near [trimsweep::step_max $falling] 0.7]}
check "falling untrimmed keeps its sign" {[near [trimsweep::untrimmed $falling] -2.0]}
check "falling low reach" {[near [trimsweep::reach_low $falling] 22.4]}
check "falling high reach" {[near [trimsweep::reach_high $falling] 21.7]}

# two unequal worst candidates, tried in both orders
proc shaped {first second} {
    set steps [lrepeat 63 0.7]
    lset steps 15 $first
    lset steps 47 $second
    set offsets [list 0.0]
    foreach step $steps { lappend offsets [expr {[lindex $offsets end] + $step}] }
    return $offsets
}
check "largest step, big one first" {[near [trimsweep::step_max [shaped 0.85 0.80]] 0.85]}
check "largest step, big one last" {[near [trimsweep::step_max [shaped 0.80 0.85]] 0.85]}
check "least step, reversal first" {[near [trimsweep::step_min [shaped -0.05 0.10]] -0.05]}
check "least step, reversal last" {[near [trimsweep::step_min [shaped 0.10 -0.05]] -0.05]}
check "falling largest step ignores sign" {[near [trimsweep::step_max [lreverse [shaped 0.80 0.85]]] 0.85]}
check "falling least step is the reversal" {[near [trimsweep::step_min [lreverse [shaped 0.10 -0.05]]] -0.05]}

# each end is read from its own code
set ends [ideal 0.0 0.7]
lset ends 0 -30.0
lset ends 63 25.0
check "low reach uses code 0" {[near [trimsweep::reach_low $ends] 30.0]}
check "high reach uses code 63" {[near [trimsweep::reach_high $ends] 25.0]}

# offsets read from simulator lines, in any order, volts to mV
set text "noise line\n"
for {set code 63} {$code >= 0} {incr code -1} {
    append text "trim_offset $code [format %.6e [expr {1e-3 * (1.0 + 0.7 * ($code - 32))}]]\n"
}
set read [trimsweep::read_offsets $text]
check "read 64 offsets" {[llength $read] == 64}
check "read code 0 in mV" {abs([lindex $read 0] + 21.4) < 1e-6}
check "read code 32 in mV" {abs([lindex $read 32] - 1.0) < 1e-6}

# missing, repeated and garbled input fails
set missing [regsub -line {^trim_offset 17 .*$} $text ""]
check "missing code fails" {[fails {trimsweep::read_offsets $missing}]}
check "repeated code fails" {[fails {trimsweep::read_offsets "$text\ntrim_offset 5 1e-3"}]}
set garbled [regsub -line {^trim_offset 40 .*$} $text "trim_offset 40 1.2e-0x3"]
check "garbled value fails" {[fails {trimsweep::read_offsets $garbled}]}
set nan [regsub -line {^trim_offset 40 .*$} $text "trim_offset 40 nan"]
check "nan fails" {[fails {trimsweep::read_offsets $nan}]}
set extra [regsub -line {^trim_offset 40 (.*)$} $text "trim_offset 40 \\1 A"]
check "extra field fails" {[fails {trimsweep::read_offsets $extra}]}
check "code out of range fails" {[fails {trimsweep::read_offsets "$text\ntrim_offset 64 1e-3"}]}
check "empty text fails" {[fails {trimsweep::read_offsets ""}]}
check "short sweep fails" {[fails {trimsweep::steps [lrange $rising 0 62]}]}
check "garbled sweep fails" {[fails {trimsweep::step_max [lreplace $rising 5 5 abc]}]}
check "flat sweep has no polarity" {[fails {trimsweep::polarity [lrepeat 64 1.0]}]}

report
