"""vctrl over the last reference cycle of two spur bench runs of one code, side by side."""

import sys
from pathlib import Path

import numpy as np

from jelra import spice
from jelra.benches.spur import CODE_NAMES
from jelra.measure.edges import crossings


def last_cycle(folder):
    """Time from the last whole cycle's reference edge and vctrl less its mean over that cycle, from a code run."""
    folder = Path(folder)
    data = spice.read_wrdata(folder / "code.dat", CODE_NAMES)
    ripple = np.genfromtxt(folder / "vctrl.csv", delimiter=",", names=True)
    level = float(np.max(data["v(ref)"])) / 2
    edges = crossings(data["time"], data["v(ref)"], level)
    edges = edges[edges < ripple["time_s"][-1]]
    if edges.size < 2:
        raise ValueError(f"{folder} holds fewer than two reference edges")
    start, stop = edges[-2], edges[-1]
    inside = (ripple["time_s"] >= start) & (ripple["time_s"] <= stop)
    time, vctrl = ripple["time_s"][inside], ripple["vctrl_v"][inside]
    mean = np.trapezoid(vctrl, time) / (time[-1] - time[0])
    return time - start, vctrl - mean


def plot(runs, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(runs), figsize=(6.4, 2.6), dpi=100)
    for axis, (label, folder) in zip(np.atleast_1d(axes), runs):
        time, ripple = last_cycle(folder)
        axis.plot(time * 1e9, ripple * 1e3, linewidth=0.9)
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("time after the reference edge (ns)", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    np.atleast_1d(axes)[0].set_ylabel("vctrl less its mean (mV)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) < 3 or len(arguments) % 2 == 0:
        sys.exit("usage: python3 -m jelra.plot_ripple LABEL CODE_RUN_FOLDER [LABEL CODE_RUN_FOLDER] OUTPUT.png")
    plot(list(zip(arguments[:-1:2], arguments[1:-1:2])), arguments[-1])
