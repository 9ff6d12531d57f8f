# cendel bench measurements

namespace eval measure {}

# read a wrdata file: time column followed by value columns, pairs repeated
proc measure::read_wrdata {path ncols} {
    if {![file exists $path]} { error "missing simulation output $path" }
    set f [open $path]
    set rows {}
    while {[gets $f line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2 * $ncols} { close $f; error "garbled line in $path: $line" }
        set row [list [lindex $fields 0]]
        for {set i 1} {$i < [llength $fields]} {incr i 2} {
            set value [lindex $fields $i]
            if {![string is double -strict $value]} { close $f; error "garbled value in $path: $value" }
            lappend row $value
        }
        lappend rows $row
    }
    close $f
    if {[llength $rows] < 2} { error "no samples in $path" }
    return $rows
}

# interpolate column col of rows at time t
proc measure::at {rows col t} {
    set lo 0
    set hi [expr {[llength $rows] - 1}]
    if {$t < [lindex $rows $lo 0] || $t > [lindex $rows $hi 0]} {
        error "time $t outside the simulated span"
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $rows $mid 0] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $rows $lo 0]
    set t1 [lindex $rows $hi 0]
    set v0 [lindex $rows $lo $col]
    set v1 [lindex $rows $hi $col]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# trilevel symbol from the two comparator bits: 11 is +1, 01 is 0, 00 is -1, 10 no code
proc measure::level {qh ql} {
    if {$qh && $ql} { return 1 }
    if {!$qh && !$ql} { return -1 }
    return 0
}

# sinc2 count: triangular weights 1..M..1 over 2M-1 symbols
proc measure::sinc2_count {symbols m} {
    if {[llength $symbols] < 2 * $m - 1} {
        error "sinc2 of length $m needs [expr {2 * $m - 1}] symbols, got [llength $symbols]"
    }
    set count 0
    for {set j 0} {$j < 2 * $m - 1} {incr j} {
        set weight [expr {$j < $m ? $j + 1 : 2 * $m - 1 - $j}]
        incr count [expr {$weight * [lindex $symbols $j]}]
    }
    return $count
}

# decimated value in mV for a differential reference vref_mv
proc measure::sinc2_mv {count m vref_mv} {
    return [expr {double($count) * $vref_mv / ($m * $m)}]
}

# worst-case sinc2 error bound in mV, 2 Vref / M^2
proc measure::sinc2_bound_mv {m vref_mv} {
    return [expr {2.0 * $vref_mv / ($m * $m)}]
}

# A SAR decision is correct when the offset at the code in force lay inside the step's
# bound, or when the code moved the way the offset's sign asks and the offset measured at
# the new code moved against that sign. The second half catches a reversed trim polarity.
proc measure::decision_correct {code_before code_after offset_before_mv offset_after_mv bound_mv} {
    if {abs($offset_before_mv) <= $bound_mv} { return 1 }
    if {$code_after == $code_before} { return 0 }
    set positive [expr {$offset_before_mv > 0}]
    if {($code_after < $code_before) != $positive} { return 0 }
    set moved [expr {$offset_after_mv - $offset_before_mv}]
    if {$moved == 0} { return 0 }
    return [expr {($moved < 0) == $positive}]
}

# offset seen by the loop over a window: mean DAC level plus x1's drift per cycle over a1
proc measure::window_offset_mv {symbols x1_start_mv x1_end_mv a1 vref_mv} {
    set n [llength $symbols]
    if {$n == 0} { error "offset over an empty window" }
    return [expr {$vref_mv * [tcl::mathop::+ {*}$symbols] / double($n) \
                  + ($x1_end_mv - $x1_start_mv) / ($a1 * $n)}]
}

# six-bit code from pin voltages, msb first, against a logic threshold
proc measure::code {voltages threshold} {
    set code 0
    foreach v $voltages { set code [expr {2 * $code + ($v > $threshold)}] }
    return $code
}

# mean of a list
proc measure::mean {values} {
    if {[llength $values] == 0} { error "mean of no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# first index from which every value stays within band of the last one; -1 when that holds
# only over the last five values, too few to call settled
proc measure::settled_index {values band} {
    set n [llength $values]
    if {$n < 6} { error "too few values to judge settling" }
    set final [lindex $values end]
    set index 0
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $final) > $band} { set index [expr {$i + 1}]; break }
    }
    if {$index > $n - 6} { return -1 }
    return $index
}

# read the model's dc record, one line a cycle "cycle int_rst qh ql x1 x2"; returns a dict of
# cycle to {int_rst level}, with cycles counted from zero and each one once, in order
proc measure::read_model_cycles {path} {
    if {![file exists $path]} { error "missing model record $path" }
    set f [open $path]
    set cycles [dict create]
    set expected 0
    while {[gets $f line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 6} { close $f; error "garbled line in $path: $line" }
        lassign $fields cycle int_rst qh ql x1 x2
        foreach bit [list $int_rst $qh $ql] {
            if {$bit ne "0" && $bit ne "1"} { close $f; error "garbled bit in $path: $line" }
        }
        foreach value [list $x1 $x2] {
            if {![string is double -strict $value]} { close $f; error "garbled value in $path: $line" }
        }
        if {$cycle ne $expected} { close $f; error "cycle $cycle out of order in $path, expected $expected" }
        dict set cycles $cycle [list $int_rst [level $qh $ql]]
        incr expected
    }
    close $f
    if {[dict size $cycles] == 0} { error "no cycles in $path" }
    return $cycles
}

# first cycle from which int_rst is low, and the symbols of the count cycles from there
proc measure::model_window {cycles count} {
    set start -1
    dict for {cycle record} $cycles {
        if {[lindex $record 0] == 0} { set start $cycle; break }
    }
    if {$start < 0} { error "int_rst never fell in the model record" }
    set symbols {}
    for {set n $start} {$n < $start + $count} {incr n} {
        if {![dict exists $cycles $n]} { error "the model record ends before cycle $n" }
        lappend symbols [lindex [dict get $cycles $n] 1]
    }
    return [list $start $symbols]
}
