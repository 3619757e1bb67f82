"""Pump characterisation: detector timing, static currents of every trim code, the divider's feedback pulse and the
net charge per cycle in periodic steady state."""


from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jelra import spice
from jelra.measure.edges import crossings

PERIOD = 1 / 160e6
START = 1e-9
EDGE = 50e-12
VMID, VLOW, VHIGH = 0.9, 0.35, 1.45
TRIM_STEP = 0.025
NOMINAL_CODE = 4
VMID_PROBE = 0.5e-6

# compliance sweeps as slow ramps of vctrl
SWEEP_LOW, SWEEP_HIGH = VLOW - 0.05, VHIGH + 0.05
SWEEP_RAMP = 1e-3
SWEEP_STEPS = 240

# feedback from the divider at N = 30, loaded by the detector
DIVIDER_N = 30
DIVIDER_STOP = 20e-9
# the divider's second and third pulses agree within 0.1 uV at every corner, so the pump bench stops after the
# third. With its pulses 0.9 ns later the third would not fit, and feedback_pulse rejects the start-up pulse.
SHAPE_STOP = 14e-9
DIVIDER_STEP = 4e-12
CLOCK_EDGE = 40e-12
SHAPE_TOLERANCE = 5e-3
SHAPE_LEAD = 0.2e-9
SHAPE_TAIL = 0.25e-9

# periodic steady state
SETTLE_CYCLES = 20
POINT_CYCLES = 4
CHANGE_CYCLES = 20
PSS_BOUND = 0.1e-15
# a 20 ps cap let the steered pump's net charge scatter by 0.12 fC from cycle to cycle at ff; at 10 ps it
# stays within 0.15 fC of a 5 ps run (doc/simulator_options.rst)
MAX_STEP = 10e-12
CHARGE_TOLERANCE = 1e-16
VCTRL_RAMP = 0.2e-9

# the reference source reaches vdd/2 half an edge after its start, and its 50 ohm and 100 fF add about 5 ps
REFERENCE_LAG = EDGE / 2 + 5e-12

DELAYS = (-100e-12, -50e-12, 0.0, 50e-12, 150e-12)
VCTRLS = (0.5, 0.9, 1.3)
# schematics of the steered pump balanced with the feedback 63, 103 and 149 ps late at ff, tt and ss, and after a
# change of the down mirror 55, 71 and 85 ps, which the lags from 30 to 165 ps cover 15 ps apart
LOCK_DELAYS = (30e-12, 45e-12, 60e-12, 75e-12, 90e-12, 105e-12, 120e-12, 135e-12, 150e-12, 165e-12)
LOCK_STEP = 15e-12
# the charge gain is fitted over the lags this close to the balance
GAIN_SPAN = 30e-12
LOCK_POINT_CYCLES = 3
# where the charge keeps one sign over the lock delays, the lag is stepped beyond them on the side of the crossing
WIDER_STEP = 50e-12
WIDER_POINTS = 6
# the aligned charge of cycle 15 lies within 0.005 fC of cycle 31's at ss, and within 0.001 fC at tt and ff
LOCK_SETTLE_CYCLES = 16
# the tail window starts this long after the later current has turned off, about four edges
TAIL_GUARD = 0.2e-9
REPORTED_CYCLES = (2, 3, 6, 12, LOCK_SETTLE_CYCLES - 1)
HOLD_DELAY = 1e-9
HOLD_CYCLES = 3

# two pump copies on one detector with aligned inputs, the currents' lags read on the last two cycles. On the
# first schematic of the steered pump the up current's start lag settled by about half its change each cycle. On the
# extracted pump the lags of the last two of six cycles differ by less than 0.1 ps at every corner.
SWITCH_CYCLES = 6
SWITCH_SETTLE = 0.5e-12
# the off level of a current is its mean over QUIET that ends QUIET_GAP before its logic edge crosses mid-supply
QUIET = 0.5e-9
QUIET_GAP = 0.1e-9

# dump tracking at the balance lag. The dump node follows a step of vctrl over tens of cycles (about 43 mV a
# cycle after 0.35 to 1.45 V on the first schematic of the steered pump, tt), so each vctrl runs alone from its
# own operating point, at the balance lag throughout. The switch-in errors of its twelfth cycle lie within 0.3 mV of
# those of the 24th, and the largest of them within 0.07 mV, at every corner of the extracted pump.
DUMP_VCTRLS = (VLOW, VMID, VHIGH)
DUMP_NODES = ("dump", "upout", "dnout")
DUMP_SETTLE_CYCLES = 8
DUMP_POINT_CYCLES = 4
DUMP_SETTLE = 1e-3

NAMES = ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(xcp.upb)", "i(vout)", "i(vcore)"]
DUMP_NAMES = NAMES + ["v(out)"] + [f"v(xcp.{node})" for node in DUMP_NODES]
SWITCH_NAMES = ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(xcpa.upb)", "i(vouta)", "i(voutb)"]


@dataclass
class PumpFit:
    t_pfd: float
    t_inv: float
    iup: float
    idn: dict
    delays: np.ndarray
    vctrls: np.ndarray
    charge: dict
    offset: float
    vmid_ohm: float
    cpu_s: float
    pss_step: float = float("nan")


def edges(time, signal, level):
    """Interpolated rising and falling crossings of level."""
    return crossings(time, signal, level), crossings(time, signal, level, rising=False)


def pulse(time, signal, level, after):
    """Rise and fall times of the first high pulse that starts after a given time."""
    rising, falling = edges(time, signal, level)
    rising = rising[rising > after]
    if rising.size == 0:
        raise ValueError(f"no pulse starts after {after:.3e} s")
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise ValueError(f"the pulse at {rising[0]:.3e} s never ends")
    return rising[0], falling[0]


def overlap(time, up, down, level, after):
    """Width of the interval in which the first UP and DN pulses after a given time are both high."""
    up_rise, up_fall = pulse(time, up, level, after)
    down_rise, down_fall = pulse(time, down, level, after)
    width = min(up_fall, down_fall) - max(up_rise, down_rise)
    if width <= 0:
        raise ValueError("the UP and DN pulses do not overlap")
    return width


