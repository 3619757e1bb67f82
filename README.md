# JELRA

JELRA is a clock IP for the sampling clock of a high-speed data converter on a SKY130 1.8 V mixed-signal chip. It is an integer-N charge-pump PLL with an LC oscillator that multiplies a 160 MHz reference by N = 30 or 31 to 4.80 or 4.96 GHz, and drives the converter's differential clock input. Its pump is ratioed: the down current is set above the up current by Idn/Iup = 1 + 2·t_inv/t_PFD, where t_inv is the delay of the inverting gate in the UP switch path and t_PFD the detector's reset pulse, so that the tuning-voltage ripple above and below its mean balances and the reference spur falls. A 3-bit trim on the down mirror takes up the spread over corners.

Every analog block is a hand-written SPICE subcircuit on the SKY130 kit's devices, and the control logic is synthesisable SystemVerilog in `rtl/`. With the drawn detector and current-steered pump the loop locks on transistors at tt, ss and ff in the specification's two-run form (bench `loop`, `doc/loop.rst`). A fitted behavioural model of the whole loop, with the logic co-simulated through Verilator, gives the bandwidth, phase margin, cold start and jitter estimate (bench `model`).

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

The detector (`jelra_pfd`) and the current-steered pump with its trim (`jelra_cp`) are drawn (`layout/`, `doc/layout.rst`), and every bench that uses them simulates their extracted netlists (capacitance only, with parallel transistors merged in `signoff/jelra.toml`, `doc/simulator_options.rst`). Both cells pass DRC in the kit's KLayout deck and in Magic's full rules and match their schematics in LVS. The kit's KLayout deck has no rule for the enclosure of diffusion and tap by nsdm and psdm (nsd.5a, psd.5a: 0.125 µm), so `tests/test_layout_implants.py` checks it in both drawn cells, which meet it. The detector is 109.5 × 19.3 µm (2112 µm², 322 fF of wiring) and the pump 142.0 × 104.5 µm (14,841 µm², 2096 fF of wiring, most of it on the supplies, the decoupling plates and the 3.5 pF dump capacitor). The pump keeps its mirrors on and steers each current between vctrl and a dump node that a buffer holds at vctrl, so no charge reaches vctrl between pulses (`doc/ratioed_pump.rst`).

The corners are those of the limits file: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). Model figures come from the behavioural loop fitted at that corner on the oscillator, pump and filter runs that the bench itself makes at that corner (`doc/model.rst`), and the jitter is an estimate. Rows that have no figure yet, and the one row that is missed, stand in `signoff/pending`.

