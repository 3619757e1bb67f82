import re
from pathlib import Path

import numpy as np
import pytest

from jelra import spice
from jelra.benches import pump as bench
from jelra.characterise.pump import (DUMP_POINT_CYCLES, DUMP_SETTLE_CYCLES, DUMP_VCTRLS, LOCK_DELAYS,
                                     LOCK_POINT_CYCLES, LOCK_SETTLE_CYCLES, LOCK_STEP, PERIOD, SHAPE_STOP, START,
                                     WIDER_STEP)

CASES = Path(__file__).parent / "cases"
SKEW = 0.5e-12
BALANCE = (LOCK_DELAYS[2] + LOCK_DELAYS[3]) / 2 + 0.3e-12
GAIN = 104e-6
DUMP = {0.9: (3e-3, -12e-3), 0.35: (5e-3, 2e-3), 1.45: (-1e-3, 8e-3)}
SWITCHED = {"up": (70e-12, 64e-12), "down": (30e-12, 36e-12), "t_inv_start": 40e-12, "t_inv_reset": 28e-12,
            "t_inv": 34e-12, "change": 0.1e-12, "t_gate": 45e-12, "cpu": 5.0}


class Runs:
    """Fakes of the bench's runs, recording the periodic calls."""

    def __init__(self, dump_change=0.1e-3, balance=BALANCE):
        self.calls = []
        self.dump_change = dump_change
        self.balance = balance
        self.stop = None

    def static(self, corner, folder, sweeps=True, points=()):
        values = {f"idn_code{code}": 1e-4 * (1.18 + 0.0328 * code) for code in range(8)}
        return {**values, "iup": 1e-4, "vmid_ohm": 14880.0, "cp_power": 450e-6, "cpu": 1.0}

    def shape(self, corner, folder, stop=None):
        self.stop = stop
        offsets = np.array([-0.2e-9, -0.04e-9, 0.04e-9, 0.30e-9, 0.38e-9, 0.6e-9])
        return (offsets, np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])), 2.0

    def switching(self, corner, folder, shape, full):
        assert full == (1e-4, 1e-4 * (1.18 + 0.0328 * 4))
        return dict(SWITCHED)

    def periodic(self, corner, folder, shape, points, codes, settle, each, resets=None, dump=False, start=None):
        self.calls.append({"points": list(points), "resets": resets, "dump": dump, "start": start, "settle": settle,
                           "each": each})
        lag = np.array([delay for _, delay in points]) + SKEW
        history = (0.0 - self.balance) * GAIN * np.ones(settle)
        result = {"cpu": 10.0, "lag": lag, "charge": {4: (lag - self.balance) * GAIN}, "settle": {4: history},
                  "step": {4: 0.01e-15}, "skew": SKEW, "t_pfd": 300e-12, "t_gate": 45e-12, "power": 500e-6}
        if resets is not None:
            result["tail"], result["tail_window"] = 0.3e-15, 5.2e-9
        if dump:
            result["dump"] = np.array([DUMP[vctrl] for vctrl, _ in points])
            result["dump_change"] = self.dump_change
        return result

    def read(self, path, names):
        if path.name.startswith("sweep"):
            sweep = np.linspace(0.3, 1.5, 241)
            return {"vsweep": sweep, names[1]: 1e-4 * (1 + 0.001 * sweep)}
        time = np.arange(0, START + 4 * PERIOD, 1e-11)
        return {name: np.full_like(time, 2e-9) if name.startswith("i(") else np.zeros_like(time) for name in names} \
            | {"time": time}


@pytest.fixture
def runs(monkeypatch, tmp_path):
    fake = Runs()
    monkeypatch.setattr(bench, "static", fake.static)
    monkeypatch.setattr(bench, "feedback_shape", fake.shape)
    monkeypatch.setattr(bench, "switching", fake.switching)
    monkeypatch.setattr(bench, "periodic", fake.periodic)
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: ("", 1.0))
    monkeypatch.setattr(spice, "read_wrdata", fake.read)
    return fake


