"""Spur bench: the detector, pump, trim, filter and bias on transistors in open loop at the lock point for N = 30,
with the reference spur taken from the vctrl ripple at each trim code."""

import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np

from jelra import spice
from jelra.characterise import oscillator, pump
from jelra.measure import edges
from jelra.measure.spur import reference_spur

FREF = 160e6
PERIOD = pump.PERIOD
DIVIDE = 30
NOMINAL_CODE = pump.NOMINAL_CODE
CODES = tuple(range(8))
FIRST_CODES = (NOMINAL_CODE - 1, NOMINAL_CODE, NOMINAL_CODE + 1)
WORKERS = 2

# balance lag from a periodic scan with vctrl held at the lock voltage
SETTLE_CYCLES = 20
# the drawn pump balances from about 10 ps (ff) to 60 ps (ss) late at code 4
FIRST_LAGS = (30e-12, 0.0, 60e-12, 90e-12)
NEAR_STEP = 25e-12
LINE_STEP = 10e-12
SCAN_ROUNDS = 3
SKEW_BOUND = 0.5e-12
# the deck's meas integ and the trapezoid of the written record differ by up to 0.1 fC a cycle (ss), so the
# balance that the deck placed is judged as charge at the record's gain, well inside the 1 fC drift bound
BALANCE_CHARGE_BOUND = 0.25e-15

# open loop at the balance
RESETTLE_CYCLES = 4
# the filter's inner mode, started by the release, decays by about a quarter a cycle; at ff 4 free cycles left
# 1.2 fC a cycle of drift in the window
FREE_CYCLES = 10
WINDOW_CYCLES = 8
DRIFT_BOUND = 1e-15
SWITCH_OHM = 1.0
# release where vctrl crosses the filter zero in steady state (tt, code 4), so the filter's own mode starts at rest
RELEASE_PHASE = 0.57

# vtune current of the oscillator at the lock point
LOAD_STOP = 30e-9
LOAD_FROM = 6e-9
LOAD_BLOCK = 8
LOAD_FLOOR = 20e-9
LOAD_RATIO = 0.8

# filter capacitance
FILTER_FREQUENCY = 1e3


# lock point

def lock_point(corner, folder, divide=DIVIDE):
    """Lock band, vtune, fitted curve and vtune capacitance for one N, from a sweep of the lock band and its
    neighbours."""
    table, details, _, cpu = oscillator.lock_table(corner, folder, (divide,))
    return oscillator.lock_tuning(table, details, divide, cpu)


def load_deck(corner, tuning):
    """The oscillator with its real loads at the lock band, vtune on a fixed source at the lock voltage."""
    return (f"* jelra vtune current at {corner.name}\n"
            + oscillator.circuit(corner, f"vtune vtune 0 dc {tuning.vtune:.5f}")
            + f"{oscillator.code_changes(corner, tuning.band)}\n"
            + f"tran 4p {LOAD_STOP:.3e} 0 {oscillator.MAX_STEP:.1e}\n"
            + "let vd = v(outp) - v(outn)\nlet itune = -i(vtune)\nwrdata load.txt vd itune\n.endc\n")


def cycle_currents(time, tank, current, start):
    """Mean current over each whole tank cycle after start, and the cycles' middle times."""
    time = edges.series("time", time, 3)
    tank = edges.series("tank", tank, 3)
    current = edges.series("current", current, 3)
    if tank.size != time.size or current.size != time.size:
        raise ValueError("time, tank and current differ in length")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    rising = oscillator.rising_crossings(time, tank)
    rising = rising[rising >= start]
    if rising.size < 3 * LOAD_BLOCK + 1:
        raise ValueError(f"{rising.size} tank cycles start after {start:.3e} s, at least {3 * LOAD_BLOCK + 1} needed")
    means = np.array([pump.charge(time, current, first, last) / (last - first)
                      for first, last in zip(rising[:-1], rising[1:])])
    return 0.5 * (rising[:-1] + rising[1:]), means


