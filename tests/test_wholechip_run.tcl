# tests of the whole-circuit runner: a stalled run repeats at reltol 1e-4, with a stand-in ngspice
source [file join [file dirname [info script]] .. benches lib wholechip.tcl]
source [file join [file dirname [info script]] harness.tcl]

set here [pwd]
set work [file join $here build tests wholechip_run]
file delete -force $work
file mkdir [file join $work bin]
cd $work

# write a stand-in that stalls on the decks that name the given reltol
proc stand_in {stall_on} {
    set f [open [file join bin ngspice] w]
    puts $f "#!/bin/sh
if grep -q 'reltol=$stall_on' run.sp; then
  echo 'doAnalyses: TRAN:  Timestep too small; time = 6.86779e-06, timestep = 6.25e-21: cause unrecorded.'
  exit 1
fi
grep -o 'reltol=\[0-9e.-\]*' run.sp > out.txt
echo 'No. of Data Rows : 10'"
    close $f
    file attributes [file join bin ngspice] -permissions 0755
}
set env(PATH) "[file join $work bin]:$env(PATH)"
set deck "* whole circuit\n.option klu reltol=3e-4\n.end\n"

# stall at 3e-4, then a clean run at 1e-4
stand_in 3e-4
file delete -force out.txt
check "stalled run repeats and passes" {![fails {wholechip::run $deck}]}
check "repeat ran at reltol 1e-4" {[file exists out.txt] && [string trim [read [open out.txt]]] eq "reltol=1e-4"}
check "stalled log kept" {[file exists run_stalled.log]}

# a clean first run is not repeated
stand_in 5e-5
file delete -force out.txt run_stalled.log
check "clean run passes" {![fails {wholechip::run $deck}]}
check "clean run kept reltol 3e-4" {[string trim [read [open out.txt]]] eq "reltol=3e-4" && ![file exists run_stalled.log]}

# a stall at both settings fails
stand_in {[13]e-4}
file delete -force out.txt
check "stall at both settings fails" {[fails {wholechip::run $deck}]}

# any other failure is not repeated
set f [open [file join bin ngspice] w]
puts $f "#!/bin/sh\necho 'Error: unknown subckt'\nexit 1"
close $f
check "other failure fails" {[fails {wholechip::run $deck}]}

cd $here
report
