Simulator options
=================

Every run uses ngspice's trap integration at its default tolerances and no device bypass. An option that speeds a
run is used only after a paired run at default settings has shown it harmless. This page lists the KLU pairs,
those of the merged extraction and the step caps of the pump decks and the loop bench. The loop bench's earlier
pairs (the snapshot form, the former step caps) are under Simulation settings in ``doc/loop.rst``.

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

Merged parallel transistors
---------------------------

Magic writes each finger and each unit of a repeated array as a transistor of its own, so the extracted pump holds
302 transistors where its schematic has 62 instances with ``m``. ``signoff/jelra.toml`` simulates the netlist that
``python3 -m jelra.netlist`` writes from Magic's (``doc/layout.rst``), in which units that share nets, model, w and l
are one instance with ``m`` units. ngspice then evaluates each group once and scales its currents and charges, which
is the same circuit with the same parasitic capacitors. In the pump's periodic deck the device evaluation took 70 of
the 101 s.

Pairs at tt through ``signoff sim`` on the tree of commit af017f5, Magic's netlist against the merged one, each pair
run side by side under the same load:

.. list-table::
   :header-rows: 1

   * - Run
     - Magic's netlist against the merged one
     - CPU, Magic's and merged
   * - the model fit's periodic pump deck, code 4, alone on the machine
     - the same 23,103 accepted and 2297 rejected time points; the pump's charge in each of the last ten cycles
       equal within 0.02 aC
     - 100.9 and 47.0 s
   * - bench ``pump``
     - all printed lines equal but two, each in its last digit (offset at cycle 2 22.07 and 22.08 ps, hold leakage
       2.0944 and 2.0941 nA)
     - 133.1 and 75.5 s
   * - bench ``trim``
     - all printed lines equal
     - 48.9 and 33.9 s
   * - bench ``pfd`` and bench ``pfd_divider``
     - all printed figures equal
     - not printed by these deck benches
   * - bench ``model``
     - bandwidth, phase margin, jitter and cold starts equal; fitted and noise figures within one part in 10^4
     - 396.6 and 324.8 s (the pump fit 121.4 and 66.3 s)
   * - bench ``spur``
     - the same best code and spurs within 0.0002 dB; the balance lag of code 3 1.071 and 1.065 ps, its drift
       -0.147 and -0.157 fC, the others within 0.001 fC; the pump side's periodic step 0.0237 and 0.0241 fC
     - 692.9 and 376.8 s
   * - bench ``loop``
     - the same lock, step and end cycle (272 after the step); mean error 26.494 and 26.405 ps, spread 1.83 and
       1.68 ps, last drifts 1.49 and 1.39 ps and 2.91 and 2.99 ps; agreement 6.949 % in both; ten-cycle correction
       -1.6037 mV, counts and power equal
     - 1330.5 and 754.8 s (settling run 545.9 and 267.3 s, ten-cycle runs 272.6 and 290.0 s against 156.0 and
       151.0 s)

The settling runs differ about as much as the KLU pair did, and where in the first cycles after the step they
part was again not traced. The second drift again comes within 0.1 ps of its 3 ps bound in both runs.

At ss the first pairs differed by more: the pump bench's hold leakage read 12.64 and 11.80 nA and its offsets in the
first cycles up to 33 ps apart, and the spur bench's drift −0.58 and −1.77 fC a cycle at most, which failed the
merged run. The detector's operating point was the cause, not the merge. Its latches have several DC solutions, and
at ss Magic's netlist started with UP asserted and the merged one with ``wide`` set, while at tt both start idle.
With the detector started idle in every transient (``doc/pfd.rst``, Design failures) the pairs at ss, on the tree of
commit df7fd5d with that start, read:

.. list-table::
   :header-rows: 1

   * - Run
     - Magic's netlist against the merged one, both started idle
     - CPU, Magic's and merged
   * - bench ``pump`` at ss
     - all printed lines equal but the hold leakage, 11.7996 and 11.7991 nA
     - 111.2 and 62.2 s
   * - bench ``spur`` at ss
     - every spur and balance lag equal to the printed digits, drifts within 0.0001 fC
     - 541.5 and 307.0 s

Both spur runs still failed the drift bound from the idle start, which the bench's longer free stretch mends
(``doc/ratioed_pump.rst``).

Step cap of the pump decks
--------------------------

