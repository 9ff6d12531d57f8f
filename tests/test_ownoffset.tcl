# cendel own-offset fit tests
source [file join [file dirname [info script]] .. benches lib ownoffset.tcl]
source [file join [file dirname [info script]] harness.tcl]

proc near {a b} {
    return [expr {abs($a - $b) < 1e-6}]
}

# Simulator lines for a known circuit, in volts: x1 held at the offset o in each hold,
# a1 (g o + own_zero) a cycle at level 0, a1 (g_outer o + own - level vref) at the outer levels.
proc lines {offsets g own_zero own_plus own_minus vref a1 {g_outer {}}} {
    if {$g_outer eq {}} { set g_outer $g }
    set plan [ownoffset::plan]
    set x1 [dict create]
    dict for {code role} [dict get $plan roles] {
        set o [dict get $offsets $code]
        lassign [dict get $role hold] n1 n2
        dict set x1 $n1 [expr {$o + 0.002}]
        dict set x1 $n2 [expr {$o - 0.002}]
        lassign [dict get $role window] from to
        dict set x1 $from 3.0
        dict set x1 $to [expr {3.0 + $a1 * ($to - $from) * ($g * $o + $own_zero)}]
        set n [dict get $role pairs]
        set value [dict get $x1 $n]
        for {set k 0} {$k < 2 * $ownoffset::pairs} {incr k} {
            if {$k % 2 == 0} {
                set value [expr {$value + $a1 * ($g_outer * $o + $own_plus - $vref)}]
            } else {
                set value [expr {$value + $a1 * ($g_outer * $o + $own_minus + $vref)}]
            }
            dict set x1 [expr {$n + $k + 1}] $value
        }
    }
    set text "ngspice banner\n"
    dict for {n value} $x1 { append text "own_x1_$n = [format %.10e [expr {1e-3 * $value}]]\n" }
    append text "own_vref = [format %.10e [expr {1e-3 * $vref}]]\n"
    return $text
}

proc result {text} {
    return [ownoffset::evaluate [ownoffset::read_x1 $text] [ownoffset::read_vref $text]]
}

# a known circuit comes back exactly
set offsets [dict create 24 -3.1 40 8.2]
set text [lines $offsets 1.02 0.05 0.08 -0.03 1199.8 0.25]
set known [result $text]
check "g back" {[near [dict get $known g] 1.02]}
check "own offset at level 0 back" {[near [dict get $known own_zero] 0.05]}
check "own offset at level +1 back" {[near [dict get $known own_plus] 0.08]}
check "own offset at level -1 back" {[near [dict get $known own_minus] -0.03]}
check "pair mean" {[near [dict get $known own_pair] 0.025]}
check "outer levels share g" {[near [dict get $known g_pair] 1.02]}
check "offset at code 24 from the hold" {[near [dict get $known offsets 24] -3.1]}
check "offset at code 40 from the hold" {[near [dict get $known offsets 40] 8.2]}
check "hold settling" {[near [dict get $known settling] 0.004]}
check "every x1 line read" {[dict size [ownoffset::read_x1 $text]] == [llength [ownoffset::read_cycles [ownoffset::plan]]]}

# the fit in either order of the codes
lassign [ownoffset::fit -3.1 [expr {1.02 * -3.1 + 0.05}] 8.2 [expr {1.02 * 8.2 + 0.05}]] g own
check "fit g" {[near $g 1.02]}
check "fit own offset" {[near $own 0.05]}
lassign [ownoffset::fit 8.2 [expr {1.02 * 8.2 + 0.05}] -3.1 [expr {1.02 * -3.1 + 0.05}]] g own
check "fit g, codes swapped" {[near $g 1.02]}
check "fit own offset, codes swapped" {[near $own 0.05]}
set ownoffset::codes {40 24}
set swapped [result [lines $offsets 1.02 0.05 0.08 -0.03 1199.8 0.25]]
set ownoffset::codes {24 40}
check "codes run in the other order, g" {[near [dict get $swapped g] 1.02]}
check "codes run in the other order, own offsets" {[near [dict get $swapped own_zero] 0.05]
    && [near [dict get $swapped own_plus] 0.08] && [near [dict get $swapped own_minus] -0.03]}

# a negative g and a large own offset are read as they are
set odd [result [lines $offsets 0.9 -0.4 0.3 0.6 1200.0 0.25]]
check "other g back" {[near [dict get $odd g] 0.9]}
check "negative own offset back" {[near [dict get $odd own_zero] -0.4]}
check "plus and minus kept apart" {[near [dict get $odd own_plus] 0.3] && [near [dict get $odd own_minus] 0.6]}

# outer levels with a slope of their own keep their own offsets
set outer [result [lines $offsets 1.02 0.05 0.08 -0.03 1199.8 0.25 1.015]]
check "outer slope apart from g" {[near [dict get $outer g_pair] 1.015] && [near [dict get $outer g] 1.02]}
check "outer own offsets with their own slope" {[near [dict get $outer own_plus] 0.08]
    && [near [dict get $outer own_minus] -0.03]}

# an integrator of twice the nominal a1 reads as twice the offset
set doubled [result [lines $offsets 1.02 0.05 0.08 -0.03 1199.8 0.5]]
check "doubled a1 doubles g" {[near [dict get $doubled g] 2.04]}
check "doubled a1 doubles the own offset" {[near [dict get $doubled own_zero] 0.1]}
check "doubled a1 misreads the outer levels" {abs([dict get $doubled own_plus] - 0.08) > 100}

# missing, repeated and garbled input fails
set last [lindex [dict get [ownoffset::plan] roles 24 hold] end]
set missing [regsub -line "^own_x1_$last = .*\$" $text ""]
check "missing hold reading fails" {[fails {result $missing}]}
set n [dict get [ownoffset::plan] roles 40 pairs]
set missing [regsub -line "^own_x1_[expr {$n + 2}] = .*\$" $text ""]
check "missing pair reading fails" {[fails {result $missing}]}
check "repeated cycle fails" {[fails {ownoffset::read_x1 "$text\nown_x1_$last = 1e-3"}]}
set garbled [regsub -line "^own_x1_$last = .*\$" $text "own_x1_$last = 1.2e-0x3"]
check "garbled x1 fails" {[fails {ownoffset::read_x1 $garbled}]}
set garbled [regsub -line "^own_x1_$last = .*\$" $text "own_x1_$last = nan"]
check "nan x1 fails" {[fails {ownoffset::read_x1 $garbled}]}
set garbled [regsub -line "^own_x1_$last = (.*)\$" $text "own_x1_$last = \\1 V"]
check "extra field fails" {[fails {ownoffset::read_x1 $garbled}]}
check "bad cycle fails" {[fails {ownoffset::read_x1 "own_x1_-3 = 1e-3"}]}
check "cycle without a number fails" {[fails {ownoffset::read_x1 "own_x1_ = 1e-3"}]}
check "no reference fails" {[fails {ownoffset::read_vref [regsub -line {^own_vref = .*$} $text ""]}]}
check "garbled reference fails" {[fails {ownoffset::read_vref [regsub -line {^own_vref = .*$} $text "own_vref = 1.2x"]}]}
check "reference in mV fails" {[fails {ownoffset::read_vref [regsub -line {^own_vref = .*$} $text "own_vref = 1200"]}]}
check "equal offsets cannot fit g" {[fails {ownoffset::fit 2.0 1.0 2.5 1.0}]}
check "empty text fails" {[fails {result ""}]}

report
