* jelra_cp
.subckt jelra_cp vdd vss ib up dn hold vmid trim0 trim1 trim2 out
* the dump node upout and dnout are named in this comment only
xmpsw ps upb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=3 $ dump
xmncas out vbnc nt vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.5 m=36
.ends
.subckt jelra_pfd vdd vss ref fb refo up dn wide
X0 dump upout dnout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
