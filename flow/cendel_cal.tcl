# cendel_cal through the stock OpenROAD flow

namespace eval flow {
    variable corners {
        slow {sg13g2_stdcell_slow_1p08V_125C.lib 1.11}
        fast {sg13g2_stdcell_fast_1p32V_m40C.lib 0.89}
    }
    variable number {-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

# read the one line "NAME = NUMBER"
proc flow::figure {text name} {
    variable number
    set found [regexp -all -inline -line "^[string map {. \\.} $name] = ($number)\$" $text]
    set lines [regexp -all -line "^[string map {. \\.} $name] = " $text]
    if {$lines == 0} { error "no $name" }
    if {$lines > 1} { error "$name is printed $lines times" }
    if {![llength $found]} { error "$name is not a number" }
    return [lindex $found 1]
}

# take the router's last violation count
proc flow::route_violations {text} {
    set found [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $text]
    if {![llength $found]} { error "the detailed route log has no violation count" }
    return [lindex $found end]
}

# count the entries of the router's DRC report
proc flow::drc_entries {text} {
    set entries 0
    set placed 1
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            if {!$placed} { error "DRC entry $entries has no bbox" }
            incr entries
            set placed 0
        } elseif {$entries && [regexp {^\s+(srcs|comment):} $line]} {
        } elseif {$entries && [regexp {^\s+bbox = \(.*\) - \(.*\) on Layer \S+$} $line]} {
            set placed 1
        } else {
            error "unreadable line in the DRC report: $line"
        }
    }
    if {!$placed} { error "DRC entry $entries has no bbox" }
    return $entries
}

# read the antenna checker's net count
proc flow::antenna_nets {text} {
    set found [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $text]
    if {[llength $found] != 2} { error "expected one antenna net count, found [expr {[llength $found] / 2}]" }
    return [lindex $found 1]
}

# read one corner's timing session
proc flow::corner_figures {text corner} {
    if {![regexp -line "^corner $corner\$" $text]} { error "the $corner session did not finish" }
    return [dict create \
        unrouted_nets [figure $text unrouted_nets] \
        antenna_nets [antenna_nets $text] \
        setup_slack_ns [figure $text setup_slack_ns] \
        hold_slack_ns [figure $text hold_slack_ns]]
}

# combine the route reports and the corner sessions
proc flow::summary {route_log drc_report sessions} {
    set routed [route_violations $route_log]
    set entries [drc_entries $drc_report]
    if {$routed != $entries} { error "the route log counts $routed violations and its DRC report $entries" }
    if {![dict size $sessions]} { error "no corner was timed" }

    set unrouted 0
    set antenna 0
    set setup {}
    set hold {}
    dict for {corner text} $sessions {
        set figures [corner_figures $text $corner]
        set unrouted [expr {max($unrouted, [dict get $figures unrouted_nets])}]
        set antenna [expr {max($antenna, [dict get $figures antenna_nets])}]
        lappend setup [list [dict get $figures setup_slack_ns] $corner]
        lappend hold [list [dict get $figures hold_slack_ns] $corner]
    }
    lassign [lindex [lsort -real -index 0 $setup] 0] setup_worst setup_corner
    lassign [lindex [lsort -real -index 0 $hold] 0] hold_worst hold_corner
    return [dict create drc $entries unrouted $unrouted antenna $antenna \
        violations [expr {$entries + $unrouted + $antenna}] \
        setup_slack_ns $setup_worst setup_corner $setup_corner \
        hold_slack_ns $hold_worst hold_corner $hold_corner]
}

# read cell count and area from the final report, fill excluded
proc flow::cell_usage {text} {
    variable number
    if {![regexp -line "^\\s+Total\\s+(\\d+)\\s+($number)\$" $text -> total total_area]} {
        error "the final report has no cell total"
    }
    set fill 0
    set fill_area 0
    regexp -line "^\\s+Fill cell\\s+(\\d+)\\s+($number)\$" $text -> fill fill_area
    if {![regexp -line "^Design area ($number) um\\^2 " $text -> area]} {
        error "the final report has no design area"
    }
    return [dict create cells [expr {$total - $fill}] area_um2 $area]
}

proc flow::read_file {path} {
    if {![file isfile $path]} { error "$path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# run the stock flow and judge what it routed
proc flow::main {} {
    variable corners
    set root [pwd]
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    set out [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ? $::env(SIGNOFF_DIR) : "build/flow"}]
    set out [file normalize $out]
    set work $out/orfs
    file delete -force $work
    file mkdir $work
    set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
    set results $work/results/ihp-sg13g2/cendel_cal/base
    set logs $work/logs/ihp-sg13g2/cendel_cal/base
    set reports $work/reports/ihp-sg13g2/cendel_cal/base
    set start [clock seconds]

    # run the flow from synthesis to the final report
    puts "running the flow in $work"
    set ::env(QT_QPA_PLATFORM) offscreen
    set log [open $out/flow.log w]
    set pipe [open |[list make -C $work -f $::env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2 finish 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
            puts "  [expr {[clock seconds] - $start}] s: $stage"
            flush stdout
        }
    }
    close $log
    if {[catch {close $pipe}]} { error "the flow failed, see $out/flow.log" }

    # time each corner in its own session
    set sessions {}
    dict for {corner setting} $corners {
        lassign $setting lib scale
        puts "timing the routed block at $corner"
        set ::env(ROUTED_ODB) $results/6_final.odb
        set ::env(CORNER) $corner
        set ::env(CORNER_LIB) $platform/lib/$lib
        set ::env(CENDEL_SDC) $root/flow/cendel_cal.sdc
        set ::env(RCX_RULES) $platform/rcx_patterns.rules
        set ::env(RC_SCALE) $scale
        set ::env(SPEF_OUT) $out/$corner.spef
        if {[catch {exec openroad -threads 1 -no_splash -exit $root/flow/routed_timing.tcl >& $out/$corner.log}]} {
            error "the $corner session failed, see $out/$corner.log"
        }
        dict set sessions $corner [read_file $out/$corner.log]
    }

    # draw the routed block
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    puts [exec $python $root/flow/routed_png.py $results/6_final.gds $out/cendel_cal_routed.png 700 2>@1]

    # print the counts and the worst slacks
    set summary [summary [read_file $logs/5_2_route.log] [read_file $reports/5_route_drc.rpt] $sessions]
    set usage [cell_usage [read_file $logs/6_report.log]]
    puts "[dict get $usage cells] cells without fill, [dict get $usage area_um2] um^2"
    puts "DRC [dict get $summary drc], unrouted nets [dict get $summary unrouted], antenna nets [dict get $summary antenna]"
    puts "worst setup at [dict get $summary setup_corner], worst hold at [dict get $summary hold_corner]"
    puts "flow and timing took [expr {[clock seconds] - $start}] s"
    puts "violations = [dict get $summary violations]"
    puts "setup_slack_ns = [dict get $summary setup_slack_ns]"
    puts "hold_slack_ns = [dict get $summary hold_slack_ns]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
