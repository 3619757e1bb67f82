import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jelra import spice
from jelra.benches import loop
from jelra.loop_equations import Loop, settling_cycles
from jelra.model.fitting import Fit, Tank
from jelra.measure.edges import crossings, lock_state

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = loop.PERIOD


# values printed by the control section

def test_printed_values_are_read_at_full_precision():
    text = (CASES / "settle_printed.log").read_text()
    values = loop.printed(text, ["lock_time", "settle_end_time"])
    assert values["lock_time"] == 5.396482011e-07
    assert values["settle_end_time"] == 1.148302e-06


def test_a_measure_line_is_not_taken_for_a_printed_value():
    text = (CASES / "settle_printed.log").read_text()
    with pytest.raises(spice.SimulationError, match="ref_edge 0 times"):
        loop.printed(text, ["ref_edge"])


def test_a_value_printed_twice_or_garbled_fails():
    with pytest.raises(spice.SimulationError, match="2 times"):
        loop.printed("judged = 3.2e+01\njudged = 3.6e+01\n", ["judged"])
    with pytest.raises(spice.SimulationError, match="printed judged as"):
        loop.printed((CASES / "settle_garbled.log").read_text(), ["judged"])


def test_settle_timing_places_the_step_on_the_first_edge_after_lock():
    timing = loop.settle_timing((CASES / "settle_printed.log").read_text())
    assert timing["step_cycle"] == 87
    assert timing["reference_shift"] == pytest.approx(3e-12, abs=1e-18)
    assert timing["step_time"] == pytest.approx(loop.SETTLE_START + 87 * PERIOD + 3e-12 - loop.STEP, abs=1e-18)
    assert timing["lock_time"] < timing["step_time"]
    assert timing["end_time"] == pytest.approx(1.148302e-06)
    assert timing["cycles_after_step"] == 96
    assert timing["settled"]


# the case log's lock falls between the edges of cycles 86 and 87, and its errors before the step start at 71
CASE_FIRST_STEP, CASE_LEAD_FROM = 87, 71


def timing_log(lead, step_cycle, drift=None, lead_from=CASE_LEAD_FROM):
    """The printed case with other phase errors before the step, another step cycle (None prints none, as a run that
    waited out its cap) and the printed drift, by default that of the errors."""
    lines = [line for line in (CASES / "settle_printed.log").read_text().splitlines()
             if not line.startswith(("lead_from = ", "lead_error = ", "step_drift = ", "step_cycle = "))]
    at = next(index for index, line in enumerate(lines) if line.startswith("lock_time = ")) + 1
    drift = loop.lead_drift(lead) if drift is None else drift
    block = [f"lead_from = {lead_from:.15e}"] + [f"lead_error = {value:.15e}" for value in lead]
    block += [f"step_drift = {drift:.15e}"] + ([] if step_cycle is None else [f"step_cycle = {step_cycle:.15e}"])
    return "\n".join(lines[:at] + block + lines[at:]) + "\n"


def decay(cycles, swing=20e-12, constant=15.0, offset=26.6e-12):
    return offset + swing * np.exp(-np.arange(cycles) / constant)


def first_quiet(errors, lead_from, first):
    """The first edge from first on at which a straight line fitted by numpy to the 16 errors before it rises or
    falls by less than 0.1 ps a cycle."""
    for cycle in range(max(first, lead_from + 16), lead_from + len(errors) + 1):
        slope = np.polyfit(np.arange(16), errors[cycle - lead_from - 16:cycle - lead_from], 1)[0]
        if abs(slope) < 0.1e-12:
            return cycle
    raise AssertionError("never quiet")


def test_settle_timing_waits_for_the_drift_after_lock():
    errors = decay(80)
    step = first_quiet(errors, CASE_LEAD_FROM, CASE_FIRST_STEP)
    assert step > CASE_FIRST_STEP + 5
    timing = loop.settle_timing(timing_log(errors[:step - CASE_LEAD_FROM], step))
    assert timing["step_cycle"] == step
    assert timing["first_step"] == CASE_FIRST_STEP
    assert timing["lead_errors"] == pytest.approx(errors[:step - CASE_LEAD_FROM], rel=1e-14)
    assert abs(timing["step_drift"]) < loop.STEP_DRIFT
    assert timing["step_drift"] == pytest.approx(np.polyfit(np.arange(16), errors[step - 87:step - 71], 1)[0],
                                                 rel=1e-9)


@pytest.mark.parametrize("late", [-1, 1])
def test_settle_timing_refuses_a_step_an_edge_early_or_late(late):
    errors = decay(80)
    step = first_quiet(errors, CASE_LEAD_FROM, CASE_FIRST_STEP) + late
    with pytest.raises(spice.SimulationError, match="not the first reference edge after lock"):
        loop.settle_timing(timing_log(errors[:step - CASE_LEAD_FROM], step))


