import re
from pathlib import Path

import numpy as np
import pytest

from jelra import spice
from jelra.benches import trim
from jelra.characterise.pump import DIVIDER_STEP, PERIOD, START

CASES = Path(__file__).parent / "cases"
VDD = 1.8
LAG = 30e-12


def trapezoid(time, rise, fall, edge=20e-12):
    return VDD * np.clip(np.minimum((time - rise) / edge + 0.5, (fall - time) / edge + 0.5), 0, 1)


IUP, IDN = 100e-6, 132e-6
FULL = (IUP, IDN)


def switched(time, rise, fall, lags, full, ramp):
    """A current that moves half-way lags[0] after rise and lags[1] after fall, in linear ramps."""
    return full * np.clip(np.minimum((time - rise - lags[0]) / ramp + 0.5, (fall + lags[1] - time) / ramp + 0.5), 0, 1)


def record(cycles=trim.CYCLES, lag=0.0, width=300e-12, delays=(40e-12, 60e-12), growth=0.0, feedback=PERIOD / 2,
           up_lags=(75e-12, 70e-12), down_lags=(30e-12, 35e-12)):
    """Aligned inputs, UP and DN rising 100 ps after each edge, upb following UP inverted, the up current into
    outa and the down current out of outb."""
    time = np.arange(0, START + (cycles - 0.5) * PERIOD, 1e-12)
    data = {"time": time}
    for name in ("v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vouta)", "i(voutb)"):
        data[name] = np.zeros_like(time)
    data["v(xcpa.upb)"] = np.full_like(time, VDD)
    for cycle in range(cycles):
        edge = START + cycle * PERIOD
        stretch = width + cycle * growth
        data["v(ref)"] += trapezoid(time, edge, edge + PERIOD / 2)
        data["v(fb)"] += trapezoid(time, edge + lag, edge + lag + feedback)
        data["v(up)"] += trapezoid(time, edge + 100e-12, edge + 100e-12 + stretch)
        data["v(dn)"] += trapezoid(time, edge + 100e-12, edge + 100e-12 + stretch)
        data["v(xcpa.upb)"] -= trapezoid(time, edge + 100e-12 + delays[0], edge + 100e-12 + stretch + delays[1])
        data["i(vouta)"] += switched(time, edge + 100e-12, edge + 100e-12 + stretch, up_lags, IUP, 40e-12)
        data["i(voutb)"] -= switched(time, edge + 100e-12, edge + 100e-12 + stretch, down_lags, IDN, 20e-12)
    return data


def figures_input(step=0.03):
    return 100e-6, {code: 100e-6 * (1.2 + step * code) for code in range(8)}


def divider_record(steady, stray=None, stop=trim.PHASE_STOP, spacing=PERIOD, width=345e-12):
    """The reference from START + LAG, and fb pulses every `spacing` from `steady`, after an optional stray one."""
    time = np.arange(0, stop, 1e-12)
    ref = sum(trapezoid(time, edge, edge + PERIOD / 2) for edge in np.arange(START + LAG, stop, PERIOD))
    starts = list(np.arange(steady, stop, spacing))
    if stray is not None:
        starts.insert(0, stray)
    fb = sum(trapezoid(time, edge, edge + width) for edge in starts)
    return time, ref, fb


@pytest.fixture
def corner(tmp_path):
    return spice.Corner({"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                         "SIGNOFF_NETLIST": str(CASES / "trim_cells_pump.spice"),
                         "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "125",
                         "SIGNOFF_CORNER": "ss"})


# timing

def test_timing_of_aligned_pulses():
    timing = trim.aligned_timing(record(), VDD / 2, 3, FULL)
    assert timing["t_pfd"] == pytest.approx(300e-12, abs=0.1e-12)
    assert timing["t_gate"] == pytest.approx(50e-12, abs=0.1e-12)
    assert timing["t_inv_start"] == pytest.approx(45e-12, abs=0.1e-12)
    assert timing["t_inv_reset"] == pytest.approx(35e-12, abs=0.1e-12)
    assert timing["t_inv"] == pytest.approx(40e-12, abs=0.1e-12)
    assert timing["skew"] == pytest.approx(0, abs=0.1e-12)


