Oscillator, tank and clock buffer
=================================

``jelra_vco`` is a complementary cross-coupled LC oscillator with a PMOS tail. Its tank is the coil model ``jelra_coil``, connected outside the cell between ``outp`` and ``outn``, together with a fixed MIM capacitor, a 4-bit binary MIM bank and six pairs of accumulation varactors tuned by ``vtune``. ``jelra_ckbuf`` turns one tank node into the full-swing clock of the divider and loads the other node with an identical dummy.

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
     - high to run. Low pulls ``ib`` and the tail gate to ``vdd`` and turns the tail off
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

The coil is an ideal pi model of 1.0 nH with 3.07 Ω in series (Q = 10 at 4.88 GHz) and 40 fF from each end to ground. With 1.0 nH, the band from 4.50 to 5.25 GHz needs 1.25 to 0.92 pF of differential capacitance. The active devices, the varactors, the bank switches when off, the coil ends and the loads supply about two thirds of the top-band value, and the fixed MIM capacitor ``xcfix`` (10.6 × 10.6 µm, about 0.23 pF across the tank) sets the rest. The bank adds about 0.33 pF differential from code 0 to code 15.

At mid-tune the bands run from 5.284 GHz (code 0) to 4.532 GHz (code 15) at tt, and the window widens this to 4.48 to 5.37 GHz. The range keeps 4.80 and 4.96 GHz inside it when the total capacitance moves by 8% over corners, which moves the frequency by 4%. The slow corner needs 5.16 GHz at tt to reach 4.96 GHz, and the fast corner needs 4.62 GHz at tt to reach 4.80 GHz.

Active core
-----------

The NMOS pair (``nfet_01v8_lvt``, 72/0.3 µm) is at twice the minimum length to lower flicker noise, and the PMOS pair (``pfet_01v8_lvt``, 160/0.35 µm) is at the minimum length of the lvt PMOS. A standard ``pfet_01v8`` at 0.3 µm carries about a seventh of the current of the lvt device at the same source-gate voltage (89 against 620 µA for 10 µm at 1.2 V), which leaves the tail no headroom in a 1.8 V stack.

The widths were set by start-up in the lowest band at ss (1.71 V, 125 °C), where the bank switches are on and the tank loss is highest. There the oscillator reaches 0.6 V of differential amplitude 6 ns after the start and 0.7 V after 8 ns (bench ``vco`` at ss, code 15, schematic), so the lowest band at ss enters the window at 0.35 V with its amplitude still growing by about 15%.

The tail ``xmt`` (``pfet_01v8_lvt``, 200/0.5 µm) is 50 units of the diode ``xmd`` (4/0.5 µm) that takes the 100 µA from ``ib``. The stack of the two pairs leaves the tail little headroom, so it runs in triode, and its current is set by the supply and the pairs as much as by the mirror. The cell then draws 7.87 mW at tt with its reference and ladder, within the 8 mW budget. The tail gate is driven from the diode through a low-pass filter (section Tail filter). ``en`` low turns on ``xme`` and ``xmef``, which pull ``ib`` and the tail gate to ``vdd``.

Tail filter
-----------

The gate of the tail ``xmt`` (node ``tg``) is separated from the diode ``xmd``. A 150 kΩ ``res_high_po`` (``xrf``, 0.35 × 160 µm) runs from ``ib`` to ``tg``, and two 1.8 pF MIM capacitors (``xcf1`` and ``xcf2``, 30 × 30 µm) hold ``tg`` to ``vdd``. With the gate capacitance of the tail, the pole from ``ib`` to ``tg`` lies at 230 kHz at tt, 176 kHz at ss and 300 kHz at ff (AC run of ``jelra_bias`` and ``jelra_vco`` at the DC operating point, tank nodes at rest at 0.77 V, schematic). ``xmef`` pulls ``tg`` to ``vdd`` together with ``ib`` when ``en`` is low, and the tail then carries 6 nA at tt and 0.24 µA at ss, as it did without the filter. Only the leakage of ``xmef`` flows through ``xrf``, so ``tg`` sits within 0.5 mV of ``ib`` at ss (125 °C) and within 0.1 mV at tt and ff.

