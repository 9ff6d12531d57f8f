# cendel trim run tests
source [file join [file dirname [info script]] .. benches lib trimrun.tcl]
source [file join [file dirname [info script]] harness.tcl]

proc near {a b {tolerance 1e-6}} {
    return [expr {abs($a - $b) < $tolerance}]
}

# Simulator lines of a known draw, in volts: x1 at the hold offsets (hold settled to 2 uV),
# a1 (g o + own_zero) a cycle at level 0 and the outer levels with their own offsets, then a
# sweep of base + lsb (code - 32) whose windows moved by drift, and the figures.
proc log_text {args} {
    array set p {g 1.05 own_zero 0.04 own_plus 0.09 own_minus -0.02 vref 1200.0
                 hold_24 {} hold_40 {} base 1.5 lsb 0.7 drift 0.001 settle 0.002
                 i_out 6.3e-6 out_cm 1.651 cmfb_first 1.1 cmfb_last 1.1004}
    array set p $args
    set a1 $ownoffset::a1
    set offsets {}
    for {set code 0} {$code < 64} {incr code} {
        lappend offsets [expr {$p(base) + $p(lsb) * ($code - 32)}]
    }
    set plan [ownoffset::plan]
    set x1 [dict create]
    dict for {code role} [dict get $plan roles] {
        set o [expr {$p(hold_$code) eq {} ? [lindex $offsets $code] : $p(hold_$code)}]
        lassign [dict get $role hold] n1 n2
        dict set x1 $n1 [expr {$o + $p(settle) / 2.0}]
        dict set x1 $n2 [expr {$o - $p(settle) / 2.0}]
        lassign [dict get $role window] from to
        dict set x1 $from 3.0
        dict set x1 $to [expr {3.0 + $a1 * ($to - $from) * ($p(g) * $o + $p(own_zero))}]
        set n [dict get $role pairs]
        set value [dict get $x1 $n]
        set value [expr {$value + $a1 * ($p(g) * $o + $p(own_plus) - $p(vref))}]
        dict set x1 [expr {$n + 1}] $value
        set value [expr {$value + $a1 * ($p(g) * $o + $p(own_minus) + $p(vref))}]
        dict set x1 [expr {$n + 2}] $value
    }
    set text "ngspice banner\n"
    dict for {n value} $x1 { append text "own_x1_$n = [format %.10e [expr {1e-3 * $value}]]\n" }
    append text "own_vref = [format %.10e [expr {1e-3 * $p(vref)}]]\n"
    for {set code 0} {$code < 64} {incr code} {
        set value [lindex $offsets $code]
        append text "trim_offset $code [format %.10e [expr {1e-3 * $value}]]\n"
        set soon [expr {$code == 17 ? $value - $p(drift) : $value}]
        append text "trim_early $code [format %.10e [expr {1e-3 * $soon}]]\n"
    }
    foreach name {out_cm i_out cmfb_first cmfb_last} {
        append text "trim_figure $name [format %.10e $p($name)]\n"
    }
    append text "trim_figure i_trim 2.5e-05\n"
    return $text
}

# a known draw comes back
set known [trimrun::evaluate [log_text]]
check "64 offsets in mV" {[llength [dict get $known offsets]] == 64 && [near [lindex [dict get $known offsets] 32] 1.5]}
check "code 0 from the sweep" {[near [lindex [dict get $known offsets] 0] [expr {1.5 - 22.4}]]}
check "g back" {[near [dict get $known g] 1.05]}
check "own offsets back" {[near [dict get $known own_zero_mv] 0.04] && [near [dict get $known own_plus_mv] 0.09]
    && [near [dict get $known own_minus_mv] -0.02]}
