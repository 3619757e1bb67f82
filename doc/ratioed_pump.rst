Ratioed charge pump
===================

``jelra_cp`` is the charge pump of the loop. Its down current is set above its up current by the ratio

.. math::

   \frac{I_{dn}}{I_{up}} = 1 + \frac{2\,t_{inv}}{t_{PFD}}

where t_inv is the delay of the one inverting gate between the detector's UP output and the PMOS switch, and t_PFD is the width of the overlap pulse on UP and DN with aligned inputs. The ratio comes from N. Kamal, S.F. Al-Sarawi and D. Abbott, "Reference spur suppression technique using ratioed current charge pump", Electronics Letters, 2013, section "Ratioed current CP" (equations 3 and 4). Because the up current starts and stops t_inv after its logic pulse, the UP pulse must last 2·t_inv longer than DN for the ripple above and below the mean of vctrl to balance, and charge balance then asks for the larger down current.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground
   * - ``ib``
     - input
     - 25 µA sunk by ``jelra_bias`` (``ib_cp``) from the pump's PMOS reference
   * - ``up``
     - input
     - detector UP, active high
   * - ``dn``
     - input
     - detector DN, active high, drives the sink switches directly
   * - ``hold``
     - input
     - high connects ``out`` to ``vmid`` and turns both switches off
   * - ``vmid``
     - input
     - mid-supply voltage from ``jelra_bias``
   * - ``trim0``, ``trim1``, ``trim2``
     - input
     - trim code, ``trim2`` the most significant bit, code 4 nominal
   * - ``out``
     - output
     - vctrl, to the loop filter and the oscillator

Circuit
-------

The 25 µA from ``ib`` flows through a self-biased cascode PMOS reference (``xmpref`` under ``xmpcr``). A res_high_po resistor between the two gates (``xrp``) sets the cascode gate about 0.2 V below the source gate, which holds the source device just in saturation. A second copy of the reference feeds 25 µA into the NMOS reference (``xmnref`` under ``xmncr``), built the same way with ``xrn``. Each reference carries replicas of the switches that sit in series with the output devices, so the reference and the output devices see the same source voltage.

The up source is a cascoded PMOS mirror at four times the reference (100 µA), switched at its source by ``xmpsw``. The down sink is a cascoded NMOS mirror switched at its source by ``xmnsw`` and, in series, by the hold switch ``xmnhold``. Switching at the source keeps the switch edges away from ``out`` behind the cascode. The UP gate ``xgup`` is a NAND of ``up`` and the inverted ``hold``, so when hold is low it is the one inversion on the up side, and its output ``upb`` drives the PMOS switch. DN drives the NMOS switch gates directly.

Every mirror array is built from identical unit devices repeated with ``m``. A single device with many fingers (``nf``) does not scale linearly in the kit model, and at 4, 36 and 1 fingers the per-finger current differed by up to 20%, which would have set the ratio and the trim steps by accident.

Width ratio
-----------

The sink reference holds 8 units of 1 µm by 0.5 µm. The output sink holds 36 units of 1.0152 µm by 0.5 µm, and the trim legs hold 1, 2 and 4 more units of the same size. At code 4 (main array and the 4-unit leg) the output carries 40 units, so the geometric ratio is Idn/Iup = 40 × 1.0152 / (8 × 4) = 1.269. The unit width was chosen from the pump bench so that the measured ratio at ``out`` = 0.9 V at tt equals the target computed from the measured t_inv and t_PFD. Every sink unit has its own switch unit and hold unit (0.5 µm by 0.15 µm), so the drop across the switches, and with it the step size, does not change with the code.

Trim
----

The legs add 1, 2 and 4 units, each 2.5% of Idn at code 4. A leg is switched by its cascode gate, which a transmission gate connects to ``vbnc`` when the bit is high and an NMOS grounds when the bit is low. The gate lines are static, so the switching of the legs adds nothing to the charge of a pulse.

.. list-table:: Ratio against trim code (pump bench, schematic, tt)
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Idn/Iup
     - 1.1397
     - 1.1714
     - 1.2030
     - 1.2347
     - 1.2664
     - 1.2980
     - 1.3297
     - 1.3613
   * - Change from code 4
     - −10.0%
     - −7.5%
     - −4.9%
     - −2.5%
     - 0
     - +2.5%
     - +5.0%
     - +7.5%

Measurement
-----------

The pump bench (``python3 -m jelra.benches.pump``) runs the detector, the pump and ``jelra_bias`` together. ``ref`` and ``fb`` come from 160 MHz pulse sources with 50 ps edges behind 50 Ω and 100 fF, and ``out`` is held at 0.9 V by a source, whose current is the pump output. Four transients are run with ``fb`` delayed by −60, 0, 60 and 120 ps, and every figure is taken on the third reference edge because the bias lines are still settling after the first.

* t_PFD is the overlap of the UP and DN pulses at the detector outputs with aligned inputs, between their crossings of vdd/2.
* t_inv is the mean of the two delays from ``up`` crossing vdd/2 to ``xcp.upb`` crossing vdd/2, on the internal gate node of the PMOS switch.
* Iup and Idn come from operating points with ``up`` or ``dn`` held high, at each trim code.
* The static offset is the feedback delay at which the charge into ``out`` over one reference cycle is zero, interpolated between the two runs that bracket it. It is positive when ``fb`` lags ``ref``.
* The hold leakage is the mean current into ``out`` over one cycle with ``hold`` high and ``fb`` 1 ns late. In that run the pump's ``vmid`` pin is fed from a source at the voltage of ``out``, so the figure is the pump's own leakage and not the error of ``vmid``.
* The spread of each current is its largest change over ``out`` = 0.35 to 1.45 V at code 4, in percent of its value at 0.9 V.

