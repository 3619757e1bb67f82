import numpy as np
import pytest

from jelra.benches.vco import band_figures
from jelra.characterise.oscillator import (curve, fixed_plan, frequency_trace, lag_offsets, lock_gain, lock_point,
                                           remove_lag, rising_crossings, slope, tune_capacitance)

STEP = 4e-12


def sine(frequency, stop=4e-9, phase=0.0):
    time = np.arange(0, stop, STEP)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def linear_table(gains, steps, top=5.25e9, low=0.35, high=1.45, mid=0.9):
    """Straight tuning lines, one a code, each with its own gain and its own step below the code above."""
    control = np.linspace(low, high, 111)
    table, centre = {}, top
    for code, gain in enumerate(gains):
        if code:
            centre -= steps[code - 1]
        table[code] = (control, centre + gain * (control - mid))
    return table


def test_crossings_of_a_sine():
    time, signal = sine(5e9, phase=0.3)
    edges = rising_crossings(time, signal)
    expected = (np.arange(1, 21) - 0.3 / (2 * np.pi)) / 5e9
    assert edges == pytest.approx(expected[:edges.size], abs=0.05e-12)
    assert edges.size == 20


def test_falling_signal_moves_edges_half_a_period():
    time, signal = sine(5e9)
    rising = rising_crossings(time, signal)
    inverted = rising_crossings(time, -signal)
    assert inverted[0] == pytest.approx(rising[0] - 100e-12, abs=0.05e-12)


def test_frequency_trace_of_a_steady_tone():
    time, signal = sine(4.88e9)
    control = 0.35 + 1e8 * time
    middle, frequency = frequency_trace(time, signal, control, cycles=3)
    assert frequency == pytest.approx(np.full(frequency.size, 4.88e9), rel=1e-5)
    assert np.all(np.diff(middle) > 0)
    first_edge = 1 / 4.88e9
    assert middle[0] == pytest.approx(0.35 + 1e8 * (first_edge + 1.5 / 4.88e9), abs=1e-4)


def test_frequency_trace_follows_a_chirp():
    time = np.arange(0, 20e-9, STEP)
    rate = 5e16
    signal = np.sin(2 * np.pi * (4.5e9 * time + 0.5 * rate * time ** 2))
    middle, frequency = frequency_trace(time, signal, time, cycles=3)
    assert frequency == pytest.approx(4.5e9 + rate * middle, rel=2e-4)


def test_slope_of_a_line_in_both_signs():
    control = np.linspace(0.35, 1.45, 56)
    assert slope(control, 4.9e9 + 125e6 * control) == pytest.approx(np.full(56, 125e6))
    assert slope(control, 4.9e9 - 125e6 * control) == pytest.approx(np.full(56, -125e6))


def test_curve_clips_to_the_window():
    control = np.linspace(0.32, 1.48, 30)
    low, high = curve(control[::-1], (5e9 + 1e8 * control)[::-1])
    assert low[0] == pytest.approx(0.35) and low[-1] == pytest.approx(1.45)
    assert high[0] == pytest.approx(5.035e9) and high[-1] == pytest.approx(5.145e9)
    assert np.all(np.diff(low) > 0)


def test_band_figures_of_straight_lines():
    table = linear_table([120e6] * 16, [50e6] * 15)
    figures = band_figures(table)
    assert figures["step_mhz"] == pytest.approx(50)
    assert figures["reach_min_mhz"] == pytest.approx(66)
    assert figures["overlap_min_pct"] == pytest.approx(100 * (132 - 50) / 50)
    assert figures["kvco_min"] == pytest.approx(120)
    assert figures["kvco_max"] == pytest.approx(120)
    assert figures["f_high_ghz"] == pytest.approx(5.316)
    assert figures["f_low_ghz"] == pytest.approx(5.25 - 0.75 - 0.066)
    assert figures["kvco_lock_min"] == pytest.approx(120)


@pytest.mark.parametrize("gains", [[150e6, 110e6, 130e6], [110e6, 150e6, 130e6]])
def test_band_figures_pick_the_worst_gain_in_either_order(gains):
    figures = band_figures(linear_table(gains, [50e6, 50e6]))
    assert figures["kvco_min"] == pytest.approx(110)
    assert figures["kvco_max"] == pytest.approx(150)
    assert figures["reach_min_mhz"] == pytest.approx(110 * 0.55)


@pytest.mark.parametrize("steps", [[40e6, 90e6], [90e6, 40e6]])
def test_band_figures_pick_the_smallest_overlap_in_either_order(steps):
    figures = band_figures(linear_table([100e6] * 3, steps))
    assert figures["step_mhz"] == pytest.approx(65)
    assert figures["overlap_min_pct"] == pytest.approx(100 * (110 - 90) / 65)


def test_a_gap_between_bands_gives_a_negative_overlap():
    figures = band_figures(linear_table([50e6] * 2, [80e6]))
    assert figures["overlap_min_pct"] == pytest.approx(100 * (55 - 80) / 80)


