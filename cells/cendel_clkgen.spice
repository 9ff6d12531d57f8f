* cendel_clkgen
.subckt cendel_clkgen clka ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strb vdda vssa
* input buffer
xmn_in0 ckb clka vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small load on the 50 ohm clock input
xmp_in0 ckb clka vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_in1 ck ckb vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_in1 ck ckb vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges
* phase 1 gate
xmn_nor1a x1 ckb vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_nor1b x1 f2_2 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_nor1a nor1_s ckb vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmp_nor1b x1 f2_2 nor1_s vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
* phase 1 drivers
xmn_a1 a1 x1 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_a1 a1 x1 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_q1 q1 a1 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_q1 q1 a1 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_o1 ph1 a1 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_o1 ph1 a1 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
xmn_ob1 ph1b q1 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_ob1 ph1b q1 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
* phase 1 delayed falling edge
xmn_r1_1 r1_1 q1 vssa vssa sg13_hv_nmos w=0.6u l=3u ng=1 as=0 ; long L sets the bottom-plate delay
xmp_r1_1 r1_1 q1 vdda vdda sg13_hv_pmos w=1.2u l=3u ng=1 as=0 ; long L sets the bottom-plate delay
xmn_r1_2 r1_2 r1_1 vssa vssa sg13_hv_nmos w=0.6u l=3u ng=1 as=0 ; small logic gate
xmp_r1_2 r1_2 r1_1 vdda vdda sg13_hv_pmos w=1.2u l=3u ng=1 as=0 ; 2x for equal edges
xmn_r1_3 r1_3 r1_2 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_r1_3 r1_3 r1_2 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_r1_4 r1_4 r1_3 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_r1_4 r1_4 r1_3 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_od1 ph1d r1_3 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_od1 ph1d r1_3 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
xmn_odb1 ph1db r1_4 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_odb1 ph1db r1_4 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
* phase 1 non-overlap feedback
xmn_f1_1 f1_1 ph1d vssa vssa sg13_hv_nmos w=0.6u l=4u ng=1 as=0 ; long L sets the non-overlap time
xmp_f1_1 f1_1 ph1d vdda vdda sg13_hv_pmos w=1.2u l=4u ng=1 as=0 ; long L sets the non-overlap time
xmn_f1_2 f1_2 f1_1 vssa vssa sg13_hv_nmos w=0.6u l=4u ng=1 as=0 ; small logic gate
xmp_f1_2 f1_2 f1_1 vdda vdda sg13_hv_pmos w=1.2u l=4u ng=1 as=0 ; 2x for equal edges
* phase 2 gate
xmn_nor2a x2 ck vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_nor2b x2 f1_2 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_nor2a nor2_s ck vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmp_nor2b x2 f1_2 nor2_s vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
* phase 2 drivers
xmn_a2 a2 x2 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_a2 a2 x2 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_q2 q2 a2 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_q2 q2 a2 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_o2 ph2 a2 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_o2 ph2 a2 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
xmn_ob2 ph2b q2 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_ob2 ph2b q2 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
* phase 2 delayed falling edge
xmn_r2_1 r2_1 q2 vssa vssa sg13_hv_nmos w=0.6u l=3u ng=1 as=0 ; long L sets the bottom-plate delay
xmp_r2_1 r2_1 q2 vdda vdda sg13_hv_pmos w=1.2u l=3u ng=1 as=0 ; long L sets the bottom-plate delay
xmn_r2_2 r2_2 r2_1 vssa vssa sg13_hv_nmos w=0.6u l=3u ng=1 as=0 ; small logic gate
xmp_r2_2 r2_2 r2_1 vdda vdda sg13_hv_pmos w=1.2u l=3u ng=1 as=0 ; 2x for equal edges
xmn_r2_3 r2_3 r2_2 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_r2_3 r2_3 r2_2 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_r2_4 r2_4 r2_3 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_r2_4 r2_4 r2_3 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_od2 ph2d r2_3 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_od2 ph2d r2_3 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
xmn_odb2 ph2db r2_4 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_odb2 ph2db r2_4 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
* phase 2 non-overlap feedback
xmn_f2_1 f2_1 ph2d vssa vssa sg13_hv_nmos w=0.6u l=4u ng=1 as=0 ; long L sets the non-overlap time
xmp_f2_1 f2_1 ph2d vdda vdda sg13_hv_pmos w=1.2u l=4u ng=1 as=0 ; long L sets the non-overlap time
xmn_f2_2 f2_2 f2_1 vssa vssa sg13_hv_nmos w=0.6u l=4u ng=1 as=0 ; small logic gate
xmp_f2_2 f2_2 f2_1 vdda vdda sg13_hv_pmos w=1.2u l=4u ng=1 as=0 ; 2x for equal edges
* strobe rising delay
xmn_u1a u1a q1 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_u1a u1a q1 vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges
xr1 u1a n1 vssa rppd w=0.5u l=90u b=0 ; with C1 sets the strobe delay
xc1 n1 vssa cap_cmim w=11.5u l=11.5u ; 0.2 pF
xmn_u1b d1 n1 vssa vssa sg13_hv_nmos w=0.3u l=2u ng=1 as=0 ; long L limits crowbar current on the slow ramp
xmp_u1b d1 n1 vdda vdda sg13_hv_pmos w=0.6u l=2u ng=1 as=0 ; long L limits crowbar current on the slow ramp
xmn_u1c d1b d1 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_u1c d1b d1 vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges
* strobe falling delay
xmn_u2a u2a q1 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_u2a u2a q1 vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges
xr2 u2a n2 vssa rppd w=0.5u l=490u b=0 ; with C2 sets the strobe width
xc2 n2 vssa cap_cmim w=16.3u l=16.3u ; 0.4 pF
xmn_u2b d2 n2 vssa vssa sg13_hv_nmos w=0.3u l=2u ng=1 as=0 ; long L limits crowbar current on the slow ramp
xmp_u2b d2 n2 vdda vdda sg13_hv_pmos w=0.6u l=2u ng=1 as=0 ; long L limits crowbar current on the slow ramp
* strobe gate and driver
xmn_nor3a sx d1b vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_nor3b sx d2 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_nor3a nor3_s d1b vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmp_nor3b sx d2 nor3_s vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmn_s1 s1 sx vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_s1 s1 sx vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_s2 strb s1 vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0 ; drives two comparator clocks
xmp_s2 strb s1 vdda vdda sg13_hv_pmos w=4u l=0.4u ng=2 as=0 ; 2x for equal edges
* wire loads
xcp_ck ck vssa cparasitic c=3f
xcp_ckb ckb vssa cparasitic c=3f
xcp_x1 x1 vssa cparasitic c=3f
xcp_x2 x2 vssa cparasitic c=3f
xcp_a1 a1 vssa cparasitic c=3f
xcp_a2 a2 vssa cparasitic c=3f
xcp_q1 q1 vssa cparasitic c=3f
xcp_q2 q2 vssa cparasitic c=3f
xcp_f1_2 f1_2 vssa cparasitic c=3f
xcp_f2_2 f2_2 vssa cparasitic c=3f
xcp_n1 n1 vssa cparasitic c=3f
xcp_n2 n2 vssa cparasitic c=3f
xcp_sx sx vssa cparasitic c=3f
xcp_ph1 ph1 vssa cparasitic c=20f
xcp_ph1b ph1b vssa cparasitic c=20f
xcp_ph1d ph1d vssa cparasitic c=20f
xcp_ph1db ph1db vssa cparasitic c=20f
xcp_ph2 ph2 vssa cparasitic c=20f
xcp_ph2b ph2b vssa cparasitic c=20f
xcp_ph2d ph2d vssa cparasitic c=20f
xcp_ph2db ph2db vssa cparasitic c=20f
.ends cendel_clkgen
