"""Drive bench: the converter clock driver on the locked oscillator, into the converter's clock input."""

import sys
from pathlib import Path

import numpy as np

from jelra import spice
from jelra.characterise import oscillator
from jelra.measure.edges import crossings, positive, series, waveform

TARGETS = {"480": 4.80e9, "496": 4.96e9}

# measure from 16 ns, because the driver's coupling nodes settle long after the tank (0.4 % high at 8 ns at ss)
START = 16e-9
STOP = 20e-9
MAX_STEP = oscillator.MAX_STEP  # a fiftieth of the period at 5 GHz

# lock search
GUESS_CODES = (0, 15)
TOLERANCE = 1e6
MAX_RUNS = 6

# edge and slew
LOW_FRACTION, HIGH_FRACTION = 0.2, 0.8
SLEW_WINDOW = 0.06  # fraction of the period either side of a crossing for the slope fit

# noise
NOISE_LOW = 1e4
NOISE_POINTS = 20  # per decade
NOISE_MARGIN = 1.1  # sweep past f/2 to cover the whole band
PROBE_CURRENT = 1e-6

COLUMNS = ["time", "vd", "ck", "v(xclock.clkp)", "v(xclock.clkn)", "icml", "v(xcml.gp)", "v(xcml.gn)",
           "v(outp)", "v(outn)"]


# measurements

def clock_edges(time, signal, minimum=3):
    """Rising zero crossings of a differential clock, at least `minimum` of them."""
    time, signal = waveform(time, signal)
    edges = crossings(time, signal, 0.0)
    if edges.size < minimum:
        raise ValueError(f"{edges.size} rising zero crossings, at least {minimum} needed")
    return edges


def frequency(time, signal):
    """Mean frequency from the first to the last rising zero crossing."""
    edges = clock_edges(time, signal)
    return (edges.size - 1) / (edges[-1] - edges[0])


def peak_to_peak(time, signal, edges):
    """Largest less smallest sample of each whole cycle between edges, averaged over the cycles."""
    time, signal = waveform(time, signal)
    edges = series("edges", edges, 2)
    spans = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = signal[(time >= start) & (time <= stop)]
        if inside.size < 4:
            raise ValueError("a cycle holds fewer than four samples")
        spans.append(inside.max() - inside.min())
    return float(np.mean(spans))


def levels(time, signal, edges):
    """The 0 and 100 % levels of the edges, as the mean smallest and largest sample of each whole cycle."""
    time, signal = waveform(time, signal)
    edges = series("edges", edges, 2)
    lows, highs = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = signal[(time >= start) & (time <= stop)]
        if inside.size < 4:
            raise ValueError("a cycle holds fewer than four samples")
        lows.append(inside.min())
        highs.append(inside.max())
    return float(np.mean(lows)), float(np.mean(highs))


def time_average(time, signal, start, stop):
    """Mean of the signal over start to stop, by the trapezoid rule with interpolated ends."""
    time, signal = waveform(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))


def transition_times(time, signal, low_fraction=LOW_FRACTION, high_fraction=HIGH_FRACTION):
    """Mean 20 to 80 % rise time and 80 to 20 % fall time of a clock, in seconds, from its whole-cycle levels.

    Each rise is the time from a crossing of the low threshold upward to the next crossing of the high threshold,
    each fall from a crossing of the high threshold downward to the next crossing of the low one.
    """
    edges = clock_edges(time, signal)
    time, signal = waveform(time, signal)
    low, high = levels(time, signal, edges)
    if high <= low:
        raise ValueError("the clock does not swing")
    lower = low + low_fraction * (high - low)
    upper = low + high_fraction * (high - low)

    def paired(starts, stops):
        spans = []
        for start in starts:
            later = stops[stops > start]
            if later.size:
                spans.append(later[0] - start)
        if len(spans) < 2:
            raise ValueError("fewer than two whole edges")
        return float(np.mean(spans))

    rise = paired(crossings(time, signal, lower, rising=True), crossings(time, signal, upper, rising=True))
    fall = paired(crossings(time, signal, upper, rising=False), crossings(time, signal, lower, rising=False))
    return rise, fall


