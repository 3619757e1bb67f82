Divider
=======

The feedback divider is a chain of four ``jelra_div23`` cells, the modular 2/3 prescaler of Vaucher, built in true single-phase clock (TSPC) logic. The parent ``jelra_divider`` (``blocks/jelra_divider.spice``) divides its input ``ck`` by N = 16 + 8·p3 + 4·p2 + 2·p1 + p0, so N = 30 is p = 1110 and N = 31 is p = 1111. It is not a listed cell, and it does not include the leaf netlist, which every deck includes itself.

.. list-table:: Ports of jelra_div23
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground
   * - ``ck``
     - input
     - cell clock, from ``jelra_ckbuf`` for the first cell and from ``cko`` of the cell before for the others
   * - ``cko``
     - output
     - the cell's own state ``q``, buffered, clocks the next cell
   * - ``modin``
     - input
     - modulus request from ``modout`` of the next cell, tied high at the last cell
   * - ``modout``
     - output
     - modulus request to the cell before, high for one ``ck`` cycle in each division cycle
   * - ``p``
     - input
     - static, high to divide by 3 once in each division cycle

.. list-table:: Ports of jelra_divider
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground
   * - ``ck``
     - input
     - oscillator clock from ``jelra_ckbuf``
   * - ``p0`` to ``p3``
     - input
     - division code, static
   * - ``fb``
     - output
     - one rising edge every N input cycles, to the detector
   * - ``fbclk``
     - output
     - buffered output of the last cell, the counter clock of the logic

Cell
----

Each cell holds two positive-edge TSPC flip-flops. The toggle flip-flop stores ``q``, and its first stage computes ``ta`` = NAND(``q``, ``sb``), so ``q`` toggles on every rising ``ck`` edge while ``sb`` is high. The swallow gate makes ``sb`` = NAND(``modout``, ``p``). When ``modout`` and ``p`` are both high, ``q`` stays high for a second cycle and the cell divides by 3 in that output cycle.

The first stage of the toggle flip-flop has two pull-up paths. The clocked one (``ck`` and ``q`` in series) charges ``ta`` in the low phase as in any TSPC stage. The swallow device ``xtp3`` (gate ``sb``) goes straight to ``vdd``, without the clock device. ``modout`` rises one clock-to-output delay after the edge that starts the swallowed cycle, and ``ta`` can then be pulled high during the high phase already, so the swallow has the whole input cycle to take effect instead of the low half. If ``ta`` rises during a high phase, ``tb`` discharges and ``q`` goes or stays high, which is what the swallowed cycle needs.

The modulus flip-flop samples ``ma`` = NOT ``q`` in its first stage, and its evaluation stack (``ma``, ``modin``, ``ck`` in series) discharges ``mb`` at a rising edge only if the request ``modin`` is high. ``modout`` therefore goes high for exactly one ``ck`` cycle when ``q`` was low in the cycle before and ``modin`` is high at the edge. ``modin`` drives an NMOS of the stack directly, with no inverter and no setup into a dynamic node, so it must only be high when ``ck`` rises. ``ma`` sits next to ``mb``, because it is low in the precharge that follows a request and ``mb`` then shares no charge with the stack.

``cko`` has the polarity of ``q``, so the next cell switches on the rising edge of ``q``. The request from the next cell then starts one clock-to-output delay, two inverters and the next cell's clock-to-output delay after a rising ``q``, and it is needed at the edge two input cycles after that rising ``q``.

.. list-table:: Timing budget of the first cell, in input cycles
   :header-rows: 1

   * - Path
     - Stages
     - Time allowed
   * - toggle: edge, ``q``, ``ta`` through two PMOS in series
     - 3
     - one cycle, of which the ``ta`` charge has the low half
   * - swallow: edge, ``mb``, ``modout``, ``sb``, ``ta`` through ``xtp3``
     - 4
     - one cycle
   * - request: edge, ``q``, ``cko`` (two inverters), second cell ``mb`` and ``modout``, route
     - 6
     - two cycles

