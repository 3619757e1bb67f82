from pathlib import Path

import numpy as np
import pytest

from jelra.characterise.pump import (PERIOD, START, cell_nodes, charge_gain_error_pct, dump_tracking, missing_nodes,
                                     switch_in_errors, worst)

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 1e-12
UP_IN, DN_IN = 160e-12, 110e-12


def trapezoid(time, rise, fall, edge=40e-12):
    return VDD * np.clip(np.minimum((time - rise) / edge + 0.5, (fall - time) / edge + 0.5), 0, 1)


def record(cycles=3, slope=20.0, offsets=None, drift=0.0, out=0.9):
    """upout low from UP_IN to 500 ps after each edge and dnout high from DN_IN to 450 ps; V(dump) - V(out) is
    `slope` volts a second from each edge plus an offset for each cycle, so each switch-in instant reads its own
    value. The record ends 0.1 ns after the last cycle, as the periodic run does."""
    offsets = [0.0] * cycles if offsets is None else offsets
    time = np.arange(0, START + (cycles - 0.5) * PERIOD + 0.1e-9, STEP)
    data = {"time": time, "v(out)": np.full_like(time, out), "v(xcp.upout)": np.full_like(time, VDD),
            "v(xcp.dnout)": np.zeros_like(time)}
    error = np.zeros_like(time)
    for cycle in range(cycles):
        edge = START + cycle * PERIOD
        data["v(xcp.upout)"] -= trapezoid(time, edge + UP_IN, edge + 500e-12)
        data["v(xcp.dnout)"] += trapezoid(time, edge + DN_IN, edge + 450e-12)
        inside = np.abs(time - edge) < PERIOD / 2
        error[inside] = slope * (time[inside] - edge) + offsets[cycle] + drift * cycle
    data["v(xcp.dump)"] = data["v(out)"] + error
    return data


def errors_of(data, cycle=1):
    columns = [data[name] for name in ("time", "v(xcp.dump)", "v(out)", "v(xcp.upout)", "v(xcp.dnout)")]
    return switch_in_errors(*columns, VDD / 2, START + cycle * PERIOD)


# switch-in errors

def test_errors_at_the_switch_in_instants():
    up, down = errors_of(record())
    assert up == pytest.approx(20.0 * UP_IN, abs=1e-6)
    assert down == pytest.approx(20.0 * DN_IN, abs=1e-6)


def test_errors_keep_their_sign_and_ignore_out():
    up, down = errors_of(record(slope=-20.0, out=0.35))
    assert up == pytest.approx(-20.0 * UP_IN, abs=1e-6)
    assert down == pytest.approx(-20.0 * DN_IN, abs=1e-6)


def test_the_switch_out_edges_are_not_taken():
    # upout rises and dnout falls at 500 and 450 ps, where the error is 10 and 9 mV
    up, down = errors_of(record())
    assert abs(up - 10e-3) > 5e-3 and abs(down - 9e-3) > 5e-3


