"""Spur bench: the detector, pump, trim, filter and bias on transistors in open loop at the lock point for N = 30,
with the reference spur taken from the vctrl ripple at each trim code."""

import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np

from jelra import spice
from jelra.characterise import oscillator, pump
from jelra.measure import edges
from jelra.measure.spur import current_moment, moment_crossing, reference_spur, vctrl_moment

FREF = 160e6
PERIOD = pump.PERIOD
DIVIDE = 30
NOMINAL_CODE = pump.NOMINAL_CODE
CODES = tuple(range(8))
# the codes of a batch start from the same known balances
BATCH = 2

# balance with vctrl held: a settling point, then held points moved by the deck until the charge meets the load
SETTLE_CYCLES = 20
POINT_CYCLES = 4
# the drawn steered pump balances from about 95 ps (ff) to 190 ps (ss) late at code 4, and 10 to 18 ps later a code
FIRST_DELAY = 130e-12
CODE_STEP = 14e-12
BALANCE_STEPS = 3
MOVE_LIMIT = 60e-12
GAIN_SPAN = 2e-12
SCAN_ROUNDS = 3
SKEW_BOUND = 0.5e-12
# a held point is taken as the balance within BALANCE_AIM of the load's charge, about what the linear scan of
# earlier forms of the bench left at its balance (0.02 to 0.12 fC at tt). On the last move the deck takes the
# bound less DECK_CHARGE_SLACK. meas integ of the pump current read up to 0.1 fC a cycle off the written record's
# trapezoid on the source-switched pump and about 0.28 fC on the steered one, so the deck now counts the charge on
# a capacitor (window_charge), and the slack keeps its acceptance well inside the record's bound
BALANCE_CHARGE_BOUND = 0.25e-15
DECK_CHARGE_SLACK = 0.14e-15
BALANCE_AIM = 0.1e-15
ECHO_TOLERANCE = 1e-5
# the deck counts the charge through vsense on a capacitor, 1 mV a femtocoulomb
COUNTER_FARAD = 1e-12

# open loop at the balance
# the filter's inner mode, started by the release, decays by about a quarter a cycle; at ff 4 free cycles left
# 1.2 fC a cycle of drift in the window. At ss, with the detector started idle, a slower part halves about every
# seven cycles: 10 free cycles left up to 1.77 fC a cycle, 16 left 0.86 fC and 24 left 0.43 fC
FREE_CYCLES = 24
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


def filter_deck(corner, vtune, fref=FREF):
    return "".join([corner.preamble(), f"vprobe vctrl 0 dc {vtune:.5f} ac 1\n", "xlpf vctrl 0 jelra_lpf\n",
                    ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n",
                    f"ac lin 1 {FILTER_FREQUENCY:g} {FILTER_FREQUENCY:g}\n",
                    "let ci = imag(-i(vprobe))\nwrdata filter.dat ci\n",
                    f"ac lin 1 {fref:g} {fref:g}\n",
                    "let yr = real(-i(vprobe))\nlet yi = imag(-i(vprobe))\nwrdata admittance.dat yr yi\n.endc\n"])


def filter_capacitance(corner, folder, vtune, fref=FREF):
    """C1 + C2 of the filter from its admittance at a frequency far below the zero, the filter's admittance at
    fref, and the CPU seconds."""
    _, cpu = spice.run(filter_deck(corner, vtune, fref), folder, "filter")
    data = spice.read_wrdata(folder / "filter.dat", ["frequency", "ci"])
    capacitance = float(data["ci"][0]) / (2 * np.pi * float(data["frequency"][0]))
    if not np.isfinite(capacitance) or capacitance <= 0:
        raise ValueError(f"the filter reads {capacitance:.3e} F")
    data = spice.read_wrdata(folder / "admittance.dat", ["frequency", "yr", "yi"])
    if abs(float(data["frequency"][0]) / fref - 1) > 1e-6:
        raise ValueError(f"the filter's admittance is read at {float(data['frequency'][0]):.6e} Hz")
    admittance = complex(float(data["yr"][0]), float(data["yi"][0]))
    if not (np.isfinite(admittance.real) and admittance.imag > 0):
        raise ValueError(f"the filter's admittance at fref reads {admittance:.3e} S")
    return capacitance, admittance, cpu


