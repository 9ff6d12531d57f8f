# cendel whole-circuit deck

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] ngspice.tcl]

# T_RST counts clock periods from the moment the supplies and the reference's common mode are
# within 1% of their final values, which the 5 us ramps reach at 4.95 us.
namespace eval wholechip {
    variable period 390.625e-9
    variable clock_start 5.5e-6
    variable supplies_settled 4.95e-6
    variable t_rst 36
    variable release_time [expr {$supplies_settled + $t_rst * $period}]
    variable threshold 0.6
}

# reset release in clock cycles after the first rising edge
proc wholechip::release_cycle {} {
    variable release_time
    variable clock_start
    variable period
    return [expr {($release_time - $clock_start) / $period}]
}

# time of the rising clock edge of cycle n
proc wholechip::edge {n} {
    variable period
    variable clock_start
    return [expr {$clock_start + $n * $period}]
}

# build the compiled logic for d_cosim if it is missing
proc wholechip::logic_image {root} {
    set image [file join $root build rtl cendel_cal.vvp]
    if {![file exists $image]} {
        error "missing $image: run make rtl first"
    }
    return $image
}

# deck text: models, cells, parents, supplies, reference, clocks and the logic
proc wholechip::deck {title root vin bypass code force_lines stop_time probes} {
    variable period
    variable clock_start
    variable release_time
    set header [ngspice::env SIGNOFF_HEADER]
    set netlist [ngspice::env SIGNOFF_NETLIST]
    set image [logic_image $root]
    set vddd [ngspice::env SIGNOFF_VDDD]
    set half_vddd [expr {$vddd / 2.0}]
    set release $release_time
    set half [expr {$period / 2.0}]
    set high [expr {$half - 2e-9}]
    set vinp [expr {1.65 + $vin / 2.0}]
    set vinn [expr {1.65 - $vin / 2.0}]
    set bits {}
    for {set i 5} {$i >= 0} {incr i -1} { lappend bits [expr {($code >> $i) & 1 ? "{vddd}" : "0"}] }

    set text "* $title
.include $header
.include $netlist
.include [file join $root cells top cendel_int.spice]
.include [file join $root cells top cendel_quant.spice]
.include [file join $root cells top cendel_core.spice]

* The XSPICE bridges cut trtol to 1, which triples the time points; xtrtol puts it back, and
* the 1 Tohm shunts keep the comparators' floating nodes from stalling the step control. These
* settings, trap and the 5 ns step cap matched the slow settings on 40 cycles within 5 uV of x1,
* and KLU matched Sparse within 1 uV while taking 18% less time. reltol 3e-4 is 30% faster but
* stalled at clock edges about once in 1400 cycles.
.option xtrtol=7 rshunt=1e12 method=trap klu

* supplies ramp from zero
vdda_src vdda_s 0 pwl 0 0 5u {vdd}
rdda vdda_s vdda 0.5
vddd_src vddd_s 0 pwl 0 0 5u {vddd}
rddd vddd_s vddd 0.5

* reference through its pins, decoupled off chip
[ngspice::board_reference 5u]

* bridge output at the input
vinp_src vinp_s 0 pwl 0 0 5u $vinp
rinp vinp_s vinp 1k
vinn_src vinn_s 0 pwl 0 0 5u $vinn
rinn vinn_s vinn 1k

* clocks in phase, 50 ohm and 2 ns edges
vclka_src clka_s 0 pulse 0 {vdd} $clock_start 2n 2n $high $period
rclka clka_s clka 50
vclkd_src clkd_s 0 pulse 0 {vddd} $clock_start 2n 2n $high $period
rclkd clkd_s clkd 50

* pad and ESD load of each clock pin
* Keep these: a bare pin is a 50 ohm node with a few fF, where the step control stalled at a
* falling clock edge (reltol 3e-4, within 50 to 220 cycles of a reproducer).
cpin_clka clka 0 1p
cpin_clkd clkd 0 1p
vrst_src rst_s 0 pwl 0 0 $release 0 [expr {$release + 2e-9}] {vddd}
rrst rst_s rst 50
vbyp_src byp_s 0 [expr {$bypass ? "{vddd}" : "0"}]
rbyp byp_s byp 50
"
    foreach i {5 4 3 2 1 0} value $bits {
        append text "vcode${i}_src cin${i}_s 0 $value\nrcode${i} cin${i}_s cin${i} 50\n"
    }
    append text "
* analog core
xcore vdda 0 vddd 0 vinp vinn refp refn clka qh ql
+ trim5 trim4 trim3 trim2 trim1 trim0 calshort intrst cendel_core

* calibration logic through d_cosim, one vector each way
abin \[clkd rst byp cin5 cin4 cin3 cin2 cin1 cin0 qh ql\]
+ \[d_clk d_rst d_byp d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_qh d_ql\] to_logic
.model to_logic adc_bridge in_low=$half_vddd in_high=$half_vddd rise_delay=50p fall_delay=50p
acal \[d_ql d_qh d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_byp d_rst d_clk\]
+ \[o_d1 o_d0 o_done o_ir o_cs o_t5 o_t4 o_t3 o_t2 o_t1 o_t0\] cal_logic
.model cal_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\]
about \[o_t5 o_t4 o_t3 o_t2 o_t1 o_t0 o_cs o_ir o_done\]
+ \[l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 l_cs l_ir done\] from_logic
.model from_logic dac_bridge out_low=0 out_high=$vddd t_rise=200p t_fall=200p

* logic output drive
rdt5 l_t5 trim5 1k
rdt4 l_t4 trim4 1k
rdt3 l_t3 trim3 1k
rdt2 l_t2 trim2 1k
rdt1 l_t1 trim1 1k
rdt0 l_t0 trim0 1k
rdcs l_cs calshort 1k
rdir l_ir intrst 1k
$force_lines
.control
set num_threads=1
save [join $probes { }]
tran 1n $stop_time 0 5n uic
wrdata out.txt [join $probes { }]
.endc
.end
"
    return $text
}

# run ngspice on a deck in the current folder; any failure, or no out.txt, is an error
proc wholechip::run {deck_text} {
    ngspice::run $deck_text
    if {![file exists out.txt]} { error "ngspice wrote no out.txt" }
}

# symbols from the 1.2 V pins at the falling clock edges of the given cycles
proc wholechip::symbols {rows qh_col ql_col first count} {
    variable period
    variable threshold
    set symbols {}
    for {set n $first} {$n < $first + $count} {incr n} {
        set t [expr {[edge $n] + $period / 2.0 - 3e-9}]
        lappend symbols [measure::level [expr {[measure::at $rows $qh_col $t] > $threshold}] \
                                         [expr {[measure::at $rows $ql_col $t] > $threshold}]]
    }
    return $symbols
}

# differential x1 at the ends of phase 1, averaged over cycles
proc wholechip::x1_mv {rows p_col n_col cycles} {
    variable period
    set values {}
    foreach n $cycles {
        set t [expr {[edge $n] + $period / 2.0 - 6e-9}]
        lappend values [expr {1e3 * ([measure::at $rows $p_col $t] - [measure::at $rows $n_col $t])}]
    }
    return [measure::mean $values]
}
