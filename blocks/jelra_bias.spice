* jelra_bias
.subckt jelra_bias vdd vss en ib_cp ib_vco ib_buf ib_cml vmid

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives gates only
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives gates only

* beta multiplier core
xmp3 ncore pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA at 0.9 V source-gate, long for matching
xmp4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmp3
xmn1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four units of 5 uA
xmn2 pgate ncore degen vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=16 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ k = 4 against xmn1
xrs degen vss vss sky130_fd_pr__res_high_po w=1.41 l=16.8 $ sets 20 uA in the core

* start-up
xsup startup enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA once running
xsdn startup nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ one unit, far stronger than the pull-up
xsinj pgate startup ncore vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects until nref rises
xsoff startup enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the injector off in power-down

* power-down clamps
xpdp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, no dc current
xpdcore ncore enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, no dc current
xpdref nref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast, nref off within 2 ns
xpdcp cp_gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast, as xpdref

* vcas is pulled down about 20 times slower than the mirror gates, so the cascodes hold the middle nodes up while the lower devices turn off.
* a fast clamp couples the middle nodes below vss, where they leak for microseconds.
xpdcas vcas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow clamp, 20 ns on vcas

* output reference and cascode bias
xmp5 nref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies the core current
xmnrc nref vcas ref_mid vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four units
xmnr ref_mid nref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four units at the outputs' drain voltage
xmp6 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA for the cascode bias
xmncas vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a sixth of a unit's w/l, leaves 0.2 V on the mirror drains

* vmid divider
* the switch sits at the top so that vmid falls to vss in power-down.
* with vmid at vdd the amplifier pair would conduct from its load into the clamped cp_gate.
xdivsw divider_head enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 170 ohm, taken out of xrtop
xrtop divider_head vmid vss sky130_fd_pr__res_high_po w=1.41 l=127.3 $ 30 kohm less the switch, 15 kohm at vmid
xrbot vmid vss vss sky130_fd_pr__res_high_po w=1.41 l=128 $ 30 kohm
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pf, holds vmid against hold-switch charge

* servo amplifier
xotat ota_tail nref vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two units, 10 uA
xotap ota_mirror cp_foot ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vth keeps the tail saturated at 0.29 V
xotam cp_gate vmid ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xotap
xotalp ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, long for low offset
xotalm cp_gate ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xotalp

* rb servo
xrb1 vdd rb_mid vss sky130_fd_pr__res_high_po w=1.41 l=77.4 $ half of rb, same width as r1
xrb2 rb_mid cp_foot vss sky130_fd_pr__res_high_po w=1.41 l=77.4 $ rb = 2.1 r1, 25 uA with vmid across it
xmncpc cp_foot vcas cp_mid vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=5 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ five units
xmncp cp_mid cp_gate vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=5 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ five units

* miller compensation
* the capacitor spans the gain of about 9 from cp_gate to the foot of rb, which splits the poles.
* xrz moves the right-half-plane zero out of the band.
xcc cp_gate comp_mid sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pf, 8 MHz crossover with over 80 degrees
xrz comp_mid cp_foot vss sky130_fd_pr__res_high_po w=1.41 l=15 $ 3.7 kohm, about 1/gm of xmncp

* outputs
xcpc ib_cp vcas cp_out_mid vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=5 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ copy of xmncpc
xcp cp_out_mid cp_gate vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=5 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ copy of xmncp, 25 uA
xvcoc ib_vco vcas vco_mid vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ twenty units
xvco vco_mid nref vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ twenty units, 100 uA
xbufc ib_buf vcas buf_mid vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four units
xbuf buf_mid nref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four units, 20 uA
xcmlc ib_cml vcas cml_mid vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=10 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ ten units
xcml cml_mid nref vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=10 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ ten units, 50 uA

* wire loads
cwvmid vmid vss 40f
cwcp ib_cp vss 30f
cwvco ib_vco vss 40f
cwbuf ib_buf vss 30f
cwcml ib_cml vss 40f
cwref nref vss 20f
cwcas vcas vss 20f
.ends jelra_bias
