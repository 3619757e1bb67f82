"""Oscillator characterisation: tuning curves of bank codes with the real tank loads, lock points and fits."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jelra import spice
from jelra.measure.edges import crossings

VMIN, VMID, VMAX = 0.35, 0.9, 1.45
SETTLE = 2.5e-9
MAX_STEP = 4e-12
CYCLES = 3
SPAN = 0.12
CODES = tuple(range(16))
TARGETS = (4.80e9, 4.96e9)
COUNT_CYCLES = 256

# fixed points: the frequency between start and stop of a run at a held vtune
HOLD = (6e-9, 14e-9)
SHORT_HOLD = (5e-9, 10e-9)
CHECK_VOLTAGES = (0.55, 0.9, 1.25)
VERIFY_VOLTAGES = (0.7, 1.1)


def rising_crossings(time, signal):
    """Interpolated times at which signal rises through zero."""
    if np.size(time) < 3:
        raise ValueError("a tank waveform needs at least three samples")
    return crossings(time, signal, 0.0)


@dataclass(frozen=True)
class Ramp:
    start: float
    stop: float
    seconds: float
    checks: tuple = CHECK_VOLTAGES
    kick: float = 200e-6


# The fast ramp lags 90 to 140 mV, more at the top, so it stops higher and its lag is measured nearer the ends of
# the window, where the lag is held at its last measured value. It enters the window near 5 ns, where code 15 at
# ss had reached only three quarters of its amplitude from the 200 uA kick and read 16 MHz low at 0.35 V, so its
# kick is ten times larger.
SLOW_RAMP = Ramp(0.15, 1.58, 27.5e-9)
FAST_RAMP = Ramp(0.12, 1.72, 17e-9, (0.45, 0.9, 1.35), 2e-3)


def frequency_trace(time, signal, control, cycles=CYCLES):
    """Frequency over blocks of whole cycles, with the control voltage at the middle of each block."""
    edges = rising_crossings(time, signal)
    if edges.size < cycles + 1:
        raise ValueError(f"only {edges.size} rising edges, at least {cycles + 1} needed")
    starts = edges[:-cycles:cycles]
    stops = edges[cycles::cycles]
    frequency = cycles / (stops - starts)
    middle = np.interp(0.5 * (starts + stops), np.asarray(time, dtype=float), np.asarray(control, dtype=float))
    return middle, frequency


def curve(control, frequency, low=VMIN, high=VMAX):
    """A tuning curve clipped to the window, sorted by control voltage, with its ends interpolated."""
    control = np.asarray(control, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if control.shape != frequency.shape or control.size < 4:
        raise ValueError("a tuning curve needs matching control and frequency arrays of four points or more")
    order = np.argsort(control)
    control, frequency = control[order], frequency[order]
    if control[0] > low or control[-1] < high:
        raise ValueError(f"the curve covers {control[0]:.3f} to {control[-1]:.3f} V, not the window")
    inside = (control > low) & (control < high)
    ends = np.interp([low, high], control, frequency)
    return (np.concatenate(([low], control[inside], [high])),
            np.concatenate(([ends[0]], frequency[inside], [ends[1]])))


def lag_offsets(control, frequency, checks):
    """How far the ramp's control voltage runs ahead of a fixed one of equal frequency, at each check point.

    checks maps a fixed control voltage to the frequency measured there.
    """
    control = np.asarray(control, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if control.shape != frequency.shape or control.size < 4 or len(checks) < 1:
        raise ValueError("a lag needs a ramp curve and at least one fixed point")
    order = np.argsort(frequency)
    voltages = np.array(sorted(checks))
    lags = []
    for voltage in voltages:
        target = checks[voltage]
        if not frequency.min() <= target <= frequency.max():
            raise ValueError(f"the fixed point at {voltage} V lies outside the ramp")
        lags.append(np.interp(target, frequency[order], control[order]) - voltage)
    return voltages, np.array(lags)


def remove_lag(control, voltages, lags):
    """Ramp control voltages moved back by the lag, interpolated between the check points."""
    return np.asarray(control, dtype=float) - np.interp(control, voltages, lags)


def slope(control, frequency, span=SPAN):
    """Local gain in Hz/V from a straight-line fit over span volts about each point, or its three nearest."""
    control = np.asarray(control, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if control.shape != frequency.shape or control.size < 3:
        raise ValueError("a gain needs matching control and frequency arrays of three points or more")
    gain = np.empty_like(control)
    for index, centre in enumerate(control):
        near = np.abs(control - centre) <= span / 2
        if np.count_nonzero(near) < 3:
            near = np.argsort(np.abs(control - centre))[:3]
        gain[index] = np.polyfit(control[near], frequency[near], 1)[0]
    return gain



def lock_point(table, frequency, vmid=VMID):
    """The code whose curve reaches frequency nearest to mid-tune, and the control voltage there."""
    best = None
    for code, (control, values) in table.items():
        control = np.asarray(control, dtype=float)
        values = np.asarray(values, dtype=float)
        if not values.min() <= frequency <= values.max():
            continue
        order = np.argsort(values)
        voltage = float(np.interp(frequency, values[order], control[order]))
        if best is None or abs(voltage - vmid) < abs(best[1] - vmid):
            best = (code, voltage)
    if best is None:
        raise ValueError(f"no code reaches {frequency / 1e9:.4f} GHz")
    return best


def lock_gain(table, frequency, vmid=VMID):
    """Lock code, control voltage and local gain in Hz/V where the bank reaches frequency."""
    code, voltage = lock_point(table, frequency, vmid)
    control, values = table[code]
    return code, voltage, float(np.interp(voltage, control, slope(control, values)))



def netlist_has(corner, cell):
    text = corner.netlist.read_text().lower()
    return f".subckt {cell} " in text


def loads(corner):
    """Bias, converter buffer and divider where their cells exist, stand-ins where they do not."""
    lines = []
    if netlist_has(corner, "jelra_bias"):
        lines += ["xbias vbias 0 vbias ibcp ibvco ibbuf ibcml vmid jelra_bias", "vcp ibcp 0 {vdd}"]
    else:
        lines += ["iibvco ibvco 0 100u", "iibbuf ibbuf 0 20u", "iibcml ibcml 0 50u"]
    if netlist_has(corner, "jelra_cml"):
        lines += ["vcml vcml 0 {vdd}", "xcml vcml 0 ibcml outp outn clkp clkn jelra_cml",
                  "xclock clkp clkn 0 converter_clock_load"]
    else:
        lines += ["cstandp outp 0 30f", "cstandn outn 0 30f", "rcmlstand ibcml vbias 10k"]
    if netlist_has(corner, "jelra_div23"):
        lines += ["vdiv vdiv 0 {vdd}", "xdiv vdiv 0 ck cko 0 modout 0 jelra_div23", "cdiv cko 0 5f"]
    else:
        lines += ["cstandck ck 0 15f",
                  "xstandn ckb ck 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                  "xstandp ckb ck vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=0.15"]
    return "\n".join(lines)


def bits(code):
    return "\n".join(f"vb{index} b{index} 0 {{vdd*{(code >> index) & 1}}}" for index in range(4))


def circuit(corner, tune, kick=200e-6):
    return f"""{corner.preamble('jelra_coil.spice', 'converter_clock_load.spice')}