Every figure below comes from the whole `.ci/run` of commit cec47a4 on a clean clone (empty HOME, alone on an 8-core machine), which printed the same figures as that of commit c285b11, read from its bench logs and reports, except the matched-pump spur, which `make spur-matched` gave outside CI on the tree of commit 34b2241 (`doc/ratioed_pump.rst`). The detector and the pump are extracted in every bench that uses them, and the other cells are schematic. Every bench fits what it uses at its own corner, and no result is stored between runs. For `jelra` the run met 47 of 48 rows (`pump_charge_gain` missed at ss and listed in `signoff/pending`) and caught all four faults, and `jelra_pump` passed whole (SIGNOFF PASS). The spur bench runs the nominal code, codes 0 and 7 and the codes that bracket the sign change of the pump current's first moment (four codes at tt, five at ss and ff), so the best code is the best of those. These runs are open loop, and after the release vctrl drifts by up to 0.36, 0.45 and 0.24 fC a cycle at tt, ss and ff (`drift_fc_max`). Near the code where the first moment changes sign that charge moves the 160 MHz ripple by more than a code does, so the best code's figure and the spread between codes are not resolved. The spur rows are met at every code that ran, the highest of which reads −74.85 dBc (code 7 at ss). The run took 11,113 CPU seconds (`ci cpu time`) and 2266 s of wall time, past the 30 minutes aimed at (`loop-time` in `signoff/pending`). The jitter and the power at ss and ff are printed and not judged, because their rows hold at typical.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Reference spur, best trim code | ≤ −42 dBc (−45 dBc at tt, stretch) | −111.32 (code 4, not resolved) | −94.19 (code 2, not resolved) | −115.62 (code 5, not resolved) | bench `spur` (open loop) |
| Highest spur of the codes run | | −81.17 (code 0) | −74.85 (code 7) | −81.57 (code 0) | bench `spur` (open loop) |
| Spur at the nominal code 4 | | −111.32 (not resolved) | −84.69 | −93.95 | bench `spur` |
| Spur with a matched pump (Idn = Iup), code 4 | | −73.92 | −72.11 | −75.44 | `make spur-matched`, outside CI, tree of commit 34b2241 |
| Spur at the best code | ≤ −60 dBc (project row) | −111.32 (not resolved) | −94.19 (not resolved) | −115.62 (not resolved) | bench `spur` |
| Trim code at which the pump current's first moment changes sign | 1 to 6 (project row) | 3.88 | 1.80 | 5.07 | bench `spur` |
| Spur at codes 0 and 7 above the best code's, the smaller | ≥ 6 dB (project row) | 29.66 (not resolved) | 11.95 (not resolved) | 27.56 (not resolved) | bench `spur` |
| Trim reach: best code and its error in trim steps | ±0.5 | 4, −0.282 | 4, +0.346 | 6, +0.296 | `jelra_pump` bench `pump` (trim bench), extracted cells alone |
| Idn/Iup at code 4 against 1 + 2·t_inv/t_PFD, in trim steps | ±0.5 at tt (project row) | −0.282 | | | bench `trim`, ideal bias |
| t_PFD, t_inv from the currents | | 307.1, 61.85 ps | 400.2, 77.9 ps | 236.0, 52.0 ps | bench `trim` |
| Static offset at code 4 | | +138.6 ps | +191.4 ps | +99.0 ps | bench `pump` |
| Charge into vctrl between the pulses and the next reference edge | ±1 fC (project row) | −0.091 | −0.118 | −0.097 | bench `pump` |
| V(dump) − V(out) at the switch-ins, at 0.35, 0.9 and 1.45 V, worst | ±20 mV (project row) | −4.83 | −5.95 | −4.02 | bench `pump` |
| Charge gain at the balance against Iup | ±5 % (project row) | −0.66 % | −5.99 % (missed, pending) | +1.83 % | bench `pump` |
| Change of Iup and Idn over vctrl 0.35 to 1.45 V | ≤ 5 % | 0.41, 0.93 % | 2.59, 1.59 % | 0.17, 0.68 % | bench `pump` |
| Hold leakage | ≤ 20 nA | 0.20 nA | 0.24 nA | 0.10 nA | bench `pump` |
| Detector overlap pulse t_PFD | | 296.7 ps | 383.9 ps | 230.9 ps | bench `pfd` |
| `wide` with feedback 500 ps late, 80 ps late | 1, 0 | 1, 0 | 1, 0 | 1, 0 | bench `pfd` |
| Tank cycles in every feedback period, `jelra_ckbuf` into the whole divider at the lock points of N = 30 and 31 | exactly N (project row) | exact | exact | exact | bench `chain` |
| One UP and one DN pulse a cycle with the divider's pulse, and with 90 fF on fb (fb's peak) | 1, 1 | 1, 1 (1.79 V) | 1, 1 (1.60 V) | 1, 1 (1.91 V) | bench `pfd_divider` |
| Lowest and highest frequency reached | ≤ 4.80, ≥ 4.96 GHz | 4.463, 5.351 | 4.361, 5.296 | 4.547, 5.355 | bench `vco` |
| Smallest overlap of adjacent bands | > 0 % of a step | 149 | 111 | 179 | bench `vco` |
| Kvco over the reach of the lock bands | 100 to 150 MHz/V (project row) | 117.4 to 142.3 | 110.8 to 132.9 | 119.4 to 137.6 | bench `vco` |
| Duty cycle at the converter input, 12 mismatch samples | 50 ± 3 % | within 49.81 to 50.32 over the three corners | | | bench `buffer` |
| Differential swing at the converter pins, 4.80 and 4.96 GHz | ≥ 0.6 V (project row) | 961 mV | 1078 mV | 850 mV | bench `drive` |
| 20 to 80 % edge at the converter pins | ≤ 40 ps (project row) | 32.1 | 36.2 | 28.3 | bench `drive` |
| Jitter added by the converter clock driver, 10 kHz to f/2 | ≤ 100 fs (project row) | 23.2 fs (estimate) | 27.8 fs (estimate) | 23.0 fs (estimate) | bench `drive` |
| Bandwidth (−3 dB), N = 30 and 31 | 1.2 to 2.4 MHz | 1.47 to 1.63 | 1.40 to 1.50 | 1.74 to 1.84 | bench `model` |
| Phase margin, N = 30 and 31 | ≥ 55° | 64.5 to 65.1 | 67.3 to 67.4 | 61.5 to 61.9 | bench `model` |
| Cold start to lock, N = 30 and 31 | ≤ 20 µs | 15.9 to 16.4 | 16.9 | 15.9 to 16.4 | bench `model`, with the logic |
| Integrated jitter, 10 kHz to 40 MHz | ≤ 1.5 ps at tt | 1.11 (estimate) | 0.66 (estimate, not judged) | 1.65 (estimate, not judged) | bench `model`, noise budget |
| Lock on transistors, 200 ps reference step | locked | locked | locked | locked | bench `loop`, settling run and ten-cycle runs |
| Settled error less the pump's static offset | ±20 ps (project row) | −3.69 | −5.38 | −1.92 | bench `loop`, settling run |
| Model against transistors on the step | ≤ 20 % | 4.26 | 5.04 | 1.58 | bench `loop`, settling run and model |
| Drift of the phase error at the step, cycles from the release | < 0.1 ps a cycle | −0.047, 17 | −0.073, 17 | −0.062, 17 | bench `loop`, settling run |
| Supply power in lock | ≤ 36 mW at tt | 32.98 | 29.54 (not judged) | 36.58 (not judged) | bench `loop`, ten-cycle runs at N = 31 |
| Logic routed by the stock OpenROAD flow: violations, worst setup and hold slack (slow and fast Liberty, 5 % derate) | 0, ≥ 0, ≥ 0 | 0, 0.343 ns, 0.109 ns | | | bench `flow` |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | bench `logic` (model, Icarus and Verilator) |