The filter keeps the noise of ``jelra_bias`` out of the oscillator. The 100 µA reference carries the noise of the beta-multiplier core (its NMOS pair, its degeneration resistor and the output mirror), and the tail mirror multiplies it by 50. The oscillator's mean impulse sensitivity (−0.119 rad/pC at tt) turns this slow tail noise into frequency noise, and the loop suppresses the oscillator's noise only below its bandwidth of 1.5 to 2 MHz. Without the filter, 70% of the oscillator's integrated jitter power came from 0.3 to 2 MHz. There the 800 fF that sat on ``ib`` filtered nothing, because with the diode's 1/gm it made a pole of tens of MHz. The resistor's own thermal noise (50 nV/√Hz) stays below the bias noise at the diode's gate, because the 4/0.5 µm diode has a low transconductance. At 1 MHz ``xrf`` gives 9.3% of the noise current into the tank and ``jelra_bias`` 85.7%, against 99.1% before.

.. list-table:: Tail filter, before and after, tt, schematic
   :header-rows: 1

   * - Figure
     - Without the filter
     - With the filter
     - Run
   * - tail current noise at 100 kHz, 1 MHz, 2 MHz (pA/√Hz)
     - 2112, 995, 852
     - 1954, 231, 104
     - ``.noise`` of ``jelra_bias`` and ``jelra_vco``, tank at rest (0.77 V)
   * - free-running phase noise at 1 MHz (dBc/Hz)
     - −87.9
     - −102.0
     - noise budget, estimate
   * - oscillator jitter, 10 kHz to 40 MHz (fs rms)
     - 2491
     - 875
     - noise budget, estimate
   * - total jitter, 10 kHz to 40 MHz (fs rms)
     - 2508
     - 922
     - noise budget, estimate
   * - tail current within 1% after ``en``
     - 0.12 µs
     - 3.75 µs
     - transient of ``jelra_bias`` and ``jelra_vco``, tank held at 0.77 V

The noise budget figures come from ``jelra.noise.budget`` run as ``python3 -m jelra.noise`` runs it, a command bench at tt with the design loop values and every leaf block as schematic (``doc/noise.rst``). The column without the filter was given the lock point instead of its own sweep. At ss the same budget gives 0.50 ps in all and 0.35 ps from the oscillator, against 1.31 and 1.26 ps without the filter.

Choice of the pole
~~~~~~~~~~~~~~~~~~

A lower pole removes more of the bias noise but delays the tail current after ``en``. Several sizes were compared at tt before the budget was run on one of them. For each, a ``.noise`` run of ``jelra_bias`` and ``jelra_vco`` with the tank at rest (0.77 V) gave the tail current noise. The budget's oscillator phase noise without the filter, scaled at each offset by the ratio of the tail noise PSDs, then gave a jitter estimate. The scaled estimate of the chosen size was 0.97 ps in total, and the budget itself gave 0.92 ps.

.. list-table:: Filter sizes at tt, schematic, estimates from the scaled phase noise
   :header-rows: 1

   * - R (kΩ)
     - MIM on ``tg`` (pF)
     - Tail noise at 1 MHz (pA/√Hz)
     - Tail within 1% after ``en`` (µs)
     - Total jitter, scaled (ps rms)
   * - 150
     - 3.6
     - 231
     - 3.75
     - 0.97
   * - 150
     - 5.4
     - 165
     - 5.35
     - 0.79
   * - 150
     - 7.2
     - 128
     - 6.94
     - 0.68
   * - 298
     - 3.6
     - 126
     - not run
     - 0.66
   * - 52
     - 14.4
     - 178
     - not run
     - 0.83
   * - 150
     - 14.4
     - 69
     - not run
     - 0.47

Doubling the resistor at a fixed capacitance gave the same noise as doubling the capacitance at a fixed resistor, so the resistor's noise does not limit the filter at these values. The smallest size was kept. It meets the specification's 1.5 ps and its stretch of 1.2 ps, and of the sizes compared it has the highest pole, so it delays the tail least, and the least MIM area (3.6 pF against the 0.8 pF it replaced).

Start-up
~~~~~~~~

``en`` starts ``jelra_bias`` and the oscillator at the same time. The reference settles within about 0.1 µs, and ``tg`` then follows ``ib`` with the filter's time constant. The tail current reaches 1% of its final value at the times below (transient of ``jelra_bias`` and ``jelra_vco`` from ``en`` rising in 100 ps, tank held at 0.77 V, 5 ns step cap, schematic).

.. list-table:: Tail current after ``en``, schematic
   :header-rows: 1

   * - Corner
     - Within 10%
     - Within 3%
     - Within 1%
     - Refo cycles to 1%
   * - tt
     - 2.16 µs
     - 2.98 µs
     - 3.75 µs
     - 601
   * - ss
     - 2.49 µs
     - 3.56 µs
     - 4.56 µs
     - 729
   * - ff
     - 1.83 µs
     - 2.48 µs
     - 3.07 µs
     - 492