vvco vvco 0 {{vdd}}
vbuf vbuf 0 {{vdd}}
vbias vbias 0 {{vdd}}
ven en 0 {{vdd}}
{bits(0)}
{tune}
ikick outp 0 pwl(0 0 10p {kick:.4g} 100p {kick:.4g} 110p 0)

xvco vvco 0 ibvco en vtune b0 b1 b2 b3 outp outn jelra_vco
xcoil outp outn 0 jelra_coil
xbuf vbuf 0 ibbuf outp outn ck jelra_ckbuf
{loads(corner)}

.save v(outp) v(outn) v(vtune) v(ck) i(vvco) i(vbuf) i(vtune)
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def code_changes(corner, code):
    return "\n".join(f"alter vb{index} dc = {corner.vdd * ((code >> index) & 1)}" for index in range(4))


def sweep_deck(corner, codes, ramp=SLOW_RAMP):
    source = (f"vtune vtune 0 pwl(0 {ramp.start} {SETTLE:.3e} {ramp.start} {SETTLE + ramp.seconds:.3e} "
              f"{ramp.stop})")
    runs = [f"""{code_changes(corner, code)}
tran 4p {SETTLE + ramp.seconds:.4e} 0 {MAX_STEP:.1e}
let vd = v(outp) - v(outn)
let ivco = -i(vvco)
let ibuffer = -i(vbuf)
let itune = -i(vtune)
wrdata code{code}.txt vd v(vtune) v(ck) ivco ibuffer itune
destroy all
reset""" for code in codes]
    return f"* jelra vco tuning at {corner.name}\n" + circuit(corner, source, ramp.kick) + "\n".join(runs) + "\n.endc\n"


