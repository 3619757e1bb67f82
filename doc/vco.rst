Oscillator, tank and clock buffer
=================================

``jelra_vco`` is a complementary cross-coupled LC oscillator with a PMOS tail. Its tank is the coil model ``jelra_coil``, connected outside the cell between ``outp`` and ``outn``, together with a fixed MIM capacitor, a 4-bit binary MIM bank and four pairs of accumulation varactors tuned by ``vtune``. ``jelra_ckbuf`` turns one tank node into the full-swing clock of the divider and loads the other node with an identical dummy.

.. list-table:: Ports of ``jelra_vco``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground
   * - ``ib``
     - input
     - reference current, 100 µA sunk by ``jelra_bias`` (``ib_vco``)
   * - ``en``
     - input
     - high to run. Low pulls ``ib`` to ``vdd`` and turns the tail off
   * - ``vtune``
     - input
     - tuning voltage, window 0.35 to 1.45 V, 0.9 V at mid-tune. Frequency rises with ``vtune``
   * - ``b0`` to ``b3``
     - input
     - bank code, ``b3`` the most significant bit. Code 0 is the highest band and code 15 the lowest
   * - ``outp``, ``outn``
     - output
     - tank nodes, also the coil terminals

.. list-table:: Ports of ``jelra_ckbuf``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground
   * - ``ib``
     - input
     - 20 µA sunk by ``jelra_bias`` (``ib_buf``), ended in a diode
   * - ``inp``, ``inn``
     - input
     - tank nodes. ``inp`` drives the clock and ``inn`` the dummy
   * - ``ck``
     - output
     - CMOS clock to the first ``jelra_div23`` cell, in phase with ``inp``

Tank
----

The coil is an ideal pi model of 1.0 nH with 3.07 Ω in series (Q = 10 at 4.88 GHz) and 40 fF from each end to ground. With 1.0 nH, the band from 4.50 to 5.25 GHz needs 1.25 to 0.92 pF of differential capacitance. The active devices, the varactors, the bank switches when off, the coil ends and the loads supply about two thirds of the top-band value, and the fixed MIM capacitor ``xcfix`` (11.4 × 11.4 µm, about 0.27 pF across the tank) sets the rest. The bank adds about 0.33 pF differential from code 0 to code 15.

At mid-tune the bands run from 5.298 GHz (code 0) to 4.540 GHz (code 15) at tt, and the window widens this to 4.49 to 5.38 GHz. The range keeps 4.80 and 4.96 GHz inside it when the total capacitance moves by 8% over corners, which moves the frequency by 4%. The slow corner needs 5.16 GHz at tt to reach 4.96 GHz, and the fast corner needs 4.62 GHz at tt to reach 4.80 GHz.

Active core
-----------

The NMOS pair (``nfet_01v8_lvt``, 72/0.3 µm) is at twice the minimum length to lower flicker noise, and the PMOS pair (``pfet_01v8_lvt``, 160/0.35 µm) is at the minimum length of the lvt PMOS. A standard ``pfet_01v8`` at 0.3 µm carries about a seventh of the current of the lvt device at the same source-gate voltage (89 against 620 µA for 10 µm at 1.2 V), which leaves the tail no headroom in a 1.8 V stack.

The widths were set by start-up in the lowest band at ss (1.71 V, 125 °C), where the bank switches are on and the tank loss is highest. There the oscillator reaches 0.7 V of differential amplitude within about 6 ns.

The tail ``xmt`` (``pfet_01v8_lvt``, 200/0.5 µm) is 50 units of the diode ``xmd`` (4/0.5 µm) that takes the 100 µA from ``ib``. The stack of the two pairs leaves the tail little headroom, so it runs in triode, and its current is set by the supply and the pairs as much as by the mirror. The cell then draws 7.88 mW at tt with its reference and ladder, within the 8 mW budget. An 800 fF MIM capacitor from ``ib`` to ``vdd`` filters the mirror. ``en`` low turns on ``xme``, which pulls ``ib`` to ``vdd``.

Band bank
---------

