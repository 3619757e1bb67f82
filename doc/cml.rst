Converter clock driver
======================

``jelra_cml`` takes the two tank nodes of the oscillator and drives the differential sampling-clock input of the data converter. It contains two current-mode logic stages with ``res_high_po`` loads, an AC-coupled input biased to its own common mode, and an NMOS current reference built from the 50 µA that ``jelra_bias`` sinks from ``ib``.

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
     - reference current, 50 µA sunk by ``jelra_bias`` (``ib_cml``)
   * - ``inp``, ``inn``
     - input
     - tank nodes of ``jelra_vco``, about 1.2 V peak-to-peak each
   * - ``outp``, ``outn``
     - output
     - clock to the converter input, in phase with ``inp``

Circuit
-------

The reference current enters a diode-connected PMOS (``xpib``). A PMOS of twice its width (``xpref``) turns it around into an NMOS diode (``xnref``) at 100 µA, and both tails are whole multiples of that diode at the same length. The tail of the first stage is 15 units (1.5 mA) and that of the second stage 30 units (3 mA).

Each tank node reaches a gate of the first stage through a 200 fF MIM capacitor, and a 20 kΩ ``res_high_po`` ties the gate to ``vcm``. The coupling removes the DC level of the tank and any offset between its two nodes, so the crossing point at the input depends only on the AC waveform. The gates keep 78% of the tank swing. The high-pass corner is about 30 MHz, far below the clock, and the 20 kΩ barely loads a tank whose parallel resistance is near 300 Ω. ``vcm`` comes from an 11 kΩ and 25 kΩ divider (0.69 ``vdd``, 1.25 V at tt) and is held by an 800 fF MIM capacitor.

The first stage (400 Ω loads) squares the tank sine and drives the gates of the second stage with about 0.6 V of swing around 1.5 V. The second stage (200 Ω loads) drives the converter input directly. With its 3 mA it swings 0.6 V at DC, and the pole of 200 Ω against the 150 fF of the converter and its own drains leaves about 0.5 V peak-to-peak at 4.8 GHz. The output common mode is about 1.5 V.

Sizes
-----

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - ``xpib``
     - PMOS 16/0.5 µm, nf 4
     - 50 µA at 1.17 V source-gate, which leaves the sink in ``jelra_bias`` about 0.6 V
   * - ``xpref``
     - PMOS 32/0.5 µm, nf 8
     - twice ``xpib``, 100 µA into the NMOS reference
   * - ``xnref``
     - NMOS 8/0.3 µm, nf 4
     - tail unit, 100 µA at about 0.2 V overdrive
   * - ``xt1``, ``xt2``
     - NMOS 120/0.3 µm and 240/0.3 µm
     - 15 and 30 units of ``xnref``
   * - ``xm1p``, ``xm1n``
     - NMOS 32/0.3 µm, nf 8
     - 9.6 µm² of gate for matching, still fully switched by the tank
   * - ``xm2p``, ``xm2n``
     - NMOS 32/0.15 µm, nf 8
     - switch 3 mA on the 0.6 V from the first stage without loading it further
   * - ``xr1p``, ``xr1n``
     - ``res_high_po`` 2.85 × 2.25 µm
     - 400 Ω, pole near 4.7 GHz on the second-stage gates
   * - ``xr2pa`` to ``xr2nd``
     - ``res_high_po`` 5.73 × 12.8 µm, four in parallel on each side
     - 200 Ω from 800 Ω strips, for matching
   * - ``xcp``, ``xcn``
     - MIM 10 × 10 µm
     - 200 fF, about 3.5 times the gate capacitance of the first pair
   * - ``xrbp``, ``xrbn``
     - ``res_high_po`` 0.69 × 41.6 µm
     - 20 kΩ gate bias
   * - ``xrtop``, ``xrbot``
     - ``res_high_po`` 0.69 × 22.2 µm and 0.69 × 52 µm
     - ``vcm`` at 0.69 ``vdd`` with 50 µA
   * - ``xcm``
     - MIM 20 × 20 µm
     - 800 fF on ``vcm``

