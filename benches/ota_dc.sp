cendel amplifier clocked DC transfer
.include $ROOT/benches/lib/ota_fixture.spice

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
let oc = 0
let gdb = 0
let gmin = 1000
let ocmlo = 10
let ocmhi = -10
let ocm0 = 0
let iamp_max = 0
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

  * sweep the output target, static point then 1 Hz gain, cmfb held throughout
  alter vtarget acmag = 1
  let const.k = 0
  while const.k < 25
    let const.tg = const.k*0.1 - 1.2
    alter vtarget dc = const.tg
    op
    let const.oc = (v(x1p)+v(x1n))/2
    ac lin 1 1 1
    let const.gdb = db(mag((v(x1p)-v(x1n))/(v(g1p)-v(g1n))))
    setplot const
    if abs(tg) < 0.801
      if gdb < gmin
        let gmin = gdb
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
    echo "input common mode $cm V: output $&tgmv mV, gain $&gdb dB, output common mode $&oc V"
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
echo "gain_min_db = $&gmin"
.endc
.end
