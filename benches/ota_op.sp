cendel amplifier operating point, every device's saturation margin
.include $ROOT/benches/lib/ota_fixture.spice

.control
set num_threads=1
set pdevs = ( xptail xpinp xpinn xptopp xptopn xpcascp xpcascn xploadp xploadn xpncasc )
set ndevs = ( xncascp xncascn xnsinkp xnsinkn xndrvp xndrvn xnpcasc )
let tend = 30.9*390.625e-9
set tendv = "$&tend"

* Device names exist on the schematic only, so run this bench with --schematic.
foreach cm 1750m 1550m
  alter vicm_src dc = $cm
  save v(x1p) v(x1n) i(vamp_src) @n.xdut.xpinp.nsg13_hv_pmos[gm]
  foreach d $pdevs
    save @n.xdut.{$d}.nsg13_hv_pmos[vds] @n.xdut.{$d}.nsg13_hv_pmos[vdss]
  end
  foreach d $ndevs
    save @n.xdut.{$d}.nsg13_hv_nmos[vds] @n.xdut.{$d}.nsg13_hv_nmos[vdss]
  end
  tran 1n $tendv 0 1n uic

  * margins at the end of the last phase 2
  let least = 10000
  foreach d $pdevs
    let m = (@n.xdut.{$d}.nsg13_hv_pmos[vds][length(time)-1] - @n.xdut.{$d}.nsg13_hv_pmos[vdss][length(time)-1])*1000
    echo "sat_margin_{$d}_mv_at_cm$cm = $&m"
    if m < least
      let least = m
    end
  end
  foreach d $ndevs
    let m = (@n.xdut.{$d}.nsg13_hv_nmos[vds][length(time)-1] - @n.xdut.{$d}.nsg13_hv_nmos[vdss][length(time)-1])*1000
    echo "sat_margin_{$d}_mv_at_cm$cm = $&m"
    if m < least
      let least = m
    end
  end
  let gm1 = @n.xdut.xpinp.nsg13_hv_pmos[gm][length(time)-1]*1e6
  let iamp_ua = i(vamp_src)[length(time)-1]*1e6
  echo "sat_margin_mv_at_cm$cm = $&least"
  echo "gm1_us_at_cm$cm = $&gm1"
  echo "iamp_ua_at_cm$cm = $&iamp_ua"
  destroy all
end
.endc
.end
