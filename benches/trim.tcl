# cendel trim sweep, own offset and calibration
source [file join [file dirname [info script]] lib trimsweep.tcl]
source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] lib ownoffset.tcl]
source [file join [file dirname [info script]] lib calloop.tcl]

namespace eval trim {
    variable period 390.625e-9
    variable ramp 2e-6
    variable clock_start 2.5e-6
    variable cycles 36
    variable window 500e-9
    variable average 50e-9
    variable early 100e-9
}

# times of the sweep: hold from the last phase 2, then one window per code
proc trim::hold_time {} {
    variable period
    variable clock_start
    variable cycles
    return [expr {$clock_start + ($cycles - 1) * $period + 300e-9}]
}

proc trim::window_end {code} {
    variable window
    return [expr {[hold_time] + 500e-9 + ($code + 1) * $window}]
}

# code source: code 32 until the sweep, then code k in window k
proc trim::code_source {bit} {
    variable ramp
    variable window
    set level [expr {(32 >> $bit) & 1}]
    set points "0 0 $ramp [expr {$level ? "{vddd}" : "0"}]"
    for {set code 0} {$code < 64} {incr code} {
        set next [expr {($code >> $bit) & 1}]
        if {$next == $level} continue
        set t [expr {[window_end $code] - $window}]
        # The first code follows the largest step, from 32, so it starts 400 ns early.
        if {$code == 0} { set t [expr {$t - 400e-9}] }
        set from [expr {$level ? "{vddd}" : "0"}]
        set to [expr {$next ? "{vddd}" : "0"}]
        append points "\n+ $t $from [expr {$t + 2e-9}] $to"
        set level $next
    }
    return "vcode$bit cin${bit}_s 0 pwl $points\nrcode$bit cin${bit}_s cin$bit 50\n"
}

