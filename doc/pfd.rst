Phase-frequency detector
========================

``jelra_pfd`` buffers the reference and the divided clock, compares their rising edges in a nine-NAND tri-state detector, and drives the pump's UP and DN inputs. It also gives the logic a squared copy of the reference (``refo``) and the flag ``wide``, which is high for one reference cycle after a cycle in which UP or DN lasted longer than t_PFD + 200 ps.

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

The detector is the classic nine-NAND circuit: on each side an input gate, a two-gate latch and a three-input output gate, and a four-input reset gate shared by both sides. It acts on falling inputs, so it takes the inverted buffer outputs ``refb`` and ``fbb``. Output inverters give active-high ``up`` and ``dn``. The ``dn`` inverter (3 µm and 6 µm) drives the 22 µm of sink switch gate in the pump directly, and the ``up`` inverter drives the pump's UP gate.

Reset delay
-----------

The reset gate output passes through four inverters before it reaches the latches and output gates. The first three drive small MIM loads (1.2 µm by 1.2 µm) and the last drives the six gate inputs. The delay sets the overlap pulse that both UP and DN give with aligned inputs, t_PFD = 308.5 ps at tt, which keeps both pump switches fully on for every phase error and so removes the dead zone.

Wide flag
---------

A NAND of the inverted outputs gives a pulse that lasts as long as the longer of UP and DN. Six inverters with 1.8 µm MIM loads delay that pulse, and a NAND of the pulse and its delayed copy goes low only if the pulse outlasts the delay. That sets a NAND latch (``flag``). A master-slave register of transmission gates samples ``flag`` on the falling edge of the reference, half a cycle after the detector edges, and holds ``wide`` for one full cycle. A clear pulse, made from the local clock two stages after the sampling edge and three stages long, resets the latch after the register has taken it.

In a hand run at tt with ``fb`` late by 150, 250 and 350 ps, no long pulse appeared at 150 ps, a marginal one appeared at 250 ps and ``wide`` was held high at 350 ps. The threshold on the pulse width is therefore between t_PFD + 150 and t_PFD + 250 ps. A loop in lock with ``fb`` 80 ps late stays more than 70 ps below it, and a 500 ps error is 250 ps above it.

Feedback pulse from the divider
-------------------------------

The divider gives ``fb`` as a pulse of two oscillator cycles, about 310 to 350 ps wide at the detector pin, while t_PFD reaches 430 ps at ss. The feedback input then returns low before the reset ends. In the nine-NAND detector this is harmless: the DN input gate stays high while ``dnb`` is low, whatever ``fbb`` does, and it returns low only when the reset releases ``dnb`` with ``fbb`` already high, so the short input can neither end DN early nor set it a second time. The pulse is therefore kept as the divider gives it, and the bench shows the behaviour at each corner.

Results
-------

All figures come from ``signoff sim signoff/jelra.toml pfd`` (``benches/pfd.sp``) at each corner, on the schematic (transistor netlists of ``jelra_pfd``, ``jelra_cp`` and ``jelra_div23``). The bench drives four copies of the detector, each loaded by ``jelra_cp`` at code 4 with a 25 µA source on ``ib`` and a 5 pF MIM capacitor on ``out``. The first three take 160 MHz pulse sources with 50 ps edges behind 50 Ω and 100 fF on both inputs. ``fb`` is aligned in the first copy, 80 ps late in the second and 500 ps late in the third. ``t_pfd_ps`` is the overlap of UP and DN on the third edge with aligned inputs. ``wide_on_wide`` is 1 if ``wide`` stays high from 11 to 26 ns with the 500 ps error, ``wide_on_clean`` is 1 if ``wide`` is high at any time in that window with the 80 ps error, and ``refo_delay_ps`` runs from ``ref`` to ``refo`` at vdd/2.

The fourth copy takes ``fb`` from a whole ``jelra_divider`` (``blocks/jelra_divider.spice``) at N = 31, clocked at 4.96 GHz by a trapezoid source with 25 ps edges behind 50 Ω and 10 fF, so the pulse has the shape and the drive of the divider's output stage. A first run of 14 ns finds the divider's second ``fb`` edge (``fbpin``) and the first reference edge (``refpin``), and the reference source is then delayed so that its edges cross half the supply together with ``fb`` at the detector pins. The 26 ns run that follows gives the figures below. ``fb_pulse_ps`` is the width of ``fb`` at half the supply at the detector pin in the second aligned cycle, and ``fb_ends_first`` is 1 when ``fb`` falls there before both UP and DN do. From 1 ns after the first aligned edge to the end of the run, ``ref_edges``, ``up_pulses`` and ``dn_pulses`` count the rising edges of the reference, UP and DN, and ``up_width_ps`` and ``dn_width_ps`` are the mean widths of the UP and DN pulses. ``divider_pulse_ok`` is 1 when UP and DN each give exactly one pulse for every reference edge (at least two), each mean width stays under t_PFD + 100 ps, so every pulse is ended by the reset, and the ``fb`` pulse was measured. The counting lines are tested against hand-made waveforms in ``tests/test_pfd_bench.py``.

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

The divider's pulse ends before UP and DN at every corner, by 357 ps at tt, 616 ps at ss and 189 ps at ff, and UP and DN give one pulse a cycle, 9 to 22 ps longer than t_PFD. The bench takes about 5 CPU minutes a corner (``time`` of the ``signoff sim`` command, 4.8 to 5.0 minutes at tt and ss), most of it in the divider, against 75 s before the fourth copy was added. The supply power of the detector and the pump together, 391 µW at tt, is measured by the pump bench (see the ratioed pump note).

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
