* jelra behavioural loop

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/jelra_lpf.spice
.include jelra_pump_table.inc
.temp 27
.options method=trap

.param vdd = 1.8
.param fref = 160e6
.param ndiv = 30
.param tref = 6n
.param step = 200p
.param kstep = 400
.param vstart = 0.9

* reference with a phase step at edge kstep
* both phases are low at the switch, so no edge is lost or doubled
vrefa refa 0 pulse(0 {vdd} {tref} 1p 1p {0.5/fref - 1p} {1/fref})
vrefb refb 0 pulse(0 {vdd} {tref + step} 1p 1p {0.5/fref - 1p} {1/fref})
vselect select 0 pulse(0 {vdd} {tref + (kstep - 0.2)/fref} 1p 1p 1 2)
areference [refa refb select] [dra drb dselect] bridge_in
ainvert dselect dkeep gate_inverter
akeep [dra dkeep] dkeepa gate_and
ashift [drb dselect] dshift gate_and
amerge [dkeepa dshift] dref gate_or

* oscillator and divider
nvco vctrl outp outn cycles jelra_vco_band
avco [outp] [dvco] bridge_in
adivide dvco dfb divider

* detector
apull one pullup
aflop_up one dref NULL dreset dup NULL flop
aflop_down one dfb NULL dreset ddn NULL flop
areset [dup ddn] dreset reset_gate

* pump, delayed on up by its inverter
aup_path dup dup_late up_inverter
adown_path ddn ddn_late down_path
aswitch [dup_late ddn_late] [up_switch down_switch] switch_drive
xpump up_switch down_switch vctrl 0 jelra_pump_table

* filter
xlpf vctrl 0 jelra_lpf

* probes
aprobe [dref dfb dup ddn] [ref_probe fb_probe up_probe dn_probe] probe_out

.model jelra_vco_band jelra_vco f0=4.80e9 vmid=0.9 k1=125e6 k2=0 k3=-40e6 cin=0.2p vdd={vdd}
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model gate_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)
.model divider d_fdiv(div_factor={ndiv} high_cycles={floor(ndiv/2)} i_count=1 rise_delay=1p fall_delay=1p)
.model pullup d_pullup(load=1f)
.model flop d_dff(clk_delay=10p reset_delay=10p set_delay=10p rise_delay=1p fall_delay=1p ic=0)
* 290 ps here and 10 ps in the flops make t_PFD 300 ps
.model reset_gate d_and(rise_delay=290p fall_delay=1p inertial_delay=false)
.model up_inverter d_buffer(rise_delay=40p fall_delay=40p)
.model down_path d_buffer(rise_delay=1p fall_delay=1p)
.model switch_drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model probe_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p)

* the first feedback edge comes 29 oscillator cycles in, about 140 ps after the first reference edge
* and 55 ps beyond the lock offset
.ic v(cycles)=-0.5 v(vctrl)={vstart} v(xlpf.nz)={vstart}

.control
set num_threads=1
pre_osdi jelra_vco.osdi
save v(cycles) v(vctrl) v(ref_probe) v(fb_probe) v(dn_probe)

* these repeat the .param values above, which the control section cannot read
let fref = 160e6
let ndiv = 30
let tref = 6n
let kstep = 400

* step cap and settling band
let tmax = 4p
let settle_band = 5p
let tend = 5u
let window = 32 / fref
let t_late = tend - window
let run = 0

* phase step from near lock, then a start 20 MHz off
foreach case phase frequency
  if run = 1
    alterparam vstart = 0.739
    alterparam kstep = 1e6
    reset
  end
  tran 4p 5u 0 $&tmax
  rusage time

  let tswitch = tref + (kstep - 0.2) / fref
  if run = 1
    let tswitch = tref
  end
  let t_after = tswitch + 0.1n

  * offset of the divider count, from a late feedback edge
  meas tran cycles_at_edge find v(cycles) when v(fb_probe)=0.9 rise=780
  let offset = cycles_at_edge - ndiv * floor(cycles_at_edge / ndiv + 0.5)

  * phase error in seconds, positive when the feedback lags
  let theta_ref = fref * (time - tref)
  if run = 0
    let theta_ref = theta_ref - 200p * fref * (time gt tswitch)
  end
  let theta_difference = theta_ref - (v(cycles) - offset) / ndiv
  meas tran difference_end find theta_difference at=$&tend
  let error = (theta_difference - floor(difference_end + 0.5)) / fref

  * lock over the last 32 reference cycles
  meas tran error_final avg error from=$&t_late to=$&tend
  meas tran error_high max error from=$&t_late to=$&tend
  meas tran error_low min error from=$&t_late to=$&tend
  meas tran cycles_late find v(cycles) at=$&t_late
  meas tran cycles_end find v(cycles) at=$&tend
  let spread = error_high - error_low
  let edges = floor((cycles_end - offset) / ndiv) - floor((cycles_late - offset) / ndiv)
  let f_end = (cycles_end - cycles_late) / window

  * settling after the step
  let deviation = abs(error - error_final)
  meas tran settled when deviation=$&settle_band cross=last
  meas tran deviation_peak max deviation from=$&t_after to=$&tend
  meas tran error_min min error from=$&t_after to=$&tend
  meas tran error_max max error from=$&t_after to=$&tend
  meas tran error_start find error at=$&t_after
  meas tran dn_width trig v(dn_probe) val=0.9 rise=780 targ v(dn_probe) val=0.9 fall=780
  meas tran vctrl_end avg v(vctrl) from=$&t_late to=$&tend
  let settling = settled - tswitch

  let to_ns = settling * 1e9
  let start_ps = error_start * 1e12
  let peak_ps = deviation_peak * 1e12
  let low_ps = error_min * 1e12
  let high_ps = error_max * 1e12
  let offset_ps = error_final * 1e12
  let spread_ps = spread * 1e12
  let f_ghz = f_end / 1e9
  let pfd_ps = dn_width * 1e12
  echo "$case settling_ns = $&to_ns"
  echo "$case start_error_ps = $&start_ps"
  if run = 0
    meas tran preset_settled when deviation=$&settle_band cross=last from=0 to=$&tswitch
    let preset_ns = (preset_settled - tref) * 1e9
    echo "$case preset_settling_ns = $&preset_ns"
  end
  echo "$case peak_deviation_ps = $&peak_ps"
  echo "$case error_min_ps = $&low_ps"
  echo "$case error_max_ps = $&high_ps"
  echo "$case lock_offset_ps = $&offset_ps"
  echo "$case lock_spread_ps = $&spread_ps"
  echo "$case edges_last_32 = $&edges"
  echo "$case f_end_ghz = $&f_ghz"
  echo "$case vctrl_end = $&vctrl_end"
  echo "$case t_pfd_ps = $&pfd_ps"

  * error samples for comparison with the loop equations
  let k = 0
  while k < 41
    let t_sample = tswitch + k * 50n
    meas tran sample find error at=$&t_sample
    let sample_ps = sample * 1e12
    let sample_ns = k * 50
    echo "$case sample $&sample_ns $&sample_ps"
    let k = k + 1
  end

  destroy all
  let run = run + 1
end
.endc
.end