def fixed_deck(corner, points, hold=HOLD):
    runs = [f"""{code_changes(corner, code)}
alter vtune dc = {voltage}
tran 4p {hold[1]:.4e} 0 {MAX_STEP:.1e}
let vd = v(outp) - v(outn)
wrdata fixed_{code}_{int(round(voltage * 1000))}.txt vd v(vtune)
destroy all
reset""" for code, voltages in points.items() for voltage in voltages]
    return (f"* jelra vco fixed tuning points at {corner.name}\n" + circuit(corner, f"vtune vtune 0 dc {VMID}")
            + "\n".join(runs) + "\n.endc\n")


def tuning(corner, folder, codes=CODES, details=None, verify=True, ramp=SLOW_RAMP):
    """Tuning curve of each code at the corner: {code: (vtune, frequency in Hz)} over the window.

    The ramp's lag is measured at fixed points of the middle code and removed from every curve. With verify set,
    two more codes get a fixed point each, which only check that removal.
    """
    codes = list(codes)
    log, seconds = spice.run(sweep_deck(corner, codes, ramp), folder, "vco_tuning")
    raw = {}
    for code in codes:
        columns = spice.read_wrdata(f"{folder}/code{code}.txt",
                                    ["time", "vd", "v(vtune)", "v(ck)", "ivco", "ibuffer", "itune"])
        time = columns["time"]
        running = time >= SETTLE
        raw[code] = frequency_trace(time[running], columns["vd"][running], columns["v(vtune)"][running])
        if details is not None:
            details[code] = columns

    check_code, points = fixed_plan(codes, verify, ramp.checks)
    found, more = fixed_points(corner, folder, points)
    checks = {voltage: found[(check_code, voltage)] for voltage in ramp.checks}
    voltages, lags = lag_offsets(*raw[check_code], checks)
    table = {code: curve(remove_lag(raw[code][0], voltages, lags), raw[code][1]) for code in codes}
    if details is not None:
        details["cpu_seconds"] = seconds + more
        details["checks"] = found
        details["lags"] = dict(zip(voltages, lags))
        details["verify"] = {key: value for key, value in found.items() if key[0] != check_code}
    return table


