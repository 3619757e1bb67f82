import numpy as np
import pytest

from jelra import logic
from jelra.benches import logic as bench

WIDTHS = {"wide": 1, "en": 1, "hold": 1, "band": 4, "p": 4, "trim": 3, "lock": 1, "error": 1, "busy": 1, "rdata": 8}


def trace(events, prefix="d"):
    """A trace from (time, {name: value}) events, buses given whole."""
    changes = {}
    for name, width in WIDTHS.items():
        bits = [name] if width == 1 else [f"{name}{index}" for index in range(width)]
        for index, bit in enumerate(bits):
            times, levels = [], []
            for time, values in events:
                if name in values:
                    level = values[name] >> index & 1 if values[name] is not None else np.nan
                    times.append(time)
                    levels.append(level)
            changes[prefix + bit] = (times, levels)
    return bench.Trace(changes, prefix=prefix)


START = {"wide": 0, "en": 0, "hold": 1, "band": 8, "p": 14, "trim": 4, "lock": 0, "error": 0, "busy": 0, "rdata": 0}


def cold_start(lock_at, band=9, drop=None):
    events = [(0.0, START), (bench.RELEASE + 20e-9, {"en": 1, "busy": 1}), (3e-6, {"band": 12}),
              (13.5e-6, {"band": band}), (14.6e-6, {"hold": 0}), (lock_at, {"lock": 1, "busy": 0})]
    if drop is not None:
        events.append((drop, {"lock": 0, "hold": 1}))
    return trace(events)


def test_lock_found_at_its_time():
    case = bench.Case("cold")
    first = bench.check_cold_start(case, cold_start(15.3e-6), 18e-6, {9}, 30)
    assert first == pytest.approx(15.3e-6)
    assert case.passed, case.checks


@pytest.mark.parametrize("band, codes", [(10, {9}), (9, {8, 10})])
def test_wrong_band_fails(band, codes):
    case = bench.Case("cold")
    bench.check_cold_start(case, cold_start(15.3e-6, band=band), 18e-6, codes, 30)
    assert not case.passed
    assert [check.name for check in case.checks if not check.passed] == ["lock band"]


def test_early_release_of_hold_fails():
    data = trace([(0.0, START), (5e-6, {"hold": 0}), (15.3e-6, {"lock": 1})])
    case = bench.Case("early")
    bench.check_cold_start(case, data, 18e-6, {8}, 30)
    assert [check.name for check in case.checks if not check.passed] == ["hold during the search"]


def test_late_or_missing_lock_fails():
    case = bench.Case("late")
    bench.check_cold_start(case, cold_start(23e-6), 30e-6, {9}, 30)
    assert [check.name for check in case.checks if not check.passed] == ["cold start time"]
    case = bench.Case("missing")
    bench.check_cold_start(case, cold_start(23e-6), 14e-6, {9}, 30)
    assert not case.passed


def test_step_drop_is_caught_and_clean_step_passes():
    clean = bench.Case("clean")
    bench.check_held(clean, cold_start(15.3e-6), 17.5e-6, 20.9e-6, "the step")
    assert clean.passed
    dropped = bench.Case("dropped")
    bench.check_held(dropped, cold_start(15.3e-6, drop=18.2e-6), 17.5e-6, 20.9e-6, "the step")
    assert [check.name for check in dropped.checks if not check.passed] == ["lock kept through the step"]
    # a drop after the window is not the step's
    late = bench.Case("late")
    bench.check_held(late, cold_start(15.3e-6, drop=21.5e-6), 17.5e-6, 20.9e-6, "the step")
    assert late.passed


def retarget(relock_band, drop=True):
    events = [(0.0, START), (1e-6, {"en": 1}), (11e-6, {"band": 9, "hold": 0}), (11.8e-6, {"lock": 1})]
    write = 17e-6
    events.append((write + 10e-9, {"p": 15} | ({"lock": 0, "hold": 1, "busy": 1} if drop else {})))
    events += [(27e-6, {"band": relock_band, "hold": 0}), (27.6e-6, {"lock": 1, "busy": 0})]
    return trace(events), write


