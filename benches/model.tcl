# cendel model bench
source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] lib modeldecks.tcl]
source [file join [file dirname [info script]] lib modelfit.tcl]
source [file join [file dirname [info script]] lib trimrun.tcl]

namespace eval model {
    variable seed 1
    variable comp_steps 12
    variable pi 3.141592653589793
}

# print a figure as signoff reads it
proc model::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# run one deck in its own folder and return its log
proc model::simulate {folder text} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    set started [clock milliseconds]
    try {
        set log [ngspice::run $text]
    } finally {
        cd $here
    }
    puts "model: $folder took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return $log
}

# run the model in the current folder and return its printout
proc model::run_model {vvp args} {
    puts "model: vvp $args"
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} log]} { error "model run failed: $log" }
    foreach line [split $log \n] {
        if {[string match "model error*" $line]} { error "model run failed: $line" }
    }
    return $log
}

# The trim run goes in a child process in its own folder, so that it runs beside the block decks.
set root [pwd]
if {[lindex $argv 0] eq "trim"} {
    set result [trimrun::measure [lindex $argv 1]]
    puts "trimrun_result $result"
    exit 0
}

set header [ngspice::env SIGNOFF_HEADER]
set netlist [ngspice::env SIGNOFF_NETLIST]
cd [ngspice::env SIGNOFF_DIR]
puts "model: corner [ngspice::env SIGNOFF_CORNER], [ngspice::env SIGNOFF_TEMP] C, [ngspice::env SIGNOFF_VDD] V"
set started [clock milliseconds]

# start the trim run
file mkdir trim
cd trim
set trim_pipe [open |[list tclsh [file join $root benches model.tcl] trim $root 2>@1] r]
cd ..
puts "model: trim run started in [file join [pwd] trim]"

# gain curve, loop and noise of the first amplifier
set log [model::simulate amplifier [modeldecks::amplifier $header $netlist]]
foreach line [split $log \n] {
    if {[string match "amplifier_miss*" $line]} { error "amplifier deck: $line" }
}
lassign [modelfit::line $log amplifier_settled 2] cmfb out_cm
lassign [modelfit::line $log amplifier_hold 2] hold_mv hold_error_mv
if {abs($hold_mv) > 2.0 || abs($hold_error_mv) > 1.0} {
    error "cmfb hold $hold_mv mV from its settled value leaves the output common mode $hold_error_mv mV off"
}
puts "model: cmfb settled at [format %.4f $cmfb] V and held [format %.3f $hold_mv] mV from it,\
      output common mode [format %.4f $out_cm] V"
lassign [modelfit::gain_curve $log] gain_out gain_db
lassign [modelfit::line $log amplifier_loop 3] unity_hz crossing_hz beta
puts "model: open-loop unity gain at [format %.2f [expr {$unity_hz / 1e6}]] MHz, loop crossing at\
      [format %.2f [expr {$crossing_hz / 1e6}]] MHz, feedback factor [format %.4f $beta]"

# Fold the white noise over (pi/2) beta f_u, with beta and f_u both from the AC run above:
# beta is the probe's feedback ratio at 10 kHz, f_u where the open-loop gain crosses 0 dB.
set spectrum [modelfit::read_spectrum [file join amplifier noise.txt]]
lassign [modelfit::noise_fit $spectrum 1e6 4e6 10 1e4] white flicker
set fold [expr {$model::pi / 2 * $beta * $unity_hz}]

# check that the kit's rppd resistors make noise in .noise
set rppd [modelfit::contribution $log "*body thermal noise"]
if {$rppd <= 0} { error "the rppd resistors make no noise in .noise" }
puts "model: the rppd resistors give [format %.3g $rppd] of thermal noise at the output in the noise summary"

# integrator steps
set log [model::simulate settling [modeldecks::settling $header $netlist $root $cmfb]]
lassign [modelfit::line $log settling_cm 3] x1_cm x2_cm vcm
puts "model: before the step x1 sits at [format %.4f $x1_cm] V, x2 at [format %.4f $x2_cm] V, vcm at [format %.4f $vcm] V"
set rows [modelfit::read_columns [file join settling steps.txt] 3]
set vdd [ngspice::env SIGNOFF_VDD]
set rise [lindex [modelfit::crossings $rows 3 [expr {$vdd / 2}] 1] end]
set fall [lindex [modelfit::crossings $rows 3 [expr {$vdd / 2}] -1] end]
if {$rise eq {} || $fall eq {} || $fall <= $rise} { error "no whole phase 2 in the settling run" }
set phase2 [expr {$fall - $rise}]

# End the fits where ph2 starts to fall, because the opening switches kick both outputs.
set edge [lindex [modelfit::crossings $rows 3 [expr {0.9 * $vdd}] -1] end]
if {$edge eq {} || $edge <= $rise || $edge > $fall} { error "no falling edge of ph2 in the settling run" }
set int1 [modelfit::settling $rows 1 $rise $edge 1e-9]
set int2 [modelfit::settling $rows 2 $rise $edge 1e-9]

# A first integrator that still slews at the end of phase 2 shows no linear tail, so its tau
# then comes from the loop crossing of the amplifier run, 1/(2 pi f_c).
if {[dict get $int2 tau] eq {}} { error "the second integrator shows no settling tail in phase 2" }
if {![dict get $int1 settled]} {
    puts "model: int1 shows no linear tail in phase 2, so its tau comes from the loop crossing"
    dict set int1 tau [expr {1.0 / (2 * $model::pi * $crossing_hz)}]
}
foreach name {int1 int2} {
    puts "model: $name step [format %.4f [dict get [set $name] step]] V in phase 2,\
          [expr {[dict get [set $name] settled] ? "settled within 0.2%" : "tail fitted from three points"}]"
}

