# JELRA

JELRA is a clock IP for the sampling clock of a high-speed data converter on a SKY130 1.8 V mixed-signal chip. It is an integer-N charge-pump PLL with an LC oscillator that multiplies a 160 MHz reference by N = 30 or 31 to 4.80 or 4.96 GHz, and drives the converter's differential clock input. Its pump is ratioed: the down current is set above the up current by Idn/Iup = 1 + 2·t_inv/t_PFD, where t_inv is the delay of the inverting gate in the UP switch path and t_PFD the detector's reset pulse, so that the tuning-voltage ripple above and below its mean balances and the reference spur falls. A 3-bit trim on the down mirror takes up the spread over corners.

Every block is a hand-written SPICE subcircuit on the SKY130 kit's devices. The loop locks on transistors at the typical corner after a 200 ps reference step (bench `loop`, schematic). The closed-loop run takes 37 CPU minutes, so the other corners wait for the two-run form, and the loop settles with the feedback 262 ps late, which is not understood yet (`doc/loop.rst`).

```
            ┌──────── logic (not built yet): sequencer, band search, lock detect, registers ────────┐
            │ hold, trim[2:0]                 band[3:0], en          p[3:0]       wide ▲             │
 ref ──►[pfd]──up,dn──►[cp + trim]──vctrl──┬──►[vco + bank]══tank══►[cml]══► converter clock (clkp, clkn)
          ▲                               [lpf]     ║ coil pi model (Q 10, outside the cell)
          │                                         ╚══►[ckbuf]──ck──►[div23]►[div23]►[div23]►[div23]─┐
          └──────────────────────────────── fb ◄──────────────────────────────────────────────────────┘
 [bias] ──► ib to cp (vmid/Rb servo), vco, ckbuf, cml; vmid to cp
```

## Results

Every figure below comes from a transistor-level simulation of the schematics (no layout is drawn yet), run through `signoff sim` or `signoff run` on the configuration `signoff/jelra.toml` at the corners of its limits file: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). Rows of the specification that have no figure yet stand in `signoff/pending`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency reached | ≤ 4.80 GHz | 4.488 | 4.377 | 4.573 | bench `vco`, schematic |
| Highest frequency reached | ≥ 4.96 GHz | 5.384 | 5.310 | 5.398 | bench `vco`, schematic |
| Smallest overlap of adjacent bands | > 0 % of a step | 139 | 95 | 178 | bench `vco`, schematic |
| Duty cycle at the converter input, 12 mismatch samples | 50 ± 3 % | 49.60 to 50.45 | 49.32 to 50.72 | 49.74 to 50.33 | bench `buffer`, schematic |
| Lock on transistors, 200 ps reference step | locked | locked: 1 feedback edge a cycle, spread 4.6 ps over the last 32 cycles | two-run form not built | two-run form not built | bench `loop`, schematic |
| Supply power in lock | ≤ 36 mW | 19.3 | | | bench `loop`, schematic |
| Reference spur | ≤ −42 dBc | not built | | | bench `spur` (pending) |
| Bandwidth, phase margin, jitter, cold start, model agreement | | not built | | | model (pending) |

The ratioed pump at tt (bench `pump`, schematic): t_inv = 41.1 ps, t_PFD = 308.5 ps, so the target ratio 1 + 2·t_inv/t_PFD is 1.2662, and the measured Idn/Iup at vctrl = 0.9 V and trim code 4 is 1.2664 (Iup 99.6 µA, Idn 126.1 µA). The trim steps the ratio from 1.140 (code 0) to 1.361 (code 7). The pump bench puts the charge balance at a static offset of 1.3 ps (feedback lagging), not the 2·t_inv that the ideal derivation predicts, for the reason given in `doc/ratioed_pump.rst`. The closed transistor loop settles at 262 ps instead, which is an open item (`doc/loop.rst`).

Block figures at tt (schematic): VCO 7.88 mW and clock buffer 1.52 mW (bench `vco`), divider 1.23 mW (bench `div23`), converter driver 8.0 mW and 487 mV single-ended swing (bench `cml`), detector and pump 0.39 mW (bench `pump`), bias 0.24 mW (bench `bias`). The first divider cell toggles up to 5.7 GHz at tt, short of its 5.78 GHz budget, and the chain does not divide by 31 at ss (both listed as open).

![Lock transient at tt](doc/lock_transient_tt.png)

## Set-up and use

The tools are those of this machine kind: ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off tool, which the project needs for its sign-off. Both commands below install the Python packages (numpy, scipy, matplotlib, pytest) first. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row and every part of the specification that is not built yet.

| Command | What it does |
|---|---|
| `make lock` | the typical transistor loop (bench `loop` at tt) and its lock-transient plot, `doc/lock_transient_tt.png` |
| `make test` | the project's tests (pytest) and `signoff run signoff/jelra.toml`; `.ci/run` calls it |
| `make bench BENCH=vco CORNER=ss` | one bench at one corner, through `signoff sim` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit a file: the leaf cells, the divider chain, the coil and converter load models, the loop top `jelra_pll` |
| `benches/` | ngspice decks of the block benches |
| `jelra/` | Python: the command benches (`jelra/benches`), waveform measurements (`jelra/measure`), the loop equations, the ngspice runner |
| `model/` | the behavioural loop (Verilog-A oscillator, XSPICE divider and detector, pump table) |
| `signoff/` | the sign-off configuration, the locked limits copy and the pending list |
| `tests/` | pytest cases of the measurements and loop equations |
| `doc/` | the design notes of each block, the ratioed pump note, the design review table and the plots |
