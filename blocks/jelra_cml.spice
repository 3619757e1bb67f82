* jelra_cml
.subckt jelra_cml vdd vss ib inp inn outp outn

* current reference
xpib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 50 uA at 1.17 V, leaves the sink 0.6 V
xpref nref ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ twice the input diode, 100 uA
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ unit of the tails, 100 uA at 0.2 V overdrive

* input coupling and common mode
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, passes 78% of the tank swing
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xcp
xrbp gp vcm vss sky130_fd_pr__res_high_po w=0.69 l=41.6 $ 20 kohm, corner near 30 MHz
xrbn gn vcm vss sky130_fd_pr__res_high_po w=0.69 l=41.6 $ matches xrbp
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=22.2 $ 11 kohm, sets vcm near 0.7 vdd for tail headroom
xrbot vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm, 50 uA through the divider
xcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 800 fF, holds vcm against the gate kick

* first stage
xm1p d1n gp t1 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ 9.6 um2 of gate as at 32/0.3, four times the w/l, so it switches on less of the tank swing
xm1n d1p gn t1 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ matches xm1p
xt1 t1 nref vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.3 nf=180 ad=104.4 as=104.4 pd=720.6 ps=720.6 $ 45 units, 4.5 mA
xr1pa vdd d1p vss sky130_fd_pr__res_high_po w=2.85 l=2.25 $ 400 ohm, a third of the 133 ohm load: 0.6 V swing at 4.5 mA
xr1pb vdd d1p vss sky130_fd_pr__res_high_po w=2.85 l=2.25 $ matches xr1pa
xr1pc vdd d1p vss sky130_fd_pr__res_high_po w=2.85 l=2.25 $ matches xr1pa
xr1na vdd d1n vss sky130_fd_pr__res_high_po w=2.85 l=2.25 $ matches xr1pa
xr1nb vdd d1n vss sky130_fd_pr__res_high_po w=2.85 l=2.25 $ matches xr1pa
xr1nc vdd d1n vss sky130_fd_pr__res_high_po w=2.85 l=2.25 $ matches xr1pa

* second stage
xm2p outn d1p t2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ switches 7.5 mA; wider loads the first stage more than it gains
xm2n outp d1n t2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ matches xm2p
xt2 t2 nref vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.3 nf=300 ad=174 as=174 pd=1200.6 ps=1200.6 $ 75 units, 7.5 mA

* Each 70 ohm load is six 420 ohm strips of the widest size in parallel. Short strips keep the poly's capacitance on the output
* low (2.5 fF a strip against 4.5 fF for an 800 ohm strip), and six in parallel average the larger head mismatch of a short strip.
xr2pa vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.11 $ 420 ohm, a sixth of the 70 ohm load: 0.52 V swing at 7.5 mA
xr2pb vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.11 $ matches xr2pa
xr2pc vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.11 $ matches xr2pa
xr2pd vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.11 $ matches xr2pa
xr2pe vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.11 $ matches xr2pa
xr2pf vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.11 $ matches xr2pa
xr2na vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.11 $ matches xr2pa
xr2nb vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.11 $ matches xr2pa
xr2nc vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.11 $ matches xr2pa
xr2nd vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.11 $ matches xr2pa
xr2ne vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.11 $ matches xr2pa
xr2nf vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.11 $ matches xr2pa

* wire loads
cwinp inp vss 20f $ route from the tank
cwinn inn vss 20f $ route from the tank
cwd1p d1p vss 10f $ short hop between stages
cwd1n d1n vss 10f $ short hop between stages
cwoutp outp vss 15f $ to the edge of the IP
cwoutn outn vss 15f $ to the edge of the IP
.ends jelra_cml
