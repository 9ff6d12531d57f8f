* cendel trilevel quantizer
.subckt cendel_quant x2p x2n refp refn vcm strb qh ql qhd qld vdda vddd vssa vssd

* thresholds at +-Vref/8
xlad refp refn tp tm vcm vssa cendel_ladder
xcmph x2p x2n tp tm strb qh qhb vdda vssa cendel_comp
xcmpl x2p x2n tm tp strb ql qlb vdda vssa cendel_comp

* outputs to the logic
xlsh qh qhd vdda vddd vssd cendel_lsdown
xlsl ql qld vdda vddd vssd cendel_lsdown

* estimated wire loads
xw1 tp vssa cparasitic c=10f
xw2 tm vssa cparasitic c=10f
xw3 qh vssa cparasitic c=15f
xw4 ql vssa cparasitic c=15f
.ends cendel_quant
