import numpy as np
import pytest

from jelra.benches.div23 import (cycle_counts, divides_by, fine_points, fine_search, high_times, highest_pass, narrow,
                                 probes, rise_time, rising_edges)

VDD = 1.8
PERIOD = 200e-12


def square(cycles, period=PERIOD, high=0.5, samples=40, rise=20e-12):
    """Trapezoidal clock starting low, `high` the fraction of the period spent high."""
    time = np.linspace(0, cycles * period, cycles * samples + 1)
    phase = (time % period) / period
    up = np.clip(phase / (rise / period), 0, 1)
    down = np.clip((phase - high) / (rise / period), 0, 1)
    return time, VDD * (up - down)


def pulses(time, starts, width, rise=20e-12):
    voltage = np.zeros_like(time)
    for start in starts:
        voltage += np.clip((time - start) / rise, 0, 1) - np.clip((time - start - width) / rise, 0, 1)
    return VDD * voltage


def test_edges_of_a_clock():
    time, voltage = square(10)
    edges = rising_edges(time, voltage, VDD)
    assert edges == pytest.approx(np.arange(10) * PERIOD + 10e-12, abs=1e-15)


def test_a_dip_that_does_not_reach_low_is_not_an_edge():
    time = np.linspace(0, 1e-9, 1001)
    voltage = pulses(time, [100e-12, 600e-12], 300e-12)
    voltage[(time > 200e-12) & (time < 300e-12)] = 1.0
    assert rising_edges(time, voltage, VDD).size == 2


def test_division_by_30_and_31():
    time, clock = square(320)
    edges = rising_edges(time, clock, VDD)
    for ratio in (30, 31):
        starts = np.arange(10) * ratio * PERIOD + 40e-12
        output = rising_edges(time, pulses(time, starts, 2 * PERIOD), VDD)
        counts = cycle_counts(edges, output)
        assert list(counts) == [ratio] * 9
        assert divides_by(counts, ratio, 8)
        assert not divides_by(counts, 61 - ratio, 8)


def test_a_miscount_by_one_fails():
    time, clock = square(320)
    edges = rising_edges(time, clock, VDD)
    starts = list(np.arange(10) * 30 * PERIOD + 40e-12)
    starts[5] += PERIOD
    counts = cycle_counts(edges, rising_edges(time, pulses(time, starts, 2 * PERIOD), VDD))
    assert sorted(set(counts)) == [29, 30, 31]
    assert not divides_by(counts, 30, 8)


def test_too_few_output_periods_fail():
    assert not divides_by([30] * 7, 30, 8)
    assert divides_by([17] + [30] * 8, 30, 8)


def test_garbled_records_raise():
    time, clock = square(20)
    with pytest.raises(ValueError):
        rising_edges(time[::-1], clock, VDD)
    with pytest.raises(ValueError):
        rising_edges(time, clock[:-1], VDD)
    broken = clock.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        rising_edges(time, broken, VDD)
    edges = rising_edges(time, clock, VDD)
    with pytest.raises(ValueError):
        cycle_counts(edges, [1e-9])
    with pytest.raises(ValueError):
        cycle_counts(edges, [2e-9, 1e-9])
    with pytest.raises(ValueError):
        cycle_counts(edges[5:], [0.5e-9, 2e-9])
    with pytest.raises(ValueError):
        cycle_counts(edges[:5], [0.5e-9, 3.5e-9])
    with pytest.raises(ValueError):
        divides_by([30] * 8, 30.5, 8)


def test_rise_time_of_a_ramp():
    time = np.linspace(0, 1e-9, 2001)
    voltage = VDD * np.clip((time - 200e-12) / 100e-12, 0, 1)
    assert rise_time(time, voltage, VDD) == pytest.approx(80e-12, rel=1e-3)
    with pytest.raises(ValueError):
        rise_time(time, np.zeros_like(time), VDD)


def test_highest_pass_stops_at_the_first_failure():
    assert highest_pass({3.0: True, 5.0: True, 5.5: False, 6.0: True}) == 5.0
    assert highest_pass({6.0: True, 5.5: False, 5.0: True, 3.0: True}) == 5.0
    assert highest_pass({3.0: False, 4.0: True}) == 0.0
    with pytest.raises(ValueError):
        highest_pass({})


