Phase-frequency detector
========================

``jelra_pfd`` buffers the reference and the divided clock, compares their rising edges in a nine-NAND tri-state detector, and drives the pump's UP and DN inputs. It also gives the logic a squared copy of the reference (``refo``) and the flag ``wide``, which is high for one reference cycle after a cycle in which UP or DN lasted longer than a threshold between t_PFD + 240 and t_PFD + 460 ps.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground
   * - ``ref``
     - input
     - 160 MHz reference, through its source impedance
   * - ``fb``
     - input
     - divided clock from the last ``jelra_div23``
   * - ``refo``
     - output
     - full-swing copy of the reference for the logic
   * - ``up``, ``dn``
     - output
     - detector outputs, active high, to ``jelra_cp``
   * - ``wide``
     - output
     - high for one cycle after a long UP or DN pulse, changes on the falling edge of ``refo``

Circuit
-------

Each input passes through three inverters. The reference chain branches after its second inverter into the two-stage ``refo`` driver and into a local clock for the ``wide`` register, and the feedback chain carries dummy inverters of the same sizes at the same node, so both paths to the detector see the same load. The first inverter of each chain is small (0.5 µm NMOS, 1 µm PMOS) to keep the load on the 50 Ω source low.

The detector is the classic nine-NAND circuit: on each side an input gate, a two-gate latch and a three-input output gate, and a four-input reset gate shared by both sides. It acts on falling inputs, so it takes the inverted buffer outputs ``refb`` and ``fbb``. Output inverters give active-high ``up`` and ``dn``. The ``dn`` inverter (4 µm and 8 µm) drives the 22 µm of sink switch gate in the pump directly, together with about 44 fF of the pump's wiring, which is about twice the load of ``up`` (the pump's UP NAND and 21 fF of wiring). The up inverter is 3 µm and 6 µm. The dn side's output gate is wider to match, with 2.5 µm series NMOS and a 4 µm reset PMOS against 2.1 µm and 3 µm on the up side, so UP and DN rise together after their inputs and end together on reset. The input gates' PMOS on ``refb`` and ``fbb`` (2 µm) and the series NMOS of the output gates are sized so that the latch sets well within the divider's short feedback pulse (see Feedback pulse from the divider).

Reset delay
-----------

The reset gate output passes through four inverters before it reaches the latches and output gates. The first two are 0.75 µm and 1.5 µm, the third is 1 µm and 2 µm, and the last (2 µm and 4 µm) drives the four reset inputs and their wiring. No MIM load is used, because the wiring of the drawn cell gives the delay. The delay sets the overlap pulse that both UP and DN give with aligned inputs, t_PFD, near 300 ps at tt (see Detector wiring), which keeps both pump switches fully on for every phase error and so removes the dead zone.

Wide flag
---------

A NAND of the inverted outputs gives a pulse that lasts as long as the longer of UP and DN. Six minimum inverters, loaded by their own wiring, delay that pulse, and a NAND of the pulse and its delayed copy goes low only if the pulse outlasts the delay. That sets a NAND latch (``flag``). A master-slave register of transmission gates samples ``flag`` on the falling edge of the reference, half a cycle after the detector edges, and holds ``wide`` for one full cycle. A clear pulse, made from the local clock two stages after the sampling edge and three stages long, resets the latch after the register has taken it.

The flag sets only when ``longb`` stays low long enough for the latch to flip, about 200 ps at tt, so the threshold on the pulse width is the chain delay plus that time. In a scratch run at tt on the extracted layout, with the reset stages at an earlier sizing (t_PFD = 305 ps) and the present threshold chain, ``fb`` late by 80 and 200 ps left the flag clear, 300 ps late pulled ``longb`` only to 0.79 V, and 500 ps late set the flag every cycle. The threshold is therefore between t_PFD + 240 and t_PFD + 460 ps of pulse width, above the t_PFD + 200 ps first aimed at. This has not been repeated with the final reset stages, whose chain delay is 374 ps at tt against 337 ps of pulse in lock.

The whole CI run of commit 0fffc39 ran bench ``pfd``, then still a single deck with the divider, on the extracted detector and pump at every corner: t_PFD = 298.3, 385.4 and 231.8 ps at tt, ss and ff, ``wide_on_wide`` = 1 and ``wide_on_clean`` = 0 at each, ``divider_pulse_ok`` = 1 at each, and ``refo`` 265.4, 351.2 and 204.8 ps after ``ref``.