Each bit is a MIM capacitor from each tank node to its own switch node, with an NMOS switch between the two switch nodes. The least significant bit has 5 × 5 µm capacitors and an 8/0.15 µm switch, and the higher bits scale the capacitor area and the switch width by 2, 4 and 8. Two inverters per bit make the switch gate and its complement. The complement feeds 48 kΩ ``res_high_po`` resistors on both switch nodes, so that an off switch has its drains at ``vdd`` (junctions reverse biased, gate 1.8 V below them) and an on switch has them at ground with the full gate drive. The switch on-resistance against the unit gives a Q near 25, which costs little because the bank holds at most a quarter of the tank capacitance.

Binary weights give equal steps of capacitance and so unequal steps of frequency, from 62 MHz at the top of the range to 43 MHz at the bottom, with a mean of 50.5 MHz at tt.

Varactors
---------

Each side of the tank carries four varactor segments. A segment is a 600 fF MIM coupling capacitor from the tank node to the gate of a ``cap_var_lvt`` varactor, whose well is on ``vtune``. A 5 kΩ ``res_high_po`` biases each gate from one tap of a ladder at 0.43, 0.63 and 0.82 of ``vdd``, or from ``vdd`` itself (0.77, 1.13, 1.48 and 1.8 V at tt). The varactor capacitance rises with gate-to-well voltage through a step about 0.4 V wide, centred near 0.3 V at tt. The taps place the steps of the segments at about 0.47, 0.83, 1.18 and 1.5 V of ``vtune``, and the tank swing of about 0.5 V peak on each gate widens each step further, so the sum is close to linear over the window. A rising ``vtune`` lowers the capacitance and raises the frequency.

The segments span more than the window because the whole characteristic moves with the corner. The kit shifts the varactor step by +0.11 V at ss and by -0.11 V at ff, and the taps follow ``vdd`` by -5% and +5%, so the curve moves about 0.2 V down in ``vtune`` at ss and 0.2 V up at ff. The top segment is already biased from ``vdd``, so at ss Kvco still falls above about 1.2 V.

The varactor unit is the kit's 2 × 0.18 µm gate, repeated 22 times with its ``vm`` multiplier (37 to 90 fF a segment at 5 GHz). The kit model puts a series resistance of poly, contacts and well in front of the capacitance, and it grows with both gate width and length. At 5 GHz in accumulation the Q is 13 for 2 × 0.18 µm, 2.8 for 5 × 0.5 µm and 0.7 for 24 × 0.5 µm.

The ladder is about 8.5 kΩ in all (210 µA). When ``vtune`` moves, the charge of every segment flows through its tap, and the taps of a ladder of 90 kΩ moved with ``vtune`` during the bench ramp. The 5 kΩ gate resistors load the tank less than the varactors' own loss. The ladder keeps drawing its current while ``en`` is low. With ``en`` low and the 100 µA sink still on, the cell draws 0.28 mA at tt and the tail is off.

The ``vtune`` input capacitance at mid-tune is 0.54 pF at tt (``ctune_pf``), above the 0.3 pF that the loop filter's C2 allows for. The filter's drawn C2 must drop by about 0.25 pF to keep the total at 1.5 pF, and the corner values below set how far.

Clock buffer
------------

``jelra_ckbuf`` couples ``inp`` through a 60 fF MIM capacitor into an inverter (1.5/0.15 µm NMOS, 3/0.15 µm PMOS) biased at its own trip point by a 95 kΩ ``res_high_po`` from output to input. A second inverter of the same size is coupled and self-biased in the same way, through 40 fF and 95 kΩ. Two DC-coupled inverters (2 and 4 µm, then 4 and 8 µm) drive ``ck``, so ``ck`` is in phase with ``inp``. ``inn`` drives an exact copy of the first two stages, so both tank nodes see the same load. The 20 µA on ``ib`` ends in a diode-connected PMOS, because the self-biased inverters need no reference. The buffer draws 1.52 mW at tt, within its 2 mW budget.

Testbench
---------

``jelra/benches/vco.py`` (bench ``vco``) runs ``jelra_bias``, ``jelra_vco`` with ``jelra_coil``, ``jelra_ckbuf`` and ``jelra_cml`` into ``converter_clock_load``, each on its own supply source. The first ``jelra_div23`` cell loads ``ck``, with ``p`` and ``modin`` low so that it divides by 2. Without that cell in the netlist the bench loads ``ck`` with 15 fF and an inverter of 2/0.15 and 1/0.15 µm instead. A 200 µA, 100 ps current pulse into ``outp`` starts the oscillator. At ss the coupling networks of the clock buffer settle until about 11 ns after the start, and ``ck`` misses edges until then.

