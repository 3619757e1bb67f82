Ratioed charge pump
===================

``jelra_cp`` is the charge pump of the loop. Its down current is set above its up current by the ratio

.. math::

   \frac{I_{dn}}{I_{up}} = 1 + \frac{2\,t_{inv}}{t_{PFD}}

where t_inv is the lag of the up current behind the down current for the same logic edge, which the one inverting gate in the UP path sets, and t_PFD is the width of the overlap pulse on UP and DN with aligned inputs. The ratio comes from N. Kamal, S.F. Al-Sarawi and D. Abbott, "Reference spur suppression technique using ratioed current charge pump", Electronics Letters, 2013, section "Ratioed current CP" (equations 3 and 4). Because the up current starts and stops t_inv after its logic pulse, the UP pulse must last 2·t_inv longer than DN for the ripple above and below the mean of vctrl to balance, and charge balance then asks for the larger down current.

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
     - detector DN, active high, drives the down pair's stages directly
   * - ``hold``
     - input
     - high connects ``out`` to ``vmid`` and steers both currents to ``dump``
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

The pump is current-steered. Its up source and down sink conduct all the time, and each current is switched between ``out`` and an internal node ``dump`` by a pair of devices (``xsuo`` and ``xsud`` for the up current, ``xsdo`` and ``xsdd`` for the down current). A buffer holds ``dump`` at the voltage of ``out``, so the mirrors' drains stay where they are whichever way a current flows, and no charge stored on the mirrors reaches ``out`` between pulses. ``dump`` carries 3.5 pF of MIM (``xcdump``, 3.1 pF at the low cap corner), because the pair's common node takes the sag of ``dump`` into ``out`` at each switch-in.

The 25 µA from ``ib`` flows through a self-biased cascode PMOS reference (``xmpref`` under ``xmpcr``). A res_high_po resistor between the two gates (``xrp``) sets the cascode gate about 0.2 V below the source gate, which holds the source device just in saturation. A second copy of the reference feeds 25 µA into the NMOS reference (``xmnref`` under ``xmncr``), built the same way with ``xrn``. The up source is a cascoded PMOS mirror of 16 units at four times the reference (100 µA) with its drains on ``upc``. The down sink is a cascoded NMOS mirror of 38 units with the trim legs, all with their drains on ``dnc``.

Each pair is driven by two paths of two stages, one an inverter and a gate, the other an always-on pass gate and a gate, so that its two gates move together and the current moves when the logic edge does. The up paths follow ``xgup``, a NAND of ``up`` and the inverted ``hold``, which is the one inversion of the up side and whose delay is the t_inv of the letter. The down paths take ``dn`` directly and end in a NOR and a NAND with ``hold``, so that hold steers the sink to ``dump``. The down paths' first stages are half the size of the up paths', because the PMOS pair moves its current later than the NMOS pair, and that lag would otherwise add to t_inv.

The dump buffer is a two-stage amplifier with the input pair and its mirror on ``dump`` and ``out``. Its input stage has an lvt NMOS pair and an lvt PMOS pair, so that at ss, −40 °C and 1.71 V one of them conducts at every vctrl from 0.35 to 1.45 V. The PMOS pair feeds the summing node ``bx`` through an NMOS mirror, and the NMOS pair through PMOS mirrors and a turn-around, because near the top of the window its drains sit above the level that the output stage needs. The output stage is an NMOS device under 14 source units (88 µA), which covers Idn − Iup at every code, with a 2 pF Miller capacitor. V(dump) − V(out) lies within 3 to 6 mV of zero at the switch-in instants (Dump tracking below).

Every mirror array is built from identical unit devices repeated with ``m``. A single device with many fingers (``nf``) does not scale linearly in the kit model, and at 4, 36 and 1 fingers the per-finger current differed by up to 20%, which would have set the ratio and the trim steps by accident.

Width ratio
-----------

The sink reference holds 8 units of 1.21 µm by 0.5 µm, fed with Iup/4. The output sink holds 38 units of 1.264 µm by 0.5 µm, and the trim legs hold 1, 2 and 4 units of 1.33 µm. At code 4 (main array and the 4-unit leg) the geometric ratio is Idn/Iup = (38 × 1.264 + 4 × 1.33) / (8 × 1.21 × 4) = 1.378. The sink and its reference units lie in one bin of the kit's model, so the ratio follows the count and drifts by under 0.6 % over corners. Units of 1.0 µm against 1.16 µm, as a draft had them, sat in two bins, and the ratio then moved by 2.5 % between tt and ff. The sink unit was chosen so that the ratio at ``out`` = 0.9 V at tt lies within half a trim step of the target from the measured t_inv and t_PFD of the drawn detector and pump, and so that the moment's balance lies inside codes 1 to 6 at every corner (Reference spur).

Trim
----

The legs add 1, 2 and 4 units, each 2.5% of Idn at code 4. A leg is switched by its cascode gate, which a transmission gate connects to ``vbnc`` when the bit is high and an NMOS grounds when the bit is low. The gate lines are static, so the switching of the legs adds nothing to the charge of a pulse.

.. list-table:: Ratio against trim code (bench ``trim`` of ``signoff/jelra.toml``, tt, ideal bias, detector and pump extracted)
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
     - 1.2531
     - 1.2881
     - 1.3230
     - 1.3580
     - 1.3929
     - 1.4278
     - 1.4628
     - 1.4977

Figures of the steered pump
---------------------------

The figures below are those of the whole CI run of commit 34b2241 (``.ci/run`` on a clean clone, detector and pump extracted, the other cells schematic), which gave the same figures as the ``signoff sim`` runs of each bench made on that tree beforehand.

.. list-table:: Pump and trim benches (extracted detector and pump)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - t_PFD (trim bench)
     - 307.1 ps
     - 400.2 ps
     - 236.0 ps
   * - t_inv from the currents, start and reset edges (trim bench)
     - 61.9 ps (36.1, 87.6)
     - 77.8 ps (47.4, 108.2)
     - 52.0 ps (25.2, 78.8)
   * - NAND gate delay ``t_gate_ps``
     - 75.0 ps
     - 96.1 ps
     - 60.7 ps
   * - target 1 + 2·t_inv/t_PFD, ratio at code 4
     - 1.403, 1.393
     - 1.389, 1.398
     - 1.441, 1.388
   * - best code, its error in trim steps (rows ``pump_ratio`` at tt, ``pump_trim_reach``)
     - 4, −0.29
     - 4, +0.36
     - 6, +0.29
   * - static offset at code 4 (pump bench)
     - 138.6 ps
     - about 188 ps
     - 99.0 ps
   * - charge gain against Iup (row ``pump_charge_gain``)
     - −0.66 %
     - −6.0 %, unmet
     - +1.83 %
   * - tail charge between pulses (row ``pump_tail``)
     - −0.091 fC
     - −0.118 fC
     - −0.097 fC
   * - worst V(dump) − V(out) at a switch-in (row ``pump_dump_tracking``)
     - −4.88 mV
     - −6.02 mV
     - −4.03 mV
   * - change of Iup and Idn over 0.35 to 1.45 V
     - 0.41 %, 0.93 %
     - 2.59 %, 1.59 %
     - 0.17 %, 0.68 %
   * - hold leakage
     - 0.20 nA
     - 0.24 nA
     - 0.10 nA
   * - pump alone, idle (``cp_static_power_uw``), and detector and pump over a cycle
     - 481 µW, 947 µW
     - not printed here
     - 634 µW, 1136 µW

The sag of ``dump`` while one current is on ``out`` and the other still on ``dump`` is taken into ``out`` at the next switch-in, and the charge gain at tt lies within 1 % of Iup. At ss the slope falls from 0.091 to 0.080 fC/ps between lags of 30 and 165 ps, and at the ss balance, the latest of the three corners, it reads 6 % under Iup. The cause of that fall has not been traced, and the row stands in ``signoff/pending``.

At ss the gain is fitted over five lags from three runs: 164.7 ps from the lock run, 177.2 to 202.2 ps from the finer run and 214.7 ps from the wider run. The finer and wider runs step from the aligned point straight to their first lag, and the charges of these lags still changed by 0.012 to 0.047 fC between their last two cycles, against 0.006 fC at 164.7 ps. The slopes of the four segments read 0.059, 0.081, 0.086 and 0.061 fC/ps, and the finer run's three lags alone give 0.0835 fC/ps, 5.9 % above Iup (whole CI run of commit 4eba7cd). Part of the −6.0 % may therefore come from how each lag was reached rather than from the pump. This was not pursued, and the bench keeps the same schedule so that the figure stays comparable.

.. list-table:: Spur and signed first moment at every code (bench ``spur``, extracted detector and pump)
   :header-rows: 1

   * - Code
     - tt spur (dBc)
     - tt moment (fC·ps)
     - ss spur (dBc)
     - ss moment (fC·ps)
     - ff spur (dBc)
     - ff moment (fC·ps)
   * - 0
     - −81.38
     - 754
     - −82.10
     - 287
     - −81.57
     - 939
   * - 1
     - −83.78
     - 595
     - −86.19
     - 114
     - −83.28
     - 749
   * - 2
     - −87.26
     - 391
     - −93.34
     - −82
     - −85.55
     - 557
   * - 3
     - −93.40
     - 155
     - −91.02
     - −298
     - −88.67
     - 377
   * - 4
     - −109.74
     - −39
     - −84.34
     - −520
     - −94.11
     - 201
   * - 5
     - −90.66
     - −296
     - −80.11
     - −789
     - −103.57
     - 53
   * - 6
     - −84.99
     - −484
     - −77.08
     - −1010
     - −94.26
     - −172
   * - 7
     - −81.36
     - −700
     - −74.71
     - −1225
     - −88.00
     - −447
   * - balance position (row ``trim_balance_inside``)
     - 3.80
     -
     - 1.58
     -
     - 5.23
     -
   * - end codes above the best (row ``spur_trim_authority``)
     - 28.4 dB
     -
     - 11.2 dB
     -
     - 15.6 dB
     -

.. image:: ripple_tt.png

vctrl over the last reference cycle of the spur bench's code 4 run at tt, less its mean, on the extracted source-switched pump of commit 5721735 and on the extracted steered pump. The source-switched pump dips 22 mV at each pulse and climbs back over the cycle. The steered pump leaves a doublet of a few millivolts within 0.5 ns of its pulses and nothing between them. The picture is made by ``python3 -m jelra.plot_ripple LABEL RUN LABEL RUN doc/ripple_tt.png`` from the two runs' ``code4/run0`` folders.

One trim step moves the moment by 150 to 275 fC·ps, as the plan estimated (about 180 fC·ps). The moment's balance moves from code 1.6 at ss to 5.2 at ff, a spread of 3.6 codes, while the ratio's target moves 1.8 codes between the same corners (4.3, 3.7 and 5.5 at tt, ss and ff).

The open-loop runs drift by up to 0.4 fC a cycle (``drift_fc``), and near the code where the first moment changes sign that charge moves the 160 MHz ripple by more than a code does, so the best code's figure and the spread between codes are not resolved. That applies to the best code's spur and the end codes above it in the table above, and to the figures of rows ``spur_budget`` and ``spur_trim_authority``. Rows ``spur`` (−42 dBc) and ``spur_budget`` (−60 dBc) are met at every code of the table, the highest of which reads −74.71 dBc (code 7 at ss).

