from pathlib import Path

import numpy as np
import pytest

from jelra import spice
from jelra.characterise.pump import (DIVIDER_STOP, LOCK_DELAYS, LOCK_STEP, PERIOD, REFERENCE_LAG, SHAPE_STOP, START,
                                     WIDER_STEP, charge, divider_deck,
                                     cycle_charges, edge_times, local_gain, edges, feedback_pulse, feedback_source, finer_delays,
                                     inverter_delay, millivolts, overlap, periodic, pss_step, pulse, pulse_width,
                                     ratio_error_steps, ratio_target, best_trim, realised_delays, schedule,
                                     settling_residual, simplify, source_resistance, spread_pct, static_deck, SWEEP_RAMP,
                                     SWEEP_STEPS,
                                     table_points, vctrl_source, wider_delays, zero_crossing)
from jelra.measure.edges import crossings

CASES = Path(__file__).parent / "cases"
NAMES = ["time", "v(up)", "v(dn)", "v(xcp.upb)", "i(vout)"]
VDD = 1.8


def trapezoid(time, rise, fall, edge=20e-12, high=VDD):
    return high * np.clip(np.minimum((time - rise) / edge + 0.5, (fall - time) / edge + 0.5), 0, 1)


@pytest.fixture
def cycle():
    return spice.read_wrdata(CASES / "pump_cycle.dat", NAMES)


# known answers from the stored cycle

def test_overlap_of_the_stored_cycle(cycle):
    width = overlap(cycle["time"], cycle["v(up)"], cycle["v(dn)"], VDD / 2, 0.5e-9)
    assert width == pytest.approx(300e-12, abs=0.5e-12)


def test_inverter_delay_of_the_stored_cycle(cycle):
    delay = inverter_delay(cycle["time"], cycle["v(up)"], cycle["v(xcp.upb)"], VDD / 2, 0.5e-9)
    assert delay == pytest.approx(50e-12, abs=0.5e-12)


def test_net_charge_of_the_stored_cycle(cycle):
    net = charge(cycle["time"], cycle["i(vout)"], 0.2e-9, 2.4e-9)
    assert net == pytest.approx(100e-6 * 380e-12 - 126e-6 * 300e-12, abs=0.01e-15)


def test_garbled_file_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "pump_cycle_garbled.dat", NAMES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "absent.dat", NAMES)


# edges and pulses

def test_edges_of_a_pulse():
    time = np.linspace(0, 3e-9, 3001)
    rising, falling = edges(time, trapezoid(time, 1e-9, 2e-9), VDD / 2)
    assert rising == pytest.approx([1e-9], abs=1e-15)
    assert falling == pytest.approx([2e-9], abs=1e-15)


def test_pulse_after_skips_earlier_pulses():
    time = np.linspace(0, 10e-9, 10001)
    signal = trapezoid(time, 1e-9, 1.3e-9) + trapezoid(time, 7e-9, 7.5e-9)
    assert pulse(time, signal, VDD / 2, 5e-9) == pytest.approx((7e-9, 7.5e-9), abs=1e-15)


def test_overlap_is_the_same_whichever_pulse_leads():
    time = np.linspace(0, 3e-9, 3001)
    early = trapezoid(time, 1.0e-9, 1.4e-9)
    late = trapezoid(time, 1.1e-9, 1.4e-9)
    assert overlap(time, early, late, VDD / 2, 0) == pytest.approx(300e-12, abs=1e-15)
    assert overlap(time, late, early, VDD / 2, 0) == pytest.approx(300e-12, abs=1e-15)


def test_disjoint_pulses_fail():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(ValueError):
        overlap(time, trapezoid(time, 1.0e-9, 1.2e-9), trapezoid(time, 1.5e-9, 1.8e-9), VDD / 2, 0)


def test_pulse_that_never_ends_fails():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(ValueError):
        pulse(time, trapezoid(time, 1e-9, 5e-9), VDD / 2, 0)


def test_inverter_delay_is_the_mean_of_both_edges():
    time = np.linspace(0, 3e-9, 3001)
    driver = trapezoid(time, 1e-9, 2e-9)
    gate = VDD - trapezoid(time, 1.03e-9, 2.07e-9)
    assert inverter_delay(time, driver, gate, VDD / 2, 0) == pytest.approx(50e-12, abs=1e-15)


