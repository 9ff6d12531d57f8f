* cendel_ladder
.subckt cendel_ladder refp refn tp tm vcm vssa
* sixteen equal units, 7 + 1 + 1 + 7
xr1 refp u1 vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr2 u1 u2 vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr3 u2 u3 vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr4 u3 u4 vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr5 u4 u5 vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr6 u5 u6 vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr7 u6 tp vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr8 tp vcm vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr9 vcm tm vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr10 tm l1 vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr11 l1 l2 vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr12 l2 l3 vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr13 l3 l4 vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr14 l4 l5 vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr15 l5 l6 vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
xr16 l6 refn vssa rppd w=1u l=28u b=0 ; unit of 7.4 kohm keeps the ladder near 10 uA
* decoupling
xcvcm vcm vssa cap_cmim w=100u l=100u ; 15 pF, VCM is not buffered
xctp tp vssa cap_cmim w=26u l=26u ; 1 pF
xctm tm vssa cap_cmim w=26u l=26u ; 1 pF
.ends cendel_ladder