The duty cycle at the converter input moves with every offset in the path, divided by the slope of the signal at that point. Threshold mismatch of the two input pairs and mismatch of the second-stage loads dominate it. The first pair is therefore at twice the minimum length with 9.6 µm² of gate. The second pair stays at minimum length, because a larger pair slows the first stage and loses more than it gains. A single ``res_high_po`` strip of 200 Ω is mostly head resistance, which the kit gives a mismatch that falls only with the square root of the width. Four 800 Ω strips of the widest size in parallel cut the mismatch of each load from about 0.9% to about 0.15%.

``vcm`` sits at 0.69 ``vdd`` to give the first tail room. With both inputs at ``vcm`` the tail then has 0.33 V across it at tt, 0.27 V at ss and 0.38 V at ff, and the gates peak at about 1.85 V at ff, inside the supply of 1.89 V.

Estimated wire loads are 20 fF on each input (the route from the tank), 10 fF on each first-stage output and 15 fF on each output (to the edge of the IP). The 20 Ω route and 150 fF of the converter input are in ``converter_clock_load``, which the testbenches include.

Testbenches
-----------

``benches/cml.sp`` (bench ``cml``) drives the cell with a differential 4.8 GHz sine of 1.2 V peak-to-peak on each side around 0.9 V, through 50 Ω and 40 fF per side as the tank would. It measures from 16 ns, because the abrupt start of the sine leaves a differential step on the coupling capacitors that decays with about 4.5 ns. A 50 µA sink on ``ib`` stands in for ``jelra_bias``, and ``converter_clock_load`` is the load. The bench prints the single-ended peak-to-peak swing at the converter input (``swing_mv``, the mean of the two sides), the duty cycle of ``clkp − clkn`` at the converter input (``duty_pct``) and the supply power of the cell including the 50 µA reference (``power_mw``).

``benches/buffer.sp`` (bench ``buffer``) runs ``jelra_bias``, ``jelra_vco`` with ``jelra_coil``, ``jelra_ckbuf`` and ``jelra_cml`` into ``converter_clock_load`` at band code 8 and ``vtune`` = 0.9 V, so the tank carries both of its real loads. A 20 kΩ resistor to ``vdd`` stands in for the pump reference input, and 30 fF on ``ck`` for the first divider cell. A 100 µA, 50 ps current pulse into one tank node starts the oscillator. The bench prints ``duty_pct`` over ten cycles after 14 ns. The tank amplitude settles within 6 ns at ss, and in the worst ss sample the duty cycle moves by less than 0.002% between measurements that start at 6 ns and at 20 ns. The later start leaves room for an oscillator that starts more slowly. The deck sets no seed and no mismatch switch, because signoff draws the mismatch samples for the locked ``duty_cycle`` row.

Both benches take the duty cycle from the ten rising and ten falling zero crossings of the differential voltage after the start time. The mean high time is divided by the mean period over the same ten cycles, and the fraction is folded into one period so that the result does not depend on which edge comes first.

Results
-------

Every figure below is from the schematic (transistor netlist with junction areas and the ``cw*`` wire loads).

.. list-table:: Bench ``cml``, nominal devices, ``signoff sim signoff/jelra.toml cml --corner CORNER``
   :header-rows: 1

   * - Corner
     - ``swing_mv``
     - ``duty_pct``
     - ``power_mw``
   * - tt
     - 487
     - 49.99
     - 8.00
   * - ss
     - 509
     - 49.98
     - 7.52
   * - ff
     - 448
     - 50.00
     - 8.50

.. list-table:: Bench ``cml``, 12 mismatch samples a corner (``--samples 12``)
   :header-rows: 1

   * - Corner
     - ``duty_pct`` range
     - ``duty_pct`` sigma
     - ``swing_mv`` range
     - ``power_mw`` range
   * - tt
     - 49.45 to 50.61
     - 0.31
     - 465 to 529
     - 7.66 to 8.67
   * - ss
     - 49.29 to 50.83
     - 0.41
     - 490 to 544
     - 7.26 to 8.04
   * - ff
     - 49.56 to 50.48
     - 0.24
     - 424 to 494
     - 8.08 to 9.33