def test_settle_timing_refuses_a_step_before_lock():
    flat = np.full(15, 26.6e-12)
    with pytest.raises(spice.SimulationError, match="first reference edge after lock"):
        loop.settle_timing(timing_log(flat, CASE_FIRST_STEP - 1, drift=0.0))


def test_settle_timing_refuses_a_drift_that_its_errors_do_not_give():
    errors = decay(80)
    step = first_quiet(errors, CASE_LEAD_FROM, CASE_FIRST_STEP)
    lead = errors[:step - CASE_LEAD_FROM]
    with pytest.raises(spice.SimulationError, match="printed a drift"):
        loop.settle_timing(timing_log(lead, step, drift=-loop.lead_drift(lead)))


def test_a_run_that_waited_out_its_cap_fails():
    ramp = 26.6e-12 + 0.3e-12 * np.arange(40)
    with pytest.raises(spice.SimulationError, match=r"still moved \+0\.300 ps a cycle 200 cycles after lock"):
        loop.settle_timing(timing_log(ramp, None))


def test_missing_or_garbled_errors_before_the_step_fail():
    errors = decay(80)
    step = first_quiet(errors, CASE_LEAD_FROM, CASE_FIRST_STEP)
    text = timing_log(errors[:step - CASE_LEAD_FROM], step)
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("lead_error = "))
    with pytest.raises(spice.SimulationError, match="phase errors before the step"):
        loop.settle_timing("\n".join(lines[:first] + lines[first + 1:]))
    for value in ("2.66e-11 s", "nan"):
        with pytest.raises(spice.SimulationError, match="before the step that is not"):
            loop.settle_timing("\n".join(lines[:first] + [f"lead_error = {value}"] + lines[first + 1:]))
    for name in ("lead_from", "track_cycle", "step_drift"):
        with pytest.raises(spice.SimulationError, match=f"{name} 0 times"):
            loop.settle_timing(text.replace(f"{name} = ", f"{name}_value = "))


# drift and excursion before the step

@pytest.mark.parametrize("slope", [0.3e-12, -0.3e-12, 0.05e-12])
def test_drift_of_a_ramp_is_its_slope(slope):
    ramp = 26.6e-12 + slope * np.arange(16)
    assert loop.lead_drift(ramp) == pytest.approx(slope, rel=1e-9)


def test_drift_takes_the_last_16_cycles_only():
    errors = np.concatenate([np.full(30, 80e-12), 10e-12 - 0.2e-12 * np.arange(16)])
    assert loop.lead_drift(errors) == pytest.approx(-0.2e-12, rel=1e-9)


def test_drift_of_an_exponential_decay():
    """20 ps decaying with 15 cycles: the fitted slope over cycles 0 to 15 is close to the derivative at the
    middle, -20/15 exp(-7.5/15) ps a cycle = -0.809, and exactly numpy's straight-line fit."""
    errors = decay(16)
    assert loop.lead_drift(errors) == pytest.approx(np.polyfit(np.arange(16), errors, 1)[0], rel=1e-9)
    assert loop.lead_drift(errors) == pytest.approx(-20e-12 / 15 * np.exp(-7.5 / 15), rel=0.05)


def test_drift_refuses_short_or_garbled_errors():
    with pytest.raises(ValueError, match="at least 16"):
        loop.lead_drift(np.zeros(15))
    with pytest.raises(ValueError, match="NaN"):
        loop.lead_drift(np.append(np.zeros(15), np.nan))
    with pytest.raises(ValueError, match="numbers"):
        loop.lead_drift(["26.6 ps"] * 16)


@pytest.mark.parametrize("errors, largest", [([61.6e-12, 6.6e-12], 35e-12), ([6.6e-12, 61.6e-12], 35e-12),
                                             ([46.6e-12, -8.4e-12], -35e-12), ([-8.4e-12, 46.6e-12], -35e-12)])
def test_excursion_is_the_largest_distance_with_its_sign(errors, largest):
    assert loop.lead_excursion(errors, 26.6e-12) == pytest.approx(largest, rel=1e-9)


def test_excursion_refuses_garbled_input():
    with pytest.raises(ValueError, match="offset"):
        loop.lead_excursion([26.6e-12], float("nan"))
    with pytest.raises(ValueError):
        loop.lead_excursion([], 26.6e-12)
    with pytest.raises(ValueError, match="NaN"):
        loop.lead_excursion([26.6e-12, np.inf], 26.6e-12)


def swing(cycles=120, peak=45e-12, offset=26.6e-12):
    """A release swing that rings down: peak at the release, an undershoot about 30 cycles later."""
    cycle = np.arange(cycles)
    return offset + peak * np.exp(-cycle / 40) * np.cos(2 * np.pi * cycle / 60)


def swing_timing(errors, step, lead_from=CASE_LEAD_FROM):
    return {"step_cycle": step, "track_cycle": lead_from - 1, "first_step": lead_from + 16, "step_drift":
            loop.lead_drift(errors[:step - lead_from]), "lead_errors": errors[:step - lead_from]}


