# cendel minimum reset time
source [file join [file dirname [info script]] lib wholechip.tcl]

set root [pwd]
cd [ngspice::env SIGNOFF_DIR]

# The logic stays in reset for the whole run, inputs shorted by cal_short.
set cycles 60
set wholechip::release_time 1.0
set probes {v(xcore.vcm) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n) v(xcore.ib_ota1)}
puts "trst: whole circuit held in reset for $cycles cycles, corner [ngspice::env SIGNOFF_CORNER]"
wholechip::run [wholechip::deck "cendel trst" $root 0.0 0 32 "" [wholechip::edge $cycles] $probes]
set rows [measure::read_wrdata out.txt [llength $probes]]

# each quantity at the end of phase 1 of every cycle
proc series {rows script} {
    set values {}
    for {set n 0} {$n < $::cycles} {incr n} {
        set t [expr {[wholechip::edge $n] + $wholechip::period / 2.0 - 6e-9}]
        set column {}
        for {set col 1} {$col <= 6} {incr col} { lappend column [measure::at $rows $col $t] }
        lassign $column vcm x1p x1n x2p x2n bias
        lappend values [expr $script]
    }
    return $values
}

# Bands: VCM and the bias gate within 1 mV, each integrator's common mode within 5 mV, and
# x1, which reads the offset in reset, within 0.05 mV of its value at the end.
set quantities {
    vcm      {1e3 * $vcm}                   1.0
    bias     {1e3 * $bias}                  1.0
    x1_cm    {500.0 * ($x1p + $x1n)}        5.0
    x2_cm    {500.0 * ($x2p + $x2n)}        5.0
    x1_diff  {1e3 * ($x1p - $x1n)}          0.05
}
set worst 0
foreach {name script band} $quantities {
    set values [series $rows $script]
    set cycle [measure::settled_index $values $band]
    if {$cycle < 0} { error "$name still moving at the end of the run" }
    puts "$name settled within $band mV from cycle $cycle, final [format %.3f [lindex $values end]] mV"
    if {$cycle > $worst} { set worst $cycle }
}

# count from the supplies and the reference's common mode within 1%
set t_settled [expr {[wholechip::edge $worst] + $wholechip::period / 2.0}]
set t_rst [expr {($t_settled - $wholechip::supplies_settled) / $wholechip::period}]
puts "settled_cycles = [format %.2f $t_rst]"
puts "t_rst_cycles = $wholechip::t_rst"
puts "t_rst_margin = [format %.2f [expr {$wholechip::t_rst / $t_rst}]]"
