* cendel_lsdown
.subckt cendel_lsdown in out vdda vddd vss
* invert on the analog supply
xmn1 nb in vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small load on the comparator latch
xmp1 nb in vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges
* invert again on the logic supply
xmn2 out nb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; thick oxide takes the 3.3 V gate
xmp2 out nb vddd vddd sg13_hv_pmos w=4u l=0.4u ng=2 as=0 ; wide since its gate drive is only vddd
xcp_nb nb vss cparasitic c=3f
.ends cendel_lsdown