The sequencer waits 160 refo cycles for the bias and then 640 for the oscillator, 5 µs after ``en`` in all. The band search needs the tail within 1% at every corner, which takes at least 569 cycles after the bias wait (729 from ``en`` at ss), so the oscillator's wait was raised from 80 to 640 cycles. The model's cold start is then 15.8 to 17.1 µs over the corners (bench ``model``), inside the specification's 20 µs. The times were taken with the tank held rather than oscillating, because ``tg`` settles through the filter whatever the tank does. At the 1% point ``tg`` lies 4.9 mV (tt) and 7.2 mV (ss) from its final voltage. Two runs of the oscillating circuit of bench ``vco`` at code 9, with the tail gate forced at its final voltage and then at that distance, moved the mean tail current by 0.92% at tt and 0.90% at ss, so the held figures hold for the running oscillator.

Band bank
---------

Each bit is a MIM capacitor from each tank node to its own switch node, with an NMOS switch between the two switch nodes. The least significant bit has 5 × 5 µm capacitors and an 8/0.15 µm switch, and the higher bits scale the capacitor area and the switch width by 2, 4 and 8. Two inverters per bit make the switch gate and its complement. The complement feeds 48 kΩ ``res_high_po`` resistors on both switch nodes, so that an off switch has its drains at ``vdd`` (junctions reverse biased) and an on switch has them at ground with the full gate drive. With a bank bit off, the switch's drains sit at ``vdd`` and follow the tank swing through the bank capacitors, so the gate-drain voltage of an off switch exceeds ``vdd`` by up to the tank's single-ended swing, beyond the 1.8 V rating of ``nfet_01v8``. The switch on-resistance against the unit gives a Q near 25, which costs little because the bank holds at most a quarter of the tank capacitance.

Binary weights give equal steps of capacitance and so unequal steps of frequency, from 62 MHz at the top of the range to 42 MHz at the bottom, with a mean of 50.1 MHz at tt.

Varactors
---------

Each side of the tank carries six varactor segments. A segment is a 200 fF MIM coupling capacitor (9.8 × 9.8 µm) from the tank node to the gate of a ``cap_var_lvt`` varactor, whose well is on ``vtune``. A 10 kΩ ``res_high_po`` biases each gate from one tap of a ladder at 0.31, 0.45, 0.58, 0.72 and 0.86 of ``vdd``, or from ``vdd`` itself (0.55, 0.80, 1.05, 1.30, 1.55 and 1.8 V at tt). The varactor capacitance rises with gate-to-well voltage through a step about 0.4 V wide, centred near 0.3 V at tt, so the segments step at about 0.25, 0.5, 0.75, 1.0, 1.25 and 1.5 V of ``vtune``. The tank swing on each gate widens every step to more than the 0.25 V spacing, so the sum is close to linear. A rising ``vtune`` lowers the capacitance and raises the frequency. The four inner segments hold 20 varactor units and the two end segments 40, which keeps Kvco up where the row of steps ends.

.. list-table:: Corner shifts that move Kvco, ss and ff against tt (kit corner files)
   :header-rows: 1

   * - Quantity
     - ss
     - ff
   * - varactor C-V step (``cnwvc_vt1``, ``cnwvc_vt2``)
     - +0.112 V
     - −0.112 V
   * - ladder taps, which follow ``vdd``
     - −5%
     - +5%
   * - varactor swing (Cmax − Cmin) of the 2 × 0.18 µm unit, from its gate size, oxide and depletion terms
     - −18%
     - +15%
   * - MIM capacitance
     - +11.5%
     - −11.5%

The first two rows move every step down in ``vtune`` by 0.15 to 0.2 V at ss and up by as much at ff. The third scales the gain. The coupling capacitors counter it, because a segment adds Cc·Cv/(Cc + Cv) to the tank and, with Cc only two to five times Cv, that sum depends on Cc almost as much as on Cv. The MIM corner runs opposite to the varactor's (MIM high where the varactor is small at ss, low where it is large at ff), so the two cancel to a few percent in the tuning capacitance. Six segments 0.25 V apart then cover the window with the steps moved by 0.2 V either way, so no lock point sits where the row of steps ends. What is left is the cube of the frequency at a fixed capacitance slope. The bands that hold 4.80 and 4.96 GHz reach from about 4.72 to 5.00 GHz, which spreads Kvco by 1.19 at any one corner.

