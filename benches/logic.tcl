# cendel calibration logic bench
source [file join [file dirname [info script]] lib calloop.tcl]

namespace eval logic {
    variable lsb_mv 0.70
    variable review_lsb_mv 0.72
    variable sinc_mv 0.25
    variable far_mv 10.0
    variable full_step_mv 0.1
    variable fine_step_uv 4
    variable fine_span_mv 1.2
    variable cycles_limit 1024
    variable misses_file [file join tests cases logic_misses.txt]
    variable sweeps {full fine32 fine16 fine48}
}

# name a sweep point by its offset at code 32
proc logic::point {group o32_mv digits} {
    return [format "%s/%+.${digits}f" $group $o32_mv]
}

# list every case as one line for the testbench: kind, name and four numbers
proc logic::cases {fine_step_uv} {
    variable lsb_mv
    variable review_lsb_mv
    variable sinc_mv
    variable far_mv
    variable full_step_mv
    variable fine_span_mv
    if {![string is integer -strict $fine_step_uv] || $fine_step_uv < 1} {
        error "the fine step must be a whole number of microvolts, got $fine_step_uv"
    }
    set bound [expr {$lsb_mv / 2.0 + $sinc_mv}]
    set lines {}

    # early wrong decisions that the last step must repair
    foreach lsb [list $review_lsb_mv $lsb_mv] {
        set tag [format %03d [expr {round(100 * $lsb)}]]
        foreach {label o32} {high 12.455 low 1.05} {
            lappend lines [list near r4/${label}_$tag $o32 $lsb 1 [expr {$lsb / 2.0 + $sinc_mv}]]
        }
    }

    # whole trim range, half a code past each end
    set low [expr {-31.5 * $lsb_mv}]
    set high [expr {32.5 * $lsb_mv}]
    set count [expr {int(floor(($high - $low) / $full_step_mv + 1e-9))}]
    set first [expr {ceil($low / $full_step_mv - 1e-9) * $full_step_mv}]
    for {set i 0} {$i <= $count} {incr i} {
        set o32 [expr {$first + $i * $full_step_mv}]
        if {$o32 > $high + 1e-9} break
        lappend lines [list near [point full $o32 1] $o32 $lsb_mv 1 $bound]
    }

    # around the trial codes of steps 1 and 2, in whole microvolts
    set span [expr {round(1000 * $fine_span_mv)}]
    foreach {group code} {fine32 32 fine16 16 fine48 48} {
        set centre [expr {round(1000 * $lsb_mv * (32 - $code))}]
        for {set uv [expr {-$span}]} {$uv <= $span} {incr uv $fine_step_uv} {
            set o32 [expr {($centre + $uv) / 1000.0}]
            lappend lines [list near [point $group $o32 3] $o32 $lsb_mv 1 $bound]
        }
    }

    # reversed trim polarity
    foreach o32 {-15.0 -3.0 -0.5 0.0 0.5 3.0 15.0} {
        lappend lines [list far [point reversed $o32 1] $o32 $lsb_mv -1 $far_mv]
    }

    # bypass: a walking one, alternating bits and both rails
    foreach value {1 2 4 8 16 32 42 21 0 63} {
        lappend lines [list bypass bypass/[format %06b $value] $value 0 0 0]
    }

    # reset in steps 2, 3, 4 and 6
    foreach {step cycle o32} {2 120 10.0 3 300 -7.3 4 500 12.455 6 900 4.2} {
        lappend lines [list reset reset/step$step $o32 $lsb_mv 1 $cycle]
    }
    return $lines
}

proc logic::write_cases {path lines} {
    set f [open $path w]
    foreach line $lines { puts $f [join $line] }
    close $f
}

# read the list of known misses: a case name and its reason on each line
proc logic::read_misses {path names} {
    set misses [dict create]
    if {![file exists $path]} { return $misses }
    set f [open $path]
    set number 0
    while {[gets $f line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $f
            error "$path line $number: a listed miss needs a case and a reason"
        }
        if {$name ni $names} {
            close $f
            error "$path line $number: no case $name"
        }
        dict set misses $name $reason
    }
    close $f
    return $misses
}

proc logic::number {what value} {
    if {![string is double -strict $value] || $value != $value} { error "garbled $what: $value" }
    return $value
}

