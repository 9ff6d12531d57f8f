* cendel_ota
.subckt cendel_ota inp inn outp outn vcm cmfb trimp trimn ibias ph1 ph1b ph2 ph2b vdda vssa

* bias reference
xpbias ibias ibias vdda vdda sg13_hv_pmos w=20u l=1u ng=4 as=0 ; diode for the 10 uA sink, reference of every PMOS source
xpncasc ncasc ibias vdda vdda sg13_hv_pmos w=10u l=1u ng=2 as=0 ; 5 uA into the cascode bias
xppcasc pcasc pcasc vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0 ; low W/L keeps the top sources saturated
xnpcasc pcasc firstcm vssa vssa sg13_hv_nmos w=5u l=1u ng=1 as=0 ; 5 uA mirrored from the fold sinks

* The bottom cascode gate is 1.62 times the gate voltage of a 5u/1u device (a gate-voltage multiplier),
* so the fold nodes follow the threshold voltage and sit at about half the sink gate voltage at every
* corner. A plain diode rose 0.15 V at ff_hot and pushed the cascodes into triode.
xnncasc ncasc ncgate vssa vssa sg13_hv_nmos w=5u l=1u ng=1 as=0 ; density chosen so the multiplied voltage tracks the fold window over corners
* The divider and averaging resistors are drawn as straight 96 um bars in series, one bar for each
* segment, because the kit's Magic generator stops with an error on a bent rppd.
xrnc1_1 ncasc rnc1_1 vssa rppd w=0.5u l=96u b=0 ; 650 kohm in 13 bars, 13 against 20 sets the ratio
xrnc1_2 rnc1_1 rnc1_2 vssa rppd w=0.5u l=96u b=0 ; bar of the 650 kohm arm
xrnc1_3 rnc1_2 rnc1_3 vssa rppd w=0.5u l=96u b=0 ; bar of the 650 kohm arm
xrnc1_4 rnc1_3 rnc1_4 vssa rppd w=0.5u l=96u b=0 ; bar of the 650 kohm arm
xrnc1_5 rnc1_4 rnc1_5 vssa rppd w=0.5u l=96u b=0 ; bar of the 650 kohm arm
xrnc1_6 rnc1_5 rnc1_6 vssa rppd w=0.5u l=96u b=0 ; bar of the 650 kohm arm
xrnc1_7 rnc1_6 rnc1_7 vssa rppd w=0.5u l=96u b=0 ; bar of the 650 kohm arm
xrnc1_8 rnc1_7 rnc1_8 vssa rppd w=0.5u l=96u b=0 ; bar of the 650 kohm arm
xrnc1_9 rnc1_8 rnc1_9 vssa rppd w=0.5u l=96u b=0 ; bar of the 650 kohm arm
xrnc1_10 rnc1_9 rnc1_10 vssa rppd w=0.5u l=96u b=0 ; bar of the 650 kohm arm
xrnc1_11 rnc1_10 rnc1_11 vssa rppd w=0.5u l=96u b=0 ; bar of the 650 kohm arm
xrnc1_12 rnc1_11 rnc1_12 vssa rppd w=0.5u l=96u b=0 ; bar of the 650 kohm arm
xrnc1_13 rnc1_12 ncgate vssa rppd w=0.5u l=96u b=0 ; bar of the 650 kohm arm
xrnc2_1 ncgate rnc2_1 vssa rppd w=0.5u l=96u b=0 ; 1 Mohm in 20 bars, keeps the divider current under 1 uA
xrnc2_2 rnc2_1 rnc2_2 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_3 rnc2_2 rnc2_3 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_4 rnc2_3 rnc2_4 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_5 rnc2_4 rnc2_5 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_6 rnc2_5 rnc2_6 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_7 rnc2_6 rnc2_7 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_8 rnc2_7 rnc2_8 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_9 rnc2_8 rnc2_9 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_10 rnc2_9 rnc2_10 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_11 rnc2_10 rnc2_11 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_12 rnc2_11 rnc2_12 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_13 rnc2_12 rnc2_13 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_14 rnc2_13 rnc2_14 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_15 rnc2_14 rnc2_15 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_16 rnc2_15 rnc2_16 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_17 rnc2_16 rnc2_17 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_18 rnc2_17 rnc2_18 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_19 rnc2_18 rnc2_19 vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm
xrnc2_20 rnc2_19 vssa vssa rppd w=0.5u l=96u b=0 ; bar of the 1 Mohm arm

