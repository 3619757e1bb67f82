import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jelra import spice
from jelra.measure import edges
from jelra.model import deck

LOCK_CYCLES = 32
LOCK_SPREAD = 10e-12

# time steps, each shown by a paired run at half the step (doc/model.rst): the phase step, and the cold start
# while the loop tracks and while the search only counts edges
PHASE_STEP = 4e-12
FINE_STEP = 10e-12
COARSE_STEP = 40e-12

START_PHASE = -0.25
RELEASE = 20e-9
# the lock time is the end of the first good window, so the run need reach only just past the 20 us limit
COLD_START_RUN = 20.1e-6
# a cold start ends once the logic's lock flag has held this long. In the CI runs of 4eba7cd the lock criterion
# was met at most 1.67 us after the flag rose.
LOCK_HOLD = 3e-6


def files(header=None, netlist=None):
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise spice.SimulationError("the model needs the corner's header and netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    return Path(header), Path(netlist)


def first_feedback(fit, code, vtune, n):
    """Time of the model divider's first edge from its reset state, at a fixed vtune."""
    count = deck.divider_edges(n, 2 * n)[0]
    frequency = float(fit.tank.frequency(code, vtune))
    return (count - 1 - START_PHASE) / frequency + deck.FEEDBACK_DELAY


def phase_errors(analog, digital, reference):
    """Reference edges and the phase error at each (feedback edge, rebuilt from the phase, minus reference)."""
    feedback = deck.rising(digital, "dfb")
    if feedback.size < 2:
        raise spice.SimulationError(f"the model divider gave {feedback.size} feedback edges")
    rebuilt = deck.carrier_edges(analog["time"], analog["v(cycles)"], feedback)
    return edges.phase_errors(reference, rebuilt, deck.PERIOD), rebuilt


def phase_step(fit, folder, n, step=200e-12, settle=2e-6, lead=1e-6, fine_step=PHASE_STEP, header=None,
               netlist=None, details=None):
    """Model response to a reference step of `step` seconds (reference edges earlier, so the feedback lags more),
    preset at the lock point of N with the feedback lagging by the pump bench's static offset.

    Returns the reference edge times measured from the first moved edge, and the phase error there (s), positive
    when the feedback lags.
    """
    header, netlist = files(header, netlist)
    code, vtune = fit.lock_point(n)
    start = first_feedback(fit, code, vtune, n) - fit.offset
    step_time = start + round(lead / deck.PERIOD) * deck.PERIOD
    reference = deck.Reference(start=start, step=step, step_time=step_time - deck.PERIOD / 4)
    run = deck.Run(reference=reference, stop=step_time + settle, fine_step=fine_step, coarse_step=fine_step, vctrl=vtune,
                   presets=deck.Presets(band=code, n=n, trim=fit.trim_code), cycles=START_PHASE, name="phase_step")
    analog, digital, cpu = deck.simulate(fit, run, folder, header, netlist)
    errors, _ = phase_errors(analog, digital, reference.edges(run.stop))
    moved = step_time - step
    if details is not None:
        details.update(cpu=cpu, band=code, vtune=vtune, step_time=moved, vctrl_end=float(analog["v(vctrl)"][-1]))
    return errors.ref - moved, errors.error


def lock_time(reference, feedback, period=deck.PERIOD, cycles=LOCK_CYCLES, spread=LOCK_SPREAD):
    """First reference edge from which every window of the last `cycles` cycles holds one feedback edge for each
    reference edge and a phase-error spread below `spread`, to the end of the record; None if never."""
    errors = edges.phase_errors(reference, feedback, period)
    count = edges.whole("cycles", cycles)
    if errors.ref.size < count:
        raise ValueError(f"{errors.ref.size} reference cycles with feedback, {count} needed")
    good = []
    for end in range(count, errors.ref.size + 1):
        window = slice(end - count, end)
        error = errors.error[window]
        good.append(bool(np.all(errors.count[window] == 1) and error.max() - error.min() < spread))
    good = np.array(good)
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else bad[-1] + 1
    return float(errors.ref[first + count - 1])


@dataclass
class ColdStart:
    lock_time: float | None
    band: int
    vtune: float
    locked_flag: bool
    error_flag: bool
    cpu: float


def cold_start(fit, folder, n, library, stop=COLD_START_RUN, fine_step=FINE_STEP, coarse_step=COARSE_STEP,
               header=None, netlist=None, lock_hold=LOCK_HOLD):
    """Reset released at RELEASE with the filter discharged, the logic's own sequence and band search, and for N
    other than the reset value a write of the divider program during the bias wait. The run ends `stop` after
    the release, or earlier once the logic's lock flag has held for lock_hold."""
    header, netlist = files(header, netlist)
    writes = [] if n == 30 else [(RELEASE + 4 * deck.PERIOD + deck.PERIOD / 2, 0, 0x20 | (n - 16))]
    registers = deck.register_vectors(writes, RELEASE + stop, release=RELEASE)
    reference = deck.Reference(start=2e-9)
    run = deck.Run(reference=reference, stop=RELEASE + stop, fine_step=fine_step, coarse_step=coarse_step, vctrl=0.0,
                   registers=registers,
                   library=library, cycles=START_PHASE, name=f"cold_start_{n}", lock_hold=lock_hold)
    analog, digital, cpu = deck.simulate(fit, run, folder, header, netlist)

    ends = float(analog["time"][-1])
    if ends > run.stop * (1 + 1e-9) or ends < RELEASE:
        raise spice.SimulationError(f"the cold start record ends at {ends * 1e6:.3f} us")
    program = deck.bus_value(digital, "dp", 4, ends)
    if program != n - 16:
        raise spice.SimulationError(f"the logic ran the divider at N = {16 + program}, not {n}")
    band = deck.bus_value(digital, "dband", 4, ends)

    # a reference edge within half a period of the end has no feedback edge yet
    errors, rebuilt = phase_errors(analog, digital, reference.edges(ends - deck.PERIOD / 2))
    found = lock_time(errors.ref, rebuilt)
    late = analog["time"] >= ends - LOCK_CYCLES * deck.PERIOD
    return ColdStart(lock_time=None if found is None else found - RELEASE, band=band,
                     vtune=float(np.mean(analog["v(vctrl)"][late])),
                     locked_flag=bool(deck.level_at(digital, "dlock", ends) == 1),
                     error_flag=bool(deck.level_at(digital, "derror", ends) == 1), cpu=cpu)
