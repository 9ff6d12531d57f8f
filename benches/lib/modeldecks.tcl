# cendel model bench decks

namespace eval modeldecks {
    variable period 390.625e-9
}

# supplies, reference and common mode, each with a DC value for the static points
proc modeldecks::supplies {ramp} {
    return "vdda_src vdda 0 dc {vdd} pwl 0 0 $ramp {vdd}
vssa_src vssa 0 0
vrefp_src refp_s 0 dc 2.25 pwl 0 0 $ramp 2.25
rrefp refp_s refp_b 10
lrefp refp_b refp 5n
vrefn_src refn_s 0 dc 1.05 pwl 0 0 $ramp 1.05
rrefn refn_s refn_b 10
lrefn refn_b refn 5n
cref refp_b refn_b 100n
vvcm_src vcm_s 0 dc 1.65 pwl 0 0 $ramp 1.65
rvcm vcm_s vcm 1k
cvcm vcm 0 20p
"
}

# first amplifier in the first integrator, held in phase 2: gain curve, loop and .noise
proc modeldecks::amplifier {header netlist} {
    variable period
    set tstop [expr {31 * $period}]
    set t0 [expr {30 * $period}]
    return "* cendel first amplifier in phase 2
.include $header
.include $netlist
.option sparse
.param period=$period

* supplies ramped from zero for the settling run
[supplies 1u]
vref_src vref 0 dc 1.65 pwl 0 0 1u 1.65

* master bias, the second amplifier's share into a diode
xbias ib_ota1 ib_ota2 ib_trim 0 vdda vssa cendel_bias
xuser2 ib_ota2 ib_ota2 vdda vdda sg13_hv_pmos w=20u l=1u ng=4 as=0

* trim DAC at code 32, ioutp into trimn as in the integrator
vc5_src c5_s 0 dc {vdd} pwl 0 0 1u {vdd}
rc5 c5_s c5 50
vclo_src clo_s 0 0
rclo clo_s clo 50
xtrim c5 clo clo clo clo clo refp refn ib_trim trimn trimp vdda vssa cendel_trimdac

* Clocks run through 50 ohm while the CMFB settles. The series sources then hold phase 2.
vph1 ph1_p 0 pulse 0 {vdd} 2n 2n 2n {period/2-9n} {period}
eph1s ph1_p ph1_s vdda 0 0
rph1 ph1_s ph1 50
vph1b ph1b_p 0 pulse {vdd} 0 2n 2n 2n {period/2-9n} {period}
eph1bs ph1b_p ph1b_s vdda 0 0
rph1b ph1b_s ph1b 50
vph2 ph2_p 0 pulse 0 {vdd} {period/2+2n} 2n 2n {period/2-9n} {period}
eph2s ph2_p ph2_s vdda 0 0
rph2 ph2_s ph2 50
vph2b ph2b_p 0 pulse {vdd} 0 {period/2+2n} 2n 2n {period/2-9n} {period}
eph2bs ph2b_p ph2b_s vdda 0 0
rph2b ph2b_s ph2b 50

* integrator switches held in phase 2
esw2 sw2 0 vdda 0 1
esw2b sw2b 0 vdda 0 0
esw1 sw1 0 vdda 0 0
esw1b sw1b 0 vdda 0 1
eswr swr 0 vdda 0 0
eswrb swrb 0 vdda 0 1

* amplifier with a probe source in series with each input
xdut ap an x1p x1n vcm cmfb trimp trimn ib_ota1 ph1 ph1b ph2 ph2b vdda vssa cendel_ota
vprp ap g1p dc 0 ac 0
vprn an g1n dc 0 ac 0

* The cmfb hold is a 1 GH choke from a bench source, open from 10 Hz up and exact at DC.
vhold hold_s 0 2.5
lhold hold_s cmfb 1e9

* first integrator around the amplifier
xci1p g1n x1p cap_cmim w=51.64u l=51.64u
xci1n g1p x1n cap_cmim w=51.64u l=51.64u
xrs1p g1n x1p swr swrb vdda vssa cendel_sw
xrs1n g1p x1n swr swrb vdda vssa cendel_sw
xsv1p t1p g1n sw2 sw2b vdda vssa cendel_sw
xsv1n t1n g1p sw2 sw2b vdda vssa cendel_sw
xst1p t1p vcm sw1 sw1b vdda vssa cendel_sw
xst1n t1n vcm sw1 sw1b vdda vssa cendel_sw
xcs1p t1p b1p cap_cmim w=25.82u l=25.82u
xcs1n t1n b1n cap_cmim w=25.82u l=25.82u
xsb1p b1p vref vdda vssa vdda vssa cendel_sw
xsb1n b1n vref vdda vssa vdda vssa cendel_sw

* second integrator's sampling branch, its virtual ground stood in by vcm
xsb2p x1p b2p sw1 sw1b vdda vssa cendel_sw
xsb2n x1n b2n sw1 sw1b vdda vssa cendel_sw
xsm2p b2p vcm sw2 sw2b vdda vssa cendel_sw
xsm2n b2n vcm sw2 sw2b vdda vssa cendel_sw
xcs2p t2p b2p cap_cmim w=18.26u l=18.26u
xcs2n t2n b2n cap_cmim w=18.26u l=18.26u
xst2p t2p vcm sw1 sw1b vdda vssa cendel_sw
xst2n t2n vcm sw1 sw1b vdda vssa cendel_sw
xsv2p t2p vcm sw2 sw2b vdda vssa cendel_sw
xsv2n t2n vcm sw2 sw2b vdda vssa cendel_sw

* wire loads as in the integrator
xw3 t1p vssa cparasitic c=10f
xw4 t1n vssa cparasitic c=10f
xw5 g1p vssa cparasitic c=8f
xw6 g1n vssa cparasitic c=8f
xw7 x1p vssa cparasitic c=25f
xw8 x1n vssa cparasitic c=25f
xw9 t2p vssa cparasitic c=5f
xw10 t2n vssa cparasitic c=5f

* Input servo at the conversion common mode. Its arms are noiseless, so .noise sees the circuit alone.
vicm_src icm 0 1.65
vtarget tgt 0 dc 0 ac 0
bsp sp 0 v = v(icm) + 0.5*(v(tgt) - v(x1p) + v(x1n))
bsn sn 0 v = v(icm) - 0.5*(v(tgt) - v(x1p) + v(x1n))
rsp sp g1p 100k noisy=0
rsn sn g1n 100k noisy=0

.control
optran 0 1 1 0 0 0
setplot const
let lo = 0
let hi = 0
let mid = 0
let elo = 0
let ehi = 0
let k = 0
let tg = 0
let outd = 0
let ocmt = 0
let cmt = 0

* settle the CMFB from uncharged capacitors, then average the last cycle
save v(cmfb) v(x1p) v(x1n)
tran 1n $tstop 0 1n uic
let ocm = (v(x1p)+v(x1n))/2
meas tran cmfb_avg avg v(cmfb) from=$t0 to=$tstop
meas tran ocm_avg avg ocm from=$t0 to=$tstop
let const.ocmt = ocm_avg
let const.cmt = cmfb_avg
echo \"amplifier_settled \$&cmfb_avg \$&ocm_avg\"

* hold phase 2 and slow the servo
alter eph2s gain = -1
alter eph2bs gain = 1
alter rsp = 100meg
alter rsn = 100meg
save all

* Bisect the hold within 2 mV of the settled average, both ends first. A failed op or an
* unbracketed end is printed as a miss, and the bench stops on it.
let const.lo = const.cmt - 0.002
let const.hi = const.cmt + 0.002
let const.k = 0
repeat 12
  let const.mid = (const.lo + const.hi)/2
  if const.k = 0
    let const.mid = const.lo
  end
  if const.k = 1
    let const.mid = const.hi
  end
  alter vhold dc = const.mid
  op
  let found = length(v(x1p))
  if found = 1
    let err = (v(x1p)+v(x1n))/2 - const.ocmt
    if const.k = 0
      if err <= 0
        echo \"amplifier_miss low end\"
      end
    end
    if const.k = 1
      if err >= 0
        echo \"amplifier_miss high end\"
      end
    end
    if const.k > 1
      if err > 0
        let const.lo = const.mid
      else
        let const.hi = const.mid
      end
    end
  else
    echo \"amplifier_miss op\"
  end
  let const.k = const.k + 1
end
let const.mid = (const.lo + const.hi)/2
alter vhold dc = const.mid
op
let found = length(v(x1p))
if found = 1
  let hold_mv = 1000*(v(cmfb) - const.cmt)
  let ocm_err_mv = 1000*((v(x1p)+v(x1n))/2 - const.ocmt)
  echo \"amplifier_hold \$&hold_mv \$&ocm_err_mv\"
else
  echo \"amplifier_miss op\"
end

* sweep the output target, static point then 1 Hz gain at the amplifier's own pins
alter vtarget acmag = 1
let const.k = 0
while const.k < 13
  let const.tg = const.k*0.2 - 1.2
  alter vtarget dc = const.tg
  op
  let found = length(v(x1p))
  if found = 1
    let const.outd = v(x1p) - v(x1n)
    ac lin 1 1 1
    let gdb = db(mag((v(x1p)-v(x1n))/(v(ap)-v(an))))
    echo \"amplifier_gain \$&const.outd \$&gdb\"
  else
    echo \"amplifier_miss op\"
  end
  setplot const
  let const.k = const.k + 1
end
alter vtarget acmag = 0
alter vtarget dc = 0

* open-loop gain and feedback factor from the input probe at zero output
op
alter vprp acmag = 1
ac dec 20 1k 1g
let gain = mag((v(x1p)-v(x1n))/(v(ap)-v(an)))
let beta = mag((v(g1p)-v(g1n))/(v(x1p)-v(x1n)))
let loop = gain*beta
meas ac unity_hz when gain=1 fall=1
meas ac crossing_hz when loop=1 fall=1
meas ac beta_low find beta at=10e3
echo \"amplifier_loop \$&unity_hz \$&crossing_hz \$&beta_low\"
alter vprp acmag = 0

* input-referred noise against the probe, with one summary for the contributions
noise v(x1p,x1n) vprp dec 10 10 100meg 1
print all
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
"
}

