Closed loop
===========

The whole PLL on transistors (``blocks/jelra_pll.spice``) takes over an hour of CPU to settle from a 200 ps reference step, far beyond the 30 minutes a corner that the sign-off allows. The loop bench (``jelra/benches/loop.py``, bench ``loop``) therefore judges lock at every corner in the specification's two-run form: a settling run in which only the oscillator and the dividers are behavioural, and ten reference cycles of the whole loop on transistors at N = 31 started in lock. The whole transistor loop runs at tt as ``make lock`` (``jelra/benches/lock.py``, configuration ``make/lock.toml``), outside CI, and its result is recorded below.

Settling run
------------

The bias, detector, pump and filter are the corner's transistor netlists (``jelra_bias``, ``jelra_pfd``, ``jelra_cp``, ``jelra_lpf``). The oscillator and the four divider cells are replaced by ``model/jelra_phase_feedback.va``, compiled by OpenVAF into the run folder. It integrates the divided phase from vtune through the fitted tuning curve of the lock band and loads vtune with the measured input capacitance. Only the phase in excess of fref·t is integrated, so the node stays within a few cycles and its tolerance stays fine. The feedback is a smooth pulse (tanh of the phase, 350 ps high, 30 ps edges) driven through the divider's own two output inverters into the detector's fb input with the 30 fF route load. A second output, high for half a cycle and starting 0.3 of a cycle after the feedback edge, stands for the last divider cell and drives ``fbclk`` through the divider's counter-clock inverters. The time step follows the detector's edges rather than the 4.8 GHz carrier.

The oscillator's curve and the static offset come from the bench's own runs at its corner (``corner_fit``). The tuning sweep (``jelra.characterise.oscillator.lock_table``) runs the lock bands of 4.80 and 4.96 GHz and their neighbours, found from a guess at mid-tune and widened where a lock band has a neighbour not yet run. ``lock_point`` picks the band, and a cubic fitted over ±0.3 V about the lock point gives the curve and the preset vtune (``lock_tuning``). The vtune input capacitance comes from the same sweep. The static offset is the zero crossing of the pump's net charge per cycle in periodic steady state at code 4 and 0.9 V over the lags near lock (``jelra.characterise.pump.characterise``), as in the pump bench. The model that the agreement compares with is fitted on the same tuning curves, that pump table and the filter of the bench's own netlist (``jelra.model.fitting.fit``).

The logic runs through d_cosim (``jelra.logic``), compiled by Verilator with the bias and start waits shortened to 8 cycles each, because the bias is already up at the operating point, and the quiet cycles that declare lock (RTL parameter ``LOCK_CYCLES``) shortened from 64 to 16, because the loop starts in lock at its preset. The loss rules are those of the RTL. It gets ``refo`` and ``wide`` from the transistor detector and ``fbclk`` from the behavioural divider. Its ``hold`` drives the pump's hold input and its trim bits the pump's trim. The register port writes the band with override set (cycle 6) and then N = 30 with start (cycle 7), so the sequencer passes through hold into track without a search. The reference is placed so that the feedback lags it by the static offset. The pump's hold also ties vctrl to vmid through about 1 kΩ, so while the logic holds the pump in its waits before track, vctrl is held at its preset by a source behind 1 Ω and vmid at its own level by a 100 nF capacitor behind 1 Ω, as in the ten-cycle runs (``preset_lines``). Once the logic's hold has fallen (``hold_fall``), the control section measures the feedback's lag at the last reference edge (``held_error``), and three quarters of a period after that edge, in the reference's low phase and after the detector's pulses, it moves both reference sources by the lag's difference from the static offset (``reference_shift``, at most ±200 ps, or the bench fails) and lets vctrl and vmid go through 1 GΩ. The loop therefore enters track at its offset. The fixed estimate of the divider's two output stages in the placement of the feedback left it 18 ps late at tt, 45 ps at ss and 0.6 ps at ff before that move (bench ``loop`` through ``signoff sim`` at each corner, on the tree of this form). The swap of the reference sources before the step moves with the shift. Tests run the section on ideal sources: with vctrl pulled 0.4 V away, vctrl stays within 1 mV of the preset while held and follows the pull once let go; the reference moves by the lag less the offset, for offsets either side of it, and the step lands on the first reference edge after lock; a lag beyond the bound fails the run. Without this the hold pulled vctrl from 1.035 V to 0.970 V before track at tt, and the run acquired lock from there (Design failures).

The run has no fixed length. Its control section stops the transient when the logic asserts ``lock``, waits until the phase error has stopped moving (below), and moves every reference edge 200 ps earlier from the next edge on. The reference comes from two 160 MHz pulse sources, the second 200 ps ahead of the first and held off behind 1 GΩ, and the two are swapped by altering their series resistors 100 ps before the second source's next ramp, where both are low. From the step on the run resumes four reference cycles at a time. After each chunk the control section measures the phase error of each of the last 96 reference cycles as one ``meas`` with ``trig`` on the reference edge and ``targ`` on the first feedback edge after half a period before it, and the second feedback edge over the last 32. ``meas`` rounds every result to seven digits, so an absolute edge time at a microsecond comes to about 0.1 ps, while a trig/targ difference of 20 ps comes to 0.01 fs. The section prints every phase error it measures (``phase_error``). The run ends when the last 32 cycles hold one feedback edge each with a phase-error spread below 10 ps, ``wide`` stays low over the last 64 cycles, and the mean error of each of the last two windows of 32 cycles lies within 3 ps of that of the window before it. The last condition is the bench's own addition to the lock criterion. After the step the loop undershoots and then recovers on the filter's slow mode, and without it the run at tt ended at the bottom of the undershoot, 33 ps from the offset. Comparing only the last window with the one before it ended there as well, because two windows either side of the bottom have the same mean (Design failures). A logic that has not asserted lock within 200 cycles, or a run that has not settled within its cap after the step, stops there and fails the bench.

The step waits for the loop's swing after the release to die away, because ``agreement_pct`` would otherwise measure the run's start and not the model. From the release on, the control section measures the phase error of every reference cycle as one trig/targ ``meas``, as after the step, and prints it (``lead_error``). Once the logic has asserted lock it resumes one cycle at a time and judges each cycle half a period after its reference edge. The step comes at the first reference edge after lock at which the drift of the last 16 phase errors lies below 0.1 ps a cycle in magnitude. The drift is the slope of the least-squares line through those errors against the cycle count, Σ (k − 7.5)·e(k) / 340 over k = 0 to 15, in ps a cycle and positive when the feedback falls further behind. The first edge after lock is the first whose source swap comes after the lock time, where the former rule stepped. A run whose drift is still above the bound 200 cycles after that edge prints no step and fails the bench. A slope is also small where a swing turns, so the bench fails when the phase error's excursion from the static offset between the release and the step exceeds 30 ps. The excursion is the distance of largest magnitude over the cycles from the first reference edge after the release to the last before the step, with its sign. The run forms of ``make lock`` whose dividers start at no set phase measure only the 16 cycles before the first edge after lock and are not judged on the excursion, because they may slip cycles while they acquire.

The bench reads the printed errors back (``settle_timing``) and checks that the step came at the first edge after lock at which they pass the test and that the printed drift is theirs, and ``recheck`` compares them with the record as it does the errors after the step. Tests check the drift on a ramp of known slope of either sign, on an exponential decay against numpy's straight-line fit and the derivative at the middle of the window, and on only the last 16 of a longer record, and refuse short or garbled input. A ringing swing of 45 ps passes the drift test at its undershoot, about 15 ps below the offset, and fails on its excursion, and the 30 ps bound is tested just inside and outside for either sign. On ideal sources the control section waits through a swing that decays over 40 cycles until cycle 100, where the drift first falls below the bound, and a ramp of 0.15 ps a cycle stops the run 200 cycles after lock. Logs with the step an edge early or late, before lock, with a drift that its errors do not give, or with missing or garbled errors fail.

The cap follows from the corner's own fitted loop (``fitted_cap``). The model fit gives Icp, R1, C1, C2 and Kvco at the lock band and preset vtune, and ``jelra.loop_equations.settling_cycles`` finds the reference cycle after the step from which the linear loop's phase error stays within ±1.5 ps, half the drift bound. From there on no two window means can differ by more than the bound. The cap is 1.5 times that cycle, for what the linear loop leaves out, plus the criterion's three windows of 32 cycles, and the bench prints it as ``settle_cap_cycles`` beside the cycle itself (``equations_settled_cycles``). A larger step therefore gets a longer cap, and a missing or garbled fit stops the bench before the settling run.

