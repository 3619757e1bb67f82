from pathlib import Path

import numpy as np
import pytest

from jelra import spice
from jelra.model import deck
from jelra.model.runs import lock_time

CASES = Path(__file__).parent / "cases"
PERIOD = 6.25e-9


def test_reference_step_and_frequency_change():
    # edges at 2, 8.25, 14.5 ns; from 14 ns on 200 ps earlier; from 20 ns on at 200 MHz
    reference = deck.Reference(start=2e-9, step=200e-12, step_time=14e-9, new_frequency=200e6, change_time=20e-9)
    edges = reference.edges(40e-9)
    expected = np.array([2, 8.25, 14.5, 20.75, 25.75, 30.75, 35.75]) * 1e-9
    expected[2:] -= 200e-12
    assert edges == pytest.approx(expected, abs=1e-15)


def test_reference_refuses_a_step_that_swallows_a_period():
    with pytest.raises(ValueError):
        deck.Reference(start=2e-9, step=5e-9, step_time=10e-9).edges(40e-9)


def test_register_vectors():
    text = deck.register_vectors([(100e-9, 0, 0x2F)], 1e-6, release=20e-9)
    lines = [line.split() for line in text.strip().splitlines()]
    assert len(lines) == 4
    assert all(len(line) == len(deck.REGISTER_BITS) + 1 for line in lines)
    # write of 0x2f to address 0: rst_n 1, we 1, addr 0 0, wdata bits 0 to 7 = 1 1 1 1 0 1 0 0
    assert lines[2] == ["1.000000e-07", "1s", "1s", "0s", "0s", "1s", "1s", "1s", "1s", "0s", "1s", "0s", "0s"]
    assert lines[3][2] == "0s" and float(lines[3][0]) == pytest.approx(100e-9 + PERIOD)
    assert lines[0][1] == "0s" and lines[1][1] == "1s"


def test_register_vectors_refuse_bad_writes():
    with pytest.raises(ValueError):
        deck.register_vectors([(10e-9, 0, 1)], 1e-6, release=20e-9)
    with pytest.raises(ValueError):
        deck.register_vectors([(100e-9, 4, 1)], 1e-6)
    with pytest.raises(ValueError):
        deck.register_vectors([(100e-9, 0, 256)], 1e-6)
    with pytest.raises(ValueError):
        deck.register_vectors([(2e-6, 0, 1)], 1e-6)


@pytest.mark.parametrize("n", range(16, 32))
def test_divider_divides_by_its_program(n):
    found = deck.divider_edges(n, 10 * n)
    assert set(np.diff(found)) == {n}


def test_divider_program_bits():
    # N = 30 is p = 1110 and N = 31 is p = 1111; a swapped bit order would give 23 and 31
    bits = deck.Presets(band=5, n=30, trim=4).bits()
    assert [bits[f"p{index}"] for index in range(4)] == [0, 1, 1, 1]
    assert [bits[f"band{index}"] for index in range(4)] == [1, 0, 1, 0]
    assert [bits[f"trim{index}"] for index in range(3)] == [0, 0, 1]
    with pytest.raises(ValueError):
        deck.divider_edges(32, 100)
    with pytest.raises(ValueError):
        deck.Presets(band=16).bits()


def lock_case(error, missing=()):
    ref = 1e-6 + PERIOD * np.arange(len(error))
    feedback = np.delete(ref + np.asarray(error), list(missing))
    return ref, feedback


def test_lock_time_on_a_settled_error():
    # 50 ps early for 100 cycles, then 2 ps early: the first clean window of 32 ends on edge 131
    error = np.where(np.arange(300) < 100, -50e-12, -2e-12)
    ref, feedback = lock_case(error)
    assert lock_time(ref, feedback) == pytest.approx(ref[131])


def test_lock_time_needs_one_feedback_edge_a_cycle():
    # a lost feedback edge at 200 restarts the count, so lock comes on edge 232
    error = np.where(np.arange(300) < 100, -50e-12, -2e-12)
    ref, feedback = lock_case(error, missing=[200])
    assert lock_time(ref, feedback) == pytest.approx(ref[232])


def test_lock_time_spread_both_ways():
    # alternating 0 and 9 ps passes, 0 and 11 ps does not, whichever comes first
    for pattern in ((0.0, 9e-12), (9e-12, 0.0)):
        error = np.tile(pattern, 50)
        ref, feedback = lock_case(-np.asarray(error))
        assert lock_time(ref, feedback) == pytest.approx(ref[31])
    for pattern in ((0.0, 11e-12), (11e-12, 0.0)):
        ref, feedback = lock_case(-np.tile(pattern, 50))
        assert lock_time(ref, feedback) is None