A reference that follows the varactor step was tried first, at DC on the schematic. It did not track. The kit moves the step with the process corner only and gives the varactor's C-V no temperature term, while a diode-connected ``nfet_01v8_lvt`` (2/1 µm) moves with temperature too. At 20 µA (0.76 V at tt) its gate voltage moves +24 mV at ss and −21 mV at ff, and it reaches +136 and −93 mV only at 100 µA (1.15 V), so no single diode gives the same shift at a 0.55 V tap and at a 1.55 V tap. A PMOS mirror of ``ib`` into a ``res_high_po`` string, with a resistor from ``vdd`` to its top, did no better. The mirror current fell to 87 µA at ss and rose to 120 µA at ff while the resistors rose by 19% and fell by 16%, so the top tap moved −34 mV at ss and +2 mV at ff.

The varactor unit is the kit's 2 × 0.18 µm gate, repeated with its ``vm`` multiplier (31 to 81 fF for 20 units at 5 GHz). The kit model puts a series resistance of poly, contacts and well in front of the capacitance, and it grows with both gate width and length. At 5 GHz in accumulation the Q is 13 for 2 × 0.18 µm, 2.8 for 5 × 0.5 µm and 0.7 for 24 × 0.5 µm.

The ladder is about 8.5 kΩ in all (210 µA). When ``vtune`` moves, the charge of every segment flows through its tap, and the taps of a ladder of 90 kΩ moved with ``vtune`` during the bench ramp. The gate resistors are 10 kΩ, so that the twelve of them load the tank less than eight of 5 kΩ would. The ladder keeps drawing its current while ``en`` is low. With ``en`` low and the 100 µA sink still on, the cell draws 0.28 mA at tt and the tail is off.

The ``vtune`` input capacitance at mid-tune (``ctune_pf``) is 0.91 pF at tt, 0.73 pF at ss and 1.12 pF at ff (bench ``vco``, schematic). It is larger than with four segments (0.54 pF at tt, as the earlier form of the bench measured it), because the coupling ratio needs about twice the varactor area for the same gain, and it follows the varactor's area and the position of its steps over corners. The loop filter's C2 counts it. With the 1.2 pF drawn in ``jelra_lpf``, C2 on ``vctrl`` comes to 2.07 pF at ss, 2.11 pF at tt and 2.18 pF at ff before the pump drains and wires. By the loop equations (Icp·R1 ±3%, N 30 and 31, Kvco from 111.9 to 141.5 MHz/V), C2 from 1.8 to 2.4 pF gives a −3 dB bandwidth of 1.52 to 2.11 MHz and a phase margin of 58.8 to 63.2 degrees. A drawn C2 of 0.9 pF would bring the total back to 1.73 to 1.92 pF.

Clock buffer
------------

``jelra_ckbuf`` couples ``inp`` through a 60 fF MIM capacitor into an inverter (3/0.15 µm ``nfet_01v8_lvt``, 6/0.15 µm ``pfet_01v8``) biased at its own trip point by a 19 kΩ ``res_high_po`` from output to input. A second inverter of the same size is coupled and self-biased in the same way, through 40 fF and 19 kΩ. Two DC-coupled inverters of the same devices and ratio (2 and 4 µm, then 4 and 8 µm) drive ``ck``, so ``ck`` is in phase with ``inp``. ``inn`` drives an exact copy of the first two stages, so both tank nodes see the same load. The 20 µA on ``ib`` ends in a diode-connected PMOS, because the self-biased inverters need no reference.

A self-biased inverter is only as fast as the overdrive that its two devices have at the trip point, which is the supply less the two thresholds. With standard devices at ss, 1.71 V and −40 °C the kit model's thresholds at the operating point of a lone self-biased inverter are 0.81 V (NMOS) and 0.91 V (PMOS), more than the supply together, so both devices sit in weak inversion and each stage had a gain near one at 4.8 GHz. The lvt NMOS brings its threshold there to 0.69 V. The wider first stages and the short bias strips (the 95 kΩ strips of the first design added their own capacitance to both nodes of each stage) raise the gain over the fixed node capacitance. The buffer draws 1.94 mW at tt at the lock point of 4.80 GHz (bench ``chain``), against 1.55 mW for the standard-device design.

Testbench
---------

