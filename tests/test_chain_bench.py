from types import SimpleNamespace

import numpy as np
import pytest

from jelra.benches.chain import (clock_levels, count_deck, divides_exactly, period_counts, retune, tank_frequency,
                                 worst_levels)
from jelra.characterise.oscillator import gain_guess

VDD = 1.71
PERIOD = 1 / 4.8e9


def tank(cycles, period=PERIOD, samples=40):
    time = np.linspace(0, cycles * period, cycles * samples + 1)
    return time, 0.9 * np.sin(2 * np.pi * time / period)


def feedback(time, starts, width=2 * PERIOD, rise=20e-12):
    voltage = np.zeros_like(time)
    for start in starts:
        voltage += np.clip((time - start) / rise, 0, 1) - np.clip((time - start - width) / rise, 0, 1)
    return VDD * voltage


def test_thirty_cycles_in_every_period():
    time, vd = tank(300)
    starts = np.arange(9) * 30 * PERIOD + 1.3 * PERIOD
    counts = period_counts(time, vd, feedback(time, starts), VDD, settle=0)
    assert list(counts) == [30] * 8
    assert divides_exactly(counts, 30)
    assert not divides_exactly(counts, 31)


def test_a_period_of_thirty_one_at_n_thirty_fails():
    time, vd = tank(300)
    starts = list(np.arange(9) * 30 * PERIOD + 1.3 * PERIOD)
    starts[6:] = [start + PERIOD for start in starts[6:]]
    counts = period_counts(time, vd, feedback(time, starts), VDD, settle=0)
    assert sorted(set(counts)) == [30, 31]
    assert not divides_exactly(counts, 30)


def test_periods_before_the_settling_time_are_not_judged():
    time, vd = tank(300)
    starts = [0.3 * PERIOD, 17.3 * PERIOD] + list(np.arange(1, 9) * 31 * PERIOD + 3.3 * PERIOD)
    counts = period_counts(time, vd, feedback(time, starts), VDD, settle=20 * PERIOD)
    assert list(counts) == [31] * 7


def test_a_flat_or_half_swing_feedback_gives_no_period():
    time, vd = tank(300)
    assert period_counts(time, vd, np.zeros_like(time), VDD, settle=0).size == 0
    starts = np.arange(9) * 30 * PERIOD
    half = 0.7 * feedback(time, starts)
    assert period_counts(time, vd, half, VDD, settle=0).size == 0
    assert not divides_exactly(np.zeros(0, dtype=int), 30)


def test_too_few_periods_fail():
    assert divides_exactly([31] * 4, 31, periods=4)
    assert not divides_exactly([31] * 3, 31, periods=4)


def test_garbled_records_are_refused():
    time, vd = tank(60)
    broken = vd.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        period_counts(time, broken, feedback(time, [0.3 * PERIOD]), VDD)
    with pytest.raises(ValueError):
        period_counts(time, vd, feedback(time, [0.3 * PERIOD])[:-5], VDD)
    with pytest.raises(ValueError):
        clock_levels(time[::-1], vd, vd)


def test_clock_levels_and_frequency():
    time, vd = tank(100)
    clock = 0.85 + vd
    low, high = clock_levels(time, clock, vd, settle=10 * PERIOD)
    assert low == pytest.approx(-0.05, abs=1e-3)
    assert high == pytest.approx(1.75, abs=1e-3)
    assert tank_frequency(time, vd, settle=10 * PERIOD) == pytest.approx(4.8e9, rel=1e-6)
    with pytest.raises(ValueError):
        clock_levels(time, clock, vd, settle=time[-1])


def test_one_cycle_that_stops_short_sets_the_levels():
    # a clock that swings fully but for one cycle between 0.85 and 1.40 V
    time, vd = tank(100)
    clock = 0.85 + vd
    stuck = (time > 50.2 * PERIOD) & (time < 50.8 * PERIOD)
    clock[stuck] = np.clip(clock[stuck], 0.85, 1.40)
    dip = (time > 50.0 * PERIOD) & (time <= 50.2 * PERIOD)
    clock[dip] = np.clip(clock[dip], 0.85, 1.40)
    late = (time >= 50.8 * PERIOD) & (time < 51.0 * PERIOD)
    clock[late] = np.clip(clock[late], 0.85, 1.40)
    low, high = clock_levels(time, clock, vd, settle=10 * PERIOD)
    assert low == pytest.approx(0.85, abs=1e-3)
    assert high == pytest.approx(1.40, abs=1e-3)


