Simulator options
=================

Every run uses ngspice's trap integration at its default tolerances and no device bypass. An option that speeds a
run is used only after a paired run at default settings has shown it harmless. This page lists the KLU pairs; the
loop bench's earlier pairs (the snapshot form, the step caps) are under Simulation settings in ``doc/loop.rst``.

KLU
---

``jelra.spice.PUMP_SOLVER`` (``klu``) is added to the ``.options`` line of the decks that hold the detector, the
pump, the bias and the filter without the oscillator, and ``benches/pfd.sp`` and ``benches/pfd_divider.sp`` carry
``.options method=trap klu``:

- the pump's periodic and hold decks (``jelra.characterise.pump``), which the pump bench, the model fit, the loop
  bench's fit and the spur bench's pump side run;
- the trim bench's timing deck;
- the loop bench's settling run;
- the pfd and pfd_divider deck benches (three detector and pump pairs in one deck).

The extracted detector and pump make the largest matrices of the project (2594 equations in the settling run), and
KLU factors them faster on the same time points.

Pairs, each at tt, detector and pump extracted, the other cells on their schematics, through ``signoff sim`` on
the tree of commit 3017636 with and without the option (``cpu`` figures leave the comparison):

.. list-table::
   :header-rows: 1

   * - Run
     - Default solver against KLU
     - CPU, default and KLU
   * - bench ``pump``
     - all 37 printed lines equal
     - 194 and 162 s (read under different loads)
   * - bench ``trim``
     - all printed lines equal
     - 65 and 51 s
   * - bench ``model`` (its pump fit on KLU)
     - all 68 printed lines but CPU equal: bandwidth, phase margin, jitter, cold starts, every fitted figure
     - the pump fit 117 and 150 s, read under a load of seven and of nine processes
   * - the model fit's periodic pump deck, code 4, run side by side
     - the same 23,103 time points; largest differences 55 pA in the pump's output current and 0.13 µV in UP
     - 133.9 and 108.1 s
   * - bench ``spur`` with KLU in its pump side
     - all printed figures equal
     - 703 and 745 s (read under different loads)
   * - bench ``pfd``
     - all printed figures equal
     - 144 and 92 s (each beside two or three other runs)
   * - bench ``pfd_divider``
     - all printed figures equal
     - 183 and 146 s
   * - settling run of the loop bench at tt, the present deck (written by the bench at tt), run side by side
     - the reference moved by 18.148 and 18.156 ps at the release, lock at 246.084 and 246.088 ns, the step at
       cycle 40 and the end 272 cycles later in both; of the 4320 phase errors that the section printed, the
       median differs by 0.33 ps, the largest by 13.0 ps in the first cycles after the step, and the last 96 by
       at most 0.95 ps, with mean errors over the last 32 of 26.383 and 26.494 ps
     - 727 and 589 s
   * - the first 300 ns of the settling run's former deck, run side by side
     - 20,670 and 20,683 time points, 2115 and 2119 of them rejected
     - 88.9 and 65.9 s

The settling-run pair was first made on the former deck, in which the logic's hold pulled vctrl from its preset
before track (``doc/loop.rst``, Design failures). There the two solvers took the acquisition different ways (lock at
cycle 103 and 88) and still settled 0.013 and 0.007 ps from the offset. On the present deck both runs take the same
course to the step and end on the same cycle. The largest differences come in the first cycles after the step,
where UP outlasts t_PFD by more than the wide threshold; where they come from in the detector was not traced. The
judged figures read: mean error 26.494 and 26.383 ps, spread over the last 32 cycles 1.83 and 1.97 ps, drifts
1.49 and 1.44 ps and 2.91 and 2.98 ps (KLU first), against bounds of ±20 ps from the offset, 10 ps and 3 ps. The
last drift comes within 0.1 ps of its bound in both, so the cycle on which a run ends can move by a chunk of four
cycles between the two solvers.

Where KLU is not used
---------------------

- The oscillator's decks (tuning sweeps, fixed points, the drive, vco and buffer benches): the tuning sweep at tt
  with KLU stopped at code 5 (timestep too small in a varactor, "out of range for cosh"), and the codes that ran
  differed from the default run.
- The ten-cycle runs: with KLU the N = 31, +δ run gave the same 27,507 time points and vctrl within 0.32 µV of the
  default run, but took 222 s against 215 s, so it keeps the default solver.
- The spur bench's code decks: with KLU the bench gave the same figures except those of code 3 (spur −50.749
  against −50.750 dBc, balance lag 1.065 against 1.071 ps, within the balance search's own bound) and no CPU gain
  (689 against 703 s under load), so they keep the default solver.
