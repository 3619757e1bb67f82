import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jelra import spice
from jelra.benches import spur, spur_matched
from jelra.benches.spur import (FREF, PERIOD, Balance, CodeResult, Plan, Ripple, analyse, balance_figures,
                                balance_script, batches, best_code, code_deck, cycle_currents, drift_faults, echoed,
                                expected_delay, extrapolated, figures_of, filter_capacitance, first_guess,
                                next_codes, placed_points, record_until, remove_drift, search, settled_current,
                                trim_search)
from jelra.measure.spur import ripple_amplitude, spur_dbc

BLOCKS = Path(__file__).resolve().parent.parent / "blocks"
CASES = Path(__file__).resolve().parent / "cases"
KVCO = 120e6
POINTS = 200
CAPACITANCE = 32e-12
ADMITTANCE = 5.26e-5 + 2j * np.pi * FREF * 2.4e-12


def ripple(cycles, amplitude, slope=0.0, points=POINTS):
    """vctrl with a falling sawtooth of the reference period, whose fundamental is amplitude, on a line of slope
    volts a second. A sawtooth has a large first moment over a cycle, so a line fitted to its samples tilts."""
    time = np.arange(cycles * points + 1) / (points * FREF)
    phase = (time * FREF) % 1.0
    return time, 0.93 - np.pi * amplitude * (phase - 0.5) + slope * time


# drift removal and the 1 fC check

def test_line_under_a_sawtooth_is_found_from_cycle_means():
    slope = 0.5e-3 / PERIOD
    time, vctrl = ripple(12, 4e-3, slope)
    drift = remove_drift(time, vctrl, CAPACITANCE, 8)
    assert drift.slope == pytest.approx(slope, rel=1e-3)
    assert drift.charge == pytest.approx(0.5e-3 * CAPACITANCE, rel=1e-3)

    # the samples' own least-squares line is far off, which is why the cycle means are used
    window = time >= time[-1] - 8 * PERIOD
    naive = np.polyfit(time[window], vctrl[window], 1)[0]
    assert abs(naive - slope) > 0.3 * slope


def test_drift_keeps_its_sign():
    time, vctrl = ripple(12, 4e-3, -0.2e-3 / PERIOD)
    assert remove_drift(time, vctrl, CAPACITANCE, 8).charge == pytest.approx(-0.2e-3 * CAPACITANCE, rel=1e-3)
    time, vctrl = ripple(12, 4e-3)
    assert abs(remove_drift(time, vctrl, CAPACITANCE, 8).charge) < 1e-20


def test_drift_removal_restores_the_ripple():
    time, flat = ripple(12, 4e-3)
    _, tilted = ripple(12, 4e-3, 1e-3 / PERIOD)
    drift = remove_drift(time, tilted, CAPACITANCE, 8)
    window = time >= time[-1] - 8 * PERIOD
    assert np.ptp(drift.detrended[window] - flat[window]) < 1e-9


def test_short_or_garbled_vctrl_fails_the_drift():
    time, vctrl = ripple(6, 4e-3)
    with pytest.raises(ValueError):
        remove_drift(time, vctrl, CAPACITANCE, 8)
    time, vctrl = ripple(12, 4e-3)
    vctrl[50] = np.nan
    with pytest.raises(ValueError):
        remove_drift(time, vctrl, CAPACITANCE, 8)
    with pytest.raises(ValueError):
        remove_drift(time, vctrl[:-1], CAPACITANCE, 8)
    with pytest.raises(ValueError):
        remove_drift(*ripple(12, 4e-3), 0.0, 8)


def result(drift, spur_value=-55.0, moment=100e-27):
    return CodeResult(spur_dbc=spur_value, amplitude=1e-3, drift=drift, balance=None, lag=0.0, net_charge=0.0, cpu=1.0,
                      moment=moment, vctrl_moment=moment)


def test_drift_bound_of_one_femtocoulomb():
    assert drift_faults({3: result(0.9e-15), 4: result(-0.9e-15)}) == {}
    assert drift_faults({4: result(1.1e-15), 3: result(0.2e-15)}) == {4: 1.1e-15}
    assert drift_faults({4: result(-1.1e-15), 5: result(2e-15)}) == {4: -1.1e-15, 5: 2e-15}
    assert list(drift_faults({5: result(2e-15), 4: result(-1.1e-15)})) == [4, 5]


def test_drift_that_is_not_a_number_fails():
    assert list(drift_faults({4: result(float("nan"))})) == [4]


# spur run records

def pulses(time, starts, width, vdd, ramp=200e-12):
    """Trapezoids whose linear edges cross vdd/2 at each start and width later."""
    high = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / ramp + 0.5, 0, 1)
        fall = np.clip((start + width - time) / ramp + 0.5, 0, 1)
        high = np.maximum(high, np.minimum(rise, fall))
    return vdd * high


def spur_record(cycles=12, amplitude=2e-3, slope=0.0, lag=25e-12, current=1e-6, vdd=1.8):
    """A spur run's columns: reference and feedback pulses lag apart, a sawtooth on vctrl and a constant pump
    current."""
    time, vctrl = ripple(cycles, amplitude, slope)
    starts = 0.5e-9 + PERIOD * np.arange(cycles)
    return {"time": time, "v(ref)": pulses(time, starts, PERIOD / 2, vdd),
            "v(fb)": pulses(time, starts + lag, 350e-12, vdd), "v(vctrl)": vctrl,
            "i(vsense)": np.full(time.size, current)}


def test_spur_run_record_gives_its_figures():
    data = spur_record(slope=0.3e-3 / PERIOD)
    found = analyse(data, 1.8, 25e-12, KVCO, CAPACITANCE, ADMITTANCE)
    assert found.amplitude * 1e3 == pytest.approx(2, rel=0.02)
    assert found.spur_dbc == pytest.approx(spur_dbc(2e-3, KVCO, FREF), abs=0.2)
    assert found.drift * 1e15 == pytest.approx(0.3e-3 * CAPACITANCE * 1e15, rel=1e-3)
    assert found.lag * 1e12 == pytest.approx(25, abs=0.01)
    assert found.net_charge * 1e15 == pytest.approx(1e-6 * PERIOD * 1e15, rel=1e-6)
    # a constant current has no moment, while the sawtooth on vctrl has one
    assert abs(found.moment) * 1e27 < 1e-3
    assert abs(found.vctrl_moment) * 1e27 > 100