Feedback pulse from the divider
-------------------------------

The divider gives ``fb`` as a pulse of two oscillator cycles, about 310 to 350 ps wide at the detector pin, while t_PFD reaches 384 ps at ss on the extracted layout. The feedback input then returns low before the reset ends. In the nine-NAND detector this is harmless: the DN input gate stays high while ``dnb`` is low, whatever ``fbb`` does, and it returns low only when the reset releases ``dnb`` with ``fbb`` already high, so the short input can neither end DN early nor set it a second time. The pulse is therefore kept as the divider gives it, and the ``pfd_divider`` bench shows the behaviour at each corner.

This holds only once ``dnb`` is low. From the rising edge of ``fb``, the buffer, the DN input gate and the DN output gate must pull ``dnb`` low before the end of the pulse returns ``fbb`` high, or the input gate lets ``da`` fall again while ``dnb`` is still on its way down. ``dnb`` then falls slowly and DN rises late and short. The ``da`` and ``dnb`` stages must therefore together take well under the pulse width at every corner, and the input gate PMOS (2 µm) and the output gate NMOS (2.5 µm, 2.1 µm on the up side) are sized for that with the drawn wiring. With the final sizes the two stages take 197 ps at tt and 257 ps at ss (extracted layout, scratch runs).

Testbenches
-----------

Two decks test the extracted detector, and signoff runs them side by side. In both, every copy of ``jelra_pfd`` is loaded by the extracted ``jelra_cp`` at code 4 with a 25 µA source on ``ib`` and a 5 pF MIM capacitor on ``out``, and every source-driven input takes a 160 MHz pulse source with 50 ps edges behind 50 Ω and 100 fF.

``pfd`` (``benches/pfd.sp``) drives three copies from these sources, with ``fb`` aligned in the first, 80 ps late in the second and 500 ps late in the third. ``t_pfd_ps`` is the overlap of UP and DN on the third edge with aligned inputs, found as the first pulse after 13 ns because the drawn detector powers up with UP high. ``wide_on_wide`` is 1 if ``wide`` stays high from 12.5 to 18 ns with the 500 ps error, and ``wide_on_clean`` is 1 if ``wide`` is high at any time in that window with the 80 ps error. The window starts after the second sampling edge, which clears the flag that the drawn detector sets at power-up, and it spans the third sampling edge (the falling reference at 16.6 ns), so ``wide_on_wide`` holds only if ``wide`` stays asserted across a new sample. The run ends at 18 ns. ``refo_delay_ps`` runs from ``ref`` to ``refo`` at half the supply. The deck gates the rows ``pfd_wide_fires`` and ``pfd_wide_quiet``, and since it holds no schematic part, signoff judges them on the extracted netlists alone.

``pfd_divider`` (``benches/pfd_divider.sp``) takes ``fb`` for one copy from a whole ``jelra_divider`` (``blocks/jelra_divider.spice``) at N = 31, clocked at 4.96 GHz by a trapezoid source with 25 ps edges behind 50 Ω and 10 fF, so the pulse has the shape and the drive of the divider's output stage. A first run of 7 ns finds the divider's second ``fb`` edge (``fbpin``, 5.3 to 5.6 ns) and the first reference edge (``refpin``), and the reference source is then delayed so that its edges cross half the supply together with ``fb`` at the detector pins. The 20 ns run that follows gives the figures. ``fb_pulse_ps`` is the width of ``fb`` at half the supply at the detector pin in the second aligned cycle, and ``fb_ends_first`` is 1 when ``fb`` falls there before both UP and DN do. From 1 ns after the first aligned edge to the end of the run, ``ref_edges``, ``up_pulses`` and ``dn_pulses`` count the rising edges of the reference, UP and DN, and ``up_width_ps`` and ``dn_width_ps`` are the mean widths of the UP and DN pulses. That window holds the second and third aligned cycles (reference edges near 11.7 and 17.9 ns), and the last pulse ends more than 1 ns before the run does at every corner. ``divider_pulse_ok`` is 1 when UP and DN each give exactly one pulse for every reference edge (at least two), each mean width stays under t_PFD + 100 ps, so every pulse is ended by the reset, and the ``fb`` pulse was measured. The counting lines are tested against hand-made waveforms in ``tests/test_pfd_bench.py``. The deck gates the row ``divider_pulse``, which is judged on the schematic of ``jelra_div23`` because that cell has no layout. A second copy of the divider, with a clock source and a reference of its own, drives its ``fb`` with 60 fF more, 90 fF with its own route estimate, which is three times that estimate. Every figure of the divider's pulse is printed for each copy, with the suffix ``_d`` for the product's load and ``_l`` for the loaded copy, and ``fb_peak_v`` is the peak of ``fb`` at the detector pin during the pulse of the second aligned cycle. ``divider_pulse_ok`` repeats ``divider_pulse_ok_d`` for the row ``divider_pulse``, and ``divider_pulse_ok_l`` gates the row ``divider_pulse_loaded``.

