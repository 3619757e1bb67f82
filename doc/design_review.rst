Design review
=============

The plan was read against the specification before design work, by readers who had no part in it, each working concrete cases by arithmetic and kit data. A second reading of the plan added three cases. Each finding below has the fix that the plan now carries and the test or run that covers it. 

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The bandwidth row is the closed-loop -3 dB point of the phase transfer, but the first plan put the open-loop crossover at 1.7 MHz, which gives 2.45 MHz at -3 dB at tt (above 2.4 MHz).
     - high
     - Crossover about 1.1 MHz (R1 19 kohm, C1 30 pF, C2 1.5 pF in total, Icp 100 uA). bandwidth_mhz is the -3 dB point.
     - ``tests/test_loop_equations.py`` checks the loop equations against a hand-computed loop. Bench ``model`` prints the -3 dB point at the lock point of each N at every corner (row ``bandwidth``).
   * - 2
     - A pump current mirrored from the beta multiplier makes Icp R1 proportional to 1/(mobility x sheet resistance), which moves the crossover from 0.98 to 3.1 MHz over corners and crossings.
     - high
     - jelra_bias forces ib_cp = vmid/Rb with a small amplifier, Rb being res_high_po of R1's width, so Icp R1 follows the supply alone.
     - Bench ``bias`` prints icp_r1_error_pct at every corner; the crossings hot with resistors low and cold with resistors high were run once outside CI (``doc/bias.rst``).
   * - 3
     - The binary band search can stop 1 step + 1 count above the target, and a band that tunes 1.5 steps then rails vtune without an error flag.
     - high
     - Coarse search, then a fine count of the chosen code and both neighbours. Range 4.50 to 5.25 GHz in 50 MHz steps, each band reaching +-(0.5 step + 1 count). A lock time-out steps one band before error.
     - Bench ``vco`` prints reach_min_mhz and overlap_min_pct at every corner. Bench ``logic`` runs the cases ``between_bands`` and ``band_edge`` around the model.
   * - 4
     - Kvco was budgeted at mid-tune, but the loop locks wherever the search leaves vtune, and the S-shaped C-V of cap_var_lvt drops Kvco to 54 to 83 MHz/V there.
     - high
     - Kvco 100 to 150 MHz/V over the whole reach of each band, flattened by varactor segments on staggered bias. The model takes Kvco at the lock point.
     - Bench ``vco`` prints kvco_lock_min and kvco_lock_max over the reach of the lock bands (rows ``vco_kvco_low`` and ``vco_kvco_high``). Bench ``model`` evaluates the bandwidth at the lock point that its band search reaches.
   * - 5
     - With Idn > Iup the feedback edge lags the reference by t_PFD (Idn/Iup - 1), about 80 ps; a preset on the wrong side starts 160 ps from equilibrium.
     - medium
     - The sign is corrected. Presets and the sign check use the offset that the pump bench measures.
     - Bench ``pump`` prints static_offset_ps in periodic steady state (-2.6 ps at tt, 25.6 ps at ss, -5.0 ps at ff). Bench ``loop`` presets the settling run from it and checks the sign of the correction in the ten-cycle runs.
   * - 6
     - Lock by count agreement races with the Gray count, asserts before a 200 ps error has settled, and reads locked on a railed loop.
     - medium
     - The detector gives wide when UP or DN outlasts t_PFD + 200 ps. Lock is 64 cycles without wide, the count is sampled on the falling edge of refo.
     - Bench ``pfd`` prints wide_on_wide and wide_on_clean. Bench ``logic`` runs the cases ``phase_step_200ps`` and ``phase_step_1500ps``, and the logic samples the Gray count on the falling edge of refo (``doc/logic.rst``).
   * - 7
     - A write of nsel after lock moves the target about 3 bands, and a sequencer that runs once leaves the IP unlocked with no flag.
     - medium
     - A write to nsel, or a loss of lock, returns the sequencer to hold and band search.
     - Bench ``logic``, cases ``retarget_31``, ``retarget_30`` and ``loss_of_lock``.
   * - 8
     - C2 left out the varactors, pump drains and wires on vctrl, which moves the pole from 4.8 to 3.9 MHz and the phase margin at ss to 54.4 degrees.
     - medium
     - C2 is the total on vctrl. The filter draws 1.2 pF of MIM, and the rest is the measured tuning input and the pump.
     - Bench ``vco`` prints ctune_pf (0.31 to 0.92 pF over corners), so C2 is 1.5 to 2.1 pF in total, and the loop equations give at least 60.7 degrees there. The model will include it.
   * - 9
     - In hold, vctrl is tied to an unbuffered vmid while the pump keeps pumping, so the band search counts frequencies that the pump has already pulled toward the target.
     - high
     - Hold turns both pump switches off as well as tying vctrl to vmid, and vmid is sized for the hold load. The cold-start model must carry the real hold path.
     - Bench ``pump`` prints hold_leak_na with the detector running 1 ns apart and vmid_ohm, which the model's hold path carries. Bench ``model`` runs the cold start through the logic's band search (row ``cold_start``).
   * - 10
     - After a 200 ps reference step, wide stays high for more than 4 cycles, so loss of lock would fire on a healthy loop and restart the band search.
     - medium
     - Loss of lock on wide must persist longer than the slowest recovery from the step, with the count difference for fast detection, and the phase-step run must include the lock logic.
     - The loss filter waits 160 cycles of wide. Bench ``logic``, case ``phase_step_200ps`` and the fault ``logic_short_loss_filter``, and the settling run of bench ``loop``, in which the logic keeps lock through the step.
   * - 11
     - In the two-run fallback the model would be compared with itself, and no transistor pump would be seen settling.
     - medium
     - In the fallback the detector, pump, filter and bias stay on transistors and only the oscillator and dividers become behavioural. agreement_pct compares that run with the full model.
     - Bench ``loop`` at every corner, whose settling run keeps bias, detector, pump and filter on transistors, and row ``model_agreement``.