def test_the_drift_test_passes_at_an_undershoot_that_the_excursion_fails():
    errors = swing()
    step = loop.step_edge(errors, CASE_LEAD_FROM, CASE_LEAD_FROM + 16)
    assert step == first_quiet(errors, CASE_LEAD_FROM, CASE_LEAD_FROM + 16)
    assert errors[step - CASE_LEAD_FROM - 1] - 26.6e-12 < -10e-12
    figures, faults = loop.pre_step(swing_timing(errors, step), 26.6e-12)
    assert figures["settle_pre_step_excursion_ps"] == pytest.approx(45.0)
    assert abs(figures["settle_pre_step_drift_ps"]) < 0.1
    assert figures["settle_track_to_step_cycles"] == step - CASE_LEAD_FROM
    assert len(faults) == 1 and "+45.0 ps from the offset" in faults[0]


@pytest.mark.parametrize("peak, failed", [(29.9e-12, False), (30.1e-12, True), (-29.9e-12, False), (-30.1e-12, True)])
def test_the_excursion_bound_either_side(peak, failed):
    errors = swing(peak=peak)
    step = loop.step_edge(errors, CASE_LEAD_FROM, CASE_LEAD_FROM + 16)
    figures, faults = loop.pre_step(swing_timing(errors, step), 26.6e-12)
    assert figures["settle_pre_step_excursion_ps"] == pytest.approx(peak * 1e12)
    assert bool(faults) == failed


def test_an_acquiring_run_is_not_judged_on_its_excursion():
    errors = swing()
    step = loop.step_edge(errors, CASE_LEAD_FROM, CASE_LEAD_FROM + 16)
    figures, faults = loop.pre_step(swing_timing(errors, step), 26.6e-12, in_lock=False)
    assert "settle_pre_step_excursion_ps" not in figures
    assert not faults


def test_settle_timing_fails_without_lock_or_on_a_garbled_log():
    with pytest.raises(spice.SimulationError, match="did not declare lock"):
        loop.settle_timing((CASES / "settle_no_lock.log").read_text())
    with pytest.raises(spice.SimulationError):
        loop.settle_timing((CASES / "settle_garbled.log").read_text())
    text = (CASES / "settle_printed.log").read_text()
    with pytest.raises(spice.SimulationError, match="settled 0 times"):
        loop.settle_timing(text.replace("settled = ", "settled_flag = "))


def test_settle_timing_refuses_a_missing_or_too_large_reference_shift():
    text = (CASES / "settle_printed.log").read_text()
    with pytest.raises(spice.SimulationError, match="reference_shift"):
        loop.settle_timing(text.replace("reference_shift = ", "reference_move = "))
    for shift in ("2.100000000000000e-10", "-2.100000000000000e-10"):
        with pytest.raises(spice.SimulationError, match="lagged the reference"):
            loop.settle_timing(text.replace("reference_shift = 3.000000000000000e-12", f"reference_shift = {shift}"))


def test_settle_timing_reports_a_run_stopped_by_the_cap():
    text = (CASES / "settle_printed.log").read_text().replace("settled = 1.0", "settled = 0.0")
    assert not loop.settle_timing(text)["settled"]


# the settled criterion of the control section on a known feedback

def edges_pwl(rising, vdd):
    """Square wave with real edges from the given rising starts, times to 1 fs at a microsecond; each high phase
    lasts half a period or up to the next edge."""
    points = [(0.0, 0.0)]
    for index, start in enumerate(rising):
        following = rising[index + 1] if index + 1 < len(rising) else start + PERIOD
        high = min(PERIOD / 2, (following - start) / 2)
        for time, level in ((start, 0.0), (start + loop.EDGE, vdd), (start + high, vdd), (start + high + loop.EDGE, 0.0)):
            if time > points[-1][0]:
                points.append((time, level))
    return " ".join(f"{time:.12e} {level:g}" for time, level in points)



def test_pwl_crosses_mid_supply_half_an_edge_after_each_start():
    starts = np.array([2e-9, 8.25e-9, 14.5e-9])
    time, voltage = pwl_waveform(edges_pwl(starts, VDD))
    assert crossings(time, voltage, VDD / 2) == pytest.approx(starts + loop.EDGE / 2)
    falling = crossings(time, voltage, VDD / 2, rising=False)
    assert falling == pytest.approx(starts + PERIOD / 2 + loop.EDGE / 2)


def test_short_lead_in_cycle_keeps_a_high_phase():
    starts = np.array([4.0e-9, 5.3e-9, 11.55e-9])
    time, voltage = pwl_waveform(edges_pwl(starts, VDD))
    assert np.all(np.diff(time) > 0)
    assert len(crossings(time, voltage, VDD / 2)) == 3


def pwl_waveform(text):
    values = np.array(text.split(), dtype=float)
    return values[0::2], values[1::2]



LOCK_CYCLE = 80
STEP_CYCLE = LOCK_CYCLE + 1
CAP = 320