def settled_current(means, floor=LOAD_FLOOR):
    """Final value of a current that settles geometrically, from the means of three equal blocks of its last cycles.

    The varactor gates take their DC level through their bias resistors after the tank starts, and that charge
    leaves through vtune for many nanoseconds, so the record's own mean is still far from the final current.
    A record whose blocks move by more than floor without a geometric decay of at most LOAD_RATIO a block fails.
    """
    means = edges.series("cycle means", means, 3)
    block = means.size // 3
    first, second, third = (means[-3 * block:].reshape(3, block)).mean(axis=1)
    earlier, later = second - first, third - second
    ratio = later / earlier if earlier else 0.0
    if 0 < ratio <= LOAD_RATIO:
        return float(third + later * ratio / (1 - ratio))
    if abs(later) <= floor:
        return float(third)
    raise ValueError(f"the vtune current does not settle: block means {first * 1e9:.1f}, {second * 1e9:.1f} and "
                     f"{third * 1e9:.1f} nA")


def load_current(corner, folder, tuning):
    """Mean current into the oscillator's vtune pin at the lock point, and the CPU seconds."""
    _, cpu = spice.run(load_deck(corner, tuning), folder, "load")
    data = spice.read_wrdata(folder / "load.txt", ["time", "vd", "itune"])
    _, means = cycle_currents(data["time"], data["vd"], data["itune"], LOAD_FROM)
    return settled_current(means), cpu


def filter_deck(corner, vtune):
    return "".join([corner.preamble(), f"vprobe vctrl 0 dc {vtune:.5f} ac 1\n", "xlpf vctrl 0 jelra_lpf\n",
                    ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n",
                    f"ac lin 1 {FILTER_FREQUENCY:g} {FILTER_FREQUENCY:g}\n",
                    "let ci = imag(-i(vprobe))\nwrdata filter.dat ci\n.endc\n"])


def filter_capacitance(corner, folder, vtune):
    """C1 + C2 of the filter from its admittance at a frequency far below the zero, and the CPU seconds."""
    _, cpu = spice.run(filter_deck(corner, vtune), folder, "filter")
    data = spice.read_wrdata(folder / "filter.dat", ["frequency", "ci"])
    capacitance = float(data["ci"][0]) / (2 * np.pi * float(data["frequency"][0]))
    if not np.isfinite(capacitance) or capacitance <= 0:
        raise ValueError(f"the filter reads {capacitance:.3e} F")
    return capacitance, cpu


# one code in one transient: the balance lag with vctrl held, then the spur in open loop

def balance_lag(delays, charges, target):
    """Feedback delay at which the net charge a cycle equals target, interpolated between the bracketing delays,
    and the charge gain on that segment."""
    delays, charges = pump.delays_and_charges(delays, charges)
    order = np.argsort(delays)
    delays, charges = delays[order], charges[order]
    if np.any(np.diff(delays) <= 0):
        raise ValueError("a delay was run twice")
    lag = pump.zero_crossing(delays, charges - target)
    return lag, pump.charge_gain(delays, charges, lag)


def extrapolated(delays, charges, target):
    """Delay at which the line through the two delays nearest the target charge meets it, for a scan whose charges
    all lie on one side of target."""
    delays, charges = pump.delays_and_charges(delays, charges)
    nearest = np.argsort(np.abs(charges - target))[:2]
    (early, late), (low, high) = delays[nearest], charges[nearest]
    if early == late or (high - low) / (late - early) <= 0:
        raise ValueError("the charge does not rise with the feedback delay")
    return float(early + (target - low) * (late - early) / (high - low))