def test_retarget_known_answer():
    data, write = retarget(6)
    case = bench.Case("retarget")
    first = bench.check_retarget(case, data, write, 29e-6, {6}, 31)
    assert case.passed, case.checks
    assert first == pytest.approx(27.6e-6)


def test_retarget_without_search_fails():
    data, write = retarget(6, drop=False)
    case = bench.Case("retarget")
    bench.check_retarget(case, data, write, 29e-6, {6}, 31)
    failed = [check.name for check in case.checks if not check.passed]
    assert "lock dropped on write" in failed and "search in hold" in failed


def unreachable(lock_again=False):
    events = [(0.0, START), (11.8e-6, {"lock": 1, "hold": 0}), (14e-6 + 10e-9, {"lock": 0, "hold": 1, "p": 0, "busy": 1}),
              (23.5e-6, {"error": 1, "busy": 0, "band": 15}), (24.5e-6, {"rdata": 0b010})]
    if lock_again:
        events.append((24.0e-6, {"lock": 1}))
    return trace(events)


def test_unreachable_known_answer():
    case = bench.Case("unreachable")
    bench.check_unreachable(case, unreachable(), 14e-6, 24.9e-6)
    assert case.passed, case.checks
    case = bench.Case("unreachable")
    bench.check_unreachable(case, unreachable(lock_again=True), 14e-6, 24.9e-6)
    assert [check.name for check in case.checks if not check.passed] == ["lock never declared"]


def test_loss_and_recovery_in_both_orders():
    lost = trace([(0.0, START), (11.8e-6, {"lock": 1, "hold": 0, "band": 9}), (14.6e-6, {"lock": 0, "hold": 1}),
                  (25e-6, {"band": 0, "hold": 0}), (26e-6, {"lock": 1})])
    case = bench.Case("loss")
    assert bench.check_loss(case, lost, 14e-6, 27.9e-6, {0}) == pytest.approx(26e-6)
    assert case.passed, case.checks
    # lock kept through the move: the loss is missed
    kept = trace([(0.0, START), (11.8e-6, {"lock": 1, "hold": 0, "band": 9})])
    case = bench.Case("kept")
    assert bench.check_loss(case, kept, 14e-6, 27.9e-6, {0}) is None
    assert not case.passed


def test_override_known_answer():
    data = trace([(0.0, START), (11.8e-6, {"lock": 1, "hold": 0, "band": 9}), (41e-6, {"band": 8, "rdata": 8}),
                  (45e-6 + 10e-9, {"trim": 6})])
    case = bench.Case("override")
    bench.check_override(case, data, 41e-6, 45e-6, 46.9e-6, 8)
    assert case.passed, case.checks
    case = bench.Case("override")
    bench.check_override(case, data, 41e-6, 45e-6, 46.9e-6, 10)
    assert not case.passed


def test_unknown_level_never_passes():
    data = trace([(0.0, START), (11.8e-6, {"lock": 1, "hold": 0}), (14.2e-6, {"lock": None}), (14.3e-6, {"lock": 1})])
    case = bench.Case("unknown")
    bench.check_held(case, data, 13.5e-6, 16.9e-6, "the step")
    assert not case.passed


def test_garbled_trace_fails():
    with pytest.raises(bench.BenchError):
        bench.Trace({"dlock": ([0.0, 2e-6, 1e-6], [0, 1, 0])}, prefix="d")
    with pytest.raises(bench.BenchError):
        bench.Trace({"dlock": ([0.0, 1e-6], [0, 2])}, prefix="d")
    with pytest.raises(bench.BenchError):
        bench.Trace({"dlock": ([0.0, 1e-6], [0])}, prefix="d")
    with pytest.raises(bench.BenchError):
        trace([(0.0, START)]).level("nothing", 1e-6)