The t_PFD of that limit comes from a second copy in ``pfd_divider``, driven by aligned sources like the first copy of ``pfd`` and measured in the same way. The overlap of the divider-fed copy is not used, because the slower edge of the divider's pulse makes it a few picoseconds longer (298.2 against 295.2 ps at tt in the scratch runs under Detector wiring), which would loosen the limit.

Until the split, a single deck held all four copies and the divider, so every copy was stepped at the pace of the 4.96 GHz clock and through the 14 ns placement run as well. That deck took 750 to 780 CPU seconds a corner, or 1000 to 1260 s of wall time inside a full sign-off run. In the split, ``pfd`` needs 5354 time points at tt against 6931 for the final run of the single deck. The two decks give the same figures within 0.06 ps for 20 to 25 % less CPU, and each finishes in well under half the wall time of the single deck. Both keep the settings of the single deck (trapezoidal integration, 1 ps print step, 5 ps step cap), so no simulator option was changed.

.. list-table:: Split decks against the single deck, extracted detector and pump
   :header-rows: 1

   * - Figure
     - Deck
     - tt
     - ss
     - ff
   * - t_pfd_ps
     - pfd
     - 298.26 / 298.25
     - 385.43 / 385.43
     - 231.77 / 231.76
   * - t_pfd_ps
     - pfd_divider
     - 298.25 / 298.25
     - 385.43 / 385.43
     - 231.76 / 231.76
   * - wide_on_wide
     - pfd
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - wide_on_clean
     - pfd
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - refo_delay_ps
     - pfd
     - 265.35 / 265.36
     - 351.19 / 351.20
     - 204.90 / 204.84
   * - fb_pulse_ps
     - pfd_divider
     - 330.23 / 330.23
     - 306.54 / 306.54
     - 348.84 / 348.84
   * - fb_ends_first
     - pfd_divider
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - ref_edges
     - pfd_divider
     - 3 / 3
     - 3 / 3
     - 3 / 3
   * - up_pulses
     - pfd_divider
     - 3 / 3
     - 3 / 3
     - 3 / 3
   * - dn_pulses
     - pfd_divider
     - 3 / 3
     - 3 / 3
     - 3 / 3
   * - up_width_ps
     - pfd_divider
     - 327.42 / 327.42
     - 420.03 / 420.03
     - 257.42 / 257.42
   * - dn_width_ps
     - pfd_divider
     - 307.42 / 307.42
     - 403.23 / 403.23
     - 237.42 / 237.42
   * - divider_pulse_ok
     - pfd_divider
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - CPU (s)
     - pfd + pfd_divider
     - 260 + 322 / 777
     - 277 + 326 / 751
     - 270 + 312 / 766

Each cell gives the figure of the split deck before the slash and that of the single deck after it. All six runs of the split decks and the three of the single deck used ``signoff sim signoff/jelra.toml BENCH --corner C`` on the tree of commit 4890a73, the single deck as committed there. The single deck gave exactly the figures of the CI run of commit 17d3eb1. CPU is the user time of each ``signoff sim`` command, summed over both split decks. The machine ran 3 to 9 other ngspice processes at the same time, so the wall times (4.4 to 4.6 minutes for ``pfd``, 5.2 to 5.5 minutes for ``pfd_divider`` and 12.5 to 13.0 minutes for the single deck) are only a rough guide.

