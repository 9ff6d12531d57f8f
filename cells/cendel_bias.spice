* cendel_bias
.subckt cendel_bias ib_ota1 ib_ota2 ib_trim ib_comp vdda vssa

* constant-gm core
xmp1 pg pg vdda vdda sg13_hv_pmos w=20u l=0.6u ng=2 as=0 ; two fingers of the input pair at its density, 8.4 uA, area for the gm1 spread
xmp2 ng pg ps ps sg13_hv_pmos w=80u l=0.6u ng=8 as=0 ; K = 4, n-well on its source like the pair
xrb vdda ps vssa rppd w=4u l=180.5u b=0 ; R_B of 11.7 kohm sets 8.4 uA a branch at tt
xmn1 ng ng vssa vssa sg13_hv_nmos w=40u l=8u ng=8 as=0 ; 320 um2, because at 10 um2 its mismatch set most of the gm1 spread
xmn2 pg ng vssa vssa sg13_hv_nmos w=40u l=8u ng=8 as=0 ; matched to xmn1

* start-up
xms1 vdda kick ng vssa sg13_hv_nmos w=1u l=1u ng=1 as=0 ; injects into the NMOS diode while the core is off
xms2 kick vssa vdda vdda sg13_hv_pmos w=0.4u l=40u ng=1 as=0 ; weak pull-up, about 1 uA through it and xms3 once started
xms3 kick ng vssa vssa sg13_hv_nmos w=2u l=2u ng=1 as=0 ; turns the kick off once the core conducts

* sink outputs
xmo1 ib_ota1 ng vssa vssa sg13_hv_nmos w=48u l=8u ng=8 as=0 ; 1.2 times the core, 10 uA, long L like the core for matching
xmo2 ib_ota2 ng vssa vssa sg13_hv_nmos w=48u l=8u ng=8 as=0 ; 10 uA
xmo3 ib_trim ng vssa vssa sg13_hv_nmos w=24u l=8u ng=4 as=0 ; 5 uA
* Hold the spare output off with its gate on vssa, so that it draws nothing until it is used.
xmo4 ib_comp vssa vssa vssa sg13_hv_nmos w=24u l=8u ng=4 as=0 ; 5 uA when its gate joins ng

* wire loads
xcp1 pg vssa cparasitic c=5f
xcp2 ng vssa cparasitic c=5f
xcp3 ps vssa cparasitic c=3f
xcp4 kick vssa cparasitic c=2f
.ends cendel_bias