``jelra/benches/vco.py`` (bench ``vco``) runs ``jelra_bias``, ``jelra_vco`` with ``jelra_coil``, ``jelra_ckbuf`` and ``jelra_cml`` into ``converter_clock_load``, each on its own supply source. The first ``jelra_div23`` cell loads ``ck``, with ``p`` and ``modin`` low so that it divides by 2. Without that cell in the netlist the bench loads ``ck`` with 15 fF and an inverter of 2/0.15 and 1/0.15 µm instead. A 200 µA, 100 ps current pulse into ``outp`` starts the oscillator. ``ck`` follows the tank from the start of the ramp at every corner, but for one edge while the tank starts.

For each of the 16 codes, in one ngspice process, ``vtune`` rests at 0.12 V for 2.5 ns and then ramps to 1.72 V in 17 ns (94 mV/ns), with a 4 ps step cap (``FAST_RAMP``). The current pulse that starts the oscillator is 2 mA in this sweep, because the ramp reaches the window near 5 ns. With the 200 µA pulse of the other decks, code 15 at ss had three quarters of its amplitude there and read 16 MHz low at 0.35 V. Frequency is taken from the rising zero crossings of ``outp − outn`` in blocks of three cycles, with ``vtune`` at the middle of each block.

The ramp runs ahead of the static curve, because the varactor gates follow ``vtune`` through their bias resistors. The bench therefore measures the middle code at fixed ``vtune`` of 0.45, 0.9 and 1.35 V (14 ns each, counted after 6 ns) and subtracts the lag that it finds, interpolated in ``vtune``, from every curve. Below 0.45 V and above 1.35 V the lag is held at its value there. The lag grows along the ramp, from 89 to 133 mV at tt, because it is still building when the ramp enters the window. Two more fixed points (code 2 at 0.7 V, code 13 at 1.1 V) check the correction, and their largest difference from the corrected curves is printed as ``ramp_error_mhz``.

``oscillator.lock_table``, which gives the loop, model and spur benches their lock bands, keeps the slower ramp of 27.5 ns from 0.15 to 1.58 V with its lag measured at 0.55, 0.9 and 1.25 V (``SLOW_RAMP``), so their fits are unchanged. The faster ramp of bench ``vco`` takes 19.5 ns of transient a code against 30 ns for the slower one, so the bench simulates 382 ns a corner against 550 ns.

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
   * - ``lock_code_480``, ``lock_vtune_480``, ``kvco_lock_480``
     - the code that reaches 4.80 GHz nearest to mid-tune, the ``vtune`` there and the gain there, in MHz/V. The same for 4.96 GHz ends in ``_496``
   * - ``ctune_pf``
     - ``vtune`` input capacitance, the charge drawn per volt of ramp at the band nearest 4.88 GHz, with the oscillator running. It is taken over the whole tank cycles that start between 0.85 and 0.95 V, because the varactors return a current at twice the tank frequency that is larger than the charge of the ramp
   * - ``power_mw``, ``ckbuf_power_mw``
     - supply power of ``jelra_vco`` (with its 100 µA reference) and of ``jelra_ckbuf`` over the ramp, at the band nearest 4.88 GHz
   * - ``ramp_lag_mv``, ``ramp_error_mhz``
     - largest lag removed, and largest error left at the two check points
   * - ``ck_missed``, ``ck_swing_pct``
     - largest difference between the counts of tank and ``ck`` edges inside the window, and the smallest ``ck`` swing (0.5 to 99.5 percentile) as a share of ``vdd``, over all codes
   * - ``cpu_s``
     - CPU seconds of the bench, ngspice and Python together

The tuning table goes to ``vco_tuning.csv`` in the run folder (code, ``vtune``, frequency) with a plot, and the lock points of 4.80 and 4.96 GHz to ``vco_points.log``. ``tuning(corner, folder, codes)`` returns the corrected curves for the loop bench, and ``lock_point(table, frequency)`` picks the code that reaches the frequency nearest to mid-tune and the ``vtune`` there. ``lock_gain(table, frequency)`` adds the gain at that point. ``tests/test_vco_bench.py`` covers the measurement code.

Results
-------

Every figure below is from the schematic (transistor netlist with junction areas and the ``cw*`` wire loads), with the first ``jelra_div23`` cell as the load of ``ck``. Every column comes from bench ``vco`` on commit ab2994d (``FAST_RAMP``), run through ``signoff sim`` one corner at a time beside about ten other processes, on the kit's corner files as signoff lists them.