def expected_delay(code, balances, idn):
    """First guess of a code's balance delay: on the line through the two known codes nearest to it, or from one
    known code with the extra down charge over t_PFD made up at that code's charge gain."""
    if not balances:
        raise ValueError("no balance known to start from")
    nearest = sorted(balances, key=lambda known: (abs(known - code), known))
    if any(not np.isfinite(balances[known].delay) for known in nearest):
        raise ValueError("a balance delay is not a number")
    if len(nearest) >= 2:
        first, second = nearest[:2]
        early, late = balances[first].delay, balances[second].delay
        return early + (code - first) * (late - early) / (second - first)
    known = balances[nearest[0]]
    if known.gain <= 0:
        raise ValueError("the charge gain must be positive")
    return known.delay + (idn[code] - idn[nearest[0]]) * known.t_pfd / known.gain


def lags_about(centre, step):
    """Delays of a scan: the centre first, where the pump settles, then one step either side."""
    return [centre, centre - step, centre + step]


@dataclass
class Balance:
    delay: float
    skew: float
    gain: float
    t_pfd: float
    step: float

    @property
    def lag(self):
        """Lag at the detector pins."""
        return self.delay + self.skew


@dataclass
class Plan:
    """Cycle schedule of a code's transient: the scan points, a re-settling stretch at the balance, the release of
    vctrl, the free cycles and the window."""
    delays: list
    spans: list
    scan_cycles: int
    cycles: int
    scan_stop: float
    release: float
    stop: float

    def windows(self):
        """Start and stop of the last two cycles of every scan point."""
        return [(pump.START + (first + cycles - 2.5) * PERIOD, pump.START + (first + cycles - 0.5) * PERIOD)
                for first, cycles in self.spans]


def plan(delays, settle=SETTLE_CYCLES, resettle=RESETTLE_CYCLES, free=FREE_CYCLES, window=WINDOW_CYCLES):
    schedule, _, spans = pump.schedule([(pump.VMID, delay) for delay in delays], settle)
    count = len(schedule)
    cycles = count + resettle + free + window
    return Plan(delays=list(delays), spans=spans, scan_cycles=count, cycles=cycles,
                scan_stop=pump.START + (count - 0.25) * PERIOD,
                release=pump.START + (count + resettle - 1 + RELEASE_PHASE) * PERIOD,
                stop=pump.START + (cycles - 0.5) * PERIOD)


def balance_script(plan_, target, vdd):
    """Control lines that read each scan point's charge, put the reference where the charge meets target and
    release vctrl. A scan without a crossing echoes balance_found 0 and ends the run there."""
    lines = [f"stop when time > {plan_.scan_stop:.6e}",
             f"tran 1p {plan_.stop:.6e} 0 {pump.MAX_STEP:.3e}"]
    for index, (start, stop) in enumerate(plan_.windows()):
        lines += [f"meas tran charge{index} integ i(vsense) from={start:.6e} to={stop:.6e}",
                  f"let excess{index} = charge{index} / 2 - {target:.6e}"]
    order = sorted(range(len(plan_.delays)), key=lambda index: plan_.delays[index])
    lines.append("let found = 0")
    for low, high in zip(order[:-1], order[1:]):
        early, late = plan_.delays[low], plan_.delays[high]
        lines += ["if found eq 0", f"if excess{low} le 0", f"if excess{high} gt 0",
                  f"let balance = {early:.6e} - excess{low} * {late - early:.6e} / (excess{high} - excess{low})",
                  "let found = 1", "end", "end", "end"]
    edge, width = pump.EDGE, PERIOD / 2 - pump.EDGE
    lines += ["echo balance_found $&found", "if found eq 1",
              f"let start = {pump.START:.6e} - (balance - {plan_.delays[-1]:.6e})",
              "echo balance_delay $&balance",
              f"alter @vref[pulse] = [ 0 {vdd} $&start {edge:.3e} {edge:.3e} {width:.6e} {PERIOD:.6e} ]",
              "delete all", f"stop when time > {plan_.release:.6e}", "resume",
              "alter vrelease dc=0", "delete all", "resume", "end",
              f"wrdata code.dat {' '.join(CODE_NAMES[1:])}"]
    return "\n".join(lines) + "\n"


