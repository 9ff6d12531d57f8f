# cendel model bench measurements
source [file join [file dirname [info script]] measure.tcl]

namespace eval modelfit {}

# fields of every line that starts with a tag, checked to be numbers
proc modelfit::lines {log tag count} {
    set rows {}
    foreach line [split $log \n] {
        if {![regexp "^\\s*$tag\\s+(.*)\$" $line -> rest]} continue
        set fields [regexp -all -inline {\S+} $rest]
        if {[llength $fields] != $count} { error "garbled $tag line: $line" }
        foreach value $fields {
            if {![string is double -strict $value] || $value != $value} {
                error "garbled $tag line: $line"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# exactly one tagged line
proc modelfit::line {log tag count} {
    set rows [lines $log $tag $count]
    if {[llength $rows] != 1} { error "expected one $tag line, found [llength $rows]" }
    return [lindex $rows 0]
}

# gain curve from "amplifier_gain OUT DB" lines, ascending in output, at least a 2 V span
proc modelfit::gain_curve {log} {
    set rows [lsort -real -index 0 [lines $log amplifier_gain 2]]
    if {[llength $rows] < 5} { error "gain curve has [llength $rows] points" }
    set previous {}
    foreach row $rows {
        lassign $row out gain
        if {$previous ne {} && $out - $previous < 1e-3} { error "gain curve repeats output $out V" }
        if {$gain < 0 || $gain > 200} { error "gain of $gain dB at $out V is not a gain" }
        set previous $out
    }
    if {[lindex $rows end 0] - [lindex $rows 0 0] < 2.0} { error "gain curve spans less than 2 V" }
    return [list [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}]]
}

# spectrum from a wrdata file of one column: frequency and noise density (V/rtHz) on each line
proc modelfit::read_spectrum {path} {
    if {![file exists $path]} { error "missing noise spectrum $path" }
    set f [open $path]
    set rows {}
    while {[gets $f line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2} { close $f; error "garbled line in $path: $line" }
        foreach value $fields {
            if {![string is double -strict $value] || $value != $value || $value < 0} {
                close $f
                error "garbled value in $path: $line"
            }
        }
        lappend rows [list [lindex $fields 0] [expr {[lindex $fields 1] ** 2}]]
    }
    close $f
    if {[llength $rows] < 10} { error "too few points in $path" }
    return $rows
}

# mean density (V^2/Hz) between two frequencies
proc modelfit::band_mean {rows low high} {
    set sum 0.0
    set count 0
    foreach row $rows {
        lassign $row f s
        if {$f < $low || $f > $high} continue
        set sum [expr {$sum + $s}]
        incr count
    }
    if {$count < 3} { error "fewer than 3 noise points between $low and $high Hz" }
    return [expr {$sum / $count}]
}

# K of S = white + K/f over a band, least squares weighted by 1/S^2
proc modelfit::flicker {rows white low high} {
    set top 0.0
    set bottom 0.0
    set count 0
    foreach row $rows {
        lassign $row f s
        if {$f < $low || $f > $high} continue
        if {$s <= 0} { error "noise density of zero at $f Hz" }
        set w [expr {1.0 / ($s * $s)}]
        set top [expr {$top + $w * ($s - $white) / $f}]
        set bottom [expr {$bottom + $w / ($f * $f)}]
        incr count
    }
    if {$count < 3} { error "fewer than 3 noise points between $low and $high Hz" }
    set k [expr {$top / $bottom}]
    if {$k <= 0} { error "flicker fit gives K = $k" }
    return $k
}

# White floor between two frequencies, net of the flicker tail that reaches it, and K over the
# flicker band. A few passes settle both, because each fit leans on the other.
proc modelfit::noise_fit {rows white_low white_high flicker_low flicker_high} {
    set white [band_mean $rows $white_low $white_high]
    for {set pass 0} {$pass < 4} {incr pass} {
        set k [flicker $rows $white $flicker_low $flicker_high]
        set net [lmap row $rows { list [lindex $row 0] [expr {[lindex $row 1] - $k / [lindex $row 0]}] }]
        set white [band_mean $net $white_low $white_high]
        if {$white <= 0} { error "white noise floor not above the flicker tail" }
    }
    return [list $white $k]
}

# sum of the contributions whose names match a pattern in lines "onoise_total_NAME = VALUE"
proc modelfit::contribution {log pattern} {
    set sum 0.0
    set found 0
    foreach line [split $log \n] {
        if {![regexp {^onoise_total_(.+?)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string match $pattern $name]} continue
        if {![string is double -strict $value] || $value != $value} { error "garbled noise line: $line" }
        set sum [expr {$sum + $value}]
        incr found
    }
    if {!$found} { error "no noise contribution matches $pattern" }
    return $sum
}

# read a wrdata file of several vectors on one scale: time then the values, none of them NaN
proc modelfit::read_columns {path count} {
    set rows [measure::read_wrdata $path $count]
    foreach row $rows {
        foreach value [lrange $row 1 end] {
            if {$value != $value} { error "garbled value in $path: $row" }
        }
    }
    if {[llength $rows] < 10} { error "too few samples in $path" }
    return $rows
}

# times where column col crosses a level, rising (1) or falling (-1)
proc modelfit::crossings {rows col level direction} {
    set times {}
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set v [lindex $row $col]
        if {$previous ne {}} {
            lassign $previous t0 v0
            if {($direction > 0 && $v0 < $level && $v >= $level)
                || ($direction < 0 && $v0 > $level && $v <= $level)} {
                lappend times [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
            }
        }
        set previous [list $t $v]
    }
    return $times
}

# value of a sampled window at time t, interpolated
proc modelfit::value_at {window t} {
    set previous [lindex $window 0]
    foreach sample $window {
        if {[lindex $sample 0] >= $t} {
            lassign $previous t0 v0
            lassign $sample t1 v1
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $sample
    }
    return [lindex $window end 1]
}

# Settling of column col over the window, for a step that starts at the window's start.
# A tail that stays within 0.2% of its end value over the last quarter of the window gets tau
# from the times at which the error last exceeds 5% and 0.2% (a ratio of 25 for a first-order
# tail).
# A tail that does not gets tau and its asymptote from three equally spaced points over the
# last 40% of the window, and a tail that is no decaying exponential gets an empty tau, which
# the caller must handle. The slew is the fastest slope between 10% and 90% of the step over
# span seconds; the 10% floor keeps out the DAC edge's kick and the feedthrough at the start.
proc modelfit::settling {rows col start end span} {
    set window [lmap row $rows {
        if {[lindex $row 0] < $start || [lindex $row 0] > $end} continue
        list [lindex $row 0] [lindex $row $col]
    }]
    if {[llength $window] < 20} { error "too few samples in the settling window" }
    set first [lindex $window 0 1]
    set final [lindex $window end 1]
    set step [expr {$final - $first}]
    if {abs($step) < 1e-3} { error "no step to settle: [format %.3g $step] V" }

    # last times outside the 5% and 0.2% bands
    set outer $start
    set inner $start
    foreach sample $window {
        lassign $sample t v
        set error [expr {abs($v - $final) / abs($step)}]
        if {$error > 0.05} { set outer $t }
        if {$error > 0.002} { set inner $t }
    }
    set settled [expr {$inner > $outer && $inner < $end - 0.25 * ($end - $start)}]
    if {$settled} {
        set tau [expr {($inner - $outer) / log(25.0)}]
    } else {
        set h [expr {0.2 * ($end - $start)}]
        set v1 [value_at $window [expr {$end - 2 * $h}]]
        set v2 [value_at $window [expr {$end - $h}]]
        set v3 $final
        set d1 [expr {$v1 - $v2}]
        set d2 [expr {$v2 - $v3}]
        if {$d1 * $d2 > 0 && abs($d2) < abs($d1)} {
            set tau [expr {$h / log($d1 / $d2)}]
            set final [expr {$v3 - $d2 * $d2 / ($d1 - $d2)}]
            set step [expr {$final - $first}]
        } else {
            set tau {}
        }
    }

    # fastest slope inside the 10% to 90% span, over span seconds so that no single sample sets it
    set slew 0.0
    set j 0
    set count [llength $window]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $window $i] t v
        while {$j < $count && [lindex $window $j 0] < $t + $span} { incr j }
        if {$j >= $count} break
        lassign [lindex $window $j] tj vj
        set from [expr {($v - $first) / $step}]
        set to [expr {($vj - $first) / $step}]
        if {$from < 0.1 || $to > 0.9} continue
        set slope [expr {($vj - $v) / $step * abs($step) / ($tj - $t)}]
        if {$slope > $slew} { set slew $slope }
    }
    if {$slew <= 0} { error "no slope toward the final value" }
    return [dict create step $step slew $slew tau $tau settled $settled]
}

# trip point from the last bracket of a bisection, with its half width as resolution
proc modelfit::trips {log} {
    set result [dict create]
    foreach row [lines $log comparator_trip 4] {
        lassign $row run trip low high
        if {$high < $low || $trip < $low || $trip > $high} { error "trip $trip outside its bracket" }
        set run [expr {int($run)}]
        if {[dict exists $result $run]} { error "comparator run $run printed twice" }
        dict set result $run $trip
    }
    foreach run {11 12 21 22} {
        if {![dict exists $result $run]} { error "no trip point for comparator run $run" }
    }
    return $result
}

# offset beside the nominal threshold and hysteresis, from the trip approached from below and above
proc modelfit::comparator {below above nominal} {
    return [dict create offset [expr {($below + $above) / 2.0 - $nominal}] \
                hysteresis [expr {$below - $above}]]
}

# parameter names of the model, in file order; the lists are gain_vout_v, gain_db and trim_offset_v
proc modelfit::parameter_names {} {
    return {temp_c vref_v gain_vout_v gain_db phase2_s int1_slew_vps int1_tau_s int2_slew_vps
        int2_tau_s noise_white_v2hz noise_flicker_v2 noise_fold_hz comp_offset_h_v comp_offset_l_v
        trim_g own_zero_v own_plus_v own_minus_v trim_offset_v}
}

# parameter file text: every name exactly once, every value a finite number
proc modelfit::parameter_text {params} {
    set names [parameter_names]
    dict for {name value} $params {
        if {$name ni $names} { error "unknown model parameter $name" }
    }
    set text ""
    foreach name $names {
        if {![dict exists $params $name]} { error "model parameter $name is missing" }
        set values [dict get $params $name]
        if {[llength $values] == 0} { error "model parameter $name has no value" }
        foreach value $values {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "model parameter $name has a bad value: $value"
            }
        }
        append text "$name [join [lmap value $values {format %.9g $value}] { }]\n"
    }
    return $text
}