def pump_record(lag, cycles=12, node=2.4e-12, t_inv=40e-12, t_pfd=300e-12, iup=100e-6):
    """A spur run whose pump current is a pulse pair of zero net charge, UP from t_inv to t_inv + lag + t_PFD after
    each reference edge at the pins and DN from lag to lag + t_PFD, into a capacitor of node farads."""
    time = np.arange(cycles * 6250 + 1) * PERIOD / 6250
    starts = 0.5e-9 + PERIOD * np.arange(cycles)
    edges = starts + 0.5 * PERIOD / 6250
    idn = iup * (lag + t_pfd) / t_pfd
    current = (iup * pulses(time, edges + t_inv, lag + t_pfd, 1.0, ramp=2e-12)
               - idn * pulses(time, edges + lag, t_pfd, 1.0, ramp=2e-12))
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return {"time": time, "v(ref)": pulses(time, starts, PERIOD / 2, 1.8, ramp=1e-12),
            "v(fb)": pulses(time, starts + lag, 350e-12, 1.8, ramp=1e-12), "v(vctrl)": 0.93 + charge / node,
            "i(vsense)": current}, idn * t_pfd


@pytest.mark.parametrize("lag", [20e-12, 140e-12])
def test_pulse_pair_run_gives_its_moment_both_ways(lag):
    data, q0 = pump_record(lag)
    found = analyse(data, 1.8, lag, KVCO, CAPACITANCE, 2j * np.pi * FREF * 2.4e-12)
    expected = q0 * (40e-12 - lag / 2) * 1e27
    assert found.moment * 1e27 == pytest.approx(expected, rel=0.03)
    assert found.vctrl_moment * 1e27 == pytest.approx(found.moment * 1e27, rel=3e-3)
    assert found.net_charge * 1e15 == pytest.approx(0.0, abs=1e-3)


def test_drift_left_in_would_move_the_ripple():
    data = spur_record(amplitude=0.5e-3, slope=0.3e-3 / PERIOD)
    found = analyse(data, 1.8, 25e-12, KVCO, CAPACITANCE, ADMITTANCE)
    assert found.amplitude * 1e3 == pytest.approx(0.5, rel=2e-3)
    assert abs(ripple_amplitude(data["time"], data["v(vctrl)"], FREF, 8) - 0.5e-3) > 0.01 * 0.5e-3


def test_feedback_off_its_balance_lag_fails():
    data = spur_record(lag=25e-12)
    with pytest.raises(ValueError):
        analyse(data, 1.8, 26e-12, KVCO, CAPACITANCE, ADMITTANCE)
    with pytest.raises(ValueError):
        analyse(data, 1.8, -25e-12, KVCO, CAPACITANCE, ADMITTANCE)


def test_spur_run_record_without_edges_fails():
    data = spur_record()
    data["v(ref)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        analyse(data, 1.8, 25e-12, KVCO, CAPACITANCE, ADMITTANCE)


def test_spur_run_record_without_admittance_fails():
    with pytest.raises(ValueError):
        analyse(spur_record(), 1.8, 25e-12, KVCO, CAPACITANCE, 0.0)


def test_garbled_spur_run_file_fails():
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(CASES / "spur_run_garbled.dat", spur.SPUR_NAMES)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "spur_run_header.dat", spur.SPUR_NAMES)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "spur_run_missing.dat", spur.SPUR_NAMES)


def test_spur_run_case_file():
    data = spice.read_wrdata(CASES / "spur_run.dat", spur.SPUR_NAMES)
    found = analyse(data, 1.8, 25e-12, KVCO, CAPACITANCE, ADMITTANCE)
    assert found.amplitude * 1e3 == pytest.approx(2, rel=0.02)
    assert found.drift * 1e15 == pytest.approx(0.3e-3 * CAPACITANCE * 1e15, rel=1e-3)


# balance search

def linear_charge(delays, balance=25e-12, gain=0.1e-3):
    return gain * (np.asarray(delays) - balance)


def test_extrapolated_balance_on_either_side():
    delays = np.array([30e-12, 0.0, 60e-12])
    assert extrapolated(delays, linear_charge(delays, balance=-96e-12), 0.0) == pytest.approx(-96e-12)
    assert extrapolated(delays, linear_charge(delays, balance=110e-12), 0.0) == pytest.approx(110e-12)
    target = 0.5e-15
    assert extrapolated(delays[::-1], linear_charge(delays[::-1], balance=-50e-12), target) == pytest.approx(-45e-12)


def test_extrapolation_of_a_falling_charge_fails():
    delays = np.array([0.0, 30e-12])
    with pytest.raises(ValueError):
        extrapolated(delays, -linear_charge(delays, balance=-50e-12), 0.0)
    with pytest.raises(ValueError):
        extrapolated(delays, np.array([1e-15, 1e-15]), 0.0)


def test_plan_of_a_code():
    scheduled = Plan(30e-12, settle=20, point=4, steps=3, free=10, window=8)
    start = spur.pump.START
    assert scheduled.spans(1) == [(0, 20)]
    assert scheduled.spans(3) == [(0, 20), (20, 4), (24, 4)]
    assert scheduled.charge_window(0) == pytest.approx((start + 17.5 * PERIOD, start + 19.5 * PERIOD))
    assert scheduled.charge_window(2) == pytest.approx((start + 25.5 * PERIOD, start + 27.5 * PERIOD))
    assert scheduled.move(1) == pytest.approx(start + 23.75 * PERIOD)
    assert scheduled.release(1) == pytest.approx(start + (23 + spur.RELEASE_PHASE) * PERIOD)
    assert scheduled.release(1) > scheduled.charge_window(1)[1]
    assert scheduled.stop(0) == pytest.approx(start + 37.5 * PERIOD)
    assert scheduled.stop(3) == pytest.approx(start + 49.5 * PERIOD)
    assert scheduled.cycles() == 50
    with pytest.raises(ValueError):
        scheduled.end(4)
    with pytest.raises(ValueError):
        scheduled.spans(5)


