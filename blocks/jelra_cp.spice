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
* this nand is the one inversion between the detector and the up switch, so its delay is t_inv and the
* down mirror ratio depends on it. resize it only together with the ratio.
xgupn0 upb up gups0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling upb in about 40 ps into the switch gate and its wiring
xgupn1 gups0 holdb vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ static gate, wide so the stack is set by xgupn0 and adds no load on up
xgupp0 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ rising upb in about 40 ps, up then loads the detector about as dn does
xgupp1 upb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size, only holds the switch off

* up reference
* mirror arrays are whole unit devices repeated with m, because the kit model does not scale
* a multi-finger device linearly with nf and the ratios would drift.
xmprs pa vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of the up switch, same drop
xmpref pb vbp pa vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 $ 25 uA, wide for a small saturation voltage
xmpcr vbp ib pb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 $ same units as the output cascode
xrp vbp ib vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 0.2 V at 25 uA keeps the source device saturated

* sink reference
xmpms pc vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the reference switch
xmpmc pd vbp pc vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 $ 25 uA into the sink reference
xmpmk vbnc ib pd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 $ same units as the up reference
xrn vbnc vbn vss sky130_fd_pr__res_high_po w=0.69 l=12 $ about 0.15 V at 25 uA keeps the sink device saturated
xmncr vbn vbnc na vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ same units as the sink cascode
xmnref na vbn nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ eight units, 25 uA near 0.15 V overdrive
xmnrs nb vdd nc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 $ replica of the down switch, same current density
xmnrh nc vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 $ replica of the hold switch, same current density

* up source
xmpsw ps upb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=3 ad=4.64 as=4.64 pd=33.74 ps=33.74 $ about 30 mV at 100 uA
xmpcs pt vbp ps vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16 $ four times the reference, 100 uA
xmpcas out ib pt vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16 $ four times the reference cascode

* down sink
* the unit width (1.05 um against 1 um in the reference) sets idn/iup at 0.9 V. every sink unit
* has its own switch unit so the switch drop, and so the step size, does not change with the code.
xmncas out vbnc nt vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=36 $ 36 units, 0.9 of idn
xmncs nt vbn ns vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=36 $ 36 units, 0.9 of idn
xmnsw ns dn nh vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=36 $ one switch unit for each sink unit
xmnhold nh holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=36 $ one switch unit for each sink unit

* trim legs
xtl0n vbnc trim0 gate0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum size
xtl0p vbnc trimb0 gate0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
xmlo0 gate0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ grounds the leg cascode when the bit is low
xmlc0 out gate0 lt0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ one unit, 2.5 percent of idn
xmls0 lt0 vbn ls0 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ one unit, 2.5 percent of idn
xmlw0 ls0 dn lh0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one switch unit for each sink unit
xmlh0 lh0 holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one switch unit for each sink unit
xtl1n vbnc trim1 gate1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum size
xtl1p vbnc trimb1 gate1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
xmlo1 gate1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ grounds the leg cascode when the bit is low
xmlc1 out gate1 lt1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=2 $ two units, 5 percent of idn
xmls1 lt1 vbn ls1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=2 $ two units, 5 percent of idn
xmlw1 ls1 dn lh1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 $ one switch unit for each sink unit
xmlh1 lh1 holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 $ one switch unit for each sink unit
xtl2n vbnc trim2 gate2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum size
xtl2p vbnc trimb2 gate2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
xmlo2 gate2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ grounds the leg cascode when the bit is low
xmlc2 out gate2 lt2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=4 $ four units, 10 percent of idn
xmls2 lt2 vbn ls2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 m=4 $ four units, 10 percent of idn
xmlw2 ls2 dn lh2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 $ one switch unit for each sink unit
xmlh2 lh2 holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 $ one switch unit for each sink unit

* hold switch to vmid
xtholdn out hold vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kohm, far below r1
xtholdp out holdb vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm, far below r1

* bias decoupling
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pf, absorbs the kick from the switched source
xcbpc ib vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pf, absorbs the kick from the switched sink
xcbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf
.ends jelra_cp