def inverter_delay(time, driver, gate, level, after):
    """Mean of the two propagation delays of an inverting stage, from its input pulse to its output."""
    rise, fall = pulse(time, driver, level, after)
    gate_fall, gate_rise = edges(time, gate, level)[::-1]
    gate_fall = gate_fall[gate_fall > rise]
    gate_rise = gate_rise[gate_rise > fall]
    if gate_fall.size == 0 or gate_rise.size == 0:
        raise ValueError("the stage output does not answer its input pulse")
    delays = np.array([gate_fall[0] - rise, gate_rise[0] - fall])
    if np.any(delays > fall - rise):
        raise ValueError("the stage output does not follow its input pulse")
    return float(delays.mean())


def tail_charge(time, current, up, down, ref, level, lags, after, guard=TAIL_GUARD):
    """Charge into out from guard after the pulse pair ends to the next reference edge, in the first cycle whose
    reference edge comes after `after`. Each current ends its own lag after its logic pulse, lags = (up, down), as
    switch_lags reads them at the reset edge."""
    try:
        up_lag, down_lag = (float(lag) for lag in lags)
    except (TypeError, ValueError) as failure:
        raise ValueError("the lags must be a pair of numbers, up then down") from failure
    if not (np.isfinite(up_lag) and np.isfinite(down_lag)):
        raise ValueError("a current's lag is not finite")
    ref_edges = crossings(time, ref, level)
    ref_edges = ref_edges[ref_edges > after]
    if ref_edges.size < 2:
        raise ValueError(f"no whole reference cycle after {after:.3e} s")
    start, following = ref_edges[:2]
    _, up_fall = pulse(time, up, level, start - PERIOD / 4)
    _, down_fall = pulse(time, down, level, start - PERIOD / 4)
    if not (start < up_fall < following and start < down_fall < following):
        raise ValueError(f"the pulse pair of the cycle at {start:.3e} s does not end inside it")
    end = max(up_fall + up_lag, down_fall + down_lag) + guard
    if end >= following:
        raise ValueError(f"the pulse pair of the cycle at {start:.3e} s ends within {guard:.1e} s of the next edge")
    return charge(time, current, end, following), following - end


def half_current_lags(time, current, logic, level, full, after, quiet=QUIET, gap=QUIET_GAP):
    """Lags of the instants at which a switched current has moved half-way, behind the rising and falling crossings
    of level by its logic pulse, on the first pulse after `after`. The current moves between its mean over `quiet`
    before the pulse and `full`, its static value, both signed so that `full` is positive."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 3:
        raise ValueError("time and current must be one-dimensional and of equal length")
    if not (np.isfinite(full) and full > 0):
        raise ValueError(f"the full current must be positive, got {full:.3e} A")
    rise, fall = pulse(time, logic, level, after)
    if fall - rise <= gap:
        raise ValueError(f"the logic pulse at {rise:.3e} s is too short to time its current")
    off = charge(time, current, rise - gap - quiet, rise - gap) / quiet
    if full - off < full / 2:
        raise ValueError(f"the current moves from {off:.3e} to {full:.3e} A, less than half of its value")
    half = (off + full) / 2

    # the current must be on before its logic pulse starts to fall
    start = crossings(time, current, half)
    start = start[start > rise - gap]
    if start.size == 0 or start[0] >= fall - gap:
        raise ValueError(f"the current does not reach half-way during the logic pulse at {rise:.3e} s")
    if np.interp(fall - gap, time, current) < half:
        raise ValueError(f"the current is not on as the logic pulse at {rise:.3e} s ends")
    stop = crossings(time, current, half, rising=False)
    stop = stop[stop > fall - gap]
    if stop.size == 0 or stop[0] - fall > fall - rise:
        raise ValueError(f"the current does not fall half-way after the logic pulse at {rise:.3e} s")
    return float(start[0] - rise), float(stop[0] - fall)


def switch_lags(time, up_current, down_current, up, down, level, full, after):
    """The half-way lags of UP's and DN's currents behind their own logic edges on the first pulse pair after
    `after`, and t_inv at the start edge, at the reset edge and their mean. full = (Iup, Idn) is static.

    t_inv is the time from DN's half-way instant to UP's at each edge, so the detector's own skew between its
    outputs counts in it, as it counts in the ripple's first moment."""
    up_rise, up_fall = pulse(time, up, level, after)
    down_rise, down_fall = pulse(time, down, level, after)
    if abs(up_rise - down_rise) > QUIET:
        raise ValueError(f"UP and DN rise {abs(up_rise - down_rise) * 1e12:.0f} ps apart, not on the same edge")
    up_lags = half_current_lags(time, up_current, up, level, full[0], after)
    down_lags = half_current_lags(time, down_current, down, level, full[1], after)
    start = (up_rise + up_lags[0]) - (down_rise + down_lags[0])
    reset = (up_fall + up_lags[1]) - (down_fall + down_lags[1])
    return {"up": up_lags, "down": down_lags, "t_inv_start": start, "t_inv_reset": reset,
            "t_inv": (start + reset) / 2}


