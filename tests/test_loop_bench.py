import numpy as np
import pytest

from jelra.benches.loop import EDGE, PERIOD, bit_pwl
from jelra.characterise.oscillator import fit_band
from jelra.measure.edges import agreement_pct, clock_counts, correction, crossings, divides_by

VDD = 1.8


def pwl_waveform(text):
    values = np.array(text.split(), dtype=float)
    return values[0::2], values[1::2]


# clock edges between feedback edges

CLOCK = 1 / 4.8e9


def divided(n, intervals, lag=40e-12):
    clock = np.arange(n * intervals + 5) * CLOCK
    return clock, clock[2::n][: intervals + 1] + lag


@pytest.mark.parametrize("n", [30, 31])
def test_counts_between_feedback_edges(n):
    clock, fb = divided(n, 10)
    counts = clock_counts(fb, clock)
    assert list(counts) == [n] * 10
    assert divides_by(counts, n)


def test_chain_dividing_by_30_fails_at_31():
    clock, fb = divided(30, 10)
    counts = clock_counts(fb, clock)
    assert not divides_by(counts, 31)
    assert divides_by(counts, 30)


def test_one_short_interval_fails():
    clock, fb = divided(31, 10)
    fb[5:] -= CLOCK
    counts = clock_counts(fb, clock)
    assert list(counts) == [31] * 4 + [30] + [31] * 5
    assert not divides_by(counts, 31)


def test_feedback_edge_on_a_clock_edge_counts_that_edge_once():
    clock = np.arange(100) * 1.0
    assert list(clock_counts([2.0, 32.0, 62.0], clock)) == [30, 30]


def test_counts_need_clock_edges_on_both_sides():
    clock, fb = divided(30, 3)
    with pytest.raises(ValueError, match="span"):
        clock_counts(fb, clock[clock > fb[0]])
    with pytest.raises(ValueError, match="span"):
        clock_counts(fb, clock[clock < fb[-1] - CLOCK])


# sign of the correction

def test_later_reference_must_lower_vctrl():
    difference, right = correction(-1.5e-3, 1.7e-3)
    assert difference == pytest.approx(-3.2e-3)
    assert right


def test_swapped_runs_give_the_wrong_sign():
    difference, right = correction(1.7e-3, -1.5e-3)
    assert difference == pytest.approx(3.2e-3)
    assert not right


def test_equal_runs_show_no_correction():
    assert not correction(0.4e-3, 0.4e-3)[1]


# agreement of two step responses

def response(start, offset=0.0, scale=1.0, cycles=200):
    time = start + np.arange(cycles) * PERIOD
    error = np.full(cycles, 2e-12)
    after = np.arange(cycles - 20) * PERIOD
    error[20:] = 2e-12 + scale * 200e-12 * np.exp(-after / 150e-9) * np.cos(after / 120e-9) + offset
    return time, error


def test_agreement_of_identical_responses_at_other_times():
    time_a, error_a = response(0.0)
    time_b, error_b = response(3.3e-6)
    assert agreement_pct(time_a, error_a, time_b, error_b, 200e-12) == pytest.approx(0.0, abs=1e-9)


def test_agreement_known_answer_in_either_order():
    time_a, error_a = response(0.0)
    time_b, error_b = response(1e-6, scale=0.8)
    assert agreement_pct(time_a, error_a, time_b, error_b, 200e-12) == pytest.approx(20.0, rel=1e-6)
    assert agreement_pct(time_b, error_b, time_a, error_a, 200e-12) == pytest.approx(20.0, rel=1e-6)


def test_agreement_leaves_out_the_lead_in():
    time_a, error_a = response(0.0)
    time_b, error_b = response(0.0, scale=0.9)
    error_b[:10] = 60e-12
    assert agreement_pct(time_a, error_a, time_b, error_b, 200e-12) == pytest.approx(10.0, rel=1e-6)


def test_agreement_counts_an_offset_in_full():
    time_a, error_a = response(0.0)
    time_b, error_b = response(0.0, offset=30e-12)
    assert agreement_pct(time_a, error_a, time_b, error_b, 200e-12) == pytest.approx(15.0, rel=1e-6)


def test_agreement_needs_the_step_in_both():
    time_a, error_a = response(0.0)
    with pytest.raises(ValueError, match="no step"):
        agreement_pct(time_a, error_a, time_a, np.full(time_a.size, 2e-12), 200e-12)
    with pytest.raises(ValueError, match="no step"):
        agreement_pct(time_a, error_a, time_a, error_a, -200e-12)


def test_garbled_inputs_are_refused():
    clock, fb = divided(30, 3)
    with pytest.raises(ValueError, match="increasing"):
        clock_counts(fb[::-1], clock)
    with pytest.raises(ValueError, match="NaN"):
        clock_counts(fb, np.append(clock, np.nan))
    with pytest.raises(ValueError):
        clock_counts(fb[:1], clock)
    with pytest.raises(ValueError, match="whole"):
        divides_by([30.5, 30], 30)
    with pytest.raises(ValueError):
        divides_by([], 30)
    with pytest.raises(ValueError):
        divides_by([30, 30], 0)
    with pytest.raises(ValueError, match="number"):
        correction("low", 1e-3)
    with pytest.raises(ValueError, match="finite"):
        correction(np.nan, 1e-3)
    time_a, error_a = response(0.0)
    with pytest.raises(ValueError, match="samples"):
        agreement_pct(time_a, error_a[:-1], time_a, error_a, 200e-12)
    with pytest.raises(ValueError, match="step"):
        agreement_pct(time_a, error_a, time_a, error_a, 0.0)


# band fit and register stimulus

def test_band_fit_finds_the_target_on_a_known_cubic():
    control = np.linspace(0.35, 1.45, 56)
    frequency = 4.7e9 + 120e6 * (control - 0.35) - 20e6 * (control - 0.35) ** 3
    vtune, (f0, k1, k2, k3) = fit_band(control, frequency, 4.8e9, 1.1)
    exact = control[np.argmin(np.abs(frequency - 4.8e9))]
    assert abs(vtune - exact) < 0.02
    assert f0 == pytest.approx(4.8e9, rel=1e-9)
    assert k1 == pytest.approx(120e6 - 60e6 * (vtune - 0.35) ** 2, rel=1e-6)


def test_band_fit_refuses_a_target_out_of_reach():
    control = np.linspace(0.35, 1.45, 56)
    with pytest.raises(ValueError, match="reach"):
        fit_band(control, 4.7e9 + 100e6 * control, 5.2e9, 0.9)


def test_register_levels_change_at_the_given_times():
    time, voltage = pwl_waveform(bit_pwl([(10e-9, 1), (20e-9, 1), (30e-9, 0)], VDD))
    assert crossings(time, voltage, VDD / 2) == pytest.approx([10e-9 + EDGE / 2])
    assert crossings(time, voltage, VDD / 2, rising=False) == pytest.approx([30e-9 + EDGE / 2])


def test_back_to_back_writes_keep_the_level_high():
    time, voltage = pwl_waveform(bit_pwl([(10e-9, 1), (20e-9, 0), (20e-9, 1), (30e-9, 0)], VDD))
    assert np.all(np.diff(time) > 0)
    assert crossings(time, voltage, VDD / 2) == pytest.approx([10e-9 + EDGE / 2])
    assert crossings(time, voltage, VDD / 2, rising=False) == pytest.approx([30e-9 + EDGE / 2])