def code_deck(corner, shape, code, tuning, load, delays):
    """The detector, pump, bias and filter with the oscillator's vtune load, vctrl held at the lock voltage through
    a switch while the feedback steps through the scan delays. The reference is then moved to the balance, and
    vctrl is released where the filter's periodic state has vctrl equal to the filter zero."""
    vdd = corner.vdd
    plan_ = plan(delays)
    feedback = [plan_.delays[index] for index, (first, cycles) in enumerate(plan_.spans) for _ in range(cycles)]
    feedback += [plan_.delays[-1]] * (plan_.cycles - len(feedback))
    trims = "".join(f"vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}\n" for bit in range(3))
    return "".join([
        f"* jelra open-loop spur at {corner.name}, trim code {code}\n",
        corner.preamble(), pump.bias_lines(corner), f".options method=trap chgtol={pump.CHARGE_TOLERANCE:.0e}\n",
        pump.reference_source(vdd), pump.feedback_source(shape, feedback),
        "vhold hold 0 0\n", trims, f"vcore core 0 {vdd}\n",
        "xpfd core 0 ref fb refo up dn wide jelra_pfd\n",
        "xcp core 0 ib up dn hold vmid trim0 trim1 trim2 out jelra_cp\n",
        "xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n",
        "xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n",
        "vsense out vctrl 0\n",
        "xlpf vctrl 0 jelra_lpf\n",
        f"ctune vctrl 0 {tuning.ctune:.5e}\n",
        f"iload vctrl 0 {load:.5e}\n",
        f"vheld held 0 {tuning.vtune:.5f}\n",
        "shold vctrl held release 0 heldswitch\n",
        f".model heldswitch sw vt={vdd / 2:.3f} vh=0 ron={SWITCH_OHM:g} roff=1e12\n",
        f"vrelease release 0 dc {vdd}\n",
        f".ic v(vctrl)={tuning.vtune:.5f} v(xlpf.nz)={tuning.vtune:.5f}\n",
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n",
        f"save {' '.join(CODE_NAMES[1:])}\n",
        balance_script(plan_, load * PERIOD, vdd), ".endc\n"])


@dataclass
class Drift:
    slope: float
    charge: float
    detrended: np.ndarray


def remove_drift(time, vctrl, capacitance, cycles, fref=FREF):
    """vctrl less the straight line through the means of its last whole reference cycles, the line's slope in V/s
    and its charge a cycle on the capacitance. A line fitted to the samples themselves would take a slope from the
    ripple's shape, so the fit is made to one mean a cycle."""
    time, vctrl = edges.waveform(time, vctrl, names=("time", "vctrl"))
    capacitance = edges.positive("capacitance", capacitance)
    cycles = edges.whole("cycles", cycles, 2)
    period = 1 / edges.positive("fref", fref)
    start = time[-1] - cycles * period
    if start < time[0] - 1e-6 * period:
        raise ValueError(f"the record holds fewer than {cycles} reference cycles")
    points = 256
    grid = start + (np.arange(cycles * points) + 0.5) * period / points
    means = np.interp(grid, time, vctrl).reshape(cycles, points).mean(axis=1)
    centres = start + (np.arange(cycles) + 0.5) * period
    slope, _ = np.polyfit(centres, means, 1)
    detrended = vctrl - slope * (time - time[-1])
    return Drift(slope=float(slope), charge=float(slope * period * capacitance), detrended=detrended)


@dataclass
class CodeResult:
    spur_dbc: float
    amplitude: float
    drift: float
    balance: Balance
    lag: float
    net_charge: float
    cpu: float


SPUR_NAMES = ["time", "v(ref)", "v(fb)", "v(vctrl)", "i(vsense)"]
CODE_NAMES = SPUR_NAMES + ["v(xlpf.nz)", "v(up)", "v(dn)"]


