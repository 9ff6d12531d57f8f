cendel amplifier loop gains in both integrators
.param period=390.625n

* supplies, ramped from zero for the settling runs
vdda_src vdda 0 dc {vdd} pwl 0 0 1u {vdd}
vamp_src vdda vdda_amp 0
vssa_src vssa 0 0
vvcm_src vcm_s 0 dc 1.65 pwl 0 0 1u 1.65
rvcm vcm_s vcm 1k
cvcm vcm 0 20p
vref_src vref 0 dc 1.65 pwl 0 0 1u 1.65

* master bias with its other users
xbias ib_ota1 ib_ota2 ib_trim ib_comp vdda vssa cendel_bias
xusert ib_trim ib_trim vdda vdda sg13_hv_pmos w=10u l=1u ng=2 as=0

* trim DAC at code 32, about 3.3 uA into each fold node
itrimp 0 trimp 3.3u
itrimn 0 trimn 3.3u

* Clocks run through 50 ohm during settling. The series sources hold one phase for the small-signal runs.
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

* integrator switch states, gain 1 is on
esw2 sw2 0 vdda 0 0
esw2b sw2b 0 vdda 0 1
esw1 sw1 0 vdda 0 0
esw1b sw1b 0 vdda 0 1
eswr swr 0 vdda 0 0
eswrb swrb 0 vdda 0 1

* amplifier with Middlebrook probes at its inputs
xdut ap an x1p x1n vcm cmfb trimp trimn ib_ota1 ph1 ph1b ph2 ph2b vdda_amp vssa cendel_ota
vprp ap g1p dc 0 ac 0
vprn an g1n dc 0 ac 0
iprp 0 ap dc 0 ac 0
iprn 0 an dc 0 ac 0

* The cmfb hold is a 1 GH choke from a bench source, above 6 Tohm from 1 kHz up and exact at DC.
* A 1 Tohm resistor from a fixed source fails at ff_hot, where 14 pA of junction leakage moves cmfb by volts.
vhold hold_s 0 2.5
lhold hold_s cmfb 1e9

* drive for the common-mode loop, and output shorts for its reference run
vcmdrv cdrv 0 dc 2.5 ac 0
rcdrv cdrv cmfb 1e15
rshp x1p shp 1e15
cshp shp 0 1
rshn x1n shn 1e15
cshn shn 0 1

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

* second amplifier with its own probes, hold and drives, no trim current
xdut_2 ap_2 an_2 x1p_2 x1n_2 vcm cmfb_2 trimp_2 trimn_2 ib_ota2 ph1 ph1b ph2 ph2b vdda_amp_2 vssa cendel_ota
vamp_src_2 vdda vdda_amp_2 0
vprp_2 ap_2 g1p_2 dc 0 ac 0
vprn_2 an_2 g1n_2 dc 0 ac 0
iprp_2 0 ap_2 dc 0 ac 0
iprn_2 0 an_2 dc 0 ac 0
vhold_2 hold_s_2 0 2.5
lhold_2 hold_s_2 cmfb_2 1e9
vcmdrv_2 cdrv_2 0 dc 2.5 ac 0
rcdrv_2 cdrv_2 cmfb_2 1e15
rshp_2 x1p_2 shp_2 1e15
cshp_2 shp_2 0 1
rshn_2 x1n_2 shn_2 1e15
cshn_2 shn_2 0 1