def test_inverter_delay_rejects_a_stage_that_does_not_invert():
    time = np.linspace(0, 3e-9, 3001)
    driver = trapezoid(time, 1e-9, 2e-9)
    copy = trapezoid(time, 1.04e-9, 2.04e-9)
    with pytest.raises(ValueError):
        inverter_delay(time, driver, copy, VDD / 2, 0)


def test_samples_that_are_not_finite_fail():
    time = np.linspace(0, 3e-9, 3001)
    signal = trapezoid(time, 1e-9, 2e-9)
    signal[1500] = np.nan
    with pytest.raises(ValueError):
        edges(time, signal, VDD / 2)


# charge and zero crossing

def test_charge_of_a_current_pulse():
    time = np.linspace(0, 3e-9, 3001)
    current = 100e-6 * trapezoid(time, 1e-9, 1.3e-9, high=1.0)
    assert charge(time, current, 0.5e-9, 2.5e-9) == pytest.approx(30e-15, rel=1e-6)
    assert charge(time, -current, 0.5e-9, 2.5e-9) == pytest.approx(-30e-15, rel=1e-6)


def test_charge_window_outside_the_run_fails():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(ValueError):
        charge(time, np.zeros_like(time), 2e-9, 4e-9)


def test_zero_crossing_of_a_line():
    delays = [0.0, 80e-12, 160e-12]
    charges = [100e-6 * (d - 62e-12) for d in delays]
    assert zero_crossing(delays, charges) == pytest.approx(62e-12, abs=1e-16)


def test_zero_crossing_below_zero_delay():
    delays = [-40e-12, 40e-12, 120e-12]
    charges = [100e-6 * (d + 25e-12) for d in delays]
    assert zero_crossing(delays, charges) == pytest.approx(-25e-12, abs=1e-16)


def test_zero_crossing_needs_a_sign_change():
    with pytest.raises(ValueError):
        zero_crossing([0.0, 80e-12, 160e-12], [1e-15, 2e-15, 3e-15])


def test_zero_crossing_rejects_a_falling_charge():
    with pytest.raises(ValueError):
        zero_crossing([0.0, 80e-12, 160e-12], [3e-15, -1e-15, -5e-15])


def test_zero_crossing_rejects_unsorted_or_garbled_delays():
    with pytest.raises(ValueError):
        zero_crossing([80e-12, 0.0, 160e-12], [-1e-15, 1e-15, 3e-15])
    with pytest.raises(ValueError):
        zero_crossing([0.0, np.nan, 160e-12], [-1e-15, 1e-15, 3e-15])
    with pytest.raises(ValueError):
        zero_crossing([0.0, 80e-12], [-1e-15])


# compliance and ratio

def test_spread_of_a_sloped_current():
    voltage = np.arange(0.3, 1.501, 0.01)
    current = 100e-6 * (1 + 0.01 * (voltage - 0.9))
    assert spread_pct(voltage, current) == pytest.approx(1.1, rel=1e-6)
    assert spread_pct(voltage, -current) == pytest.approx(1.1, rel=1e-6)


def test_spread_counts_a_droop_at_either_end():
    voltage = np.arange(0.3, 1.501, 0.01)
    flat = np.full_like(voltage, 100e-6)
    low_end = np.where(voltage < 0.4, 95e-6, flat)
    high_end = np.where(voltage > 1.4, 97e-6, flat)
    assert spread_pct(voltage, low_end) == pytest.approx(5.0, rel=1e-6)
    assert spread_pct(voltage, high_end) == pytest.approx(3.0, rel=1e-6)


def test_spread_needs_the_whole_window():
    voltage = np.arange(0.5, 1.501, 0.01)
    with pytest.raises(ValueError):
        spread_pct(voltage, np.full_like(voltage, 100e-6))


def test_ratio_target_and_error_in_steps():
    assert ratio_target(40e-12, 300e-12) == pytest.approx(1.26667, abs=1e-5)
    assert ratio_error_steps(1.30, 1.27) == pytest.approx(0.03 / 0.0325, rel=1e-9)
    assert ratio_error_steps(1.27, 1.30) == pytest.approx(-0.03 / 0.03175, rel=1e-9)


def test_ratio_target_rejects_bad_delays():
    with pytest.raises(ValueError):
        ratio_target(-40e-12, 300e-12)
    with pytest.raises(ValueError):
        ratio_target(40e-12, 0.0)


# periodic steady state

