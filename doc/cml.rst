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

The reference current enters a diode-connected PMOS (``xpib``). A PMOS of twice its width (``xpref``) turns it around into an NMOS diode (``xnref``) at 100 µA, and both tails are whole multiples of that diode at the same length. The tail of the first stage is 45 units (4.5 mA) and that of the second stage 75 units (7.5 mA). At the DC point they carry 4.0 and 6.9 mA at tt, because their drains sit at 0.36 and 0.48 V against the 0.82 V of the diode.

Each tank node reaches a gate of the first stage through a 200 fF MIM capacitor, and a 20 kΩ ``res_high_po`` ties the gate to ``vcm``. The coupling removes the DC level of the tank and any offset between its two nodes, so the crossing point at the input depends only on the AC waveform. The gates keep 78% of the tank swing. The high-pass corner is about 30 MHz, far below the clock, and the 20 kΩ barely loads a tank whose parallel resistance is near 300 Ω. ``vcm`` comes from an 11 kΩ and 25 kΩ divider (0.69 ``vdd``, 1.25 V at tt) and is held by an 800 fF MIM capacitor.

The first stage (133 Ω loads) squares the tank sine and drives the gates of the second stage with about 0.6 V of swing around 1.5 V. The second stage (70 Ω loads) drives the converter input directly. With its 7.5 mA it swings 0.52 V at DC, and the pole of 70 Ω against the 150 fF of the converter and its own drains and loads leaves about 0.49 V peak-to-peak a side at 4.8 GHz at tt. The output common mode is about 1.56 V at tt. Both stages were made faster for the 20 to 80 % edge at the converter pins (see Drive into the converter below); the earlier sizes (400 Ω and 1.5 mA, 200 Ω and 3 mA, first pair 32/0.3 µm) gave 46 ps there.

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
     - NMOS 360/0.3 µm and 600/0.3 µm
     - 45 and 75 units of ``xnref``
   * - ``xm1p``, ``xm1n``
     - NMOS 64/0.15 µm, nf 16
     - 9.6 µm² of gate for matching, as at 32/0.3 µm, with four times the w/l, so the pair switches on less of the tank swing
   * - ``xm2p``, ``xm2n``
     - NMOS 40/0.15 µm, nf 10
     - switch 7.5 mA on the 0.6 V from the first stage; wider loads the first stage more than it gains
   * - ``xr1pa`` to ``xr1nc``
     - ``res_high_po`` 2.85 × 2.25 µm, three in parallel on each side
     - 133 Ω from 400 Ω strips
   * - ``xr2pa`` to ``xr2nf``
     - ``res_high_po`` 5.73 × 6.11 µm, six in parallel on each side
     - 70 Ω from 420 Ω strips; a short strip puts 2.5 fF of poly on the output against 4.5 fF for an 800 Ω strip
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

The duty cycle at the converter input moves with every offset in the path, divided by the slope of the signal at that point. Threshold mismatch of the two input pairs and mismatch of the second-stage loads dominate it. The first pair therefore has 9.6 µm² of gate (at twice the minimum length until the edge rework, now at minimum length and twice the width). The second pair stays at minimum length, because a larger pair slows the first stage and loses more than it gains. A single ``res_high_po`` strip of 200 Ω is mostly head resistance, which the kit gives a mismatch that falls only with the square root of the width. Four 800 Ω strips of the widest size in parallel cut the mismatch of each load from about 0.9% to about 0.15%; the present six 420 Ω strips trade some of that for less capacitance on the output, and the buffer bench's 12 mismatch samples (below) spread less than with the earlier sizes.

