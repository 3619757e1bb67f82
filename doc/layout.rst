Layout of the detector and the pump
===================================

The detector (``jelra_pfd``) and the ratioed pump with its trim (``jelra_cp``) are the drawn cells of JELRA. Each is drawn by one klayout.db script, ``layout/jelra_pfd.py`` and ``layout/jelra_cp.py``, which places the kit's layers as plain shapes at coordinates written in the script and wires them on fixed tracks. ``make layout`` runs both with ``$PYTHON_EXE`` and writes ``build/layout/jelra_pfd.gds`` and ``build/layout/jelra_cp.gds``, which are never committed. ``layout/plot.py`` draws the pictures in this note from the GDS (run it with a Python that has matplotlib).

Both cells are signed off in the configuration ``signoff/jelra_pump.toml`` (kind analog): DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic extraction and netgen against ``blocks/jelra_pfd.spice`` and ``blocks/jelra_cp.spice``, and a capacitance-only extraction. The kit's KLayout deck has no rule for the enclosure of diffusion and tap by nsdm and psdm (nsd.5a and psd.5a, 0.125 µm); ``tests/test_layout_implants.py`` checks it on the GDS of both cells, which meet it. The same layout keys stand in ``signoff/jelra.toml``, so the pump, detector, model, loop and spur benches all simulate the extracted netlists. There each cell's ``extracted`` key names ``build/merged/CELL.spice``, which ``make netlists`` writes from Magic's extraction (``signoff extract signoff/jelra_pump.toml CELL``) with ``python3 -m jelra.netlist``. That script merges the transistors that share all four nets, model, w and l into one instance with m units, with their junction areas and perimeters averaged so that the sums stay, and keeps every capacitor as Magic wrote it. The pump's 243 extracted transistors, its 12 dummy units included, become 82 instances, and the detector has no parallel transistors. signoff checks the merged netlist against the schematic before each run, as it does Magic's. ``signoff/jelra_pump.toml`` and the configurations of the make targets simulate Magic's netlist as written. The paired runs behind the merge are in ``doc/simulator_options.rst``. The estimated wire loads ``cw*`` were removed from both schematics when they were drawn.

Detector
--------

.. image:: layout_jelra_pfd.png

The detector is one row, PMOS over NMOS, with a met1 wiring channel of nine tracks between the two halves and the supply rails in met1 along the top and the bottom. The transistors stand against the channel and reach the rails with met1 straps. The feedback buffer, the down-side NAND group and the ``dn`` inverter are the mirror image of the reference buffer, the up-side group and the ``up`` inverter about one vertical axis. The reset NAND and the pulse NAND of the ``wide`` detector sit on that axis with the reset delay on either side, and mirrored nets share a track so that their loads match (``ua`` 10.4 fF against ``da`` 10.0 fF, ``upb`` 11.0 fF against ``dnb`` 10.5 fF). The ``refo`` driver, the threshold chain of ``wide``, the flag latch, the clear pulse and the ``wide`` register are placed east of the up path, away from the outputs. ``up`` and ``dn`` leave on the south side in met2, towards the pump, ``refo`` and ``wide`` on the north side, ``fb`` on the west edge and ``ref`` on the east edge.

Pump
----

.. image:: layout_jelra_cp.png

From south to north the current-steered pump has the two bias resistors, the sink array, the down drive row, the up drive row, the two tiers of the up array and the dump buffer. Each row has a met1 track for each of its nets over the diffusion. The nets that leave a row run on met2 spines in two buses. The supplies, the biases and the steered nodes (``out``, ``dump``, ``upc``, ``dnc``) run along the east edge, the static controls (``hold``, ``holdb``, ``trim0`` to ``trim2`` and the leg gates ``gate0`` to ``gate2``) along the west edge. ``up`` and ``dn`` come up from the south edge on their own met2 lines into their own drive rows. Each rises at its first contact in its row, or beside the south band of plates where that contact lies under a plate, because the plate's met3 over the line would couple it to a rail. ``up`` therefore runs in the 1.2 µm gap between ``xcbn`` and ``xcbnc``.