def pulse_train(time, rises, width, rise=77e-12, fall=56e-12, high=VDD):
    """Pulses with linear 0-100% edges, each rise centred on its 50% crossing."""
    signal = np.zeros_like(time)
    for start in rises:
        up = np.clip((time - start) / rise + 0.5, 0, 1)
        down = np.clip((start + width - time) / fall + 0.5, 0, 1)
        signal = np.maximum(signal, high * np.minimum(up, down))
    return signal


def test_cycle_charges_of_a_pulse_each_cycle():
    time = np.linspace(0, START + 4 * PERIOD, 40001)
    sizes = [10e-15, 20e-15, -5e-15]
    current = np.zeros_like(time)
    for cycle, size in enumerate(sizes, start=1):
        current += size / 300e-12 * trapezoid(time, START + cycle * PERIOD, START + cycle * PERIOD + 300e-12,
                                                edge=5e-12, high=1.0)
    assert cycle_charges(time, current, 1, 3) == pytest.approx(sizes, abs=0.01e-15)
    assert cycle_charges(time, current, 2, 1) == pytest.approx([20e-15], abs=0.01e-15)


def test_cycle_charges_reject_cycle_zero_and_a_short_record():
    time = np.linspace(0, START + 2 * PERIOD, 2001)
    with pytest.raises(ValueError):
        cycle_charges(time, np.zeros_like(time), 0, 1)
    with pytest.raises(ValueError):
        cycle_charges(time, np.zeros_like(time), 1, 3)


def test_pss_step_is_the_last_change_either_way():
    assert pss_step([5e-15, 1.2e-15, 1.0e-15]) == pytest.approx(0.2e-15, rel=1e-9)
    assert pss_step([5e-15, 1.0e-15, 1.2e-15]) == pytest.approx(0.2e-15, rel=1e-9)


def test_pss_step_needs_two_finite_cycles():
    with pytest.raises(ValueError):
        pss_step([1e-15])
    with pytest.raises(ValueError):
        pss_step([1e-15, np.nan])


def test_local_gain_fits_the_runs_near_the_balance():
    delays = np.arange(-60e-12, 61e-12, 15e-12)
    charges = 100e-6 * delays - 0.5e-15
    assert local_gain(delays, charges, 5e-12) == pytest.approx(100e-6, rel=1e-9)
    # a steeper slope far from the balance stays out of the fit
    steep = np.where(delays < -40e-12, 126e-6 * delays, charges)
    assert local_gain(delays, steep, 5e-12) == pytest.approx(100e-6, rel=1e-9)


def test_local_gain_averages_out_the_scatter_of_single_cycles():
    delays = np.arange(-30e-12, 31e-12, 15e-12)
    scatter = np.array([0.03, -0.03, 0.03, -0.03, 0.03]) * 1e-15
    fitted = local_gain(delays, 100e-6 * delays + scatter, 0.0)
    assert fitted == pytest.approx(100e-6, rel=0.01)
    assert local_gain(delays, -100e-6 * delays, 0.0) == pytest.approx(-100e-6, rel=1e-9)


def test_local_gain_rejects_bad_input():
    with pytest.raises(ValueError):
        local_gain([0.0, 15e-12, 30e-12], [0.0, 1e-15, 2e-15], 100e-12)
    with pytest.raises(ValueError):
        local_gain([0.0, 15e-12], [0.0, 1e-15], 5e-12)
    with pytest.raises(ValueError):
        local_gain([0.0, 15e-12, 30e-12], [0.0, np.nan, 2e-15], 15e-12)
    with pytest.raises(ValueError):
        local_gain([0.0, 15e-12, 30e-12], [0.0, 1e-15, 2e-15], np.nan)


def test_source_resistance_of_a_divider():
    currents = [-0.5e-6, 0.5e-6]
    assert source_resistance(currents, [0.9 - 7.5e-3, 0.9 + 7.5e-3]) == pytest.approx(15e3, rel=1e-9)
    assert source_resistance(currents[::-1], [0.9 + 7.5e-3, 0.9 - 7.5e-3]) == pytest.approx(15e3, rel=1e-9)


def test_source_resistance_rejects_a_swapped_sign_or_garbled_input():
    with pytest.raises(ValueError):
        source_resistance([-0.5e-6, 0.5e-6], [0.9075, 0.8925])
    with pytest.raises(ValueError):
        source_resistance([0.5e-6, 0.5e-6], [0.9, 0.91])
    with pytest.raises(ValueError):
        source_resistance([0.5e-6], [0.9])
    with pytest.raises(ValueError):
        source_resistance([-0.5e-6, np.inf], [0.9, 0.91])