def test_t_inv_changes_sign_with_the_currents_swapped():
    timing = trim.aligned_timing(record(up_lags=(30e-12, 35e-12), down_lags=(75e-12, 70e-12)), VDD / 2, 3, FULL)
    assert timing["t_inv"] == pytest.approx(-40e-12, abs=0.1e-12)
    assert timing["t_gate"] == pytest.approx(50e-12, abs=0.1e-12)


def test_skew_keeps_its_sign():
    assert trim.aligned_timing(record(lag=0.6e-12), VDD / 2, 3, FULL)["skew"] == pytest.approx(0.6e-12, abs=0.05e-12)
    assert trim.aligned_timing(record(lag=-0.6e-12), VDD / 2, 3, FULL)["skew"] == pytest.approx(-0.6e-12,
                                                                                                abs=0.05e-12)


def test_settled_timing_reads_the_last_cycle():
    timing = trim.settled_timing(record(growth=0.2e-12), VDD / 2, FULL)
    assert timing["t_pfd"] == pytest.approx(300e-12 + (trim.CYCLES - 1) * 0.2e-12, abs=0.1e-12)
    assert timing["t_inv"] == pytest.approx(40e-12, abs=0.1e-12)
    assert timing["change"] == pytest.approx(0.2e-12, abs=0.05e-12)


def test_settled_timing_rejects_misaligned_inputs_either_way():
    for lag in (5e-12, -5e-12):
        with pytest.raises(ValueError, match="apart"):
            trim.settled_timing(record(lag=lag), VDD / 2, FULL)


def test_settled_timing_rejects_a_drifting_detector():
    with pytest.raises(ValueError, match="still changes"):
        trim.settled_timing(record(growth=2e-12), VDD / 2, FULL)


def test_timing_needs_an_edge_on_each_input():
    data = record()
    data["v(fb)"] = np.where(data["time"] > START + 2.5 * PERIOD, 0.0, data["v(fb)"])
    with pytest.raises(ValueError, match="v\\(fb\\)"):
        trim.settled_timing(data, VDD / 2, FULL)


def test_timing_rejects_a_stage_that_does_not_invert():
    data = record()
    data["v(xcpa.upb)"] = data["v(up)"].copy()
    with pytest.raises(ValueError):
        trim.aligned_timing(data, VDD / 2, 3, FULL)


