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

The detector (`jelra_pfd`) and the pump with its trim (`jelra_cp`) are drawn (`layout/`, `doc/layout.rst`), and every bench that uses them now simulates their extracted netlists (capacitance only). Both cells pass DRC in the kit's KLayout deck and in Magic's full rules and match their schematics in LVS (`signoff run signoff/jelra_pump.toml --only drc,lvs,pex`). The detector is 109.5 × 19.3 µm (2112 µm², 322 fF of wiring) and the pump 121.0 × 73.1 µm (8847 µm², 1760 fF of wiring, most of it on the supplies and the decoupling plates). Both were resized for their drawn wiring (`doc/pfd.rst`, `doc/ratioed_pump.rst`).

The corners are those of the limits file: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). Model figures come from the behavioural loop fitted at that corner on the oscillator, pump and filter runs that the bench itself makes at that corner (`doc/model.rst`), and the jitter is an estimate. Rows that have no figure yet stand in `signoff/pending`.

Figures on the drawn detector and pump come from the whole `signoff run` of commit 04d445b on a clean clone (`.ci/run`, empty HOME), read from its bench logs and reports, and the trim reach at ss and ff from bench `pump` of `signoff/jelra_pump.toml` (commit be58e48, the same cells and trim bench). Every bench fits what it uses at its own corner, and no result is stored between runs. That run took 3405 s of wall time and 17,523 CPU seconds (`ci cpu time`), over the 15,000 aimed at (`ci-cpu` in `signoff/pending`; the benches that did not change took 15 to 25 % more CPU than in the run of commit 0261488), and ended SIGNOFF OPEN for `jelra`, whose only failed items are the three flow rows (the flow script is not written yet), with all four faults caught, and SIGNOFF PASS for `jelra_pump`. Every row met before stays met. The jitter at ss and ff is printed by the model bench, which runs the noise budget at every corner, and is not judged there. The loop bench's ten-cycle runs at ss and ff gave other figures than in earlier runs, whose runs from a snapshot were wrong there (`doc/loop.rst`).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Reference spur, best trim code | ≤ −42 dBc (−45 dBc at tt, stretch) | −51.07 (code 7) | −51.62 (code 7) | −52.19 (code 7) | bench `spur` (open loop), detector and pump extracted |
| Spur at the nominal code 4 | | −50.80 | −51.24 | −51.94 | bench `spur` (open loop), extracted |
| Spur with a matched pump (Idn = Iup), code 4 | | −49.88 | −50.08 | −50.75 | `make spur-matched`, extracted, outside CI, its own tuning sweep (band 10 at tt) |
| Trim reach: best code and its error in trim steps | ±0.5 | 4, 0.010 | 4, 0.379 | 4, 0.400 | `jelra_pump` bench `pump` (trim bench), extracted cells alone |
| Idn/Iup at code 4 against 1 + 2·t_inv/t_PFD, in trim steps | ±0.5 at tt (project row) | 0.010 | | | bench `trim`, detector and pump extracted, ideal bias (bench `pump` with the bias cell: 0.006) |
| Pump t_PFD, t_inv | | 308.4, 47.9 ps | 401.3, 62.0 ps | 237.3, 34.0 ps | bench `pump`, extracted |
| Pump static offset at code 4 | | +26.6 ps | +61.5 ps | +11.8 ps | bench `pump`, extracted |
| Detector overlap pulse t_PFD | | 298.3 ps | 385.4 ps | 231.8 ps | bench `pfd`, extracted |
| `wide` with feedback 500 ps late, 80 ps late | 1, 0 | 1, 0 | 1, 0 | 1, 0 | bench `pfd`, extracted |
| One UP and one DN pulse a cycle with the divider's pulse | 1 | 1 | 1 | 1 | bench `pfd_divider`, detector and pump extracted, divider schematic |
| Bandwidth (−3 dB), N = 30 and 31 | 1.2 to 2.4 MHz | 1.68 to 1.84 | 1.60 to 1.67 | 1.88 to 1.99 | bench `model` (model fitted on the extracted cells) |
| Phase margin, N = 30 and 31 | ≥ 55° | 63.8 to 64.0 | 59.5 to 59.7 | 59.4 to 59.7 | bench `model` |
| Cold start to lock, N = 30 and 31 | ≤ 20 µs | 16.1 to 16.3 | 16.5 to 17.0 | 15.7 to 15.8 | bench `model`, with the logic |
| Integrated jitter, 10 kHz to 40 MHz | ≤ 1.5 ps at tt | 0.94 (estimate) | 0.60 (estimate, not judged) | 1.52 (estimate, not judged) | bench `model`, noise budget |
| Lock on transistors, 200 ps reference step | locked | locked | locked | locked | bench `loop`, settling run and ten-cycle runs, extracted |
| Settled error less the pump's static offset | ±20 ps (project row) | −0.2 | −4.1 | −0.7 | bench `loop`, settling run ended on the settled criterion |
| Model against transistors on the step | ≤ 20 % | 3.0 | 6.3 | 9.7 | bench `loop`, settling run and model |
| Supply power in lock | ≤ 36 mW at tt | 19.8 | 17.3 | 22.1 | bench `loop`, ten-cycle runs at N = 31, extracted |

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

