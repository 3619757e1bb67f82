# JELRA

JELRA is a clock IP for the sampling clock of a high-speed data converter on a SKY130 1.8 V mixed-signal chip. It is an integer-N charge-pump PLL with an LC oscillator that multiplies a 160 MHz reference by N = 30 or 31 to 4.80 or 4.96 GHz, and drives the converter's differential clock input. Its pump is ratioed: the down current is set above the up current by Idn/Iup = 1 + 2·t_inv/t_PFD, where t_inv is the delay of the inverting gate in the UP switch path and t_PFD the detector's reset pulse, so that the tuning-voltage ripple above and below its mean balances and the reference spur falls. A 3-bit trim on the down mirror takes up the spread over corners.

Every analog block is a hand-written SPICE subcircuit on the SKY130 kit's devices, and the control logic is synthesisable SystemVerilog in `rtl/`. With the drawn detector and pump the loop locks on transistors at tt, ss and ff in the specification's two-run form (bench `loop`, `doc/loop.rst`). A fitted behavioural model of the whole loop, with the logic co-simulated through Verilator, gives the bandwidth, phase margin, cold start and jitter estimate (bench `model`).

```
            ┌──── logic on refo (rtl/): sequencer, band search, lock detect; registers ctrl, band, trim, status ────┐
            │ hold, trim[2:0]                 band[3:0], en          p[3:0]      wide ▲      fbclk ▲              │
 ref ──►[pfd]──up,dn──►[cp + trim]──vctrl──┬──►[vco + bank]══tank══►[cml]══► converter clock (clkp, clkn)
          ▲                               [lpf]     ║ coil pi model (Q 10, outside the cell)
          │                                         ╚══►[ckbuf]──ck──►[div23]►[div23]►[div23]►[div23]─┬─► fbclk
          └──────────────────────────────── fb ◄────────────────────────────────────────────────────────┘
 [bias] ──► ib to cp (vmid/Rb servo), vco (filtered tail), ckbuf, cml; vmid to cp
```

## Results

The detector (`jelra_pfd`) and the pump with its trim (`jelra_cp`) are drawn (`layout/`, `doc/layout.rst`), and every bench that uses them now simulates their extracted netlists (capacitance only, with parallel transistors merged in `signoff/jelra.toml`, `doc/simulator_options.rst`). Both cells pass DRC in the kit's KLayout deck and in Magic's full rules and match their schematics in LVS (`signoff run signoff/jelra_pump.toml --only drc,lvs,pex`). The detector is 109.5 × 19.3 µm (2112 µm², 322 fF of wiring) and the pump 121.0 × 73.1 µm (8847 µm², 1760 fF of wiring, most of it on the supplies and the decoupling plates). Both were resized for their drawn wiring (`doc/pfd.rst`, `doc/ratioed_pump.rst`).

The corners are those of the limits file: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). Model figures come from the behavioural loop fitted at that corner on the oscillator, pump and filter runs that the bench itself makes at that corner (`doc/model.rst`), and the jitter is an estimate. Rows that have no figure yet stand in `signoff/pending`.

