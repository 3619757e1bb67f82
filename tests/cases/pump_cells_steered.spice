* jelra_cp, extracted by Magic
.subckt jelra_cp vdd vss ib up dn hold vmid trim0 trim1 trim2 out
X0 upout upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 dnout dnb vss vss sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
X2 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
.subckt jelra_pfd vdd vss ref fb refo up dn wide
X0 dump ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
