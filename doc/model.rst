Behavioural loop model
======================

The behavioural loop closes the PLL in ngspice on models of the oscillator, divider, detector and pump, around
the kit netlist of the loop filter, with the logic co-simulated from its RTL. Every part is fitted at the corner
being judged, from the oscillator, detector, pump and filter runs that the bench itself makes at that corner on the
netlist of its own run (below).
Figures on this page come from the model unless a row says otherwise.

Parts
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Form
     - Fitted from
   * - Oscillator (``model/jelra_vco.va``)
     - Verilog-A, compiled by OpenVAF into the run folder and loaded with ``pre_osdi``. The phase in cycles is
       integrated on the ``cycles`` node and the clock is vdd/2·(1 ± tanh(4·sin 2πφ)). Inputs: vtune, the four
       bank bits b0 to b3 and en at 0/vdd levels, and ``fine``, which bounds the time step (see below). The
       vtune input carries the measured input capacitance.
     - tuning curves of the bank codes that the band search and the lock visit (``jelra.characterise.oscillator``,
       ``lock_table``), the vtune input capacitance of the lock band at 4.80 GHz (``tune_capacitance``)
   * - Divider
     - Four XSPICE 2/3 cells of ``d_dff`` and gates, fastest first, N = 16 + 8·p3 + 4·p2 + 2·p1 + p0. The last
       cell's output is both the feedback edge and the counter clock fbclk.
     - none
   * - Detector
     - Two ``d_dff`` with data high and a reset through ``d_and``, so UP and DN overlap for t_PFD. UP reaches
       the pump t_inv late. ``wide`` is set when UP or DN stays high longer than t_PFD + 200 ps and is
       registered on the falling edge of the reference, as in ``jelra_pfd``.
     - t_PFD and t_inv of the pump bench
   * - Pump
     - B-source into vctrl: one current while UP alone is on, one while DN alone is on, one while both are on,
       each tabulated against vctrl. The DN side is scaled by Idn(code)/Idn(4) for the trim code. The pump's
       output capacitance sits on vctrl.
     - the net charge per reference cycle against feedback delay near balance at 0.9 V and trim code 4, in
       periodic steady state (``jelra.characterise.pump.characterise``), Iup and Idn at each vctrl of the table
       from operating points, and
       Idn of each code
   * - Hold path
     - While hold is high, the pump is off and vctrl is tied to vmid through the vmid source resistance. While
       en is low, vmid is at ground as in the bias block's power-down.
     - vmid from an operating point of ``jelra_bias``, its source resistance from the pump bench
   * - Filter
     - Kit netlist ``jelra_lpf`` from the corner's netlist
     - none
   * - Logic
     - ``rtl/`` through Verilator ``d_cosim`` (``jelra.logic``), on refo (the reference), fbclk and wide. The
       register port (rst_n, we, addr, wdata) is driven by a ``d_source`` file of timed vectors.
     - none

The divider's gates and flops switch in 5 ps plus 1 ps of output delay, and the detector's flops 1 ps after
their clock and 10 ps after reset, because the XSPICE defaults of 1 ns would swamp the detector. The reference is a ``d_source`` file of exact edge times, so it adds no time-step
error.

Equations
---------

Oscillator
   The bank capacitance is linear in the code, so the tank obeys
   1/(2πf)² = L·(C0 + code·Cstep + Cvar(vtune)), with L = 1 nH from ``jelra_coil`` and
   Cvar = a1·x + a2·x² + … + a5·x⁵, x = (vtune − 0.9 V)/0.55 V. Outside the window of 0.35 to 1.45 V Cvar
   follows its tangent at the window's edge. C0, Cstep and a1 to a5 come from one linear least-squares fit of
   1/(2πf)²/L over all points of the four measured curves, which gives all 16 bands. Kvco is df/dvtune of
   this expression at the lock point.

Pump
   For a feedback delay d (positive when the feedback lags), UP is on at the pump from t_inv to
   max(0, d) + t_PFD + t_inv and DN from d to max(0, d) + t_PFD. With t_up, t_dn and t_both the times that
   UP alone, DN alone and both are on, the net charge per cycle is Q = Iu·t_up − Id·t_dn + Ib·t_both. At each
   vctrl of the table, Iu, Id and Ib are fitted to the measured Q(d) by least squares weighted by
   1/(1 + \|d − d0\|/50 ps) and held to Q(d0) = 0 at the measured zero crossing d0. The model therefore settles
   at the pump bench's static offset and has its gain near lock. Icp for the loop equations is the slope of the
   measured Q(d) at its zero crossing at 0.9 V.