* second integrator around it, Cs2 and Cd2 on one top plate
xci2p g1n_2 x1p_2 cap_cmim w=18.26u l=18.26u
xci2n g1p_2 x1n_2 cap_cmim w=18.26u l=18.26u
xrs2p g1n_2 x1p_2 swr swrb vdda vssa cendel_sw
xrs2n g1p_2 x1n_2 swr swrb vdda vssa cendel_sw
xsv2p_2 t2p_2 g1n_2 sw2 sw2b vdda vssa cendel_sw
xsv2n_2 t2n_2 g1p_2 sw2 sw2b vdda vssa cendel_sw
xst2p_2 t2p_2 vcm sw1 sw1b vdda vssa cendel_sw
xst2n_2 t2n_2 vcm sw1 sw1b vdda vssa cendel_sw
xcs2p_2 t2p_2 b2p_2 cap_cmim w=18.26u l=18.26u
xcs2n_2 t2n_2 b2n_2 cap_cmim w=18.26u l=18.26u
xsb2p_2 b2p_2 vref sw1 sw1b vdda vssa cendel_sw
xsb2n_2 b2n_2 vref sw1 sw1b vdda vssa cendel_sw
xsm2p_2 b2p_2 vcm sw2 sw2b vdda vssa cendel_sw
xsm2n_2 b2n_2 vcm sw2 sw2b vdda vssa cendel_sw
xcd2p_2 t2p_2 d2p_2 cap_cmim w=12.91u l=12.91u
xcd2n_2 t2n_2 d2n_2 cap_cmim w=12.91u l=12.91u
xsd2p_2 d2p_2 vref vdda vssa vdda vssa cendel_sw
xsd2n_2 d2n_2 vref vdda vssa vdda vssa cendel_sw

* both comparators on its outputs, thresholds from the ladder
* The strobe is high through phase 1 and low in phase 2, as ph1 is.
vrefp_src refp 0 2.25
vrefn_src refn 0 1.05
xlad refp refn tp tm vcm vssa cendel_ladder
xcmph x1p_2 x1n_2 tp tm ph1 qh qhb vdda vssa cendel_comp
xcmpl x1p_2 x1n_2 tm tp ph1 ql qlb vdda vssa cendel_comp

* wire loads as in the second integrator
xw9_2 t2p_2 vssa cparasitic c=5f
xw10_2 t2n_2 vssa cparasitic c=5f
xw11_2 x1p_2 vssa cparasitic c=20f
xw12_2 x1n_2 vssa cparasitic c=20f
xw13_2 g1p_2 vssa cparasitic c=5f
xw14_2 g1n_2 vssa cparasitic c=5f

* input servo: common mode at vicm, differential output at zero
vicm_src icm 0 1.75
bsp sp 0 v = v(icm) - 0.5*(v(x1p)-v(x1n))
bsn sn 0 v = v(icm) + 0.5*(v(x1p)-v(x1n))
rsp sp g1p 100k
rsn sn g1n 100k
vicm_src_2 icm_2 0 1.65
bsp_2 sp_2 0 v = v(icm_2) - 0.5*(v(x1p_2)-v(x1n_2))
bsn_2 sn_2 0 v = v(icm_2) + 0.5*(v(x1p_2)-v(x1n_2))
rsp_2 sp_2 g1p_2 100k
rsn_2 sn_2 g1n_2 100k

.control
optran 0 1 1 0 0 0
setplot const
let lo = 0
let hi = 0
let mid = 0
let elo = 0
let ehi = 0
let miss = 0
let opok = 0
let k = 0
let ocmt = 0
let cmt = 0
let ocmt_1 = 0
let cmt_1 = 0
let ocmt_2 = 0
let cmt_2 = 0
let pm_dm = 180
let pm_cm = 180
let pm_dm_p2 = 180
let pm_dm_hold = 180
let pm_dm_rst = 180
let pm_cm_p2 = 180
let pm_cm_hold = 180
let pm_cm_rst = 180
let pm_dm_second = 180
let pm_cm_second = 180
let skip = 0
let ugf = 1e3
let fcm_min = 1e3
let bad = 0
let tstop = 31*390.625e-9
let t0 = 30*390.625e-9
set tstopv = "$&tstop"
set t0v = "$&t0"

