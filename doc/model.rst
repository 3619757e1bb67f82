Behavioural loop model
======================

The behavioural loop closes the PLL in ngspice on models of the oscillator, divider, detector and pump, around
the kit netlist of the loop filter. It is the form that the fitted model will take, and it currently carries
first-cut values rather than values fitted from the block benches. Every figure on this page comes from the model,
not from the schematic.

Parts
-----

.. list-table::
   :header-rows: 1

   * - Part
     - File
     - Form and values
   * - Oscillator
     - ``model/jelra_vco.va``
     - Verilog-A, compiled by OpenVAF. The phase in cycles is integrated on the ``cycles`` node from
       f = f0 + k1·x + k2·x² + k3·x³ with x = vtune − 0.9 V (f0 = 4.80 GHz, k1 = 125 MHz/V, k2 = 0,
       k3 = −40 MHz/V³, so Kvco is 125 MHz/V at mid-tune and 118 MHz/V at ±0.25 V). The clock is
       vdd/2·(1 ± tanh(4·sin 2πφ)). The vtune input capacitance is 0.2 pF.
   * - Divider
     - ``model/loop_behavioural.sp``
     - XSPICE ``d_fdiv``, N = 30, fed by an ``adc_bridge`` at vdd/2.
   * - Detector
     - ``model/loop_behavioural.sp``
     - Two ``d_dff`` with data tied high and a reset through ``d_and``, giving t_PFD = 300 ps.
   * - Pump
     - ``model/jelra_pump_table.inc``
     - Iup and Idn from tables against vctrl (100 µA and 127 µA inside 0.35 to 1.45 V, falling to zero at the
       rails), switched through a ``dac_bridge`` with 20 ps edges. UP is delayed 40 ps to stand for the UP
       inverter. 0.1 pF of drain capacitance on vctrl.
   * - Filter
     - ``blocks/jelra_lpf.spice``
     - Kit netlist. An AC run of it at tt fits R1 = 19.05 kΩ, C1 = 30.09 pF and C2 = 1.222 pF, so the total on
       vctrl is 1.52 pF with the varactors and pump.

Every XSPICE gate and bridge delay is set in the deck, because the defaults are 1 ns. The flip-flops switch
10 ps after their clock and reset, and the reset gate rises 290 ps after both outputs are high.

Running
-------

``model/run_loop.sh`` compiles the oscillator into ``build/model/``, runs the deck there at tt (27 °C) and prints
the figures. The deck uses trap integration with a 4 ps time step cap (52 steps per oscillator cycle). It runs two
cases in one ngspice process:

``phase``
   vctrl and the C1 node are preset to 0.9 V. The first feedback edge arrives about 140 ps after the first
   reference edge, 55 ps beyond the lock offset. At reference edge 400 (2.5 µs) the reference is delayed
   by 200 ps.

``frequency``
   vctrl and the C1 node are preset to 0.739 V, which starts the oscillator 19.96 MHz below 4.80 GHz.

The phase error is the reference phase minus the oscillator phase divided by N, in seconds, positive when the
feedback lags. It is read from the ``cycles`` node, so it is free of the time-step quantization of the digital
edges. Settling is the last time that the error leaves a band of ±5 ps about its mean over the last 32 reference
cycles. The loop counts as locked when those 32 cycles hold 32 feedback edges and the error spread is below 10 ps.

Results
-------

Model, ``model/run_loop.sh`` at tt, 4 ps steps:

.. list-table::
   :header-rows: 1

   * - Figure
     - Phase step
     - Frequency step
   * - Settling to ±5 ps
     - 1.39 µs after the step
     - 2.22 µs after the first reference edge
   * - Error after the step or the first edge
     - −113 ps
     - 177 ps
   * - Largest error
     - −113 ps, then 118 ps (31 ps beyond the final value)
     - 540 ps, no cycle slip
   * - Lock offset (feedback lags)
     - 86.9 ps
     - 87.0 ps
   * - Error spread, last 32 cycles
     - 0.40 ps
     - 0.08 ps
   * - Feedback edges, last 32 cycles
     - 32
     - 32
   * - Final frequency, vctrl
     - 4.800 GHz, 0.900 V
     - 4.800 GHz, 0.900 V
   * - DN pulse width in lock (t_PFD)
     - 301 ps
     - 301 ps
   * - ngspice analysis time
     - 46 s
     - 49 s

