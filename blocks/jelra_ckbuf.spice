* jelra_ckbuf
.subckt jelra_ckbuf vdd vss ib inp inn ck

* reference diode
* ib ends in a diode so the sink in jelra_bias sees a normal load. No stage mirrors it, because the self-biased inverters need no reference.
xpib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA diode, keeps the sink in saturation

* input coupling
xcinp inp ap sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF, three times the inverter input
xcinn inn an sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ matches xcinp
xrfp ap dp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 19 kohm; a longer strip loads both nodes with its own capacitance
xrfn an dn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ matches xrfp

* first stage and its dummy
* Every inverter takes an lvt NMOS. With standard devices the two thresholds add up to more than the supply at ss, 1.71 V and -40 C, so each stage sat in weak inversion at its trip point with a gain near one at 4.8 GHz, and ck never reached the divider's levels.
xn1p dp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain at 5 GHz over the fixed node capacitance
xp1p dp ap vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the NMOS, as in the driver, so the trip points match
xn1n dn an vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xn1p
xp1n dn an vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xp1p

* second stage and its dummy
* The second stage is coupled and self-biased like the first. Coupled directly, the offset of the first stage reached the driver amplified and held ck near vdd at ss.
xc2p dp bp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF, twice the stage input
xc2n dn bn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ matches xc2p
xr2p bp ep vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 19 kohm, as xrfp
xr2n bn edn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ matches xr2p
xn2p ep bp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the first stage
xp2p ep bp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the first stage
xn2n edn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xn2p
xp2n edn bn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xp2p

* output driver
* ep sits at the second stage's trip point, so the driver uses the same devices and ratio.
xn3 fp ep vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out of about two
xp3 fp ep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out of about two
xn4 ck fp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 30 fF in 15 ps
xp4 ck fp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives about 30 fF in 15 ps

* wire loads
cwck ck vss 10f $ route to the first divider cell
.ends jelra_ckbuf
