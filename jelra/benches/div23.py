"""Bench div23: speed of the first jelra_div23 cell, division by 30 and 31, power, feedback edge and counter clock."""

import sys

import numpy as np

from jelra.measure.edges import crossings, positive, waveform, whole
from jelra.spice import Corner, SimulationError, measures, read_wrdata, run

LOCK_FREQUENCY = 4.96e9
POWER_FREQUENCY = 4.8e9
COARSE_GRID = [3.0, 4.0, 5.0, 5.5, 5.8, 6.0, 6.5, 7.0, 8.0]
FINE_STEP = 0.1
SETTLE_CYCLES = 6
SWEEP_PERIODS = 3
CHAIN_PERIODS = 4

# input clock: trapezoid edges behind the output resistance and route of the jelra_ckbuf driver
EDGE = 25e-12
SOURCE_OHMS = 50
ROUTE_FF = 10


def clock_source(vdd, frequency):
    return (f"vs raw 0 pulse(0 {vdd} 0 {EDGE:.3e} {EDGE:.3e} {{0.5/{frequency}-{EDGE:.3e}}} {{1/{frequency}}})\n"
            f"ra raw clocka {SOURCE_OHMS}\nrb raw clockb {SOURCE_OHMS}\n"
            f"cwa clocka 0 {ROUTE_FF}f\ncwb clockb 0 {ROUTE_FF}f")


# first cell with the second as its load; the second divides by 2 with modin high
PAIR = """
.subckt pair vdd vss ck p0 out
x1 vdd vss ck clock1 out modulus1 p0 jelra_div23
x2 vdd vss clock1 clock2 vdd out vss jelra_div23
x3 vdd vss clock2 clock3 vss modulus3 vss jelra_div23
.ends pair
"""


def rising_edges(time, voltage, vdd):
    """Mid-supply rising crossings of a logic signal; a pulse must reach both 20% and 80% of vdd to count."""
    time, voltage = waveform(time, voltage)
    vdd = positive("vdd", vdd)
    low, high = 0.2 * vdd, 0.8 * vdd

    # hysteresis: arm below 20%, fire at 80%, report the 50% crossing just before
    middle = crossings(time, voltage, 0.5 * vdd)
    edges = []
    armed = voltage[0] < low
    for index in range(voltage.size):
        if voltage[index] < low:
            armed = True
        elif armed and voltage[index] > high:
            armed = False
            earlier = middle[middle <= time[index]]
            if earlier.size:
                edges.append(earlier[-1])
    return np.asarray(edges)


def cycle_counts(clock_edges, output_edges):
    """Clock edges in each interval between consecutive output edges, the first edge of the interval included."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if output_edges.size < 2:
        raise ValueError(f"{output_edges.size} output edges, at least 2 needed")
    if np.any(np.diff(output_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise ValueError("edges are not strictly increasing")
    if clock_edges.size < 2 or clock_edges[0] > output_edges[0]:
        raise ValueError("the clock record does not start before the output edges")

    # an output edge follows its clock edge by a delay, so the clock may stop less than a period before it
    if clock_edges[-1] < output_edges[-1] - 1.5 * np.median(np.diff(clock_edges)):
        raise ValueError("the clock record ends before the output edges")
    positions = np.searchsorted(clock_edges, output_edges, side="left")
    return np.diff(positions)


def divides_by(counts, ratio, periods):
    """True when the last `periods` output periods each hold exactly `ratio` clock edges."""
    ratio = whole("ratio", ratio)
    periods = whole("periods", periods)
    counts = np.asarray(counts)
    if counts.size < periods:
        return False
    return bool(np.all(counts[-periods:] == ratio))


def rise_time(time, voltage, vdd):
    """Mean 10% to 90% rise time of the complete rising edges in the record."""
    time, voltage = waveform(time, voltage)
    vdd = positive("vdd", vdd)
    starts = crossings(time, voltage, 0.1 * vdd)
    ends = crossings(time, voltage, 0.9 * vdd)
    widths = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            widths.append(later[0] - start)
    if not widths:
        raise ValueError("no complete rising edge")
    return float(np.mean(widths))


def high_times(time, voltage, vdd):
    """Durations at or above half the supply of each complete high pulse in the record."""
    time, voltage = waveform(time, voltage)
    vdd = positive("vdd", vdd)
    rises = crossings(time, voltage, 0.5 * vdd)
    falls = crossings(time, voltage, 0.5 * vdd, rising=False)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("no complete high pulse")
    return np.asarray(widths)


def highest_pass(results):
    """Highest frequency below the first failing one, scanning upwards; 0 when the lowest fails."""
    if not results:
        raise ValueError("no sweep points")
    best = 0.0
    for frequency in sorted(results):
        if not results[frequency]:
            break
        best = frequency
    return best


def sweep_deck(corner, frequencies):
    points = " ".join(f"{frequency:.2f}e9" for frequency in frequencies)
    return f"""* div23 sweep
{corner.preamble()}
.param f=5e9
{PAIR}
vdd supply 0 {corner.vdd}
{clock_source(corner.vdd, "f")}
xa supply 0 clocka 0 outa pair
xb supply 0 clockb supply outb pair
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach frequency {points}
  alterparam f=$frequency
  reset
  let period = 1/$frequency
  let stop = {SETTLE_CYCLES + 5 * SWEEP_PERIODS + 9}*period
  let step = period/40
  tran $&step $&stop
  wrdata sweep_$frequency v(clocka) v(outa) v(clockb) v(outb)