def duty_cycle(time, signal):
    """Percentage of the period that the clock spends above zero, over the whole cycles of the record."""
    rises = clock_edges(time, signal)
    time, signal = waveform(time, signal)
    falls = crossings(time, signal, 0.0, rising=False)
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        between = falls[(falls > start) & (falls < stop)]
        if between.size != 1:
            raise ValueError(f"a cycle holds {between.size} falling crossings, one expected")
        highs.append(between[0] - start)
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return 100 * float(np.mean(highs)) / period


def slew_rates(time, signal, window=SLEW_WINDOW):
    """Mean slope of the clock at its rising and at its falling zero crossings, in V/s (the falling one negative),
    from a cubic fitted to the samples within `window` periods of each crossing."""
    edges = clock_edges(time, signal)
    time, signal = waveform(time, signal)
    half = window * (edges[-1] - edges[0]) / (edges.size - 1)
    found = []
    for rising in (True, False):
        slopes = []
        for crossing in crossings(time, signal, 0.0, rising=rising):
            near = np.abs(time - crossing) <= half
            if np.count_nonzero(near) < 6 or crossing - half < time[0] or crossing + half > time[-1]:
                continue
            slopes.append(np.polyfit(time[near] - crossing, signal[near], 3)[2])
        if len(slopes) < 2:
            raise ValueError("fewer than two crossings with samples on both sides")
        found.append(float(np.mean(slopes)))
    rise, fall = found
    if rise <= 0 or fall >= 0:
        raise ValueError("the slope at a crossing has the wrong sign")
    return rise, fall


def integrated_noise(frequency, density, low, high):
    """rms voltage of a noise density (V/sqrt(Hz)) from low to high, the power density taken as a power law
    between points."""
    frequency = series("frequency", frequency, 2)
    density = series("noise density", density, 2)
    if frequency.size != density.size:
        raise ValueError(f"{frequency.size} frequencies for {density.size} densities")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise ValueError("a noise density must be positive")
    low, high = positive("low", low), positive("high", high)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"the spectrum covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"not {low:.4g} to {high:.4g} Hz")
    logf, logp = np.log(frequency), np.log(density ** 2)
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    p = np.exp(np.interp(np.log(f), logf, logp))
    total = 0.0
    for f0, f1, p0, p1 in zip(f[:-1], f[1:], p[:-1], p[1:]):
        ratio = f1 / f0
        exponent = np.log(p1 / p0) / np.log(ratio) + 1
        if abs(exponent) < 1e-9:
            total += p0 * f0 * np.log(ratio)
        else:
            total += p0 * f0 * (ratio ** exponent - 1) / exponent
    return float(np.sqrt(total))


def jitter_estimate(frequency, density, slew, low, high):
    """Integrated noise voltage over the magnitude of the slew rate at the crossing, in rms seconds."""
    slew = abs(float(slew))
    if not np.isfinite(slew) or slew == 0:
        raise ValueError("the slew rate must be finite and not zero")
    return integrated_noise(frequency, density, low, high) / slew


def worst(values, pick):
    """The worse of the values of the two frequencies, with pick min or max."""
    if pick not in (min, max):
        raise ValueError("pick must be min or max")
    values = series("values", list(values), 2)
    return float(pick(values))


def drive_figures(columns, start=START, stop=STOP):
    """Transient figures at the converter pins over the whole cycles of the clock between start and stop."""
    time = series("time", columns["time"], 10)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise ValueError("the record does not reach the measurement window")
    pick = {name: np.asarray(values, dtype=float)[window] for name, values in columns.items()}
    time, clock = pick["time"], pick["ck"]
    positive_pin, negative_pin = pick["v(xclock.clkp)"], pick["v(xclock.clkn)"]
    edges = clock_edges(time, clock)
    first, last = edges[0], edges[-1]
    rise, fall = transition_times(time, clock)
    slew_rise, slew_fall = slew_rates(time, clock)
    return {
        "freq_ghz": frequency(time, pick["vd"]) / 1e9,
        "swing_diff_mv": 1e3 * peak_to_peak(time, clock, edges),
        "swing_p_mv": 1e3 * peak_to_peak(time, positive_pin, edges),
        "swing_n_mv": 1e3 * peak_to_peak(time, negative_pin, edges),
        "cm_v": time_average(time, 0.5 * (positive_pin + negative_pin), first, last),
        "rise_ps": rise * 1e12,
        "fall_ps": fall * 1e12,
        "duty_pct": duty_cycle(time, clock),
        "icml_ma": 1e3 * time_average(time, pick["icml"], first, last),
        "slew_rise_v_ns": slew_rise / 1e9,
        "slew_fall_v_ns": slew_fall / 1e9,
    }


