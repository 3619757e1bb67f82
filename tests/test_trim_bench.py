import numpy as np
import pytest

from jelra import spice
from jelra.benches import trim
from jelra.characterise.pump import PERIOD, REFERENCE_LAG, START, edge_times, pulse_width
from jelra.measure.edges import crossings

VDD = 1.8


def trapezoid(time, rise, fall, edge=20e-12):
    return VDD * np.clip(np.minimum((time - rise) / edge + 0.5, (fall - time) / edge + 0.5), 0, 1)


def record(cycles=4, lag=0.0, width=300e-12, delays=(40e-12, 60e-12), growth=0.0):
    """Aligned inputs, UP and DN rising 100 ps after each edge, upb following UP inverted."""
    time = np.arange(0, START + (cycles - 0.5) * PERIOD, 1e-12)
    data = {"time": time}
    for name in ("v(ref)", "v(fb)", "v(up)", "v(dn)"):
        data[name] = np.zeros_like(time)
    data["v(xcp.upb)"] = np.full_like(time, VDD)
    for cycle in range(cycles):
        edge = START + cycle * PERIOD
        stretch = width + cycle * growth
        data["v(ref)"] += trapezoid(time, edge, edge + PERIOD / 2)
        data["v(fb)"] += trapezoid(time, edge + lag, edge + lag + PERIOD / 2)
        data["v(up)"] += trapezoid(time, edge + 100e-12, edge + 100e-12 + stretch)
        data["v(dn)"] += trapezoid(time, edge + 100e-12, edge + 100e-12 + stretch)
        data["v(xcp.upb)"] -= trapezoid(time, edge + 100e-12 + delays[0], edge + 100e-12 + stretch + delays[1])
    return data


def figures_input(step=0.03):
    return 100e-6, {code: 100e-6 * (1.2 + step * code) for code in range(8)}


@pytest.fixture
def corner(tmp_path):
    return spice.Corner({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                         "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "125",
                         "SIGNOFF_CORNER": "ss"})


# timing

def test_timing_of_aligned_pulses():
    t_pfd, t_inv, skew = trim.aligned_timing(record(), VDD / 2, 3)
    assert t_pfd == pytest.approx(300e-12, abs=0.1e-12)
    assert t_inv == pytest.approx(50e-12, abs=0.1e-12)
    assert skew == pytest.approx(0, abs=0.1e-12)


def test_skew_keeps_its_sign():
    assert trim.aligned_timing(record(lag=0.6e-12), VDD / 2, 3)[2] == pytest.approx(0.6e-12, abs=0.05e-12)
    assert trim.aligned_timing(record(lag=-0.6e-12), VDD / 2, 3)[2] == pytest.approx(-0.6e-12, abs=0.05e-12)


def test_settled_timing_reads_the_last_cycle():
    timing = trim.settled_timing(record(growth=0.2e-12), VDD / 2)
    assert timing["t_pfd"] == pytest.approx(300.6e-12, abs=0.1e-12)
    assert timing["t_inv"] == pytest.approx(50e-12, abs=0.1e-12)
    assert timing["change"] == pytest.approx(0.2e-12, abs=0.05e-12)


def test_settled_timing_rejects_misaligned_inputs_either_way():
    for lag in (5e-12, -5e-12):
        with pytest.raises(ValueError, match="apart"):
            trim.settled_timing(record(lag=lag), VDD / 2)


def test_settled_timing_rejects_a_drifting_detector():
    with pytest.raises(ValueError, match="still changes"):
        trim.settled_timing(record(growth=2e-12), VDD / 2)


def test_timing_needs_an_edge_on_each_input():
    data = record()
    data["v(fb)"] = np.where(data["time"] > START + 2.5 * PERIOD, 0.0, data["v(fb)"])
    with pytest.raises(ValueError, match="v\\(fb\\)"):
        trim.settled_timing(data, VDD / 2)


def test_timing_rejects_a_stage_that_does_not_invert():
    data = record()
    data["v(xcp.upb)"] = data["v(up)"].copy()
    with pytest.raises(ValueError):
        trim.aligned_timing(data, VDD / 2, 3)


