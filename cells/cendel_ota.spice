* cendel_ota
.subckt cendel_ota inp inn outp outn vcm cmfb trimp trimn ibias ph1 ph1b ph2 ph2b vdda vssa

* bias reference
xpbias ibias ibias vdda vdda sg13_hv_pmos w=20u l=1u ng=4 ; diode for the 10 uA sink, reference of every PMOS source
xpncasc ncasc ibias vdda vdda sg13_hv_pmos w=10u l=1u ng=2 ; 5 uA into the cascode bias diode
xnncasc ncasc ncasc vssa vssa sg13_hv_nmos w=2u l=2u ng=1 ; low W/L lifts the fold nodes above the sink saturation voltage
xppcasc pcasc pcasc vdda vdda sg13_hv_pmos w=4u l=2u ng=1 ; low W/L keeps the top sources saturated
xnpcasc pcasc firstcm vssa vssa sg13_hv_nmos w=5u l=1u ng=1 ; 5 uA mirrored from the fold sinks

* input pair and tail
xptail common ibias vdda vdda sg13_hv_pmos w=100u l=1u ng=20 ; 50 uA, wide for headroom at 1.75 V input and 3.0 V
xpinp trimp inp common common sg13_hv_pmos w=60u l=0.6u ng=6 ; 25 uA each, moderate inversion for gm1
xpinn trimn inn common common sg13_hv_pmos w=60u l=0.6u ng=6 ; pair twin

* folded cascode
xptopp topp ibias vdda vdda sg13_hv_pmos w=30u l=1u ng=6 ; 15 uA top source
xptopn topn ibias vdda vdda sg13_hv_pmos w=30u l=1u ng=6 ; top source twin
xpcascp firstp pcasc topp vdda sg13_hv_pmos w=20u l=1u ng=4 ; top cascode
xpcascn firstn pcasc topn vdda sg13_hv_pmos w=20u l=1u ng=4 ; top cascode twin
xncascp firstp ncasc trimp vssa sg13_hv_nmos w=20u l=1u ng=4 ; bottom cascode
xncascn firstn ncasc trimn vssa sg13_hv_nmos w=20u l=1u ng=4 ; bottom cascode twin
xnsinkp trimp firstcm vssa vssa sg13_hv_nmos w=40u l=1u ng=8 ; 40 uA fold sink, wide for low saturation voltage
xnsinkn trimn firstcm vssa vssa sg13_hv_nmos w=40u l=1u ng=8 ; fold sink twin

* first stage common mode
xrcmp firstp firstcm vssa rppd w=0.5u l=96u b=9 ; 500 kohm, large against the cascode output resistance
xrcmn firstn firstcm vssa rppd w=0.5u l=96u b=9 ; averaging twin

* second stage
xndrvp outp firstp vssa vssa sg13_hv_nmos w=60u l=1u ng=12 ; 60 uA, 1.5 times the fold sink it mirrors
xndrvn outn firstn vssa vssa sg13_hv_nmos w=60u l=1u ng=12 ; driver twin
xploadp outp cmfb vdda vdda sg13_hv_pmos w=72u l=0.6u ng=12 ; short L keeps the CMFB node capacitance low
xploadn outn cmfb vdda vdda sg13_hv_pmos w=72u l=0.6u ng=12 ; load twin

* Miller compensation
xrzp outp millerp vssa rppd w=1u l=8u b=0 ; nulling resistor near 1/gm2 (1 + CL/Cc)
xrzn outn millern vssa rppd w=1u l=8u b=0 ; nulling twin
xccp millerp firstp cap_cmim w=35u l=35u ; 1.8 pF for 20 MHz at feedback factor 0.75
xccn millern firstn cap_cmim w=35u l=35u ; Miller twin

* common-mode sense capacitors
xcsensep outp cmfb cap_cmim w=14u l=14u ; 0.3 pF
xcsensen outn cmfb cap_cmim w=14u l=14u ; sense twin

* switched capacitors, charged to vcm and ibias in phase 1, shared in phase 2
xcswp swtopp swbotp cap_cmim w=8.2u l=8.2u ; 0.1 pF
xcswn swtopn swbotn cap_cmim w=8.2u l=8.2u ; 0.1 pF
xn1 swtopp ph1 vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp1 swtopp ph1b vcm vdda sg13_hv_pmos w=2u l=0.4u ng=1
xn2 swbotp ph1 ibias vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp2 swbotp ph1b ibias vdda sg13_hv_pmos w=2u l=0.4u ng=1
xn3 swtopn ph1 vcm vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp3 swtopn ph1b vcm vdda sg13_hv_pmos w=2u l=0.4u ng=1
xn4 swbotn ph1 ibias vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp4 swbotn ph1b ibias vdda sg13_hv_pmos w=2u l=0.4u ng=1
xn5 swtopp ph2 outp vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp5 swtopp ph2b outp vdda sg13_hv_pmos w=2u l=0.4u ng=1
xn6 swbotp ph2 cmfb vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp6 swbotp ph2b cmfb vdda sg13_hv_pmos w=2u l=0.4u ng=1
xn7 swtopn ph2 outn vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp7 swtopn ph2b outn vdda sg13_hv_pmos w=2u l=0.4u ng=1
xn8 swbotn ph2 cmfb vssa sg13_hv_nmos w=1u l=0.45u ng=1
xp8 swbotn ph2b cmfb vdda sg13_hv_pmos w=2u l=0.4u ng=1

* wire loads
xcp_common common vssa cparasitic c=5f
xcp_trimp trimp vssa cparasitic c=5f
xcp_trimn trimn vssa cparasitic c=5f
xcp_firstp firstp vssa cparasitic c=5f
xcp_firstn firstn vssa cparasitic c=5f
xcp_outp outp vssa cparasitic c=8f
xcp_outn outn vssa cparasitic c=8f
xcp_cmfb cmfb vssa cparasitic c=5f
.ends cendel_ota