The control section prints the lock time, the step cycle and the end time at full precision (``numdgt``), and the bench reads them (``settle_timing``). It then reads the 96 phase errors of the last check (``section_errors``), measures the same errors again on the recorded waveforms and fails the run when the two differ by more than 0.1 fs plus a millionth of the error, which covers the rounding (``recheck``, figure ``settle_record_difference_fs``). The spread, the mean error and the drifts are judged on the printed errors, so the bench and the control section judge the same numbers, and the count of feedback edges a cycle on the record. The mean error is judged against the offset only in Python. On ideal sources the printed and recorded errors differ by about 0.005 fs. The model runs through the same step after the settling run, with its step the same number of reference cycles after its first reference edge (``lead`` of ``jelra.model.phase_step``) and a cycle more after the step than the settling run. The model has no logic and starts in lock at its preset, so its lead-in and the settling run's are equal in length but not in content.

Ten cycles on transistors
-------------------------

The loop at N = 31 starts from the lock band and vtune of the tuning table. During a 20 ns lead-in the detector is fed its own feedback, so the pump stays balanced while the oscillator and the divider start once the divider gives feedback edges. Until then the detector keeps the state of the operating point, and from another state of the divider UP stayed on for 16 ns and vctrl rose 0.53 V before the switch. The pump is therefore held from 0.1 ns until a quarter period after the divider's second feedback edge. The pump's ``hold`` input gates UP and DN off and also ties vctrl to vmid through about 1 kΩ, and vmid sets the pump current through the bias servo (Icp follows the voltage across rb). Pulling vctrl to vmid would lose the preset, and moving vmid to the preset would change Icp by up to 30 % and leave it recovering with vmid's 30 ns time constant through the ten cycles. During the hold vctrl is therefore held at its preset by a source behind 1 Ω and vmid at its own level by a 100 nF capacitor behind 1 Ω, which charges to vmid at the operating point because hold rises only after it. Both are let go through 1 GΩ once hold has fallen. The reference source is then a voltage copy of fb (a unity-gain voltage-controlled source behind the reference's 50 Ω and 100 fF), which draws no current from fb, so fb carries only the product's load (the detector input and the 30 fF route) before and after the switch and its edges keep their timing. The logic's outputs are held by constant levels, which is what the logic gives in lock.

Each of the two runs is one deck and one transient (``ten_deck``). The control section stops at fb low, fb high, fb low and fb high again, which is the second feedback edge, releases the hold a quarter period later and prints both times. A divider that gives no two feedback edges within 20 ns fails the run. The lead-in stops at 20 ns, or a period after the release if that is later, finds the last feedback edge before it and runs on for two and a quarter periods; the last feedback edge by then, two periods after that edge, is the switch edge, which the run prints. The detector's reference input then moves from the copy of fb to a 160 MHz pulse source whose first edge comes one period after the switch edge, less the offset, plus or minus δ = 50 ps. The run ends half a period and two edges after the tenth pulse edge, because the figures read no feedback edge later than half a period after the tenth reference edge, and the bench fails a record that ends sooner. The two decks are the same up to the switch, so the two lead-ins are the same transient, and the bench checks that both runs switched at the same edge to 1 fs. Tests run the deck's control section on ideal sources and check the hold (vctrl and vmid kept within 0.5 mV while vctrl is pulled 0.2 V away and a switch ties it to vmid, and free after the release), a late second edge, a divider without feedback edges, the switch edge, the first reference edge at a period less the offset plus δ after it, for either sign of δ, and the end of the run. A known record checks the counts, the first error, the C1 change and the power, and a record that ends early fails. The count at N = 30 is the divider bench's (row ``divider_ratio_30``).

Until commit aaf6387 the two runs shared one lead-in through ngspice's ``snsave`` and ``snload``. After ``snload`` the devices no longer carry the deck's temperature, so at ss (125 °C) and ff (−40 °C) the runs from the snapshot went on with other device currents than the lead-in, and the form was dropped (Simulation settings and Design failures). It saved about 50 s of CPU a corner.

A run passes its count when every interval between successive feedback edges holds exactly N rising edges of ``ck``, the divider's clock (``jelra.measure.edges.clock_counts``). A chain that divides by 30 at N = 31 fails it, where a count of reference and feedback edges alone would not. The correction is judged on the difference of the two runs: the filter's C1 node must end lower in the run with the reference moved later (feedback leading) than in the run with it moved earlier (``edges.correction``). ``power_mw`` is the supply power over the ten cycles at N = 31, the larger of the two runs.

Figures
-------

``locked`` is 1 when the settling run shows one feedback edge for each reference edge over the last 32 cycles with a spread under 10 ps, ``wide`` stays low over the last 64 cycles, the mean error lies within 20 ps of the static offset, the logic keeps lock from the step to the end, and both ten-cycle runs pass. ``agreement_pct`` is the largest difference between the absolute phase-error trajectories of the settling run and the model (``jelra.model.phase_step``) through the same step, in percent of the step, with the two aligned at the reference edge that takes the step and compared from there on.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Meaning
   * - ``settle_error_ps``
     - settling
     - mean phase error over the last 32 cycles less the static offset
   * - ``settle_spread_ps``
     - settling
     - peak-to-peak phase error over the last 32 cycles
   * - ``settle_lock_declared_us``
     - settling
     - time at which the logic asserts lock
   * - ``agreement_pct``
     - settling and model
     - largest difference of the phase-error trajectories, percent of the step
   * - ``settle_reference_shift_ps``
     - settling
     - how far the reference moved at the release so that the feedback lags it by the static offset
   * - ``settle_lock_time_us``, ``settle_step_time_us``, ``settle_end_time_us``
     - settling
     - time at which the run stopped on ``lock``, time of the first moved reference edge at the pin, end of the run
   * - ``settle_drift_ps``, ``settle_drift_before_ps``
     - settling
     - mean phase error of the last 32 cycles less that of the 32 before, and the same one window earlier
   * - ``settle_pre_step_drift_ps``
     - settling
     - slope of the least-squares line through the 16 phase errors before the step, ps a cycle, signed
   * - ``settle_pre_step_excursion_ps``
     - settling
     - phase error less the static offset at the cycle between the release and the step where it is largest in magnitude, signed
   * - ``settle_track_to_step_cycles``, ``settle_step_wait_cycles``
     - settling
     - reference cycles from the first edge after the release to the step, and from the first edge after lock to the step
   * - ``settle_record_difference_fs``
     - settling
     - largest difference of the printed phase errors of the last check from the same errors measured on the record
   * - ``settle_cap_cycles``, ``equations_settled_cycles``
     - settling and fit
     - cycles after the step at which the run stops unsettled, and the cycle from which the fitted loop's error stays within ±1.5 ps
   * - ``n31_hold_release_ns``
     - ten cycles
     - time at which the hold of the lead-in falls
   * - ``n31_plus_vctrl_switch_mv``, ``n31_minus_vctrl_switch_mv``, ``n31_vctrl_hold_mv``
     - ten cycles
     - vctrl less its preset, averaged over the reference period before the switch edge, in each run, and its largest distance from the preset while held
   * - ``n31_count_ok``
     - ten cycles
     - every interval between feedback edges holds exactly 31 ``ck`` edges, in both runs
   * - ``n31_correction_mv``
     - ten cycles
     - C1 voltage change of the +δ run less that of the −δ run, negative when it corrects
   * - ``power_mw``
     - ten cycles
     - supply power of the whole loop at N = 31, larger of the two runs
   * - ``locked``
     - all
     - as above
   * - ``fit_cpu_s``, ``settle_cpu_s``, ``n31_plus_cpu_s``, ``n31_minus_cpu_s``, ``model_cpu_s``, ``cpu_s``
     - each run
     - ngspice CPU seconds of each run and their sum

Each figure carries its run in ``summary.txt`` in the run folder, together with the CPU time of every run.

Results
-------

The settling run at the 60 ps cap (``signoff sim signoff/jelra.toml loop --corner CORNER -j 1``, detector and pump extracted, the other transistor blocks on their schematics) locked and settled at tt, ss and ff. The CI run of commit 4eba7cd ran the same circuits at the former 20 ps cap. These runs also took the ten-cycle runs at an 8 ps cap, which the bench does not keep (Simulation settings), so their ten-cycle figures are left out here. Their CPU was read under a heavier load than the CI run's (the unchanged fit took 1.51, 1.26 and 1.47 times as long), so the time points compare the runs more closely.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, CI run
     - tt, 60 ps
     - ss, CI run
     - ss, 60 ps
     - ff, CI run
     - ff, 60 ps
   * - ``settle_error_ps`` (±20 ps), spread over the last 32 cycles
     - −3.21, 1.72 ps
     - −4.06, 2.44 ps
     - −5.39, 1.56 ps
     - −5.74, 2.46 ps
     - −1.51, 0.58 ps
     - −1.92, 0.15 ps
   * - end of the settling run, cycles after the step
     - 296
     - 276
     - 304
     - 292
     - 268
     - 268
   * - ``agreement_pct`` (at most 20 %)
     - 4.25
     - 4.19
     - 4.83
     - 4.90
     - 1.70
     - 1.58
   * - time points of the settling run
     - 133,571
     - 86,224
     - 129,400
     - 85,026
     - 127,179
     - 86,334
   * - CPU of the settling run
     - 946 s
     - 733 s
     - 918 s
     - 787 s
     - 901 s
     - 724 s