Every figure below comes from the whole `signoff run` of commit 16cf1e8 on a clean clone (`.ci/run`, empty HOME, alone on an 8-core machine), read from its bench logs and reports, except the matched-pump spur, whose runs outside CI are those of `doc/ratioed_pump.rst`. The detector and the pump are extracted in every bench that uses them, with their parallel transistors merged (`doc/layout.rst`), and every transient starts the detector idle (`doc/pfd.rst`). The other cells are schematic. Every bench fits what it uses at its own corner, and no result is stored between runs. The run ended SIGNOFF PASS for `jelra` (40 of 40 rows, all four faults caught) and for `jelra_pump`, and took 1794 s of wall time and 9106 CPU seconds (`ci cpu time`), inside the 12,000 aimed at. The whole run of commit 797c630, which adds the pump's charge between pulses and the loaded divider copy, passed the same way (41 of 41 rows) in 1941 s and 10,088 CPU seconds, over the 30 minutes aimed at (`loop-time` in `signoff/pending`), and its two new figures are those below. Whole runs before the merged netlists took 11,588 to 15,113 CPU seconds and 2484 to 2820 s (commits 9610f6d, e07e23d, 1b1bc12, 8a2d645 and af017f5), because the extracted pump's 302 transistors, each unit of its arrays simulated on its own, dominated every deck that holds it (`doc/simulator_options.rst`). Model figures are the behavioural loop's, and the jitter is an estimate. The jitter and the power at ss and ff are printed and not judged, because their rows hold at typical.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Reference spur, best trim code | ≤ −42 dBc (−45 dBc at tt, stretch) | −51.27 (code 7) | −51.73 (code 7) | −52.33 (code 7) | bench `spur` (open loop) |
| Spur at the nominal code 4 | | −51.00 | −51.37 | −52.07 | bench `spur` |
| Spur with a matched pump (Idn = Iup), code 4 | | −49.88 | −50.08 | −50.75 | `make spur-matched`, outside CI, closed-loop form of commits 3172c25 to 618040b |
| Trim reach: best code and its error in trim steps | ±0.5 | 4, 0.010 | 4, 0.378 | 4, 0.400 | `jelra_pump` bench `pump` (trim bench), extracted cells alone |
| Idn/Iup at code 4 against 1 + 2·t_inv/t_PFD, in trim steps | ±0.5 at tt (project row) | 0.010 | | | bench `trim`, ideal bias |
| Pump t_PFD, t_inv | | 308.4, 47.9 ps | 401.3, 62.0 ps | 237.3, 34.0 ps | bench `pump` |
| Pump static offset at code 4 | | +26.6 ps | +61.6 ps | +11.9 ps | bench `pump` |
| Pump charge into out between the pulses and the next reference edge | | +25.5 fC | +14.8 fC | +33.2 fC | bench `pump` (run of 797c630, `doc/ratioed_pump.rst`) |
| Detector overlap pulse t_PFD | | 298.3 ps | 385.4 ps | 231.8 ps | bench `pfd` |
| `wide` with feedback 500 ps late, 80 ps late | 1, 0 | 1, 0 | 1, 0 | 1, 0 | bench `pfd` |
| One UP and one DN pulse a cycle with the divider's pulse | 1 | 1 | 1 | 1 | bench `pfd_divider` |
| The same with 90 fF on fb, and fb's peak at the detector pin | 1 (project row) | 1, 1.79 V | 1, 1.60 V | 1, 1.91 V | bench `pfd_divider`, loaded copy (run of 797c630, `doc/pfd.rst`) |
| Lowest and highest frequency reached | ≤ 4.80, ≥ 4.96 GHz | 4.465, 5.353 | 4.363, 5.298 | 4.548, 5.357 | bench `vco` |
| Smallest overlap of adjacent bands | > 0 % of a step | 149 | 109 | 179 | bench `vco` |
| Kvco over the reach of the lock bands | 100 to 150 MHz/V (project row) | 117.8 to 141.0 | 112.4 to 135.8 | 113.7 to 139.0 | bench `vco` |
| Duty cycle at the converter input, 12 mismatch samples | 50 ± 3 % | 49.73 to 50.26 | 49.68 to 50.30 | 49.77 to 50.22 | bench `buffer` |
| Differential swing at the converter pins, 4.80 and 4.96 GHz | ≥ 0.6 V (project row) | 961 mV | 1079 mV | 850 mV | bench `drive` |
| 20 to 80 % edge at the converter pins | ≤ 40 ps (project row) | 32.1 | 36.2 | 28.3 | bench `drive` |
| Jitter added by the converter clock driver, 10 kHz to f/2 | ≤ 100 fs (project row) | 23.2 fs (estimate) | 27.7 fs (estimate) | 23.1 fs (estimate) | bench `drive` |
| Bandwidth (−3 dB), N = 30 and 31 | 1.2 to 2.4 MHz | 1.72 to 1.74 | 1.57 to 1.68 | 1.88 to 2.00 | bench `model` |
| Phase margin, N = 30 and 31 | ≥ 55° | 63.8 to 63.9 | 59.5 to 59.8 | 59.4 to 59.7 | bench `model` |
| Cold start to lock, N = 30 and 31 | ≤ 20 µs | 16.2 to 16.8 | 16.2 to 16.3 | 16.0 to 16.2 | bench `model`, with the logic |
| Integrated jitter, 10 kHz to 40 MHz | ≤ 1.5 ps at tt | 0.92 (estimate) | 0.60 (estimate, not judged) | 1.53 (estimate, not judged) | bench `model`, noise budget |
| Lock on transistors, 200 ps reference step | locked | locked | locked | locked | bench `loop`, settling run and ten-cycle runs |
| Settled error less the pump's static offset | ±20 ps (project row) | −0.01 | −3.76 | −0.74 | bench `loop`, settling run |
| Model against transistors on the step | ≤ 20 % | 13.0 | 11.7 | 11.1 | bench `loop`, settling run and model |
| Supply power in lock | ≤ 36 mW at tt | 32.2 | 28.7 (not judged) | 35.6 (not judged) | bench `loop`, ten-cycle runs at N = 31 |
| Logic routed by the stock OpenROAD flow: violations, worst setup and hold slack (slow and fast Liberty, 5 % derate) | 0, ≥ 0, ≥ 0 | 0, 0.343 ns, 0.109 ns | | | bench `flow` (1231 cells, 14,112 µm²) |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | bench `logic` (model, Icarus and Verilator) |