Filter
   An AC run of ``jelra_lpf`` with the idle pump (hold low, switches off, trim code 4) and the vtune input
   capacitance on vctrl gives Z(f) from 1 kHz to 1 GHz. R1, C1 and C2 of the R1–C1 ‖ C2 network are fitted to
   it, so C2 is the total on vctrl. A second run without the pump gives the pump's share of C2.

Loop
   ``jelra/loop_equations.py`` gives G(s) = (Icp/2π)·Z(s)·(2π·Kvco/s)/N, its phase margin at the crossover and
   the −3 dB frequency of G/(1 + G), with Icp, R1, C1 and C2 from the fit and Kvco at the lock point of each N.

Runs
----

``jelra.model`` provides:

.. list-table::
   :header-rows: 1

   * - Call
     - Use
   * - ``fit(corner, folder, table, details, ctune_code)``
     - fits the tank to the caller's tuning curves, and runs the pump's static operating points, the
       divider's feedback pulse, the periodic charge table near balance and the filter AC runs at the corner;
       returns a ``Fit``
   * - ``typical_fit()``
     - the tt fit committed in ``model/typical_fit.json``, for the logic bench
   * - ``phase_step(fit, folder, n, step=200e-12)``
     - presets at the lock point of N (the band the search keeps, vtune where f = N·fref), the reference placed
       so that the feedback lags by the pump bench's static offset, 1 µs of lead-in, then every reference edge
       moved ``step`` earlier and 2 µs of settling. Returns the reference edge times from the moved edge and the
       phase error (feedback minus reference, positive when the feedback lags).
   * - ``cold_start(fit, folder, n, library)``
     - vctrl and the filter discharged, the logic's reset released at 20 ns, and for N = 31 a write of
       ctrl = 0x2F during the bias wait; the run ends once the logic's lock flag has held for 3 µs, and
       20.1 µs from release at the latest
   * - ``deck.build`` and ``deck.simulate``
     - a run with fixed presets (band, N, trim, hold, enable) or with the logic and caller-supplied register
       vectors, a reference with a phase step and a frequency change at given times; the logic's outputs are
       read from a VCD of the digital nodes

The phase error is measured on feedback edges rebuilt from the oscillator phase. The divider's input bridge
posts an edge at the first time point past the carrier crossing, so a digital edge can be late by up to one time
step. The rebuilt edge is the time at which the phase reaches the crossing that caused the digital edge, plus the
fixed gate delays, so it carries the loop's real timing without that error. The loop itself still acts on the
digital edges.

