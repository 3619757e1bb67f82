"""Self-checking bench of the logic: the Icarus reset test, then the RTL in the behavioural loop at typical."""

import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from jelra import logic, spice

FREF = 160e6
PERIOD = 1 / FREF
RELEASE = 20e-9
LOCK_DEADLINE = 20e-6
WRITE_SETTLE = 0.2e-6
LOSS_DEADLINE = 2e-6
STEP = 200e-12
LARGE_STEP = 1.5e-9

# a burst of wide in this range must not drop lock, and a loss filter of a tenth of its length would
WIDE_BURST = (20, 140)
FINE_WINDOW = 256

# bias settle, oscillator start, four coarse and three fine windows, each after a 32-cycle band settle
SEARCH_CYCLES = logic.WAITS["BIAS_CYCLES"] + logic.WAITS["START_CYCLES"] + 4 * (32 + 128) + 3 * (32 + FINE_WINDOW)

OUTPUT_NAMES = logic.OUTPUTS
RESET_BENCH = logic.RTL / "jelra_logic_reset_tb.sv"

# levels of the outputs in reset and a few cycles after release, by name (bus values whole)
RESET_LEVELS = {"en": 0, "hold": 1, "band": 8, "p": 14, "trim": 4, "lock": 0, "error": 0, "busy": 0}
RELEASED_LEVELS = {"en": 1, "hold": 1, "band": 8, "p": 14, "trim": 4, "lock": 0, "error": 0, "busy": 1}


class BenchError(RuntimeError):
    pass


# traces

class Trace:
    """Digital changes of the logic's outputs: {name: (times, levels)} with nan for an unknown level."""

    def __init__(self, changes, prefix=""):
        self.changes = {}
        for name, (times, levels) in changes.items():
            times, levels = np.asarray(times, dtype=float), np.asarray(levels, dtype=float)
            if times.shape != levels.shape or times.ndim != 1 or np.any(np.diff(times) < 0):
                raise BenchError(f"trace of {name} is not a time-ordered list of changes")
            if np.any(~np.isnan(levels) & (levels != 0) & (levels != 1)):
                raise BenchError(f"trace of {name} holds a level other than 0, 1 or unknown")
            key = name[len(prefix):] if prefix and name.startswith(prefix) else name
            self.changes[key] = (times, levels)

    def signal(self, name):
        if name not in self.changes:
            raise BenchError(f"the trace has no signal {name}")
        return self.changes[name]

    def level(self, name, time):
        """Level just after time."""
        times, levels = self.signal(name)
        index = np.searchsorted(times, time, side="right") - 1
        if index < 0:
            raise BenchError(f"{name} has no value at {time:.4e} s")
        return levels[index]

    def bus(self, prefix, width, time):
        levels = [self.level(f"{prefix}{index}", time) for index in range(width)]
        if any(np.isnan(level) for level in levels):
            return None
        return sum(int(level) << index for index, level in enumerate(levels))

    def rises(self, name, start, stop):
        """Times in (start, stop] at which the signal goes from 0 to 1."""
        times, levels = self.signal(name)
        found = []
        for index in range(1, len(times)):
            if start < times[index] <= stop and levels[index] == 1 and levels[index - 1] == 0:
                found.append(float(times[index]))
        return found

    def falls(self, name, start, stop):
        times, levels = self.signal(name)
        return [float(times[index]) for index in range(1, len(times))
                if start < times[index] <= stop and levels[index] == 0 and levels[index - 1] == 1]

    def steady(self, name, level, start, stop):
        """True when the signal holds level from start to stop, unknown never."""
        times, levels = self.signal(name)
        if self.level(name, start) != level:
            return False
        inside = levels[(times > start) & (times <= stop)]
        return bool(np.all(inside == level))


@dataclass
class Check:
    case: str
    name: str
    passed: bool
    detail: str = ""


