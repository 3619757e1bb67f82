import math
from pathlib import Path

import numpy as np
import pytest

from jelra import noise, spice
from jelra.loop_equations import Loop

CASES = Path(__file__).parent / "cases"
LOOP = Loop(icp=100e-6, kvco=125e6, n=30, r1=19e3, c1=30e-12, c2=1.8e-12)
CARRIER = 4.8e9


# integration

def test_flat_phase_noise_gives_its_jitter():
    frequency = noise.band_frequencies()
    level = 1e-12
    expected = math.sqrt(2 * level * (40e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.integrated_jitter(frequency, np.full(frequency.size, level), CARRIER) == pytest.approx(expected,
                                                                                                         rel=1e-9)


def test_twice_the_phase_noise_gives_root_two_the_jitter():
    frequency = noise.band_frequencies()
    ssb = 1e-10 * (1e5 / frequency) ** 2
    once = noise.integrated_jitter(frequency, ssb, CARRIER)
    twice = noise.integrated_jitter(frequency, 2 * ssb, CARRIER)
    assert twice / once == pytest.approx(math.sqrt(2), rel=1e-9)


def test_a_falling_spectrum_integrates_on_the_log_grid():
    frequency = noise.band_frequencies(points=2001)
    ssb = 1e-8 * (1e4 / frequency) ** 2
    exact = 1e-8 * 1e8 * (1 / 1e4 - 1 / 40e6)
    expected = math.sqrt(2 * exact) / (2 * math.pi * CARRIER)
    assert noise.integrated_jitter(frequency, ssb, CARRIER) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("frequency, ssb", [
    ([1e4, 1e5, 1e6], [1e-12, float("nan"), 1e-12]),
    ([1e4, 1e5, 1e6], [1e-12, -1e-12, 1e-12]),
    ([1e4, 1e5], [1e-12, 1e-12, 1e-12]),
    ([1e6, 1e5, 1e4], [1e-12, 1e-12, 1e-12]),
    ("garbled", [1e-12]),
])
def test_garbled_phase_noise_fails(frequency, ssb):
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(frequency, ssb, CARRIER)


# loop transfers

def test_reference_gain_is_n_in_band_and_falls_outside():
    low, high = noise.reference_transfer(LOOP, np.array([1e3, 1e9]))
    assert low == pytest.approx(30 ** 2, rel=1e-3)
    assert high < 1e-4


def test_oscillator_noise_is_high_passed():
    low, high = noise.oscillator_transfer(LOOP, np.array([1e3, 1e9]))
    assert low < 1e-6
    assert high == pytest.approx(1, rel=1e-3)

    # far below the zero 1/(1+G) ~ s^2 / K, so ten times the frequency gives 10^4 in power
    ratio = noise.oscillator_transfer(LOOP, np.array([2e3]))[0] / noise.oscillator_transfer(LOOP, np.array([2e2]))[0]
    assert ratio == pytest.approx(1e4, rel=0.02)


def test_resistor_transfer_limits():
    # far above the loop the resistor drives the oscillator through the C1, C2 divider and the pole
    frequency = 5e9
    divider = LOOP.c1 / (LOOP.c1 + LOOP.c2)
    pole = 1 + (2 * math.pi * frequency * LOOP.tau_pole) ** 2
    expected = divider ** 2 * (LOOP.kvco / frequency) ** 2 / pole
    assert noise.resistor_transfer(LOOP, np.array([frequency]))[0] == pytest.approx(expected, rel=1e-3)

    # far below it the loop holds the oscillator, so the resistor's noise falls as f^2
    low = noise.resistor_transfer(LOOP, np.array([1e2, 1e3]))
    assert low[1] / low[0] == pytest.approx(100, rel=0.02)


def test_switched_noise_limits():
    duty = 0.05
    white = noise.switched_noise(duty, np.array([1e-22]), np.full(40, 1e-22))
    assert white[0] == pytest.approx(duty * 1e-22, rel=1e-6)
    slow = noise.switched_noise(duty, np.array([1e-20]), np.full(40, 1e-30))
    assert slow[0] == pytest.approx(duty ** 2 * 1e-20, rel=1e-3)


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.1, float("nan")])
def test_a_duty_outside_the_cycle_fails(duty):
    with pytest.raises(noise.NoiseError):
        noise.window_weights(duty)


