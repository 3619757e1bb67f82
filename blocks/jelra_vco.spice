* jelra_vco
.subckt jelra_vco vdd vss ib en vtune b0 b1 b2 b3 outp outn

* tail mirror
* The tail gate is fed from the diode through a low-pass of about 230 kHz, so the bias noise stays out of the band
* where the loop no longer suppresses the oscillator's own. The full tail current follows en by up to 4.6 us (ss).
xmd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 100 uA diode, unit of the tail
xme ib en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts ib to vdd against the 100 uA sink
xrf ib tg vss sky130_fd_pr__res_high_po w=0.35 l=160 $ 150 kohm, its noise stays below the diode's at the gate
xcf1 tg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, pole with xrf and the tail gate
xcf2 tg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matches xcf1
xmef tg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the filtered gate with ib, carries no dc current
xmt top tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=58 as=58 pd=400.6 ps=400.6 $ 50 units, runs in triode, wide for the ss headroom

* cross-coupled pairs
* The PMOS pair is lvt at its minimum length of 0.35 um. A standard pfet_01v8 at 0.3 um carries about a seventh of the current at the same source-gate voltage and leaves the tail no room.
xmp1 outp outn top top sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ start-up at ss in the lowest band
xmp2 outn outp top top sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ matches xmp1
xmn1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.3 nf=12 ad=20.9 as=20.9 pd=144.6 ps=144.6 $ start-up at ss in the lowest band
xmn2 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.3 nf=12 ad=20.9 as=20.9 pd=144.6 ps=144.6 $ matches xmn1

* fixed tank capacitance
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6 $ sets the top band

* varactor bias ladder
* The ladder is stiff, about 8.5 kohm in all, because every tap carries the varactor charge when vtune moves and a soft tap would drag the segment bias along.
xrl1 vdd t5 vss sky130_fd_pr__res_high_po w=1.41 l=3.9 $ 1.2 kohm, t5 at 0.86 vdd
xrl2 t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=3.9 $ 1.2 kohm, t4 at 0.72 vdd
xrl3 t4 t3 vss sky130_fd_pr__res_high_po w=1.41 l=3.9 $ 1.2 kohm, t3 at 0.58 vdd
xrl4 t3 t2 vss sky130_fd_pr__res_high_po w=1.41 l=3.9 $ 1.2 kohm, t2 at 0.45 vdd
xrl5 t2 t1 vss sky130_fd_pr__res_high_po w=1.41 l=3.9 $ 1.2 kohm, t1 at 0.31 vdd
xrl6 t1 vss vss sky130_fd_pr__res_high_po w=1.41 l=10.1 $ 2.6 kohm, 210 uA down the ladder

* varactor segments
* Each varactor is the kit's 2 x 0.18 um gate repeated with vm. A wider or longer gate adds series resistance that pulls the varactor q below 3 at 5 GHz.
* The 200 fF coupling capacitors are only two to five times the varactor, so that the MIM corner offsets the varactor's own area corner in the tuning capacitance.
* The end segments carry twice the varactor to hold Kvco up where the taps run out.
xccp1 outp gp1 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 200 fF
xccn1 outn gn1 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ matches xccp1
xvp1 gp1 vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=40 $ 62 to 162 fF, twice the unit, end of the ladder
xvn1 gn1 vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=40 $ matches xvp1
xrp1 gp1 t1 vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ 10 kohm from t1, 0.31 vdd
xrn1 gn1 t1 vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ matches xrp1
xccp2 outp gp2 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 200 fF
xccn2 outn gn2 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ matches xccp2
xvp2 gp2 vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=20 $ 31 to 81 fF, unit segment
xvn2 gn2 vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=20 $ matches xvp2
xrp2 gp2 t2 vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ 10 kohm from t2, 0.45 vdd
xrn2 gn2 t2 vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ matches xrp2
xccp3 outp gp3 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 200 fF
xccn3 outn gn3 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ matches xccp3
xvp3 gp3 vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=20 $ 31 to 81 fF, unit segment
xvn3 gn3 vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=20 $ matches xvp3
xrp3 gp3 t3 vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ 10 kohm from t3, 0.58 vdd
xrn3 gn3 t3 vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ matches xrp3
xccp4 outp gp4 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 200 fF
xccn4 outn gn4 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ matches xccp4
xvp4 gp4 vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=20 $ 31 to 81 fF, unit segment
xvn4 gn4 vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=20 $ matches xvp4
xrp4 gp4 t4 vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ 10 kohm from t4, 0.72 vdd
xrn4 gn4 t4 vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ matches xrp4
xccp5 outp gp5 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 200 fF
xccn5 outn gn5 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ matches xccp5
xvp5 gp5 vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=20 $ 31 to 81 fF, unit segment
xvn5 gn5 vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=20 $ matches xvp5
xrp5 gp5 t5 vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ 10 kohm from t5, 0.86 vdd
xrn5 gn5 t5 vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ matches xrp5
xccp6 outp gp6 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 200 fF
xccn6 outn gn6 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ matches xccp6
xvp6 gp6 vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=40 $ 62 to 162 fF, twice the unit, end of the ladder
xvn6 gn6 vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=40 $ matches xvp6
xrp6 gp6 vdd vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ 10 kohm from vdd
xrn6 gn6 vdd vss sky130_fd_pr__res_high_po w=0.35 l=10.4 $ matches xrp6

* bank drivers
xi0n b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xi0p b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xj0n s0 b0n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xj0p s0 b0n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xi1n b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xi1p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xj1n s1 b1n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xj1p s1 b1n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xi2n b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xi2p b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xj2n s2 b2n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xj2p s2 b2n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xi3n b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xi3p b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xj3n s3 b3n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xj3p s3 b3n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum

* bank, lsb first
xcap0 outp ap0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 55 fF, 50 MHz step with its twin
xcan0 outn an0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matches xcap0
xsw0 ap0 s0 an0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 60 ohm on, q near 25 with the unit
xrup0 ap0 b0n vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 48 kohm, lifts the off drains to vdd
xrun0 an0 b0n vss sky130_fd_pr__res_high_po w=0.35 l=50 $ matches xrup0
xcap1 outp ap1 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ two units
xcan1 outn an1 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ matches xcap1
xsw1 ap1 s1 an1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ two units
xrup1 ap1 b1n vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 48 kohm, lifts the off drains to vdd
xrun1 an1 b1n vss sky130_fd_pr__res_high_po w=0.35 l=50 $ matches xrup1
xcap2 outp ap2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ four units
xcan2 outn an2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xcap2
xsw2 ap2 s2 an2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ four units
xrup2 ap2 b2n vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 48 kohm, lifts the off drains to vdd
xrun2 an2 b2n vss sky130_fd_pr__res_high_po w=0.35 l=50 $ matches xrup2
xcap3 outp ap3 sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2 $ eight units
xcan3 outn an3 sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2 $ matches xcap3
xsw3 ap3 s3 an3 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.6 as=18.6 pd=128.6 ps=128.6 $ eight units
xrup3 ap3 b3n vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 48 kohm, lifts the off drains to vdd
xrun3 an3 b3n vss sky130_fd_pr__res_high_po w=0.35 l=50 $ matches xrup3

* wire loads
cwp outp vss 20f $ route to the coil, ckbuf and cml
cwn outn vss 20f $ route to the coil, ckbuf and cml
cwt vtune vss 10f $ route from the loop filter
cwg tg vss 10f $ route from the filter to the tail
.ends jelra_vco
