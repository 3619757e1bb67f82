"""Spur bench: the detector, pump, trim, filter and bias on transistors, in lock at N = 30 against the fitted
behavioural oscillator and divider, with the reference spur taken from the vctrl ripple at each trim code.

Each code's run starts in lock: vctrl and the filter zero at the lock voltage, the feedback at that code's
expected offset and the detector's latches idle. It runs a lead-in and then two blocks of BLOCK_CYCLES. The
lead-in is set by the loop's slow mode, the pole near the filter zero, which decays by e in about 60 reference
cycles and carries whatever the start disturbed. The first round starts from the stored static offset and gets
LEAD_CYCLES. Later codes start on the line through the settled errors of the codes already run, closer to their
lock point, and get LINE_LEAD_CYCLES. The loop counts as in periodic steady state when the ripple fundamental of
the two blocks differs by at most RIPPLE_BOUND of the later one (or by AMPLITUDE_FLOOR) and their mean phase
errors by at most PHASE_BOUND. A code that misses either bound fails the bench. The spur is read from the later
block.

The trim search starts at the nominal code and its neighbours and then adds the best code's missing neighbours
until the best code has both neighbours run or sits at an end of the range, which brackets the minimum of a
spur that has one minimum over the codes. Starting at codes 4, 6 and 7 would save two runs where code 7 is best,
but the offset estimate then starts codes 6 and 7 about 20 ps short of their lock point, and after 88 cycles
they still read the spur up to 0.08 dB low.

At tt on the extracted detector and pump, lead-ins of 72 and 64 cycles against 88 from the same start moved no
code's spur by more than 0.02 dB nor its mean phase error by more than 0.8 ps, and the bench's ngspice CPU fell
from 2737 s to 2241 s.
"""

import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np

from jelra import spice
from jelra.benches import loop
from jelra.characterise import oscillator, pump
from jelra.measure import edges
from jelra.measure.spur import reference_spur

FREF = loop.FREF
PERIOD = loop.PERIOD
DIVIDE = 30
NOMINAL_CODE = pump.NOMINAL_CODE
CODES = tuple(range(8))
FIRST_CODES = (NOMINAL_CODE - 1, NOMINAL_CODE, NOMINAL_CODE + 1)
WORKERS = 3

LEAD_CYCLES = 72
LINE_LEAD_CYCLES = 64
BLOCK_CYCLES = 8
RIPPLE_BOUND = 0.02
AMPLITUDE_FLOOR = 20e-6
PHASE_BOUND = 2e-12
OPTIONS = "klu"

FIRST_FEEDBACK = 0.4e-9

# detector latches in their reset state with both inputs low
IDLE_HIGH = ("upb", "dnb", "ub", "db", "reset", "resetd")
IDLE_LOW = ("up", "dn", "ua", "da", "uc", "dc")

# the offset moved from -3 ps (schematic) to above 100 ps (extracted) as the cells were drawn, so the lags run wide
OFFSET_DELAYS = (-120e-12, -60e-12, 0.0, 60e-12, 120e-12, 180e-12)


# lock point

def lock_tuning(corner, folder, divide=DIVIDE):
    """Lock band, vtune and fitted curve for one N, from a sweep of the lock band and its neighbours."""
    table, details, _, cpu = oscillator.lock_table(corner, folder, (divide,))
    return oscillator.lock_tuning(table, details, divide, cpu)


@dataclass
class Offsets:
    nominal: float
    t_pfd: float
    iup: float
    idn: dict
    cpu_s: float

    def expected(self, code):
        """Feedback lag of zero net charge at a code: the extra down charge over t_PFD is made up by up lag."""
        return self.nominal + (self.idn[code] - self.idn[NOMINAL_CODE]) * self.t_pfd / self.iup


def pump_offsets(corner, folder, delays=OFFSET_DELAYS):
    """Static offset at the nominal code in periodic steady state, and the static currents of every code."""
    currents = pump.static(corner, folder / "static", sweeps=False)
    fit = pump.characterise(corner, folder / "periodic", delays=delays, vctrls=(pump.VMID,),
                            codes=(NOMINAL_CODE,), currents=currents)
    return Offsets(nominal=fit.offset, t_pfd=fit.t_pfd, iup=currents["iup"],
                   idn={code: currents[f"idn_code{code}"] for code in CODES}, cpu_s=fit.cpu_s + currents["cpu"])


# one code in lock

def controls(code, vdd):
    """Fixed controls in place of the logic: the trim code, no lock flag and no hold.

    The detector's operating point can settle with UP asserted, which dumps charge on vctrl at the first edge, and
    hold would pull vctrl to vmid instead. Its latches are therefore started idle by initial conditions on its own
    nets, which leaves vctrl and the filter zero at their preset values.
    """
    lines = ["vhold hold 0 0", "vlock lock 0 0"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(3)]
    lines.append(" ".join([".ic"] + [f"v(xpfd.{net})={vdd}" for net in IDLE_HIGH]
                          + [f"v(xpfd.{net})=0" for net in IDLE_LOW]))
    return "\n".join(lines)


