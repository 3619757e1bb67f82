Layout of the detector and the pump
===================================

The detector (``jelra_pfd``) and the ratioed pump with its trim (``jelra_cp``) are the drawn cells of JELRA. Each is drawn by one klayout.db script, ``layout/jelra_pfd.py`` and ``layout/jelra_cp.py``, which places the kit's layers as plain shapes at coordinates written in the script and wires them on fixed tracks. ``make layout`` runs both with ``$PYTHON_EXE`` and writes ``build/layout/jelra_pfd.gds`` and ``build/layout/jelra_cp.gds``, which are never committed. ``layout/plot.py`` draws the pictures in this note from the GDS (run it with a Python that has matplotlib).

Both cells are signed off in the configuration ``signoff/jelra_pump.toml`` (kind analog): DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic extraction and netgen against ``blocks/jelra_pfd.spice`` and ``blocks/jelra_cp.spice``, and a capacitance-only extraction. The same layout keys stand in ``signoff/jelra.toml``, so the pump, detector, model, loop and spur benches all simulate the extracted netlists. There each cell's ``extracted`` key names ``build/merged/CELL.spice``, which ``make netlists`` writes from Magic's extraction (``signoff extract signoff/jelra_pump.toml CELL``) with ``python3 -m jelra.netlist``. That script merges the transistors that share all four nets, model, w and l into one instance with m units, with their junction areas and perimeters averaged so that the sums stay, and keeps every capacitor as Magic wrote it. The pump's 302 extracted transistors become 62 instances, and the detector has no parallel transistors. signoff checks the merged netlist against the schematic before each run, as it does Magic's. ``signoff/jelra_pump.toml`` and the configurations of the make targets simulate Magic's netlist as written. The paired runs behind the merge are in ``doc/simulator_options.rst``. The estimated wire loads ``cw*`` were removed from both schematics when they were drawn.

Detector
--------

.. image:: layout_jelra_pfd.png

The detector is one row, PMOS over NMOS, with a met1 wiring channel of nine tracks between the two halves and the supply rails in met1 along the top and the bottom. The transistors stand against the channel and reach the rails with met1 straps. The feedback buffer, the down-side NAND group and the ``dn`` inverter are the mirror image of the reference buffer, the up-side group and the ``up`` inverter about one vertical axis. The reset NAND and the pulse NAND of the ``wide`` detector sit on that axis with the reset delay on either side, and mirrored nets share a track so that their loads match (``ua`` 10.4 fF against ``da`` 10.0 fF, ``upb`` 11.0 fF against ``dnb`` 10.5 fF). The ``refo`` driver, the threshold chain of ``wide``, the flag latch, the clear pulse and the ``wide`` register are placed east of the up path, away from the outputs. ``up`` and ``dn`` leave on the south side in met2, towards the pump, ``refo`` and ``wide`` on the north side, ``fb`` on the west edge and ``ref`` on the east edge.

Pump
----

.. image:: layout_jelra_cp.png

From south to north the pump has the two bias resistors, the sink array, a logic row and the two tiers of the up array. Each row has a met1 track for each of its nets over the diffusion, and the nets that leave a row run on met2 spines along the east edge, where the ports are labelled. The logic row holds the hold and trim inverters, the trim gates and their grounding switches, the hold switch and the reference switch replicas. The up switch (``xmpsw``, three fingers) and the t_inv NAND stand side by side at its east end, next to the up spine, so that the NAND's output track is short.

The sink array is a matching problem first. Its 53 columns each stack a hold unit, a switch unit, a mirror unit and a cascode unit, all of one orientation, in the order

``DCCCCCRCC2CCRCC1CCRCC2CCRC0CRCC2CCRCC1CCRCC2CCRCCCCCD``

where ``D`` is a dummy tied to vss, ``C`` a unit of the down mirror, ``R`` a unit of the sink reference and ``0``, ``1``, ``2`` the units of the trim legs. The order is mirrored about the one unit of leg 0, so the down mirror, the reference and every leg share one centroid, and the reference units lie inside the array. Every unit of a trim leg has the same contacts and gate stub and differs from the others only in its place along the leg's track. The reference units are drawn 1.0 µm wide on the same pitch as the 1.05 µm sink units, because the width ratio sets Idn/Iup (``doc/ratioed_pump.rst``).

