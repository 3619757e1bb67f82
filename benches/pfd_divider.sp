* pfd divider bench: detector loaded by the pump, fed by the whole divider at N = 31 with fb at its own load and at
* three times the route estimate, beside an aligned copy for t_PFD

.options method=trap klu
.param period=6.25n edge=50p start=1n fvco=4.96g refdelay=0 refdelayl=0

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

* aligned sources, for t_pfd
xra refa source
xfa fba source
xa vdd refa fba refoa upa dna widea outa vmid stage

* the whole divider at N = 31 from a 50 ohm clock source
.include "$ROOT/blocks/jelra_divider.spice"
.subckt clocked ck
vck rawck 0 pulse(0 {vdd} 0 25p 25p {0.5/fvco-25p} {1/fvco})
rck rawck ck 50
cwck ck 0 10f
.ends clocked

* divider at its own fb load
xckd ckd clocked
xdiv vdd 0 ckd vdd vdd vdd vdd fbd fbclkd jelra_divider
cfbclkd fbclkd 0 5f
xrd refd source delay={refdelay}
xd vdd refd fbd refod upd dnd wided outd vmid stage

* divider with 60 ff more on fb, 90 ff with its own route estimate
xckl ckl clocked
xdivl vdd 0 ckl vdd vdd vdd vdd fbl fbclkl jelra_divider
cfbclkl fbclkl 0 5f
cfbl fbl 0 60f
xrl refl source delay={refdelayl}
xl vdd refl fbl refol upl dnl widel outl vmid stage

.ic v(outa)={vdd/2} v(outd)={vdd/2} v(outl)={vdd/2}
.tran 1p 20n 0 5p

.control
set num_threads=1

* short run to place the reference on the divider's second edge
tran 1p 7n 0 5p
let half = mean(v(vdd)) / 2
meas tran refpin when v(refd)=half rise=1
meas tran fbpin when v(fbd)=half rise=2
let lag = fbpin - refpin
let shift = lag - 6.25n * floor(lag / 6.25n)
alterparam refdelay = $&shift
meas tran fbpinl when v(fbl)=half rise=2
let lag = fbpinl - refpin
let shift = lag - 6.25n * floor(lag / 6.25n)
alterparam refdelayl = $&shift
reset
run
let half = mean(v(vdd)) / 2

* overlap pulse with aligned sources, third cycle
* the drawn detector powers up with up high, so the pulse is found by time and not by edge count
meas tran uprise when v(upa)=half rise=1 td=13n
meas tran upfall when v(upa)=half fall=1 td=13n
meas tran dnrise when v(dna)=half rise=1 td=13n
meas tran dnfall when v(dna)=half fall=1 td=13n
let t_pfd_ps = 1e12 * (min(upfall, dnfall) - max(uprise, dnrise))
print t_pfd_ps

* each divider copy: its pulse at the detector pin and whether it ends before the reset, second aligned cycle, and
* one up and one dn pulse a cycle, each ended by the reset, in the second and third aligned cycles
let points = length(time)
let last = points - 1
let before = points - 2
let step = time[1,last] - time[0,before]
let limit_ps = t_pfd_ps + 100
foreach copy d l
  unlet fbaligned fbup fbdown fbpeak updown dndown
  meas tran fbaligned when v(fb$copy)=half rise=2
  meas tran fbup when v(fb$copy)=half rise=3
  meas tran fbdown when v(fb$copy)=half fall=1 td=$&fbup
  meas tran fbpeak max v(fb$copy) from=$&fbup to=$&fbdown
  meas tran updown when v(up$copy)=half fall=1 td=$&fbup
  meas tran dndown when v(dn$copy)=half fall=1 td=$&fbup
  let fb_pulse_ps_$copy = 1e12 * (fbdown - fbup)
  let fb_peak_v_$copy = fbpeak
  let fb_ends_first_$copy = (fbdown lt updown) and (fbdown lt dndown)
  let inside = time gt (fbaligned + 1n)
  let counted = inside[0,before]
  let uphigh = v(up$copy) gt half
  let dnhigh = v(dn$copy) gt half
  let refhigh = v(ref$copy) gt half
  let up_pulses_$copy = mean((uphigh[1,last] gt uphigh[0,before]) * counted) * last
  let dn_pulses_$copy = mean((dnhigh[1,last] gt dnhigh[0,before]) * counted) * last
  let ref_edges_$copy = mean((refhigh[1,last] gt refhigh[0,before]) * counted) * last
  let up_width_ps_$copy = 1e12 * mean(uphigh[0,before] * counted * step) * last / up_pulses_$copy
  let dn_width_ps_$copy = 1e12 * mean(dnhigh[0,before] * counted * step) * last / dn_pulses_$copy
  let divider_pulse_ok_$copy = (fb_pulse_ps_$copy gt 0) and (abs(up_pulses_$copy - ref_edges_$copy) lt 0.5) and (abs(dn_pulses_$copy - ref_edges_$copy) lt 0.5) and (ref_edges_$copy gt 1.5) and (up_width_ps_$copy lt limit_ps) and (dn_width_ps_$copy lt limit_ps)
  print fb_pulse_ps_$copy fb_peak_v_$copy fb_ends_first_$copy ref_edges_$copy up_pulses_$copy dn_pulses_$copy
  print up_width_ps_$copy dn_width_ps_$copy divider_pulse_ok_$copy
end

* the product's load under the names of the divider_pulse row
let divider_pulse_ok = divider_pulse_ok_d
print divider_pulse_ok
.endc
.end