def fixed_plan(codes, verify=True, checks=CHECK_VOLTAGES):
    """The code whose fixed points measure the ramp's lag, and the fixed points {code: voltages} to run."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to tune")
    check_code = codes[len(codes) // 2]
    points = {check_code: tuple(checks)}
    if verify and len(codes) >= 3:
        points |= {code: (voltage,) for code, voltage in zip((codes[2], codes[-3]), VERIFY_VOLTAGES)
                   if code != check_code}
    return check_code, points


def fixed_points(corner, folder, points, hold=HOLD):
    """Frequency at fixed control voltages, {(code, voltage): Hz}, and the CPU seconds it took.

    hold gives the start and stop of the measurement in each run. The frequency still falls by about 0.3 MHz/ns
    at 10 ns, so SHORT_HOLD reads about 1 MHz above HOLD and serves only searches that check their result later.
    """
    log, seconds = spice.run(fixed_deck(corner, points, hold), folder, "vco_fixed")
    found = {}
    for code, voltages in points.items():
        for voltage in voltages:
            columns = spice.read_wrdata(f"{folder}/fixed_{code}_{int(round(voltage * 1000))}.txt",
                                        ["time", "vd", "v(vtune)"])
            late = columns["time"] >= hold[0]
            edges = rising_crossings(columns["time"][late], columns["vd"][late])
            found[(code, voltage)] = (edges.size - 1) / (edges[-1] - edges[0])
    return found, seconds


def tune_capacitance(columns, low=VMID - 0.05, high=VMID + 0.05):
    """Charge drawn by vtune per volt of ramp between low and high, in farads.

    The charge is taken over whole tank cycles, because the varactors return a ripple current at twice the
    tank frequency that is larger than the charge of the ramp.
    """
    time, control, current = columns["time"], columns["v(vtune)"], columns["itune"]
    after = time >= SETTLE
    edges = rising_crossings(time[after], columns["vd"][after])
    level = np.interp(edges, time, control)
    inside = edges[(level >= low) & (level <= high)]
    if inside.size < 5:
        raise ValueError(f"only {inside.size} tank cycles start between {low} and {high} V")
    start, stop = inside[0], inside[-1]
    between = (time > start) & (time < stop)
    points = np.concatenate(([start], time[between], [stop]))
    charge = np.trapezoid(np.interp(points, time, current), points)
    return charge / (np.interp(stop, time, control) - np.interp(start, time, control))




# lock tunings

FREF = 160e6
FIT_SPAN = 0.3
GUESS_CODES = (0, 8, 15)
TOP_CODE = 15
KVCO_GUESS = 122e6
KVCO_FREQUENCY = 4.8e9


@dataclass
class Tuning:
    band: int
    vtune: float
    f0: float
    vfit: float
    k1: float
    k2: float
    k3: float
    ctune: float
    cpu_s: float

    def frequency(self, voltage):
        x = voltage - self.vfit
        return self.f0 + x * (self.k1 + x * (self.k2 + x * self.k3))


def fit_band(control, frequency, target, centre, span=FIT_SPAN):
    """vtune at which a band reaches the target, and a cubic of frequency about that vtune over span volts."""
    control = np.asarray(control, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    for _ in range(2):
        near = np.abs(control - centre) <= span
        if np.count_nonzero(near) < 6:
            raise ValueError(f"only {np.count_nonzero(near)} tuning points within {span} V of {centre:.3f} V")
        k3, k2, k1, f0 = np.polyfit(control[near] - centre, frequency[near], 3)
        roots = np.roots([k3, k2, k1, f0 - target])
        real = roots[np.abs(roots.imag) < 1e-9].real
        inside = real[np.abs(real) <= span]
        if inside.size == 0:
            raise ValueError(f"the fitted curve does not reach {target / 1e9:.4f} GHz within {span} V")
        centre += float(inside[np.argmin(np.abs(inside))])
    k3, k2, k1, f0 = np.polyfit(control[near] - centre, frequency[near], 3)
    return centre, (f0, k1, k2, k3)


@dataclass
class BankGuess:
    """1/f^2 at mid-tune as a straight line in the code, from a few fixed points."""
    intercept: float
    per_code: float

    def frequency(self, code):
        return 1 / np.sqrt(self.intercept + self.per_code * code)

    def band(self, target):
        code = (1 / target ** 2 - self.intercept) / self.per_code
        return int(np.clip(round(code), 0, TOP_CODE))

    def search(self, target):
        """Codes that the logic's band search visits: the coarse bits from the top, kept while the band is at or
        above the target, then the coarse code and its two neighbours."""
        code, visited = 0, []
        for bit in (8, 4, 2, 1):
            trial = code | bit
            visited.append(trial)
            if self.frequency(trial) >= target:
                code = trial
        visited += [neighbour for neighbour in (code - 1, code, code + 1) if 0 <= neighbour <= TOP_CODE]
        return sorted(set(visited))


def fit_guess(points):
    """BankGuess from {code: frequency at mid-tune} of two codes or more."""
    codes = np.array(sorted(points), dtype=float)
    if codes.size < 2:
        raise ValueError("a bank guess needs two codes or more")
    frequency = np.array([points[int(code)] for code in codes], dtype=float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("a bank guess needs finite positive frequencies")
    inverse = 1 / frequency ** 2
    per_code, intercept = np.polyfit(codes, inverse, 1)
    if per_code <= 0:
        raise ValueError("the bank does not lower the frequency as the code rises")
    return BankGuess(float(intercept), float(per_code))


def bank_guess(corner, folder, codes=GUESS_CODES, hold=HOLD):
    """BankGuess of the corner from fixed points at mid-tune, and the CPU seconds it took."""
    found, seconds = fixed_points(corner, folder, {code: (VMID,) for code in codes}, hold)
    return fit_guess({code: found[(code, VMID)] for code in codes}), seconds


def gain_guess(frequency):
    """Kvco expected at a frequency. With the varactors' dC/dV alike in every band, Kvco goes as f^3."""
    return KVCO_GUESS * (frequency / KVCO_FREQUENCY) ** 3


