import math
from pathlib import Path

import numpy as np
import pytest

from jelra import spice
from jelra.benches.drive import (clock_edges, drive_figures, duty_cycle, frozen_states, injection,
                                 integrated_noise, jitter_estimate, peak_to_peak, slew_rates, time_average,
                                 transition_times, worst)

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-12


def sine(cycles=10, amplitude=0.5, offset=0.0, samples=200, period=PERIOD, phase=0.3):
    time = np.linspace(0, cycles * period, cycles * samples + 1)
    return time, offset + amplitude * np.sin(2 * np.pi * time / period + phase)


def trapezoid(cycles=10, low=-0.4, high=0.6, high_fraction=0.5, edge=40e-12, samples=400, period=PERIOD):
    """Linear edges of `edge` seconds from low to high, centred on the crossings of the middle level; the clock
    spends `high_fraction` of the period above the middle."""
    time = np.linspace(0, cycles * period, cycles * samples + 1)
    phase = ((time + edge / 2) % period) / period
    ramp = edge / period
    up = np.clip(phase / ramp, 0, 1)
    down = np.clip((phase - high_fraction) / ramp, 0, 1)
    return time, low + (high - low) * (up - down)


def test_swing_of_a_sine():
    time, signal = sine(amplitude=0.5)
    edges = clock_edges(time, signal)
    assert peak_to_peak(time, signal, edges) == pytest.approx(1.0, abs=1e-3)


def test_swing_of_one_side_with_an_offset():
    time, signal = sine(amplitude=0.5)
    edges = clock_edges(time, signal)
    side = 1.5 + 0.25 * signal
    assert peak_to_peak(time, side, edges) == pytest.approx(0.25, abs=1e-3)


def test_common_mode_is_the_mean_of_the_two_sides():
    time, signal = sine(amplitude=0.5)
    edges = clock_edges(time, signal)
    positive, negative = 1.4 + 0.5 * signal, 1.4 - 0.5 * signal
    assert time_average(time, 0.5 * (positive + negative), edges[0], edges[-1]) == pytest.approx(1.4, abs=1e-9)
    assert time_average(time, 0.2 + signal, edges[0], edges[-1]) == pytest.approx(0.2, abs=1e-4)


def test_twenty_to_eighty_percent_of_a_trapezoid():
    # linear edges of 40 ps from -0.4 to 0.6 V: 20 to 80 % is 0.6 of the edge, 24 ps
    time, signal = trapezoid(edge=40e-12)
    rise, fall = transition_times(time, signal)
    assert rise == pytest.approx(24e-12, abs=0.2e-12)
    assert fall == pytest.approx(24e-12, abs=0.2e-12)


def test_rise_and_fall_are_not_swapped():
    # slow rise, fast fall
    time = np.linspace(0, 10 * PERIOD, 4001)
    phase = (time % PERIOD) / PERIOD
    up = np.clip(phase / 0.5, 0, 1)  # rises over 100 ps
    down = np.clip((phase - 0.5) / 0.1, 0, 1)  # falls over 20 ps
    signal = -0.5 + (up - down)
    rise, fall = transition_times(time, signal)
    assert rise == pytest.approx(60e-12, abs=0.3e-12)
    assert fall == pytest.approx(12e-12, abs=0.3e-12)


def test_twenty_to_eighty_percent_of_a_sine():
    # asin(0.6) either side of the crossing: 2 asin(0.6) / (2 pi) of the period
    time, signal = sine()
    rise, fall = transition_times(time, signal)
    expected = 2 * math.asin(0.6) / (2 * math.pi) * PERIOD
    assert rise == pytest.approx(expected, rel=2e-3)
    assert fall == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("fraction", [0.5, 0.42, 0.61])
def test_duty_cycle_of_a_trapezoid(fraction):
    time, signal = trapezoid(high_fraction=fraction, low=-0.5, high=0.5)
    assert duty_cycle(time, signal) == pytest.approx(100 * fraction, abs=0.05)


def test_slew_of_a_sine_at_both_crossings():
    time, signal = sine(amplitude=0.5)
    rise, fall = slew_rates(time, signal)
    expected = 0.5 * 2 * math.pi / PERIOD
    assert rise == pytest.approx(expected, rel=2e-3)
    assert fall == pytest.approx(-expected, rel=2e-3)


