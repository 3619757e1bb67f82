# JELRA

JELRA is a clock IP for the sampling clock of a high-speed data converter on a SKY130 1.8 V mixed-signal chip. It is an integer-N charge-pump PLL with an LC oscillator that multiplies a 160 MHz reference by N = 30 or 31 to 4.80 or 4.96 GHz, and drives the converter's differential clock input. Its pump is ratioed: the down current is set above the up current by Idn/Iup = 1 + 2·t_inv/t_PFD, where t_inv is the delay of the inverting gate in the UP switch path and t_PFD the detector's reset pulse, so that the tuning-voltage ripple above and below its mean balances and the reference spur falls. A 3-bit trim on the down mirror takes up the spread over corners.

Every analog block is a hand-written SPICE subcircuit on the SKY130 kit's devices, and the control logic is synthesisable SystemVerilog in `rtl/`. The loop locks on transistors at tt, ss and ff in the specification's two-run form (bench `loop`), and a fitted behavioural model of the whole loop, with the logic co-simulated through Verilator, gives the bandwidth, phase margin, cold start and jitter estimate (bench `model`).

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

Every figure below comes from one whole `signoff run` of the configuration `signoff/jelra.toml` on a clean clone, except the jitter estimate, which comes from a `signoff sim` run of bench `model` at tt on the same design, because the whole run's model bench at tt passed its time-out of 30 minutes of wall time while it shared the machine. The corners are those of the limits file: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). No layout is drawn yet, so transistor figures come from the schematics. Model figures come from the behavioural loop fitted at that corner by the same bench, and the jitter is an estimate. Rows that have no figure yet stand in `signoff/pending`.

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
| Reference spur | ≤ −42 dBc | not built | | | pending |

The ratioed pump at tt (bench `pump`, schematic): t_inv = 41.2 ps and t_PFD = 310.1 ps, so the target ratio 1 + 2·t_inv/t_PFD is 1.266, and the measured Idn/Iup at vctrl = 0.9 V and trim code 4 lies 0.011 trim steps from it. In periodic steady state, with the divider's own feedback pulse on the detector, the pump balances at a static offset of −2.6 ps at tt, 25.6 ps at ss and −5.0 ps at ff (positive when the feedback lags), not at the 2·t_inv of the ideal derivation, for the reason given in `doc/ratioed_pump.rst`.

The divider divides 4.96 GHz by exactly 30 and 31 at every corner, and its first cell divides correctly up to 6.0 GHz at ss and to the top of the 8 GHz sweep at tt and ff (bench `div23`, schematic). The detector works with the divider's feedback pulse, which ends before the reset, at every corner (bench `pfd`). Of the jitter estimate at tt, the oscillator gives 0.75 ps and the pump 0.23 ps (`doc/noise.rst`). Block figures at tt (schematic): VCO 7.87 mW (bench `vco`), divider 1.55 mW (bench `div23`), converter driver 8.0 mW and 487 mV single-ended swing (bench `cml`), detector and pump 0.39 mW (bench `pump`), bias 0.24 mW (bench `bias`).

The whole loop on transistors at tt (`make lock`, outside CI) is recorded in `doc/loop.rst`. Without device bypass it keeps the lock window and `wide` low on the present blocks (spread 6.7 ps, 72 CPU minutes), but ends 52 ps from the pump's offset where the settling run ends within 6.2 ps, which stays an open item.

![Lock transient at tt](doc/lock_transient_tt.png)

## Set-up and use

The tools are those of this machine kind: ngspice 45, OpenVAF, Verilator and Icarus Verilog, the sky130A kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off tool, which the project needs for its sign-off. Both commands below install the Python packages (numpy, scipy, matplotlib, pytest) first. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row and every part of the specification that is not built yet.

| Command | What it does |
|---|---|
| `make lock` | the whole transistor loop at tt (`make/lock.toml`, about 70 CPU minutes) and its lock-transient plot, `doc/lock_transient_tt.png` |
| `make test` | the project's tests (pytest) and `signoff run` on every configuration in `signoff/`; `.ci/run` calls it |
| `make bench BENCH=vco CORNER=ss` | one bench at one corner, through `signoff sim` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit a file: the leaf cells, the divider chain, the coil and converter load models, the loop top `jelra_pll` |
| `benches/` | ngspice decks of the block benches |
| `rtl/` | the control logic, its d_cosim wrapper and its reset testbench |
| `jelra/` | Python: the command benches (`jelra/benches`), waveform measurements (`jelra/measure`), the fitted model (`jelra/model`), the noise budget, the logic build, the loop equations, the ngspice runner |
| `model/` | the Verilog-A oscillators of the model and of the settling run, and the typical fit that the logic bench uses |
| `make/` | the configuration of `make lock` |
| `signoff/` | the sign-off configuration, the locked limits copy and the pending list |
| `tests/` | pytest cases of the measurements, the model, the logic build and the loop equations, and the planted faults (`tests/faults`) |
| `doc/` | the design notes of each block, the ratioed pump note, the design review table and the plots |