The function ``static_offset(corner, folder)`` of the same module runs the four transients alone and returns the offset in seconds, for the loop bench to place the reference edge.

Results
-------

All figures come from ``signoff sim signoff/jelra.toml pump`` at each corner, on the schematic (transistor netlists of ``jelra_bias``, ``jelra_pfd`` and ``jelra_cp``). The target ratio and the error are computed at each corner from that corner's t_inv and t_PFD.

.. list-table:: Pump bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - t_PFD (ps)
     - 308.5
     - 429.8
     - 238.2
   * - t_inv (ps)
     - 41.06
     - 54.44
     - 28.53
   * - Iup (µA)
     - 99.58
     - 79.12
     - 124.6
   * - Idn at code 4 (µA)
     - 126.1
     - 100.6
     - 157.4
   * - Idn/Iup at code 4
     - 1.2664
     - 1.2710
     - 1.2627
   * - Target 1 + 2·t_inv/t_PFD
     - 1.2662
     - 1.2533
     - 1.2396
   * - Error (trim steps)
     - 0.006
     - 0.555
     - 0.732
   * - Static offset (ps)
     - 1.32
     - 35.03
     - −5.33
   * - Hold leakage (nA)
     - 0.36
     - 8.58
     - 0.36
   * - Iup spread, 0.35 to 1.45 V (%)
     - 0.39
     - 2.06
     - 0.21
   * - Idn spread, 0.35 to 1.45 V (%)
     - 1.40
     - 2.19
     - 0.98
   * - Detector and pump supply power (µW)
     - 391
     - 352
     - 428
   * - ngspice CPU time (s)
     - 114
     - 86
     - 117

The specification's row for the ratio holds the error within ±0.5 steps at tt only. At ss and ff the nearest code is 3, which leaves −0.46 and −0.28 steps. The currents follow ``ib_cp``, which the bias block sets to vmid/Rb, so Iup moves with the resistor corner while Icp·R1 stays fixed. The ss spread is at 1.71 V, where the up source loses about 2% as ``out`` approaches 1.45 V. The detector and the pump draw 391 µW together at tt, well inside the 1.5 mW budget that they share with the bias block.

Static offset
-------------

With ideal rectangular currents the offset in lock would be t_PFD·(Idn/Iup − 1) = 2·t_inv, about 82 ps at tt. The bench measures 1.3 ps. When a source-switched mirror turns off, the charge on its internal nodes (the switch drain, the source of the mirror device and the cascode source) keeps flowing through the cascode into ``out`` until the device cuts off, and when it turns on that charge is restored from the supply. The up side stores more of this charge than the down side. With aligned inputs an ideal pump at this ratio would deliver a net −8.2 fC a cycle, and the bench measures about zero, so the tails add about +8 fC a cycle to the up side. The loop therefore settles with ``fb`` almost aligned to ``ref``, and the loop bench takes the offset from ``static_offset`` rather than from 2·t_inv. Whether the ratio still balances the ripple is decided by the spur bench, which searches the trim code.

Departures from the letter
--------------------------

The letter sizes the down mirror from square-law currents with channel-length modulation (equations 5 to 8). This design departs from that derivation as follows.

* The width ratio is not computed from equation 8. The kit devices at 0.5 µm length are far from square law at these overdrives, so the unit width was set against the simulated Idn/Iup at 0.9 V instead.
* Both mirrors are cascoded, which removes the λ·V_DS terms of equations 5 to 7. Only the width ratio is left to set, and the currents hold within 2.2% over the tuning window at every corner, where the letter's simple mirrors would not.
* The ratio is set in the unit width of arrays of whole devices, not in the finger count, because the kit model does not scale fingers linearly.
* The ratio is set at typical only, and a 3-bit trim on the down mirror takes up the spread of t_inv/t_PFD over corners, which moves the target between 1.240 (ff) and 1.266 (tt).
* The letter takes t_inv and t_PFD from a transistor simulation as fixed numbers. Here they are measured at every corner with the bias block and the mirrors in place, and the loop uses the measured static offset because the current tails above move it far from 2·t_inv.

Hold
----

With ``hold`` high the transmission gate ``xthold`` (2 µm NMOS and 4 µm PMOS) connects ``out`` to ``vmid``, the NAND holds ``upb`` high and the series hold switches open every sink path, so the pump stops driving vctrl during the band search. C1 of the filter still settles through R1 with a time constant of about 0.57 µs. The pump's leakage into ``out`` is 0.36 nA at tt and 8.6 nA at ss (125 °C).

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The least significant leg gave 1.9% steps and the most significant leg added 5.8 µA instead of about 12.7 µA.
     - Mirror devices were drawn with ``nf``, and the kit model does not scale current linearly with the finger count.
     - Every mirror array is now whole unit devices repeated with ``m``.
   * - Code 0 gave −8.5% instead of −10%.
     - All legs shared one down switch, so its drop, and the gate drive of every unit, changed with the code.
     - Each sink unit has its own switch and hold unit, and the reference has replicas at the same current density.
   * - The static offset moved from 15 to 62 ps when only the bias decoupling changed.
     - The first pulses kicked ``vbp`` and ``vbn`` through the gate capacitance of the source-switched devices, and the bench measured the second cycle while the bias lines were still recovering.
     - 3.2 pF on ``vbp`` and ``vbn``, and the figures are taken on the third cycle. In a ten-cycle hand run with 2.45 pF the third and later cycles differed by less than 0.4 fC (about 4 ps of offset).
   * - Wider PMOS units (8 µm) gave 1.9% spread at ss, but the net charge with aligned inputs was +4.8 fC, so the offset fell well below zero.
     - Larger internal nodes stored more tail charge on the up side.
     - 6 µm units, with 2.1% spread at ss.
