"""Chain bench: jelra_ckbuf from the running tank into the whole divider, counted at the lock points of N = 30 and 31."""

import sys
from pathlib import Path

import numpy as np

from jelra import spice
from jelra.benches.div23 import cycle_counts, rising_edges
from jelra.characterise import oscillator
from jelra.measure.edges import crossings, series, waveform

FREF = oscillator.FREF
DIVIDES = (30, 31)

# the whole count run; periods that start before SETTLE are not judged, because the coupling networks of the clock
# buffer are still charging
SETTLE = 16e-9
STOP = 42e-9
PERIODS = 3
MAX_STEP = oscillator.MAX_STEP

# lock search on the oscillator alone, then one count run at the point found
GUESS_CODES = (0, 15)
TOLERANCE = 20e6
MAX_BANDS = 3

COLUMNS = ["time", "vd", "v(ck)", "v(fb)", "ibuffer"]


# measurements

def period_counts(time, tank, feedback, vdd, settle=SETTLE):
    """Tank cycles in each feedback period that starts after settle, from the rising zero crossings of the
    differential tank voltage and the rising edges of fb. No or one feedback edge gives no period."""
    tank_time, tank = waveform(time, tank, names=("time", "tank voltage"))
    feedback_time, feedback = waveform(time, feedback, names=("time", "feedback voltage"))
    cycles = crossings(tank_time, tank, 0.0)
    edges = rising_edges(feedback_time, feedback, vdd)
    edges = edges[edges > max(settle, cycles[0] if cycles.size else np.inf)]
    if edges.size < 2:
        return np.zeros(0, dtype=int)
    return cycle_counts(cycles, edges)


def divides_exactly(counts, divide, periods=PERIODS):
    """True when there are at least `periods` feedback periods and each holds exactly `divide` tank cycles."""
    counts = np.asarray(counts)
    if counts.ndim != 1:
        raise ValueError("the counts must be one-dimensional")
    return bool(counts.size >= periods and np.all(counts == divide))


def clock_levels(time, clock, tank, settle=SETTLE):
    """The highest low level and the lowest high level of ck over the tank cycles that start after settle, each
    cycle's levels being its smallest and largest sample of ck."""
    time, clock = waveform(time, clock, names=("time", "clock voltage"))
    tank_time, tank = waveform(time, tank, names=("time", "tank voltage"))
    cycles = crossings(tank_time, tank, 0.0)
    cycles = cycles[cycles > settle]
    if cycles.size < 3:
        raise ValueError(f"{cycles.size} tank cycles after the settling time, at least 3 needed")
    lows, highs = [], []
    for start, stop in zip(cycles[:-1], cycles[1:]):
        inside = clock[(time >= start) & (time < stop)]
        if inside.size < 4:
            raise ValueError("a tank cycle holds fewer than four samples of ck")
        lows.append(inside.min())
        highs.append(inside.max())
    return float(max(lows)), float(min(highs))


def worst_levels(points):
    """The highest low level and the lowest high level of ck over the points, each a (low, high) pair. A clock that
    stops in one cycle can give a low level above the high level of another."""
    points = [tuple(series("ck levels", pair, 2)) for pair in points]
    if not points:
        raise ValueError("no ck levels")
    if any(len(pair) != 2 for pair in points):
        raise ValueError("each point needs a low and a high level")
    return max(low for low, _ in points), min(high for _, high in points)


def tank_frequency(time, tank, settle=SETTLE):
    """Mean tank frequency from the first to the last rising zero crossing after settle."""
    time, tank = waveform(time, tank, names=("time", "tank voltage"))
    cycles = crossings(time, tank, 0.0)
    cycles = cycles[cycles > settle]
    if cycles.size < 10:
        raise ValueError(f"{cycles.size} tank cycles after the settling time, at least 10 needed")
    return (cycles.size - 1) / (cycles[-1] - cycles[0])


def retune(start, frequency, target):
    """vtune that brings a band from frequency at start to the target along the expected gain, or None when that
    lies outside the window."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError("a fixed point needs a finite positive frequency")
    vtune = start + (target - frequency) / oscillator.gain_guess(target)
    return vtune if oscillator.VMIN <= vtune <= oscillator.VMAX else None


# decks

def count_deck(corner, band, vtune, divide):
    program = divide - 16
    if not 0 <= program <= 15:
        raise ValueError(f"the chain can't divide by {divide}")
    sources = "\n".join([f"vb{index} b{index} 0 {{vdd*{(band >> index) & 1}}}" for index in range(4)]
                        + [f"vp{index} p{index} 0 {{vdd*{(program >> index) & 1}}}" for index in range(4)])
    return f"""* jelra clock chain at {corner.name}, N = {divide}, band {band}, vtune {vtune:.4f} V
{corner.preamble('jelra_coil.spice', 'converter_clock_load.spice', 'jelra_divider.spice')}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{sources}

* The buffer's supply rises over the first nanosecond. With it at vdd the operating point of the buffer, biased at its
* trip points, and the divider found no solution at some cold crossings, and the transient fell back to a slow start.
vbuf vbuf 0 pwl(0 0 1n {{vdd}})
vtune vtune 0 dc {vtune:.5f}
ikick outp 0 pwl(0 0 10p 200u 100p 200u 110p 0)

