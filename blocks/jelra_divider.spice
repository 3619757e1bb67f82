* jelra_divider
.subckt jelra_divider vdd vss ck p0 p1 p2 p3 fb fbclk

* chain, fastest cell first
xcell1 vdd vss ck clock1 modulus2 modulus1 p0 jelra_div23
xcell2 vdd vss clock1 clock2 modulus3 modulus2 p1 jelra_div23
xcell3 vdd vss clock2 clock3 modulus4 modulus3 p2 jelra_div23
xcell4 vdd vss clock3 clock4 vdd modulus4 p3 jelra_div23

* feedback buffer
* modulus2 feeds the detector because its pulse lasts two input cycles, while modulus1 lasts one and would be narrowed by the detector buffer.
xfp1 feedbackb modulus2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on modulus2
xfn1 feedbackb modulus2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on modulus2
xfp2 fb feedbackb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the route and the detector buffer
xfn2 fb feedbackb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the route and the detector buffer

* counter clock for the logic
* the last cell's output has the feedback period and a high phase of over 1.6 ns, so it can clock kit flops
xkp1 fbclkb clock4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on clock4
xkn1 fbclkb clock4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on clock4
xkp2 fbclk fbclkb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the route to the logic
xkn2 fbclk fbclkb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the route to the logic

* wire loads
cwclock1 clock1 vss 2f $ abutted cells, about 10 um
cwclock2 clock2 vss 2f $ abutted cells, about 10 um
cwclock3 clock3 vss 2f $ abutted cells, about 10 um
cwmodulus2 modulus2 vss 2f $ abutted cells, about 10 um
cwmodulus3 modulus3 vss 2f $ abutted cells, about 10 um
cwmodulus4 modulus4 vss 2f $ abutted cells, about 10 um
cwfb fb vss 30f $ route to the detector, about 150 um
cwfbclk fbclk vss 20f $ route to the logic, about 100 um
.ends jelra_divider