def test_flat_noise_against_hand_arithmetic():
    # 10 nV/sqrt(Hz) from 10 kHz to 2.4 GHz: sqrt(1e-16 * (2.4e9 - 1e4)) = 489.9 uV
    frequency = np.logspace(3, 10, 141)
    density = np.full_like(frequency, 10e-9)
    noise = integrated_noise(frequency, density, 1e4, 2.4e9)
    assert noise == pytest.approx(489.89e-6, rel=1e-4)
    # 48.99 fs over 10 V/ns, for either sign of the slew
    assert jitter_estimate(frequency, density, 10e9, 1e4, 2.4e9) == pytest.approx(48.99e-15, rel=1e-4)
    assert jitter_estimate(frequency, density, -10e9, 1e4, 2.4e9) == pytest.approx(48.99e-15, rel=1e-4)


def test_one_over_f_noise_against_hand_arithmetic():
    # power density 1e-12 / f V^2/Hz: 1e-12 * ln(1e8 / 1e4) over 10 kHz to 100 MHz
    frequency = np.logspace(2, 9, 36)
    density = np.sqrt(1e-12 / frequency)
    expected = math.sqrt(1e-12 * math.log(1e4))
    assert integrated_noise(frequency, density, 1e4, 1e8) == pytest.approx(expected, rel=1e-6)


def test_the_band_limits_are_kept():
    frequency = np.logspace(3, 10, 141)
    density = np.full_like(frequency, 10e-9)
    assert integrated_noise(frequency, density, 1e4, 1.2e9) == pytest.approx(
        10e-9 * math.sqrt(1.2e9 - 1e4), rel=1e-4)


def test_a_spectrum_short_of_the_band_fails():
    frequency = np.logspace(4, 9, 101)
    density = np.full_like(frequency, 10e-9)
    with pytest.raises(ValueError):
        integrated_noise(frequency, density, 1e4, 2.4e9)
    with pytest.raises(ValueError):
        integrated_noise(frequency, density, 1e3, 1e8)


def test_worst_of_two_in_both_orders():
    assert worst([36.2, 35.4], max) == 36.2
    assert worst([35.4, 36.2], max) == 36.2
    assert worst([1082.4, 1083.2], min) == 1082.4
    assert worst([1083.2, 1082.4], min) == 1082.4
    with pytest.raises(ValueError):
        worst([1.0, float("nan")], max)
    with pytest.raises(ValueError):
        worst([1.0], max)
    with pytest.raises(ValueError):
        worst([1.0, 2.0], sorted)


def test_garbled_waveforms_fail():
    time, signal = sine()
    with pytest.raises(ValueError):
        transition_times(time[::-1], signal)
    with pytest.raises(ValueError):
        duty_cycle(time, signal[:-1])
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        slew_rates(time, broken)
    with pytest.raises(ValueError):
        clock_edges(time, np.full_like(time, 0.3))


def test_noise_of_garbled_spectra_fails():
    frequency = np.logspace(3, 10, 141)
    density = np.full_like(frequency, 10e-9)
    with pytest.raises(ValueError):
        integrated_noise(frequency[::-1], density, 1e4, 1e9)
    with pytest.raises(ValueError):
        integrated_noise(frequency, density[:-1], 1e4, 1e9)
    with pytest.raises(ValueError):
        integrated_noise(frequency, -density, 1e4, 1e9)
    with pytest.raises(ValueError):
        jitter_estimate(frequency, density, 0.0, 1e4, 1e9)


def test_the_spectrum_file_reads_and_integrates():
    columns = spice.read_wrdata(CASES / "drive_noise.txt", ["frequency", "onoise_spectrum"])
    # 20 nV/sqrt(Hz) from 10 kHz to 1 GHz in the case file: 20e-9 * sqrt(1e9 - 1e4)
    assert integrated_noise(columns["frequency"], columns["onoise_spectrum"], 1e4, 1e9) == pytest.approx(
        20e-9 * math.sqrt(1e9 - 1e4), rel=1e-4)


def test_a_garbled_spectrum_file_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "drive_noise_garbled.txt", ["frequency", "onoise_spectrum"])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "drive_noise_missing.txt", ["frequency", "onoise_spectrum"])


def recorded(cycles=60, period=PERIOD):
    """A transient record in the bench's columns, with the clock at the pins 40 ps behind the tank."""
    time = np.linspace(0, cycles * period, cycles * 100 + 1)
    tank = 1.2 * np.sin(2 * np.pi * time / period)
    clock = 0.5 * np.sin(2 * np.pi * (time - 40e-12) / period)
    gates = 0.9 * np.sin(2 * np.pi * time / period)
    return {"time": time, "vd": tank, "ck": clock, "v(xclock.clkp)": 1.4 + clock / 2,
            "v(xclock.clkn)": 1.4 - clock / 2, "icml": np.full_like(time, 11e-3),
            "v(xcml.gp)": 1.25 + gates / 2, "v(xcml.gn)": 1.25 - gates / 2,
            "v(outp)": 0.9 + tank / 2, "v(outn)": 0.9 - tank / 2}


