# JELRA

JELRA is a clock IP for the sampling clock of a high-speed data converter on a SKY130 1.8 V mixed-signal chip. It is an integer-N charge-pump PLL with an LC oscillator that multiplies a 160 MHz reference by N = 30 or 31 to 4.80 or 4.96 GHz, and drives the converter's differential clock input. Its pump is ratioed: the down current is set above the up current by Idn/Iup = 1 + 2·t_inv/t_PFD, where t_inv is the delay of the inverting gate in the UP switch path and t_PFD the detector's reset pulse, so that the tuning-voltage ripple above and below its mean balances and the reference spur falls. A 3-bit trim on the down mirror takes up the spread over corners.

Every block is a hand-written SPICE subcircuit on the SKY130 kit's devices. The loop locks on transistors at the typical corner.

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

RESULTS_TABLE

## Set-up and use

The tools are those of this machine kind: ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib and pytest (`python3 -m pip install -r requirements.txt`), and `signoff`, the project's sign-off tool. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row and every part of the specification that is not built yet.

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