def frozen_states(columns, start=START, stop=STOP):
    """Node voltages at the instant the driver's gates cross zero, rising and falling, before the last crossing of
    that direction at the pins in the window, and the delay from that instant to the pins' crossing."""
    time = series("time", columns["time"], 10)
    window = (time >= start) & (time <= stop)
    pick = {name: np.asarray(values, dtype=float)[window] for name, values in columns.items()}
    time = pick["time"]
    gates = pick["v(xcml.gp)"] - pick["v(xcml.gn)"]
    states = {}
    for name, rising in (("rise", True), ("fall", False)):
        pins = crossings(time, pick["ck"], 0.0, rising=rising)
        inputs = crossings(time, gates, 0.0, rising=rising)
        if pins.size == 0 or inputs.size == 0:
            raise ValueError(f"no {name} crossing at the pins or at the gates")
        before = inputs[inputs < pins[-1]]
        if before.size == 0:
            raise ValueError(f"no {name} crossing of the gates before the last one at the pins")
        instant = before[-1]
        state = {node: float(np.interp(instant, time, pick[node]))
                 for node in ("v(outp)", "v(outn)", "v(xcml.gp)", "v(xcml.gn)")}
        state["delay"] = float(pins[-1] - instant)
        states[name] = state
    return states


def injection(base, response, targets):
    """Currents into the two coupling nodes that bring them from base to targets, with response the 2x2 volts per
    ampere of the two currents."""
    response = np.asarray(response, dtype=float)
    if response.shape != (2, 2) or abs(np.linalg.det(response)) < 1e-6:
        raise ValueError("the coupling nodes do not answer the probe currents")
    return np.linalg.solve(response, np.asarray(targets, dtype=float) - np.asarray(base, dtype=float))


# decks

SAVES = "v(xclock.clkp) v(xclock.clkn) i(vcml) v(xcml.gp) v(xcml.gn) "


def drive_deck(corner, band, vtune, stop=STOP):
    text = oscillator.circuit(corner, f"vtune vtune 0 dc {vtune:.5f}").replace(".save ", ".save " + SAVES, 1)
    return (f"* jelra converter clock drive at {corner.name}, band {band}, vtune {vtune:.4f} V\n" + text
            + oscillator.code_changes(corner, band) + "\n"
            + f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}\n"
            + "let vd = v(outp) - v(outn)\nlet ck = v(xclock.clkp) - v(xclock.clkn)\nlet icml = -i(vcml)\n"
            + "wrdata drive.txt " + " ".join(COLUMNS[1:]) + "\n.endc\n")


def run_point(corner, folder, band, vtune):
    """One transient at a band and vtune: its columns, its tank frequency in the window and its CPU seconds."""
    folder = Path(folder)
    _, seconds = spice.run(drive_deck(corner, band, vtune), folder, "drive")
    columns = spice.read_wrdata(folder / "drive.txt", COLUMNS)
    window = columns["time"] >= START
    return columns, frequency(columns["time"][window], columns["vd"][window]), seconds