def test_figures_of_a_recorded_run():
    figures = drive_figures(recorded(), start=2e-9, stop=10e-9)
    assert figures["freq_ghz"] == pytest.approx(5.0, rel=1e-6)
    assert figures["swing_diff_mv"] == pytest.approx(1000, abs=1)
    assert figures["swing_p_mv"] == pytest.approx(500, abs=1)
    assert figures["cm_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["icml_ma"] == pytest.approx(11, abs=1e-9)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.01)
    assert figures["rise_ps"] == pytest.approx(2 * math.asin(0.6) / (2 * math.pi) * 200, rel=2e-3)
    assert figures["slew_rise_v_ns"] == pytest.approx(0.5 * 2 * math.pi / 200e-12 / 1e9, rel=2e-3)


def test_frozen_states_are_at_the_gates_crossing():
    states = frozen_states(recorded(), start=2e-9, stop=10e-9)
    for name in ("rise", "fall"):
        state = states[name]
        assert state["delay"] == pytest.approx(40e-12, abs=0.1e-12)
        # the gates are balanced and the tank crosses with them
        assert state["v(xcml.gp)"] == pytest.approx(1.25, abs=1e-3)
        assert state["v(xcml.gn)"] == pytest.approx(1.25, abs=1e-3)
        assert state["v(outp)"] - state["v(outn)"] == pytest.approx(0, abs=5e-3)


def test_injection_solves_the_coupling_nodes():
    response = np.array([[20e3, 7e3], [7e3, 20e3]])
    base = np.array([1.25, 1.25])
    currents = injection(base, response, (1.27, 1.24))
    assert base + response @ currents == pytest.approx([1.27, 1.24], abs=1e-12)
    with pytest.raises(ValueError):
        injection(base, np.zeros((2, 2)), (1.27, 1.24))


def bank(bias=0.0, gain_scale=1.0):
    """A bank whose frequency at mid-tune is 1/sqrt(a + b code) and whose Kvco goes as f^3, with an error against
    the guess that fits it exactly."""
    from jelra.characterise import oscillator
    guess = oscillator.fit_guess({0: 5.27e9, 15: 4.52e9})

    def frequency(band, vtune):
        middle = guess.frequency(band) + bias
        return middle + gain_scale * oscillator.gain_guess(middle) * (vtune - oscillator.VMID)
    return guess, frequency


def search(monkeypatch, frequency, guess, target, offset=0.0):
    import io
    from jelra.benches import drive
    runs = []

    def run_point(corner, folder, band, vtune):
        runs.append((band, vtune))
        return {}, frequency(band, vtune), 1.0
    monkeypatch.setattr(drive, "run_point", run_point)
    return drive.find_lock(None, "unused", guess, target, io.StringIO(), offset), runs


@pytest.mark.parametrize("target", [4.80e9, 4.96e9])
def test_lock_search_lands_in_one_run_on_an_exact_guess(monkeypatch, target):
    guess, frequency = bank()
    (band, vtune, _, found, _, offset), runs = search(monkeypatch, frequency, guess, target)
    assert band == guess.band(target) and len(runs) == 1
    assert abs(found - target) <= 1e6 and abs(offset) < 0.5e6


@pytest.mark.parametrize("bias", [-5e6, 5e6])
def test_lock_search_corrects_a_guess_that_is_off_in_either_sign(monkeypatch, bias):
    guess, frequency = bank(bias, gain_scale=0.9)
    target = guess.frequency(9) + 5e6
    (band, vtune, _, found, _, offset), runs = search(monkeypatch, frequency, guess, target)
    assert band == 9 and len(runs) == 2 and abs(found - target) <= 1e6
    assert offset == pytest.approx(bias, abs=1.5e6)


@pytest.mark.parametrize("bias, move", [(-10e6, -1), (50e6, 1)])
def test_lock_search_takes_the_neighbour_of_a_band_half_a_step_off(monkeypatch, bias, move):
    guess, frequency = bank(bias)
    (band, _, _, found, _, _), runs = search(monkeypatch, frequency, guess, 4.80e9)
    assert runs[0][0] == guess.band(4.80e9) and band == guess.band(4.80e9) + move
    assert abs(found - 4.80e9) <= 1e6


def test_lock_search_out_of_reach_fails(monkeypatch):
    guess, frequency = bank()
    with pytest.raises(ValueError, match="not reached"):
        search(monkeypatch, lambda band, vtune: 4.0e9, guess, 4.80e9)
