import math

import numpy as np
import pytest

from jelra.loop_equations import Loop, spread

# hand loop: Icp 100 uA, Kvco 125 MHz/V, N 30, R1 19 kohm, C1 30 pF, C2 1.5 pF
#   K  = Icp Kvco / (N (C1 + C2)) = 1e-4 * 1.25e8 / (30 * 31.5e-12) = 1.32275e13 /s^2
#   tz = R1 C1 = 570 ns, tp = R1 C1 C2 / (C1 + C2) = 27.143 ns
#   |G(jw)| = K sqrt(1 + (w tz)^2) / (w^2 sqrt(1 + (w tp)^2))
HAND = dict(icp=100e-6, kvco=125e6, n=30, r1=19e3, c1=30e-12, c2=1.5e-12)


def hand_loop(**changes):
    return Loop(**{**HAND, **changes})


def test_gain_at_one_megahertz():
    # w = 6.28319e6, w tz = 3.5814, w tp = 0.17054
    # |G| = 1.32275e13 * 3.7184 / (3.94784e13 * 1.01444) = 1.2281
    # a lost 2 pi gives 7.72 or 0.195, a lost N gives 36.8
    assert abs(hand_loop().open_loop(1e6)) == pytest.approx(1.2281, rel=2e-3)


def test_crossover():
    # w = 7.58e6: w tz = 4.3206, w tp = 0.20574
    # |G| = 1.32275e13 * 4.4349 / (5.74564e13 * 1.02095) = 1.0001, so fc = 7.581e6 / 2 pi = 1.2065 MHz
    assert hand_loop().crossover_hz() == pytest.approx(1.2065e6, rel=5e-3)


def test_phase_margin():
    # PM = atan(w tz) - atan(w tp) = atan(4.3206) - atan(0.20574) = 76.97 - 11.63 = 65.34 deg
    assert hand_loop().phase_margin_deg() == pytest.approx(65.34, abs=0.2)


def test_bandwidth_is_closed_loop_not_crossover():
    # -3 dB where |1 + G|^2 = 2 |G|^2; at 1.7735 MHz, w = 1.11433e7:
    #   w tz = 6.3517, w tp = 0.30246, |G| = 0.6556, arg G = -180 + 81.05 - 16.83 = -115.78 deg
    #   G = -0.2851 - 0.5904j, |1 + G|^2 = 0.8597, 2 |G|^2 = 0.8596
    loop = hand_loop()
    assert loop.bandwidth_hz() == pytest.approx(1.7735e6, rel=5e-3)
    assert loop.bandwidth_hz() > 1.4 * loop.crossover_hz()
    assert abs(loop.closed_loop(loop.bandwidth_hz())) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_divider_and_gain_scale_the_crossover():
    # an N slip (N = 1) or a Kvco taken as rad/s/V moves the crossover far outside 0.5 %
    nominal = hand_loop().crossover_hz()
    assert hand_loop(n=1).crossover_hz() > 10 * nominal
    assert hand_loop(kvco=125e6 / (2 * math.pi)).crossover_hz() < 0.3 * nominal
    assert hand_loop(n=31).crossover_hz() < nominal


def test_phase_error_step_start_and_end():
    # e(t) = step (1 - K tz t^2 / (2 tp)) near zero, K tz / tp = 2.7778e14 /s^2, so e(10 ns) = 0.98611 step
    loop = hand_loop()
    time = np.linspace(0, 20e-6, 20001)
    error = loop.phase_error_step(time, 200e-12)
    assert error[0] == pytest.approx(200e-12, rel=1e-9)
    assert error[10] == pytest.approx(0.98611 * 200e-12, rel=1e-3)
    assert abs(error[-1]) < 1e-3 * 200e-12

    # type II: the error integrates to zero, so it must undershoot
    assert np.min(error) < 0
    assert abs(np.trapezoid(error, time)) < 1e-3 * 200e-12 * 1e-6


def test_phase_error_step_sign_follows_step():
    time = np.linspace(0, 2e-6, 2001)
    loop = hand_loop()
    assert np.allclose(loop.phase_error_step(time, -1.0), -loop.phase_error_step(time, 1.0))


def test_spread_stays_in_the_budget():
    rows = spread()
    assert len(rows) == 36
    assert 1.3 <= min(row["bandwidth_mhz"] for row in rows)
    assert max(row["bandwidth_mhz"] for row in rows) <= 2.3
    assert min(row["phase_margin_deg"] for row in rows) >= 62


@pytest.mark.parametrize("name, value", [("icp", 0), ("kvco", -125e6), ("n", 0), ("r1", -19e3), ("c1", 0.0),
                                         ("c2", -1e-12), ("icp", float("nan")), ("kvco", float("inf")),
                                         ("n", "30"), ("c1", None), ("r1", True)])
def test_garbled_values_raise(name, value):
    with pytest.raises(ValueError):
        hand_loop(**{name: value})


@pytest.mark.parametrize("time", [[0.0], [0.0, 1e-9, 1e-9], [1e-9, 0.0], [-1e-9, 0.0, 1e-9], [[0.0, 1e-9]]])
def test_garbled_time_raises(time):
    with pytest.raises(ValueError):
        hand_loop().phase_error_step(time, 1.0)