The pump's periodic, hold and dump decks and the spur bench's code runs cap the time step at ``MAX_STEP`` of
``jelra.characterise.pump``. On the source-switched pump the cap was 20 ps. On the steered pump, whose currents
carry short spikes as the steering pairs hand over, that cap let the net charge of single cycles scatter: the pump
bench at ff stopped on a change of 0.121 fC between the last two cycles of a lag (90 ps), where the cycles read
−0.935, −0.809 and −0.930 fC, and the spur bench at ss and ff stopped on its record check. The periodic deck of that
ff run (extracted detector and steered pump, 1.255 µm sink units) was run again with caps of 10 and 5 ps:

.. list-table::
   :header-rows: 1

   * - Cap
     - Largest change between a lag's last two cycles
     - Balance lag (interpolated)
     - Time points
     - Wall time
   * - 20 ps
     - 0.121 fC
     - about 96.5 ps
     - not kept
     - not kept
   * - 10 ps
     - 0.012 fC
     - 96.0 ps
     - 51,053
     - 74 s
   * - 5 ps
     - 0.012 fC
     - 94.9 ps
     - 86,673
     - 103 s

At 10 ps each lag's charge lies within 0.15 fC of the 5 ps run and moves steadily from cycle to cycle, so the cap
is 10 ps. This tightens the runs rather than speeding them.

Step cap of the kicked oscillator runs
--------------------------------------

The two kicked oscillator runs of the noise budget (``ISF_STEP`` of ``jelra.noise``) cap the time step at 2 ps, in
place of 1 ps. The pair below was run at tt on the netlists that the model bench wrote on commit 0079a4a (detector and
pump extracted, the oscillator on its schematic), with 10 kicks at the lock point of the model bench at tt in the
whole CI run of commit 4eba7cd (code 9, vtune 1.0435 V). The jitter is the oscillator's share of the budget through
the loop and with the 12 frozen spectra of that CI run, and it is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 ps cap
     - 2 ps cap
   * - Oscillator jitter, 10 kHz to 40 MHz (ps)
     - 1.0477
     - 1.0488
   * - Sensitivity rms and mean (rad/pC)
     - 0.3443, −0.1222
     - 0.3413, −0.1215
   * - Largest change of a single kick's sensitivity (rad/pC)
     -
     - 0.034
   * - Largest change of the fitted sensitivity over the cycle (rad/pC, peak 0.58)
     -
     - 0.012
   * - Period (ps)
     - 208.060
     - 208.107
   * - CPU of the two runs (s)
     - 99.3
     - 53.5

The coarser cap moves single points of the sensitivity as an earlier six-kick pair had shown (``doc/noise.rst``),
but the jitter by only 0.1 %.

Step cap of the buffer deck
---------------------------

``benches/buffer.sp`` caps the time step at 4 ps, as the oscillator's other decks do, where it had 2 ps. The pair
below is the deck's 12 mismatch samples at tt through ``signoff sim`` at both caps, run one after the other under
a similar load (about ten other ngspice processes on eight cores). The first pair is the former 16.5 ns run with
duty cycles read from 8, 10, 12 and 14 ns, the second the present 10.6 ns run that reads from 8 ns.

.. list-table::
   :header-rows: 1

   * - Run
     - 2 ps against 4 ps
     - Analysis time of the 12 samples, 2 and 4 ps
   * - former deck, 16.5 ns
     - every sample's duty cycle within 0.011 % at every start time, and within 0.005 % but for one sample at 14 ns
     - 444 and 201 s
   * - present deck, 10.6 ns, from 8 ns
     - every sample's duty cycle within 0.002 %; 49.845 to 50.267 % at both caps
     - 283 and 142 s

The 4 ps cap raises the oscillator's period by 0.09 % (206.85 against 207.04 ps with nominal devices at tt), which
is the trapezoidal rule's frequency error at 50 steps a cycle. The duty cycle does not depend on it.

Step caps of the loop bench
---------------------------

