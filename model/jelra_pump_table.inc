* jelra_pump_table
.subckt jelra_pump_table up dn out vss

* currents against vctrl
* flat inside the 0.35 to 1.45 V window, falling to zero at the rails as the cascodes leave saturation
bup vss out I = v(up) * pwl(v(out), 0, 100u, 1.45, 100u, 1.80, 0)
bdn out vss I = v(dn) * pwl(v(out), 0, 0, 0.35, 127u, 1.80, 127u)

* pump drains on vctrl
cdrain out vss 0.1p
.ends jelra_pump_table
