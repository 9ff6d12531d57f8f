* cendel_lsup
.subckt cendel_lsup in out outb vddd vdda vss
* invert on the logic supply
xmn_i inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; thin oxide, sees only vddd
xmp_i inb in vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ; 2x for equal edges

* pull-downs and cross-coupled loads
xmn_a na in vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ; wide, its gate swings only to 1.08 V at ss_cold
xmn_b nb inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2 ; twin
xmp_a na nb vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 ; weak, so the pull-down wins at ss_cold
xmp_b nb na vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 ; twin

* output drivers
xmn_o out na vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; drives switch gates of about 0.3 pF
xmp_o out na vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ; 2x for equal edges
xmn_ob outb nb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; twin
xmp_ob outb nb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ; twin

* wire loads
xcp_na na vss cparasitic c=2f
xcp_nb nb vss cparasitic c=2f
.ends cendel_lsup