![vctrl over one reference cycle at tt](doc/ripple_tt.png)

The picture shows vctrl over one reference cycle of the spur bench's code 4 run at tt, less its mean, on the extracted source-switched pump of commit 5721735 and on the extracted steered pump (`python3 -m jelra.plot_ripple`, `doc/ratioed_pump.rst`). The tuning curves are in `doc/vco.rst`.

The steered pump balances with the feedback 99 to 191 ps late, close to 2·t_inv, where the source-switched pump balanced 12 to 62 ps late. The first moment of its current changes sign inside the trim range at every corner, so a calibration from the ripple has a sign change to find, where the trim of the source-switched pump moved the spur by 0.5 dB. The charge gain at ss reads 6 % under Iup at a balance 191 ps late, and the cause of its fall with the lag is not traced (`signoff/pending`). Of the jitter estimate at tt, the oscillator gives 1.05 ps, the pump 0.33 ps and the dump buffer's noise, moved into vctrl at each switch-in, 0.12 ps (`doc/noise.rst`).

![Routed control logic](doc/layout_jelra_logic.png)

The whole loop on transistors at tt (`make lock`, outside CI) was last run on commit 8ecdb3b with the source-switched pump. It settled 1.41 ps from that pump's offset and passed the bench's recheck after 6638 CPU seconds (`doc/loop.rst`). It has not been run on the steered pump.

![Lock transient at tt](doc/lock_transient_tt.png)

## Set-up and use

The tools are those of this machine kind: ngspice 45, OpenVAF, Verilator and Icarus Verilog, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off tool, which the project needs for its sign-off. Both commands below install the Python packages (numpy, scipy, matplotlib, pytest) first. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row and every part of the specification that is not built yet.

| Command | What it does |
|---|---|
| `make lock` | the whole transistor loop at tt beside the settling run and a run with an ideal clock into the transistor dividers (`make/lock.toml`, about three CPU hours over three processes) and its lock-transient plot, `doc/lock_transient_tt.png` |
| `make layout` | the GDS of the drawn cells into `build/layout/`, from `layout/jelra_pfd.py` and `layout/jelra_cp.py` with `$PYTHON_EXE` |
| `make netlists` | the drawn cells' extracted netlists with parallel transistors merged, into `build/merged/`, which `signoff/jelra.toml` simulates (`doc/layout.rst`); run it after every change of a drawn cell before `signoff run` or `signoff sim` on that configuration (`make test` and `make bench` do) |
| `make test` | the layouts, the project's tests (pytest) and `signoff run` on every configuration in `signoff/` (`jelra.toml`, and `jelra_pump.toml` for the drawn cells); `.ci/run` calls it and prints its own CPU time (`ci cpu time`, user and system time of itself and its children) and wall time at the end |
| `make crossings-chain` | the chain bench (`jelra_ckbuf` from the running tank into the whole divider) at fourteen crossings of 1.71 and 1.89 V, −40 and 125 °C on tt, ss and ff transistors, with ss at 0 and 27 °C and passives against transistors (`make/crossings_chain.toml`), recorded in `doc/divider.rst` |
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
| `make/` | the configurations of `make lock`, `make spur-matched`, `make loop-step`, `make crossings-chain` and the pump's crossings |
| `flow/` | the OpenROAD flow script of the control logic, its configuration and SDC, the static timing script and the gate-level logic bench |
| `layout/` | the klayout.db scripts of the drawn cells and the script that draws their pictures |
| `signoff/` | the sign-off configurations (`jelra.toml`, and `jelra_pump.toml` for the drawn cells), the locked limits copies and the pending list |
| `tests/` | pytest cases of the measurements, the model, the logic build and the loop equations, and the planted faults (`tests/faults`) |
| `doc/` | the design notes of each block, the ratioed pump note, the design review table and the plots |