# one code in one transient: the balance lag with vctrl held, then the spur in open loop

def extrapolated(delays, charges, target):
    """Delay at which the line through the two delays nearest the target charge meets it."""
    delays, charges = pump.delays_and_charges(delays, charges)
    nearest = np.argsort(np.abs(charges - target))[:2]
    (early, late), (low, high) = delays[nearest], charges[nearest]
    if early == late or (high - low) / (late - early) <= 0:
        raise ValueError("the charge does not rise with the feedback delay")
    return float(early + (target - low) * (late - early) / (high - low))


def expected_delay(code, balances):
    """First guess of a code's balance delay: on the line through the two known codes nearest to it, or CODE_STEP a
    code from one known code."""
    if not balances:
        raise ValueError("no balance known to start from")
    nearest = sorted(balances, key=lambda known: (abs(known - code), known))
    if any(not np.isfinite(balances[known].delay) for known in nearest):
        raise ValueError("a balance delay is not a number")
    if len(nearest) >= 2:
        first, second = nearest[:2]
        early, late = balances[first].delay, balances[second].delay
        return early + (code - first) * (late - early) / (second - first)
    return balances[nearest[0]].delay + (code - nearest[0]) * CODE_STEP


def first_guess(code, balances, idn, iup):
    """Settling delay and charge gain that a code's run starts from: FIRST_DELAY without a known balance, else
    expected_delay's, and the mean of Iup and the code's Idn. The slope lies between the two (Idn on the lead side,
    towards Iup on the lag side), and the slope of a few held points scatters more than that."""
    gain = 0.5 * (iup + idn[code])
    if not (np.isfinite(gain) and gain > 0):
        raise ValueError("the static currents give no positive charge gain")
    delay = expected_delay(code, balances) if balances else FIRST_DELAY
    return float(delay), float(gain)


@dataclass
class Balance:
    delay: float
    skew: float
    step: float

    @property
    def lag(self):
        """Lag at the detector pins."""
        return self.delay + self.skew


@dataclass
class Plan:
    """Cycle schedule of a code's transient: the settling point, up to `steps` held points of `point` cycles, and
    after the point taken as the balance the release of vctrl, the free cycles and the window. Point 0 is the
    settling point."""
    delay: float
    settle: int = SETTLE_CYCLES
    point: int = POINT_CYCLES
    steps: int = BALANCE_STEPS
    free: int = FREE_CYCLES
    window: int = WINDOW_CYCLES

    def end(self, index):
        """Cycle that follows a point."""
        if not 0 <= index <= self.steps:
            raise ValueError(f"point {index} is not in a plan of {self.steps} steps")
        return self.settle + self.point * index

    def spans(self, count):
        """First cycle and length of the first count points."""
        if not 1 <= count <= self.steps + 1:
            raise ValueError(f"{count} points in a plan of {self.steps} steps")
        return [(0, self.settle)] + [(self.end(index - 1), self.point) for index in range(1, count)]

    def time(self, cycle):
        return pump.START + cycle * PERIOD

    def charge_window(self, index):
        """Start and stop of a point's last two cycles."""
        return self.time(self.end(index) - 2.5), self.time(self.end(index) - 0.5)

    def move(self, index):
        """Time after a point at which the reference is moved to the next, with both detector inputs low."""
        return self.time(self.end(index) - 0.25)

    def release(self, index):
        return self.time(self.end(index) - 1 + RELEASE_PHASE)

    def stop(self, index):
        return self.time(self.end(index) + self.free + self.window - 0.5)

    def cycles(self):
        return self.end(self.steps) + self.free + self.window


def accepted(plan_, index, target):
    """Control lines that take a point as the balance once its excess charge is within the aim, or within the
    bound less the slack between deck and record on the last step."""
    bound = BALANCE_AIM if index < plan_.steps else BALANCE_CHARGE_BOUND - DECK_CHARGE_SLACK
    return [f"if abs(excess{index}) le {bound:.3e}", "let found = 1", f"let balance = delay{index}",
            f"let point = {index}", f"let release_at = {plan_.release(index):.6e}",
            f"let finish_at = {plan_.stop(index):.6e}", "end"]


