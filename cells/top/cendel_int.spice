* cendel loop filter
.subckt cendel_int vinp vinn vcm refp refn x1p x1n x2p x2n qh ql cs csb ir irb
+ c5 c4 c3 c2 c1 c0 ib_ota1 ib_ota2 ib_trim
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdda vssa

* input or VCM during calibration
xmuxp vinp up csb cs vdda vssa cendel_sw
xmuxn vinn un csb cs vdda vssa cendel_sw
xcalp vcm up cs csb vdda vssa cendel_sw
xcaln vcm un cs csb vdda vssa cendel_sw

* first integrator, Cs1 = 1 pF shared by input and DAC
xsb1p up b1p ph1d ph1db vdda vssa cendel_sw
xsb1n un b1n ph1d ph1db vdda vssa cendel_sw
xdac1 d1p d1n refp refn vcm qh ql vssa ph2d ph2db vdda vssa cendel_dac

* soften the DAC step into Cs1
* Feed the DAC through a resistor and bypass it some 15 to 25 ns later. A bare DAC edge kicked the
* virtual ground, and x1 followed it through Ci1 the wrong way by more than its whole step.
xrd1p d1p b1p vssa rppd w=1u l=40u b=0 ; 10 kohm, a time constant of about 13 ns with Cs1 and its plate load
xrd1n d1n b1n vssa rppd w=1u l=40u b=0 ; twin of xrd1p
xbp1p d1p b1p ph2ramp ph2rampb vdda vssa cendel_sw
xbp1n d1n b1n ph2ramp ph2rampb vdda vssa cendel_sw
xrramp ph2d ph2ramp vssa rppd w=0.5u l=96u b=0 ; 49 kohm, about 13 ns with xcramp and the bypass gates
xrrampb ph2db ph2rampb vssa rppd w=0.5u l=96u b=0 ; twin for the PMOS gates
xcramp ph2ramp vssa cap_cmim w=11.5u l=11.5u ; 0.2 pF, sets the delay with xrramp
xcrampb ph2rampb vssa cap_cmim w=11.5u l=11.5u ; twin of xcramp

xcs1p t1p b1p cap_cmim w=25.82u l=25.82u
xcs1n t1n b1n cap_cmim w=25.82u l=25.82u
xst1p t1p vcm ph1 ph1b vdda vssa cendel_sw
xst1n t1n vcm ph1 ph1b vdda vssa cendel_sw
xsv1p t1p g1n ph2 ph2b vdda vssa cendel_sw
xsv1n t1n g1p ph2 ph2b vdda vssa cendel_sw
xci1p g1n x1p cap_cmim w=51.64u l=51.64u
xci1n g1p x1n cap_cmim w=51.64u l=51.64u
xrs1p g1n x1p ir irb vdda vssa cendel_sw
xrs1n g1p x1n ir irb vdda vssa cendel_sw
xota1 g1p g1n x1p x1n vcm cmfb1 trim1p trim1n ib_ota1 ph1 ph1b ph2 ph2b vdda vssa cendel_ota
* Cs1's p side lands on the amplifier's inn, so the offset beside u is V(inn) - V(inp).
* ioutp drives trimn: a higher code lowers V(inp) - V(inn) and so raises the offset
* beside u, as the logic expects (it lowers the code after a positive count).
xtrim c5 c4 c3 c2 c1 c0 refp refn ib_trim trim1n trim1p vdda vssa cendel_trimdac

* second integrator, Cs2 = Ci2 = 0.5 pF, separate Cd2 = 0.25 pF DAC branch
xsb2p x1p b2p ph1d ph1db vdda vssa cendel_sw
xsb2n x1n b2n ph1d ph1db vdda vssa cendel_sw
xsm2p b2p vcm ph2d ph2db vdda vssa cendel_sw
xsm2n b2n vcm ph2d ph2db vdda vssa cendel_sw
xcs2p t2p b2p cap_cmim w=18.26u l=18.26u
xcs2n t2n b2n cap_cmim w=18.26u l=18.26u
xdac2 d2p d2n refp refn vcm qh ql ph1d ph2d ph2db vdda vssa cendel_dac
xcd2p t2p d2p cap_cmim w=12.91u l=12.91u
xcd2n t2n d2n cap_cmim w=12.91u l=12.91u
xst2p t2p vcm ph1 ph1b vdda vssa cendel_sw
xst2n t2n vcm ph1 ph1b vdda vssa cendel_sw
xsv2p t2p g2n ph2 ph2b vdda vssa cendel_sw
xsv2n t2n g2p ph2 ph2b vdda vssa cendel_sw
xci2p g2n x2p cap_cmim w=18.26u l=18.26u
xci2n g2p x2n cap_cmim w=18.26u l=18.26u
xrs2p g2n x2p ir irb vdda vssa cendel_sw
xrs2n g2p x2n ir irb vdda vssa cendel_sw
xota2 g2p g2n x2p x2n vcm cmfb2 trim2p trim2n ib_ota2 ph1 ph1b ph2 ph2b vdda vssa cendel_ota

* estimated wire loads
xw1 up vssa cparasitic c=15f
xw2 un vssa cparasitic c=15f
xw3 t1p vssa cparasitic c=10f
xw4 t1n vssa cparasitic c=10f
xw5 g1p vssa cparasitic c=8f
xw6 g1n vssa cparasitic c=8f
xw7 x1p vssa cparasitic c=25f
xw8 x1n vssa cparasitic c=25f
xw9 g2p vssa cparasitic c=5f
xw10 g2n vssa cparasitic c=5f
xw11 x2p vssa cparasitic c=20f
xw12 x2n vssa cparasitic c=20f
xw13 d1p vssa cparasitic c=5f
xw14 d1n vssa cparasitic c=5f
xw15 ph2ramp vssa cparasitic c=5f
xw16 ph2rampb vssa cparasitic c=5f
.ends cendel_int