def test_balance_script_moves_the_reference_by_the_excess_over_the_gain():
    scheduled = Plan(30e-12)
    script = balance_script(scheduled, -0.28e-15, 0.115e-3, 1.8)
    assert script.count("find v(counted)") == 2 * (spur.BALANCE_STEPS + 1)
    assert "let excess0 = charge0 / 2 - -2.800000e-16" in script
    assert "let delay0 = 3.000000e-11" in script
    assert "let move = -excess0 / gain" in script
    assert "let start = 1.000000e-09 - (delay1 - 3.000000e-11)" in script
    assert f"tran 1p {scheduled.stop(spur.BALANCE_STEPS):.6e} 0" in script

    # each move clamped, made with both inputs low, and measured on the moved point's last two cycles
    first = script.index("let delay1 = delay0 + move")
    assert script.index(f"if move gt {spur.MOVE_LIMIT:.3e}") < first
    assert script.index(f"if move lt {-spur.MOVE_LIMIT:.3e}") < first
    moved = script.index("alter @vref[pulse]", first)
    assert script.index(f"stop when time > {scheduled.move(0):.6e}", first) < moved
    window = scheduled.charge_window(1)
    assert script.index(f"meas tran counted_from1 find v(counted) at={window[0]:.6e}") > moved
    assert script.index(f"meas tran counted_to1 find v(counted) at={window[1]:.6e}") > moved
    assert "let charge1 = (counted_to1 - counted_from1) * 1e-12" in script

    # the aim before the last step, the bound less the slack on it
    assert script.count(f"le {spur.BALANCE_AIM:.3e}") == spur.BALANCE_STEPS
    last = spur.BALANCE_CHARGE_BOUND - spur.DECK_CHARGE_SLACK
    assert script.count(f"if abs(excess{spur.BALANCE_STEPS}) le {last:.3e}") == 1
    assert f"let release_at = {scheduled.release(2):.6e}" in script
    assert f"let finish_at = {scheduled.stop(2):.6e}" in script
    assert script.index("alter vrelease dc=0") < script.index("wrdata")
    assert script.count("if ") == script.count("end\n") + script.endswith("end")


def test_second_move_takes_the_secant_within_a_factor_of_two():
    script = balance_script(Plan(30e-12), 0.0, 0.1e-3, 1.8)
    assert "let slope = (excess1 - excess0) / span" in script
    assert "if slope gt 5.000000e-05" in script and "if slope lt 2.000000e-04" in script
    assert "let slope" not in script[:script.index("let delay1")]


def test_echoed_value_once():
    assert echoed("balance_found 1\nbalance_delay 2.3e-11\n", "balance_delay") == pytest.approx(2.3e-11)
    with pytest.raises(spice.SimulationError):
        echoed("balance_found 1\n", "balance_delay")
    with pytest.raises(spice.SimulationError):
        echoed("balance_delay 1e-11\nbalance_delay 2e-11\n", "balance_delay")
    with pytest.raises(spice.SimulationError):
        echoed("balance_delay nan\n", "balance_delay")


def deck_log(moves, found=True):
    lines = [f"point_delay{index} {delay:.5E}" for index, delay in enumerate(moves, 1)]
    lines.append(f"balance_found {int(found)}")
    if found:
        lines += [f"balance_delay {moves[-1]:.5E}" if moves else "balance_delay 3.00000E-11",
                  f"balance_point {len(moves)}"]
    return "\n".join(lines) + "\n"


def test_points_placed_by_the_deck():
    scheduled = Plan(30e-12)
    assert placed_points(deck_log([25.5e-12, 25.6e-12]), scheduled) == ([30e-12, 25.5e-12, 25.6e-12], 2)
    assert placed_points(deck_log([]), scheduled) == ([30e-12], 0)
    moves = [-30e-12, -90e-12, -96e-12]
    assert placed_points(deck_log(moves, found=False), scheduled) == ([30e-12] + moves, None)

    # a settling delay taken at once is echoed back to six digits
    settled = Plan(1.097042e-10)
    assert placed_points("balance_found 1\nbalance_delay 1.09704E-10\nbalance_point 0\n", settled) == (
        [1.097042e-10], 0)
    with pytest.raises(spice.SimulationError):
        placed_points("balance_found 1\nbalance_delay 1.09714E-10\nbalance_point 0\n", settled)


@pytest.mark.parametrize("log", [
    "point_delay2 2.5E-11\nbalance_found 1\nbalance_delay 2.5E-11\nbalance_point 1\n",
    "point_delay1 2.5E-11\npoint_delay1 2.6E-11\nbalance_found 1\nbalance_delay 2.6E-11\nbalance_point 1\n",
    "point_delay1 2.5E-11\nbalance_found 1\nbalance_delay 2.5E-11\nbalance_point 0\n",
    "point_delay1 2.5E-11\nbalance_found 1\nbalance_delay 2.4E-11\nbalance_point 1\n",
    "point_delay1 2.5E-11\nbalance_found 1\n",
    "point_delay1 2.5E-11\nbalance_found 0\n",
    "point_delay1 2.5E-11\nbalance_found 2\nbalance_delay 2.5E-11\nbalance_point 1\n",
    "point_delay1 nan\nbalance_found 1\nbalance_delay nan\nbalance_point 1\n",
    "point_delay1 2.5E-11\n",
    deck_log([1e-12, 2e-12, 3e-12, 4e-12]),
])
def test_garbled_deck_echoes_fail(log):
    with pytest.raises(spice.SimulationError):
        placed_points(log, Plan(30e-12))


def test_record_is_cut_at_the_stop():
    data = {"time": np.linspace(0.0, 10e-9, 101), "v(vctrl)": np.arange(101.0)}
    cut = record_until(data, 5e-9)
    assert cut["time"][-1] == pytest.approx(5e-9)
    assert cut["v(vctrl)"].size == 51
    with pytest.raises(ValueError):
        record_until(data, 10.5e-9)
    data["time"][3] = np.nan
    with pytest.raises(ValueError):
        record_until(data, 5e-9)


def fake_code_run(monkeypatch, log, charges, step=0.02e-15, stop=None):
    """run_code with the simulator, the record and the analysis replaced; returns the setting to run it with."""
    scheduled = Plan(30e-12)
    end = scheduled.stop(scheduled.steps) if stop is None else stop
    monkeypatch.setattr(spur.spice, "run", lambda deck, folder, name: (log, 10.0))
    monkeypatch.setattr(spur.spice, "read_wrdata", lambda path, names: {
        name: np.linspace(0.0, end, 101) for name in names})
    monkeypatch.setattr(spur, "scan_points", lambda data, spans, delays, vdd: (np.asarray(charges), step, 0.1e-12))
    monkeypatch.setattr(spur, "analyse", lambda data, vdd, lag, kvco, capacitance, admittance: Ripple(
        spur_dbc=-51.0, amplitude=7e-3, drift=-0.2e-15, lag=lag, net_charge=0.0, moment=300e-27, vctrl_moment=310e-27))
    monkeypatch.setattr(spur.np, "savetxt", lambda *args, **kwargs: None)
    return SimpleNamespace(corner=SimpleNamespace(name="tt", vdd=1.8, preamble=lambda *parents: "* models\n"),
                           shape=(np.array([0.0, 0.35e-9]), np.array([0.0, 0.0])),
                           tuning=SimpleNamespace(vtune=0.93, ctune=0.9e-12, k1=123e6), load=-8e-9, capacitance=30e-12,
                           admittance=ADMITTANCE)


