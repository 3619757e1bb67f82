import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jelra.benches import spur, spur_matched
from jelra.benches.spur import (FREF, PERIOD, Offsets, Steady, best_code, block_means, codes_to_run, controls,
                                feedback_lag, idle_nets, lead_cycles, search, start_offset, steady_state)
from jelra.measure.spur import spur_dbc

BLOCKS = Path(__file__).resolve().parent.parent / "blocks"
KVCO = 130e6
POINTS = 200


def lock_record(cycles, amplitude, growth=0.0, drift=0.0, error=-3e-12):
    """vctrl with a tone at fref whose amplitude changes by `growth` a cycle, and phase errors drifting by `drift`
    seconds a cycle."""
    time = np.arange(cycles * POINTS + 1) / (POINTS * FREF)
    envelope = amplitude * (1 + growth * time * FREF)
    vctrl = 0.93 + envelope * np.sin(2 * np.pi * FREF * time + 0.4) + 0.3 * amplitude * np.sin(4 * np.pi * FREF * time)
    ref = (np.arange(cycles) + 0.25) * PERIOD
    return time, vctrl, ref, error + drift * np.arange(cycles)


# periodic steady state

def test_steady_record_gives_its_spur():
    time, vctrl, ref, error = lock_record(30, 2e-3)
    steady = steady_state(time, vctrl, ref, error, KVCO, block=12)
    assert steady.reached
    assert steady.amplitude == pytest.approx(2e-3, rel=0.01)
    assert steady.spur_dbc == pytest.approx(spur_dbc(2e-3, KVCO, FREF), abs=0.1)
    assert steady.mean_error == pytest.approx(-3e-12)
    assert steady.change_pct < 0.5


def test_growing_ripple_is_not_steady():
    time, vctrl, ref, error = lock_record(30, 2e-3, growth=0.005)
    steady = steady_state(time, vctrl, ref, error, KVCO, block=12)
    assert not steady.reached
    assert steady.change_pct == pytest.approx(100 * 12 * 0.005 / (1 + 0.005 * 24), rel=0.1)
    assert steady.amplitude > steady.earlier


def test_drifting_phase_is_not_steady():
    time, vctrl, ref, error = lock_record(30, 2e-3, drift=0.2e-12)
    steady = steady_state(time, vctrl, ref, error, KVCO, block=12)
    assert not steady.reached
    assert steady.phase_change == pytest.approx(12 * 0.2e-12, rel=1e-6)


def test_small_ripple_change_under_the_floor_is_steady():
    time, vctrl, ref, error = lock_record(30, 50e-6, growth=0.005)
    assert steady_state(time, vctrl, ref, error, KVCO, block=12).reached


def test_block_means_in_order():
    ref = (np.arange(24) + 0.25) * PERIOD
    error = np.where(np.arange(24) < 12, 1e-12, 4e-12)
    assert block_means(ref, error, 24 * PERIOD, 12) == pytest.approx([1e-12, 4e-12])


def test_block_with_a_missing_edge_fails():
    ref = (np.delete(np.arange(24), 17) + 0.25) * PERIOD
    with pytest.raises(ValueError):
        block_means(ref, np.zeros(ref.size), 24 * PERIOD, 12)


def test_garbled_phase_errors_fail():
    time, vctrl, ref, error = lock_record(30, 2e-3)
    error[5] = np.nan
    with pytest.raises(ValueError):
        steady_state(time, vctrl, ref, error, KVCO, block=12)
    with pytest.raises(ValueError):
        steady_state(time, vctrl, ref, error[:-1], KVCO, block=12)


def test_short_or_garbled_vctrl_fails():
    time, vctrl, ref, error = lock_record(20, 2e-3)
    with pytest.raises(ValueError):
        steady_state(time, vctrl, ref, error, KVCO, block=12)
    time, vctrl, ref, error = lock_record(30, 2e-3)
    vctrl[100] = np.inf
    with pytest.raises(ValueError):
        steady_state(time, vctrl, ref, error, KVCO, block=12)


# trim search

def test_best_code_in_both_orders():
    assert best_code({3: -50.0, 4: -61.0, 5: -55.0}) == 4
    assert best_code({5: -55.0, 4: -61.0, 3: -50.0}) == 4
    assert best_code({2: -48.0, 6: -47.0}) == 2
    assert best_code({6: -47.0, 2: -48.0}) == 2


def test_equal_spurs_take_the_lower_code():
    assert best_code({5: -60.0, 3: -60.0}) == 3


def test_best_code_needs_numbers():
    with pytest.raises(ValueError):
        best_code({})
    with pytest.raises(ValueError):
        best_code({3: -50.0, 4: float("nan")})