def window_charge(index, start, stop):
    """Control lines that set charge{index}, the charge through vsense between two times, from the counting
    capacitor's voltage. meas integ of i(vsense) read the steered pump's cycles 0.3 fC off the trapezoid of the
    written record, while the capacitor integrates on the simulator's own time points."""
    return [f"meas tran counted_from{index} find v(counted) at={start:.6e}",
            f"meas tran counted_to{index} find v(counted) at={stop:.6e}",
            f"let charge{index} = (counted_to{index} - counted_from{index}) * {COUNTER_FARAD:.0e}"]


def balance_script(plan_, target, gain, vdd):
    """Control lines of the balance search. The settling point's excess charge over target is read, and the
    reference is moved by the excess over the charge gain (the secant of the last two points from the second move
    on, when it is sensible), until a held point meets target. vctrl is then released in that point's last cycle.
    A run that finds no balance in `steps` moves echoes balance_found 0 and ends there."""
    edge, width = pump.EDGE, PERIOD / 2 - pump.EDGE
    window = plan_.charge_window(0)
    lines = [f"stop when time > {window[1]:.6e}",
             f"tran 1p {plan_.stop(plan_.steps):.6e} 0 {pump.MAX_STEP:.3e}",
             *window_charge(0, *window),
             f"let excess0 = charge0 / 2 - {target:.6e}",
             f"let delay0 = {plan_.delay:.6e}", "let found = 0"]
    lines += accepted(plan_, 0, target)
    for index in range(1, plan_.steps + 1):
        start, stop = plan_.charge_window(index)
        lines += ["if found eq 0", f"let gain = {gain:.6e}"]
        if index >= 2:
            lines += [f"let span = delay{index - 1} - delay{index - 2}",
                      f"if abs(span) ge {GAIN_SPAN:.3e}",
                      f"let slope = (excess{index - 1} - excess{index - 2}) / span",
                      f"if slope gt {0.5 * gain:.6e}", f"if slope lt {2 * gain:.6e}", "let gain = slope",
                      "end", "end", "end"]
        lines += [f"let move = -excess{index - 1} / gain",
                  f"if move gt {MOVE_LIMIT:.3e}", f"let move = {MOVE_LIMIT:.3e}", "end",
                  f"if move lt {-MOVE_LIMIT:.3e}", f"let move = {-MOVE_LIMIT:.3e}", "end",
                  f"let delay{index} = delay{index - 1} + move",
                  f"echo point_delay{index} $&delay{index}",
                  f"let start = {pump.START:.6e} - (delay{index} - {plan_.delay:.6e})",
                  "delete all", f"stop when time > {plan_.move(index - 1):.6e}", "resume",
                  f"alter @vref[pulse] = [ 0 {vdd} $&start {edge:.3e} {edge:.3e} {width:.6e} {PERIOD:.6e} ]",
                  "delete all", f"stop when time > {stop:.6e}", "resume",
                  *window_charge(index, start, stop),
                  f"let excess{index} = charge{index} / 2 - {target:.6e}"]
        lines += accepted(plan_, index, target) + ["end"]
    lines += ["echo balance_found $&found", "if found eq 1",
              "echo balance_delay $&balance", "echo balance_point $&point",
              "delete all", "stop when time > $&release_at", "resume",
              "alter vrelease dc=0", "delete all", "stop when time > $&finish_at", "resume", "end",
              f"wrdata code.dat {' '.join(CODE_NAMES[1:])}"]
    return "\n".join(lines) + "\n"


