* cendel_clkgen
.subckt cendel_clkgen clka ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strb vdda vssa

* invert the clock for phase 1
xmn_in ckb clka vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small load on the 50 ohm clock input
xmp_in ckb clka vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges

* phase 1 request, held off until ph2d is low
xmn_g1a g1 ckb vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_g1b g1 ph2d vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_g1a g1_s ckb vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmp_g1b g1 ph2d g1_s vdda sg13_hv_pmos w=2.4u l=1u ng=1 as=0 ; sets the non-overlap time

* phase 1 drivers
xmn_a1 a1 g1 vssa vssa sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0 ; predriver, sized for the slow g1 ramp
xmp_a1 a1 g1 vdda vdda sg13_hv_pmos w=5u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_q1 q1 a1 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_q1 q1 a1 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_o1 ph1 a1 vssa vssa sg13_hv_nmos w=4.2u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_o1 ph1 a1 vdda vdda sg13_hv_pmos w=8.4u l=0.4u ng=4 as=0 ; 2x for equal edges
xmn_ob1 ph1b q1 vssa vssa sg13_hv_nmos w=5u l=0.45u ng=2 as=0 ; 0.4 pF of switch gates and the strobe gate
xmp_ob1 ph1b q1 vdda vdda sg13_hv_pmos w=10u l=0.4u ng=4 as=0 ; 2x for equal edges

* delay the phase 1 request in one slow stage
xmn_s1 s1 g1 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; resets quickly
xmp_s1 s1 g1 vdda vdda sg13_hv_pmos w=0.6u l=2u ng=1 as=0 ; weak pull-up sets the early-to-late delay
xmn_e1 e1 s1 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; squares up the slow ramp
xmp_e1 e1 s1 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; 2x for equal edges

* ph1d rises with ph1 and falls after the slow stage
xmn_n1a n1 g1 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_n1b n1 e1 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_n1a n1_s g1 vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmp_n1b n1 e1 n1_s vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmn_d1 ph1d n1 vssa vssa sg13_hv_nmos w=4.6u l=0.45u ng=2 as=0 ; 0.4 pF, wider for the softer n1 edge
xmp_d1 ph1d n1 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
xmn_r1 r1 n1 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_r1 r1 n1 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_db1 ph1db r1 vssa vssa sg13_hv_nmos w=5u l=0.45u ng=2 as=0 ; 0.4 pF of switch gates and the strobe gate
xmp_db1 ph1db r1 vdda vdda sg13_hv_pmos w=10u l=0.4u ng=4 as=0 ; 2x for equal edges

* phase 2 request, held off until ph1d is low
xmn_g2a g2 clka vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_g2b g2 ph1d vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_g2a g2_s clka vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmp_g2b g2 ph1d g2_s vdda sg13_hv_pmos w=2.4u l=1u ng=1 as=0 ; sets the non-overlap time

* phase 2 drivers
xmn_a2 a2 g2 vssa vssa sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0 ; predriver, sized for the slow g2 ramp
xmp_a2 a2 g2 vdda vdda sg13_hv_pmos w=5u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_q2 q2 a2 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_q2 q2 a2 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_o2 ph2 a2 vssa vssa sg13_hv_nmos w=4.2u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_o2 ph2 a2 vdda vdda sg13_hv_pmos w=8.4u l=0.4u ng=4 as=0 ; 2x for equal edges
xmn_ob2 ph2b q2 vssa vssa sg13_hv_nmos w=4.2u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_ob2 ph2b q2 vdda vdda sg13_hv_pmos w=8.4u l=0.4u ng=4 as=0 ; 2x for equal edges

* delay the phase 2 request in one slow stage
xmn_s2 s2 g2 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; resets quickly
xmp_s2 s2 g2 vdda vdda sg13_hv_pmos w=0.6u l=2u ng=1 as=0 ; weak pull-up sets the early-to-late delay
xmn_e2 e2 s2 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; squares up the slow ramp
xmp_e2 e2 s2 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; 2x for equal edges

* ph2d rises with ph2 and falls after the slow stage
xmn_n2a n2 g2 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_n2b n2 e2 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_n2a n2_s g2 vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmp_n2b n2 e2 n2_s vdda sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0 ; 4x for two in series
xmn_d2 ph2d n2 vssa vssa sg13_hv_nmos w=4.6u l=0.45u ng=2 as=0 ; 0.4 pF, wider for the softer n2 edge
xmp_d2 ph2d n2 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges
xmn_r2 r2 n2 vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0 ; predriver for the output stage
xmp_r2 r2 n2 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_db2 ph2db r2 vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; drives about 0.4 pF of switch gates
xmp_db2 ph2db r2 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x for equal edges

* strobe while ph1 and ph1d are both high
xmn_st1 strb ph1b vssa vssa sg13_hv_nmos w=3.5u l=0.45u ng=1 as=0 ; drives two comparator clocks
xmn_st2 strb ph1db vssa vssa sg13_hv_nmos w=3.5u l=0.45u ng=1 as=0 ; drives two comparator clocks
xmp_st1 strb_s ph1b vdda vdda sg13_hv_pmos w=12u l=0.4u ng=6 as=0 ; 4x for two in series
xmp_st2 strb ph1db strb_s vdda sg13_hv_pmos w=12u l=0.4u ng=6 as=0 ; 4x for two in series

* wire loads
xcp_ckb ckb vssa cparasitic c=3f
xcp_g1 g1 vssa cparasitic c=3f
xcp_g2 g2 vssa cparasitic c=3f
xcp_a1 a1 vssa cparasitic c=3f
xcp_a2 a2 vssa cparasitic c=3f
xcp_q1 q1 vssa cparasitic c=3f
xcp_q2 q2 vssa cparasitic c=3f
xcp_s1 s1 vssa cparasitic c=3f
xcp_s2 s2 vssa cparasitic c=3f
xcp_e1 e1 vssa cparasitic c=3f
xcp_e2 e2 vssa cparasitic c=3f
xcp_n1 n1 vssa cparasitic c=3f
xcp_n2 n2 vssa cparasitic c=3f
xcp_r1 r1 vssa cparasitic c=3f
xcp_r2 r2 vssa cparasitic c=3f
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