.. list-table:: Bench ``vco``, schematic, ``signoff sim`` at each corner
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss
     - ff
   * - ``f_low_ghz``
     - GHz
     - 4.463
     - 4.361
     - 4.547
   * - ``f_high_ghz``
     - GHz
     - 5.351
     - 5.296
     - 5.355
   * - ``step_mhz``
     - MHz
     - 49.7
     - 54.1
     - 44.4
   * - ``overlap_min_pct``
     - %
     - 149.0
     - 110.6
     - 178.7
   * - ``reach_min_mhz``
     - MHz
     - 57.0
     - 51.7
     - 55.7
   * - ``kvco_min``
     - MHz/V
     - 101.2
     - 96.2
     - 104.7
   * - ``kvco_max``
     - MHz/V
     - 164.1
     - 150.0
     - 161.4
   * - ``kvco_lock_min``
     - MHz/V
     - 117.3
     - 110.8
     - 119.4
   * - ``kvco_lock_max``
     - MHz/V
     - 142.3
     - 132.9
     - 137.6
   * - ``kvco_lock_480``
     - MHz/V
     - 122.1
     - 118.5
     - 120.6
   * - ``kvco_lock_496``
     - MHz/V
     - 141.2
     - 132.4
     - 131.5
   * - ``ctune_pf``
     - pF
     - 0.878
     - 0.709
     - 1.088
   * - ``power_mw``
     - mW
     - 7.846
     - 6.412
     - 9.098
   * - ``ckbuf_power_mw``
     - mW
     - 1.966
     - 1.691
     - 2.262
   * - ``ramp_lag_mv``
     - mV
     - 133.2
     - 131.5
     - 135.9
   * - ``ramp_error_mhz``
     - MHz
     - 0.533
     - 0.718
     - 0.594
   * - ``ck_missed``
     - count
     - 1
     - 1
     - 1
   * - ``ck_swing_pct``
     - %
     - 102.2
     - 92.5
     - 105.7
   * - lock codes, 4.80 and 4.96 GHz
     - code, V
     - 9 at 1.04 V and 5 at 0.74 V
     - 7 at 0.84 V and 4 at 0.75 V
     - 10 at 0.93 V and 6 at 0.82 V
   * - ``cpu_s``
     - s
     - 342
     - 343
     - 368

Every row of bench ``vco`` is met at tt, ss and ff. Every band reaches more than its ±(half step + one count), adjacent bands overlap by at least 110% of a step, and 4.80 and 4.96 GHz lie inside the range at each corner. Over the reach of the bands that hold 4.80 and 4.96 GHz, Kvco stays within 110.8 to 142.3 MHz/V. Over all 16 bands it spans 96 to 164 MHz/V, because at a fixed capacitance slope it follows the cube of the frequency. The band table and the tuning curves below are those of an earlier run at tt. The present clock buffer moved the lock point of 4.80 GHz at tt by 10 mV of ``vtune`` (bench ``chain``). ``ck`` misses one edge at each corner while the tank starts.

.. list-table:: Bench ``vco``, the 27.5 ns ramp (whole CI run of commit 4eba7cd) and the 17 ns ramp (commit ab2994d), schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``f_low_ghz``
     - 4.4638 and 4.4631
     - 4.3618 and 4.3606
     - 4.5468 and 4.5466
   * - ``f_high_ghz``
     - 5.3517 and 5.3512
     - 5.2966 and 5.2962
     - 5.3558 and 5.3551
   * - ``overlap_min_pct``
     - 148.8 and 149.0
     - 109.0 and 110.6
     - 179.2 and 178.7
   * - ``reach_min_mhz``
     - 55.9 and 57.0
     - 52.3 and 51.7
     - 55.4 and 55.7
   * - ``kvco_lock_min``
     - 118.4 and 117.4
     - 112.1 and 110.8
     - 114.9 and 119.4
   * - ``kvco_lock_max``
     - 140.6 and 142.3
     - 134.4 and 132.9
     - 140.6 and 137.6
   * - lock ``vtune`` at 4.80 and 4.96 GHz (V)
     - 1.044, 0.743 and 1.039, 0.739
     - 0.848, 0.757 and 0.843, 0.752
     - 0.931, 0.817 and 0.931, 0.816
   * - ``cpu_s``
     - 391 and 342
     - 357 and 343
     - 380 and 368