def test_simplify_keeps_the_corners_of_a_trapezoid():
    time = np.linspace(0, 1e-9, 1001)
    values = trapezoid(time, 0.3e-9, 0.7e-9, edge=100e-12)
    kept_time, kept_values = simplify(time, values, 1e-3)
    assert kept_time.size == 6
    assert kept_time[[0, -1]] == pytest.approx([0, 1e-9])
    assert np.interp(time, kept_time, kept_values) == pytest.approx(values, abs=1e-3)


def test_feedback_pulse_recovers_width_and_edges():
    time = np.linspace(0, 16e-9, 32001)
    voltage = pulse_train(time, [2.7e-9, 2.7e-9 + PERIOD, 2.7e-9 + 2 * PERIOD], 380e-12)
    shape = feedback_pulse(time, voltage, VDD, PERIOD)
    assert pulse_width(shape, VDD) == pytest.approx(380e-12, abs=0.5e-12)
    assert edge_times(shape, VDD) == pytest.approx((0.8 * 77e-12, 0.8 * 56e-12), abs=1e-12)


def test_edge_times_keep_rise_and_fall_apart():
    time = np.linspace(-0.2e-9, 0.8e-9, 10001)
    slow_rise = pulse_train(time, [0.0], 380e-12, rise=100e-12, fall=40e-12)
    fast_rise = pulse_train(time, [0.0], 380e-12, rise=40e-12, fall=100e-12)
    assert edge_times((time, slow_rise), VDD) == pytest.approx((80e-12, 32e-12), abs=0.5e-12)
    assert edge_times((time, fast_rise), VDD) == pytest.approx((32e-12, 80e-12), abs=0.5e-12)


def test_edge_times_reject_a_shape_without_a_whole_edge():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        edge_times((time, np.full_like(time, VDD)), VDD)
    with pytest.raises(ValueError):
        edge_times((time, VDD * np.clip(time / 0.5e-9, 0, 0.8)), VDD)


def test_feedback_pulse_rejects_an_inverted_train():
    time = np.linspace(0, 16e-9, 32001)
    voltage = VDD - pulse_train(time, [2.7e-9, 2.7e-9 + PERIOD, 2.7e-9 + 2 * PERIOD], 380e-12)
    with pytest.raises(ValueError):
        feedback_pulse(time, voltage, VDD, PERIOD)


def test_feedback_pulse_rejects_a_changing_or_missing_pulse():
    time = np.linspace(0, 16e-9, 32001)
    growing = np.maximum(pulse_train(time, [2.7e-9], 340e-12), pulse_train(time, [2.7e-9 + PERIOD], 380e-12))
    with pytest.raises(ValueError):
        feedback_pulse(time, growing, VDD, PERIOD)
    with pytest.raises(ValueError):
        feedback_pulse(time, pulse_train(time, [2.7e-9], 380e-12), VDD, PERIOD)
    with pytest.raises(ValueError):
        feedback_pulse(time, pulse_train(time, [2.7e-9, 2.7e-9 + 0.9 * PERIOD], 380e-12), VDD, PERIOD)
    garbled = pulse_train(time, [2.7e-9, 2.7e-9 + PERIOD], 380e-12)
    garbled[5000] = np.nan
    with pytest.raises(ValueError):
        feedback_pulse(time, garbled, VDD, PERIOD)


def divider_train(time, second):
    """A start-up pulse 340 ps wide at 0.6 ns, then 346 ps pulses a reference period apart from `second`."""
    steady = [second + k * PERIOD for k in range(4)]
    return np.maximum(pulse_train(time, [0.6e-9], 340e-12), pulse_train(time, steady, 346e-12))


def test_shape_up_to_the_shape_stop_is_the_whole_run_shape():
    time = np.linspace(0, DIVIDER_STOP, 40001)
    voltage = divider_train(time, 5.17e-9)
    whole = feedback_pulse(time, voltage, VDD, PERIOD)
    short = feedback_pulse(time[time <= SHAPE_STOP], voltage[time <= SHAPE_STOP], VDD, PERIOD)
    grid = np.linspace(-0.2e-9, 0.6e-9, 801)
    assert np.interp(grid, *short) == pytest.approx(np.interp(grid, *whole), abs=1e-6)
    assert pulse_width(short, VDD) == pytest.approx(346e-12, abs=0.5e-12)