def code_deck(corner, shape, code, tuning, load, delay, gain):
    """The detector, pump, bias and filter with the oscillator's vtune load, vctrl held at the lock voltage through
    a switch while the deck moves the reference towards the balance. vctrl is released where the filter's periodic
    state has vctrl equal to the filter zero."""
    vdd = corner.vdd
    plan_ = Plan(delay)
    trims = "".join(f"vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}\n" for bit in range(3))
    return "".join([
        f"* jelra open-loop spur at {corner.name}, trim code {code}\n",
        corner.preamble(), pump.bias_lines(corner), f".options method=trap chgtol={pump.CHARGE_TOLERANCE:.0e}\n",
        pump.reference_source(vdd), pump.feedback_source(shape, [delay] * plan_.cycles()),
        "vhold hold 0 0\n", trims, f"vcore core 0 {vdd}\n",
        "xpfd core 0 ref fb refo up dn wide jelra_pfd\n",
        "xcp core 0 ib up dn hold vmid trim0 trim1 trim2 out jelra_cp\n",
        "xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n",
        "xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n",
        "vsense out vctrl 0\n",
        f"fcount 0 counted vsense 1\nccount counted 0 {COUNTER_FARAD:.0e}\nrcount counted 0 1e9\n",
        "xlpf vctrl 0 jelra_lpf\n",
        f"ctune vctrl 0 {tuning.ctune:.5e}\n",
        f"iload vctrl 0 {load:.5e}\n",
        f"vheld held 0 {tuning.vtune:.5f}\n",
        "shold vctrl held release 0 heldswitch\n",
        f".model heldswitch sw vt={vdd / 2:.3f} vh=0 ron={SWITCH_OHM:g} roff=1e12\n",
        f"vrelease release 0 dc {vdd}\n",
        f".ic v(vctrl)={tuning.vtune:.5f} v(xlpf.nz)={tuning.vtune:.5f} v(counted)=0 {spice.detector_idle(vdd)}\n",
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n",
        f"save {' '.join(CODE_NAMES[1:])} v(counted)\n",
        balance_script(plan_, load * PERIOD, gain, vdd), ".endc\n"])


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
class Ripple:
    spur_dbc: float
    amplitude: float
    drift: float
    lag: float
    net_charge: float
    moment: float
    vctrl_moment: float


@dataclass
class CodeResult:
    spur_dbc: float
    amplitude: float
    drift: float
    balance: Balance
    lag: float
    net_charge: float
    cpu: float
    moment: float
    vctrl_moment: float


SPUR_NAMES = ["time", "v(ref)", "v(fb)", "v(vctrl)", "i(vsense)"]
CODE_NAMES = SPUR_NAMES + ["v(xlpf.nz)"]


def analyse(data, vdd, lag, kvco, capacitance, admittance, window=WINDOW_CYCLES, fref=FREF):
    """Spur, ripple fundamental, drift charge a cycle, mean pin lag, the pump's net charge a cycle and the pump
    current's first moment about the reference edge at the detector pin, from the current and again from vctrl
    through the node's admittance at fref, over the last window cycles of a spur run. Fails when the feedback edges
    at the pins are not at lag."""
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
    moment = current_moment(time, data["i(vsense)"], fref, ref, window)
    seen = vctrl_moment(time, drift.detrended, fref, ref, window, admittance)
    return Ripple(spur_dbc=spur, amplitude=amplitude, drift=drift.charge, lag=float(np.mean(lags)), net_charge=net,
                  moment=moment, vctrl_moment=seen)


def scan_points(data, spans, delays, vdd):
    """Net charge a cycle at each held point (mean of its last two cycles), the largest change between those two
    cycles and the delay to pin skew."""
    last = spans[-1][0] + spans[-1][1]
    history = pump.cycle_charges(data["time"], data["i(vsense)"], 1, last - 1)
    points = [history[max(first - 1, 0):first + cycles - 1] for first, cycles in spans]
    charges = np.array([np.mean(cycles[-2:]) for cycles in points])
    step = max(pump.pss_step(cycles) for cycles in points)
    skews = pump.realised_delays(data, spans, vdd / 2) - np.asarray(delays, dtype=float)
    if np.ptp(skews) > 0.2e-12 or np.max(np.abs(skews)) > 2e-12:
        raise ValueError("the feedback edges at the detector pin are not where the schedule put them")
    return charges, step, float(np.mean(skews))


def echoed(log, name):
    """The value a deck echoed as 'name value', exactly once."""
    found = [line.split()[1] for line in log.splitlines() if line.split()[:1] == [name] and len(line.split()) == 2]
    if len(found) != 1:
        raise spice.SimulationError(f"the run echoed {name} {len(found)} times")
    value = float(found[0])
    if not np.isfinite(value):
        raise spice.SimulationError(f"the run echoed {name} {found[0]}")
    return value


