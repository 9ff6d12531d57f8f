* cendel bias start-up from a supply ramp
.param tramp=5u
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
rsup vsrc vdda 10
vss vssa 0 0

xdut ib1 ib2 ibt ibc vdda vssa cendel_bias

* diode-connected PMOS loads like the users
xl1 ib1 ib1 vl1 vdda sg13_hv_pmos w=20u l=1u ng=4
xl2 ib2 ib2 vdda vdda sg13_hv_pmos w=20u l=1u ng=4
xl3 ibt ibt vdda vdda sg13_hv_pmos w=10u l=1u ng=2
xl4 ibc ibc vdda vdda sg13_hv_pmos w=10u l=1u ng=2
vm1 vdda vl1 0

.control
set num_threads=1
tran 10n 30u uic
meas tran vfinal find v(vdda) at=29u
let v90 = 0.9*vfinal
meas tran t90 when v(vdda)=$&v90 rise=1
meas tran ifinal find i(vm1) at=29u
* Scan for the last sample outside the 5% band.
let dev = abs(i(vm1)/ifinal - 1)
let tv = time
let n = length(tv)
let k = n - 1
let tin = 0
while k > 0
  if dev[k] > 0.05
    let tin = tv[k]
    break
  end
  let k = k - 1
end
let t_start = (tin - t90)*1e6
if t_start < 0
  let t_start = 0
end
echo "t_start_us = $&t_start"
let ihalf = 0.5*ifinal
meas tran thalf when i(vm1)=$&ihalf rise=1
let t_half_us = thalf*1e6
echo "t_half_from_zero_us = $&t_half_us"
let iota1_ua = ifinal*1e6
echo "ib_ota1_ua = $&iota1_ua"
meas tran isup avg i(vsup) from=25u to=29u
let isup_ua = -isup*1e6
echo "supply_ua = $&isup_ua"
.endc
.end
