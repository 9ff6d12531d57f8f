* cendel analog core
.subckt cendel_core vdda vssa vddd vssd vinp vinn refp refn clka qh ql
+ trim5 trim4 trim3 trim2 trim1 trim0 calshort intrst

* bias and clocks
xbias ib_ota1 ib_ota2 ib_trim vssa vdda vssa cendel_bias
xclk clka ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strb vdda vssa cendel_clkgen

* code and mode inputs from the logic
xls5 trim5 c5 c5b vddd vdda vssd cendel_lsup
xls4 trim4 c4 c4b vddd vdda vssd cendel_lsup
xls3 trim3 c3 c3b vddd vdda vssd cendel_lsup
xls2 trim2 c2 c2b vddd vdda vssd cendel_lsup
xls1 trim1 c1 c1b vddd vdda vssd cendel_lsup
xls0 trim0 c0 c0b vddd vdda vssd cendel_lsup
xlscs calshort cs csb vddd vdda vssd cendel_lsup
xlsir intrst ir irb vddd vdda vssd cendel_lsup

* loop filter and quantizer
xint vinp vinn vcm refp refn x1p x1n x2p x2n qh3 ql3 cs csb ir irb
+ c5 c4 c3 c2 c1 c0 ib_ota1 ib_ota2 ib_trim
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdda vssa cendel_int
xq x2p x2n refp refn vcm strb qh3 ql3 qh ql vdda vddd vssa vssd cendel_quant

* estimated wire loads
xw1 ph1 vssa cparasitic c=60f
xw2 ph2 vssa cparasitic c=60f
xw3 ph1d vssa cparasitic c=60f
xw4 ph2d vssa cparasitic c=60f
xw5 vcm vssa cparasitic c=80f
.ends cendel_core
