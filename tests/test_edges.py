import numpy as np
import pytest

from jelra.measure.edges import crossings, lock_state, phase_errors, settling_time, step_difference

PERIOD = 6.25e-9
OFFSET = 80e-12


def reference(cycles=100):
    return np.arange(cycles) * PERIOD


def feedback(errors):
    return reference(len(errors)) + np.asarray(errors)


def test_crossings_of_a_triangle():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    voltage = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert crossings(time, voltage, 1.0) == pytest.approx([0.5, 2.5])
    assert crossings(time, voltage, 1.0, rising=False) == pytest.approx([1.5, 3.5])
    assert crossings(time, voltage, 0.5) == pytest.approx([0.25, 2.25])


def test_crossings_of_a_sine():
    frequency = 1e6
    time = np.linspace(0, 5 / frequency, 5001)
    voltage = np.sin(2 * np.pi * frequency * time)
    cycle = np.arange(5) / frequency
    rising = crossings(time, voltage, 0.5)
    falling = crossings(time, voltage, 0.5, rising=False)
    assert rising == pytest.approx(cycle + 1 / (12 * frequency), abs=1e-4 / frequency)
    assert falling == pytest.approx(cycle + 5 / (12 * frequency), abs=1e-4 / frequency)


def test_sample_on_the_level_counts_once():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    voltage = [0.0, 1.0, 2.0, 1.0, 0.0]
    assert crossings(time, voltage, 1.0) == pytest.approx([1.0])
    assert crossings(time, voltage, 1.0, rising=False) == pytest.approx([3.0])


def test_flat_trace_has_no_crossing():
    assert crossings([0.0, 1.0, 2.0], [0.2, 0.2, 0.2], 0.9).size == 0


def test_lagging_feedback_gives_positive_error():
    errors = phase_errors(reference(), feedback([OFFSET] * 100), PERIOD)
    assert errors.ref[0] == pytest.approx(PERIOD)
    assert errors.error == pytest.approx(np.full(99, OFFSET), abs=1e-15)
    assert np.all(errors.count == 1)


def test_leading_feedback_gives_negative_error():
    errors = phase_errors(reference(), feedback([-50e-12] * 100), PERIOD)
    assert errors.error == pytest.approx(np.full(100, -50e-12), abs=1e-15)


def test_missing_feedback_edge_is_counted():
    edges = np.delete(feedback([OFFSET] * 100), 50)
    errors = phase_errors(reference(), edges, PERIOD)
    missing = np.flatnonzero(errors.count == 0)
    assert errors.ref[missing] == pytest.approx([50 * PERIOD])
    assert np.count_nonzero(errors.count != 1) == 1
    assert abs(errors.error[missing[0]]) > PERIOD / 2


def test_count_window_is_closed_before_and_open_after():
    errors = phase_errors([0.0, 1.0, 2.0, 3.0], [0.0, 1.5, 2.0, 3.0], 1.0)
    assert list(errors.count) == [1, 0, 2, 1]


def test_settled_loop_is_locked():
    ripple = 2e-12 * np.sin(np.arange(100))
    state = lock_state(reference(), feedback(OFFSET + ripple), PERIOD)
    assert state.locked
    assert state.bad_cycles == 0
    assert state.offset == pytest.approx(OFFSET, abs=1e-12)
    assert state.spread == pytest.approx(np.ptp(ripple[-32:]), abs=1e-15)


def test_extra_feedback_edge_breaks_lock():
    edges = np.sort(np.append(feedback([OFFSET] * 100), 95 * PERIOD + PERIOD / 3))
    state = lock_state(reference(), edges, PERIOD)
    assert not state.locked
    assert state.bad_cycles == 1


@pytest.mark.parametrize("position", [-32, -1])
def test_spread_is_found_first_or_last(position):
    errors = np.full(100, OFFSET)
    errors[position] += 15e-12
    state = lock_state(reference(), feedback(errors), PERIOD)
    assert not state.locked
    assert state.bad_cycles == 0
    assert state.spread == pytest.approx(15e-12, abs=1e-15)


