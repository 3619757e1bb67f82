"""Noise budget of the loop: phase noise by source and integrated jitter, all estimates."""

import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from jelra import spice
from jelra.characterise import oscillator, pump
from jelra.loop_equations import Loop
from jelra.measure.edges import crossings

FREF = 160e6
BAND = (10e3, 40e6)
POINTS = 121

# oscillator kicks. Ten kicks a tenth of a cycle apart leave one degree of freedom over the four harmonics,
# and every other kick of a twenty-kick run moved the oscillator's jitter by under 1 %.
KICKS = 10
KICK_SPACING = 4
KICK_CHARGE = 10e-15
KICK_EDGE = 1e-12
KICK_SETTLE = 2
ISF_SETTLE = 3e-9
# a 2 ps cap moved the oscillator's jitter by 0.1 % against 1 ps (doc/simulator_options.rst)
ISF_STEP = 2e-12
HARMONICS = 4

# frozen cycle
FROZEN = 12
FLICKER_START = 1e3

# pump, detector and divider
VCTRL = 0.9
PUMP_REFERENCE = 25e-6
ALIASES = 40
DETECTOR_STAGES = 6
DIVIDER_STAGES = 15
EDGE = 50e-12
OFFSET = 5e-12
HIGH_BAND = (5e9, 3e10)

SOURCES = ("vco", "pump", "bias", "dump", "r1", "pfd", "divider")
LABELS = {"vco": "oscillator", "pump": "pump", "bias": "pump bias", "dump": "dump buffer", "r1": "R1",
          "pfd": "detector and reference buffer", "divider": "divider"}

# the steering pairs' common nodes, read as the capacitance that the pairs add to out when they steer there
STEERING_PROBE = 1e6


class NoiseError(ValueError):
    pass


def band_frequencies(low=BAND[0], high=BAND[1], points=POINTS):
    return np.geomspace(low, high, points)


def integrated_jitter(frequency, ssb, carrier):
    """rms jitter in seconds of a single-sideband phase noise L(f) in 1/Hz, over the frequencies given."""
    frequency = _finite("frequency", frequency, 2)
    ssb = _finite("phase noise", ssb, 2)
    if frequency.size != ssb.size:
        raise NoiseError(f"{frequency.size} frequencies for {ssb.size} phase noise values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequencies must be positive and increasing")
    if np.any(ssb < 0):
        raise NoiseError("phase noise must not be negative")
    if not carrier > 0:
        raise NoiseError("the carrier must be a positive frequency")
    return math.sqrt(2 * np.trapezoid(ssb, frequency)) / (2 * math.pi * carrier)


def reference_transfer(loop, frequency):
    """|N G / (1 + G)|^2, from reference phase to output phase."""
    return np.abs(loop.n * loop.closed_loop(frequency)) ** 2


def oscillator_transfer(loop, frequency):
    """|1 / (1 + G)|^2, from free-running oscillator phase to output phase."""
    return np.abs(1 / (1 + loop.open_loop(frequency))) ** 2


def resistor_transfer(loop, frequency):
    """|phi_out / v_R1|^2 in rad^2/V^2: the filter divides the resistor voltage onto vctrl, the oscillator
    integrates it, and the loop suppresses it like the oscillator's own noise."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    divider = loop.c1 / (loop.c1 + loop.c2) / (1 + s * loop.tau_pole)
    return np.abs(divider * (2 * np.pi * loop.kvco / s) / (1 + loop.open_loop(frequency))) ** 2


def window_weights(duty, count=ALIASES):
    """|w_k|^2 of a rectangular window of the given duty, for harmonics 1 to count of the reference."""
    if not 0 < duty < 1:
        raise NoiseError(f"the pump's duty {duty!r} lies outside 0 to 1")
    harmonics = np.arange(1, count + 1)
    return (duty * np.sinc(harmonics * duty)) ** 2


def switched_noise(duty, band_density, harmonic_density):
    """One-sided PSD at low offsets of a noise current that flows only during a window of the given duty.

    band_density holds the PSD at the offsets, harmonic_density at 1 to K times the reference.
    The window's own mean passes slow noise with duty^2, and its harmonics fold the wideband noise down.
    Harmonics beyond K fold in at the last value given.
    """
    band_density = _finite("band density", band_density, 1)
    harmonic_density = _finite("harmonic density", harmonic_density, 1)
    weights = window_weights(duty, harmonic_density.size)
    rest = duty - duty ** 2 - 2 * np.sum(weights)
    folded = 2 * np.sum(weights * harmonic_density) + max(rest, 0.0) * harmonic_density[-1]
    return duty ** 2 * band_density + folded


def steering_capacitance(on, off, frequency=STEERING_PROBE):
    """Capacitance that the steering pairs add to out when they steer there, from the imaginary parts of the ac
    currents through the source on out with both pairs steered to out (on) and to dump (off)."""
    if not (math.isfinite(on) and math.isfinite(off)) or frequency <= 0:
        raise NoiseError("the steering probe currents must be finite at a positive frequency")
    capacitance = (off - on) / (2 * np.pi * frequency)
    if capacitance <= 0:
        raise NoiseError(f"a pair steered to out adds {capacitance:.3e} F to it, not a positive capacitance")
    return float(capacitance)


def sampled_charge_noise(capacitance, voltage_density, rate=FREF):
    """One-sided current PSD at low offsets of the charge that the steering pairs move into out once a cycle,
    their common nodes' capacitance times the dump node's error; the error's bandwidth lies below rate / 2."""
    voltage_density = np.asarray(voltage_density, dtype=float)
    if not capacitance > 0 or not np.all(np.isfinite(voltage_density)) or np.any(voltage_density < 0):
        raise NoiseError("the dump noise needs a positive capacitance and a non-negative density")
    return (capacitance * rate) ** 2 * voltage_density