.. list-table:: Ports
   :header-rows: 1

   * - Ports
     - Place (met2 pins)
   * - ``vdd``, ``vss``, ``ib``, ``vmid``, ``out``
     - north edge, east bus
   * - ``hold``, ``trim0``, ``trim1``, ``trim2``
     - south edge, west bus
   * - ``up``, ``dn``
     - south edge, at x = 42.4 µm (``up``) and 67.3 µm (``dn``)

Each drive row holds one chain, from its input at the west end to its steering pair and its device of the hold switch at the east end, next to the east bus. Each row has four groups by stage, an NMOS and a PMOS group for the first stage (in the up row the t_inv NAND, the inverter and the pass gate) and then the same for the second stage. At each stage the group of the pair's own type comes second, so the pair stands at the east end of its row. ``upb`` then stays within the first two groups instead of running over the second stage, and ``dn`` stays within the first two groups of the down row. The hold and trim inverters, the trim gates and their grounding switches stand at the west end of the down row. Every device is one column, oriented so that each switching net has one track, except ``upt`` and ``dnt``, which join two tracks with a short met2 jumper. A device whose gate is driven from the west takes its gate contact on its west side (the second stage and the pair of the up row, the NMOS second stage and the pair of the down row, and ``xgupp0`` and ``xuaip``), so that the drive track ends at the device instead of crossing it. This saves about 17 µm of track on each of ``upout`` and ``updump``, whose pair devices are 16 µm wide. Within a region the switching nets take the tracks nearest to the contacts (``upb`` first), the quiet nets come next and the steered nodes lie furthest away, and each li strip runs only from its contact to its track. The two devices of each pair stand side by side in one orientation.

The sink array is a matching problem first. Its 55 columns each stack a mirror unit under its cascode, all of one orientation, in the order

``DCCCRCCC2CCRCC1CCRCC2CCCRCC0CCRCCC2CCRCC1CCRCC2CCCRCCCD``

where ``D`` is a dummy tied to vss, ``C`` a unit of the sink, ``R`` a unit of the sink reference and ``0``, ``1``, ``2`` the units of the trim legs. The sink has 38 units, the reference 8 and leg 0 one, so the order is mirrored about the middle column, which holds the leg 0 unit. The sink, the reference and every leg then have their centroid exactly on that axis, and the reference units stand 6 or 7 columns apart over the whole array. Every unit of a trim leg has the same contacts and gate stub and differs from the others only in its place along the leg's track. The sink units are 1.255 µm wide and the reference units 1.21 µm, so the unit count and the width ratio set Idn/Iup. The 1.32 µm leg units are the widest and set the pitch of 2.22 µm, and every unit is centred in its column.

The up array has two tiers of 18 and 17 columns, ``DCCCCRMMRCCCCDOOOO`` and ``DCCCCMRRMCCCCDOOO``. ``C``, ``R`` and ``M`` are a source unit under its cascode for the up source, the up reference and the feed of the sink reference, and the second tier swaps ``R`` and ``M`` so that both groups are cross-coupled. Each ``O`` column, east of the dummies, holds two of the fourteen units of the buffer's pull-up ``xbos``.

The dump buffer row has the output device ``xbo``, the two turn-around mirrors (each pair of devices side by side), the two tail units and the lvt NMOS input pair in its NMOS group. Its PMOS group has the tail ``xbpt``, the lvt PMOS input pair and the lvt mirrors in the order ``xbca``, ``xbla``, ``xblb``, ``xbcb``, so the two mirrors lie symmetric about their middle. The lvt devices of each group lie under one lvtn shape.

.. list-table:: Capacitors (met3 bottom plate, met4 to the top plate)
   :header-rows: 1

   * - Capacitor
     - Size
     - Top plate, bottom plate
     - Place
   * - ``xcdump``
     - 42 × 42 µm
     - ``dump``, vss
     - south-east, over the down drive row and the east end of the sink array
   * - ``xcc``
     - 32 × 32 µm
     - ``bx``, ``dump``
     - north-east, over the tiers and the buffer
   * - ``xcbn``
     - 40 × 40 µm
     - ``vbn``, vss
     - south-west
   * - ``xcbnc``
     - 20 × 20 µm
     - ``vbnc``, vss
     - south, middle
   * - ``xcbp``
     - 40 × 40 µm
     - ``vbp``, vdd
     - north-west
   * - ``xcbpc``
     - 20 × 20 µm
     - ``ib``, vdd
     - north, middle