end
.endc
"""


def sweep(corner, frequencies, name):
    text, seconds = run(sweep_deck(corner, frequencies), corner.folder, name)
    results = {}
    for frequency in frequencies:
        data = read_wrdata(corner.folder / f"sweep_{frequency:.2f}e9", ["time", "v(clocka)", "v(outa)",
                                                                       "v(clockb)", "v(outb)"])
        good = True
        for clock, output, ratio in (("v(clocka)", "v(outa)", 4), ("v(clockb)", "v(outb)", 5)):
            clock_edges = rising_edges(data["time"], data[clock], corner.vdd)
            output_edges = rising_edges(data["time"], data[output], corner.vdd)

            # edges from the start-up state are not counted
            if clock_edges.size > SETTLE_CYCLES:
                output_edges = output_edges[output_edges > clock_edges[SETTLE_CYCLES]]
            try:
                counts = cycle_counts(clock_edges, output_edges)
            except ValueError:
                good = False
                continue
            good = good and divides_by(counts, ratio, SWEEP_PERIODS)
        results[frequency] = good
    return results, seconds


DETECTOR_BUFFER = ("xl{0} load{0} fb{0} drive drive sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
                   "xn{0} load{0} fb{0} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58")


def chain_deck(corner):
    stop = (CHAIN_PERIODS + 2.3) * 31 / LOCK_FREQUENCY
    return f"""* div23 chain
{corner.preamble("jelra_divider.spice")}
.param f={LOCK_FREQUENCY}
vdr drive 0 {corner.vdd}
vda supplya 0 {corner.vdd}
vdb supplyb 0 {corner.vdd}
{clock_source(corner.vdd, "f")}
xa supplya 0 clocka 0 drive drive drive fba fbclka jelra_divider
xb supplyb 0 clockb drive drive drive drive fbb fbclkb jelra_divider

* detector input buffers
{DETECTOR_BUFFER.format("a")}
{DETECTOR_BUFFER.format("b")}