def test_steering_capacitance_of_a_known_load():
    omega = 2 * math.pi * noise.STEERING_PROBE
    # a source driving a capacitor reads a negative imaginary current; steering adds 40 fF to the 13 fF of out
    off, on = -omega * 13e-15, -omega * 53e-15
    assert noise.steering_capacitance(on, off) == pytest.approx(40e-15, rel=1e-9)


@pytest.mark.parametrize("on, off", [(-1e-8, -2e-8), (float("nan"), -1e-8), (-2e-8, float("inf"))])
def test_swapped_or_garbled_steering_probes_fail(on, off):
    with pytest.raises(noise.NoiseError):
        noise.steering_capacitance(on, off)


def test_sampled_charge_noise_scales_with_capacitance_and_rate():
    density = np.array([1e-14, 4e-14])
    current = noise.sampled_charge_noise(40e-15, density)
    assert current == pytest.approx((40e-15 * noise.FREF) ** 2 * density, rel=1e-12)
    assert noise.sampled_charge_noise(80e-15, density) == pytest.approx(4 * current, rel=1e-12)
    assert noise.sampled_charge_noise(40e-15, density, 2 * noise.FREF) == pytest.approx(4 * current, rel=1e-12)


@pytest.mark.parametrize("capacitance, density", [(0.0, [1e-14]), (40e-15, [-1e-14]), (40e-15, [float("nan")])])
def test_garbled_dump_noise_inputs_fail(capacitance, density):
    with pytest.raises(noise.NoiseError):
        noise.sampled_charge_noise(capacitance, density)


def test_edge_phase_noise_integrates_back_to_the_edge_error():
    sigma = 200e-15
    density = noise.edge_phase_noise(sigma)
    assert math.sqrt(density * noise.FREF / 2) / (2 * math.pi * noise.FREF) == pytest.approx(sigma, rel=1e-9)


# impulse sensitivity

def synthetic_record(sensitivity, period=208e-12, count=20, spacing=4, ratio=0.55, charge=10e-15):
    """Edges of an oscillator kicked count times and the shift against an unkicked one, each kick leaving
    the phase sensitivity(phase) * charge after a decaying transient."""
    kicks = noise.kick_times(3e-9, period, count, spacing)
    edges = np.arange(1, int((kicks[-1] + 8 * period) / period)) * period + 0.3 * period
    phases = np.mod(2 * np.pi * (kicks - edges[np.searchsorted(edges, kicks) - 1]) / period, 2 * np.pi)
    steps = -sensitivity(phases) * charge * period / (2 * np.pi)
    shift = np.zeros(edges.size)
    for kick, step in zip(kicks, steps):
        later = edges > kick
        shift[later] += step * (1 + 0.8 * ratio ** np.arange(np.count_nonzero(later)))
    return edges, shift, kicks, phases, period


def test_phase_steps_recover_sensitivity_sign_and_scale():
    def sensitivity(phase):
        return 0.6e12 * np.cos(phase - 0.7) + 0.05e12

    edges, shift, kicks, phases, period = synthetic_record(sensitivity)
    found = noise.phase_steps(edges, shift, kicks, period) / 10e-15
    assert found == pytest.approx(sensitivity(phases), abs=0.004e12)
    assert noise.kick_phases(edges, kicks, period) == pytest.approx(phases, abs=1e-9)

    coefficients = noise.fourier_fit(phases, found)
    assert coefficients[0] == pytest.approx(0.05e12, abs=0.003e12)
    assert noise.fourier_value(coefficients, np.array([0.7]))[0] == pytest.approx(0.65e12, rel=0.01)


def test_the_budget_kick_count_recovers_four_harmonics():
    # second and fourth harmonics of unequal size, so a fit of fewer harmonics or a swapped sine and cosine shows
    def sensitivity(phase):
        return 1e12 * (-0.12 + 0.36 * np.cos(phase) - 0.26 * np.sin(phase) + 0.07 * np.cos(2 * phase)
                       + 0.03 * np.sin(4 * phase))

    edges, shift, kicks, phases, period = synthetic_record(sensitivity, count=noise.KICKS)
    assert kicks.size == noise.KICKS >= 2 * noise.HARMONICS + 1
    found = noise.phase_steps(edges, shift, kicks, period) / 10e-15
    coefficients = noise.fourier_fit(phases, found)
    assert coefficients * 1e-12 == pytest.approx([-0.12, 0.36, -0.26, 0.07, 0, 0, 0, 0, 0.03], abs=0.005)
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    assert noise.fourier_value(coefficients, grid) == pytest.approx(sensitivity(grid), abs=0.01e12)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(phases[:2 * noise.HARMONICS], found[:2 * noise.HARMONICS])