def feedback_edges(errors, step_cycle=STEP_CYCLE):
    """Feedback edges at the reference of each cycle plus its error; a NaN error drops that edge."""
    cycles = np.arange(errors.size)
    ref = loop.SETTLE_START + cycles * PERIOD - np.where(cycles >= step_cycle, loop.STEP, 0.0)
    fb = ref + errors
    return fb[np.isfinite(fb)]


HOLD_FALL = 10 * PERIOD + 0.3e-9
PRESET = 0.9
PULL = 0.5


def criterion_deck(fb, wide=(), cap=CAP, hold_fall=HOLD_FALL, offset=20e-12):
    """The settling run's control section on ideal sources: lock half a nanosecond after the edge of LOCK_CYCLE,
    fb from given edges and wide high over given (start, stop) spans. hold is high from the start until
    hold_fall, and vctrl is pulled to PULL through 1 kohm, as the pump's hold ties it to vmid, against the preset
    source of the deck."""
    control = loop.stepped_control("", VDD, loop.SETTLE_MAX_STEP, cap, offset)
    control = "\n".join(line for line in control.splitlines() if not line.startswith("pre_osdi"))
    start = loop.SETTLE_START - loop.EDGE / 2 - loop.SOURCE_DELAY
    shape = f"{loop.EDGE:.3e} {loop.EDGE:.3e} {PERIOD / 2 - loop.EDGE:.6e} {PERIOD:.6e}"
    lock = loop.SETTLE_START + LOCK_CYCLE * PERIOD + 0.5e-9
    wide_changes = [change for first, last in wide for change in ((first, 1), (last, 0))]
    return f"""* settled criterion
vreference reference 0 pulse(0 {VDD} {start:.6e} {shape})
rrefsource reference refsource 1
vstepped stepped 0 pulse(0 {VDD} {start - loop.STEP:.6e} {shape})
rrefstep stepped refsource 1e9
rref refsource ref 50
cref ref 0 100f
vfb fb 0 pwl({edges_pwl(fb - loop.EDGE / 2, VDD)})
vlock lock 0 pwl({loop.bit_pwl([(lock, 1)], VDD)})
vwide wide 0 pwl({loop.bit_pwl(wide_changes, VDD) if wide_changes else '0 0'})
vhold hold 0 pwl({loop.bit_pwl([(loop.HOLD_RISE, 1), (hold_fall, 0)], VDD)})
rpull vctrl pull 1k
vpull pull 0 {PULL}
vvmid vmid 0 0.9
{loop.preset_lines(PRESET, "vmid")}
vsupply supply 0 0
rload1 fb 0 1k
rload2 lock 0 1k
rload3 wide 0 1k
{control}
.end
"""


def run_criterion(folder, fb, wide=(), cap=CAP, hold_fall=HOLD_FALL, offset=20e-12):
    path = folder / "criterion.sp"
    path.write_text(criterion_deck(fb, wide, cap, hold_fall, offset))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    (folder / "criterion.log").write_text(log)
    return loop.settle_timing(log)


def errors_after_step(cycles, late_until, early=20e-12, late=220e-12):
    errors = np.full(cycles, early)
    errors[STEP_CYCLE:STEP_CYCLE + late_until] = late
    return errors


def first_settled(errors, quiet_from=None, windows=3, drift=loop.SETTLE_DRIFT):
    """Cycles after the step of the first check whose last 32 cycles lie within the spread, whose last windows of
    32 cycles have means within the drift of the window before each and, with quiet_from, whose last 64 cycles
    start after that cycle."""
    cycles = loop.LOCK_CYCLES
    for judged in range(windows * cycles, errors.size - STEP_CYCLE - 1, loop.SETTLE_CHUNK):
        last = STEP_CYCLE + judged
        parts = [errors[last - (index + 1) * cycles + 1:last - index * cycles + 1] for index in range(windows)]
        means = np.array([part.mean() for part in parts])
        quiet = quiet_from is None or judged - loop.QUIET_CYCLES > quiet_from
        if (all(np.all(np.isfinite(part)) for part in parts) and np.ptp(parts[0]) < loop.LOCK_SPREAD
                and np.all(np.abs(np.diff(means)) < drift) and quiet):
            return judged
    raise AssertionError("never settles")


def test_run_ends_once_the_last_32_cycles_settle(tmp_path):
    errors = errors_after_step(260, 20)
    timing = run_criterion(tmp_path, feedback_edges(errors))
    assert timing["step_cycle"] == STEP_CYCLE
    assert timing["settled"]
    assert timing["cycles_after_step"] == first_settled(errors) == 116


