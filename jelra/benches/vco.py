"""Oscillator bench: tuning curves of every bank code with the real tank loads."""

import csv
import resource
import sys

import numpy as np

from jelra import spice
from jelra.measure.edges import crossings

VMIN, VMID, VMAX = 0.35, 0.9, 1.45
RAMP_START, RAMP_STOP = 0.15, 1.58
SETTLE = 2.5e-9
RAMP = 27.5e-9
MAX_STEP = 4e-12
CYCLES = 3
SPAN = 0.12
CODES = tuple(range(16))
TARGETS = (4.80e9, 4.96e9)
COUNT_CYCLES = 256
CHECK_VOLTAGES = (0.55, 0.9, 1.25)
VERIFY_VOLTAGES = (0.7, 1.1)


def rising_crossings(time, signal):
    """Interpolated times at which signal rises through zero."""
    if np.size(time) < 3:
        raise ValueError("a tank waveform needs at least three samples")
    return crossings(time, signal, 0.0)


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


def band_figures(table, vmid=VMID, targets=TARGETS):
    """Range, step, overlap, reach and gain of a bank, from curves already clipped to the window.

    table maps each code to (control, frequency); code 0 is the highest band.
    """
    codes = sorted(table)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise ValueError("the table needs two or more consecutive codes")
    middle = np.array([np.interp(vmid, *table[code]) for code in codes])
    lowest = np.array([table[code][1].min() for code in codes])
    highest = np.array([table[code][1].max() for code in codes])
    steps = middle[:-1] - middle[1:]
    step = (middle[0] - middle[-1]) / (len(codes) - 1)
    if step <= 0:
        raise ValueError("the bank does not lower the frequency as the code rises")
    overlap = 100 * (highest[1:] - lowest[:-1]) / step

    reach, gain_low, gain_high, used = [], [], [], []
    for index, code in enumerate(codes):
        control, frequency = table[code]
        neighbours = steps[max(index - 1, 0):index + 1]
        needed = 0.5 * np.mean(np.abs(neighbours)) + middle[index] / COUNT_CYCLES
        reach.append(min(highest[index] - middle[index], middle[index] - lowest[index]))
        gain = slope(control, frequency)
        within = np.abs(frequency - middle[index]) <= needed
        gain_low.append(gain[within].min())
        gain_high.append(gain[within].max())
        if any(abs(middle[index] - target) <= needed for target in targets):
            used.append(index)

    figures = {
        "f_low_ghz": lowest.min() / 1e9,
        "f_high_ghz": highest.max() / 1e9,
        "overlap_min_pct": overlap.min(),
        "kvco_min": min(gain_low) / 1e6,
        "kvco_max": max(gain_high) / 1e6,
        "reach_min_mhz": min(reach) / 1e6,
        "step_mhz": step / 1e6,
    }
    if used:
        figures["kvco_lock_min"] = min(gain_low[index] for index in used) / 1e6
        figures["kvco_lock_max"] = max(gain_high[index] for index in used) / 1e6
    return figures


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


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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


def circuit(corner, tune):
    return f"""{corner.preamble('jelra_coil.spice', 'converter_clock_load.spice')}
vvco vvco 0 {{vdd}}
vbuf vbuf 0 {{vdd}}
vbias vbias 0 {{vdd}}
ven en 0 {{vdd}}
{bits(0)}
{tune}
ikick outp 0 pwl(0 0 10p 200u 100p 200u 110p 0)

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


def sweep_deck(corner, codes):
    ramp = f"vtune vtune 0 pwl(0 {RAMP_START} {SETTLE:.3e} {RAMP_START} {SETTLE + RAMP:.3e} {RAMP_STOP})"
    runs = [f"""{code_changes(corner, code)}
tran 4p {SETTLE + RAMP:.4e} 0 {MAX_STEP:.1e}
let vd = v(outp) - v(outn)
let ivco = -i(vvco)
let ibuffer = -i(vbuf)
let itune = -i(vtune)
wrdata code{code}.txt vd v(vtune) v(ck) ivco ibuffer itune
destroy all
reset""" for code in codes]
    return f"* jelra vco tuning at {corner.name}\n" + circuit(corner, ramp) + "\n".join(runs) + "\n.endc\n"


def fixed_deck(corner, points):
    runs = [f"""{code_changes(corner, code)}