def placed_points(log, plan_):
    """Delays of the held points in the order run, the settling delay first, from the deck's echoes. Returns the
    delays and the index of the point taken as the balance, None when the deck found none."""
    names = [line.split()[0] for line in log.splitlines() if line.split()[:1]
             and line.split()[0].startswith("point_delay")]
    count = len(names)
    if count > plan_.steps or sorted(names) != sorted(f"point_delay{index}" for index in range(1, count + 1)):
        raise spice.SimulationError(f"the run echoed the points {', '.join(names)}")
    delays = [plan_.delay] + [echoed(log, f"point_delay{index}") for index in range(1, count + 1)]
    found = echoed(log, "balance_found")
    if found not in (0.0, 1.0):
        raise spice.SimulationError(f"the run echoed balance_found {found:g}")
    if not found:
        if count != plan_.steps:
            raise spice.SimulationError(f"the run found no balance after {count} of {plan_.steps} moves")
        return delays, None
    point = echoed(log, "balance_point")
    if point != count:
        raise spice.SimulationError(f"the run took point {point:g} as the balance after {count} moves")
    # echo keeps six digits, so a delay echoed back agrees only to about 1e-16 s
    if abs(echoed(log, "balance_delay") - delays[count]) > ECHO_TOLERANCE * abs(delays[count]) + 1e-18:
        raise spice.SimulationError("the run's balance delay is not its last point")
    return delays, count


def record_until(data, stop):
    """The columns up to stop, which the run must have reached; a run that stopped at a breakpoint has one more
    step."""
    time = edges.series("time", data["time"], 3)
    if time[-1] < stop - 1e-15:
        raise ValueError(f"the record ends at {time[-1]:.6e} s, before {stop:.6e} s")
    keep = time <= stop + 1e-15
    return {name: np.asarray(values)[keep] for name, values in data.items()}


def run_code(setting, folder, code, delay, gain):
    """One transient of a code from a settling delay and a charge gain. Returns its result, or the held points'
    delays and charges when the deck found no balance, and the CPU seconds."""
    corner, tuning, load = setting.corner, setting.tuning, setting.load
    log, cpu = spice.run(code_deck(corner, setting.shape, code, tuning, load, delay, gain), folder, "code")
    plan_ = Plan(delay)
    delays, point = placed_points(log, plan_)
    data = spice.read_wrdata(folder / "code.dat", CODE_NAMES)
    if point is not None:
        data = record_until(data, plan_.stop(point))
    charges, step, skew = scan_points(data, plan_.spans(len(delays)), delays, corner.vdd)
    if step > pump.PSS_BOUND:
        raise ValueError(f"the net charge still changes by {step * 1e15:.3f} fC a cycle")
    if point is None:
        return None, (np.asarray(delays), charges), cpu

    excess = charges[point] - load * PERIOD
    if abs(excess) > BALANCE_CHARGE_BOUND:
        raise ValueError(f"the deck released vctrl at {delays[point] * 1e12:.2f} ps, where the record's charge is "
                         f"{excess * 1e15:.3f} fC off the load")
    balance = Balance(delay=delays[point], skew=skew, step=step)
    ripple = analyse(data, corner.vdd, balance.lag, tuning.k1, setting.capacitance, setting.admittance)
    np.savetxt(folder / "vctrl.csv",
               np.column_stack([data["time"], data["v(vctrl)"], data["v(xlpf.nz)"], data["i(vsense)"]]),
               delimiter=",", header="time_s,vctrl_v,nz_v,pump_a", comments="")
    return CodeResult(spur_dbc=ripple.spur_dbc, amplitude=ripple.amplitude, drift=ripple.drift, balance=balance,
                      lag=ripple.lag, net_charge=ripple.net_charge, cpu=cpu, moment=ripple.moment,
                      vctrl_moment=ripple.vctrl_moment), None, cpu


# trim search

def best_code(spurs):
    """The code of the lowest spur; of equal spurs the lower code."""
    if not spurs:
        raise ValueError("no trim code evaluated")
    if any(not np.isfinite(value) for value in spurs.values()):
        raise ValueError("a spur is not a number")
    return min(spurs, key=lambda code: (spurs[code], code))