def find_lock(corner, folder, guess, target, log, offset=0.0):
    """Lock band and vtune of the target at the corner, the transient there, its tank frequency, the CPU seconds
    and how far the band at mid-tune lies above the guess. offset is that distance as found for another target."""
    band = guess.band(target)
    visited, points, cpu = set(), [], 0.0
    vtune = oscillator.first_tune(guess, band, target, offset)
    for index in range(MAX_RUNS):
        columns, found, seconds = run_point(corner, Path(folder) / f"run{index}", band, vtune)
        cpu += seconds
        log.write(f"{target / 1e9:.2f} GHz run {index}: band {band} vtune {vtune:.4f} V "
                  f"tank {found / 1e9:.5f} GHz\n")

        # a band more than half a step off at mid-tune gives way to its neighbour, which reaches the target nearer
        # mid-tune
        if not points:
            visited.add(band)
            middle = oscillator.at_mid_tune(found, vtune)
            step = guess.frequency(band - 0.5) - guess.frequency(band + 0.5)
            neighbour = band + 1 if middle > target else band - 1
            if abs(middle - target) > step / 2 and 0 <= neighbour <= oscillator.TOP_CODE and neighbour not in visited:
                vtune = oscillator.first_tune(guess, neighbour, target, middle - guess.frequency(band))
                band = neighbour
                continue

        points.append((vtune, found))
        if abs(found - target) <= TOLERANCE:
            middle = oscillator.at_mid_tune(found, vtune)
            return band, vtune, columns, found, cpu, middle - guess.frequency(band)
        gain = oscillator.gain_guess(found)
        if len(points) >= 2 and points[-1][1] != points[-2][1]:
            (v0, f0), (v1, f1) = points[-2], points[-1]
            if (f1 - f0) / (v1 - v0) > 0:
                gain = (f1 - f0) / (v1 - v0)
        vtune = float(np.clip(vtune + (target - found) / gain, oscillator.VMIN, oscillator.VMAX))
        if vtune == points[-1][0]:
            break
    raise ValueError(f"{target / 1e9:.2f} GHz not reached within {TOLERANCE / 1e6:.0f} MHz in band {band} "
                     f"after {len(points)} runs")


def frozen_circuit(corner, band, vtune):
    # sources on the tank and the coupling nodes take the place of the oscillator
    forcing = ("vforcep outp 0 dc 0 ac 1\nvforcen outn 0 dc 0\n"
               "igp 0 xcml.gp dc 0\nign 0 xcml.gn dc 0\nxvco vvco")
    text = oscillator.circuit(corner, f"vtune vtune 0 dc {vtune:.5f}")
    text = text.replace("xvco vvco", forcing, 1).replace(".save ", "* .save ", 1)
    return text + oscillator.code_changes(corner, band) + "\n"


def gate_response(corner, folder, band, vtune):
    """Coupling-node voltages with no probe current, and their answer in V/A to a current into each."""
    lines = [f"* jelra drive: the driver's coupling nodes against probe currents at {corner.name}",
             frozen_circuit(corner, band, vtune)]
    for name, (plus, minus) in (("zero", (0, 0)), ("intop", (PROBE_CURRENT, 0)), ("inton", (0, PROBE_CURRENT))):
        lines += [f"alter igp dc = {plus:.3e}", f"alter ign dc = {minus:.3e}", "op",
                  f"let {name}_gp = v(xcml.gp)", f"let {name}_gn = v(xcml.gn)",
                  f"print {name}_gp {name}_gn", "destroy all"]
    log, seconds = spice.run("\n".join(lines) + "\n.endc\n", folder, "gates")
    found = spice.measures(log, [f"{name}_{node}" for name in ("zero", "intop", "inton") for node in ("gp", "gn")])
    base = np.array([found["zero_gp"], found["zero_gn"]])
    response = np.array([[found["intop_gp"] - base[0], found["inton_gp"] - base[0]],
                         [found["intop_gn"] - base[1], found["inton_gn"] - base[1]]]) / PROBE_CURRENT
    return base, response, seconds


def noise_deck(corner, band, vtune, states, currents, clock):
    lines = [f"* jelra drive: the circuit frozen at the crossings at {corner.name}", frozen_circuit(corner, band, vtune)]
    for name, state in states.items():
        plus, minus = currents[name]
        lines += [f"alter vforcep dc = {state['v(outp)']:.6f}", f"alter vforcen dc = {state['v(outn)']:.6f}",
                  f"alter igp dc = {plus:.6e}", f"alter ign dc = {minus:.6e}", "op",
                  f"let {name}_gp = v(xcml.gp)", f"let {name}_gn = v(xcml.gn)",
                  f"let {name}_vd = v(xclock.clkp) - v(xclock.clkn)", f"print {name}_gp {name}_gn {name}_vd",
                  "destroy all",
                  f"noise v(xclock.clkp,xclock.clkn) vforcep dec {NOISE_POINTS} {NOISE_LOW:.3e} "
                  f"{NOISE_MARGIN * clock / 2:.4e}",
                  "setplot noise1", f"wrdata noise_{name}.txt onoise_spectrum", "destroy all"]
    return "\n".join(lines) + "\n.endc\n"