# deck text: bias, amplifier, trim DAC and level shifters, CMFB settle, then the code sweep
proc trim::deck {} {
    variable period
    variable ramp
    variable clock_start
    variable cycles
    variable average
    variable early
    set header [ngspice::env SIGNOFF_HEADER]
    set netlist [ngspice::env SIGNOFF_NETLIST]
    set edge 2e-9
    set ph1_start [expr {$clock_start + 2e-9}]
    set ph2_start [expr {$clock_start - 10.3e-9}]
    set hold [hold_time]
    set stop [window_end 63]
    set settled_from [expr {$clock_start + ($cycles - 2) * $period}]
    set settled_to [expr {$settled_from + $period}]

    set text "* cendel trim sweep
.include $header
.include $netlist
.option optran 0 0 0

* supplies ramp from zero, the trim DAC through its own meter
vdda_src vdda_s 0 pwl 0 0 $ramp {vdd}
rdda vdda_s vdda 0.5
vddd_src vddd_s 0 pwl 0 0 $ramp {vddd}
rddd vddd_s vddd 0.5
vmeter_trim vdda vdda_trim 0

* reference through its pins, decoupled off chip
[ngspice::board_reference $ramp]

* common mode, decoupled as on chip
vvcm_src vcm_s 0 pwl 0 0 $ramp 1.65
rvcm vcm_s vcm 1k
cvcm vcm 0 20p

* master bias, the second amplifier's share into its diode
xbias ib_ota1 ib_ota2 ib_trim 0 vdda 0 cendel_bias
xload2 ib_ota2 ib_ota2 vdda vdda sg13_hv_pmos w=20u l=1u ng=4

* Run $cycles clock cycles, then leave phase 2 on for the sweep.
vph1_src ph1_s 0 pulse 0 {vdd} $ph1_start $edge $edge 181n $period $cycles
rph1 ph1_s ph1 50
vph1b_src ph1b_s 0 pulse {vdd} 0 $ph1_start $edge $edge 181n $period $cycles
rph1b ph1b_s ph1b 50
vph2_src ph2_s 0 pulse {vdd} 0 $ph2_start $edge $edge 203.6n $period $cycles
rph2 ph2_s ph2 50
vph2b_src ph2b_s 0 pulse 0 {vdd} $ph2_start $edge $edge 203.6n $period $cycles
rph2b ph2b_s ph2b 50

* Servo the input to the differential output with unity gain, so the input reads the
* offset within 1/A of itself.
vincm incm 0 pwl 0 0 $ramp 1.65
eservo vid 0 outn outp 1
einp inp_s incm vid 0 0.5
einn inn_s incm vid 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k

* amplifier under test, loaded as by the integrator
xota inp inn outp outn vcm cmfb trimp trimn ib_ota1 ph1 ph1b ph2 ph2b vdda 0 cendel_ota
xcloadp outp 0 cap_cmim w=36u l=36u
xcloadn outn 0 cap_cmim w=36u l=36u

* cmfb hold, set to its settled value once the clocks stop
rhold cmfb hold 1e12
vhold hold 0 dc 0

* trim DAC into the folded-cascode nodes, ioutp to trimn as in the first integrator
xtrim c5 c4 c3 c2 c1 c0 refp refn ib_trim dacp dacn vdda_trim 0 cendel_trimdac
vmeterp dacp trimn 0
vmetern dacn trimp 0

* code from 1.2 V sources through the level shifters
"
    foreach bit {5 4 3 2 1 0} {
        append text [code_source $bit]
        append text "xls$bit cin$bit c$bit c${bit}b vddd vdda 0 cendel_lsup\n"
    }

    append text "
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(cmfb) vmeter_trim#branch vmeterp#branch vmetern#branch
stop when time > $hold
* A 5 ns step cap gave the same 64 offsets as 1 ns, to the printed microvolt, in half the time.
tran 1n $stop 0 5n uic

* hold cmfb at its settled value
meas tran cmfb_settled avg v(cmfb) from=$settled_from to=$settled_to
alter vhold dc = \$&cmfb_settled
delete all
resume

* offset at the end of every window, and 100 ns earlier as a settling check
* the offset beside u: the integrator puts Cs1's p side on inn, so it is V(inn) - V(inp)
let vid = v(inn) - v(inp)
let outcm = 0.5 * (v(outp) + v(outn))
let iout = i(vmeterp) + i(vmetern)
let itrim = i(vmeter_trim)
"
    for {set code 0} {$code < 64} {incr code} {
        set end [window_end $code]
        set from [expr {$end - $average}]
        set early_to [expr {$end - $early}]
        set early_from [expr {$early_to - $average}]
        append text "meas tran offset_$code avg vid from=$from to=$end\n"
        append text "meas tran early_$code avg vid from=$early_from to=$early_to\n"
        append text "echo \"trim_offset $code \$&offset_$code\"\n"
        append text "echo \"trim_early $code \$&early_$code\"\n"
    }
    set end [window_end 32]
    set from [expr {$end - $average}]
    append text "
* figures at code 32, and the hold over the sweep
meas tran out_cm avg outcm from=$from to=$end
meas tran i_trim avg itrim from=$from to=$end
meas tran i_out avg iout from=$from to=$end
meas tran cmfb_first find v(cmfb) at=[expr {$hold + 500e-9}]
meas tran cmfb_last find v(cmfb) at=[expr {$stop - 2e-9}]
echo \"trim_figure out_cm \$&out_cm\"
echo \"trim_figure i_trim \$&i_trim\"
echo \"trim_figure i_out \$&i_out\"
echo \"trim_figure cmfb_settled \$&cmfb_settled\"
echo \"trim_figure cmfb_first \$&cmfb_first\"
echo \"trim_figure cmfb_last \$&cmfb_last\"
.endc
.end
"
    return $text
}

# one figure from lines "trim_figure NAME VALUE"
proc trim::figure {log name} {
    if {![regexp -line "^trim_figure $name (\\S+)\\s*\$" $log -> value]} {
        error "ngspice printed no $name"
    }
    if {![string is double -strict $value] || $value != $value} {
        error "garbled $name: $value"
    }
    return $value
}

set root [pwd]
cd [ngspice::env SIGNOFF_DIR]
puts "trim: corner [ngspice::env SIGNOFF_CORNER], seed [ngspice::env SIGNOFF_SEED]"

# own offset from the clocked first integrator, in its own folder
file mkdir own
cd own
puts "trim: own offset of the first integrator at codes $ownoffset::codes"
set own_log [ngspice::run [ownoffset::deck [ngspice::env SIGNOFF_HEADER] [ngspice::env SIGNOFF_NETLIST] $root]]
cd ..
set vref_mv [ownoffset::read_vref $own_log]
set own [ownoffset::evaluate [ownoffset::read_x1 $own_log] $vref_mv]
set g [dict get $own g]
dict for {code value} [dict get $own offsets] {
    puts "own run: amplifier offset [format %.4f $value] mV at code $code,\
          level-0 drift [format %.4f [dict get $own drifts $code]] mV a cycle over a1"
}
puts "own run: outer levels fit with a slope of [format %.5f [dict get $own g_pair]] against g of\
      [format %.5f $g], hold settled to [format %.2f [expr {1e3 * [dict get $own settling]}]] uV"