* input pair and tail
xptail common ibias vdda vdda sg13_hv_pmos w=100u l=1u ng=20 as=0 ; 50 uA, wide for headroom at 1.75 V input and 3.0 V
xpinp trimp inp common common sg13_hv_pmos w=60u l=0.6u ng=6 as=0 ; 25 uA each at the density of the bias core
xpinn trimn inn common common sg13_hv_pmos w=60u l=0.6u ng=6 as=0 ; pair twin

* folded cascode
xptopp topp ibias vdda vdda sg13_hv_pmos w=30u l=1u ng=6 as=0 ; 15 uA top source
xptopn topn ibias vdda vdda sg13_hv_pmos w=30u l=1u ng=6 as=0 ; top source twin
xpcascp firstp pcasc topp vdda sg13_hv_pmos w=20u l=1u ng=4 as=0 ; top cascode
xpcascn firstn pcasc topn vdda sg13_hv_pmos w=20u l=1u ng=4 as=0 ; top cascode twin
xncascp firstp ncasc trimp vssa sg13_hv_nmos w=20u l=1u ng=4 as=0 ; bottom cascode
xncascn firstn ncasc trimn vssa sg13_hv_nmos w=20u l=1u ng=4 as=0 ; bottom cascode twin
xnsinkp trimp firstcm vssa vssa sg13_hv_nmos w=40u l=1u ng=8 as=0 ; 40 uA plus the trim current, wide for low saturation voltage
xnsinkn trimn firstcm vssa vssa sg13_hv_nmos w=40u l=1u ng=8 as=0 ; fold sink twin

* first stage common mode
xrcmp_1 firstp rcmp_1 vssa rppd w=0.5u l=96u b=0 ; 500 kohm in 10 bars, large against the cascode output resistance
xrcmp_2 rcmp_1 rcmp_2 vssa rppd w=0.5u l=96u b=0 ; bar of the 500 kohm averaging resistor
xrcmp_3 rcmp_2 rcmp_3 vssa rppd w=0.5u l=96u b=0 ; bar of the 500 kohm averaging resistor
xrcmp_4 rcmp_3 rcmp_4 vssa rppd w=0.5u l=96u b=0 ; bar of the 500 kohm averaging resistor
xrcmp_5 rcmp_4 rcmp_5 vssa rppd w=0.5u l=96u b=0 ; bar of the 500 kohm averaging resistor
xrcmp_6 rcmp_5 rcmp_6 vssa rppd w=0.5u l=96u b=0 ; bar of the 500 kohm averaging resistor
xrcmp_7 rcmp_6 rcmp_7 vssa rppd w=0.5u l=96u b=0 ; bar of the 500 kohm averaging resistor
xrcmp_8 rcmp_7 rcmp_8 vssa rppd w=0.5u l=96u b=0 ; bar of the 500 kohm averaging resistor
xrcmp_9 rcmp_8 rcmp_9 vssa rppd w=0.5u l=96u b=0 ; bar of the 500 kohm averaging resistor
xrcmp_10 rcmp_9 firstcm vssa rppd w=0.5u l=96u b=0 ; bar of the 500 kohm averaging resistor
xrcmn_1 firstn rcmn_1 vssa rppd w=0.5u l=96u b=0 ; averaging twin in 10 bars
xrcmn_2 rcmn_1 rcmn_2 vssa rppd w=0.5u l=96u b=0 ; bar of the averaging twin
xrcmn_3 rcmn_2 rcmn_3 vssa rppd w=0.5u l=96u b=0 ; bar of the averaging twin
xrcmn_4 rcmn_3 rcmn_4 vssa rppd w=0.5u l=96u b=0 ; bar of the averaging twin
xrcmn_5 rcmn_4 rcmn_5 vssa rppd w=0.5u l=96u b=0 ; bar of the averaging twin
xrcmn_6 rcmn_5 rcmn_6 vssa rppd w=0.5u l=96u b=0 ; bar of the averaging twin
xrcmn_7 rcmn_6 rcmn_7 vssa rppd w=0.5u l=96u b=0 ; bar of the averaging twin
xrcmn_8 rcmn_7 rcmn_8 vssa rppd w=0.5u l=96u b=0 ; bar of the averaging twin
xrcmn_9 rcmn_8 rcmn_9 vssa rppd w=0.5u l=96u b=0 ; bar of the averaging twin
xrcmn_10 rcmn_9 firstcm vssa rppd w=0.5u l=96u b=0 ; bar of the averaging twin
xccmp firstp firstcm cap_cmim w=8.2u l=8.2u ; 0.1 pF, bypasses the 1 MHz pole of the averaging resistors
xccmn firstn firstcm cap_cmim w=8.2u l=8.2u ; bypass twin