cold_start_us runs from the reset release to the first reference edge from which every window of the last
32 cycles, to the end of the run, shows one feedback edge for each reference edge and a phase-error spread below
10 ps (the loop bench's lock criterion). The lock time is the end of the first good window, so a run that ends
20.1 µs after the release shows every lock by the 20 µs limit.

A cold start stops early once the logic has declared lock and held it for 3 µs. The deck passes ``lock`` through a
``d_buffer`` with an inertial rise delay of 3 µs to an analog node, and ``stop when`` ends the transient as that
node rises, so a flag that falls again within 3 µs does not stop the run. In the whole CI run of commit 4eba7cd the
criterion was met 0.08 to 1.67 µs after the flag rose in the six cold starts, and the record then runs on for 1.33 µs
at the least. Reference edges within half a period of the record's end are left out of the criterion, because
their feedback edges are not yet in the record. On the fit of a model bench run at tt on commit 0079a4a, the cold
start at N = 30 stopped at 18.79 µs with 796,819 time points in place of 1,025,219 at 21 µs and locked at
15.8445 µs in band 9 as before, and the one at N = 31 locked at 16.3570 µs in band 5 as before.

Characterisation
----------------

Each bench that needs the model fits it at its own corner, and no result is stored between runs. The oscillator's
lock bands come from a guess: three fixed points at 0.9 V (codes 0, 8 and 15) give 1/f² as a straight line in the
code, from which the band nearest each target and the codes that the logic's band search would visit follow. The
ramp sweep then runs those codes and the neighbours of each lock band, and widens where the band found has a
neighbour that was not run. The model bench sweeps the search codes and the lock bands (eight codes at tt), the
loop bench the lock bands of N = 30 and 31 and their neighbours, and the spur bench those of N = 30. The ramp's lag
is taken from three fixed points of the middle code swept. The vco bench runs two further fixed points that check
the removal of the lag. These are not run here, because no figure of these benches reads them. Without them the
tuning at tt took 105 s in place of 116 s (the pair of runs below).

The search codes stay in the model bench's sweep, because the cold start follows the tank fit closely. A fit of the
lock bands and their neighbours alone (six codes at tt) moved the bandwidth at N = 30 by −0.25 % and the phase
margin by 0.02°, but the cold start at N = 30 locked 0.45 µs later, at 16.29 µs against 15.84 µs. That run was the
model bench at tt on a working tree of commit 0079a4a with the lean sweep and the short pump settling below, whose
pump fit agreed with the former one within 0.01 %, and the reference is the whole CI run of commit 4eba7cd.

The pump's charge table is taken near balance only, at 0.9 V and trim code 4. After 10 settling cycles at 0 ps it
runs ten feedback delays, 30 to 165 ps in 15 ps steps (``LOCK_DELAYS`` of ``jelra.characterise.pump``). Each delay
is held for three cycles and read as the mean of its last two. From t_inv on, DN lies inside UP, so the delays below
t_inv alone set the current of DN alone. The table is extended in two cases. Where the charge keeps one sign over
the ten delays, six more delays 50 ps apart are added on the side of the crossing. Where the two delays that bracket
the zero lie more than 15 ps apart, that segment is filled at 15 ps. The added delays run by themselves and join the
table, while the detector timing stays that of the first run. Their run settles for 10 cycles at the table's delay
below the first added one, or at 0 ps where none lies below, so that each added delay follows a step from its
neighbour as in one run of the whole table. The drawn pump balances at 99, 139 and 190 ps at ff, tt and ss, so the
six added delays run at ss.

The table's values carry a slow part of the pump's history, so the added run does not give exactly what one run
of all sixteen delays gave. At ss the charge at 215 ps read 1.943 fC in one run of the whole table (whole CI run of
commit 4eba7cd), 1.976 fC three cycles after a step from 165 ps settled for 10 cycles, and 2.048 fC settled for 10
cycles at 215 ps itself. Icp at ss, the slope between 165 and 215 ps, therefore moves from 76.76 to 77.42 µA
(+0.87 %) and the static offset from 189.41 to 189.20 ps. Settled at 215 ps, Icp had risen by 2.7 %.

Ten settling cycles are enough. In the tables of the model bench in the whole CI run of commit 4eba7cd, which
settled for 20 cycles, the charge at 0 ps came within 0.043 fC of its last value by the tenth cycle at ss and within
0.001 fC at tt and ff, and it decays by about a quarter a cycle after that. The first delay of the table then runs
its own three cycles.

Iup and Idn at the other vctrl of the model's table (0.5 and 1.3 V) come from operating points of the static run.
At tt these take 5 s in place of the 75 s of the DC sweeps. The pump bench keeps the sweeps, because its
compliance rows need the whole window.

Three cycles a delay are enough because only the first cycle at a new delay carries the step. This was read from
the table of the former fit at tt (model bench on dba389e, four cycles a delay, the pair below). There the first
cycle lies 0.10 to 0.15 fC from the fourth, and 0.28 fC on the first delay after the settling run, which is a
30 ps step. The second cycle lies within 0.005 fC of the fourth, and within 0.032 fC (0.3 ps) on that first delay.
A fit of the second and third cycles of that table moves the offset by 0.02 ps and Icp by 0.01 %. Of the nine
delays of the former fit, −15 and 90 ps are left out. Without them the fit of the same table moves UP alone and
DN alone by under 0.8 % and the current with both on by 1.1 %, and its largest error over the whole table is
0.113 fC against 0.099 fC. Leaving out 75 ps as well moves UP alone by 6 %, and taking −15 ps in place of −30 ps
raises the largest error to 0.150 fC.

The table below compares one run of the model bench at tt on commit dba389e, before the lean fit, with one on
commit 57ac67c, the lean fit. Both fit the model with the detector and pump extracted. Every figure comes from the
model, and the jitter is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - Former fit (dba389e)
     - Lean fit (57ac67c)
   * - Pump delays and cycles a delay
     - 9 (−30 to 90 ps), 4
     - 7 (−30, 0 to 75 ps), 3
   * - Static offset, feedback lagging (ps)
     - 26.578
     - 26.561
   * - Icp, the charge slope at the zero crossing (µA)
     - 104.03
     - 103.81
   * - UP alone, DN alone, both on at 0.9 V (µA)
     - 95.92, 114.49, −7.50
     - 95.23, 114.06, −7.41
   * - UP alone at 0.5 and 1.3 V (µA)
     - 95.99, 95.81
     - 95.30, 95.12
   * - DN alone at 0.5 and 1.3 V (µA)
     - 113.90, 114.88
     - 113.48, 114.46
   * - Largest error of the pump fit over its own table (``pump_fit_error_fc``, fC)
     - 0.101
     - 0.108
   * - Largest error of the pump fit over the former table (fC)
     - 0.101
     - 0.125
   * - t_PFD, t_inv (ps)
     - 308.40, 47.89
     - 308.40, 47.89
   * - Bandwidth, N = 30 and 31 (MHz)
     - 1.6771, 1.8373
     - 1.6736, 1.8333
   * - Phase margin, N = 30 and 31 (deg)
     - 63.774, 63.973
     - 63.767, 63.970
   * - Cold start to lock, N = 30 and 31 (µs)
     - 16.095, 16.307
     - 16.095, 16.295
   * - Integrated jitter, N = 30 (ps rms, estimate)
     - 0.9435
     - 0.9455
   * - CPU of the pump fit (s)
     - 209.8
     - 109.6
   * - CPU of the bench (s)
     - 453.0
     - 342.5

With the lean fit the cold start at N = 31 locks two reference cycles earlier. Of the 110 s of the lean pump fit,
the periodic table takes 92 s (120 s before), the divider's pulse 12 s and the static run 5 s (79 s before).

In those runs the pump bench took the same seven delays and three cycles a delay after its own 32 settling cycles. The table
below is one run of the pump bench at tt on each commit.

.. list-table::
   :header-rows: 1

   * - Pump bench at tt
     - dba389e
     - 57ac67c
   * - Static offset (ps)
     - 26.59
     - 26.62
   * - Charge gain (fC/ps)
     - 0.1041
     - 0.1042
   * - ``pss_step_fc`` (fC, bound 0.1 fC)
     - 0.0019
     - 0.0175
   * - Hold leakage (nA)
     - 2.094
     - 2.094
   * - Compliance of Iup and Idn (%)
     - 0.389, 1.373
     - 0.389, 1.373
   * - Settling record, offset at cycle 31 (ps)
     - 27.46, 27.44
     - 27.46, 27.44
   * - CPU (s)
     - 254
     - 233

``pss_step_fc`` is now set by the first delay after the settling run. The bench keeps the DC sweeps for its
compliance rows. As ``.dc`` sweeps every point fell back to gmin stepping (about 500 iterations a point, 75 s of
the bench at tt).

The fallback comes from ``jelra_bias``, which supplies ``ib`` and ``vmid`` in the static deck, and not from the
pump. The bias cell alone, swept against a source that is not connected to it, fell back at every point. The pump
alone, with an ideal 25 µA into ``ib`` and 0.9 V on ``vmid``, converged at every point directly. A 1 GΩ resistor
from ``ota_mirror`` in the bias cell's servo amplifier to ground, tried outside the bench only, also removed the
fallback and moved no node of the bias by more than 20 µV, so Newton iterations of the servo loop fail to
reconverge from the previous point. The bias cell was left as it is. Since 95b4a33 the static deck sweeps ``vout``
with a transient ramp from 0.30 to 1.50 V in 1 ms and 240 steps, which needs gmin stepping only for the operating
point at its start. The ramp charges the 0.34 pF at ``vout`` (found from a 10 µs ramp at tt) with 0.4 nA. The pair
below was run with ``signoff sim signoff/jelra.toml pump --corner tt`` on 8ecdb3b (``.dc``) and 95b4a33 (ramp),
``jelra_cp`` extracted and the other cells schematic. The CPU of the static run alone comes from a rerun of each
static deck by itself on the same netlist.

.. list-table::
   :header-rows: 1

   * - tt
     - 8ecdb3b, ``.dc``
     - 95b4a33, ramp
   * - ``iup_spread_pct``
     - 0.3894
     - 0.3885
   * - ``idn_spread_pct``
     - 1.3733
     - 1.3720
   * - Iup at 0.35, 0.9, 1.45 V (µA)
     - 99.6880, 99.5900, 99.3002
     - 99.6871, 99.5895, 99.3002
   * - Idn at 0.35, 0.9, 1.45 V (µA)
     - 129.3500, 130.5421, 131.1427
     - 129.3511, 130.5425, 131.1422
   * - CPU of the static run (s)
     - 78.8
     - 4.7
   * - CPU of the bench, ``cpu_s`` (s)
     - 228.2
     - 137.6

The two sweeps agree within 2 nA at every point from 0.30 to 1.50 V, which is 0.002 % of either current, against
a tolerance of 0.01 %. The operating points of the static run are the same to ten digits. Every other figure of
the bench is unchanged. The thirteen operating points ahead of the sweeps still start from gmin stepping each,
about 4 s at tt.

At ss the ``.dc`` deck of 8ecdb3b, run by itself on the netlist of the ss run of 95b4a33, gave spreads of 2.0625
and 2.1613 % against the ramp's 2.0571 and 2.1587 %. Its currents at 0.35, 0.9 and 1.45 V agree with the ramp's
within 3.4 nA (0.005 %), and the largest difference, 8.4 nA (0.011 %), lies at 1.49 V outside the window. A 10 ms
ramp left the difference at 1.45 V at 4.8 nA, so the rest is the tolerance of the two solutions and not the ramp
rate. The ``.dc`` static run took 39.5 CPU seconds at ss.

On 95b4a33 every pump row passes at all three corners.

.. list-table::
   :header-rows: 1

   * - 95b4a33
     - tt
     - ss
     - ff
   * - ``pss_step_fc`` (at most 0.1)
     - 0.0175
     - 0.0087
     - 0.0051
   * - ``hold_leak_na`` (at most 20)
     - 2.0944
     - 12.6408
     - 3.8626
   * - ``iup_spread_pct`` (at most 5)
     - 0.388
     - 2.057
     - 0.207
   * - ``idn_spread_pct`` (at most 5)
     - 1.372
     - 2.159
     - 0.964
   * - ``cpu_s``
     - 137.6
     - 124.2
     - 153.5

Every run fits R1, C1 and C2 on its own netlist (two AC runs, a few seconds), so a change of the filter, as in
the planted fault ``model_filter_c1``, reaches the model's figures directly.

Time steps
----------

The oscillator bounds the time step with ``$bound_step``: a fine step while hold is low, when the detector's
edge timing matters, and a coarse step while hold is high, when the search only counts edges. Each step was
checked by a paired run at half the step, with the tt fit of ``model/typical_fit.json`` on the tt netlists.

.. list-table::
   :header-rows: 1

   * - Run
     - Step
     - Figure
     - At half the step
     - CPU (s), step and half
   * - Cold start, N = 30
     - 40 ps coarse, 10 ps fine
     - lock at 16.113 µs
     - 16.120 µs (one reference cycle later)
     - 70 and 105
   * - Phase step, N = 30
     - 4 ps
     - error over the last 32 cycles −6.68 ps
     - −5.66 ps; trajectories within 1.03 % of the step
     - 32 and 68

An earlier fit at tt (the same tank form, a pump without the fine points near lock) gave the same picture: a cold
start at 20 ps throughout locked 0.40 µs later than at 10 ps and at 5 ps, which agreed to the reference edge,
and its phase error settled about 6.5 ps further from the static offset. The digital feedback edge is late by half
a step on average and the loop balances the digital edge, so a coarse step in tracking shifts the lock point.

Results
-------

The table below is from the model bench (``python3 -m jelra.benches.model`` through ``signoff sim``), one run at
each corner on commit 57ac67c. Every part is fitted at the corner with the detector and pump extracted and the
other cells schematic. Bandwidth and phase margin are the loop equations at the lock point that the logic's band
search reached in the cold start of each N.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Bandwidth, N = 30 and 31 (MHz)
     - 1.2 to 2.4
     - 1.674, 1.833
     - 1.603, 1.679
     - 1.882, 1.993
   * - Phase margin, N = 30 and 31 (deg)
     - ≥ 55
     - 63.77, 63.97
     - 59.71, 59.51
     - 59.41, 59.67
   * - Cold start to lock, N = 30 and 31 (µs)
     - ≤ 20
     - 16.09, 16.29
     - 17.03, 16.54
     - 15.73, 15.80
   * - Band kept by the logic, N = 30 and 31
     -
     - 9, 5
     - 7, 5
     - 10, 6
   * - Kvco at the lock point, N = 30 and 31 (MHz/V)
     -
     - 122.2, 138.7
     - 118.5, 128.4
     - 122.5, 134.5
   * - Integrated jitter, 10 kHz to 40 MHz, N = 30 (ps rms, estimate)
     - ≤ 1.5 at tt
     - 0.95
     - 0.60 (not judged)
     - 1.52 (not judged)

The first run of the bench, on the earlier filter (R1 = 19 kΩ, 1.2 pF of drawn C2), missed two rows: the phase
margin at ss, N = 31 (54.55°), because the idle pump adds 0.97 pF on vctrl at ss on top of the 0.73 pF vtune input,
and the bandwidth at ff, N = 31 (2.428 MHz), because the loop settles on the DN side of the charge curve there, so
the charge slope is 155 µA. The filter was changed to R1 = 17.5 kΩ and 0.5 pF of drawn C2 after the loop equations
placed every corner inside both limits with that change, and the rows above are met with it. The same first run gave
2.33 ps of jitter at tt, almost all from the oscillator, before the oscillator's tail bias was filtered
(``doc/vco.rst``).

At tt and ff, N = 31, the logic kept the band one below the code whose fitted frequency at mid-tune lies nearest
the target (6 at tt, 7 at ff). Both lie within half a band step and one count of the target, which the search
allows. In the other cold starts the two agree. In every cold start vctrl at the end of the run lies within 0.1 mV
of the lock point that the tank equation gives.

The jitter is an estimate of ``jelra.noise`` from simulated sensitivities and device noise. Of its 0.95 ps at tt,
the oscillator gives 0.90 ps and the pump 0.26 ps. The noise budget runs at every corner, at the lock point of
N = 30 that the bench's own sweep finds. Its row is judged at tt alone.

Fitted values:

.. list-table::
   :header-rows: 1

   * - Value
     - tt
     - ss
     - ff
   * - Codes swept (band search and lock bands)
     - 8
     - 6
     - 9
   * - Largest error of the tank fit over the measured curves (MHz)
     - 1.59
     - 4.60
     - 1.76
   * - vtune input capacitance (pF)
     - 0.905
     - 0.729
     - 1.122
   * - R1 (kΩ), C1 (pF), C2 with the vtune input and pump (pF)
     - 17.44, 30.20, 1.698
     - 20.86, 33.79, 2.596
     - 14.53, 26.75, 2.066
   * - Icp, the charge slope at the zero crossing (µA)
     - 103.8
     - 84.8
     - 135.6
   * - Static offset, feedback lagging (ps)
     - 26.56
     - 61.72
     - 11.85
   * - t_PFD, t_inv (ps)
     - 308.4, 47.9
     - 401.3, 62.0
     - 237.3, 34.0
   * - Largest error of the pump fit over the table (fC)
     - 0.108
     - 0.064
     - 0.034

CPU
---

The bench fits the model at its own corner. Its CPU seconds (``cpu_s`` and its parts) below come from one run at
each corner of ``signoff sim signoff/jelra.toml model`` on commit dba389e, before the lean fit, and one on commit
57ac67c, the lean fit, with the detector and pump extracted. The machine was shared with other runs, and a part
that did not change can differ by 10 % from run to run.

.. list-table::
   :header-rows: 1

   * - Part
     - tt, dba389e
     - tt, 57ac67c
     - ss, dba389e
     - ss, 57ac67c
     - ff, dba389e
     - ff, 57ac67c
   * - Tuning curves and fixed points (fit)
     - 116
     - 105
     - 84
     - 84
     - 144
     - 148
   * - Pump static run, feedback pulse and charge table near balance (fit)
     - 210
     - 110
     - 175
     - 93
     - 260
     - 131
   * - Filter AC runs (fit)
     - 1.2
     - 1.4
     - 2.0
     - 2.2
     - 1.3
     - 1.5
   * - Logic build (Verilator)
     - 7.1
     - 7.6
     - 10.3
     - 9.0
     - 8.1
     - 8.0
   * - Two cold starts, 21 µs each
     - 53
     - 52
     - 55
     - 63
     - 61
     - 56
   * - Noise budget
     - 66
     - 67
     - 67
     - 71
     - 92
     - 83
   * - Total
     - 453
     - 343
     - 394
     - 322
     - 565
     - 426

In the whole CI run of commit 04d445b the bench took 658, 530 and 708 s at tt, ss and ff on a busier machine. Of
the noise budget at tt, the two kicked oscillator runs take 49 s, the detector timing run 8 s, the frozen points
5 s and the pump's noise 4 s.

The same pair of runs at ss and ff gives the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, dba389e
     - ss, 57ac67c
     - ff, dba389e
     - ff, 57ac67c
   * - Static offset (ps)
     - 61.56
     - 61.72
     - 11.83
     - 11.85
   * - Icp (µA)
     - 84.53
     - 84.79
     - 135.39
     - 135.60
   * - Largest error of the pump fit over its own table (fC)
     - 0.057
     - 0.064
     - 0.041
     - 0.034
   * - Bandwidth, N = 30 and 31 (MHz)
     - 1.598, 1.674
     - 1.603, 1.679
     - 1.879, 1.990
     - 1.882, 1.993
   * - Phase margin, N = 30 and 31 (deg)
     - 59.72, 59.52
     - 59.71, 59.51
     - 59.40, 59.66
     - 59.41, 59.67
   * - Cold start to lock, N = 30 and 31 (µs)
     - 17.03, 16.53
     - 17.03, 16.54
     - 15.73, 15.80
     - 15.73, 15.80
   * - Integrated jitter, N = 30 (ps rms, estimate)
     - 0.601
     - 0.599
     - 1.521
     - 1.519

The loop bench and ``make lock`` fit the pump through the same ``fit``. The loop bench at tt on commit 57ac67c took
220 s for its fit (tunings of the lock bands and the lean pump fit) and 1386 s in all, and met every row it judges
there: lock, power 19.77 mW, model agreement 3.24 % and a settled error of −0.12 ps less the static offset of
26.56 ps.

An earlier fit took 435 to 461 s for the pump alone, because its charge table ran fourteen delays at three vctrl.
The table near balance at 0.9 V with the static sweeps for the other vctrl halved that, and the lean fit halves it
again. The noise budget takes its lock point from the bench's own sweep and no longer sweeps three codes of its own
(292 s at tt before).

Four cuts shorten the bench's runs. The pump table settles for 10 cycles in place of 20, and where it is extended
(at ss) only the added delays run again. The noise budget kicks the oscillator 10 times at a 2 ps step cap in place
of 20 times at 1 ps (``doc/noise.rst``). A cold start ends once the logic's lock flag has held for 3 µs, and 20.1 µs
after the release at the latest, in place of 21 µs. The table below compares the model bench in the whole CI run of
commit 4eba7cd, with eight cores busy, against one run at each corner of ``signoff sim signoff/jelra.toml model``:
tt on commit 1fc7958, and ss and ff on commit 2063b46, which differs from it only in the added delays' settling, and
tt runs no added delays. Every figure comes from the model with the detector and pump extracted and the other cells
schematic, and the jitter is an estimate.

The lean runs shared the machine with other sessions at a load of about twelve, so their CPU seconds are inflated
against the CI run's. The tuning curves, the logic build and the filter runs did not change, and the ratio of their
CPU to the CI run's gives that load. The time points do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, CI
     - tt, lean
     - ss, CI
     - ss, lean
     - ff, CI
     - ff, lean
   * - Bandwidth, N = 30 and 31 (MHz)
     - 1.4669, 1.6312
     - 1.4669, 1.6312
     - 1.3852, 1.4846
     - 1.3969, 1.4974
     - 1.7437, 1.8371
     - 1.7437, 1.8371
   * - Phase margin, N = 30 and 31 (deg)
     - 64.493, 65.072
     - 64.493, 65.072
     - 67.250, 67.400
     - 67.273, 67.412
     - 61.457, 61.852
     - 61.457, 61.852
   * - Cold start to lock, N = 30 and 31 (µs)
     - 15.8445, 16.3570
     - 15.8570, 16.3570
     - 16.9133, 16.9258
     - 16.9258, 16.9445
     - 16.3633, 15.9258
     - 16.3570, 15.9070
   * - Integrated jitter, N = 30 (ps rms, estimate)
     - 1.0957
     - 1.1104
     - 0.6694
     - 0.6609
     - 1.6214
     - 1.6476
   * - Icp (µA), static offset (ps)
     - 92.189, 138.603
     - 92.189, 138.604
     - 76.756, 189.405
     - 77.420, 189.196
     - 125.889, 98.964
     - 125.889, 98.963
   * - Time points of the pump's periodic runs
     - 40,585
     - 32,395
     - 89,987
     - 51,746
     - 41,148
     - 32,899
   * - Time points of the two cold starts
     - 2,050,459
     - 1,549,520
     - 2,044,692
     - 1,511,684
     - 2,044,801
     - 1,540,217
   * - Time points of the two kicked runs
     - 41,128
     - 12,294
     - 41,128
     - 12,294
     - 41,128
     - 12,294
   * - CPU of the tuning curves, unchanged (s)
     - 231
     - 345
     - 161
     - 241
     - 258
     - 348
   * - CPU of the pump fit (s)
     - 216
     - 288
     - 428
     - 358
     - 251
     - 264
   * - CPU of the cold starts (s)
     - 103
     - 113
     - 107
     - 89
     - 97
     - 100
   * - CPU of the noise budget (s)
     - 160
     - 106
     - 135
     - 92
     - 135
     - 122
   * - CPU of the bench, cpu_s (s)
     - 725
     - 875
     - 848
     - 802
     - 759
     - 855
   * - CPU of the unchanged parts against the CI run
     - 1.00
     - 1.49
     - 1.00
     - 1.48
     - 1.00
     - 1.34
   * - cpu_s divided by that ratio (s)
     - 725
     - 587
     - 848
     - 541
     - 759
     - 638

Against the CI run, the bench's CPU falls by 19 % at tt, 36 % at ss and 16 % at ff once the load is taken out. The
pump fit and the noise budget take most of the cut. The rows' figures move as follows. At tt and ff the bandwidth
and phase margin are unchanged, and at ss they rise by 0.85 % and 0.03° with Icp (above). The cold starts lock up
to three reference cycles (0.02 µs) from where they did. The jitter moves by +1.3 % at tt (1.0957 to 1.1104 ps),
−1.3 % at ss and +1.6 % at ff, almost all of it from the ten kicks. The planted fault ``model_filter_c1`` reads its
phase margin from the filter fit, which did not change, so it still fails ``phase_margin`` (31.6 to 42.0° at the
three corners in the CI run). The fault was not run again.

Planted fault
-------------

``tests/faults/model_filter_c1.patch`` draws the eight C1 units of ``jelra_lpf`` with half their side. The model
bench was run once at ss on a copy of commit 57ac67c with the patch applied. It fits C1 = 8.61 pF and gives a phase
margin of 34.69° (N = 30) and 35.12° (N = 31), far under 55°, and the row ``phase_margin`` fails. The bandwidth
rises to 1.77 and 1.83 MHz, and both cold starts still lock (16.34 and 17.06 µs). The run took 309 CPU seconds.

Limits of the model
-------------------

The tank equation holds the bank linear in the code. The four measured curves depart from it by up to 6 MHz at
tt, mostly at the ends of the window of codes 0 and 15, so a band's frequency at mid-tune can be off by about a
tenth of a band step. The model's band search is therefore checked against the fit itself, not against the
transistors.

The pump is fitted with three currents and the t_inv delay of UP. Between the measured delays it is piecewise
linear, while the transistors' charge curve is smooth. Icp is the local slope at the zero crossing, taken from
the two delays of the table, 15 ps apart, that bracket it. Near lock both switches are on for part of the cycle,
so this slope lies between Iup and Idn (103.8 µA at tt against 99.6 and 130.5 µA). The model's pump is right
near lock and over the delays of the table, and beyond them it follows the three fitted currents.

The oscillator starts at once on en, with no amplitude build-up, and vmid steps to its value on en with no bias
settling. The logic's own bias and start waits (5 µs) cover both.

The ``cycles`` node has no DC path, so every deck sets it with ``.ic``. It grows to about 10⁵ over a cold start,
far inside double precision.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first run of the bench at tt stopped with a missing trim code.
     - The pump bench's charge table carries Idn only for the codes it characterised, and the model's trim
       scaling needs all eight.
     - The fit takes Idn of every code from the pump's static run at the corner.
   * - A first fit gave Icp = 131 µA and a bandwidth of 2.41 MHz at N = 31 at tt, over the 2.4 MHz limit.
     - Icp was the slope of the 50 ps segment of the pump table that holds the zero crossing, which spans the
       bend of the charge curve near lock.
     - Icp and the static offset come from the pump bench's points 15 ps apart near lock (124.8 µA at tt).
   * - The filter fit failed at ss, missing the impedance by 31 %.
     - At 125 °C the idle pump leaks about 80 nS into vctrl, and above some 50 MHz its inner nodes load vctrl.
       The R1–C1 ‖ C2 form holds neither.
     - The fit kept to 100 kHz to 20 MHz, the band that sets the loop's margin and bandwidth.
   * - With the extracted pump, the filter fit at ff missed the impedance by 2.3 % up to 20 MHz
       (whole CI run of commit 0fffc39).
     - The drawn pump's wiring on ``out`` and its inner nodes adds a pole near 20 MHz that the R1–C1 ‖ C2
       form does not hold.
     - The fit kept to 100 kHz to 10 MHz. In the whole CI run of commit 72c1ad6 it still missed by 2.2 % at ss,
       where the idle pump at 125 °C adds 1.3 pF and a rising conductance on vctrl above some 5 MHz. The fit
       now keeps to 100 kHz to 5 MHz, more than twice the loop's bandwidth at every corner. Against the
       10 MHz band it moves R1 by 0.3 % at ff and less at tt (filter decks of that run's netlists).
   * - The model bench at tt stopped in the N = 31 cold start with a feedback edge 202 ps after its carrier
       crossing (model bench, commit 9c5a890).
     - The edge landed on its crossing plus the gate delays and was written 0.24 fs early by the VCD's 1 fs
       time unit, so the rebuilt edge took the carrier cycle before.
     - The rebuilt edge takes the crossing one VCD time unit later, and an edge counts as early only beyond
       that unit.
   * - A cold start at a 20 ps step throughout locked 0.4 µs late.
     - The digital feedback edge is late by up to one step, so the loop balanced it about 10 ps off the
       oscillator's phase.
     - The step follows hold: 10 ps while the loop tracks, 40 ps while the search counts edges.
