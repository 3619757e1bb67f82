from pathlib import Path

import numpy as np
import pytest

from jelra import spice
from jelra.benches.pump import (charge, edges, inverter_delay, overlap, pulse, ratio_error_steps, ratio_target,
                                spread_pct, zero_crossing)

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