A copy of the same deck with the sources at 5.0 GHz gives 476 mV at tt, 494 mV at ss and 441 mV at ff, with the duty cycle within 0.03% of 50%. At the crossings of the specification's ranges the bench gives 502 mV, 49.98% and 7.29 mW at ss and −40 °C (``--at temp=-40``), and 439 mV, 49.99% and 7.64 mW at ff, 125 °C and 1.71 V (``--at temp=125 --at vdd=1.71``).

.. list-table:: Bench ``buffer``, oscillator at code 8 and 0.9 V, ``signoff sim signoff/jelra.toml buffer --corner CORNER``
   :header-rows: 1

   * - Corner
     - Clock
     - ``duty_pct``, nominal
     - ``duty_pct``, 12 mismatch samples
     - Sigma
   * - tt
     - 4.82 GHz
     - 50.00
     - 49.23 to 50.51
     - 0.33
   * - ss
     - 4.73 GHz
     - 50.00
     - 48.92 to 50.82
     - 0.49
   * - ff
     - 4.88 GHz
     - 50.00
     - 49.39 to 50.36
     - 0.25

The specification's limit on the duty cycle is 47% to 53% under mismatch at every corner, and the design aims at 48.5% to 51.5%. The longest buffer run took 17.8 s of ngspice analysis time (one sample). These figures depend on ``jelra_vco``, ``jelra_ckbuf`` and ``jelra_bias`` as well, and must be run again whenever one of them changes.

A copy of the buffer deck with zero-volt probes in the supply and reference of ``jelra_cml`` gives the figures below for nominal devices. ``jelra_bias`` delivers 49.7 µA at tt, 49.8 µA at ss and 50.3 µA at ff on ``ib_cml``. These runs were made outside signoff and are not rows.

.. list-table:: Buffer deck with probes, nominal devices
   :header-rows: 1

   * - Corner
     - Tank swing (mV peak-to-peak)
     - Swing at the converter input (mV)
     - ``jelra_cml`` power (mW)
   * - tt
     - 1146
     - 485
     - 7.96
   * - ss
     - 885
     - 495
     - 7.44
   * - ff
     - 1300
     - 452
     - 8.59

The ss tank swings least, and its smaller slope at the crossing is why the ss duty cycle spreads most. The ``buffer`` bench has not been run at the crossings of the specification's ranges.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first duty-cycle measures found no vector.
     - ngspice 45 does not accept a differential ``v(a,b)`` in a ``when`` measure.
     - The crossing is measured as ``when v(xload.clkp)=v(xload.clkn)``, with ``rise`` and ``fall`` taken on the difference.
   * - The swing and power measures failed to parse.
     - A ``from`` or ``to`` bound cannot name another measure.
     - The bounds are fixed times set by ``.param``.
   * - Every ``param`` measure failed on a second pass of the analysis.
     - A ``run`` in the ``.control`` block repeated the batch analysis, and ngspice cannot evaluate ``param`` measures twice.
     - The ``.control`` block only sets ``num_threads``, and batch mode runs the analysis once.
   * - The ``cml`` bench read 49.93% with nominal devices at tt.
     - The sine sources start abruptly at 0 s, and the step that this leaves on the coupling capacitors had not decayed by 6 ns, where the measures began.
     - The measures start at 16 ns, after more than three time constants. The bench then reads 49.99%.
   * - The first-stage tail had only 0.21 V across it at tt, at the edge of saturation.
     - ``vcm`` at 0.61 ``vdd`` was too low for the 0.9 V gate-source voltage of the input pair.
     - ``vcm`` was raised to 0.69 ``vdd``, which gives the tail 0.33 V at tt.
   * - The buffer bench spread from 48.82% to 51.23% over 12 samples at ss, close to the aim of ±1.5%.
     - In the worst sample the threshold mismatch of the first pair (16/0.15 µm) moved the crossing by 0.42%, that of the second pair by 0.36%, and the second-stage loads (one 5.73 × 2.25 µm strip each) by 0.39%.
     - The first pair went to 32/0.3 µm and each second-stage load to four 800 Ω strips in parallel. The same sample then read about 49.4%, and 12 samples at ss spread from 49.35% to 50.72% in the bench of that time, which had no ``jelra_ckbuf`` on the tank.