def test_a_gate_that_never_switches_in_fails():
    data = record()
    data["v(xcp.dnout)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="dnout switches in 0 times"):
        errors_of(data)
    data = record()
    data["v(xcp.upout)"] = np.full_like(data["time"], VDD)
    with pytest.raises(ValueError, match="upout"):
        errors_of(data)


def test_a_gate_that_switches_twice_fails():
    data = record()
    data["v(xcp.upout)"] -= trapezoid(data["time"], START + PERIOD + 2e-9, START + PERIOD + 2.5e-9)
    with pytest.raises(ValueError, match="2 times"):
        errors_of(data)


def test_a_garbled_record_or_a_cycle_outside_it_fails():
    data = record()
    data["v(xcp.dump)"][int((START + PERIOD + 50e-12) / STEP)] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        errors_of(data)
    data = record()
    data["v(out)"] = data["v(out)"][:-1]
    with pytest.raises(ValueError):
        errors_of(data)
    with pytest.raises(ValueError, match="not inside"):
        errors_of(record(), cycle=3)
    with pytest.raises(ValueError, match="not inside"):
        dump_tracking(record(), [(0, 2)], VDD / 2)


def test_tracking_reads_the_last_cycle_of_each_point():
    data = record(cycles=7, offsets=(0.0, 1e-3, 1e-3, -4e-3, -4e-3, 2e-3, 2e-3))
    errors, change = dump_tracking(data, [(1, 2), (3, 2), (5, 2)], VDD / 2)
    expected = np.array([[20.0 * UP_IN, 20.0 * DN_IN]]) + np.array([[1e-3], [-4e-3], [2e-3]])
    assert errors == pytest.approx(expected, abs=1e-6)
    assert change == pytest.approx(0.0, abs=1e-6)
    assert worst(errors) == pytest.approx(-4e-3 + 20.0 * DN_IN, abs=1e-6)


def test_tracking_gives_the_change_from_the_cycle_before():
    data = record(cycles=4, drift=0.3e-3)
    _, change = dump_tracking(data, [(1, 3)], VDD / 2)
    assert change == pytest.approx(0.3e-3, abs=1e-6)


def test_tracking_needs_the_dump_node_and_two_cycles():
    data = record()
    del data["v(xcp.dump)"]
    with pytest.raises(KeyError):
        dump_tracking(data, [(0, 2)], VDD / 2)
    with pytest.raises(ValueError, match="two cycles"):
        dump_tracking(record(), [(1, 1)], VDD / 2)


# worst by magnitude

def test_worst_keeps_the_sign_in_either_order():
    assert worst([3e-3, -5e-3, 4e-3]) == -5e-3
    assert worst([-5e-3, 4e-3, 3e-3]) == -5e-3
    assert worst([-3e-3, 5e-3, -4e-3]) == 5e-3
    assert worst([5e-3, -4e-3]) == 5e-3
    assert worst(np.array([[1e-3, -2e-3], [0.5e-3, 1.5e-3]])) == -2e-3


def test_worst_of_nothing_or_a_garbled_value_fails():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1e-3, float("nan")])


# charge gain

def test_charge_gain_error_against_the_up_current():
    assert charge_gain_error_pct(104e-6, 100e-6) == pytest.approx(4.0)
    assert charge_gain_error_pct(95e-6, 100e-6) == pytest.approx(-5.0)
    assert charge_gain_error_pct(100e-6, 50e-6) == pytest.approx(100.0)


def test_charge_gain_error_rejects_garbled_input():
    for gain, iup in ((1e-4, 0.0), (1e-4, -1e-4), (float("nan"), 1e-4), (1e-4, float("inf"))):
        with pytest.raises(ValueError):
            charge_gain_error_pct(gain, iup)


# the netlist's nodes

STEERED = (CASES / "pump_cells_steered.spice").read_text()

PRESENT = (CASES / "pump_cells_present.spice").read_text()


def test_nodes_of_the_steered_pump():
    nodes = cell_nodes(STEERED, "jelra_cp")
    assert {"dump", "upout", "dnout", "upb", "out"} <= nodes
    assert not any("=" in node for node in nodes)
    assert missing_nodes(STEERED, "jelra_cp", ("dump", "upout", "dnout")) == []


def test_nodes_of_another_cell_or_a_comment_do_not_count():
    assert missing_nodes(PRESENT, "jelra_cp", ("dump", "upout", "dnout")) == ["dump", "upout", "dnout"]
    assert missing_nodes(PRESENT, "JELRA_CP", ("DUMP", "upb")) == ["DUMP"]


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(ValueError, match="no whole subcircuit"):
        cell_nodes(PRESENT, "jelra_vco")
    with pytest.raises(ValueError, match="no whole subcircuit"):
        cell_nodes(STEERED.split(".ends")[0], "jelra_cp")