The converter clock driver was resized for its edges into the converter's input (`doc/cml.rst`), and it now draws 11.3 mA at tt against 4.4 mA before. The supply power in lock rose by about 12.4 mW with it, to 32.2 mW at tt against the 36 mW limit and 35.6 mW at ff. In the run of commit 04d445b, before that change and the lean pump fit, the model's agreement with the settling run read 3.0, 6.3 and 9.7 %.

![Routed control logic](doc/layout_jelra_logic.png)

In the whole run of commit 15e53d5 the ten-cycle runs at ss lost lock: during the lead-in fb drove the reference input's 50 Ω and 100 fF, and after the switch a copy of that load, about four times the product's load on fb, and under it the divider's short output pulse at ss did not set the detector's feedback latch. The lead-in reference is now a voltage copy of fb that loads it with nothing, and the loop locks at every corner, with corrections of −1.69 / −1.06 / −2.50 mV at N = 30 and −1.70 / −1.11 / −2.55 mV at N = 31 (tt / ss / ff). The drive margin on fb at ss is therefore below 100 fF against the 30 fF route estimate, which stays an open item (`fb-drive`, `doc/loop.rst`).

Before the cells were drawn, a whole run on the schematics (commit e83441e) gave the following. The rows that depend on the detector and the pump (lock, agreement, power, bandwidth, margin, cold start, jitter) have changed since.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency reached | ≤ 4.80 GHz | 4.475 | 4.375 | 4.557 | bench `vco`, schematic |
| Highest frequency reached | ≥ 4.96 GHz | 5.371 | 5.315 | 5.373 | bench `vco`, schematic |
| Smallest overlap of adjacent bands | > 0 % of a step | 148 | 109 | 179 | bench `vco`, schematic |
| Kvco over the reach of the lock bands | 100 to 150 MHz/V (project row) | 119.6 to 141.6 | 112.8 to 136.7 | 111.7 to 139.7 | bench `vco`, schematic |
| Duty cycle at the converter input, 12 mismatch samples | 50 ± 3 % | 49.56 to 50.61 | 49.36 to 50.87 | 49.67 to 50.46 | bench `buffer`, schematic |
| Lock on transistors, 200 ps reference step | locked | locked | locked | locked | bench `loop`, settling run and ten-cycle runs, schematic |
| Settled error less the pump's static offset | ±20 ps (project row) | −6.2 | −10.2 | −3.2 | bench `loop`, settling run |
| Model against transistors on the step | ≤ 20 % | 2.7 | 5.4 | 7.8 | bench `loop`, settling run and model |
| Supply power in lock | ≤ 36 mW at tt | 19.7 | 17.2 | 22.0 | bench `loop`, ten-cycle runs, schematic |
| Bandwidth (−3 dB), N = 30 and 31 | 1.2 to 2.4 MHz | 1.98 to 2.08 | 1.75 to 1.88 | 2.09 to 2.24 | bench `model` |
| Phase margin, N = 30 and 31 | ≥ 55° | 64.9 | 60.8 to 61.2 | 60.9 to 61.1 | bench `model` |
| Cold start to lock, N = 30 and 31 | ≤ 20 µs | 16.1 to 16.2 | 16.3 to 17.1 | 15.8 to 15.9 | bench `model`, with the logic |
| Integrated jitter, 10 kHz to 40 MHz | ≤ 1.5 ps at tt | 0.79 (estimate) | | | bench `model`, noise budget |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | bench `logic` (model, Icarus) |

The ratioed pump at tt (bench `pump`, schematic): t_inv = 41.2 ps and t_PFD = 310.1 ps, so the target ratio 1 + 2·t_inv/t_PFD is 1.266, and the measured Idn/Iup at vctrl = 0.9 V and trim code 4 lies 0.011 trim steps from it. In periodic steady state, with the divider's own feedback pulse on the detector, the pump balances at a static offset of −2.6 ps at tt, 25.6 ps at ss and −5.0 ps at ff (positive when the feedback lags), not at the 2·t_inv of the ideal derivation, for the reason given in `doc/ratioed_pump.rst`.