For each of the 16 codes, in one ngspice process, ``vtune`` rests at 0.15 V for 2.5 ns and then ramps to 1.58 V in 27.5 ns, with a 4 ps step cap. At tt the oscillator reaches 90% of its amplitude within 1.8 ns at code 0 and 2.9 ns at code 15, before ``vtune`` enters the window at 6.35 ns. Frequency is taken from the rising zero crossings of ``outp − outn`` in blocks of three cycles, with ``vtune`` at the middle of each block.

The ramp runs ahead of the static curve, because the varactor gates follow ``vtune`` through their bias resistors. The bench therefore measures the middle code at fixed ``vtune`` of 0.55, 0.9 and 1.25 V (14 ns each, counted after 6 ns) and subtracts the lag that it finds, interpolated in ``vtune``, from every curve. The lag is 41 to 59 mV at tt. Two more fixed points (code 2 at 0.7 V, code 13 at 1.1 V) check the correction, and their largest difference from the corrected curves is printed as ``ramp_error_mhz``.

The figures follow from the corrected curves over the window 0.35 to 1.45 V.

.. list-table:: Figures of bench ``vco``
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``f_low_ghz``, ``f_high_ghz``
     - lowest and highest frequency of any code inside the window
   * - ``step_mhz``
     - mean band step at mid-tune, code 0 to code 15
   * - ``overlap_min_pct``
     - smallest overlap of adjacent codes (top of the lower band minus bottom of the upper band) as a share of the mean step
   * - ``reach_min_mhz``
     - smallest reach above or below the frequency at mid-tune, over all codes
   * - ``kvco_min``, ``kvco_max``
     - gain in MHz/V over each band's reach used by the loop, ±(half the local step + f/256) about its mid-tune frequency, over all 16 codes. The gain is a straight-line fit over 0.12 V
   * - ``kvco_lock_min``, ``kvco_lock_max``
     - the same, over the codes whose mid-tune frequency lies within that reach of 4.80 or 4.96 GHz
   * - ``ctune_pf``
     - ``vtune`` input capacitance, the charge drawn per volt of ramp over 0.85 to 0.95 V at the band nearest 4.88 GHz, with the oscillator running
   * - ``power_mw``, ``ckbuf_power_mw``
     - supply power of ``jelra_vco`` (with its 100 µA reference) and of ``jelra_ckbuf`` over the ramp, at the band nearest 4.88 GHz
   * - ``ramp_lag_mv``, ``ramp_error_mhz``
     - largest lag removed, and largest error left at the two check points
   * - ``ck_missed``, ``ck_swing_pct``
     - largest difference between the counts of tank and ``ck`` edges inside the window, and the smallest ``ck`` swing (0.5 to 99.5 percentile) as a share of ``vdd``, over all codes

The tuning table goes to ``vco_tuning.csv`` in the run folder (code, ``vtune``, frequency) with a plot, and the lock points of 4.80 and 4.96 GHz to ``vco_points.log``. ``tuning(corner, folder, codes)`` returns the corrected curves for the loop bench, and ``lock_point(table, frequency)`` picks the code that reaches the frequency nearest to mid-tune and the ``vtune`` there. ``tests/test_vco_bench.py`` covers the measurement code.

Results
-------

Every figure below is from the schematic (transistor netlist with junction areas and the ``cw*`` wire loads), with the first ``jelra_div23`` cell as the load of ``ck``. The tt and ss columns were run with ``signoff sim signoff/jelra.toml vco --corner tt`` (and ``--corner ss``). The ff column was run with the same bench module, ``python3 -m jelra.benches.vco``, on the kit's corner files as signoff lists them (ff process, 1.89 V, -40 °C, res and cap low). Run that way at tt and ss, the module repeated the signoff figures to the last digit.