def test_timing_rejects_garbled_samples():
    data = record()
    data["v(up)"][5000] = np.nan
    with pytest.raises(ValueError):
        trim.aligned_timing(data, VDD / 2, 3)
    with pytest.raises(ValueError):
        trim.settled_timing(record(cycles=1), VDD / 2, cycles=1)


# ratios and trim

def test_figures_of_a_known_trim_table():
    iup, idn = figures_input()
    result = trim.trim_figures(iup, idn, t_pfd=300e-12, t_inv=45e-12)
    assert result["ratios"][0] == pytest.approx(1.2)
    assert result["ratios"][7] == pytest.approx(1.41)
    assert result["target"] == pytest.approx(1.3)
    assert result["nominal_error"] == pytest.approx(0.02 / (0.025 * 1.32))
    assert result["trim_code"] == 3
    assert result["trim_error"] == pytest.approx(-0.01 / (0.025 * 1.29))


def test_figures_follow_a_doubled_inverter_delay():
    iup, idn = figures_input()
    result = trim.trim_figures(iup, idn, t_pfd=300e-12, t_inv=22.5e-12)
    assert result["target"] == pytest.approx(1.15)
    assert result["trim_code"] == 0
    assert result["trim_error"] == pytest.approx(0.05 / (0.025 * 1.2))


def test_figures_reject_a_current_of_the_wrong_sign():
    iup, idn = figures_input()
    with pytest.raises(ValueError, match="positive"):
        trim.trim_figures(-iup, idn, 300e-12, 45e-12)
    with pytest.raises(ValueError, match="positive"):
        trim.trim_figures(iup, {code: -value for code, value in idn.items()}, 300e-12, 45e-12)


def test_figures_flag_swapped_trim_bits():
    iup, idn = figures_input()
    assert trim.trim_figures(iup, idn, 300e-12, 45e-12)["rising"] == 1
    idn[1], idn[4] = idn[4], idn[1]
    assert trim.trim_figures(iup, idn, 300e-12, 45e-12)["rising"] == 0
    iup, idn = figures_input()
    idn[6], idn[7] = idn[7], idn[6]
    assert trim.trim_figures(iup, idn, 300e-12, 45e-12)["rising"] == 0


def test_figures_reject_a_missing_or_garbled_code():
    iup, idn = figures_input()
    del idn[5]
    with pytest.raises(ValueError, match="every code"):
        trim.trim_figures(iup, idn, 300e-12, 45e-12)
    iup, idn = figures_input()
    idn[2] = float("nan")
    with pytest.raises(ValueError):
        trim.trim_figures(iup, idn, 300e-12, 45e-12)
    with pytest.raises(ValueError):
        trim.trim_figures(iup, figures_input()[1], 300e-12, -45e-12)


# decks

def test_static_deck_holds_ideal_bias_and_every_code(corner):
    deck = trim.static_deck(corner, 25e-6)
    assert "iref ib 0 dc 2.500000e-05\n" in deck
    assert "vvmid vmid 0 0.855000\n" in deck
    assert "jelra_bias" not in deck and "jelra_pfd" not in deck
    assert "xcp core 0 ib up dn hold vmid trim0 trim1 trim2 out jelra_cp\n" in deck
    assert "vout out 0 0.9\n" in deck
    for code in range(8):
        assert f"print idn_code{code}" in deck
    assert "alter vtrim0 dc=1.71\nalter vtrim1 dc=1.71\nalter vtrim2 dc=1.71\nop\nlet idn_code7 = -i(vout)" in deck
    assert "let iup = i(vout)" in deck
    assert "let iref = 2.500000e-05\nprint iref" in deck


def test_bias_law_reference_is_half_the_supply_across_rb():
    bias = trim.ideal_bias(1.71)
    assert "vrb rbtop 0 0.855000\n" in bias
    assert bias.count(trim.RB_UNIT) == 2
    assert "vrbsense rbfoot 0 0\nfref ib 0 vrbsense 1\n" in bias
    assert "iref" not in bias
    assert "vvmid vmid 0 0.855000\n" in bias


def test_static_deck_reads_the_bias_law_reference(corner):
    deck = trim.static_deck(corner, None)
    assert "let iref = i(vrbsense)\nprint iref" in deck


