* jelra_cp
.subckt jelra_cp vdd vss ib up dn hold vmid trim0 trim1 trim2 out

* hold and trim polarity
xiholdn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static
xiholdp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xitrim0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static
xitrim0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xitrim1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static
xitrim1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static
xitrim2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static
xitrim2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static

* up gate
* this nand is the one inversion between the detector and the up pair, so its delay is t_inv and the
* down mirror ratio depends on it. resize it only together with the ratio.
xgupn0 upb up gups0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ t_inv into the two stage inputs, about 30 ps
xgupn1 gups0 holdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static gate, wide so the stack is set by xgupn0
xgupp0 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rising upb as fast as the falling one
xgupp1 upb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size, only holds the pair on dump

* up pair drive
* both outputs take two stages, an inverter or an always-on transmission gate and then a gate, so they switch
* together and their gate kicks on upc cancel. a slow edge on either side left a tail of current in out.
xuai upa upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first stage, out side
xuaip upa upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ first stage, out side
xutn upt vdd upb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate, matches the first inverter
xutp upt vss upb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass gate, matches the first inverter
xuon upout upa vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ even edges into the out device's gate
xuop upout upa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rises as fast as xuon falls
xudn updump upt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ even edges into the dump device's gate
xudp updump upt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rises as fast as xudn falls

* down pair drive
* the same two stages as the up pair, the last ones gated by hold so that hold steers the sink to dump. the
* first stage is half the up pair's, because the pmos pair moves its current later than the nmos pair and that
* lag would add to t_inv.
xdai dna dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage, out side, half the up pair's
xdaip dna dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first stage, out side
xdtn dnt vdd dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, half the up pair's
xdtp dnt vss dn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate, half the up pair's
xdop0 dno0 dna vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nor, series pull-up, turns the out device on as the nand turns the dump device off
xdop1 dnout hold dno0 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nor, series pull-up, turns the out device on as the nand turns the dump device off
xdon0 dnout dna vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ falls as fast as the nor rises
xdon1 dnout hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, holds the out device off
xddp0 dndump dnt vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand pull-up, weak, so the sink leaves out as late after dn falls as it came after dn rose
xddp1 dndump holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, holds the dump device on
xddn0 dndump dnt ddn0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turns the dump device off as the nor turns the out device on
xddn1 ddn0 holdb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ static gate, as wide as xddn0

* up reference
* mirror arrays are whole unit devices repeated with m, because the kit model does not scale
* a multi-finger device linearly with nf and the ratios would drift.
xmpref pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 $ 25 uA, wide for a small saturation voltage
xmpcr vbp ib pb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 $ same units as the output cascode
xrp vbp ib vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 0.2 V at 25 uA keeps the source device saturated

* sink reference
xmpmc pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 $ 25 uA into the sink reference
xmpmk vbnc ib pc vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 $ same units as the up reference
xrn vbnc vbn vss sky130_fd_pr__res_high_po w=0.69 l=12 $ about 0.15 V at 25 uA keeps the sink device saturated
xmncr vbn vbnc na vss sky130_fd_pr__nfet_01v8 w=1.21 l=0.5 ad=0.3509 as=0.3509 pd=3 ps=3 m=8 $ same units as the sink cascode
xmnref na vbn vss vss sky130_fd_pr__nfet_01v8 w=1.21 l=0.5 ad=0.3509 as=0.3509 pd=3 ps=3 m=8 $ eight units, 25 uA near 0.15 V overdrive

* up source, always on
xmpcs pt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16 $ four times the reference, 100 uA
xmpcas upc ib pt vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16 $ four times the reference cascode

* down sink, always on
* the sink and its reference units are one size within a model bin, so idn/iup follows the count (38 against 8 fed
* with iup/4) and the width ratio 1.264/1.21 sets the last percent. a leg unit is 1.33 um, 2.5 percent of idn at
* code 4. units of 1.0 and 1.16 um sat in two model bins, and the ratio drifted 2.5 percent over corners.
xmncs nt vbn vss vss sky130_fd_pr__nfet_01v8 w=1.264 l=0.5 ad=0.3666 as=0.3666 pd=3.108 ps=3.108 m=38 $ 38 units, 0.9 of idn at code 4
xmncas dnc vbnc nt vss sky130_fd_pr__nfet_01v8 w=1.264 l=0.5 ad=0.3666 as=0.3666 pd=3.108 ps=3.108 m=38 $ 38 units, 0.9 of idn at code 4

* trim legs, each on or off with its bit and steered with the sink
xtl0n vbnc trim0 gate0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum size
xtl0p vbnc trimb0 gate0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
xmlo0 gate0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ grounds the leg cascode when the bit is low
xmls0 lt0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ one unit, 2.5 percent of idn
xmlc0 dnc gate0 lt0 vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ one unit, 2.5 percent of idn
xtl1n vbnc trim1 gate1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum size
xtl1p vbnc trimb1 gate1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
xmlo1 gate1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ grounds the leg cascode when the bit is low
xmls1 lt1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 m=2 $ two units, 5 percent of idn
xmlc1 dnc gate1 lt1 vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 m=2 $ two units, 5 percent of idn
xtl2n vbnc trim2 gate2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum size
xtl2p vbnc trimb2 gate2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
xmlo2 gate2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ grounds the leg cascode when the bit is low
xmls2 lt2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 m=4 $ four units, 10 percent of idn
xmlc2 dnc gate2 lt2 vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 m=4 $ four units, 10 percent of idn

* steering pairs
xsuo out upout upc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 30 mV at 100 uA leaves the source and its cascode their headroom at 1.45 V and 1.71 V
xsud dump updump upc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsuo, so upc does not move between sides
xsdo out dnout dnc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 20 mV at 130 uA keeps the sink cascode saturated at 0.35 V
xsdd dump dndump dnc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xsdo, so dnc does not move between sides

* dump buffer
* a complementary input, because one pair alone leaves a gap in the window at ss and -40 C. the inputs
* are lvt so that the two pairs still overlap around vmid there. the nmos pair reaches the summing node
* through mirrors, because near the top of the window its drains sit above the level the output stage needs.
xbna bna dump bnt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, conducts from about 0.55 V at ss cold
xbnb bnb out bnt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xbna
xbnt bnt vbn vss vss sky130_fd_pr__nfet_01v8 w=1.21 l=0.5 ad=0.3509 as=0.3509 pd=3 ps=3 m=2 $ two sink units, about 6 uA
xbla bna bna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, keeps the pair's drains above its sources at 1.45 V
xblb bnb bnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xbla
xbca bx bna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the dump side into the summing node
xbcb bm bnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the out side into the turn-around
xbmd bm bm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-around, long for matching
xbmo bx bm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbmd
xbpa bpa dump bpt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, conducts up to about 1.1 V at ss cold
xbpb bx out bpt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xbpa
xbpt bpt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one source unit, about 6 uA
xbma bpa bpa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
xbmb bx bpa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbma
xbo dump bx vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sinks what the pull-up gives beyond idn - iup
xbos dump vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=14 $ fourteen source units, 88 uA, above idn - iup at every code
xcc bx dump sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pf, puts the buffer's bandwidth below its output pole
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.5 pf, 3.1 pf at the low cap corner, holds dump while a pair switches

* hold switch to vmid
xtholdn out hold vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kohm, far below r1
xtholdp out holdb vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm, far below r1

* bias decoupling
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pf
xcbpc ib vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pf
xcbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf
.ends jelra_cp
