# cendel bench plumbing: the corner environment and one ngspice run

namespace eval ngspice {}

# corner environment; a missing variable is an error
proc ngspice::env {name} {
    if {![info exists ::env($name)]} { error "$name is not set: run this bench through signoff" }
    return $::env($name)
}

# write run.sp in the current folder, run ngspice on it and return its log; a non-zero exit,
# an error, a fatal message, an aborted run, a failed measurement or a step-size stop is an error
proc ngspice::run {deck_text} {
    set f [open run.sp w]
    puts $f $deck_text
    close $f
    puts "running ngspice on [pwd]/run.sp"
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    set f [open run.log]
    set log [read $f]
    close $f
    if {$status} { error "ngspice failed: $message" }
    return [check $log]
}

# return a log unless it holds an error, a fatal message, an aborted run, a failed measurement
# or a step-size stop
proc ngspice::check {log} {
    if {[regexp -line {^.*(Error|error:|Fatal|aborted|Timestep too small|failed).*$} $log line]} {
        error "ngspice reported: $line"
    }
    return $log
}

# the reference as a board drives it: each pin through 10 ohm and 5 nH, 100 nF across the pins
# off chip, both ramping from zero over the given time
proc ngspice::board_reference {ramp} {
    return "vrefp_src refp_s 0 pwl 0 0 $ramp 2.25
rrefp refp_s refp_b 10
lrefp refp_b refp 5n
vrefn_src refn_s 0 pwl 0 0 $ramp 1.05
rrefn refn_s refn_b 10
lrefn refn_b refn 5n
cref refp_b refn_b 100n"
}
