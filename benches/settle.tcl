# cendel first integrator settling at both ends of the input common-mode range
source [file join [file dirname [info script]] lib settledeck.tcl]

set root [pwd]
set header [ngspice::env SIGNOFF_HEADER]
set netlist [ngspice::env SIGNOFF_NETLIST]
cd [ngspice::env SIGNOFF_DIR]
puts "settle: corner [ngspice::env SIGNOFF_CORNER]"

# start one ngspice run for each common mode, side by side
set pipes [dict create]
foreach cm $settle::common_modes {
    file mkdir cm$cm
    set f [open [file join cm$cm run.sp] w]
    puts $f [settle::deck $header $netlist $root $cm]
    close $f
    puts "settle: running ngspice in [file join [pwd] cm$cm]"
    dict set pipes $cm [open |[list sh -c "cd cm$cm && exec ngspice -b run.sp > run.log 2>&1"] r]
}

# wait for both, then check their logs
set failures {}
dict for {cm pipe} $pipes {
    read $pipe
    if {[catch {close $pipe} message]} { lappend failures "ngspice failed at $cm V: $message" }
}
set runs [dict create]
foreach cm $settle::common_modes {
    set f [open [file join cm$cm run.log]]
    set log [read $f]
    close $f
    if {[catch {ngspice::check $log} message]} { lappend failures "$cm V: $message"; continue }
    dict set runs $cm [settle::figures $log]
}
if {[llength $failures] > 0} { error [join $failures \n] }

dict for {cm found} $runs {
    set suffix [format %.0fm [expr {1e3 * $cm}]]
    dict for {name value} $found { puts "${name}_at_cm$suffix = $value" }
}
lassign [settle::worst $runs] cm found
puts "settle: slower at the input common mode $cm V"
puts "t_settle_ns = [dict get $found t_settle_ns]"