def jitter_figures(corner, folder, band, vtune, columns, transient, response):
    """Jitter estimates at the rising and falling crossings, from the frozen circuit and the transient's slew."""
    folder = Path(folder)
    states = frozen_states(columns)
    base, matrix = response
    currents = {name: injection(base, matrix, (state["v(xcml.gp)"], state["v(xcml.gn)"]))
                for name, state in states.items()}
    clock = transient["freq_ghz"] * 1e9
    log, seconds = spice.run(noise_deck(corner, band, vtune, states, currents, clock), folder, "noise")
    held = spice.measures(log, [f"{name}_{node}" for name in states for node in ("gp", "gn", "vd")])
    figures = {}
    for name, state in states.items():
        for node in ("gp", "gn"):
            if abs(held[f"{name}_{node}"] - state[f"v(xcml.{node})"]) > 1e-3:
                raise ValueError(f"the frozen {name} crossing holds {node} at {held[f'{name}_{node}']:.4f} V, "
                                 f"not {state[f'v(xcml.{node})']:.4f} V")
        spectrum = spice.read_wrdata(folder / f"noise_{name}.txt", ["frequency", "onoise_spectrum"])
        slew = transient[f"slew_{name}_v_ns"] * 1e9
        noise = integrated_noise(spectrum["frequency"], spectrum["onoise_spectrum"], NOISE_LOW, clock / 2)
        figures[f"noise_{name}_uv"] = noise * 1e6
        figures[f"jitter_{name}_fs"] = jitter_estimate(spectrum["frequency"], spectrum["onoise_spectrum"], slew,
                                                       NOISE_LOW, clock / 2) * 1e15
        figures[f"frozen_vd_{name}_mv"] = held[f"{name}_vd"] * 1e3
        figures[f"delay_{name}_ps"] = state["delay"] * 1e12
    figures["jitter_fs"] = max(figures["jitter_rise_fs"], figures["jitter_fall_fs"])
    return figures, seconds


# bench

# row figures, worse of the two frequencies
WORST = {"swing_diff_mv": min, "swing_se_mv": min, "edge_ps": max, "jitter_fs": max, "icml_ma": max}


def main():
    corner = spice.Corner()
    folder = corner.folder
    figures, cpu = {}, 0.0
    with open(folder / "drive_points.log", "w") as log:
        guess, seconds = oscillator.bank_guess(corner, folder / "guess", GUESS_CODES, oscillator.SHORT_HOLD)
        cpu += seconds
        response, offset = None, 0.0
        for label, target in TARGETS.items():
            band, vtune, columns, found, seconds, offset = find_lock(corner, folder / f"lock_{label}", guess, target,
                                                                     log, offset)
            cpu += seconds
            transient = drive_figures(columns)
            if response is None:
                *response, seconds = gate_response(corner, folder / "gates", band, vtune)
                cpu += seconds
            jitter, seconds = jitter_figures(corner, folder / f"noise_{label}", band, vtune, columns, transient,
                                             response)
            cpu += seconds
            point = {"band": band, "vtune_v": vtune} | transient | jitter
            point["swing_se_mv"] = min(point["swing_p_mv"], point["swing_n_mv"])
            point["edge_ps"] = max(point["rise_ps"], point["fall_ps"])
            log.write(f"{target / 1e9:.2f} GHz: band {band} vtune {vtune:.4f} V, "
                      + ", ".join(f"{name} {value:.5g}" for name, value in point.items()) + "\n")
            figures |= {f"{name}_{label}": value for name, value in point.items()}
        for name, pick in WORST.items():
            figures[name] = worst([figures[f"{name}_{label}"] for label in TARGETS], pick)
        figures["duty_err_pct"] = worst([abs(figures[f"duty_pct_{label}"] - 50) for label in TARGETS], max)
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as fault:
        print(f"drive bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