* second stage
xndrvp outp firstp vssa vssa sg13_hv_nmos w=45u l=1u ng=9 as=0 ; 1.125 times the sink width, about 56 uA at tt
xndrvn outn firstn vssa vssa sg13_hv_nmos w=45u l=1u ng=9 as=0 ; driver twin
xploadp outp cmfb vdda vdda sg13_hv_pmos w=72u l=0.6u ng=12 as=0 ; short L keeps the CMFB node capacitance low
xploadn outn cmfb vdda vdda sg13_hv_pmos w=72u l=0.6u ng=12 as=0 ; load twin

* Miller compensation
xrzp outp millerp vssa rppd w=1u l=12u b=0 ; 3 kohm, zero placed near the output pole for 70 deg in reset
xrzn outn millern vssa rppd w=1u l=12u b=0 ; nulling twin
xccp millerp firstp cap_cmim w=35u l=35u ; 1.8 pF for 20 MHz at feedback factor 0.75
xccn millern firstn cap_cmim w=35u l=35u ; Miller twin

* common-mode sense
xcsensep outp cmfb cap_cmim w=14u l=14u ; 0.3 pF
xcsensen outn cmfb cap_cmim w=14u l=14u ; sense twin
xccmfb cmfb vdda cap_cmim w=25u l=25u ; 0.94 pF, divides the loop gain down so the CMFB loop crosses below its second pole

* switched capacitors, charged to vcm and ibias in phase 1, shared in phase 2
xcswp swtopp swbotp cap_cmim w=8.2u l=8.2u ; 0.1 pF
xcswn swtopn swbotn cap_cmim w=8.2u l=8.2u ; 0.1 pF
xn1 swtopp ph1 vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; minimum switch, little charge injection
xp1 swtopp ph1b vcm vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; minimum switch
xn2 swbotp ph1 ibias vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; minimum switch
xp2 swbotp ph1b ibias vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; minimum switch
xn3 swtopn ph1 vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; minimum switch
xp3 swtopn ph1b vcm vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; minimum switch
xn4 swbotn ph1 ibias vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; minimum switch
xp4 swbotn ph1b ibias vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; minimum switch
xn5 swtopp ph2 outp vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; minimum switch
xp5 swtopp ph2b outp vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; minimum switch
xn6 swbotp ph2 cmfb vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; minimum switch
xp6 swbotp ph2b cmfb vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; minimum switch
xn7 swtopn ph2 outn vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; minimum switch
xp7 swtopn ph2b outn vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; minimum switch
xn8 swbotn ph2 cmfb vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; minimum switch
xp8 swbotn ph2b cmfb vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; minimum switch

.ends cendel_ota
