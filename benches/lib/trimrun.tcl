# cendel trim run of the first integrator
source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] ownoffset.tcl]
source [file join [file dirname [info script]] trimsweep.tcl]

namespace eval trimrun {
    variable window 500e-9
    variable first_start 900e-9
    variable sweep_delay 1000e-9
    variable average 50e-9
    variable early 100e-9
    # Keep the 5 ns step cap. A 20 ns cap gave the same figures within 1.2 uV in a fifth less
    # time, but stopped most runs with a timestep too small at a CLKA edge.
    variable step_max 5e-9
    variable settled_max 0.005
}

# start of the sweep, where the next rising edge of CLKA would be
proc trimrun::sweep_start {} {
    return [ownoffset::edge [llength [dict get [ownoffset::plan] cycles]]]
}

# end of the window of one code in the sweep
proc trimrun::window_end {code} {
    variable window
    variable sweep_delay
    return [expr {[sweep_start] + $sweep_delay + ($code + 1) * $window}]
}

# time at which the sweep switches to a code
proc trimrun::code_time {code} {
    variable window
    variable first_start
    set t [expr {[window_end $code] - $window}]
    # Code 0 follows the largest step, from the last clocked code, so it starts early.
    if {$code == 0} { set t [expr {$t - $first_start}] }
    return $t
}

# pwl points of one code bit: the plan's codes in step with CLKA, then codes 0 to 63
proc trimrun::code_points {bit} {
    set cycles [dict get [ownoffset::plan] cycles]
    set levels [lmap record $cycles {expr {([lindex $record 0] >> $bit) & 1}}]
    set points [ownoffset::pwl $levels $ownoffset::control_at "{vddd}"]
    set level [lindex $levels end]
    for {set code 0} {$code < 64} {incr code} {
        set next [expr {($code >> $bit) & 1}]
        if {$next == $level} continue
        set t [code_time $code]
        set from [expr {$level ? "{vddd}" : "0"}]
        set to [expr {$next ? "{vddd}" : "0"}]
        append points "\n+ [format %.9g $t] $from [format %.9g [expr {$t + 2e-9}]] $to"
        set level $next
    }
    return $points
}