def test_the_preset_holds_vctrl_until_the_logic_lets_the_pump_go(tmp_path):
    errors = errors_after_step(200, 20)
    run_criterion(tmp_path, feedback_edges(errors), cap=100)
    log = (tmp_path / "criterion.log").read_text()
    assert not spice._FAULT.search(log), log[-2000:]
    assert loop.printed(log, ["hold_fall"])["hold_fall"] == pytest.approx(HOLD_FALL, abs=0.05e-9)
    data = spice.read_wrdata(tmp_path / "settle.dat", ["time", "v(ref)", "v(fb)", "v(vctrl)", "v(wide)", "v(lock)",
                                                        "v(hold)", "i(vsupply)"])
    time, vctrl = data["time"], data["v(vctrl)"]
    held = (time > loop.HOLD_RISE + 2 * loop.EDGE) & (time < HOLD_FALL - loop.EDGE)
    assert np.all(np.abs(vctrl[held] - PRESET) < 1e-3)
    free = time > HOLD_FALL + 1e-9
    assert np.all(np.abs(vctrl[free] - PULL) < 1e-3)


@pytest.mark.parametrize("offset", [5e-12, 35e-12])
def test_the_reference_moves_to_the_offset_at_the_release(tmp_path, offset):
    errors = errors_after_step(200, 20)
    timing = run_criterion(tmp_path, feedback_edges(errors), cap=100, offset=offset)
    assert timing["reference_shift"] == pytest.approx(20e-12 - offset, abs=0.2e-12)
    data = spice.read_wrdata(tmp_path / "settle.dat", ["time", "v(ref)", "v(fb)", "v(vctrl)", "v(wide)", "v(lock)",
                                                        "v(hold)", "i(vsupply)"])
    ref = crossings(data["time"], data["v(ref)"], VDD / 2)
    fb = feedback_edges(errors)
    # held cycles keep the 20 ps lag; from the release on, the lag before the step is the offset
    before = ref[ref < HOLD_FALL]
    after = ref[(ref > HOLD_FALL + PERIOD) & (ref < loop.SETTLE_START + (STEP_CYCLE - 1) * PERIOD)]
    lag = lambda edges: np.array([fb[fb > edge - PERIOD / 2][0] - edge for edge in edges])
    assert np.allclose(lag(before), 20e-12, atol=0.2e-12)
    assert np.allclose(lag(after), offset, atol=0.2e-12)
    # the first reference edge after lock is the stepped one, where the bench places the step
    assert ref[ref > timing["lock_time"]][0] == pytest.approx(timing["step_time"], abs=3e-12)


def test_without_an_offset_the_reference_stays(tmp_path):
    errors = errors_after_step(200, 20)
    timing = run_criterion(tmp_path, feedback_edges(errors), cap=100, offset=None)
    assert timing["reference_shift"] == 0
    data = spice.read_wrdata(tmp_path / "settle.dat", ["time", "v(ref)", "v(fb)", "v(vctrl)", "v(wide)", "v(lock)",
                                                        "v(hold)", "i(vsupply)"])
    ref = crossings(data["time"], data["v(ref)"], VDD / 2)
    fb = feedback_edges(errors)
    after = ref[(ref > HOLD_FALL + PERIOD) & (ref < loop.SETTLE_START + (STEP_CYCLE - 1) * PERIOD)]
    assert np.allclose([fb[fb > edge - PERIOD / 2][0] - edge for edge in after], 20e-12, atol=0.2e-12)


# hold falls after the edge of cycle 9, so the first cycle released is 10
RELEASE_CYCLE = 10


def released(cycles, swing, constant, step):
    """20 ps while held, then a swing after the release that decays with the given constant in cycles; the step at
    cycle step, after which the loop takes it up at once."""
    cycle = np.arange(cycles)
    errors = 20e-12 + np.where(cycle >= RELEASE_CYCLE, swing * np.exp(-(cycle - RELEASE_CYCLE) / constant), 0.0)
    errors[step:] = 20e-12
    errors[step:step + 20] += loop.STEP
    return errors


def test_the_step_waits_until_the_phase_error_stops_moving(tmp_path):
    """At lock the swing still falls by 0.16 ps a cycle, and its slope over the 16 cycles before an edge first
    falls below 0.1 ps a cycle at cycle 100."""
    errors = released(400, 30e-12, 40, 400)
    step = first_quiet(errors[RELEASE_CYCLE:], RELEASE_CYCLE, LOCK_CYCLE + 1)
    assert step > LOCK_CYCLE + 10
    assert abs(loop.lead_drift(errors[:LOCK_CYCLE + 1])) > 0.14e-12
    errors = released(400, 30e-12, 40, step)
    timing, (_, _, disagreement, _, _) = recheck_criterion(tmp_path, errors, step)
    assert timing["step_cycle"] == step
    assert timing["track_cycle"] == RELEASE_CYCLE - 1
    assert timing["lead_from"] == RELEASE_CYCLE
    assert timing["lead_errors"] == pytest.approx(errors[RELEASE_CYCLE:step], abs=0.2e-12)
    assert timing["step_drift"] == pytest.approx(loop.lead_drift(errors[:step]), abs=2e-15)
    assert abs(timing["step_drift"]) < loop.STEP_DRIFT
    assert disagreement < loop.SETTLE_AGREEMENT
    assert timing["settled"]


