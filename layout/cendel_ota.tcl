# cendel_ota layout

if {[catch {

# paint boxes on the grid and record them by net
set grid 0.005
proc snap {v} { return [format %.3f [expr {round($v / $::grid) * $::grid}]] }
set shapes {}
proc rect {layer x1 y1 x2 y2 {net ""}} {
    set a [snap [expr {min($x1,$x2)}]]; set b [snap [expr {min($y1,$y2)}]]
    set c [snap [expr {max($x1,$x2)}]]; set d [snap [expr {max($y1,$y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
    paint $layer
    if {$net ne ""} { lappend ::shapes [list $layer $a $b $c $d $net] }
}
proc hwire {layer y x1 x2 net {width 0.42}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}] $net
}
proc vwire {layer x y1 y2 net {width 0.42}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}] $net
}

# stack vias between two metals, with pads that meet the minimum area
proc stack {x y from to net} {
    set metals {m1 m2 m3 m4 m5}
    for {set k $from} {$k < $to} {incr k} {
        rect via$k [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    for {set k $from} {$k <= $to} {incr k} {
        rect [lindex $metals [expr {$k - 1}]] [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}] $net
    }
}

# draw one cell for each device size with the kit's generators
proc device {type wf l nf} {
    set name [string map {. p} "${type}_${wf}_${l}_${nf}"]
    if {[cellname list exists $name] == 0} {
        set base [list w $wf l $l nf $nf topc 1 botc 0 viagate 0 conn_gates 1]
        if {[string match *rppd* $type]} { set base [list w $wf l $l nx $nf guard 0 bar 0] }
        if {[string match *cap* $type]} { set base [list w $wf l $l] }
        set p [dict merge [sg13g2::${type}_defaults] $base]
        cellname create $name
        pushstack $name
        sg13g2::${type}_draw $p
        popstack
    }
    return $name
}
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    return [getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um]
}

# place a MOS row, each entry {name type finger-width length fingers stripe-nets gate-net}
proc halfwidth {type wf l nf} {
    set p [expr {$l + 0.38}]
    if {[string match *pmos* $type]} { return [expr {$nf * $p / 2.0 + 0.77}] }
    return [expr {$nf * $p / 2.0 + 0.42}]
}
proc row {row y0 flip gap devices} {
    set total [expr {-$gap}]
    foreach d $devices {
        lassign $d name type wf l nf
        set total [expr {$total + 2 * [halfwidth $type $wf $l $nf] + $gap}]
    }
    set x [expr {-$total / 2.0}]
    set s [expr {$flip ? -1 : 1}]
    foreach d $devices {
        lassign $d name type wf l nf nets gate
        set hw [halfwidth $type $wf $l $nf]
        set xc [expr {$x + $hw}]
        place [device $type $wf $l $nf] $xc $y0 [expr {$flip ? "v" : "0"}]
        set p [expr {$l + 0.38}]
        set yc [expr {$y0 - $s * 0.095}]
        set half [expr {$wf / 2.0 - 0.03}]
        for {set j 0} {$j <= $nf} {incr j} {
            set xs [expr {$xc + ($j - $nf / 2.0) * $p}]
            set net [lindex $nets $j]
            rect m2 [expr {$xs - 0.1}] [expr {$yc - $half}] [expr {$xs + 0.1}] [expr {$yc + $half}] $net
            dict lappend ::stripes($row) $net [list $xs $yc $half]
        }
        set bar [expr {$yc + $s * ($wf / 2.0 + 0.22)}]
        dict set ::gates($row) $name [list $xc $bar $gate $s $nets $p $nf]
        set x [expr {$xc + $hw + $gap}]
    }
    set ::rowy($row) [list $y0 $s]
}

# strap a row's stripes of one net on metal3 at offset dy from the row centre
proc strap {row net dy {xlo ""} {xhi ""}} {
    lassign $::rowy($row) y0 s
    set y [expr {$y0 - $s * 0.095 + $dy}]
    set xs {}
    foreach st [dict get $::stripes($row) $net] {
        lassign $st x yc half
        if {abs($dy) > $half - 0.2} { error "strap $row $net at $dy is off the stripes" }
        stack $x $y 2 3 $net
        lappend xs $x
    }
    set a [tcl::mathfunc::min {*}$xs]; set b [tcl::mathfunc::max {*}$xs]
    if {$xlo ne ""} { set a [expr {min($a, $xlo)}] }
    if {$xhi ne ""} { set b [expr {max($b, $xhi)}] }
    hwire m3 $y $a $b $net
}

# bring the gates of one net out to a metal3 track beyond the bars
proc gates {row net ytrack {xlo ""} {xhi ""}} {
    set xs {}
    dict for {name g} $::gates($row) {
        lassign $g xc bar gate s nets p nf
        if {$gate ne $net} continue
        set yv [expr {$bar + $s * 0.5}]
        rect m1 [expr {$xc - 0.15}] $bar [expr {$xc + 0.15}] [expr {$yv + $s * 0.2}] $net
        stack $xc $yv 1 2 $net
        vwire m2 $xc $yv $ytrack $net
        stack $xc $ytrack 2 3 $net
        lappend xs $xc
    }
    set a [tcl::mathfunc::min {*}$xs]; set b [tcl::mathfunc::max {*}$xs]
    if {$xlo ne ""} { set a [expr {min($a, $xlo)}] }
    if {$xhi ne ""} { set b [expr {max($b, $xhi)}] }
    hwire m3 $ytrack $a $b $net
}

# tie a dummy's gate to its own stripes in metal1
proc dummy {row name} {
    lassign [dict get $::gates($row) $name] xc bar gate s nets p nf
    set xl [expr {$xc - $nf * $p / 2.0 - 0.15}]
    set xr [expr {$xc + $nf * $p / 2.0 + 0.15}]
    rect m1 $xl [expr {$bar - $s * 0.5}] $xr [expr {$bar + $s * 0.08}]
}

# start the cell
puts "placing the device rows"
load cendel_ota -force
box values 0 0 0 0
set P sg13_hv_pmos
set N sg13_hv_nmos
# list the nets of alternating stripes
proc alternate {a b n} {
    set nets {}
    for {set j 0} {$j <= $n} {incr j} { lappend nets [expr {$j % 2 ? $b : $a}] }
    return $nets
}

# place row 1, the bias diode, tail, top sources and cascode bias source, all on ibias
row r1 90.495 0 0.3 [list \
    [list d1l $P 5 1 1 {vdda vdda} vdda] \
    [list ptopp $P 5 1 6 [alternate vdda topp 6] ibias] \
    [list ptaill $P 5 1 10 [alternate vdda common 10] ibias] \
    [list pbiasl $P 5 1 2 [alternate vdda ibias 2] ibias] \
    [list pncasc $P 5 1 2 [alternate vdda ncasc 2] ibias] \
    [list pbiasr $P 5 1 2 [alternate vdda ibias 2] ibias] \
    [list ptailr $P 5 1 10 [alternate vdda common 10] ibias] \
    [list ptopn $P 5 1 6 [alternate vdda topn 6] ibias] \
    [list d1r $P 5 1 1 {vdda vdda} vdda]]

# place row 2, loads and top cascodes
row r2 82.095 0 0.3 [list \
    [list d2l $P 6 0.6 1 {vdda vdda} vdda] \
    [list ploadp $P 6 0.6 12 [alternate vdda outp 12] cmfb] \
    [list pcascp $P 5 1 4 [alternate topp firstp 4] pcasc] \
    [list ppcasc $P 2 4 1 {vdda pcasc} pcasc] \
    [list pcascn $P 5 1 4 [alternate topn firstn 4] pcasc] \
    [list ploadn $P 6 0.6 12 [alternate vdda outn 12] cmfb] \
    [list d2r $P 6 0.6 1 {vdda vdda} vdda]]

# place row 3, the input pair as twelve 10 um fingers in ABBA order three times, in its own well
set pair [list [list d3l $P 10 0.6 1 {common common} common]]
foreach k {1 2 3 4 5 6 7 8 9 10 11 12} side {a b b a a b b a a b b a} {
    if {$side eq "a"} {
        lappend pair [list pin$k $P 10 0.6 1 {common trimp} inp]
    } else {
        lappend pair [list pin$k $P 10 0.6 1 {common trimn} inn]
    }
}
lappend pair [list d3r $P 10 0.6 1 {common common} common]
row r3 66.695 0 0.3 $pair

# place row 4, drivers and bottom cascodes
row r4 52.695 0 0.5 [list \
    [list d4l $N 5 1 1 {vssa vssa} vssa] \
    [list ndrvp $N 5 1 9 [alternate vssa outp 9] firstp] \
    [list ncascp $N 5 1 4 [alternate trimp firstp 4] ncasc] \
    [list ncascn $N 5 1 4 [alternate trimn firstn 4] ncasc] \
    [list ndrvn $N 5 1 9 [alternate outn vssa 9] firstn] \
    [list d4r $N 5 1 1 {vssa vssa} vssa]]

# place row 5, fold sinks and the cascode bias devices
row r5 44.595 0 0.5 [list \
    [list d5l $N 5 1 1 {vssa vssa} vssa] \
    [list nsinkp $N 5 1 8 [alternate vssa trimp 8] firstcm] \
    [list npcasc $N 5 1 1 {vssa pcasc} firstcm] \
    [list nncasc $N 5 1 1 {ncasc vssa} ncgate] \
    [list nsinkn $N 5 1 8 [alternate vssa trimn 8] firstcm] \
    [list d5r $N 5 1 1 {vssa vssa} vssa]]

# place the CMFB switches, NMOS in row 6 above and PMOS in row 7 below a shared channel
set order {5 {outp swtopp} 1 {swtopp vcm} 2 {ibias swbotp} 6 {swbotp cmfb}
           8 {cmfb swbotn} 4 {swbotn ibias} 3 {vcm swtopn} 7 {swtopn outn}}
set nsw {}; set psw {}
foreach {k nets} $order {
    set ph [expr {$k <= 4 ? "ph1" : "ph2"}]
    lappend nsw [list n$k $N 1 0.45 1 $nets $ph]
    lappend psw [list p$k $P 2 0.4 1 $nets ${ph}b]
}
row r6 38.595 0 1.25 $nsw
row r7 30.905 1 0.6 $psw

# run the switch stripes of rows 6 and 7 in metal2 to one metal3 track per net
proc channel {tracks} {
    foreach row {r6 r7} {
        dict for {net sts} $::stripes($row) {
            set y [dict get $tracks $net]
            foreach st $sts {
                lassign $st x yc half
                set edge [expr {$row eq "r6" ? $yc - $half : $yc + $half}]
                vwire m2 $x $edge $y $net 0.2
                stack $x $y 2 3 $net
                lappend ends($net,$y) $x
            }
        }
    }
    foreach key [array names ends] {
        lassign [split $key ,] net y
        set xs $ends($key)
        hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net
    }
}

# draw well and substrate rings with the kit's helpers, centre lines given
# The tap diffusion is widened from 0.3 to 0.4 um, because its thick-oxide
# outline would otherwise stay under the 0.86 um minimum (TGO.f). The n-well
# then grows to keep its 0.62 um enclosure of the tap (NW.e1).
proc widen {x1 y1 x2 y2 type} {
    foreach {a b} {0.15 0.2 -0.2 -0.15} {
        rect $type [expr {$x1 - 0.2}] [expr {$y1 + $a}] [expr {$x2 + 0.2}] [expr {$y1 + $b}]
        rect $type [expr {$x1 - 0.2}] [expr {$y2 + $a}] [expr {$x2 + 0.2}] [expr {$y2 + $b}]
        rect $type [expr {$x1 + $a}] [expr {$y1 - 0.2}] [expr {$x1 + $b}] [expr {$y2 + 0.2}]
        rect $type [expr {$x2 + $a}] [expr {$y1 - 0.2}] [expr {$x2 + $b}] [expr {$y2 + 0.2}]
    }
}
proc nring {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    sg13g2::hvnwell_draw
    widen $x1 $y1 $x2 $y2 hvnsd
    rect nwell [expr {$x1 - 0.85}] [expr {$y1 - 0.85}] [expr {$x2 + 0.85}] [expr {$y2 + 0.85}]
}
proc pring {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    sg13g2::hvsubconn_guard_draw
    widen $x1 $y1 $x2 $y2 hvpsd
}

# place a MIM capacitor and bring its plates out on tabs to metal4 pads
proc mim {w cx cy bdir boff tdir toff} {
    place [device cap_cmim $w $w 1] $cx $cy
    set h5 [expr {$w / 2.0 + 0.6}]
    set ht [expr {$w / 2.0 - 0.2}]
    set dirs {n {0 1} s {0 -1} e {1 0} w {-1 0}}
    lassign [dict get $dirs $bdir] dx dy
    set along0 [expr {$h5 - 0.1}]; set along1 [expr {$h5 + 1.5}]
    set bx [expr {$cx + $dx * 0 + ($dy != 0 ? $boff : 0)}]
    set by [expr {$cy + ($dx != 0 ? $boff : 0)}]
    if {$dy != 0} {
        rect m5 [expr {$bx - 0.5}] [expr {$cy + $dy * $along0}] [expr {$bx + 0.5}] [expr {$cy + $dy * $along1}]
        set bpad [list $bx [expr {$cy + $dy * ($h5 + 1.0)}]]
    } else {
        rect m5 [expr {$cx + $dx * $along0}] [expr {$by - 0.5}] [expr {$cx + $dx * $along1}] [expr {$by + 0.5}]
        set bpad [list [expr {$cx + $dx * ($h5 + 1.0)}] $by]
    }
    lassign [dict get $dirs $tdir] dx dy
    if {$dy != 0} {
        set tx [expr {$cx + $toff}]
        rect m6 [expr {$tx - 0.82}] [expr {$cy + $dy * ($ht - 0.5)}] [expr {$tx + 0.82}] [expr {$cy + $dy * ($h5 + 3.0)}]
        set tpad [list $tx [expr {$cy + $dy * ($h5 + 2.2)}]]
    } else {
        set ty [expr {$cy + $toff}]
        rect m6 [expr {$cx + $dx * ($ht - 0.5)}] [expr {$ty - 0.82}] [expr {$cx + $dx * ($h5 + 3.0)}] [expr {$ty + 0.82}]
        set tpad [list [expr {$cx + $dx * ($h5 + 2.2)}] $ty]
    }
    lassign $tpad x y
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    stack $x $y 4 5 ""
    lassign $bpad x y
    stack $x $y 4 5 ""
    return [list $bpad $tpad]
}

# place rppd bars in series order and join them alternately at top and bottom
set extblock {}
proc bars {xs ycen l start} {
    set n [llength $xs]
    set xmin [tcl::mathfunc::min {*}$xs]; set xmax [tcl::mathfunc::max {*}$xs]
    place [device rppd 0.5 $l $n] [expr {($xmin + $xmax) / 2.0}] $ycen
    lappend ::extblock [list [expr {$xmin - 0.43}] [expr {$ycen - $l / 2.0 - 0.61}] [expr {$xmax + 0.43}] [expr {$ycen + $l / 2.0 + 0.61}]]
    set yt [expr {$ycen + $l / 2.0 + 0.24}]
    set yb [expr {$ycen - $l / 2.0 - 0.24}]
    foreach x $xs {
        foreach y [list $yt $yb] { rect m2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}] }
    }
    set side $start
    for {set k 0} {$k < $n - 1} {incr k} {
        set side [expr {$side eq "t" ? "b" : "t"}]
        set y [expr {$side eq "t" ? $yt : $yb}]
        set a [lindex $xs $k]; set b [lindex $xs [expr {$k + 1}]]
        rect m1 [expr {min($a,$b) - 0.23}] [expr {$y - 0.145}] [expr {max($a,$b) + 0.23}] [expr {$y + 0.145}]
    }
    set last [expr {$side eq "t" ? $yb : $yt}]
    set first [expr {$start eq "t" ? $yt : $yb}]
    return [list [list [lindex $xs 0] $first] [list [lindex $xs end] $last]]
}
proc seq {x0 step n} {
    set xs {}
    for {set k 0} {$k < $n} {incr k} { lappend xs [expr {$x0 + $k * $step}] }
    return $xs
}

# tie the dummies
puts "wiring the rows"
foreach k {1 2 3 4 5} {
    dummy r$k d${k}l
    dummy r$k d${k}r
}

# strap row 1
strap r1 vdda -1.8 -37.4 37.4
strap r1 common -0.6
strap r1 ibias 0.6
strap r1 ncasc 1.8 -2.8
strap r1 topp 1.8 "" -7.5
strap r1 topn 1.8 7.5
gates r1 ibias 94.2

# strap row 2
strap r2 vdda -0.6 -37.4 37.4
strap r2 pcasc 0.6 "" 2.8
strap r2 topp -1.8
strap r2 topn -1.8
strap r2 firstp 1.8
strap r2 firstn 1.8
strap r2 outp 1.8
strap r2 outn 1.8
gates r2 pcasc 86.2
gates r2 cmfb 86.9

# strap row 3
strap r3 common -2.0 -20.8 20.8
strap r3 trimp 0
strap r3 trimn 2.0
gates r3 inp 72.9
gates r3 inn 73.6

# strap row 4
strap r4 vssa -1.8 -24.3 43.5
strap r4 trimp -0.6 -6.3
strap r4 trimn -0.6 "" 6.3
strap r4 firstp 0.6 -5.4
strap r4 firstn 0.6 "" 5.4
strap r4 outp 1.8
strap r4 outn 1.8
gates r4 firstp 56.42 "" -5.4
gates r4 firstn 56.42 5.4
gates r4 ncasc 57.12

# strap row 5
strap r5 vssa -1.8 -24.3 24.3
strap r5 trimp 0
strap r5 trimn 0
strap r5 ncasc 1.0 -43.5
strap r5 pcasc 2.0 "" 2.8
gates r5 firstcm 48.32
gates r5 ncgate 49.02 -42.5 42.5

# wire the switch rows
channel {outp 35.6 swtopp 35.6 swbotp 35.6 cmfb 35.6 swbotn 35.6 swtopn 35.6 outn 35.6 ibias 34.9 vcm 34.2}
hwire m3 35.6 -12.4 -10.63 outp
hwire m3 35.6 10.63 12.4 outn
gates r6 ph1 40.3
gates r6 ph2 41.0
gates r7 ph1b 28.6
gates r7 ph2b 27.9

# draw the rings and tie them to their nets
nring -37.4 77.5 37.4 95.2
nring -20.8 60.5 20.8 73.2
pring -24.3 36.8 24.3 57.9
nring -12.7 26.9 12.7 33.3
foreach x {-37.4 37.4} {
    foreach y {88.6 81.4} { stack $x $y 1 3 vdda }
    stack [expr {$x * 20.8 / 37.4}] 64.6 1 3 common
    foreach y {50.8 42.7} { stack [expr {$x * 24.3 / 37.4}] $y 1 3 vssa }
}

# join the rows with metal4 verticals
proc drop {x net args} {
    set ys [lsort -real $args]
    vwire m4 $x [lindex $ys 0] [lindex $ys end] $net
    foreach y $ys { stack $x $y 3 4 $net }
}
drop -11.0 common 89.8 64.6
drop 11.0 common 89.8 64.6
drop -7.5 topp 92.2 80.2
drop 7.5 topn 92.2 80.2
drop -2.8 ncasc 92.2 57.12 45.5
drop 2.8 pcasc 86.2 82.6 46.5
drop -4.0 ibias 94.2 91.0 34.9
drop 0.0 cmfb 86.9 35.6 24.1
drop -5.4 firstp 97.9 83.8 56.42 53.2
drop 5.4 firstn 97.9 83.8 56.42 53.2
drop -12.4 outp 98.6 83.8 54.4 35.6 24.8
drop 12.4 outn 98.6 83.8 54.4 35.6 24.8
drop -6.3 trimp 66.6 52.0 44.5
drop 6.3 trimn 68.6 52.0 44.5
drop -8.6 firstcm 97.2 48.32
drop -8.7 swtopp 35.6 26.2
drop 8.7 swtopn 35.6 26.2
drop -2.9 swbotp 35.6 25.5
drop 2.9 swbotn 35.6 25.5

# join a capacitor pad to a metal3 track with a metal4 stub
proc stub {x net ypad ytrack} {
    vwire m4 $x $ypad $ytrack $net
    stack $x $ytrack 3 4 $net
}

# place the bottom capacitors, tabs to the north
puts "placing the capacitors and resistors"
set yt 23.5
mim 25 0 [expr {$yt - 13.1}] n -6 n 0
mim 14 -22.2 [expr {$yt - 7.6}] n -5.8 n 2.2
mim 14 22.2 [expr {$yt - 7.6}] n 5.8 n -2.2
mim 8.2 -36.0 [expr {$yt - 4.7}] n -3.5 n 3.0
mim 8.2 36.0 [expr {$yt - 4.7}] n 3.5 n -3.0
stub -28.0 cmfb 24.5 24.1
stub 28.0 cmfb 24.5 24.1
hwire m3 24.1 -28.0 28.0 cmfb
stub -20.0 outp 25.7 24.8
stub 20.0 outn 25.7 24.8
hwire m3 24.8 -20.0 -12.4 outp
hwire m3 24.8 12.4 20.0 outn
stub -39.5 swbotp 24.5 25.5
stub 39.5 swbotn 24.5 25.5
hwire m3 25.5 -39.5 -2.9 swbotp
hwire m3 25.5 2.9 39.5 swbotn
stub -33.0 swtopp 25.7 26.2
stub 33.0 swtopn 25.7 26.2
hwire m3 26.2 -33.0 -8.7 swtopp
hwire m3 26.2 8.7 33.0 swtopn

# feed vdda from the PMOS well to the switch well and the CMFB capacitor
vwire m4 -6.0 24.5 26.9 vdda
stack -6.0 26.9 1 5 vdda
hwire m5 26.9 -30.0 -6.0 vdda
vwire m4 -30.0 26.9 77.5 vdda
stack -30.0 26.9 4 5 vdda
stack -30.0 77.5 1 4 vdda

# place the top capacitors, tabs to the south, and the nulling resistors
set yb 102.0
mim 35 -29.75 [expr {$yb + 18.1}] s 9.75 w 0
mim 35 29.75 [expr {$yb + 18.1}] s -9.75 e 0
mim 8.2 -5.45 [expr {$yb + 4.7}] s -2.0 s 1.5
mim 8.2 5.45 [expr {$yb + 4.7}] s 2.0 s -1.5
stub -20.0 firstp 101.0 97.9
stub 20.0 firstn 101.0 97.9
stub -3.95 firstp 99.8 97.9
stub 3.95 firstn 99.8 97.9
stub -7.45 firstcm 101.0 97.2
stub 7.45 firstcm 101.0 97.2
foreach s {-1 1} {
    set net [expr {$s < 0 ? "outp" : "outn"}]
    set mil [expr {$s < 0 ? "millerp" : "millern"}]
    set x [expr {$s * 53.0}]
    place [device rppd 1 12 1] $x 112.0
    lappend extblock [list [expr {$x - 0.68}] [expr {112.0 - 6.61}] [expr {$x + 0.68}] [expr {112.0 + 6.61}]]
    stack $x 118.24 2 4 $mil
    vwire m4 $x 118.24 120.1 $mil
    hwire m4 120.1 $x [expr {$s * 50.05}] $mil
    stack $x 105.76 2 4 $net
    vwire m4 $x 105.76 98.6 $net
    stack $x 98.6 3 4 $net
    hwire m3 98.6 $x [expr {$s * 12.4}] $net
}
hwire m3 97.9 -44.5 -3.95 firstp
hwire m3 97.9 3.95 44.5 firstn

# place the averaging resistors inside at both sides, mirrored
set yc 46.8
foreach s {-1 1} {
    set net [expr {$s < 0 ? "firstp" : "firstn"}]
    lassign [bars [seq [expr {$s * 44.5}] [expr {$s * 0.98}] 10] $yc 96 t] a b
    stack {*}$a 2 4 $net
    vwire m4 [lindex $a 0] [lindex $a 1] 97.9 $net
    stack [lindex $a 0] 97.9 3 4 $net
    stack {*}$b 2 4 firstcm
    vwire m4 [lindex $b 0] [lindex $b 1] 97.2 firstcm
    stack [lindex $b 0] 97.2 3 4 firstcm
}
hwire m3 97.2 -53.32 53.32 firstcm

# place the cascode bias divider outside them, 13 bars left and 20 right
lassign [bars [seq -55.0 -0.98 13] $yc 96 t] a b
stack {*}$a 2 4 ncasc
vwire m4 [lindex $a 0] [lindex $a 1] 96.3 ncasc
stack [lindex $a 0] 96.3 3 4 ncasc
hwire m3 96.3 [lindex $a 0] -43.5 ncasc
drop -43.5 ncasc 45.5 96.3
stack {*}$b 2 3 ncgate
hwire m3 [lindex $b 1] [lindex $b 0] -42.5 ncgate
drop -42.5 ncgate 49.02 [lindex $b 1]

lassign [bars [seq 55.0 0.98 20] $yc 96 b] a b
stack {*}$a 2 3 ncgate
hwire m3 [lindex $a 1] 42.5 [lindex $a 0] ncgate
drop 42.5 ncgate 49.02 [lindex $a 1]
stack {*}$b 2 3 vssa
set yv [expr {[lindex $b 1] - 1.0}]
vwire m3 [lindex $b 0] [lindex $b 1] $yv vssa
hwire m3 $yv 43.5 [lindex $b 0] vssa
drop 43.5 vssa $yv 50.8


# label the ports on metal3
foreach {name x y} {
    inp -10.0 72.9  inn 7.5 73.6  outp -30.0 98.6  outn 30.0 98.6
    vcm -5.0 34.2  cmfb -10.0 86.9  trimp -12.0 66.6  trimn 9.0 68.6
    ibias -20.0 94.2  ph1 -3.0 40.3  ph1b -3.0 28.6  ph2 3.0 41.0  ph2b 3.0 27.9
    vdda -33.0 88.6  vssa 30.0 50.8
} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c metal3
}