def test_a_late_edge_reads_as_a_phase_lag():
    edges, shift, kicks, phases, period = synthetic_record(lambda phase: np.full_like(phase, 1e12))
    assert np.all(noise.phase_steps(edges, shift, kicks, period) > 0)
    assert np.all(noise.phase_steps(edges, -shift, kicks, period) < 0)


def test_garbled_phase_record_fails():
    edges, shift, kicks, _, period = synthetic_record(lambda phase: np.cos(phase) * 1e12)
    broken = shift.copy()
    broken[40] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(edges, broken, kicks, period)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(edges, shift[:-1], kicks, period)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(edges[::-1], shift, kicks, period)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(edges, shift, kicks + 1e-6, period)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(np.arange(5.0), np.arange(5.0))


# cyclostationary oscillator noise

def flat_spectra(count, columns, white, excess=0.0):
    spectra = np.zeros((3, count, columns))
    spectra[0] = spectra[1] = white
    spectra[0, :, :-1] += excess
    spectra[1, :, :-1] += excess
    return spectra


def test_white_noise_adds_the_mean_square_sensitivity():
    phases = 2 * np.pi * np.arange(12) / 12
    coefficients = np.array([0.0, 1e12, 0.0])
    rate, white = noise.oscillator_noise(coefficients, phases, flat_spectra(12, 3, 1e-22), 2)
    # cos^2 averages to 1/2 on each node, and the nodes are uncorrelated
    assert white == pytest.approx(1e-22 * 1e24, rel=1e-9)
    assert rate[-1] == pytest.approx(white, rel=1e-9)


def test_slow_noise_cancels_on_a_symmetric_sensitivity():
    phases = 2 * np.pi * np.arange(12) / 12
    symmetric = np.array([0.0, 1e12, 0.0])
    offset = np.array([0.2e12, 1e12, 0.0])
    rate, white = noise.oscillator_noise(symmetric, phases, flat_spectra(12, 3, 1e-22, 1e-20), 2)
    assert rate[0] == pytest.approx(white, rel=1e-6)
    rate, white = noise.oscillator_noise(offset, phases, flat_spectra(12, 3, 1e-22, 1e-20), 2)
    assert rate[0] - white == pytest.approx(2 * (0.2e12) ** 2 * 1e-20, rel=1e-6)


# simulator output

def test_noise_spectrum_is_read():
    frequency, density = noise.read_spectrum(CASES / "noise_spectrum.txt")
    assert frequency[0] == pytest.approx(1e3)
    assert density[0] == pytest.approx(4e-22, rel=1e-6)
    assert noise._loglog(np.array([3.16227766e3]), frequency, density)[0] == pytest.approx(2e-22, rel=1e-3)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_missing.txt"])
def test_garbled_or_missing_spectrum_fails(name):
    with pytest.raises((spice.SimulationError, ValueError)):
        noise.read_spectrum(CASES / name)


def test_a_spectrum_that_stops_short_fails():
    frequency, density = noise.read_spectrum(CASES / "noise_spectrum.txt")
    with pytest.raises(noise.NoiseError):
        noise._loglog(np.array([1e9]), frequency, density)
    with pytest.raises(noise.NoiseError):
        noise._loglog(np.array([1e4]), frequency, np.zeros_like(density))


def test_budget_needs_a_loop():
    with pytest.raises(noise.NoiseError):
        noise.budget(None, "/nonexistent", {"icp": 100e-6})


def test_coherent_bound_lies_above_the_estimate():
    phases = 2 * np.pi * np.arange(12) / 12
    coefficients = np.array([0.2e12, 1e12, 0.0])
    spectra = flat_spectra(12, 3, 1e-22, 1e-20)
    rate, white = noise.oscillator_noise(coefficients, phases, spectra, 2)
    bound, _ = noise.oscillator_noise(coefficients, phases, spectra, 2, coherent=True)
    assert bound[0] - white == pytest.approx(2 * (rate[0] - white), rel=1e-6)