def test_a_phase_error_that_keeps_moving_stops_the_run_at_the_wait_cap(tmp_path):
    errors = 20e-12 + np.where(np.arange(400) >= RELEASE_CYCLE, 0.15e-12 * (np.arange(400) - RELEASE_CYCLE), 0.0)
    with pytest.raises(spice.SimulationError, match=r"still moved \+0\.150 ps a cycle 200 cycles after lock"):
        run_criterion(tmp_path, feedback_edges(errors, 1000), cap=100)
    log = (tmp_path / "criterion.log").read_text()
    assert len(loop.printed_errors(re.findall(r"(?m)^lead_error = (.*)$", log), "phase error")) == (
        LOCK_CYCLE + 1 + loop.STEP_WAIT_CYCLES - RELEASE_CYCLE)


def test_a_lag_beyond_the_limit_fails_the_run(tmp_path):
    errors = errors_after_step(200, 20)
    with pytest.raises(spice.SimulationError, match="lagged the reference"):
        run_criterion(tmp_path, feedback_edges(errors), cap=100, offset=20e-12 - 1.2 * loop.SHIFT_LIMIT)


def test_a_missing_feedback_edge_holds_the_run(tmp_path):
    errors = errors_after_step(260, 20)
    errors[STEP_CYCLE + 50] = np.nan
    timing = run_criterion(tmp_path, feedback_edges(errors))
    assert timing["cycles_after_step"] == first_settled(errors) == 148


def test_a_second_feedback_edge_in_a_cycle_holds_the_run(tmp_path):
    errors = errors_after_step(260, 20)
    fb = np.sort(np.append(feedback_edges(errors), loop.SETTLE_START + (STEP_CYCLE + 100.3) * PERIOD))
    timing = run_criterion(tmp_path, fb)
    assert timing["cycles_after_step"] == 132


def test_wide_high_holds_the_run_for_64_cycles(tmp_path):
    errors = errors_after_step(300, 20)
    pulse = loop.SETTLE_START + (STEP_CYCLE + 60) * PERIOD
    timing = run_criterion(tmp_path, feedback_edges(errors), wide=[(pulse, pulse + 0.4e-9)])
    assert timing["cycles_after_step"] == first_settled(errors, quiet_from=60) == 128


def test_the_run_agrees_with_the_bench_measurement(tmp_path):
    errors = errors_after_step(260, 20)
    timing = run_criterion(tmp_path, feedback_edges(errors))
    data = spice.read_wrdata(tmp_path / "settle.dat", ["time", "v(ref)", "v(fb)"])
    time = data["time"]
    assert time[-1] == pytest.approx(timing["end_time"])
    ref = crossings(time, data["v(ref)"], VDD / 2)
    ref = ref[ref < time[-1] - PERIOD / 2]
    state = lock_state(ref, crossings(time, data["v(fb)"], VDD / 2), PERIOD)
    assert state.locked
    assert state.offset == pytest.approx(20e-12, abs=1e-12)
    assert ref[-1] == pytest.approx(loop.SETTLE_START + (STEP_CYCLE + 116) * PERIOD - loop.STEP, abs=2e-12)


def test_the_cap_stops_a_run_that_never_settles(tmp_path):
    errors = errors_after_step(200, 200)
    errors[STEP_CYCLE + 1::2] += 30e-12
    timing = run_criterion(tmp_path, feedback_edges(errors), cap=100)
    assert not timing["settled"]
    assert timing["cycles_after_step"] == 100


def undershoot(cycles, slow, fast):
    """20 ps after a step that the loop takes up fast, with an undershoot that recovers slowly."""
    errors = errors_after_step(cycles, 3)
    after = np.arange(errors.size - STEP_CYCLE - 3)
    errors[STEP_CYCLE + 3:] = 20e-12 - 60e-12 * (np.exp(-after / slow) - np.exp(-after / fast))
    return errors


def test_the_bottom_of_an_undershoot_does_not_end_the_run(tmp_path):
    errors = undershoot(STEP_CYCLE + 280, 60, 15)
    early = first_settled(errors, windows=2)
    assert errors[STEP_CYCLE + early] < 5e-12
    timing = run_criterion(tmp_path, feedback_edges(errors))
    assert timing["cycles_after_step"] == first_settled(errors) > early + 40
    assert errors[STEP_CYCLE + timing["cycles_after_step"]] > 20e-12 - 2 * loop.SETTLE_DRIFT


