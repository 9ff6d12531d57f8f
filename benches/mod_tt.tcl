# cendel whole circuit in bypass, 0.3 V DC in
source [file join [file dirname [info script]] lib wholechip.tcl]

set root [pwd]
cd [ngspice::env SIGNOFF_DIR]

# Take the bypass code from CENDEL_CODE, which make cal sets; sign-off runs leave it at 32.
set trim_code 32
if {[info exists ::env(CENDEL_CODE)] && $::env(CENDEL_CODE) ne ""} {
    set trim_code $::env(CENDEL_CODE)
    if {![string is integer -strict $trim_code] || $trim_code < 0 || $trim_code > 63} {
        error "CENDEL_CODE must be a whole number from 0 to 63, got '$trim_code'"
    }
}

# conversion window: a sinc2 of M = 96 over 191 symbols from the reset state
set m 96
set vref_mv 1200.0
set first [expr {int([wholechip::release_cycle]) + 4}]
set stop [wholechip::edge [expr {$first + 2 * $m + 2}]]
set probes {v(qh) v(ql) v(intrst) i(vdda_src) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)}

# Measure the model's parameters at this corner in a child process beside the whole circuit,
# with the model bench's own block simulations.
file mkdir model
set model_dir [file join [pwd] model]
set signoff_dir $::env(SIGNOFF_DIR)
set ::env(SIGNOFF_DIR) $model_dir
set params_pipe [open |[list sh -c "cd '$root' && exec tclsh benches/model.tcl params > '[file join $model_dir params.log]' 2>&1"] r]
set ::env(SIGNOFF_DIR) $signoff_dir
puts "mod_tt: the model's parameters are being measured in $model_dir"

puts "mod_tt: 0.3 V DC, code $trim_code, corner [ngspice::env SIGNOFF_CORNER]"
wholechip::run [wholechip::deck "cendel mod_tt" $root 0.3 1 $trim_code "" $stop $probes]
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
if {$code != $trim_code} { error "the trim pins read code $code, not the bypass code $trim_code" }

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

# run the model from the same reset state, code and input
read $params_pipe
if {[catch {close $params_pipe} message]} {
    error "the model's parameter run failed ($message); see [file join $model_dir params.log]"
}
set params [file join $model_dir params.txt]
if {![file exists $params]} { error "the parameter run wrote no $params" }
set sources [list [file join $root rtl cendel_cal.sv] [file join $root model cendel_mod.sv]]
if {[catch {exec iverilog -g2012 -o [file join $model_dir cendel_mod.vvp] {*}$sources 2>@1} message]} {
    error "iverilog failed: $message"
}
set release_ns [expr {1e9 * ($wholechip::release_time - $wholechip::clock_start)}]
set record [file join $model_dir dc.txt]
if {[catch {exec vvp -n [file join $model_dir cendel_mod.vvp] +params=$params +mode=dc +code=$trim_code +vin=0.3 \
                +release_ns=$release_ns +cycles=[expr {$first + 2 * $m + 2}] +out=$record +seed=1 2>@1} log]} {
    error "the model failed: $log"
}
if {[regexp -line {^model error.*$} $log line]} { error $line }
lassign [measure::model_window [measure::read_model_cycles $record] [expr {2 * $m - 1}]] model_start model_symbols
set model_mv [measure::sinc2_mv [measure::sinc2_count $model_symbols $m] $m $vref_mv]
puts "mod_tt: the model's int_rst is low from cycle $model_start, the transistors' from cycle $start"

puts "model_dc_value_mv = [format %.4f $model_mv]"
puts "agree_mv = [format %.4f [expr {abs($model_mv - $value_mv)}]]"
