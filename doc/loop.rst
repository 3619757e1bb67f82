Closed loop on transistors
=========================

The loop bench (``jelra/benches/loop.py``, bench ``loop``) runs the whole PLL of ``blocks/jelra_pll.spice`` on the kit's transistors: bias, detector, ratioed pump, filter, oscillator with the coil model, clock buffer, the four-cell divider and the converter driver into ``converter_clock_load``. The logic is not built yet, so the bench holds its outputs with sources: hold low, trim code 4, p = 1110 (N = 30), en high, and the band code that it chooses.

Run
---

The bench measures what it needs at the corner before the closed-loop run.

1. The oscillator bench's tuning sweep (``jelra.benches.vco.tuning``) gives the band whose curve reaches 4.80 GHz nearest mid-tune and the vtune there.
2. The pump bench's charge-balance run (``jelra.benches.pump.static_offset``) gives the static phase offset, positive when the feedback lags.
3. A free run of 60 ns feeds the detector its own feedback edge, so that UP and DN stay balanced and vtune holds while the oscillator starts. The feedback period at the end of it corrects vtune once by the local Kvco of the tuning table, and a second free run at the corrected vtune gives the feedback edges that the reference then follows.
4. The closed-loop run starts from the same state. The reference (50 ps edges, 50 ohm and 100 fF at the detector input) repeats the free run's feedback edges less the static offset, then continues at 160 MHz. Six cycles later every reference edge comes 200 ps earlier, and the run goes on for 1.3 us.

locked is 1 when each of the last 32 reference cycles holds exactly one feedback edge and the phase error spreads less than 10 ps over them (``jelra.measure.edges.lock_state``). power_mw is the supply power averaged over the same 32 cycles. The run folder keeps the phase error of every cycle (``phase_error.csv``), a decimated vctrl trace and a summary, and ``make lock`` turns them into ``doc/lock_transient_tt.png``.

Simulation settings
-------------------

The run uses trap integration with a 4 ps step cap, about 50 steps of the 4.8 GHz cycle, KLU, device bypass, reltol 2e-3 and vntol 10 uV. Bypass and the looser Newton tolerances halved the CPU time of a 3 ns test run (11.6 to 5.5 ms a time point) with the step count unchanged.

Results
-------

LOOP_RESULTS

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first trial run took 130 s of CPU for 40 ns, which extrapolates to about 90 minutes for the whole run.
     - About 410 transistors at 3.6 Newton iterations and 11.6 ms a time point, with the sparse solver and full device evaluation.
     - KLU, device bypass and looser Newton tolerances (5.5 ms a time point).
   * - With no reference during the start, the first feedback edge turned DN on until the first reference edge, and vctrl fell far from its preset.
     - The detector holds DN from a feedback edge until the next reference edge.
     - The free runs feed the detector its own feedback, and the closed-loop reference repeats those edges less the static offset.
   * - The divider's first edges after power-up came 1.3 ns apart, so a periodic reference could not be placed on them.
     - The dynamic divider starts from an arbitrary state at the operating point.
     - The reference follows the free run's feedback edges, irregular ones included, before it turns periodic.
   * - An initial condition of 0.6 V or 0.3 V across the tank stopped the run with a varactor model overflow (cosh out of range) and a time step too small.
     - At the operating point the coil is a short, so a voltage forced across it starts the run with about 200 mA in the coil.
     - The tank starts from 0.1 V either side of mid-supply and grows to full amplitude in about 45 ns, inside the free run.
   * - The band and vtune of the tuning table gave 4.76 GHz in the loop.
     - The table is taken with the first divider cell as load, while the loop carries the whole chain, the converter driver and the real filter.
     - The free run measures the loop's own frequency and corrects vtune before the closed-loop run.