if {[dict get $own settling] > 0.005} { error "x1 still settling at the end of an int_rst hold" }
if {$g < 0.9 || $g > 1.2} { error "g of [format %.4f $g] lies outside 0.9 to 1.2, so the fit is wrong" }

# The sweep is a second ngspice run, so its amplifier is another mismatch draw of this
# sample. The own offset is taken net of its own run's amplifier offset, so it carries over.
set log [ngspice::run [trim::deck]]

# offsets, and how far each still moved in its last 100 ns
set offsets [trimsweep::read_offsets $log]
set early [trimsweep::read_offsets [join [lmap line [split $log \n] {
    expr {[regsub {^trim_early } $line "trim_offset " line] ? $line : ""}
}] \n]]
set drift 0.0
foreach late $offsets soon $early {
    if {abs($late - $soon) > $drift} { set drift [expr {abs($late - $soon)}] }
}
puts "read 64 offsets, largest change over the last 100 ns of a window [format %.2f [expr {1e3 * $drift}]] uV"
if {$drift > 0.005} { error "offsets still settling at the window ends" }

set lsb [trimsweep::mean_step $offsets]
set i_out [trim::figure $log i_out]
set cmfb_moved [expr {1e3 * abs([trim::figure $log cmfb_last] - [trim::figure $log cmfb_first])}]
puts "cmfb held at [format %.4f [trim::figure $log cmfb_settled]] V, moved [format %.3f $cmfb_moved] mV over the sweep"

# calibration through the logic on the loop model, with this sample's offsets
calloop::write_input [file join [pwd] cal_loop.in] $g $vref_mv [dict get $own own_zero] \
    [dict get $own own_plus] [dict get $own own_minus] $offsets
set cal [calloop::parse [calloop::run $root [file join [pwd] cal_loop.in]]]
set code [dict get $cal code]
set total [calloop::total_mv $g [lindex $offsets $code] [dict get $own own_zero] [dict get $own own_plus] \
               [dict get $own own_minus] [dict get $cal plus] [dict get $cal zero] [dict get $cal minus]]
puts "loop model: code $code, levels +1, 0 and -1 used [dict get $cal plus], [dict get $cal zero]\
      and [dict get $cal minus] times after cal_done"

puts "step_min_mv = [format %.4f [trimsweep::step_min $offsets]]"
puts "step_max_mv = [format %.4f [trimsweep::step_max $offsets]]"
puts "reach_low_mv = [format %.3f [trimsweep::reach_low $offsets]]"
puts "reach_high_mv = [format %.3f [trimsweep::reach_high $offsets]]"
puts "untrimmed_mv = [format %.3f [trimsweep::untrimmed $offsets]]"
puts "lsb_mv = [format %.4f [expr {abs($lsb)}]]"
puts "trim_polarity = [trimsweep::polarity $offsets]"
puts "out_cm_mv = [format %.1f [expr {1e3 * [trim::figure $log out_cm]}]]"
puts "i_trim_ua = [format %.2f [expr {1e6 * [trim::figure $log i_trim]}]]"
puts "i_unit_na = [format %.2f [expr {1e9 * $i_out / 63.0}]]"
puts "gm1_trim_us = [format %.1f [expr {2e9 * $i_out / 63.0 / abs($lsb)}]]"
puts "g = [format %.5f $g]"
puts "own_zero_mv = [format %.4f [dict get $own own_zero]]"
puts "own_plus_mv = [format %.4f [dict get $own own_plus]]"
puts "own_minus_mv = [format %.4f [dict get $own own_minus]]"
puts "own_pair_mv = [format %.4f [dict get $own own_pair]]"
puts "cal_code = $code"
puts "cal_cycles_loop = [format %.2f [dict get $cal cycles]]"
puts "residual_mv = [format %.4f [calloop::residual_mv $offsets $code]]"
puts "total_mv = [format %.4f $total]"
