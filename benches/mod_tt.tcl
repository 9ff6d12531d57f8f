# cendel whole circuit at tt, bypass at code 32, 0.3 V DC in
source [file join [file dirname [info script]] lib wholechip.tcl]

set root [pwd]
cd [ngspice::env SIGNOFF_DIR]

# conversion window: a sinc2 of M = 96 over 191 symbols from the reset state
set m 96
set vref_mv 1200.0
set first [expr {int([wholechip::release_cycle]) + 4}]
set stop [wholechip::edge [expr {$first + 2 * $m + 2}]]
set probes {v(qh) v(ql) v(intrst) i(vdda_src) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)}

puts "mod_tt: 0.3 V DC, code 32, corner [ngspice::env SIGNOFF_CORNER]"
wholechip::run [wholechip::deck "cendel mod_tt" $root 0.3 1 32 "" $stop $probes]
set rows [measure::read_wrdata out.txt [llength $probes]]

# start at the first falling clock edge after int_rst falls
set start -1
for {set n [expr {$first - 4}]} {$n < $first + 10} {incr n} {
    set t [expr {[wholechip::edge $n] + $wholechip::period / 2.0}]
    if {[measure::at $rows 3 $t] < $wholechip::threshold} { set start $n; break }
}
if {$start < 0} { error "int_rst never fell after reset release" }
puts "int_rst low from cycle $start"

# code read back from the trim pins in the conversion window
set volts {}
foreach col {5 6 7 8 9 10} { lappend volts [measure::at $rows $col [wholechip::edge [expr {$start + 1}]]] }
set code [measure::code $volts $wholechip::threshold]

set symbols [wholechip::symbols $rows 1 2 $start [expr {2 * $m - 1}]]
set count [measure::sinc2_count $symbols $m]
set value_mv [measure::sinc2_mv $count $m $vref_mv]

# supply current over the same window, time weighted
set t0 [wholechip::edge $start]
set t1 [wholechip::edge [expr {$start + 2 * $m - 1}]]
set charge 0.0
set previous {}
foreach row $rows {
    set t [lindex $row 0]
    if {$t < $t0 || $t > $t1} continue
    if {$previous ne {}} {
        set charge [expr {$charge + 0.5 * ([lindex $row 4] + [lindex $previous 4]) * ($t - [lindex $previous 0])}]
    }
    set previous $row
}
set iavdd_ua [expr {-1e6 * $charge / ($t1 - $t0)}]

puts "code_read = $code"
puts "sinc2_count = $count"
puts "dc_value_mv = [format %.4f $value_mv]"
puts "dc_error_mv = [format %.4f [expr {abs($value_mv - 300.0)}]]"
puts "iavdd_ua = [format %.2f $iavdd_ua]"
