* cendel_trimdac
.subckt cendel_trimdac c5 c4 c3 c2 c1 c0 refp refn ibias ioutp ioutn vdda vssa

* divider and sense resistor, one bar shape
xrtop1 refp top1 vssa rppd w=0.5u l=42.31u b=0 ; drawn as 16 straight bars in place of one l=84.5u b=7 bend, each sized to keep its 346 kohm; same bars as the sense resistor, so the tap sits at half the reference
xrtop2 top1 top2 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop3 top2 top3 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop4 top3 top4 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop5 top4 top5 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop6 top5 top6 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop7 top6 top7 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop8 top7 top8 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop9 top8 top9 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop10 top9 top10 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop11 top10 top11 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop12 top11 top12 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop13 top12 top13 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop14 top13 top14 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop15 top14 top15 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrtop16 top15 tap vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot1 tap bot1 vssa rppd w=0.5u l=42.31u b=0 ; divider twin, 16 bars
xrbot2 bot1 bot2 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot3 bot2 bot3 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot4 bot3 bot4 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot5 bot4 bot5 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot6 bot5 bot6 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot7 bot6 bot7 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot8 bot7 bot8 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot9 bot8 bot9 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot10 bot9 bot10 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot11 bot10 bot11 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot12 bot11 bot12 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot13 bot12 bot13 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot14 bot13 bot14 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot15 bot14 bot15 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrbot16 bot15 refn vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense1 sense sen1 vssa rppd w=0.5u l=42.31u b=0 ; 350 kohm in 16 bars, carries 16 units at half the reference
xrsense2 sen1 sen2 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense3 sen2 sen3 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense4 sen3 sen4 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense5 sen4 sen5 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense6 sen5 sen6 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense7 sen6 sen7 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense8 sen7 sen8 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense9 sen8 sen9 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense10 sen9 sen10 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense11 sen10 sen11 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense12 sen11 sen12 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense13 sen12 sen13 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense14 sen13 sen14 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense15 sen14 sen15 vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain
xrsense16 sen15 refn vssa rppd w=0.5u l=42.31u b=0 ; bar of the same chain

* loop amplifier on the ib_trim sink
xnsense mirror sense ibias vssa sg13_hv_nmos w=2u l=10u ng=1 as=0 ; strong inversion, low gm keeps the loop well inside the sources' own bandwidth
xntap gate tap ibias vssa sg13_hv_nmos w=2u l=10u ng=1 as=0 ; pair twin
xpmirror mirror mirror vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=0 ; vsg close to the unit sources', so the pair sees no systematic offset
xpout gate mirror vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=0 ; mirror twin

* reference source, 16 units
xpref sense gate vdda vdda sg13_hv_pmos w=16u l=40u ng=16 as=0 ; unit shape, so the ratio holds over corners

* thermometer segments of 8 units, one device each
xpseg1 seg1 gate vdda vdda sg13_hv_pmos w=8u l=40u ng=8 as=0 ; area sets the DNL at the carries
xpseg2 seg2 gate vdda vdda sg13_hv_pmos w=8u l=40u ng=8 as=0 ; segment twin
xpseg3 seg3 gate vdda vdda sg13_hv_pmos w=8u l=40u ng=8 as=0 ; segment twin
xpseg4 seg4 gate vdda vdda sg13_hv_pmos w=8u l=40u ng=8 as=0 ; segment twin
xpseg5 seg5 gate vdda vdda sg13_hv_pmos w=8u l=40u ng=8 as=0 ; segment twin
xpseg6 seg6 gate vdda vdda sg13_hv_pmos w=8u l=40u ng=8 as=0 ; segment twin
xpseg7 seg7 gate vdda vdda sg13_hv_pmos w=8u l=40u ng=8 as=0 ; segment twin

* binary bits
xpbit2 bit2 gate vdda vdda sg13_hv_pmos w=4u l=40u ng=4 as=0 ; 4 units
xpbit1 bit1 gate vdda vdda sg13_hv_pmos w=2u l=40u ng=2 as=0 ; 2 units
xpbit0 bit0 gate vdda vdda sg13_hv_pmos w=1u l=40u ng=1 as=0 ; unit, about 0.4% sigma including the width error

* steering pairs, to ioutp when the level or bit is set
xsp1 ioutp off1 seg1 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; minimum, it only cascodes the source while on
xsn1 ioutn on1 seg1 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsp2 ioutp off2 seg2 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsn2 ioutn on2 seg2 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsp3 ioutp off3 seg3 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsn3 ioutn on3 seg3 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsp4 ioutp off4 seg4 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsn4 ioutn on4 seg4 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsp5 ioutp off5 seg5 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsn5 ioutn on5 seg5 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsp6 ioutp off6 seg6 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsn6 ioutn on6 seg6 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsp7 ioutp off7 seg7 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsn7 ioutn on7 seg7 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xspb2 ioutp c2b bit2 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsnb2 ioutn c2 bit2 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xspb1 ioutp c1b bit1 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsnb1 ioutn c1 bit1 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xspb0 ioutp c0b bit0 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin
xsnb0 ioutn c0 bit0 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0 ; switch twin

* level 1 is nor(c5, c4, c3)
xd1p1 d1a c5 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; minimum logic, it drives only switch gates
xd1p2 d1b c4 d1a vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd1p3 off1 c3 d1b vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd1n1 off1 c5 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xd1n2 off1 c4 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xd1n3 off1 c3 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic

* level 2 is nor(c5, c4)
xd2p1 d2a c5 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd2p2 off2 c4 d2a vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd2n1 off2 c5 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xd2n2 off2 c4 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic

* level 3 is not(c5 or c4 and c3)
xd3p1 d3a c5 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd3p2 off3 c4 d3a vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd3p3 off3 c3 d3a vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd3n1 off3 c5 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xd3n2 off3 c4 d3b vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xd3n3 d3b c3 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic

* level 4 is not c5
xd4p off4 c5 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd4n off4 c5 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic

* level 5 is not(c5 and (c4 or c3))
xd5p1 off5 c5 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd5p2 d5a c4 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd5p3 off5 c3 d5a vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd5n1 off5 c5 d5b vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xd5n2 d5b c4 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xd5n3 d5b c3 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic

* level 6 is nand(c5, c4)
xd6p1 off6 c5 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd6p2 off6 c4 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd6n1 off6 c5 d6a vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xd6n2 d6a c4 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic

* level 7 is nand(c5, c4, c3)
xd7p1 off7 c5 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd7p2 off7 c4 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd7p3 off7 c3 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xd7n1 off7 c5 d7a vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xd7n2 d7a c4 d7b vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xd7n3 d7b c3 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic

* true levels and bit complements
xi1p on1 off1 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xi1n on1 off1 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xi2p on2 off2 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xi2n on2 off2 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xi3p on3 off3 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xi3n on3 off3 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xi4p on4 off4 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xi4n on4 off4 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xi5p on5 off5 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xi5n on5 off5 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xi6p on6 off6 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xi6n on6 off6 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xi7p on7 off7 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xi7n on7 off7 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xib2p c2b c2 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xib2n c2b c2 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xib1p c1b c1 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xib1n c1b c1 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic
xib0p c0b c0 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0 ; logic
xib0n c0b c0 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0 ; logic

.ends cendel_trimdac