def test_lock_time_rejects_short_or_garbled_records():
    ref, feedback = lock_case(np.full(20, -2e-12))
    with pytest.raises(ValueError):
        lock_time(ref, feedback)
    ref, feedback = lock_case(np.full(100, -2e-12))
    feedback[10] = np.nan
    with pytest.raises(ValueError):
        lock_time(ref, feedback)


def test_feedback_rebuilt_from_the_phase():
    # 4.8 GHz from phase -0.25; edges at every 30th carrier crossing plus the gate delay and up to a 4 ps step
    time = np.linspace(0, 100e-9, 50001)
    cycles = -0.25 + 4.8e9 * time
    counts = np.arange(9, 400, 30)
    true = (counts + 0.25) / 4.8e9 + deck.FEEDBACK_DELAY
    late = true + np.random.default_rng(1).uniform(0, 4e-12, counts.size)
    assert deck.carrier_edges(time, cycles, late) == pytest.approx(true, abs=1e-15)
    with pytest.raises(ValueError):
        deck.carrier_edges(time, cycles, late - 30e-12)
    with pytest.raises(ValueError):
        deck.carrier_edges(time, cycles[::-1], late)


def test_feedback_read_a_vcd_unit_early_keeps_its_crossing():
    # an edge on its crossing plus the gate delay, written up to 1 fs early by the vcd's time unit
    time = np.linspace(0, 100e-9, 50001)
    cycles = -0.25 + 4.8e9 * time
    counts = np.arange(9, 400, 30)
    true = (counts + 0.25) / 4.8e9 + deck.FEEDBACK_DELAY
    early = true - np.where(counts % 60 == 9, 0.6e-15, 0.0)
    assert deck.carrier_edges(time, cycles, early) == pytest.approx(true, abs=1e-16)
    with pytest.raises(ValueError):
        deck.carrier_edges(time, cycles, true - 3e-15)


def test_events_read_from_a_vcd_file():
    digital = deck.read_vcd(CASES / "model_events.vcd")
    assert deck.rising(digital, "dfb") == pytest.approx([1e-9, 4e-9])
    assert deck.bus_value(digital, "dband", 2, 1e-9) == 1
    assert deck.bus_value(digital, "dband", 2, 3e-9) == 2
    with pytest.raises(ValueError):
        deck.bus_value(digital, "dband", 2, 5e-9)


def test_garbled_vcd_fails():
    with pytest.raises(spice.SimulationError):
        deck.read_vcd(CASES / "model_events_garbled.vcd")
    with pytest.raises(spice.SimulationError):
        deck.read_vcd(CASES / "model_no_such_file.vcd")


def raw_file(path, points, values):
    header = ("Title: case\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              f"No. Points: {points}\nVariables:\n\t0\ttime\ttime\n\t1\tv(cycles)\tvoltage\nBinary:\n")
    path.write_bytes(header.encode() + np.asarray(values, dtype="<f8").tobytes())


def test_binary_raw_read(tmp_path):
    raw_file(tmp_path / "run.raw", 3, [0, 1, 1e-9, 2, 2e-9, 3])
    data = deck.read_raw(tmp_path / "run.raw")
    assert data["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert data["v(cycles)"] == pytest.approx([1, 2, 3])


def test_truncated_raw_fails(tmp_path):
    raw_file(tmp_path / "run.raw", 3, [0, 1, 1e-9, 2, 2e-9])
    with pytest.raises(spice.SimulationError):
        deck.read_raw(tmp_path / "run.raw")
    (tmp_path / "text.raw").write_text("Title: case\nValues:\n0 0\n")
    with pytest.raises(spice.SimulationError):
        deck.read_raw(tmp_path / "text.raw")


def test_cold_start_deck_stops_once_the_lock_flag_has_held(tmp_path):
    from dataclasses import replace

    from jelra.model import typical_fit

    fit = typical_fit()
    run = deck.Run(reference=deck.Reference(), stop=1e-6, fine_step=10e-12, coarse_step=40e-12, vctrl=0.0,
                   registers=deck.register_vectors([], 1e-6), library=tmp_path / "logic.so", name="early",
                   lock_hold=3e-6)
    text = deck.build(fit, run, tmp_path, "header.spice", "netlist.spice")
    assert "rise_delay=3.0000e-06" in text and "inertial_delay=true" in text
    assert "alockheld dlock dlockheld lock_filter" in text
    control = text.split(".control")[1]
    assert control.index("stop when v(lockstop) > 0.5") < control.index("tran ")
    assert "lockstop" not in deck.build(fit, replace(run, lock_hold=None), tmp_path, "header.spice", "netlist.spice")
    with pytest.raises(ValueError):
        deck.build(fit, replace(run, lock_hold=0.0), tmp_path, "header.spice", "netlist.spice")
    with pytest.raises(ValueError):
        deck.build(fit, replace(run, registers=None, library=None, presets=deck.Presets(band=9)), tmp_path,
                   "header.spice", "netlist.spice")