def test_timing_deck_holds_ideal_sources_at_code_four(corner):
    deck = trim.timing_deck(corner, 20e-6, trim.FEEDBACK_PULSES["ss"])
    assert "iref ib 0 dc 2.000000e-05\n" in deck
    assert "vtrim0 trim0 0 0\nvtrim1 trim1 0 0\nvtrim2 trim2 0 1.71\n" in deck
    assert "rref refraw ref 50\ncref ref 0 100f\n" in deck
    assert "rfb fbraw fb 50\n" in deck
    assert "xpfd core 0 ref fb refo up dn wide jelra_pfd\n" in deck
    assert "jelra_bias" not in deck and "jelra_div" not in deck and "bypass" not in deck
    assert f".tran 1p {START + (trim.CYCLES - 0.5) * PERIOD:.6e} 0 {trim.MAX_STEP:.3e}\n" in deck


def sampled_feedback(text):
    """The waveform of the feedback source's first pulse, and its parameters."""
    values = [float(value) for value in text.split("pulse(")[1].split(")")[0].split()]
    low, high, start, rise, fall, flat, period = values
    time = np.arange(0, start + rise + flat + fall + 1e-9, 0.1e-12)
    corners = [0, start, start + rise, start + rise + flat, start + rise + flat + fall, time[-1]]
    return time, np.interp(time, corners, [low, low, high, high, low, low]), period


def test_feedback_source_keeps_width_edges_and_alignment():
    time, wave, period = sampled_feedback(trim.feedback_source(VDD, 345.6e-12, 81.9e-12, 58.5e-12))
    assert period == pytest.approx(PERIOD)
    rising = crossings(time, wave, VDD / 2)
    assert rising == pytest.approx([START + REFERENCE_LAG], abs=0.05e-12)
    shape = (time - rising[0], wave)
    assert pulse_width(shape, VDD) == pytest.approx(345.6e-12, abs=0.05e-12)
    assert edge_times(shape, VDD) == pytest.approx((81.9e-12, 58.5e-12), abs=0.05e-12)


def test_feedback_source_rejects_impossible_pulses():
    for width, rise, fall in ((50e-12, 80e-12, 60e-12), (345e-12, -80e-12, 60e-12), (3.2e-9, 80e-12, 60e-12)):
        with pytest.raises(ValueError):
            trim.feedback_source(VDD, width, rise, fall)


def test_feedback_pulse_of_each_corner():
    assert trim.feedback_pulse("ss") == (323.8e-12, 99.5e-12, 79.7e-12)
    assert trim.feedback_pulse("ff")[0] > trim.feedback_pulse("tt")[0] > trim.feedback_pulse("ss")[0]
    with pytest.raises(ValueError, match="slow_cold"):
        trim.feedback_pulse("slow_cold")


# the command

def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        trim.main([])
    assert stop.value.code == 1
    assert "trim bench failed" in capsys.readouterr().err


def test_main_fails_on_a_failed_simulation(monkeypatch, capsys, corner):
    def broken(deck, folder, name):
        raise spice.SimulationError(f"ngspice {name}: Timestep too small")

    monkeypatch.setattr(trim.spice, "Corner", lambda: corner)
    monkeypatch.setattr(trim.spice, "run", broken)
    with pytest.raises(SystemExit) as stop:
        trim.main([])
    assert stop.value.code == 1
    assert "Timestep too small" in capsys.readouterr().err


def test_main_fails_on_a_missing_measure(monkeypatch, capsys, corner):
    monkeypatch.setattr(trim.spice, "Corner", lambda: corner)
    monkeypatch.setattr(trim.spice, "run", lambda deck, folder, name: ("iref = 2.5e-05\niup = 1.0e-04\nidn_code0 = 1.2e-04\n", 1.0))
    with pytest.raises(SystemExit) as stop:
        trim.main([])
    assert stop.value.code == 1
    assert "idn_code1" in capsys.readouterr().err


def test_main_rejects_a_reference_that_is_not_positive(capsys):
    with pytest.raises(SystemExit) as stop:
        trim.main(["--reference-ua", "-25"])
    assert stop.value.code == 1
    assert "positive" in capsys.readouterr().err