def test_run_taken_within_the_bound_gives_its_result(monkeypatch):
    target = -8e-9 * PERIOD
    setting = fake_code_run(monkeypatch, deck_log([25.9e-12]), [target + 0.45e-15, target - 0.2e-15],
                            stop=Plan(30e-12).stop(1))
    result, held, cpu = spur.run_code(setting, Path("x"), 4, 30e-12, 0.115e-3)
    assert held is None and cpu == 10.0
    assert result.balance.delay == pytest.approx(25.9e-12)
    assert result.balance.lag == pytest.approx(26.0e-12)
    assert result.spur_dbc == -51.0
    assert result.moment == 300e-27 and result.vctrl_moment == 310e-27


def test_run_released_off_the_load_fails(monkeypatch):
    target = -8e-9 * PERIOD
    for charges in ([target + 0.45e-15, target - 0.3e-15], [target + 0.45e-15, target + 0.3e-15]):
        setting = fake_code_run(monkeypatch, deck_log([25.9e-12]), charges, stop=Plan(30e-12).stop(1))
        with pytest.raises(ValueError):
            spur.run_code(setting, Path("x"), 4, 30e-12, 0.115e-3)


def test_run_still_settling_or_cut_short_fails(monkeypatch):
    target = -8e-9 * PERIOD
    setting = fake_code_run(monkeypatch, deck_log([25.9e-12]), [target + 0.45e-15, target], step=0.15e-15,
                            stop=Plan(30e-12).stop(1))
    with pytest.raises(ValueError):
        spur.run_code(setting, Path("x"), 4, 30e-12, 0.115e-3)
    setting = fake_code_run(monkeypatch, deck_log([25.9e-12]), [target + 0.45e-15, target],
                            stop=Plan(30e-12).stop(1) - PERIOD)
    with pytest.raises(ValueError):
        spur.run_code(setting, Path("x"), 4, 30e-12, 0.115e-3)


def test_run_without_a_balance_returns_its_points(monkeypatch):
    moves = [50e-12, 70e-12, 90e-12]
    charges = [-3e-15, -2e-15, -1e-15, -0.5e-15]
    setting = fake_code_run(monkeypatch, deck_log(moves, found=False), charges, stop=Plan(30e-12).end(3) * PERIOD)
    result, held, _ = spur.run_code(setting, Path("x"), 4, 30e-12, 0.115e-3)
    assert result is None
    assert held[0] == pytest.approx([30e-12] + moves)
    assert held[1] == pytest.approx(charges)


def known(delay):
    return Balance(delay=delay, skew=0.0, step=0.0)


def fake_runs(monkeypatch, balance, gain=0.1e-3, steps=3):
    """run_code on a straight charge line with the deck's moves made at the gain given: a result when a held
    point lands within the aim, else the points. Returns the settling delay and gain of every run."""
    runs = []

    def run_code(setting, folder, code, delay, prior):
        runs.append((round(delay * 1e12, 6), prior))
        delays = [delay]
        for _ in range(steps):
            if abs(linear_charge(delays[-1], balance, gain)) <= spur.BALANCE_AIM:
                return CodeResult(spur_dbc=-55.0, amplitude=1e-3, drift=0.0, balance=known(delays[-1]),
                                  lag=delays[-1], net_charge=0.0, cpu=0.0, moment=0.0, vctrl_moment=0.0), None, 100.0
            move = -linear_charge(delays[-1], balance, gain) / prior
            delays.append(delays[-1] + float(np.clip(move, -spur.MOVE_LIMIT, spur.MOVE_LIMIT)))
        return None, (np.asarray(delays), linear_charge(delays, balance, gain)), 100.0

    monkeypatch.setattr(spur, "run_code", run_code)
    return runs


def test_run_without_a_balance_restarts_on_the_line(monkeypatch):
    runs = fake_runs(monkeypatch, -200e-12)
    found = spur.measure_code(SimpleNamespace(folder=Path("x"), load=0.0), 4, 30e-12, 0.1e-3)
    assert runs == [(30.0, 0.1e-3), (-200.0, 0.1e-3)]
    assert found.balance.delay == pytest.approx(-200e-12)
    assert found.cpu == pytest.approx(200.0)


def test_code_that_never_finds_its_balance_fails(monkeypatch):
    runs = fake_runs(monkeypatch, 900e-12)
    monkeypatch.setattr(spur, "extrapolated", lambda delays, charges, target: 0.0)
    with pytest.raises(ValueError):
        spur.measure_code(SimpleNamespace(folder=Path("x"), load=0.0), 4, 30e-12, 0.1e-3)
    assert len(runs) == spur.SCAN_ROUNDS


def test_expected_delay_from_one_code():
    assert expected_delay(5, {4: known(25e-12)}) == pytest.approx(25e-12 + spur.CODE_STEP)
    assert expected_delay(3, {4: known(25e-12)}) == pytest.approx(25e-12 - spur.CODE_STEP)
    assert expected_delay(1, {4: known(25e-12)}) == pytest.approx(25e-12 - 3 * spur.CODE_STEP)


def test_expected_delay_on_the_line_of_the_nearest_codes():
    balances = {3: known(5e-12), 4: known(25e-12), 5: known(47e-12)}
    assert expected_delay(6, balances) == pytest.approx(69e-12)
    assert expected_delay(2, balances) == pytest.approx(-15e-12)
    assert expected_delay(7, {5: known(47e-12), 4: known(25e-12)}) == pytest.approx(91e-12)


def test_expected_delay_needs_a_known_code():
    with pytest.raises(ValueError):
        expected_delay(4, {})
    with pytest.raises(ValueError):
        expected_delay(6, {4: known(float("nan")), 5: known(47e-12)})


IDN = {code: 117.5e-6 + 3.25e-6 * code for code in range(8)}


def test_first_code_starts_at_the_first_delay_with_the_mean_current():
    delay, gain = first_guess(4, {}, IDN, 100e-6)
    assert delay == spur.FIRST_DELAY
    assert gain == pytest.approx(0.5 * (100e-6 + 130.5e-6))
    with pytest.raises(ValueError):
        first_guess(4, {}, IDN, float("nan"))
    with pytest.raises(ValueError):
        first_guess(4, {}, {4: -100e-6}, 50e-6)


def test_code_between_known_codes_in_either_order():
    for balances in ({4: known(25e-12), 6: known(62e-12)}, {6: known(62e-12), 4: known(25e-12)}):
        delay, gain = first_guess(5, balances, IDN, 100e-6)
        assert delay == pytest.approx(43.5e-12)
        assert gain == pytest.approx(0.5 * (100e-6 + 133.75e-6))