The divider divides 4.96 GHz by exactly 30 and 31 at every corner, and its first cell divides correctly up to 6.0 GHz at ss and to the top of the 8 GHz sweep at tt and ff (bench `div23`, schematic). The detector works with the divider's feedback pulse, which ends before the reset, at every corner (bench `pfd_divider`). Of the jitter estimate at tt, the oscillator gives 0.75 ps and the pump 0.23 ps (`doc/noise.rst`). Block figures at tt (schematic): VCO 7.87 mW (bench `vco`), divider 1.55 mW (bench `div23`), converter driver 8.0 mW and 487 mV single-ended swing (bench `cml`, the driver before it was resized; 20.45 mW and 489 mV with the present cell, `doc/cml.rst`), detector and pump 0.39 mW (bench `pump`), bias 0.24 mW (bench `bias`).

The whole loop on transistors at tt (`make lock`, outside CI, run of commit 8ecdb3b, detector and pump extracted) runs in the settling run's form: the logic declares lock, the 200 ps step follows at the next reference edge, and the run ends when the settled criterion has held. It settled 1.41 ps from the pump's offset and 1.28 ps from the settling run of the same bench, with a spread of 1.15 ps and `wide` low, 280 cycles after the step, and passed the bench's recheck, after 6638 CPU seconds (`doc/loop.rst`). While it acquired from the divider's start phase, before lock was declared, vctrl fell to about 0.1 V.

![Lock transient at tt](doc/lock_transient_tt.png)

## Set-up and use

The tools are those of this machine kind: ngspice 45, OpenVAF, Verilator and Icarus Verilog, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off tool, which the project needs for its sign-off. Both commands below install the Python packages (numpy, scipy, matplotlib, pytest) first. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row and every part of the specification that is not built yet.

| Command | What it does |
|---|---|
| `make lock` | the whole transistor loop at tt beside the settling run and a run with an ideal clock into the transistor dividers (`make/lock.toml`, about three CPU hours over three processes) and its lock-transient plot, `doc/lock_transient_tt.png` |
| `make layout` | the GDS of the drawn cells into `build/layout/`, from `layout/jelra_pfd.py` and `layout/jelra_cp.py` with `$PYTHON_EXE` |
| `make netlists` | the drawn cells' extracted netlists with parallel transistors merged, into `build/merged/`, which `signoff/jelra.toml` simulates (`doc/layout.rst`); run it after every change of a drawn cell before `signoff run` or `signoff sim` on that configuration (`make test` and `make bench` do) |
| `make test` | the layouts, the project's tests (pytest) and `signoff run` on every configuration in `signoff/` (`jelra.toml`, and `jelra_pump.toml` for the drawn cells); `.ci/run` calls it and prints its own CPU time (`ci cpu time`, user and system time of itself and its children) and wall time at the end |
| `make spur-matched` | the spur bench with the down mirror at Idn = Iup, at tt, ss and ff (`make/spur_matched.toml`), recorded in `doc/ratioed_pump.rst` |
| `make bench BENCH=vco CORNER=ss` | one bench at one corner, through `signoff sim` |
| `make flow` | the control logic through the stock OpenROAD flow for sky130hd into `build/flow` (`flow/run.sh`), and the flow bench's figures |
| `make flow-gates` | the logic bench on the routed netlist of `make flow`, with the kit's functional cell models (`flow/gates.toml`), outside the sign-off |
| `make loop-step` | the loop bench's settling run through a 600 ps step at ss (`make/loop_runs.toml`, which also holds the ten-cycle runs from another divider state), outside the sign-off |

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit a file: the leaf cells, the divider chain, the coil and converter load models, the loop top `jelra_pll` |
| `benches/` | ngspice decks of the block benches |
| `rtl/` | the control logic, its d_cosim wrapper and its reset testbench |
| `jelra/` | Python: the command benches (`jelra/benches`), the block characterisation beneath them (`jelra/characterise`: oscillator tuning and lock points, the pump's static currents, feedback pulse and charge per cycle), waveform measurements (`jelra/measure`), the fitted model (`jelra/model`), the noise budget, the logic build, the loop equations, the ngspice runner |
| `model/` | the Verilog-A oscillators of the model, of the settling run and of `make lock`'s ideal-clock run, and the typical fit that the logic bench uses |
| `make/` | the configurations of `make lock`, `make spur-matched`, `make loop-step` and the pump's crossings |
| `flow/` | the OpenROAD flow script of the control logic, its configuration and SDC, the static timing script and the gate-level logic bench |
| `layout/` | the klayout.db scripts of the drawn cells and the script that draws their pictures |
| `signoff/` | the sign-off configurations (`jelra.toml`, and `jelra_pump.toml` for the drawn cells), the locked limits copies and the pending list |
| `tests/` | pytest cases of the measurements, the model, the logic build and the loop equations, and the planted faults (`tests/faults`) |
| `doc/` | the design notes of each block, the ratioed pump note, the design review table and the plots |
