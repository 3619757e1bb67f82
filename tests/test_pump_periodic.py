import re

import numpy as np
import pytest

from jelra import spice
from jelra.characterise.pump import PERIOD, START, TAIL_GUARD, periodic

VDD = 1.8
STEP = 1e-12
WIDTH = 300e-12
RESETS = (64e-12, 36e-12)


def trapezoid(time, rise, fall, edge=20e-12):
    return VDD * np.clip(np.minimum((time - rise) / edge + 0.5, (fall - time) / edge + 0.5), 0, 1)


def box(time, start, stop):
    return ((time >= start) & (time < stop)).astype(float)


def record(delays, names):
    """Reference edges each period, fb at each cycle's delay, UP and DN 100 ps after their inputs until a common
    reset, currents that follow with the reset lags, 1 uA into out between pulses, and V(dump) 3 mV above out."""
    time = np.arange(0, START + (len(delays) - 0.5) * PERIOD + 0.1e-9, STEP)
    data = {name: np.zeros_like(time) for name in names + ["v(out)", "v(xcp.dnout)"]}
    data["time"] = time
    data["v(xcp.upb)"] = np.full_like(time, VDD)
    data["v(xcp.upout)"] = np.full_like(time, VDD)
    pulses = np.zeros_like(time)
    for cycle, delay in enumerate(delays):
        edge = START + cycle * PERIOD
        reset = edge + max(delay, 0.0) + 100e-12 + WIDTH
        up_rise, down_rise = edge + 100e-12, edge + delay + 100e-12
        data["v(ref)"] += trapezoid(time, edge, edge + PERIOD / 2)
        data["v(fb)"] += trapezoid(time, edge + delay, edge + delay + 350e-12)
        data["v(up)"] += trapezoid(time, up_rise, reset)
        data["v(dn)"] += trapezoid(time, down_rise, reset)
        data["v(xcp.upb)"] -= trapezoid(time, up_rise + 40e-12, reset + 40e-12)
        data["v(xcp.upout)"] -= trapezoid(time, up_rise + 60e-12, reset + RESETS[0])
        data["v(xcp.dnout)"] += trapezoid(time, down_rise + 20e-12, reset + RESETS[1])
        up = box(time, up_rise + 70e-12, reset + RESETS[0])
        down = box(time, down_rise + 30e-12, reset + RESETS[1])
        data["i(vout)"] += 100e-6 * up - 130e-6 * down
        pulses = np.maximum(pulses, np.maximum(up, down))
    data["i(vout)"] += 1e-6 * (1 - pulses)
    data["i(vcore)"] -= 300e-6
    data["v(out)"] += 0.9
    data["v(xcp.dump)"] = data["v(out)"] + 3e-3
    return data


class Corner:
    name, vdd = "tt", VDD

    def preamble(self, *parents):
        return "* models\n"


@pytest.fixture
def fake_run(monkeypatch):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        stop = float(re.search(r"^\.tran 1p (\S+)", deck, re.M)[1])
        names = ["time"] + re.search(r"wrdata code4\.dat (.*)", deck)[1].split()
        cycles = round((stop - 0.1e-9 - START) / PERIOD + 0.5)
        delays = [0.0] * 3 + [40e-12] * (cycles - 3)
        data = record(delays, names)
        folder.mkdir(parents=True, exist_ok=True)
        table = np.column_stack([data[key] for key in names])
        np.savetxt(folder / "code4.dat", table, header=" ".join(names), comments="", fmt="%.12e")
        return "", 3.0

    monkeypatch.setattr(spice, "run", run)
    return decks


SHAPE = (np.array([-0.2e-9, -0.01e-9, 0.01e-9, 0.34e-9, 0.36e-9, 0.6e-9]), np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0]))


def test_periodic_reads_the_tail_with_the_reset_lags(tmp_path, fake_run):
    shape = SHAPE
    result = periodic(Corner(), tmp_path, shape, [(0.9, 40e-12)], (4,), settle=3, each=3, resets=RESETS)
    window = PERIOD - 100e-12 - WIDTH - RESETS[0] - TAIL_GUARD
    assert result["tail_window"] == pytest.approx(window, abs=1e-12)
    assert result["tail"] == pytest.approx(1e-6 * window, rel=1e-3)
    assert result["t_pfd"] == pytest.approx(WIDTH, abs=0.5e-12)
    assert result["t_gate"] == pytest.approx(40e-12, abs=0.5e-12)
    assert result["power"] == pytest.approx(VDD * 300e-6, rel=1e-6)
    assert "dump" not in result


def test_periodic_without_reset_lags_reads_no_tail(tmp_path, fake_run):
    shape = SHAPE
    result = periodic(Corner(), tmp_path, shape, [(0.9, 40e-12)], (4,), settle=3, each=3)
    assert "tail" not in result


def test_periodic_reads_the_dump_node_on_each_point(tmp_path, fake_run):
    shape = SHAPE
    result = periodic(Corner(), tmp_path, shape, [(0.9, 40e-12)], (4,), settle=3, each=3, dump=True)
    assert result["dump"] == pytest.approx(np.array([[3e-3, 3e-3]]), abs=1e-9)
    assert result["dump_change"] == pytest.approx(0.0, abs=1e-9)
    header = (tmp_path / "code4.dat").read_text().split("\n", 1)[0]
    assert header.split()[-4:] == ["v(out)", "v(xcp.dump)", "v(xcp.upout)", "v(xcp.dnout)"]


def test_a_dump_run_starts_at_its_own_point(tmp_path, fake_run):
    point = (0.35, 40e-12)
    periodic(Corner(), tmp_path, SHAPE, [point], (4,), settle=3, each=3, dump=True, start=point)
    assert "vout out 0 0.35\n" in fake_run[0]
    periodic(Corner(), tmp_path, SHAPE, [point], (4,), settle=3, each=3, dump=True)
    assert "vout out 0 pwl(0.0000000e+00 0.9000 " in fake_run[1]