Review of the first loop
------------------------

The first transistor loop was read again as a whole: every block netlist, the block notes and benches, the lock transient and a whole sign-off run on a clean clone. Short runs outside the project traced the settling error, and a reader with no part in the plan worked the updated plan for the logic, the model and the two-run form through limits, errors and mode changes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 12
     - The loop settled with the feedback 262 ps late. Device bypass caused it: opened at the feedback with fb 250 ps late, the loop draws +3.80 uA of net pump current at default settings and with reltol 2e-3 and vntol 10 uV, but -1.66 uA with bypass and -4.44 uA with the loop deck's three options together.
     - high
     - No run uses device bypass. Any other option that speeds a run is shown harmless by a paired run at default settings first.
     - ``make lock`` (the whole transistor loop at tt, ``doc/loop.rst``) and the settling run of bench ``loop``, whose settled error against the pump bench's offset is the project row ``loop_settle_error`` at every corner.
   * - 13
     - The first TSPC cell toggled only to 4.4 GHz at ss, so the chain divided 4.96 GHz by 30 at N = 31. The modulus path between the first two cells set the limit, and sizing alone did not close it.
     - high
     - The first cell was redesigned at the level of its modulus path (``doc/divider.rst``), with a full-swing clock into it at ss.
     - Bench ``div23``, rows ``divider_ratio_30``, ``divider_ratio_31`` and ``divider_speed`` at every corner.
   * - 14
     - Kvco over the reach fell to 81 MHz/V at ss, which gives a -3 dB bandwidth of 1.11 to 1.23 MHz there, and rose to 158 MHz/V at ff (2.35 MHz against 2.4).
     - high
     - The Kvco spread at the lock points was narrowed (``doc/vco.rst``).
     - Bench ``vco``, rows ``vco_kvco_low`` and ``vco_kvco_high``. Bench ``model`` prints the bandwidth at the lock point of each N at every corner.
   * - 15
     - ``locked`` read 1 at 262 ps, where UP outlasts t_PFD by more than the wide threshold, so the logic would never declare lock and would end in error.
     - high
     - ``locked`` also needs wide low over the last 64 cycles and the mean error within 20 ps of the pump bench's offset. ``agreement_pct`` compares absolute phase errors.
     - Bench ``loop`` at every corner.
   * - 16
     - At ss the chain divided by 30 at N = 31, yet the two-run form passed, because the behavioural divider divides exactly and every reference edge still had one feedback edge in ten cycles.
     - high
     - The ten-cycle transistor runs count clock edges between feedback edges and require exactly N.
     - Bench ``loop``, runs at N = 30 and 31 at every corner.
   * - 17
     - In the ten-cycle run the start-up decides the sign check, because the divider caught tank cycles 210 ps apart in two runs of one stimulus while a 20 ps offset moves the feedback by about 1 ps a cycle.
     - medium
     - Each N runs from one initial state with the reference moved by +delta and by -delta, and the difference is judged.
     - Bench ``loop``.
   * - 18
     - With the oscillator model at the carrier, the settling run needed a 4 ps step and about 40 CPU minutes a corner.
     - medium
     - In the settling run the behavioural oscillator and divider give the feedback from the phase divided by N, so the time steps follow the detector's edges.
     - Bench ``loop`` prints the CPU time of each run, and ``.ci/run`` prints its wall time.
   * - 19
     - The feedback pulse is about 350 ps wide, t_PFD is 430 ps at ss, and the kit flop needs 375 ps of clock high at the slow library, so a counter clocked by the pulse misses edges.
     - medium
     - The counter is clocked by the last divider cell's output (``fbclk``), never by the feedback pulse. The detector is shown to work with the divider's pulse at every corner.
     - Bench ``pfd`` fed the divider's pulse at every corner, and bench ``div23`` prints the high time of ``fbclk``.
   * - 20
     - The pump bench read the charge balance on the third cycle, while with the divider-shaped feedback it moves from 2.0 ps at cycle 2 to 7.3 ps at cycle 12.
     - medium
     - The offset is read in periodic steady state with the feedback shaped as the divider gives it.
     - Bench ``pump`` (``doc/ratioed_pump.rst``).
   * - 21
     - The behavioural model's pump was rectangular and settled at 87 ps, against a few picoseconds on transistors.
     - medium
     - The model's pump is fitted to the pump bench's net charge per cycle against feedback delay and vctrl.
     - Row ``model_agreement`` at every corner.
   * - 22
     - A whole CI run of the first loop ended in a failure after 95 minutes, because the transistor loop bench at tt passed its time-out.
     - high
     - The whole transistor loop is the make target ``lock`` with recorded results, and CI uses the two-run form at every corner.
     - ``.ci/run`` prints its wall time.

