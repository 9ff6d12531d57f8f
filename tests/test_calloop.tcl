# cendel calibration loop model tests
source [file join [file dirname [info script]] .. benches lib calloop.tcl]
source [file join [file dirname [info script]] harness.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests calloop]
file mkdir $work
cd $work

# offset(code) = base + lsb * (code - 32), in mV
proc table {base lsb} {
    set offsets {}
    for {set code 0} {$code < 64} {incr code} {
        lappend offsets [expr {$base + $lsb * ($code - 32)}]
    }
    return $offsets
}

# run the model on one case and return its parsed result
proc model {name g own_zero own_plus own_minus offsets} {
    global root
    puts "case $name"
    calloop::write_input $name.in $g 1200.0 $own_zero $own_plus $own_minus $offsets
    return [calloop::parse [calloop::run $root $name.in]]
}

# linear table, 10 mV at code 32 and 0.7 mV a code: code 18 reads 0.2 mV
set linear [table 10.0 0.7]
set result [model linear 1.0 0 0 0 $linear]
check "linear table chooses code 18" {[dict get $result code] == 18}
check "linear table residual under 0.7 mV" {[calloop::residual_mv $linear [dict get $result code]] < 0.7}
check "cal_done 994.75 cycles after release" {[dict get $result cycles] == 994.75}
check "cal_done within 1024 cycles" {[dict get $result cycles] <= 1024}
set total [calloop::total_mv 1.0 [lindex $linear [dict get $result code]] 0 0 0 \
               [dict get $result plus] [dict get $result zero] [dict get $result minus]]
check "linear table total equals the offset" {abs($total - 0.2) < 1e-9}
check "outer levels used evenly at a small offset" {abs([dict get $result plus] - [dict get $result minus]) < 10}

# early wrong decisions that the last step must repair, lsb 0.72 mV
set r4_high [table 12.455 0.72]
set result [model r4_high 1.0 0 0 0 $r4_high]
check "12.455 mV at code 32 chooses code 15" {[dict get $result code] == 15}
check "12.455 mV residual within L/2 and the last bound" {[calloop::residual_mv $r4_high [dict get $result code]] < 0.61}
set r4_low [table 1.05 0.72]
set result [model r4_low 1.0 0 0 0 $r4_low]
check "1.05 mV at code 32 chooses code 31" {[dict get $result code] == 31}
check "1.05 mV residual within L/2 and the last bound" {[calloop::residual_mv $r4_low [dict get $result code]] < 0.61}

# a reversed table drives the search to the wrong end
set reversed [table 10.0 -0.7]
set result [model reversed 1.0 0 0 0 $reversed]
check "reversed table ends at code 0" {[dict get $result code] == 0}
check "reversed table residual far off" {[calloop::residual_mv $reversed [dict get $result code]] > 30.0}

# own offsets of -0.7 mV at every level move the choice one code up
set result [model own 1.0 -0.7 -0.7 -0.7 $linear]
check "own offset moves the code to 19" {[dict get $result code] == 19}
set total [calloop::total_mv 1.0 [lindex $linear [dict get $result code]] -0.7 -0.7 -0.7 \
               [dict get $result plus] [dict get $result zero] [dict get $result minus]]
check "own offset total 0.2 mV" {abs($total - 0.2) < 1e-9}

# g halves the amplifier's share: 0.5 o - 0.7 is least at code 20
set result [model gain 0.5 -0.7 -0.7 -0.7 $linear]
check "g of 0.5 moves the code to 20" {[dict get $result code] == 20}

# weighting by level counts, unequal in both orders
check "weighted total" {abs([calloop::total_mv 1.02 0.5 0.1 0.3 -0.2 3 2 1] - 0.66) < 1e-12}
check "weighted total, own plus and minus swapped" {abs([calloop::total_mv 1.02 0.5 0.1 -0.2 0.3 3 2 1] - 0.4933333333333333) < 1e-12}
check "weighted total, counts swapped" {abs([calloop::total_mv 1.02 0.5 0.1 0.3 -0.2 1 2 3] - 0.4933333333333333) < 1e-12}
check "weighted total, g applies to the offset alone" {abs([calloop::total_mv 2.0 0.5 0.1 0.3 -0.2 3 2 1] - 1.15) < 1e-12}
check "residual is a magnitude" {[calloop::residual_mv [table -5.0 0.7] 32] == 5.0}
check "no levels fails" {[fails {calloop::total_mv 1.0 0.5 0 0 0 0 0 0}]}

# missing or garbled input fails
check "short table fails" {[fails {calloop::write_input short.in 1.0 1200.0 0 0 0 [lrange $linear 0 62]}]}
check "garbled own offset fails" {[fails {calloop::write_input bad.in 1.0 1200.0 0 abc 0 $linear}]}
check "nan offset fails" {[fails {calloop::write_input bad.in 1.0 1200.0 0 0 0 [lreplace $linear 7 7 nan]}]}
check "negative g fails" {[fails {calloop::write_input bad.in -1.0 1200.0 0 0 0 $linear}]}
calloop::write_input cut.in 1.0 1200.0 0 0 0 $linear
set f [open cut.in]
set lines [split [string trim [read $f]] \n]
close $f
set offsets_line [lindex $lines end]
set f [open cut.in w]
puts $f [join [lreplace $lines end end [join [lrange $offsets_line 0 end-1]]] \n]
close $f
check "model on a short file fails" {[fails {calloop::run $root cut.in}]}
set f [open cut.in w]
puts $f [join [lreplace $lines end end [join [lreplace $offsets_line 20 20 1.0e-0x3]]] \n]
close $f
check "model on a garbled file fails" {[fails {calloop::run $root cut.in}]}
check "model on no file fails" {[fails {calloop::run $root no_such.in}]}

# a log without its lines fails
set good "model cal_code 18\nmodel cal_cycles 994.75\nmodel levels 700 2697 699\nmodel done\n"
check "good log parses" {[dict get [calloop::parse $good] code] == 18}
check "log without done fails" {[fails {calloop::parse [regsub -line {^model done$} $good ""]}]}
check "log without code fails" {[fails {calloop::parse [regsub -line {^model cal_code .*$} $good ""]}]}
check "code out of range fails" {[fails {calloop::parse [regsub {code 18} $good "code 64"]}]}
check "garbled cycles fail" {[fails {calloop::parse [regsub {cycles 994.75} $good "cycles 99x"]}]}
check "missing level counts fail" {[fails {calloop::parse [regsub -line {^model levels .*$} $good ""]}]}
check "error line fails" {[fails {calloop::parse "model error: no cal_done within 4096 cycles\n$good"}]}

report
