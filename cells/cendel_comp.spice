* cendel_comp
.subckt cendel_comp inp inn thp thn clk outp outn vdda vssa

* tail switch
xmt tail clk vssa vssa sg13_hv_nmos w=8u l=0.45u ng=4 as=0 ; strong switch, the pairs set the current

* input pairs
xm1 da inp tail vssa sg13_hv_nmos w=24u l=1u ng=8 as=0 ; 24 um2, four times the first cut, for offset
xm2 db inn tail vssa sg13_hv_nmos w=24u l=1u ng=8 as=0 ; 24 um2, four times the first cut, for offset
xm3 da thn tail vssa sg13_hv_nmos w=24u l=1u ng=8 as=0 ; matches the signal pair
xm4 db thp tail vssa sg13_hv_nmos w=24u l=1u ng=8 as=0 ; matches the signal pair

* regenerative latch
xm5 on op da vssa sg13_hv_nmos w=8u l=1u ng=4 as=0 ; 8 um2, the latch offset still counts about half
xm6 op on db vssa sg13_hv_nmos w=8u l=1u ng=4 as=0 ; 8 um2, the latch offset still counts about half
xm7 on op vdda vdda sg13_hv_pmos w=4u l=1u ng=2 as=0 ; L of 1 um halves the length mismatch of a short device
xm8 op on vdda vdda sg13_hv_pmos w=4u l=1u ng=2 as=0 ; L of 1 um halves the length mismatch of a short device

* reset while clk is low
xmr1 on clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; precharge only
xmr2 op clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; precharge only
xmr3 da clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; clears the pair drains between decisions
xmr4 db clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; clears the pair drains between decisions

* output latch
* Buffer op and on before the latch so that both see the same load whatever the latch holds;
* a state-dependent load on the regeneration nodes shows up as hysteresis.
xmn_bp iop op vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0 ; small equal load on op
xmp_bp iop op vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; small equal load on op
xmn_bn ion on vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0 ; small equal load on on
xmp_bn ion on vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; small equal load on on
xmn_q1a outp iop vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; small logic gate
xmn_q1b outp outn vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; small logic gate
xmp_q1a nq1 iop vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; two in series
xmp_q1b outp outn nq1 vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; two in series
xmn_q2a outn ion vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; small logic gate
xmn_q2b outn outp vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; small logic gate
xmp_q2a nq2 ion vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; two in series
xmp_q2b outn outp nq2 vdda sg13_hv_pmos w=3u l=0.4u ng=1 as=0 ; two in series

* wire loads
xcp_da da vssa cparasitic c=3f
xcp_db db vssa cparasitic c=3f
xcp_op op vssa cparasitic c=3f
xcp_on on vssa cparasitic c=3f
xcp_tail tail vssa cparasitic c=3f
.ends cendel_comp