def test_search_moves_towards_the_lower_side():
    assert codes_to_run({3: -50.0, 4: -55.0, 5: -58.0}) == [6]
    assert codes_to_run({3: -58.0, 4: -55.0, 5: -50.0}) == [2]


def test_search_stops_when_the_best_is_bracketed():
    assert codes_to_run({3: -50.0, 4: -61.0, 5: -55.0}) == []
    assert codes_to_run({0: -52.0, 1: -50.0}) == []
    assert codes_to_run({6: -50.0, 7: -52.0}) == []


def test_wide_search_runs_further_on_the_lower_side():
    assert codes_to_run({3: -50.0, 4: -55.0, 5: -58.0}, width=3) == [6, 7]
    assert codes_to_run({3: -58.0, 4: -55.0, 5: -50.0}, width=3) == [2, 1, 0]
    assert codes_to_run({1: -58.0, 2: -55.0, 3: -50.0}, width=3) == [0]
    assert codes_to_run({3: -50.0, 4: -61.0, 5: -55.0}, width=3) == []
    assert codes_to_run({4: -55.0}, width=3) == [3, 5]


def test_search_asks_for_both_neighbours():
    assert codes_to_run({4: -55.0}) == [3, 5]
    assert codes_to_run({4: -55.0}, codes=(4,)) == []


def test_expected_offset_follows_the_down_current():
    offsets = Offsets(nominal=-2e-12, t_pfd=300e-12, iup=100e-6, idn={3: 123e-6, 4: 126e-6, 5: 129e-6}, cpu_s=0.0)
    assert offsets.expected(4) == pytest.approx(-2e-12)
    assert offsets.expected(5) == pytest.approx(-2e-12 + 9e-12)
    assert offsets.expected(3) == pytest.approx(-2e-12 - 9e-12)


def test_start_offset_follows_the_settled_codes():
    offsets = Offsets(nominal=-2e-12, t_pfd=300e-12, iup=100e-6, idn={code: 126e-6 for code in range(8)}, cpu_s=0.0)
    settled = {3: 2e-12, 4: 18e-12, 5: 31e-12}
    assert start_offset(offsets, settled, 6) == pytest.approx(44e-12)
    assert start_offset(offsets, settled, 2) == pytest.approx(-14e-12)
    assert start_offset(offsets, {5: 31e-12, 4: 18e-12}, 7) == pytest.approx(57e-12)
    assert start_offset(offsets, {5: 31e-12}, 6) == pytest.approx(-2e-12)


def test_start_offset_needs_numbers():
    offsets = Offsets(nominal=0.0, t_pfd=300e-12, iup=100e-6, idn={code: 126e-6 for code in range(8)}, cpu_s=0.0)
    with pytest.raises(ValueError):
        start_offset(offsets, {4: float("nan"), 5: 31e-12}, 6)


def test_lead_in_is_shorter_on_the_line():
    assert lead_cycles({}, first=72, later=64) == 72
    assert lead_cycles({4: 27e-12}, first=72, later=64) == 72
    assert lead_cycles({4: 27e-12, 5: 47e-12}, first=72, later=64) == 64
    assert lead_cycles({4: 27e-12, 5: 47e-12, 3: 1e-12}, first=64, later=72) == 72
    assert lead_cycles({}) == spur.LEAD_CYCLES
    assert lead_cycles({3: 1e-12, 4: 27e-12}) == spur.LINE_LEAD_CYCLES


class InlinePool:
    class Done:
        def __init__(self, value):
            self.value = value

        def result(self):
            return self.value

    def submit(self, function, *args):
        return self.Done(function(*args))


def fake_search(monkeypatch, spurs, errors, first=spur.FIRST_CODES, codes=spur.CODES):
    """search over a table of spurs and settled errors; returns the results, the CPU and each code's start and
    lead-in."""
    runs = {}

    def measure(corner, folder, tuning, osdi, code, offset, kvco, lead):
        runs[code] = (offset, lead)
        return Steady(spur_dbc=spurs[code], amplitude=7e-3, earlier=7e-3, change=0.0, phase_change=0.0,
                      mean_error=errors[code], reached=True), 400.0

    monkeypatch.setattr(spur, "measure_code", measure)
    offsets = Offsets(nominal=27e-12, t_pfd=400e-12, iup=100e-6,
                      idn={code: 126e-6 + 2.5e-6 * (code - 4) for code in range(8)}, cpu_s=0.0)
    results, cpu = search(None, None, None, None, offsets, 121e6, first=first, codes=codes, pool=InlinePool(),
                          width=3)
    return results, cpu, runs