def analyse(data, vdd, lag, kvco, capacitance, window=WINDOW_CYCLES, fref=FREF):
    """Spur, ripple fundamental, drift charge a cycle, mean pin lag and the pump's net charge a cycle over the last
    window cycles of a spur run. Fails when the feedback edges at the pins are not at lag."""
    time = edges.series("time", data["time"], 3)
    period = 1 / fref
    start = time[-1] - window * period

    ref = edges.crossings(time, data["v(ref)"], vdd / 2)
    fb = edges.crossings(time, data["v(fb)"], vdd / 2)
    ref = ref[ref > start]
    if ref.size != window or fb.size == 0:
        raise ValueError(f"{ref.size} reference edges in a window of {window} cycles")
    lags = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref])
    if np.max(np.abs(lags - lag)) > SKEW_BOUND:
        raise ValueError(f"the feedback lags the reference by {np.mean(lags) * 1e12:.2f} ps at the pins, "
                         f"not {lag * 1e12:.2f} ps")

    drift = remove_drift(time, data["v(vctrl)"], capacitance, window, fref)
    spur, amplitude = reference_spur(time, drift.detrended, fref, kvco, window)
    net = pump.charge(time, data["i(vsense)"], start, time[-1]) / window
    return spur, amplitude, drift.charge, float(np.mean(lags)), net


def scan_points(data, plan_, vdd):
    """Net charge a cycle at each scan point (mean of its last two cycles), the largest change between those two
    cycles, the delay to pin skew and t_PFD on the settling point's last cycle."""
    history = pump.cycle_charges(data["time"], data["i(vsense)"], 1, plan_.scan_cycles - 1)
    points = [history[max(first - 1, 0):first + cycles - 1] for first, cycles in plan_.spans]
    charges = np.array([np.mean(cycles[-2:]) for cycles in points])
    step = max(pump.pss_step(cycles) for cycles in points)
    skews = pump.realised_delays(data, plan_.spans, vdd / 2) - np.asarray(plan_.delays, dtype=float)
    if np.ptp(skews) > 0.2e-12 or np.max(np.abs(skews)) > 2e-12:
        raise ValueError("the feedback edges at the detector pin are not where the schedule put them")
    first, cycles = plan_.spans[0]
    after = pump.START + (first + cycles - 1.25) * PERIOD
    t_pfd = pump.overlap(data["time"], data["v(up)"], data["v(dn)"], vdd / 2, after)
    return charges, step, float(np.mean(skews)), t_pfd


def echoed(log, name):
    """The value a deck echoed as 'name value', exactly once."""
    found = [line.split()[1] for line in log.splitlines() if line.split()[:1] == [name] and len(line.split()) == 2]
    if len(found) != 1:
        raise spice.SimulationError(f"the run echoed {name} {len(found)} times")
    return float(found[0])