.. list-table:: Bench ``vco``, schematic, ``python3 -m jelra.benches.vco`` at each corner
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss
     - ff
   * - ``f_low_ghz``
     - GHz
     - 4.488
     - 4.377
     - 4.573
   * - ``f_high_ghz``
     - GHz
     - 5.384
     - 5.310
     - 5.398
   * - ``step_mhz``
     - MHz
     - 50.5
     - 54.7
     - 45.1
   * - ``overlap_min_pct``
     - %
     - 139.4
     - 95.1
     - 177.7
   * - ``reach_min_mhz``
     - MHz
     - 51.8
     - 47.8
     - 47.7
   * - ``kvco_min``
     - MHz/V
     - 91.4
     - 72.8
     - 76.0
   * - ``kvco_max``
     - MHz/V
     - 168.5
     - 145.5
     - 184.0
   * - ``kvco_lock_min``
     - MHz/V
     - 103.8
     - 80.8
     - 88.3
   * - ``kvco_lock_max``
     - MHz/V
     - 142.8
     - 130.4
     - 158.4
   * - ``ctune_pf``
     - pF
     - 0.541
     - 0.310
     - 0.916
   * - ``power_mw``
     - mW
     - 7.875
     - 6.400
     - 9.132
   * - ``ckbuf_power_mw``
     - mW
     - 1.520
     - 1.110
     - 1.724
   * - ``ramp_lag_mv``
     - mV
     - 58.5
     - 47.3
     - 64.7
   * - ``ramp_error_mhz``
     - MHz
     - 0.593
     - 0.780
     - 0.844
   * - ``ck_missed``
     - count
     - 1
     - 14
     - 1
   * - ``ck_swing_pct``
     - %
     - 102.7
     - 93.9
     - 106.1
   * - lock codes, 4.80 and 4.96 GHz
     - code, V
     - 9 at 0.84 V and 6 at 0.93 V
     - 8 at 1.10 V and 5 at 1.06 V
     - 10 at 0.76 V and 7 at 0.98 V
   * - ngspice CPU
     - s
     - 367
     - 333
     - 407

Every band reaches more than its ±(half step + one count) at all three corners, adjacent bands overlap by at least 95% of a step, and 4.80 and 4.96 GHz lie inside the range at each corner. Kvco is not held to 100 to 150 MHz/V over the whole reach. In the bands that the loop uses it falls to 81 MHz/V at the top of the reach at ss, where the varactor steps have moved below the window, and rises to 158 MHz/V at ff. The ``vtune`` capacitance moves from 0.31 pF at ss to 0.92 pF at ff, with the varactor corner parameters. The missed ``ck`` edges at ss all fall in the first 11 ns after the start, while the buffer's coupling networks settle. The runs took 333 to 407 CPU seconds of ngspice a corner, above the 3 minutes planned for the bench.

.. figure:: tuning_curves.png

   Tuning curves of codes 0 to 15 at tt after lag removal, bench ``vco``, schematic. The dashed lines mark 4.80 and 4.96 GHz.

.. list-table:: Band figures at tt, bench ``vco``, schematic
   :header-rows: 1

   * - Code
     - f at 0.35 V (GHz)
     - f at 0.9 V (GHz)
     - f at 1.45 V (GHz)
     - Reach below, above (MHz)
     - Reach needed (MHz)
     - Kvco over the reach (MHz/V)
   * - 0
     - 5.222
     - 5.298
     - 5.384
     - 77, 86
     - 52
     - 135 to 168
   * - 1
     - 5.162
     - 5.236
     - 5.319
     - 74, 84
     - 51
     - 132 to 165
   * - 2
     - 5.104
     - 5.176
     - 5.257
     - 72, 81
     - 50
     - 126 to 158
   * - 3
     - 5.047
     - 5.117
     - 5.197
     - 70, 79
     - 48
     - 123 to 155
   * - 4
     - 4.996
     - 5.065
     - 5.142
     - 68, 78
     - 47
     - 119 to 151
   * - 5
     - 4.943
     - 5.010
     - 5.085
     - 67, 75
     - 47
     - 117 to 147
   * - 6
     - 4.891
     - 4.956
     - 5.030
     - 65, 74
     - 46
     - 114 to 143
   * - 7
     - 4.841
     - 4.904
     - 4.976
     - 63, 72
     - 44
     - 114 to 139
   * - 8
     - 4.795
     - 4.857
     - 4.927
     - 62, 70
     - 43
     - 108 to 136
   * - 9
     - 4.747
     - 4.807
     - 4.876
     - 60, 69
     - 43
     - 106 to 133
   * - 10
     - 4.701
     - 4.759
     - 4.826
     - 58, 67
     - 42
     - 104 to 130
   * - 11
     - 4.655
     - 4.712
     - 4.778
     - 57, 65
     - 41
     - 101 to 126
   * - 12
     - 4.615
     - 4.670
     - 4.734
     - 56, 64
     - 40
     - 99 to 124
   * - 13
     - 4.571
     - 4.626
     - 4.688
     - 54, 63
     - 40
     - 94 to 120
   * - 14
     - 4.530
     - 4.583
     - 4.644
     - 53, 61
     - 39
     - 93 to 118
   * - 15
     - 4.488
     - 4.540
     - 4.600
     - 52, 60
     - 39
     - 91 to 116