# Tally the testbench's check lines. Every case must report, and any line that is not a known
# model line, a check or the closing count is an error.
proc logic::tally {log names misses} {
    set known [dict create]
    foreach name $names { dict set known $name 0 }
    set checks 0
    set failures 0
    set failed_lines {}
    set listed_lines {}
    set failed_cases [dict create]
    set groups [dict create]
    set worst_cycles ""
    set worst_case ""
    set closing ""
    set done 0
    foreach line [split $log \n] {
        set line [string trimright $line]
        if {$line eq ""} continue
        if {[regexp {^(model|tb) error} $line]} { error $line }
        if {$line eq "model done"} {
            set done 1
            continue
        }
        if {[regexp {^model (params|mode|note:|input-referred|x1_max_v|x2_max_v) } $line]} continue
        if {[regexp {: \$finish called at \d+ \(1ps\)$} $line]} continue
        if {[regexp {^tb cases (\S+)$} $line -> closing]} continue
        if {![regexp {^(pass|FAIL) (\S+) (\S+) (.*)$} $line -> status name check rest]} {
            error "unparsed line: $line"
        }
        if {![dict exists $known $name]} { error "check of an unknown case: $line" }
        set figures [split $rest " "]
        if {[llength $figures] % 2 != 0} { error "garbled figures: $line" }
        foreach {key value} $figures {
            if {![regexp {^[a-z_0-9]+$} $key] || ![string is double -strict $value]} {
                error "garbled figures: $line"
            }
        }
        set figures [dict create {*}$figures]
        dict incr known $name
        incr checks

        # keep listed cases out of the failures while they fail
        if {$status eq "FAIL"} {
            dict set failed_cases $name 1
            if {[dict exists $misses $name]} {
                lappend listed_lines $line
            } else {
                incr failures
                lappend failed_lines $line
            }
        }

        # keep the worst figures of each group
        set group [lindex [split $name /] 0]
        dict update groups $group stats {
            dict incr stats checks
            if {$status eq "FAIL"} { dict incr stats failed }
            if {[dict exists $figures residual_mv] && $check ne "far"} {
                set residual [number residual_mv [dict get $figures residual_mv]]
                if {![dict exists $stats worst] || $residual > [dict get $stats worst]} {
                    dict set stats worst $residual
                    dict set stats worst_case $name
                }
            }
            if {$check eq "far"} {
                set residual [number residual_mv [dict get $figures residual_mv]]
                if {![dict exists $stats least] || $residual < [dict get $stats least]} {
                    dict set stats least $residual
                    dict set stats least_case $name
                }
            }
        }
        if {$check in {cal far restart}} {
            set cycles [number cycles [dict get $figures cycles]]
            if {$worst_cycles eq "" || $cycles > $worst_cycles} {
                set worst_cycles $cycles
                set worst_case $name
            }
        }
    }
    if {!$done} { error "the model did not finish" }
    if {$closing eq ""} { error "the testbench printed no case count" }
    if {![string is integer -strict $closing]} { error "garbled case count: $closing" }
    if {$closing != [llength $names]} {
        error "the testbench ran $closing cases of [llength $names]"
    }
    dict for {name seen} $known {
        if {$seen == 0} { error "case $name reported no check" }
    }

    # a listed case that passes fails, so that the list stays true
    set passing_listed {}
    dict for {name reason} $misses {
        if {![dict exists $failed_cases $name]} {
            incr failures
            lappend passing_listed $name
        }
    }
    return [dict create checks $checks failures $failures failed_lines $failed_lines \
                listed_lines $listed_lines passing_listed $passing_listed groups $groups \
                worst_cycles $worst_cycles worst_cycles_case $worst_case]
}

# read the reset test's count of output bits ever unknown
proc logic::unknown {log} {
    set count ""
    set phases 0
    set done 0
    foreach line [split $log \n] {
        set line [string trimright $line]
        if {$line eq ""} continue
        if {[regexp {^reset_tb (\S+) unknown_bits (\S+) mask ([01]{11})$} $line -> phase bits mask]} {
            if {![string is integer -strict $bits] || $bits < 0 || $bits > 11} { error "garbled line: $line" }
            incr phases
        } elseif {[regexp {^reset_tb unknown_outputs (\S+) mask ([01]{11})$} $line -> count mask]} {
            if {![string is integer -strict $count] || $count < 0 || $count > 11} { error "garbled line: $line" }
        } elseif {$line eq "reset_tb done"} {
            set done 1
        } elseif {![regexp {: \$finish called at \d+ \(1ps\)$} $line]} {
            error "unparsed line: $line"
        }
    }
    if {!$done} { error "the reset test did not finish" }
    if {$phases == 0} { error "the reset test watched no phase" }
    if {$count eq ""} { error "the reset test printed no count" }
    return $count
}