def run_code(setting, folder, code, delays):
    """One transient of a code. Returns its result, or the scan's delays and charges when no scan delay
    brackets the balance, and the CPU seconds."""
    corner, tuning, load = setting.corner, setting.tuning, setting.load
    log, cpu = spice.run(code_deck(corner, setting.shape, code, tuning, load, delays), folder, "code")
    data = spice.read_wrdata(folder / "code.dat", CODE_NAMES)
    plan_ = plan(delays)
    charges, step, skew, t_pfd = scan_points(data, plan_, corner.vdd)
    if step > pump.PSS_BOUND:
        raise ValueError(f"the net charge still changes by {step * 1e15:.3f} fC a cycle")
    target = load * PERIOD
    bracketed = bool(np.any(charges > target) and np.any(charges <= target))
    found = echoed(log, "balance_found")
    if found and not bracketed:
        # the deck's two-cycle integral and the cycle charges here can fall either side of the target at a scan end
        return None, (np.asarray(delays, dtype=float), charges), cpu
    if not found:
        if bracketed:
            raise ValueError("the deck found no balance where the scan brackets one")
        return None, (np.asarray(delays, dtype=float), charges), cpu

    delay, gain = balance_lag(delays, charges, target)
    placed = echoed(log, "balance_delay")
    if abs(placed - delay) * gain > BALANCE_CHARGE_BOUND:
        raise ValueError(f"the deck placed the reference {(placed - delay) * 1e12:.2f} ps off the balance of its scan")
    balance = Balance(delay=placed, skew=skew, gain=gain, t_pfd=t_pfd, step=step)
    spur, amplitude, drift, lag, net = analyse(data, corner.vdd, balance.lag, tuning.k1, setting.capacitance)
    np.savetxt(folder / "vctrl.csv", np.column_stack([data["time"], data["v(vctrl)"], data["v(xlpf.nz)"]]),
               delimiter=",", header="time_s,vctrl_v,nz_v", comments="")
    return CodeResult(spur_dbc=spur, amplitude=amplitude, drift=drift, balance=balance, lag=lag, net_charge=net,
                      cpu=cpu), None, cpu


# trim search

def best_code(spurs):
    """The code of the lowest spur; of equal spurs the lower code."""
    if not spurs:
        raise ValueError("no trim code evaluated")
    if any(not np.isfinite(value) for value in spurs.values()):
        raise ValueError("a spur is not a number")
    return min(spurs, key=lambda code: (spurs[code], code))


def workers():
    """Side-by-side runs: at most WORKERS, and no more than the processors this process may use."""
    return max(1, min(WORKERS, len(os.sched_getaffinity(0))))


def codes_to_run(spurs, codes=CODES, width=1):
    """Neighbours of the best code still to run; empty once the best has both neighbours or an end of the range.

    With a single side missing, up to width codes are taken on that side, nearest first, so that side-by-side
    runs are not left idle while the minimum lies further out.
    """
    best = best_code(spurs)
    missing = [code for code in (best - 1, best + 1) if code in codes and code not in spurs]
    if len(missing) != 1:
        return missing
    step, chosen = missing[0] - best, []
    for count in range(1, width + 1):
        code = best + step * count
        if code not in codes or code in spurs:
            break
        chosen.append(code)
    return chosen


@dataclass
class Setting:
    """What every code's runs share: the corner's lock point, vtune load, filter and feedback pulse."""
    corner: object
    folder: object
    shape: tuple
    tuning: oscillator.Tuning
    load: float
    capacitance: float
    idn: dict


def measure_code(setting, code, delays, step, rounds=SCAN_ROUNDS):
    """A code's result, its scan moved to the line's estimate of the balance while no delay brackets it."""
    cpu = 0.0
    for round_ in range(rounds):
        result, scanned, seconds = run_code(setting, setting.folder / f"code{code}" / f"run{round_}", code, delays)
        cpu += seconds
        if result is not None:
            result.cpu = cpu
            return result
        delays = lags_about(extrapolated(*scanned, setting.load * PERIOD), step)
    raise ValueError(f"code {code}: no balance within {rounds} scans")


def scan_delays(code, results, idn):
    """Delays of a code's first scan: the wide set while no balance is known, else about the expected delay,
    closer on the line through two known codes."""
    balances = {known: result.balance for known, result in results.items()}
    if not balances:
        return list(FIRST_LAGS), NEAR_STEP
    step = LINE_STEP if len(balances) >= 2 else NEAR_STEP
    return lags_about(expected_delay(code, balances, idn), step), step


def search(setting, pool, first=FIRST_CODES, codes=CODES, width=1):
    """Spur at each code run: the nominal code alone, since the others start from its balance, then the rest of
    the first codes, then the best code's missing neighbours until both are in."""
    results = {}
    pending = list(first)
    while pending:
        if not results and NOMINAL_CODE in pending and len(pending) > 1:
            batch = [NOMINAL_CODE]
        else:
            batch = pending
        plans = {code: scan_delays(code, results, setting.idn) for code in batch}
        jobs = {code: pool.submit(measure_code, setting, code, *plans[code]) for code in batch}
        for code, job in jobs.items():
            results[code] = job.result()
        pending = [code for code in pending if code not in results]
        if not pending:
            pending = codes_to_run({code: result.spur_dbc for code, result in results.items()}, codes, width)
    return results