def test_shape_stop_before_the_third_pulse_fails():
    time = np.linspace(0, SHAPE_STOP, 28001)
    with pytest.raises(ValueError):
        feedback_pulse(time, divider_train(time, 6.2e-9), VDD, PERIOD)


def test_divider_deck_stops_where_asked():
    corner = spice.Corner({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                           "SIGNOFF_DIR": "run", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    assert f".tran 1p {DIVIDER_STOP:.4e} " in divider_deck(corner)
    assert f".tran 1p {SHAPE_STOP:.4e} " in divider_deck(corner, SHAPE_STOP)


def test_pulse_width_needs_one_falling_edge():
    with pytest.raises(ValueError):
        pulse_width((np.array([0.0, 1e-10]), np.array([VDD, VDD])), VDD)


def test_table_starts_at_mid_tune_and_runs_back_and_forth():
    points = table_points([-50e-12, 0.0, 50e-12], [0.5, 0.9, 1.3])
    assert [vctrl for vctrl, _ in points] == [0.9] * 3 + [0.5] * 3 + [1.3] * 3
    assert [delay for _, delay in points[0:3]] == [-50e-12, 0.0, 50e-12]
    assert [delay for _, delay in points[3:6]] == [50e-12, 0.0, -50e-12]
    assert [delay for _, delay in points[6:9]] == [-50e-12, 0.0, 50e-12]


def test_schedule_gives_a_new_vctrl_longer():
    points = [(0.9, 0.0), (0.9, 50e-12), (0.5, 50e-12), (0.5, 0.0)]
    delays, levels, spans = schedule(points, settle=5, each=2, change=4)
    assert spans == [(0, 5), (5, 2), (7, 4), (11, 2)]
    assert delays == [0.0] * 5 + [50e-12] * 6 + [0.0] * 2
    assert levels == [0.9] * 7 + [0.5] * 6


def periodic_record(lags):
    time = np.linspace(0, START + (len(lags) + 0.5) * PERIOD, 200001)
    rises = [START + 30e-12 + cycle * PERIOD for cycle in range(len(lags) + 1)]
    ref = pulse_train(time, rises, PERIOD / 2, 50e-12, 50e-12)
    fb = pulse_train(time, [rise + lag for rise, lag in zip(rises, lags + [lags[-1]])], 380e-12)
    return {"time": time, "v(ref)": ref, "v(fb)": fb}


def test_realised_delays_read_the_last_cycle_of_each_point():
    lags = [0.0, 0.0, 0.0, -40e-12, -40e-12, 25e-12, 25e-12]
    lags_found = realised_delays(periodic_record(lags), [(0, 3), (3, 2), (5, 2)], VDD / 2)
    assert lags_found == pytest.approx([0.0, -40e-12, 25e-12], abs=0.05e-12)


def test_realised_delays_fail_without_a_feedback_edge():
    data = periodic_record([0.0, 0.0, 0.0])
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        realised_delays(data, [(0, 3)], VDD / 2)


def pwl_points(line):
    text = line[line.index("pwl(") + 4:line.index(")")].split()
    return np.array(text[0::2], dtype=float), np.array(text[1::2], dtype=float)


def test_feedback_source_places_each_pulse_at_its_lag():
    time = np.linspace(-0.2e-9, 0.6e-9, 801)
    shape = simplify(time, pulse_train(time, [0.0], 350e-12), 5e-3)
    lags = [0.0, -40e-12, 25e-12]
    pwl_time, pwl_value = pwl_points(feedback_source(shape, lags))
    rising = crossings(pwl_time, pwl_value, VDD / 2)
    expected = [START + cycle * PERIOD + REFERENCE_LAG + lag for cycle, lag in enumerate(lags)]
    assert rising == pytest.approx(expected, abs=0.01e-12)


def test_vctrl_source_steps_between_cycles():
    assert vctrl_source([0.9, 0.9]).split() == ["vout", "out", "0", "0.9"]
    pwl_time, pwl_value = pwl_points(vctrl_source([0.9, 0.9, 0.5, 0.5]))
    assert pwl_value[-1] == pytest.approx(0.5)
    assert np.interp(START + 1.4 * PERIOD, pwl_time, pwl_value) == pytest.approx(0.9)
    assert np.interp(START + 1.6 * PERIOD, pwl_time, pwl_value) == pytest.approx(0.5)


def test_periodic_record_with_time_running_back_fails():
    data = spice.read_wrdata(CASES / "pump_periodic_garbled.dat", ["time", "v(ref)", "v(fb)", "i(vout)"])
    with pytest.raises(ValueError):
        cycle_charges(data["time"], data["i(vout)"], 1, 1)


def test_settling_residual_of_a_geometric_decay():
    cycles = np.arange(20)
    rising = 0.5e-15 - 1e-15 * 0.8 ** cycles
    assert settling_residual(rising) == pytest.approx(0.5e-15 - rising[-1], rel=1e-9)
    assert settling_residual(-rising) == pytest.approx(rising[-1] - 0.5e-15, rel=1e-9)


def test_settling_residual_without_decay_is_the_last_change():
    ramp = 1e-17 * np.arange(12)
    assert settling_residual(ramp) == pytest.approx(4e-17, rel=1e-9)
    assert settling_residual(np.full(12, 1e-15)) == 0


def test_settling_residual_rejects_a_short_or_garbled_record():
    with pytest.raises(ValueError):
        settling_residual(np.zeros(8))
    with pytest.raises(ValueError):
        settling_residual([0.0] * 8 + [np.nan])


def test_best_trim_picks_the_nearest_code_in_either_order():
    ratios = {3: 1.2392, 4: 1.2710, 5: 1.3028}
    code, error = best_trim(ratios, 1.2541)
    assert code == 3
    assert error == pytest.approx((1.2392 - 1.2541) / (0.025 * 1.2392), rel=1e-9)
    assert best_trim(dict(reversed(list(ratios.items()))), 1.2541)[0] == 3
    assert best_trim(ratios, 1.2660)[0] == 4
    assert best_trim(ratios, 1.2980)[0] == 5


def test_best_trim_keeps_the_sign_of_the_error():
    assert best_trim({0: 1.10, 1: 1.20}, 1.22)[1] < 0
    assert best_trim({0: 1.25, 1: 1.35}, 1.22)[1] > 0


def test_best_trim_rejects_missing_or_garbled_ratios():
    with pytest.raises(ValueError):
        best_trim({}, 1.25)
    with pytest.raises(ValueError):
        best_trim({4: float("nan"), 5: 1.30}, 1.25)
    with pytest.raises(ValueError):
        best_trim({4: -1.0}, 1.25)


def test_wider_delays_below_when_every_charge_is_positive():
    wider = wider_delays([-30e-12, 0.0, 30e-12], [2e-15, 3e-15, 4e-15], step=50e-12, points=3)
    assert wider == pytest.approx([-180e-12, -130e-12, -80e-12], abs=1e-18)


def test_wider_delays_above_when_every_charge_is_negative():
    wider = wider_delays([0.0, 30e-12, -30e-12], [-3e-15, -2e-15, -4e-15], step=50e-12, points=2)
    assert wider == pytest.approx([80e-12, 130e-12], abs=1e-18)


def test_wider_delays_none_when_the_charge_changes_sign():
    assert wider_delays([-30e-12, 0.0, 30e-12], [-1e-15, 1e-15, 3e-15]) == []


def test_wider_delays_with_the_found_points_give_the_crossing():
    delays = np.array([-30e-12, 0.0, 30e-12])
    line = lambda lag: 0.05 * (lag + 100e-12) / 1e-12 * 1e-15
    wider = np.array(wider_delays(delays, line(delays), step=50e-12, points=3))
    both = np.concatenate([wider, delays])
    assert zero_crossing(both, line(both)) == pytest.approx(-100e-12, abs=1e-16)


def test_wider_delays_rejects_garbled_input():
    with pytest.raises(ValueError):
        wider_delays([0.0, np.nan], [1e-15, 2e-15])
    with pytest.raises(ValueError):
        wider_delays([0.0, 30e-12], [1e-15])


def test_finer_delays_fill_a_wide_bracket():
    delays = [-30e-12, 0.0, 15e-12, 30e-12]
    assert finer_delays(delays, [-1e-15, 2e-15, 4e-15, 6e-15]) == pytest.approx([-15e-12], abs=1e-18)
    assert finer_delays([0.0, 60e-12], [-1e-15, 1e-15], step=15e-12) == pytest.approx([15e-12, 30e-12, 45e-12],
                                                                                       abs=1e-18)
    assert finer_delays([0.0, 50e-12], [1e-15, -1e-15], step=20e-12) == pytest.approx([50e-12 / 3, 100e-12 / 3],
                                                                                      abs=1e-18)


def test_finer_delays_none_when_the_bracket_is_a_step_or_missing():
    delays = [-30e-12, 0.0, 15e-12, 30e-12]
    assert finer_delays(delays, [-3e-15, -1e-15, 1e-15, 3e-15]) == []
    assert finer_delays(delays, [1e-15, 2e-15, 3e-15, 4e-15]) == []
    assert finer_delays(delays, [-1e-15, -2e-15, -3e-15, -4e-15]) == []


def test_finer_delays_with_the_lock_delays_keep_the_step_at_the_crossing():
    # no fill inside the lock delays, and a fill of the first wider lag's segment
    def line(lag, balance):
        return 0.1 * (lag - balance) / 1e-12 * 1e-15

    assert finer_delays(LOCK_DELAYS, line(np.array(LOCK_DELAYS), LOCK_DELAYS[3] + 4e-12)) == []
    delays = np.array(LOCK_DELAYS + (LOCK_DELAYS[-1] + WIDER_STEP,))
    balance = delays[-2] + 0.6 * (delays[-1] - delays[-2])
    both = np.sort(np.concatenate([delays, finer_delays(delays, line(delays, balance))]))
    assert np.max(np.diff(both)[(both[:-1] < balance) & (both[1:] > balance)]) <= LOCK_STEP + 1e-18
    assert zero_crossing(both, line(both, balance)) == pytest.approx(balance, abs=1e-16)


def test_finer_delays_rejects_garbled_input():
    with pytest.raises(ValueError):
        finer_delays([0.0, np.nan], [-1e-15, 2e-15])
    with pytest.raises(ValueError):
        finer_delays([30e-12, 0.0], [-1e-15, 2e-15])
    with pytest.raises(ValueError):
        finer_delays([0.0, 30e-12], [-1e-15, 2e-15], step=0.0)


class FakeCorner:
    name, vdd = "tt", 1.8

    def preamble(self, *parents):
        return "* models\n"


def test_static_deck_sets_each_point_on_its_own_side():
    deck = static_deck(FakeCorner(), sweeps=False, points=(0.5, 1.3))
    lines = deck.splitlines()
    down = lines.index("let idn_at_500 = -i(vout)")
    up = lines.index("let iup_at_1300 = i(vout)")
    assert lines[down - 2] == "alter vout dc=0.5" and lines[up - 2] == "alter vout dc=1.3"
    assert down < lines.index("alter vup dc=1.8", down) < up
    assert lines.index("alter vout dc=0.9", up) > up
    assert "dc vout" not in deck and "idn_at" not in static_deck(FakeCorner(), sweeps=True)


def test_static_deck_ramps_vout_for_the_sweeps_only():
    lines = static_deck(FakeCorner(), sweeps=True).splitlines()
    assert "vout out 0 0.9 pwl(0 0.30 1.000e-03 1.50)" in lines
    assert "vout out 0 0.9" in static_deck(FakeCorner(), sweeps=False).splitlines()
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 2 and lines[runs[0]] == lines[runs[1]] == "tran 4.167e-06 1.000e-03 0 4.167e-06"
    down, up = lines.index("wrdata sweep_dn.dat vsweep idn"), lines.index("wrdata sweep_up.dat vsweep iup")
    assert runs[0] < down < lines.index("alter vup dc=1.8", down) < runs[1] < up
    assert lines.index("let idn = -i(vout)") < down and lines.index("let iup = i(vout)", runs[1]) < up
    assert lines.index("let idn_code7 = -i(vout)") < runs[0]


def test_sweep_ramp_keeps_the_charging_current_small():
    # 0.34 pF at vout in the tt run, so 1 pF bounds the current the ramp itself draws
    charging = 1e-12 * 1.2 / SWEEP_RAMP
    assert charging < 1e-4 * 100e-6
    assert 1.2 / SWEEP_STEPS <= 0.01


def test_millivolts_of_a_point():
    assert millivolts(0.5) == 500 and millivolts(1.3) == 1300
    with pytest.raises(ValueError):
        millivolts(0.5004)
    with pytest.raises(ValueError):
        millivolts(-0.1)


def test_periodic_needs_three_cycles_a_point():
    with pytest.raises(ValueError):
        periodic(FakeCorner(), Path("unused"), None, [(0.9, 0.0)], (4,), each=2)