The divider divides 4.96 GHz by exactly 30 and 31 at every corner, and its first cell divides correctly up to 6.0 GHz at ss and to the top of the 8 GHz sweep at tt and ff (bench `div23`, schematic). The detector works with the divider's feedback pulse, which ends before the reset, at every corner (bench `pfd_divider`). Of the jitter estimate at tt, the oscillator gives 0.75 ps and the pump 0.23 ps (`doc/noise.rst`). Block figures at tt (schematic): VCO 7.87 mW (bench `vco`), divider 1.55 mW (bench `div23`), converter driver 8.0 mW and 487 mV single-ended swing (bench `cml`), detector and pump 0.39 mW (bench `pump`), bias 0.24 mW (bench `bias`).

The whole loop on transistors at tt (`make lock`, outside CI, run of commit 66e155a, detector and pump extracted) runs in the settling run's form: the logic declares lock, the 200 ps step follows at the next reference edge, and the run ends when the settled criterion has held. It settled 2.36 ps from the pump's offset, 2.0 ps from the settling run of the loop bench, with a spread of 1.04 ps and `wide` low, after 7606 CPU seconds (`doc/loop.rst`). The bench's recheck read one drift as 3.006 ps against 3 ps and failed the run, which stays an open item (`make-lock-recheck`).

![Lock transient at tt](doc/lock_transient_tt.png)

## Set-up and use

The tools are those of this machine kind: ngspice 45, OpenVAF, Verilator and Icarus Verilog, the sky130A kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off tool, which the project needs for its sign-off. Both commands below install the Python packages (numpy, scipy, matplotlib, pytest) first. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row and every part of the specification that is not built yet.

| Command | What it does |
|---|---|
| `make lock` | the whole transistor loop at tt beside the settling run and a run with an ideal clock into the transistor dividers (`make/lock.toml`, about three CPU hours over three processes) and its lock-transient plot, `doc/lock_transient_tt.png` |
| `make layout` | the GDS of the drawn cells into `build/layout/`, from `layout/jelra_pfd.py` and `layout/jelra_cp.py` with `$PYTHON_EXE` |
| `make test` | the layouts, the project's tests (pytest) and `signoff run` on every configuration in `signoff/` (`jelra.toml`, and `jelra_pump.toml` for the drawn cells); `.ci/run` calls it and prints its own CPU time (`ci cpu time`, user and system time of itself and its children) and wall time at the end |
| `make spur-matched` | the spur bench with the down mirror at Idn = Iup, at tt, ss and ff (`make/spur_matched.toml`), recorded in `doc/ratioed_pump.rst` |
| `make bench BENCH=vco CORNER=ss` | one bench at one corner, through `signoff sim` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit a file: the leaf cells, the divider chain, the coil and converter load models, the loop top `jelra_pll` |
| `benches/` | ngspice decks of the block benches |
| `rtl/` | the control logic, its d_cosim wrapper and its reset testbench |
| `jelra/` | Python: the command benches (`jelra/benches`), the block characterisation beneath them (`jelra/characterise`: oscillator tuning and lock points, the pump's static currents, feedback pulse and charge per cycle), waveform measurements (`jelra/measure`), the fitted model (`jelra/model`), the noise budget, the logic build, the loop equations, the ngspice runner |
| `model/` | the Verilog-A oscillators of the model, of the settling run and of `make lock`'s ideal-clock run, and the typical fit that the logic bench uses |
| `make/` | the configurations of `make lock` and `make spur-matched` |
| `layout/` | the klayout.db scripts of the drawn cells and the script that draws their pictures |
| `signoff/` | the sign-off configurations (`jelra.toml`, and `jelra_pump.toml` for the drawn cells), the locked limits copies and the pending list |
| `tests/` | pytest cases of the measurements, the model, the logic build and the loop equations, and the planted faults (`tests/faults`) |
| `doc/` | the design notes of each block, the ratioed pump note, the design review table and the plots |
