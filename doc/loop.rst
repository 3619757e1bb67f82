Closed loop on transistors
=========================

The loop bench (``jelra/benches/loop.py``, bench ``loop``) runs the whole PLL of ``blocks/jelra_pll.spice`` on the kit's transistors: bias, detector, ratioed pump, filter, oscillator with the coil model, clock buffer, the four-cell divider and the converter driver into ``converter_clock_load``. The logic is not built yet, so the bench holds its outputs with sources: hold low, trim code 4, p = 1110 (N = 30), en high, and the band code that it chooses.

Run
---

The bench measures what it needs at the corner before the closed-loop run.

1. The oscillator bench's tuning sweep (``jelra.benches.vco.tuning``) gives the band whose curve reaches 4.80 GHz nearest mid-tune and the vtune there.
2. The pump bench's charge-balance run (``jelra.benches.pump.static_offset``) gives the static phase offset, positive when the feedback lags.
3. A free run of 150 ns feeds the detector its own feedback edge, so that UP and DN stay balanced and vtune holds while the oscillator starts. The feedback period at the end of it corrects vtune once by the local Kvco of the tuning table, and a second free run at the corrected vtune gives the feedback edges that the reference then follows.
4. The closed-loop run starts from the same state. The reference (50 ps edges, 50 ohm and 100 fF at the detector input) repeats the free run's feedback edges less the static offset, then continues at 160 MHz. Six cycles later every reference edge comes 200 ps earlier, and the run goes on for 1.2 us.

locked is 1 when each of the last 32 reference cycles holds exactly one feedback edge and the phase error spreads less than 10 ps over them (``jelra.measure.edges.lock_state``). power_mw is the supply power averaged over the same 32 cycles. The run folder keeps the phase error of every cycle (``phase_error.csv``), a decimated vctrl trace and a summary, and ``make lock`` turns them into ``doc/lock_transient_tt.png``.

Simulation settings
-------------------

The run uses trap integration with a 4 ps step cap, about 50 steps of the 4.8 GHz cycle, KLU, device bypass, reltol 2e-3 and vntol 10 uV. Bypass and the looser Newton tolerances halved the CPU time of a 3 ns test run (11.6 to 5.5 ms a time point) with the step count unchanged.

Results
-------

The figures below come from bench ``loop`` at tt in a whole ``signoff run`` of ``signoff/jelra.toml`` on a clean clone (schematic, every block on transistors). The plot ``doc/lock_transient_tt.png`` is drawn from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - band code chosen from the tuning table
     - 9
   * - vtune of the table, free-run frequency there, corrected preset
     - 0.843 V, 4.790 GHz, 0.925 V
   * - static offset from the pump bench
     - 1.3 ps (feedback lagging)
   * - locked (last 32 cycles: one feedback edge each, spread below 10 ps)
     - 1
   * - phase-error spread over the last 32 cycles
     - 4.6 ps
   * - mean phase error over the last 32 cycles
     - 262 ps (feedback lagging)
   * - vctrl at the end
     - 0.873 V
   * - supply power in lock
     - 19.3 mW
   * - ngspice CPU time of the closed-loop run (1.39 us simulated)
     - 2228 s (37 min)

The closed-loop run alone takes 37 CPU minutes, beyond the 30 minutes a corner that the sign-off allows, and the bench spends about 15 more on the tuning sweep, the pump bench and the two free runs. The loop therefore runs whole on transistors at tt only. At ss and ff the bench stops with a message, and those corners wait for the two-run form (a settling run with the oscillator and dividers behavioural, fitted at the corner, and the detector, pump, filter and bias on transistors, then ten reference cycles on transistors alone).

Two results of this run are not understood yet and stand in ``signoff/pending``. The loop settles with the feedback 262 ps behind the reference, where the pump bench puts the charge balance at 1.3 ps. Holding that offset takes about 4 uA of net pump current, which something on vctrl draws in the loop and not in the pump bench. In the 300 ns free runs vctrl also wandered by about 75 mV with a period near 170 ns while the detector saw its own feedback. Note that UP then lasts about 260 ps longer than t_PFD in lock, above the wide threshold of t_PFD + 200 ps, so the lock detector would not declare lock until the offset is mended.

The reference of the lead-in came about 210 ps, one oscillator cycle, after the feedback, although it repeats the free run's edges. The divider caught a different tank cycle during the start-up in the two runs. The loop took this as a phase error ahead of the step.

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
     - The tank starts from 0.1 V either side of mid-supply and grows to full amplitude in about 45 ns, inside the 150 ns free run.
   * - The band and vtune of the tuning table gave 4.76 GHz in the loop.
     - The table is taken with the first divider cell as load, while the loop carries the whole chain, the converter driver and the real filter.
     - The free run measures the loop's own frequency and corrects vtune before the closed-loop run.
   * - The lead-in reference fell one oscillator cycle (about 210 ps) off the feedback.
     - The divider starts counting while the tank amplitude still grows, and the free run and the closed run caught different tank cycles.
     - Not mended. The loop absorbs it before the step. A start with the divider held in reset until the tank has settled would remove it.
   * - The loop settles with the feedback 262 ps late, against 1.3 ps from the pump bench.
     - Not traced yet. The free runs show vctrl moving with no phase error at the detector.
     - Listed in ``signoff/pending`` (loop-offset).
