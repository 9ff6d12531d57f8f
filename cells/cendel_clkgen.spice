* cendel_clkgen
.subckt cendel_clkgen clka ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strb vdda vssa

* square up the clock
xmn_in0 ckb clka vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small load on the 50 ohm clock input
xmp_in0 ckb clka vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_in1 ck ckb vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_in1 ck ckb vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges

* phase 1 request, held off until ph2db is high
xmn_g1a g1 ckb vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_g1b g1 fb2 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_g1a g1_s ckb vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmp_g1b g1 fb2 g1_s vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmn_fb2_1 fb2_1 ph2db vssa vssa sg13_hv_nmos w=0.6u l=1u ng=1 as=0 ; sets the non-overlap time
xmp_fb2_1 fb2_1 ph2db vdda vdda sg13_hv_pmos w=1.2u l=1u ng=1 as=0 ; sets the non-overlap time
xmn_fb2_2 fb2_2 fb2_1 vssa vssa sg13_hv_nmos w=0.6u l=1u ng=1 as=0 ; sets the non-overlap time
xmp_fb2_2 fb2_2 fb2_1 vdda vdda sg13_hv_pmos w=1.2u l=1u ng=1 as=0 ; sets the non-overlap time
xmn_fb2 fb2 fb2_2 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_fb2 fb2 fb2_2 vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges

* phase 1 drivers
xmn_a1 a1 g1 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_a1 a1 g1 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_q1 q1 a1 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_q1 q1 a1 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_o1 ph1 a1 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_o1 ph1 a1 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
xmn_ob1 ph1b q1 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_ob1 ph1b q1 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges

* phase 1 request delayed by four gates
xmn_e1_1 e1_1 g1 vssa vssa sg13_hv_nmos w=0.6u l=1u ng=1 as=0 ; small logic gate
xmp_e1_1 e1_1 g1 vdda vdda sg13_hv_pmos w=1.2u l=1u ng=1 as=0 ; 2x for equal edges
xmn_e1_2 e1_2 e1_1 vssa vssa sg13_hv_nmos w=0.6u l=1u ng=1 as=0 ; small logic gate
xmp_e1_2 e1_2 e1_1 vdda vdda sg13_hv_pmos w=1.2u l=1u ng=1 as=0 ; 2x for equal edges
xmn_e1_3 e1_3 e1_2 vssa vssa sg13_hv_nmos w=1u l=1u ng=1 as=0 ; also drives the strobe stage
xmp_e1_3 e1_3 e1_2 vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0 ; 2x for equal edges
xmn_e1_4 e1_4 e1_3 vssa vssa sg13_hv_nmos w=0.6u l=1u ng=1 as=0 ; small logic gate
xmp_e1_4 e1_4 e1_3 vdda vdda sg13_hv_pmos w=1.2u l=1u ng=1 as=0 ; 2x for equal edges

* ph1d rises with ph1 and falls four gates after it
xmn_n1a n1 g1 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_n1b n1 e1_4 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_n1a n1_s g1 vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmp_n1b n1 e1_4 n1_s vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmn_d1 ph1d n1 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_d1 ph1d n1 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
xmn_r1 r1 n1 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_r1 r1 n1 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_db1 ph1db r1 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_db1 ph1db r1 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges

* phase 2 request, held off until ph1db is high
xmn_g2a g2 ck vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_g2b g2 fb1 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_g2a g2_s ck vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmp_g2b g2 fb1 g2_s vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmn_fb1_1 fb1_1 ph1db vssa vssa sg13_hv_nmos w=0.6u l=1u ng=1 as=0 ; sets the non-overlap time
xmp_fb1_1 fb1_1 ph1db vdda vdda sg13_hv_pmos w=1.2u l=1u ng=1 as=0 ; sets the non-overlap time
xmn_fb1_2 fb1_2 fb1_1 vssa vssa sg13_hv_nmos w=0.6u l=1u ng=1 as=0 ; sets the non-overlap time
xmp_fb1_2 fb1_2 fb1_1 vdda vdda sg13_hv_pmos w=1.2u l=1u ng=1 as=0 ; sets the non-overlap time
xmn_fb1 fb1 fb1_2 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_fb1 fb1 fb1_2 vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges

* phase 2 drivers
xmn_a2 a2 g2 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_a2 a2 g2 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_q2 q2 a2 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_q2 q2 a2 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_o2 ph2 a2 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_o2 ph2 a2 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
xmn_ob2 ph2b q2 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_ob2 ph2b q2 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges

* phase 2 request delayed by four gates
xmn_e2_1 e2_1 g2 vssa vssa sg13_hv_nmos w=0.6u l=1u ng=1 as=0 ; small logic gate
xmp_e2_1 e2_1 g2 vdda vdda sg13_hv_pmos w=1.2u l=1u ng=1 as=0 ; 2x for equal edges
xmn_e2_2 e2_2 e2_1 vssa vssa sg13_hv_nmos w=0.6u l=1u ng=1 as=0 ; small logic gate
xmp_e2_2 e2_2 e2_1 vdda vdda sg13_hv_pmos w=1.2u l=1u ng=1 as=0 ; 2x for equal edges
xmn_e2_3 e2_3 e2_2 vssa vssa sg13_hv_nmos w=1u l=1u ng=1 as=0 ; matches phase 1
xmp_e2_3 e2_3 e2_2 vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0 ; 2x for equal edges
xmn_e2_4 e2_4 e2_3 vssa vssa sg13_hv_nmos w=0.6u l=1u ng=1 as=0 ; small logic gate
xmp_e2_4 e2_4 e2_3 vdda vdda sg13_hv_pmos w=1.2u l=1u ng=1 as=0 ; 2x for equal edges

* ph2d rises with ph2 and falls four gates after it
xmn_n2a n2 g2 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_n2b n2 e2_4 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_n2a n2_s g2 vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmp_n2b n2 e2_4 n2_s vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmn_d2 ph2d n2 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_d2 ph2d n2 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
xmn_r2 r2 n2 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_r2 r2 n2 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_db2 ph2db r2 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_db2 ph2db r2 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges

* strobe, four gates after the phase 1 request
xmn_s1 strb e1_3 vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0 ; drives two comparator clocks
xmp_s1 strb e1_3 vdda vdda sg13_hv_pmos w=4u l=0.4u ng=2 as=0 ; 2x for equal edges

* wire loads
xcp_ck ck vssa cparasitic c=3f
xcp_ckb ckb vssa cparasitic c=3f
xcp_g1 g1 vssa cparasitic c=3f
xcp_g2 g2 vssa cparasitic c=3f
xcp_a1 a1 vssa cparasitic c=3f
xcp_a2 a2 vssa cparasitic c=3f
xcp_q1 q1 vssa cparasitic c=3f
xcp_q2 q2 vssa cparasitic c=3f
xcp_n1 n1 vssa cparasitic c=3f
xcp_n2 n2 vssa cparasitic c=3f
xcp_fb1 fb1 vssa cparasitic c=3f
xcp_fb2 fb2 vssa cparasitic c=3f
xcp_ph1 ph1 vssa cparasitic c=20f
xcp_ph1b ph1b vssa cparasitic c=20f
xcp_ph1d ph1d vssa cparasitic c=20f
xcp_ph1db ph1db vssa cparasitic c=20f
xcp_ph2 ph2 vssa cparasitic c=20f
xcp_ph2b ph2b vssa cparasitic c=20f
xcp_ph2d ph2d vssa cparasitic c=20f
xcp_ph2db ph2db vssa cparasitic c=20f
xcp_strb strb vssa cparasitic c=10f
.ends cendel_clkgen