Chain and feedback
------------------

The first cell runs at the oscillator frequency and the fourth has ``modin`` tied to ``vdd``. ``fb`` is taken from ``modulus2``, the request of the second cell, through an inverter pair. That pulse lasts two input cycles (about 400 ps at 4.96 GHz, 307 to 330 ps at the detector pin), while ``modulus1`` lasts one and would be narrowed by the detector's input buffer. Its rising edge is set by ``cko`` of the first cell. The wire estimate ``cwfb`` (30 fF) stands for about 150 µm of route to the detector.

``fbclk`` is ``clock4``, the output of the last cell, through an inverter pair (1/0.5 µm, then 3/1.5 µm). It has the period of ``fb`` and stays high for over 4 ns, so it can clock the logic's edge counter, whose kit flops need 375 ps of clock high at the slow library. The wire estimate ``cwfbclk`` (20 fF) stands for about 100 µm of route to the logic.

Sizes
-----

All devices are at the minimum length of 0.15 µm. NMOS on the clocked evaluation and output paths are nfet_01v8_lvt. Every PMOS is pfet_01v8, because pfet_01v8_lvt is not allowed below 0.35 µm and is slower there than the standard device at 0.15 µm. The four cells are identical, so the later cells carry the sizes that the first cell needs. The chain takes 1.55 mW at tt, well under the 4 mW budget, so a second, smaller cell was not drawn.

.. list-table:: Device sizes in jelra_div23 (w in µm)
   :header-rows: 1

   * - Stage
     - Devices
     - Reason
   * - toggle first stage
     - PMOS 3 (``ck``), 3 (``q``), 2 (``sb``, unclocked), NMOS lvt 2 and 2
     - two PMOS in series charge ``ta`` in half a cycle
   * - toggle evaluation
     - PMOS 3, NMOS lvt 3 and 3
     - full precharge of ``tb`` in the low phase, fast discharge in the high phase
   * - toggle output
     - PMOS 4, NMOS lvt 2.5 and 2.5
     - drives ``q`` into three gates
   * - swallow gate
     - PMOS 1 and 1, NMOS lvt 1.5 and 1.5
     - falls within the cycle after ``modout`` rises
   * - modulus first stage
     - PMOS 2 and 2, NMOS lvt 1
     - ``ma`` follows NOT ``q`` in the low phase
   * - modulus evaluation
     - PMOS 3, NMOS lvt 2.5, 2.5 and 2.5
     - full precharge of ``mb`` in a short low phase
   * - modulus output
     - PMOS 2, NMOS lvt 2 and 2
     - ends the request within the half cycle after the swallowed edge
   * - output buffer
     - 2.5/1.25 then 7/3.5
     - passes a one-cycle ``q`` pulse into the next cell's clock load
   * - ``fb`` buffer (parent)
     - 2/1 then 6/3
     - small load on ``modulus2``, drives 30 fF of route and the detector buffer

Bench
-----

The command bench ``div23`` (``jelra/benches/div23.py``) runs the schematic of ``jelra_div23`` from ``$SIGNOFF_NETLIST`` and includes ``blocks/jelra_divider.spice``. The input clock comes from a trapezoid source with 25 ps edges behind 50 Ω and 10 fF of route, one source resistor for each circuit under test.

``f_max_ghz`` comes from two cells of the chain, the second loading the first and driving a third as its own load. The request of the first cell comes from the second cell, whose ``modin`` is high, so the pair divides by 4 with p0 low and by 5 with p0 high, and both are simulated together. A coarse sweep (3.0, 4.0, 5.0, 5.5, 5.8, 6.0, 6.5, 7.0 and 8.0 GHz) is followed by a search on the 0.1 GHz grid between the last pass and the next coarse point. Each round of the search simulates, in one deck, the points at the thirds of those still open, at most two, and a pass below a failure closes the points beyond them. Like the coarse sweep, the search assumes that the pair does not pass again above a failure within one coarse step. It then gives the same ``f_max_ghz`` as a run of every grid point, from at most five points in three decks instead of up to nine in one. A point passes when three output periods after the first six input cycles hold exactly 4 and 5 input edges, and ``f_max_ghz`` is the highest point below the first failure. Each point runs for 30 input cycles with a print step of a fortieth of a cycle.