Both decks were later shortened. ``pfd`` ended at 26 ns with the ``wide`` window from 12.5 to 26 ns, and ``pfd_divider`` ran 14 ns to place the reference and 26 ns for the figures, so it counted three aligned cycles. The first aligned cycle lies near 5.4 ns, which leaves no room to shorten the placement run further. The table compares the runs of the present decks (``signoff sim`` on the tree of commit ca9851a, detector and pump extracted, divider schematic) with the CI run of commit 4eba7cd, which used the former decks on the same cells.

.. list-table:: Present decks against the former ones, extracted detector and pump
   :header-rows: 1

   * - Figure
     - Deck
     - tt
     - ss
     - ff
   * - ``wide_on_wide``, ``wide_on_clean``
     - pfd
     - 1, 0 as before
     - 1, 0 as before
     - 1, 0 as before
   * - least ``wide`` with the 500 ps error (V)
     - pfd
     - 1.7956 as before
     - 1.7054 as before
     - 1.8858 as before
   * - t_pfd_ps, ``refo_delay_ps``
     - pfd
     - 296.66, 265.35 as before
     - 383.94, 351.19 as before
     - 230.85, 204.90 as before
   * - ``divider_pulse_ok``, ``divider_pulse_ok_l``
     - pfd_divider
     - 1, 1 as before
     - 1, 1 as before
     - 1, 1 as before
   * - ``ref_edges``, ``up_pulses``, ``dn_pulses``, each copy
     - pfd_divider
     - 2 (3 before)
     - 2 (3 before)
     - 2 (3 before)
   * - ``up_width_ps_d``
     - pfd_divider
     - 337.42 as before
     - 433.23 as before
     - 265.92 (266.09)
   * - other pulse figures
     - pfd_divider
     - as before
     - as before
     - as before
   * - CPU, former deck (s)
     - pfd
     - 127.1
     -
     -
   * - CPU, present deck (s)
     - pfd
     - 93.3
     - 91.4
     - 98.8
   * - CPU, former deck (s)
     - pfd_divider
     - 353.6
     -
     -
   * - CPU, present deck (s)
     - pfd_divider
     - 245.3
     - 239.1
     - 262.9

CPU is the user time of the ``signoff sim`` command. The former decks were run at tt on the same tree with the files of commit 0079a4a, because deck benches print no CPU figure and the CI logs hold none. The two ``pfd`` runs at tt ran side by side, and the two ``pfd_divider`` runs at tt about ten minutes apart. From these two runs, about 18 s of a ``pfd`` run does not scale with its length (model load and operating point), so a run 31 % shorter saves 27 % of the CPU. The machine ran 6 to 12 other ngspice processes, and the same deck can take up to about 30 % more CPU in a busier hour, so only runs made side by side compare closely. At tt the smallest ``wide`` with the 500 ps error now falls at the third sampling edge (16.7 ns) instead of the fourth (22.9 ns), at the same level.

Results
-------

The figures in this section were taken on the schematic at the earlier sizes, before the detector was drawn and resized for its wiring, and have not been rerun. They come from ``signoff sim signoff/jelra.toml pfd`` at each corner on the transistor netlists of ``jelra_pfd``, ``jelra_cp`` and ``jelra_div23``, when ``benches/pfd.sp`` still held all four copies. The figures are defined under Testbenches, and the extracted figures are there and under Detector wiring.

.. list-table:: Detector bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - t_pfd_ps
     - 308.5
     - 429.8
     - 238.2
   * - wide_on_wide
     - 1
     - 1
     - 1
   * - wide_on_clean
     - 0
     - 0
     - 0
   * - refo_delay_ps
     - 212.6
     - 276.6
     - 166.2
   * - fb_pulse_ps
     - 330.5
     - 306.9
     - 349.1
   * - fb_ends_first
     - 1
     - 1
     - 1
   * - ref_edges, up_pulses, dn_pulses
     - 3, 3, 3
     - 3, 3, 3
     - 3, 3, 3
   * - up_width_ps, dn_width_ps
     - 328.4, 322.4
     - 452.2, 443.2
     - 249.9, 247.4
   * - divider_pulse_ok
     - 1
     - 1
     - 1

