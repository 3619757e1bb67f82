* jelra_lpf
.subckt jelra_lpf vctrl vss

* r1 in series with c1
xr1 vctrl nz vss sky130_fd_pr__res_high_po w=1.41 l=75 $ 17.5 kohm, same width as rb in jelra_bias so icp*r1 tracks
xc1a nz vss sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 $ c1 = 8 x 3.76 pf = 30 pf, zero at 300 khz
xc1b nz vss sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 $ c1 unit
xc1c nz vss sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 $ c1 unit
xc1d nz vss sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 $ c1 unit
xc1e nz vss sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 $ c1 unit
xc1f nz vss sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 $ c1 unit
xc1g nz vss sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 $ c1 unit
xc1h nz vss sky130_fd_pr__cap_mim_m3_1 w=43.2 l=43.2 $ c1 unit

* c2, less what the varactors, pump drains and wires add on vctrl
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pf drawn, 1.8 to 2.4 pf with the vtune input and the pump over corners

* wire loads
cwz nz vss 15f
cwv vctrl vss 20f
.ends jelra_lpf
