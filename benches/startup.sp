* cendel bias start-up from a held zero-current state
.param tramp=5u
.param trelease=10u

* supply ramps and is up long before the release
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

* Hold both core gates at their off rails until the release. A ramp alone starts the core by
* coupling before the supply reaches 90%, so it never shows the start-up path at work.
vhold hctl 0 pwl(0 1 {trelease} 1 {trelease+2n} 0)
shold_ng xdut.ng vssa hctl 0 holdsw
shold_pg xdut.pg vdda hctl 0 holdsw
.model holdsw sw vt=0.5 vh=0 ron=10 roff=1e15

.control
set num_threads=1
tran 10n 30u uic
meas tran iheld find i(vm1) at=9.9u
meas tran ifinal find i(vm1) at=29u
let iheld_na = iheld*1e9
echo "held current $&iheld_na nA"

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
let t_start = (tin - 10u)*1e6

* A core that never left zero current gets the whole 20 us window as its figure.
if ifinal < 1u
  echo "bias current $&ifinal A at the end: the core did not start"
  let t_start = 20
end
echo "t_start_us = $&t_start"
let iota1_ua = ifinal*1e6
echo "ib_ota1_ua = $&iota1_ua"
meas tran isup avg i(vsup) from=25u to=29u
let isup_ua = -isup*1e6
echo "supply_ua = $&isup_ua"
.endc
.end
