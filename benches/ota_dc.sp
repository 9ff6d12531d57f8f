cendel amplifier clocked DC transfer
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
xuser2 ib_ota2 ib_ota2 vdda vdda sg13_hv_pmos w=20u l=1u ng=4 as=0
xusert ib_trim ib_trim vdda vdda sg13_hv_pmos w=10u l=1u ng=2 as=0

* trim DAC at code 32, about 3.3 uA into each fold node
itrimp 0 trimp 3.3u
itrimn 0 trimn 3.3u

* Clocks run through 50 ohm during settling. The series sources hold phase 2 for the static runs.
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

* amplifier
xdut g1p g1n x1p x1n vcm cmfb trimp trimn ib_ota1 ph1 ph1b ph2 ph2b vdda_amp vssa cendel_ota

* The cmfb hold is a 1 GH choke from a bench source, above 6 Tohm from 1 kHz up and exact at DC.
* A 1 Tohm resistor from a fixed source fails at ff_hot, where 14 pA of junction leakage moves cmfb by volts.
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

* Input servo: the common mode is held at vicm and the differential input is set so that the
* output follows the target. Its 100 Mohm arms are far above Ci at 1 Hz, where the gain is read.
vicm_src icm 0 1.75
vtarget tgt 0 dc 0 ac 0
bsp sp 0 v = v(icm) + 0.5*(v(tgt) - v(x1p) + v(x1n))
bsn sn 0 v = v(icm) - 0.5*(v(tgt) - v(x1p) + v(x1n))
rsp sp g1p 100k
rsn sn g1n 100k

.control
optran 0 1 1 0 0 0
setplot const
let lo = 0
let hi = 0
let mid = 0
let ocmt = 0
let cmt = 0
let k = 0
let tg = 0
let oc = 0
let sm = 0
let gdb = 0
let gmin = 1000
let smin = 10000
let ocmlo = 10
let ocmhi = -10
let ocm0 = 0
let iamp_max = 0
let gm1_min = 1e6
let g_m1200 = 1000
let g_m800 = 1000
let g_m400 = 1000
let g_0 = 1000
let g_p400 = 1000
let g_p800 = 1000
let g_p1200 = 1000
let bad = 0
let tstop = 31*390.625e-9
let t0 = 30*390.625e-9
set tstopv = "$&tstop"
set t0v = "$&t0"
set pdevs = ( xptail xpinp xpinn xptopp xptopn xpcascp xpcascn xploadp xploadn xpncasc )
set ndevs = ( xncascp xncascn xnsinkp xnsinkn xndrvp xndrvn xnpcasc )

