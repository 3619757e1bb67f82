Waveform measurements
=====================

The loop and spur benches turn ngspice waveforms into figures with two Python modules, ``jelra.measure.edges`` and ``jelra.measure.spur``. Both take numpy arrays of time in seconds and voltage in volts. They never substitute a zero or a default for a result they cannot compute. A garbled input raises ``ValueError`` with a plain message instead, and the bench that called them fails.

Edges and phase error
---------------------

``crossings(time, voltage, level, rising=True)`` returns the times at which the waveform passes ``level`` in the given direction, interpolated linearly between the two samples on either side. A sample that lies exactly on the level counts as high, so a waveform that touches the level gives one rising and one falling crossing rather than two of either. A trace that never crosses returns an empty array, and the caller that needs edges then fails on it.

``phase_errors(ref_edges, fb_edges, period)`` pairs every reference edge at or after the first feedback edge with the feedback edge nearest to it. The error is the feedback time minus the reference time, so it is positive when the feedback lags. The ratioed pump holds the feedback behind the reference in lock, so a settled loop shows a positive offset. For each reference edge the function also counts the feedback edges in the window from half a period before the edge up to, but not including, half a period after it. A missing feedback edge gives a count of 0 and an extra one a count of 2.

.. list-table:: Result of ``phase_errors``
   :header-rows: 1

   * - Field
     - Content
   * - ``ref``
     - reference edges that were paired (s)
   * - ``error``
     - nearest feedback edge minus reference edge (s)
   * - ``count``
     - feedback edges in the reference cycle's window

The last reference edge is counted like the others, so the record must run at least half a period past it. A shorter record shows a count of 0 in the last cycle and reads as unlocked.

Lock criterion
--------------

``lock_state(ref_edges, fb_edges, period, cycles=32, spread=10e-12)`` applies the loop bench's criterion to the last ``cycles`` paired reference cycles. The loop is locked when every one of them holds exactly one feedback edge and the spread of the phase error over them, its maximum minus its minimum, is below ``spread``. Fewer paired cycles than ``cycles`` raise ``ValueError``.

.. list-table:: Result of ``lock_state``
   :header-rows: 1

   * - Field
     - Content
   * - ``locked``
     - true when both conditions hold
   * - ``spread``
     - maximum minus minimum phase error over the cycles (s)
   * - ``offset``
     - mean phase error over the cycles (s)
   * - ``bad_cycles``
     - cycles whose count is not 1

Settling and model agreement
----------------------------

``settling_time(ref, error, final, band)`` returns the time after which the phase error stays within ``final ± band``. It finds the last sample outside the band and interpolates linearly to the band edge between that sample and the next. A trajectory that is inside the band from the start returns its first time. One whose last sample is still outside has not settled and raises ``ValueError``.

``step_difference(t_a, error_a, t_b, error_b, step)`` compares two phase-error trajectories, such as the model and the transistor loop after the same phase step. Both are interpolated linearly onto the union of their sample times over the span they share, and the largest absolute difference is returned as a percentage of ``|step|``. Because both trajectories are piecewise linear, that grid gives the exact maximum. Trajectories that do not overlap in time raise ``ValueError``.

Reference spur
--------------

``ripple_amplitude(time, vctrl, fref, cycles=None)`` measures the component of the tuning voltage at the reference frequency. It takes the last whole number of reference cycles in the record, or the last ``cycles`` of them, and resamples vctrl onto a uniform grid over exactly that span. The grid has as many points a cycle as the record holds on average there, and at least 64. The mean is removed and a periodic Hamming window is applied before the FFT. The reference falls exactly on bin ``cycles``, and its peak amplitude in volts is twice the magnitude of that bin divided by the sum of the window, which corrects for the window's coherent gain of 0.54. Harmonics of the reference fall on other bins and do not leak into it.

``spur_dbc(amplitude, kvco_hz_per_volt, fref)`` converts the amplitude to the narrow-band FM sideband relative to the carrier,

.. math::

   \text{spur} = 20 \log_{10} \frac{K_{vco} A_1}{2 f_{ref}}

with Kvco in Hz/V. A ripple of 3.8 mV at 150 MHz/V and 160 MHz gives -55.0 dBc. ``reference_spur(time, vctrl, fref, kvco_hz_per_volt, cycles=None)`` does both steps and returns the spur in dBc and the amplitude in volts.

Refused inputs
--------------

.. list-table:: Conditions that raise ``ValueError``
   :header-rows: 1

   * - Input
     - Condition
   * - any sample array
     - NaN or infinite values, not one-dimensional, empty
   * - time or edge times
     - not strictly increasing
   * - time and values
     - unequal lengths, fewer than two samples
   * - period, band, fref, Kvco, amplitude
     - zero, negative or not finite
   * - ``phase_errors``
     - no reference edge at or after the first feedback edge
   * - ``lock_state``
     - fewer paired reference cycles than ``cycles``
   * - ``settling_time``
     - last sample outside the band
   * - ``ripple_amplitude``
     - fewer than 8 reference cycles, fewer than 64 samples a cycle, ``cycles`` larger than the record holds

The functions take arrays, not files. A waveform file that ngspice did not write is refused when it is read, by ``jelra.spice.read_wrdata``.

Tests
-----

``tests/test_edges.py`` and ``tests/test_spur.py`` run without ngspice on signals with known answers and take about 3 s. They recover a tone of 0.5, 3.8 and 20 mV at three phases within 1% in the presence of a second harmonic and seeded noise, from records of whole and fractional length and from irregular time steps. A second harmonic alone gives less than 0.1% of its amplitude at the reference. They also check the hand-computed spur above, the crossing times of a triangle and a sine in both directions, the sign of a lagging and a leading feedback edge, a missing and an extra feedback edge, a 15 ps deviation placed first and last in the lock window, settling from above and below, and the refusal of every condition in the table.