@dataclass
class Case:
    name: str
    checks: list = field(default_factory=list)

    def add(self, name, passed, detail=""):
        self.checks.append(Check(self.name, name, bool(passed), detail))

    @property
    def passed(self):
        return bool(self.checks) and all(check.passed for check in self.checks)


def microseconds(time):
    return "none" if time is None else f"{time * 1e6:.3f} us"


# checks

def check_lock(case, trace, start, stop, codes, label="lock"):
    """Lock declared in (start, stop] with a band in codes, and held from then to stop with error low."""
    rises = trace.rises("lock", start, stop)
    first = rises[0] if rises else None
    case.add(f"{label} declared", first is not None, f"at {microseconds(first)}")
    if first is None:
        return None
    band = trace.bus("band", 4, first)
    case.add(f"{label} band", band in codes, f"band {band}, expected one of {sorted(codes)}")
    case.add(f"{label} held", trace.steady("lock", 1, first, stop), f"from {microseconds(first)} to {microseconds(stop)}")
    case.add(f"{label} hold released", trace.steady("hold", 0, first, stop), "hold low while locked")
    case.add(f"{label} no error", trace.steady("error", 0, start, stop), "")
    return first


def check_cold_start(case, trace, stop, codes, n):
    case.add("program", trace.bus("p", 4, RELEASE + 1e-6) == n - 16, f"p reads {trace.bus('p', 4, RELEASE + 1e-6)}")
    first = check_lock(case, trace, RELEASE, stop, codes)
    if first is not None:
        case.add("cold start time", first - RELEASE <= LOCK_DEADLINE, f"{microseconds(first - RELEASE)} after release")
        case.add("hold during the search", trace.steady("hold", 1, RELEASE, RELEASE + (SEARCH_CYCLES - 8) * PERIOD), "")
    return first


def check_retarget(case, trace, write, stop, codes, n):
    """After a write of p in lock: lock drops, hold rises for the search, and lock returns on the new band."""
    falls = trace.falls("lock", write, write + WRITE_SETTLE)
    case.add("lock dropped on write", bool(falls), f"at {microseconds(falls[0] if falls else None)}")
    case.add("search in hold", bool(trace.rises("hold", write, write + WRITE_SETTLE)), "")
    case.add("program", trace.bus("p", 4, write + WRITE_SETTLE) == n - 16, f"p reads {trace.bus('p', 4, write + WRITE_SETTLE)}")
    return check_lock(case, trace, write + WRITE_SETTLE, stop, codes, "relock")


def check_held(case, trace, start, stop, label):
    """Lock, band and hold untouched over an event in lock."""
    band = trace.bus("band", 4, start)
    case.add(f"locked before {label}", trace.level("lock", start) == 1, f"at {microseconds(start)}")
    case.add(f"lock kept through {label}", trace.steady("lock", 1, start, stop),
             f"lock falls at {microseconds(next(iter(trace.falls('lock', start, stop)), None))}")
    case.add(f"band kept through {label}", band is not None and all(
        trace.steady(f"band{index}", band >> index & 1, start, stop) for index in range(4)), f"band {band}")


def longest_run(trace, name, start, stop):
    """Longest time the signal stays high in (start, stop], in reference periods."""
    times, levels = trace.signal(name)
    longest, since = 0.0, None
    if trace.level(name, start) == 1:
        since = start
    for time, level in zip(times, levels):
        if not start < time <= stop:
            continue
        if np.isnan(level):
            raise BenchError(f"{name} is unknown at {microseconds(time)}")
        if level == 1 and since is None:
            since = time
        elif level == 0 and since is not None:
            longest, since = max(longest, time - since), None
    if since is not None:
        longest = max(longest, stop - since)
    return longest / PERIOD


def check_wide_burst(case, trace, start, stop):
    """A step that keeps wide high for a burst shorter than the loss filter: lock and band kept."""
    burst = longest_run(trace, "wide", start, stop)
    case.add("wide burst", WIDE_BURST[0] <= burst <= WIDE_BURST[1],
             f"{burst:.0f} cycles, {WIDE_BURST[0]} to {WIDE_BURST[1]} exercise the loss filter")
    check_held(case, trace, start, stop, "the burst")