def edge_phase_noise(sigma, rate=FREF):
    """One-sided reference phase PSD in rad^2/Hz of a white timing error sigma on every reference edge."""
    if not sigma >= 0:
        raise NoiseError("a timing error must not be negative")
    return (2 * math.pi * rate) ** 2 * 2 * sigma ** 2 / rate


def _finite(name, values, minimum):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as failure:
        raise NoiseError(f"{name} is not a list of numbers") from failure
    if array.ndim != 1 or array.size < minimum:
        raise NoiseError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds NaN or infinite values")
    return array


# impulse sensitivity

def kick_times(start, period, count=KICKS, spacing=KICK_SPACING):
    """Kick j lands spacing cycles and a count-th of a cycle after kick j - 1, so the kicks walk once
    through the cycle."""
    return start + np.arange(count) * (spacing + 1 / count) * period


def kick_source(name, node, times, charge=KICK_CHARGE, edge=KICK_EDGE):
    """A current source into node with one trapezoid of the given charge at each time."""
    height = charge / (2 * edge)
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + edge:.6e} {height:.6e}", f"{time + 2 * edge:.6e} {height:.6e}",
                   f"{time + 3 * edge:.6e} 0"]
    return f"i{name} 0 {node} pwl({' '.join(points)})"


def phase_steps(edges, shift, kicks, period, settle=KICK_SETTLE):
    """Phase step each kick leaves, in radians, positive when the edges move earlier.

    shift is the time by which each rising edge of the kicked run trails the unkicked one. After a kick the
    shift settles as the amplitude recovers, so every edge that follows a kick is fitted as a step plus a
    decaying transient, with one decay ratio a cycle for all kicks. The first settle edges after each kick are
    left out of the fit.
    """
    edges = _finite("edges", edges, 4)
    shift = _finite("edge shifts", shift, 4)
    kicks = _finite("kick times", kicks, 1)
    if edges.size != shift.size:
        raise NoiseError(f"{edges.size} edges for {shift.size} shifts")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edges and kicks must be increasing")
    if not period > 0:
        raise NoiseError("the period must be positive")
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise NoiseError("every kick must lie between the first and the last edge")

    first = np.searchsorted(edges, kicks)
    bounds = np.append(first, edges.size)
    if np.any(np.diff(bounds) < settle + 2):
        raise NoiseError(f"every kick needs {settle + 2} edges before the next one")
    before = edges < kicks[0]
    level = np.mean(shift[before][-3:])

    keep = np.ones(edges.size, dtype=bool)
    for start in first:
        keep[start:start + settle] = False
    keep &= ~before
    since = (edges[:, None] > kicks[None, :]).astype(float)
    best = None
    for ratio in np.linspace(0.0, 0.9, 91):
        transient = np.zeros((edges.size, kicks.size))
        for index, start in enumerate(first):
            transient[start:, index] = ratio ** np.arange(edges.size - start)
        design = np.hstack([since, transient])[keep]
        solution, *_ = np.linalg.lstsq(design, shift[keep] - level, rcond=None)
        error = float(np.sum((design @ solution - (shift[keep] - level)) ** 2))
        if best is None or error < best[0]:
            best = (error, solution[:kicks.size])
    return -2 * np.pi * best[1] / period


def kick_phases(edges, kicks, period):
    """Phase of each kick in radians after the last rising edge before it, 0 to 2 pi."""
    edges = _finite("edges", edges, 2)
    kicks = _finite("kick times", kicks, 1)
    before = np.searchsorted(edges, kicks) - 1
    if np.any(before < 0):
        raise NoiseError("a kick comes before the first edge")
    return np.mod(2 * np.pi * (kicks - edges[before]) / period, 2 * np.pi)


