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

Cell
----

Each cell holds two positive-edge TSPC flip-flops. The toggle flip-flop stores ``q`` and its first stage computes ``ta`` = NAND(``q``, ``sb``), so ``q`` toggles on every rising ``ck`` edge while ``sb`` is high. The swallow gate makes ``sb`` = NAND(``modout``, ``p``). When ``modout`` and ``p`` are both high, ``q`` stays high for a second cycle and the cell divides by 3 in that output cycle.

The modulus flip-flop computes ``ma`` = NOR(``modinb``, ``q``), so ``modout`` goes high for exactly one ``ck`` cycle when ``modin`` is high and ``q`` is low at a rising edge. ``q`` is low for one cycle in every output cycle in both modes, which makes the request a single cycle wide. ``modout`` never stays high for two cycles in a row, so its output stage never has to hold a high level through an evaluation, where a 9-transistor TSPC stage would glitch. ``q`` does hold high through an evaluation in the swallowed cycle, and the two-inverter buffer to ``cko`` keeps the small dip there away from the next cell.

``cko`` has the polarity of ``q``, so the next cell switches on the rising edge of ``q``. The request from the next cell then arrives one delay after a rising ``q`` and is sampled when ``q`` is low, at least two input cycles later. This gives the modulus path between cells two input cycles instead of one.

The logic was checked, outside the repository, with a cycle-level event model for N = 16, 19, 21, 30 and 31 and delays of up to 1.2 input periods on the modulus path.

Chain and feedback
------------------

The first cell runs at the oscillator frequency and the fourth has ``modin`` tied to ``vdd``. ``fb`` is taken from ``modulus2``, the request of the second cell, through an inverter pair. That pulse lasts two input cycles (about 400 ps at 4.96 GHz), while ``modulus1`` lasts one and would be narrowed by the detector's input buffer. Its rising edge is set by ``cko`` of the first cell. The wire estimate ``cwfb`` (30 fF) stands for about 150 µm of route to the detector.

Sizes
-----

All devices are at the minimum length of 0.15 µm. NMOS on the clocked evaluation and output paths are nfet_01v8_lvt. Every PMOS is pfet_01v8, because pfet_01v8_lvt is not allowed below 0.35 µm and is slower there than the standard device at 0.15 µm. The four cells are identical, so the later cells carry the sizes that the first cell needs. The chain stays at 1.2 mW at tt, well under the 4 mW budget, so a second, smaller cell was not drawn.

.. list-table:: Device sizes in jelra_div23 (w in µm)
   :header-rows: 1

   * - Stage
     - Devices
     - Reason
   * - toggle first stage
     - PMOS 3 (``ck``, ``q``), 1.5 (``sb``), NMOS lvt 2 and 2
     - two PMOS in series must charge ``ta`` in half a cycle
   * - toggle evaluation
     - PMOS 3, NMOS lvt 3 and 3
     - full precharge of ``tb`` in the low phase, fast discharge in the high phase
   * - toggle output
     - PMOS 4, NMOS lvt 2.5 and 2.5
     - drives ``q`` into three gates, NMOS kept smaller to limit the dip in the swallowed cycle
   * - swallow gate
     - PMOS 1 and 1, NMOS 1 and 1
     - half a cycle to settle
   * - modulus first stage
     - PMOS 3, 3 and 3, NMOS 0.6 and 0.6
     - three PMOS in series charge ``ma`` after ``q`` falls
   * - modulus evaluation and output
     - PMOS 1.5 and 2, NMOS lvt 2, 2, 1.5 and 1.5
     - drives the wire to the cell before
   * - output buffer
     - 1.5/0.75 then 4/2
     - light load on ``q``, drives the next cell's clock
   * - ``modin`` inverter
     - 0.84/0.42
     - one gate load
   * - ``fb`` buffer (parent)
     - 2/1 then 6/3
     - small load on ``modulus2``, drives 30 fF of route and the detector buffer

Bench
-----

