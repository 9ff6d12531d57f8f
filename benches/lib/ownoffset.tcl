# cendel own offset of the first integrator

namespace eval ownoffset {
    variable period 390.625e-9
    variable ramp 2e-6
    variable a1 0.25
    variable codes {24 40}
    variable first_hold 8
    variable hold 4
    variable window 4
    variable pairs 1
    variable read_at 190e-9
    variable control_at 40e-9
    variable level_at 50e-9

    # Keep CLKA low until 16 us. The board reference settles with a time constant of 2 us, and
    # the hold reading at code 24 follows it by about 5 uV per mV, while an idle microsecond
    # costs a small part of what a clocked cycle does.
    variable clock_start 16e-6
}

# start of clock cycle n, the rising edge of CLKA
proc ownoffset::edge {n} {
    variable period
    variable clock_start
    return [expr {$clock_start + $n * $period}]
}

# Plan the run, one record per cycle (code, int_rst, DAC level) and the cycles whose phase-1
# end x1 is read for each code: an int_rst hold that reads the offset, a level-0 window from
# the second cycle after release, then +1 and -1 back to back from where the window ended.
proc ownoffset::plan {} {
    variable codes
    variable first_hold
    variable hold
    variable window
    variable pairs
    set cycles {}
    set roles [dict create]
    set length $first_hold
    foreach code $codes {
        for {set k 0} {$k < $length} {incr k} { lappend cycles [list $code 1 0] }
        set length $hold
        set n [llength $cycles]
        dict set roles $code hold [list [expr {$n - 2}] [expr {$n - 1}]]

        # level 0, then the pairs, then one cycle at level 0 that ends with the last reading
        for {set k 0} {$k < $window + 2} {incr k} { lappend cycles [list $code 0 0] }
        dict set roles $code window [list [expr {$n + 2}] [expr {$n + 2 + $window}]]
        dict set roles $code pairs [llength $cycles]
        for {set k 0} {$k < $pairs} {incr k} {
            lappend cycles [list $code 0 1] [list $code 0 -1]
        }
        lappend cycles [list $code 0 0]
    }
    return [dict create cycles $cycles roles $roles]
}

# every cycle whose phase-1 end is read
proc ownoffset::read_cycles {plan} {
    variable pairs
    set reads {}
    dict for {code role} [dict get $plan roles] {
        lappend reads {*}[dict get $role hold] {*}[dict get $role window]
        set start [dict get $role pairs]
        for {set k 0} {$k <= 2 * $pairs} {incr k} { lappend reads [expr {$start + $k}] }
    }
    return [lsort -integer -unique $reads]
}

# pwl text for one control, from a level per cycle, switching at offset after each edge
proc ownoffset::pwl {levels offset high} {
    variable ramp
    set value [lindex $levels 0]
    set points [expr {$value ? "0 0 $ramp $high" : "0 0"}]
    for {set n 1} {$n < [llength $levels]} {incr n} {
        set next [lindex $levels $n]
        if {$next == $value} continue
        set t [expr {[edge $n] + $offset}]
        append points "\n+ [format %.9g $t] [expr {$value ? $high : 0}]"
        append points " [format %.9g [expr {$t + 2e-9}]] [expr {$next ? $high : 0}]"
        set value $next
    }
    return $points
}

# x1 in mV by cycle from lines "own_x1_CYCLE = VOLTS"; each cycle at most once
proc ownoffset::read_x1 {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*own_x1_(\S*)\s*=\s*(.*)$} $line -> n rest]} continue
        set fields [regexp -all -inline {\S+} $rest]
        if {[llength $fields] != 1} { error "garbled x1 line: $line" }
        set value [lindex $fields 0]
        if {![string is integer -strict $n] || $n < 0} { error "bad cycle in x1 line: $line" }
        if {![string is double -strict $value] || $value != $value || abs($value) > 3.0} {
            error "garbled x1 at cycle $n: $value"
        }
        if {[dict exists $found $n]} { error "cycle $n reported twice" }
        dict set found $n [expr {1e3 * $value}]
    }
    return $found
}

