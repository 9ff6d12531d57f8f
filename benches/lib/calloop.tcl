# cendel calibration on the loop model

source [file join [file dirname [info script]] trimsweep.tcl]

namespace eval calloop {}

# check that a value is a finite number
proc calloop::number {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e6} {
        error "garbled $name: $value"
    }
    return $value
}

# write the model's input in volts: g, vref, own offsets at levels 0, +1 and -1, then 64 offsets
proc calloop::write_input {path g vref_mv own_zero_mv own_plus_mv own_minus_mv offsets_mv} {
    trimsweep::check $offsets_mv
    number g $g
    if {$g <= 0} { error "g must be positive, got $g" }
    set values [list $g [expr {1e-3 * [number vref $vref_mv]}]]
    foreach name {own_zero own_plus own_minus} value [list $own_zero_mv $own_plus_mv $own_minus_mv] {
        lappend values [expr {1e-3 * [number $name $value]}]
    }
    foreach value $offsets_mv { lappend values [expr {1e-3 * $value}] }
    set f [open $path w]
    foreach value $values { puts $f [format %.12e $value] }
    close $f
}

# compile the logic with the loop model in the current folder and run it on one input file
proc calloop::run {root input} {
    set sources [list [file join $root rtl cendel_cal.sv] [file join $root benches cal_loop.sv]]
    foreach source $sources {
        if {![file exists $source]} { error "missing $source" }
    }
    puts "compiling the loop model with iverilog"
    if {[catch {exec iverilog -g2012 -o cal_loop.vvp {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    puts "running the loop model on $input"
    set status [catch {exec vvp -n cal_loop.vvp +input=$input 2>@1} log]
    set f [open cal_loop.log w]
    puts $f $log
    close $f
    if {$status} { error "the loop model failed: $log" }
    return $log
}

# read the chosen code, the cycles to cal_done and the level counts after it from the model's log
proc calloop::parse {log} {
    if {[regexp -line {^cal_loop error: .*$} $log line]} { error $line }
    if {![regexp -line {^cal_loop done$} $log]} { error "the loop model did not finish" }
    if {![regexp -line {^cal_loop code (\S+)$} $log -> code]
        || ![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "the loop model printed no valid code"
    }
    if {![regexp -line {^cal_loop cycles (\S+)$} $log -> cycles]} {
        error "the loop model printed no cycle count"
    }
    number cycles $cycles
    if {$cycles <= 0} { error "garbled cycle count: $cycles" }
    if {![regexp -line {^cal_loop levels (\S+) (\S+) (\S+)$} $log -> plus zero minus]} {
        error "the loop model printed no level counts"
    }
    foreach count [list $plus $zero $minus] {
        if {![string is integer -strict $count] || $count < 0} { error "garbled level count: $count" }
    }
    if {$plus + $zero + $minus == 0} { error "the loop model counted no levels" }
    return [dict create code $code cycles $cycles plus $plus zero $zero minus $minus]
}

# offset that the bitstream sees: g times the amplifier's offset plus the own offsets
# weighted by how often the loop uses each level
proc calloop::total_mv {g offset_mv own_zero_mv own_plus_mv own_minus_mv plus zero minus} {
    set all [expr {double($plus + $zero + $minus)}]
    if {$all <= 0} { error "no levels to weight the own offsets" }
    return [expr {$g * $offset_mv + ($plus * $own_plus_mv + $zero * $own_zero_mv \
                                     + $minus * $own_minus_mv) / $all}]
}

# magnitude of the amplifier's offset at the chosen code
proc calloop::residual_mv {offsets_mv code} {
    trimsweep::check $offsets_mv
    if {![string is integer -strict $code] || $code < 0 || $code >= [llength $offsets_mv]} {
        error "bad code $code"
    }
    return [expr {abs([lindex $offsets_mv $code])}]
}