def test_timing_rejects_a_current_that_does_not_switch():
    data = record()
    data["i(voutb)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="half"):
        trim.aligned_timing(data, VDD / 2, 3, FULL)
    with pytest.raises(ValueError, match="positive"):
        trim.aligned_timing(record(), VDD / 2, 3, (IUP, -IDN))
    with pytest.raises(ValueError, match="half"):
        trim.aligned_timing(record(), VDD / 2, 3, (IUP, 3 * IDN))


def test_timing_rejects_garbled_samples():
    data = record()
    data["v(up)"][5000] = np.nan
    with pytest.raises(ValueError):
        trim.aligned_timing(data, VDD / 2, 3, FULL)
    data = record()
    data["i(vouta)"][int((START + 3 * PERIOD + 130e-12) / 1e-12)] = np.nan
    with pytest.raises(ValueError):
        trim.aligned_timing(data, VDD / 2, 3, FULL)
    with pytest.raises(ValueError):
        trim.settled_timing(record(cycles=1), VDD / 2, FULL, cycles=1)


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


def test_bias_law_reference_copied_into_each_pump():
    bias = trim.ideal_bias(1.71, sinks=("iba", "ibb"))
    assert bias.count(trim.RB_UNIT) == 2
    assert "fref iba 0 vrbsense 1\nfref1 ibb 0 vrbsense 1\n" in bias


def test_static_deck_reads_the_bias_law_reference(corner):
    deck = trim.static_deck(corner, None)
    assert "let iref = i(vrbsense)\nprint iref" in deck


def test_timing_deck_holds_ideal_sources_and_the_divider_at_code_four(corner):
    deck = trim.timing_deck(corner, 20e-6, ["jelra_div23.spice", "jelra_divider.spice"], 2.1e-9)
    assert "iref iba 0 dc 2.000000e-05\niref1 ibb 0 dc 2.000000e-05\n" in deck
    assert "xcpa core 0 iba up 0 0 vmid trim0 trim1 trim2 outa jelra_cp\n" in deck
    assert "xcpb core 0 ibb 0 dn 0 vmid trim0 trim1 trim2 outb jelra_cp\n" in deck
    assert "vouta outa 0 0.9\nvoutb outb 0 0.9\n" in deck
    assert deck.count("jelra_cp\n") == 2 and "xcp " not in deck
    assert "wrdata timing.dat v(ref) v(fb) v(up) v(dn) v(xcpa.upb) i(vouta) i(voutb)\n" in deck
    assert "vtrim0 trim0 0 0\nvtrim1 trim1 0 0\nvtrim2 trim2 0 1.71\n" in deck
    assert "rref refraw ref 50\ncref ref 0 100f\n" in deck
    assert "xdiv core 0 clock 0 core core core fb fbclk jelra_divider\n" in deck
    assert "xpfd core 0 ref fb refo up dn wide jelra_pfd\n" in deck
    assert "vfb" not in deck and "jelra_bias" not in deck and "bypass" not in deck
    assert deck.index("jelra_div23.spice") < deck.index("jelra_divider.spice")
    assert f".tran 1p {START + (trim.CYCLES - 0.5) * PERIOD:.6e} 0 {DIVIDER_STEP:.3e}\n" in deck
    assert f".tran 1p {START + 4.5 * PERIOD:.6e} " in trim.timing_deck(corner, None, [], 0.0, cycles=5)


def test_phase_deck_holds_divider_and_detector_only(corner):
    deck = trim.phase_deck(corner, ["jelra_divider.spice"])
    assert "jelra_divider.spice" in deck and "jelra_div23.spice" not in deck
    assert "xdiv core 0 clock 0 core core core fb fbclk jelra_divider\n" in deck
    assert "xpfd core 0 ref fb refo up dn wide jelra_pfd\n" in deck
    assert "jelra_cp" not in deck and "ib" not in deck.split()
    assert f".tran 1p {trim.PHASE_STOP:.6e} 0 {DIVIDER_STEP:.3e}\n" in deck
    assert "wrdata phase.dat v(ref) v(fb)" in deck


def test_divider_clock_is_thirty_cycles_a_period_and_delayed():
    lines = trim.divider_lines(VDD, 2.5e-9)
    values = [float(value) for value in lines.split("pulse(")[1].split(")")[0].split()]
    low, high, delay, rise, fall, flat, cycle = values
    assert (low, high, delay) == (0, VDD, pytest.approx(2.5e-9))
    assert cycle == pytest.approx(PERIOD / 30)
    assert rise + fall + 2 * flat == pytest.approx(cycle)
    for delay in (-1e-12, PERIOD):
        with pytest.raises(ValueError, match="outside"):
            trim.divider_lines(VDD, delay)


def test_divider_blocks_follow_the_netlist():
    assert trim.divider_blocks(CASES / "trim_cells_pump.spice") == ["jelra_div23.spice", "jelra_divider.spice"]
    assert trim.divider_blocks(CASES / "trim_cells_divider.spice") == ["jelra_divider.spice"]
    with pytest.raises(ValueError, match="no subcircuit"):
        trim.divider_blocks(CASES / "trim_cells_garbled.spice")
    with pytest.raises(OSError):
        trim.divider_blocks(CASES / "trim_cells_missing.spice")


# divider phase

def test_phase_of_a_divider_that_leads_the_reference():
    time, ref, fb = divider_record(steady=5.17e-9, stray=0.6e-9)
    delay, cycle = trim.divider_phase(time, ref, fb, VDD / 2)
    assert delay == pytest.approx(START + LAG + PERIOD - 5.17e-9, abs=0.05e-12)
    assert cycle == 1


def test_phase_keeps_the_sign_of_a_small_skew():
    for skew in (1e-12, -1e-12):
        time, ref, fb = divider_record(steady=START + LAG + PERIOD + skew)
        delay, cycle = trim.divider_phase(time, ref, fb, VDD / 2)
        assert delay == pytest.approx(-skew % PERIOD, abs=0.05e-12)
        assert cycle == (2 if skew > 0 else 1)


def test_phase_of_a_divider_that_settles_late():
    time, ref, fb = divider_record(steady=7.5e-9, stray=1.2e-9)
    delay, cycle = trim.divider_phase(time, ref, fb, VDD / 2)
    assert delay == pytest.approx(START + LAG + 2 * PERIOD - 7.5e-9, abs=0.05e-12)
    assert cycle == 2


def test_phase_rejects_a_divider_that_is_not_steady():
    time, ref, fb = divider_record(steady=2e-9, spacing=PERIOD + 5e-12)
    with pytest.raises(ValueError, match="not one reference period"):
        trim.divider_phase(time, ref, fb, VDD / 2)
    time, ref, fb = divider_record(steady=11e-9)
    with pytest.raises(ValueError, match="1 rising edges"):
        trim.divider_phase(time, ref, fb, VDD / 2)
    with pytest.raises(ValueError, match="ref never rises"):
        trim.divider_phase(time, np.zeros_like(time), fb, VDD / 2)
    time, ref, fb = divider_record(steady=2e-9)
    fb[3000] = np.nan
    with pytest.raises(ValueError):
        trim.divider_phase(time, ref, fb, VDD / 2)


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


STATIC = "".join(f"{name} = {value:.6e}\n" for name, value in
                 [("iref", 24.9e-6), ("iup", 100e-6)] + [(f"idn_code{code}", 100e-6 * (1.2 + 0.03 * code))
                                                         for code in range(8)])


def write_record(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.9e")


def test_measure_runs_the_divider_onto_the_reference(monkeypatch, corner, tmp_path):
    """A divider that settles in the second cycle lengthens a four-cycle timing run to five cycles."""
    monkeypatch.setattr(trim, "CYCLES", 4)
    decks = {}

    def fake(deck, folder, name):
        decks[name] = deck
        folder.mkdir(parents=True, exist_ok=True)
        if name == "phase":
            time, ref, fb = divider_record(steady=7.5e-9, stray=1.2e-9)
            write_record(folder / "phase.dat", {"time": time, "v(ref)": ref, "v(fb)": fb})
        elif name == "timing":
            stop = float(re.search(r"\.tran 1p (\S+)", deck)[1])
            data = record(cycles=round((stop - START) / PERIOD + 0.5), feedback=345e-12)
            write_record(folder / "timing.dat", data)
        return STATIC, 2.0

    monkeypatch.setattr(trim.spice, "run", fake)
    result = trim.measure(corner, tmp_path)
    assert result["cycles"] == 5
    assert f"{START + LAG + 2 * PERIOD - 7.5e-9:.6e}" in decks["timing"]
    assert "jelra_div23.spice" in decks["phase"] and "jelra_div23.spice" in decks["timing"]
    # the record swings to 1.8 V and the corner's mid-supply is 0.855 V, which widens each pulse by 1 ps
    assert result["t_pfd"] == pytest.approx(301e-12, abs=0.1e-12)
    assert result["pulse"][0] == pytest.approx(346e-12, abs=0.5e-12)
    # the currents' half-way points sit 40 ps apart on the mean of both edges, the gate delay is 50 ps
    assert result["t_inv"] == pytest.approx(40e-12, abs=0.1e-12)
    assert result["t_gate"] == pytest.approx(50e-12, abs=1.1e-12)
    assert result["target"] == pytest.approx(1 + 2 * 40 / 301, abs=1e-4)
    assert result["cpu"] == pytest.approx(6.0)


def drifting_timing(settles_at):
    """A run whose detector still drifts 2 ps a cycle unless it holds `settles_at` cycles or more."""
    stops = []

    def fake(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        if name == "phase":
            time, ref, fb = divider_record(steady=START + LAG + PERIOD, stray=1.2e-9)
            write_record(folder / "phase.dat", {"time": time, "v(ref)": ref, "v(fb)": fb})
        elif name == "timing":
            stop = float(re.search(r"\.tran 1p (\S+)", deck)[1])
            cycles = round((stop - START) / PERIOD + 0.5)
            stops.append(cycles)
            growth = 0.0 if cycles >= settles_at else 2e-12
            write_record(folder / "timing.dat", record(cycles=cycles, growth=growth, feedback=345e-12))
        return STATIC, 2.0

    return fake, stops


def test_measure_lengthens_a_run_that_has_not_settled(monkeypatch, corner, tmp_path):
    fake, stops = drifting_timing(settles_at=trim.MAX_CYCLES)
    monkeypatch.setattr(trim.spice, "run", fake)
    result = trim.measure(corner, tmp_path)
    assert stops == [trim.CYCLES, trim.MAX_CYCLES]
    assert result["cycles"] == trim.MAX_CYCLES
    assert result["cpu"] == pytest.approx(8.0)


def test_measure_stops_early_once_settled(monkeypatch, corner, tmp_path):
    fake, stops = drifting_timing(settles_at=trim.CYCLES)
    monkeypatch.setattr(trim.spice, "run", fake)
    assert trim.measure(corner, tmp_path)["cycles"] == trim.CYCLES
    assert stops == [trim.CYCLES]


def test_main_fails_when_the_longest_run_has_not_settled(monkeypatch, capsys, corner):
    fake, stops = drifting_timing(settles_at=trim.MAX_CYCLES + 1)
    monkeypatch.setattr(trim.spice, "Corner", lambda: corner)
    monkeypatch.setattr(trim.spice, "run", fake)
    with pytest.raises(SystemExit) as stop:
        trim.main([])
    assert stop.value.code == 1
    assert stops == [trim.CYCLES, trim.MAX_CYCLES]
    assert "still changes" in capsys.readouterr().err


def test_main_fails_on_a_missing_or_garbled_divider_record(monkeypatch, capsys, corner):
    monkeypatch.setattr(trim.spice, "Corner", lambda: corner)
    monkeypatch.setattr(trim.spice, "run", lambda deck, folder, name: (STATIC, 1.0))
    with pytest.raises(SystemExit) as stop:
        trim.main([])
    assert stop.value.code == 1
    assert "phase.dat was not written" in capsys.readouterr().err

    def garbled(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "phase.dat").write_text((CASES / "trim_phase_garbled.dat").read_text())
        return STATIC, 1.0

    monkeypatch.setattr(trim.spice, "run", garbled)
    with pytest.raises(SystemExit) as stop:
        trim.main([])
    assert stop.value.code == 1
    assert "columns" in capsys.readouterr().err


def test_main_fails_on_an_unreadable_netlist(monkeypatch, capsys, corner):
    corner.netlist = CASES / "trim_cells_missing.spice"
    monkeypatch.setattr(trim.spice, "Corner", lambda: corner)
    with pytest.raises(SystemExit) as stop:
        trim.main([])
    assert stop.value.code == 1
    assert "trim_cells_missing.spice" in capsys.readouterr().err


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
