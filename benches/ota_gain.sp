cendel amplifier DC gain alone
.param period=390.625n

* supplies, ramped from zero for the settling runs
vdda_src vdda 0 dc {vdd} pwl 0 0 1u {vdd}
vamp_src vdda vdda_amp 0
vssa_src vssa 0 0
vvcm_src vcm_s 0 dc 1.65 pwl 0 0 1u 1.65
rvcm vcm_s vcm 1k
cvcm vcm 0 20p
vref_src vref 0 dc 1.65 pwl 0 0 1u 1.65

* 10 uA bias sink and the trim current at code 32
ibias_src ibias 0 10u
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

* amplifier
xdut g1p g1n x1p x1n vcm cmfb trimp trimn ibias ph1 ph1b ph2 ph2b vdda_amp vssa cendel_ota

* The cmfb hold is a 1 GH choke from a bench source, above 6 Tohm from 1 kHz up and exact at DC.
vhold hold_s 0 2.5
lhold hold_s cmfb 1e9

* phase-2 load of the first integrator, switches left out
xci1p g1n x1p cap_cmim w=51.64u l=51.64u
xci1n g1p x1n cap_cmim w=51.64u l=51.64u
xcs1p g1n vref cap_cmim w=25.82u l=25.82u
xcs1n g1p vref cap_cmim w=25.82u l=25.82u
xcs2p x1p vcm cap_cmim w=18.26u l=18.26u
xcs2n x1n vcm cap_cmim w=18.26u l=18.26u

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
let elo = 0
let ehi = 0
let miss = 0
let opok = 0
let ocmt = 0
let cmt = 0
let k = 0
let tg = 0
let gdb = 0
let gmin = 1000
let ocm0 = 0
let iamp_max = 0
let bad = 0
let tstop = 31*390.625e-9
let t0 = 30*390.625e-9
set tstopv = "$&tstop"
set t0v = "$&t0"

foreach cm 1.75 1.55
  alter vicm_src dc = $cm
  alter vtarget dc = 0
  alter rsp = 100k
  alter rsn = 100k
  alter eph2s gain = 0
  alter eph2bs gain = 0

  * settle the CMFB from uncharged capacitors, then average the last cycle
  save v(cmfb) v(x1p) v(x1n) i(vamp_src)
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

  * Bisect within 2 mV of the settled average. Further out a static op can land on a second
  * solution with the outputs near vdda and the input pair off, and follow it to a false crossing.
  * A failed op, an unbracketed hold or a reading outside the bracket's own counts as a miss.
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
    alter vhold dc = const.mid

    * A failed op still makes a plot, but with empty vectors.
    let const.opok = 0
    op
    let found = length(v(x1p))
    if found = 1
      let const.opok = 1
    end
    let cmfb_v = const.mid
    if const.opok = 0
      echo "input common mode $cm V: op failed with cmfb at $&cmfb_v V"
      let const.miss = 1
    else
      let err = (v(x1p)+v(x1n))/2 - const.ocmt

      * check the ends bracket the settled output common mode
      if const.k = 0
        let const.elo = err
        if err <= 0
          echo "input common mode $cm V: the output common mode is low even with cmfb at $&cmfb_v V"
          let const.miss = 1
        end
      end
      if const.k = 1
        let const.ehi = err
        if err >= 0
          echo "input common mode $cm V: the output common mode is high even with cmfb at $&cmfb_v V"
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
          echo "input common mode $cm V: op with cmfb at $&cmfb_v V left the output common mode $&err V off, outside the bracket"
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
  alter vhold dc = const.mid
  let const.opok = 0
  op
  let found = length(v(x1p))
  if found = 1
    let const.opok = 1
  end
  if const.opok = 0
    echo "input common mode $cm V: op failed at the hold"
    let const.miss = 1
  else
    let hold_mv = 1000*(v(cmfb) - const.cmt)
    let ocm_err_mv = 1000*((v(x1p)+v(x1n))/2 - const.ocmt)
    let const.ocm0 = (v(x1p)+v(x1n))/2
    echo "input common mode $cm V: cmfb held $&hold_mv mV from its settled average, output common mode off by $&ocm_err_mv mV"
    if abs(ocm_err_mv) > 1
      let const.miss = 1
    end
  end
  if const.miss > 0
    echo "input common mode $cm V: the hold missed the settled output common mode, gain set to 0"
    let const.bad = 1
  end

  * sweep the output target over +-0.8 V, static point then 1 Hz gain
  alter vtarget acmag = 1
  let const.k = 0
  while const.k < 17
    let const.tg = const.k*0.1 - 0.8
    alter vtarget dc = const.tg
    op
    ac lin 1 1 1
    let const.gdb = db(mag((v(x1p)-v(x1n))/(v(g1p)-v(g1n))))
    setplot const
    if gdb < gmin
      let gmin = gdb
    end
    let tgmv = 1000*tg
    echo "input common mode $cm V: output $&tgmv mV, gain $&gdb dB"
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
echo "out_cm_mv = $&ocm_mv"
echo "iamp_ua = $&iamp_max"
echo "gain_min_db = $&gmin"
.endc
.end