def test_drift_known_answer_in_either_direction():
    cycles = loop.LOCK_CYCLES
    rising = np.concatenate([np.full(cycles, 10e-12), np.full(cycles, 13e-12), np.full(cycles, 14e-12)])
    count = np.ones(rising.size)
    errors = loop.edges.PhaseErrors(ref=np.arange(rising.size) * PERIOD, error=rising, count=count)
    assert loop.settle_drift(errors) == pytest.approx((1e-12, 3e-12))
    falling = loop.edges.PhaseErrors(ref=errors.ref, error=rising[::-1], count=count)
    assert loop.settle_drift(falling) == pytest.approx((-3e-12, -1e-12))
    with pytest.raises(ValueError, match="at least"):
        loop.settle_drift(loop.edges.PhaseErrors(ref=errors.ref[:90], error=rising[:90], count=count[:90]))


# the printed phase errors and the recheck

def printed_errors(chunks, last=None):
    """A log of the errors of `chunks` checks of the control section, 96 a check, the last check's values `last`."""
    window = 3 * loop.LOCK_CYCLES
    values = [1e-12 * index for index in range((chunks - 1) * window)] + list(last if last is not None else
                                                                                np.zeros(window))
    return "".join(f"phase_error = {value:.15e}\n" for value in values)


def test_section_errors_takes_the_last_check():
    last = np.linspace(-3e-12, 4e-12, 96)
    judged = 3 * loop.LOCK_CYCLES + 2 * loop.SETTLE_CHUNK
    assert loop.section_errors(printed_errors(3, last), judged) == pytest.approx(last, abs=1e-27)


def garbled(value):
    lines = printed_errors(2).splitlines()
    return "\n".join(lines[:-1] + [f"phase_error = {value}"]) + "\n"


def test_section_errors_fails_on_a_wrong_count_or_a_garbled_value():
    judged = 3 * loop.LOCK_CYCLES + loop.SETTLE_CHUNK
    with pytest.raises(spice.SimulationError, match="192 phase errors, 288 expected"):
        loop.section_errors(printed_errors(2), judged + loop.SETTLE_CHUNK)
    with pytest.raises(spice.SimulationError, match="not a whole number of chunks"):
        loop.section_errors(printed_errors(2), judged + 1)
    with pytest.raises(spice.SimulationError, match="not a number"):
        loop.section_errors(garbled("1.2e-11 ps"), judged)
    with pytest.raises(spice.SimulationError, match="not finite"):
        loop.section_errors(garbled("nan"), judged)


def test_first_feedback_errors_known_answer():
    ref = np.array([10e-9, 10e-9 + PERIOD, 10e-9 + 2 * PERIOD])
    fb = np.sort(np.array([ref[0] + 25e-12, ref[1] - 40e-12, ref[1] + 1e-9, ref[2] + 3.1e-9]))
    assert loop.first_feedback_errors(ref, fb, PERIOD) == pytest.approx([25e-12, -40e-12, 3.1e-9], abs=1e-21)
    with pytest.raises(ValueError, match="no feedback edge"):
        loop.first_feedback_errors(ref, fb[:-1], PERIOD)


def ramped(drift, cycles=360, length=120):
    """20 ps after the step, then a ramp of drift every 32 cycles over `length` cycles, then flat."""
    errors = errors_after_step(cycles, 20)
    ramp = STEP_CYCLE + 20 + np.arange(length)
    errors[ramp] = 20e-12 + (ramp - ramp[0]) * drift / loop.LOCK_CYCLES
    errors[ramp[-1] + 1:] = errors[ramp[-1]]
    return errors


def recheck_criterion(folder, errors, step_cycle=STEP_CYCLE):
    timing = run_criterion(folder, feedback_edges(errors, step_cycle))
    data = spice.read_wrdata(folder / "settle.dat", ["time", "v(ref)", "v(fb)"])
    log = (folder / "criterion.log").read_text()
    return timing, loop.recheck(log, timing, data, VDD)


@pytest.mark.parametrize("drift", [2.95e-12, -2.95e-12])
def test_a_drift_just_inside_the_bound_ends_the_run_and_the_recheck_agrees(tmp_path, drift):
    """ngspice's absolute edge times read this drift as 2.82 to 2.96 ps; the printed trig/targ errors match the
    recorded waveforms to well under a femtosecond."""
    errors = ramped(drift)
    timing, (state, drifts, disagreement, _, _) = recheck_criterion(tmp_path, errors)
    assert timing["settled"]
    assert timing["cycles_after_step"] == first_settled(errors) < 20 + 120
    assert disagreement < loop.SETTLE_AGREEMENT
    assert drifts == pytest.approx((drift, drift), abs=0.02e-12)
    assert max(abs(value) for value in drifts) < loop.SETTLE_DRIFT
    assert state.locked
    last = STEP_CYCLE + timing["cycles_after_step"]
    assert state.offset == pytest.approx(errors[last - 31:last + 1].mean(), abs=0.2e-12)


@pytest.mark.parametrize("drift", [3.05e-12, -3.05e-12])
def test_a_drift_just_outside_the_bound_holds_the_run_to_the_end_of_the_ramp(tmp_path, drift):
    errors = ramped(drift)
    timing, (_, drifts, disagreement, _, _) = recheck_criterion(tmp_path, errors)
    assert timing["cycles_after_step"] == first_settled(errors) > 20 + 120
    assert disagreement < loop.SETTLE_AGREEMENT
    assert max(abs(value) for value in drifts) < loop.SETTLE_DRIFT