# reference at the pins in mV from the line "own_vref = VOLTS"
proc ownoffset::read_vref {text} {
    if {![regexp -line {^\s*own_vref\s*=\s*(\S+)\s*$} $text -> value]} { error "no reference reading" }
    if {![string is double -strict $value] || $value < 1.0 || $value > 1.4} {
        error "garbled reference reading: $value"
    }
    return [expr {1e3 * $value}]
}

# x1 at one cycle, which must have been read
proc ownoffset::x1_at {x1 n} {
    if {![dict exists $x1 $n]} { error "no x1 reading at cycle $n" }
    return [dict get $x1 $n]
}

# Fit the level-0 drift s = g o + own against the amplifier's offset o at two codes.
# Returns g and the own offset, in either order of the codes.
proc ownoffset::fit {offset_a drift_a offset_b drift_b} {
    set spread [expr {$offset_b - $offset_a}]
    if {abs($spread) < 1.0} {
        error "offsets at the two codes differ by [format %.3f $spread] mV, too little to fit g"
    }
    set g [expr {($drift_b - $drift_a) / $spread}]
    set own [expr {($offset_b * $drift_a - $offset_a * $drift_b) / $spread}]
    return [list $g $own]
}

# g and the three own offsets from the x1 readings, all in mV
proc ownoffset::evaluate {x1 vref_mv} {
    variable a1
    variable window
    variable pairs
    set plan [plan]
    set offsets {}
    set drifts {}
    set settling 0.0
    dict for {code role} [dict get $plan roles] {
        lassign [dict get $role hold] n1 n2
        set o1 [x1_at $x1 $n1]
        set o2 [x1_at $x1 $n2]
        set settling [expr {max($settling, abs($o2 - $o1))}]
        dict set offsets $code [expr {($o1 + $o2) / 2.0}]
        lassign [dict get $role window] from to
        dict set drifts $code [expr {([x1_at $x1 $to] - [x1_at $x1 $from]) / ($a1 * ($to - $from))}]
    }
    lassign [dict keys $offsets] code_a code_b
    lassign [fit [dict get $offsets $code_a] [dict get $drifts $code_a] \
                 [dict get $offsets $code_b] [dict get $drifts $code_b]] g own_zero

    # Fit each outer level on its own, from its mean step less the nominal a1 Vref. A ratio
    # or gain error of the 0.3 V step reads with opposite signs at +1 and -1, which the loop
    # sees as a DAC gain error; their mean is what the back-to-back pair resolves.
    set steps [dict create]
    dict for {code role} [dict get $plan roles] {
        set start [dict get $role pairs]
        set plus 0.0
        set minus 0.0
        for {set k 0} {$k < 2 * $pairs} {incr k} {
            set n [expr {$start + $k}]
            set step [expr {([x1_at $x1 [expr {$n + 1}]] - [x1_at $x1 $n]) / $a1}]
            if {$k % 2 == 0} {
                set plus [expr {$plus + $step + $vref_mv}]
            } else {
                set minus [expr {$minus + $step - $vref_mv}]
            }
        }
        dict set steps $code [list [expr {$plus / $pairs}] [expr {$minus / $pairs}]]
    }
    lassign [dict get $steps $code_a] plus_a minus_a
    lassign [dict get $steps $code_b] plus_b minus_b
    set offset_a [dict get $offsets $code_a]
    set offset_b [dict get $offsets $code_b]
    lassign [fit $offset_a $plus_a $offset_b $plus_b] g_plus own_plus
    lassign [fit $offset_a $minus_a $offset_b $minus_b] g_minus own_minus
    return [dict create offsets $offsets drifts $drifts g $g own_zero $own_zero \
                own_plus $own_plus own_minus $own_minus g_plus $g_plus g_minus $g_minus \
                own_pair [expr {($own_plus + $own_minus) / 2.0}] \
                g_pair [expr {($g_plus + $g_minus) / 2.0}] settling $settling]
}