def use_netlist(monkeypatch, tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    corner = spice.Corner({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(path),
                           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                           "SIGNOFF_CORNER": "tt"})
    monkeypatch.setattr(spice, "Corner", lambda: corner)


def figures(text):
    return {name: value for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_steered_pump_prints_every_figure(monkeypatch, tmp_path, capsys, runs):
    use_netlist(monkeypatch, tmp_path, (CASES / "pump_cells_steered.spice").read_text())
    bench.main()
    found = figures(capsys.readouterr().out)
    assert found["t_inv_ps"] == "34.00" and found["t_gate_ps"] == "45.00"
    assert found["t_inv_start_ps"] == "40.00" and found["t_inv_reset_ps"] == "28.00"
    assert found["ratio_target"] == f"{1 + 2 * 34 / 300:.4f}"
    assert float(found["static_offset_ps"]) == pytest.approx(BALANCE * 1e12, abs=0.01)
    assert found["charge_gain_error_pct"] == "4.00"
    assert found["cp_static_power_uw"] == "450.0"
    assert found["dump_error_mv_0900_dn"] == "-12.00" and found["dump_error_mv_0350_up"] == "5.00"
    assert found["dump_error_mv_1450_dn"] == "8.00"
    assert found["dump_tracking_mv"] == "-12.00"

    # the tail is read with the currents' reset lags, and each dump run sits at the balance from its start
    lock, *dumps = runs.calls
    assert lock["resets"] == (64e-12, 36e-12) and not lock["dump"] and lock["start"] is None
    assert [call["points"][0][0] for call in dumps] == list(DUMP_VCTRLS)
    for call in dumps:
        assert call["dump"] and len(call["points"]) == 1 and call["start"] == call["points"][0]
        assert call["points"][0][1] + SKEW == pytest.approx(BALANCE, abs=1e-15)


def test_pump_without_a_dump_node_fails_and_prints_no_dump_figure(monkeypatch, tmp_path, capsys, runs):
    use_netlist(monkeypatch, tmp_path, (CASES / "pump_cells_present.spice").read_text())
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert "no node dump, upout, dnout" in captured.err
    found = figures(captured.out)
    assert found["t_inv_ps"] == "34.00"
    assert not any(name.startswith("dump") for name in found)
    assert not any(call["dump"] for call in runs.calls)


def test_dump_run_out_of_steady_state_fails(monkeypatch, tmp_path, capsys, runs):
    runs.dump_change = 2e-3
    use_netlist(monkeypatch, tmp_path, (CASES / "pump_cells_steered.spice").read_text())
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    assert "switch-in error by 2.000 mV" in capsys.readouterr().err


def test_netlist_without_the_pump_fails(monkeypatch, tmp_path, capsys, runs):
    use_netlist(monkeypatch, tmp_path, ".subckt jelra_pfd vdd vss ref fb refo up dn wide\n.ends\n")
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    assert "no whole subcircuit jelra_cp" in capsys.readouterr().err
    assert not runs.calls


def test_balance_beyond_the_lock_delays_is_bracketed_finely(monkeypatch, tmp_path, capsys, runs):
    runs.balance = LOCK_DELAYS[-1] + 20e-12
    use_netlist(monkeypatch, tmp_path, (CASES / "pump_cells_steered.spice").read_text())
    bench.main()
    found = figures(capsys.readouterr().out)
    assert float(found["static_offset_ps"]) == pytest.approx(runs.balance * 1e12, abs=0.01)
    lock, wider, finer, *dumps = runs.calls
    assert [delay for _, delay in wider["points"]][0] == pytest.approx(LOCK_DELAYS[-1] + WIDER_STEP)
    steps = np.diff([LOCK_DELAYS[-1]] + [delay for _, delay in finer["points"]] + [LOCK_DELAYS[-1] + WIDER_STEP])
    assert np.all(steps <= LOCK_STEP + 1e-15) and len(dumps) == len(DUMP_VCTRLS)


def test_runs_take_the_bench_lengths(monkeypatch, tmp_path, capsys, runs):
    use_netlist(monkeypatch, tmp_path, (CASES / "pump_cells_steered.spice").read_text())
    bench.main()
    found = figures(capsys.readouterr().out)
    assert runs.stop == SHAPE_STOP
    lock, *dumps = runs.calls
    assert (lock["settle"], lock["each"]) == (LOCK_SETTLE_CYCLES, LOCK_POINT_CYCLES)
    assert all((call["settle"], call["each"]) == (DUMP_SETTLE_CYCLES, DUMP_POINT_CYCLES) for call in dumps)
    assert f"offset_cycle{LOCK_SETTLE_CYCLES - 1}_ps" in found and f"offset_cycle{LOCK_SETTLE_CYCLES}_ps" not in found