With the pump narrowed to Idn = Iup at code 4 (``make spur-matched``, outside CI, on Magic's netlist of the drawn cells) the spur reads −73.92, −72.11 and −75.44 dBc at tt, ss and ff. Every code of the ratioed pump in the table above lies below these, by 7.4, 2.6 and 6.1 dB at least (codes 7, 7 and 0). How far below them the ratioed pump lies at its balance is not resolved by the open-loop runs. The letter finds −66.7 and −62.8 dBc (ratioed and matched), 3.9 dB apart. A steered pump with matched currents leaves the whole moment of a 2·t_inv lag, while the letter's pumps keep ripple from switching and mismatch that no ratio removes.

Measurement
-----------

The pump bench (``python3 -m jelra.benches.pump``, bench ``pump``) runs the detector, the pump and ``jelra_bias`` together, with ``out`` held by a source whose current is the pump output. ``ref`` comes from a 160 MHz square wave with 50 ps edges behind 50 Ω and 100 fF. ``fb`` is the pulse that the divider gives at the same corner. A short run of ``jelra_divider`` at N = 30, clocked at 4.8 GHz through 50 Ω with 40 ps edges and with a ``jelra_pfd`` on its ``fb`` output, is run first. The last of its pulses that follows the previous one by exactly a reference period is taken as the shape, reduced to the samples that keep it within 5 mV, and replayed once a reference cycle through 50 Ω into the detector's ``fb`` pin. The pump bench stops that run at 14 ns, after the divider's third pulse, while the model fit and the spur bench run it to 20 ns. In the whole CI run of commit 4eba7cd the second and third pulses agreed within 0.1 µV at every corner. The shape therefore follows the divider's design at every run. At tt the pulse is 346 ps wide at vdd/2, with a 78 ps rise and a 56 ps fall (10 to 90%).

Each lag is placed on the 50% crossings at the two detector pins and is read back from the run. The pump's ``vmid`` pin is connected to the bias cell's ``vmid`` as in the loop.

* t_PFD is the overlap of the UP and DN pulses at the detector outputs with aligned inputs, between their crossings of vdd/2, on the last cycle of the settling run.
* t_inv is the lag of the up current behind the down current into ``out``, from a run of two pump copies on one detector (see Current-based timing). The mean of the two delays from ``up`` crossing vdd/2 to ``upb`` crossing vdd/2, the NAND's gate delay, is printed beside it as ``t_gate_ps``.
* Iup and Idn come from operating points with ``up`` or ``dn`` held high, at each trim code.
* The net charge of a cycle is the charge into ``out`` over one reference period centred on the reference edge. It is positive when it raises vctrl.
* The static offset is the feedback lag at which the net charge in periodic steady state is zero, interpolated between the two lags that bracket it. It is positive when ``fb`` lags ``ref``. The bench runs lags from 30 to 165 ps in 15 ps steps. Where the charge keeps one sign over them, a second periodic run steps the lag 50 to 300 ps beyond them on the side where the charge must cross zero (``wider_delays``), and the bench fails if it still finds no crossing. Where the two lags that bracket the zero lie more than 15 ps apart, after the wider run too, a further run fills that segment at 15 ps or less (``finer_delays``), so the charge gain is read on a short segment.
* The charge gain is the least-squares slope of the net charge against lag over the runs within 30 ps of the static offset, three or more. A single 15 ps segment carried about 5 % of scatter from the cycles.
* The source resistance of ``vmid`` is the change of ``vmid`` between two operating points with ±0.5 µA pushed into it, divided by 1 µA. The hold path connects vctrl to this source.
* The hold leakage is the mean current into ``out`` over the fourth cycle with ``hold`` high and ``fb`` 1 ns late. In that run the pump's ``vmid`` pin is fed from a source at the voltage of ``out``, so the figure is the pump's own leakage and not the error of ``vmid``.
* The spread of each current is its largest change over ``out`` = 0.35 to 1.45 V at code 4, in percent of its value at 0.9 V.

Periodic steady state
---------------------

The bias lines of the pump (``ib``, the mirror gates ``vbp`` and ``vbn``, the cascode gate ``vbnc``) start from the operating point with both switches off. Every pulse kicks them through the gate capacitance of the switched mirrors, and their mean moves to a new level over about five reference cycles at tt and ff and about eight at ss (``vbnc`` rises by 14 mV at tt). The net charge a cycle follows them, so a reading on an early cycle is not the loop's.

The bench therefore runs one transient. It first holds the aligned point (lag 0, vctrl 0.9 V) for 16 cycles, and then steps the lag from cycle to cycle of the same run, three cycles at each lag (four before commit 57ac67c, doc/model.rst gives the pair). The value of a point is the mean net charge of its last two cycles. A point counts as settled when its net charge changes by less than 0.1 fC between those two cycles, and the figure ``pss_step_fc`` is the largest such change over all points of the run. The bench fails when it exceeds the bound. The bound sits above the scatter that the time steps leave on single cycles (up to about 0.07 fC, seen once in 100 cycles at tt) and is 0.8 ps of lag near lock. The slow drift is judged on the settling run. Its change over the last four cycles, against the change over the four before, gives the decay a cycle, and the geometric sum of what is still to come is printed as ``pss_residual_ps``, the part of the offset that the run has not reached.

.. list-table:: Convergence of the offset with the settling run (bench ``pump``, schematic)
   :header-rows: 1

   * - Cycle
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - 2
     - −9.08
     - 18.06
     - −10.98
   * - 3
     - −9.33
     - 17.54
     - −10.86
   * - 6
     - −8.59
     - 16.93
     - −8.37
   * - 12
     - −4.60
     - 19.93
     - −5.41
   * - 20
     - −2.86
     - 23.71
     - −5.01
   * - 31
     - −2.61
     - 25.27
     - −5.00
   * - Periodic steady state
     - −2.59
     - 25.62
     - −5.01
   * - Still to come after cycle 32 (``pss_residual_ps``)
     - 0.01
     - 0.32
     - 0.00

The offset of each cycle is the lag at which the line through that cycle's net charge at lag 0 with the steady-state charge gain crosses zero. The whole record, cycle by cycle, is written to ``convergence.txt`` in the bench's run folder. The offset moves by 6.7 ps at tt and 8.1 ps at ss between the third cycle, which the earlier bench read, and the steady state. A rerun of the bench at tt printed ``pss_residual_ps`` = 0.01 with the same figures otherwise. The ss and ff residuals were computed from those runs' convergence records with the bench's ``settling_residual``, which those runs predate. Those runs held the aligned point for 32 cycles. The bench now holds it for 16 (see Run lengths) and prints the offset of cycles 2, 3, 6, 12 and 15.

Charge between pulses
---------------------

The pump bench prints ``tail_fc``, the charge into out from 0.2 ns after the later switch has turned off to the
next reference edge, in the last cycle of the aligned settling stretch, and ``tail_window_ns``, the length of that
window. Each current is taken to end its reset lag after its logic pulse (see Current-based timing). The runs
quoted in this section took UP's current to end the NAND's gate delay after its logic pulse and DN's at its own. On the drawn pump it reads 25.5, 14.8 and
33.2 fC at tt, ss and ff, over windows of 5.20, 4.94 and 5.38 ns (bench ``pump`` at each corner, detector and pump
extracted, scratch runs of the tree after commit 68e2ba2 with this figure added, and the whole CI run of commit 797c630,
which printed the same). At tt the current into out is
9.6 µA 0.5 ns after the pulses, 7.6 µA after 2 ns and still 3.1 µA at the next reference edge. That current is the
charge held on the switched inner nodes of the source-switched mirrors flowing out between pulses, and it is why
vctrl dips at each pulse and climbs over the rest of the cycle. Row ``pump_tail`` holds the figure within ±1 fC, which
the source-switched pump misses and the steered pump is built to meet.

Steered pump measurements
-------------------------

The steered pump keeps its mirrors on and switches each current between ``out`` and the internal node ``dump``, which a unity-gain buffer holds at vctrl. The pump bench and the trim bench measure it through the ports and four internal nodes that the extracted netlist keeps: ``dump``, ``upb`` (the NAND's output), ``upout`` (gate of the UP pair's device on ``out``, low when UP's current flows into ``out``) and ``dnout`` (gate of the DN pair's device on ``out``, high when DN's current flows into ``out``).

Current-based timing
~~~~~~~~~~~~~~~~~~~~

t_inv is taken from the currents. A run holds two copies of the pump on one detector with aligned inputs, at code 4. Copy A takes ``up`` from the detector with its ``dn`` pin low, and copy B takes ``dn`` with its ``up`` pin low, so each detector output drives one pump input as in the loop. Each copy has its own source at 0.9 V on ``out``, so the current of copy A's source is the up current alone and that of copy B's the down current alone. For each current, the half-way instant is where it crosses the mean of its off level and its static value at 0.9 V (from the bench's operating points). The off level is its mean over the 0.5 ns that end 0.1 ns before its logic edge. Each current's lag is its half-way instant less the vdd/2 crossing of its own input pin, at the start edge and at the reset edge. t_inv at an edge is the time from the down current's half-way instant to the up current's, so the detector's own skew between its outputs (about 5 ps at the start edge and 20 ps at the reset edge at tt) counts in it, as it counts in the ripple's first moment. ``t_inv_ps`` is the mean of the two edges.

.. list-table:: Figures of the current-based timing
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``t_inv_ps``
     - mean of ``t_inv_start_ps`` and ``t_inv_reset_ps``, used for the target ratio and the best trim code
   * - ``t_inv_start_ps``, ``t_inv_reset_ps``
     - up lag less down lag at the rising and at the falling edges of UP and DN
   * - ``up_lag_start_ps``, ``up_lag_reset_ps``, ``dn_lag_start_ps``, ``dn_lag_reset_ps``
     - each current's lag behind its own input pin (pump bench)
   * - ``t_gate_ps``
     - the NAND's gate delay from ``up`` to ``upb``, mean of both edges, on copy A
   * - ``switching_change_ps``, ``timing_change_ps``
     - largest change of a lag between the last two cycles (pump bench, trim bench)

The pump bench runs the pair on two ``jelra_bias`` cells for six reference cycles, with ``fb`` from the divider's pulse shape and the periodic runs' settings (10 ps step cap, ``chgtol`` 0.1 fC). The trim bench runs it in its timing run, on ideal bias and the divider, for five cycles. Each bench reads the last cycle and fails when a lag changed by more than 0.5 ps from the cycle before, except that the trim bench first repeats a five-cycle run with seven cycles. It also fails when a current does not pass half-way while its input is high, is not on as its input falls, or moves by less than half its static value. The tail window of ``tail_fc`` starts 0.2 ns after the later of the two currents has fallen half-way, each placed by its reset lag.

On a first schematic of the steered pump (1.05 µm sink units and pair drivers with slow turn-off edges, called the first schematic below) the up current's start lag moved 0.53 ps from the third cycle of the trim bench's timing run to the fourth at ss, and it settled by about half its change each cycle, so the timing run was lengthened from four cycles to seven. A copy of the pump bench's tt run of the pair with a 4 ps step cap gave t_inv 66.09 ps against 66.21 ps with the 20 ps cap, and every lag within 1.1 ps, at 20.8 s of ngspice CPU against 9.7 s (steered pump schematic, scratch configuration described below).

On the present cells the timing settles sooner, and the timing run starts with five cycles. The table compares the two lengths (``signoff sim signoff/jelra.toml trim``, detector and pump extracted, divider schematic). The seven-cycle runs used ``jelra/benches/trim.py`` of commit 0079a4a on the tree of commit ca9851a, side by side with the five-cycle runs of commit ca9851a.

.. list-table:: Trim bench, seven against five cycles in the timing run (extracted detector and pump)
   :header-rows: 1

   * - Figure
     - tt, 7 cycles
     - tt, 5 cycles
     - ss, 7 cycles
     - ss, 5 cycles
   * - ``timing_change_ps``
     - 0.040
     - 0.011
     - 0.081
     - 0.277
   * - ``t_inv_ps`` (start, reset)
     - 61.88 (36.23, 87.54)
     - 61.85 (36.15, 87.54)
     - 77.81 (47.51, 108.11)
     - 77.94 (47.76, 108.12)
   * - ``t_pfd_ps``
     - 307.14
     - 307.14
     - 400.22
     - 400.22
   * - ``ratio_target``
     - 1.4030
     - 1.4027
     - 1.3888
     - 1.3895
   * - ``ratio_error_steps`` at code 4
     - −0.289
     - −0.282
     - 0.364
     - 0.346
   * - ``trim_code``
     - 4
     - 4
     - 4
     - 4
   * - ``cpu_s``
     - 225.8
     - 167.7
     - 220.9
     - 164.1

Every other figure is the same in both runs of a corner, and the seven-cycle run at tt gave exactly the figures of the CI run of commit 4eba7cd. At ss the start lag of the up current still falls by 0.43 ps and then 0.28 ps from the second aligned cycle to the fourth, so the five-cycle reading lies 0.018 trim steps nearer zero than the seven-cycle one. At tt the two readings differ by 0.007 steps. The runs of each corner ran side by side, with 10 to 12 other ngspice processes on the machine. In ``signoff/jelra_pump.toml`` (bench ``pump``, drawn cells with their wiring capacitance) the five-cycle bench of commit ca9851a gave ``trim_error_steps`` = 0.346 at ss (code 4) and 0.296 at ff (code 6), and ``trim_rising`` = 1 at both, so rows ``pump_trim_reach`` and ``pump_trim_rising`` are met there (``cpu_s`` 246.5 and 278.8). That configuration was not run at tt, and no seven-cycle run of it was made.

On the source-switched pump both benches fail, because the half-way points do not exist inside the pulses. In a run of the pump bench at tt on the extracted cells of commit 5721735, with the pair run added, the up current into ``out`` reached 27 µA of its 99.6 µA while ``up`` was high, and the down current flowed mostly after ``dn`` had fallen.

Dump tracking
~~~~~~~~~~~~~

The switch-in error is V(dump) − V(out) at the instants at which a current is switched into ``out``, taken as the vdd/2 crossings of ``upout`` falling and ``dnout`` rising, in the last cycle of a periodic run. The pump bench runs it at vctrl 0.35, 0.9 and 1.45 V, one run each, started from the operating point at that vctrl and held at the balance lag (the static offset, less the skew of the pins) for 12 cycles, 8 to settle and 4 to read. The dump node follows a step of vctrl only over tens of cycles (about 43 mV a cycle upwards after 0.35 to 1.45 V on the first schematic of the steered pump at tt), so the three points are not run in one transient. The bench prints each error as ``dump_error_mv_0350_up`` and so on, and the worst by magnitude, with its sign, as ``dump_tracking_mv``, which row ``pump_dump_tracking`` holds within ±20 mV. It fails when an error changed by more than 1 mV from the cycle before, or the net charge of a run by more than 0.1 fC. When the configured ``jelra_cp`` has no ``dump``, ``upout`` or ``dnout`` node, the bench prints its other figures and fails with that message, and prints no dump figure.

Charge gain and power
~~~~~~~~~~~~~~~~~~~~~

``charge_gain_error_pct`` is the charge gain at the balance (the slope of the net charge a cycle against lag on the bracketing segment) less Iup at 0.9 V, in percent of Iup. Row ``pump_charge_gain`` holds it within ±5 %. ``cp_static_power_uw`` is the pump's supply power at code 4 with ``up``, ``dn`` and ``hold`` low, from an operating point of the bench's static deck in which the pump has its own supply. ``pfd_cp_power_uw`` remains the detector's and pump's power over a cycle of the aligned settling run.

Run lengths
~~~~~~~~~~~

Each run of the bench lasts as long as its own figures need to settle. The lengths below were chosen by reading the records of the whole CI run of commit 4eba7cd (detector and pump extracted), which ran the former lengths, at the shorter ones.

.. list-table:: Run lengths of the pump bench
   :header-rows: 1

   * - Run
     - Length
     - Former length
     - Largest difference in the run of commit 4eba7cd between the two lengths
   * - divider
     - 14 ns
     - 20 ns
     - 0.1 µV in the pulse shape
   * - pump pair
     - 6 cycles
     - 8 cycles
     - 0.05 ps in t_inv; the lags of the last two cycles differ by 0.094 ps at most (ss)
   * - aligned settling of the lock, wider and finer runs
     - 16 cycles
     - 32 cycles
     - 0.005 fC in the net charge of the last settling cycle at ss, 0.001 fC at tt and ff
   * - each dump run
     - 12 cycles, 8 to settle and 4 to read
     - 24 cycles, 20 and 4
     - 0.25 mV in a switch-in error (ss, 1.45 V), 0.07 mV in the worst of a corner

The lock run keeps its ten lags of three cycles each, in rising order, and the hold run and the static sweeps keep their lengths. After the step from the aligned point the charge of every lag still drifts by 0.005 to 0.008 fC a cycle, which adds about 1 % to the charge gain at tt. Fewer cycles a lag, or another order of the lags, would therefore move the gain by more than its scatter.

The bench was run at every corner with the present lengths through ``signoff sim`` (tree of commit 0079a4a with the present run lengths, detector and pump extracted) and compared with the whole CI run of commit 4eba7cd, whose circuits and bench code are those of 0079a4a. At every corner the net charge of every lag of the lock run is the same within 0.001 fC, and within 0.0013 fC in the wider and finer runs at ss. Reruns of the former bench at every corner gave every printed figure of the CI run but CPU.

.. list-table:: Judged figures with the former and the present run lengths (bench ``pump``, extracted detector and pump)
   :header-rows: 1

   * - Figure (row)
     - tt, former
     - tt
     - ss, former
     - ss
     - ff, former
     - ff
   * - ``pss_step_fc`` (``pump_periodic_steady_state``)
     - 0.0078
     - 0.0078
     - 0.0083
     - 0.0085
     - 0.0118
     - 0.0118
   * - ``hold_leak_na`` (``pump_hold_leak``)
     - 0.2020
     - 0.2020
     - 0.2409
     - 0.2409
     - 0.1032
     - 0.1032
   * - ``iup_spread_pct``, ``idn_spread_pct`` (``pump_compliance_up``, ``_down``)
     - 0.409, 0.930
     - 0.409, 0.930
     - 2.592, 1.593
     - 2.592, 1.593
     - 0.166, 0.675
     - 0.166, 0.675
   * - ``dump_tracking_mv`` (``pump_dump_tracking``)
     - −4.88
     - −4.83
     - −6.02
     - −5.95
     - −4.03
     - −4.02
   * - ``charge_gain_error_pct`` (``pump_charge_gain``)
     - −0.66
     - −0.66
     - −6.00
     - −5.99
     - 1.83
     - 1.83
   * - ``tail_fc`` (``pump_tail``)
     - −0.0914
     - −0.0912
     - −0.1179
     - −0.1183
     - −0.0973
     - −0.0973
   * - ``static_offset_ps``
     - 138.60
     - 138.60
     - 191.35
     - 191.37
     - 98.96
     - 98.96
   * - ``cpu_s``, CI run of commit 4eba7cd (eight busy cores)
     - 1059.1
     -
     - 1527.6
     -
     - 1173.9
     -
   * - ``cpu_s``, former and present bench run side by side
     - 879.1
     - 556.0
     - 1149.0
     - 719.7
     - 836.8
     - 584.0

The pairs of CPU figures were read on a shared machine, each pair run side by side under a load of five to twelve processes, the ff pair overlapping for only a part of its runs. They give 37 % less CPU at tt and ss and 30 % less at ff. Other runs of the present bench read 814.5 s at ss and 632.0 s at ff under a heavier load. ``pss_residual_ps`` reads 0.14 ps at ss against −0.01 ps before, because the aligned charge still moves by about 0.003 fC a cycle at cycle 15. The lags that follow do not show it, as their charges above show. The dump errors move most, because the dump node still creeps towards its level after twelve cycles (``dump_change_mv`` 0.050 mV at ss against 0.006 mV after 24 cycles), well inside the 1 mV bound of the bench and the ±20 mV of the row.

Figures on the steered pump's schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs below used a scratch configuration, a copy of ``signoff/jelra.toml`` without the ``jelra_cp`` cell entry, so the pump came from ``blocks/jelra_cp.spice`` as a schematic and the detector from its extraction. That file then held the steered pump with 1.16 µm sink units, a dump buffer with 14 source units on its output and 3.5 pF of MIM on ``dump``. The benches were run at commit e2551eb with ``signoff sim`` of bench ``pump`` and bench ``trim`` at each corner, two runs at a time.

.. list-table:: Pump and trim benches on the steered pump's schematic (``signoff sim`` of the scratch configuration, commit e2551eb, detector extracted, pump, bias and divider schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - t_PFD (ps)
     - 310.72
     - 405.35
     - 238.79
   * - t_inv from the currents, pump bench (ps)
     - 66.21
     - 88.70
     - 53.10
   * - t_inv from the currents, trim bench (ps)
     - 66.14
     - 88.17
     - 53.11
   * - t_inv at the start and reset edges, pump bench (ps)
     - 58.76, 73.65
     - 75.28, 102.13
     - 51.94, 54.26
   * - Up current's lag at the start and reset edges (ps)
     - 161.27, 142.58
     - 212.95, 187.20
     - 127.75, 111.85
   * - Down current's lag at the start and reset edges (ps)
     - 102.51, 68.93
     - 137.67, 85.08
     - 75.81, 57.59
   * - NAND gate delay ``t_gate_ps``, pump bench (ps)
     - 41.70
     - 54.86
     - 33.76
   * - Iup (µA)
     - 99.143
     - 78.790
     - 124.129
   * - Idn at code 4 (µA)
     - 148.601
     - 120.667
     - 181.350
   * - Idn/Iup at code 4
     - 1.4989
     - 1.5315
     - 1.4610
   * - Target 1 + 2·t_inv/t_PFD, pump and trim bench
     - 1.4262, 1.4262
     - 1.4377, 1.4357
     - 1.4448, 1.4457
   * - Error at code 4, pump and trim bench (trim steps)
     - 1.940, 1.939
     - 2.451, 2.502
     - 0.444, 0.419
   * - Best code and its error, pump bench (trim steps)
     - 2, −0.059
     - 2, 0.481
     - 4, 0.444
   * - Best code and its error, trim bench (trim steps)
     - 2, −0.061
     - 1, −0.528
     - 4, 0.419
   * - Static offset (ps)
     - 103.43
     - 148.83
     - 63.37
   * - Charge gain at the offset (fC/ps)
     - 0.0998
     - 0.0745
     - 0.1342
   * - Charge gain less Iup (%)
     - 0.65
     - −5.41
     - 8.14
   * - Charge between pulses ``tail_fc`` (fC)
     - −0.0045
     - −0.0164
     - −0.0097
   * - Switch-in error at 0.35 V, up and down (mV)
     - −5.15, −6.69
     - −7.05, −8.60
     - −4.33, −5.33
   * - Switch-in error at 0.9 V, up and down (mV)
     - −4.20, −4.97
     - −4.80, −5.75
     - −3.82, −3.90
   * - Switch-in error at 1.45 V, up and down (mV)
     - −3.98, −4.64
     - −5.02, −5.80
     - −3.49, −3.46
   * - ``dump_tracking_mv``
     - −6.69
     - −8.60
     - −5.33
   * - Largest change between the last two cycles, lock and dump runs (fC)
     - 0.0256, 0.0010
     - 0.0387, 0.0054
     - 0.0441, 0.0000
   * - Hold leakage (nA)
     - −0.0082
     - 0.0236
     - 0.0141
   * - Iup and Idn spread, 0.35 to 1.45 V (%)
     - 0.904, 1.204
     - 5.185, 2.184
     - 0.224, 0.821
   * - Detector and pump power, ``pfd_cp_power_uw`` (µW)
     - 870.7
     - 728.3
     - 1052.2
   * - Idle pump power, ``cp_static_power_uw`` (µW)
     - 485.9
     - 368.2
     - 639.9
   * - CPU of the pump and trim benches (s)
     - 149.6, 40.3
     - 121.9, 37.3
     - 133.7, 48.6

Rows ``pump_dump_tracking`` and ``pump_tail`` are met at every corner, and the periodic steady state, the hold leakage and the down current's spread too. Row ``pump_ratio`` (tt) is missed by 1.94 steps, the up current's spread at ss is 5.185 %, over its 5 % row, and the charge gain misses its row at ss and ff. The trim bench's best code at ss leaves −0.528 steps, because the steps of this pump are 2.6 to 2.7 % of the ratio there, wider than the 2.5 % that ±0.5 steps assumes. The pump bench at ss leaves 0.481 steps at code 2 against its own target.

The balance lies 103, 149 and 63 ps late at tt, ss and ff, inside the lags of that commit (30 ps and 60 to 165 ps). The slope of the net charge against lag is not the same on both sides of it. At tt (20 ps cap) it is 0.108 to 0.111 fC/ps from 30 to 90 ps and 0.096 to 0.103 fC/ps from 90 to 165 ps, against Iup of 0.0991 fC/ps. The charge gain therefore depends on the segment in which the balance falls. The step cap also scatters the slope of a single 15 ps segment. A copy of the ff lock run with a 5 ps cap in place of 20 ps (outside the sign-off, 96 s of ngspice CPU) gave the following slopes.

.. list-table:: Slope of the net charge between the lock lags at ff (periodic lock run of bench ``pump``, steered pump's schematic, fC/ps, Iup 0.1241 fC/ps)
   :header-rows: 1

   * - Step cap
     - 30 to 60 ps
     - 60 to 75 ps
     - 75 to 90 ps
     - 90 to 105 ps
     - 105 to 120 ps
     - 120 to 135 ps
     - 135 to 150 ps
     - 150 to 165 ps
   * - 20 ps (bench)
     - 0.1377
     - 0.1343
     - 0.1195
     - 0.1191
     - 0.1304
     - 0.1250
     - 0.1202
     - 0.1268
   * - 5 ps
     - 0.1373
     - 0.1328
     - 0.1267
     - 0.1239
     - 0.1237
     - 0.1241
     - 0.1227
     - 0.1222

With the 5 ps cap the balance moved from 63.37 to 62.54 ps and the charge gain error from 8.14 to 6.98 %, and the largest change between the last two cycles of a point fell from 0.044 to 0.007 fC. Above 75 ps the slope at the 5 ps cap lies within 2.1 % of Iup, while single segments at the 20 ps cap stray from it by up to 6 %. Below 75 ps both caps show the steeper slope, so the ff figure sits on a real change of slope near the balance, and the 20 ps cap adds scatter of about the row's width to any single segment. The step cap of the lock run was not changed.

A later schematic of the steered pump sized the sink and its reference as 38 and 8 units of one size (1.225 and 1.21 µm), with 1.29 µm trim units, and halved the first stage of the DN pair's driver. The same benches at commit 72d7740 (scratch configuration, two runs at a time) gave the figures below. The ff run found its balance below the lags of that commit and added one lag at 45 ps, so the lags now run from 30 to 165 ps in 15 ps steps, and a rerun of the pump bench at ff with them gave the ff column (static offset 54.82 ps against 54.87, charge gain error 6.74 % against 6.94 %, 154 s of CPU against 232 s).

.. list-table:: Pump and trim benches on the later schematic of the steered pump (``signoff sim`` of the scratch configuration, detector extracted, pump, bias and divider schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - t_inv from the currents, pump and trim bench (ps)
     - 37.98, 38.28
     - 51.42, 50.84
     - 31.09, 30.99
   * - t_inv at the start and reset edges, pump bench (ps)
     - 30.27, 45.69
     - 33.37, 69.46
     - 32.46, 29.72
   * - NAND gate delay ``t_gate_ps`` (ps)
     - 41.71
     - 54.70
     - 33.71
   * - t_PFD (ps)
     - 310.02
     - 405.19
     - 238.28
   * - Idn/Iup at code 4
     - 1.3413
     - 1.3442
     - 1.3377
   * - Error at code 4, pump and trim bench (trim steps)
     - 2.871, 2.804
     - 2.689, 2.757
     - 2.296, 2.305
   * - Best code and its error, pump bench (trim steps)
     - 1, −0.157
     - 1, −0.371
     - 2, 0.314
   * - Best code and its error, trim bench (trim steps)
     - 1, −0.230
     - 1, −0.298
     - 2, 0.323
   * - Static offset (ps)
     - 71.47
     - 84.87
     - 54.82
   * - Charge gain less Iup (%)
     - 6.79
     - 13.95
     - 6.74
   * - ``tail_fc`` (fC)
     - −0.0168
     - −0.0122
     - −0.0001
   * - ``dump_tracking_mv``
     - −4.76
     - −5.41
     - −4.22
   * - Hold leakage (nA)
     - 0.0002
     - 0.0272
     - 0.0042
   * - Iup and Idn spread (%)
     - 0.904, 0.928
     - 5.185, 1.566
     - 0.224, 0.680
   * - ``pfd_cp_power_uw``, ``cp_static_power_uw`` (µW)
     - 862.9, 480.6
     - 721.1, 363.2
     - 1043.9, 634.1
   * - CPU of the pump and trim benches (s)
     - 149.3, 34.7
     - 121.8, 46.7
     - 154.3, 80.9

At tt, signoff left row ``pump_hold_leak`` unjudged, because 0.0002 nA lies so far under its 20 nA limit that it took the figure for one printed in another unit.

The excess of the charge gain comes from the detector. In the lock runs of this schematic, each picosecond of lag up to 90 ps at tt and 105 ps at ss narrowed the DN pulse by 0.07 to 0.14 ps and widened the UP pulse by only 0.91 to 0.96 ps, measured at vdd/2 on the detector's outputs. Beyond 105 ps at tt and 120 ps at ss the two changed by 0 and 1 ps within 0.06. The slope near lock is then about 0.93·Iup + 0.11·Idn, 1.08·Iup at tt, as measured. While the balance lies under about 100 ps, row ``pump_charge_gain`` therefore judges the detector's reset as much as the pump.

Simulator settings
------------------

The periodic runs cap the time step at ``MAX_STEP`` (20 ps in the pairs below, 10 ps since the steered pump, as ``doc/simulator_options.rst`` gives) and set the charge tolerance ``chgtol`` to 0.1 fC, with the other tolerances at their defaults and ``method=trap``. Device bypass is never used. The default ``chgtol`` of 10 fC is larger than the whole charge that a switch edge moves on the small internal nodes, so it leaves the steps at the edges to the other tolerances. The settings were chosen from paired runs against the 5 ps cap and default tolerances that the bench used before. The first set held the aligned point at tt for 30 cycles.

.. list-table:: Net charge on the 30th cycle at lag 0 (tt, schematic, an earlier settling deck of the same circuit with a 380 ps feedback pulse)
   :header-rows: 1

   * - Maximum step
     - Net charge (fC)
     - Change from 5 ps (fC)
     - ngspice CPU (s)
   * - 5 ps
     - 0.333
     - 0
     - 142
   * - 20 ps
     - 0.315
     - −0.018
     - 60
   * - 50 ps
     - 0.148
     - −0.185
     - 41
   * - none
     - 0.160
     - −0.173
     - 34
   * - none, ``trtol=1``
     - 0.262
     - −0.071
     - 39

The second set ran the bench's own periodic deck at tt (32 settling cycles, then lags −30 to 45 ps at 0.9 V), which shows the error of each point rather than of one. With the 20 ps cap alone the points scatter by up to 0.13 fC, which moves the offset by 0.7 ps and the charge gain by 12%. The tighter charge tolerance brings every point within 0.04 fC of the 5 ps run at under half its CPU time.

.. list-table:: Paired runs of the bench's periodic deck (bench ``pump`` deck, tt, schematic)
   :header-rows: 1

   * - Settings
     - Offset (ps)
     - Charge gain (fC/ps)
     - Net charge at lag 0 after settling (fC)
     - t_PFD (ps)
     - Time points
     - ngspice CPU (s)
   * - 5 ps cap, default tolerances
     - −2.49
     - 0.1215
     - 0.310
     - 309.55
     - 77978
     - 307
   * - 20 ps cap, default tolerances
     - −3.17
     - 0.1362
     - 0.438
     - 311.23
     - 27752
     - not recorded alone
   * - 20 ps cap, ``chgtol=1e-16``
     - −2.60
     - 0.1251
     - 0.333
     - 310.05
     - 31507
     - 142

The divider run uses a 4 ps cap, about 50 steps a cycle of the 4.8 GHz clock.

Charge table for the model
--------------------------

``characterise(corner, folder, delays, vctrls, codes)`` in the same module runs the static operating points, the divider and one periodic transient for each trim code, and returns a ``PumpFit``. The behavioural model's pump is fitted to its table, and the loop bench takes ``static_offset(corner, folder)`` from it (lags from 30 to 165 ps at 0.9 V and code 4, three cycles a lag). Its ``t_inv`` is still the NAND's gate delay, read on the settling run. Each code starts with the settling run of 20 cycles at lag 0 and 0.9 V. The table's points follow, vctrl 0.9 V first, the lags run back and forth, four cycles at a new lag and ten at a new vctrl, because a vctrl step kicks the cascode gates through the drains. Every point must meet the same 0.1 fC bound, or the call fails.

.. list-table:: PumpFit
   :header-rows: 1

   * - Field
     - Unit
     - Contents
   * - ``t_pfd``, ``t_inv``
     - s
     - detector timing on the settling run of the first code
   * - ``iup``
     - A
     - up current at vctrl 0.9 V
   * - ``idn``
     - A
     - down current at vctrl 0.9 V for each code
   * - ``delays``
     - s
     - feedback lags as placed at the detector pins
   * - ``vctrls``
     - V
     - vctrl of each row
   * - ``charge``
     - C
     - for each code, an array of net charge per reference cycle into vctrl in periodic steady state, one row a vctrl and one column a lag, positive raising vctrl
   * - ``offset``
     - s
     - zero of the charge at code 4 and 0.9 V, feedback lag positive
   * - ``vmid_ohm``
     - Ω
     - source resistance of the bias cell's ``vmid`` output
   * - ``cpu_s``
     - s
     - ngspice CPU time of the call
   * - ``pss_step``
     - C
     - largest change of the net charge between the last two cycles of any point

.. list-table:: Net charge per reference cycle at code 4 in fC (``characterise`` with its default points, tt, schematic)
   :header-rows: 1

   * - vctrl
     - −100 ps
     - −50 ps
     - 0
     - 50 ps
     - 150 ps
   * - 0.5 V
     - −11.97
     - −5.88
     - 0.38
     - 6.03
     - 15.63
   * - 0.9 V
     - −12.03
     - −5.95
     - 0.33
     - 5.94
     - 15.56
   * - 1.3 V
     - −12.08
     - −5.98
     - 0.28
     - 5.89
     - 15.49

The default call (lags −100, −50, 0, 50 and 150 ps, vctrl 0.5, 0.9 and 1.3 V, code 4) returns an offset of −2.55 ps at tt, 26.0 ps at ss and −4.98 ps at ff, within 0.4 ps of the pump bench's finer lags. Its largest change between the last two cycles of a point is 0.067 fC at tt (one cycle at 0.5 V and 50 ps), 0.033 fC at ss and 0.012 fC at ff. It takes 297 s of ngspice CPU at tt, 255 s at ss and 294 s at ff, of which the divider run is about 30 s, so it exceeds the three minutes aimed at.


Results
-------

This section and those after it up to Design failures describe the source-switched pump that the steered pump replaced, and their figures are that pump's.

All figures in this section come from ``signoff sim`` of bench ``pump`` at each corner, on the schematic (transistor netlists of ``jelra_bias``, ``jelra_pfd``, ``jelra_cp`` and ``jelra_div23``), before the cells were drawn, with the earlier NAND and 1.0152 µm sink units. The figures of the drawn cells are in Drawn pump. The target ratio and the error are computed at each corner from that corner's t_inv and t_PFD.

.. list-table:: Pump bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - t_PFD (ps)
     - 310.05
     - 430.78
     - 240.31
   * - t_inv (ps)
     - 41.24
     - 54.73
     - 28.57
   * - Iup (µA)
     - 99.582
     - 79.117
     - 124.617
   * - Idn at code 4 (µA)
     - 126.107
     - 100.556
     - 157.350
   * - Idn/Iup at code 4
     - 1.2664
     - 1.2710
     - 1.2627
   * - Target 1 + 2·t_inv/t_PFD
     - 1.2660
     - 1.2541
     - 1.2378
   * - Error (trim steps)
     - 0.011
     - 0.531
     - 0.788
   * - Static offset, periodic steady state (ps)
     - −2.59
     - 25.62
     - −5.01
   * - Charge gain at the offset (fC/ps)
     - 0.1254
     - 0.0936
     - 0.1552
   * - Largest change between the last two cycles of a point (fC)
     - 0.0171
     - 0.0052
     - 0.0057
   * - Offset from cycle 3 (ps)
     - −9.33
     - 17.54
     - −10.86
   * - Offset from cycle 12 (ps)
     - −4.60
     - 19.93
     - −5.41
   * - Feedback pulse width (ps)
     - 345.8
     - 324.1
     - 363.9
   * - Feedback rise, 10 to 90% (ps)
     - 78.0
     - 94.6
     - 64.2
   * - Feedback fall, 90 to 10% (ps)
     - 56.3
     - 76.5
     - 44.9
   * - vmid source resistance (kΩ)
     - 14.88
     - 17.83
     - 12.42
   * - Hold leakage (nA)
     - 0.4106
     - 8.4470
     - 0.3346
   * - Iup spread, 0.35 to 1.45 V (%)
     - 0.389
     - 2.063
     - 0.208
   * - Idn spread, 0.35 to 1.45 V (%)
     - 1.397
     - 2.192
     - 0.984
   * - Detector and pump supply power (µW)
     - 388.4
     - 354.2
     - 431.5
   * - ngspice CPU time (s)
     - 265.3
     - 198.0
     - 232.9

The specification's row for the ratio holds the error within ±0.5 steps at tt only. At ss and ff the nearest code is 3, which leaves −0.48 and −0.22 steps. The currents follow ``ib_cp``, which the bias block sets to vmid/Rb, so Iup moves with the resistor corner while Icp·R1 stays fixed. The ss spread is at 1.71 V, where the up source loses about 2% as ``out`` approaches 1.45 V.

Static offset
-------------

With ideal rectangular currents the offset in lock would be t_PFD·(Idn/Iup − 1) = 2·t_inv, about 82 ps at tt. The bench measures a few ps instead. When a source-switched mirror turns off, the charge on its internal nodes (the switch drain, the source of the mirror device and the cascode source) keeps flowing through the cascode into ``out`` until the device cuts off, and when it turns on that charge is restored from the supply. The up side stores more of this charge than the down side. With aligned inputs an ideal pump at this ratio would deliver a net −8.2 fC a cycle, and the bench measures +0.33 fC in periodic steady state at tt, so the tails add about +8.5 fC a cycle to the up side. The offset is −2.6 ps at tt, 25.6 ps at ss and −5.0 ps at ff. The loop therefore settles with ``fb`` almost aligned to ``ref``, and the loop bench takes the offset from ``static_offset`` rather than from 2·t_inv. Whether the ratio still balances the ripple is decided by the spur bench, which searches the trim code.

The charge gain at the offset is the slope of the segment that holds it. At tt and ff the offset lies on the lead side, where the DN pulse grows with the lead, and the gain is close to Idn (0.125 fC/ps against 0.126 at tt, 0.155 against 0.157 at ff). On the lag side the slope falls towards Iup but stays above it (0.111 fC/ps at 30 to 45 ps at tt, against Iup 0.100). At ss the offset lies on the lag side, and the gain of 0.094 fC/ps is 18% above Iup (0.079). A linear pump model with Iup as its gain would therefore place the loop's small-signal gain too low by 10 to 25%, and the behavioural model takes its pump from the charge table instead.

Departures from the letter
--------------------------

The letter sizes the down mirror from square-law currents with channel-length modulation (equations 5 to 8). This design departs from that derivation as follows.

* The width ratio is not computed from equation 8. The kit devices at 0.5 µm length are far from square law at these overdrives, so the unit width was set against the simulated Idn/Iup at 0.9 V instead.
* Both mirrors are cascoded, which removes the λ·V_DS terms of equations 5 to 7. Only the width ratio is left to set, and the currents hold within 2.2% over the tuning window at every corner, where the letter's simple mirrors would not.
* The ratio is set in the unit width of arrays of whole devices, not in the finger count, because the kit model does not scale fingers linearly.
* The ratio is set at typical only, and a 3-bit trim on the down mirror takes up the spread of t_inv/t_PFD over corners, which moves the target between 1.389 (ss) and 1.441 (ff).
* The letter takes t_inv and t_PFD from a transistor simulation as fixed numbers. Here they are measured at every corner with the bias block and the mirrors in place, and the loop uses the measured static offset.
* t_inv is the lag between the half-way points of the up and down currents into ``out``, not the gate delay of the inverter. The steering pairs and their drive stages add their own lags, the PMOS pair's more than the NMOS pair's, and the detector's outputs are skewed by about 5 ps at the start and 20 ps at the reset. The lag is larger at the reset edge than at the start edge at every corner (87.6 against 36.1 ps at tt).
* The ratio's target and the moment's balance do not coincide. The balance lies 0.5 codes under the target at tt, 2.2 codes under it at ss and 0.3 codes under it at ff, because the currents' start and reset lags differ and the currents are not rectangular. The sink is sized so that both lie inside the trim range.
* The pump is steered, not switched at the mirrors' sources as in the letter's figure 1, so the mirrors' inner nodes keep their charge and the ripple is set by the timing of the currents alone.

Hold
----

With ``hold`` high the transmission gate ``xthold`` (2 µm NMOS and 4 µm PMOS) connects ``out`` to ``vmid``, the NAND holds ``upb`` high and the series hold switches open every sink path, so the pump stops driving vctrl during the band search. C1 of the filter still settles through R1 with a time constant of about 0.57 µs. The pump's leakage into ``out`` is 0.41 nA at tt and 8.45 nA at ss (125 °C). The hold path ends on the bias cell's ``vmid``, whose source resistance is 14.9 kΩ at tt (17.8 kΩ at ss, 12.4 kΩ at ff), the two 30 kΩ resistors of its divider in parallel.

Reference spur
--------------

The spur bench (``python3 -m jelra.benches.spur``, bench ``spur``) runs the detector, the pump and its trim, the filter and ``jelra_bias`` on transistors in open loop at the lock point for N = 30 (4.80 GHz). At 160 MHz the loop gain is far below one, so a feedback pulse held at the lag where the pump's net charge a cycle meets the oscillator's draw gives the ripple of the locked loop, without the 60-cycle slow mode that a closed run must wait out. The feedback is the divider's own pulse (``pump.feedback_shape``, run at the corner on the divider schematic), replayed once a cycle as in the pump bench. Band, N and trim are fixed sources, and the logic is not in the run.

Every input of the run is measured by the bench at its corner.

.. list-table:: Inputs of the spur bench
   :header-rows: 1

   * - Input
     - Run
     - Use
   * - Lock band, vtune, Kvco
     - ``lock_point``: the oscillator bench's ramp over a band and its two neighbours, the band that reaches 4.80 GHz nearest mid-tune, and a cubic about the lock voltage
     - vctrl is held at the lock voltage, Kvco is the cubic's slope there
   * - vtune capacitance
     - the same ramp (``vco.tune_capacitance``)
     - a capacitor on vctrl
   * - vtune current
     - the oscillator circuit of bench ``vco`` at the lock band for 30 ns, vtune on a source at the lock voltage
     - a current source from vctrl, and the charge a cycle that the pump must deliver
   * - C1 + C2
     - AC of ``jelra_lpf`` at 1 kHz
     - converts the drift of vctrl into charge
   * - Feedback pulse, static currents
     - ``pump.feedback_shape`` and ``pump.static``
     - the pulse of every run, and Iup and Idn of each code for the charge gain that the code's search starts from

``lock_point`` sweeps the lock band of 4.80 GHz and its neighbours, found from fixed points of codes 0, 8 and 15 at mid-tune (``jelra.characterise.oscillator.lock_table``). The sweep, the fit and every figure come from the bench's own runs.

The vtune current needs a settled tank. Its mean over whole tank cycles starts near −10 µA after the tank starts and decays with a time constant of about 5 ns, because the varactor gates take their DC level through their 10 kΩ bias resistors and that charge leaves through the wells. The bench splits the cycle means from 6 ns on into three equal blocks and takes the final value from their geometric decay, and it fails when the blocks move by more than 20 nA without such a decay. At tt this gives −8 nA. A 40 ns run of the same deck (scratch, tt) had block means of −54 nA around 29 ns and +3 nA around 39 ns, and the same extrapolation from 20 ns on gave −0.4 nA. The 0.6 µA once quoted for the vtune input was a reading over the first nanoseconds after start-up. At −8 nA the oscillator draws 0.05 fC a cycle.

Each trim code is one transient of 52 to 64 cycles.

.. list-table:: Transient of one code
   :header-rows: 1

   * - Stretch
     - Cycles
     - vctrl
     - Feedback delay
   * - Settling from the operating point
     - 20
     - held at the lock voltage through a 1 Ω switch
     - first guess
   * - Held points
     - 4 each, none to three
     - held
     - moved by the deck towards the balance
   * - Release
     - in the last cycle of the point taken as the balance, 0.57 of a cycle after its last reference edge
     - released
     - balance
   * - Free
     - 24
     - free, filter zero and vctrl as left by the hold
     - balance
   * - Window
     - 8
     - free
     - balance

While vctrl is held, the net charge of a point is the mean of its last two cycles of the current from the pump's ``out`` into vctrl, each cycle centred on its reference edge. The deck itself (``meas`` and ``let`` in the control section) subtracts the oscillator's charge a cycle from each point's charge and moves the reference by that excess over the charge gain, at most 60 ps, with an ``alter`` of the reference pulse's delay while both detector inputs are low. From the second move on, the gain is the slope through the last two points when they lie at least 2 ps apart and the slope is within a factor of two of the starting gain. The first point whose excess is within 0.1 fC, the settling point included, is taken as the balance, and vctrl is released in its last cycle. On the third move the deck takes the point within 0.15 fC, the 0.25 fC bound less the 0.1 fC by which the deck's ``meas integ`` and the trapezoid of the written record can differ (ss). The held points are no shorter than the scan points of the pump bench, and the point taken also serves as the re-settling stretch at the balance that earlier forms of the bench ran after their scan.

The bench reads the charges again from the written record and fails when the record puts the point taken more than 0.25 fC from the oscillator's charge, well inside the drift bound, when any point changes by more than 0.1 fC between its last two cycles, when the deck's echoes of its points are missing, repeated or out of order, or when the lag at the detector pins over the window differs from the balance by more than 0.5 ps. A run that finds no balance in three moves stops there, and the code is run again from the line through the two points nearest the oscillator's charge, at most three runs.

The nominal code settles at 130 ps, because the drawn steered pump balances at code 4 between about 95 ps (ff) and 190 ps (ss) late. A code with one known code settles 14 ps a code from its balance, and a code with two known codes settles on the line through the two known codes nearest it. The earlier guess from one code, (Idn(code) − Idn(known))·t_PFD/gain, fell short by about 13 ps a code at tt. Every code starts with the mean of Iup and its own Idn as the gain, since the slope lies between Idn on the lead side and Iup on the lag side (Static offset). The slope between two held points a few picoseconds apart scattered from 0.09 to 0.14 fC/ps at tt (run of commit e1d3cf9, which started each code from its nearest known code's slope) and was a worse start.

The 0.1 fC aim is about what the earlier linear scan left at its balance. In the run of that form at commit dba389e (tt), the cycles held at the balance before the release read 0.02 to 0.12 fC below the oscillator's charge, because the scan interpolated linearly over 10 to 30 ps. The balance lags of the two forms can therefore differ by about 1 ps.

Holding vctrl keeps the first cycle's 30 fC of operating-point charge and the slower settling of the pump's bias lines off the filter. The release time is set where vctrl crosses the filter zero in the periodic state (about 0.57 of a cycle after the reference edge at tt, code 4), because the mode of R1 with C2 and the vtune capacitance decays over about 4.5 cycles and any difference between the held and the periodic state at release shows as drift. At ff the ripple's shape moves that crossing, and with 4 free cycles the drift reached 1.24 fC a cycle at code 3 (bench spur at ff on commit 7d2d571, which failed there), with vctrl still 1 mV below the filter zero at the release. The bench then waited 10 free cycles, over which that difference falls to about a fifth. Once every transient started the detector idle (``doc/pfd.rst``, Design failures), the bench at ss read up to −1.77 fC a cycle of drift after 10 free cycles, 0.86 fC after 16 and 0.43 fC after 24, while the spur at code 7 moved from −51.736 to −51.734 and −51.734 dBc (bench spur at ss, on the tree of commit df7fd5d with the idle start, scratch runs). That part of the drift halves about every seven cycles, slower than the mode of R1 with C2, and was not traced further. The bench therefore waits 24 free cycles. A scratch run of an earlier form of the deck that released vctrl at mid-cycle after 8 held cycles (not committed) started 1.5 mV off its periodic state and read −6.2 fC a cycle of drift.

Over the window the straight line through the eight cycle means of vctrl is removed before the transform. A line fitted to the samples would take a slope from the ripple's sawtooth shape. The bench fails when the line's slope times a period times C1 + C2 exceeds 1 fC a cycle, because a wrong balance would otherwise hide in the removed line. The spur comes from ``jelra.measure.spur.reference_spur``, the Hamming-window FFT of the detrended vctrl over the eight whole cycles, as 20·log10(Kvco·A1/(2·fref)) with A1 the fundamental of the ripple.

The bench runs only the codes that its figures need. Code 4 runs first and alone, then codes 0 and 7 as one batch. The line through the two known codes of opposite moment nearest each other then places the sign change, and the unknown codes on either side of it run next, two to a batch and the nearer first when both are unknown. The search ends when two adjacent codes carry opposite moments or a code carries a moment of exactly zero. Where the moment is monotonic this takes four or five codes of the eight. The codes of a batch start from the balances known before it, and they run one after another (``jelra.spice.WORKERS``, ``doc/loop.rst``, Simulation settings).

When the known moments do not fall or rise steadily with the code, or when codes 0 and 7 carry moments of the same sign, the bench runs every code left, nearest a known code first, and judges the crossing on all eight as below. The best code is the lowest spur among the codes run. The spur falls towards the moment's balance, so the lowest spur lies in the bracket, but a code outside it that the bench did not run is not compared.

The search was compared with the run of every code in the CI run of commit 4eba7cd, whose circuits and bench code match commit 0079a4a. The runs of the search are ``signoff sim signoff/jelra.toml spur --corner X`` at commit 20a1bb9. In both the detector and pump are extracted and the other blocks are on their schematics. Time points are the rows written by the code runs, and they do not depend on the machine's load.

.. list-table:: Every code (4eba7cd) against the bracket search (20a1bb9), bench ``spur``, detector and pump extracted
   :header-rows: 1

   * - Figure
     - tt, every code
     - tt, search
     - ss, every code
     - ss, search
     - ff, every code
     - ff, search
   * - codes run
     - 0 to 7
     - 4, 0, 7, 3
     - 0 to 7
     - 4, 0, 7, 2, 1
     - 0 to 7
     - 4, 0, 7, 5, 6
   * - ``trim_code``
     - 4
     - 4
     - 2
     - 2
     - 5
     - 5
   * - ``spur_dbc`` (dBc)
     - −111.318
     - −111.318
     - −93.110
     - −94.187
     - −112.120
     - −115.621
   * - ``balance_position``
     - 3.890
     - 3.880
     - 1.663
     - 1.804
     - 5.122
     - 5.065
   * - ``balance_code``
     - 4
     - 4
     - 2
     - 2
     - 5
     - 5
   * - ``spur_end_rise_db`` (dB)
     - 29.66
     - 29.66
     - 11.13
     - 11.95
     - 23.96
     - 27.56
   * - ``drift_fc_max`` (fC)
     - 0.42
     - 0.36
     - 0.38
     - 0.45
     - 0.22
     - 0.24
   * - time points of the code runs
     - 349,363
     - 177,740
     - 332,513
     - 213,381
     - 358,940
     - 233,928
   * - ``cpu_s`` (s)
     - 1901
     - 1434
     - 1759
     - 1830
     - 2091
     - 1841
   * - ``cpu_s`` at the CPU a time point of the run of every code (s)
     - 1901
     - 1061
     - 1759
     - 1206
     - 2091
     - 1441

Both sets of runs were made on a fully loaded machine, and the search's runs under a heavier load. The code runs took 4.90, 4.64 and 5.20 ms of CPU a time point at tt, ss and ff in the run of every code, against 6.59, 7.35 and 6.85 ms in the search's. Code 4 at ss ran the same transient in both, 45,796 time points, in 200 s and then 313 s. The last row therefore counts the search's time points at the first run's rate and adds its shared runs, and it gives 44 % less CPU at tt and 31 % less at ss and at ff.

Where a code starts from the same delay in both runs, as codes 4 and 7 at tt and code 4 at ss, its figures agree to every digit. Elsewhere the figures move with the point that the deck accepts, which can lie anywhere within 0.1 fC of the oscillator's charge. The moment of a code moves by 500 to 680 fC·ps for each femtocoulomb of that remaining excess (codes 0, 1 and 2 at ss and codes 0 and 3 at tt, from the two runs), so the aim alone leaves about ±60 fC·ps on each code's moment, or ±0.3 of a code on ``balance_position`` at ss. At ss the search accepted codes 0, 1 and 2 at +0.087, +0.090 and +0.085 fC, against −0.004, +0.036 and +0.046 fC in the run of every code. The moments of codes 1 and 2 taken back to zero excess at 600 fC·ps per femtocoulomb put ``balance_position`` at 1.55 in the search and 1.54 in the run of every code. Code 0 at ss started 12.8 ps late from the single known code and was accepted after one move at the edge of the aim, and codes 1 and 2 started on its line. Code 7 at ss took two moves from 11 ps early, and codes 0 and 7 at ff two moves each from 16 ps early and 9 ps late, which added 13,300 time points at ff. At ff code 5 was accepted at +0.013 fC against +0.035 fC, its moment read 13 fC·ps against 26 fC·ps, and its spur 3.5 dB lower, which ``spur_end_rise_db`` follows. A code this near the balance has its spur set by how close it comes, and by the drift after the release, which leaves its figure unresolved (Figures of the steered pump).

.. list-table:: Figures of bench ``spur``
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``trim_code``, ``spur_dbc``, ``ripple_mv``
     - best code, its spur and A1
   * - ``kvco_mhz_per_v``, ``band``, ``vtune_v``, ``ctune_pf``
     - lock point of the bench's own tuning
   * - ``vtune_current_na``, ``c1_c2_pf``
     - settled vtune current (positive into the oscillator) and C1 + C2 of the filter
   * - ``spur_dbc_code{K}``, ``balance_lag_ps_code{K}``, ``drift_fc_code{K}``
     - spur, balance lag at the detector pins and drift charge a cycle of every code run
   * - ``codes_run``
     - number of codes run
   * - ``moment_fc_ps_code{K}``, ``moment_vctrl_fc_ps_code{K}``
     - signed first moment of the pump current about the reference edge, from the current and from vctrl
   * - ``balance_position``, ``balance_code``
     - the moment's sign change in code units, and the code nearest it
   * - ``spur_end_rise_db``
     - the lower of the spurs at codes 0 and 7 less the spur at the best code
   * - ``drift_fc_max``, ``pss_step_fc``
     - largest drift and largest change between the last two cycles of a held point
   * - ``cpu_s``, ``cpu_s_shared``, ``cpu_s_code{K}``
     - ngspice CPU of every run of the bench, of the runs that every code shares, and of each code run

Signed first moment
~~~~~~~~~~~~~~~~~~~

In lock the pump's net charge a cycle is zero at every code, and the code changes where the charge lies about the reference edge. With the UP current flowing from t_inv to t_inv + d + t_PFD after the reference edge and the DN current from d to d + t_PFD, the first moment of the pump current is Q0·(t_inv − d/2), with Q0 = Idn·t_PFD. It is positive at low codes, vanishes at the balanced ratio d = 2·t_inv and becomes negative as a higher code raises Idn and lengthens d. The bench keeps that sign: a positive moment means that the charge into vctrl lies later than the charge out of it.

The bench takes the moment from the quadrature part of the current's fundamental about the reference edge. With τ the time after the edge, I1 = (1/T)·∫ i(τ)·exp(−jωτ) dτ over a cycle, and

   M = −Im(I1)/(ω·fref) = (1/ω)·∫ i(τ)·sin(ωτ) dτ

It differs from ∫ τ·i(τ) dτ by the third-order term (ω²/6)·∫ τ³·i(τ) dτ, which is 1.5% of a pulse's own moment for a pulse 300 ps from the edge. This is the part of the ripple's fundamental that changes sign with the code. For the rectangular pair with t_inv = 40 ps and t_PFD = 300 ps the third-order term leaves −20 fC·ps at the balanced ratio (``tests/test_spur_moment.py``), about a ninth of the 180 fC·ps by which one trim step, about 10 ps of d, moves the moment of that pair.

``jelra.measure.spur.current_moment`` integrates i(vsense), the current from the pump's ``out`` into vctrl, over the eight cycles of the window on the simulator's own time steps, and takes the phase from the vdd/2 crossings of ``ref`` at the detector pin. The weight is periodic, so the window need not be centred on the edges and a constant current adds nothing. ``vctrl_moment`` gives the same quantity from vctrl, with the drift line removed, as the fundamental of vctrl times the admittance of the vctrl node at fref. That admittance is the filter's, from an AC run of ``jelra_lpf`` at 160 MHz, plus jω times the oscillator's vtune capacitance, which is what the deck puts on vctrl. The bench prints both, and ``moment_fc_ps_code{K}`` is the figure.

``balance_position`` is the crossing of the moment between the two adjacent codes of opposite sign, interpolated linearly, and ``balance_code`` is the code nearest it. A sign change between two codes run with a code between them not run fails the bench. A code whose moment is exactly zero is itself the crossing, and a moment that changes sign more than once fails the bench. When the moment keeps one sign over codes 0 to 7, the position is extrapolated on the line through the end code of smaller magnitude and its neighbour, ``balance_code`` is the code nearest that position, and a ``note:`` line says so. An extrapolation that lands inside the codes fails the bench, because it would read as a balance that the moments do not show. A ``note:`` line also reports a moment that rises with the code across the crossing. Row ``trim_balance_inside`` judges ``balance_position``.

The runs below are ``signoff sim signoff/jelra.toml spur --corner X`` with the detector and pump extracted from the drawn source-switched pump and the other blocks on their schematics, tt at commit 1c21b20 and ss and ff at commit e72f870, whose bench differs only in the wording of the note.

.. list-table:: Spur (dBc) and moment (fC·ps) at every code on the source-switched pump (bench ``spur``, detector and pump extracted)
   :header-rows: 1

   * - Code
     - tt spur
     - tt moment
     - ss spur
     - ss moment
     - ff spur
     - ff moment
   * - 0
     - −50.29
     - −22,022
     - −50.48
     - −28,256
     - −51.30
     - −12,316
   * - 1
     - −50.36
     - −22,008
     - −50.61
     - −27,997
     - −51.39
     - −12,335
   * - 2
     - −50.68
     - −21,507
     - −50.93
     - −27,229
     - −51.73
     - −12,061
   * - 3
     - −50.75
     - −21,492
     - −51.03
     - −27,096
     - −51.80
     - −12,066
   * - 4
     - −51.00
     - −21,155
     - −51.37
     - −26,278
     - −52.07
     - −11,864
   * - 5
     - −51.09
     - −21,095
     - −51.47
     - −26,132
     - −52.16
     - −11,839
   * - 6
     - −51.17
     - −21,161
     - −51.59
     - −25,990
     - −52.24
     - −11,901
   * - 7
     - −51.28
     - −21,109
     - −51.70
     - −25,874
     - −52.31
     - −11,975

The moment from vctrl agrees with the moment from the current within 0.9, 1.4 and 2.1 fC·ps at tt, ss and ff. The moment is negative at every code at every corner, so no code balances the pump, and the bench prints ``balance_position`` 413.7 (tt), 230.3 (ss) and −154.4 (ff), each extrapolated from codes 6 and 7, with ``balance_code`` 7, 7 and 0. At ff the moment moves away from zero between codes 6 and 7 and the line through them points below code 0. The best code is 7 at every corner, so ``spur_end_rise_db`` reads 0.

From code 0 to code 7 the moment rises by 913 fC·ps at tt, 2,382 at ss and 341 at ff. A tail-free pair would instead fall by about 2,400 fC·ps at tt, from Q0·(t_inv − d/2) with the run's balance lags as d, its static Idn of 117 to 140 µA, t_PFD = 300 ps and t_inv = 40 ps (an estimate). The steps lie mostly where trim1 and trim2 switch on (codes 1 to 2 and 3 to 4). The pump current of the window at tt shows why. The pulse pair delivers a net −24 to −25 fC between 0.5 and 2 ns after the reference edge at the detector pin, and the charge held in the switched mirrors returns it over the rest of the cycle, so the moment measures that tail and not the ratio.

.. list-table:: Charge of the pump current (fC) in each stretch of the cycle, mean of the last seven cycles centred on the reference edge (bench ``spur`` at tt, commit 1c21b20)
   :header-rows: 1

   * - Code
     - −3.125 to 0 ns
     - 0 to 0.5 ns
     - 0.5 to 1 ns
     - 1 to 2 ns
     - 2 to 3.125 ns
   * - 0
     - 13.74
     - 1.21
     - −24.61
     - −0.78
     - 10.42
   * - 4
     - 12.54
     - 1.57
     - −19.16
     - −5.02
     - 9.89
   * - 7
     - 12.15
     - 1.46
     - −13.31
     - −10.24
     - 9.86

The bench took 484 s of ngspice CPU at tt (``cpu_s``), 393 s at ss and 501 s at ff, inside the 9 minutes a corner budgeted, and 4.6 to 5.6 minutes of wall time on two processors. The runs that every code shares took 61 to 78 s, and each code 37 to 58 s. A code with one move ran 31,400 time points at tt, and the two held points more of code 7 added 4,900. Of the 56 cycles of a code with one move, 20 settle, 4 are the held point, 24 are free and 8 are the window, so the free cycles are the largest share.

Held-point search at tt, ss and ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The held-point search was paired at tt against the linear scan that the bench ran up to commit dba389e. Both runs are ``signoff sim signoff/jelra.toml spur --corner tt`` with the detector and pump extracted from the drawn cells, the linear scan from a clone of commit dba389e and the held-point search at commit 4aa24ee, made one after the other. Both found band 9 at vtune 0.92998 V with Kvco 123.4 MHz/V, a vtune capacitance of 0.905 pF, a vtune current of −8.07 nA and C1 + C2 of 30.62 pF. Commit 840db68 differs from 4aa24ee only in comparing the echoed balance delay to six digits. Its exact comparison failed the first run at ss, where code 6 was taken at its settling point.

.. list-table:: Linear scan (dba389e) against held points (4aa24ee), bench ``spur`` at tt, detector and pump extracted
   :header-rows: 1

   * - Code
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Spur, dba389e (dBc)
     - −50.562
     - −50.804
     - −50.894
     - −50.986
     - −51.071
   * - Spur, 4aa24ee (dBc)
     - −50.559
     - −50.809
     - −50.888
     - −51.000
     - −51.070
   * - Balance lag at the pins, dba389e (ps)
     - 1.09
     - 25.41
     - 44.54
     - 61.84
     - 80.52
   * - Balance lag at the pins, 4aa24ee (ps)
     - 1.18
     - 25.64
     - 44.05
     - 62.45
     - 80.89
   * - Drift, dba389e (fC a cycle)
     - −0.13
     - −0.33
     - −0.11
     - −0.25
     - −0.28
   * - Drift, 4aa24ee (fC a cycle)
     - −0.17
     - −0.24
     - −0.23
     - −0.20
     - −0.40
   * - Cycles, dba389e
     - 50
     - 54
     - 50
     - 50
     - 50
   * - Moves and cycles, 4aa24ee
     - 1 and 42
     - 1 and 42
     - 1 and 42
     - 0 and 38
     - 0 and 38
   * - Time points, dba389e
     - 27,992
     - 30,343
     - 28,070
     - 28,068
     - 28,286
   * - Time points, 4aa24ee
     - 23,686
     - 23,519
     - 23,521
     - 21,205
     - 21,625

The spurs agree within 0.014 dB, the balance lags within 0.61 ps and the drifts within 0.12 fC a cycle. Both runs find code 7 at −51.07 dBc, and in both the largest change between the last two cycles of a point was 0.024 fC. The code runs took 202 cycles and 113,556 time points against 254 cycles and 142,759, 20% fewer. The bench's ``cpu_s`` read 631 s for the linear scan and 625 s for the held points, because the machine's load rose between the two runs. The shared runs, which did not change, took 96 s of CPU in the first run and about 112 s in the second, and the code runs 3.8 and 4.6 ms a time point. At the first run's rate the held-point code runs come to about 430 s against 538 s. A rerun at commit ab5e43a, whose bench differs from 4aa24ee only in the echo comparison, printed the same figures to every digit with ``cpu_s`` of 537 s and 5.9 minutes of wall time, its shared runs taking 95 s. Under about the load of the linear scan's run, the held-point search therefore takes 15% less CPU at tt (537 s against 631 s, and 6.9 minutes of wall time for the linear scan).

The linear scan was also run at ss from the same clone, after the held-point runs, to compare the drift there.

.. list-table:: Linear scan (dba389e) against held points (840db68), bench ``spur`` at ss, detector and pump extracted
   :header-rows: 1

   * - Code
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Spur, dba389e (dBc)
     - −50.941
     - −51.241
     - −51.366
     - −51.500
     - −51.624
   * - Spur, 840db68 (dBc)
     - −50.925
     - −51.245
     - −51.359
     - −51.495
     - −51.619
   * - Balance lag at the pins, dba389e (ps)
     - 27.24
     - 59.64
     - 85.42
     - 109.45
     - 133.98
   * - Balance lag at the pins, 840db68 (ps)
     - 26.14
     - 60.05
     - 84.73
     - 109.42
     - 133.38
   * - Drift, dba389e (fC a cycle)
     - −0.48
     - −0.72
     - −0.47
     - −0.62
     - −0.67
   * - Drift, 840db68 (fC a cycle)
     - −0.60
     - −0.44
     - −0.38
     - −0.32
     - −0.68

At ss the spurs agree within 0.016 dB and both runs find code 7. The balance lags differ by up to 1.10 ps, at code 3, where the linear scan's cycles held at its balance read 0.11 fC above the oscillator's charge and the held point 0.02 fC below it. The drifts differ by up to 0.30 fC a cycle, and the largest is −0.72 fC for the linear scan and −0.68 fC for the held points, so the drift near the bound at ss comes with the corner and not with the shorter hold. The code runs took 107,588 time points against 125,535 (14% fewer), and ``cpu_s`` read 527 s against 579 s.

.. list-table:: Held-point search at every corner (bench ``spur``, detector and pump extracted, tt at commits 4aa24ee and ab5e43a, ss and ff at 840db68)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Best code and its spur (dBc)
     - 7, −51.070
     - 7, −51.619
     - 7, −52.201
   * - Spur at codes 3 to 7 (dBc)
     - −50.559, −50.809, −50.888, −51.000, −51.070
     - −50.925, −51.245, −51.359, −51.495, −51.619
     - −51.675, −51.940, −52.032, −52.115, −52.201
   * - Balance lag at the pins, codes 3 to 7 (ps)
     - 1.18, 25.64, 44.05, 62.45, 80.89
     - 26.14, 60.05, 84.73, 109.42, 133.38
     - −7.11, 11.90, 26.02, 38.57, 52.81
   * - Drift, codes 3 to 7 (fC a cycle)
     - −0.17, −0.24, −0.23, −0.20, −0.40
     - −0.60, −0.44, −0.38, −0.32, −0.68
     - 0.20, 0.19, 0.31, 0.23, 0.22
   * - Moves, codes 3 to 7
     - 1, 1, 1, 0, 0
     - 2, 2, 1, 0, 2
     - 1, 2, 1, 1, 1
   * - Lock point
     - band 9 at 0.92998 V, 123.4 MHz/V
     - band 7 at 0.72745 V, 121.4 MHz/V
     - band 10 at 0.83071 V, 123.6 MHz/V
   * - Time points of the code runs
     - 113,556
     - 107,588
     - 124,315
   * - ``cpu_s`` (s) and wall time
     - 537, 5.9 minutes (ab5e43a)
     - 527, 6.1 minutes
     - 704, 7.8 minutes

Every point of every run met the 0.1 fC steady-state bound (0.024, 0.013 and 0.005 fC at most) and every code the drift bound. Every corner ran codes 3 to 7 and found code 7, as in the whole CI run of commit 04d445b, whose spurs at code 7 (−51.07, −51.62 and −52.19 dBc) and code 4 (−50.80, −51.24 and −51.94 dBc) these runs meet within 0.011 dB. The runs at ss and ff shared the machine with other work, as the one at tt did.

Two other forms were run at tt on the way. With every code starting from its nearest known code's slope (commit e1d3cf9), codes 3, 5 and 7 took two moves, and the code runs took 124,666 time points. With the first move after 16 settling cycles and vctrl held at least 20 cycles before the release (commit 325865d), the held charge still fell by about 0.03 fC a cycle after the move and the deck chased it. Code 4 took three moves and code 7 four, the code runs took 120,415 time points, and the drift reached −0.52 fC a cycle at code 6. The bench therefore settles 20 cycles.

Of the linear scan's 631 s at tt, 96 s were the shared runs (band guess 15 s, tuning sweep 30 s and its fixed points 24 s in ``jelra.characterise.oscillator``, vtune current 11 s, filter under 1 s, divider 12 s and static currents 4 s, the last two beside the others) and 538 s the code runs. None of the shared runs and none of the settling, free and window stretches was shortened, so a code still takes 38 cycles at least, of which 20 settle, 10 are free and 8 are the window.

Linear scan at tt
~~~~~~~~~~~~~~~~~

Up to commit dba389e the bench scanned each code at three or four fixed lags and placed the balance on the line between the two that bracketed it. Both runs below are ``signoff sim signoff/jelra.toml spur --corner tt -j 1`` with the detector and pump extracted from the drawn cells and the other blocks on their schematics. The lock point was band 9 at vtune 0.92998 V with Kvco 123.4 MHz/V, the vtune capacitance 0.905 pF, the vtune current −8.07 nA and C1 + C2 30.62 pF.

.. list-table:: Open-loop spur bench at tt (bench ``spur``, commits c939e51 and 0e4f16a)
   :header-rows: 1

   * - Code
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Spur, 0e4f16a (dBc)
     - −50.561
     - −50.805
     - −50.894
     - −50.984
     - −51.072
   * - Balance lag at the pins, 0e4f16a (ps)
     - 1.12
     - 25.42
     - 44.53
     - 61.98
     - 80.45
   * - Drift, 0e4f16a (fC a cycle)
     - −0.31
     - −0.73
     - −0.23
     - −0.58
     - −0.65
   * - Spur, c939e51 (dBc)
     - −50.550
     - −50.805
     - −50.906
     - −50.983
     - −51.069

The best code is 7 with A1 = 7.248 mV, and the largest change between the last two cycles of a scan point was 0.024 fC. At 0e4f16a the bench took 607 s of ngspice CPU (``cpu_s``) and 6.5 minutes on two processors, of which about 95 s are the shared runs (tuning sweep about 66 s) and about 100 to 110 s each code. At c939e51 the first scan of code 3 lay 15 ps either side of its estimate and missed its balance by 0.8 ps, so code 3 ran twice and the bench took 675 s. The two commits differ only in that step, and their spurs agree within 0.012 dB. A rerun at commit d8375b7, whose bench differs from 0e4f16a only in comments and in a column no longer written by the filter run, printed the same figures to every digit, with 652 s of CPU and 7.0 minutes, so the CPU of one bench run moves by about 7% with the load on the machine.

The settling stretch was compared at 16 and 20 cycles on the scratch setting of the same lock point and load, with the scan delays of the c939e51 run (scratch runs, tt, detector and pump extracted). At 16 cycles code 4 read −50.788 dBc with −1.15 fC a cycle of drift, which fails the bound, and code 7 −51.063 dBc with −0.95 fC, against −50.805 and −51.069 dBc at 20 cycles. The bench therefore settles 20 cycles. The drift at 20 cycles is mostly the filter's internal mode moving to the offset that the pump's remaining net charge sets after the release (about −0.1 fC a cycle against the held scan's balance at code 4), not charge lost from C1.

Open and closed loop
~~~~~~~~~~~~~~~~~~~~

The closed-loop form of commit 4fce27a was run once at tt in a separate worktree of that commit (``signoff sim signoff/jelra.toml spur --corner tt -j 1``, two processors, detector and pump extracted, tuning and offset from the stored characterisation: band 9 at 0.930 V, Kvco 123.5 MHz/V). It took 514 s of ngspice CPU for its code transients alone and 5.3 minutes.

.. list-table:: Open-loop against closed-loop spur at tt (benches ``spur`` of commits 0e4f16a and 4fce27a, extracted detector and pump, spur in dBc)
   :header-rows: 1

   * - Code
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Open loop
     - −50.561
     - −50.805
     - −50.894
     - −50.984
     - −51.072
   * - Closed loop
     - −50.523
     - −50.813
     - −50.922
     - −50.975
     - −51.070
   * - Difference
     - −0.038
     - +0.008
     - +0.028
     - −0.009
     - −0.002
   * - Closed-loop mean phase error (ps)
     - 1.26
     - 27.39
     - 47.93
     - 64.75
     - 82.49

The two forms agree within 0.04 dB at every code, and both find code 7. The closed loop settles 0.1 to 3.4 ps later than the open-loop balance, which is found with vctrl held and without the ripple. At the pump's charge gain of about 0.11 fC/ps that is up to 0.4 fC a cycle, the size of the drift that the open-loop runs show after release. The closed-loop oscillator model carries the vtune capacitance but no vtune current, which at −8 nA makes no difference here.

The trim moves the spur by only 0.5 dB from code 3 to code 7, and it still falls at code 7, while each code moves the lock phase by about 13 to 23 ps. The ripple is not a pair of balanced current pulses. vctrl drops by about 25 mV at each detector pulse and rises again over the rest of the cycle to above its mean, and its fundamental depends little on the ratio of the two currents. The cause of the rise is not traced yet.

Records of the closed-loop form that the bench had until commit 4fce27a, in which the detector, pump, filter and bias ran in lock against the behavioural oscillator and divider of the loop bench's settling run, with a lead-in of 64 to 88 cycles a code:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - tt, schematic detector and pump, 24 + 2 × 12 cycles a code, lags of the pump offset −30 to 45 ps
     - Spur −51.48 dBc (code 3) to −51.91 dBc (code 7), best code 7, A1 6.68 mV, Kvco 121.6 MHz/V. Codes 3 to 6 met the bounds, code 7 missed the phase bound with 2.2 ps. 665 s of CPU.
   * - tt, extracted detector and pump of the time, same settings
     - Stopped by the sign-off's 30-minute limit after four codes, because each code took about 220 s of CPU on one processor.
   * - tt, extracted, 12 + 2 × 8 cycles, lags −30 to 45 ps
     - Failed before the codes: the drawn cells had moved the offset above 45 ps, out of the lags run.
   * - tt, extracted, 12 + 2 × 8 cycles, lags −120 to 180 ps, hold over the first edges
     - Spur −49.92 dBc (code 3) to −50.64 dBc (code 7), best code 7, offset 107.4 ps. No code in periodic steady state (3.5% and 9.8 ps at worst). 1396 s of CPU.
   * - tt, extracted, detector started idle, 88 + 2 × 8 cycles, KLU
     - The table above. Every code in periodic steady state. 2487 s of CPU.
   * - tt, extracted cells as drawn now, 88 + 2 × 8 cycles (commit ecd7cc2)
     - Spur −50.65 dBc (code 3) to −51.19 dBc (code 7), best code 7, A1 7.26 mV, offset 27.7 ps. Every code in periodic steady state. 2737 s of CPU.
   * - tt, same cells, 72 + 2 × 8 cycles in the first round and 64 + 2 × 8 on the line (commit 610c480)
     - Spur −50.66 dBc (code 3) to −51.20 dBc (code 7), best code 7, A1 7.24 mV. Every code in periodic steady state, at most 0.16% and 0.73 ps. 2241 s of CPU.
   * - tt, ss and ff, same cells and cycles, tuning and offset from the stored characterisation (whole CI run of commit 499bc7f)
     - Spur −50.52 to −51.07 dBc at tt (band 9 at 0.930 V), −50.92 to −51.64 dBc at ss and −51.60 to −52.11 dBc at ff over codes 3 to 7, best code 7 at every corner, A1 7.24, 6.90 and 6.43 mV. Every code in periodic steady state, at most 0.62% and 1.81 ps (ff). 1474, 1457 and 1531 s of CPU for the code runs alone, within the loaded sign-off run.

N = 31 was not run. The matched pump (``python3 -m jelra.benches.spur_matched``, ``make spur-matched`` through ``make/spur_matched.toml``) writes a copy of the configured netlist into its run folder in which the down mirror's output units, the cascode and source devices chained from ``out`` to the down switches, are narrowed until Idn = Iup at code 4 (the sink reference stays as drawn), and measures the spur in the same way at code 4. It finds the 86 units of the extracted pump by their connections. The letter reports −66.7 dBc for its ratioed pump against −62.8 dBc for a matched one.

The matched runs (``make spur-matched``, here ``signoff sim make/spur_matched.toml spur_matched --corner X`` one corner at a time at commits 3172c25 to 618040b, outside the sign-off) used the detector and pump extracted from the drawn cells, as the ratioed runs. The units were narrowed to 0.7001, 0.7108 and 0.6732 of their width at tt, ss and ff, which gave Idn/Iup = 0.99998, 1.0017 and 0.99994 at code 4, and the static offset became −95.9, −98.7 and −83.8 ps. Every run met the steady-state bounds (0.05, 0.007 and 0.19% of ripple change, 0.20, 0.04 and 0.55 ps of phase change) and took 1125, 1049 and 1122 s of CPU. The width is found by a secant on the ratio, because the trim legs, which are not narrowed, make the ratio fall slower than the width. A plain rescaling by the ratio left ff at 1.0059 after four rounds.

.. list-table:: Ratioed against matched pump (benches ``spur`` of the whole ``signoff run`` of commit 0fffc39 and ``spur_matched``, detector and pump extracted from the drawn cells, spur in dBc)
   :header-rows: 1

   * - Pump
     - tt
     - ss
     - ff
     - Letter
   * - Ratioed, best code (7 at every corner)
     - −51.19
     - −51.68
     - −52.19
     - −66.7
   * - Ratioed, nominal code 4
     - −50.94
     - −51.30
     - −51.94
     -
   * - Matched, code 4
     - −49.88
     - −50.08
     - −50.75
     - −62.8
   * - Ratio's gain at the best code
     - 1.31
     - 1.60
     - 1.44
     - 3.9

On this layout the ratio lowers the spur by 1.3 to 1.6 dB, where the letter finds 3.9 dB. Why the gain is smaller here is not traced (pending item spur-trim). The ratioed and matched runs of this table each took the lock band from their own tuning sweep (band 10 at 1.003 V at tt). With the loop's tuning of the stored characterisation (band 9 at 0.930 V at tt), the ratioed spur at the best code reads −51.07, −51.64 and −52.11 dBc and at code 4 −50.81, −51.27 and −51.89 dBc, and the matched pump has not been rerun on that tuning.

The matched and ratioed runs of the table above are of the closed-loop form. The open-loop form of the matched bench (``signoff sim make/spur_matched.toml spur_matched --corner tt -j 1``, commit 1dad02c, outside the sign-off, detector and pump extracted) narrowed the units to 0.7001 of their width for Idn/Iup = 0.99998 and gave −49.743 dBc at code 4 with A1 = 8.447 mV, a balance lag of −96.76 ps at the pins and −0.24 fC a cycle of drift, on the same lock point as the ratioed runs at tt. Its first scan (0 to 60 ps) did not bracket the balance, and the second, about the line's estimate, did. It took 268 s of ngspice CPU and 4.3 minutes. Against the open-loop ratioed run of commit 0e4f16a the ratio lowers the spur by 1.06 dB at code 4 and by 1.33 dB at code 7. ss and ff were not run in the open-loop form, for either pump. The matched bench shares the spur bench's search and has not been run with the held-point form, whose first code reaches a balance near −97 ps from its 30 ps start in three moves of at most 60 ps, or else in a second run from the line through its points.

Drawn pump
----------

The extracted pump (capacitance only) carries wiring that the schematic did not estimate. ``upb`` has 18.7 fF, ``up`` 20.8 fF and ``dn`` 43.8 fF, the up source's internal nodes ``ps`` and ``pt`` 88 and 75 fF, and the sink's ``ns``, ``nt`` and ``nh`` about 43 fF each. With the first drawn pump and the detector of that time (t_PFD 314 ps), t_inv rose from 37.5 to 52.7 ps. The target ratio rose with it to 1.336, 2.2 trim steps above the ratio at code 4, and the net charge per cycle stayed negative from −30 to 45 ps of lag (−8.91 to −0.15 fC), so the offset lay near 46 ps, past the bench's lags, and the bench failed.

The NAND was resized for its drawn load, and it stays beside the switch at the east end of the logic row. ``xgupp0`` went from 9 to 17 µm and ``xgupn0`` from 6 to 8 µm. The devices on ``holdb``, which is static in operation, were sized so they do not load ``up``: ``xgupn1`` went from 6 to 14 µm so that the series stack is set by ``xgupn0``, and ``xgupp1`` from 9 to 1 µm, because it only holds the switch off during hold and its drain loaded ``upb``. ``up`` now drives 25 µm of gate against 21.5 µm on ``dn``.

.. list-table:: t_inv against the NAND sizes (tt, code 4, extracted pump with the NAND devices resized in the netlist, the detector of ``blocks/jelra_pfd.spice`` without wiring, 3 settling cycles of the bench's periodic deck)
   :header-rows: 1

   * - ``xgupn0``, ``xgupn1``, ``xgupp0``, ``xgupp1`` (µm)
     - t_inv (ps)
     - ``upb`` fall, rise delay (ps)
     - ``up`` rise, 10 to 90% (ps)
   * - 6, 6, 9, 9 (first drawn)
     - 52.4
     - 48.8, 56.0
     - 107
   * - 9, 9, 13.5, 13.5
     - 47.3
     - 43.9, 50.7
     - 129
   * - 6, 12, 9, 1
     - 47.5
     - 41.3, 53.6
     - 111
   * - 8, 12, 11, 1
     - 44.9
     - 38.6, 51.2
     - 122
   * - 7, 12, 14, 1
     - 44.0
     - 42.4, 45.6
     - 123
   * - 8, 14, 17, 1
     - 42.4
     - 41.3, 43.5
     - 134

Every step of the gate on ``up`` also slows the detector's UP edge, so t_inv levels off. With the drawn detector before its latch was widened, whose UP edge is slower, the chosen NAND gives 48.5 ps, and t_inv can't come back to about 40 ps by sizing the NAND. The ratio was therefore recentred on the drawn cells instead. The sink unit width went from 1.0152 to 1.07 µm in the 36 sink units and the 7 trim units (the reference stays at 1 µm), which moved Idn/Iup at code 4 from 1.2660 to 1.3362. The drawn sink row grew by 3 µm, and the cell is now 122.1 by 73.1 µm with 1769 fF of extracted wiring (1719 fF before).

With the resized NAND and the 1.0152 µm units, a short run of the bench's periodic deck with the drawn detector (20 settling cycles, lags −15 to 50 ps) balanced at 11.0 ps, with t_inv 48.3 ps and t_PFD 288.9 ps. The 5% larger down current moves the offset to 32.9 ps at tt. The wiring of the internal nodes (``ps``, ``pt``, ``ns``, ``nt``, ``nh``) was not reduced, and its share of the offset was not separated from that of the detector's timing.

.. list-table:: Pump bench on the drawn detector and pump (bench ``pump``, extracted, the other blocks schematic)
   :header-rows: 1

   * - Figure
     - tt, detector before its latch was widened
     - ff, detector with the wider latch
   * - t_PFD (ps)
     - 288.71
     - 237.24
   * - t_inv (ps)
     - 48.52
     - 34.07
   * - Idn/Iup at code 4
     - 1.3362
     - 1.3216
   * - Target 1 + 2·t_inv/t_PFD
     - 1.3361
     - 1.2872
   * - Error at code 4 (trim steps)
     - 0.001
     - 1.040
   * - Best code, its error (trim steps)
     - 4, 0.001
     - 3, 0.041
   * - Static offset (ps)
     - 32.87
     - 18.06
   * - Charge gain at the offset (fC/ps)
     - 0.1166
     - 0.1342
   * - Largest change between the last two cycles of a point (fC)
     - 0.0079
     - 0.0021
   * - Hold leakage (nA)
     - 2.68
     - 3.79
   * - Detector and pump supply power (µW)
     - 530.5
     - 605.8
   * - ngspice CPU time (s)
     - 805.6
     - 661.4

A tt run on the detector with the wider latch (bench ``pump``, 791 s of CPU) gave t_PFD 308.36 ps, t_inv 47.94 ps, target 1.3110 and an offset of 36.28 ps, so the 1.07 µm units missed ``pump_ratio`` by 0.754 steps. The unit was then set to 1.05 µm, which gives Idn/Iup = 1.3108 at code 4 in the bench's static operating points on the extracted pump (code 0 to 7: 1.1797 to 1.4091), 0.006 steps from that target. The bench's periodic run was not repeated on the 1.05 µm units, and the trim table under Width ratio is of the 1.07 µm units.

The ss run, with the detector before its latch was widened, failed: DN never rose above 46 mV, so the bench found no pulse to time. The detector's later change widens its input and output gates so the latch sets within the divider's short feedback pulse. ``pump_trim_reach`` at every corner, ss included, is given under Trim reach of the drawn cells. The offset lies inside the bench's lags at both corners run.

Trim reach of the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row ``pump_trim_reach`` of ``signoff/jelra_pump.toml`` is judged by that configuration's bench ``pump``, which runs the trim bench (``python3 -m jelra.benches.trim``) on the extracted detector and pump with the divider's schematic on ``fb``. In place of ``jelra_bias`` an ideal source holds ``vmid`` at vdd/2, and ``ib`` is sunk by a current-controlled source that copies the current of vdd/2 across two kit resistors of Rb's size (``res_high_po``, 1.41 × 77.4 µm each). That is the bias block's law, ``ib_cp`` = vmid/Rb, so the reference follows the supply, the resistor corner and the temperature as the block's does: 24.86, 19.71 and 31.25 µA at tt, ss and ff, against 19.77 and 31.41 µA from the bias bench (schematic) at ss and ff. ``ref`` is the pump bench's 160 MHz source behind 50 Ω and 100 fF.

``fb`` is driven by ``jelra_divider`` at N = 30 at the bench's own corner, clocked at 4.8 GHz through 50 Ω with 40 ps edges. Its output goes straight to the detector's ``fb`` pin with the divider's 30 fF route estimate, as in the loop. The configured netlists of both configurations hold only the detector and pump, so the bench includes ``blocks/jelra_div23.spice`` and ``blocks/jelra_divider.spice`` for each level that the netlist lacks. The divider needs its own phase, which a first transient of the divider and the detector with the reference finds (``phase`` in the run folder, about 15 ns). The divider gives a stray pulse at start-up, so only the rising crossings of ``fb`` at vdd/2 that follow each other by one reference period within 1 ps count as steady, and the last two must. The clock of the timing run is then held low for the reference's crossing less the divider's, modulo a period (``clock_delay_ps``), which puts the steady pulses on the reference edges at the pins. The timing run lasts until one aligned cycle precedes the two that are compared, which is four reference cycles at every corner run so far. Both transients cap the step at 4 ps, the cap of the pump bench's divider run, with ``method=trap`` and default tolerances.

.. list-table:: Feedback pulse at the detector's ``fb`` pin in the timing run (bench ``pump`` of ``signoff/jelra_pump.toml``, commit be58e48, schematic divider into the extracted detector)
   :header-rows: 1

   * - Corner
     - Width (ps)
     - Rise (ps)
     - Fall (ps)
     - Clock delay (ps)
   * - tt
     - 345.6
     - 82.2
     - 58.5
     - 2110.1
   * - ss
     - 323.8
     - 99.5
     - 79.7
     - 2014.2
   * - ff
     - 363.7
     - 67.9
     - 46.5
     - 2189.3

The width is taken at vdd/2 and the edges from 10 to 90%, from the last pulse of the run with ``pump.feedback_pulse``. They agree within 0.3 ps with the divider runs that set the fixed pulse shapes of the earlier form of the bench (commit ecd7cc2).

Iup and the down current of every code come from operating points with ``out`` at 0.9 V, as in the pump bench. t_PFD and t_inv are read with the pump bench's definitions on the last cycle of the timing run at code 4, with ``out`` held at 0.9 V. The bench fails when the divider has no steady pulses, when ``fb`` and ``ref`` cross vdd/2 more than 1 ps apart at the pins, when the timing changes by more than 0.5 ps between the last two cycles, or when the down current does not rise with the code.

.. list-table:: Trim reach (bench ``pump`` of ``signoff/jelra_pump.toml``, ``signoff sim`` of tt, ss and ff two at a time, commit be58e48, detector and pump extracted, divider schematic, ideal sources with the bias block's reference law)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Reference current (µA)
     - 24.86
     - 19.71
     - 31.25
   * - t_PFD (ps)
     - 307.87
     - 400.29
     - 236.79
   * - t_inv (ps)
     - 47.78
     - 61.75
     - 33.97
   * - Input skew at the pins (ps)
     - 0.003
     - −0.002
     - −0.037
   * - Iup (µA)
     - 99.80
     - 79.07
     - 125.53
   * - Idn/Iup at code 4
     - 1.3108
     - 1.3211
     - 1.2999
   * - Target 1 + 2·t_inv/t_PFD
     - 1.3104
     - 1.3085
     - 1.2869
   * - Best code
     - 4
     - 4
     - 4
   * - Error at the best code (trim steps)
     - 0.010
     - 0.379
     - 0.400
   * - Error with the fixed trapezoid on ``fb`` (commit 4fce27a, trim steps)
     - 0.039
     - 0.405
     - 0.431
   * - ngspice CPU time (s)
     - 45.2
     - 40.4
     - 47.1

The row is met at every corner with code 4. Against the fixed trapezoid of the earlier form, on the same cells, t_PFD reads 0.7 to 1.3 ps shorter, t_inv within 0.03 ps, and the error 0.03 steps lower at each corner. That form left ``fb`` 0.38 ps ahead of ``ref`` at the pins, and the share of that skew in the change was not separated. The divider runs add 25 to 31 s of CPU at each corner to the 16 to 20 s of that form. The same bench as row ``pump_ratio`` of ``signoff/jelra.toml`` at tt (``signoff sim signoff/jelra.toml trim --corner tt``, commit be58e48) gave the same figures with 43.6 s of CPU and 48 s of wall time. A second row of that configuration, ``pump_trim_rising``, asks that Idn rise from code 0 to code 7, so that each trim bit reaches its own leg. The planted fault ``cp_trim_port_order_drawn`` lists the trim ports of the pump in the wrong order, and that row catches it on the extracted cells. With the divider on ``fb`` the patch, applied to a copy of commit be58e48, read ``trim_rising`` = 0 at tt, ss and ff (``signoff sim`` of bench ``pump`` of ``signoff/jelra_pump.toml``), and ``ratio_error_steps`` = −3.235 at tt from bench ``trim`` of ``signoff/jelra.toml`` (Idn/Iup 1.2125 at code 4, the one-unit leg), so both rows fail as they should. In ``signoff/jelra.toml`` the same patch is aimed at ``pump_ratio``. It was first no catch, because the pump bench stopped when the pump no longer balanced within its lags. The bench now steps the lag up to 300 ps beyond them on the side of the balance, and a run of bench ``pump`` at tt with the patch applied to a copy (``signoff sim``, outside the sign-off) read ``ratio_error_steps`` = −3.239 at code 4 (Idn/Iup 1.2125, the one-unit leg) with the balance found at −39.3 ps, so the row fails as it should. Row ``pump_ratio`` now reads the same figure from bench ``trim`` of ``signoff/jelra.toml``, the trim bench above on the detector and pump (about 45 CPU seconds against 600 to 840 for the pump bench), so the fault reruns the short bench. The pump bench still prints its own ratio and error at code 4. At ss and ff the error lies near +0.4 steps, so the margin there is about 0.1 steps, which is the quantisation of a 2.5% step rather than a shortfall of the trim's reach. The CPU times are those of the three corners run side by side.

A still earlier form of the bench sank a fixed 25 µA at every corner (commit 5134e84). It gave 0.036, 0.243 and −0.492 steps, the last at code 3, because the ratio moves with the reference current, as the next paragraph shows.

At tt the pump bench, with ``jelra_bias`` and the divider's own pulse on the same cells (bench ``pump`` of ``signoff/jelra_pump.toml`` at commit ecd7cc2, which ran ``python3 -m jelra.benches.pump``, 968 s of CPU), gave t_PFD 308.40 ps, t_inv 47.89 ps, Idn/Iup 1.3108 at code 4 and an error of 0.006 steps. The trim bench's figure differs by 0.004 steps, and by 0.03 steps with the fixed trapezoid on ``fb``.

The ratio moves little with the reference current. Runs of the trapezoid form of the trim bench at tt with 20 and 30 µA (``--reference-ua``, outside the sign-off, same extracted cells) gave Idn/Iup 1.3147 and 1.3075 at code 4 against 1.3107, an error of 0.160 and −0.061 steps against 0.036, and t_PFD and t_inv within 0.04 ps. This is why the bench follows the bias block's law rather than a fixed current.

The shape of ``fb`` matters more. With a 50% square wave on ``fb``, the same source as ``ref``, t_PFD read 298.27 ps at tt, 10.6 ps shorter, which would lower the error by about 0.35 steps, because the detector resets later on the divider's short pulse. A pulse of the divider's width with 50 ps edges gave 305.37 ps (scratch runs, tt, extracted cells). The trapezoid form capped the step at 5 ps. A 2 ps cap aborted it at the second reference edge with a time step too small. With ``fb`` moved 0.1 ps later it ran, and gave t_PFD and t_inv within 0.04 ps of the 5 ps run (square wave on ``fb``, tt).

A copy of the bench's tt timing deck with a 2 ps cap gave the same timing within 0.02 ps.

.. list-table:: Step cap of the trim bench's timing run (copy of the tt timing deck of the ``pump`` run of ``signoff/jelra_pump.toml``, commit be58e48, detector and pump extracted)
   :header-rows: 1

   * - Maximum step
     - t_PFD (ps)
     - t_inv (ps)
     - Input skew (ps)
     - Time points
   * - 4 ps (bench)
     - 307.87
     - 47.78
     - 0.003
     - 6965
   * - 2 ps
     - 307.85
     - 47.78
     - −0.146
     - 12669

The 2 ps run took 51.7 s of ngspice CPU. Its clock delay was left at the value of the 4 ps phase run, and ``fb`` landed 0.15 ps ahead of ``ref``.

Crossings
---------


On the steered pump the pump bench ran once at ff, 125 °C, 1.71 V with resistors and capacitors low (``signoff sim make/crossings_pump.toml pump --corner ff_hot``, Magic's netlist of the drawn cells, on the tree of commit 34b2241). The hold leakage reads 0.33 nA against the 20 nA of ``pump_hold_leak`` at the limits file's corners and the source-switched pump's 107.7 nA there. t_inv is 67.5 ps, the offset 131.6 ps, the charge gain +0.22 % of Iup, the tail −0.117 fC, Iup and Idn move 3.77 % and 1.93 % over the window, and V(dump) − V(out) at the switch-ins reads −13.5 and −14.4 mV at 0.35 V, −3.1 and −2.9 mV at 0.9 V and −1.6 and −1.2 mV at 1.45 V. The same bench at ss, −40 °C, 1.71 V did not finish: its run of two pump copies had taken 10.8 CPU minutes, against about 20 s at the limits corners, when it was stopped, and that crossing has no figure on the steered pump.

The trim and pump benches were run once at two crossings of the specification's ranges: ss at 1.71 V and −40 °C, and ff at 1.71 V and 125 °C, with the passives of the ss and ff corners (high and low). ``make/crossings_pump.toml`` holds the library, cells, layouts and the two benches of ``signoff/jelra.toml`` with these two corners (``ss_cold`` and ``ff_hot``), so the detector and pump are extracted from the drawn cells. The runs were ``signoff sim CONFIG trim --corner ss_cold,ff_hot -j 2`` and the same for bench ``pump``, at commit be58e48, from a copy of that file outside the repository. Each bench ran both crossings side by side, the pump bench in 267 s of wall time.

.. list-table:: Trim and pump benches at the crossings (``signoff sim`` of ``make/crossings_pump.toml``, commit be58e48, detector and pump extracted, ``jelra_bias`` and the divider schematic)
   :header-rows: 1

   * - Figure
     - ss, −40 °C, trim
     - ss, −40 °C, pump
     - ff, 125 °C, trim
     - ff, 125 °C, pump
   * - Reference current into ``ib`` (µA)
     - 21.51
     -
     - 25.91
     -
   * - t_PFD (ps)
     - 394.23
     - 394.78
     - 292.63
     - 293.33
   * - t_inv (ps)
     - 63.13
     - 63.10
     - 45.96
     - 46.08
   * - Iup (µA)
     - 86.54
     - 84.86
     - 103.89
     - 104.05
   * - Idn/Iup at code 4
     - 1.3145
     - 1.3148
     - 1.3100
     - 1.3099
   * - Target 1 + 2·t_inv/t_PFD
     - 1.3203
     - 1.3197
     - 1.3141
     - 1.3142
   * - Error at code 4 (trim steps)
     - −0.176
     - −0.146
     - −0.127
     - −0.131
   * - Best code
     - 4
     - 4
     - 4
     - 4
   * - Feedback width, rise, fall at the pin (ps)
     - 320.5, 102.8, 62.1
     - 320.5, 102.3, 62.1
     - 350.4, 81.4, 63.9
     - 350.4, 81.6, 63.9
   * - Static offset (ps)
     -
     - 74.59
     -
     - 9.85
   * - Charge gain at the offset (fC/ps)
     -
     - 0.0894
     -
     - 0.1154
   * - Largest change between the last two cycles of a point (fC)
     -
     - 0.0043
     -
     - 0.0042
   * - Hold leakage (nA)
     -
     - 1.47
     -
     - 107.73
   * - Iup spread, 0.35 to 1.45 V (%)
     -
     - 0.774
     -
     - 2.919
   * - Idn spread, 0.35 to 1.45 V (%)
     -
     - 1.041
     -
     - 2.422
   * - vmid source resistance (kΩ)
     -
     - 16.33
     -
     - 13.57
   * - Detector and pump supply power (µW)
     -
     - 478.1
     -
     - 522.1
   * - ngspice CPU time (s)
     - 46.1
     - 261.2
     - 46.6
     - 237.8

Neither bench failed, and the pump bench's offset lies inside its lags at both crossings. Code 4 stays the best code, with errors of −0.18 to −0.13 steps. The trim bench's error lies within 0.03 steps of the pump bench's. The reference of the trim bench follows the bias block's law, so its Iup differs from the pump bench's by 2% at ss and −40 °C.

The hold leakage at ff and 125 °C is 107.7 nA, above the 20 nA of row ``pump_hold_leak``, which is judged at tt, ss and ff only. The current flows from the pump into ``out``, so the up side's off path leaks more than the down side's. The leaking device was not traced. Every other figure lies within the limits that its rows set at the three corners.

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
     - 3.2 pF on ``vbp`` and ``vbn``. The figures were then read on the third cycle, which the next failure shows to be too early.
   * - With the divider's feedback pulse, the offset read on the third cycle was −9.3 ps at tt against −2.6 ps in periodic steady state, and at ss it was 17.5 ps against 25.6 ps.
     - The mirror and cascode gate lines take about five reference cycles to settle to their new mean under the switching kicks, and a three-cycle run ends long before. A 50% square wave on ``fb`` also differs from the divider's short pulse.
     - Every figure is read in periodic steady state after a 32-cycle settling run, each point is held until its net charge changes by less than 0.1 fC a cycle, and ``fb`` carries the divider's own pulse.
   * - Wider PMOS units (8 µm) gave 1.9% spread at ss, but the net charge with aligned inputs was +4.8 fC, so the offset fell well below zero.
     - Larger internal nodes stored more tail charge on the up side.
     - 6 µm units, with 2.1% spread at ss.
   * - The drawn pump balanced near 46 ps, past the pump bench's lags, and its target ratio lay 2.2 trim steps above the ratio at code 4.
     - The drawn wiring on ``upb`` and ``up`` raised t_inv from 37.5 to 52.7 ps, and the wiring of the switched nodes and the drawn detector moved the balance of charge.
     - The NAND was resized for its drawn load, and the sink unit was widened to 1.07 µm to centre the ratio on the drawn cells (Drawn pump).
   * - In the whole CI run of commit 0fffc39 the model bench's pump table at ss still changed by 0.150 fC a cycle after a vctrl step, over the 0.1 fC bound, and the offset at ss (+61.5 ps) lay beyond the lags of −30 to 45 ps.
     - Ten cycles a point were too few for the drawn cells at ss, whose slow settling was not traced further, and the drawn cells moved the balance point later at ss.
     - Each point of the periodic table is held for 20 cycles in place of 10, and the lags near lock run from −30 to 90 ps.
   * - On a draft of the steered pump Idn/Iup moved by +2 % at ss and −2.5 % at ff against tt.
     - The sink units (1.16 µm) and its reference units (1.0 µm) sat in two bins of the kit's model, whose parameters track differently over corners.
     - The sink and its reference use units of one bin (1.264 and 1.21 µm), so the ratio follows the count, within 0.6 % over corners.
   * - On the first drawing of the steered pump the trim bench stopped, because the currents reached half-way only 250 ps after their logic edges, near the end of the pulses.
     - The drive stages had been sized on the schematic, and the drawn wiring (4 to 8 fF on each drive net) slowed the minimum-size first stages.
     - The stages are sized for their drawn wiring, about four times wider in the first stages.
   * - Iup fell 5.2 % between 0.35 and 1.45 V at ss on the draft with a 6 µm up pair (row ``pump_compliance_up``).
     - At 1.45 V and 1.71 V the pair's device on ``out`` dropped 75 mV, and the source and its cascode lost their headroom.
     - The up pair is 16 µm wide (about 30 mV), and Iup moves 2.6 % at ss.
   * - The pump bench at ff stopped on a 0.121 fC change between two cycles of a lag, and the spur bench stopped on its record check at ss and ff.
     - A 20 ps step cap let the steered pump's net charge scatter from cycle to cycle.
     - The pump decks are capped at 10 ps (``doc/simulator_options.rst``).
   * - The spur bench at tt stopped because the deck accepted a balance that the record read 0.305 fC off the load.
     - ``meas integ`` of the pump current read the steered pump's cycles about 0.28 fC under the trapezoid of the written record.
     - The deck counts the charge on a capacitor behind the pump's current sense, as the record's trapezoid does.
   * - The pump bench's charge gain read −7.05 % at tt and +9.27 % at ss.
     - It was the slope of one 15 ps segment, which carries the cycles' scatter of a few hundredths of a femtocoulomb.
     - The charge gain is the least-squares slope over the lags within 30 ps of the balance (−0.66 % at tt).
   * - The model bench at ss stopped in the noise budget with a bias share of zero.
     - The noiseless reference of the comparison run carried 25 µA while jelra_bias gives the pump 19.7 µA at ss, so the run with the bias had less noise.
     - The noiseless references take the bias cell's own current at the corner.
   * - The model bench at ss stopped on a pump table whose charge kept one sign over the lock lags.
     - The table computed its offset before the fit could run wider lags.
     - A table whose charge keeps one sign leaves the offset open, and the fit runs wider lags (the ss balance lies near 188 ps).
