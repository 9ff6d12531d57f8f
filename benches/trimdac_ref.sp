cendel trim DAC reference loop gain, DAC alone
.option optran 0 0 0

* supply
vdda_src vdda_s 0 {vdd}
rdda vdda_s vdda 0.5

* reference through its pins, decoupled off chip
vrefp_src refp_s 0 2.25
rrefp refp_s refp_b 10
lrefp refp_b refp 5n
vrefn_src refn_s 0 1.05
rrefn refn_s refn_b 10
lrefn refn_b refn 5n
cref refp_b refn_b 100n

* bench sink in place of the master bias output ib_trim
iib_trim ib_trim 0 dc 5u

* code pins at 3.3 V logic levels
vc5_src c5_s 0 {vdd}
rc5 c5_s c5 50
vc4_src c4_s 0 0
rc4 c4_s c4 50
vc3_src c3_s 0 0
rc3 c3_s c3 50
vc2_src c2_s 0 0
rc2 c2_s c2 50
vc1_src c1_s 0 0
rc1 c1_s c1 50
vc0_src c0_s 0 0
rc0 c0_s c0 50

xdut c5 c4 c3 c2 c1 c0 refp refn ib_trim ioutp ioutn vdda 0 cendel_trimdac

* fold-node stand-ins, 10 kohm like the cascode source they feed
vmeterp ioutp foldp 0
xfoldp foldp 0 0 rppd w=0.5u l=19.5u b=0
vmetern ioutn foldn 0
xfoldn foldn 0 0 rppd w=0.5u l=19.5u b=0

* Open the loop for AC only: a 1 F hold on the gate line kills the loop, and the injected
* current then sees the sense node's open-loop impedance. Closed-loop impedance is that over 1 + T.
chold xdut.gate vdda 1
iinject 0 xdut.sense dc 0 ac 1

.control
set num_threads=1
op
let high = v(vdda)
set level = $&high
set pm_least = 1000
set fc_least = 0

foreach code 0 32 63
  * set the code pins
  let bits = $code
  let b5 = floor(bits/32)
  let b4 = floor(bits/16) - 2*b5
  let b3 = floor(bits/8) - 2*floor(bits/16)
  let b2 = floor(bits/4) - 2*floor(bits/8)
  let b1 = floor(bits/2) - 2*floor(bits/4)
  let b0 = bits - 2*floor(bits/2)
  let v5 = b5*$level
  let v4 = b4*$level
  let v3 = b3*$level
  let v2 = b2*$level
  let v1 = b1*$level
  let v0 = b0*$level
  alter vc5_src dc = $&v5
  alter vc4_src dc = $&v4
  alter vc3_src dc = $&v3
  alter vc2_src dc = $&v2
  alter vc1_src dc = $&v1
  alter vc0_src dc = $&v0

  * unit current from both outputs
  op
  let iunit = (i(vmeterp) + i(vmetern))/63
  set iunit_now = $&iunit
  set iunit_$code = $&iunit

  * A failed op leaves every node near zero, so check that the loop regulates.
  let regulation = abs(v(xdut.sense) - v(xdut.tap))
  let broken = (regulation gt 0.01) + (iunit lt 1e-8) + (v(xdut.tap) lt 1)
  if broken > 0
    echo "code $code: reference loop not regulating, margin forced to zero"
    set pm_least = 0
  end

  * open-loop impedance, then closed
  alter chold = 1
  ac dec 40 10 1g
  let zopen = v(xdut.sense)
  set openplot = $curplot
  alter chold = 1e-18
  ac dec 40 10 1g
  let t = {$openplot}.zopen/v(xdut.sense) - 1
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0
  meas ac phase find tph at=fc
  let pm = 180 + phase
  echo "code $code: phase margin $&pm deg at $&fc Hz, unit current $iunit_now A"
  if pm < $pm_least
    set pm_least = $&pm
    set fc_least = $&fc
  end
end

let pm_deg = $pm_least
let ugf_khz = $fc_least/1e3
let i_unit_na = $iunit_32*1e9
print pm_deg ugf_khz i_unit_na
.endc
.end
