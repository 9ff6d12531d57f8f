# cendel settling deck and its figures
source [file join [file dirname [info script]] ngspice.tcl]

namespace eval settle {
    variable common_modes {1.55 1.75}
}

# deck text for one input common mode: largest -6 dBFS step, ending at the peak of x1
proc settle::deck {header netlist root vincm} {
    return "* cendel first integrator settling at input common mode $vincm V
.include $header
.include $netlist
.include [file join $root cells top cendel_int.spice]

.param vincm=$vincm
.param tclk=3u
.param period=390.625n

* supply ramp from zero
vdda_src vdda_s 0 pwl 0 0 2u {vdd}
rdda vdda_s vdda 0.5

* reference through its pins
vrefp_src refp_s 0 pwl 0 0 2u 2.25
rrefp refp_s refp 10
vrefn_src refn_s 0 pwl 0 0 2u 1.05
rrefn refn_s refn 10
vvcm_src vcm_s 0 pwl 0 0 2u 1.65
rvcm vcm_s vcm 1k
cvcm vcm 0 20p

* input: +0.6 V in cycle 20, then -0.6 V, through 1 kohm
vinp_src vinp_s 0 pwl 0 {vincm} {tclk+19.9*period} {vincm} {tclk+19.91*period} {vincm+0.3}
+ {tclk+20.9*period} {vincm+0.3} {tclk+20.91*period} {vincm-0.3}
rinp vinp_s vinp 1k
vinn_src vinn_s 0 pwl 0 {vincm} {tclk+19.9*period} {vincm} {tclk+19.91*period} {vincm-0.3}
+ {tclk+20.9*period} {vincm-0.3} {tclk+20.91*period} {vincm+0.3}
rinn vinn_s vinn 1k

* DAC at zero during reset, then +1
vqh_src qh_s 0 pwl 0 0 {tclk+20*period} 0 {tclk+20*period+2n} {vdd}
rqh qh_s qh 50
vql_src ql_s 0 pwl 0 0 2u {vdd}
rql ql_s ql 50

* integrators held in reset until phase 1 of cycle 20
vir_src ir_s 0 pwl 0 0 2u {vdd} {tclk+20.25*period} {vdd} {tclk+20.25*period+2n} 0
rir ir_s ir 50
virb_src irb_s 0 pwl 0 0 {tclk+20.25*period} 0 {tclk+20.25*period+2n} {vdd}
rirb irb_s irb 50
vcs_src cs_s 0 0
rcs cs_s cs 50
vcsb_src csb_s 0 pwl 0 0 2u {vdd}
rcsb csb_s csb 50

* trim code 32
vc5_src c5_s 0 pwl 0 0 2u {vdd}
rc5 c5_s c5 50
vlo_src lo_s 0 0
rlo lo_s lo 50

* clock
vclka_src clka_s 0 pulse 0 {vdd} {tclk} 2n 2n {period/2-2n} {period}
rclka clka_s clka 50

* differential output for the measures
bx1d x1d 0 v=v(x1p)-v(x1n)

xbias ib_ota1 ib_ota2 ib_trim 0 vdda 0 cendel_bias
xclk clka ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strb vdda 0 cendel_clkgen
xint vinp vinn vcm refp refn x1p x1n x2p x2n qh ql cs csb ir irb
+ c5 lo lo lo lo lo ib_ota1 ib_ota2 ib_trim
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdda 0 cendel_int

.control
set num_threads=1
save x1p x1n x1d
tran 0.2n 11.6u 0 0.5n uic

* phase 2 of cycle 21 and its end
let tp = 11.3984375e-6
let te = 11.58575e-6
let d = v(x1d)
meas tran x1_start find v(x1d) at=11.3984375e-6
meas tran x1_final find v(x1d) at=11.58575e-6
meas tran x1_high max v(x1d) from=11.3984375e-6 to=11.58575e-6
meas tran x1_low min v(x1d) from=11.3984375e-6 to=11.58575e-6
let band = 0.001 * abs(x1_final - x1_start)
let n = length(time)
let i = 0
let last = tp
while i < n
  if time\[i\] > tp
    if time\[i\] < te
      if abs(d\[i\] - x1_final) > band
        let last = time\[i\]
      end
    end
  end
  let i = i + 1
end
let ts = (last - tp) * 1e9
let x1_start_mv = 1e3 * x1_start
let x1_final_mv = 1e3 * x1_final
let x1_high_mv = 1e3 * x1_high
let x1_low_mv = 1e3 * x1_low
echo \"settle_figure t_settle_ns \$&ts\"
echo \"settle_figure x1_start_mv \$&x1_start_mv\"
echo \"settle_figure x1_final_mv \$&x1_final_mv\"
echo \"settle_figure x1_phase2_high_mv \$&x1_high_mv\"
echo \"settle_figure x1_phase2_low_mv \$&x1_low_mv\"
.endc
.end
"
}

# figures from lines \"settle_figure NAME VALUE\"; each name exactly once, a number
proc settle::figures {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^settle_figure (\S+) (.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {![string is double -strict $value] || $value != $value} { error "garbled $name: $value" }
        if {[dict exists $found $name]} { error "$name printed twice" }
        dict set found $name $value
    }
    foreach name {t_settle_ns x1_start_mv x1_final_mv x1_phase2_high_mv x1_phase2_low_mv} {
        if {![dict exists $found $name]} { error "ngspice printed no $name" }
    }
    return $found
}

# the slower of the runs, as a list of common mode and its figures
proc settle::worst {runs} {
    if {[dict size $runs] == 0} { error "no settling runs" }
    set worst {}
    dict for {cm found} $runs {
        if {$worst eq {} || [dict get $found t_settle_ns] > [dict get [lindex $worst 1] t_settle_ns]} {
            set worst [list $cm $found]
        }
    }
    return $worst
}
