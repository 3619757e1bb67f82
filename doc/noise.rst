Noise budget
============

The noise budget (``jelra/noise.py``, ``budget(corner, folder, loop)``) estimates the phase noise of the locked loop by source and integrates it to rms jitter from 10 kHz to 40 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so no transient run here yields random jitter. Every figure on this page is an estimate made from simulated sensitivities and from ``.noise`` of the schematic blocks at frozen operating points, carried through the loop equations (``jelra.loop_equations.Loop``). Block noise is schematic and the loop transfer is model.

The model bench calls ``budget`` at tt with the loop fitted at the lock point. Run alone (``python3 -m jelra.noise`` as a command bench), it takes the design values of the loop: Icp = 100 µA, Kvco = 125 MHz/V, N = 30, R1 = 19 kΩ, C1 = 30 pF and C2 = 1.8 pF (1.2 pF drawn plus the vtune input). All the simulations use the default sparse solver, no device bypass and no loosened tolerance.

Oscillator
----------

The tuning curves of three neighbouring codes (``jelra.benches.vco.tuning``, codes 8 to 10 first, moved along the bank if none reaches) give the lock band and vtune of N × 160 MHz through ``lock_point``. The oscillator then runs at that band and vtune with the real loads of the vco bench (``jelra.benches.vco.circuit``: bias, clock buffer with the first divider cell, converter buffer and its load).

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

A current source puts 10 charge kicks of 10 fC (2 ps trapezoids) into ``outp``, the first at 3 ns and each following one 4 + 1/10 cycles later, so the kicks walk once through the cycle. The same run is made with −10 fC, and half the difference of the rising zero crossings of ``outp − outn`` in the two runs is the edge shift. Any drift of the free-running oscillator is common to both runs and cancels, and so does the even-order part of the response. After each kick the shift settles as the amplitude recovers. Each kick is fitted as a step plus a decaying transient, with one decay ratio a cycle for all kicks and the first two edges after a kick left out. The phase step per unit charge at the kick's phase is the impulse sensitivity of ``outp`` (rad/C). A Fourier series of four harmonics (nine coefficients) is fitted to the 10 points. ``outn`` has the same sensitivity half a cycle later. The kicked runs use the trapezoidal method with a 2 ps step cap, about 104 steps a cycle.

Both the kick count and the step cap were checked against the former runs of 20 kicks at a 1 ps cap. Every other kick of the 20-kick runs of the model bench at tt, ss and ff (whole CI run of commit 4eba7cd, detector and pump extracted) lies on the phases of a 10-kick run, and a fit to either half moved the oscillator's jitter by at most 0.8 % at tt and 0.2 % at ss and ff. The kicked runs themselves were then made at tt on the lock point of that run (code 9, vtune 1.0435 V) and the netlists of commit 0079a4a, schematic oscillator, with the loop and the 12 frozen spectra of the same CI run:

.. list-table::
   :header-rows: 1

   * - Kicks, step cap
     - Oscillator jitter (ps, estimate)
     - Sensitivity rms, mean (rad/pC)
     - Period (ps)
     - CPU of the two runs (s)
   * - 20, 1 ps (model bench)
     - 1.0318
     - 0.3408, −0.1190
     - 208.12
     - 115 (loaded)
   * - 10, 1 ps
     - 1.0477
     - 0.3443, −0.1222
     - 208.06
     - 99.3
   * - 10, 2 ps
     - 1.0488
     - 0.3413, −0.1215
     - 208.11
     - 53.5

The 2 ps cap moves single points of the sensitivity by up to 0.034 rad/pC and the fitted curve by up to 0.012 rad/pC against a peak of 0.58 rad/pC, as an earlier pair of six-kick runs had shown. The jitter, which is what the budget reports, moves by 0.1 %, so the coarser cap is used. The CPU figures of the 10-kick runs were read side by side under a load of about twelve processes.

At tt the sensitivity has an rms of 0.341 rad/pC and a mean of −0.119 rad/pC. The large mean is a frequency shift of the tank under a constant current into one node. It was checked outside the bench by a pair of runs of the same circuit at the lock point with a constant +20 µA and −20 µA into ``outp``, which lowered the frequency by 377.7 kHz for +20 µA, or −0.1186 rad/pC.

Device noise
~~~~~~~~~~~~

Twelve points of the last cycle of the +10 fC run are frozen. At each point, sources hold ``outp`` and ``outn`` at the waveform's values, and ``.noise`` gives the noise current each source takes and the noise of their difference, from 1 kHz to 20 GHz. Together these give the two node currents' PSDs and their cross PSD at every point.