# The trim DAC's outputs and supply sit inside the integrator, where ngspice can place no
# meter. Copy the integrator under another name with zero-volt meters on them.
proc trimrun::metered_integrator {root} {
    set path [file join $root cells top cendel_int.spice]
    if {![file exists $path]} { error "missing $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set trim {^(xtrim c5 c4 c3 c2 c1 c0 refp refn ib_trim) trim1n trim1p vdda (vssa cendel_trimdac)$}
    set meters "\\1 dacp dacn vdda_trim \\2\nvmeterp dacp trim1n 0\nvmetern dacn trim1p 0\nvmeter_trim vdda vdda_trim 0"
    set changes [regsub -line $trim $text $meters text]
    incr changes [regsub -line {^\.subckt cendel_int } $text ".subckt cendel_int_metered " text]
    incr changes [regsub -line {^\.ends cendel_int$} $text ".ends cendel_int_metered" text]
    if {$changes != 3} { error "cendel_int.spice no longer has the trim DAC line or the subcircuit lines the bench edits" }
    return $text
}

# deck text: first integrator with shorted inputs, phases from the clock generator, the
# own-offset plan, then int_rst held and the 64 codes stepped with CLKA stopped
proc trimrun::deck {header netlist root integrator {clkgen 1}} {
    variable average
    variable early
    variable step_max
    variable sweep_delay
    set plan [ownoffset::plan]
    set cycles [dict get $plan cycles]
    set count [llength $cycles]
    set period $ownoffset::period
    set ramp $ownoffset::ramp
    set start [sweep_start]
    set stop [format %.9g [expr {[window_end 63] + 10e-9}]]
    set high [format %.9g [expr {$period / 2.0 - 2e-9}]]

    set text "* cendel trim run of the first integrator
.include $header
.include $netlist
[expr {$clkgen ? ".include [file join $root cells cendel_clkgen.spice]\n" : ""}].include $integrator
.option optran 0 0 0

* KLU gave the same own offsets as Sparse within 0.2 uV at tt, in about four fifths of the time.
* Keep gear. Trap ran about a fifth faster but stopped at a CLKA edge with a timestep too small.
.option klu

* supplies ramp from zero
vdda_src vdda_s 0 pwl 0 0 $ramp {vdd}
rdda vdda_s vdda 0.5
vddd_src vddd_s 0 pwl 0 0 $ramp {vddd}
rddd vddd_s vddd 0.5

* board decoupling
cdda vdda 0 100n

* reference through its pins, decoupled off chip, and the ladder for VCM
[ngspice::board_reference $ramp]
xladder refp refn tp tm vcm 0 cendel_ladder

* inputs from a bridge at mid-scale, cut off by cal_short
vinp_src vinp_s 0 pwl 0 0 $ramp 1.65
rinp vinp_s vinp 1k
vinn_src vinn_s 0 pwl 0 0 $ramp 1.65
rinn vinn_s vinn 1k

* master bias
xbias ib_ota1 ib_ota2 ib_trim 0 vdda 0 cendel_bias

* Run CLKA for the $count cycles of the plan, then leave it low, which holds phase 2 through
* the sweep and costs no time points on clock edges.
vclka_src clka_s 0 pulse 0 {vdd} [format %.9g $ownoffset::clock_start] 2n 2n $high $period $count
rclka clka_s clka 50

* pad and ESD load of the clock pin
cpin_clka clka 0 1p

* phases from the clock generator
xclk clka ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strb vdda 0 cendel_clkgen

* DAC level, cal_short and int_rst at their 3.3 V levels, int_rst held from the sweep on
"
    set hv "{vdd}"
    set int_rst [concat [lmap record $cycles {lindex $record 1}] 1]
    set qh [lmap record $cycles {expr {[lindex $record 2] == 1}}]
    set ql [lmap record $cycles {expr {[lindex $record 2] >= 0}}]
    append text "vqh_src qh_s 0 pwl [ownoffset::pwl $qh $ownoffset::level_at $hv]\nrqh qh_s qh 50\n"
    append text "vql_src ql_s 0 pwl [ownoffset::pwl $ql $ownoffset::level_at $hv]\nrql ql_s ql 50\n"
    append text "vir_src ir_s 0 pwl [ownoffset::pwl $int_rst $ownoffset::control_at $hv]\nrir ir_s ir 50\n"
    append text "virb_src irb_s 0 pwl [ownoffset::pwl [lmap v $int_rst {expr {!$v}}] $ownoffset::control_at $hv]\nrirb irb_s irb 50\n"
    append text "vcs_src cs_s 0 pwl 0 0 $ramp $hv\nrcs cs_s cs 50\nrcsb csb 0 50\n"

    append text "\n* code from 1.2 V sources through the level shifters\n"
    foreach bit {5 4 3 2 1 0} {
        append text "vcode${bit}_src cin${bit}_s 0 pwl [code_points $bit]\nrcode$bit cin${bit}_s cin$bit 50\n"
        append text "xls$bit cin$bit c$bit c${bit}b vddd vdda 0 cendel_lsup\n"
    }

    append text "
* first and second integrators as in the core, with meters on the trim DAC
xint vinp vinn vcm refp refn x1p x1n x2p x2n qh ql cs csb ir irb
+ c5 c4 c3 c2 c1 c0 ib_ota1 ib_ota2 ib_trim
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdda 0 cendel_int_metered

.control
set num_threads=1
save v(x1p) v(x1n) v(refp) v(refn) v(xint.g1p) v(xint.g1n) v(xint.cmfb1)
+ i(v.xint.vmeterp) i(v.xint.vmetern) i(v.xint.vmeter_trim)
tran 1n $stop 0 $step_max uic
let x1 = v(x1p) - v(x1n)
let vref = v(refp) - v(refn)

* x1 at the ends of phase 1, by print rather than echo, which keeps only six digits
"
    foreach n [ownoffset::read_cycles $plan] {
        append text "meas tran read_$n find x1 at=[format %.9g [expr {[ownoffset::edge $n] + $ownoffset::read_at}]]\n"
        append text "let own_x1_$n = read_$n\nprint own_x1_$n\n"
    }
    set first_pair [dict get $plan roles [lindex [dict keys [dict get $plan roles]] 0] pairs]
    append text "meas tran read_vref avg vref from=[format %.9g [ownoffset::edge $first_pair]] to=[format %.9g [ownoffset::edge [expr {$count - 1}]]]
let own_vref = read_vref
print own_vref

* the offset beside u: Cs1's p side lands on inn, so it is V(inn) - V(inp)
let vid = v(xint.g1n) - v(xint.g1p)
let outcm = 0.5 * (v(x1p) + v(x1n))
let iout = i(v.xint.vmeterp) + i(v.xint.vmetern)
let itrim = i(v.xint.vmeter_trim)

* offset at the end of every window, and 100 ns earlier as a settling check
"
    for {set code 0} {$code < 64} {incr code} {
        set end [window_end $code]
        set from [expr {$end - $average}]
        set early_to [expr {$end - $early}]
        set early_from [expr {$early_to - $average}]
        append text "meas tran offset_$code avg vid from=[format %.9g $from] to=[format %.9g $end]\n"
        append text "meas tran early_$code avg vid from=[format %.9g $early_from] to=[format %.9g $early_to]\n"
        append text "echo \"trim_offset $code \$&offset_$code\"\n"
        append text "echo \"trim_early $code \$&early_$code\"\n"
    }
    set end [window_end 32]
    set from [expr {$end - $average}]
    append text "
* figures at code 32, and cmfb over the sweep
meas tran out_cm avg outcm from=[format %.9g $from] to=[format %.9g $end]
meas tran i_trim avg itrim from=[format %.9g $from] to=[format %.9g $end]
meas tran i_out avg iout from=[format %.9g $from] to=[format %.9g $end]
meas tran cmfb_first find v(xint.cmfb1) at=[format %.9g [expr {$start + $sweep_delay}]]
meas tran cmfb_last find v(xint.cmfb1) at=[format %.9g [window_end 63]]
echo \"trim_figure out_cm \$&out_cm\"
echo \"trim_figure i_trim \$&i_trim\"
echo \"trim_figure i_out \$&i_out\"
echo \"trim_figure cmfb_first \$&cmfb_first\"
echo \"trim_figure cmfb_last \$&cmfb_last\"
.endc
.end
"
    return $text
}

# one figure from lines "trim_figure NAME VALUE"
proc trimrun::figure {log name} {
    if {![regexp -line "^trim_figure $name (\\S+)\\s*\$" $log -> value]} {
        error "ngspice printed no $name"
    }
    if {![string is double -strict $value] || $value != $value} {
        error "garbled $name: $value"
    }
    return $value
}

# largest change of any code's offset over the last 100 ns of its window, in mV
proc trimrun::window_drift {log} {
    set late [trimsweep::read_offsets $log]
    set soon [trimsweep::read_offsets [join [lmap line [split $log \n] {
        expr {[regsub {^trim_early } $line "trim_offset " line] ? $line : ""}
    }] \n]]
    set drift 0.0
    foreach a $late b $soon {
        if {abs($a - $b) > $drift} { set drift [expr {abs($a - $b)}] }
    }
    return $drift
}

# hold readings of the clocked part less the sweep's offsets at the same codes, in mV
proc trimrun::agreement {hold_offsets offsets} {
    trimsweep::check $offsets
    set differences [dict create]
    dict for {code value} $hold_offsets {
        dict set differences $code [expr {$value - [lindex $offsets $code]}]
    }
    return $differences
}

# Evaluate one log into the result dict, with offsets and own offsets in mV. A bad reading
# or a window still settling is an error.
proc trimrun::evaluate {log} {
    variable settled_max
    set vref_mv [ownoffset::read_vref $log]
    set own [ownoffset::evaluate [ownoffset::read_x1 $log] $vref_mv]
    set g [dict get $own g]
    if {[dict get $own settling] > $settled_max} {
        error "x1 still moved [format %.2f [expr {1e3 * [dict get $own settling]}]] uV at the end of an int_rst hold"
    }
    if {$g < 0.9 || $g > 1.2} { error "g of [format %.4f $g] lies outside 0.9 to 1.2, so the fit is wrong" }

    set offsets [trimsweep::read_offsets $log]
    set drift [window_drift $log]
    if {$drift > $settled_max} {
        error "offsets still moved [format %.2f [expr {1e3 * $drift}]] uV at the window ends"
    }
    set lsb [trimsweep::mean_step $offsets]
    set i_out [figure $log i_out]
    set i_unit [expr {$i_out / 63.0}]
    if {$i_unit <= 0} { error "the trim DAC's output current is [format %.3g $i_out] A" }
    set cmfb_first [figure $log cmfb_first]
    set cmfb_last [figure $log cmfb_last]
    set agreement [agreement [dict get $own offsets] $offsets]
    set worst 0.0
    dict for {code difference} $agreement {
        if {abs($difference) > abs($worst)} { set worst $difference }
    }

    return [dict create offsets $offsets g $g g_pair [dict get $own g_pair] \
                own_zero_mv [dict get $own own_zero] own_plus_mv [dict get $own own_plus] \
                own_minus_mv [dict get $own own_minus] own_pair_mv [dict get $own own_pair] \
                vref_mv $vref_mv hold_offsets [dict get $own offsets] drifts [dict get $own drifts] \
                hold_settling_mv [dict get $own settling] window_drift_mv $drift \
                lsb_mv [expr {abs($lsb)}] polarity [trimsweep::polarity $offsets] \
                out_cm_mv [expr {1e3 * [figure $log out_cm]}] \
                i_trim_ua [expr {1e6 * [figure $log i_trim]}] \
                i_unit_na [expr {1e9 * $i_unit}] gm1_trim_us [expr {2e9 * $i_unit / abs($lsb)}] \
                cmfb_first_v $cmfb_first cmfb_last_v $cmfb_last \
                cmfb_moved_mv [expr {1e3 * ($cmfb_last - $cmfb_first)}] \
                agreement_mv $agreement agreement_worst_mv $worst]
}

# Run the deck once in the current folder and return the figures of this draw. Offsets are
# V(inn) - V(inp) of the first amplifier in mV, for codes 0 to 63.
proc trimrun::measure {root} {
    set header [ngspice::env SIGNOFF_HEADER]
    set netlist [ngspice::env SIGNOFF_NETLIST]

    # write the metered integrator beside the deck
    set integrator [file join [pwd] cendel_int_metered.spice]
    set f [open $integrator w]
    puts -nonewline $f [metered_integrator $root]
    close $f

    # take the clock generator's schematic where the bench's cells leave it out
    set f [open $netlist]
    set clkgen [expr {![regexp -line {^\.subckt cendel_clkgen\s} [read $f]]}]
    close $f

    # run the clocked plan and the sweep in one transient
    puts "trimrun: own-offset plan at codes $ownoffset::codes, then the 64-code sweep, in one ngspice run"
    set started [clock milliseconds]
    set log [ngspice::run [deck $header $netlist $root $integrator $clkgen]]
    puts "trimrun: ngspice took [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]] minutes"

    # report the readings as they are evaluated
    set result [evaluate $log]
    dict for {code value} [dict get $result hold_offsets] {
        puts "trimrun: code $code, hold [format %.4f $value] mV, sweep\
              [format %.4f [lindex [dict get $result offsets] $code]] mV,\
              level-0 drift [format %.4f [dict get $result drifts $code]] mV a cycle over a1"
    }
    puts "trimrun: g [format %.5f [dict get $result g]], outer levels [format %.5f [dict get $result g_pair]],\
          hold settled to [format %.2f [expr {1e3 * [dict get $result hold_settling_mv]}]] uV,\
          windows to [format %.2f [expr {1e3 * [dict get $result window_drift_mv]}]] uV"
    puts "trimrun: cmfb [format %.4f [dict get $result cmfb_first_v]] V at the sweep's start,\
          moved [format %.3f [dict get $result cmfb_moved_mv]] mV over the sweep"
    return $result
}