def test_worst_levels_in_both_orders():
    assert worst_levels([(0.2, 1.6), (-0.05, 1.7)]) == (0.2, 1.6)
    assert worst_levels([(-0.05, 1.7), (0.2, 1.6)]) == (0.2, 1.6)
    assert worst_levels([(0.3, 1.7), (-0.05, 1.2)]) == (0.3, 1.2)
    with pytest.raises(ValueError):
        worst_levels([])
    assert worst_levels([(1.2, 1.3), (0.85, 1.0)]) == (1.2, 1.0)
    with pytest.raises(ValueError):
        worst_levels([(0.2, 1.6, 1.7)])
    with pytest.raises(ValueError):
        worst_levels([(np.nan, 1.6)])


def test_retuning_to_the_target_in_both_directions():
    gain = gain_guess(4.80e9)
    assert gain == pytest.approx(122e6)
    assert retune(0.9, 4.78e9, 4.80e9) == pytest.approx(0.9 + 20e6 / gain)
    assert retune(0.9, 4.82e9, 4.80e9) == pytest.approx(0.9 - 20e6 / gain)
    assert retune(1.0, 4.80e9, 4.80e9) == pytest.approx(1.0)
    assert retune(1.4, 4.70e9, 4.80e9) is None
    assert retune(0.4, 4.90e9, 4.80e9) is None
    with pytest.raises(ValueError):
        retune(0.9, np.nan, 4.80e9)
    with pytest.raises(ValueError):
        retune(0.9, 0.0, 4.80e9)


def test_program_bits_of_the_chain():
    corner = SimpleNamespace(name="tt", preamble=lambda *parents: "")
    deck = count_deck(corner, 9, 0.9, 30)
    assert "vp0 p0 0 {vdd*0}" in deck and "vp3 p3 0 {vdd*1}" in deck
    assert "vb0 b0 0 {vdd*1}" in deck and "vb3 b3 0 {vdd*1}" in deck and "vb1 b1 0 {vdd*0}" in deck
    deck = count_deck(corner, 5, 0.9, 31)
    assert all(f"vp{index} p{index} 0 {{vdd*1}}" in deck for index in range(4))
    for divide in (15, 32):
        with pytest.raises(ValueError):
            count_deck(corner, 5, 0.9, divide)


def lock_search(monkeypatch, bias):
    import io
    from jelra.benches import chain
    from jelra.characterise import oscillator
    guess = oscillator.fit_guess({0: 5.27e9, 15: 4.52e9})
    runs = []

    def fixed_points(corner, folder, points, hold=oscillator.HOLD):
        runs.append(points)
        return {(band, vtune): guess.frequency(band) + bias + gain_guess(guess.frequency(band)) * (vtune - 0.9)
                for band, voltages in points.items() for vtune in voltages}, 1.0
    monkeypatch.setattr(oscillator, "fixed_points", fixed_points)
    found, _ = chain.lock_points(None, "unused", guess, io.StringIO())
    rounds = len(runs)
    frequency = {divide: fixed_points(None, None, {band: (vtune,)})[0][(band, vtune)]
                 for divide, (band, vtune) in found.items()}
    return guess, found, frequency, rounds


@pytest.mark.parametrize("bias", [-4e6, 4e6])
def test_lock_points_land_near_the_targets_in_one_run(monkeypatch, bias):
    guess, found, frequency, rounds = lock_search(monkeypatch, bias)
    assert rounds == 1
    for divide in (30, 31):
        assert found[divide][0] == guess.band(divide * 160e6)
        assert frequency[divide] == pytest.approx(divide * 160e6, abs=1e6)


def test_a_band_out_of_reach_gives_way_to_its_neighbour(monkeypatch):
    guess, found, frequency, rounds = lock_search(monkeypatch, -60e6)
    assert rounds == 2
    assert found[30][0] == guess.band(4.80e9) - 1 and found[31][0] == guess.band(4.96e9)
    for divide in (30, 31):
        assert frequency[divide] == pytest.approx(divide * 160e6, abs=2e6)
