# cendel spread of the trim rows over mismatch samples
source [file join [file dirname [info script]] lib measure.tcl]

namespace eval spread {}

# rows of values.csv as a dict: row name -> list of values
proc spread::read_values {path} {
    if {![file exists $path]} { error "missing $path" }
    set f [open $path]
    set header [gets $f]
    if {$header ne "row,where,value,unit,netlist"} { close $f; error "unexpected header in $path: $header" }
    set table [dict create]
    while {[gets $f line] >= 0} {
        if {$line eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != 5} { close $f; error "garbled line in $path: $line" }
        lassign $fields row where value
        if {$value eq ""} continue
        if {![string is double -strict $value]} { close $f; error "garbled value in $path: $line" }
        dict lappend table $row $value
    }
    close $f
    if {[dict size $table] == 0} { error "no values in $path" }
    return $table
}

# mean, sample standard deviation, least and greatest
proc spread::stats {values} {
    set n [llength $values]
    if {$n < 2} { error "a spread needs two values or more" }
    set mean [measure::mean $values]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + ($v - $mean) ** 2}] }
    set sigma [expr {sqrt($sum / ($n - 1))}]
    return [list $n $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh benches/mc_spread.tcl values.csv"; exit 2 }
    set table [spread::read_values [lindex $argv 0]]
    puts [format "%-24s %4s %10s %10s %10s %10s" row n mean sigma least greatest]
    dict for {row values} $table {
        lassign [spread::stats $values] n mean sigma least greatest
        puts [format "%-24s %4d %10.4f %10.4f %10.4f %10.4f" $row $n $mean $sigma $least $greatest]
    }
}
