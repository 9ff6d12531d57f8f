* cendel_bias
.subckt cendel_bias ib_ota1 ib_ota2 ib_trim ib_comp vdda vssa
* Set core PMOS width per uA here; it must match the first amplifier's input pair density.
.param wp_per_ua = 1u
.param i_core = 10
.param rb_len = 122u

* constant-gm core
xmp1 pg pg vdda vdda sg13_hv_pmos w={wp_per_ua*i_core} l=1u ng=2 ; same density and L as the input pair
xmp2 ng pg ps ps sg13_hv_pmos w={4*wp_per_ua*i_core} l=1u ng=8 ; K = 4, n-well on its source like the pair
xrb vdda ps vssa rppd w=2u l={rb_len} b=0 ; R_B for 10 uA per branch
xmn1 ng ng vssa vssa sg13_hv_nmos w=4u l=2u ng=2 ; L=2u for mirror accuracy
xmn2 pg ng vssa vssa sg13_hv_nmos w=4u l=2u ng=2 ; matched to xmn1

* start-up
xms1 vdda kick ng vssa sg13_hv_nmos w=1u l=1u ng=1 ; injects into the NMOS diode while the core is off
xms2 kick vssa vdda vdda sg13_hv_pmos w=0.4u l=40u ng=1 ; weak pull-up, about 0.1 uA once started
xms3 kick ng vssa vssa sg13_hv_nmos w=2u l=2u ng=1 ; turns the kick off once the core conducts

* sink outputs
xmo1 ib_ota1 ng vssa vssa sg13_hv_nmos w=4u l=2u ng=2 ; 10 uA
xmo2 ib_ota2 ng vssa vssa sg13_hv_nmos w=4u l=2u ng=2 ; 10 uA
xmo3 ib_trim ng vssa vssa sg13_hv_nmos w=2u l=2u ng=1 ; 5 uA
* Hold the spare output off with its gate on vssa, so that it draws nothing until it is used.
xmo4 ib_comp vssa vssa vssa sg13_hv_nmos w=2u l=2u ng=1 ; 5 uA when its gate joins ng

* wire loads
xcp1 pg vssa cparasitic c=5f
xcp2 ng vssa cparasitic c=5f
xcp3 ps vssa cparasitic c=3f
xcp4 kick vssa cparasitic c=2f
.ends cendel_bias
