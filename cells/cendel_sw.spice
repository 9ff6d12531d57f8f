* cendel_sw
.subckt cendel_sw a b en enb vdda vssa
xmn a en b vssa sg13_hv_nmos w=10u l=0.45u ng=4 as=0 ; few hundred ohm with the PMOS over 1.0 to 2.4 V
xmp a enb b vdda sg13_hv_pmos w=20u l=0.4u ng=8 as=0 ; twice the NMOS width for hole mobility
.ends cendel_sw
