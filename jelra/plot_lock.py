"""Lock transient plot from a make lock run folder: phase error and vctrl of the whole loop against time."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_summary(path):
    pairs = (line.split(None, 1) for line in Path(path).read_text().splitlines() if line.strip())
    return {key: value.strip() for key, value in pairs}


def plot(folder, output):
    folder = Path(folder)
    errors = np.genfromtxt(folder / "whole" / "phase_error.csv", delimiter=",", names=True)
    vctrl = np.genfromtxt(folder / "whole" / "vctrl.csv", delimiter=",", names=True)
    summary = read_summary(folder / "summary.txt")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    top.plot(errors["time_s"] * 1e6, errors["phase_error_s"] * 1e12, ".-", markersize=2, linewidth=0.8)
    top.axvline(float(summary["step_time_us"]), color="grey", linestyle=":", linewidth=0.8)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"JELRA whole loop on transistors, {summary['corner']}, 200 ps step after lock", fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(vctrl["time_s"] * 1e6, vctrl["vctrl_v"], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m jelra.plot_lock RUN_FOLDER OUTPUT.png")
    plot(sys.argv[1], sys.argv[2])