``vcm`` sits at 0.69 ``vdd`` to give the first tail room. With both inputs at ``vcm`` the first tail has 0.36 V across it at tt, 0.29 V at ss and 0.46 V at ff, against a saturation voltage of 0.14, 0.19 and 0.11 V, and the second tail 0.48, 0.32 and 0.66 V (DC point of the ``drive`` bench's frozen circuit, present sizes). The gates peak at about 1.85 V at ff, inside the supply of 1.89 V.

Estimated wire loads are 20 fF on each input (the route from the tank), 10 fF on each first-stage output and 15 fF on each output (to the edge of the IP). The 20 Ω route and 150 fF of the converter input are in ``converter_clock_load``, which the testbenches include.

Testbenches
-----------

``benches/cml.sp`` (bench ``cml``) drives the cell with a differential 4.8 GHz sine of 1.2 V peak-to-peak on each side around 0.9 V, through 50 Ω and 40 fF per side as the tank would. It measures from 16 ns, because the abrupt start of the sine leaves a differential step on the coupling capacitors that decays with about 4.5 ns. A 50 µA sink on ``ib`` stands in for ``jelra_bias``, and ``converter_clock_load`` is the load. The bench prints the single-ended peak-to-peak swing at the converter input (``swing_mv``, the mean of the two sides), the duty cycle of ``clkp − clkn`` at the converter input (``duty_pct``) and the supply power of the cell including the 50 µA reference (``power_mw``).

``benches/buffer.sp`` (bench ``buffer``) runs ``jelra_bias``, ``jelra_vco`` with ``jelra_coil``, ``jelra_ckbuf`` and ``jelra_cml`` into ``converter_clock_load`` at band code 8 and ``vtune`` = 0.9 V, so the tank carries both of its real loads. A 20 kΩ resistor to ``vdd`` stands in for the pump reference input, and 30 fF on ``ck`` for the first divider cell. A 100 µA, 50 ps current pulse into one tank node starts the oscillator. The bench prints ``duty_pct`` over ten cycles after 8 ns, from a 10.6 ns transient with a 4 ps step cap. The tank amplitude settles within 6 ns at ss, and in the worst ss sample the duty cycle moves by less than 0.002% between measurements that start at 6 ns and at 20 ns. In the 12 mismatch samples at tt, the duty cycle read from 8 ns lies within 0.011% of that read from 14 ns, where the bench used to start (``doc/simulator_options.rst``, Step cap of the buffer deck). The deck sets no seed and no mismatch switch, because signoff draws the mismatch samples for the locked ``duty_cycle`` row.

Both benches take the duty cycle from the ten rising and ten falling zero crossings of the differential voltage after the start time. The mean high time is divided by the mean period over the same ten cycles, and the fraction is folded into one period so that the result does not depend on which edge comes first.

Results
-------

Every figure below is from the schematic (transistor netlist with junction areas and the ``cw*`` wire loads). The first tables are of the present sizes (commit 27a68cb, the edge rework of attempt 1 below); the tables under "Earlier sizes" are of the cell before it and are kept as its record.

.. list-table:: Bench ``cml``, nominal devices, ``signoff sim signoff/jelra.toml cml --corner CORNER``, present sizes
   :header-rows: 1

   * - Corner
     - ``swing_mv``
     - ``duty_pct``
     - ``power_mw``
   * - tt
     - 489
     - 49.99
     - 20.45
   * - ss
     - 556
     - 49.99
     - 19.10
   * - ff
     - 424
     - 50.00
     - 21.80

The ``cml_swing`` row (400 to 600 mV a side) is met at every corner, with 24 mV to spare at ff and 44 mV at ss. The cell's power rose by 12.4 mW at tt (8.00 to 20.45 mW), and the supply power in lock at tt rose from 19.8 to 32.2 mW against the 36 mW limit (the ten-cycle runs of the loop bench from another divider state, ``make/loop_runs.toml`` bench ``divider_state`` at tt on commit 8ecdb3b, 32.16 mW).

.. list-table:: Bench ``buffer``, oscillator at code 8 and 0.9 V, 12 mismatch samples a corner, present sizes, schematic, present deck (commit aab8c65) and the former deck in the whole CI run of commit 4eba7cd
   :header-rows: 1

   * - Corner
     - ``duty_pct``, present deck
     - Sigma
     - ``duty_pct``, former deck
     - Sigma
     - Analysis seconds of the 12 samples, present and former
   * - tt
     - 49.85 to 50.27
     - 0.15
     - 49.84 to 50.26
     - 0.15
     - 142 and 247
   * - ss
     - 49.81 to 50.32
     - 0.20
     - 49.82 to 50.32
     - 0.20
     - 168 and 278
   * - ff
     - 49.86 to 50.24
     - 0.13
     - 49.86 to 50.25
     - 0.13
     - 282 and 296

Each sample of the present deck lies within 0.01 % of the same sample of the former deck. The analysis seconds were read under different loads. The former deck ran beside seven busy cores, the present one beside about ten other processes, and its run at ff came during the heaviest load.

The specification's limit on the duty cycle is 47% to 53% under mismatch at every corner, and the design aims at 48.5% to 51.5%. These figures depend on ``jelra_vco``, ``jelra_ckbuf`` and ``jelra_bias`` as well, and must be run again whenever one of them changes. With nominal devices the duty cycle at the converter pins is 50.00% at every corner and both lock frequencies (bench ``drive`` below).

Earlier sizes
~~~~~~~~~~~~~

The tables below are of the cell before the edge rework (first stage 400 Ω and 1.5 mA, second stage 200 Ω and 3 mA, first pair 32/0.3 µm, four 800 Ω strips a load).


.. list-table:: Bench ``cml``, nominal devices, earlier sizes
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

.. list-table:: Bench ``cml``, 12 mismatch samples a corner (``--samples 12``), earlier sizes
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

.. list-table:: Bench ``buffer``, oscillator at code 8 and 0.9 V, earlier sizes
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

The longest buffer run took 17.8 s of ngspice analysis time (one sample).

A copy of the buffer deck with zero-volt probes in the supply and reference of ``jelra_cml`` gives the figures below for nominal devices. ``jelra_bias`` delivers 49.7 µA at tt, 49.8 µA at ss and 50.3 µA at ff on ``ib_cml``. These runs were made outside signoff and are not rows.

.. list-table:: Buffer deck with probes, nominal devices, earlier sizes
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

Drive into the converter
------------------------

Bench ``drive`` (``jelra/benches/drive.py``) is a command bench that runs at every corner (``signoff sim signoff/jelra.toml drive --corner CORNER``). It characterises ``jelra_cml`` driving ``converter_clock_load`` from the oscillator itself, so the tank carries its real loads. The circuit is that of the oscillator characterisation (``jelra/characterise/oscillator.py``) and contains ``jelra_bias``, ``jelra_vco`` with ``jelra_coil``, ``jelra_ckbuf`` with the first ``jelra_div23`` cell on ``ck``, and ``jelra_cml`` on its own supply source into ``converter_clock_load``, wired as in the loop. Every cell in it is a schematic, and the drawn detector and pump are not used.

Lock points
~~~~~~~~~~~

The bench finds its own lock band and ``vtune`` for 4.80 and 4.96 GHz at its corner. The band comes from a bank guess (``oscillator.bank_guess``) from fixed points of codes 0 and 15 at mid-tune, each measured from 5 to 10 ns (``oscillator.SHORT_HOLD``), which takes 1/f² as a straight line in the code. The first run of a frequency holds ``vtune`` where the guess puts that band on the target, with Kvco taken as 122 MHz/V at 4.80 GHz and scaled by the cube of the frequency (``oscillator.gain_guess``). For 4.96 GHz the guess is first moved by the distance between the guess and the band found for 4.80 GHz at mid-tune. Where the band at mid-tune, reckoned from the first run along that gain, lies more than half a band step from the target, its neighbour on the target's side is taken, because the neighbour reaches the target nearer mid-tune. This is the rule of ``oscillator.lock_point``. Secant steps in ``vtune`` then repeat the bench's own transient at fixed ``vtune`` until the tank frequency, measured over the same window as the figures, is within 1 MHz of the target. One or two runs a frequency are needed. The runs are logged in ``drive_points.log`` in the run folder.

Measurements
~~~~~~~~~~~~

Each run is a 20 ns transient with a 4 ps step cap (about 50 steps a cycle) and ``method=trap``. The tank settles within 6 ns at ss, but the coupling nodes of the driver settle more slowly. The figures are therefore taken over the whole cycles from 16 to 20 ns (19 or 20 cycles). In a 30 ns run at ss and 4.80 GHz on the present sizes, the swing and the current at the pins from 16 ns lie within 0.05 % of their values at 28 ns, and from 8 ns they were 0.4 % high.

Every figure is taken at the converter pins (``clkp`` and ``clkn`` inside ``converter_clock_load``, after the 20 Ω route). The bench prints each figure with the suffix ``_480`` or ``_496`` for its frequency.

.. list-table:: Figures of bench ``drive``
   :header-rows: 1

   * - Figure
     - Printed as
     - Definition
   * - Swing
     - ``swing_diff_mv``, ``swing_p_mv``, ``swing_n_mv``
     - Largest less smallest sample of each whole cycle, averaged over the cycles, for ``clkp − clkn`` and for each pin
   * - Common mode
     - ``cm_v``
     - Time mean of (``clkp`` + ``clkn``)/2 over whole cycles
   * - Rise and fall time
     - ``rise_ps``, ``fall_ps``
     - 20 to 80 % of the differential clock, averaged over the edges. The 0 and 100 % levels are the mean smallest and largest sample of each cycle.
   * - Duty cycle
     - ``duty_pct``
     - Time above zero over the period, from the zero crossings
   * - Current
     - ``icml_ma``
     - Mean current of the supply source of ``jelra_cml``, its reference branches included
   * - Slew
     - ``slew_rise_v_ns``, ``slew_fall_v_ns``
     - Slope of a cubic fitted within 6 % of a period of each zero crossing, averaged over the rising and over the falling crossings
   * - Lock point
     - ``band``, ``vtune_v``, ``freq_ghz``
     - Lock band and ``vtune``, and the tank frequency over the window
   * - Noise and jitter estimate
     - ``noise_rise_uv``, ``jitter_rise_fs`` and the same for ``fall``
     - Integrated noise at the pins and the jitter estimate at each crossing (see below)
   * - Frozen point
     - ``frozen_vd_rise_mv``, ``delay_rise_ps`` and the same for ``fall``
     - Differential voltage at the pins in the frozen point, and the delay from the gates' crossing to the pins'

The row figures (``swing_diff_mv``, ``swing_se_mv``, ``edge_ps``, ``jitter_fs``, ``icml_ma`` and ``duty_err_pct``) are printed without a suffix and are the worse of the two frequencies. ``cpu_s`` is the ngspice CPU time of the whole bench.

Jitter estimate
~~~~~~~~~~~~~~~

The jitter that the driver adds is an estimate. The circuit is frozen at the operating point of each differential zero crossing, rising and falling. The crossing at the pins is the crossing at the driver's input, delayed by the driver (28 ps at tt). The instant frozen is therefore the one at which the driver's gates, behind the AC coupling, cross zero, and whose edge reaches the pins as that crossing. At that instant every stage is balanced. Frozen at the instant of the crossing at the pins, the gates would be far past their own crossing and the gain would be nil, and the estimate would read low.

Two DC sources hold the tank nodes at their voltages of that instant. Two ideal (noiseless) DC currents into the coupling nodes ``gp`` and ``gn`` hold those nodes at theirs. The currents are solved from three DC points (no current, and 1 µA into each node) and checked to 1 mV in the frozen point, where the differential voltage at the pins then reads zero to within 1e-13 V. The ``.noise`` of ``v(clkp) − v(clkn)`` at the pins is run with the default sparse solver at 20 points a decade. Its density is integrated from 10 kHz to half the clock frequency, with the power density taken as a power law between points, and divided by the slew rate of the differential clock at that crossing in the transient. The result is in rms seconds. The worse of the rising and falling crossings is kept, and the two differ by under 0.1 fs.

The tank is held by ideal sources, so the oscillator's own noise is not in the figure. The noise of ``jelra_bias`` reaches the driver's tails as common mode. The estimate errs high for noise slower than the edge. At the balanced point the DC gain of the driver from the gates to the pins is 2.4 at tt, while the edge at the pins is 0.86 times as steep as at the gates. Such noise at the gates therefore moves the crossing by about a third of what the estimate takes. Noise folded down from the harmonics of the switching is left out.

Drive results
~~~~~~~~~~~~~

The tables below come from ``signoff sim signoff/jelra.toml drive --corner tt`` (then ss and ff) on commit 8efc90a, one corner at a time. Every figure is from the schematic (``jelra_cml``, ``jelra_vco``, ``jelra_ckbuf``, ``jelra_div23`` and ``jelra_bias`` are schematic cells, and the drawn ``jelra_pfd`` and ``jelra_cp`` are not in this circuit). The jitter is an estimate.

.. list-table:: Bench ``drive``, figures at each corner and frequency
   :header-rows: 1

   * - Figure
     - tt, 4.80 GHz
     - tt, 4.96 GHz
     - ss, 4.80 GHz
     - ss, 4.96 GHz
     - ff, 4.80 GHz
     - ff, 4.96 GHz
   * - Lock band
     - 9
     - 5
     - 7
     - 4
     - 10
     - 6
   * - Lock ``vtune`` (V)
     - 1.047
     - 0.744
     - 0.853
     - 0.762
     - 0.929
     - 0.816
   * - Tank frequency (GHz)
     - 4.8004
     - 4.9600
     - 4.8000
     - 4.9600
     - 4.8001
     - 4.9600
   * - Differential swing (mV peak-to-peak)
     - 963
     - 961
     - 1079
     - 1080
     - 852
     - 850
   * - Single-ended swing, ``clkp`` (mV)
     - 485
     - 484
     - 542
     - 543
     - 427
     - 426
   * - Single-ended swing, ``clkn`` (mV)
     - 485
     - 484
     - 542
     - 543
     - 427
     - 426
   * - Common mode (V)
     - 1.557
     - 1.557
     - 1.427
     - 1.427
     - 1.680
     - 1.680
   * - Rise time, 20 to 80 % (ps)
     - 32.1
     - 31.6
     - 36.2
     - 35.4
     - 28.3
     - 28.1
   * - Fall time, 80 to 20 % (ps)
     - 32.1
     - 31.6
     - 36.2
     - 35.4
     - 28.3
     - 28.1
   * - Duty cycle (%)
     - 50.00
     - 50.00
     - 50.00
     - 50.00
     - 50.00
     - 50.00
   * - ``jelra_cml`` supply current (mA)
     - 11.30
     - 11.31
     - 11.05
     - 11.08
     - 11.64
     - 11.65
   * - Slew at the rising crossing (V/ns)
     - 20.9
     - 21.2
     - 20.4
     - 20.9
     - 21.6
     - 21.6
   * - Slew at the falling crossing (V/ns)
     - -20.9
     - -21.2
     - -20.4
     - -20.9
     - -21.5
     - -21.6
   * - Noise, 10 kHz to f/2, rising crossing (µV rms)
     - 486
     - 487
     - 565
     - 567
     - 497
     - 498
   * - Noise, 10 kHz to f/2, falling crossing (µV rms)
     - 486
     - 487
     - 565
     - 567
     - 497
     - 498
   * - Jitter estimate, rising crossing (fs rms)
     - 23.2
     - 23.0
     - 27.7
     - 27.2
     - 23.0
     - 23.0
   * - Jitter estimate, falling crossing (fs rms)
     - 23.2
     - 23.0
     - 27.7
     - 27.2
     - 23.1
     - 23.0
   * - Delay from the gates' crossing to the pins' (ps)
     - 27.7
     - 27.6
     - 33.9
     - 33.6
     - 22.1
     - 22.1

.. list-table:: Bench ``drive``, row figures (the worse of the two frequencies) and CPU
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss
     - ff
   * - Differential swing (mV)
     - ``drive_swing``, at least 600 mV
     - 961
     - 1079
     - 850
   * - Slower of rise and fall (ps)
     - ``drive_edge``, at most 40 ps
     - 32.1
     - 36.2
     - 28.3
   * - Jitter estimate (fs rms)
     - ``drive_jitter``, at most 100 fs
     - 23.2
     - 27.7
     - 23.1
   * - Smaller single-ended swing (mV)
     - 
     - 484
     - 542
     - 426
   * - Larger ``jelra_cml`` current (mA)
     - 
     - 11.31
     - 11.08
     - 11.65
   * - Larger distance of the duty cycle from 50 % (%)
     - 
     - 0.001
     - 0.000
     - 0.000
   * - ngspice CPU seconds of the bench
     - 
     - 61.6
     - 50.3
     - 71.3

The three rows (``drive_swing``, ``drive_edge`` and ``drive_jitter``) are met at every corner. The slowest edge is 36.2 ps at ss and 4.80 GHz, against the limit of 40 ps. The edge time follows the period, which makes 4.80 GHz the harder of the two frequencies. The bench took 50 to 71 ngspice CPU seconds a corner on a quiet machine with the former lock search, and 224 to 260 s in the whole CI run of commit 4eba7cd, where eight cores were busy. The present search (commit aab8c65) takes a 20 ns guess and three or four 20 ns runs a corner, against a 42 ns guess and five runs. The DC points and the two noise runs take a few seconds. The lock ``vtune`` at tt is about 0.1 V higher than with the earlier sizes, because the wider first pair loads the tank with more capacitance.

.. list-table:: Bench ``drive``, former lock search (whole CI run of commit 4eba7cd) and present search (commit aab8c65, one corner at a time beside about ten other processes), schematic
   :header-rows: 1

   * - Corner
     - Transient simulated
     - ``swing_diff_mv``
     - ``edge_ps``
     - ``jitter_fs``
     - CPU seconds
   * - tt
     - 142 and 80 ns
     - 960.81 and 960.79
     - 32.051 and 32.063
     - 23.248 and 23.224
     - 251 and 82
   * - ss
     - 142 and 100 ns
     - 1078.22 and 1078.35
     - 36.217 and 36.231
     - 27.767 and 27.770
     - 224 and 114
   * - ff
     - 142 and 100 ns
     - 850.39 and 850.39
     - 28.303 and 28.291
     - 23.051 and 23.049
     - 260 and 135

The lock ``vtune`` moved by at most 5 mV, within the 1 MHz tolerance of the search, and the other figures by at most 0.1 %. The CPU seconds of the two columns were read under different loads. Run at tt one after the other beside five to eight other processes, the tree of commit 0079a4a took 165 s and commit aab8c65 100 s.

Bench ``vco`` was run with the present cell (``signoff sim signoff/jelra.toml vco --corner CORNER``, cell of commit 27a68cb) and meets all its rows at tt, ss and ff, in 174 to 203 CPU seconds a corner. Its figures moved by at most 1.8 % against the README's table of commit e83441e, which has the earlier cell.

.. list-table:: Bench ``vco`` with the present ``jelra_cml``
   :header-rows: 1

   * - Corner
     - Lowest, highest frequency (GHz)
     - Smallest overlap (%)
     - Smallest reach (MHz)
     - Kvco over the reach of the lock bands (MHz/V)
     - Lock points of 4.80 and 4.96 GHz (code at ``vtune``)
   * - tt
     - 4.465, 5.353
     - 148.6
     - 55.9
     - 117.8 to 141.0
     - 9 at 1.034 V, 5 at 0.734 V
   * - ss
     - 4.363, 5.298
     - 108.8
     - 52.1
     - 112.4 to 135.8
     - 7 at 0.839 V, 4 at 0.749 V
   * - ff
     - 4.548, 5.357
     - 178.7
     - 55.4
     - 113.7 to 139.0
     - 10 at 0.924 V, 6 at 0.810 V

Bench ``drive`` finds the same codes, at a ``vtune`` 5 to 14 mV higher. This is mostly because it takes the frequency from 16 to 20 ns, and at ss the tank frequency still falls by about 2 MHz from 8 to 20 ns while the slow nodes of the circuit settle.

Design attempts for the drive rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cause
     - Fix and result
   * - Earlier sizes, before any attempt (bench ``drive`` of commit 8efc90a, run outside signoff on the cell of commit dba389e)
     - ``drive_edge`` was missed with 46.0 ps at tt, 46.5 ps at ss and 42.5 ps at ff (at 4.80 GHz). The clock at the pins was close to a sine, whose 20 to 80 % time is 0.205 of the period (42.7 ps at 4.80 GHz). The output of the first stage rose in about 35 ps (400 Ω against the gates of the second pair). The second stage then filtered it with 200 Ω against about 250 fF (the 150 fF of the converter, its own drains and the poly of four 800 Ω strips), so its edge was slower than its input. ``drive_jitter`` was met with little margin (75.9, 93.9 and 66.0 fs), and ``drive_swing`` was met (951, 960 and 895 mV).
     - —
   * - 1 (commit 27a68cb)
     - As above. A sweep of about 25 sizings at ss was run outside the bench, with one 12 ns run each at the lock points of 4.80 and 4.96 GHz. Twice the current of the second stage into half its load gave 44.8 ps at 4.80 GHz, and both stages changed in that way gave 42.3 ps, because the output of the first stage stayed close to a sine. The first pair at minimum length and twice the width, with the same gate area, made the output of the first stage about 5 ps faster (36.5 to 31.7 ps at 4.96 GHz). The poly of the load strips grows with every strip put in parallel. An 800 Ω strip puts 4.5 fF on the output (twelve gave 54 fF), and a 420 Ω strip puts 2.5 fF.
     - The first stage became 133 Ω (three 400 Ω strips) at 4.5 mA, with a first pair of 64/0.15 µm (the same 9.6 µm² as 32/0.3 µm). The second stage became 70 Ω (six 420 Ω strips of 5.73 × 6.11 µm) at 7.5 mA, with a second pair of 40/0.15 µm. At tt, ss and ff ``drive_edge`` then reads 32.1, 36.2 and 28.3 ps, ``drive_jitter`` 23.2, 27.7 and 23.1 fs, and ``drive_swing`` 961, 1079 and 850 mV. ``cml_swing`` reads 489, 556 and 424 mV, the buffer duty cycle under mismatch lies within 49.68 to 50.30 %, and ``jelra_cml`` takes 20.45 mW at tt (8.00 mW before). Every row is met, and no further attempt was made.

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