# comparator trip points
set log [model::simulate comparators [modeldecks::comparators $header $netlist $root $model::comp_steps]]
set vref_comp [lindex [modelfit::line $log comparator_vref 1] 0]
set trips [modelfit::trips $log]
dict for {run trip} $trips {
    set nominal [expr {$run < 20 ? $vref_comp / 8 : -$vref_comp / 8}]
    if {abs($trip - $nominal) > 0.039} { error "comparator run $run found no trip within 39 mV" }
}
set upper [modelfit::comparator [dict get $trips 11] [dict get $trips 12] [expr {$vref_comp / 8}]]
set lower [modelfit::comparator [dict get $trips 21] [dict get $trips 22] [expr {-$vref_comp / 8}]]

# wait for the trim run
puts "model: waiting for the trim run"
set trim_log [read $trim_pipe]
if {[catch {close $trim_pipe} message]} {
    puts $trim_log
    error "trim run failed: $message"
}
foreach line [split $trim_log \n] {
    if {[string match "trimrun:*" $line]} { puts "model: $line" }
}
if {![regexp -line {^trimrun_result (.*)$} $trim_log -> trim]} { error "the trim run printed no result" }
set offsets [dict get $trim offsets]
if {[llength $offsets] != 64} { error "the trim run gave [llength $offsets] offsets" }

# parameter file
set params [dict create \
    temp_c [ngspice::env SIGNOFF_TEMP] \
    vref_v [expr {[dict get $trim vref_mv] / 1e3}] \
    gain_vout_v $gain_out \
    gain_db $gain_db \
    phase2_s $phase2 \
    int1_slew_vps [dict get $int1 slew] \
    int1_tau_s [dict get $int1 tau] \
    int2_slew_vps [dict get $int2 slew] \
    int2_tau_s [dict get $int2 tau] \
    noise_white_v2hz $white \
    noise_flicker_v2 $flicker \
    noise_fold_hz $fold \
    comp_offset_h_v [dict get $upper offset] \
    comp_offset_l_v [dict get $lower offset] \
    trim_g [dict get $trim g] \
    own_zero_v [expr {[dict get $trim own_zero_mv] / 1e3}] \
    own_plus_v [expr {[dict get $trim own_plus_mv] / 1e3}] \
    own_minus_v [expr {[dict get $trim own_minus_mv] / 1e3}] \
    trim_offset_v [lmap value $offsets {expr {$value / 1e3}}]]
set f [open params.txt w]
puts -nonewline $f [modelfit::parameter_text $params]
close $f
puts "model: parameters written to [file join [pwd] params.txt]"

# parameters as figures, the lists by summary
foreach name {temp_c vref_v phase2_s int1_slew_vps int1_tau_s int2_slew_vps int2_tau_s
    noise_white_v2hz noise_flicker_v2 noise_fold_hz comp_offset_h_v comp_offset_l_v trim_g
    own_zero_v own_plus_v own_minus_v} {
    model::figure $name [dict get $params $name]
}
model::figure gain_min_db [tcl::mathfunc::min {*}$gain_db] %.2f
model::figure gain_max_db [tcl::mathfunc::max {*}$gain_db] %.2f
set middle [lindex [lsort -real -index 1 [lmap out $gain_out gain $gain_db {list $gain [expr {abs($out)}]}]] 0 0]
model::figure gain_0_db $middle %.2f
model::figure comp_hysteresis_h_v [dict get $upper hysteresis]
model::figure comp_hysteresis_l_v [dict get $lower hysteresis]
model::figure comp_resolution_v [expr {0.08 / 2 ** $model::comp_steps}]
model::figure lsb_mv [expr {abs([trimsweep::mean_step $offsets])}] %.4f
model::figure untrimmed_mv [lindex $offsets 32] %.4f
model::figure loop_crossing_hz $crossing_hz
model::figure unity_hz $unity_hz
model::figure beta $beta %.4f

# stop here when only the parameters were asked for (mod_tt's agreement)
if {[lindex $argv 0] eq "params"} {
    puts "model: parameters only"
    exit 0
}

# model: calibration, then the -6 dBFS record with and without its errors
set sources [list [file join $root rtl cendel_cal.sv] [file join $root model cendel_mod.sv]]
if {[catch {exec iverilog -g2012 -o cendel_mod.vvp {*}$sources 2>@1} message]} {
    error "iverilog failed: $message"
}
set log [model::run_model cendel_mod.vvp +params=params.txt +mode=cal +seed=$model::seed]
if {![regexp -line {^model cal_cycles (\S+)} $log -> cycles]} { error "the model printed no cal_cycles" }
if {![regexp -line {^model cal_code (\d+)} $log -> code]} { error "the model printed no cal_code" }
model::figure cal_cycles $cycles %.2f
puts "cal_code = $code"

foreach {name flag} {sndr_db {} sndr_ideal_db +ideal} {
    set record [expr {$flag eq {} ? "record.txt" : "record_ideal.txt"}]
    set log [model::run_model cendel_mod.vvp +params=params.txt +mode=sine +seed=$model::seed \
                 +out=$record {*}$flag]
    foreach line [split $log \n] {
        if {[regexp {^model (x1_max_v|x2_max_v|sine|levels)} $line]} { puts $line }
    }
    if {[catch {exec python3 [file join $root model sndr.py] $record 2>@1} result]} {
        error "sndr.py failed: $result"
    }
    if {![regexp -line {^sndr_db = (\S+)} $result -> sndr]} { error "sndr.py printed no sndr_db" }
    model::figure $name $sndr %.2f
}

puts "model: bench took [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]] minutes"