check "pair mean" {[near [dict get $known own_pair_mv] 0.035]}
check "reference in mV" {[near [dict get $known vref_mv] 1200.0]}
check "lsb" {[near [dict get $known lsb_mv] 0.7]}
check "rising polarity" {[dict get $known polarity] == 1}
check "unit current 100 nA" {[near [dict get $known i_unit_na] 100.0]}
check "gm1 from the unit current over the lsb" {[near [dict get $known gm1_trim_us] [expr {2e9 * 100e-9 / 0.7}] 1e-3]}
check "trim DAC supply in uA" {[near [dict get $known i_trim_ua] 25.0]}
check "output common mode in mV" {[near [dict get $known out_cm_mv] 1651.0]}
check "cmfb rose by 0.4 mV" {[near [dict get $known cmfb_moved_mv] 0.4]}
check "window drift 1 uV" {[near [dict get $known window_drift_mv] 0.001]}
check "hold settling 2 uV" {[near [dict get $known hold_settling_mv] 0.002]}
check "hold agrees with the sweep" {[near [dict get $known agreement_mv 24] 0.0] && [near [dict get $known agreement_mv 40] 0.0]}

# the hold less the sweep keeps its sign, and the worst code is the larger either way
set apart [trimrun::evaluate [log_text hold_24 [expr {1.5 - 5.6 + 0.003}] hold_40 [expr {1.5 + 5.6 - 0.001}]]]
check "agreement at code 24" {[near [dict get $apart agreement_mv 24] 0.003]}
check "agreement at code 40" {[near [dict get $apart agreement_mv 40] -0.001]}
check "worst agreement, larger first" {[near [dict get $apart agreement_worst_mv] 0.003]}
set apart [trimrun::evaluate [log_text hold_24 [expr {1.5 - 5.6 + 0.001}] hold_40 [expr {1.5 + 5.6 - 0.003}]]]
check "worst agreement, larger last" {[near [dict get $apart agreement_worst_mv] -0.003]}

# a falling sweep and a doubled unit current
set falling [trimrun::evaluate [log_text lsb -0.7 i_out 12.6e-6 cmfb_last 1.0996]]
check "falling polarity" {[dict get $falling polarity] == -1}
check "falling lsb is a magnitude" {[near [dict get $falling lsb_mv] 0.7]}
check "doubled unit current doubles gm1" {[near [dict get $falling gm1_trim_us] [expr {2e9 * 200e-9 / 0.7}] 1e-3]}
check "cmfb fell by 0.4 mV" {[near [dict get $falling cmfb_moved_mv] -0.4]}
check "falling sweep keeps the sweep's offset at code 63" {[near [lindex [dict get $falling offsets] 63] [expr {1.5 - 21.7}]]}

# unsettled, missing and garbled input fails
check "window still settling fails" {[fails {trimrun::evaluate [log_text drift 0.006]}]}
check "hold still settling fails" {[fails {trimrun::evaluate [log_text settle 0.006]}]}
check "g far from 1 fails" {[fails {trimrun::evaluate [log_text g 2.1]}]}
check "no output current fails" {[fails {trimrun::evaluate [log_text i_out 0.0]}]}
set text [log_text]
check "missing figure fails" {[fails {trimrun::evaluate [regsub -line {^trim_figure i_out .*$} $text ""]}]}
check "garbled figure fails" {[fails {trimrun::evaluate [regsub -line {^trim_figure cmfb_last .*$} $text "trim_figure cmfb_last 1.1x"]}]}
check "nan figure fails" {[fails {trimrun::evaluate [regsub -line {^trim_figure out_cm .*$} $text "trim_figure out_cm nan"]}]}
check "missing sweep code fails" {[fails {trimrun::evaluate [regsub -line {^trim_offset 40 .*$} $text ""]}]}
check "missing early reading fails" {[fails {trimrun::evaluate [regsub -line {^trim_early 40 .*$} $text ""]}]}
set last [lindex [dict get [ownoffset::plan] roles 24 hold] end]
check "missing hold reading fails" {[fails {trimrun::evaluate [regsub -line "^own_x1_$last = .*\$" $text ""]}]}
check "empty log fails" {[fails {trimrun::evaluate ""}]}

# value of a pwl source at time t, from the deck's text
proc pwl_at {deck name t} {
    if {![regexp "(?n)^$name \\S+ 0 pwl (\[^\n\]*(?:\n\\+ \[^\n\]*)*)" $deck -> body]} { error "no source $name" }
    set words [string map {"{vddd}" 1.2 "{vdd}" 3.3} [regsub -all {\n\+} $body " "]]
    set value 0.0
    foreach {time level} $words {
        if {$time <= $t} { set value $level }
    }
    return $value
}