The plates stand in a south and a north band. Each top plate reaches its spine on met4, along a lane between the two bands or, for the east plate of a band, straight east. A supply bottom plate drops to its rail tracks through via stacks in the ring of met3 outside the capm, and the bottom plate of ``xcc`` joins the ``dump`` spine on a met3 strap.

Sizes and checks
----------------

The figures below come from the whole ``signoff run signoff/jelra_pump.toml -j 2`` of commit 2f3d70e and from the extracted netlists that it writes (capacitance only). DRC, LVS, extraction and both planted faults passed in that run, and it ended SIGNOFF FAIL on the row ``pump_trim_reach`` alone, because the ratio has not been retuned for the drawn t_inv (see below).

.. list-table:: Drawn cells
   :header-rows: 1

   * - Cell
     - Width × height
     - Area
     - Wiring capacitance
     - DRC
     - LVS
   * - ``jelra_pfd``
     - 109.5 × 19.3 µm
     - 2112 µm²
     - 322 fF
     - no violation (KLayout deck and Magic)
     - 140 devices and 8 ports match
   * - ``jelra_cp``
     - 142.0 × 104.5 µm
     - 14,841 µm²
     - 2095 fF
     - no violation (KLayout deck and Magic)
     - 87 devices and 11 ports match

Most of the wiring capacitance lies on the supplies and the plates (888 fF between vdd and vss in the pump). On signal nets the extracted capacitance is:

.. list-table:: Extracted capacitance of signal nets (fF)
   :header-rows: 1

   * - Net
     - Capacitance
     - Schematic estimate before drawing
   * - ``out`` (pump output, vctrl)
     - 42.9
     - none
   * - ``dump`` (most of it the bottom plate of ``xcc``)
     - 132.6
     - none
   * - ``upc``, ``dnc`` (common nodes of the pairs)
     - 66.1, 31.8
     - none
   * - ``up`` at the pump, ``dn`` at the pump
     - 11.0, 6.2
     - none
   * - ``upb`` (t_inv NAND output)
     - 4.4
     - none
   * - ``upa``, ``upt``, ``dna``, ``dnt`` (first stages)
     - 6.6, 5.6, 6.5, 7.2
     - none
   * - ``upout``, ``updump``, ``dnout``, ``dndump`` (pair gates)
     - 6.9, 6.6, 7.5, 5.5
     - none
   * - ``bx`` (buffer summing node)
     - 32.1
     - none
   * - ``pt``, ``nt`` (mirror inner nodes)
     - 88.0, 49.5
     - none
   * - ``vbn``, ``vbp``, ``vbnc``, ``ib``
     - 163, 213, 191, 140
     - none
   * - ``up``, ``dn`` at the detector
     - 2.5, 2.9
     - 15, 15
   * - ``refo``, ``wide``
     - 4.0, 2.9
     - 30, 20
   * - detector inner nodes (``ua``, ``da``, ``upb``, ``dnb``, ``resetd``)
     - 10.0 to 12.9
     - none

The coupling from all switching nets of the pump together is 0.24 fF to ``out``, 0.44 fF to ``dump``, 0.30 fF to ``upc`` and 0.26 fF to ``dnc``. ``up`` and ``dn`` rise 25 µm apart, and the extraction has no capacitor between them inside the pump. Antenna rules and density rules are not run.

What extraction moved
---------------------

The detector's internal nodes carry 5 to 13 fF of wiring, most of it coupling between neighbouring stubs and channel tracks, which is about equal to the gate loads that the schematic's sizes were chosen for. The first drawing of the detector therefore ran at about twice its schematic delay, and the inner nodes of the switched pump drawn before gained 40 to 90 fF. The detector and the switched pump were then resized for their drawn loads (``doc/pfd.rst``, ``doc/ratioed_pump.rst``).