alter vtune dc = {voltage}
tran 4p 14n 0 {MAX_STEP:.1e}
let vd = v(outp) - v(outn)
wrdata fixed_{code}_{int(round(voltage * 1000))}.txt vd v(vtune)
destroy all
reset""" for code, voltages in points.items() for voltage in voltages]
    return (f"* jelra vco fixed tuning points at {corner.name}\n" + circuit(corner, f"vtune vtune 0 dc {VMID}")
            + "\n".join(runs) + "\n.endc\n")


def tuning(corner, folder, codes=CODES, details=None):
    """Tuning curve of each code at the corner: {code: (vtune, frequency in Hz)} over the window.

    The ramp's lag is measured at fixed points of the middle code and removed from every curve.
    """
    codes = list(codes)
    log, seconds = spice.run(sweep_deck(corner, codes), folder, "vco_tuning")
    raw = {}
    for code in codes:
        columns = spice.read_wrdata(f"{folder}/code{code}.txt",
                                    ["time", "vd", "v(vtune)", "v(ck)", "ivco", "ibuffer", "itune"])
        time = columns["time"]
        ramp = time >= SETTLE
        raw[code] = frequency_trace(time[ramp], columns["vd"][ramp], columns["v(vtune)"][ramp])
        if details is not None:
            details[code] = columns

    check_code = codes[len(codes) // 2]
    points = {check_code: CHECK_VOLTAGES}
    points |= {code: (voltage,) for code, voltage in zip((codes[2], codes[-3]), VERIFY_VOLTAGES) if code != check_code}
    found, more = fixed_points(corner, folder, points)
    checks = {voltage: found[(check_code, voltage)] for voltage in CHECK_VOLTAGES}
    voltages, lags = lag_offsets(*raw[check_code], checks)
    table = {code: curve(remove_lag(raw[code][0], voltages, lags), raw[code][1]) for code in codes}
    if details is not None:
        details["cpu_seconds"] = seconds + more
        details["checks"] = found
        details["lags"] = dict(zip(voltages, lags))
        details["verify"] = {key: value for key, value in found.items() if key[0] != check_code}
    return table


def fixed_points(corner, folder, points):
    """Frequency at fixed control voltages, {(code, voltage): Hz}, and the CPU seconds it took."""
    log, seconds = spice.run(fixed_deck(corner, points), folder, "vco_fixed")
    found = {}
    for code, voltages in points.items():
        for voltage in voltages:
            columns = spice.read_wrdata(f"{folder}/fixed_{code}_{int(round(voltage * 1000))}.txt",
                                        ["time", "vd", "v(vtune)"])
            late = columns["time"] >= 6e-9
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


def plot(table, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=100)
    for code in sorted(table):
        control, frequency = table[code]
        axes.plot(control, frequency / 1e9, linewidth=0.9, color=pyplot.cm.viridis(code / 15))
        axes.annotate(str(code), (control[-1], frequency[-1] / 1e9), fontsize=6, xytext=(2, -2),
                      textcoords="offset points")
    for target in TARGETS:
        axes.axhline(target / 1e9, color="grey", linewidth=0.6, linestyle="--")
    axes.axvline(VMID, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.set_xlim(VMIN, VMAX + 0.07)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    corner = spice.Corner()
    folder = corner.folder
    details = {}
    try:
        table = tuning(corner, folder, CODES, details)
        figures = band_figures(table)

        # supply and vtune load at the band nearest mid-range
        middle_code = min(CODES, key=lambda code: abs(np.interp(VMID, *table[code]) - 4.88e9))
        columns = details[middle_code]
        running = columns["time"] >= SETTLE
        figures["power_mw"] = corner.vdd * np.mean(columns["ivco"][running]) * 1e3
        figures["ctune_pf"] = tune_capacitance(columns) * 1e12
        figures["ckbuf_power_mw"] = corner.vdd * np.mean(columns["ibuffer"][running]) * 1e3
        figures["ramp_lag_mv"] = 1e3 * max(abs(lag) for lag in details["lags"].values())
        figures["ramp_error_mhz"] = max(abs(np.interp(voltage, *table[code]) - value)
                                        for (code, voltage), value in details["verify"].items()) / 1e6

        missed, swing = [], []
        for code in CODES:
            columns = details[code]
            running = columns["v(vtune)"] >= VMIN
            tank = rising_crossings(columns["time"][running], columns["vd"][running])
            clock = rising_crossings(columns["time"][running], columns["v(ck)"][running] - corner.vdd / 2)
            missed.append(abs(tank.size - clock.size))
            swing.append(np.percentile(columns["v(ck)"][running], 99.5) - np.percentile(columns["v(ck)"][running], 0.5))
        figures["ck_missed"] = max(missed)
        figures["ck_swing_pct"] = 100 * min(swing) / corner.vdd

        for target in TARGETS:
            code, voltage, gain = lock_gain(table, target)
            label = f"{round(target / 1e7):d}"
            figures[f"lock_code_{label}"] = code
            figures[f"lock_vtune_{label}"] = voltage
            figures[f"kvco_lock_{label}"] = gain / 1e6
    except (spice.SimulationError, ValueError) as fault:
        print(f"vco bench failed: {fault}", file=sys.stderr)
        return 1

    with open(folder / "vco_tuning.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "vtune_v", "frequency_ghz"])
        for code in CODES:
            for voltage, frequency in zip(*table[code]):
                writer.writerow([code, f"{voltage:.4f}", f"{frequency / 1e9:.5f}"])

    plot(table, folder / "tuning_curves.png", f"jelra_vco bank codes 0 to 15, schematic, {corner.name}")

    with open(folder / "vco_points.log", "w") as stream:
        for (code, voltage), value in details["checks"].items():
            stream.write(f"code {code} vtune {voltage} fixed {value / 1e9:.5f} GHz, ramp after lag removal "
                         f"{np.interp(voltage, *table[code]) / 1e9:.5f} GHz\n")
        for voltage, lag in details["lags"].items():
            stream.write(f"lag at {voltage} V {lag * 1e3:.1f} mV\n")
        for target in TARGETS:
            code, voltage, gain = lock_gain(table, target)
            stream.write(f"lock {target / 1e9:.2f} GHz code {code} vtune {voltage:.3f} V kvco {gain / 1e6:.1f} MHz/V\n")
        stream.write(f"cpu seconds of the sweep {details['cpu_seconds']:.1f}\n")

    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