# trim code that the six code sources give at time t
proc code_at {deck t} {
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set code [expr {2 * $code + ([pwl_at $deck vcode${bit}_src $t] > 0.6)}]
    }
    return $code
}

# the deck reads every planned cycle and every code
set deck [trimrun::deck header.spice cells.spice /project /run/cendel_int_metered.spice]
set plan [ownoffset::plan]
set count [llength [dict get $plan cycles]]
check "deck prints every reading" {[regexp -all -line {^print own_x1_} $deck] == [llength [ownoffset::read_cycles $plan]]}
check "deck prints the reference" {[regexp -line {^print own_vref$} $deck]}
check "deck includes the metered integrator" {[string first ".include /run/cendel_int_metered.spice" $deck] >= 0}
check "deck includes the clock generator" {[string first "/project/cells/cendel_clkgen.spice" $deck] >= 0}
check "deck leaves out a clock generator that the netlist has" {[string first "cendel_clkgen.spice" [trimrun::deck header.spice cells.spice /project /run/int.spice 0]] < 0}
check "deck reads 64 offsets" {[regexp -all -line {^echo "trim_offset \d+ } $deck] == 64}
check "CLKA runs the plan's cycles, then stops" {[regexp -line "^vclka_src clka_s 0 pulse 0 \\{vdd\\} \\S+ 2n 2n \\S+ \\S+ $count\$" $deck]}
check "CLKA has its pad load" {[regexp -line {^cpin_clka clka 0 1p$} $deck]}
check "vdda decoupled on the board" {[regexp -line {^cdda vdda 0 100n$} $deck]}
set clean 1
for {set code 0} {$code < 64} {incr code} {
    if {[code_at $deck [expr {[trimrun::window_end $code] - 60e-9}]] != $code} { set clean 0 }
}
check "code k in window k" {$clean}
set clean 1
dict for {code role} [dict get $plan roles] {
    foreach n [dict get $role hold] {
        if {[code_at $deck [expr {[ownoffset::edge $n] + $ownoffset::read_at}]] != $code} { set clean 0 }
        if {[pwl_at $deck vir_src [expr {[ownoffset::edge $n] + $ownoffset::read_at}]] < 3.0} { set clean 0 }
    }
}
check "plan's code and int_rst in the holds" {$clean}
check "int_rst held in the sweep" {[pwl_at $deck vir_src [trimrun::window_end 0]] > 3.0
    && [pwl_at $deck virb_src [trimrun::window_end 63]] == 0}
check "int_rst released in a level-0 window" {[pwl_at $deck vir_src [ownoffset::edge [lindex [dict get $plan roles 40 window] 0]]] == 0}
check "sweep starts after the last clocked cycle" {[trimrun::code_time 0] > [ownoffset::edge $count]}
check "last window ends inside the run" {[regexp -line {^tran 1n (\S+) } $deck -> stop] && $stop > [trimrun::window_end 63]}

# the integrator gets its meters, and a changed integrator fails
set metered [trimrun::metered_integrator [file join [file dirname [info script]] ..]]
check "meters on the trim DAC" {[regexp -line {^vmeterp dacp trim1n 0$} $metered] && [regexp -line {^vmetern dacn trim1p 0$} $metered]}
check "renamed subcircuit" {[regexp -line {^\.subckt cendel_int_metered } $metered] && [regexp -line {^\.ends cendel_int_metered$} $metered]}
set root [file join [pwd] build tests trimrun]
file mkdir [file join $root cells top]
set f [open [file join $root cells top cendel_int.spice] w]
puts $f [regsub -line {^xtrim .*$} [string map {cendel_int_metered cendel_int} $metered] "xtrim a b c"]
close $f
check "integrator without the trim DAC line fails" {[fails {trimrun::metered_integrator $root}]}
check "missing integrator fails" {[fails {trimrun::metered_integrator [file join $root none]}]}

report
