jelra_bias start-up, currents and icp*r1

.options method=trap

* supplies and enable
* the dc values give the power-down operating point behind off_ua. the transient starts from the waveforms at zero time.
vbias vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vload vdd_load 0 dc {vdd} pwl(0 0 1u {vdd})
ven en_source 0 dc 0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0 14u 0 14.001u {vdd})
ren en_source en 1k

xdut vdd 0 en ib_cp ib_vco ib_buf ib_cml vmid jelra_bias

* consumer diodes
vicp load_cp ib_cp 0
vivco load_vco ib_vco 0
vibuf load_buf ib_buf 0
vicml load_cml ib_cml 0
xlcp load_cp load_cp vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlvco load_vco load_vco vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlbuf load_buf load_buf vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.5 ad=0.93 as=0.93 pd=6.98 ps=6.98
xlcml load_cml load_cml vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ac probe for the vmid source resistance
iprobe 0 vmid dc 0 ac 1

* loop filter r1 forced with 25 uA
ir1 0 r1_top 25u
xr1 r1_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=75

.tran 2n 16u 0 2n

.control
set num_threads=1
run
linearize

* sample indices on the 2 ns grid
let ramp_done = 1000
let settled_start = 4800
let settled_end = 4900
let enabled = 7500

* settled values
let vdd_v = v(vdd)[settled_end]
set supply = $&vdd_v
let icp_ua = 1e6 * mean(i(vicp)[settled_start,settled_end])
let ivco_ua = 1e6 * mean(i(vivco)[settled_start,settled_end])
let ibuf_ua = 1e6 * mean(i(vibuf)[settled_start,settled_end])
let icml_ua = 1e6 * mean(i(vicml)[settled_start,settled_end])
let vmid_v = mean(v(vmid)[settled_start,settled_end])
let supply_current = -mean(i(vbias)[settled_start,settled_end])
let power_uw = 1e6 * supply_current * vdd_v

* icp times the kit r1 at this corner
let r1_kohm = v(r1_top)[settled_end] / 25e-6 / 1e3
let icp_r1_v = icp_ua * r1_kohm * 1e-3
let icp_r1_error_pct = 100 * (icp_r1_v / (25e-6 * 17.5e3 * vdd_v / 1.8) - 1)

* start-up after the supply ramp and after en rises
let ramp_ok = (1e6 * i(vicp)[ramp_done] ge 0.9 * icp_ua) & (1e6 * i(vivco)[ramp_done] ge 0.9 * ivco_ua) & (1e6 * i(vibuf)[ramp_done] ge 0.9 * ibuf_ua) & (1e6 * i(vicml)[ramp_done] ge 0.9 * icml_ua)
let enable_ok = (1e6 * i(vicp)[enabled] ge 0.9 * icp_ua) & (1e6 * i(vivco)[enabled] ge 0.9 * ivco_ua) & (1e6 * i(vibuf)[enabled] ge 0.9 * ibuf_ua) & (1e6 * i(vicml)[enabled] ge 0.9 * icml_ua)
let startup_ok = ramp_ok & enable_ok

print icp_ua ivco_ua ibuf_ua icml_ua vmid_v power_uw r1_kohm icp_r1_v icp_r1_error_pct startup_ok

* power-down at full supply
op
let off_cp = abs(i(vicp))
let off_vco = abs(i(vivco))
let off_buf = abs(i(vibuf))
let off_cml = abs(i(vicml))
let off_first = off_cp * (off_cp ge off_vco) + off_vco * (off_vco gt off_cp)
let off_second = off_buf * (off_buf ge off_cml) + off_cml * (off_cml gt off_buf)
let off_ua = 1e6 * (off_first * (off_first ge off_second) + off_second * (off_second gt off_first))
print off_ua

* vmid source resistance, enabled
alter @ven[dc] = $supply
ac lin 1 1k 1k
let vmid_source_kohm = mag(v(vmid)) / 1e3
print vmid_source_kohm
.endc

.end