def test_code_beyond_the_known_codes_on_their_line():
    for balances in ({5: known(44.5e-12), 4: known(25.4e-12)}, {4: known(25.4e-12), 5: known(44.5e-12)}):
        assert first_guess(6, balances, IDN, 100e-6)[0] == pytest.approx(63.6e-12)
        assert first_guess(3, balances, IDN, 100e-6)[0] == pytest.approx(6.3e-12)


def test_code_with_one_known_neighbour_starts_a_code_step_away():
    assert first_guess(3, {4: known(25e-12)}, IDN, 100e-6)[0] == pytest.approx(25e-12 - spur.CODE_STEP)
    assert first_guess(5, {4: known(25e-12)}, IDN, 100e-6)[0] == pytest.approx(25e-12 + spur.CODE_STEP)
    with pytest.raises(ValueError):
        first_guess(5, {4: known(float("nan"))}, IDN, 100e-6)
    with pytest.raises(KeyError):
        first_guess(8, {4: known(25e-12)}, IDN, 100e-6)


# vtune load

def tank_record(final, start=-8e-6, tau=5e-9, stop=20e-9, points=40):
    """Tank and vtune current: a large 2f ripple on a current that settles from start to final with tau."""
    time = np.arange(round(stop * 4.8e9 * points) + 1) / (4.8e9 * points)
    tank = 0.6 * np.sin(2 * np.pi * 4.8e9 * time)
    current = final + (start - final) * np.exp(-time / tau) + 500e-6 * np.sin(4 * np.pi * 4.8e9 * time + 0.3)
    return time, tank, current


def test_cycle_means_remove_the_tank_ripple():
    time, tank, current = tank_record(-0.3e-6, start=-0.3e-6)
    middles, means = cycle_currents(time, tank, current, 4e-9)
    assert means == pytest.approx(np.full(means.size, -0.3e-6), abs=2e-9)
    assert np.all(np.diff(middles) == pytest.approx(1 / 4.8e9))


def test_settled_current_of_a_slow_tail():
    for final in (0.6e-6, -0.3e-6, 0.0):
        time, tank, current = tank_record(final)
        _, means = cycle_currents(time, tank, current, 4e-9)
        assert abs(np.mean(means[-8:]) - final) > 0.05e-6
        assert settled_current(means) == pytest.approx(final, abs=5e-9)


def test_settled_current_of_a_flat_record():
    assert settled_current(np.full(30, 0.4e-6) + np.tile([1e-9, -1e-9], 15)) == pytest.approx(0.4e-6, abs=2e-9)


def test_current_that_does_not_settle_fails():
    with pytest.raises(ValueError):
        settled_current(np.linspace(0.0, 3e-6, 30))
    with pytest.raises(ValueError):
        settled_current(0.5e-6 * np.exp(np.arange(30) / 10))


def test_vtune_record_short_or_garbled_fails():
    time, tank, current = tank_record(0.6e-6)
    with pytest.raises(ValueError):
        cycle_currents(time, tank, current, 19e-9)
    with pytest.raises(ValueError):
        cycle_currents(time, tank, current[:-1], 4e-9)
    current[10] = np.inf
    with pytest.raises(ValueError):
        cycle_currents(time, tank, current, 4e-9)
    with pytest.raises(ValueError):
        settled_current([0.1e-6, np.nan, 0.2e-6, 0.3e-6])


# code deck

def test_code_deck_holds_then_releases_vctrl():
    corner = SimpleNamespace(name="tt", vdd=1.8, preamble=lambda *parents: "* models\n")
    tuning = SimpleNamespace(vtune=0.93, ctune=0.9e-12)
    shape = (np.array([-0.2e-9, 0.0, 0.35e-9, 0.6e-9]), np.array([0.0, 0.9, 0.9, 0.0]))
    deck = code_deck(corner, shape, 6, tuning, 0.6e-6, 25e-12, 0.11e-3)
    assert re.search(r"(?m)^iload vctrl 0 6\.0+e-07$", deck)
    assert re.search(r"(?m)^ctune vctrl 0 9\.0+e-13$", deck)
    assert re.search(r"(?m)^vheld held 0 0\.93000$", deck)
    assert re.search(r"(?m)^vrelease release 0 dc 1\.8$", deck)
    assert "vtrim0 trim0 0 0\n" in deck and "vtrim1 trim1 0 1.8\n" in deck and "vtrim2 trim2 0 1.8\n" in deck
    assert ".ic v(vctrl)=0.93000 v(xlpf.nz)=0.93000" in deck
    assert "let excess0 = charge0 / 2 - 3.750000e-15" in deck
    assert "let gain = 1.100000e-04" in deck

    # one feedback pulse a cycle, all at the settling delay, since the deck moves the reference
    times = np.array([float(value) for value in re.search(r"pwl\(([^)]*)\)", deck)[1].split()[0::2]])
    peaks = times[2::4]
    assert peaks.size == Plan(0.0).cycles()
    placed = peaks - spur.pump.START - spur.pump.REFERENCE_LAG - PERIOD * np.arange(peaks.size)
    assert placed == pytest.approx(np.full(peaks.size, 25e-12), abs=1e-16)


# trim search

def test_best_code_in_both_orders():
    assert best_code({3: -50.0, 4: -61.0, 5: -55.0}) == 4
    assert best_code({5: -55.0, 4: -61.0, 3: -50.0}) == 4
    assert best_code({2: -48.0, 6: -47.0}) == 2
    assert best_code({6: -47.0, 2: -48.0}) == 2


def test_equal_spurs_take_the_lower_code():
    assert best_code({5: -60.0, 3: -60.0}) == 3


def test_best_code_needs_numbers():
    with pytest.raises(ValueError):
        best_code({})
    with pytest.raises(ValueError):
        best_code({3: -50.0, 4: float("nan")})


def test_batches_run_every_code_from_the_nominal_outwards():
    assert batches(width=2) == [[4], [3, 5], [2, 6], [1, 7], [0]]
    assert batches(width=1) == [[4], [3], [5], [2], [6], [1], [7], [0]]
    assert batches(width=3) == [[4], [3, 5, 2], [6, 1, 7], [0]]
    assert batches(codes=(4,), first=(4,)) == [[4]]
    assert sum(batches(width=2), []) == [4, 3, 5, 2, 6, 1, 7, 0]


def test_batches_of_garbled_codes_fail():
    with pytest.raises(ValueError):
        batches(codes=(3, 5), first=(4,))
    with pytest.raises(ValueError):
        batches(codes=(3, 4, 4), first=(4,))
    with pytest.raises(ValueError):
        batches(first=())