Review of the drawn loop
------------------------

The drawn detector and pump and the loop around them were read with the pump and detector netlists, the spur bench's vctrl waveforms, the loop bench's runs and a whole run of ``.ci/run``. The findings are numbered on from the review of the first loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 23
     - The model, loop and spur benches read a characterisation of each corner that ``make characterise`` wrote outside CI and that was committed, so a planted fault in a characterised block failed them on the stale-file check and not through what it did to the loop.
     - high
     - No bench reads a stored result. Each bench runs the block simulations that it fits at its own corner and measures only what it uses. The logic bench keeps a typical fit as a named stimulus.
     - Closed. Benches ``model``, ``loop`` and ``spur`` fit at their own corner through ``jelra.characterise`` (``doc/model.rst``), and ``model/`` holds only the Verilog-A sources and the typical fit. The planted fault ``model_filter_c1`` fails ``phase_margin`` through the model bench's own filter fit.
   * - 24
     - The drawn pump's ripple is a 22 mV dip of vctrl at each pulse and a climb back over the cycle, set by the charge on the source-switched mirrors' inner nodes, so the trim moves the spur by 0.5 dB and its best code is 7, the end of the range.
     - high
     - Steer the currents: mirrors always on, each current switched between out and a dump node held at vctrl by a unity-gain buffer, the trim legs the same.
     - Closed. The steered pump (``doc/ratioed_pump.rst``) is covered by row ``pump_tail`` (charge into out between pulses within ±1 fC), and by the spur bench at every code with rows ``spur_budget``, ``trim_balance_inside`` and ``spur_trim_authority`` at every corner on the extracted pump.
   * - 25
     - A plain complementary follower for the dump node has no working input pair around vmid at ss, −40 °C and 1.71 V, so V(dump) − V(out) reaches hundreds of mV and lock is never declared.
     - high
     - Input devices that cover the tuning window (lvt or native, or two followers), with V(dump) − V(out) within ±20 mV from 0.35 to 1.45 V.
     - Closed. The dump buffer has lvt NMOS and PMOS input pairs, the NMOS pair reaching the summing node through mirrors. Row ``pump_dump_tracking`` holds the switch-in error within ±20 mV at 0.35, 0.9 and 1.45 V at every corner, and at ff 125 °C 1.71 V it read −14.4 mV (``make/crossings_pump.toml``, outside CI). The pump bench at ss −40 °C 1.71 V was started once and did not finish, so that crossing is not covered on the drawn pump (``doc/ratioed_pump.rst``).
   * - 26
     - At ss ``jelra_ckbuf`` loses its low level from 5.0 to 6.0 GHz, so a band search that visits a band above 5 GHz reads it slow on dropped edges, climbs to the top band and sets error. No row gates it.
     - high
     - ckbuf keeps full swing to 1.1 times the top band at ss and 1.71 V at both temperatures, and a row judges the chain clocked by ckbuf.
     - Open (pending ``ckbuf-swing``). To be covered by the chain through ckbuf at every band and corner and at ss −40 °C.
   * - 27
     - ``make lock`` settled 52 ps from the pump's offset while the settling run of the same blocks settled within 6 ps. That run carried the 100 fF copy load on fb and older blocks.
     - medium
     - Rerun on the present blocks without the copy load, and trace any gap over 20 ps between the two forms by exchanging one block at a time.
     - Closed. ``make lock`` now runs the whole loop in the settling run's form beside the settling run and a run with an ideal clock into the transistor dividers (run of commit 66e155a at tt, ``doc/loop.rst``): the whole loop settled 2.36 ps from the pump's offset, 2.0 ps from the settling run (1.2 ps from the transistor divider, 0.8 ps from the oscillator and clock buffer). The former 23.8 ps gap came from a run that ended while the error still moved. The bench's recheck failed that run on a drift of 3.006 ps against 3 ps. With the phase errors as trig/targ differences (finding 35) the run of commit 8ecdb3b passed it, 1.41 ps from the offset and 1.28 ps from the settling run.
   * - 28
     - The divider's pulse at ss peaks at 1.35 to 1.42 V and the detector missed it with 100 fF on fb beyond the 30 fF route estimate, so the drive margin is under four times the estimate.
     - medium
     - Widen the pulse or strengthen its driver so that the detector works with 90 fF on fb.
     - Closed. Bench ``pfd_divider`` runs a second divider copy with 90 fF on fb at every corner (row ``divider_pulse_loaded``).
   * - 29
     - The trim bench keys the divider's pulse shape by corner name and the tuning keys its band guess the same way, so no crossing of the specification's ranges can run on them.
     - medium
     - Derive every stimulus from the corner itself: the divider's schematic as the pulse source, a coarse sweep for the band guess.
     - Closed. The trim bench runs the divider's schematic on fb, and the band guess comes from fixed points of codes 0, 8 and 15. The trim and pump benches ran at ss −40 °C 1.71 V and ff 125 °C 1.71 V (``make/crossings_pump.toml``, ``doc/ratioed_pump.rst``).
   * - 30
     - Fitting every corner in its own runs puts back the CPU time that the stored characterisation saved.
     - medium
     - Each fitting bench measures only what it uses, the settling run steps when lock is declared and ends when the criterion has held, the ten-cycle runs are N = 31 at ±δ from one lead-in, and the spur bench runs open loop, within 15,000 CPU seconds for the whole of CI.
     - Open (pending ``ci-cpu``). With every bench fitting its own corner the whole CI run took 14,370 CPU seconds at best (commit 6005fd5), 15,256 s (commit 0261488) and 17,523 s (commit 04d445b, ten-cycle runs as two whole runs, on a machine where the unchanged benches took 15 to 25 % more CPU). ``.ci/run`` prints its CPU and wall time (``ci cpu time``, ``ci wall time``), the command benches print ``cpu_s`` (the loop bench its total and each run's), and the deck benches print none.
   * - 31
     - An open-loop spur bench without the oscillator overstates the spur by 4 to 6 dB, since the vtune input is 0.9 pF of the capacitance on vctrl, misses the vtune input current, and a wrong balance lag hides in the drift removal.
     - medium
     - vctrl carries the oscillator's measured vtune capacitance and current, and the bench fails when the removed drift times C1 + C2 exceeds 1 fC a cycle.
     - Closed. Bench ``spur`` runs open loop and fails a drift over 1 fC a cycle. At tt the open-loop spur of codes 3 to 7 lay within 0.04 dB of the closed-loop bench of commit 4fce27a (``doc/ratioed_pump.rst``). The vtune input current measured at the lock point is −8 nA at tt, because the start-up current decays with a time constant near 5 ns.
   * - 32
     - The logic reaches track only through reset, bias, start and hold, so a settling run can't start in track at the step, and ngspice's ``snsave`` writes nothing when a deck holds an XSPICE device, so ``snload`` would read an old snapshot.
     - medium
     - The settling run enters through the band override and steps at the first edge after lock is declared. The ten-cycle bench deletes old snapshots before its lead-in and checks that the new one was written.
     - Closed. Bench ``loop``: the settling run steps at the first reference edge after lock and ends on the settled criterion (``tests/test_loop_settle.py``). The ten-cycle runs no longer use a snapshot: after ``snload`` the devices did not carry the deck's temperature, and the runs from the snapshot at ss and ff departed from the same runs straight through (``make pair`` of commit aaf6387, ``doc/loop.rst``). Each run is now a whole run, the two decks equal up to the switch (``tests/test_loop_ten.py`` runs the switch on ideal sources).

Review of the honest fit
------------------------

The loop of commit dba389e, in which every bench fits its own corner, was read and run: a whole run of ``.ci/run`` on a clean clone with an empty HOME, alone on an 8-core machine (exit 0, ``jelra`` SIGNOFF OPEN with only the flow rows open, ``jelra_pump`` SIGNOFF PASS, 15,517 CPU s, 3069 s), the whole-loop transient of ``make lock``, the summaries of the loop and model benches, the pending list, and cases on scratch copies that stay outside the project. A reader with no part in the plan then worked the revised plan for the calibration, the flow constraints, the converter drive and the CI budget by arithmetic. The findings are numbered on from the review of the drawn loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 33
     - The shared lead-in of finding 32 was wrong. After ``snload`` the devices no longer carried the deck's temperature (an nfet at ss 125 °C drew 50.82 µA against 35.97 µA in the run straight through), so at ss and ff the ten-cycle runs judged another circuit (C1 moved +3.39 mV against −0.92 mV at ss).
     - high
     - The ten-cycle runs are two whole runs whose decks are equal up to the switch. No corner run resumes from a snapshot.
     - Bench ``loop``, the ten-cycle runs at every corner.
   * - 34
     - The whole CI run of commit dba389e took 15,517 CPU s, which on a 2-core machine is at least 7760 s of wall time, past CI's 7200 s. The fault ``model_filter_c1`` alone reruns the model bench (500 to 680 s) at every corner, and half of that bench is its pump fit (317 of 638 s at tt).
     - high
     - At most 12,000 CPU s for the whole of ``.ci/run``, the flow and drive benches included, in place of the 15,000 s of finding 30. Faults are aimed at short benches, and each leaner fit is shown harmless by a paired run.
     - ``ci cpu time`` of ``.ci/run``, and the CPU seconds that the benches print (``cpu_s``). The whole run of commit 9610f6d took 11,588 CPU s and 2484 s on 8 cores, and two more runs of the same code 12,570 CPU s and 2505 s (commit e07e23d) and 14,135 CPU s and 2805 s (commit 1b1bc12), and later runs up to 15,113 CPU s. With the extracted pump's parallel transistors merged (``doc/simulator_options.rst``), the whole run of commit 16cf1e8 took 9106 CPU s and 1794 s, with the model bench at 261 to 345 s a corner, the spur bench at 392 to 449 s, the pump bench at 92 to 99 s and the loop bench at 825 to 866 s.
   * - 35
     - ``meas`` reads an absolute edge time to about 0.1 ps at a microsecond. The bench's recheck therefore judged the settling run's 3 ps drift bound as 3.006 ps after the control section had ended the run, and the whole-loop run of ``make lock`` failed.
     - medium
     - Each phase error is measured as one trig/targ difference, and the 0.2 ps guard inside the bounds is removed.
     - The recheck of bench ``loop``, and a rerun of ``make lock`` (commit 8ecdb3b at tt, passed in all three forms, printed and recorded errors 0.005 fs apart).
   * - 36
     - The settling run's cap (320 cycles after the step) and its absolute drift bound are sized for the 200 ps step. At ss the slow mode decays with about 0.5 µs and the loop equations give 288 cycles for 200 ps, so a larger phase or frequency step settles cleanly yet meets the criterion only after the cap.
     - medium
     - The cap is the settling time that the corner's own loop equations give for the step, with margin, in place of a fixed count.
     - Bench ``loop`` at ss (cap 629 cycles, settled after 300 in the whole CI run of 9610f6d), and a settling run with a 600 ps step at ss outside CI (``make loop-step``, commit 8ecdb3b: cap 764 cycles, settled after 388, past the former cap of 320).
   * - 37
     - The divider's phase at the end of hold is whatever the free run leaves. In the model at ss, N = 31, a release 94 % of half a period off drove vctrl to 1.406 V, 44 mV under the top of the tuning window, and delayed lock by 0.4 µs. A worse phase at the N = 31 lock point (1.109 V) can rail vctrl.
     - medium
     - Open. It is to be built with the trim calibration, which is not built yet (pending ``calibration``). The model's cold start sweeps the release phase at every corner and N and must keep vctrl within 0.35 to 1.45 V, and where it does not, the phase is aligned at release (for example by restarting the divider on a reference edge).
     - To be covered by the model's cold start with the release phase swept.
   * - 38
     - The converter clock drive was in no budget. Bench ``cml`` drives the block from a sine and an ideal bias sink, and the driver's noise reaches the converter without the loop's filtering.
     - medium
     - A drive bench runs the transistor oscillator, the bias and the real loads at both frequencies and judges swing, edges and added jitter.
     - Bench ``drive``, rows ``drive_swing``, ``drive_edge`` and ``drive_jitter``.
   * - 39
     - The calibration's sensor signal is tiny. One trim step moves the balance lag by about 10 ps and the first moment of the pump current by about 180 fC·ps, which is 80 µV over a 1.5 ns window on 1.5 pF (45 µV at ff), against a comparator offset of millivolts and 0.5 mV of kT/C noise on a 20 fF hold. Every code would count 0 or all.
     - high
     - Open. It is to be built with the trim calibration, which is not built yet (pending ``calibration``). The sensor chops between the pulse window and an equal quiet window with its inputs swapped, its hold is differential with dummy switches, and each code is counted over 2048 cycles of each phase.
     - To be covered by bench ``ripple`` (row ``ripple_offset``) and by the sensor's code against the spur bench's best code.
   * - 40
     - The model's pump is fitted to the net charge against delay, which does not fix the timing of the charge within the pulse. The excursion area then comes out as Q0·d/2 > 0 at every code (d = 42 ps even at code 0), so a calibration around the model fails at every corner and its logic bench would show nothing.
     - high
     - Open. It is to be built with the trim calibration, which is not built yet (pending ``calibration``). The model's UP current already starts and stops t_inv after its edge (``doc/model.rst``), and its pump is to be fitted to the first moment of its current against code.
     - To be covered by the model bench's calibration at every corner, its code compared with the spur bench's.
   * - 41
     - The calibration's error test passes a dead sensor 41 % of the time, because random counts at codes 0 and 7 fall either side of half. It also passes a sensor that toggles every cycle and lets a reversed one stop at an end code without error.
     - medium
     - Open. It is to be built with the trim calibration, which is not built yet (pending ``calibration``). Codes 0 and 7 are counted first and their difference must exceed a margin in the known direction (it rises with the code), else ``cal_error`` is set. A loss of lock or a write of N aborts the calibration and restores the register's code.
     - To be covered by logic bench cases with a stuck, a toggling and a reversed sensor, and an abort on a write of N.
   * - 42
     - An asynchronous clock group or a false path between refo and fbclk outranks a maximum delay in the SDC, so the skew of the Gray bits would go unchecked and the report would read clean. fbclk reaches about 340 MHz (N = 16 on the top band at the fast corner), a 2.9 ns period rather than 6.25 ns.
     - medium
     - No clock group. fbclk is constrained at 2.9 ns, the Gray bits carry a ``set_max_delay -ignore_clock_latency`` of 2.9 ns, and the flow bench fails when that path is missing from its report.
     - Bench ``flow``, rows ``flow_setup`` and ``flow_hold``.
   * - 43
     - Documents disagreed with the code. ``doc/model.rst`` gave the N = 31 cold start's write as ctrl = 0x3F, which would also set ``override`` (the code writes 0x2F). ``doc/logic.rst`` released hold 1744 cycles after reset release, a figure left from an 80-cycle oscillator-start wait, and gave the logic bench's time steps as 4 and 20 ps (the code uses 10 and 40 ps).
     - low
     - Both documents are corrected from the code. Hold was released on the 2307th rising edge of refo after reset release (about 14.4 µs), which agrees with the release after about 2306 cycles in the review's runs. The count path registered for the routed block lengthens each search window by three cycles, so hold is now released about 2325 cycles (14.5 µs) after reset release. Two other figures left from the 80-cycle wait, the length of the bias and start waits and the first use of the feedback count, are corrected the same way.
     - No test reads the documents. The figures follow from the waits of ``rtl/jelra_logic.sv`` and the steps and register write of ``jelra/model/runs.py``.
   * - 44
     - The ten-cycle runs start in lock only from the divider state that the operating point happens to give. From another state of the chain the detector came up with UP on until the first feedback edge, 16 ns later, and vctrl rose 0.53 V before the switch. The counts and the sign of the correction still held, because only the difference of the two runs is judged.
     - medium
     - The pump is held during the lead-in until the divider has given two feedback edges, so the runs start in lock whatever the divider's start state.
     - Bench ``loop``, the ten-cycle runs at every corner, and a run from another divider state outside CI (commit 8ecdb3b at tt: vctrl within 2.45 mV of its preset while held, counts of 31 and the correction's sign kept). A start state that delays the first feedback edge, as in the 16 ns case, was not run, and vctrl still falls 10 to 32 mV below its preset through R1 between the release and the switch.
   * - 45
     - No bench measures the oscillator's supply pushing or the supply dependence of the clock buffer's and divider's delays. A settling run with a supply step reaches only the bias, detector and pump, because the behavioural oscillator and dividers are fitted at one supply, so it shows 10 ps where a real step would also move the oscillator's frequency.
     - medium
     - Open. It is to be built with the datasheet, which is not written yet (pending ``datasheet``). Bench ``vco`` prints the pushing (MHz/V) at the lock point at every corner and bench ``div23`` the delay against supply, the datasheet gives both, and the model takes the pushing for a supply-step case.
     - To be covered by benches ``vco`` and ``div23`` and by a model run with a supply step.

Review of the flow and drive landings
-------------------------------------

The landed main of commit 5721735 was read and run: a whole ``.ci/run`` on a clean clone with an empty HOME, alone on an 8-core machine (``jelra`` and ``jelra_pump`` SIGNOFF PASS, 9,665 CPU s, 1,878 s), and cases on scratch copies. A reader with no part in the plan worked the revised plan for the steered pump through by arithmetic (findings 51 to 54).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 46
     - The settling run stepped 17 cycles after track, while the phase error still fell 0.6 ps a cycle from a 28 ps swing after the release, so ``agreement_pct`` (12.96 % at tt) measured the run's start and not the model.
     - medium
     - The step waits for the first reference edge after lock at which the least-squares slope of the last 16 phase errors is under 0.1 ps a cycle, at most 200 cycles, and the bench fails when the error strays more than 30 ps from the offset between the release and the step (finding 54). On the steered pump the release leaves no swing.
     - Bench ``loop`` prints ``settle_pre_step_drift_ps`` and ``settle_pre_step_excursion_ps`` at every corner (``doc/loop.rst``), row ``model_agreement``.
   * - 47
     - The driver's tails follow the beta multiplier, 35.0 µA at ss −40 °C 1.71 V and 71.1 µA at ff 125 °C 1.71 V, so the swing at the pins is 372 mV a side at the cold crossing.
     - medium
     - Open, to be built with the crossing repairs: ``ib_cml`` as a voltage over res_high_po of the loads' width, the swing judged on bench ``drive`` with the real bias.
     - To be covered by a row on the single-ended swing at the pins at every corner and bench ``drive`` at both crossings.
   * - 48
     - The routed logic misses setup by 0.278 ns at ss −40 °C 1.60 V, because the flow repairs the hot slow view alone and sky130hd at 1.60 V is slower cold.
     - high
     - Open, to be built with the crossing repairs: the flow repairs three views and its bench judges the worst.
     - To be covered by rows ``flow_setup`` and ``flow_hold`` over three views.
   * - 49
     - The power margin at tt fell to 10.5 % (32.2 mW) when the converter driver's edges were sped up, and the budget still gave the driver 10 mW.
     - low
     - The budget row is rewritten and every new circuit states its current. The steered pump's idle power is printed by the pump bench (``cp_static_power_uw``).
     - Row ``power``. The datasheet's power table is not written yet (pending ``datasheet``).
   * - 50
     - The ten-cycle runs reached the switch with vctrl 8.1, 22.5 and 0.0 mV below its preset (tt, ss, ff).
     - low
     - None needed, since the correction is the difference of two runs whose decks are equal up to the switch. The figure is recorded on the steered pump.
     - Bench ``loop`` prints ``n31_plus_vctrl_switch_mv`` at every corner (``doc/loop.rst``).
   * - 51
     - In the steered pump the dump node sags while UP is steered to out and DN still sinks from it, and at DN's switch-in the pair's common node draws that sag from out, so the charge gain falls by the common node's capacitance over the dump capacitance, and with 1 pF the bandwidth falls under 1.2 MHz.
     - high
     - ``xcdump`` is 3.5 pF of MIM (3.1 pF at the low cap corner). The switch-in error is judged in periodic steady state, and the charge gain is printed against Iup.
     - Rows ``pump_dump_tracking`` and ``pump_charge_gain`` at every corner, row ``bandwidth``.
   * - 52
     - In a steering pair the current moves only when both gates have switched. With one gate on ``up`` and the other on its inverse the lag between the currents is no longer t_inv, and the balance falls about three trim steps low.
     - high
     - Each pair is driven by two two-stage paths, an inverter and a gate or an always-on pass gate and a gate, so its two gates move together. UP's paths follow the NAND and DN's have no extra inversion. t_inv is measured as the lag between the half-way points of UP's and DN's currents into out.
     - Rows ``pump_ratio`` and ``pump_trim_reach`` with t_inv so measured, row ``trim_balance_inside``.
   * - 53
     - "Best code inside the range with both neighbours at least 3 dB above it" fails on an ideal pump whenever the balance lies more than 0.41 of a step from the nearest code.
     - medium
     - The trim is judged by the signed first moment: it changes sign between codes 1 and 6, the spur at codes 0 and 7 lies at least 6 dB above the best code's, and the best code's spur is at most −60 dBc.
     - Rows ``trim_balance_inside``, ``spur_trim_authority`` and ``spur_budget`` of the spur bench at every corner.
   * - 54
     - The step test of finding 46 tests only the slope, which is zero at the undershoot of a release swing, and a 300 ps swing would leave 55 ps at tt on the step.
     - low
     - The bench fails when the excursion between release and step exceeds 30 ps. The loop bench's budget is 20 CPU minutes a corner.
     - Bench ``loop`` at every corner.

Drawn detector and pump
-----------------------

These findings came from the layout checks and from runs of the pump, detector, spur and loop benches on the extracted netlists of the drawn detector and pump. They are numbered after those of the review of the flow and drive landings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 55
     - The detector's sizes and delay MIMs were chosen on bare gates, and its drawing put 5 to 13 fF of wiring on every internal node, so the extracted t_PFD was 535 ps at tt, ``wide`` rose in lock and at ss DN never fired.
     - high
     - The reset loop, the output gates and the ``dn`` inverter are sized for the drawn wiring, and the delay MIMs are removed.
     - Benches ``pfd`` and ``pfd_divider`` at every corner on the extracted detector and pump, rows ``pfd_wide_quiet`` and ``divider_pulse``.
   * - 56
     - On the drawn pump t_inv grew from 41 to 53 ps and the static offset moved past the pump bench's lag range, so the ratio set on the schematic no longer matched 1 + 2·t_inv/t_PFD.
     - high
     - The t_inv NAND is sized for its drawn load and the sink unit is recentred on the drawn detector (1.05 µm). The steered pump's drive stages are sized for their drawn wiring, and its sink units are recentred on the drawn t_inv at tt.
     - Row ``pump_ratio`` at tt and ``pump_trim_reach`` at every corner on the extracted cells.
   * - 57
     - A slip in the order of the trim ports in the pump's subcircuit line keeps LVS clean, because the ports match by name, while every instance then wires the trim bits in reverse.
     - medium
     - The extracted netlist takes the schematic's port order, so the trim bench sees the slip in both configurations.
     - Fault ``cp_trim_port_order`` (``tests/faults``) must fail row ``pump_ratio``.
   * - 58
     - A missing contact in one unit of a trim leg leaves the leg short of a unit while every other check of the drawn pump passes.
     - medium
     - Every unit of a leg is drawn by the same lines of the layout script.
     - Fault ``layout_trim_leg_via`` in ``signoff/jelra_pump.toml`` must fail ``lvs``.
   * - 59
     - The spur bench held the pump at the start to keep the detector's power-up state off vctrl, but hold ties vctrl to vmid and so moved the lock point, and the loop's slow mode (about 59 reference cycles) outlasted the run.
     - medium
     - The detector starts idle by initial conditions on its latch nets, vctrl keeps its preset, and an 88-cycle lead-in precedes the two measured blocks.
     - Bench ``spur`` fails unless two successive blocks agree within 2 % in ripple and 2 ps in phase.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 60
     - At ss, 1.71 V and −40 to 27 °C the standard devices of ``jelra_ckbuf`` sat in weak inversion at their trip points, so the chain miscounted or stopped.
     - high
     - lvt NMOS, wider first stages, 19 kΩ bias strips.
     - Row ``chain_divides``, ``make crossings-chain``.
   * - 61
     - Drift of the open-loop spur runs hides the best code's spur; a held band loses lock over temperature; off bank switches exceed 1.8 V gate to drain.
     - medium
     - None; stated in the README and ``doc/logic.rst``, ``doc/vco.rst``.
     - None run.
