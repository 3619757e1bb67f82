import math

import numpy as np
import pytest

from jelra.measure.spur import reference_spur, ripple_amplitude, spur_dbc

FREF = 160e6
KVCO = 150e6


def tuning_voltage(amplitude, phase, cycles, points=200, second=None, seed=3):
    time = np.arange(round(cycles * points) + 1) / (points * FREF)
    second = 0.5 * amplitude if second is None else second
    noise = np.random.default_rng(seed).normal(0.0, 0.02 * amplitude, time.size)
    vctrl = (0.9 + amplitude * np.sin(2 * np.pi * FREF * time + phase)
             + second * np.sin(4 * np.pi * FREF * time + 0.7) + noise)
    return time, vctrl


@pytest.mark.parametrize("amplitude", [0.5e-3, 3.8e-3, 20e-3])
@pytest.mark.parametrize("phase", [0.0, 1.1, 2.9])
def test_known_tone_is_recovered(amplitude, phase):
    time, vctrl = tuning_voltage(amplitude, phase, cycles=40)
    assert ripple_amplitude(time, vctrl, FREF) == pytest.approx(amplitude, rel=0.01)


def test_second_harmonic_alone_gives_little_at_fref():
    time, vctrl = tuning_voltage(0.0, 0.0, cycles=32.6, second=10e-3)
    assert ripple_amplitude(time, vctrl, FREF) < 10e-6


@pytest.mark.parametrize("cycles", [12.37, 20.5, 33.91])
def test_record_of_fractional_length(cycles):
    time, vctrl = tuning_voltage(3.8e-3, 0.4, cycles=cycles)
    assert ripple_amplitude(time, vctrl, FREF) == pytest.approx(3.8e-3, rel=0.01)


def test_only_the_last_cycles_are_used():
    time, vctrl = tuning_voltage(2e-3, 0.0, cycles=30.4)
    early = time < 10 / FREF
    vctrl[early] += 30e-3 * np.sin(2 * np.pi * FREF * time[early])

    assert ripple_amplitude(time, vctrl, FREF) > 2.2e-3
    assert ripple_amplitude(time, vctrl, FREF, cycles=16) == pytest.approx(2e-3, rel=0.01)


def test_sparse_simulator_steps_are_resampled():
    time, vctrl = tuning_voltage(3.8e-3, 0.2, cycles=24.3, points=400)
    keep = np.sort(np.random.default_rng(5).choice(time.size, size=time.size // 3, replace=False))
    assert ripple_amplitude(time[keep], vctrl[keep], FREF) == pytest.approx(3.8e-3, rel=0.01)


def test_hand_computed_spur():
    # 20 log10(150e6 * 3.8e-3 / 320e6) = 20 log10(1.781e-3)
    assert spur_dbc(3.8e-3, KVCO, FREF) == pytest.approx(-54.99, abs=0.01)
    assert spur_dbc(7.6e-3, KVCO, FREF) == pytest.approx(-54.99 + 20 * math.log10(2), abs=0.01)


def test_reference_spur_from_a_trace():
    time, vctrl = tuning_voltage(3.8e-3, 0.6, cycles=40)
    spur, amplitude = reference_spur(time, vctrl, FREF, KVCO)
    assert amplitude == pytest.approx(3.8e-3, rel=0.01)
    assert spur == pytest.approx(-55.0, abs=0.1)


def test_garbled_traces_are_refused():
    time, vctrl = tuning_voltage(3.8e-3, 0.0, cycles=20)

    with_nan = vctrl.copy()
    with_nan[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        ripple_amplitude(time, with_nan, FREF)

    with_inf = vctrl.copy()
    with_inf[-1] = np.inf
    with pytest.raises(ValueError):
        ripple_amplitude(time, with_inf, FREF)

    swapped = time.copy()
    swapped[[50, 51]] = swapped[[51, 50]]
    with pytest.raises(ValueError, match="increasing"):
        ripple_amplitude(swapped, vctrl, FREF)

    with pytest.raises(ValueError, match="samples"):
        ripple_amplitude(time, vctrl[:-1], FREF)

    with pytest.raises(ValueError):
        ripple_amplitude([], [], FREF)


def test_short_or_coarse_records_are_refused():
    time, vctrl = tuning_voltage(3.8e-3, 0.0, cycles=7.9)
    with pytest.raises(ValueError, match="cycles"):
        ripple_amplitude(time, vctrl, FREF)

    time, vctrl = tuning_voltage(3.8e-3, 0.0, cycles=20)
    with pytest.raises(ValueError, match="cycles"):
        ripple_amplitude(time, vctrl, FREF, cycles=21)
    with pytest.raises(ValueError, match="cycles"):
        ripple_amplitude(time, vctrl, FREF, cycles=4)

    time, vctrl = tuning_voltage(3.8e-3, 0.0, cycles=20, points=40)
    with pytest.raises(ValueError, match="samples"):
        ripple_amplitude(time, vctrl, FREF)


@pytest.mark.parametrize("amplitude, kvco, fref", [(0.0, KVCO, FREF), (-1e-3, KVCO, FREF),
                                                    (1e-3, 0.0, FREF), (1e-3, KVCO, math.nan)])
def test_spur_of_bad_numbers_is_refused(amplitude, kvco, fref):
    with pytest.raises(ValueError):
        spur_dbc(amplitude, kvco, fref)
