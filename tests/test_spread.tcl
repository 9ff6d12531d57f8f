# tests of the mismatch spread summary
source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. benches mc_spread.tcl]

set cases [file join [file dirname [info script]] cases]
set table [spread::read_values [file join $cases values_small.csv]]
check "reads two rows with values" {[dict size $table] == 2}
check "keeps the sign" {[lindex [dict get $table offset_before_trim] 0] == -2.0}

lassign [spread::stats [dict get $table offset_before_trim]] n mean sigma least greatest
check "three samples" {$n == 3}
check "mean is 1" {abs($mean - 1.0) < 1e-12}
check "sample sigma is 3" {abs($sigma - 3.0) < 1e-12}
check "least and greatest" {$least == -2.0 && $greatest == 4.0}
lassign [spread::stats {4.0 -2.0 1.0}] n mean sigma least greatest
check "order does not matter" {$least == -2.0 && $greatest == 4.0 && abs($sigma - 3.0) < 1e-12}

check "one value fails" {[fails {spread::stats {1.0}}]}
check "garbled value fails" {[fails {spread::read_values [file join $cases values_garbled.csv]}]}
check "missing file fails" {[fails {spread::read_values [file join $cases none.csv]}]}

report
