# tests of the bench plumbing: a clean run returns its log, and a failed one is an error
source [file join [file dirname [info script]] .. benches lib ngspice.tcl]
source [file join [file dirname [info script]] harness.tcl]

set here [pwd]
set work [file join $here build tests ngspice]
file mkdir $work
cd $work

# an RC step: the capacitor reaches 1 - exp(-1) of the step after one time constant
set log [ngspice::run {* rc step
v1 a 0 pwl 0 0 1n 1
r1 a b 1k
c1 b 0 1n
.control
tran 10n 3u
meas tran vb find v(b) at=1.001u
echo "rc_value $&vb"
.endc
.end
}]
set value [expr {[regexp -line {^rc_value (\S+)} $log -> v] ? $v : "none"}]
check "rc run returns its log" {[string is double -strict $value]}
check "rc value after one time constant" {[string is double -strict $value] && abs($value - 0.632) < 0.01}

check "unknown subcircuit fails" {[fails {ngspice::run "* broken\nx1 a 0 nosuchcell\n.control\ntran 1n 10n\n.endc\n.end\n"}]}
check "failed measurement fails" {[fails {ngspice::run "* bad meas\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nmeas tran x find v(a) at=1\n.endc\n.end\n"}]}
check "missing corner variable fails" {[fails {ngspice::env SIGNOFF_NO_SUCH_VARIABLE}]}

cd $here
report
