import math

import numpy as np
from scipy.signal import get_window

from jelra.measure.edges import positive, waveform, whole

MINIMUM_CYCLES = 8
POINTS_PER_CYCLE = 64


def ripple_amplitude(time, vctrl, fref, cycles=None):
    """Peak amplitude in volts of the vctrl component at fref, over the last whole reference cycles."""
    time, vctrl = waveform(time, vctrl, names=("time", "vctrl"))
    fref = positive("fref", fref)

    # whole cycles, allowing for rounding
    available = math.floor((time[-1] - time[0]) * fref * (1 + 1e-9))
    if available < MINIMUM_CYCLES:
        raise ValueError(f"the record holds {available} reference cycles, at least {MINIMUM_CYCLES} needed")
    if cycles is None:
        cycles = available
    cycles = whole("cycles", cycles, MINIMUM_CYCLES)
    if cycles > available:
        raise ValueError(f"{cycles} reference cycles asked for, the record holds {available}")

    start = max(time[-1] - cycles / fref, time[0])
    samples = np.count_nonzero(time >= start)
    if samples < POINTS_PER_CYCLE * cycles:
        raise ValueError(f"{samples} samples over {cycles} reference cycles, "
                         f"at least {POINTS_PER_CYCLE} a cycle needed")

    # uniform grid over the chosen cycles
    points = max(POINTS_PER_CYCLE, math.ceil(samples / cycles))
    grid = start + np.arange(cycles * points) / (points * fref)
    ripple = np.interp(grid, time, vctrl)
    ripple -= ripple.mean()

    # windowed spectrum
    window = get_window("hamming", ripple.size)
    spectrum = np.fft.rfft(ripple * window)
    return float(2 * np.abs(spectrum[cycles]) / window.sum())


def spur_dbc(amplitude, kvco_hz_per_volt, fref):
    """Narrow-band FM sideband at fref offset, relative to the carrier."""
    amplitude = positive("amplitude", amplitude)
    kvco_hz_per_volt = positive("kvco", kvco_hz_per_volt)
    fref = positive("fref", fref)
    return 20 * math.log10(kvco_hz_per_volt * amplitude / (2 * fref))


def reference_spur(time, vctrl, fref, kvco_hz_per_volt, cycles=None):
    """Reference spur in dBc and the vctrl ripple amplitude at fref in volts."""
    amplitude = ripple_amplitude(time, vctrl, fref, cycles)
    return spur_dbc(amplitude, kvco_hz_per_volt, fref), amplitude