The up array has two tiers of 14 columns, each a source unit under its cascode: ``DCCCCRMMRCCCCD`` and ``DCCCCMRRMCCCCD``, where ``R`` is the up reference and ``M`` the feed of the sink reference. The second tier swaps ``R`` and ``M`` so that both groups are cross-coupled. The four decoupling MIMs sit beside and over the arrays on met3 and met4 (``xcbn`` 40 × 40 µm in the south-west, ``xcbnc`` 20 × 20 µm south of the middle, ``xcbp`` 40 × 40 µm in the middle and ``xcbpc`` 20 × 20 µm in the north-west).

Sizes and checks
----------------

The figures below come from ``signoff run signoff/jelra_pump.toml --only drc,lvs,pex`` on the committed scripts and from the extracted netlists that it writes.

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
     - 121.0 × 73.1 µm
     - 8847 µm²
     - 1760 fF
     - no violation (KLayout deck and Magic)
     - 58 devices and 11 ports match

Most of the wiring capacitance lies on the supplies (vdd and vss together 346 fF in the detector and 1679 fF in the pump, the MIM plates included). On signal nets the extracted capacitance is:

.. list-table:: Extracted capacitance of signal nets (fF)
   :header-rows: 1

   * - Net
     - Capacitance
     - Schematic estimate before drawing
   * - ``out`` (pump output, vctrl)
     - 148
     - 20
   * - ``up`` at the pump, ``dn`` at the pump
     - 18.7, 44.1
     - 10, 10
   * - ``up``, ``dn`` at the detector
     - 2.5, 2.9
     - 15, 15
   * - ``upb`` (t_inv NAND output)
     - 26.6
     - none
   * - ``ps``, ``pt`` (up switch and up mirror)
     - 90, 76
     - none
   * - ``ns``, ``nt``, ``nh`` (sink inner nodes)
     - 44, 43, 42
     - none
   * - ``vbn``, ``vbp``, ``vbnc``, ``ib``
     - 118, 147, 156, 117
     - none
   * - ``refo``, ``wide``
     - 4.0, 2.9
     - 30, 20
   * - detector inner nodes (``ua``, ``da``, ``upb``, ``dnb``, ``resetd``)
     - 10.0 to 12.9
     - none

Antenna rules and density rules are not run.

What extraction moved
---------------------

The detector's internal nodes carry 5 to 13 fF of wiring, most of it coupling between neighbouring stubs and channel tracks, which is about equal to the gate loads that the schematic's sizes were chosen for. The first drawing of the detector therefore ran at about twice its schematic delay, and the pump's inner nodes gained 40 to 90 fF. The detector and the pump were then resized for their drawn loads (``doc/pfd.rst``, ``doc/ratioed_pump.rst``).

.. list-table:: Pump bench ``pump`` at tt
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
   * - With the first drawn pump the offset moved beyond +45 ps and the pump bench found no balance.
     - t_inv grew from 41 to 53 ps on the NAND's drawn load, and the switched inner nodes gained 40 to 90 fF.
     - t_inv NAND resized, the sink unit recentred from 1.0152 to 1.05 µm against the drawn detector (``doc/ratioed_pump.rst``).
   * - A vbp plate placed from the cell height overlapped the vbnc plate and shorted vdd, vss and ib; n and p tap rails of the logic row shared one y.
     - Coordinates computed from other shapes rather than written.
     - Fixed positions for the decoupling MIMs, offset tap rails; found by LVS.
   * - Tall diffusions first gave ``out``, ``ps`` and ``pt`` junctions up to 13 times the schematic's.
     - One contact row for a whole diffusion column.
     - One contact row beside each gate, so each junction has its schematic area.

Planted layout fault
--------------------

``tests/faults/layout_trim_leg_via.patch`` leaves out the contact from the first unit of trim leg 2 to the leg's source track, so that unit is cut from its leg. ``signoff/jelra_pump.toml`` plants it with ``make -B layout`` and expects ``lvs`` to fail.
