"""Oscillator bench: tuning curves of every bank code with the real tank loads."""

import csv
import resource
import sys

import numpy as np

from jelra import spice
from jelra.characterise.oscillator import (CODES, COUNT_CYCLES, FAST_RAMP, SETTLE, TARGETS, VMAX, VMID, VMIN,
                                           lock_gain, rising_crossings, slope, tune_capacitance, tuning)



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


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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
        table = tuning(corner, folder, CODES, details, ramp=FAST_RAMP)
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