foreach cm 1.75 1.55
  alter vicm_src dc = $cm
  alter vtarget dc = 0
  alter rsp = 100k
  alter rsn = 100k
  alter eph2s gain = 0
  alter eph2bs gain = 0

  * settle the CMFB from uncharged capacitors, then average the last cycle
  save v(cmfb) v(x1p) v(x1n) v(g1p) v(g1n) i(vamp_src)
  tran 1n $tstopv 0 1n uic
  let ocm = (v(x1p)+v(x1n))/2
  meas tran cmfb_avg avg v(cmfb) from=$t0v to=$tstopv
  meas tran ocm_avg avg ocm from=$t0v to=$tstopv
  meas tran iamp avg i(vamp_src) from=$t0v to=$tstopv
  let const.ocmt = ocm_avg
  let const.cmt = cmfb_avg
  let iamp_ua = iamp*1e6
  if iamp_ua > const.iamp_max
    let const.iamp_max = iamp_ua
  end
  echo "input common mode $cm V: settled cmfb $&cmfb_avg V, output common mode $&ocm_avg V, amplifier current $&iamp_ua uA"

  * hold phase 2 and bisect the cmfb hold onto the settled output common mode
  alter eph2s gain = -1
  alter eph2bs gain = 1
  alter rsp = 100meg
  alter rsn = 100meg
  save all
  let const.lo = const.cmt - 0.05
  let const.hi = const.cmt + 0.05
  repeat 18
    let const.mid = (const.lo + const.hi)/2
    alter vhold dc = const.mid
    op
    let err = (v(x1p)+v(x1n))/2 - const.ocmt
    if err > 0
      let const.lo = const.mid
    else
      let const.hi = const.mid
    end
  end
  let const.mid = (const.lo + const.hi)/2
  alter vhold dc = const.mid
  op
  let hold_mv = 1000*(v(cmfb) - const.cmt)
  let ocm_err_mv = 1000*((v(x1p)+v(x1n))/2 - const.ocmt)
  let gm1 = @n.xdut.xpinp.nsg13_hv_pmos[gm]*1e6
  let const.ocm0 = (v(x1p)+v(x1n))/2
  if gm1 < const.gm1_min
    let const.gm1_min = gm1
  end
  echo "input common mode $cm V: cmfb held $&hold_mv mV from its settled average, output common mode off by $&ocm_err_mv mV, gm1 $&gm1 uS"
  if abs(ocm_err_mv) > 1
    echo "input common mode $cm V: the hold missed the settled output common mode, gain set to 0"
    let const.bad = 1
  end

  * sweep the output target, static point then 1 Hz gain, cmfb held throughout
  alter vtarget acmag = 1
  let const.k = 0
  while const.k < 25
    let const.tg = const.k*0.1 - 1.2
    alter vtarget dc = const.tg
    op
    let const.oc = (v(x1p)+v(x1n))/2
    let const.sm = 10000
    foreach d $pdevs
      let m = (@n.xdut.{$d}.nsg13_hv_pmos[vds] - @n.xdut.{$d}.nsg13_hv_pmos[vdss])*1000
      if m < const.sm
        let const.sm = m
      end
    end
    foreach d $ndevs
      let m = (@n.xdut.{$d}.nsg13_hv_nmos[vds] - @n.xdut.{$d}.nsg13_hv_nmos[vdss])*1000
      if m < const.sm
        let const.sm = m
      end
    end
    ac lin 1 1 1
    let const.gdb = db(mag((v(x1p)-v(x1n))/(v(g1p)-v(g1n))))
    setplot const
    if abs(tg) < 0.801
      if gdb < gmin
        let gmin = gdb
      end
      if sm < smin
        let smin = sm
      end
      if oc < ocmlo
        let ocmlo = oc
      end
      if oc > ocmhi
        let ocmhi = oc
      end
    end
    if k = 0
      if gdb < g_m1200
        let g_m1200 = gdb
      end
    end
    if k = 4
      if gdb < g_m800
        let g_m800 = gdb
      end
    end
    if k = 8
      if gdb < g_m400
        let g_m400 = gdb
      end
    end
    if k = 12
      if gdb < g_0
        let g_0 = gdb
      end
    end
    if k = 16
      if gdb < g_p400
        let g_p400 = gdb
      end
    end
    if k = 20
      if gdb < g_p800
        let g_p800 = gdb
      end
    end
    if k = 24
      if gdb < g_p1200
        let g_p1200 = gdb
      end
    end
    let tgmv = 1000*tg
    echo "input common mode $cm V: output $&tgmv mV, gain $&gdb dB, output common mode $&oc V, least saturation margin $&sm mV"
    let k = k + 1
  end
  alter vtarget acmag = 0
end

* report the worse input common mode; a missed hold fails the gain
setplot const
if bad > 0
  let gmin = 0
end
let ocm_mv = 1000*ocm0
let ocm_swing_mv = 1000*(ocmhi - ocmlo)
echo "gain_db_m1200 = $&g_m1200"
echo "gain_db_m800 = $&g_m800"
echo "gain_db_m400 = $&g_m400"
echo "gain_db_0 = $&g_0"
echo "gain_db_p400 = $&g_p400"
echo "gain_db_p800 = $&g_p800"
echo "gain_db_p1200 = $&g_p1200"
echo "out_cm_mv = $&ocm_mv"
echo "out_cm_drift_mv = $&ocm_swing_mv"
echo "iamp_ua = $&iamp_max"
echo "gm1_us = $&gm1_min"
echo "sat_margin_mv = $&smin"
echo "gain_min_db = $&gmin"
.endc
.end