def idle_nets(netlist):
    """Raise unless the detector in the netlist has every net that its idle state is set on."""
    lines = netlist.replace("\n+", " ").splitlines()
    inside, nets = False, set()
    for line in lines:
        tokens = line.split("$")[0].lower().split()
        if tokens[:1] == [".subckt"] and tokens[1:2] == ["jelra_pfd"]:
            inside = True
        elif inside and tokens[:1] == [".ends"]:
            break
        elif inside:
            nets.update(tokens[1:])
    missing = sorted(set(IDLE_HIGH + IDLE_LOW) - nets)
    if not inside or missing:
        raise ValueError(f"the detector in the netlist lacks the nets {missing or 'of its idle state'}")


def lock_deck(corner, tuning, osdi, code, offset, cycles, lag=0.0, options=OPTIONS):
    """The settling run's deck held in lock at a code, feedback edges at the pin from FIRST_FEEDBACK on and each
    reference edge offset earlier. lag is the feedback stages' delay beyond their nominal one."""
    pins = FIRST_FEEDBACK - offset + PERIOD * np.arange(cycles + 2)
    lead = loop.EDGE / 2 + loop.SOURCE_DELAY
    if pins[0] - lead <= 0:
        raise ValueError(f"an offset of {offset * 1e12:.1f} ps puts the first reference edge before the run")
    stop = FIRST_FEEDBACK + (cycles + 0.5) * PERIOD
    phase0 = -((FIRST_FEEDBACK - lag - 2 * loop.STAGE_DELAY) * FREF) % 1.0
    return loop.settle_deck(corner, tuning, osdi, loop.reference_pwl(pins - lead, corner.vdd), phase0, stop,
                            loop.SETTLE_MAX_STEP, controls(code, corner.vdd), options)