def pump_side(corner, folder):
    """Feedback pulse and static currents of every code, one run after the other."""
    shape, shape_cpu = pump.feedback_shape(corner, folder / "divider")
    currents = pump.static(corner, folder / "static", sweeps=False)
    return shape, {code: currents[f"idn_code{code}"] for code in CODES}, shape_cpu + currents["cpu"]


def vtune_side(corner, folder, lock):
    """Lock point from the lock corner's oscillator, then the vtune current there and the filter capacitance."""
    tuning = lock_point(lock, folder / "vco")
    load, load_cpu = load_current(corner, folder / "load", tuning)
    capacitance, filter_cpu = filter_capacitance(corner, folder / "filter", tuning.vtune)
    return tuning, load, capacitance, tuning.cpu_s + load_cpu + filter_cpu


def prepare(corner, folder, pool, lock=None):
    """What every code's runs share, and its CPU seconds. lock is the corner whose oscillator sets the lock point,
    the corner itself by default."""
    tuned = pool.submit(vtune_side, corner, folder, corner if lock is None else lock)
    pumped = pool.submit(pump_side, corner, folder)
    tuning, load, capacitance, vtune_cpu = tuned.result()
    shape, idn, pump_cpu = pumped.result()
    setting = Setting(corner=corner, folder=folder, shape=shape, tuning=tuning, load=load, capacitance=capacitance,
                      idn=idn)
    return setting, vtune_cpu + pump_cpu


def figures_of(setting, results):
    best = best_code({code: result.spur_dbc for code, result in results.items()})
    tuning = setting.tuning
    figures = {
        "trim_code": best,
        "spur_dbc": results[best].spur_dbc,
        "ripple_mv": results[best].amplitude * 1e3,
        "kvco_mhz_per_v": tuning.k1 / 1e6,
        "band": tuning.band,
        "vtune_v": tuning.vtune,
        "ctune_pf": tuning.ctune * 1e12,
        "vtune_current_na": setting.load * 1e9,
        "c1_c2_pf": setting.capacitance * 1e12,
    }
    for label, value in (("spur_dbc", lambda result: result.spur_dbc),
                         ("balance_lag_ps", lambda result: result.balance.lag * 1e12),
                         ("drift_fc", lambda result: result.drift * 1e15)):
        for code in sorted(results):
            figures[f"{label}_code{code}"] = value(results[code])
    figures["drift_fc_max"] = max(abs(result.drift) for result in results.values()) * 1e15
    figures["pss_step_fc"] = max(result.balance.step for result in results.values()) * 1e15
    return figures


def drift_faults(results, bound=DRIFT_BOUND):
    """Codes whose drift exceeds the bound, each with its charge a cycle."""
    return {code: result.drift for code, result in sorted(results.items()) if not abs(result.drift) <= bound}


def main():
    corner = spice.Corner()
    folder = corner.folder
    with ProcessPoolExecutor(max_workers=workers()) as pool:
        setting, shared_cpu = prepare(corner, folder, pool)
        results = search(setting, pool, width=workers())

    figures = figures_of(setting, results)
    figures["cpu_s"] = shared_cpu + sum(result.cpu for result in results.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    faults = drift_faults(results)
    if faults:
        listed = ", ".join(f"code {code} {charge * 1e15:.2f} fC" for code, charge in faults.items())
        raise spice.SimulationError(f"vctrl drifts by more than {DRIFT_BOUND * 1e15:.0f} fC a cycle: {listed}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as fault:
        print(f"spur bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
