* The cells of bench trim
* jelra_pfd, extracted by Magic
.subckt jelra_pfd vdd vss ref fb refo up dn wide
c1 ref vss 1f
.ends
* jelra_cp, extracted by Magic
.subckt jelra_cp vdd vss ib up dn hold vmid trim0 trim1 trim2 out
c1 out vss 1f
.ends
* jelra_div23
.SUBCKT jelra_div23 vdd vss ck cko modin modout p
c1 ck vss 1f
.ends jelra_div23