``n30_ok`` and ``n31_ok`` come from two whole dividers at 4.96 GHz with p = 1110 and 1111, each ``fb`` loaded by a 1/0.5 µm inverter as the detector's input buffer and each ``fbclk`` by 5 fF. The run lasts 6.3 periods of N = 31, and a figure is 1 when the last four ``fb`` periods each hold exactly 30 or 31 input edges. ``power_mw`` is the supply power of the divider with p = 1110 at 4.8 GHz, simulated alone in a deck of its own and averaged over one ``fb`` period after the first, and ``fb_rise_ps`` is the mean 10% to 90% rise time of ``fb`` at 4.96 GHz. ``fbclk_high_ns`` is the shortest time at or above half the supply of any complete ``fbclk`` pulse at N = 30 or 31, after the first ``fb`` edge. ``cpu_s`` is the ngspice CPU time of the bench. The edge counts and ``fbclk`` pulses of each run are written to ``div23.txt`` in the run folder.

Edges are counted at half the supply with hysteresis, so a pulse must pass both 20% and 80% of the supply to count.

Results
-------

The table gives the figures of ``signoff sim signoff/jelra.toml div23 --corner CORNER`` at the three corners of the signoff configuration, on the tree of commit ca9851a. All of them come from the schematic (transistor netlist).

.. list-table:: div23 bench, schematic
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - ``f_max_ghz``
     - ≥ 5.78
     - 8.0 (top of the sweep)
     - 6.0
     - 8.0 (top of the sweep)
   * - ``n30_ok``
     - 1
     - 1
     - 1
     - 1
   * - ``n31_ok``
     - 1
     - 1
     - 1
     - 1
   * - ``power_mw``
     - budget 4
     - 1.549
     - 1.431
     - 1.674
   * - ``fb_rise_ps``
     -
     - 78.0
     - 95.9
     - 64.1
   * - ``fbclk_high_ns``
     - > 1.6
     - 4.404
     - 4.390
     - 4.416
   * - ``cpu_s``
     -
     - 154.1
     - 150.1
     - 138.9

At ss the pair divides correctly up to 6.0 GHz and fails from 6.1 GHz. In runs outside signoff with the same source, the divide-by-4 mode was the first to fail near 6.0 GHz while divide-by-5 still held, so the toggle loop now sets the limit and the modulus path has margin. At tt and ff every point of the sweep passes, up to 8.0 GHz. The bench takes about 2.5 CPU minutes a corner with 10 to 12 other ngspice processes on the machine. Mismatch, supply noise, jitter and layout have not been simulated.

Run length
----------

The bench used to run 49 input cycles at each sweep point (10 settling cycles and six counted periods), every fine point in one deck, and a chain run of 10.3 periods of N = 31 with the last eight judged, followed in the same deck by the power run with both dividers. Before the runs were shortened, the records of the CI run of commit 4eba7cd were cut to the new lengths and judged with the new counts. Every sweep point of that run gave the same verdict at every corner, with and without the fault ``divider_swallow_clocked``, and the cut chain records gave the same ``n30_ok``, ``n31_ok``, ``fbclk_high_ns`` and ``fb_rise_ps``. A failing point miscounts from its first periods (5, 4, 5, 4 in the divide-by-5 mode at 7.7 GHz with the fault at tt), so three counted periods are enough to catch it. The power run holds only the divider at N = 30, because the copy at N = 31 shares no node with it except the ideal sources.