class InlinePool:
    class Done:
        def __init__(self, value):
            self.value = value

        def result(self):
            return self.value

    def submit(self, function, *args):
        return self.Done(function(*args))


def fake_search(monkeypatch, spurs, balances, first=(spur.NOMINAL_CODE,), codes=spur.CODES, width=2):
    """search over a table of spurs and balance delays; returns the results and each code's settling delay and
    gain in the order run."""
    runs = []

    def measure(setting, code, delay, gain):
        runs.append((code, round(delay * 1e12, 6), gain))
        return CodeResult(spur_dbc=spurs[code], amplitude=1e-3, drift=0.0, balance=known(balances[code]), lag=0.0,
                          net_charge=0.0, cpu=100.0, moment=(3.5 - code) * 180e-27,
                          vctrl_moment=(3.5 - code) * 180e-27)

    monkeypatch.setattr(spur, "measure_code", measure)
    idn = {code: 125e-6 + 2.5e-6 * (code - 4) for code in range(8)}
    setting = SimpleNamespace(idn=idn, iup=100e-6)
    return search(setting, InlinePool(), first=first, codes=codes, width=width), runs


BALANCES = {code: (20 * code - 55) * 1e-12 for code in range(8)}
SPURS = {0: -48.0, 1: -50.5, 2: -53.0, 3: -58.0, 4: -57.0, 5: -52.0, 6: -49.5, 7: -47.5}


def test_search_runs_every_code_from_known_balances(monkeypatch):
    results, runs = fake_search(monkeypatch, SPURS, BALANCES)
    assert sorted(results) == list(range(8))
    assert [code for code, *_ in runs] == [4, 3, 5, 2, 6, 1, 7, 0]
    assert runs[0] == (4, spur.FIRST_DELAY * 1e12, pytest.approx(112.5e-6))
    assert runs[1] == (3, BALANCES[4] * 1e12 - spur.CODE_STEP * 1e12, pytest.approx(111.25e-6))
    assert runs[2] == (5, BALANCES[4] * 1e12 + spur.CODE_STEP * 1e12, pytest.approx(113.75e-6))
    # on the line through the two nearest known codes
    assert runs[3][:2] == (2, -15.0)
    assert runs[4][:2] == (6, 65.0)
    assert runs[7][:2] == (0, -55.0)


def test_search_of_one_code(monkeypatch):
    results, runs = fake_search(monkeypatch, {4: -49.9}, BALANCES, first=(4,), codes=(4,))
    assert sorted(results) == [4]
    assert runs == [(4, spur.FIRST_DELAY * 1e12, pytest.approx(112.5e-6))]


# codes run

TT = [766.9, 612.2, 407.6, 170.5, -21.0, -274.1, -464.9, -682.0]
SS = [301.4, 131.0, -66.7, -280.7, -499.0, -768.1, -990.1, -1205.5]
FF = [900.4, 714.7, 530.8, 364.5, 192.8, 26.4, -189.5, -466.2]


def table(values, codes):
    return {code: values[code] for code in codes}


def test_end_codes_follow_the_nominal_code():
    assert next_codes({4: -21.0}) == [0, 7]
    assert next_codes({4: -21.0, 7: -682.0}) == [0]


def test_codes_on_either_side_of_the_sign_change_nearer_first():
    assert next_codes(table(TT, (0, 4, 7))) == [3]
    assert next_codes(table(SS, (0, 4, 7))) == [2, 1]
    assert next_codes(table(FF, (0, 4, 7))) == [5]
    assert next_codes(table(FF, (0, 4, 5, 7))) == [6]


def test_rising_moment_is_bracketed_the_same_way():
    rising = [-value for value in SS]
    assert next_codes(table(rising, (0, 4, 7))) == [2, 1]
    assert next_codes(table(rising, (0, 1, 4, 7))) == [2]


def test_adjacent_codes_of_opposite_sign_or_a_zero_end_the_search():
    assert next_codes(table(TT, (0, 3, 4, 7))) == []
    assert next_codes(table(SS, (0, 1, 2, 4, 7))) == []
    assert next_codes({0: 500.0, 3: 0.0, 4: -100.0, 7: -600.0}) == []
    assert next_codes(table(TT, range(8))) == []


def test_unbracketed_moment_runs_every_code_nearest_the_known_first():
    above = [1500.0 - 150.0 * code for code in range(8)]
    assert next_codes(table(above, (0, 4, 7))) == [1, 3, 5, 6, 2]
    below = [-value for value in above]
    assert next_codes(table(below, (0, 4, 7))) == [1, 3, 5, 6, 2]


def test_moment_that_turns_runs_every_code():
    turning = {0: 700.0, 4: -300.0, 7: -100.0}
    assert next_codes(turning) == [1, 3, 5, 6, 2]
    assert next_codes({0: 700.0, 3: -50.0, 4: 20.0, 7: -600.0}) == [1, 2, 5, 6]


def test_garbled_moments_fail_the_choice():
    with pytest.raises(ValueError):
        next_codes({})
    with pytest.raises(ValueError):
        next_codes({8: 100.0})
    with pytest.raises(ValueError):
        next_codes({0: 700.0, 4: float("nan"), 7: -600.0})
    with pytest.raises(ValueError):
        next_codes({0: 700.0, 4: "ten", 7: -600.0})


def fake_trim_search(monkeypatch, moments, spurs=SPURS, width=2):
    """trim_search over tables of moments and spurs; returns the results and the batches in the order run."""
    runs = []

    def measure(setting, code, delay, gain):
        runs.append((code, round(delay * 1e12, 6)))
        return CodeResult(spur_dbc=spurs[code], amplitude=1e-3, drift=0.0, balance=known(BALANCES[code]), lag=0.0,
                          net_charge=0.0, cpu=100.0, moment=moments[code] * 1e-27,
                          vctrl_moment=moments[code] * 1e-27)

    monkeypatch.setattr(spur, "measure_code", measure)
    idn = {code: 125e-6 + 2.5e-6 * (code - 4) for code in range(8)}
    setting = SimpleNamespace(idn=idn, iup=100e-6)
    return trim_search(setting, InlinePool(), width=width), runs


def test_trim_search_runs_the_bracket_from_known_balances(monkeypatch):
    results, runs = fake_trim_search(monkeypatch, TT)
    assert [code for code, _ in runs] == [4, 0, 7, 3]
    assert sorted(results) == [0, 3, 4, 7]
    assert runs[0] == (4, spur.FIRST_DELAY * 1e12)
    assert runs[1] == (0, pytest.approx(BALANCES[4] * 1e12 - 4 * spur.CODE_STEP * 1e12))
    assert runs[2] == (7, pytest.approx(BALANCES[4] * 1e12 + 3 * spur.CODE_STEP * 1e12))
    # code 3 on the line through codes 4 and 0
    assert runs[3] == (3, pytest.approx(BALANCES[3] * 1e12))
    figures, _ = balance_figures(results)
    assert figures["balance_position"] == pytest.approx(3 + 170.5 / 191.5)


