# cendel extracted netlist reduction for simulation
#
# Magic extracts every finger as its own transistor and every resistor bar as its own rppd, and
# each of those is a compact-model instance, so the whole circuit ran about 1.5 times slower on
# the extracted cells. This merges parallel fingers into one instance with ng fingers, drops
# dummies whose terminals are all on one net, and joins series rppd bars whose inner node
# touches nothing but capacitors, giving the joined bar every bar's contact heads through rzspec.
# The capacitors of a joined inner node move half to each end of its chain; a half that would
# join a node to itself is dropped.

namespace eval reduce {}

# value of a SPICE number with an SI suffix
proc reduce::number {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $text -> mantissa suffix]} { error "not a number: $text" }
    if {![string is double -strict $mantissa]} { error "not a number: $text" }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} { error "unknown suffix in $text" }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

# parameters name=value of a device line as a dict, values in SI
proc reduce::params {fields} {
    set result [dict create]
    foreach field $fields {
        if {![regexp {^([a-zA-Z_]+)=(\S+)$} $field -> name value]} { error "garbled parameter $field" }
        dict set result [string tolower $name] $value
    }
    return $result
}

# the kit's contact head resistance of rppd, in ohm metres
proc reduce::head_resistance {library} {
    set f [open $library]
    set text [read $f]
    close $f
    set start [string first ".subckt rppd " $text]
    if {$start < 0 || ![regexp -line -start $start {^\+rzspec=([0-9.eE+-]+)\s*$} $text -> value]} {
        error "no rzspec of rppd in $library"
    }
    return [number $value]
}

