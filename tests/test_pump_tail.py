import numpy as np
import pytest

from jelra.characterise.pump import PERIOD, START, TAIL_GUARD, tail_charge

VDD = 1.8
LAGS = (40e-12, 0.0)
STEP = 1e-12
EDGE = 20e-12


def pulse_train(time, rise, width, cycles=3):
    """Logic pulses of a given width, one a reference cycle, with 20 ps edges."""
    signal = np.zeros_like(time)
    for cycle in range(cycles):
        start = START + cycle * PERIOD + rise
        points = [start, start + EDGE, start + EDGE + width, start + 2 * EDGE + width]
        signal = np.maximum(signal, np.interp(time, points, [0, VDD, VDD, 0], left=0, right=0))
    return signal


def record(up_width=300e-12, down_width=300e-12, tail=1e-6, pulse_current=100e-6):
    time = np.arange(0.0, START + 2.5 * PERIOD, STEP)
    ref = pulse_train(time, -EDGE / 2, PERIOD / 2 - EDGE)
    up = pulse_train(time, 100e-12, up_width)
    down = pulse_train(time, 100e-12, down_width)
    current = np.where((up > 0) | (down > 0), pulse_current, tail)
    return time, current, up, down, ref


def test_known_tail_after_the_later_end():
    time, current, up, down, ref = record()
    lags = (70e-12, 30e-12)
    charge, window = tail_charge(time, current, up, down, ref, VDD / 2, lags, START - PERIOD / 4)
    up_fall = START + 100e-12 + 1.5 * EDGE + 300e-12
    expected_window = START + PERIOD - (up_fall + lags[0] + TAIL_GUARD)
    assert window == pytest.approx(expected_window, abs=2e-12)
    assert charge == pytest.approx(1e-6 * expected_window, rel=1e-3)


def test_tail_scales_and_keeps_its_sign():
    time, current, up, down, ref = record(tail=2e-6)
    doubled, _ = tail_charge(time, current, up, down, ref, VDD / 2, LAGS, START - PERIOD / 4)
    time, current, up, down, ref = record(tail=-1e-6)
    negative, _ = tail_charge(time, current, up, down, ref, VDD / 2, LAGS, START - PERIOD / 4)
    assert doubled == pytest.approx(-2 * negative, rel=1e-3)
    assert negative < 0


@pytest.mark.parametrize("up_width, down_width, lags, later", [
    (300e-12, 400e-12, (40e-12, 0.0), "down"),
    (400e-12, 300e-12, (40e-12, 0.0), "up"),
    (300e-12, 320e-12, (60e-12, 0.0), "up"),
    (320e-12, 300e-12, (0.0, 0.0), "up"),
    (300e-12, 300e-12, (40e-12, 60e-12), "down"),
    (300e-12, 300e-12, (60e-12, 40e-12), "up"),
])
def test_window_starts_after_whichever_current_turns_off_last(up_width, down_width, lags, later):
    time, current, up, down, ref = record(up_width, down_width)
    _, window = tail_charge(time, current, up, down, ref, VDD / 2, lags, START - PERIOD / 4)
    ends = {"up": START + 100e-12 + 1.5 * EDGE + up_width + lags[0],
            "down": START + 100e-12 + 1.5 * EDGE + down_width + lags[1]}
    assert window == pytest.approx(START + PERIOD - ends[later] - TAIL_GUARD, abs=2e-12)


def test_the_cycle_taken_is_the_first_after_the_given_time():
    time, current, up, down, ref = record()
    current = current + np.where(time > START + PERIOD, 1e-6, 0.0)
    first, _ = tail_charge(time, current, up, down, ref, VDD / 2, LAGS, START - PERIOD / 4)
    second, _ = tail_charge(time, current, up, down, ref, VDD / 2, LAGS, START + PERIOD / 2)
    assert second == pytest.approx(2 * first, rel=1e-3)


def test_garbled_records_fail():
    time, current, up, down, ref = record()
    with pytest.raises(ValueError):
        tail_charge(time, current, up, down, ref, VDD / 2, LAGS, START + 1.5 * PERIOD)
    with pytest.raises(ValueError):
        tail_charge(time, current, np.zeros_like(up), down, ref, VDD / 2, LAGS, START - PERIOD / 4)
    with pytest.raises(ValueError):
        tail_charge(time, current, up, down, ref, VDD / 2, LAGS, START - PERIOD / 4, guard=PERIOD)
    with pytest.raises(ValueError):
        tail_charge(time, current[:-5], up, down, ref, VDD / 2, LAGS, START - PERIOD / 4)
    for lags in (40e-12, (40e-12,), (40e-12, float("nan"))):
        with pytest.raises(ValueError):
            tail_charge(time, current, up, down, ref, VDD / 2, lags, START - PERIOD / 4)
    stuck = up.copy()
    stuck[time > START + 200e-12] = VDD
    with pytest.raises(ValueError):
        tail_charge(time, current, stuck, down, ref, VDD / 2, LAGS, START - PERIOD / 4)
