* jelra_pll
.subckt jelra_pll vdd vss ref en hold b0 b1 b2 b3 p0 p1 p2 p3 trim0 trim1 trim2 clkp clkn refo wide vctrl fb fbclk

* bias and reference path
xbias vdd vss en ib_cp ib_vco ib_buf ib_cml vmid jelra_bias
xpfd vdd vss ref fb refo up dn wide jelra_pfd
xcp vdd vss ib_cp up dn hold vmid trim0 trim1 trim2 vctrl jelra_cp
xlpf vctrl vss jelra_lpf

* oscillator and tank
xvco vdd vss ib_vco en vctrl b0 b1 b2 b3 tankp tankn jelra_vco
xcoil tankp tankn vss jelra_coil

* divider and converter clock
xckbuf vdd vss ib_buf tankp tankn ck jelra_ckbuf
xdiv vdd vss ck p0 p1 p2 p3 fb fbclk jelra_divider
xcml vdd vss ib_cml tankp tankn clkp clkn jelra_cml
.ends jelra_pll