# check that no two nets come closer than the metal spacing
proc overlaps {a b gap} {
    lassign $a la x1 y1 x2 y2 na
    lassign $b lb u1 v1 u2 v2 nb
    return [expr {$la eq $lb && $na ne $nb && $x1 < $u2 + $gap && $u1 < $x2 + $gap && $y1 < $v2 + $gap && $v1 < $y2 + $gap}]
}
set clashes 0
set n [llength $shapes]
for {set i 0} {$i < $n} {incr i} {
    set a [lindex $shapes $i]
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        set b [lindex $shapes $j]
        if {[overlaps $a $b 0.24]} {
            puts "clash: $a / $b"
            incr clashes
        }
    }
}
puts "net clearance check: $clashes clashes among $n shapes"
if {$clashes > 0} { error "$clashes places where two nets come too close" }

# Magic writes no EXTBlock (111/0) over rppd. The boxes go into a small GDS that is
# read back read-only and placed in the top cell.
proc gdsreal {v} {
    set e 64
    while {$v >= 1} { set v [expr {$v / 16.0}]; incr e }
    while {$v < 0.0625} { set v [expr {$v * 16.0}]; incr e -1 }
    set m [expr {wide(round($v * 2 ** 56))}]
    return [binary format c $e][string range [binary format W $m] 1 end]
}
proc record {type data} {
    return [binary format Su [expr {4 + [string length $data]}]][binary format H4 $type]$data
}
proc gdsstring {s} {
    if {[string length $s] % 2} { append s "\0" }
    return $s
}
proc extblock_gds {file cell boxes} {
    set date [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set out [record 0002 [binary format S 600]]
    append out [record 0102 $date] [record 0206 [gdsstring extblock]]
    append out [record 0305 [gdsreal 0.001][gdsreal 1e-9]]
    append out [record 0502 $date] [record 0606 [gdsstring $cell]]
    foreach b $boxes {
        lassign [lmap v $b {expr {round($v * 1000)}}] x1 y1 x2 y2
        append out [record 0800 ""] [record 0d02 [binary format S 111]] [record 0e02 [binary format S 0]]
        append out [record 1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append out [record 1100 ""]
    }
    append out [record 0700 ""] [record 0400 ""]
    set f [open $file wb]
    puts -nonewline $f $out
    close $f
}

# add the EXTBlock cell
puts "adding EXTBlock over [llength $extblock] resistor arrays"
file mkdir build/layout
extblock_gds build/layout/cendel_ota_extblock.gds cendel_ota_extblock $extblock
gds readonly true
gds read build/layout/cendel_ota_extblock.gds
load cendel_ota
place cendel_ota_extblock 0 0
gds readonly false

# write the layout
select top cell
puts "cendel_ota is [box width] by [box height] um"
gds write build/layout/cendel_ota.gds
puts "wrote build/layout/cendel_ota.gds"
} problem]} {
    puts stderr "cendel_ota layout failed: $problem"
    exit 1
}
quit -noprompt