* Runs are configuration times 1000 plus input common mode in mV above 1 V. Configurations:
* 1 phase 2, 2 phase 1 hold, 3 reset in phase 2, 4 reset in phase 1.
foreach run 1750 2750 1550 2550 3000 4000
  let runv = $run
  let cfgv = floor(runv/1000)
  let cmv = (runv - 1000*cfgv)/1000 + 1
  set cfg = "$&cfgv"
  set cm = "$&cmv"
  alter vicm_src dc = cmv

  * set the integrator switches and run the clocks
  let g2 = 0
  let g1 = 0
  let gr = 0
  if cfgv = 1
    let g2 = 1
  end
  if cfgv = 2
    let g1 = 1
  end
  if cfgv = 3
    let g2 = 1
    let gr = 1
  end
  if cfgv = 4
    let g1 = 1
    let gr = 1
  end
  let ng2 = 1 - g2
  let ng1 = 1 - g1
  let ngr = 1 - gr
  alter esw2 gain = g2
  alter esw2b gain = ng2
  alter esw1 gain = g1
  alter esw1b gain = ng1
  alter eswr gain = gr
  alter eswrb gain = ngr
  alter eph1s gain = 0
  alter eph1bs gain = 0
  alter eph2s gain = 0
  alter eph2bs gain = 0
  if cfgv < 3
    alter rsp = 100k
    alter rsn = 100k
    alter rsp_2 = 100k
    alter rsn_2 = 100k
  else
    alter rsp = 1e12
    alter rsn = 1e12
    alter rsp_2 = 1e12
    alter rsn_2 = 1e12
  end

  * settle the CMFB from uncharged capacitors, then average the last cycle
  * A 5 ns step cap gave the same averages within 2 uV and the same margins as 1 ns at tt, in 30%
  * less time; the bisection below sets the hold to 2 mV anyway.
  save v(cmfb) v(x1p) v(x1n) v(g1p) v(g1n) v(ap) v(an) i(vamp_src) i(vprp) i(vcmdrv)
  save v(cmfb_2) v(x1p_2) v(x1n_2) v(g1p_2) v(g1n_2) v(ap_2) v(an_2) i(vamp_src_2) i(vprp_2) i(vcmdrv_2)
  tran 1n $tstopv 0 5n uic
  let ocm = (v(x1p)+v(x1n))/2
  meas tran cmfb_avg avg v(cmfb) from=$t0v to=$tstopv
  meas tran ocm_avg avg ocm from=$t0v to=$tstopv
  meas tran iamp avg i(vamp_src) from=$t0v to=$tstopv
  let const.ocmt_1 = ocm_avg
  let const.cmt_1 = cmfb_avg
  let iamp_ua = iamp*1e6
  let ocm_2 = (v(x1p_2)+v(x1n_2))/2
  meas tran cmfb_avg_2 avg v(cmfb_2) from=$t0v to=$tstopv
  meas tran ocm_avg_2 avg ocm_2 from=$t0v to=$tstopv
  meas tran iamp_2 avg i(vamp_src_2) from=$t0v to=$tstopv
  let const.ocmt_2 = ocm_avg_2
  let const.cmt_2 = cmfb_avg_2
  let iamp_2_ua = iamp_2*1e6
  if cfgv < 3
    echo "run $run: configuration $cfg, input common mode $cm V, amplifier currents $&iamp_ua and $&iamp_2_ua uA"
  else
    echo "run $run: configuration $cfg, inputs on the outputs, amplifier currents $&iamp_ua and $&iamp_2_ua uA"
  end

  * hold the phase of this configuration
  if cfgv = 2
    alter eph1s gain = -1
    alter eph1bs gain = 1
  end
  if cfgv = 4
    alter eph1s gain = -1
    alter eph1bs gain = 1
  end
  if cfgv = 1
    alter eph2s gain = -1
    alter eph2bs gain = 1
  end
  if cfgv = 3
    alter eph2s gain = -1
    alter eph2bs gain = 1
  end
  if cfgv < 3
    alter rsp = 100meg
    alter rsn = 100meg
    alter rsp_2 = 100meg
    alter rsn_2 = 100meg
  end

  * Hold each cmfb at its settled average first. A hold left at its start value can make the
  * other amplifier's operating point fail, which fails the whole op.
  alter vhold dc = const.cmt_1
  alter vhold_2 dc = const.cmt_2

  * judge both amplifiers, the second only at its own input common mode
  foreach amp 1 2
    let const.skip = 0
    if $amp = 1
      set s = ""
      let const.ocmt = const.ocmt_1
      let const.cmt = const.cmt_1
    else
      set s = "_2"
      let const.ocmt = const.ocmt_2
      let const.cmt = const.cmt_2
      if $cfg < 3
        if $cm < 1.6
          let const.skip = 1
        end
      end
    end
    if const.skip = 0

      * Bisect the hold within 2 mV of the settled average. In reset the outputs move 40 to 100 mV per
      * mV of cmfb, and further out a static op can land on a second solution with the outputs near
      * vdda and the input pair off. A failed op, an unbracketed hold or a reading outside the
      * bracket's own counts as a miss.
      let const.lo = const.cmt - 0.002
      let const.hi = const.cmt + 0.002
      let const.elo = 0
      let const.ehi = 0
      let const.miss = 0
      let const.k = 0
      repeat 18

        * read both ends first, then halve the bracket
        let const.mid = (const.lo + const.hi)/2
        if const.k = 0
          let const.mid = const.lo
        end
        if const.k = 1
          let const.mid = const.hi
        end
        alter vhold$s dc = const.mid

        * A failed op still makes a plot, but with empty vectors.
        let const.opok = 0
        op
        let found = length(v(x1p$s))
        if found = 1
          let const.opok = 1
        end
        let cmfb_v = const.mid
        if const.opok = 0
          echo "run $run, amplifier $amp: op failed with cmfb at $&cmfb_v V"
          let const.miss = 1
        else
          let err = (v(x1p$s)+v(x1n$s))/2 - const.ocmt

          * check the ends bracket the settled output common mode
          if const.k = 0
            let const.elo = err
            if err <= 0
              echo "run $run, amplifier $amp: the output common mode is low even with cmfb at $&cmfb_v V"
              let const.miss = 1
            end
          end
          if const.k = 1
            let const.ehi = err
            if err >= 0
              echo "run $run, amplifier $amp: the output common mode is high even with cmfb at $&cmfb_v V"
              let const.miss = 1
            end
          end

          * move the bracket, and catch a reading that breaks monotony
          if const.k > 1
            let outside = 0
            if err > const.elo
              let outside = 1
            end
            if err < const.ehi
              let outside = 1
            end
            if outside > 0
              echo "run $run, amplifier $amp: op with cmfb at $&cmfb_v V left the output common mode $&err V off, outside the bracket"
              let const.miss = 1
            end
            if err > 0
              let const.lo = const.mid
              let const.elo = err
            else
              let const.hi = const.mid
              let const.ehi = err
            end
          end
        end
        let const.k = const.k + 1
      end

      * hold the middle and check it
      let const.mid = (const.lo + const.hi)/2
      alter vhold$s dc = const.mid
      alter vcmdrv$s dc = const.mid
      let const.opok = 0
      op
      let found = length(v(x1p$s))
      if found = 1
        let const.opok = 1
      end
      if const.opok = 0
        echo "run $run, amplifier $amp: op failed at the hold"
        let const.miss = 1
      else
        let hold_mv = 1000*(v(cmfb$s) - const.cmt)
        let ocm_err_mv = 1000*((v(x1p$s)+v(x1n$s))/2 - const.ocmt)
        echo "run $run, amplifier $amp: cmfb held $&hold_mv mV from its settled average, output common mode off by $&ocm_err_mv mV"
        if abs(ocm_err_mv) > 1
          let const.miss = 1
        end
      end
      if const.miss > 0
        echo "run $run, amplifier $amp: the hold missed the settled output common mode, margins set to 0"
        let const.bad = 1
      end

      * differential loop, voltage then current injection
      alter vprp$s acmag = 1
      alter vprn$s acmag = -1
      ac dec 40 1k 10g
      let tv = -v(g1p$s)/v(ap$s)
      set pa = $curplot
      alter vprp$s acmag = 0
      alter vprn$s acmag = 0
      alter iprp$s acmag = 1
      alter iprn$s acmag = -1
      ac dec 40 1k 10g
      alter iprp$s acmag = 0
      alter iprn$s acmag = 0
      let ti = i(vprp$s)/(1 - i(vprp$s))
      let t = ({$pa}.tv*ti - 1)/({$pa}.tv + ti + 2)
      let tmag = mag(t)
      let tph = 180/pi*cph(t)
      meas ac fdm when tmag=1 fall=1
      meas ac phdm find tph at=fdm
      let pmdm = 180 + phdm
      let fdm_mhz = fdm/1e6
      echo "run $run, amplifier $amp: differential loop crosses at $&fdm_mhz MHz with $&pmdm deg"
      if pmdm < const.pm_dm
        let const.pm_dm = pmdm
      end
      if $amp = 2
        if pmdm < const.pm_dm_second
          let const.pm_dm_second = pmdm
        end
      end
      if cfgv = 1
        if pmdm < const.pm_dm_p2
          let const.pm_dm_p2 = pmdm
        end
        if fdm_mhz < const.ugf
          let const.ugf = fdm_mhz
        end
      end
      if cfgv = 2
        if pmdm < const.pm_dm_hold
          let const.pm_dm_hold = pmdm
        end
      end
      if cfgv > 2
        if pmdm < const.pm_dm_rst
          let const.pm_dm_rst = pmdm
        end
      end

      * The CMFB loop passes only through internal nodes, so its return ratio at cmfb is taken from two
      * driving-point admittances there: free outputs (yin) and outputs held at AC ground (ycc).
      alter vcmdrv$s acmag = 1
      alter rcdrv$s = 1e-3
      ac dec 40 1k 10g
      let yin = -i(vcmdrv$s)/v(cmfb$s)
      set pb = $curplot
      alter rshp$s = 1e-3
      alter rshn$s = 1e-3
      ac dec 40 1k 10g
      alter rshp$s = 1e15
      alter rshn$s = 1e15
      alter rcdrv$s = 1e15
      alter vcmdrv$s acmag = 0
      let ycc = -i(vcmdrv$s)/v(cmfb$s)
      let t = {$pb}.yin/ycc - 1
      let tmag = mag(t)
      let tph = 180/pi*cph(t)
      meas ac fcm when tmag=1 fall=1
      meas ac phcm find tph at=fcm
      let pmcm = 180 + phcm
      let fcm_mhz = fcm/1e6
      echo "run $run, amplifier $amp: common-mode loop crosses at $&fcm_mhz MHz with $&pmcm deg"
      if pmcm < const.pm_cm
        let const.pm_cm = pmcm
      end
      if $amp = 2
        if pmcm < const.pm_cm_second
          let const.pm_cm_second = pmcm
        end
      end
      if fcm_mhz < const.fcm_min
        let const.fcm_min = fcm_mhz
      end
      if cfgv = 1
        if pmcm < const.pm_cm_p2
          let const.pm_cm_p2 = pmcm
        end
      end
      if cfgv = 2
        if pmcm < const.pm_cm_hold
          let const.pm_cm_hold = pmcm
        end
      end
      if cfgv > 2
        if pmcm < const.pm_cm_rst
          let const.pm_cm_rst = pmcm
        end
      end
    end
  end
end

* report the least margins; a missed hold fails them
setplot const
if bad > 0
  let pm_dm = 0
  let pm_cm = 0
end
echo "pm_dm_phase2_deg = $&pm_dm_p2"
echo "pm_dm_hold_deg = $&pm_dm_hold"
echo "pm_dm_reset_deg = $&pm_dm_rst"
echo "pm_cm_phase2_deg = $&pm_cm_p2"
echo "pm_cm_hold_deg = $&pm_cm_hold"
echo "pm_cm_reset_deg = $&pm_cm_rst"
echo "ugf_mhz = $&ugf"
echo "cm_crossing_mhz = $&fcm_min"
echo "pm_dm_second_deg = $&pm_dm_second"
echo "pm_cm_second_deg = $&pm_cm_second"
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
.endc
.end