def test_table_and_plot_are_written(tmp_path):
    frequency = noise.band_frequencies(points=11)
    ssb = {name: np.full(frequency.size, 1e-12 * (index + 1)) for index, name in enumerate(noise.SOURCES)}
    total = sum(ssb.values())
    noise.write_table(tmp_path / "phase_noise.csv", frequency, ssb, total)
    noise.plot(tmp_path / "phase_noise.png", frequency, ssb, total, "test")
    rows = (tmp_path / "phase_noise.csv").read_text().splitlines()
    assert rows[0].split(",")[-1] == "total_dbc_hz"
    assert float(rows[1].split(",")[-1]) == pytest.approx(10 * math.log10(1e-12 * sum(range(1, len(noise.SOURCES) + 1))),
                                                            abs=0.01)
    assert (tmp_path / "phase_noise.png").stat().st_size > 1000


def test_device_shares_add_device_totals_only():
    shares = noise.device_shares((CASES / "noise_summary.log").read_text(), ("xbias.", "xvco.", "xcoil."))
    assert shares["xbias."] == pytest.approx(10 / 12, rel=1e-9)
    assert shares["xvco."] == pytest.approx(1 / 12, rel=1e-9)
    assert shares["xcoil."] == pytest.approx(1 / 12, rel=1e-9)


def test_a_summary_without_devices_fails():
    with pytest.raises(noise.NoiseError):
        noise.device_shares((CASES / "noise_summary_garbled.log").read_text(), ("xbias.",))


@pytest.mark.parametrize("lock", [(16, 0.9), (9, 1.6), (-1, 0.9)])
def test_a_lock_point_outside_the_bank_fails(lock, tmp_path):
    corner = spice.Corner({"SIGNOFF_HEADER": "/nonexistent/header", "SIGNOFF_NETLIST": "/nonexistent/cells",
                           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    with pytest.raises(noise.NoiseError):
        noise.budget(corner, tmp_path, LOOP, lock=lock)


# detector timing and edges

def test_stage_jitter_of_a_known_node():
    frequency = np.geomspace(1e6, 1e11, 51)
    current = 4e5
    density = current / (2 * np.pi * frequency) ** 2
    slew, swing = 40e9, 1.8
    expected = math.sqrt(current * swing / slew / 2) / slew
    assert noise.stage_jitter(frequency, density, slew, swing) == pytest.approx(expected, rel=1e-9)
    assert noise.stage_jitter(frequency, 4 * density, slew, swing) == pytest.approx(2 * expected, rel=1e-9)


def test_stage_jitter_needs_the_high_band():
    frequency = np.geomspace(1e6, 1e9, 31)
    with pytest.raises(noise.NoiseError):
        noise.stage_jitter(frequency, np.full(31, 1e-14), 40e9, 1.8)


def pulses(first_rise, first_fall, second_rise, second_fall):
    time = np.arange(0, 2e-9, 1e-12)

    def pulse(rise, fall):
        return np.clip((time - rise) / 20e-12, 0, 1) * np.clip((fall - time) / 20e-12, 0, 1) * 1.8

    return time, pulse(first_rise, first_fall), pulse(second_rise, second_fall)


@pytest.mark.parametrize("order", [0, 1])
def test_overlap_of_up_and_down_in_either_order(order):
    time, early, late = pulses(0.50e-9, 0.85e-9, 0.53e-9, 0.84e-9)
    up, down = (early, late) if order == 0 else (late, early)
    # the crossings of 0.9 V lie 10 ps into each rising ramp and 10 ps before each fall ends
    assert noise.pulse_overlap(time, up, down, 0.9, 0.2e-9) == pytest.approx(0.84e-9 - 0.01e-9 - 0.54e-9, abs=0.2e-12)


def test_pulses_that_do_not_overlap_fail():
    time, early, late = pulses(0.30e-9, 0.50e-9, 0.80e-9, 1.00e-9)
    with pytest.raises(noise.NoiseError):
        noise.pulse_overlap(time, early, late, 0.9, 0.2e-9)


def test_falling_slew_of_a_ramp():
    time = np.arange(0, 1e-9, 2e-12)
    signal = np.clip(1.8 - (time - 0.4e-9) * 45e9, 0, 1.8)
    assert noise.falling_slew(time, signal, 0.9, 0.1e-9) == pytest.approx(45e9, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.falling_slew(time, 1.8 - signal, 0.9, 0.1e-9)


def test_kicked_runs_with_different_edge_counts_fail():
    edges, shift, kicks, _, period = synthetic_record(lambda phase: np.cos(phase) * 1e12)
    with pytest.raises(noise.NoiseError):
        noise.sensitivity(edges, edges[:-5], kicks)