The command bench ``div23`` (``jelra/benches/div23.py``) runs the schematic of ``jelra_div23`` from ``$SIGNOFF_NETLIST`` and includes ``blocks/jelra_divider.spice``. The input comes from a sine source through a kit inverter pair (4/2 µm into 12/6 µm), which gives edges of about 38 ps at 5.8 GHz.

``f_max_ghz`` comes from two cells of the chain, the second loading the first and driving a third as its own load. With ``modin`` of the second cell high, the pair divides by 4 with p0 low and by 5 with p0 high, and both are simulated together. A coarse sweep (3.0, 4.0, 5.0, 5.5, 6.0, 6.5, 7.0 and 8.0 GHz) is followed by 0.1 GHz steps above the last pass. A point passes when six output periods after the first ten input cycles hold exactly 4 and 5 input edges, and ``f_max_ghz`` is the highest point below the first failure.

``n30_ok`` and ``n31_ok`` come from two whole dividers at 4.96 GHz with p = 1110 and 1111, each ``fb`` loaded by a 1/0.5 µm inverter as the detector's input buffer. A figure is 1 when the last eight ``fb`` periods each hold exactly 30 or 31 input edges. ``power_mw`` is the supply power of the divider with p = 1110 at 4.8 GHz, averaged over one ``fb`` period after the first, and ``fb_rise_ps`` is the mean 10% to 90% rise time of ``fb`` at 4.96 GHz. The edge counts of each run are written to ``div23.txt`` in the run folder.

Edges are counted at half the supply with hysteresis, so a pulse must pass both 20% and 80% of the supply to count.

Results
-------

The table gives the figures of ``signoff sim signoff/jelra.toml div23 --corner CORNER`` at the three corners of the signoff configuration. All of them come from the schematic (transistor netlist).

.. list-table:: div23 bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``f_max_ghz``
     - 5.7
     - 4.4
     - 7.2
   * - ``n30_ok``
     - 1
     - 1
     - 1
   * - ``n31_ok``
     - 1
     - 0
     - 1
   * - ``power_mw``
     - 1.207
     - 1.099
     - 1.313
   * - ``fb_rise_ps``
     - 77.5
     - 94.0
     - 63.6
   * - ngspice CPU time (s)
     - 181
     - 210
     - 224

The divider meets the budget of 1.1 times the top band (5.78 GHz) only at ff, and misses the 5.8 GHz aim at tt by 0.1 GHz. At ss it fails to divide by 31 at 4.96 GHz, so it is not yet fit for the loop at that corner. At tt, at 5.8 and 6.0 GHz, the divide-by-2 mode still counts correctly while the divide-by-3 mode loses the swallowed cycle, which places the limit in the modulus and swallow path of the first cell.

At ff the sweep does not tell the cell from the bench driver above 7.2 GHz, because the driver was only checked up to 5.8 GHz. The bench takes 3 to 4 CPU minutes a corner. Mismatch, supply noise, jitter and layout have not been simulated.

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
   * - The first sweep reported every point above 5.5 GHz as failing.
     - A 6/3 µm driver could not swing the cell's clock load, and ``ck`` stopped 0.26 V above ground at 5.5 GHz and 0.53 V at 6.0 GHz.
     - The bench driver grew to 12/6 µm. Its low level at 5.8 GHz is 0.02 V.
   * - The first bench run reported a failure at 3.0 GHz.
     - An ``fb`` edge from the start-up state came before the first clock edge, and the edge counter rejected the record.
     - Output edges in the first ten input cycles are dropped, and the counter accepts a last output edge up to 1.5 periods after the last clock edge.
   * - ``fb_rise_ps`` was 142 ps at tt.
     - A 3/1.5 µm output inverter drove the 30 fF route and the detector buffer.
     - The ``fb`` buffer doubled to 2/1 and 6/3 µm, giving 77.5 ps.
   * - Wider swallow-gate and modulus first-stage devices did not raise the speed at 5.8 GHz in a run outside signoff.
     - The extra clock load also pulled the driver's low level up to 0.55 V, so the run could not separate the two effects.
     - The sizes of the signed-off run were kept.