def charge(time, current, start, stop):
    """Charge delivered between two times."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 3:
        raise ValueError("time and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("time or current holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:.3e} to {stop:.3e} s is not inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def cycle_charges(time, current, first, count, start=START, period=PERIOD):
    """Charge of each reference cycle from `first`, each window centred on its reference edge."""
    if first < 1 or count < 1:
        raise ValueError("cycles are counted from 1, and at least one is needed")
    return np.array([charge(time, current, start + (cycle - 0.5) * period, start + (cycle + 0.5) * period)
                     for cycle in range(first, first + count)])


def pss_step(charges):
    """Change of the net charge between the last two cycles of a point."""
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size < 2:
        raise ValueError("at least two cycles are needed to judge periodic steady state")
    if not np.all(np.isfinite(charges)):
        raise ValueError("a cycle charge is not finite")
    return float(abs(charges[-1] - charges[-2]))


def settling_residual(charges, span=4):
    """Charge still to come at the end of a settling record, from the geometric decay of its last changes over
    `span` cycles; the last change itself when the record shows no decay."""
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size < 2 * span + 1 or span < 1:
        raise ValueError(f"at least {2 * span + 1} cycles are needed")
    if not np.all(np.isfinite(charges)):
        raise ValueError("a cycle charge is not finite")
    earlier = charges[-1 - span] - charges[-1 - 2 * span]
    later = charges[-1] - charges[-1 - span]
    ratio = later / earlier if earlier else 0.0
    if 0 < ratio < 1:
        return float(later * ratio / (1 - ratio))
    return float(later)


def delays_and_charges(delays, charges):
    """Both as float arrays, one-dimensional, finite, of equal length, two or more."""
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.ndim != 1 or delays.shape != charges.shape or delays.size < 2:
        raise ValueError("delays and charges must be one-dimensional, of equal length, two or more")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))):
        raise ValueError("a delay or a charge is not finite")
    return delays, charges


def zero_crossing(delays, charges):
    """Delay at which the net charge per cycle crosses zero, interpolated between the bracketing runs."""
    delays, charges = delays_and_charges(delays, charges)
    if np.any(np.diff(delays) <= 0):
        raise ValueError("delays must increase")
    change = np.nonzero(np.sign(charges[:-1]) != np.sign(charges[1:]))[0]
    if change.size != 1:
        raise ValueError(f"the charge changes sign {change.size} times over the delays run")
    k = change[0]
    if charges[k + 1] < charges[k]:
        raise ValueError("the charge falls as the feedback lags more")
    return float(delays[k] - charges[k] * (delays[k + 1] - delays[k]) / (charges[k + 1] - charges[k]))


def wider_delays(delays, charges, step=WIDER_STEP, points=WIDER_POINTS):
    """Delays beyond those run, on the side where the charge must cross zero, when every charge has one sign.

    The charge rises as the feedback lags more, so charges all above zero put the crossing before the first delay
    and charges all below zero after the last. An empty list means the delays run already hold a sign change.
    """
    delays, charges = delays_and_charges(delays, charges)
    if np.all(charges > 0):
        return [float(delays.min() - step * k) for k in range(points, 0, -1)]
    if np.all(charges < 0):
        return [float(delays.max() + step * k) for k in range(1, points + 1)]
    return []


def finer_delays(delays, charges, step=LOCK_STEP):
    """Delays `step` apart inside the segment whose ends bracket the zero crossing, where that segment is wider
    than `step`; an empty list where it is not, or where no segment brackets it."""
    delays, charges = delays_and_charges(delays, charges)
    if np.any(np.diff(delays) <= 0):
        raise ValueError("delays must increase")
    if not step > 0:
        raise ValueError("the step must be positive")
    change = np.nonzero(np.sign(charges[:-1]) != np.sign(charges[1:]))[0]
    if change.size != 1:
        return []
    low, high = delays[change[0]], delays[change[0] + 1]
    count = int(np.ceil((high - low) / step - 1e-6))
    return [float(low + (high - low) * k / count) for k in range(1, count)]


def local_gain(delays, charges, at, span=GAIN_SPAN):
    """Least-squares slope of the net charge against delay over the runs within span of a given delay, three or
    more. A single segment 15 ps long carries the cycles' scatter of a few hundredths of a femtocoulomb, about 5 %
    of the slope."""
    delays, charges = delays_and_charges(delays, charges)
    if not (np.isfinite(at) and span > 0):
        raise ValueError("the delay and the span must be finite, the span positive")
    near = np.abs(delays - at) <= span
    if np.count_nonzero(near) < 3:
        raise ValueError(f"fewer than three runs lie within {span * 1e12:.0f} ps of {at * 1e12:.1f} ps")
    if np.ptp(delays[near]) == 0:
        raise ValueError("the runs near the balance share one delay")
    return float(np.polyfit(delays[near], charges[near], 1)[0])


def charge_gain_error_pct(gain, iup):
    """Charge gain against the up current, in percent of the up current."""
    if not (np.isfinite(gain) and np.isfinite(iup) and iup > 0):
        raise ValueError("the charge gain must be finite and the up current positive")
    return float(100 * (gain - iup) / iup)


def switch_in_errors(time, dump, out, upout, dnout, level, edge, period=PERIOD):
    """V(dump) - V(out) where upout falls and where dnout rises through level, in the reference cycle centred on
    `edge`: the instants at which UP's and DN's currents are switched into out."""
    time, dump = np.asarray(time, dtype=float), np.asarray(dump, dtype=float)
    out, upout, dnout = (np.asarray(values, dtype=float) for values in (out, upout, dnout))
    if time.ndim != 1 or time.size < 3 or any(values.shape != time.shape for values in (dump, out, upout, dnout)):
        raise ValueError("time, dump, out, upout and dnout must be one-dimensional and of equal length")
    if not all(np.all(np.isfinite(values)) for values in (time, dump, out)):
        raise ValueError("time, dump or out holds a value that is not finite")
    if not time[0] <= edge - period / 2 < edge + period / 2 <= time[-1]:
        raise ValueError(f"the cycle at {edge:.3e} s is not inside the run")
    errors = []
    for name, gate, rising in (("upout", upout, False), ("dnout", dnout, True)):
        found = crossings(time, gate, level, rising=rising)
        found = found[np.abs(found - edge) < period / 2]
        if found.size != 1:
            raise ValueError(f"{name} switches in {found.size} times in the cycle at {edge:.3e} s, not once")
        errors.append(float(np.interp(found[0], time, dump - out)))
    return tuple(errors)


def dump_tracking(data, spans, level, start=START, period=PERIOD):
    """Switch-in errors (up, down) on the last cycle of each point of a periodic run, and their largest change
    from the cycle before."""
    columns = [data[name] for name in ("time", "v(xcp.dump)", "v(out)", "v(xcp.upout)", "v(xcp.dnout)")]
    last, change = [], 0.0
    for first, cycles in spans:
        if cycles < 2:
            raise ValueError("a point needs two cycles to judge its dump error")
        edge = start + (first + cycles - 1) * period
        errors = switch_in_errors(*columns, level, edge, period)
        before = switch_in_errors(*columns, level, edge - period, period)
        change = max(change, *(abs(now - then) for now, then in zip(errors, before)))
        last.append(errors)
    return np.array(last), change


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no values, or a value that is not finite")
    return float(values[np.argmax(np.abs(values))])


def cell_nodes(text, cell):
    """Lower-case names on the .subckt line and element lines of one subcircuit, parameters left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    nodes, inside = set(), False
    for line in lines:
        tokens = line.split(";")[0].split("$")[0].lower().split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == cell.lower():
            inside = True
            nodes.update(token for token in tokens[2:] if "=" not in token)
        elif inside and tokens[0] == ".ends":
            return nodes
        elif inside and not tokens[0].startswith("."):
            nodes.update(token for token in tokens[1:] if "=" not in token)
    raise ValueError(f"the netlist holds no whole subcircuit {cell}")