The t_inv NAND of the steered pump is small (a pull-up of 1.5 µm in the first draft, 3 µm in the third, 1.5 µm in the fourth and 3 µm again in the fifth), so a few femtofarads on ``upb``, and on ``upt`` behind the pass gate, move t_inv and with it the ratio target. The trim bench (``signoff sim signoff/jelra.toml trim --corner tt``, t_inv taken as the NAND's delay from ``up`` to ``upb``) gave:

.. list-table:: Trim bench ``trim`` at tt, steered pump
   :header-rows: 1

   * - Figure
     - First draft, schematic
     - First draft, first drawing (61801fa)
     - Fourth draft, drawn (8819f13)
     - Fifth draft, schematic
     - Fifth draft, drawn (2f3d70e)
   * - wiring on ``upb``
     - none
     - 40.6 fF
     - 2.6 fF
     - none
     - 4.4 fF
   * - t_PFD
     - 311.1 ps
     - 293.1 ps
     - 306.5 ps
     - 310.6 ps
     - 307.1 ps
   * - t_inv
     - 39.5 ps
     - 190.3 ps
     - 57.0 ps
     - 59.5 ps
     - 75.0 ps
   * - target 1 + 2·t_inv/t_PFD
     - 1.254
     - 2.298
     - 1.372
     - 1.383
     - 1.488
   * - Idn/Iup at code 4
     - 1.328
     - 1.328
     - 1.341
     - 1.380
     - 1.380
   * - best trim code, its error in trim steps
     - 2, +0.25
     - 7, −24.4
     - 5, +0.09
     - 4, −0.10
     - 7, −0.12

All runs use the extracted detector, and the schematic columns come from a scratch copy of ``signoff/jelra.toml`` without the pump's layout key. The drawn columns of the fourth and fifth drafts are the tt runs of the whole ``jelra_pump`` runs of their commits. The fourth draft had 38 sink units of 1.225 µm on 8 reference units of 1.21 µm, 1.29 µm leg units and a NAND of half the third draft's size, and its schematic gave t_inv = 41.6 ps and code 2 at +0.17 steps. The fifth draft has a 16 µm up pair, up and down drive stages two to four times as wide, the NAND of the third draft, 38 sink units of 1.255 µm and 1.32 µm leg units.

On both drafts the drawn pump adds about 15 ps to t_inv at tt. For the fifth draft the trim bench of ``signoff/jelra.toml`` at tt on 2f3d70e gave t_inv = 75.0 ps on the merged pump netlist, 68.1 ps with the capacitors of ``up`` (11.0 fF) taken out of it and 64.4 ps with those of ``upb`` and ``upt`` (10.0 fF) taken out (scratch configurations). Idn/Iup does not depend on the wiring, so the row ``pump_ratio`` of ``signoff/jelra.toml`` (code 4 within ±0.5 trim steps of the target) reads −3.14 steps on the drawn pump and −0.10 steps on the schematic at tt.

In the whole ``jelra_pump`` run of 2f3d70e the best code is 7, the top of the range, at every corner: −0.12 steps at tt (t_inv 75.0 ps, t_PFD 307.1 ps), +0.32 steps at ss (96.1 ps, 400.2 ps) and −1.10 steps at ff (60.7 ps, 236.0 ps). The row ``pump_trim_reach`` (±0.5 steps) therefore fails at ff, where the target of 1.514 lies above the ratio of code 7 (1.474). On the schematic the bench gave code 5 at +0.08 steps at ff (t_inv 48.1 ps, t_PFD 238.7 ps). The ratio has not been retuned for the drawn t_inv. In the whole run of 8819f13 (fourth draft) the best code was 5 at +0.09 steps at tt, 5 at +0.38 steps at ss (t_inv 72.9 ps, t_PFD 399.5 ps) and 6 at +0.19 steps at ff (47.0 ps, 236.0 ps).

For the switched pump drawn before (layouts up to commit 5721735) the pump bench gave:

.. list-table:: Pump bench ``pump`` at tt, switched pump
   :header-rows: 1

   * - Figure
     - Schematic, before drawing
     - First drawing
     - Drawn and resized
   * - t_PFD
     - 310.1 ps
     - 533 ps
     - 308.4 ps
   * - t_inv
     - 41.2 ps
     - 59 ps
     - 47.9 ps
   * - Idn/Iup at code 4, vctrl 0.9 V
     - 1.266
     - 1.266
     - 1.311
   * - target 1 + 2·t_inv/t_PFD
     - 1.266
     - 1.221
     - 1.311
   * - static offset at code 4
     - −2.6 ps
     - none within −30 to +45 ps
     - +26.6 ps
   * - bench time
     - 265 CPU s
     - about 14 minutes of wall time, failed before its CPU figure
     - 1069 CPU s

The schematic column is the whole CI run on the schematics (commit e83441e), the first-drawing column the bench run on the first drawings of both cells at tt, and the last column the whole CI run of commit 0fffc39, in which the ratio at code 4 lies 0.006 trim steps from its target. At ss a bench run of commit eeac8b2 gave t_PFD = 401.3 ps, t_inv = 62.0 ps, a ratio of 1.321 against a target of 1.309 (0.37 trim steps, so code 4 is also the best code there) and a static offset of +61.5 ps, which the lags of −30 to 45 ps that 0fffc39 searched did not reach. With the lags widened to 90 ps, the whole CI run of commit 15e53d5 gave t_PFD = 401.3 ps, t_inv = 62.0 ps and an offset of +61.5 ps at ss, and 237.3 ps, 34.0 ps and +11.8 ps at ff, against +25.6 and −5.0 ps on the schematics (commit e83441e).

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first drawn detector gave t_PFD = 535 ps at tt, raised ``wide`` in lock (row ``pfd_wide_quiet``), and at ss left DN low for good.
     - The wiring of the one-row layout doubled the load of every internal node, and the delay MIMs had been sized for bare gates.
     - Reset loop, output gates and the ``dn`` inverter resized, delay MIMs removed (``doc/pfd.rst``).
   * - The first drawing of the steered pump (commit 61801fa) gave t_inv = 190 ps at tt in the trim bench, against 39.5 ps on the schematic.
     - Both chains shared one drive row with their PMOS and NMOS halves in separate groups, so ``upb`` carried 40.6 fF of tracks into a NAND with a 1.5 µm pull-up.
     - Each chain in its own row, ``up`` and ``dn`` brought in from the south next to the chain inputs, the switching tracks nearest to the contacts and li only from a contact to its track (``upb`` 3.6 fF and t_inv 57.7 ps at commit e28112d, still on the first draft).
   * - With the first drawn switched pump the offset moved beyond +45 ps and the pump bench found no balance.
     - t_inv grew from 41 to 53 ps on the NAND's drawn load, and the switched inner nodes gained 40 to 90 fF.
     - t_inv NAND resized, the sink unit recentred from 1.0152 to 1.05 µm against the drawn detector (``doc/ratioed_pump.rst``).
   * - A vbp plate placed from the cell height overlapped the vbnc plate and shorted vdd, vss and ib; n and p tap rails of the logic row shared one y.
     - Coordinates computed from other shapes rather than written.
     - Fixed positions for the decoupling MIMs, offset tap rails; found by LVS.
   * - The rail taps of the detector lay 0.095 µm inside their psdm and nsdm along their long edges, against 0.125 µm in nsd.5a and psd.5a; signoff's DRC passed it.
     - The implant around each tap was written as a fixed height, not as the tap's half height plus the rule.
     - Implant drawn from the tap's half height plus 0.125 µm, and ``tests/test_layout_implants.py``, since the kit's KLayout deck holds no such rule.
   * - Tall diffusions first gave ``out``, ``ps`` and ``pt`` junctions up to 13 times the schematic's.
     - One contact row for a whole diffusion column.
     - One contact row beside each gate, so each junction has its schematic area.

Planted layout fault
--------------------

``tests/faults/layout_trim_leg_via.patch`` leaves out the contact from the first unit of trim leg 2 to the leg's middle track (``lt2``), so that unit's mirror drain and cascode source are cut from the leg. ``signoff/jelra_pump.toml`` plants it with ``make -B layout`` and expects ``lvs`` to fail. In the run of 2f3d70e LVS found 43 NMOS devices in the layout against 41 in the schematic (parallel ones counted as one).