The loop bench's settling run caps the time step at 60 ps (``SETTLE_MAX_STEP``), against 20 ps before. Its
ten-cycle runs keep 4 ps (``TEN_MAX_STEP``), because a cap of 8 ps failed its pair. Each cap was paired at tt with
the same deck at the former cap.
The decks at the former caps are those of the whole CI run of commit 4eba7cd (``.ci/run``, detector and pump
extracted, the other blocks on their schematics, the settling run's oscillator and dividers behavioural), and the
decks at the new caps differ from them in the cap alone. The bench's own fit gave the same tunings, offset and cap
in every run, so the decks match to every digit.

At 4 ps nearly every time point of a ten-cycle run lies on the cap, so the run's cost follows the cap. At 8 ps
trap integration runs the tank 0.4 % slower than at 4 ps, where the oscillator's tuning sweep was taken (clock
period 202.47 against 201.70 ps before the switch). The feedback therefore falls behind the reference by 18
to 24 ps more in each cycle, and in both runs alike. The correction is the difference of the two runs, and the
difference of their phase errors stays within 0.06 ps of that of the 4 ps runs over all ten cycles, and the count
and power are unchanged. The runs would no longer start in lock, though, since the tank then runs about 20 MHz
below the frequency of its own lock point, so the ten-cycle runs keep the 4 ps cap. The pair was run on the former
end of the run, eleven periods after the switch edge.

.. list-table:: Ten-cycle runs at tt, N = 31, 4 ps against 8 ps
   :header-rows: 1

   * - Figure
     - 4 ps
     - 8 ps
   * - time points of the +δ run
     - 24,064
     - 12,068
   * - ``ck`` edges between feedback edges, both runs
     - exactly 31 in every interval
     - exactly 31 in every interval
   * - ``n31_correction_mv``
     - −1.5381
     - −1.5317
   * - ``power_mw``
     - 32.976
     - 32.997
   * - phase error at the first and tenth reference edge, +δ run
     - 91.6 and 124.0 ps
     - 115.5 and 340.0 ps
   * - phase error of the +δ run less the −δ run, first and tenth edge
     - −100.0 and −77.3 ps
     - −100.0 and −77.4 ps
   * - ``n31_plus_vctrl_switch_mv``, ``n31_vctrl_hold_mv``
     - −1.92 and 2.43
     - −2.97 and 2.44
   * - CPU of the +δ run, the two runs side by side
     - 548.6 s
     - 310.5 s

The settling run spends 58 % of its time points on the 20 ps cap, between the detector's edges, where the filter
and the behavioural oscillator change slowly. The 40 ps run was the deck of the CI run with its cap changed, and
the 60 ps run is the bench itself (``signoff sim signoff/jelra.toml loop --corner tt`` on the tree of this change).
The runs at 40 and 60 ps ended 20 cycles earlier than at 20 ps, because the second drift, which lies within
0.2 ps of its 3 ps bound in every run, passed five chunks sooner.

.. list-table:: Settling run at tt, 20, 40 and 60 ps
   :header-rows: 1

   * - Figure
     - 20 ps
     - 40 ps
     - 60 ps
   * - time points
     - 133,571
     - 94,346
     - 86,224
   * - reference moved at the release, lock
     - 19.447 ps, 246.086 ns
     - 19.486 ps, 246.083 ns
     - 20.030 ps, 246.083 ns
   * - step, cycles after the release
     - 17
     - 17
     - 17
   * - ``settle_pre_step_excursion_ps``
     - −0.66
     - +0.74
     - −0.83
   * - end, cycles after the step
     - 2.1093 µs, 296
     - 1.9843 µs, 276
     - 1.9843 µs, 276
   * - ``settle_error_ps`` (±20 ps), spread over the last 32 cycles
     - −3.21, 1.72 ps
     - −4.23, 2.29 ps
     - −4.06, 2.44 ps
   * - drifts of the last two 32-cycle means (3 ps)
     - 1.51 and 2.85 ps
     - 2.52 and 2.97 ps
     - 2.54 and 2.97 ps
   * - ``settle_record_difference_fs``
     - 0.049
     - 0.050
     - 0.050
   * - ``agreement_pct`` (at most 20 %)
     - 4.25
     - not run
     - 4.19
   * - CPU
     - 946 s
     - 884 s
     - 733 s

The CPU figures were read under different loads. The 20 ps figure comes from the CI run with every core busy. The
40 ps run went beside the two ten-cycle pairs above at a load average of about 12 on 8 cores, where the 4 ps
ten-cycle deck took 549 s against 423 s in the CI run. In the 60 ps bench the unchanged fit took 590 s against
390 s in the CI run. The time points are the figure to compare. The 60 ps run took 86,224 points against the
125,590 that the 20 ps run took up to the same end, 31 % fewer, and 35 % fewer than the whole 20 ps run.