def test_lock_point_prefers_mid_tune():
    table = linear_table([100e6] * 3, [50e6, 50e6], top=4.9e9)
    assert lock_point(table, 4.88e9) == (0, pytest.approx(0.7))
    assert lock_point(table, 4.86e9) == (1, pytest.approx(1.0))
    reversed_table = {code: table[code] for code in (2, 1, 0)}
    assert lock_point(reversed_table, 4.86e9) == (1, pytest.approx(1.0))


@pytest.mark.parametrize("gains", [[150e6, 100e6, 120e6], [100e6, 150e6, 120e6]])
def test_lock_gain_is_the_slope_of_the_chosen_code(gains):
    table = linear_table(gains, [50e6, 50e6], top=4.9e9)
    code, voltage, gain = lock_gain(table, 4.86e9)
    assert code == 1
    assert voltage == pytest.approx(0.9 + 0.01e9 / gains[1])
    assert gain == pytest.approx(gains[1])


def test_lock_gain_of_a_bent_curve_is_taken_at_the_lock_point():
    control = np.linspace(0.35, 1.45, 111)
    table = {0: (control, 4.8e9 + 100e6 * (control - 0.9) + 50e6 * (control - 0.9) ** 2)}
    code, voltage, gain = lock_gain(table, 4.8e9 + 100e6 * 0.3 + 50e6 * 0.09)
    assert voltage == pytest.approx(1.2, abs=1e-3)
    assert gain == pytest.approx(100e6 + 100e6 * 0.3, rel=1e-2)


def test_lock_gain_of_an_unreachable_frequency_is_refused():
    with pytest.raises(ValueError):
        lock_gain(linear_table([100e6] * 2, [50e6]), 4.0e9)


def ramp_columns(ripple=0.0, capacitance=0.4e-12, stop=20e-9):
    time = np.arange(0, stop, 2e-12)
    rate = 0.06e9
    tank = np.sin(2 * np.pi * 5e9 * time + 0.4)
    current = rate * capacitance + ripple * np.sin(2 * np.pi * 10e9 * time + 1.1)
    return {"time": time, "v(vtune)": 0.3 + rate * time, "itune": current, "vd": tank}


def test_tune_capacitance_from_a_steady_charge():
    assert tune_capacitance(ramp_columns()) == pytest.approx(0.4e-12, rel=1e-3)
    assert tune_capacitance(ramp_columns(capacitance=0.8e-12)) == pytest.approx(0.8e-12, rel=1e-3)


def test_tune_capacitance_ignores_the_ripple_at_twice_the_tank_frequency():
    # the ripple is 50 times the ramp current and would swamp a window of arbitrary ends
    assert tune_capacitance(ramp_columns(ripple=1.2e-3)) == pytest.approx(0.4e-12, rel=1e-2)


def test_tune_capacitance_needs_cycles_in_the_window():
    columns = ramp_columns()
    columns["vd"] = np.full(columns["time"].size, 0.3)
    with pytest.raises(ValueError):
        tune_capacitance(columns)


@pytest.mark.parametrize("time, signal", [
    (np.arange(5) * 1.0, np.array([0.0, 1.0, np.nan, 1.0, -1.0])),
    (np.arange(5) * 1.0, np.array([0.0, 1.0, -1.0])),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([-1.0, 1.0, -1.0, 1.0])),
    (np.arange(2) * 1.0, np.array([-1.0, 1.0])),
])
def test_garbled_waveforms_are_refused(time, signal):
    with pytest.raises(ValueError):
        rising_crossings(time, signal)


def test_too_few_cycles_are_refused():
    time, signal = sine(5e9, stop=0.5e-9)
    with pytest.raises(ValueError):
        frequency_trace(time, signal, time, cycles=3)


def test_a_curve_short_of_the_window_is_refused():
    control = np.linspace(0.5, 1.45, 20)
    with pytest.raises(ValueError):
        curve(control, 5e9 + 1e8 * control)


def test_a_table_with_a_missing_code_is_refused():
    table = linear_table([100e6] * 3, [50e6, 50e6])
    del table[1]
    with pytest.raises(ValueError):
        band_figures(table)


def test_an_unreachable_frequency_is_refused():
    with pytest.raises(ValueError):
        lock_point(linear_table([100e6] * 2, [50e6]), 6e9)


def test_lag_is_found_and_removed():
    control = np.linspace(0.15, 1.58, 200)
    frequency = 4.8e9 + 120e6 * (control - 0.06)
    checks = {voltage: 4.8e9 + 120e6 * voltage for voltage in (0.55, 0.9, 1.25)}
    voltages, lags = lag_offsets(control, frequency, checks)
    assert lags == pytest.approx([0.06, 0.06, 0.06], abs=1e-6)
    fixed = remove_lag(control, voltages, lags)
    assert 4.8e9 + 120e6 * fixed == pytest.approx(frequency)


