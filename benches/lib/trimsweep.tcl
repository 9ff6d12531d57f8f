# cendel trim sweep arithmetic

namespace eval trimsweep {
    variable codes 64
    variable reset_code 32
}

# offsets in mV by code from lines "trim_offset CODE VOLTS"; every code exactly once
proc trimsweep::read_offsets {text} {
    variable codes
    array set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*trim_offset\s+(.*)$} $line -> rest]} continue
        set fields [regexp -all -inline {\S+} $rest]
        if {[llength $fields] != 2} { error "garbled offset line: $line" }
        lassign $fields code value
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            error "bad code in offset line: $line"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1.0} {
            error "garbled offset for code $code: $value"
        }
        if {[info exists found($code)]} { error "code $code reported twice" }
        set found($code) [expr {1e3 * $value}]
    }
    set offsets {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![info exists found($code)]} { error "no offset for code $code" }
        lappend offsets $found($code)
    }
    return $offsets
}

# a sweep is exactly one finite number per code
proc trimsweep::check {offsets} {
    variable codes
    if {[llength $offsets] != $codes} {
        error "expected $codes offsets, got [llength $offsets]"
    }
    foreach value $offsets {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e6} {
            error "garbled offset: $value"
        }
    }
}

# step k is the offset at code k + 1 less the offset at code k
proc trimsweep::steps {offsets} {
    check $offsets
    set steps {}
    for {set k 0} {$k < [llength $offsets] - 1} {incr k} {
        lappend steps [expr {[lindex $offsets [expr {$k + 1}]] - [lindex $offsets $k]}]
    }
    return $steps
}

# mean step, signed, over the whole range
proc trimsweep::mean_step {offsets} {
    check $offsets
    return [expr {([lindex $offsets end] - [lindex $offsets 0]) / ([llength $offsets] - 1.0)}]
}

# +1 when a higher code raises the offset, -1 when it lowers it
proc trimsweep::polarity {offsets} {
    set mean [mean_step $offsets]
    if {$mean == 0.0} { error "the offset does not move with the code" }
    return [expr {$mean > 0 ? 1 : -1}]
}

# least step taken in the DAC's own direction; below zero is a reversal
proc trimsweep::step_min {offsets} {
    set sign [polarity $offsets]
    set least {}
    foreach step [steps $offsets] {
        set value [expr {$sign * $step}]
        if {$least eq {} || $value < $least} { set least $value }
    }
    return $least
}

# largest step magnitude
proc trimsweep::step_max {offsets} {
    set most 0.0
    foreach step [steps $offsets] {
        if {abs($step) > $most} { set most [expr {abs($step)}] }
    }
    return $most
}

# offset at the reset code
proc trimsweep::untrimmed {offsets} {
    variable reset_code
    check $offsets
    return [lindex $offsets $reset_code]
}

# shift from the reset code down to code 0
proc trimsweep::reach_low {offsets} {
    variable reset_code
    check $offsets
    return [expr {abs([lindex $offsets $reset_code] - [lindex $offsets 0])}]
}

# shift from the reset code up to the last code
proc trimsweep::reach_high {offsets} {
    variable reset_code
    check $offsets
    return [expr {abs([lindex $offsets end] - [lindex $offsets $reset_code])}]
}
