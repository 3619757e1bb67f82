import numpy as np
import pytest

from jelra.benches.loop import EDGE, PERIOD, reference_edges, reference_pwl
from jelra.measure.edges import crossings

VDD = 1.8


def pwl_waveform(text):
    values = np.array(text.split(), dtype=float)
    return values[0::2], values[1::2]


def test_step_moves_reference_edges_earlier():
    lead_in = np.array([10e-9, 16.25e-9])
    rising = reference_edges(lead_in, 10, 4, 200e-12)
    assert rising[:2] == pytest.approx(lead_in)
    steps = np.diff(rising[2:])
    assert steps[:3] == pytest.approx([PERIOD] * 3)
    assert steps[3] == pytest.approx(PERIOD - 200e-12)
    assert steps[4:] == pytest.approx([PERIOD] * 5)


def test_pwl_crosses_mid_supply_half_an_edge_after_each_start():
    starts = np.array([2e-9, 8.25e-9, 14.5e-9])
    time, voltage = pwl_waveform(reference_pwl(starts, VDD))
    assert crossings(time, voltage, VDD / 2) == pytest.approx(starts + EDGE / 2)
    falling = crossings(time, voltage, VDD / 2, rising=False)
    assert falling == pytest.approx(starts + PERIOD / 2 + EDGE / 2)


def test_short_lead_in_cycle_keeps_a_high_phase():
    starts = np.array([4.0e-9, 5.3e-9, 11.55e-9])
    time, voltage = pwl_waveform(reference_pwl(starts, VDD))
    assert np.all(np.diff(time) > 0)
    assert len(crossings(time, voltage, VDD / 2)) == 3
