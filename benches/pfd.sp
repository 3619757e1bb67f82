* pfd bench: detector loaded by the pump, aligned, 80 ps late and 500 ps late feedback

.options method=trap klu
.param period=6.25n edge=50p start=1n

vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}

* reference and feedback sources behind 50 ohm and 100 ff
.subckt source out delay=0
vclock raw 0 pulse(0 {vdd} {start + delay} {edge} {edge} {period/2 - edge} {period})
rsource raw out 50
csource out 0 100f
.ends source

* detector and pump, with 5 pf in place of the filter
.subckt stage vdd ref fb refo up dn wide out vmid
xpfd vdd 0 ref fb refo up dn wide jelra_pfd
xcp vdd 0 ib up dn 0 vmid 0 0 vdd out jelra_cp
ibias ib 0 25u
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends stage

* aligned
xra refa source
xfa fba source
xa vdd refa fba refoa upa dna widea outa vmid stage

* 80 ps late, the lock offset that the ratio predicts
xrc refc source
xfc fbc source delay=80p
xc vdd refc fbc refoc upc dnc widec outc vmid stage

* 500 ps late
xrw refw source
xfw fbw source delay=500p
xw vdd refw fbw refow upw dnw widew outw vmid stage

.ic v(outa)={vdd/2} v(outc)={vdd/2} v(outw)={vdd/2}
.tran 1p 18n 0 5p

.control
set num_threads=1
run
let half = mean(v(vdd)) / 2

* overlap pulse with aligned inputs, third cycle
* the drawn detector powers up with up high, so the pulse is found by time and not by edge count
meas tran uprise when v(upa)=half rise=1 td=13n
meas tran upfall when v(upa)=half fall=1 td=13n
meas tran dnrise when v(dna)=half rise=1 td=13n
meas tran dnfall when v(dna)=half fall=1 td=13n
let t_pfd_ps = 1e12 * (min(upfall, dnfall) - max(uprise, dnrise))
print t_pfd_ps

* wide register, after the second sampling edge, which clears the flag set at power-up
* the window spans the third sampling edge, ref falling at 16.6 ns
meas tran widelow min v(widew) from=12.5n to=18n
meas tran cleanhigh max v(widec) from=12.5n to=18n
let wide_on_wide = widelow gt half
let wide_on_clean = cleanhigh gt half
print wide_on_wide
print wide_on_clean

meas tran refin when v(refa)=half rise=3
meas tran refout when v(refoa)=half rise=3
let refo_delay_ps = 1e12 * (refout - refin)
print refo_delay_ps
.endc
.end
