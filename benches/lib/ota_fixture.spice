* cendel amplifier in the first integrator, clocked, for ota_dc and ota_op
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