The loop bench with the step after the drift test (commit a893eed, ``signoff sim signoff/jelra.toml loop --corner CORNER``, detector and pump extracted, the other transistor blocks on their schematics, the settling run's oscillator and dividers behavioural) locked at every corner. ss and ff ran side by side and tt alone, while other benches held the machine at a load average of 6 to 10, so the CPU times may read high. A run of tt on the tree before that commit gave the same figures to every printed digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - static offset, reference moved at the release
     - 26.56 ps, 18.16 ps
     - 61.37 ps, 45.27 ps
     - 11.85 ps, 0.59 ps
   * - ``settle_pre_step_excursion_ps`` (at most 30 ps)
     - +27.49
     - +22.96
     - +22.74
   * - step: reference cycle, cycles after the release (``settle_track_to_step_cycles``), after the first edge after lock (``settle_step_wait_cycles``)
     - 105, 82, 65
     - 44, 21, 4
     - 43, 20, 3
   * - ``settle_pre_step_drift_ps`` (ps a cycle)
     - −0.092
     - +0.040
     - −0.014
   * - phase error less the offset at the last cycle before the step
     - +1.6 ps
     - +18.9 ps
     - +17.7 ps
   * - end of the settling run, cycles after the step, cap
     - 2.391 µs, 276, 507
     - 2.084 µs, 288, 630
     - 1.878 µs, 256, 398
   * - ``settle_error_ps`` (±20 ps), spread over the last 32 cycles
     - +0.01, 1.79 ps
     - −3.75, 2.10 ps
     - −0.74, 0.21 ps
   * - printed against recorded phase errors (``settle_record_difference_fs``)
     - 0.005 fs
     - 0.005 fs
     - 0.005 fs
   * - ``agreement_pct`` (at most 20 %)
     - 2.95
     - 10.27
     - 10.13
   * - ``ck`` edges between feedback edges, C1 change of the +δ run less the −δ run
     - exactly 31, −1.63 mV
     - exactly 31, −1.06 mV
     - exactly 31, −2.47 mV
   * - ``n31_plus_vctrl_switch_mv`` (the −δ run the same)
     - −8.09
     - −22.47
     - +0.03
   * - ``power_mw`` (at most 36 mW at tt)
     - 32.16
     - 28.74
     - 35.55
   * - ``locked``
     - 1
     - 1
     - 1
   * - ngspice CPU: fit, settling run, ten cycles +δ and −δ, model, ``cpu_s``
     - 98, 248, 153 and 168, 8, 675 s
     - 116, 214, 176 and 168, 8, 682 s
     - 134, 225, 166 and 164, 7, 696 s

The bench of commit 5721735, which stepped at the first edge after lock, ran at tt on the same machine before these runs, with less load beside it. Its step came 17 cycles after the release with the error 24.9 ps above the offset and still falling 0.85 ps a cycle, and ``agreement_pct`` read 12.96 %. Its ``cpu_s`` was 526 s (fit 107 s, settling run 193 s, ten-cycle runs 110 and 108 s). The settling run at tt waited 65 cycles more and took 55 s more CPU. The whole CI run of commit 16cf1e8 read 13.0, 11.7 and 11.1 % at tt, ss and ff in that form.

On the current-steered pump the release leaves no swing. The steered pump keeps its mirrors on and holds its currents on ``dump`` while held, so nothing stored in it reaches vctrl at the release. The drift test passes at the first edge after lock, 17 cycles after the release, at every corner.

.. list-table:: Settling run and ten-cycle runs on the steered pump (bench ``loop``, ``signoff sim`` on the tree of commit 34b2241 before its whole CI run, detector and pump extracted; the CI run gave the same figures but ``cpu_s``)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - static offset
     - 138.6 ps
     - 189.4 ps
     - 99.0 ps
   * - ``settle_pre_step_drift_ps``
     - −0.045
     - −0.012
     - −0.063
   * - ``settle_pre_step_excursion_ps``
     - +0.69
     - −0.54
     - −0.63
   * - cycles from the release to the step
     - 17
     - 17
     - 17
   * - ``agreement_pct``
     - 4.32 %
     - 5.00 %
     - 1.69 %
   * - ``settle_error_ps``
     - −3.47
     - −5.15
     - −1.21
   * - ``n31_plus_vctrl_switch_mv``
     - −7.88
     - −17.71
     - −1.59
   * - C1 correction at N = 31
     - −1.53 mV
     - −1.01 mV
     - −2.32 mV
   * - ``power_mw`` (judged at tt)
     - 32.56
     - 29.05
     - 36.09
   * - ``cpu_s``
     - 624
     - 833
     - 776

vctrl still reaches the ten-cycle runs' switch below its preset (7.9, 17.7 and 1.6 mV at tt, ss and ff), from the pump's net charge while the lead-in feeds the detector its own feedback and from the oscillator's vtune input current, both through R1. The correction is the difference of two runs whose decks are equal up to the switch, so this cancels in it.

The two paragraphs that follow describe the source-switched pump that the steered pump replaced. The swing after the release comes from the pump. A copy of each corner's settling deck from the runs above, with a 0 V source in series with the pump's output, was run without the step to 0.9 µs through ``signoff sim`` on a configuration kept outside the repository. Over the first cycle after the release the pump took 49.7, 39.0 and 55.4 fC from vctrl at tt, ss and ff, and over the second 11.3, 6.9 and 7.6 fC, against 0.07 to 0.18 fC a cycle once the loop had settled. Most of the first cycle's charge (37.4, 33.2 and 24.9 fC) flowed 1 to 2.5 ns after the reference edge, after the detector's pulses. C1 fell by 1.80, 1.24 and 2.05 mV, the oscillator slowed, and the phase error rose to 27.5, 23.0 and 22.7 ps above the offset 10 or 11 cycles after the release before the loop brought it back on its slow mode. The pump is held from before the last reference edge until the release, so its first pulses after the hold carry that charge. Where it flows inside the pump was not traced.

The drift test also passes where the swing turns. At ss and ff the slope of the 16 errors before an edge fell from +0.27 and +0.22 ps a cycle to +0.040 and −0.014 ps a cycle at cycles 44 and 43, where the error was still 18.9 and 17.7 ps above the offset. The step therefore came 21 and 20 cycles after the release with most of the swing still on it, and ``agreement_pct`` read 10.3 and 10.1 %. At tt the slope went from +0.157 to −0.107 ps a cycle at the turn, 0.007 ps a cycle outside the bound, and the step came only at cycle 105. The excursions of 23 to 27.5 ps lie inside the 30 ps bound. In the runs without the step the slope stays below the bound from cycle 105 at tt, 94 at ss and 110 at ff on, with the error 1.6, 2.8 and 0.8 ps from the offset there. No rule that steps there was run.

The N = 31 runs reach their switch with vctrl 8.09 and 22.47 mV below its preset at tt and ss and 0.03 mV above it at ff, averaged over the period before the switch edge. Both runs of a corner read the same, because their decks are equal up to the switch, so the offset cancels in the correction.

The loop bench at tt on commit 5568491 (``signoff sim signoff/jelra.toml loop --corner tt``, detector and pump extracted, the other transistor blocks on their schematics, the settling run's oscillator and dividers behavioural) is the first run with the trig/targ phase errors, the cap from the fitted loop and the hold in the ten-cycle lead-in. It ran on a machine shared with other benches, so its CPU times may read high. The vctrl figures of the ten-cycle runs were taken from that run's records with the figures of commit f6a4528, which only changed how they are read.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, commit 5568491
   * - lock declared by the logic, step applied
     - 0.5461 µs, 0.5518 µs (cycle 88)
   * - end of the settling run, cap
     - 2.2593 µs, 272 cycles after the step, cap 506 cycles (fitted loop within 1.5 ps after 273 cycles)
   * - spread and mean error over the last 32 cycles, static offset
     - 1.73 ps, 26.24 ps, 26.58 ps
   * - ``settle_error_ps`` (row ``loop_settle_error``, ±20 ps)
     - −0.33
   * - drifts of the last two 32-cycle means
     - 1.61 ps and 2.94 ps
   * - printed against recorded phase errors (``settle_record_difference_fs``)
     - 0.005 fs
   * - ``agreement_pct`` (at most 20 %)
     - 2.99
   * - ``ck`` edges between feedback edges
     - exactly 31 in every interval of both N = 31 runs
   * - C1 change of the +δ run less the −δ run
     - −1.68 mV (right sign)
   * - hold released, switch edge
     - 11.26 ns (second feedback edge at 9.69 ns), 40.96 ns
   * - vctrl less its preset of 1.0182 V while held, and over the period before the switch
     - at most 2.4 mV, −20.7 mV in both runs
   * - ``power_mw`` (at most 36 mW)
     - 19.77
   * - ``locked``
     - 1
   * - ngspice CPU: fit, settling run, ten cycles +δ and −δ, model, ``cpu_s``
     - 326 s, 708 s, 280 s and 286 s, 11 s, 1611 s

The settling run's figures equal those of commit 065139e to the digits given, since the criterion ended the run at the same cycle. The C1 correction moved from −1.695 to −1.68 mV with the hold in the lead-in. While held, vctrl stays within the carrier's ripple of its preset. After the release it settles about 20 mV lower within the lead-in while C1 moves by less than 1 mV. The two causes are the pump's net charge at zero lag, because the lead-in feeds the detector its own feedback while the loop balances at the static offset, and the vtune input current of the oscillator. Both pass through R1. The hold does not address either, and the ten-cycle runs judge only the difference of the two runs, which start from the same lead-in.

The same bench at ss on commit bc99cf5 (the figures as in f6a4528) locked: 284 cycles after the step against a cap of 629 (fitted loop within 1.5 ps after 355 cycles), spread 1.87 ps, mean error 57.24 ps against an offset of 61.56 ps, so ``settle_error_ps`` −4.31, drifts 1.59 and 2.89 ps, printed and recorded errors 0.005 fs apart, ``agreement_pct`` 6.31, exactly 31 ``ck`` edges in every interval, a C1 correction of −1.09 mV and ``power_mw`` 17.25. The hold fell at 19.67 ns, vctrl stayed within 1.6 mV of its preset of 1.102 V while held and read 32.1 mV below it over the period before the switch. Its CPU was 242 s for the fit, 568 s for the settling run, 176 and 177 s for the ten-cycle runs and 10 s for the model, 1174 s in all. ff was not run in this form.

Two runs outside the sign-off (``make/loop_runs.toml``, one run each on commit 8ecdb3b, detector and pump
extracted) check the cap and the held lead-in away from the conditions of the loop bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``step`` at ss, 600 ps step (``make loop-step``)
     - ``divider_state`` at tt
   * - cap, and the cycles after which the fitted loop lies within the settled bounds
     - 764 and 445 cycles (629 and 355 for the 200 ps step at ss)
     -
   * - end of the settling run
     - 388 cycles after the step, 2.984 µs
     -
   * - ``settle_error_ps``, spread, drifts of the last two 32-cycle means
     - −3.61 ps, 1.32 ps, 1.67 and 2.72 ps
     -
   * - ``ck`` edges between feedback edges, C1 change of +δ less −δ
     -
     - exactly 31 in every interval, −1.64 mV (right sign)
   * - hold released, vctrl less its preset while held, and over the period before the switch
     -
     - 6.42 ns, at most 2.45 mV, −10.3 mV in both runs
   * - ``power_mw``
     -
     - 32.16
   * - ngspice CPU
     - fit 148 s, settling run 751 s
     - fit 172 s, ten cycles 217 s and 214 s

The 600 ps step settles cleanly within the cap that the fitted loop gives for it, and would have failed at the
former fixed cap of 320 cycles. In ``divider_state`` cells 2 to 4 of the divider start from states opposite to those of the operating point
(``DIVIDER_STATE``, below), so the first feedback edges come earlier, and hold is released 6.42 ns into
the lead-in instead of 11.26 ns in the loop bench's own run at tt (commit 5568491). vctrl stays within the
carrier's ripple of its preset while held, and the offset before the switch has the cause given above. Both runs
use the converter clock driver of commit 8ecdb3b, whose higher current raises the supply power (``doc/cml.rst``).

The same two runs were made first on commit f6a4528, with the former converter clock driver. The larger step was run at ss (``make loop-step``: ``signoff sim make/loop_runs.toml step --corner ss``, which runs ``python3 -m jelra.benches.loop --step 600e-12``, the fit of N = 30 and the settling run alone, commit f6a4528). With a 600 ps step the fitted loop stays within 1.5 ps after 445 cycles, so the cap was 764 cycles. The run settled 380 cycles after the step, past the former fixed cap of 320, with a spread of 1.55 ps, a mean error of 57.76 ps against the 61.56 ps offset (``settle_error_ps`` −3.80), drifts 1.75 and 2.85 ps and printed and recorded errors 0.005 fs apart. It took 229 s for the fit and 849 s for the settling run (2.93 µs simulated).

The two ten-cycle runs were run at tt from another start state of the divider (``signoff sim make/loop_runs.toml divider_state --corner tt``, which runs ``python3 -m jelra.benches.loop --divider-state``, commit f6a4528). ``DIVIDER_STATE`` sets q of cells 2, 3 and 4 low, high and low and modulus2 to modulus4 low, high and low, where the operating point has q high, low and high and fb high. From that state the second feedback edge came at 4.85 ns against 9.69 ns from the operating point, and the hold fell at 6.42 ns. vctrl stayed within 2.4 mV of its preset of 1.0187 V while held and read 13.0 mV below it over the period before the switch in both runs (20.7 mV from the operating point). Both runs counted exactly 31 ``ck`` edges in every interval, with a C1 correction of −1.69 mV and 19.77 mW. The fit took 301 s (N = 31 alone, so the preset differs from the bench's 1.0182 V by the sweep's lag correction, which depends on the codes swept) and the two runs 274 s each. A start state that delays the first feedback edge, as in the 16 ns case, was not run.

In the whole CI run of commit 9610f6d (``.ci/run`` on a clean clone, detector and pump extracted, the converter clock
driver of ``doc/cml.rst`` and the lean pump fit of ``doc/model.rst``) the bench locked at tt, ss and ff. The settling
run ended 280, 300 and 256 cycles after the step against caps of 507, 629 and 398 cycles, with settled errors of
0.01, −4.06 and −0.74 ps from offsets of 26.56, 61.72 and 11.85 ps. The N = 31 runs counted 31 clock edges in every
interval, with C1 corrections of −1.62, −1.05 and −2.45 mV. ``agreement_pct`` read 8.7, 6.1 and 3.3 % and
``power_mw`` 32.15, 28.74 and 35.55. Its ``cpu_s`` was 1394, 1269 and 1343 s (fit 210, 188 and 224 s, settling run
676, 624 and 636 s, the ten-cycle runs 254 and 243, 225 and 221, 233 and 241 s).

The present form (the preset held until track and the reference moved to the offset at the release, the lock wait
of 16 cycles, KLU in the settling run, the 20 ns lead-in) was run through ``signoff sim`` at tt, ss and ff side by
side, nine ngspice processes on eight cores, on the tree of the commit that brought it. The bench locked at every
corner. The logic declared lock at 0.246 µs (cycle 40) against 0.640 µs before at tt, and the settling run ended
272, 288 and 256 cycles after the step with settled errors of −0.11, −4.13 and −0.74 ps from the offsets. The
N = 31 runs counted 31 clock edges in every interval, with C1 corrections of −1.60, −1.05 and −2.42 mV, and
``power_mw`` read 32.15, 28.74 and 35.55. ``agreement_pct`` read 6.8, 12.2 and 11.1 % against 8.7, 6.1 and 3.3 %
before; the step now comes 17 cycles after the release instead of after an acquisition of about 80 cycles, and
which part of the start the model leaves out at ss and ff was not traced. ``cpu_s`` was 1271, 1189 and 1285 s (fit
226, 208 and 235 s, settling run 536, 496 and 542 s, the ten-cycle runs 243 and 256, 236 and 237, 256 and 244 s),
read under that load. At tt the 20 ns lead-in gave a C1 correction of −1.604 mV against −1.625 mV with 30 ns (the bench at tt with only the solver of the settling run changed), the same power to 0.1 µW and the same counts, and vctrl at the switch 23.8 mV below its preset against 18.4 mV, because it has 10 ns less to settle after the release; the two runs are equal up to the switch, so that part cancels in the correction.

In the whole CI run of commit 8a2d645 (``.ci/run`` on a clean clone) the bench printed the same figures at every
corner except the settled errors, −0.07, −4.13 and −0.76 ps, and ``agreement_pct``, 6.9, 12.2 and 11.1 %. The
reference moved by 18.1, 45.2 and 0.6 ps at the release. Under the CI run's load its ``cpu_s`` read 1719, 1702 and
1718 s (fit 274, 255 and 290 s, settling run 683, 654 and 657 s, each ten-cycle run 375 to 392 s), against 1271,
1189 and 1285 s side by side with eight other ngspice processes.

In the whole CI run of commit 16cf1e8, with the pump's parallel transistors merged and every transient starting the
detector idle (``doc/simulator_options.rst``, ``doc/pfd.rst``), the bench locked at every corner. The settled errors
read −0.01, −3.76 and −0.74 ps, ``agreement_pct`` 13.0, 11.7 and 11.1 %, the C1 corrections −1.63, −1.06 and
−2.47 mV and the power 32.16, 28.74 and 35.55 mW. At tt the idle start alone moved the settling run (mean error
26.549 against 26.405 ps, the end 276 cycles after the step against 272) and ``agreement_pct`` from 6.9 to 13.0 %.
Whether this deck's operating point at tt had been another state of the detector was not checked. Like the solver
pair, the change shows in the first cycles after the step, and it was not traced further. ``cpu_s`` read 866, 825 and 860 s (fit
159, 142 and 163 s, settling run 294, 273 and 293 s, each ten-cycle run 197 to 204 s).

In the whole CI run of commit 04d445b (``.ci/run`` on a clean clone, detector and pump extracted, the ten-cycle runs as two whole runs) the bench took its tunings, offset and model fit from its own runs at each corner and locked at tt, ss and ff. The settling run ended 276, 288 and 252 cycles after the step, with settled errors of −0.19, −4.07 and −0.73 ps from offsets of 26.6, 61.6 and 11.8 ps. The N = 31 runs counted 31 clock edges in every interval, with C1 corrections of −1.70, −1.11 and −2.55 mV, ``agreement_pct`` read 3.0, 6.3 and 9.7 % and ``power_mw`` 19.77, 17.25 and 22.12. Its ``cpu_s`` was 2159, 1877 and 2031 s (fit 464, 341 and 469 s, settling run 874, 860 and 819 s, the ten-cycle runs 406 and 404, 341 and 321, 356 and 376 s), read under the CI run's own load; the spur, model and vco benches, which did not change, took 15 to 25 % more CPU than in the run of commit 0261488. In that earlier run (snapshot form) the ten-cycle runs at ss and ff had given 18.9 and 21.4 mW; the snapshot pair later showed those runs wrong at ss and ff (Simulation settings).

The loop bench at tt on commit 065139e (``signoff sim signoff/jelra.toml loop --corner tt -j 1``, detector and pump extracted, the other transistor blocks on their schematics, the settling run's oscillator and dividers behavioural, tuning and offset from the stored characterisation) printed the figures below. It took 11 minutes of wall time with other benches running on the machine, so its CPU times may read up to twice those of an idle machine. The former form's figures come from the whole CI run of commit 499bc7f (settling run and ten-cycle figures) and from the idle-machine runs of commit cf631ef (CPU times), both on the same extracted cells. The ss and ff corners were not run in the present form.

.. list-table::
   :header-rows: 1

   * - Figure
     - Present form, tt
     - Former form, tt
   * - lock declared by the logic, step applied
     - 0.5461 µs, 0.5518 µs (cycle 88)
     - 0.546 µs, 0.758 µs (cycle 121)
   * - end of the settling run
     - 2.2593 µs, 272 cycles after the step
     - 1.958 µs, 192 cycles after the step
   * - spread and mean error over the last 32 cycles
     - 1.73 ps, 26.24 ps
     - 4.3 ps, 19.4 ps
   * - ``settle_error_ps`` (row ``loop_settle_error``, ±20 ps)
     - −0.33
     - −7.2
   * - drift of the last two 32-cycle means
     - 1.61 ps and 2.94 ps
     - not measured
   * - ``wide`` over the last 64 cycles, lock kept through the step
     - low, kept
     - low, kept
   * - ``agreement_pct`` (at most 20 %)
     - 2.92
     - 2.5
   * - ``ck`` edges between feedback edges
     - exactly 31 in every interval of both N = 31 runs
     - exactly 30 and 31 in all four runs
   * - C1 change of the +δ run less the −δ run, N = 31
     - −1.695 mV
     - −1.70 mV
   * - ``power_mw``
     - 19.77 (N = 31)
     - 19.79 (larger of N = 30 and 31)
   * - ``locked``
     - 1
     - 1

.. list-table::
   :header-rows: 1

   * - Run
     - ngspice CPU, present form
     - Former form (idle machine, cf631ef)
   * - settling run
     - 643 s (2.26 µs simulated)
     - 731 s (1.96 µs)
   * - ten-cycle lead-in, N = 31
     - 76 s
     - in each run below
   * - ten cycles, +δ and −δ
     - 149 s and 176 s (N = 31, from the snapshot)
     - 345 to 368 s each, four runs (N = 30 and 31)
   * - model through the step
     - 10 s
     - not counted
   * - whole bench (``cpu_s``)
     - 1054 s
     - about 2150 s

In that run the settling run and the ten-cycle lead-in started together, the two runs from the snapshot followed the lead-in, and the model followed the settling run. At tt the snapshot form agreed with the same run straight through (Simulation settings), so the figures above stand; the present bench starts the settling run and the two whole ten-cycle runs together and the model after the settling run, so at most three ngspice processes run at once. The bench takes about half the former CPU, and the settling run is now most of it. The slow mode after the step sets its length. At 192 cycles after the step, where the former run ended, the mean error of this run read −6.85 ps from the offset, close to the former −7.2 ps, so the former figure was taken before the loop had settled. The settled criterion with a 5 ps drift would have ended this run at 244 cycles with −1.7 ps, and with 8 ps at 224 cycles with −3.3 ps (worked out from this run's trajectory, not run), saving 30 to 50 s of CPU.

Former form
~~~~~~~~~~~

Up to commit 4fce27a the settling run stepped at cycle 120 and ran 1.2 µs after the step, and the ten-cycle runs were four, at N = 30 and 31, each with a lead-in of its own and KLU. The figures below come from bench ``loop`` run at tt, ss and ff through ``signoff sim`` on the loop filter with R1 = 17.5 kΩ and 0.5 pF of drawn C2 (schematic for every transistor part, behavioural for the oscillator and dividers of the settling run). ``agreement_pct`` was taken again from the same runs' saved trajectories with the measurement that compares the two responses from the step on. Before that change the measurement also compared the lead-ins, where the settling run is still acquiring lock and the model starts in lock, and it read 16.4 % at tt and 100 % and 115 % at ss and ff. The whole sign-off run prints the same figures, since the runs are deterministic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - ss
     - ff
   * - lock bands and preset vtune, N = 30 and 31
     - tuning sweep, schematic
     - 9 at 0.930 V, 6 at 1.018 V
     - 7 at 0.727 V, 5 at 1.101 V
     - 10 at 0.830 V, 7 at 1.057 V
   * - Kvco at the N = 30 lock point, vtune input capacitance
     - tuning sweep, schematic
     - 123.5 MHz/V, 0.90 pF
     - 121.4 MHz/V, 0.73 pF
     - 123.5 MHz/V, 1.12 pF
   * - static offset (feedback lagging when positive)
     - pump bench, schematic
     - −2.6 ps
     - 25.5 ps
     - −5.0 ps
   * - lock declared by the logic, step applied
     - settling
     - 0.546 µs, 0.758 µs
     - 0.546 µs, 0.758 µs
     - 0.608 µs, 0.758 µs
   * - spread and mean error over the last 32 cycles
     - settling
     - 3.5 ps, −8.8 ps
     - 5.0 ps, 15.3 ps
     - 3.0 ps, −8.2 ps
   * - ``settle_error_ps`` (row ``loop_settle_error``, ±20 ps)
     - settling
     - −6.2
     - −10.2
     - −3.2
   * - ``wide`` over the last 64 cycles, lock kept through the step
     - settling
     - low, kept
     - low, kept
     - low, kept
   * - ``agreement_pct`` (row ``model_agreement``, at most 20 %)
     - settling and model
     - 2.7
     - 5.4
     - 7.8
   * - ``ck`` edges between feedback edges, N = 30 and 31
     - ten cycles, schematic
     - exactly 30 and 31 in every interval of all four runs
     - exactly 30 and 31
     - exactly 30 and 31
   * - C1 change of the +δ run less the −δ run, N = 30 and 31
     - ten cycles, schematic
     - −1.86 mV and −1.87 mV (right sign)
     - −1.13 mV and −1.19 mV (right sign)
     - −2.78 mV and −2.82 mV (right sign)
   * - ``power_mw``, larger of N = 30 and 31
     - ten cycles, schematic
     - 19.68
     - 17.15
     - 22.00
   * - ``locked``
     - settling and ten cycles
     - 1
     - 1
     - 1

With the drawn detector and pump (extracted, capacitance only; the other blocks on their schematics), the whole sign-off run of commit 17d3eb1 on a clean clone (``.ci/run``) printed the following from bench ``loop``. It is the first run with the lead-in reference as a voltage copy of fb (see Design failures). The whole run of commit 499bc7f, the first with the tuning and the offset read from the stored characterisation, printed the same figures to the digits given. Its CPU times follow the schematic run times below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - static offset of the pump at code 4 (pump table near lock)
     - 26.6 ps
     - 61.6 ps
     - 11.8 ps
   * - spread and mean error over the last 32 cycles of the settling run
     - 4.3 ps, 19.4 ps
     - 6.0 ps, 49.1 ps
     - 6.1 ps, 8.9 ps
   * - ``settle_error_ps`` (±20 ps)
     - −7.2
     - −12.5
     - −3.0
   * - lock declared by the logic
     - 0.546 µs
     - 0.546 µs
     - 0.546 µs
   * - ``agreement_pct`` (at most 20 %)
     - 2.5
     - 5.1
     - 8.7
   * - ``ck`` edges between feedback edges, N = 30 and 31
     - exactly 30 and 31
     - exactly 30 and 31
     - exactly 30 and 31
   * - C1 change of the +δ run less the −δ run, N = 30 and 31
     - −1.69 mV and −1.70 mV
     - −1.06 mV and −1.11 mV
     - −2.50 mV and −2.55 mV
   * - ``power_mw``, larger of N = 30 and 31
     - 19.79
     - 17.25
     - 22.12
   * - ``locked``
     - 1
     - 1
     - 1
   * - ngspice CPU of the settling run and of each ten-cycle run, with the whole sign-off running beside them
     - 1713 s, 541 to 565 s
     - 1569 s, 499 to 522 s
     - 1645 s, 542 to 571 s

The runs on the schematics, each corner run alone through ``signoff sim``, took:

.. list-table::
   :header-rows: 1

   * - Run
     - ngspice CPU at tt (ss, ff)
   * - tuning sweep of the lock bands and their neighbours
     - 195 s (179 s, 207 s)
   * - settling run (1.96 µs simulated, 20 ps step cap)
     - 700 s (645 s, 765 s)
   * - ten cycles, N = 30, +δ and −δ (111 ns each)
     - 423 s and 420 s (386 s and 387 s, 436 s and 431 s)
   * - ten cycles, N = 31, +δ and −δ
     - 430 s and 439 s (395 s and 385 s, 437 s and 435 s)

The pump bench's offset, the model fit (tuning of four codes, the pump table, the filter) and the model's phase step added about 14 minutes, so the bench spent about 50 CPU minutes a corner on the schematics. The tuning, the offset and the fit now come from the stored characterisation, and only the filter's AC runs and the model's phase step remain beside the transistor runs. On the extracted detector and pump the settling run alone took 1135 s at ss (``signoff sim``, nothing beside it) and the ten-cycle runs 450 to 468 s, and within the whole sign-off run the times in the table above. The model, the four ten-cycle runs and the settling run went side by side after the tuning and the pump bench, one ngspice process each, which brought the bench's wall time near 25 minutes on an idle machine. The lead-in and the whole-loop time point (about 10 ms at a 4 ps cap) set the cost of the ten-cycle runs.

In the whole CI run of commit 499bc7f the settling runs took 1802, 1739 and 1935 s of CPU at tt, ss and ff and the ten-cycle runs 521 to 620 s each. The loop benches started 741 s into the spec check, after the vco, spur, model and buffer benches that the limits file lists first, and their settling runs ended the check at 3638 s, running for about 20 minutes with most of the machine idle. Running the ten-cycle runs, the model and the pump, spur, div23 and logic benches at nice 10, so that the settling runs keep a processor, was tried in the whole CI run of commit bc613b2. The settling runs did keep a processor each and the loop benches started at 434 s, but the niced benches starved while the machine was full, and the logic bench (20-minute limit) and the pump bench at tt (40 minutes) ran past the sign-off's time-outs, so the spec check failed after 3273 s. The priorities were therefore returned to the default and the rows to their former order, and the logic bench's limit was raised to 40 minutes.

Simulation settings
-------------------

Every run uses trap integration at ngspice's default tolerances and no device bypass. An option that speeds a run is used only after a paired run at default settings has shown it harmless, and the pairs are listed here. The settling run uses the KLU solver after its pair (``doc/simulator_options.rst``).

The fit, the settling run, the two ten-cycle runs and the model step run one after another (``jelra.spice.WORKERS``), as do the spur bench's codes. Side by side, three ngspice processes a corner beside the other benches of a sign-off kept about 13 processes runnable on the eight cores of the CI machine, and every run then took more CPU time. Copies of the trim bench at tt took 49 s of CPU alone, 57 s on average with four at once, 62 s with eight and 77 s with fourteen on eight cores (scratch runs on the tree of commit c285b11). In the whole CI run of commit 2089766 the bench printed the same figures as in that of commit c285b11, and its ``cpu_s`` read 959, 1084 and 972 s at tt, ss and ff against 1312, 1469 and 1415 s.

The ten-cycle runs use the default sparse solver; the former runs used KLU after a pair of their own (N = 30, +δ, C1 change 0.114460 against 0.114459 mV, 295 s against 351 s of CPU) on older blocks, and that pair was not repeated on the present ones.

The snapshot form of the ten-cycle runs was paired with the same run straight through at every corner by ``make pair`` (configuration ``make/pair.toml`` and ``python3 -m jelra.benches.loop --pair`` of commit aaf6387, each corner alone through ``signoff sim``, detector and pump extracted). It agreed at tt and not at ss or ff:

.. list-table::
   :header-rows: 1

   * - Figure, N = 31, +δ
     - tt
     - ss
     - ff
   * - switch edges, snapshot less straight
     - 0.02 ps
     - −40.4 ps
     - −7.4 ps
   * - largest difference of the eleven feedback edges
     - 0.015 ps
     - 999 ps
     - 1014 ps
   * - clock counts equal
     - yes
     - yes
     - yes
   * - C1 change, snapshot and straight
     - −1.0576 and −1.0577 mV
     - +3.387 and −0.918 mV
     - −13.78 and −1.30 mV
   * - supply power, snapshot and straight
     - 19.77 and 19.77 mW
     - 18.91 and 17.25 mW
     - 21.43 and 22.12 mW
   * - CPU: lead-in, run from the snapshot, straight run
     - 130, 192, 281 s
     - 74, 208, 267 s
     - 96, 174, 274 s

At ss the clock period after the restart read 204 to 210 ps against 201.6 ps in the lead-in and in the straight run, so the oscillator ran about 1.5 % slow and the loop lost phase. A one-transistor deck shows the cause: an nfet of W = 1 µm, L = 0.15 µm at ss, 125 °C, VGS = 0.9 V and VDS = 1.71 V drew 35.97 µA in a straight transient and 50.82 µA after ``snload`` and ``resume`` from a snapshot of the same deck. At 27 °C, and at tt, the two agree to every printed digit. ``.options temp``, ``option temp`` and ``set temp`` given after ``snload`` did not change the figure. The snapshot form is therefore gone, and the two runs are whole runs (above).

.. list-table::
   :header-rows: 1

   * - Run
     - Setting used
     - Pair
     - Result
   * - ten cycles
     - default sparse solver, 4 ps step cap (50 steps of the 4.96 GHz cycle, the cap of the tuning sweep)
     - the same N = 31 decks at 8 ps, tt (``doc/simulator_options.rst``, Step caps of the loop bench)
     - not taken: counts, C1 correction and power agree, but at 8 ps the tank runs 0.4 % slower than at its lock point, so the runs would not start in lock
   * - settling
     - 60 ps step cap
     - the same deck at 20 and 40 ps, tt (``doc/simulator_options.rst``, Step caps of the loop bench)
     - ``settle_error_ps`` −4.06 against −3.21 ps, ``agreement_pct`` 4.19 against 4.25 %, the run 20 cycles shorter on the drift criterion, 35 % fewer time points

A 40 ps cap was tried on the settling run to shorten the sign-off, against the 20 ps run of the whole CI run of commit 17d3eb1 at tt (the same deck and extracted cells, ``signoff sim`` environment, nothing else changed). It gave a mean error of 20.3 ps against 19.4 ps and a spread of 5.6 ps against 4.3 ps over the last 32 cycles and took 1254 s of CPU against 1713 s within the loaded CI run and about 1135 s alone, so it saved little, and the 20 ps cap was kept. The spur bench's code 4 run at tt with the same 40 ps cap read −50.794 dBc against −50.813 dBc at 20 ps, for 166 s of CPU against 246 s, but its settled mean phase error moved from 27.4 to 37.6 ps, so the spur bench also keeps 20 ps. The 20 ps cap was kept until the pairs on the present deck, in which 40 and 60 ps moved the settled error by about 1 ps (``doc/simulator_options.rst``).

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first whole transistor loop settled with the feedback 262 ps late, against 1.3 ps from the pump bench, and UP then outlasted t_PFD by more than the wide threshold.
     - Device bypass (``.options bypass=1``). The loop opened at the feedback, with fb 250 ps late and vctrl free, gave a net pump current of +3.80 µA at default settings and also with reltol 2e-3 and vntol 10 µV, but −1.66 µA with bypass alone and −4.44 µA with the three options of the loop deck together. Bypass also made the pump's charge vary from cycle to cycle (standard deviation 2.7 to 4.6 fC against 0.23 fC).
     - No run uses device bypass. Any option that speeds a run (looser tolerances, a coarser step cap, KLU, gear) is first shown harmless by a paired run at default settings, recorded under Simulation settings.
   * - The ten-cycle run's first feedback interval after the reference switch came 87 ps short and held 29 clock edges at N = 30.
     - During the lead-in fb also drove the reference input. Its load fell when the reference source took over, so its edges moved earlier.
     - After the switch fb drove a copy of the reference input load (51 Ω and 100 fF). That copy was later replaced by a voltage copy of fb that loads it with nothing (the ss row below).
   * - With that copy load switched in, fb rose to 1.19 V at the switch and the detector took it as a feedback edge.
     - The copy capacitor had charged to the high fb level of the operating point through its 1 GΩ isolation and kept it.
     - The copy node starts at 0 V (``.ic``).
   * - A whole-loop run of 154 ns took 8.3 CPU minutes, so two lead-ins of 80 ns for each N would have taken 33 minutes.
     - About 410 devices at 12 ms a time point at a 4 ps step cap without bypass.
     - A 30 ns lead-in, which the divider and tank need at tt (its feedback period settles within 10 ns), and KLU after its pair. The lead-in is now 20 ns, since the pump is released only after the second feedback edge, and the ten-cycle runs keep the default solver.
   * - ``agreement_pct`` read 100 % at ss and 115 % at ff while the two step responses lay within 16 ps of each other.
     - The measurement compared the whole records. Before the step the settling run is still acquiring lock from its preset (its error swings by up to 200 ps), while the model starts in lock.
     - Both trajectories are compared from the reference edge that takes the step on (``edges.agreement_pct``), with a test whose lead-ins differ.
   * - At ss, with the drawn detector and pump, both ten-cycle runs of each N lost lock after the reference switch: vctrl ran from 0.73 V (N = 30) and 1.10 V (N = 31) to about 1.65 V within 30 ns, the feedback slipped about 500 ps in ten cycles, and the N = 31 correction read 0.0005 mV, so ``lock_every_corner`` failed at ss (whole CI run of commit 15e53d5; tt and ff locked, and the settling run at ss locked at −12.5 ps).
     - A rerun of the N = 30, +50 ps deck with the detector outputs saved showed that DN never rose at ss, neither in the lead-in (ref driven by fb) nor after the switch, and UP rose 0.63 ns after each reference edge and then stayed high from the fourth cycle on. The cause was the bench: fb drove the reference input's 50 Ω and 100 fF in the lead-in and the same copy load after the switch, about four times the product's load on fb (the detector input and the 30 fF route). Under it the divider's output pulse peaked at only 1.35 to 1.42 V of 1.71 V at ss, and the detector's feedback latch did not set on it. The pfd and pump benches, where fb drives the detector alone, work at ss.
     - The reference source in the lead-in is a voltage copy of fb (a unity-gain controlled source), which loads fb with nothing, and the copy load is gone, so fb carries the product's load before and after the switch. The same N = 30, +50 ps deck at ss then gave full-swing feedback pulses (1.76 V) with DN on every cycle and vctrl within 0.71 to 0.72 V. The loop bench at ss (``signoff sim signoff/jelra.toml loop --corner ss``, extracted detector and pump) then locked: counts 30 and 31 in every interval, corrections −1.056 mV (N = 30) and −1.108 mV (N = 31), 17.25 mW, settling run −12.45 ps as before, agreement 5.14 %. The divider's output stage therefore has less than 100 fF of margin on fb at ss, against the 30 fF estimated for the route.
   * - The ten-cycle runs from the snapshot gave C1 changes of +3.39 mV at ss and −13.8 mV at ff against −0.92 and −1.30 mV for the same run straight through, and their feedback ran up to 1 ns from the straight run's in ten cycles (``make pair``, commit aaf6387). The CI runs up to commit 1f04139 judged ``lock_every_corner`` at ss and ff on these runs.
     - After ``snload`` the devices no longer carry the deck's temperature: at ss 125 °C one nfet drew 50.82 µA after the restart against 35.97 µA straight; at 27 °C the two agree. The snapshot pair had been run at tt only, where the fault can't show. The miscount at the restart at ss (row below) showed the same signature, a clock period of 167 ps and then 204 to 210 ps, so it is most likely this fault rather than the restart's timing; it was not run again to separate the two.
     - The two ten-cycle runs are whole runs with decks equal up to the switch, and the pair table under Simulation settings holds all three corners.
   * - ngspice's ``snload`` in batch mode resumed a saved state but left no vectors of the resumed run, so the two runs of one N first repeated the same lead-in each.
     - On a small RC deck, ``snload`` in a deck titled like a netlist stops with "there is already a circuit loaded" and the resume continues nothing. It runs only from a deck that ngspice takes for a script, which it decides by the word script in the title.
     - The run from the snapshot is a deck titled as a script that holds only its control section and ends with ``quit``. Its resumed vectors are complete (the snapshot pair under Simulation settings).
   * - The first snapshot runs at tt crashed in ``snload`` with a segmentation fault (exit −11).
     - The ten-cycle circuit used KLU. The same RC deck with ``.options klu`` crashes in the same way and resumes correctly without it.
     - The ten-cycle circuit keeps the default sparse solver.
   * - On the lock criterion alone, the settling run at tt ended 84 cycles after the step with a spread of 9.3 ps and a mean error of −6.4 ps, 33.0 ps from the +26.6 ps offset, so ``settle_locked`` read 0 (loop bench at tt on commit 4ea0632).
     - After the step the loop undershoots to about −8.5 ps some 72 cycles later and then rises slowly to the offset on the filter's slow mode. The undershoot is flat enough that 32 cycles spread less than 10 ps while their mean still moves by about 9 ps every 32 cycles.
     - The run was made to wait until the mean error of the last 32 cycles lay within 2 ps of that of the 32 before (next row).
   * - With that condition the run at tt ended 108 cycles after the step with a spread of 9.8 ps, a drift of −0.5 ps and a mean error of −3.6 ps, −30.2 ps from the offset (commit 65ddd0b).
     - The two windows lay either side of the bottom of the undershoot. The difference of two windows is small at any extremum of the error.
     - Each of the last two windows of 32 cycles must lie within 3 ps of the window before it (``SETTLE_DRIFT``), so three windows must agree, which a minimum between them can't give. A test feeds the control section an undershoot that recovers with a 60-cycle time constant. Two windows end the run at the bottom, three only once the error is within 2 ps of its final value.
   * - At ss both ten-cycle runs from the snapshot counted 30 clock edges at N = 31 in the first interval after the switch edge, so ``locked`` read 0 at ss while the settling run locked at −4.3 ps (loop bench at ss with the code of commit a4a431f).
     - The restart from the snapshot, taken a quarter period after the switch edge, moved the tank's phase: the clock period at the restart read 167 ps between periods of 204 and 210 ps. The counted interval held the restart.
     - The snapshot is taken one feedback period before the switch edge, and each run finds the switch edge itself and checks that both runs switch at the same edge.
   * - The whole form of ``make lock`` at tt ended on the settled criterion, and the bench's recheck of the recorded waveforms read the earlier drift as 3.006 ps against the 3 ps bound, so the run failed (commit 66e155a).
     - The control section measured each reference and feedback edge as an absolute time. ``meas`` rounds its result to seven digits, so at a microsecond it reads an edge to about 0.1 ps.
     - Each phase error is one trig/targ ``meas``, which rounds the difference and not the edge times, and the control section prints every error it judges. The bench judges those printed errors and checks them against the record. A margin inside the bounds, tried first, is gone.
   * - From another start state of the divider UP stayed on for 16 ns in the ten-cycle lead-in and vctrl rose 0.53 V before the switch. The counts and the sign still held, because only the difference of the two runs is judged.
     - The detector keeps the state of the operating point until the divider gives its first feedback edge, and the pump acts on it.
     - The pump is held until a quarter period after the second feedback edge, with vctrl held at its preset and vmid at its own level (Ten cycles on transistors).
   * - The settling run's cap of 320 cycles after the step was sized for the 200 ps step, which at ss took 288 cycles (whole CI run of commit 04d445b), so a larger step that settles cleanly would still have failed at the cap.
     - A fixed count.
     - The cap follows from the corner's fitted loop and the step (Settling run).
   * - The settling run stepped 17 cycles after the release, while the phase error was still falling from a 27.5 ps swing, and ``agreement_pct`` read 12.96 % (bench at tt on commit 5721735, Results). The same bench with the lock wait at 64 cycles read 3.05 % with the settled error unchanged (run at tt on commit 5721735, not repeated here).
     - The step came at the first reference edge after lock, and the logic declares lock after 16 quiet cycles. The pump's first cycle after its hold takes 39 to 55 fC from vctrl (Results), and the loop's answer to that had not died away by then.
     - The step waits for the slope of the last 16 phase errors to fall below 0.1 ps a cycle, and the bench fails when the error strays more than 30 ps from the offset before the step (Settling run). At ss and ff the slope passes where the swing turns, so the step still carries most of the swing there (Results).
   * - The settling run did not start in lock: at tt vctrl fell from its 1.035 V preset to 0.970 V before track, the loop then acquired with ``wide`` high for 11 cycles from 156 ns, and the logic declared lock only at cycle 103 (bench at tt, commit 3017636). A run with the KLU solver took the same acquisition another way (no second ``wide`` burst, lock at cycle 88) while the settled figures agreed to 0.006 ps.
     - The logic holds the pump through its bias and start waits, and the pump's hold ties vctrl to vmid through about 1 kΩ, which undid the preset of vctrl and C1.
     - vctrl and vmid are held as in the ten-cycle lead-in until the logic's hold falls (Settling run), so the loop enters track in lock and the lock wait is shortened to 16 quiet cycles.

Whole loop at tt (make lock)
----------------------------

``make lock`` runs ``jelra/benches/lock.py`` through ``signoff sim`` on ``make/lock.toml`` and draws ``doc/lock_transient_tt.png`` from its run folder. It takes the tuning of N = 30, the pump's offset and the model fit from the loop bench's own fit at the corner (``corner_fit``), which here sweeps only the lock band of N = 30 and its neighbours because none of its runs uses N = 31 (the loop bench keeps both), and the cap after the step from the fitted loop as in the loop bench. It then runs three settling runs side by side, each in the loop bench's form: the logic writes the band with override and N = 30 and enters track without a search, the 200 ps step comes after the logic declares lock as in the loop bench, and the run ends when the settled criterion has held. They differ in one part at a time, the part from vctrl to fb and fbclk. The ``carrier`` and ``whole`` forms, whose transistor dividers start at no set phase, keep the product's lock wait of 64 cycles and leave the reference where it is at the release (``in_lock`` of ``settle``); the figures below were taken before the settling run held vctrl at its preset until track:

- ``behavioural``: the loop bench's settling run, the oscillator and the dividers behavioural (20 ps step cap);
- ``carrier``: the lock band's oscillator as an ideal clock at ``ck`` (``model/jelra_carrier.va``: the same fitted tuning curve and vtune capacitance, a full-swing clock with edges of about 15 ps), the four divider cells and their output stages on transistors (4 ps step cap);
- ``whole``: the oscillator, its coil, the clock buffer, the dividers and the converter clock driver with its load on transistors, which is the whole loop (4 ps step cap).

The detector and the pump are extracted, every other block is its schematic, the bias, pump, filter and logic are the same in all three, and none uses device bypass. From commit a893eed the three forms step by the loop bench's drift test, and the behavioural form is judged on its excursion before the step. ``make lock`` has not been run in that form, and the figures below come from the former rule. The two transistor forms allow the logic 400 reference cycles to declare lock, because their divider starts at a phase of its own. The whole form replaces the former procedure (two free runs to correct vtune, then a closed run of fixed length with the logic's outputs held by sources), whose lead-in was not in lock at the step and whose end came before the loop had settled.

The run of commit 8ecdb3b at tt (``make lock``, with the phase errors as trig/targ differences, the cap from the
fitted loop and the converter clock driver of ``doc/cml.rst``, on a machine that also ran the whole CI run and other
benches for most of the time) passed the bench's recheck in every form and gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - behavioural
     - carrier
     - whole
   * - lock declared, step
     - 0.6398 µs, 0.6456 µs
     - 0.6711 µs, 0.6768 µs
     - 1.6336 µs, 1.6393 µs
   * - end of the run, cycles after the step (cap 507)
     - 2.4031 µs, 280
     - 2.4843 µs, 288
     - 3.3968 µs, 280
   * - spread and mean error over the last 32 cycles
     - 1.60 ps, 26.43 ps
     - 1.13 ps, 25.30 ps
     - 1.15 ps, 25.15 ps
   * - settled error against the offset of +26.56 ps
     - −0.13 ps
     - −1.26 ps
     - −1.41 ps
   * - difference from the behavioural form
     -
     - −1.13 ps
     - −1.28 ps
   * - drifts of the last two 32-cycle means
     - 1.41 and 2.95 ps
     - 1.57 and 2.83 ps
     - 1.71 and 2.94 ps
   * - printed against recorded phase errors
     - 0.005 fs
     - 0.005 fs
     - 0.005 fs
   * - ``wide`` over the last 64 cycles, lock kept through the step
     - low, kept
     - low, kept
     - low, kept
   * - ngspice CPU
     - 656 s
     - 3261 s
     - 6638 s

The fit took 173 s (N = 30 only, lock band 9, preset 1.0343 V). The whole loop settles 1.3 ps from the settling run.
Before it declared lock the whole loop slipped cycles while it acquired from the divider's start phase, and vctrl
fell to about 0.1 V near 0.2 µs, below the tuning window, before the loop pulled in (``doc/lock_transient_tt.png``).
The run starts with the band forced and N written, not from a cold start, so this acquisition is not the
product's start-up, which the model bench's cold start covers.

The run of commit 66e155a at tt (``make lock``, on a machine that also ran other benches for part of the time) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - behavioural
     - carrier
     - whole
   * - lock declared, step (reference cycle)
     - 0.5461 µs, cycle 88
     - 0.5461 µs, cycle 88
     - 1.6898 µs, cycle 271
   * - end of the run, cycles after the step
     - 2.2593 µs, 272
     - 2.3093 µs, 280
     - 3.3281 µs, 260
   * - spread and mean error over the last 32 cycles
     - 1.73 ps, 26.24 ps
     - 1.17 ps, 25.01 ps
     - 1.04 ps, 24.22 ps
   * - settled error against the offset of +26.58 ps
     - −0.33 ps
     - −1.57 ps
     - −2.36 ps
   * - difference from the behavioural form
     -
     - −1.23 ps
     - −2.02 ps
   * - drift of the last two 32-cycle means (bench's measurement)
     - 1.61 and 2.94 ps
     - 1.63 and 2.91 ps
     - 1.64 and 3.006 ps
   * - ``wide`` over the last 64 cycles, lock kept through the step
     - low, kept
     - low, kept
     - low, kept
   * - ngspice CPU
     - 744 s
     - 3358 s
     - 7606 s

The fit took 381 s. The whole loop settles 2.0 ps from the settling run, well inside the 20 ps that would call for a trace, and the exchange shows where the 2 ps come from: 1.2 ps with the transistor divider, 0.8 ps more with the oscillator and clock buffer. The former gap of 23.8 ps came from the former procedure, which ended the whole loop's run while its error still moved by 11 ps every 32 cycles. The whole form took 271 cycles to declare lock against 88 for the other two: its divider started with the feedback 1.4 ns after the reference, the loop slipped one cycle while vctrl fell to about 0.1 V and came back to 0.95 V by 0.7 µs (``doc/lock_transient_tt.png``), and the logic then counted 64 quiet cycles.

In the run of commit 66e155a the bench's recheck of the whole form failed it: the control section ended the run when both drifts read under 3 ps, and the bench's own measurement of the recorded waveforms read the earlier drift as 3.006 ps. ngspice's ``meas`` keeps about eight digits, so it reads each edge to about 0.1 ps at a microsecond. Each phase error is now one trig/targ difference that the bench reads back from the run (Settling run), and tests with a drift of ±2.95 ps and ±3.05 ps every 32 cycles show the control section and the recheck agreeing. The whole form has not been run again since, because it takes over two CPU hours. The lock transient plot is drawn from this run's whole form.

The table below records the first such run at tt (bench ``loop`` of the configuration at the time, which ran the same procedure and code, schematic). That run used the first loop's divider, oscillator and loop filter, before the first-cell redesign (``doc/divider.rst``), the six-segment varactors and the filtered tail (``doc/vco.rst``) and the filter of 17.5 kΩ and 0.5 pF.

Earlier runs of the former procedure: on the blocks of commit 0af89eb, still with the 100 fF copy load on fb, the whole loop ended at −54.4 ps mean error, −51.8 ps from the pump bench's −2.6 ps offset; on commit cf631ef (detector and pump extracted, fb with the product's load only) it kept the lock window (spread 8.85 ps) and ``wide`` low and drew 19.76 mW in a closed run of 2140 CPU seconds, and ended with a mean error of +2.5 ps, −24.1 ps from the +26.6 ps offset, still rising by 11 ps over the last 32 cycles. Its lead-in had drifted from 74 ps to over 300 ps of error before the step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - band code, table vtune, free-run frequency, corrected preset
     - 9, 0.843 V, 4.797 GHz, 0.870 V
   * - static offset from the pump bench
     - 1.3 ps
   * - one feedback edge a cycle and spread over the last 32 cycles
     - yes, 3.8 ps
   * - ``wide`` over the last 64 cycles
     - low
   * - mean phase error over the last 32 cycles
     - −46.2 ps (feedback leading), −47.5 ps from the offset
   * - supply power over the last 32 cycles
     - 19.3 mW
   * - ngspice CPU time of the closed run (1.39 µs simulated)
     - 3984 s (66 min)
   * - locked with the offset criterion
     - 0

Without bypass the 262 ps offset is gone. The loop had not settled, though. The lead-in left it drifting from −5 to −50 ps before the step, because the free-run correction of vtune was not exact, and after the step it undershot to −78 ps and was still moving towards the offset at about 1.3 ps every 60 ns at the end of the run. The mean error therefore missed the 20 ps band in that run.