# both integrators with their comparator load and cendel_clkgen: one large phase-2 step each
proc modeldecks::settling {header netlist root cmfb} {
    variable period
    set ramp 0.5e-6
    set clock_start 0.6e-6
    set free [expr {$clock_start + 3.5 * $period}]
    set cycles 8
    set release [expr {$clock_start + ($cycles + 0.25) * $period}]
    set step_at [expr {$clock_start + ($cycles + 0.5) * $period - 20e-9}]
    set from [expr {$clock_start + $cycles * $period}]
    set stop [expr {$clock_start + ($cycles + 1.05) * $period}]
    set edge 2e-9
    return "* cendel integrator steps
.include $header
.include $netlist
.include $root/cells/top/cendel_int.spice
.include $root/cells/top/cendel_quant.spice

* supplies ramp from zero
vdda_src vdda_s 0 pwl 0 0 $ramp {vdd}
rdda vdda_s vdda 0.5
vddd_src vddd_s 0 pwl 0 0 $ramp {vddd}
rddd vddd_s vddd 0.5

* reference through its pins
vrefp_src refp_s 0 pwl 0 0 $ramp 2.25
rrefp refp_s refp 10
vrefn_src refn_s 0 pwl 0 0 $ramp 1.05
rrefn refn_s refn 10

* Hold both cmfb nodes through 10 kohm at the first amplifier's settled value until the
* clocks have run for three and a half cycles, then let go. This stands in for the 30 cycles that
* the CMFB takes to settle from uncharged capacitors.
vhold hold_s 0 pwl 0 0 $ramp $cmfb
vgrip grip 0 pwl 0 1 $free 1 [expr {$free + $edge}] 0
bhold1 hold_s xint.cmfb1 i = 1e-4 * v(grip) * (v(hold_s) - v(xint.cmfb1))
bhold2 hold_s xint.cmfb2 i = 1e-4 * v(grip) * (v(hold_s) - v(xint.cmfb2))

* input -0.6 V differential at the conversion common mode, through 1 kohm
vinp_src vinp_s 0 pwl 0 0 $ramp 1.35
rinp vinp_s vinp 1k
vinn_src vinn_s 0 pwl 0 0 $ramp 1.95
rinn vinn_s vinn 1k

* DAC at zero during reset, +1 for the step
vqh_src qh_s 0 pwl 0 0 $step_at 0 [expr {$step_at + $edge}] {vdd}
rqh qh_s qh 50
vql_src ql_s 0 pwl 0 0 $ramp {vdd}
rql ql_s ql 50

* integrators in reset until phase 1 of the step's cycle
vir_src ir_s 0 pwl 0 0 $ramp {vdd} $release {vdd} [expr {$release + $edge}] 0
rir ir_s ir 50
virb_src irb_s 0 pwl 0 0 $release 0 [expr {$release + $edge}] {vdd}
rirb irb_s irb 50
vcs_src cs_s 0 0
rcs cs_s cs 50
vcsb_src csb_s 0 pwl 0 0 $ramp {vdd}
rcsb csb_s csb 50

* trim code 32
vc5_src c5_s 0 pwl 0 0 $ramp {vdd}
rc5 c5_s c5 50
vlo_src lo_s 0 0
rlo lo_s lo 50

* clock
vclka_src clka_s 0 pulse 0 {vdd} $clock_start $edge $edge [expr {$period / 2 - $edge}] $period
rclka clka_s clka 50

xbias ib_ota1 ib_ota2 ib_trim 0 vdda 0 cendel_bias
xclk clka ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strb vdda 0 cendel_clkgen
xint vinp vinn vcm refp refn x1p x1n x2p x2n qh ql cs csb ir irb
+ c5 lo lo lo lo lo ib_ota1 ib_ota2 ib_trim
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdda 0 cendel_int
xq x2p x2n refp refn vcm strb qhq qlq qhd qld vdda vddd 0 0 cendel_quant

* wire loads as in the core
xw1 ph1 0 cparasitic c=60f
xw2 ph2 0 cparasitic c=60f
xw3 ph1d 0 cparasitic c=60f
xw4 ph2d 0 cparasitic c=60f
xw5 vcm 0 cparasitic c=80f

.control
set num_threads=1
optran 0 1 1 0 0 0
save x1p x1n x2p x2n ph2 vcm
tran 0.1n $stop 0 2n uic
let x1d = v(x1p) - v(x1n)
let x2d = v(x2p) - v(x2n)
let x1cm = (v(x1p) + v(x1n))/2
let x2cm = (v(x2p) + v(x2n))/2
meas tran x1cm_at find x1cm at=$from
meas tran x2cm_at find x2cm at=$from
meas tran vcm_at find v(vcm) at=$from
echo \"settling_cm \$&x1cm_at \$&x2cm_at \$&vcm_at\"
linearize x1d x2d ph2
wrdata steps.txt x1d x2d ph2
.endc
.end
"
}

