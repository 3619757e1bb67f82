import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import get_window

from jelra.measure.edges import positive, series, waveform, whole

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


def fundamental(time, values, fref, reference, cycles):
    """Complex Fourier coefficient c1 at fref over the last whole reference cycles, with the phase taken about the
    reference edges, so that values = mean + 2 Re(c1 exp(j w (t - t_ref))) + harmonics.

    The integral runs on the simulator's own time steps, because a pump current's pulses are far shorter than any
    uniform grid of a few hundred points a cycle would resolve.
    """
    time, values = waveform(time, values, names=("time", "values"))
    fref = positive("fref", fref)
    period = 1 / fref
    cycles = whole("cycles", cycles, 1)
    reference = series("reference edges", reference)

    # window of whole cycles at the end of the record
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0] - 1e-9 * period:
        raise ValueError(f"the record holds fewer than {cycles} reference cycles")
    start = max(start, time[0])
    samples = np.count_nonzero(time > start)
    if samples < POINTS_PER_CYCLE * cycles:
        raise ValueError(f"{samples} samples over {cycles} reference cycles, "
                         f"at least {POINTS_PER_CYCLE} a cycle needed")
    grid = np.concatenate(([start], time[time > start]))
    level = np.concatenate(([np.interp(start, time, values)], values[time > start]))

    # the mean is taken out first, because the trapezoid on uneven steps leaks a little of it into c1
    span = grid[-1] - grid[0]
    level = level - np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)) / span

    # phase of the reference edges
    omega = 2 * np.pi * fref
    rotor = np.mean(np.exp(1j * omega * (reference - start)))
    if abs(rotor) < 1 - 1e-3:
        raise ValueError("the reference edges are not one period apart")
    rotor /= abs(rotor)

    product = level * np.exp(-1j * omega * (grid - start))
    coefficient = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(grid)) / span
    return complex(coefficient * rotor)


def current_moment(time, current, fref, reference, cycles):
    """Signed first moment of a periodic current about the reference edge in C s, from the quadrature part of its
    fundamental: M = -Im(c1) / (w fref). It equals the integral of (t - t_ref) i(t) over a cycle to within
    (w tau)^2 / 6 of itself for pulses within tau of the edge."""
    coefficient = fundamental(time, current, fref, reference, cycles)
    return -coefficient.imag / (2 * np.pi * fref * fref)


def vctrl_moment(time, vctrl, fref, reference, cycles, admittance):
    """The same moment from the fundamental of vctrl and the admittance of the vctrl node at fref."""
    admittance = complex(admittance)
    if not (np.isfinite(admittance.real) and np.isfinite(admittance.imag)) or admittance == 0:
        raise ValueError(f"the admittance of vctrl reads {admittance}")
    coefficient = fundamental(time, vctrl, fref, reference, cycles)
    return -(admittance * coefficient).imag / (2 * np.pi * fref * fref)


@dataclass(frozen=True)
class Crossing:
    position: float
    code: int
    extrapolated: bool
    falling: bool
    ends: tuple


def moment_crossing(moments):
    """Where the moment changes sign over the trim codes given.

    Between two adjacent codes of opposite sign the position is interpolated on their line. A code whose moment is
    exactly zero is itself a crossing. More than one crossing fails, and so does a sign change between two codes
    with a code missing between them. Without a crossing the position is extrapolated on the line through the end
    code of the smaller moment and its neighbour, which must both be given, and it must then lie outside the codes.
    Codes away from the crossing may be missing.
    """
    if not moments:
        raise ValueError("no moment given")
    if not all(isinstance(code, (int, np.integer)) for code in moments):
        raise ValueError("a trim code is not an integer")
    codes = sorted(int(code) for code in moments)
    if len(codes) < 2:
        raise ValueError(f"the moments cover the codes {codes}, fewer than two")
    values = series("moments", [moments[code] for code in codes], 2)

    # crossings
    positions = []
    for index, value in enumerate(values):
        if value == 0:
            positions.append((float(codes[index]), index, index))
        elif index + 1 < values.size and value * values[index + 1] < 0:
            following = values[index + 1]
            step = codes[index + 1] - codes[index]
            positions.append((codes[index] + value * step / (value - following), index, index + 1))
    if len(positions) > 1:
        listed = ", ".join(f"{position:.2f}" for position, *_ in positions)
        raise ValueError(f"the moment changes sign {len(positions)} times, near codes {listed}")

    if positions:
        position, low, high = positions[0]
        if codes[high] - codes[low] > 1:
            raise ValueError(f"the moment changes sign between codes {codes[low]} and {codes[high]}, "
                             "with the codes between them missing")
        falling = bool(values[low] > values[high]) if low != high else _falls(values, low)
        return Crossing(position=position, code=_nearest(position, codes), extrapolated=False, falling=falling,
                        ends=(codes[low], codes[high]))

    # one sign throughout
    if abs(values[0]) < abs(values[-1]):
        inner, outer = 1, 0
    else:
        inner, outer = values.size - 2, values.size - 1
    if abs(codes[inner] - codes[outer]) != 1:
        raise ValueError(f"the moment keeps one sign, and the codes next to end code {codes[outer]} are missing")
    near, far = values[outer], values[inner]
    if near == far:
        raise ValueError("the moment is equal at the two end codes nearest its sign change")
    position = codes[outer] + near * (codes[inner] - codes[outer]) / (near - far)
    if codes[0] <= position <= codes[-1]:
        raise ValueError(f"the moment keeps one sign, but its end codes extrapolate to {position:.2f}, "
                         "inside the codes")
    low, high = sorted((inner, outer))
    return Crossing(position=float(position), code=_nearest(position, codes), extrapolated=True,
                    falling=bool(values[low] > values[high]), ends=(codes[low], codes[high]))


def _nearest(position, codes):
    return int(min(max(math.floor(position + 0.5), codes[0]), codes[-1]))


def _falls(values, index):
    """Whether the moment falls through a code where it is exactly zero, from its neighbours."""
    before = values[index - 1] if index > 0 else -values[index + 1]
    after = values[index + 1] if index + 1 < values.size else -values[index - 1]
    return bool(before > after)