* counter clock pins of the logic
ckca fbclka 0 5f
ckcb fbclkb 0 5f
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop:.4e}
wrdata chain v(clocka) v(fba) v(clockb) v(fbb) v(fbclka) v(fbclkb)
.endc
"""


def power_deck(corner):
    """The divider at N = 30 alone, since the copy at N = 31 shares no node with it but the ideal sources."""
    stop = 3.3 * 30 / POWER_FREQUENCY
    return f"""* div23 power
{corner.preamble("jelra_divider.spice")}
.param f={POWER_FREQUENCY}
vdr drive 0 {corner.vdd}
vda supplya 0 {corner.vdd}
{clock_source(corner.vdd, "f")}
xa supplya 0 clocka 0 drive drive drive fba fbclka jelra_divider
{DETECTOR_BUFFER.format("a")}
ckca fbclka 0 5f
.options method=trap
.control
set num_threads=1
tran 5p {stop:.4e}
meas tran start when v(fba)={corner.vdd / 2} rise=2
meas tran finish when v(fba)={corner.vdd / 2} rise=3
meas tran supply_current avg i(vda) from=start to=finish
let divider_power = -supply_current*{corner.vdd}*1000
print divider_power
.endc
"""


def fine_points(low, high, step=FINE_STEP):
    """Points on the fine grid strictly between a passing `low` and a failing `high`."""
    points = np.round(np.arange(low + step, high - step / 2, step), 2)
    return [float(point) for point in points]


def probes(candidates):
    """Up to two candidates that split the list into thirds, for one round of the fine search."""
    if len(candidates) <= 2:
        return list(candidates)
    third = len(candidates) / 3
    return sorted({candidates[int(third)], candidates[int(2 * third)]})


def narrow(candidates, results):
    """Candidates still open once `results` are known, with pass below fail assumed between two grid points."""
    passed = [frequency for frequency in candidates if results.get(frequency) is True]
    failed = [frequency for frequency in candidates if results.get(frequency) is False]
    low = max(passed, default=-np.inf)
    high = min(failed, default=np.inf)
    return [frequency for frequency in candidates if low < frequency < high]


def fine_search(candidates, simulate):
    """Pass or fail of the fine points that a search over `candidates` visits; simulate(points) returns a dict of
    pass or fail for each point of one round."""
    results = {}
    while candidates:
        points = probes(candidates)
        found = simulate(points)
        if any(point not in found for point in points):
            raise ValueError(f"the fine sweep gave no verdict for some of {points}")
        results.update({point: bool(found[point]) for point in points})
        candidates = narrow(candidates, results)
    return results


def main():
    corner = Corner()
    log = open(corner.folder / "div23.txt", "w")
    cpu = 0.0

    # coarse sweep, then a search on the fine grid between the last coarse pass and the next point
    coarse, seconds = sweep(corner, COARSE_GRID, "sweep_coarse")
    cpu += seconds
    passed = highest_pass(coarse)
    results = dict(coarse)
    above = [frequency for frequency in COARSE_GRID if frequency > passed]
    candidates = fine_points(passed, above[0]) if passed and above else []
    rounds = []

    # each round simulates up to two points in one deck, so the model load is paid once a round
    def simulate(points):
        found, seconds = sweep(corner, points, f"sweep_fine{len(rounds) + 1}")
        rounds.append(seconds)
        return found

    results.update(fine_search(candidates, simulate))
    cpu += sum(rounds)
    for frequency in sorted(results):
        print(f"{frequency:.2f} GHz divides {int(results[frequency])}", file=log)
    f_max = highest_pass(results)

    # whole chain at the lock frequency, then power
    _, seconds = run(chain_deck(corner), corner.folder, "chain")
    cpu += seconds
    text, seconds = run(power_deck(corner), corner.folder, "power")
    cpu += seconds
    power = measures(text, ["divider_power"])["divider_power"]
    data = read_wrdata(corner.folder / "chain", ["time", "v(clocka)", "v(fba)", "v(clockb)", "v(fbb)",
                                                 "v(fbclka)", "v(fbclkb)"])
    verdicts = {}
    for label, clock, output, ratio in (("n30_ok", "v(clocka)", "v(fba)", 30), ("n31_ok", "v(clockb)", "v(fbb)", 31)):
        counts = cycle_counts(rising_edges(data["time"], data[clock], corner.vdd),
                              rising_edges(data["time"], data[output], corner.vdd))
        print(f"{label} counts {' '.join(str(count) for count in counts)}", file=log)
        verdicts[label] = int(divides_by(counts, ratio, CHAIN_PERIODS))
    fb_rise = rise_time(data["time"], data["v(fba)"], corner.vdd)

    # counter clock high time, first fb period dropped
    start = rising_edges(data["time"], data["v(fba)"], corner.vdd)[0]
    highs = []
    for label in ("v(fbclka)", "v(fbclkb)"):
        late = data["time"] > start
        widths = high_times(data["time"][late], data[label][late], corner.vdd)
        print(f"{label} high ns {' '.join(f'{width * 1e9:.3f}' for width in widths)}", file=log)
        highs.append(widths.min())
    log.close()

    print(f"f_max_ghz = {f_max:.2f}")
    print(f"n30_ok = {verdicts['n30_ok']}")
    print(f"n31_ok = {verdicts['n31_ok']}")
    print(f"power_mw = {power:.3f}")
    print(f"fb_rise_ps = {fb_rise * 1e12:.1f}")
    print(f"fbclk_high_ns = {min(highs) * 1e9:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as failure:
        print(failure, file=sys.stderr)
        sys.exit(1)