def batches(codes=CODES, first=(NOMINAL_CODE,), width=1):
    """Codes in the order run, in batches of up to width: the first codes alone, since the others start
    from their balances, then the rest nearest the nominal code first, lower code first at equal distance."""
    codes, first = list(codes), list(first)
    if not first or len(set(codes)) != len(codes) or not set(first) <= set(codes):
        raise ValueError(f"first codes {first} are not among the codes {codes}")
    rest = sorted(set(codes) - set(first), key=lambda code: (abs(code - NOMINAL_CODE), code))
    return [first] + [rest[index:index + width] for index in range(0, len(rest), width)]


@dataclass
class Setting:
    """What every code's runs share: the corner's lock point, vtune load, filter and feedback pulse."""
    corner: object
    folder: object
    shape: tuple
    tuning: oscillator.Tuning
    load: float
    capacitance: float
    admittance: complex
    idn: dict
    iup: float


def measure_code(setting, code, delay, gain, rounds=SCAN_ROUNDS):
    """A code's result. A run whose deck finds no balance is followed by one from the line through the two points
    nearest the load's charge."""
    cpu = 0.0
    for round_ in range(rounds):
        result, held, seconds = run_code(setting, setting.folder / f"code{code}" / f"run{round_}", code, delay, gain)
        cpu += seconds
        if result is not None:
            result.cpu = cpu
            return result
        delay = extrapolated(*held, setting.load * PERIOD)
    raise ValueError(f"code {code}: no balance within {rounds} runs")


def run_batch(setting, pool, batch, results):
    """The codes of a batch, each from the balances known before the batch; results gains theirs."""
    balances = {code: result.balance for code, result in results.items()}
    starts = {code: first_guess(code, balances, setting.idn, setting.iup) for code in batch}
    jobs = {code: pool.submit(measure_code, setting, code, *starts[code]) for code in batch}
    for code, job in jobs.items():
        results[code] = job.result()


def search(setting, pool, first=(NOMINAL_CODE,), codes=CODES, width=1):
    """Spur and moment at every code, in the batches of `batches`."""
    results = {}
    for batch in batches(codes, first, width):
        run_batch(setting, pool, batch, results)
    return results


def next_codes(moments, codes=CODES):
    """Codes still to run, in the order to run them, until two adjacent codes bracket the moment's sign change.

    The end codes come first. The known codes of opposite moment nearest each other then give the sign change on
    their line, and the codes on either side of it follow, the nearer first. When the known moments do not fall or
    rise steadily with the code, or keep one sign from end to end, every code left follows, nearest a known code
    first, so that the crossing is judged on every code as before.
    """
    codes = sorted(codes)
    if not moments or not set(moments) <= set(codes):
        raise ValueError(f"moments of the codes {sorted(moments)} are not among the codes {codes}")
    missing = [code for code in codes if code not in moments]
    if not missing:
        return []
    ends = [code for code in (codes[0], codes[-1]) if code not in moments]
    if ends:
        return ends

    known = sorted(moments)
    values = edges.series("moments", [moments[code] for code in known], 2)
    steps = np.diff(values)
    if not (np.all(steps < 0) or np.all(steps > 0)) or values[0] * values[-1] > 0:
        return sorted(missing, key=lambda code: (min(abs(code - other) for other in known), code))
    if np.any(values == 0):
        return []

    index = int(np.flatnonzero(values[:-1] * values[1:] < 0)[0])
    low, high = known[index], known[index + 1]
    if high - low == 1:
        return []
    position = low + values[index] * (high - low) / (values[index] - values[index + 1])
    around = {int(np.floor(position)), int(np.ceil(position))}
    return sorted((code for code in around if low < code < high), key=lambda code: (abs(code - position), code))


def trim_search(setting, pool, first=NOMINAL_CODE, codes=CODES, width=1):
    """Spur and moment at the first code alone, then at the codes of `next_codes`, up to width a batch."""
    results = {}
    batch = [first]
    while batch:
        run_batch(setting, pool, batch, results)
        batch = next_codes({code: result.moment for code, result in results.items()}, codes)[:width]
    return results


