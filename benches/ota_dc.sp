cendel amplifier clocked DC transfer
.include $ROOT/benches/lib/ota_fixture.spice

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
  let const.ocm0 = (v(x1p)+v(x1n))/2
  echo "input common mode $cm V: cmfb held $&hold_mv mV from its settled average, output common mode off by $&ocm_err_mv mV"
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