The divider's pulse ends before UP and DN at every corner, by 357 ps at tt, 616 ps at ss and 189 ps at ff, and UP and DN give one pulse a cycle, 9 to 22 ps longer than t_PFD. That deck took about 5 CPU minutes a corner on the schematic (``time`` of the ``signoff sim`` command, 4.8 to 5.0 minutes at tt and ss), against 75 s before the fourth copy was added. The supply power of the detector and the pump together, 391 µW at tt, is measured by the pump bench (see the ratioed pump note).

With the loaded copy (bench ``pfd_divider`` at each corner, detector and pump extracted, scratch runs of the tree
after commit 7d2bca5 with the copy added, and the whole CI run of commit 797c630, which printed the same) the
divider's pulse at the detector pin reads:

.. list-table:: Divider pulse at the detector pin, own load and 90 fF
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``fb_peak_v``, own load and 90 fF (V)
     - 1.858, 1.788
     - 1.759, 1.598
     - 1.949, 1.912
   * - ``fb_pulse_ps``, own load and 90 fF
     - 330.2, 314.2
     - 306.6, 282.9
     - 348.9, 336.3
   * - UP and DN pulses for three reference edges, 90 fF
     - 3, 3
     - 3, 3
     - 3, 3
   * - ``up_width_ps``, ``dn_width_ps``, 90 fF
     - 349.9, 302.4
     - 453.2, 388.2
     - 271.6, 236.6
   * - ``divider_pulse_ok_d``, ``divider_pulse_ok_l``
     - 1, 1
     - 1, 1
     - 1, 1

At ss the extra 60 fF lowers the peak by 0.16 V to 0.93 of the supply and narrows the pulse by 24 ps, and the
detector still takes every pulse. The counting lines run once for each copy, and ``tests/test_pfd_bench.py`` gives
each copy its own hand-made waveforms.

Detector wiring
---------------

The detector is drawn as one row (``layout/jelra_pfd.py``), 109.5 µm by 19.3 µm (2112 µm²), with 322 fF of extracted wiring capacitance in all, from the drawn checks (``signoff run signoff/jelra_pump.toml --only drc,lvs,pex``), which pass DRC and LVS. Extraction puts 3 to 13 fF of wiring on every internal node, about as much as the gate loads that the first sizes were chosen for, and about 44 fF on the pump's dn net against 21 fF on its up net. The sizes above were set on the extracted netlists of both ``jelra_pfd`` and ``jelra_cp``.

Scratch runs use the bench's stage (detector, pump at code 4, 25 µA, 5 pF) in two copies, one fed by 50 ps pulse sources behind 50 Ω and 100 fF with aligned edges, the other with the reference source of the pump bench and the divider's pulse shape taken from a pump bench run at tt. Delays run from each input pin to its output at half the supply. They are estimates from the extracted layout, outside signoff.

.. list-table:: Extracted detector, scratch runs
   :header-rows: 1

   * - Figure
     - first sizes, tt
     - final, tt
     - final, ss
   * - t_PFD, aligned pulses (ps)
     - 535.7
     - 295.2
     - 383.6
   * - ref to up, fb to dn, aligned pulses (ps)
     - 610.5, 631.9
     - 466.7, 471.1
     - 609.2, 611.3
   * - ref to up, fb to dn, divider pulse (ps)
     - 609.9, 647.7
     - 466.7, 485.3
     - 609.4, 628.4
   * - t_PFD, divider pulse (ps)
     - 532.6
     - 298.2
     - 387.8

The 14 ps by which DN trails UP with the divider's pulse, against 4 ps with equal pulses, comes from the slower rising edge of the divider's pulse (82 ps, 10 to 90%) in the feedback buffer. ff was not run with the final sizes.

The pump bench (``signoff sim signoff/jelra.toml pump --corner tt``) on both extracted cells, at the intermediate sizes (commit "wide-threshold MIMs dropped"), gave t_pfd_ps = 288.71, t_inv_ps = 48.52, ratio 1.3362 against a target of 1.3361 (ratio_error_steps = 0.001, trim_code = 4), static_offset_ps = 32.87, in 785 CPU seconds. At ss the same sizes lost the race described under Feedback pulse from the divider (DN 139 ps behind UP and 193 ps wide in a scratch run), which led to the final sizes.

The same bench with the final sizes gave t_pfd_ps = 308.36, t_inv_ps = 47.94, a target of 1.311 against the ratio of 1.3362 at code 4 (ratio_error_steps = 0.754, so the row pump_ratio is missed at tt), trim_code = 3 with trim_error_steps = −0.252, and static_offset_ps = 36.28. Code 4 meets the target when t_PFD is near 285 ps with this t_inv, so the reset delay must come down by about 20 ps to bring code 4 back onto it. ss and ff have not been run on the bench.