def pump_side(corner, folder):
    """Feedback pulse, Idn of every code and Iup, one run after the other."""
    shape, shape_cpu = pump.feedback_shape(corner, folder / "divider")
    currents = pump.static(corner, folder / "static", sweeps=False)
    idn = {code: currents[f"idn_code{code}"] for code in CODES}
    return shape, idn, currents["iup"], shape_cpu + currents["cpu"]


def vtune_side(corner, folder, lock):
    """Lock point from the lock corner's oscillator, then the vtune current there, the filter capacitance and the
    admittance of vctrl at fref (filter and vtune capacitance)."""
    tuning = lock_point(lock, folder / "vco")
    load, load_cpu = load_current(corner, folder / "load", tuning)
    capacitance, admittance, filter_cpu = filter_capacitance(corner, folder / "filter", tuning.vtune)
    admittance += 2j * np.pi * FREF * tuning.ctune
    return tuning, load, capacitance, admittance, tuning.cpu_s + load_cpu + filter_cpu


def prepare(corner, folder, pool, lock=None):
    """What every code's runs share, and its CPU seconds. lock is the corner whose oscillator sets the lock point,
    the corner itself by default."""
    tuned = pool.submit(vtune_side, corner, folder, corner if lock is None else lock)
    pumped = pool.submit(pump_side, corner, folder)
    tuning, load, capacitance, admittance, vtune_cpu = tuned.result()
    shape, idn, iup, pump_cpu = pumped.result()
    setting = Setting(corner=corner, folder=folder, shape=shape, tuning=tuning, load=load, capacitance=capacitance,
                      admittance=admittance, idn=idn, iup=iup)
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
                         ("moment_fc_ps", lambda result: result.moment * 1e27),
                         ("moment_vctrl_fc_ps", lambda result: result.vctrl_moment * 1e27),
                         ("balance_lag_ps", lambda result: result.balance.lag * 1e12),
                         ("drift_fc", lambda result: result.drift * 1e15),
                         ("cpu_s", lambda result: result.cpu)):
        for code in sorted(results):
            figures[f"{label}_code{code}"] = value(results[code])
    ends = [results[code].spur_dbc for code in (CODES[0], CODES[-1]) if code in results]
    if len(ends) == 2:
        figures["spur_end_rise_db"] = min(ends) - results[best].spur_dbc
    figures["codes_run"] = len(results)
    figures["drift_fc_max"] = max(abs(result.drift) for result in results.values()) * 1e15
    figures["pss_step_fc"] = max(result.balance.step for result in results.values()) * 1e15
    return figures


def balance_figures(results):
    """balance_position and balance_code from the moments of the codes run, and the note lines that go with them."""
    crossing = moment_crossing({code: result.moment for code, result in results.items()})
    figures = {"balance_position": crossing.position, "balance_code": crossing.code}
    notes = []
    if crossing.extrapolated:
        sign = "positive" if results[crossing.ends[0]].moment > 0 else "negative"
        low, high = min(results), max(results)
        outer, other = (low, high) if low in crossing.ends else (high, low)
        notes.append(f"the moment is {sign} at every code from {low} to {high}, smaller in magnitude at code {outer} "
                     f"than at code {other}; balance_position is extrapolated on the line through codes "
                     f"{crossing.ends[0]} and {crossing.ends[1]}, and balance_code is the code nearest it")
    if not crossing.falling:
        notes.append(f"the moment rises with the code between codes {crossing.ends[0]} and {crossing.ends[1]}")
    return figures, notes


def drift_faults(results, bound=DRIFT_BOUND):
    """Codes whose drift exceeds the bound, each with its charge a cycle."""
    return {code: result.drift for code, result in sorted(results.items()) if not abs(result.drift) <= bound}


def main():
    corner = spice.Corner()
    folder = corner.folder
    with ProcessPoolExecutor(max_workers=spice.WORKERS) as pool:
        setting, shared_cpu = prepare(corner, folder, pool)
        results = trim_search(setting, pool, width=BATCH)

    figures = figures_of(setting, results)
    figures["cpu_s_shared"] = shared_cpu
    figures["cpu_s"] = shared_cpu + sum(result.cpu for result in results.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    balance, notes = balance_figures(results)
    for name, value in balance.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")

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
