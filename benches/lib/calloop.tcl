# cendel calibration on the model

source [file join [file dirname [info script]] trimsweep.tcl]

namespace eval calloop {}

# check that a value is a finite number
proc calloop::number {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e6} {
        error "garbled $name: $value"
    }
    return $value
}

# write a parameter file for the model, ideal except the trim transfer
proc calloop::write_input {path g vref_mv own_zero_mv own_plus_mv own_minus_mv offsets_mv} {
    trimsweep::check $offsets_mv
    number g $g
    if {$g <= 0} { error "g must be positive, got $g" }
    set volts {}
    foreach name {vref own_zero own_plus own_minus} value [list $vref_mv $own_zero_mv $own_plus_mv $own_minus_mv] {
        lappend volts [format %.12e [expr {1e-3 * [number $name $value]}]]
    }
    lassign $volts vref own_zero own_plus own_minus
    set offsets {}
    foreach value $offsets_mv { lappend offsets [format %.12e [expr {1e-3 * $value}]] }

    set f [open $path w]
    puts $f "# cendel calibration input: the loop is ideal except the trim transfer"
    puts $f "# Absolute zero turns kT/C off, so the search sees the trim transfer alone."
    puts $f "temp_c -273.15"
    puts $f "vref_v $vref"
    puts $f "gain_vout_v -1.2 1.2"
    puts $f "gain_db 200 200"
    puts $f "phase2_s 190e-9"
    puts $f "int1_slew_vps 1e18"
    puts $f "int1_tau_s 1e-15"
    puts $f "int2_slew_vps 1e18"
    puts $f "int2_tau_s 1e-15"
    puts $f "noise_white_v2hz 0"
    puts $f "noise_flicker_v2 0"
    puts $f "noise_fold_hz 0"
    puts $f "comp_offset_h_v 0"
    puts $f "comp_offset_l_v 0"
    puts $f "trim_g [format %.12e $g]"
    puts $f "own_zero_v $own_zero"
    puts $f "own_plus_v $own_plus"
    puts $f "own_minus_v $own_minus"
    puts $f "trim_offset_v [join $offsets]"
    close $f
}

# compile the model with the logic in the current folder and run the calibration on one parameter file
proc calloop::run {root input} {
    set sources [list [file join $root rtl cendel_cal.sv] [file join $root model cendel_mod.sv]]
    foreach source $sources {
        if {![file exists $source]} { error "missing $source" }
    }
    puts "compiling the model with iverilog"
    if {[catch {exec iverilog -g2012 -o cendel_mod.vvp {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    puts "running the calibration on $input"
    set status [catch {exec vvp -n cendel_mod.vvp +params=$input +mode=cal 2>@1} log]
    set f [open cal_loop.log w]
    puts $f $log
    close $f
    if {$status} { error "the model failed: $log" }
    return $log
}

# read the chosen code, the cycles to cal_done and the level counts after it from the model's log
proc calloop::parse {log} {
    if {[regexp -line {^model error: .*$} $log line]} { error $line }
    if {![regexp -line {^model done$} $log]} { error "the model did not finish" }
    if {![regexp -line {^model cal_code (\S+)$} $log -> code]
        || ![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "the model printed no valid code"
    }
    if {![regexp -line {^model cal_cycles (\S+)$} $log -> cycles]} {
        error "the model printed no cycle count"
    }
    number cycles $cycles
    if {$cycles <= 0} { error "garbled cycle count: $cycles" }
    if {![regexp -line {^model levels (\S+) (\S+) (\S+)$} $log -> plus zero minus]} {
        error "the model printed no level counts"
    }
    foreach count [list $plus $zero $minus] {
        if {![string is integer -strict $count] || $count < 0} { error "garbled level count: $count" }
    }
    if {$plus + $zero + $minus == 0} { error "the model counted no levels" }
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