def test_trim_search_one_code_at_a_time(monkeypatch):
    _, runs = fake_trim_search(monkeypatch, FF, width=1)
    assert [code for code, _ in runs] == [4, 0, 7, 5, 6]
    _, runs = fake_trim_search(monkeypatch, SS, width=1)
    assert [code for code, _ in runs] == [4, 0, 7, 2, 1]


def test_trim_search_of_a_moment_of_one_sign_runs_every_code(monkeypatch):
    results, runs = fake_trim_search(monkeypatch, [2000.0 - 150.0 * code for code in range(8)])
    assert [code for code, _ in runs] == [4, 0, 7, 1, 3, 2, 5, 6]
    assert sorted(results) == list(range(8))
    figures, notes = balance_figures(results)
    assert figures["balance_position"] == pytest.approx(2000.0 / 150.0) and len(notes) == 1


def test_trim_search_of_a_wavy_moment_runs_every_code_and_fails(monkeypatch):
    wavy = [300.0 * np.cos(code) for code in range(8)]
    results, _ = fake_trim_search(monkeypatch, wavy)
    assert sorted(results) == list(range(8))
    with pytest.raises(ValueError, match="sign"):
        balance_figures(results)


def test_best_code_is_the_lowest_spur_of_the_codes_run(monkeypatch):
    # code 2 would be lower, but the bracket is codes 3 and 4
    spurs = {**SPURS, 2: -60.0}
    results, _ = fake_trim_search(monkeypatch, TT, spurs)
    figures = figures_of(figure_setting(), results)
    assert figures["trim_code"] == 3 and figures["spur_dbc"] == -58.0
    assert figures["spur_end_rise_db"] == pytest.approx(10.0)
    assert figures["codes_run"] == 4
    assert "spur_dbc_code2" not in figures


# figures of every code

def coded(spurs, moments):
    return {code: CodeResult(spur_dbc=spurs[code], amplitude=1e-3, drift=0.1e-15, balance=known(BALANCES[code]),
                             lag=BALANCES[code], net_charge=0.0, cpu=50.0, moment=moments[code] * 1e-27,
                             vctrl_moment=moments[code] * 1.01e-27) for code in spurs}


def figure_setting():
    return SimpleNamespace(tuning=SimpleNamespace(k1=123e6, band=9, vtune=0.93, ctune=0.9e-12), load=-8e-9,
                           capacitance=30.6e-12)


def test_figures_name_every_code_and_the_end_rise():
    moments = {code: 630.0 - 180.0 * code for code in range(8)}
    figures = figures_of(figure_setting(), coded(SPURS, moments))
    assert figures["trim_code"] == 3 and figures["spur_dbc"] == -58.0
    assert figures["spur_end_rise_db"] == pytest.approx(10.0)
    assert figures["moment_fc_ps_code5"] == pytest.approx(-270.0)
    assert figures["moment_vctrl_fc_ps_code5"] == pytest.approx(-272.7)
    assert figures["spur_dbc_code0"] == -48.0 and figures["balance_lag_ps_code7"] == pytest.approx(85.0)
    assert figures["cpu_s_code2"] == 50.0


def test_end_rise_takes_the_lower_end_in_both_orders():
    moments = {code: 630.0 - 180.0 * code for code in range(8)}
    swapped = {**SPURS, 0: SPURS[7], 7: SPURS[0]}
    assert figures_of(figure_setting(), coded(SPURS, moments))["spur_end_rise_db"] == pytest.approx(10.0)
    assert figures_of(figure_setting(), coded(swapped, moments))["spur_end_rise_db"] == pytest.approx(10.0)


def test_end_rise_needs_both_ends():
    moments = {code: 630.0 - 180.0 * code for code in range(8)}
    partial = {code: SPURS[code] for code in range(3, 8)}
    assert "spur_end_rise_db" not in figures_of(figure_setting(), coded(partial, moments))


def test_balance_between_codes_has_no_note():
    figures, notes = balance_figures(coded(SPURS, {code: 630.0 - 180.0 * code for code in range(8)}))
    assert figures["balance_position"] == pytest.approx(3.5)
    assert figures["balance_code"] == 4
    assert notes == []


def test_balance_beyond_the_codes_is_extrapolated_with_a_note():
    figures, notes = balance_figures(coded(SPURS, {code: 2000.0 - 150.0 * code for code in range(8)}))
    assert figures["balance_position"] == pytest.approx(2000.0 / 150.0)
    assert figures["balance_code"] == 7
    assert len(notes) == 1 and "positive at every code" in notes[0] and "extrapolated" in notes[0]
    assert "smaller in magnitude at code 7 than at code 0" in notes[0]


def test_moment_that_turns_away_from_zero_at_the_end_is_still_outside():
    # smaller at code 7 than at code 0, but moving away from zero between codes 6 and 7, as at ff on the
    # source-switched pump
    moments = {0: -12316.0, 1: -12335.0, 2: -12061.0, 3: -12066.0, 4: -11864.0, 5: -11839.0, 6: -11901.0, 7: -11975.0}
    figures, notes = balance_figures(coded(SPURS, moments))
    assert figures["balance_position"] == pytest.approx(7 - 11975.0 / 74.0)
    assert figures["balance_code"] == 0
    assert "negative at every code" in notes[0] and "at code 7 than at code 0" in notes[0]


def test_rising_moment_gets_a_note():
    _, notes = balance_figures(coded(SPURS, {code: 180.0 * code - 630.0 for code in range(8)}))
    assert notes and "rises" in notes[0]


def test_balance_of_two_sign_changes_or_a_missing_code_fails():
    wavy = {code: 300.0 * np.cos(code) for code in range(8)}
    with pytest.raises(ValueError, match="sign"):
        balance_figures(coded(SPURS, wavy))
    gappy = {code: SPURS[code] for code in (0, 1, 2, 4, 5, 6, 7)}
    with pytest.raises(ValueError, match="codes"):
        balance_figures(coded(gappy, {code: 630.0 - 180.0 * code for code in range(8)}))


def test_balance_of_the_codes_run_around_the_crossing():
    partial = {code: SPURS[code] for code in (0, 3, 4, 7)}
    figures, notes = balance_figures(coded(partial, {code: 630.0 - 180.0 * code for code in range(8)}))
    assert figures["balance_position"] == pytest.approx(3.5)
    assert figures["balance_code"] == 4
    assert notes == []


