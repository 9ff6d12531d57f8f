# cendel measurement tests
source [file join [file dirname [info script]] .. benches lib measure.tcl]

source [file join [file dirname [info script]] harness.tcl]

# constant symbols give M^2 times the level
set ones [lrepeat 91 1]
check "sinc2 of +1 is M^2" {[measure::sinc2_count $ones 46] == 2116}
check "sinc2 of -1 is -M^2" {[measure::sinc2_count [lrepeat 91 -1] 46] == -2116}
check "full scale is vref" {abs([measure::sinc2_mv 2116 46 1200.0] - 1200.0) < 1e-9}

# a quarter-density stream reads a quarter of vref, within the bound
set stream {}
for {set i 0} {$i < 191} {incr i} { lappend stream [expr {$i % 4 == 0 ? 1 : 0}] }
set value [measure::sinc2_mv [measure::sinc2_count $stream 96] 96 1200.0]
check "quarter density reads 300 mV" {abs($value - 300.0) <= [measure::sinc2_bound_mv 96 1200.0]}
check "bound at M = 46 is 1.13 mV" {abs([measure::sinc2_bound_mv 46 1200.0] - 1.134) < 0.001}

# the weights peak in the middle: one +1 there outweighs one at the edge
set middle [lrepeat 91 0]
lset middle 45 1
set edge [lrepeat 91 0]
lset edge 0 1
check "middle weight is M" {[measure::sinc2_count $middle 46] == 46}
check "edge weight is 1" {[measure::sinc2_count $edge 46] == 1}

# too few symbols fail
check "short stream fails" {[fails {measure::sinc2_count [lrepeat 90 1] 46}]}

# symbol decoding
check "11 is +1" {[measure::level 1 1] == 1}
check "01 is 0" {[measure::level 0 1] == 0}
check "00 is -1" {[measure::level 0 0] == -1}

# decisions in both directions, ties, and a reversed trim polarity
check "positive offset lowers code" {[measure::decision_correct 32 16 5.0 -6.2 1.13] == 1}
check "positive offset raising code is wrong" {[measure::decision_correct 32 48 5.0 16.2 1.13] == 0}
check "negative offset raises code" {[measure::decision_correct 32 48 -5.0 6.2 1.13] == 1}
check "negative offset lowering code is wrong" {[measure::decision_correct 32 16 -5.0 -16.2 1.13] == 0}
check "reversed polarity is wrong" {[measure::decision_correct 32 16 5.0 16.2 1.13] == 0}
check "reversed polarity, negative offset, is wrong" {[measure::decision_correct 32 48 -5.0 -16.2 1.13] == 0}
check "tie counts either way" {[measure::decision_correct 32 48 0.9 12.1 1.13] == 1}
check "just outside the bound is judged" {[measure::decision_correct 32 48 1.2 12.4 1.13] == 0}
check "unchanged code is wrong" {[measure::decision_correct 32 32 5.0 5.0 1.13] == 0}

# window offset: mean level plus x1 drift over a1
check "quarter density reads 300 mV" {abs([measure::window_offset_mv {1 0 0 0} 0.0 0.0 0.25 1200.0] - 300.0) < 1e-9}
check "x1 drift adds its share" {abs([measure::window_offset_mv {0 0 0 0} 10.0 11.0 0.25 1200.0] - 1.0) < 1e-9}
check "x1 drift sign" {abs([measure::window_offset_mv {0 0 0 0} 11.0 10.0 0.25 1200.0] + 1.0) < 1e-9}
check "empty window fails" {[fails {measure::window_offset_mv {} 0.0 0.0 0.25 1200.0}]}

# codes msb first
check "code 32" {[measure::code {1.2 0 0 0 0 0} 0.6] == 32}
check "code 17" {[measure::code {0 1.2 0 0 0 1.2} 0.6] == 17}

# interpolation and garbled input
set dir [file join [pwd] build tests]
file mkdir $dir
set path [file join $dir wrdata.txt]
set f [open $path w]
puts $f " 0.0 1.0"
puts $f " 1.0 3.0"
close $f
set rows [measure::read_wrdata $path 1]
check "interpolates midway" {abs([measure::at $rows 1 0.25] - 1.5) < 1e-12}
check "outside span fails" {[fails {measure::at $rows 1 2.0}]}
set f [open $path w]
puts $f " 0.0 1.0"
puts $f " 1.0 abc"
close $f
check "garbled value fails" {[fails {measure::read_wrdata $path 1}]}
check "missing file fails" {[fails {measure::read_wrdata [file join $dir none.txt] 1}]}
check "mean of nothing fails" {[fails {measure::mean {}}]}

# settling index
set ramp {10.0 5.0 2.0 1.2 1.04 1.01 1.0 1.0 1.0 1.0 1.0 1.0}
check "settles where the band holds" {[measure::settled_index $ramp 0.05] == 4}
check "wider band settles earlier" {[measure::settled_index $ramp 1.0] == 2}
check "falling side too" {[measure::settled_index [lmap v $ramp {expr {2.0 - $v}}] 0.05] == 4}
check "late step is not settled" {[measure::settled_index {1 1 1 1 1 1 1 1 1 2 2 2} 0.1] == -1}
check "too few values fail" {[fails {measure::settled_index {1 1 1} 0.1}]}

# the model's dc record: reset for 3 cycles, then +1, 0, -1, 0 repeating
puts "reading a model record"
set work [file join [file dirname [info script]] .. build tests measure]
file mkdir $work
set record [file join $work model_dc.txt]
set f [open $record w]
for {set n 0} {$n < 11} {incr n} {
    set rst [expr {$n < 3}]
    set pattern [lindex {{1 1} {0 1} {0 0} {0 1}} [expr {$n % 4}]]
    puts $f "$n $rst [lindex $pattern 0] [lindex $pattern 1] 0.1 -0.2"
}
close $f
set cycles [measure::read_model_cycles $record]
lassign [measure::model_window $cycles 4] start symbols
check "model window starts where int_rst falls" {$start == 3}
check "model symbols in order" {$symbols eq {0 1 0 -1}}
check "model window past the end fails" {[fails {measure::model_window $cycles 9}]}
check "missing model record fails" {[fails {measure::read_model_cycles [file join $work none.txt]}]}
set f [open $record a]
puts $f "11 0 2 1 0.1 -0.2"
close $f
check "garbled model bit fails" {[fails {measure::read_model_cycles $record}]}
set f [open $record w]
puts $f "0 1 0 1 0.1 -0.2\n2 1 0 1 0.1 -0.2"
close $f
check "model cycle out of order fails" {[fails {measure::read_model_cycles $record}]}
set f [open $record w]
puts $f "0 1 0 1 0.1"
close $f
check "short model line fails" {[fails {measure::read_model_cycles $record}]}
check "reset throughout fails" {[fails {measure::model_window [dict create 0 {1 0} 1 {1 0}] 1}]}

report