def check_unreachable(case, trace, write, stop):
    """A program that no band reaches: error set, lock never declared, the loop left in hold."""
    settle = write + WRITE_SETTLE
    rises = trace.rises("error", write, stop)
    case.add("error set", bool(rises), f"at {microseconds(rises[0] if rises else None)}")
    case.add("lock never declared", trace.steady("lock", 0, settle, stop), "")
    case.add("hold at the end", trace.level("hold", stop) == 1, "")
    case.add("busy clear at the end", trace.level("busy", stop) == 0, "")
    status = trace.bus("rdata", 8, stop)
    case.add("status reads error", status == 0b010, f"status {status}")


def check_loss(case, trace, change, stop, codes):
    """The reference moved beyond the loop's reach: lock lost soon after, then searched and declared again."""
    falls = trace.falls("lock", change, change + LOSS_DEADLINE)
    case.add("loss detected", bool(falls), f"at {microseconds(falls[0] if falls else None)}")
    if not falls:
        return None
    return check_lock(case, trace, falls[0], stop, codes, "recovery")


def check_override(case, trace, write, trim_write, stop, forced):
    """The forced band in use and read back, lock declared on it, and a trim write in lock that keeps it."""
    settle = write + WRITE_SETTLE
    case.add("forced band in use", trace.bus("band", 4, settle) == forced, f"band {trace.bus('band', 4, settle)}")
    case.add("forced band kept", all(trace.steady(f"band{index}", forced >> index & 1, settle, stop)
                                     for index in range(4)), "")
    case.add("locked before trim", trace.level("lock", trim_write) == 1, f"at {microseconds(trim_write)}")
    case.add("trim in use", trace.bus("trim", 3, trim_write + WRITE_SETTLE) == 6,
             f"trim {trace.bus('trim', 3, trim_write + WRITE_SETTLE)}")
    case.add("lock kept through trim", trace.steady("lock", 1, trim_write, stop), "")
    case.add("band read back", trace.bus("rdata", 8, stop) == forced, f"rdata {trace.bus('rdata', 8, stop)}")


# band expectations from the fitted tank

def band_step(tank, code):
    neighbour = code + 1 if code < 15 else code - 1
    return abs(float(tank.frequency(code, tank.vmid)) - float(tank.frequency(neighbour, tank.vmid)))


def acceptable_codes(tank, target):
    """Codes whose mid-tune frequency lies within half a step and one count of the target, the nearest always."""
    count = target / FINE_WINDOW
    nearest = min(range(16), key=lambda code: abs(float(tank.frequency(code, tank.vmid)) - target))
    codes = {nearest}
    for code in range(16):
        if abs(float(tank.frequency(code, tank.vmid)) - target) <= 0.5 * band_step(tank, code) + count:
            codes.add(code)
    return codes


# reset test in Icarus