def test_high_time_of_a_clock():
    time, voltage = square(12, period=6.25e-9, high=0.7, samples=400, rise=50e-12)
    widths = high_times(time, voltage, VDD)
    assert widths.size == 12
    assert widths == pytest.approx(0.7 * 6.25e-9, abs=2e-12)


def test_high_time_picks_each_pulse_in_either_order():
    time = np.linspace(0, 10e-9, 20001)
    voltage = pulses(time, [1e-9], 1.0e-9) + pulses(time, [5e-9], 2.0e-9)
    widths = high_times(time, voltage, VDD)
    assert widths == pytest.approx([1.0e-9, 2.0e-9], abs=2e-12)
    assert widths.min() == pytest.approx(1.0e-9, abs=2e-12)
    voltage = pulses(time, [1e-9], 2.0e-9) + pulses(time, [5e-9], 1.0e-9)
    assert high_times(time, voltage, VDD).min() == pytest.approx(1.0e-9, abs=2e-12)


def test_a_pulse_cut_by_the_record_end_is_left_out():
    time = np.linspace(0, 4e-9, 8001)
    voltage = pulses(time, [0.5e-9, 3e-9], 1.5e-9)
    assert high_times(time, voltage, VDD) == pytest.approx([1.5e-9], abs=2e-12)


def test_high_time_of_a_garbled_record_fails():
    time = np.linspace(0, 4e-9, 8001)
    with pytest.raises(ValueError):
        high_times(time, np.zeros_like(time), VDD)
    with pytest.raises(ValueError):
        high_times(time, pulses(time, [1e-9], 1e-9)[:-1], VDD)
    broken = pulses(time, [1e-9], 1e-9)
    broken[100] = np.nan
    with pytest.raises(ValueError):
        high_times(time, broken, VDD)
    with pytest.raises(ValueError):
        high_times(time, pulses(time, [1e-9], 1e-9), 0)


def linear_scan(grid, threshold):
    """f_max of the former fine sweep, which ran every point of the grid."""
    return highest_pass({frequency: frequency <= threshold for frequency in grid})


@pytest.mark.parametrize("low, high", [(7.0, 8.0), (6.0, 6.5), (5.5, 5.8), (5.0, 5.5)])
def test_fine_search_agrees_with_the_full_fine_sweep(low, high):
    grid = fine_points(low, high)
    for threshold in [low] + grid:
        visited = []

        def simulate(points):
            visited.append(list(points))
            return {point: point <= threshold for point in points}

        results = {low: True, high: False, **fine_search(grid, simulate)}
        assert highest_pass(results) == linear_scan([low] + grid + [high], threshold)
        assert sum(len(points) for points in visited) <= 5
        assert len(visited) <= 3
        assert all(len(points) <= 2 for points in visited)


def test_fine_grid_between_two_coarse_points():
    assert fine_points(7.0, 8.0) == pytest.approx([7.1, 7.2, 7.3, 7.4, 7.5, 7.6, 7.7, 7.8, 7.9])
    assert fine_points(5.5, 5.8) == pytest.approx([5.6, 5.7])
    assert fine_points(6.0, 6.1) == []


def test_probes_split_into_thirds():
    grid = fine_points(7.0, 8.0)
    assert probes(grid) == [7.4, 7.7]
    assert probes([6.1]) == [6.1]
    assert probes([]) == []


def test_narrow_keeps_the_open_points_in_either_order():
    grid = fine_points(7.0, 8.0)
    results = {7.4: True, 7.7: False}
    assert narrow(grid, results) == [7.5, 7.6]
    assert narrow(grid, dict(reversed(list(results.items())))) == [7.5, 7.6]
    assert narrow(grid, {7.4: False, 7.7: False}) == [7.1, 7.2, 7.3]
    assert narrow(grid, {7.4: True, 7.7: True}) == [7.8, 7.9]


def test_fine_search_without_a_verdict_fails():
    with pytest.raises(ValueError):
        fine_search([7.1, 7.2, 7.3], lambda points: {})
    with pytest.raises(ValueError):
        fine_search([7.1, 7.2, 7.3], lambda points: {points[0]: True})