The lock codes are the same at every corner. The lock ``vtune`` moved by 5.3 mV at most and the band edges by at most 1.2 MHz. Kvco over the lock bands moved by at most 1.7 MHz/V at tt and ss and by 4.5 and 3.0 MHz/V at ff, where both ends came closer to the middle. ``ctune_pf`` reads 2.6 to 3.1 % lower and ``ramp_error_mhz`` is 0.53 to 0.72 MHz against 0.17 to 0.56 MHz. The loop and model benches take ``ctune`` from the 27.5 ns ramp of ``lock_table``. The faster ramp simulates 382 ns a corner against 550 ns. The CPU seconds of the two columns were read under different loads. Run through ``signoff sim`` at tt beside five to eight other processes, one after the other, the tree of commit 0079a4a took 514 s and commit ab2994d 342 s, with the figures of the table.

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
     - 5.200
     - 5.284
     - 5.371
     - 84, 87
     - 52
     - 152 to 163
   * - 1
     - 5.140
     - 5.222
     - 5.307
     - 82, 85
     - 51
     - 149 to 158
   * - 2
     - 5.083
     - 5.162
     - 5.245
     - 79, 82
     - 50
     - 143 to 154
   * - 3
     - 5.027
     - 5.104
     - 5.184
     - 77, 80
     - 48
     - 140 to 149
   * - 4
     - 4.977
     - 5.052
     - 5.130
     - 75, 78
     - 46
     - 136 to 145
   * - 5
     - 4.924
     - 4.997
     - 5.073
     - 73, 76
     - 46
     - 132 to 141
   * - 6
     - 4.873
     - 4.944
     - 5.018
     - 71, 74
     - 45
     - 128 to 138
   * - 7
     - 4.824
     - 4.892
     - 4.964
     - 69, 72
     - 44
     - 124 to 134
   * - 8
     - 4.778
     - 4.845
     - 4.916
     - 67, 70
     - 43
     - 122 to 130
   * - 9
     - 4.731
     - 4.796
     - 4.865
     - 65, 68
     - 43
     - 119 to 126
   * - 10
     - 4.685
     - 4.749
     - 4.816
     - 64, 67
     - 42
     - 116 to 123
   * - 11
     - 4.640
     - 4.703
     - 4.767
     - 62, 65
     - 40
     - 113 to 119
   * - 12
     - 4.600
     - 4.661
     - 4.724
     - 61, 63
     - 40
     - 112 to 116
   * - 13
     - 4.557
     - 4.616
     - 4.678
     - 59, 62
     - 40
     - 108 to 114
   * - 14
     - 4.516
     - 4.574
     - 4.634
     - 58, 60
     - 39
     - 106 to 111
   * - 15
     - 4.475
     - 4.532
     - 4.591
     - 56, 59
     - 39
     - 104 to 109

At tt the lock points are code 9 at 0.93 V for 4.80 GHz and code 6 at 1.02 V for 4.96 GHz.

Kvco at the lock points
-----------------------

The table compares the present six-segment design with the four-segment design that it replaced (600 fF coupling capacitors, 22 units a segment, taps at 0.43, 0.63 and 0.82 of ``vdd`` and ``vdd`` itself). Every figure is from the schematic, in runs made before the tail filter was added. The "over the reach" rows are ``kvco_lock_min`` and ``kvco_lock_max`` of bench ``vco`` at each corner. The lock-point gains of the present design are ``kvco_lock_480`` and ``kvco_lock_496`` of the same runs. Those of the earlier design come from its bench ``vco`` run at tt and, at ss and ff, from ``jelra.benches.vco.tuning`` and ``lock_gain`` run on its netlist for the six codes around the lock points (codes 4 to 9 at ss, 6 to 11 at ff), which repeated its signoff ``kvco_lock_min`` and ``kvco_lock_max`` at ss to within 0.2 MHz/V.

.. list-table:: Kvco in MHz/V, schematic, before and after
   :header-rows: 1

   * - Design, figure
     - tt
     - ss
     - ff
   * - four segments, at the 4.80 GHz lock point
     - 127.5 (code 9, 0.84 V)
     - 107.2 (code 8, 1.11 V)
     - 117.1 (code 10, 0.75 V)
   * - four segments, at the 4.96 GHz lock point
     - 135.5 (code 6, 0.93 V)
     - 116.1 (code 5, 1.07 V)
     - 141.9 (code 7, 0.98 V)
   * - four segments, over the reach of the lock bands
     - 103.8 to 142.8
     - 80.8 to 130.4
     - 88.3 to 158.4
   * - six segments, at the 4.80 GHz lock point
     - 123.0 (code 9, 0.93 V)
     - 120.7 (code 7, 0.73 V)
     - 121.9 (code 10, 0.83 V)
   * - six segments, at the 4.96 GHz lock point
     - 133.0 (code 6, 1.02 V)
     - 130.8 (code 5, 1.10 V)
     - 133.3 (code 7, 1.06 V)
   * - six segments, over the reach of the lock bands
     - 119.4 to 141.5
     - 113.4 to 135.6
     - 111.9 to 141.0