The preset transient of the phase case settles to ±5 ps in 0.95 µs. The lock offset matches
t_PFD·(Idn/Iup − 1) = 81 ps plus about 4 ps of gate and bridge delay in the reference path of the deck.

The same phase case with a 1 ps step cap settles in 1.29 µs with a lock offset of 85.3 ps, at 160 s of analysis
time. The loop equations with the fitted filter give 1.36 µs. After the first 300 ns, the simulated error follows
the equations within 3.4 ps at 4 ps steps and within 2.5 ps at 1 ps steps. In the first 300 ns the difference
reaches 13 ps (6.4% of the step), because the detector acts once a reference cycle.

Loop equations
--------------

``jelra/loop_equations.py`` gives the open-loop gain G(s) = (Icp/2π)·Z(s)·(2π·Kvco/s)/N of the pump, the
R1-C1 ‖ C2 filter and the oscillator, with its crossover, phase margin, closed-loop −3 dB frequency of the phase
transfer (bandwidth_mhz) and phase-error step response. For the kit filter at tt with 0.3 pF added it gives a
crossover of 1.21 MHz, a phase margin of 65.2° and a −3 dB frequency of 1.78 MHz.

Over Kvco 100 to 150 MHz/V, N 30 and 31, Icp·R1 ±5% and 0 to 0.3 pF on top of C2 = 1.5 pF (R1 = 19 kΩ,
C1 = 30 pF, Iup = 100 µA), the equations give:

.. list-table::
   :header-rows: 1

   * - Figure
     - Lowest
     - Highest
     - Budget
   * - Crossover
     - 0.90 MHz
     - 1.49 MHz
     - about 1.1 MHz
   * - Phase margin
     - 62.4°
     - 65.4°
     - ≥ 62°
   * - −3 dB frequency
     - 1.32 MHz
     - 2.27 MHz
     - 1.3 to 2.3 MHz

The lowest −3 dB frequency and phase margin both come at Kvco 100 MHz/V, N = 31 and Icp·R1 −5%, and the highest
−3 dB frequency at Kvco 150 MHz/V, N = 30, Icp·R1 +5% and 0.3 pF. The nominal crossover is 1.21 MHz, above the
1.1 MHz that the budget names, while the −3 dB window and margin hold. ``python3 -m jelra.loop_equations`` prints
the whole table.

Limits of the model
-------------------

``adc_bridge`` posts an edge at the first time point after its input crosses, so the feedback edge is late by up
to one time step. In lock this acts as a dead band of up to 4 ps in the detector, and the error can rest a few
picoseconds from its final value for a microsecond. The settling band of ±5 ps is set just above the step cap for
this reason. A tighter band needs a finer step.

The ``cycles`` node of the oscillator has no DC path, so the deck must set it with ``.ic``. Its voltage grows to
about 24000 over 5 µs, which stays far inside double precision.

Still to come
-------------

The model will be fitted at each corner from the block benches: the oscillator's frequency against vtune for each
band and its vtune capacitance from the vco bench, the pump tables for the trim code from the pump bench, and
t_PFD and t_inv from the detector and pump benches. The logic will enter through Verilator d_cosim, and the loop
bench will run this model through the same step as the transistor loop to give agreement_pct. Nothing has been
run at ss or ff yet.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first run began with the feedback 0.9 ns ahead of the reference.
     - ``d_fdiv`` raises its output on the first input edge, before the first reference edge at 1 ns.
     - The divider starts at count 1, the oscillator phase at −0.5 cycles and the reference at 6 ns, so the first
       feedback edge follows the first reference edge by about 140 ps.
   * - The phase error stayed about 4 ps from its final value between 1.5 and 2 µs after the step.
     - The feedback edge is quantized to the 4 ps time step.
     - The settling band is ±5 ps, and the 1 ps run above shows the tail gone.
