* cendel_dac
.subckt cendel_dac cbp cbn refp refn vcm qh ql ph1 ph2d ph2db vdda vssa

* level +1 during ph2d, taken from qh alone
xmn_npa enpb ph2d np_1 vssa sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0 ; 2x for two in series
xmn_npb np_1 qh vssa vssa sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0 ; 2x for two in series
xmp_npa enpb ph2d vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; small logic gate
xmp_npb enpb qh vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; small logic gate
xmn_ip enp enpb vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_ip enp enpb vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges

* level -1 during ph2d, both outputs low
* Keep qh in this gate so that the no-code state 10 selects level +1 alone and never shorts the
* references through the +1 and -1 switches.
xmp_nma nm_1 ph2db vdda vdda sg13_hv_pmos w=3.6u l=0.4u ng=1 as=0 ; 3x for three in series
xmp_nmb nm_2 qh nm_1 vdda sg13_hv_pmos w=3.6u l=0.4u ng=1 as=0 ; 3x for three in series
xmp_nmc enm ql nm_2 vdda sg13_hv_pmos w=3.6u l=0.4u ng=1 as=0 ; 3x for three in series
xmn_nma enm ph2db vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_nmb enm qh vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_nmc enm ql vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmn_im enmb enm vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_im enmb enm vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges

* level 0 during ph2d, qh low and ql high
xmn_nza enzb ph2d nz_1 vssa sg13_hv_nmos w=1.8u l=0.45u ng=1 as=0 ; 3x for three in series
xmn_nzb nz_1 ql nz_2 vssa sg13_hv_nmos w=1.8u l=0.45u ng=1 as=0 ; 3x for three in series
xmn_nzc nz_2 qhb vssa vssa sg13_hv_nmos w=1.8u l=0.45u ng=1 as=0 ; 3x for three in series
xmp_nza enzb ph2d vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; small logic gate
xmp_nzb enzb ql vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; small logic gate
xmp_nzc enzb qhb vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; small logic gate
xmn_iz enz enzb vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_iz enz enzb vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges
xmn_iqh qhb qh vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_iqh qhb qh vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges

* complement of ph1
xmn_i1 ph1b ph1 vssa vssa sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0 ; small logic gate
xmp_i1 ph1b ph1 vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0 ; 2x for equal edges

* level +1
xmn_p1 cbp enp refp vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; under 1 kohm onto the sampling capacitor
xmp_p1 cbp enpb refp vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x the NMOS for hole mobility
xmn_p2 cbn enp refn vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; under 1 kohm onto the sampling capacitor
xmp_p2 cbn enpb refn vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x the NMOS for hole mobility

* level -1
xmn_m1 cbp enm refn vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; under 1 kohm onto the sampling capacitor
xmp_m1 cbp enmb refn vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x the NMOS for hole mobility
xmn_m2 cbn enm refp vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; under 1 kohm onto the sampling capacitor
xmp_m2 cbn enmb refp vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x the NMOS for hole mobility

* level 0
xmn_z1 cbp enz cbn vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; under 1 kohm onto the sampling capacitor
xmp_z1 cbp enzb cbn vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x the NMOS for hole mobility

* reset to vcm
xmn_v1 cbp ph1 vcm vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; under 1 kohm onto the sampling capacitor
xmp_v1 cbp ph1b vcm vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x the NMOS for hole mobility
xmn_v2 cbn ph1 vcm vssa sg13_hv_nmos w=4u l=0.45u ng=2 as=0 ; under 1 kohm onto the sampling capacitor
xmp_v2 cbn ph1b vcm vdda sg13_hv_pmos w=8u l=0.4u ng=4 as=0 ; 2x the NMOS for hole mobility

* wire loads
xcp_enp enp vssa cparasitic c=3f
xcp_enpb enpb vssa cparasitic c=3f
xcp_enm enm vssa cparasitic c=3f
xcp_enmb enmb vssa cparasitic c=3f
xcp_enz enz vssa cparasitic c=3f
xcp_enzb enzb vssa cparasitic c=3f
xcp_ph1b ph1b vssa cparasitic c=3f
.ends cendel_dac