Over the reach of the lock bands, the gain now stays within 111.9 to 141.5 MHz/V at all three corners, against 80.8 to 158.4 before. Inside one band it moves by less than 10% (code 9 at tt, 119 to 126 MHz/V), and most of what is left between bands is the cube of the frequency. With the loop equations (``jelra/loop_equations.py``, Icp·R1 ±3%, C2 1.5 to 2.1 pF, N 30 and 31) this range gives a −3 dB bandwidth of 1.50 to 2.11 MHz, against the 1.2 to 2.4 MHz of the specification. The four-segment design gave 1.11 MHz at ss and 2.35 MHz at ff. These bandwidths come from the equations with the Kvco of the schematic, not from the loop model.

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
   * - The 17 ns ramp read ``f_low_ghz`` 16 MHz low at ss (4.346 against 4.362 GHz with the 27.5 ns ramp), at code 15 and 0.35 V.
     - The faster ramp reaches the window near 5 ns, where code 15 at ss had about three quarters of its amplitude from the 200 µA start pulse.
     - A 2 mA start pulse in the sweep, after which ``f_low_ghz`` read 4.361 GHz at ss.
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
   * - Kvco over the reach of the lock bands fell to 80.8 MHz/V at ss and rose to 158.4 MHz/V at ff (bench ``vco``, schematic). By the loop equations that put the −3 dB bandwidth at 1.11 to 1.23 MHz at ss, under the 1.2 MHz limit, and at 2.35 MHz at ff, at the edge of 2.4 MHz.
     - The taps followed ``vdd`` while the kit moved the varactor step the other way, so at ss the steps sank by about 0.2 V in ``vtune`` and the top of the reach had only the tail of the segment biased from ``vdd``. The 600 fF coupling capacitors, ten times the varactor, passed the varactor's own area corner (−18% at ss, +15% at ff) straight into the gain.
     - Six segments 0.25 V apart with doubled end segments, so the window stays inside the row of steps at every corner, and 200 fF coupling capacitors, so the MIM corner offsets the varactor's area corner. Kvco over the reach of the lock bands is now 111.9 to 141.5 MHz/V at tt, ss and ff. A tap reference that follows the varactor step did not track at DC and was not used (section Varactors).
   * - ``ctune_pf`` scattered by ±12% between neighbouring codes at tt (0.80 to 1.02 pF for codes 5 to 10).
     - The varactors return a current at twice the tank frequency that is larger than the charge of the ramp, and the charge was integrated between arbitrary times 0.1 V of ramp apart.
     - The charge is taken over whole tank cycles. Codes 5 to 10 at tt then agree within 0.3% (0.905 to 0.907 pF).
   * - The bias noise reaching the tail set the oscillator's jitter at 2.49 ps at tt, and the total estimate of 2.51 ps missed the specification's 1.5 ps (noise budget at tt, estimate).
     - The tail gate sat on ``ib`` with 800 fF, a pole of tens of MHz, so the 50 times mirrored noise of ``jelra_bias`` reached the tail unfiltered around the loop bandwidth, where the large mean impulse sensitivity turns it into phase noise.
     - A 150 kΩ and 3.6 pF low-pass (230 kHz at tt) between the diode and the tail gate, with ``xmef`` to pull the filtered gate up with ``en``. The estimate is now 0.92 ps in total and 0.87 ps from the oscillator. The tail current settles 3.75 µs (tt) to 4.56 µs (ss) after ``en``.
   * - At ss, 1.71 V and −40 °C (and at 0 °C) the chain gave no whole feedback period after 16 ns at either lock point, and at 27 °C it counted 46 tank cycles where N = 31 needs 31 (bench ``chain`` at commit dd42d6e, ``make crossings-chain``). The other eleven crossings and tt, ss and ff divided exactly.
     - Standard NMOS and PMOS thresholds added up to more than the supply there, so every self-biased stage sat in weak inversion at its trip point, and with the capacitance of its 95 kΩ bias strips each stage had a gain near one at 4.8 GHz.
     - lvt NMOS in every inverter, the first two stages doubled to 3/6 µm and bias strips of 19 kΩ. Runs from sine sources at ss −40 °C showed that the lvt NMOS alone failed with 0.40 V a side at 4.96 GHz, and the doubled stages alone failed at 5.3 GHz, while the three together divided to 0.22 V a side at 4.96 GHz. The buffer draws about 0.4 mW more at tt.