def fourier_fit(phase, value, harmonics=HARMONICS):
    """Coefficients [a0, a1, b1, a2, b2, ...] of value(phase) = a0 + sum a_k cos k phase + b_k sin k phase."""
    phase = _finite("phase", phase, 1)
    value = _finite("sensitivity", value, 1)
    if phase.size != value.size:
        raise NoiseError("phase and sensitivity differ in length")
    if phase.size < 2 * harmonics + 1:
        raise NoiseError(f"{phase.size} kicks can't fit {harmonics} harmonics")
    columns = [np.ones_like(phase)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return coefficients


def fourier_value(coefficients, phase):
    phase = np.asarray(phase, dtype=float)
    value = np.full_like(phase, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * k - 1] * np.cos(k * phase) + coefficients[2 * k] * np.sin(k * phase)
    return value


# oscillator runs

def oscillator_deck(corner, code, vtune, kicks, stop, charge=KICK_CHARGE, step=ISF_STEP):
    return (f"* jelra vco impulse sensitivity at {corner.name}\n"
            + oscillator.circuit(corner, f"vtune vtune 0 dc {vtune:.4f}")
            + oscillator.code_changes(corner, code) + "\n"
            + f"tran 0.5p {stop:.4e} 0 {step:.2e}\n"
            + "let vd = v(outp) - v(outn)\nwrdata isf.txt vd v(outp) v(outn)\n.endc\n").replace(
                "xvco vvco", kick_source("isf", "outp", kicks, charge) + "\nxvco vvco", 1)


def frozen_deck(corner, code, vtune, points, start=FLICKER_START, stop=20e9):
    """The oscillator held at each point of its cycle by sources on the tank nodes, with .noise of the current
    each source takes and of their difference. points holds (outp, outn) voltages."""
    lines = [f"* jelra vco noise at frozen points of the cycle at {corner.name}",
             oscillator.circuit(corner, f"vtune vtune 0 dc {vtune:.4f} ac 1").replace(
                 "xvco vvco", "vforcep outp 0 dc 0\nvforcen outn 0 dc 0\nhsensep sensep 0 vforcep 1\n"
                              "hsensen sensen 0 vforcen 1\nxvco vvco", 1).replace(".save ", "* .save ", 1),
             oscillator.code_changes(corner, code)]
    for index, (positive, negative) in enumerate(points):
        lines += [f"alter vforcep dc = {positive:.6f}", f"alter vforcen dc = {negative:.6f}"]
        for name, output in (("p", "v(sensep)"), ("n", "v(sensen)"), ("d", "v(sensep,sensen)")):
            lines += [f"noise {output} vtune dec 5 {start:.3e} {stop:.3e}",
                      "setplot noise1", f"wrdata frozen{index}{name}.txt onoise_spectrum", "destroy all"]

    # every device's share at 1 MHz, with outp at its peak
    positive, negative = max(points)
    lines += [f"alter vforcep dc = {positive:.6f}", f"alter vforcen dc = {negative:.6f}",
              "noise v(sensep) vtune dec 1 1e6 1e6 1", "setplot noise1", "print all", "destroy all"]
    return "\n".join(lines) + "\n.endc\n"


SUMMARY = re.compile(r"(?im)^onoise[._][a-z]\.(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
GENERATOR = re.compile(r"(\.(1overf|id|ig[bds]|rb[a-z]{2}|r[dgs])|_(1overf|thermal))$")


def device_shares(text, groups):
    """Share of the noise power that the devices under each instance path give, from a .noise summary."""
    devices = {name.lower(): float(value) ** 2 for name, value in SUMMARY.findall(text)
               if not GENERATOR.search(name.lower())}
    total = sum(devices.values())
    if not devices or not total > 0:
        raise NoiseError("the noise summary lists no device")
    return {group: sum(value for name, value in devices.items() if name.startswith(group)) / total
            for group in groups}


def oscillator_edges(corner, folder, code, vtune, kicks, stop, charge=KICK_CHARGE):
    """Rising edges of the differential tank voltage in a run kicked with +charge and one kicked with -charge,
    and the tank waveform of the first. Returns (plus, minus, waveform, cpu seconds)."""
    cpu, runs = 0.0, []
    for sign, name in ((1, "plus"), (-1, "minus")):
        _, seconds = spice.run(oscillator_deck(corner, code, vtune, kicks, stop, sign * charge), folder,
                               f"isf_{name}")
        cpu += seconds
        columns = spice.read_wrdata(Path(folder) / "isf.txt", ["time", "vd", "v(outp)", "v(outn)"])
        (Path(folder) / "isf.txt").rename(Path(folder) / f"isf_{name}.txt")
        runs.append(columns)
    plus, minus = (crossings(run["time"], run["vd"], 0.0) for run in runs)
    return plus, minus, runs[0], cpu


def sensitivity(plus, minus, kicks, charge=KICK_CHARGE):
    """Phase of each kick, the phase it leaves per coulomb, and the period, from the +charge and -charge runs."""
    count = min(plus.size, minus.size)
    if count < 8 or abs(plus.size - minus.size) > 1:
        raise NoiseError(f"the kicked runs have {plus.size} and {minus.size} edges")
    plus, minus = plus[:count], minus[:count]
    middle = 0.5 * (plus + minus)
    # the mean of the two runs carries no kick to first order, and the start-up has settled by the kicks
    period = float(np.median(np.diff(middle[middle > kicks[0]])))
    steps = phase_steps(middle, 0.5 * (plus - minus), kicks, period)
    return kick_phases(middle, kicks, period), steps / charge, period


def frozen_points(waveform, edges, count=FROZEN):
    """Tank node voltages at count phases of the last whole cycle, from its rising edge on."""
    start, stop = edges[-2], edges[-1]
    phases = 2 * np.pi * np.arange(count) / count
    times = start + (stop - start) * phases / (2 * np.pi)
    positive = np.interp(times, waveform["time"], waveform["v(outp)"])
    negative = np.interp(times, waveform["time"], waveform["v(outn)"])
    return phases, list(zip(positive, negative))


def frozen_spectra(folder, count, frequency):
    """Current noise PSDs into outp, into outn and their cross PSD at each frozen point, on the frequencies
    given, in A^2/Hz."""
    spectra = np.zeros((3, count, frequency.size))
    for index in range(count):
        found = {}
        for name in "pnd":
            columns = spice.read_wrdata(Path(folder) / f"frozen{index}{name}.txt", ["frequency", "onoise_spectrum"])
            found[name] = _loglog(frequency, columns["frequency"], columns["onoise_spectrum"] ** 2)
        spectra[0, index] = found["p"]
        spectra[1, index] = found["n"]
        spectra[2, index] = 0.5 * (found["p"] + found["n"] - found["d"])
    return spectra


def oscillator_noise(coefficients, phases, spectra, white_index, coherent=False):
    """Phase rate PSD (rad^2/s^2/Hz) of the free-running oscillator at each frequency of spectra.

    White noise adds in power over the cycle, each point weighted by the square of its sensitivity. The
    slow excess above the white level keeps its sign over the cycle, so it is weighted by the sensitivity
    itself (Gamma times the noise modulation) before it is squared. The slow noise of the two nodes is
    correlated as the frozen points show, or fully when coherent is set, which bounds a source such as the
    tail that feeds each node in turn.
    """
    positive = fourier_value(coefficients, phases)
    negative = fourier_value(coefficients, phases + np.pi)
    pp, nn, pn = spectra
    white = np.mean(positive ** 2 * pp[:, white_index] + negative ** 2 * nn[:, white_index]
                    + 2 * positive * negative * pn[:, white_index])
    excess_p = np.clip(pp - pp[:, [white_index]], 0, None)
    excess_n = np.clip(nn - nn[:, [white_index]], 0, None)
    excess_pn = pn - pn[:, [white_index]]
    amplitude_p, amplitude_n = np.sqrt(excess_p), np.sqrt(excess_n)
    with np.errstate(invalid="ignore", divide="ignore"):
        correlation = np.where(amplitude_p * amplitude_n > 0,
                               np.clip(excess_pn / (amplitude_p * amplitude_n), -1, 1), 0.0)
    slow_p = np.mean(positive[:, None] * amplitude_p, axis=0)
    slow_n = np.mean(negative[:, None] * amplitude_n, axis=0)
    if coherent:
        slow = (np.abs(slow_p) + np.abs(slow_n)) ** 2
    else:
        slow = slow_p ** 2 + slow_n ** 2 + 2 * np.mean(correlation, axis=0) * slow_p * slow_n
    return white + slow, white


def _loglog(frequency, known, values):
    known = np.asarray(known, dtype=float)
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise NoiseError("a noise spectrum holds zero, negative or non-finite values")
    if frequency.min() < known.min() * 0.999 or frequency.max() > known.max() * 1.001:
        raise NoiseError("a noise spectrum does not cover the frequencies asked for")
    return np.exp(np.interp(np.log(frequency), np.log(known), np.log(values)))


# pump, bias, filter

def pump_deck(corner, band, harmonics):
    """Pump output current noise with UP and DN on at vctrl 0.9 V, once with jelra_bias and once with a
    noiseless reference of the same current, and the short-circuit noise current of jelra_lpf."""
    trims = {f"trim{bit}": corner.vdd * ((pump.NOMINAL_CODE >> bit) & 1) for bit in range(3)}
    low, high = band
    lines = [f"* jelra pump, bias and filter noise at {corner.name}", corner.preamble(), pump.bias_lines(corner),
             f"vup up 0 {corner.vdd}", f"vdn dn 0 {corner.vdd}", "vhold hold 0 0",
             *(f"v{name} {name} 0 {value}" for name, value in trims.items()),
             f"vout out 0 {VCTRL}", "hsense sense 0 vout 1",
             "vibsense ibpump ib 0", "xcp vdd 0 ibpump up dn hold vmid trim0 trim1 trim2 out jelra_cp",
             f"iref ibalone 0 {PUMP_REFERENCE}", f"vmidalone midalone 0 {VCTRL}",
             f"voutalone outalone 0 {VCTRL}", "hsensealone sensealone 0 voutalone 1",
             "xcpalone vdd 0 ibalone up dn hold midalone trim0 trim1 trim2 outalone jelra_cp",
             f"vfilter ctrl 0 {VCTRL}", "hsensefilter sensefilter 0 vfilter 1", "xlpf ctrl 0 jelra_lpf",
             "vinput input 0 dc 0 ac 1", "rinput input 0 1k"]

    # dump buffer at the lock bias, both currents on dump, and the pairs' common nodes seen from out
    for name, up, down in (("buffer", "0", "0"), ("on", "up", "dn"), ("off", "0", "0")):
        source = f"dc {VCTRL} ac 1" if name != "buffer" else f"{VCTRL}"
        lines += [f"iref{name} ib{name} 0 {PUMP_REFERENCE}", f"vmid{name} mid{name} 0 {VCTRL}",
                  f"vout{name} out{name} 0 {source}",
                  f"xcp{name} vdd 0 ib{name} {up} {down} hold mid{name} trim0 trim1 trim2 out{name} jelra_cp"]
    # the noiseless references carry the bias cell's own current at the corner, or the difference of the two
    # runs would hold the change of the pump current with it and not the bias's noise
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op", "let reference = i(vibsense)", "print reference",
              *(f"alter {source} dc = $&reference" for source in ("iref", "irefbuffer", "irefon", "irefoff"))]
    for name in ("sense", "sensealone"):
        lines += [f"noise v({name}) vinput dec 10 {low / 2:.3e} {high * 2:.3e}", "setplot noise1",
                  f"wrdata {name}_band.txt onoise_spectrum", "destroy all",
                  f"noise v({name}) vinput lin {harmonics} {FREF:.6e} {harmonics * FREF:.6e}", "setplot noise1",
                  f"wrdata {name}_harmonics.txt onoise_spectrum", "destroy all"]
    lines += ["noise v(sensefilter) vinput dec 1 1e8 1e9", "setplot noise1",
              "wrdata filter.txt onoise_spectrum", "destroy all",
              f"noise v(xcpbuffer.dump) vinput dec 10 {low / 2:.3e} {high * 2:.3e}", "setplot noise1",
              "wrdata dump_band.txt onoise_spectrum", "destroy all",
              f"ac lin 1 {STEERING_PROBE:.3e} {STEERING_PROBE:.3e}",
              "let steer_on = imag(i(vouton))", "let steer_off = imag(i(voutoff))",
              "print steer_on", "print steer_off", ".endc"]
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    columns = spice.read_wrdata(path, ["frequency", "onoise_spectrum"])
    return columns["frequency"], columns["onoise_spectrum"] ** 2


# detector timing and edge noise

def detector_deck(corner, steps=14):
    """The input stage of the detector's reference buffer held at its trip point, found by bisection, with
    its output noise from 1 MHz up."""
    half = corner.vdd / 2
    return "\n".join([
        f"* jelra detector input stage noise at {corner.name}", corner.preamble(),
        f"vcore core 0 {corner.vdd}", f"vref refsource 0 dc {half:.3f} ac 1", "rref refsource ref 50",
        "cref ref 0 100f", "vfb fb 0 0",
        "xpfd core 0 ref fb refo up dn wide jelra_pfd",
        "xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
        "xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        ".control", "set num_threads=1",
        "setplot const", "let low = 0", f"let high = {corner.vdd}",
        f"repeat {steps}",
        "setplot const", "let middle = (low + high) / 2", "alter vref dc = $&middle", "op",
        f"if v(xpfd.rn1) > {half:.4f}", "let const.low = const.middle", "else", "let const.high = const.middle",
        "end", "destroy all", "end",
        "setplot const", "let trip = middle", "print trip", "alter vref dc = $&middle",
        "noise v(xpfd.rn1) vref dec 10 1e6 1e11",
        "setplot noise1", "set wr_singlescale", "set wr_vecnames", "wrdata detector_noise.txt onoise_spectrum",
        ".endc"]) + "\n"


def detector_timing_deck(corner, cycles=2, max_step=5e-12):
    vdd = corner.vdd
    period = 1 / FREF

    def source(name, delay):
        return (f"v{name} {name}raw 0 pulse(0 {vdd} {1e-9 + delay:.6e} {EDGE:.3e} {EDGE:.3e} "
                f"{period / 2 - EDGE:.6e} {period:.6e})\nr{name} {name}raw {name} 50\nc{name} {name} 0 100f")

    return "\n".join([
        f"* jelra detector timing at {corner.name}", corner.preamble(), pump.bias_lines(corner),
        ".options method=trap", source("ref", 0.0), source("fb", OFFSET),
        "vhold hold 0 0", f"vout out 0 {VCTRL}", f"vheld held 0 {VCTRL}", f"vcore core 0 {vdd}",
        "xpfd core 0 ref fb refo up dn wide jelra_pfd", f".ic {spice.detector_idle(vdd)}",
        "xcp core 0 ib up dn hold held 0 0 core out jelra_cp",
        "xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
        "xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        f".tran 1p {1e-9 + (cycles - 0.5) * period:.6e} 0 {max_step:.2e}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata timing.dat v(up) v(dn) v(xpfd.rn1)", ".endc"]) + "\n"


def detector_timing(corner, folder):
    """Overlap of UP and DN (t_PFD) and the falling slew of the first reference buffer stage, on the last
    reference edge of a short run with the feedback a few picoseconds late."""
    _, cpu = spice.run(detector_timing_deck(corner), folder, "detector_timing")
    data = spice.read_wrdata(Path(folder) / "timing.dat", ["time", "v(up)", "v(dn)", "v(xpfd.rn1)"])
    level = corner.vdd / 2
    after = 1e-9 + 0.75 / FREF
    return (pulse_overlap(data["time"], data["v(up)"], data["v(dn)"], level, after),
            falling_slew(data["time"], data["v(xpfd.rn1)"], level, after), cpu)


def pulse_overlap(time, up, down, level, after):
    """Time in which the first UP and DN pulses that rise after a given time are both above level."""
    bounds = []
    for signal in (up, down):
        rising = crossings(time, signal, level)
        falling = crossings(time, signal, level, rising=False)
        rising = rising[rising > after]
        if rising.size == 0 or not np.any(falling > rising[0]):
            raise NoiseError("the detector gives no whole UP and DN pulse to measure")
        bounds.append((rising[0], falling[falling > rising[0]][0]))
    width = min(bounds[0][1], bounds[1][1]) - max(bounds[0][0], bounds[1][0])
    if width <= 0:
        raise NoiseError("the UP and DN pulses do not overlap")
    return width


def stage_jitter(frequency, density, slew, swing, band=HIGH_BAND):
    """Edge jitter of one gate in seconds, from the output noise of the gate held at its trip point.

    Far above the output pole the noise voltage is the noise current on the node capacitance,
    S_v (2 pi f)^2 = S_i / C^2. An edge spends only swing / slew in the gate's active region, so the noise
    collects over that time (S_i t / 2 C^2) and not to the settled variance that the held gate would reach.
    """
    frequency = _finite("frequency", frequency, 2)
    density = _finite("noise density", density, 2)
    if not slew > 0 or not swing > 0:
        raise NoiseError("the edge needs a positive slew and swing")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise NoiseError("the detector noise does not reach the band above the output pole")
    current = np.mean(density[inside] * (2 * np.pi * frequency[inside]) ** 2)
    return math.sqrt(current * swing / slew / 2) / slew


def falling_slew(time, signal, level, after):
    """Slope in V/s of the first falling crossing of level after a given time, from the samples about it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edge = crossings(time, signal, level, rising=False)
    edge = edge[edge > after]
    if edge.size == 0:
        raise NoiseError("the buffer stage has no falling edge to measure")
    index = np.searchsorted(time, edge[0])
    if index < 2 or index + 2 > time.size:
        raise NoiseError("the falling edge lies at the end of the record")
    window = slice(index - 2, index + 2)
    slope = np.polyfit(time[window], signal[window], 1)[0]
    if slope >= 0:
        raise NoiseError("the falling edge does not fall")
    return -slope


# budget

def lock_band(corner, folder, frequency, first=(8, 9, 10)):
    """Tuning curves of three neighbouring codes, moved along the bank until one reaches the frequency.
    Returns the code, vtune and oscillator gain there, and the CPU seconds."""
    codes, cpu = list(first), 0.0
    for _ in range(5):
        details = {}
        table = oscillator.tuning(corner, folder, codes, details)
        cpu += details["cpu_seconds"]
        try:
            code, vtune = oscillator.lock_point(table, frequency)
            gain = np.interp(vtune, table[code][0], oscillator.slope(*table[code]))
            return code, vtune, float(gain), cpu
        except ValueError:
            lowest = min(values.min() for _, values in table.values())
            step = 3 if lowest > frequency else -3
            codes = [code + step for code in codes]
            if codes[0] < 0 or codes[-1] > 15:
                break
    raise NoiseError(f"no bank code reaches {frequency / 1e9:.3f} GHz")


def budget(corner, folder, loop, lock=None):
    """Phase noise by source and integrated jitter over the band, all estimates. Writes phase_noise.csv and
    phase_noise.png into folder and returns the figures.

    lock is the (code, vtune) of N x 160 MHz where the caller has the tuning curves already at this corner,
    which saves their sweep. Without it the budget sweeps three codes itself.
    """
    if not isinstance(loop, Loop):
        raise NoiseError("budget needs a Loop of the fitted values")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    carrier = loop.n * FREF
    frequency = band_frequencies()
    cpu = {}

    # oscillator
    if lock is None:
        code, vtune, kvco, cpu["tuning"] = lock_band(corner, folder / "tuning", carrier)
    else:
        code, vtune = int(lock[0]), float(lock[1])
        kvco = math.nan
        if not 0 <= code <= 15 or not oscillator.VMIN <= vtune <= oscillator.VMAX:
            raise NoiseError(f"the lock point {lock!r} lies outside the bank or the tuning window")
    period = 1 / carrier
    kicks = kick_times(ISF_SETTLE, period)
    stop = kicks[-1] + (KICK_SPACING + 2) * period
    plus, minus, waveform, cpu["kicks"] = oscillator_edges(corner, folder / "isf", code, vtune, kicks, stop)
    phases, values, period = sensitivity(plus, minus, kicks)
    coefficients = fourier_fit(phases, values)
    points_phase, points = frozen_points(waveform, plus)
    text, cpu["frozen"] = spice.run(frozen_deck(corner, code, vtune, points), folder / "frozen", "frozen")
    shares = device_shares(text, ("xbias.", "xvco."))
    grid = np.append(frequency, 1 / period)
    spectra = frozen_spectra(folder / "frozen", len(points), grid)
    rate, white = oscillator_noise(coefficients, points_phase, spectra, grid.size - 1)
    bound, _ = oscillator_noise(coefficients, points_phase, spectra, grid.size - 1, coherent=True)
    free_running = rate[:-1] / (2 * (2 * np.pi * frequency) ** 2)
    bound = bound[:-1] / (2 * (2 * np.pi * frequency) ** 2) * oscillator_transfer(loop, frequency)

    # pump, bias and filter
    text, cpu["pump"] = spice.run(pump_deck(corner, BAND, ALIASES), folder / "pump", "pump")
    pump_folder = folder / "pump"
    known, together = read_spectrum(pump_folder / "sense_band.txt")
    _, alone = read_spectrum(pump_folder / "sensealone_band.txt")
    harmonic_frequency, together_harmonics = read_spectrum(pump_folder / "sense_harmonics.txt")
    _, alone_harmonics = read_spectrum(pump_folder / "sensealone_harmonics.txt")
    if harmonic_frequency.size != ALIASES:
        raise NoiseError(f"{harmonic_frequency.size} pump harmonics read, {ALIASES} asked for")
    _, filter_current = read_spectrum(pump_folder / "filter.txt")
    dump_known, dump_voltage = read_spectrum(pump_folder / "dump_band.txt")
    probes = spice.measures(text, ["steer_on", "steer_off"])
    common = steering_capacitance(probes["steer_on"], probes["steer_off"])
    overlap, slew, cpu["detector_timing"] = detector_timing(corner, folder / "detector")
    duty = overlap / (1 / FREF)
    pump_band = _loglog(frequency, known, alone)
    bias_band = np.clip(_loglog(frequency, known, together) - pump_band, 0, None)
    bias_harmonics = np.clip(together_harmonics - alone_harmonics, 0, None)
    current_to_phase = (2 * np.pi / loop.icp) ** 2
    reference = reference_transfer(loop, frequency)
    ssb = {"vco": free_running * oscillator_transfer(loop, frequency),
           "pump": switched_noise(duty, pump_band, alone_harmonics) * current_to_phase * reference / 2,
           "bias": switched_noise(duty, bias_band, bias_harmonics) * current_to_phase * reference / 2,
           "dump": sampled_charge_noise(common, _loglog(frequency, dump_known, dump_voltage))
           * current_to_phase * reference / 2}
    resistor_voltage = filter_current[-1] * loop.r1 ** 2
    ssb["r1"] = resistor_voltage * resistor_transfer(loop, frequency) / 2

    # detector and divider edges
    _, cpu["detector_noise"] = spice.run(detector_deck(corner), folder / "detector", "detector_noise")
    stage = stage_jitter(*read_spectrum(folder / "detector" / "detector_noise.txt"), slew, corner.vdd)
    ssb["pfd"] = edge_phase_noise(math.sqrt(2 * DETECTOR_STAGES) * stage) * reference / 2
    ssb["divider"] = edge_phase_noise(math.sqrt(DIVIDER_STAGES) * stage) * reference / 2

    figures = {f"jitter_{name}_ps": integrated_jitter(frequency, ssb[name], carrier) * 1e12 for name in SOURCES}
    total = sum(ssb.values())
    figures = {"jitter_ps": integrated_jitter(frequency, total, carrier) * 1e12} | figures
    at_1mhz = np.argmin(np.abs(frequency - 1e6))
    figures |= {
        "jitter_vco_coherent_ps": integrated_jitter(frequency, bound, carrier) * 1e12,
        "jitter_vco_white_ps": integrated_jitter(frequency, white / (2 * (2 * np.pi * frequency) ** 2)
                                                 * oscillator_transfer(loop, frequency), carrier) * 1e12,
        "vco_free_dbc_1mhz": 10 * math.log10(free_running[at_1mhz]),
        "vco_white_dbc_1mhz": 10 * math.log10(white / (2 * (2 * np.pi * 1e6) ** 2)),
        "total_dbc_1mhz": 10 * math.log10(total[at_1mhz]),
        "isf_rms_per_pc": float(np.sqrt(np.mean(fourier_value(coefficients, np.linspace(0, 2 * np.pi, 64,
                                                                                         endpoint=False)) ** 2))) * 1e-12,
        "isf_mean_per_pc": float(coefficients[0]) * 1e-12,
        "lock_code": code,
        "lock_vtune": vtune,
        "kvco_lock_mhz": kvco / 1e6 if lock is None else None,
        "vco_node_noise_bias_pct": 100 * shares["xbias."],
        "vco_node_noise_core_pct": 100 * shares["xvco."],
        "vco_period_ps": period * 1e12,
        "t_pfd_ps": overlap * 1e12,
        "pump_duty": duty,
        "steering_common_ff": common * 1e15,
        "buffer_slew_v_per_ns": slew * 1e-9,
        "stage_jitter_fs": stage * 1e15,
        "noise_cpu_s": sum(cpu.values()),
    } | {f"cpu_{name}_s": seconds for name, seconds in cpu.items()}
    figures = {name: value for name, value in figures.items() if value is not None}
    for name, value in figures.items():
        if not math.isfinite(value) or (name.startswith("jitter") and value <= 0):
            raise NoiseError(f"{name} came out as {value!r}")

    write_table(folder / "phase_noise.csv", frequency, ssb, total)
    plot(folder / "phase_noise.png", frequency, ssb, total,
         f"jelra phase noise at {corner.name}: schematic blocks, loop model, estimate")
    with open(folder / "isf.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["phase_rad", "sensitivity_rad_per_pc"])
        for phase, value in sorted(zip(phases, values)):
            writer.writerow([f"{phase:.4f}", f"{value * 1e-12:.5f}"])
    return figures


def write_table(path, frequency, ssb, total):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["offset_hz"] + [f"{name}_dbc_hz" for name in SOURCES] + ["total_dbc_hz"])
        for index, offset in enumerate(frequency):
            writer.writerow([f"{offset:.5g}"] + [f"{10 * math.log10(max(ssb[name][index], 1e-300)):.2f}"
                                                 for name in SOURCES]
                            + [f"{10 * math.log10(total[index]):.2f}"])


def plot(path, frequency, ssb, total, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=100)
    for name in SOURCES:
        axes.semilogx(frequency, 10 * np.log10(np.maximum(ssb[name], 1e-300)), linewidth=0.9, label=LABELS[name])
    axes.semilogx(frequency, 10 * np.log10(total), color="black", linewidth=1.2, linestyle="--", label="total")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


DESIGN_LOOP = Loop(icp=100e-6, kvco=125e6, n=30, r1=19e3, c1=30e-12, c2=1.8e-12)


def main():
    # the model bench passes the loop fitted at the corner; run alone, the budget takes the design values
    corner = spice.Corner()
    loop = DESIGN_LOOP
    try:
        figures = budget(corner, corner.folder / "noise", loop)
    except (spice.SimulationError, ValueError) as failure:
        print(f"noise budget failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