def test_deviation_before_the_last_cycles_is_ignored():
    errors = np.full(100, OFFSET)
    errors[-33] += 15e-12
    state = lock_state(reference(), feedback(errors), PERIOD)
    assert state.locked
    assert state.spread == pytest.approx(0.0, abs=1e-15)


def test_too_few_cycles_for_lock():
    with pytest.raises(ValueError, match="32 needed"):
        lock_state(reference(32), feedback([OFFSET] * 32), PERIOD)


def test_settling_time_from_either_side():
    ref = np.arange(20) * 1e-9
    falling = np.maximum(100e-12 - 10e-12 * np.arange(20), 0.0)
    assert settling_time(ref, falling, 0.0, 15e-12) == pytest.approx(8.5e-9)
    assert settling_time(ref, -falling, 0.0, 15e-12) == pytest.approx(8.5e-9)
    assert settling_time(ref, falling + OFFSET, OFFSET, 25e-12) == pytest.approx(7.5e-9)


def test_settling_time_after_the_last_excursion():
    ref = np.arange(10) * 1e-9
    error = np.array([50, 4, 0, -30, 2, 1, 0, 0, 0, 0]) * 1e-12
    assert settling_time(ref, error, 0.0, 5e-12) == pytest.approx(3e-9 + 25 / 32 * 1e-9)
    assert settling_time(ref, np.zeros(10), 0.0, 5e-12) == 0.0


def test_unsettled_error_is_refused():
    ref = np.arange(10) * 1e-9
    with pytest.raises(ValueError, match="settle"):
        settling_time(ref, np.linspace(100e-12, 20e-12, 10), 0.0, 5e-12)


def test_step_difference_in_either_order():
    step = 200e-12
    time_a = np.arange(5) * 1e-9
    error_a = np.array([200, 150, 100, 50, 0]) * 1e-12
    time_b = time_a[1:-1] + 0.5e-9
    error_b = np.interp(time_b, time_a, error_a)
    error_b[1] -= 10e-12
    assert step_difference(time_a, error_a, time_b, error_b, step) == pytest.approx(5.0)
    assert step_difference(time_b, error_b, time_a, error_a, -step) == pytest.approx(5.0)
    assert step_difference(time_a, error_a, time_a, error_a, step) == 0.0


def test_step_difference_between_samples():
    assert step_difference([0.0, 2.0], [0.0, 0.0], [0.0, 1.0, 2.0], [0.0, 8.0, 0.0], 100.0) == pytest.approx(8.0)


def test_trajectories_that_do_not_overlap():
    with pytest.raises(ValueError, match="overlap"):
        step_difference([0.0, 1.0], [0.0, 1.0], [2.0, 3.0], [0.0, 1.0], 1.0)


def test_garbled_edges_are_refused():
    with pytest.raises(ValueError, match="NaN"):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], 1.0)
    with pytest.raises(ValueError, match="increasing"):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 1.0)
    with pytest.raises(ValueError, match="samples"):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 1.0)
    with pytest.raises(ValueError):
        crossings([0.0], [0.0], 1.0)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], np.inf)

    edges = feedback([OFFSET] * 100)
    with pytest.raises(ValueError, match="increasing"):
        phase_errors(reference()[::-1], edges, PERIOD)
    with pytest.raises(ValueError, match="NaN"):
        phase_errors(reference(), np.append(edges, np.nan), PERIOD)
    with pytest.raises(ValueError):
        phase_errors(reference(), [], PERIOD)
    with pytest.raises(ValueError, match="period"):
        phase_errors(reference(), edges, 0.0)
    with pytest.raises(ValueError, match="follows"):
        phase_errors(reference(10), edges[50:], PERIOD)
    with pytest.raises(ValueError, match="cycles"):
        lock_state(reference(), edges, PERIOD, cycles=0)

    with pytest.raises(ValueError, match="samples"):
        settling_time([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 1.0)
    with pytest.raises(ValueError, match="band"):
        settling_time([0.0, 1.0], [0.0, 0.0], 0.0, -1.0)
    with pytest.raises(ValueError, match="step"):
        step_difference([0.0, 1.0], [0.0, 1.0], [0.0, 1.0], [0.0, 1.0], 0.0)