# reduce the text of one extracted subcircuit; returns the new text
proc reduce::netlist {text rzspec} {
    set header {}
    set footer {}
    set mos {}
    set bars {}
    set caps {}
    set others {}
    set in_body 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set first [string tolower [lindex $fields 0]]
        if {[string match "*.subckt" $first] || [string match "\\**" $first]} { lappend header $line; set in_body 1; continue }
        if {$first eq ".ends"} { lappend footer $line; continue }
        if {[string match "+*" $first]} { error "continuation lines are not handled: $line" }
        if {!$in_body} { error "device before .subckt: $line" }
        switch -glob -- $first {
            x* {
                set model [string tolower [lindex $fields 5]]
                if {[string match "sg13_hv_?mos" $model]} {
                    lappend mos [list {*}[lrange $fields 1 4] $model [params [lrange $fields 6 end]]]
                } elseif {[string tolower [lindex $fields 4]] eq "rppd"} {
                    set p [params [lrange $fields 5 end]]
                    if {[dict exists $p b] && [number [dict get $p b]] != 0} { error "bent rppd bar: $line" }
                    lappend bars [list [lindex $fields 0] {*}[lrange $fields 1 3] $p]
                } else {
                    lappend others $line
                }
            }
            c* {
                if {[llength $fields] != 4} { error "garbled capacitor: $line" }
                lappend caps [list [lindex $fields 0] [lindex $fields 1] [lindex $fields 2] [number [lindex $fields 3]]]
            }
            default { lappend others $line }
        }
    }
    if {[llength $header] == 0 || [llength $footer] != 1} { error "no single subcircuit in the netlist" }

    # nets that a non-capacitor element other than a bar touches
    set used [dict create]
    foreach device $mos { foreach net [lrange $device 0 3] { dict set used $net 1 } }
    foreach line $others {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase "rfloat*" [lindex $fields 0]]} continue
        set nodes [lrange $fields 1 end]
        if {[string match -nocase "x*" [lindex $fields 0]]} {
            set nodes [lmap f $nodes { expr {[string first = $f] < 0 ? $f : [continue]} }]
            set nodes [lrange $nodes 0 end-1]
        }
        foreach net $nodes { dict set used $net 1 }
    }
    foreach port [lrange [regexp -all -inline {\S+} [lindex $header end]] 2 end] { dict set used $port 1 }

    # merge parallel fingers, drain and source taken either way round
    set groups [dict create]
    set order {}
    foreach device $mos {
        lassign $device drain gate source bulk model p
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} continue
        foreach key {w l} { if {![dict exists $p $key]} { error "transistor without $key" } }
        set w [number [dict get $p w]]
        set l [dict get $p l]
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $bulk $ends $l [format %.4g $w]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create drain [lindex $ends 0] source [lindex $ends 1] \
                gate $gate bulk $bulk model $model l $l w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set group [dict get $groups $key]
        set swap [expr {$drain ne [dict get $group drain]}]
        set fingers [expr {[dict exists $p ng] ? int([number [dict get $p ng]]) : 1}]
        dict set group w [expr {[dict get $group w] + $w}]
        dict set group ng [expr {[dict get $group ng] + $fingers}]
        foreach {mine theirs} {ad ad as as pd pd ps ps} {
            if {$swap} { set theirs [string map {ad as as ad pd ps ps pd} $theirs] }
            if {[dict exists $p $theirs]} {
                dict set group $mine [expr {[dict get $group $mine] + [number [dict get $p $theirs]]}]
            }
        }
        dict set groups $key $group
    }

    # join series bars through inner nodes that only capacitors touch
    set ends_of [dict create]
    foreach bar $bars {
        lassign $bar name a b body
        dict lappend ends_of $a $name
        dict lappend ends_of $b $name
    }
    set bar_by_name [dict create]
    foreach bar $bars { dict set bar_by_name [lindex $bar 0] $bar }
    set inner [dict create]
    dict for {net names} $ends_of {
        if {[llength $names] == 2 && ![dict exists $used $net]} {
            lassign $names one two
            lassign [dict get $bar_by_name $one] - - - body1 p1
            lassign [dict get $bar_by_name $two] - - - body2 p2
            if {$body1 eq $body2 && [dict get $p1 w] eq [dict get $p2 w]} { dict set inner $net 1 }
        }
    }
    set seen [dict create]
    set chains {}
    foreach bar $bars {
        set name [lindex $bar 0]
        if {[dict exists $seen $name]} continue
        # walk to one end of the chain, then collect it
        set start $name
        set from {}
        set node [lindex $bar 1]
        while {[dict exists $inner $node]} {
            set next [lsearch -inline -not -exact [dict get $ends_of $node] $start]
            set next_bar [dict get $bar_by_name $next]
            set node [expr {[lindex $next_bar 1] eq $node ? [lindex $next_bar 2] : [lindex $next_bar 1]}]
            set start $next
            if {$start eq $name} { error "closed loop of rppd bars" }
        }
        set chain_end $node
        set members {}
        set nodes {}
        set current $start
        set node $chain_end
        while 1 {
            dict set seen $current 1
            lappend members $current
            set bar_now [dict get $bar_by_name $current]
            set node [expr {[lindex $bar_now 1] eq $node ? [lindex $bar_now 2] : [lindex $bar_now 1]}]
            if {![dict exists $inner $node]} break
            lappend nodes $node
            set current [lsearch -inline -not -exact [dict get $ends_of $node] $current]
        }
        lappend chains [list $chain_end $node $members $nodes]
    }

    # move each inner node's capacitors half to each end of its chain
    set moved [dict create]
    foreach chain $chains {
        lassign $chain a b members nodes
        foreach net $nodes { dict set moved $net [list $a $b] }
    }
    set new_caps {}
    foreach cap $caps {
        lassign $cap name n1 n2 value
        set ends1 [expr {[dict exists $moved $n1] ? [dict get $moved $n1] : [list $n1 $n1]}]
        set ends2 [expr {[dict exists $moved $n2] ? [dict get $moved $n2] : [list $n2 $n2]}]
        foreach half {0 1} {
            set x [lindex $ends1 $half]
            set y [lindex $ends2 $half]
            if {$x ne $y} { lappend new_caps [list $x $y [expr {$value / 2.0}]] }
        }
    }

    # write the reduced subcircuit
    set out $header
    set k 0
    foreach key $order {
        set g [dict get $groups $key]
        lappend out [format "Xm%d %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu pre_layout=0" \
            $k [dict get $g drain] [dict get $g gate] [dict get $g source] [dict get $g bulk] [dict get $g model] \
            [expr {1e6 * [dict get $g w]}] [dict get $g l] [dict get $g ng] \
            [expr {1e12 * [dict get $g ad]}] [expr {1e12 * [dict get $g as]}] \
            [expr {1e6 * [dict get $g pd]}] [expr {1e6 * [dict get $g ps]}]]
        incr k
    }
    set k 0
    foreach chain $chains {
        lassign $chain a b members
        set length 0.0
        foreach name $members { set length [expr {$length + [number [dict get [lindex [dict get $bar_by_name $name] 4] l]]}] }
        lassign [dict get $bar_by_name [lindex $members 0]] - - - body p
        set line [format "Xr%d %s %s %s rppd l=%.6gu w=%s" $k $a $b $body [expr {1e6 * $length}] [dict get $p w]]
        # keep every bar's two contact heads
        if {[llength $members] > 1} { append line [format " rzspec=%.6g" [expr {[llength $members] * $rzspec}]] }
        lappend out $line
        incr k
    }
    set k 0
    foreach cap $new_caps {
        lassign $cap x y value
        lappend out [format "Cr%d %s %s %.6g" $k $x $y $value]
        incr k
    }
    foreach line $others {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase "rfloat*" [lindex $fields 0]] && [dict exists $moved [lindex $fields 1]]} continue
        lappend out $line
    }
    lappend out {*}$footer
    return [join $out \n]\n
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} { puts stderr "usage: tclsh layout/reduce_netlist.tcl extracted.spice reduced.spice"; exit 2 }
    lassign $argv source target
    set rzspec [reduce::head_resistance [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models resistors_mod.lib]]
    set f [open $source]
    set text [read $f]
    close $f
    set reduced [reduce::netlist $text $rzspec]
    file mkdir [file dirname $target]
    set f [open $target w]
    puts -nonewline $f "* reduced from $source by layout/reduce_netlist.tcl\n$reduced"
    close $f
    puts "reduced $source to $target"
}