The white part is the PSD at the carrier. It adds in power over the cycle, each point weighted by the square of its sensitivity. The excess over the white level at each offset is slow noise. Its amplitude keeps its sign over the cycle, so it is weighted by the sensitivity itself (Γ_eff = Γ · noise modulation) and averaged before it is squared. The slow noise of the two nodes is taken as correlated as the frozen points show. A source that feeds each node in turn, such as the tail, is correlated between the nodes at different points of the cycle, so the budget also reports the bound with full correlation (``jitter_vco_coherent_ps``). The free-running phase noise is L(f) = S(f)/(2 (2πf)²), with S the PSD of the phase rate.

A ``.noise`` summary at 1 MHz with ``outp`` at its peak gives each device's share of the noise current into ``outp``. At tt, 85.7% comes from ``jelra_bias`` (the beta-multiplier core, its degeneration resistor and the 100 µA output to the oscillator), which the tail mirror multiplies by 50 into the 5 mA tail, and 9.3% from the resistor of the tail filter (``doc/vco.rst``, section Tail filter). With the large mean sensitivity, this slow tail noise sets the oscillator's phase noise from the band's lower edge to a few MHz, about 17 dB above the white level at 1 MHz. Before the tail filter, ``jelra_bias`` gave 99.1% and the slow noise stood about 31 dB above the white level.

Pump, bias and filter
---------------------

``.noise`` of ``jelra_cp`` with UP and DN both on, hold low, trim code 4 and the output held at vctrl = 0.9 V gives the output current noise. It runs once with the reference from ``jelra_bias`` and once with a noiseless reference of the same current, which an operating point of the same deck reads from the bias cell, and the difference is the bias's share. The pump conducts only while UP and DN are high, so its noise is weighted by the window of duty d = t_PFD/T_ref. Slow noise passes with d², and the wideband noise at the first 40 harmonics of the reference folds down with the window's Fourier weights (d − d² in all for white noise). t_PFD is the overlap of UP and DN in a short run of ``jelra_pfd``, ``jelra_cp`` and ``jelra_bias`` with the feedback 5 ps late (306.2 ps at tt, d = 0.049). The pump's current noise becomes reference phase noise through 2π/Icp.

The steered pump moves the dump buffer's noise into ``out`` at each switch-in: a pair's common node goes from the level of ``dump`` to that of ``out``, and takes the difference times its capacitance from ``out``. The same deck runs ``.noise`` of ``dump`` on a pump at the lock bias with both currents on ``dump`` and ``out`` held, and an ``.ac`` point at 1 MHz on ``out`` with both pairs steered to ``out`` and to ``dump`` gives the capacitance that the pairs add to ``out`` (106 fF at tt, 144 fF at ss and 134 fF at ff on the extracted pump). The charge of each cycle is that capacitance times the error, so its current noise at low offsets is (C·f_ref)² times the noise density of ``dump``, since the buffer's bandwidth lies well under f_ref/2. It reaches the output as the pump's own noise does, and the budget lists it as ``dump``: 0.117, 0.215 and 0.100 ps at tt, ss and ff (bench ``model``, extracted detector and pump, an estimate), against 0.331, 0.371 and 0.257 ps from the pump's current noise.

R1 is the kit's ``res_high_po``, whose noise model at these conditions is thermal only. ``.noise`` of ``jelra_lpf`` with vctrl held gives the short-circuit noise current of the R1 and C1 branch at 100 MHz, 4kT/R1 (0.934 pA/√Hz at tt), and R1 times it is the resistor's noise voltage.

Detector, reference buffer and divider
--------------------------------------

The first inverter of the reference buffer is held at its trip point (found by bisection of a DC source behind the 50 Ω reference impedance), and ``.noise`` gives its output noise. Far above the output pole that noise is the noise current on the node capacitance, S_v(2πf)² = S_i/C², taken from 5 to 30 GHz. An edge spends only swing/slew in the gate's active region, so the noise collects for that time (S_i·t/2C²) instead of to the variance that a gate held at its trip point would reach. Divided by the slew of the stage's falling output (42.7 V/ns in the timing run), this gives 54 fs a gate at tt. The detector takes six gates on the reference path and six on the feedback path. The divider is not simulated for noise. It is estimated from the same figure a gate for its 15 gates between the tank and the feedback edge (three in the clock buffer and three in each of the four cells), which are faster, so the estimate is high. Both are white timing errors, one a reference edge.

Loop transfers and integration
------------------------------

.. list-table::
   :header-rows: 1

   * - Source
     - Input
     - Transfer to the output phase
   * - pump, bias
     - current noise (A²/Hz)
     - (2π/Icp)² · |N G/(1 + G)|²
   * - detector and reference buffer, divider
     - timing error σ on each reference edge
     - (2π fref)² · 2σ²/fref · |N G/(1 + G)|²
   * - R1
     - noise voltage (V²/Hz)
     - |C1/(C1 + C2)/(1 + s τp) · (2π Kvco/s) / (1 + G)|²
   * - oscillator
     - free-running phase noise
     - |1/(1 + G)|²