# filter

def test_filter_admittance_at_the_reference(monkeypatch, tmp_path):
    monkeypatch.setattr(spur.spice, "run", lambda deck, folder, name: ("", 0.5))
    (tmp_path / "filter.dat").write_text(" frequency ci\n 1.0e3 1.92e-7\n")
    (tmp_path / "admittance.dat").write_text(" frequency yr yi\n 1.6e8 5.26e-5 1.508e-3\n")
    corner = SimpleNamespace(name="tt", vdd=1.8, preamble=lambda *parents: "* models\n")
    capacitance, admittance, cpu = filter_capacitance(corner, tmp_path, 0.93)
    assert capacitance * 1e12 == pytest.approx(1.92e-7 / (2 * np.pi * 1e3) * 1e12)
    assert admittance == complex(5.26e-5, 1.508e-3)
    assert cpu == 0.5

    (tmp_path / "admittance.dat").write_text(" frequency yr yi\n 1.0e3 5.26e-5 1.508e-3\n")
    with pytest.raises(ValueError):
        filter_capacitance(corner, tmp_path, 0.93)
    (tmp_path / "admittance.dat").write_text(" frequency yr yi\n 1.6e8 5.26e-5 -1.508e-3\n")
    with pytest.raises(ValueError):
        filter_capacitance(corner, tmp_path, 0.93)
    (tmp_path / "admittance.dat").unlink()
    with pytest.raises((spice.SimulationError, ValueError, OSError)):
        filter_capacitance(corner, tmp_path, 0.93)


# matched variant of the pump

def flat_pump():
    """jelra_cp with its devices and inner nets renamed and every nfet's drain and source swapped, as an extracted
    netlist may give them."""
    text = (BLOCKS / "jelra_cp.spice").read_text()
    lines = [line.split("$")[0].rstrip() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    ports = lines[0].split()[2:]
    nets = {}
    out = []
    for number, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower().startswith("x") and "__" in line and "fet" in line:
            nodes = [node if node in ports else nets.setdefault(node, f"a_{len(nets)}#") for node in tokens[1:5]]
            if "nfet" in tokens[5]:
                nodes[0], nodes[2] = nodes[2], nodes[0]
            out.append(" ".join([f"X{number}"] + nodes + tokens[5:7]))
            out.append("+ " + " ".join(tokens[7:]))
        elif tokens[0].lower().startswith(("x", "c")) and not tokens[0].startswith("."):
            nodes = [node if node in ports else nets.setdefault(node, f"a_{len(nets)}#") for node in tokens[1:3]]
            out.append(" ".join([f"{tokens[0][0].upper()}{number}"] + nodes + tokens[3:]))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def widths(text, names):
    lines, _ = spur_matched.logical_lines(text)
    found = {}
    for line in lines:
        device = spur_matched.transistor(line)
        if device and device[0] in names:
            found[device[0]] = device[5]
    return found


def test_schematic_down_mirror_is_narrowed():
    text = (BLOCKS / "jelra_cp.spice").read_text()
    changed, devices = spur_matched.narrowed(text, 0.8)
    assert devices == ["xmlc0", "xmlc1", "xmlc2", "xmls0", "xmls1", "xmls2", "xmncas", "xmncs"]
    others = ["xmncr", "xmnref", "xsdo", "xsdd", "xbo", "xbnt", "xtholdn"]
    before = widths(text, devices + others)
    after = widths(changed, devices + others)
    for name in devices:
        width = float(before[name]["w"])
        assert float(after[name]["w"]) == pytest.approx(0.8 * width, rel=1e-5)
        assert float(after[name]["ad"]) == pytest.approx(0.8 * float(before[name]["ad"]), rel=1e-5)
        assert float(after[name]["pd"]) == pytest.approx(float(before[name]["pd"]) - 2 * 0.2 * width, rel=1e-5)
    for name in others:
        assert after[name]["w"] == before[name]["w"]
    assert re.search(r"(?m)^xmncas .* m=38 \$", changed)


def test_flat_renamed_pump_gives_the_same_units():
    text = flat_pump()
    changed, devices = spur_matched.narrowed(text, 0.8)
    assert len(devices) == 8
    assert all(name.startswith("X") for name in devices)
    chain = ["xmlc0", "xmlc1", "xmlc2", "xmls0", "xmls1", "xmls2", "xmncas", "xmncs"]
    before = widths((BLOCKS / "jelra_cp.spice").read_text(), chain)
    after = widths(changed, devices)
    assert sorted(float(parameters["w"]) for parameters in after.values()) == pytest.approx(
        sorted(0.8 * float(parameters["w"]) for parameters in before.values()))
    # each changed device is written back on one line, its continuation joined
    assert len(changed.splitlines()) == len(text.splitlines()) - len(devices)


def test_pump_without_a_steering_device_on_out_fails():
    text = (BLOCKS / "jelra_cp.spice").read_text()
    broken = re.sub(r"(?m)^(xsdo \S+) dnout ", r"\1 dn ", text)
    assert broken != text
    with pytest.raises(ValueError):
        spur_matched.narrowed(broken, 0.8)


def test_sources_that_do_not_end_on_vss_fail():
    text = (BLOCKS / "jelra_cp.spice").read_text()
    broken = re.sub(r"(?m)^(xmls2 lt2 vbn) vss ", r"\1 vdd ", text)
    assert broken != text
    with pytest.raises(ValueError):
        spur_matched.narrowed(broken, 0.8)


def test_netlist_without_the_pump_fails():
    with pytest.raises(ValueError):
        spur_matched.narrowed((BLOCKS / "jelra_lpf.spice").read_text(), 0.8)
    text = (BLOCKS / "jelra_cp.spice").read_text()
    with pytest.raises(ValueError):
        spur_matched.narrowed(text + text, 0.8)


def test_garbled_width_fails():
    text = re.sub(r"(?m)^(xmncas( \S+){5}) w=\S+", r"\1 w=wide", (BLOCKS / "jelra_cp.spice").read_text())
    assert "w=wide" in text
    with pytest.raises(ValueError):
        spur_matched.narrowed(text, 0.8)


def test_window_charge_counts_the_capacitor_in_femtocoulombs_per_millivolt():
    lines = spur.window_charge(2, 1e-9, 3e-9)
    assert lines[0] == "meas tran counted_from2 find v(counted) at=1.000000e-09"
    assert lines[1] == "meas tran counted_to2 find v(counted) at=3.000000e-09"
    assert lines[2] == "let charge2 = (counted_to2 - counted_from2) * 1e-12"
