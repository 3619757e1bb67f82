import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class PhaseErrors:
    ref: np.ndarray
    error: np.ndarray
    count: np.ndarray


@dataclass(frozen=True)
class LockState:
    locked: bool
    spread: float
    offset: float
    bad_cycles: int


def series(name, values, minimum=1):
    """A one-dimensional array of finite floats with at least `minimum` entries."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as failure:
        raise ValueError(f"{name} is not a list of numbers") from failure
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} samples, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite samples")
    return array


def increasing(name, values, minimum=1):
    array = series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def waveform(time, values, minimum=2, names=("time", "voltage")):
    """A sampled waveform as two arrays of equal length, time increasing, repeated times merged."""
    time = series(names[0], time, minimum)
    values = series(names[1], values, minimum)
    if time.size != values.size:
        raise ValueError(f"{names[0]} has {time.size} samples and {names[1]} has {values.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{names[0]} is not increasing")

    # ngspice can write a breakpoint twice, so a repeated time keeps its last sample
    keep = np.append(np.diff(time) > 0, True)
    time, values = time[keep], values[keep]
    if time.size < minimum:
        raise ValueError(f"{names[0]} has {time.size} distinct samples, at least {minimum} needed")
    return time, values


def positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as failure:
        raise ValueError(f"{name} is not a number") from failure
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as failure:
        raise ValueError(f"{name} is not a number") from failure
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def whole(name, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise ValueError(f"{name} must be a whole number of at least {minimum}, got {value}")
    return int(value)


def crossings(time, voltage, level, rising=True):
    """Times at which the waveform crosses `level` in one direction, interpolated between samples."""
    time, voltage = waveform(time, voltage)
    level = finite("level", level)

    # a sample exactly at the level counts as high, so every crossing is found once
    high = voltage >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    before, after = voltage[index], voltage[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges, period):
    """Nearest feedback edge minus each reference edge, and feedback edges counted a reference cycle."""
    ref_edges = increasing("reference edges", ref_edges)
    fb_edges = increasing("feedback edges", fb_edges)
    period = positive("period", period)

    ref = ref_edges[ref_edges >= fb_edges[0]]
    if ref.size == 0:
        raise ValueError("no reference edge follows the first feedback edge")

    # nearest feedback edge on either side
    after = np.searchsorted(fb_edges, ref)
    later = fb_edges[np.minimum(after, fb_edges.size - 1)]
    earlier = fb_edges[np.maximum(after - 1, 0)]
    nearest = np.where(np.abs(later - ref) < np.abs(ref - earlier), later, earlier)

    # feedback edges in each window
    low = np.searchsorted(fb_edges, ref - period / 2, side="left")
    high = np.searchsorted(fb_edges, ref + period / 2, side="left")
    return PhaseErrors(ref=ref, error=nearest - ref, count=high - low)


def lock_state(ref_edges, fb_edges, period, cycles=32, spread=10e-12):
    """Locked when the last `cycles` reference cycles hold one feedback edge each and a small error spread."""
    cycles = whole("cycles", cycles)
    spread = positive("spread", spread)

    errors = phase_errors(ref_edges, fb_edges, period)
    if errors.ref.size < cycles:
        raise ValueError(f"{errors.ref.size} reference cycles with feedback, {cycles} needed")

    error = errors.error[-cycles:]
    count = errors.count[-cycles:]
    measured = float(error.max() - error.min())
    bad = int(np.count_nonzero(count != 1))
    return LockState(locked=bad == 0 and measured < spread, spread=measured,
                     offset=float(error.mean()), bad_cycles=bad)


def settling_time(ref, error, final, band):
    """Time after which the phase error stays within final +- band."""
    ref, error = waveform(ref, error, names=("reference edges", "phase error"))
    final = finite("final", final)
    band = positive("band", band)

    outside = np.flatnonzero(np.abs(error - final) > band)
    if outside.size == 0:
        return float(ref[0])
    last = outside[-1]
    if last == ref.size - 1:
        raise ValueError("the phase error does not settle within the record")

    # interpolate to the band edge
    bound = final + band if error[last] > final else final - band
    fraction = (bound - error[last]) / (error[last + 1] - error[last])
    return float(ref[last] + fraction * (ref[last + 1] - ref[last]))


def step_difference(t_a, error_a, t_b, error_b, step):
    """Largest difference of two phase-error trajectories over their common span, in percent of the step."""
    t_a, error_a = waveform(t_a, error_a, names=("first time", "first phase error"))
    t_b, error_b = waveform(t_b, error_b, names=("second time", "second phase error"))
    step = finite("step", step)
    if step == 0:
        raise ValueError("step must not be zero")

    start, stop = max(t_a[0], t_b[0]), min(t_a[-1], t_b[-1])
    if stop <= start:
        raise ValueError("the two trajectories do not overlap in time")

    # both are piecewise linear, so their largest difference lies on a sample of one or the other
    grid = np.union1d(t_a, t_b)
    grid = np.union1d(grid[(grid > start) & (grid < stop)], [start, stop])
    difference = np.interp(grid, t_a, error_a) - np.interp(grid, t_b, error_b)
    return float(100 * np.max(np.abs(difference)) / abs(step))


def clock_counts(fb_edges, clock_edges):
    """Clock edges after each feedback edge up to and including the next one."""
    fb_edges = increasing("feedback edges", fb_edges, 2)
    clock_edges = increasing("clock edges", clock_edges, 2)
    if clock_edges[0] >= fb_edges[0] or clock_edges[-1] < fb_edges[-1]:
        raise ValueError("the clock edges do not span the feedback edges")
    index = np.searchsorted(clock_edges, fb_edges, side="right")
    return np.diff(index)


def divides_by(counts, n):
    """True when every interval between feedback edges holds exactly n clock edges."""
    n = whole("n", n)
    counts = series("counts", counts)
    if np.any(counts != np.round(counts)):
        raise ValueError("counts must be whole numbers")
    return bool(np.all(counts == n))


def correction(late, early):
    """Filter voltage change of the run with the reference moved later, less that of the run moved earlier.

    A later reference leaves the feedback leading, so the pump must lower vctrl more than in the other run.
    Returns the difference and whether its sign corrects the error.
    """
    late = finite("late reference run", late)
    early = finite("early reference run", early)
    difference = late - early
    return difference, difference < 0


def step_index(error, step):
    """Index of the first sample that jumps by more than half the step in the step's direction."""
    error = series("phase error", error, 2)
    step = finite("step", step)
    if step == 0:
        raise ValueError("step must not be zero")
    jumps = np.flatnonzero(np.sign(step) * np.diff(error) > abs(step) / 2)
    if jumps.size == 0:
        raise ValueError("no step found in the phase error")
    return int(jumps[0] + 1)


def agreement_pct(t_a, error_a, t_b, error_b, step):
    """step_difference of two step responses from the sample where each takes the step, with their times counted
    from there. The lead-ins differ (the settling run acquires lock first, the model starts in lock), so only the
    response to the step is compared."""
    t_a, error_a = waveform(t_a, error_a, names=("first time", "first phase error"))
    t_b, error_b = waveform(t_b, error_b, names=("second time", "second phase error"))
    first_a, first_b = step_index(error_a, step), step_index(error_b, step)
    return step_difference(t_a[first_a:] - t_a[first_a], error_a[first_a:], t_b[first_b:] - t_b[first_b],
                           error_b[first_b:], step)