G is the open-loop gain of ``Loop.open_loop``. The jitter of each source and of their sum is σ_t = √(2 ∫ L(f) df) / (2π f_out) from 10 kHz to 40 MHz, with L(f) single-sideband in 1/Hz, on 121 logarithmic points, and f_out = N × 160 MHz.

Budget at tt
------------

The figures below come from one run of ``budget`` as ``python3 -m jelra.noise`` runs it, a command bench at tt through ``signoff sim``, with every leaf block as schematic and the design loop values above in the loop model. Kvco at the lock point (code 9, vtune 0.931 V, 4.805 GHz) came out at 122.8 MHz/V. The run took 290 CPU seconds: 134 for the three tuning curves, 128 for the two kicked runs, and 28 for the rest. That run kicked the oscillator 20 times at a 1 ps step cap. The column before the tail filter comes from a run of the same budget on the earlier ``jelra_vco``, given the lock point (code 9, vtune 0.930 V) instead of the sweep. A caller that already has the tuning curves at the corner can pass the lock band and vtune (``lock=(code, vtune)``), which saves the sweep.

.. list-table:: Integrated jitter, 10 kHz to 40 MHz, estimates
   :header-rows: 1

   * - Source
     - Budget (fs)
     - Before the tail filter, tt (fs)
     - Estimate at tt (fs)
   * - oscillator (with its own bias)
     - 150
     - 2491 (2861 with full correlation of the nodes' slow noise, 71 from its white noise alone)
     - 875 (1053 with full correlation of the nodes' slow noise, 71 from its white noise alone)
   * - pump
     - 300 with the bias
     - 273
     - 273
   * - pump bias (``jelra_bias`` into ``ib``)
     -
     - 42
     - 42
   * - R1
     - 150
     - 82
     - 82
   * - detector and reference buffer
     - 200
     - 33
     - 33
   * - divider
     - 100
     - 37
     - 37
   * - total
     - 420
     - 2508
     - 922

The specification's limit is 1.5 ps rms at typical (stretch 1.2 ps), and the estimate meets both. The oscillator still leads, through the slow noise of ``jelra_bias`` that passes the tail filter, and it stays above its own budget of 150 fs. Its white noise alone would stay within that budget, and the other sources are within theirs. Before the tail filter the oscillator alone gave 2.49 ps, and the total of 2.51 ps missed the limit.

One run of the same command at ss, with the same design loop values rather than the loop fitted there, gave 0.50 ps in all and 0.35 ps from the oscillator (lock at code 8, vtune 1.132 V, sensitivity mean −0.074 rad/pC, 71.2% of the node noise from ``jelra_bias``). It took 247 CPU seconds. Before the tail filter the same run gave 1.31 ps in all and 1.26 ps from the oscillator, with 98.7% of the node noise from ``jelra_bias``. ff was not run.

.. figure:: phase_noise_tt.png

   Phase noise by source at tt (run of ``jelra.noise`` at tt, schematic blocks, loop model, estimate), drawn by ``jelra.noise.plot`` from the run's ``phase_noise.csv``. ``budget`` writes the same plot as ``phase_noise.png``, with ``phase_noise.csv`` and ``isf.csv``, into its folder.

Not modelled
------------

- The reference source's own phase noise and the supply noise of every block.
- The converter buffer ``jelra_cml`` as a noise source (it loads the tank but its noise after the tank is not in the loop).
- Noise of the pump while it is off, and the mismatch between the UP and DN windows (both are taken as t_PFD).
- The state of the AC-coupled and internal nodes at the frozen points, which sit at their DC operating point with the tank nodes held. The tail node's swing at twice the carrier is not reproduced there.
- Impulse sensitivity of ``outn`` measured on its own (it is taken from ``outp`` half a cycle later), and kicks on the tail or the varactor nodes.
- Noise of the divider cells by simulation, and flicker noise of the detector gates below 1 MHz.
- Corners other than tt with the fitted loop. ``budget`` runs at any corner, but only the runs named above were made.

Tests
-----

``tests/test_noise.py`` checks the parts of the budget against known answers: the jitter of a flat and of a 1/f² phase noise, and √2 for twice the noise; the loop transfers in their limits (N² in band for the reference, the oscillator's high-pass rising 40 dB a decade far below the zero, the resistor through the C1, C2 divider above the loop); the folding of switched noise (d for white, d² for slow noise); the impulse sensitivity recovered with its sign and scale from a synthetic record of steps and transients; the cancellation of slow noise on a symmetric sensitivity; the gate jitter of a node with a known noise current; the UP and DN overlap in either order. Garbled, short, reversed or missing inputs must fail.
