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
xrnc1 ncasc ncgate vssa rppd w=0.5u l=96u b=12 ; 650 kohm, 13 segments against 20 sets the ratio
xrnc2 ncgate vssa vssa rppd w=0.5u l=96u b=19 ; 1 Mohm, keeps the divider current under 1 uA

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
xrcmp firstp firstcm vssa rppd w=0.5u l=96u b=9 ; 500 kohm, large against the cascode output resistance
xrcmn firstn firstcm vssa rppd w=0.5u l=96u b=9 ; averaging twin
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

* wire loads
xcp_common common vssa cparasitic c=5f
xcp_trimp trimp vssa cparasitic c=5f
xcp_trimn trimn vssa cparasitic c=5f
xcp_firstp firstp vssa cparasitic c=5f
xcp_firstn firstn vssa cparasitic c=5f
xcp_outp outp vssa cparasitic c=8f
xcp_outn outn vssa cparasitic c=8f
xcp_cmfb cmfb vssa cparasitic c=5f
xcp_ncasc ncasc vssa cparasitic c=3f
.ends cendel_ota