SETTLED = {code: (20 * code - 55) * 1e-12 for code in range(8)}
FIRST, LINE = spur.LEAD_CYCLES, spur.LINE_LEAD_CYCLES


def test_search_climbs_to_the_top_code(monkeypatch):
    spurs = {3: -50.65, 4: -50.94, 5: -51.05, 6: -51.11, 7: -51.19}
    results, cpu, runs = fake_search(monkeypatch, spurs, SETTLED)
    assert sorted(results) == [3, 4, 5, 6, 7]
    assert best_code({code: result.spur_dbc for code, result in results.items()}) == 7
    assert cpu == pytest.approx(5 * 400.0)
    assert runs[3] == (pytest.approx(27e-12 - 10e-12), FIRST)
    assert runs[5] == (pytest.approx(27e-12 + 10e-12), FIRST)
    assert runs[6] == (pytest.approx(SETTLED[6]), LINE)
    assert runs[7] == (pytest.approx(SETTLED[7]), LINE)


def test_search_stops_at_a_bracketed_minimum(monkeypatch):
    spurs = {3: -50.0, 4: -52.0, 5: -51.5}
    results, cpu, runs = fake_search(monkeypatch, spurs, SETTLED)
    assert sorted(results) == [3, 4, 5]
    assert cpu == pytest.approx(3 * 400.0)
    assert all(lead == FIRST for _, lead in runs.values())


def test_search_walks_down_to_a_low_minimum(monkeypatch):
    spurs = {0: -50.0, 1: -53.0, 2: -52.5, 3: -52.0, 4: -51.5, 5: -51.2}
    results, _, runs = fake_search(monkeypatch, spurs, SETTLED)
    assert sorted(results) == [0, 1, 2, 3, 4, 5]
    assert best_code({code: result.spur_dbc for code, result in results.items()}) == 1
    assert runs[0] == (pytest.approx(SETTLED[0]), LINE)
    assert runs[2] == (pytest.approx(SETTLED[2]), LINE)


def test_search_of_one_code(monkeypatch):
    results, _, runs = fake_search(monkeypatch, {4: -49.9}, SETTLED, first=(4,), codes=(4,))
    assert sorted(results) == [4]
    assert runs[4] == (pytest.approx(27e-12), FIRST)


def test_pump_offsets_runs_the_static_run_once(monkeypatch, tmp_path):
    calls = []
    currents = {"iup": 100e-6, "cpu": 9.0, **{f"idn_code{code}": 120e-6 + 2.5e-6 * code for code in range(8)}}

    def static(corner, folder, sweeps=True):
        calls.append(("static", sweeps))
        return currents

    def characterise(corner, folder, delays, vctrls, codes, currents=None):
        calls.append(("characterise", currents is None))
        return SimpleNamespace(offset=27e-12, t_pfd=400e-12, cpu_s=460.0)

    monkeypatch.setattr(spur.pump, "static", static)
    monkeypatch.setattr(spur.pump, "characterise", characterise)
    offsets = spur.pump_offsets(None, tmp_path)
    assert calls == [("static", False), ("characterise", False)]
    assert offsets.cpu_s == pytest.approx(469.0)
    assert offsets.idn[7] - offsets.idn[4] == pytest.approx(7.5e-6)
    assert offsets.expected(6) == pytest.approx(27e-12 + 5e-6 * 400e-12 / 100e-6)


def test_trim_bits_of_a_code():
    lines = controls(6, 1.8).splitlines()
    assert "vtrim0 trim0 0 0" in lines
    assert "vtrim1 trim1 0 1.8" in lines
    assert "vtrim2 trim2 0 1.8" in lines
    assert "vhold hold 0 0" in lines


def test_detector_starts_idle():
    start = [line for line in controls(4, 1.8).splitlines() if line.startswith(".ic")]
    assert len(start) == 1
    levels = dict(item.split("=") for item in start[0].split()[1:])
    assert levels["v(xpfd.upb)"] == "1.8" and levels["v(xpfd.dnb)"] == "1.8"
    assert levels["v(xpfd.up)"] == "0" and levels["v(xpfd.dn)"] == "0"
    assert not any("vctrl" in name or "xlpf" in name for name in levels)


def test_idle_nets_are_in_the_detector():
    idle_nets((BLOCKS / "jelra_pfd.spice").read_text())


def test_detector_without_its_latch_nets_fails():
    text = (BLOCKS / "jelra_pfd.spice").read_text()
    with pytest.raises(ValueError):
        idle_nets(re.sub(r"\bresetd\b", "rdly", text))
    with pytest.raises(ValueError):
        idle_nets((BLOCKS / "jelra_cp.spice").read_text())