def lock_run(corner, folder, name, deck):
    """Run a lock deck. Returns time, vctrl, reference and feedback edges and the CPU seconds."""
    _, cpu = spice.run(deck, folder, name)
    data = spice.read_wrdata(folder / "settle.dat", ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    time = data["time"]
    level = corner.vdd / 2
    ref = edges.crossings(time, data["v(ref)"], level)
    fb = edges.crossings(time, data["v(fb)"], level)
    return time, data["v(vctrl)"], ref[ref < time[-1] - PERIOD / 4], fb, cpu


def feedback_lag(fb, first=FIRST_FEEDBACK):
    """Delay of the first feedback edge at the pin beyond its intended time."""
    fb = np.asarray(fb, dtype=float)
    if fb.ndim != 1 or fb.size == 0 or not np.isfinite(fb[0]) or abs(fb[0] - first) > PERIOD / 4:
        raise ValueError("the first feedback edge is not near its place")
    return float(fb[0] - first)


def run_code(corner, folder, tuning, osdi, code, offset, lead=LEAD_CYCLES, block=BLOCK_CYCLES):
    """The run in lock at a trim code, after a one-cycle run that measures where the first feedback edge lands.
    Returns time, vctrl, the reference edges and their phase errors, and the CPU seconds of both runs."""
    folder = folder / f"code{code}"
    _, _, _, fb, first_cpu = lock_run(corner, folder / "start", "start",
                                      lock_deck(corner, tuning, osdi, code, offset, 0))
    lag = feedback_lag(fb)

    deck = lock_deck(corner, tuning, osdi, code, offset, lead + 2 * block, lag)
    time, vctrl, ref, fb, cpu = lock_run(corner, folder, "spur", deck)
    errors = edges.phase_errors(ref, fb, PERIOD)
    np.savetxt(folder / "vctrl.csv", np.column_stack([time, vctrl]), delimiter=",", header="time_s,vctrl_v",
               comments="")
    return time, vctrl, errors.ref, errors.error, first_cpu + cpu


# periodic steady state

@dataclass
class Steady:
    spur_dbc: float
    amplitude: float
    earlier: float
    change: float
    phase_change: float
    mean_error: float
    reached: bool

    @property
    def change_pct(self):
        return 100 * self.change / self.amplitude if self.amplitude > 0 else float("inf")


def block_means(ref, error, stop, block):
    """Mean phase error over the last two blocks of reference edges before stop, earlier block first."""
    ref = np.asarray(ref, dtype=float)
    error = np.asarray(error, dtype=float)
    if ref.ndim != 1 or ref.shape != error.shape:
        raise ValueError("edge times and phase errors must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(error))):
        raise ValueError("an edge time or a phase error is not finite")
    means = []
    for index in (2, 1):
        start = stop - index * block * PERIOD
        inside = (ref >= start) & (ref < start + block * PERIOD)
        if np.count_nonzero(inside) != block:
            raise ValueError(f"{np.count_nonzero(inside)} reference edges in a block of {block} cycles")
        means.append(float(error[inside].mean()))
    return means


def steady_state(time, vctrl, ref, error, kvco, block=BLOCK_CYCLES, ripple_bound=RIPPLE_BOUND,
                 floor=AMPLITUDE_FLOOR, phase_bound=PHASE_BOUND, fref=FREF):
    """Spur of the last block, and whether the last two blocks agree within the periodic steady state bounds."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.ndim != 1 or time.shape != vctrl.shape or time.size < 2:
        raise ValueError("time and vctrl must be one-dimensional and of equal length")
    stop = time[-1]
    spur, amplitude = reference_spur(time, vctrl, fref, kvco, block)
    before = time <= stop - block / fref
    _, earlier = reference_spur(time[before], vctrl[before], fref, kvco, block)
    first, second = block_means(ref, error, stop, block)
    change = abs(amplitude - earlier)
    phase_change = abs(second - first)
    reached = change <= max(ripple_bound * amplitude, floor) and phase_change <= phase_bound
    return Steady(spur_dbc=spur, amplitude=amplitude, earlier=earlier, change=change, phase_change=phase_change,
                  mean_error=second, reached=reached)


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


def measure_code(corner, folder, tuning, osdi, code, offset, kvco, lead=LEAD_CYCLES):
    time, vctrl, ref, error, cpu = run_code(corner, folder, tuning, osdi, code, offset, lead)
    return steady_state(time, vctrl, ref, error, kvco), cpu


def start_offset(offsets, settled, code):
    """Feedback lag to start a code at: on the line through the settled mean phase errors of the two run codes
    nearest to it, or from the pump bench while fewer than two are run."""
    if len(settled) < 2:
        return offsets.expected(code)
    (first, early), (second, late) = sorted(settled.items(), key=lambda item: (abs(item[0] - code), item[0]))[:2]
    if not (np.isfinite(early) and np.isfinite(late)):
        raise ValueError("a settled phase error is not a number")
    return early + (code - first) * (late - early) / (second - first)


def lead_cycles(settled, first=LEAD_CYCLES, later=LINE_LEAD_CYCLES):
    """Lead-in of a code: the longer one while its start comes from the pump bench, the shorter on the line."""
    return first if len(settled) < 2 else later


def search(corner, folder, tuning, osdi, offsets, kvco, first=FIRST_CODES, codes=CODES, pool=None, width=1):
    """Spur at each code run: first the codes given, then the best code's missing neighbours until both are in."""
    results, cpu = {}, 0.0
    pending = list(first)
    while pending:
        settled = {code: result.mean_error for code, result in results.items()}
        jobs = {code: pool.submit(measure_code, corner, folder, tuning, osdi, code,
                                  start_offset(offsets, settled, code), kvco, lead_cycles(settled))
                for code in pending}
        for code, job in jobs.items():
            results[code], seconds = job.result()
            cpu += seconds
        pending = codes_to_run({code: result.spur_dbc for code, result in results.items()}, codes, width)
    return results, cpu


def main():
    corner = spice.Corner()
    folder = corner.folder
    idle_nets(corner.netlist.read_text())
    tuning = lock_tuning(corner, folder / "vco")
    offsets = pump_offsets(corner, folder / "pump")
    kvco = tuning.k1
    osdi = loop.compile_model(folder)
    with ProcessPoolExecutor(max_workers=workers()) as pool:
        results, code_cpu = search(corner, folder, tuning, osdi, offsets, kvco, pool=pool, width=workers())

    best = best_code({code: result.spur_dbc for code, result in results.items()})
    figures = {
        "trim_code": best,
        "spur_dbc": results[best].spur_dbc,
        "ripple_mv": results[best].amplitude * 1e3,
        "kvco_mhz_per_v": kvco / 1e6,
        "band": tuning.band,
        "vtune_v": tuning.vtune,
        "static_offset_ps": offsets.nominal * 1e12,
    }
    for code in sorted(results):
        figures[f"spur_dbc_code{code}"] = results[code].spur_dbc
    for code in sorted(results):
        figures[f"mean_error_ps_code{code}"] = results[code].mean_error * 1e12
    figures["pss_ripple_change_pct"] = max(result.change_pct for result in results.values())
    figures["pss_phase_change_ps"] = max(result.phase_change for result in results.values()) * 1e12
    figures["cpu_s"] = code_cpu + tuning.cpu_s + offsets.cpu_s
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    missed = sorted(code for code, result in results.items() if not result.reached)
    if missed:
        raise spice.SimulationError(f"codes {missed} did not reach periodic steady state")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as fault:
        print(f"spur bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