def missing_nodes(text, cell, names):
    """The names that no element line of a subcircuit connects."""
    nodes = cell_nodes(text, cell)
    return [name for name in names if name.lower() not in nodes]


def source_resistance(currents, voltages):
    """Resistance seen into a node from the voltage change under injected currents (a least-squares slope)."""
    currents = np.asarray(currents, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if currents.ndim != 1 or currents.shape != voltages.shape or currents.size < 2:
        raise ValueError("currents and voltages must be one-dimensional, of equal length, two or more")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(voltages))):
        raise ValueError("a current or a voltage is not finite")
    if np.ptp(currents) == 0:
        raise ValueError("the injected currents must differ")
    slope = float(np.polyfit(currents, voltages, 1)[0])
    if slope <= 0:
        raise ValueError("the node voltage does not rise with the current pushed into it")
    return slope


def simplify(time, values, tolerance):
    """Fewest samples whose straight-line joins stay within tolerance of the waveform, ends kept."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be one-dimensional and of equal length")
    keep = [0]
    index = 0
    while index < time.size - 1:
        end = index + 1
        while end + 1 < time.size:
            span = slice(index, end + 2)
            line = np.interp(time[span], time[[index, end + 1]], values[[index, end + 1]])
            if np.max(np.abs(line - values[span])) > tolerance:
                break
            end += 1
        keep.append(end)
        index = end
    return time[keep], values[keep]


def feedback_pulse(time, voltage, vdd, period, lead=SHAPE_LEAD, tail=SHAPE_TAIL, tolerance=SHAPE_TOLERANCE):
    """Shape of the last steady feedback pulse, its times counted from the mid-supply rising crossing."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 3:
        raise ValueError("time and voltage must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("time or voltage holds a value that is not finite")
    rising, falling = edges(time, voltage, vdd / 2)
    rising = rising[rising + period / 4 < time[-1]]
    if rising.size < 2:
        raise ValueError("fewer than two whole feedback pulses")
    spacing = rising[-1] - rising[-2]
    if abs(spacing - period) > 0.01 * period:
        raise ValueError(f"feedback pulses {spacing:.4e} s apart, not one reference period")
    widths = [falling[falling > edge][0] - edge for edge in rising[-2:] if np.any(falling > edge)]
    if len(widths) < 2:
        raise ValueError("a feedback pulse never ends")
    if abs(widths[1] - widths[0]) > 2e-12:
        raise ValueError("the feedback pulse width is still changing")
    if widths[1] > period / 2:
        raise ValueError("the feedback is high longer than it is low, not a pulse")
    inside = (time >= rising[-1] - lead) & (time <= rising[-1] + widths[1] + tail)
    offsets, values = time[inside] - rising[-1], voltage[inside]
    if offsets.size < 3 or offsets[0] > -0.9 * lead or offsets[-1] < widths[1] + 0.9 * tail:
        raise ValueError("the record does not hold the whole feedback pulse")
    if max(values[0], values[-1]) > 0.1 * vdd:
        raise ValueError("the feedback is not low around its pulse")
    return simplify(offsets, values, tolerance)


def pulse_width(shape, vdd):
    """Width at mid-supply of a pulse shape whose times start at its rising crossing."""
    offsets, values = shape
    falling = crossings(offsets, values, vdd / 2, rising=False)
    if falling.size != 1:
        raise ValueError(f"the pulse shape falls through mid-supply {falling.size} times")
    return float(falling[0])


def edge_times(shape, vdd):
    """10-90% rise and 90-10% fall times of a single pulse shape."""
    offsets, values = shape
    times = []
    for rising, first, last in ((True, 0.1, 0.9), (False, 0.9, 0.1)):
        start = crossings(offsets, values, first * vdd, rising=rising)
        stop = crossings(offsets, values, last * vdd, rising=rising)
        if start.size != 1 or stop.size != 1 or stop[0] <= start[0]:
            raise ValueError("the pulse shape has no single clean edge")
        times.append(float(stop[0] - start[0]))
    return tuple(times)


def ratio_target(t_inv, t_pfd):
    if t_inv <= 0 or t_pfd <= 0:
        raise ValueError("t_inv and t_pfd must be positive")
    return 1 + 2 * t_inv / t_pfd


def ratio_error_steps(ratio, target, step=TRIM_STEP):
    """Distance of the measured ratio from its target, in trim steps of the measured down current."""
    if ratio <= 0 or target <= 0:
        raise ValueError("ratios must be positive")
    return (ratio - target) / (step * ratio)


def best_trim(ratios, target, step=TRIM_STEP):
    """Trim code whose ratio lies nearest the target, and its error in trim steps."""
    if not ratios:
        raise ValueError("no trim codes measured")
    errors = {code: ratio_error_steps(ratio, target, step) for code, ratio in ratios.items()}
    if any(not np.isfinite(error) for error in errors.values()):
        raise ValueError("a trim ratio is not a number")
    code = min(errors, key=lambda key: abs(errors[key]))
    return code, errors[code]


def spread_pct(voltage, current, low=VLOW, high=VHIGH, nominal=VMID):
    """Change of a current over a voltage window, in percent of its value at the nominal voltage."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 3:
        raise ValueError("voltage and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("voltage or current holds a value that is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("voltage must increase")
    if voltage[0] > low or voltage[-1] < high:
        raise ValueError(f"the sweep does not cover {low} to {high} V")
    inside = (voltage >= low) & (voltage <= high)
    grid = np.concatenate(([low], voltage[inside], [high]))
    values = np.interp(grid, voltage, current)
    reference = abs(np.interp(nominal, voltage, current))
    if reference == 0:
        raise ValueError("the current is zero at the nominal voltage")
    return float(100 * (values.max() - values.min()) / reference)


# decks

def bias_lines(corner, copies=("",)):
    """Pump reference from jelra_bias, one cell for each copy suffix; the other bias outputs sink from vdd."""
    lines = [f"vdd vdd 0 {corner.vdd}\n"]
    for copy in copies:
        lines.append(f"xbias{copy} vdd 0 vdd ib{copy} ibvco{copy} ibbuf{copy} ibcml{copy} vmid{copy} jelra_bias\n"
                     f"vvco{copy} ibvco{copy} vdd 0\nvbuf{copy} ibbuf{copy} vdd 0\nvcml{copy} ibcml{copy} vdd 0\n")
    return "".join(lines)


def code_lines(code, high):
    return [f"alter vtrim{bit} dc={high if code >> bit & 1 else 0}" for bit in range(3)]


def pump_pair(vmid=("vmida", "vmidb"), vctrl=VMID):
    """Two pumps on one detector. Copy A takes UP with its dn pin low and copy B takes DN with its up pin low, each
    on its own source at out, so i(vouta) is the up current alone and -i(voutb) the down current alone."""
    return (f"vouta outa 0 {vctrl}\nvoutb outb 0 {vctrl}\n"
            f"xcpa core 0 iba up 0 0 {vmid[0]} trim0 trim1 trim2 outa jelra_cp\n"
            f"xcpb core 0 ibb 0 dn 0 {vmid[1]} trim0 trim1 trim2 outb jelra_cp\n")



def static_deck(corner, sweeps=True, points=()):
    # the operating points take vout's dc value and the sweeps its ramp
    ramp = f" pwl(0 {SWEEP_LOW:.2f} {SWEEP_RAMP:.3e} {SWEEP_HIGH:.2f})"
    lines = [corner.preamble(), bias_lines(corner),
             "vup up 0 0\nvdn dn 0 0\nvhold hold 0 0\n",
             "vtrim0 trim0 0 0\nvtrim1 trim1 0 0\nvtrim2 trim2 0 0\n",
             f"vout out 0 {VMID}{ramp if sweeps else ''}\nivmid 0 vmid 0\n",
             f"vcore core 0 {corner.vdd}\n",
             "xcp core 0 ib up dn hold vmid trim0 trim1 trim2 out jelra_cp\n",
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"]
    high = corner.vdd

    # vmid source resistance from two small injected currents
    control = [f"alter ivmid dc={-VMID_PROBE}", "op", "let vmid_low = v(vmid)", "print vmid_low",
               f"alter ivmid dc={VMID_PROBE}", "op", "let vmid_high = v(vmid)", "print vmid_high",
               "alter ivmid dc=0"]

    # pump supply with the detector idle, at the nominal code
    control += code_lines(NOMINAL_CODE, high) + ["op", "let cp_idle = -i(vcore)", "print cp_idle"]

    control += [f"alter vup dc={high}", "op", "let iup = i(vout)", "print iup"]
    control += ["alter vup dc=0", f"alter vdn dc={high}"]
    for code in range(8):
        control += code_lines(code, high) + ["op", f"let idn_code{code} = -i(vout)", f"print idn_code{code}"]
    control += code_lines(NOMINAL_CODE, high)

    # nominal code at single output voltages
    for vctrl in points:
        control += [f"alter vout dc={vctrl}", "op", f"let idn_at_{millivolts(vctrl)} = -i(vout)",
                    f"print idn_at_{millivolts(vctrl)}"]
    if points:
        control += ["alter vdn dc=0", f"alter vup dc={high}"]
    for vctrl in points:
        control += [f"alter vout dc={vctrl}", "op", f"let iup_at_{millivolts(vctrl)} = i(vout)",
                    f"print iup_at_{millivolts(vctrl)}"]
    if points:
        control += ["alter vup dc=0", f"alter vdn dc={high}", f"alter vout dc={VMID}"]

    # a .dc point of this deck never converges from its neighbour, because the bias cell's servo amplifier
    # sends Newton astray, and each point then falls back to gmin stepping. A ramp slow enough that the
    # current charging vout's capacitance stays below 1 nA gives the same currents at a few percent of the cost.
    if sweeps:
        sweep = f"tran {SWEEP_RAMP / SWEEP_STEPS:.3e} {SWEEP_RAMP:.3e} 0 {SWEEP_RAMP / SWEEP_STEPS:.3e}"
        control += [sweep, "let vsweep = v(out)", "let idn = -i(vout)", "wrdata sweep_dn.dat vsweep idn",
                    "alter vdn dc=0", f"alter vup dc={high}",
                    sweep, "let vsweep = v(out)", "let iup = i(vout)", "wrdata sweep_up.dat vsweep iup"]
    lines.append("\n".join(control) + "\n.endc\n")
    return "".join(lines)


def millivolts(vctrl):
    value = round(vctrl * 1000)
    if value < 0 or abs(vctrl * 1000 - value) > 1e-6:
        raise ValueError(f"{vctrl} V is not a whole number of millivolts at or above zero")
    return value


def static(corner, folder, sweeps=True, points=()):
    """Operating points of the pump: vmid's source resistance, the pump's supply power with both inputs low,
    Iup and Idn of every code at vmid, and where asked the sweeps of Iup and Idn over the output voltage
    (sweep_up.dat, sweep_dn.dat) or their values at single output voltages (iup_at and idn_at, keyed by volts)."""
    text, cpu = spice.run(static_deck(corner, sweeps, points), folder, "static")
    names = ["vmid_low", "vmid_high", "cp_idle", "iup"] + [f"idn_code{code}" for code in range(8)]
    values = spice.measures(text, names)
    if points:
        for side in ("iup", "idn"):
            found = spice.measures(text, [f"{side}_at_{millivolts(vctrl)}" for vctrl in points])
            values[f"{side}_at"] = {float(vctrl): found[f"{side}_at_{millivolts(vctrl)}"] for vctrl in points}
    values["vmid_ohm"] = source_resistance([-VMID_PROBE, VMID_PROBE], [values["vmid_low"], values["vmid_high"]])
    if not values["cp_idle"] > 0:
        raise ValueError(f"the idle pump draws {values['cp_idle']:.3e} A from its supply")
    values["cp_power"] = corner.vdd * values["cp_idle"]
    values["cpu"] = cpu
    return values


def divider_deck(corner, stop=DIVIDER_STOP):
    """The divider at N = 30 from a 4.8 GHz clock, its fb loaded by a detector."""
    vdd = corner.vdd
    cycle = PERIOD / DIVIDER_N
    return "".join([
        corner.preamble("jelra_divider.spice"),
        f"vdd vdd 0 {vdd}\n",
        f"vclock clockraw 0 pulse(0 {vdd} 0 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {cycle / 2 - CLOCK_EDGE:.6e} {cycle:.6e})\n",
        "rclock clockraw clock 50\n",
        "xdiv vdd 0 clock 0 vdd vdd vdd fb fbclk jelra_divider\n",
        "cfbclk fbclk 0 5f\n",
        reference_source(vdd),
        "xpfd vdd 0 ref fb refo up dn wide jelra_pfd\n",
        f".ic {spice.detector_idle(vdd)}\n",
        ".options method=trap\n",
        f".tran 1p {stop:.4e} 0 {DIVIDER_STEP:.3e}\n",
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata divider.dat v(fb)\n.endc\n"])


def feedback_shape(corner, folder, stop=DIVIDER_STOP):
    _, cpu = spice.run(divider_deck(corner, stop), folder, "divider")
    data = spice.read_wrdata(folder / "divider.dat", ["time", "v(fb)"])
    return feedback_pulse(data["time"], data["v(fb)"], corner.vdd, PERIOD), cpu


def reference_source(vdd):
    return (f"vref refraw 0 pulse(0 {vdd} {START:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})\n"
            "rref refraw ref 50\ncref ref 0 100f\n")


def feedback_source(shape, delays):
    """The divider's pulse once a reference cycle, each cycle at its own delay, through 50 ohm."""
    offsets, values = shape
    points = [(0.0, values[0])]
    for cycle, delay in enumerate(delays):
        centre = START + cycle * PERIOD + REFERENCE_LAG + delay
        points += [(centre + offset, value) for offset, value in zip(offsets, values)]
    if points[1][0] <= 0:
        raise ValueError("the first feedback pulse starts before the run")
    text = " ".join(f"{time:.7e} {value:.5f}" for time, value in points)
    return f"vfb fbraw 0 pwl({text})\nrfb fbraw fb 50\n"


def vctrl_source(levels):
    """vctrl held by a source, stepped between cycles where the pump is quiet."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            boundary = START + (cycle - 0.5) * PERIOD
            points += [(boundary, levels[cycle - 1]), (boundary + VCTRL_RAMP, levels[cycle])]
    if len(points) == 1:
        return f"vout out 0 {levels[0]}\n"
    text = " ".join(f"{time:.7e} {value:.4f}" for time, value in points)
    return f"vout out 0 pwl({text})\n"


def schedule(points, settle=SETTLE_CYCLES, each=POINT_CYCLES, change=CHANGE_CYCLES):
    """Delay and vctrl for every cycle. The first point settles from the operating point, a point at a new
    vctrl gets longer than one at a new delay, because the vctrl step kicks the mirror gates."""
    delays, levels, spans = [], [], []
    for index, (vctrl, delay) in enumerate(points):
        if index == 0:
            cycles = settle
        else:
            cycles = change if vctrl != points[index - 1][0] else each
        spans.append((len(delays), cycles))
        delays += [delay] * cycles
        levels += [vctrl] * cycles
    return delays, levels, spans


def switching_deck(corner, shape, cycles=SWITCH_CYCLES):
    """The detector on aligned inputs driving the pump pair at code 4, each copy on its own bias cell."""
    vdd = corner.vdd
    stop = START + (cycles - 0.5) * PERIOD
    trims = "".join(f"vtrim{bit} trim{bit} 0 {vdd if NOMINAL_CODE >> bit & 1 else 0}\n" for bit in range(3))
    return "".join([
        corner.preamble(), bias_lines(corner, ("a", "b")),
        f".options method=trap chgtol={CHARGE_TOLERANCE:.0e} {spice.PUMP_SOLVER}\n",
        reference_source(vdd), feedback_source(shape, [0.0] * cycles), trims,
        f"vcore core 0 {vdd}\n",
        "xpfd core 0 ref fb refo up dn wide jelra_pfd\n",
        f".ic {spice.detector_idle(vdd)}\n",
        pump_pair(),
        "xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n",
        "xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n",
        f".tran 1p {stop:.6e} 0 {MAX_STEP:.3e}\n",
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nrun\n",
        f"wrdata switching.dat {' '.join(SWITCH_NAMES[1:])}\n.endc\n"])


def periodic_deck(corner, shape, delays, levels, codes, names=NAMES):
    """One transient a trim code over the whole schedule, vmid from the bias cell as in the loop."""
    vdd = corner.vdd
    stop = START + (len(delays) - 0.5) * PERIOD + 0.1e-9
    lines = [corner.preamble(), bias_lines(corner), f".options method=trap chgtol={CHARGE_TOLERANCE:.0e} {spice.PUMP_SOLVER}\n",
             reference_source(vdd), feedback_source(shape, delays), vctrl_source(levels),
             "vhold hold 0 0\nvtrim0 trim0 0 0\nvtrim1 trim1 0 0\nvtrim2 trim2 0 0\n",
             f"vcore core 0 {vdd}\n",
             "xpfd core 0 ref fb refo up dn wide jelra_pfd\n",
             f".ic {spice.detector_idle(vdd)}\n",
             "xcp core 0 ib up dn hold vmid trim0 trim1 trim2 out jelra_cp\n",
             "xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n",
             "xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n",
             f".tran 1p {stop:.6e} 0 {MAX_STEP:.3e}\n",
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"]
    control = []
    for index, code in enumerate(codes):
        if index:
            control.append("destroy all")
        control += code_lines(code, vdd) + ["run", f"wrdata code{code}.dat {' '.join(names[1:])}"]
    lines.append("\n".join(control) + "\n.endc\n")
    return "".join(lines)


def hold_deck(corner, shape):
    """Hold high with the detector running 1 ns apart; the pump's vmid pin sits on a source at vctrl."""
    vdd = corner.vdd
    cycles = HOLD_CYCLES + 1
    stop = START + (cycles - 0.5) * PERIOD + 0.1e-9

    # the source on the vmid pin keeps the vmid error out, so the figure is the pump's own leakage
    lines = [corner.preamble(), bias_lines(corner), f".options method=trap chgtol={CHARGE_TOLERANCE:.0e} {spice.PUMP_SOLVER}\n",
             reference_source(vdd), feedback_source(shape, [HOLD_DELAY] * cycles),
             f"vout out 0 {VMID}\nvheld held 0 {VMID}\nvcore core 0 {vdd}\nvhold hold 0 {vdd}\n",
             "xpfd core 0 ref fb refo up dn wide jelra_pfd\n",
             f".ic {spice.detector_idle(vdd)}\n",
             "xcp core 0 ib up dn hold held 0 0 core out jelra_cp\n",
             "xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n",
             "xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n",
             f".tran 1p {stop:.6e} 0 {MAX_STEP:.3e}\n",
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n",
             f"run\nwrdata hold.dat {' '.join(NAMES[1:])}\n.endc\n"]
    return "".join(lines)


# runs

def switching(corner, folder, shape, full, cycles=SWITCH_CYCLES):
    """t_inv from the currents of the pump pair on the last cycle, checked against the cycle before, with the
    NAND's gate delay on copy A beside it."""
    _, cpu = spice.run(switching_deck(corner, shape, cycles), folder, "switching")
    data = spice.read_wrdata(folder / "switching.dat", SWITCH_NAMES)
    result = settled_switching(data, corner.vdd / 2, full, cycles)
    result["cpu"] = cpu
    return result


def settled_switching(data, level, full, cycles, start=START, period=PERIOD):
    """switch_lags on the pulses of the last cycle, with the gate delay of copy A's NAND, after checking that
    t_inv and the lags changed by less than SWITCH_SETTLE from the cycle before."""
    if cycles < 2:
        raise ValueError("two cycles or more are needed")
    found = []
    for cycle in (cycles - 2, cycles - 1):
        after = start + (cycle - 0.25) * period
        found.append(switch_lags(data["time"], data["i(vouta)"], -data["i(voutb)"], data["v(up)"], data["v(dn)"],
                                 level, full, after))
    before, last = found
    change = max(abs(np.subtract(last[side], before[side])).max() for side in ("up", "down"))
    if change > SWITCH_SETTLE:
        raise ValueError(f"the currents' lags still change by {change * 1e12:.2f} ps a cycle")
    after = start + (cycles - 1.25) * period
    last["t_gate"] = inverter_delay(data["time"], data["v(up)"], data["v(xcpa.upb)"], level, after)
    last["change"] = change
    return last


def realised_delays(data, spans, level):
    """Feedback lag at the pins on the last cycle of every point."""
    ref_edges = crossings(data["time"], data["v(ref)"], level)
    fb_edges = crossings(data["time"], data["v(fb)"], level)
    lags = []
    for first, cycles in spans:
        edge = START + (first + cycles - 1) * PERIOD
        ref_edge = ref_edges[np.abs(ref_edges - edge) < PERIOD / 4]
        fb_edge = fb_edges[np.abs(fb_edges - edge) < PERIOD / 4]
        if ref_edge.size != 1 or fb_edge.size != 1:
            raise ValueError(f"no single reference and feedback edge near {edge:.3e} s")
        lags.append(fb_edge[0] - ref_edge[0])
    return np.array(lags)


def periodic(corner, folder, shape, points, codes, settle=SETTLE_CYCLES, each=POINT_CYCLES, resets=None,
             dump=False, start=(VMID, 0.0)):
    """Net charge per cycle in periodic steady state at each (vctrl, delay) point and code, after a settling
    run at `start` (aligned at 0.9 V unless given) on which the detector timing and the power are read. Each
    point runs `each` cycles and its value is the mean of the last two. With the currents' reset lags (up, down)
    the charge between pulses is read on the settling run, and with `dump` the switch-in errors of the dump node
    on each point."""
    if each < 3:
        raise ValueError("a point needs three cycles or more, because its first cycle still carries the step")
    names = DUMP_NAMES if dump else NAMES
    delays, levels, spans = schedule([tuple(start)] + list(points), settle, each)
    _, cpu = spice.run(periodic_deck(corner, shape, delays, levels, codes, names), folder, "periodic")
    level = corner.vdd / 2
    result = {"cpu": cpu, "charge": {}, "settle": {}, "step": {}, "lag": None}
    for code in codes:
        data = spice.read_wrdata(folder / f"code{code}.dat", names)
        history = cycle_charges(data["time"], data["i(vout)"], 1, len(delays) - 1)
        per_point = [history[max(first - 1, 0):first + cycles - 1] for first, cycles in spans]
        result["settle"][code] = per_point[0]
        result["charge"][code] = np.array([np.mean(cycles[-2:]) for cycles in per_point[1:]])
        result["step"][code] = max(pss_step(cycles) for cycles in per_point)
        lags = realised_delays(data, spans[1:], level)
        if result["lag"] is None:
            result["lag"] = lags
        elif np.max(np.abs(lags - result["lag"])) > 0.1e-12:
            raise ValueError("the feedback lag changes with the trim code")
        if code == codes[0]:
            first, cycles = spans[0]
            after = START + (first + cycles - 1.25) * PERIOD
            result["t_pfd"] = overlap(data["time"], data["v(up)"], data["v(dn)"], level, after)
            result["t_gate"] = inverter_delay(data["time"], data["v(up)"], data["v(xcp.upb)"], level, after)
            if resets is not None:
                result["tail"], result["tail_window"] = tail_charge(data["time"], data["i(vout)"], data["v(up)"],
                                                                    data["v(dn)"], data["v(ref)"], level, resets,
                                                                    after)
            if dump:
                result["dump"], result["dump_change"] = dump_tracking(data, spans[1:], level)
            window = START + (first + cycles - 1.5) * PERIOD
            result["power"] = -corner.vdd * charge(data["time"], data["i(vcore)"], window, window + PERIOD) / PERIOD
    skew = result["lag"] - np.array([delay for _, delay in points])
    if np.ptp(skew) > 0.2e-12 or np.max(np.abs(skew)) > 2e-12:
        raise ValueError("the feedback edges at the detector pin are not where the schedule put them")
    result["skew"] = float(np.mean(skew))
    return result


def table_points(delays, vctrls):
    """The table's points, 0.9 V first, the delays run back and forth at each vctrl."""
    order = sorted(vctrls, key=lambda vctrl: (abs(vctrl - VMID), vctrl))
    points = []
    for index, vctrl in enumerate(order):
        run = list(delays) if index % 2 == 0 else list(delays)[::-1]
        points += [(vctrl, delay) for delay in run]
    return points


def characterise(corner, folder, delays=DELAYS, vctrls=VCTRLS, codes=(NOMINAL_CODE,), currents=None, shaped=None,
                 each=POINT_CYCLES, settle=SETTLE_CYCLES, start=(VMID, 0.0)):
    """Net charge per reference cycle into vctrl in periodic steady state, over feedback delay, vctrl and code.

    currents and shaped take the static run and the feedback shape with its cpu time where the caller has them
    from the same corner, so that a fit with several tables runs them once.
    """
    folder = Path(folder)
    delays = np.asarray(delays, dtype=float)
    vctrls = np.asarray(vctrls, dtype=float)
    codes = tuple(int(code) for code in codes)
    if delays.ndim != 1 or delays.size < 2 or np.any(np.diff(delays) <= 0):
        raise ValueError("delays must increase, two or more")
    if vctrls.ndim != 1 or vctrls.size < 1 or len(set(vctrls.tolist())) != vctrls.size:
        raise ValueError("vctrls must be distinct")
    if not codes or len(set(codes)) != len(codes) or any(not 0 <= code <= 7 for code in codes):
        raise ValueError("codes must be distinct trim codes 0 to 7")
    if NOMINAL_CODE not in codes or not np.any(np.isclose(vctrls, VMID)):
        raise ValueError(f"the offset needs code {NOMINAL_CODE} and vctrl {VMID} V")

    static_cpu, divider_cpu = 0.0, 0.0
    if currents is None:
        currents = static(corner, folder / "static", sweeps=False)
        static_cpu = currents["cpu"]
    if shaped is None:
        shape, divider_cpu = feedback_shape(corner, folder / "divider")
    else:
        shape = shaped[0]
    points = table_points(delays, vctrls)
    result = periodic(corner, folder / "periodic", shape, points, codes, settle=settle, each=each, start=start)

    step = max(result["step"].values())
    if step > PSS_BOUND:
        raise ValueError(f"the net charge still changes by {step * 1e15:.3f} fC a cycle")

    # delays as placed at the detector pins, the same for every point within 0.2 ps
    skew = result["skew"]
    table = {}
    for code in codes:
        grid = np.full((vctrls.size, delays.size), np.nan)
        for (vctrl, delay), value in zip(points, result["charge"][code]):
            grid[int(np.flatnonzero(vctrls == vctrl)[0]), int(np.flatnonzero(delays == delay)[0])] = value
        table[code] = grid
    row = int(np.argmin(np.abs(vctrls - VMID)))
    # delays that the charge does not cross zero over leave the offset open; the callers run wider ones
    charges = table[NOMINAL_CODE][row]
    crosses = np.count_nonzero(np.sign(charges[:-1]) != np.sign(charges[1:])) == 1
    offset = zero_crossing(delays + skew, charges) if crosses else float("nan")
    return PumpFit(t_pfd=result["t_pfd"], t_inv=result["t_gate"], iup=currents["iup"],
                   idn={code: currents[f"idn_code{code}"] for code in codes}, delays=delays + skew, vctrls=vctrls,
                   charge=table, offset=offset, vmid_ohm=currents["vmid_ohm"],
                   cpu_s=static_cpu + divider_cpu + result["cpu"], pss_step=step)


def static_offset(corner, folder):
    """Feedback lag in seconds at which the pump's net charge per cycle is zero in periodic steady state."""
    offset = characterise(corner, folder, delays=LOCK_DELAYS, vctrls=(VMID,), codes=(NOMINAL_CODE,),
                          each=LOCK_POINT_CYCLES).offset
    if not np.isfinite(offset):
        raise ValueError("the net charge does not cross zero over the lock delays")
    return offset
