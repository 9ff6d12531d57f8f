* cendel_ladder
.subckt cendel_ladder refp refn tp tm vcm vssa
xr1 refp tp vssa rppd w=1u l=10u b=0
xr2 tp vcm vssa rppd w=1u l=10u b=0
xr3 vcm tm vssa rppd w=1u l=10u b=0
xr4 tm refn vssa rppd w=1u l=10u b=0
.ends cendel_ladder
