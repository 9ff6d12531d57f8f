# cendel trim sweep, own offset and calibration
source [file join [file dirname [info script]] lib trimrun.tcl]
source [file join [file dirname [info script]] lib calloop.tcl]

set root [pwd]
cd [ngspice::env SIGNOFF_DIR]
puts "trim: corner [ngspice::env SIGNOFF_CORNER], seed [ngspice::env SIGNOFF_SEED]"

# own offset and the 64 offsets from one run, so from one mismatch draw
set run [trimrun::measure $root]
set offsets [dict get $run offsets]
set g [dict get $run g]
set worst [dict get $run agreement_worst_mv]
puts "trim: hold readings of the clocked part agree with the sweep within [format %.2f [expr {1e3 * abs($worst)}]] uV"

# calibration through the logic on the loop model, with this draw's offsets
calloop::write_input [file join [pwd] cal_loop.in] $g [dict get $run vref_mv] [dict get $run own_zero_mv] \
    [dict get $run own_plus_mv] [dict get $run own_minus_mv] $offsets
set cal [calloop::parse [calloop::run $root [file join [pwd] cal_loop.in]]]
set code [dict get $cal code]
set total [calloop::total_mv $g [lindex $offsets $code] [dict get $run own_zero_mv] [dict get $run own_plus_mv] \
               [dict get $run own_minus_mv] [dict get $cal plus] [dict get $cal zero] [dict get $cal minus]]
puts "loop model: code $code, levels +1, 0 and -1 used [dict get $cal plus], [dict get $cal zero]\
      and [dict get $cal minus] times after cal_done"

puts "step_min_mv = [format %.4f [trimsweep::step_min $offsets]]"
puts "step_max_mv = [format %.4f [trimsweep::step_max $offsets]]"
puts "reach_low_mv = [format %.3f [trimsweep::reach_low $offsets]]"
puts "reach_high_mv = [format %.3f [trimsweep::reach_high $offsets]]"
puts "untrimmed_mv = [format %.3f [trimsweep::untrimmed $offsets]]"
puts "lsb_mv = [format %.4f [dict get $run lsb_mv]]"
puts "trim_polarity = [dict get $run polarity]"
puts "out_cm_mv = [format %.1f [dict get $run out_cm_mv]]"
puts "i_trim_ua = [format %.2f [dict get $run i_trim_ua]]"
puts "i_unit_na = [format %.2f [dict get $run i_unit_na]]"
puts "gm1_trim_us = [format %.1f [dict get $run gm1_trim_us]]"
puts "cmfb_moved_mv = [format %.3f [dict get $run cmfb_moved_mv]]"
puts "hold_sweep_uv = [format %.2f [expr {1e3 * $worst}]]"
puts "g = [format %.5f $g]"
puts "own_zero_mv = [format %.4f [dict get $run own_zero_mv]]"
puts "own_plus_mv = [format %.4f [dict get $run own_plus_mv]]"
puts "own_minus_mv = [format %.4f [dict get $run own_minus_mv]]"
puts "own_pair_mv = [format %.4f [dict get $run own_pair_mv]]"
puts "cal_code = $code"
puts "cal_cycles_loop = [format %.2f [dict get $cal cycles]]"
puts "residual_mv = [format %.4f [calloop::residual_mv $offsets $code]]"
puts "total_mv = [format %.4f $total]"
