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
xm1p d1n gp t1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 9.6 um2 of gate, 1.3 mV sigma of vth
xm1n d1p gn t1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ matches xm1p
xt1 t1 nref vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=60 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 15 units, 1.5 mA
xr1p vdd d1p vss sky130_fd_pr__res_high_po w=2.85 l=2.25 $ 400 ohm, 0.6 V swing and a 4.7 GHz pole
xr1n vdd d1n vss sky130_fd_pr__res_high_po w=2.85 l=2.25 $ matches xr1p

* second stage
xm2p outn d1p t2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ switches 3 mA on 0.4 V of input
xm2n outp d1n t2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ matches xm2p
xt2 t2 nref vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.3 nf=120 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 30 units, 3 mA

* Each 200 ohm load is four 800 ohm strips in parallel. One short strip is mostly head resistance, whose mismatch moved the duty cycle by 0.4% in the worst ss sample.
xr2pa vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=12.8 $ 800 ohm, quarter of a 200 ohm load
xr2pb vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=12.8 $ matches xr2pa
xr2pc vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=12.8 $ matches xr2pa
xr2pd vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=12.8 $ matches xr2pa
xr2na vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=12.8 $ matches xr2pa
xr2nb vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=12.8 $ matches xr2pa
xr2nc vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=12.8 $ matches xr2pa
xr2nd vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=12.8 $ matches xr2pa

* wire loads
cwinp inp vss 20f $ route from the tank
cwinn inn vss 20f $ route from the tank
cwd1p d1p vss 10f $ short hop between stages
cwd1n d1n vss 10f $ short hop between stages
cwoutp outp vss 15f $ to the edge of the IP
cwoutn outn vss 15f $ to the edge of the IP
.ends jelra_cml