.. list-table:: CPU of the div23 bench (``cpu_s``, s), schematic
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - former bench, CI run of commit 4eba7cd, 8 cores busy
     - 181.0
     - 232.8
     - 206.2
   * - former bench, tree of commit ca9851a with the former ``div23.py``, 10 to 12 other ngspice processes
     - 231.9
     -
     -
   * - present bench, commit ca9851a, 10 to 12 other ngspice processes
     - 154.1
     - 150.1
     - 138.9
   * - former bench with ``divider_swallow_clocked``, CI run of commit 4eba7cd
     - 452.4
     - 344.7
     - 343.2
   * - present bench, ``divider_swallow_clocked`` applied to commit ca9851a
     - 183.7
     - 162.5
     - 167.2

Every figure of the present bench at tt, ss and ff equals that of the CI run. With the fault, ``f_max_ghz`` is 7.60, 5.70 and 8.00 at tt, ss and ff as before, so row ``divider_speed`` still fails at ss, and ``fb_rise_ps`` at ss reads 95.7 against 95.8 ps because fewer edges enter the mean. The fine search at ss took 6.2 and 6.3 GHz in its first round and 6.1 GHz in its second, against four points in one deck before. With the fault at tt it took 7.4 and 7.7 GHz, then 7.5 and 7.6 GHz, against nine points before.

Clock from jelra_ckbuf
----------------------

The speed figure above belongs to the divider alone, clocked by a trapezoid source. Bench ``chain`` (``jelra/benches/chain.py``) clocks the whole ``jelra_divider`` from ``jelra_ckbuf`` on the running tank, wired as in ``jelra_pll``: ``jelra_bias``, ``jelra_vco`` with ``jelra_coil``, the buffer on ``outp`` and ``outn``, the divider with ``p`` set for N, ``jelra_cml`` into ``converter_clock_load``, the detector's input inverter on ``fb`` and 5 fF on ``fbclk``. It first finds the lock points of 4.80 and 4.96 GHz at the corner. A bank guess from codes 0 and 15 at mid-tune, each measured from 5 to 10 ns, picks each band. One fixed point of each band, at the ``vtune`` where the guess puts it on the target and measured over the same 5 to 10 ns, is then moved to the target along the expected Kvco (122 MHz/V at 4.80 GHz, scaled by the cube of the frequency). A band whose ``vtune`` would fall outside the window gives way to its neighbour. The count run is then 2 to 3 MHz under the target, because the tank frequency still falls slowly after 10 ns, and the bench fails a count run more than 20 MHz from it. Each count run then holds ``vtune`` at that point for 42 ns with a 4 ps step cap. The buffer's supply rises over the first nanosecond, because the operating point of the whole chain with the buffer at its trip points did not converge at some cold crossings. The bench counts the rising zero crossings of ``outp − outn`` between successive rising edges of ``fb`` (an edge must pass 20 % and then 80 % of ``vdd``) in every feedback period that starts after 16 ns, and ``ok_30`` and ``ok_31`` are 1 when there are three periods or more and each holds exactly N tank cycles. ``exact_ok``, the smaller of the two, is judged by row ``chain_divides`` at tt, ss and ff. ``ck_low_v`` and ``ck_high_v`` are the highest low level and the lowest high level of ``ck`` over the tank cycles after 16 ns, and ``ckbuf_power_mw`` the buffer's supply power there. The two count runs take three quarters of the bench's CPU time and the lock search the rest. At tt the bench took 234 CPU seconds against 281 s for the former search with two fixed points a band (0.6 and 1.2 V) and a guess held from 6 to 14 ns, both run through ``signoff sim`` under a load of about ten processes (commit aab8c65 and the tree of commit 0079a4a). Both gave 30 30 30 and 31 31 31 tank cycles a period.

``make crossings-chain`` runs the bench at the crossings of the supply and temperature ranges outside the sign-off (``make/crossings_chain.toml``). The table gives its results on the schematic. The runs used the bench of commit f3e5086. Levels are the worse of N = 30 and 31, and the power is that at N = 30.