proc logic::compile {output sources} {
    foreach source $sources {
        if {![file exists $source]} { error "missing $source" }
    }
    puts "logic: compiling $output"
    if {[catch {exec iverilog -g2012 -o $output {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
}

# run the testbench, keep its log and show each group as it starts, with the single cases and failures
proc logic::run_bench {vvp params cases_path} {
    variable sweeps
    set pipe [open |[list vvp -n $vvp +params=$params +mode=bench +cases=$cases_path 2>@1] r]
    set log [open logic.log w]
    set text ""
    set group ""
    while {[gets $pipe line] >= 0} {
        puts $log $line
        append text $line \n
        if {[regexp {^(pass|FAIL) (\S+)} $line -> status name]} {
            set here [lindex [split $name /] 0]
            if {$here ne $group} {
                set group $here
                puts "logic: running $group"
            }
            if {$status eq "FAIL" || $group ni $sweeps} { puts "logic: $line" }
        } elseif {![string match "model *" $line] && ![string match {*$finish called at*} $line]} {
            puts "logic: $line"
        }
    }
    close $log
    if {[catch {close $pipe} message]} { error "the testbench failed: $message" }
    return $text
}

proc logic::seconds {started} {
    return [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
}

proc logic::main {argv} {
    variable fine_step_uv
    variable cycles_limit
    variable misses_file
    set started [clock milliseconds]
    set root [pwd]
    set step $fine_step_uv
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--fine-uv"} {
        set step [lindex $argv 1]
    } elseif {[llength $argv] != 0} {
        error "usage: tclsh benches/logic.tcl ?--fine-uv N?"
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic]
    }
    file mkdir $work

    # cases, known misses and the ideal loop
    set lines [cases $step]
    set names {}
    foreach line $lines { lappend names [lindex $line 1] }
    if {[llength [lsort -unique $names]] != [llength $names]} { error "two cases share a name" }
    set misses [read_misses [file join $root $misses_file] $names]
    cd $work
    write_cases cases.txt $lines
    set zeros [lrepeat 64 0.0]
    calloop::write_input loop.params 1.0 1200.0 0 0 0 $zeros
    puts "logic: [llength $lines] cases, fine sweeps in $step uV steps, [dict size $misses] listed misses, in $work"

    # the logic on the model's loop
    set rtl [file join $root rtl cendel_cal.sv]
    compile logic.vvp [list $rtl [file join $root model cendel_mod.sv] [file join $root benches cendel_cal_tb.sv]]
    set bench_started [clock milliseconds]
    set log [run_bench logic.vvp loop.params cases.txt]
    puts "logic: testbench took [seconds $bench_started] s"
    set result [tally $log $names $misses]

    # reset test
    compile reset.vvp [list $rtl [file join $root benches cendel_cal_reset_tb.sv]]
    if {[catch {exec vvp -n reset.vvp 2>@1} reset_log]} { error "the reset test failed: $reset_log" }
    set f [open reset.log w]
    puts $f $reset_log
    close $f
    foreach line [split $reset_log \n] {
        if {[string match "reset_tb *" $line]} { puts "logic: $line" }
    }
    set unknown [unknown $reset_log]

    # summary by group
    dict for {group stats} [dict get $result groups] {
        set text "logic: $group, [dict get $stats checks] checks"
        if {[dict exists $stats failed]} { append text ", [dict get $stats failed] failed" }
        if {[dict exists $stats worst]} {
            append text ", worst residual [format %.4f [dict get $stats worst]] mV at [dict get $stats worst_case]"
        }
        if {[dict exists $stats least]} {
            append text ", least residual [format %.3f [dict get $stats least]] mV at [dict get $stats least_case]"
        }
        puts $text
    }
    puts "logic: worst cycles to cal_done [dict get $result worst_cycles] at [dict get $result worst_cycles_case],\
          limit $cycles_limit"
    foreach line [dict get $result listed_lines] {
        set name [lindex $line 1]
        puts "logic: listed miss $line ([dict get $misses $name])"
    }
    foreach name [dict get $result passing_listed] {
        puts "logic: FAIL listed case $name passes; take it off [file tail $misses_file]"
    }
    foreach line [dict get $result failed_lines] { puts "logic: $line" }
    puts "logic: took [seconds $started] s"

    puts "failures = [dict get $result failures]"
    puts "checks = [dict get $result checks]"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $argv} message]} {
        puts "logic: $message"
        exit 1
    }
}