* wired as in jelra_pll
xbias vdd 0 en ibcp ibvco ibbuf ibcml vmid jelra_bias
vcp ibcp 0 {{vdd}}
xvco vdd 0 ibvco en vtune b0 b1 b2 b3 outp outn jelra_vco
xcoil outp outn 0 jelra_coil
xbuf vbuf 0 ibbuf outp outn ck jelra_ckbuf
xdiv vdd 0 ck p0 p1 p2 p3 fb fbclk jelra_divider
xcml vdd 0 ibcml outp outn clkp clkn jelra_cml
xclock clkp clkn 0 converter_clock_load

* detector input inverter on fb, logic pin on fbclk
xfbp fbload fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn fbload fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cfbclk fbclk 0 5f

.save v(outp) v(outn) v(ck) v(fb) i(vbuf)
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4p {STOP:.4e} 0 {MAX_STEP:.1e}
let vd = v(outp) - v(outn)
let ibuffer = -i(vbuf)
wrdata count.txt vd v(ck) v(fb) ibuffer
.endc
"""


def lock_points(corner, folder, guess, log):
    """{N: (band, vtune)} at which the oscillator reaches N x FREF, and the CPU seconds it took. Each band gets one
    fixed point at the vtune that the guess gives, all in one run, and a band that can't reach its target inside
    the window gives way to its neighbour."""
    bands = {divide: guess.band(divide * FREF) for divide in DIVIDES}
    offsets = {divide: 0.0 for divide in DIVIDES}
    tried = {divide: set() for divide in DIVIDES}
    found, cpu = {}, 0.0
    for index in range(MAX_BANDS):
        pending = [divide for divide in DIVIDES if divide not in found]
        if not pending:
            break
        starts = {divide: round(oscillator.first_tune(guess, bands[divide], divide * FREF, offsets[divide]), 3)
                  for divide in pending}
        plan = {}
        for divide in pending:
            plan.setdefault(bands[divide], set()).add(starts[divide])
        points, seconds = oscillator.fixed_points(corner, Path(folder) / f"round{index}",
                                                  {band: tuple(sorted(voltages)) for band, voltages in plan.items()},
                                                  oscillator.SHORT_HOLD)
        cpu += seconds
        for divide in pending:
            band, start, target = bands[divide], starts[divide], divide * FREF
            tried[divide].add(band)
            frequency = points[(band, start)]
            vtune = retune(start, frequency, target)
            log.write(f"N = {divide} band {band}: {start} V {frequency / 1e9:.4f} GHz, "
                      + (f"vtune {vtune:.4f} V\n" if vtune is not None else "target outside the window\n"))
            if vtune is not None:
                found[divide] = (band, vtune)
                continue

            # a higher code lowers the frequency
            offsets[divide] = oscillator.at_mid_tune(frequency, start) - guess.frequency(band)
            band += 1 if frequency > target else -1
            if band in tried[divide] or not 0 <= band <= oscillator.TOP_CODE:
                raise ValueError(f"no band reaches {target / 1e9:.2f} GHz inside the window")
            bands[divide] = band
    if missing := [divide for divide in DIVIDES if divide not in found]:
        raise ValueError(f"no band found for N = {missing} after {MAX_BANDS} tuning runs")
    return found, cpu


def count_point(corner, folder, band, vtune, divide):
    """Figures of one count run."""
    _, seconds = spice.run(count_deck(corner, band, vtune, divide), folder, "count")
    columns = spice.read_wrdata(Path(folder) / "count.txt", COLUMNS)
    time = columns["time"]
    counts = period_counts(time, columns["vd"], columns["v(fb)"], corner.vdd)
    low, high = clock_levels(time, columns["v(ck)"], columns["vd"])
    late = time > SETTLE
    return {
        "band": band,
        "vtune_v": vtune,
        "freq_ghz": tank_frequency(time, columns["vd"]) / 1e9,
        "periods": counts.size,
        "ok": int(divides_exactly(counts, divide)),
        "ck_low_v": low,
        "ck_high_v": high,
        "ckbuf_power_mw": 1e3 * corner.vdd * float(np.mean(columns["ibuffer"][late])),
    }, counts, seconds


def main():
    corner = spice.Corner()
    folder = corner.folder
    figures, cpu = {}, 0.0
    with open(folder / "chain_points.log", "w") as log:
        guess, seconds = oscillator.bank_guess(corner, folder / "guess", GUESS_CODES, oscillator.SHORT_HOLD)
        cpu += seconds
        points, seconds = lock_points(corner, folder / "tune", guess, log)
        cpu += seconds
        for divide in DIVIDES:
            band, vtune = points[divide]
            point, counts, seconds = count_point(corner, folder / f"count_{divide}", band, vtune, divide)
            cpu += seconds
            error = point["freq_ghz"] * 1e9 - divide * FREF
            log.write(f"N = {divide}: band {band} vtune {vtune:.4f} V, tank {point['freq_ghz']:.4f} GHz, "
                      f"counts {' '.join(str(count) for count in counts) or 'none'}, "
                      f"ck {point['ck_low_v']:.3f} to {point['ck_high_v']:.3f} V\n")
            if abs(error) > TOLERANCE:
                raise ValueError(f"N = {divide}: the count run ran {error / 1e6:+.1f} MHz from the lock point")
            figures |= {f"{name}_{divide}": value for name, value in point.items()}
    figures["exact_ok"] = min(figures[f"ok_{divide}"] for divide in DIVIDES)
    figures["ck_low_v"], figures["ck_high_v"] = worst_levels(
        [(figures[f"ck_low_v_{divide}"], figures[f"ck_high_v_{divide}"]) for divide in DIVIDES])
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as fault:
        print(f"chain bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
