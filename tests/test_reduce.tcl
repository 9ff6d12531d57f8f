# tests of the extracted netlist reduction
source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. layout reduce_netlist.tcl]

set cases [file join [file dirname [info script]] cases]
set f [open [file join $cases extracted_small.spice]]
set text [read $f]
close $f
set out [reduce::netlist $text 35e-6]
set lines [split $out \n]
puts "reduced netlist:\n$out"

# transistor lines of the result by model
proc devices {lines pattern} { return [lsearch -all -inline -regexp $lines $pattern] }

set nmos [devices $lines {sg13_hv_nmos}]
check "two parallel fingers become one, the dummy is gone" {[llength $nmos] == 2}
set merged [lindex [devices $lines {^Xm\d+ a g b vss sg13_hv_nmos}] 0]
check "merged width is the sum" {[string match "* w=10u *" $merged]}
check "merged fingers counted" {[string match "* ng=2 *" $merged]}
check "swapped finger's source area lands on the drain" {[string match "* ad=5p as=5p *" $merged]}
check "perimeters follow the same way" {[string match "* pd=14u ps=14u *" $merged]}
check "a pmos of the same nets stays apart" {[llength [devices $lines {sg13_hv_pmos}]] == 1}

set bars [devices $lines { rppd }]
check "three bars in series become one" {[llength [devices $lines {^Xr\d+ (a b|b a) vss rppd l=60u w=0.5u rzspec=0.000105$}]] == 1}
check "a lone bar keeps the kit's heads" {[llength [devices $lines {^Xr\d+ (b n3|n3 b) vss rppd l=10u w=0.5u$}]] == 1}
check "a bar chain through a transistor's net stays apart" {[llength $bars] == 3}

set caps [devices $lines {^Cr}]
set total 0.0
foreach line $caps { set total [expr {$total + [reduce::number [lindex $line 3]]}] }
check "inner node capacitance moves to the chain ends" {abs($total - 6e-15) < 1e-20}
check "no capacitor keeps an inner node" {[llength [devices $caps { n1 | n2 |n1$|n2$}]] == 0}
check "the inner node's float resistor goes" {[llength [devices $lines {^Rfloat0}]] == 0}

check "numbers with suffixes" {abs([reduce::number 2.5u] - 2.5e-6) < 1e-18 && [reduce::number 1meg] == 1e6}
check "garbled number fails" {[fails {reduce::number 1x5}]}
check "bent bar fails" {[fails {reduce::netlist ".subckt c a b\nX0 a b vss rppd l=10u w=0.5u b=2\n.ends c\n" 35e-6}]}
check "no subcircuit fails" {[fails {reduce::netlist "X0 a b vss rppd l=10u w=0.5u\n" 35e-6}]}
check "garbled capacitor fails" {[fails {reduce::netlist ".subckt c a b\nC0 a b\n.ends c\n" 35e-6}]}
set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models resistors_mod.lib]
check "reads the kit's head resistance" {abs([reduce::head_resistance $lib] - 35e-6) < 1e-12}
check "a library without rppd fails" {[fails {reduce::head_resistance [file join $cases extracted_small.spice]}]}

report