At tt the lock points are code 9 at 0.84 V for 4.80 GHz and code 6 at 0.93 V for 4.96 GHz, and every band reaches more than its ±(half step + one count). At a fixed varactor slope Kvco follows the cube of the frequency, so it spans 91 to 169 MHz/V over all 16 bands. In the bands that the loop uses at tt it spans 104 to 143 MHz/V.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first deck drew 18 µA and did not oscillate.
     - The tail diode sat on an internal node instead of the ``ib`` port, so no current reached the mirror.
     - The diode, the mirror gate, the enable switch and the filter capacitor moved to ``ib``.
   * - Varactors of 12 × 0.5 µm, and then 24 × 0.5 µm, gave a Kvco near 60 MHz/V, and doubling the area raised the frequency instead of lowering it.
     - The kit model's series resistance grows with gate width, and at 5 GHz the Q of the wide gates fell below 1, so the tank saw a resistor rather than a capacitance.
     - Units of 2 × 0.18 µm repeated with ``vm`` (Q near 13), with 600 fF coupling capacitors.
   * - With taps at 0.8, 1.2 and 1.6 V, Kvco fell to 27 MHz/V between 1.25 and 1.45 V.
     - The segment biased at 0.8 V was fully depleted above about 1.1 V, so only two segments still tuned at the top of the window.
     - Taps raised to 0.88, 1.28 and 1.69 V.
   * - The first bench, a 65 ns ramp a code, took 8.4 CPU minutes a corner.
     - About 1.7 ms per 4 ps step with the loads and the bias in the deck.
     - Ramp of 27.5 ns, with its lag measured at fixed points and removed.
   * - The ramp read up to 15 MHz below fixed-``vtune`` points, and Kvco fell at the bottom of the window.
     - The taps of a 90 kΩ ladder and the gate resistors carried the varactor charge during the ramp, and the ramp began inside the window before the gates had reached their steady lag.
     - Ladder of 9 kΩ, gate resistors of 5 kΩ and a ramp that starts at 0.15 V, which left 5 to 10 MHz. The bench now measures the lag at fixed points and removes it.
   * - The bench powered ``jelra_cml`` from a node without a source, so the converter buffer loaded the tank while switched off.
     - A stand-in supply line was dropped when the real cell replaced the stand-in capacitors.
     - The bench gives ``jelra_cml`` its own supply source. Every figure in this note comes from runs after the fix.
   * - At ss the lowest band grew to only 0.13 V of amplitude in 30 ns, and code 8 took about 10 ns to settle.
     - Pairs of 48 and 120 µm on a tail of 44 units had too little transconductance for the tank loss at 1.71 V and 125 °C with the whole bank switched in.
     - Pairs widened to 72 and 160 µm, the tail to 50 units, and ``xcfix`` reduced to keep the range.
   * - At ss ``ck`` stayed near ``vdd`` with 40 mV of swing.
     - Only the first inverter was self-biased. Its offset, amplified by the DC-coupled stages after it, held the driver near one rail while the small signal at 125 °C could not switch it.
     - The second stage is coupled and self-biased like the first, and one more inverter was added before the driver.
   * - With three segments, at ss the reach above mid-tune fell to 39 MHz against 40 to 52 MHz needed, and Kvco to 41 MHz/V at the top of the window.
     - The kit moves the varactor step by +0.11 V at ss and the taps fall with ``vdd``, so the segment biased at 0.94 ``vdd`` was past its step at the top of the window.
     - Four segments of 22 units in place of three of 26, the top one biased from ``vdd`` and the ladder taps at 0.43, 0.63 and 0.82 ``vdd``.
   * - ``ck`` swung to 1.64 V at code 0 and missed edges.
     - The driver of 2 and 4 µm was too weak for the divider input at 5.3 GHz. Most missed edges were counted while the tank was still starting.
     - Second stage and driver widened by 1.5 times, and edges counted only inside the window.