def test_reset_report_parsed_and_garbled():
    text = ("outputs in_reset = 000000000001001110100010\noutputs in_reset_clocked = 000000000001001110100010\n"
            "outputs released = 001011101001001110100011\nunknown_outputs = 0\n")
    unknown, points = bench.parse_reset(text)
    assert unknown == 0
    case = bench.check_reset(points)
    assert case.passed, case.checks
    levels = bench.reset_levels(points["released"])
    assert levels == {"en": 1, "hold": 1, "band": 8, "p": 14, "trim": 4, "lock": 0, "error": 0, "busy": 1,
                      "rdata": 0b00101110}
    with pytest.raises(bench.BenchError):
        bench.parse_reset(text.replace("unknown_outputs = 0\n", ""))
    with pytest.raises(bench.BenchError):
        bench.parse_reset(text.replace("outputs released", "outputs later"))
    with pytest.raises(bench.BenchError):
        bench.parse_reset(text, returncode=1)
    # en and hold swapped in reset
    swapped = text.replace("outputs in_reset = 000000000001001110100010", "outputs in_reset = 000000000001001110100001")
    assert not bench.check_reset(bench.parse_reset(swapped)[1]).passed


def test_reset_test_of_the_logic(tmp_path):
    unknown, points = bench.reset_test(tmp_path)
    assert unknown == 0
    assert bench.check_reset(points).passed


def test_reset_test_counts_unknown_outputs(tmp_path, monkeypatch):
    stand_in = bench.Path(__file__).parent / "cases" / "logic_unreset.sv"
    monkeypatch.setattr(logic, "SOURCES", [stand_in])
    unknown, points = bench.reset_test(tmp_path)
    assert unknown == 9
    assert bench.reset_levels(points["released"])["band"] is None


def test_broken_source_fails_the_reset_test(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module jelra_logic_cosim(input logic [14:0] in, output logic [23:0] out);\n  assign out = ;\nendmodule\n")
    monkeypatch.setattr(logic, "SOURCES", [broken])
    with pytest.raises(bench.BenchError):
        bench.reset_test(tmp_path)


def test_report_counts_failed_checks(capsys):
    good, bad, empty = bench.Case("good"), bench.Case("bad"), bench.Case("empty")
    good.add("one", True)
    bad.add("one", False, "x")
    bad.add("two", False)
    bad.add("three", True)
    assert bench.report([good, bad, empty]) == 3
    text = capsys.readouterr().out
    assert "case good: pass" in text and "case bad: FAIL" in text and "case empty: FAIL" in text


@pytest.mark.parametrize("first, second", [(5, 30), (30, 5)])
def test_longest_wide_run_in_both_orders(first, second):
    period = bench.PERIOD
    start = 13e-6
    data = trace([(0.0, START), (start + 10 * period, {"wide": 1}), (start + (10 + first) * period, {"wide": 0}),
                  (start + 50 * period, {"wide": 1}), (start + (50 + second) * period, {"wide": 0})])
    assert bench.longest_run(data, "wide", start - 1e-6, start + 2e-6) == pytest.approx(30)
    # a run still high at the end is cut at the end
    assert bench.longest_run(data, "wide", start - 1e-6, start + 52 * period) == pytest.approx(max(first, 2))


def test_wide_burst_case():
    period = bench.PERIOD
    locked = {"lock": 1, "hold": 0, "band": 5}
    burst = trace([(0.0, START), (12e-6, locked), (13.01e-6, {"wide": 1}), (13.01e-6 + 30 * period, {"wide": 0})])
    case = bench.Case("burst")
    bench.check_wide_burst(case, burst, 12.5e-6, 15e-6)
    assert case.passed, case.checks
    short = trace([(0.0, START), (12e-6, locked), (13.01e-6, {"wide": 1}), (13.01e-6 + 3 * period, {"wide": 0})])
    case = bench.Case("short")
    bench.check_wide_burst(case, short, 12.5e-6, 15e-6)
    assert [check.name for check in case.checks if not check.passed] == ["wide burst"]
    unknown = trace([(0.0, START), (12e-6, locked), (13.01e-6, {"wide": None})])
    with pytest.raises(bench.BenchError):
        bench.check_wide_burst(bench.Case("unknown"), unknown, 12.5e-6, 15e-6)