The detector bench at tt with the intermediate sizes gave wide_on_wide = 1, 3 reference edges with 3 UP and 3 DN pulses of 302 and 287 ps from the divider, and refo_delay_ps = 265.6, in 906 CPU seconds. Its t_pfd_ps (−5965.6), wide_on_clean (1) and so divider_pulse_ok (0) were wrong because the operating point of that deck starts every copy with UP high and the flag set. The bench counts the overlap from the third rising edge of UP and looks at ``wide`` from 11 ns, and with the drawn wiring the flag from power-up is cleared only at 11.3 ns at tt.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first reset delay, with 3.2 µm MIM loads, gave UP pulses of about 800 ps.
     - Minimum inverters with slow input edges into those loads took about 180 ps a stage, three times the estimate.
     - 1.2 µm loads, which give t_PFD = 308.5 ps.
   * - With the 500 ps error ``wide`` stayed low.
     - The threshold delay, with 4 µm MIM loads, was longer than the 800 ps pulse.
     - 1.8 µm loads.
   * - The bench stopped with "Timestep too small" at the second reference edge.
     - With the time step capped at 2 ps, ngspice failed to step across a source breakpoint.
     - A 1 ps print step with a 5 ps cap, in this bench and the pump bench.
   * - The first run of the divider-fed copy gave ``divider_pulse_ok`` = 0 at tt, with a DN width of 659 ps, and the first fix gave 4 reference edges against 3 UP and DN pulses at ss.
     - The counting window began before the first aligned edge, so it took in the long DN pulse set by the divider's start-up edge, and then a reference that was already high at the start of the window counted as an edge.
     - The window begins 1 ns after the first aligned edge, and an edge counts only when both of its samples lie inside the window.
   * - ``wide_on_wide`` and ``wide_on_clean`` came out as waveforms, not figures.
     - The threshold was taken from ``v(vdd)``, a vector, so each comparison gave a vector.
     - The threshold is now the mean of ``v(vdd)`` over the run, a single number.
   * - With the drawn wiring, t_PFD was 535.5 ps at tt (detector bench), ``wide`` rose in lock with the feedback 80 ps late, and at ss the bench stopped on wrong UP and DN pulse counts.
     - Extraction adds 3 to 13 fF on every internal node, as much as the gate loads, and the reset delay still had its 1.2 µm MIMs.
     - Reset MIMs and threshold MIMs dropped, the reset delay and resetd driver upsized (0.75/1.5, 0.75/1.5, 1/2 and 2/4 µm), the reset PMOS of the output gates upsized (3 and 4 µm).
   * - In a pump bench run on an earlier drawing of both cells, DN rose 143 ps later after ``fb`` than UP after ``ref``, and at ss with the resized detector 139 ps later and only 193 ps wide.
     - The divider's pulse (345 ps) ended before ``dnb`` had fallen, so the DN input gate released ``da`` during the latch's transition.
     - Input gate PMOS at 2 µm and output gate NMOS at 2.1 µm (up) and 2.5 µm (dn), the dn inverter at 4 and 8 µm for its larger load. DN now trails UP by 4 ps with equal pulses.
   * - With the pump's extraction in its merged form, the spur bench at ss failed its drift bound (up to −1.77 fC a cycle, against −0.58 fC on Magic's netlist), and the pump bench's hold leakage (11.80 against 12.64 nA) and its offsets in the first cycles read differently, while every figure at tt was unchanged.
     - With static inputs the detector's latches have several DC solutions. At ss the operating point of Magic's netlist started with UP asserted and that of the merged one with ``wide`` set, so every transient began from a state that the netlist's form picked.
     - Every transient with the detector starts it idle through ``.ic`` on seven latch nodes (``jelra.spice.DETECTOR_IDLE``, the state that tt finds). Then the two netlists give the same pump and spur figures at ss, and the spur bench waits 24 free cycles, because from the idle start 10 left too much drift (``doc/ratioed_pump.rst``). The deck benches ``pfd`` and ``pfd_divider`` measure only after their first reference cycles and keep their operating point.