def at_mid_tune(frequency, vtune):
    """A band's frequency at vmid, carried from the one found at vtune along the expected gain."""
    return frequency + gain_guess(frequency) * (VMID - vtune)


def first_tune(guess, band, target, offset=0.0):
    """vtune at which the guess, moved up by offset, puts the band on the target, held to the window."""
    middle = guess.frequency(band) + offset
    return float(np.clip(VMID + (target - middle) / gain_guess(target), VMIN, VMAX))


def bracketed(table, band):
    """True when both neighbours of the band are in the table or beyond the bank."""
    return all(neighbour in table or not 0 <= neighbour <= TOP_CODE for neighbour in (band - 1, band + 1))


def lock_table(corner, folder, divides, search=False, widen=3):
    """Tuning curves of the lock bands of each N and their neighbours, with the codes of the band search where
    search is set. Returns the table, the sweeps' columns by code, the guess and the CPU seconds.

    The lock bands come from a guess at mid-tune, and the sweep widens where the band found has a neighbour
    not yet run, because that neighbour might reach the target nearer mid-tune.
    """
    folder = Path(folder)
    guess, cpu = bank_guess(corner, folder / "guess")
    wanted = set()
    for divide in divides:
        band = guess.band(divide * FREF)
        wanted |= {code for code in (band - 1, band, band + 1) if 0 <= code <= TOP_CODE}
        if search:
            wanted |= set(guess.search(divide * FREF))
    table, details = {}, {}
    for round_index in range(widen + 1):
        more = sorted(wanted - set(table))
        if not more:
            break
        if round_index == widen:
            raise ValueError(f"the lock bands were not bracketed after {widen} widenings of the sweep")
        found = {}
        table |= tuning(corner, folder / f"sweep{round_index}", more, found, verify=False)
        cpu += found.pop("cpu_seconds")
        details |= {code: columns for code, columns in found.items() if isinstance(code, int)}
        for divide in divides:
            band, _ = lock_point(table, divide * FREF)
            if not bracketed(table, band):
                wanted |= {code for code in (band - 1, band + 1) if 0 <= code <= TOP_CODE}
    return table, details, guess, cpu


def lock_tuning(table, details, divide, cpu=0.0):
    """Tuning of one N from a table that brackets its lock band."""
    target = divide * FREF
    band, vtune = lock_point(table, target)
    if not bracketed(table, band):
        raise ValueError(f"N = {divide}: band {band} has a neighbour that was not swept")
    vtune, (f0, k1, k2, k3) = fit_band(*table[band], target, vtune)
    return Tuning(band=band, vtune=vtune, f0=f0, vfit=vtune, k1=k1, k2=k2, k3=k3,
                  ctune=tune_capacitance(details[band]), cpu_s=cpu)
