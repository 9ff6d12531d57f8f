# Trim DAC layout

drc off
snap internal

set top cendel_trimdac
set pitch_unit 3.0
set pitch_small 2.4
set pitch_bar 0.8
set pitch_track 0.6

# Round to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc pad {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Set the box to a small square for a label
proc pad_box {x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
}

# Paint one 0.19 um cut with its 5 nm border
proc cut {layer x y} {
    pad $layer $x $y 0.1 0.1
}

proc gds_record {type data} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}

proc gds_text {text} {
    if {[string length $text] % 2} {
        append text "\0"
    }
    return $text
}

# Write boxes on one layer as a one-cell GDS (nm database units)
proc write_marker {path cell layer boxes} {
    set stamp [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set data [gds_record 0x0002 [binary format S 600]]
    append data [gds_record 0x0102 $stamp]
    append data [gds_record 0x0206 [gds_text marker]]
    append data [gds_record 0x0305 [binary format H* 3E4189374BC6A7EF3944B82FA09B5A51]]
    append data [gds_record 0x0502 $stamp]
    append data [gds_record 0x0606 [gds_text $cell]]
    foreach corners $boxes {
        lassign [lmap value $corners {expr {round($value * 1000)}}] x1 y1 x2 y2
        append data [gds_record 0x0800 ""]
        append data [gds_record 0x0D02 [binary format S $layer]]
        append data [gds_record 0x0E02 [binary format S 0]]
        append data [gds_record 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append data [gds_record 0x1100 ""]
    }
    append data [gds_record 0x0700 ""]
    append data [gds_record 0x0400 ""]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}

# Make or reuse a kit device cell and measure it
proc device_cell {kind args} {
    global cell_size top
    set name [magic::gencell_makecell sg13g2::$kind {*}$args]
    if {![info exists cell_size($name)]} {
        load $name
        select top cell
        set bounds [box values]
        set cell_size($name) [list [expr {[lindex $bounds 2] - [lindex $bounds 0]}] \
            [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
        select clear
        load $top
    }
    return $name
}

# Place a cell centred on x y, which is its origin because the kit cells are symmetric
proc place {name orient x y} {
    global cell_size
    lassign $cell_size($name) width height
    if {$orient == 90} {
        lassign [list $height $width] width height
    }
    set llx [grid [expr {$x - $width / 2.0}]]
    set lly [grid [expr {$y - $height / 2.0}]]
    box values $llx $lly $llx $lly
    return [getcell $name $orient]
}

# Drop a metal2 stub from a metal1 pin above the channel to its net's track
proc from_above {net x y} {
    global track reach
    set level $track($net)
    pad m1 $x $y 0.15 0.15
    rect m2 [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via1 $x $y
    cut via2 $x $level
    lappend reach($net) $x
}

# Raise a metal4 stub from a pin below the channel, starting on metal1 or metal2
proc from_below {net x y start} {
    global track reach
    set level $track($net)
    if {$start eq "m1"} {
        pad m1 $x $y 0.15 0.15
        cut via1 $x $y
    }
    pad m2 $x $y 0.18 0.25
    pad m3 $x $y 0.18 0.25
    cut via2 $x $y
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$level + 0.15}]
    cut via3 $x $y
    cut via3 $x $level
    lappend reach($net) $x
}

# Place a row transistor as drawn (gate length along x) and tie its pins to the channel
proc row_device {kind w l x y drain gate source} {
    set name [device_cell $kind w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
    place $name 0 $x $y
    set x_drain [expr {$x - $l / 2.0 - 0.19}]
    set x_source [expr {$x + $l / 2.0 + 0.19}]
    set y_gate [expr {$y - $w / 2.0 - 0.30}]

    # Move a short gate's stub left of the drain, where the metal2 pitch allows it
    if {$l < 1.5} {
        set x_gate [expr {$x - 0.95}]
        rect m1 [expr {$x_gate - 0.15}] $y_gate $x [expr {$y_gate + 0.16}]
    } else {
        set x_gate $x
    }

    # Widen the unused top gate contact to the metal1 minimum area
    set y_top_gate [expr {$y + $w / 2.0 + 0.14}]
    rect m1 [expr {$x - 0.18}] $y_top_gate [expr {$x + 0.18}] [expr {$y_top_gate + 0.31}]

    from_above $drain $x_drain $y
    from_above $gate $x_gate $y_gate
    from_above $source $x_source $y
}

# Join two resistor ends through a local metal3 track
proc jumper {x1 y1 x2 y2 level} {
    foreach x [list $x1 $x2] y [list $y1 $y2] {
        set low [expr {min($y, $level)}]
        set high [expr {max($y, $level)}]
        rect m2 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        cut via2 $x $level
    }
    rect m3 [expr {$x1 - 0.15}] [expr {$level - 0.15}] [expr {$x2 + 0.15}] [expr {$level + 0.15}]
}

proc build {} {
    global top pitch_unit pitch_small pitch_bar pitch_track track reach

    load $top
    units microns
    box values 0 0 0 0

    # Assign the channel tracks, bottom up, with the outputs on top between empty tracks,
    # because they load the amplifier's fold nodes
    set order {vdda vssa sense gate seg1 seg2 seg3 seg4 seg5 seg6 seg7 bit2 bit1 bit0
        tap refp refn mirror ibias
        off1 off2 off3 off4 off5 off6 off7 on1 on2 on3 on4 on5 on6 on7
        c5 c4 c3 c2 c1 c0 c2b c1b c0b
        d1a d1b d2a d3a d3b d5a d5b d6a d7a d7b - ioutp - ioutn}
    set nets {}
    set level 44.4
    foreach net $order {
        if {$net ne "-"} {
            lappend nets $net
            set track($net) $level
            set reach($net) {}
        }
        set level [expr {$level + $pitch_track}]
    }
    set channel_top [expr {$level - $pitch_track}]

    # Order the units from the centre out, mirrored on both sides, so a linear gradient cancels in
    # every segment and bit. The segments' sums of squared offsets agree within 0.3%, and the bits
    # sit at 14, 18 and 22 around the segment that turns on at 31 to 32, so a quadratic gradient
    # leaves about the same error at every carry. The reference takes the eight outer pairs.
    set half {seg1 seg1 seg2 seg3 seg3 seg5 seg5 seg6 seg6 seg7
        seg2 seg4 seg7 bit2 seg4 seg2 seg7 bit1 seg6 seg4
        seg1 bit2 seg5 seg4 seg3 seg3 seg5 seg7 seg6 seg1
        seg2 ref ref ref ref ref ref ref ref}
    set sites [concat dummy dummy [lreverse $half] bit0 $half dummy dummy]
    set y_unit 20.96
    set unit [device_cell sg13_hv_pmos w 1 l 40 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
    set count [llength $sites]
    set array_right [expr {$count * $pitch_unit}]

    # Place the units, drain up
    puts "placing [llength $sites] unit sites"
    for {set site 0} {$site < $count} {incr site} {
        set x [expr {($site + 0.5) * $pitch_unit}]
        place $unit 90 $x $y_unit
        set role [lindex $sites $site]
        if {$role eq "dummy"} {
            # Short the dummy's terminals to the source rail under one plate
            rect m1 [expr {$x - 0.85}] -0.2 [expr {$x + 0.85}] 41.35
            continue
        }
        if {$role eq "ref"} {
            set net sense
        } else {
            set net $role
        }
        from_below $net $x [expr {$y_unit + 20.19}] m1
        rect m1 [expr {$x - 0.43}] -0.2 [expr {$x + 0.43}] 0.9
        foreach side {-0.72 0.72} {
            pad m1 [expr {$x + $side}] $y_unit 0.15 0.25
            cut via1 [expr {$x + $side}] $y_unit
        }
    }

    # Strap the gates and raise them at the array centre
    set first [expr {2.5 * $pitch_unit}]
    set last [expr {($count - 2.5) * $pitch_unit}]
    rect m2 [expr {$first - 0.9}] [expr {$y_unit - 0.25}] [expr {$last + 0.9}] [expr {$y_unit + 0.25}]
    from_below gate [expr {($count / 2) * $pitch_unit + $pitch_unit}] $y_unit m2

    # Draw the source rail and the well
    rect m1 -0.13 -1.2 [expr {$array_right + 0.13}] -0.2
    rect hvnsd -0.18 -1.1 [expr {$array_right + 0.18}] -0.3
    rect hvnsc 0.5 -0.95 [expr {$array_right - 0.5}] -0.45
    rect nwell -1.0 -1.85 [expr {$array_right + 1.0}] 41.92

    # Tie the well between all units, so that every unit sees the same surroundings and its
    # channel stays within 20 um of a tie (LU.a)
    for {set site 0} {$site <= $count} {incr site} {
        set x [expr {$site * $pitch_unit}]
        rect hvnsd [expr {$x - 0.18}] -1.1 [expr {$x + 0.18}] 41.3
        rect hvnsc [expr {$x - 0.08}] 0.7 [expr {$x + 0.08}] 41.0
        rect m1 [expr {$x - 0.13}] -0.2 [expr {$x + 0.13}] 41.3
    }
    foreach site [list 0 [expr {$count - 1}]] {
        from_below vdda [expr {($site + 0.5) * $pitch_unit}] $y_unit m1
    }

    # Place the resistor bars, the three chains interleaved ABCCBA with a dummy at each end
    puts "placing the resistor bars"
    set bar_length 42.31
    set per_chain 16
    set active [expr {3 * $per_chain}]
    set last_bar [expr {$active + 1}]
    set half_length [expr {$bar_length / 2.0}]
    set bar [device_cell rppd w 0.5 l $bar_length bar 0 guard 0]
    set end [expr {$half_length + 0.24}]
    set y_top [expr {$y_unit + 20.19}]
    set y_bar [expr {$y_top - $end}]
    set y_bottom [expr {$y_bar - $end}]
    set x_bar0 [expr {-4.4 - $last_bar * $pitch_bar}]
    for {set index 0} {$index <= $last_bar} {incr index} {
        place $bar 0 [expr {$x_bar0 + $index * $pitch_bar}] $y_bar
    }
    set pattern {0 1 2 2 1 0}
    foreach chain {0 1 2} {
        set positions($chain) {}
    }
    for {set position 0} {$position < $active} {incr position} {
        lappend positions([lindex $pattern [expr {$position % 6}]]) $position
    }

    # Join each chain end to end, alternating bottom and top, so both of its ends land on top
    set ends {{refp tap} {tap refn} {sense refn}}
    foreach chain {0 1 2} {
        set order $positions($chain)
        for {set i 0} {$i < $per_chain - 1} {incr i} {
            set xa [expr {$x_bar0 + ([lindex $order $i] + 1) * $pitch_bar}]
            set xb [expr {$x_bar0 + ([lindex $order [expr {$i + 1}]] + 1) * $pitch_bar}]
            if {$i % 2 == 0} {
                jumper $xa $y_bottom $xb $y_bottom [expr {$y_bottom - 0.8 - $chain * 0.6}]
            } else {
                jumper $xa $y_top $xb $y_top [expr {$y_top + 0.8 + $chain * 0.6}]
            }
        }
        lassign [lindex $ends $chain] net_first net_last
        from_below $net_first [expr {$x_bar0 + ([lindex $order 0] + 1) * $pitch_bar}] $y_top m2
        from_below $net_last [expr {$x_bar0 + ([lindex $order end] + 1) * $pitch_bar}] $y_top m2
    }

    # Tie the substrate beside the bars and short the dummies to it
    set tie_low [expr {$y_bar - $half_length - 0.15}]
    set tie_high [expr {$y_bar + $half_length + 0.15}]
    set ties [list [expr {$x_bar0 - 1.2}] [expr {$x_bar0 + $last_bar * $pitch_bar + 1.2}]]
    foreach x_tie $ties {
        rect psd [expr {$x_tie - 0.3}] $tie_low [expr {$x_tie + 0.3}] $tie_high
        rect psc [expr {$x_tie - 0.15}] [expr {$tie_low + 0.2}] [expr {$x_tie + 0.15}] [expr {$tie_high - 0.2}]
        rect m1 [expr {$x_tie - 0.3}] $tie_low [expr {$x_tie + 0.3}] $tie_high
        from_below vssa $x_tie [expr {$tie_high - 0.3}] m1
    }
    foreach index [list 0 $last_bar] x_tie $ties {
        set x [expr {$x_bar0 + $index * $pitch_bar}]
        foreach y [list $y_top $y_bottom] {
            rect m1 [expr {min($x, $x_tie) - 0.2}] [expr {$y - 0.14}] [expr {max($x, $x_tie) + 0.2}] [expr {$y + 0.14}]
            pad m2 $x $y 0.18 0.25
        }
    }

    # Cover the bars with EXTBlock, which Magic leaves out of its GDS for rppd
    set extblock [list [expr {$x_bar0 - 0.43}] [expr {$y_bar - $half_length - 0.61}] \
        [expr {$x_bar0 + $last_bar * $pitch_bar + 0.43}] [expr {$y_bar + $half_length + 0.61}]]

    # List the device row above the channel
    set y_row [expr {$channel_top + 3.8}]
    set switches {}
    foreach level {1 2 3 4 5 6 7} {
        lappend switches [list ioutp off$level seg$level] [list ioutn on$level seg$level]
    }
    foreach bit {2 1 0} {
        lappend switches [list ioutp c${bit}b bit$bit] [list ioutn c$bit bit$bit]
    }
    set logic_p {
        {d1a c5 vdda} {d1b c4 d1a} {off1 c3 d1b}
        {d2a c5 vdda} {off2 c4 d2a}
        {d3a c5 vdda} {off3 c4 d3a} {off3 c3 d3a}
        {off4 c5 vdda}
        {off5 c5 vdda} {d5a c4 vdda} {off5 c3 d5a}
        {off6 c5 vdda} {off6 c4 vdda}
        {off7 c5 vdda} {off7 c4 vdda} {off7 c3 vdda}
        {on1 off1 vdda} {on2 off2 vdda} {on3 off3 vdda} {on4 off4 vdda}
        {on5 off5 vdda} {on6 off6 vdda} {on7 off7 vdda}
        {c2b c2 vdda} {c1b c1 vdda} {c0b c0 vdda}
    }
    set logic_n {
        {off1 c5 vssa} {off1 c4 vssa} {off1 c3 vssa}
        {off2 c5 vssa} {off2 c4 vssa}
        {off3 c5 vssa} {off3 c4 d3b} {d3b c3 vssa}
        {off4 c5 vssa}
        {off5 c5 d5b} {d5b c4 vssa} {d5b c3 vssa}
        {off6 c5 d6a} {d6a c4 vssa}
        {off7 c5 d7a} {d7a c4 d7b} {d7b c3 vssa}
        {on1 off1 vssa} {on2 off2 vssa} {on3 off3 vssa} {on4 off4 vssa}
        {on5 off5 vssa} {on6 off6 vssa} {on7 off7 vssa}
        {c2b c2 vssa} {c1b c1 vssa} {c0b c0 vssa}
    }

    # Place the switches and the logic PMOS
    puts "placing the device row"
    set x 2.0
    foreach pins $switches {
        row_device sg13_hv_pmos 1 0.4 $x $y_row {*}$pins
        set x [expr {$x + $pitch_small}]
    }
    foreach pins $logic_p {
        row_device sg13_hv_pmos 2 0.4 $x $y_row {*}$pins
        set x [expr {$x + $pitch_small}]
    }

    # Place the mirror pair, drawn alike
    set x [expr {$x + 4.3}]
    row_device sg13_hv_pmos 4 8 $x $y_row mirror mirror vdda
    set x [expr {$x + 11.0}]
    row_device sg13_hv_pmos 4 8 $x $y_row gate mirror vdda
    set p_right [expr {$x + 6.0}]

    # Draw the well and its tie over the PMOS part
    set y_tie [expr {$y_row + 3.3}]
    rect nwell -1.0 [expr {$y_row - 2.7}] $p_right [expr {$y_row + 4.3}]
    rect hvnsd -0.3 [expr {$y_tie - 0.3}] [expr {$p_right - 0.7}] [expr {$y_tie + 0.3}]
    rect hvnsc -0.1 [expr {$y_tie - 0.15}] [expr {$p_right - 0.9}] [expr {$y_tie + 0.15}]
    rect m1 -0.35 [expr {$y_tie - 0.35}] [expr {$p_right - 0.65}] [expr {$y_tie + 0.35}]
    from_above vdda 0.0 $y_tie

    # Place the loop pair, drawn alike, then the logic NMOS
    set n_left [expr {$p_right + 2.5}]
    set x [expr {$n_left + 7.0}]
    row_device sg13_hv_nmos 2 10 $x $y_row mirror sense ibias
    set x [expr {$x + 12.0}]
    row_device sg13_hv_nmos 2 10 $x $y_row gate tap ibias
    set x [expr {$x + 8.0}]
    foreach pins $logic_n {
        row_device sg13_hv_nmos 1 0.45 $x $y_row {*}$pins
        set x [expr {$x + $pitch_small}]
    }
    set n_right [expr {$x - 1.0}]
    rect hvpsd [expr {$n_left + 0.3}] [expr {$y_tie - 0.3}] $n_right [expr {$y_tie + 0.3}]
    rect hvpsc [expr {$n_left + 0.5}] [expr {$y_tie - 0.15}] [expr {$n_right - 0.2}] [expr {$y_tie + 0.15}]
    rect m1 [expr {$n_left + 0.25}] [expr {$y_tie - 0.35}] [expr {$n_right + 0.05}] [expr {$y_tie + 0.35}]
    from_above vssa [expr {$n_left + 1.0}] $y_tie

    # Draw each track over the reach of its stubs, running ports to the left edge
    set ports {c5 c4 c3 c2 c1 c0 refp refn ibias ioutp ioutn vdda vssa}
    set left [expr {$x_bar0 - 2.0}]
    foreach net $nets {
        set xs [lsort -real $reach($net)]
        if {[llength $xs] == 0} {
            error "net $net has no connection"
        }
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        if {$net in $ports} {
            set x1 $left
        }
        rect m3 $x1 [expr {$track($net) - 0.15}] $x2 [expr {$track($net) + 0.15}]
        set start($net) $x1
    }

    # Label the ports, then the inner nets that the bench probes
    set index 1
    foreach net $ports {
        pad_box [expr {$left + 0.3}] $track($net)
        label $net c m3
        select area label
        port make $index
        select clear
        incr index
    }
    foreach net {gate sense tap} {
        pad_box [expr {$start($net) + 0.15}] $track($net)
        label $net c m3
    }

    # Add EXTBlock as a read-only GDS cell, since the MASKHINTS property crashes Magic now and then
    file mkdir build/layout
    set marker build/layout/${top}_extblock.gds
    write_marker $marker ${top}_extblock 111 [list $extblock]
    gds readonly true
    gds read $marker
    load $top
    box values 0 0 0 0
    getcell ${top}_extblock

    # Write the GDS
    select top cell
    puts "writing build/layout/$top.gds, bounds [box values] um"
    gds write build/layout/$top.gds
}

if {[catch build message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