def test_feedback_lag_of_the_first_edge():
    assert feedback_lag([0.418e-9, 0.418e-9 + PERIOD]) == pytest.approx(18e-12)
    assert feedback_lag([0.39e-9], first=0.4e-9) == pytest.approx(-10e-12)


def test_missing_or_misplaced_feedback_fails():
    with pytest.raises(ValueError):
        feedback_lag([])
    with pytest.raises(ValueError):
        feedback_lag([0.4e-9 + PERIOD / 2])
    with pytest.raises(ValueError):
        feedback_lag([float("nan")])


# matched variant of the pump

def flat_pump():
    """jelra_cp with its devices and inner nets renamed and every nfet's drain and source swapped, as an extracted
    netlist may give them."""
    text = (BLOCKS / "jelra_cp.spice").read_text()
    lines = [line.split("$")[0].rstrip() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    ports = lines[0].split()[2:]
    nets = {}
    out = []
    for number, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower().startswith("x") and "__" in line and "fet" in line:
            nodes = [node if node in ports else nets.setdefault(node, f"a_{len(nets)}#") for node in tokens[1:5]]
            if "nfet" in tokens[5]:
                nodes[0], nodes[2] = nodes[2], nodes[0]
            out.append(" ".join([f"X{number}"] + nodes + tokens[5:7]))
            out.append("+ " + " ".join(tokens[7:]))
        elif tokens[0].lower().startswith(("x", "c")) and not tokens[0].startswith("."):
            nodes = [node if node in ports else nets.setdefault(node, f"a_{len(nets)}#") for node in tokens[1:3]]
            out.append(" ".join([f"{tokens[0][0].upper()}{number}"] + nodes + tokens[3:]))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def widths(text, names):
    lines, _ = spur_matched.logical_lines(text)
    found = {}
    for line in lines:
        device = spur_matched.transistor(line)
        if device and device[0] in names:
            found[device[0]] = device[5]
    return found


def test_schematic_down_mirror_is_narrowed():
    text = (BLOCKS / "jelra_cp.spice").read_text()
    changed, devices = spur_matched.narrowed(text, 0.8)
    assert devices == ["xmlc0", "xmlc1", "xmlc2", "xmls0", "xmls1", "xmls2", "xmncas", "xmncs"]
    others = ["xmncr", "xmnref", "xmnsw", "xtholdn"]
    before = widths(text, devices + others)
    after = widths(changed, devices + others)
    for name in devices:
        width = float(before[name]["w"])
        assert float(after[name]["w"]) == pytest.approx(0.8 * width, rel=1e-5)
        assert float(after[name]["ad"]) == pytest.approx(0.8 * float(before[name]["ad"]), rel=1e-5)
        assert float(after[name]["pd"]) == pytest.approx(float(before[name]["pd"]) - 2 * 0.2 * width, rel=1e-5)
    for name in others:
        assert after[name]["w"] == before[name]["w"]
    assert re.search(r"(?m)^xmncas .* m=36 \$", changed)


def test_flat_renamed_pump_gives_the_same_units():
    text = flat_pump()
    changed, devices = spur_matched.narrowed(text, 0.8)
    assert len(devices) == 8
    assert all(name.startswith("X") for name in devices)
    width = float(widths((BLOCKS / "jelra_cp.spice").read_text(), ["xmncas"])["xmncas"]["w"])
    after = widths(changed, devices)
    assert sorted(float(parameters["w"]) for parameters in after.values()) == pytest.approx([0.8 * width] * 8)
    # each changed device is written back on one line, its continuation joined
    assert len(changed.splitlines()) == len(text.splitlines()) - len(devices)


def test_pump_without_down_switches_fails():
    text = (BLOCKS / "jelra_cp.spice").read_text()
    broken = re.sub(r"(?m)^(xmnsw \S+) dn ", r"\1 vbn ", text)
    with pytest.raises(ValueError):
        spur_matched.narrowed(broken, 0.8)


def test_netlist_without_the_pump_fails():
    with pytest.raises(ValueError):
        spur_matched.narrowed((BLOCKS / "jelra_lpf.spice").read_text(), 0.8)
    text = (BLOCKS / "jelra_cp.spice").read_text()
    with pytest.raises(ValueError):
        spur_matched.narrowed(text + text, 0.8)


def test_garbled_width_fails():
    text = re.sub(r"(?m)^(xmncas( \S+){5}) w=\S+", r"\1 w=wide", (BLOCKS / "jelra_cp.spice").read_text())
    assert "w=wide" in text
    with pytest.raises(ValueError):
        spur_matched.narrowed(text, 0.8)