.. list-table:: Bench ``chain`` at the crossings, schematic
   :header-rows: 1

   * - Corner
     - Bands, 4.80 and 4.96 GHz
     - Result
     - ``ck`` levels (V)
     - Buffer power (mW)
   * - ss, 1.71 V, −40 °C
     - 10, 7
     - exact
     - −0.05 to 1.54
     - 1.43
   * - ss, 1.71 V, 0 °C
     - 9, 6
     - exact
     - −0.04 to 1.57
     - 1.51
   * - ss, 1.71 V, 27 °C
     - 9, 6
     - exact
     - −0.04 to 1.59
     - 1.55
   * - ss, 1.89 V, −40 °C
     - 10, 7
     - exact
     - −0.05 to 1.85
     - 1.98
   * - ss, 1.89 V, 125 °C
     - 6, 3
     - exact
     - −0.02 to 1.83
     - 2.23
   * - tt, 1.71 V, −40 °C
     - 11, 8
     - exact
     - −0.05 to 1.65
     - 1.59
   * - tt, 1.71 V, 125 °C
     - 7, 4
     - exact
     - −0.01 to 1.65
     - 1.84
   * - tt, 1.89 V, −40 °C
     - 10, 7
     - exact
     - −0.04 to 1.90
     - 2.10
   * - tt, 1.89 V, 125 °C
     - 6, 3
     - exact
     - −0.02 to 1.86
     - 2.42
   * - ff, 1.71 V, −40 °C
     - 11, 8
     - exact
     - −0.04 to 1.71
     - 1.71
   * - ff, 1.71 V, 125 °C
     - 8, 4
     - exact
     - −0.02 to 1.67
     - 2.05
   * - ff, 1.89 V, 125 °C
     - 7, 3
     - exact
     - −0.02 to 1.88
     - 2.71
   * - ss, 1.71 V, −40 °C, passives low
     - 15, 12
     - exact
     - −0.05 to 1.54
     - 1.49
   * - ff, 1.71 V, 125 °C, passives high
     - 4, 1
     - exact
     - −0.02 to 1.67
     - 2.05

The chain divides exactly at every crossing. The buffer's design with standard devices failed at ss, 1.71 V from −40 to 27 °C (``doc/vco.rst``, Design failures).

Above the lock points the divider sets the limit at ss. With sine sources of 0.35 V a side on the tank nodes, in runs outside the sign-off, the present buffer and the whole chain at N = 31 divided exactly at 5.3 GHz at ss, 1.71 V, both at 125 °C and at −40 °C. At 5.8 GHz (125 °C, 0.35 and 0.45 V a side) and at 5.55 GHz (−40 °C, 0.45 V) the chain divided by 30 while ``ck`` swung from 0.05 V or below to 1.42 V or above, so the chain clocked by the buffer does not yet reach 1.1 times the top band at ss.

Redesign of the first cell
--------------------------

The first cut divided 4.96 GHz by 30 at N = 31 at ss, and the pair reached 4.4 GHz there (5.7 GHz at tt). Runs outside the project had placed the limit in the modulus path between the first two cells. In the first cut the request passed an inverter and then had to charge ``ma`` through three PMOS in series within the low phase of the second input cycle, and the swallow decision had only the low half of one input cycle to charge ``ta`` through two PMOS in series. The redesign gives each of them more time instead of wider devices. The attempts were simulated on the pair at ss, outside signoff, from a 50 Ω trapezoid source unless noted.

.. list-table:: Attempts on the first cell, pair at ss, schematic
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - swallow moved into the toggle evaluation stage: ``modout`` blocks the precharge of ``tb`` and pulls it low, the request enters the modulus evaluation stack
     - divides by 5 at 4.4 GHz, by 6 at 5.0 GHz, and the toggle alone fails at 5.0 GHz
   * - 2
     - attempt 1 with a stronger ``mb`` precharge and modulus output
     - divide-by-4 fails at 5.0 GHz
   * - 3
     - first-cut toggle with the swallow pull-up taken off the clock device, request in the modulus evaluation stack, 30 Ω source
     - both modes to 5.9 GHz
   * - 4
     - attempt 3 with ``ma`` next to ``mb`` and a stronger ``mb`` precharge
     - divides by 5 at 4.96 GHz behind a slow inverter driver, where attempt 3 divided by 6, but ``cko`` reached only 1.2 V at 5.8 GHz
   * - 5
     - attempt 4 with the output buffer raised to 2.5/1.25 and 7/3.5 µm
     - both modes to 5.9 GHz, signed-off run 6.0 GHz