def reset_test(folder):
    """Outputs after reset in Icarus: (unknown bit count, {checkpoint: 24-bit string})."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    binary = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RESET_BENCH)] + [str(s) for s in logic.SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[-600:]}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    return parse_reset(ran.stdout, ran.returncode)


def parse_reset(text, returncode=0):
    if returncode != 0:
        raise BenchError(f"vvp exited with {returncode}")
    counts = re.findall(r"^unknown_outputs = (\d+)\s*$", text, re.M)
    points = dict(re.findall(r"^outputs (\w+) = ([01xzXZ]{24})\s*$", text, re.M))
    if len(counts) != 1 or set(points) != {"in_reset", "in_reset_clocked", "released"}:
        raise BenchError("the reset test printed no single count of unknown outputs and three checkpoints")
    return int(counts[0]), points


def reset_levels(bits):
    """Named output levels from a 24-bit string, most significant bit first; None for an unknown bus."""
    value = bits[::-1]
    def field_value(low, width):
        part = value[low:low + width]
        return None if any(bit not in "01" for bit in part) else int(part[::-1], 2)
    layout = {"en": (0, 1), "hold": (1, 1), "band": (2, 4), "p": (6, 4), "trim": (10, 3), "lock": (13, 1),
              "error": (14, 1), "busy": (15, 1), "rdata": (16, 8)}
    return {name: field_value(low, width) for name, (low, width) in layout.items()}


def check_reset(points):
    case = Case("reset_values")
    for point, expected in (("in_reset", RESET_LEVELS), ("in_reset_clocked", RESET_LEVELS), ("released", RELEASED_LEVELS)):
        levels = reset_levels(points[point])
        wrong = {name: levels[name] for name, level in expected.items() if levels[name] != level}
        case.add(point, not wrong, f"differs: {wrong}" if wrong else "")
    return case


# the loop runs

@dataclass
class Plan:
    name: str
    frequency: float
    stop: float
    writes: list = field(default_factory=list)
    step: float = STEP
    step_time: float | None = None
    new_frequency: float | None = None
    change_time: float | None = None


def ctrl(n, override=False, start=True):
    return (start << 5) | (override << 4) | (n - 16)


def write_times(edges, wanted):
    """Each wanted time moved to a quarter period after the next reference rising edge."""
    placed = []
    for time in wanted:
        index = int(np.searchsorted(edges, time))
        if index + 1 >= len(edges):
            raise BenchError(f"a write at {microseconds(time)} falls after the last reference edge")
        placed.append(float(edges[index] + 0.25 * (edges[index + 1] - edges[index])))
    return placed


def simulate(fit, plan, library, folder, corner):
    from jelra.model import deck, runs

    reference = deck.Reference(frequency=plan.frequency, step=plan.step if plan.step_time else 0.0,
                               step_time=plan.step_time, new_frequency=plan.new_frequency,
                               change_time=plan.change_time)
    edges = reference.edges(plan.stop)
    times = write_times(edges, [write[0] for write in plan.writes])
    writes = [(time, addr, data) for time, (_, addr, data) in zip(times, plan.writes)]
    # the filter starts discharged, as on a cold start, and this bench lists no cells, so it brings its own
    run = deck.Run(reference=reference, stop=plan.stop, fine_step=runs.FINE_STEP, coarse_step=runs.COARSE_STEP,
                   vctrl=0.0, registers=deck.register_vectors(writes, plan.stop, release=RELEASE), library=library,
                   cycles=runs.START_PHASE, name=plan.name, extra=[f'.include "{spice.BLOCKS / "jelra_lpf.spice"}"'])
    _, digital, cpu = deck.simulate(fit, run, folder / plan.name, corner.header, corner.netlist)
    print(f"{plan.name}_cpu_s = {cpu:.1f}")
    return Trace(digital, prefix="d"), dict(zip([write[0] for write in plan.writes], times))


def loop_cases(corner, folder):
    from jelra import model

    fit = model.typical_fit()
    tank = fit.tank
    library = logic.build(folder / "logic")
    cases = []

    def codes_for(n, frequency=FREF):
        return acceptable_codes(tank, n * frequency)

    # cold start at N = 30, a phase step in lock, N to 31 and back, then the band forced and the trim written
    step, to31, to30, force, trim = 18e-6, 21e-6, 33e-6, 45e-6, 49e-6
    stop = 51e-6
    chosen = tank.band_search(30 * FREF)
    target = 30 * FREF
    forced = chosen - 1 if float(tank.frequency(chosen, tank.vmid)) < target else chosen + 1
    forced = min(max(forced, 0), 15)
    plan = Plan("retarget", FREF, stop, step_time=step,
                writes=[(to31, 0, ctrl(31)), (to30, 0, ctrl(30)), (force, 1, forced),
                        (force + 0.05e-6, 0, ctrl(30, override=True)), (trim, 2, 6), (trim + 0.5e-6, 1, forced)])
    trace, placed = simulate(fit, plan, library, folder, corner)

    case = Case("cold_start_30")
    check_cold_start(case, trace, step, codes_for(30), 30)
    cases.append(case)

    case = Case("phase_step_200ps")
    check_held(case, trace, step - 0.5e-6, to31 - 2 * PERIOD, "the step")
    cases.append(case)

    case = Case("retarget_31")
    check_retarget(case, trace, placed[to31], to30 - 2 * PERIOD, codes_for(31), 31)
    cases.append(case)

    case = Case("retarget_30")
    check_retarget(case, trace, placed[to30], force - 2 * PERIOD, codes_for(30), 30)
    cases.append(case)

    case = Case("override_trim")
    check_override(case, trace, placed[force + 0.05e-6], placed[trim], stop - 2 * PERIOD, forced)
    cases.append(case)

    # cold start at N = 31, a 1.5 ns step in lock, then N = 16, which no band reaches
    large, to16, stop = 17.5e-6, 19.5e-6, 30.5e-6
    plan = Plan("unreachable", FREF, stop, step=LARGE_STEP, step_time=large,
                writes=[(0.3e-6, 0, ctrl(31)), (to16, 0, ctrl(16)), (stop - 0.5e-6, 3, 0)])
    trace, placed = simulate(fit, plan, library, folder, corner)

    case = Case("cold_start_31")
    check_cold_start(case, trace, large, codes_for(31), 31)
    cases.append(case)

    case = Case("phase_step_1500ps")
    check_wide_burst(case, trace, large - 0.5e-6, to16 - 2 * PERIOD)
    cases.append(case)

    case = Case("unreachable_16")
    check_unreachable(case, trace, placed[to16], stop - 2 * PERIOD)
    cases.append(case)

    # a target between two bands, then the reference moved to the edge of the top band's reach
    middle = tank.band_search(30 * FREF)
    if middle == 15:
        middle -= 1
    between = 0.5 * (float(tank.frequency(middle, tank.vmid)) + float(tank.frequency(middle + 1, tank.vmid))) / 30
    top = float(tank.frequency(0, tank.vmid))
    edge = (top + 0.5 * band_step(tank, 0) + top / FINE_WINDOW) / 30
    change, stop = 18e-6, 32e-6
    plan = Plan("edges", between, stop, new_frequency=edge, change_time=change, writes=[(stop - 0.5e-6, 3, 0)])
    trace, placed = simulate(fit, plan, library, folder, corner)

    case = Case("between_bands")
    check_lock(case, trace, RELEASE, change, {middle, middle + 1})
    cases.append(case)

    case = Case("loss_of_lock")
    recovered = check_loss(case, trace, change, stop - 2 * PERIOD, {0})
    cases.append(case)

    case = Case("band_edge")
    case.add("locked on the top band", recovered is not None and trace.bus("band", 4, recovered) == 0,
             f"band {trace.bus('band', 4, recovered) if recovered else None}")
    case.add("status reads lock", trace.bus("rdata", 8, stop - 2 * PERIOD) == 0b001,
             f"status {trace.bus('rdata', 8, stop - 2 * PERIOD)}")
    cases.append(case)
    return cases


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(cases):
    failures = 0
    for case in cases:
        print(f"case {case.name}: {'pass' if case.passed else 'FAIL'}")
        for check in case.checks:
            failures += not check.passed
            print(f"  {'ok  ' if check.passed else 'FAIL'} {check.name}{': ' + check.detail if check.detail else ''}")
        if not case.checks:
            failures += 1
            print("  FAIL no check ran")
    return failures


def main():
    corner = spice.Corner()
    folder = corner.folder
    cases = []

    unknown, points = reset_test(folder / "reset")
    cases.append(check_reset(points))

    cases += loop_cases(corner, folder)

    failures = report(cases)
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, logic.BuildError, ValueError, OSError) as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