# both comparators on their ladder, each trip point bisected from below and from above
proc modeldecks::comparators {header netlist root steps} {
    variable period
    set edge 2e-9
    set first 100e-9
    set high 180e-9
    set switch_at [expr {$first + $high + 20e-9}]
    set read_at [expr {$first + $period + $high + 20e-9}]
    set stop [expr {$read_at + 10e-9}]
    return "* cendel comparator trip points
.include $header
.include $netlist
.include $root/cells/top/cendel_quant.spice

* supplies, and the reference as a board drives it
vdda_src vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd_src vddd_s 0 {vddd}
rddd vddd_s vddd 0.5
vrefp_src refp_s 0 2.25
rrefp refp_s refp_b 10
lrefp refp_b refp 5n
vrefn_src refn_s 0 1.05
rrefn refn_s refn_b 10
lrefn refn_b refn 5n
cref refp_b refn_b 100n

* Differential x2 at the ladder's common mode. The first strobe sees the level moved by the
* preset, which sets the latch's previous decision, and the second sees the level alone.
vlevel level 0 dc 0
vside side 0 dc 1
vpreset preset 0 pwl 0 0.06 $switch_at 0.06 [expr {$switch_at + $edge}] 0
bx2p x2p_s 0 v = 1.65 + 0.5*(v(level) + v(side)*v(preset))
bx2n x2n_s 0 v = 1.65 - 0.5*(v(level) + v(side)*v(preset))
rx2p x2p_s x2p 1k
rx2n x2n_s x2n 1k

* Load x2 with 1 pF a side, an estimate of what the second amplifier's output shows at a strobe
* edge (Ci2, the Miller capacitor, wiring). Behind a bare 1 kohm the comparators' kickback moved
* the trip point by some 60 mV.
cx2p x2p 0 1p
cx2n x2n 0 1p

* strobe with real edges through 50 ohm
vstrb_src strb_s 0 pulse 0 {vdd} $first $edge $edge $high $period
rstrb strb_s strb 50

xq x2p x2n refp refn vcm strb qh ql qhd qld vdda vddd 0 0 cendel_quant

.control
set num_threads=1
optran 0 1 1 0 0 0
setplot const
let lo = 0
let hi = 0
let mid = 0
let nominal = 0
let vref = 0
let k = 0
let up = 0
let half = 0
let runv = 0
let which = 0
let side = 0
let trip = 0

* reference at the pins
op
let const.vref = v(refp) - v(refn)
let const.half = v(vdda)/2
echo \"comparator_vref \$&const.vref\"

* Runs are comparator (1 upper, 2 lower) times 10 plus the side the level comes from (1 below,
* 2 above). Every name in the loop lives in the const plot, because each tran makes a new plot.
foreach run 11 12 21 22
  let const.runv = \$run
  let const.which = floor(const.runv/10)
  let const.side = const.runv - 10*const.which
  if const.which = 1
    let const.nominal = const.vref/8
  else
    let const.nominal = -const.vref/8
  end
  if const.side = 1
    alter vside dc = -1
  else
    alter vside dc = 1
  end
  let const.lo = const.nominal - 0.04
  let const.hi = const.nominal + 0.04
  let const.k = 0
  while const.k < $steps
    let const.mid = (const.lo + const.hi)/2
    alter vlevel dc = const.mid
    save qh ql
    tran 0.2n $stop 0 1n
    if const.which = 1
      meas tran decision find v(qh) at=$read_at
    else
      meas tran decision find v(ql) at=$read_at
    end
    let const.up = decision
    destroy
    setplot const
    if const.up > const.half
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    let const.k = const.k + 1
  end
  let const.trip = (const.lo + const.hi)/2
  echo \"comparator_trip \$run \$&const.trip \$&const.lo \$&const.hi\"
end
.endc
.end
"
}