Planted fault
-------------

The deliberate test bug ``tests/faults/divider_swallow_clocked.patch`` wires the swallow pull-up ``xtp3`` below the clock device again, as in the first cut. In a run outside signoff at ss (pair, 50 Ω trapezoid source, schematic) the pair then divided by 4 where it should divide by 5 at 5.8 GHz, while it still divided correctly at 5.5 GHz and at tt, so the fault is caught by ``divider_speed`` at ss.

Design failures
---------------

.. list-table:: Design failures
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first cell divided the chain correctly at 4.96 GHz but lost the divide-by-3 mode at 6.0 GHz at tt, and ``ma`` reached only 0.85 V.
     - The first version swallowed by holding ``q`` low, with ``ta`` = NOR(``q``, ``modout``·``p``) behind three PMOS in series, and the modulus flip-flop saw ``q`` through the ``cko`` inverter, which left it a few tens of picoseconds of the low phase.
     - The swallow now holds ``q`` high, so the toggle first stage is a NAND with two PMOS in series, and the modulus flip-flop samples ``q`` low directly.
   * - The chain divided 4.96 GHz by 30 at N = 31 at ss, and the pair stopped at 4.4 GHz there.
     - The request from the second cell had to pass an inverter and charge ``ma`` through three PMOS in series within a low phase, and the swallow had to charge ``ta`` within the low half of one cycle.
     - The request enters the modulus evaluation stack and is needed only at the edge, and the swallow pull-up on ``ta`` is unclocked, so it has the whole cycle.
   * - With the swallow in the toggle evaluation stage, the toggle alone failed at 5.0 GHz at ss.
     - Two PMOS in series precharged ``tb`` too slowly.
     - The swallow went back to the first stage, with an unclocked pull-up.
   * - Behind a slow inverter driver the cell divided by 6 where it should divide by 5.
     - ``mb`` recovered only to 0.9 V in the precharge after a request, because it shared charge with the stack through the ``modin`` device, so ``modout`` stayed high over two edges.
     - ``ma``, which is low in that precharge, is next to ``mb``, and the precharge device is 3 µm.
   * - The pair lost the second cell at 5.8 GHz at ss while the first cell still toggled.
     - The 1.5/0.75 and 4/2 µm output buffer could not pass a one-cycle ``q`` pulse, and ``cko`` reached 1.2 V.
     - 2.5/1.25 and 7/3.5 µm.
   * - The sweep at ss failed above 4.9 GHz and the chain did not divide at all.
     - The bench's own driver, a sine into a taper of inverters, lost its high level at ss, and before that a 4/2 and 12/6 µm pair lost its low level.
     - The bench drives the cell from a trapezoid source behind 50 Ω, and the ckbuf swing is followed separately.
   * - The first sweep reported every point above 5.5 GHz as failing.
     - A 6/3 µm driver could not swing the cell's clock load, and ``ck`` stopped 0.26 V above ground at 5.5 GHz and 0.53 V at 6.0 GHz.
     - The bench driver grew, and later gave way to the trapezoid source.
   * - The first bench run reported a failure at 3.0 GHz.
     - An ``fb`` edge from the start-up state came before the first clock edge, and the edge counter rejected the record.
     - Output edges in the first ten input cycles are dropped, and the counter accepts a last output edge up to 1.5 periods after the last clock edge.
   * - ``fb_rise_ps`` was 142 ps at tt.
     - A 3/1.5 µm output inverter drove the 30 fF route and the detector buffer.
     - The ``fb`` buffer doubled to 2/1 and 6/3 µm, giving 77.5 ps.