def test_a_ramp_behind_its_fixed_points_gives_a_negative_lag():
    control = np.linspace(0.15, 1.58, 200)
    frequency = 4.8e9 + 120e6 * (control + 0.03)
    checks = {0.9: 4.8e9 + 120e6 * 0.9}
    assert lag_offsets(control, frequency, checks)[1] == pytest.approx([-0.03], abs=1e-6)


def test_a_fixed_point_beyond_the_ramp_is_refused():
    control = np.linspace(0.15, 1.58, 200)
    with pytest.raises(ValueError):
        lag_offsets(control, 4.8e9 + 120e6 * control, {0.9: 6e9})


def test_bank_guess_places_the_bands_and_the_search_path():
    from jelra.characterise.oscillator import fit_guess
    # 1/f^2 = a + b code with f(0) = 5.6 GHz and f(15) = 4.2 GHz
    a = 1 / 5.6e9 ** 2
    b = (1 / 4.2e9 ** 2 - a) / 15
    points = {code: 1 / np.sqrt(a + b * code) for code in (0, 8, 15)}
    guess = fit_guess(points)
    assert guess.frequency(8) == pytest.approx(points[8], rel=1e-9)
    target = float(guess.frequency(9.2))
    assert guess.band(target) == 9
    # 8 kept (above target), 12 dropped, 10 dropped, 9 kept, then 8 to 10
    assert guess.search(target) == [8, 9, 10, 12]
    assert guess.band(float(guess.frequency(5.4))) == 5
    assert fit_guess(dict(reversed(list(points.items())))).band(target) == 9


def test_bank_guess_refuses_a_rising_bank_or_one_point():
    from jelra.characterise.oscillator import fit_guess
    with pytest.raises(ValueError):
        fit_guess({0: 4.2e9, 15: 5.6e9})
    with pytest.raises(ValueError):
        fit_guess({8: 5e9})
    with pytest.raises(ValueError):
        fit_guess({0: 5.6e9, 8: 0.0})


def test_bracketed_needs_both_neighbours_inside_the_bank():
    from jelra.characterise.oscillator import bracketed
    table = {8: None, 9: None, 10: None}
    assert bracketed(table, 9)
    assert not bracketed(table, 10)
    assert bracketed({0: None, 1: None}, 0)
    assert bracketed({14: None, 15: None}, 15)


def test_fixed_plan_checks_the_middle_code_and_verifies_two_more():
    check, points = fixed_plan([3, 5, 7, 9, 11, 13])
    assert check == 9
    assert points == {9: (0.55, 0.9, 1.25), 7: (0.7,)}
    check, points = fixed_plan([3, 5, 7, 9, 11, 13, 15])
    assert check == 9 and points == {9: (0.55, 0.9, 1.25), 7: (0.7,), 11: (1.1,)}


def test_fixed_plan_without_verify_runs_the_lag_points_alone():
    assert fixed_plan([4, 5, 6, 7, 8, 9, 10, 12], verify=False) == (8, {8: (0.55, 0.9, 1.25)})
    assert fixed_plan([6], verify=True) == (6, {6: (0.55, 0.9, 1.25)})
    with pytest.raises(ValueError):
        fixed_plan([])


def test_gain_guess_goes_as_the_cube_of_the_frequency():
    from jelra.characterise.oscillator import gain_guess
    assert gain_guess(4.8e9) == pytest.approx(122e6)
    assert gain_guess(4.96e9) / gain_guess(4.8e9) == pytest.approx((4.96 / 4.8) ** 3)


def test_first_tune_moves_towards_the_target_and_stays_in_the_window():
    from jelra.characterise.oscillator import VMAX, VMID, VMIN, first_tune, fit_guess, gain_guess
    guess = fit_guess({0: 5.25e9, 15: 4.50e9})
    band = guess.band(4.80e9)
    below = guess.frequency(band) < 4.80e9
    vtune = first_tune(guess, band, 4.80e9)
    assert (vtune > VMID) == below
    assert vtune == pytest.approx(VMID + (4.80e9 - guess.frequency(band)) / gain_guess(4.80e9))
    assert first_tune(guess, band, 4.80e9, offset=10e6) == pytest.approx(vtune - 10e6 / gain_guess(4.80e9))
    assert first_tune(guess, 0, 4.80e9) == VMIN
    assert first_tune(guess, 15, 4.96e9) == VMAX


def test_at_mid_tune_carries_a_frequency_along_the_expected_gain():
    from jelra.characterise.oscillator import VMID, at_mid_tune, gain_guess

    assert at_mid_tune(4.8e9, VMID) == 4.8e9
    assert at_mid_tune(4.8e9, VMID + 0.2) == pytest.approx(4.8e9 - 0.2 * gain_guess(4.8e9))
    assert at_mid_tune(4.8e9, VMID - 0.2) == pytest.approx(4.8e9 + 0.2 * gain_guess(4.8e9))