def test_the_recheck_refuses_a_record_that_is_not_the_judged_one(tmp_path):
    errors = errors_after_step(260, 20)
    timing = run_criterion(tmp_path, feedback_edges(errors))
    data = spice.read_wrdata(tmp_path / "settle.dat", ["time", "v(ref)", "v(fb)"])
    log = (tmp_path / "criterion.log").read_text()
    with pytest.raises(spice.SimulationError, match="last reference edge"):
        loop.recheck(log, timing | {"step_cycle": timing["step_cycle"] + 1}, data, VDD)
    with pytest.raises(spice.SimulationError, match="phase errors"):
        loop.recheck(log, timing | {"cycles_after_step": timing["cycles_after_step"] + 4}, data, VDD)

    # one printed error 1 fs off, against 0.01 fs of rounding at 20 ps
    lines = log.splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("phase_error = "))
    value = float(lines[last].split("=")[1])
    lines[last] = f"phase_error = {value + 1e-15:.15e}"
    with pytest.raises(spice.SimulationError, match="differ by up to 1 fs"):
        loop.recheck("\n".join(lines), timing, data, VDD)

    # one error before the step 1 fs off
    lead = timing["lead_errors"].copy()
    lead[-3] += 1e-15
    with pytest.raises(spice.SimulationError, match="before the step and the recorded waveforms differ by up to 1 fs"):
        loop.recheck(log, timing | {"lead_errors": lead}, data, VDD)
    with pytest.raises(spice.SimulationError, match="lacks a reference edge"):
        loop.recheck(log, timing | {"lead_from": timing["lead_from"] + 400}, data, VDD)


# the cap after the step

def critical_loop():
    """Critically damped with 1/w = 10 reference periods and the pole far out: the error after a step s is
    s (1 - w t) exp(-w t), which stays within 1.5 ps of zero from w t = 6.62 on for 200 ps (cycle 67) and from
    w t = 7.45 on for 400 ps (cycle 75)."""
    omega = loop.FREF / 10
    c1 = 30e-12
    return Loop(icp=100e-6, kvco=omega ** 2 * 30 * c1 / 100e-6, n=30, r1=2 / omega / c1, c1=c1, c2=1e-15)


def test_the_cap_known_answer():
    assert loop.settle_cap(critical_loop(), 200e-12) == (math.ceil(1.5 * 67) + 96, 67)
    assert loop.settle_cap(critical_loop(), 400e-12) == (math.ceil(1.5 * 75) + 96, 75)


def test_a_larger_step_gets_a_larger_cap():
    fitted = Loop(icp=100e-6, kvco=123e6, n=30, r1=19e3, c1=30e-12, c2=1.8e-12)
    small, large = loop.settle_cap(fitted, loop.STEP), loop.settle_cap(fitted, 2 * loop.STEP)
    assert large[1] > small[1] > 100
    assert large[0] > small[0]


def known_fit(**changes):
    tank = Tank(inductance=1e-9, c0=0.9e-12, cstep=21.7e-15, cvar=[-30e-15, 0.0, 2e-15, 0.0, 0.0])
    values = dict(corner="tt", vdd=1.8, temp=27.0, tank=tank, ctune=0.9e-12, t_pfd=300e-12, t_inv=40e-12,
                  vctrls=[0.9], up=[100e-6], down=[100e-6], both=[0.0], trim_code=4, idn={4: 100e-6}, iup=100e-6,
                  offset=26e-12, icp=100e-6, vmid=0.9, vmid_ohm=15e3, r1=19e3, c1=30e-12, c2=1.8e-12, cpump=0.1e-12)
    return Fit(**(values | changes))


def test_the_fitted_cap_uses_the_fitted_loop():
    tuning = SimpleNamespace(band=7, vtune=0.9)
    fit = known_fit()
    assert loop.fitted_cap(fit, tuning) == loop.settle_cap(fit.loop(7, 0.9, loop.DIVIDE), loop.STEP)


def test_a_missing_or_garbled_fit_fails():
    tuning = SimpleNamespace(band=7, vtune=0.9)
    with pytest.raises(ValueError, match="model fit"):
        loop.fitted_cap(None, tuning)
    for changes in ({"icp": float("nan")}, {"c1": -30e-12}, {"r1": "19k"}):
        with pytest.raises(ValueError):
            loop.fitted_cap(known_fit(**changes), tuning)
    with pytest.raises(ValueError, match="needs a Loop"):
        loop.settle_cap(None)
    with pytest.raises(ValueError, match="step"):
        loop.settle_cap(critical_loop(), -200e-12)
    with pytest.raises(ValueError, match="still outside"):
        settling_cycles(critical_loop(), 200e-12, 1.5e-12, loop.PERIOD, limit=60)
