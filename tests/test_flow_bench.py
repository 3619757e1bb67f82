from pathlib import Path

import pytest

from jelra.benches import flow

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


# worst paths of tests/cases/flow_timing.rpt, read from the report by hand
KNOWN = {
    "setup_slack_slow_ns": 0.3431, "setup_slack_fast_ns": 1.3094,
    "hold_slack_slow_ns": 0.1085, "hold_slack_fast_ns": 0.1159,
    "gray_slack_slow_ns": 1.5986, "gray_slack_fast_ns": 2.5309,
    "reset_slack_slow_ns": 2.2573, "reset_slack_fast_ns": 3.4295,
    "gray_min_slack_slow_ns": 0.4497, "gray_min_slack_fast_ns": 0.1313,
    "reset_min_slack_slow_ns": 1.3091, "reset_min_slack_fast_ns": 0.7252,
    "setup_slack_ns": 0.3431, "hold_slack_ns": 0.1085, "gray_slack_ns": 1.5986, "reset_slack_ns": 2.2573,
    "gray_min_slack_ns": 0.1313, "reset_min_slack_ns": 0.7252,
}


def test_known_report():
    assert flow.timing(text("flow_timing.rpt")) == pytest.approx(KNOWN)
    assert flow.design(text("flow_timing.rpt")) == (1231, 14112.0)


def test_corners_in_either_order():
    # the worst setup and hold lie at slow and the worst minimum delays at fast, in both orders of the corners
    for name in ("flow_timing.rpt", "flow_timing_swapped.rpt"):
        figures = flow.timing(text(name))
        assert figures["setup_slack_ns"] == pytest.approx(0.3431)
        assert figures["gray_min_slack_ns"] == pytest.approx(0.1313)
        assert figures["reset_min_slack_ns"] == pytest.approx(0.7252)
        assert figures == pytest.approx(KNOWN)


def test_worst_paths_named():
    worst = flow.worst_paths(text("flow_timing.rpt"))
    assert worst[("setup", "slow")].end == "fb_high[2]$_DFF_PN0_"
    assert worst[("setup", "slow")].group == "fbclk"
    assert worst[("setup", "fast")].group == "refo"
    assert worst[("hold", "fast")].slack == pytest.approx(0.1159)


def test_gray_paths_held_by_the_max_delay():
    found = flow.sections(text("flow_timing.rpt"))
    listed = flow.paths(found[("gray", "slow")])
    assert len(listed) == flow.GRAY_BITS
    assert {path.group for path in listed} == {"path delay"}
    assert {path.max_delay for path in listed} == {2.9}
    held = flow.paths(found[("gray_min", "fast")])
    assert len(held) == flow.GRAY_BITS
    assert {path.min_delay for path in held} == {0.0}


@pytest.mark.parametrize("name", ["flow_timing_no_gray.rpt", "flow_timing_gray_bit.rpt"])
def test_report_without_the_gray_max_delay_fails(name):
    with pytest.raises(flow.ReportError, match="Gray"):
        flow.timing(text(name))


def test_report_without_the_gray_min_delay_fails():
    # the Gray bits under set_false_path -hold in place of the minimum delay
    with pytest.raises(flow.ReportError, match="gray_min"):
        flow.timing(text("flow_timing_no_gray_min.rpt"))


def test_report_without_min_delay_sections_fails():
    # the report of commit 42503f6, before the minimum delays
    with pytest.raises(flow.ReportError, match="gray_min slow"):
        flow.timing(text("flow_timing_no_min.rpt"))


@pytest.mark.parametrize("name", ["flow_timing_cut.rpt", "flow_timing_garbled.rpt"])
def test_garbled_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.timing(text(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="left no"):
        flow.read(tmp_path)


def test_empty_report_fails():
    with pytest.raises(flow.ReportError):
        flow.timing("")
    with pytest.raises(flow.ReportError):
        flow.design("")


def test_section_without_paths_fails():
    report = text("flow_timing.rpt")
    start, stop = report.index("== hold fast"), report.index("== gray fast")
    with pytest.raises(flow.ReportError, match="no path"):
        flow.timing(report[:start] + "== hold fast\nNo paths found.\n" + report[stop:])


def test_route_counts():
    assert flow.route_counts(text("flow_route.log"), "") == (0, 0)
    assert flow.route_counts(text("flow_route_2.log"), text("flow_route_drc2.rpt")) == (2, 1)


def test_route_log_and_report_disagree():
    with pytest.raises(flow.ReportError, match="lists 2 violations"):
        flow.route_counts(text("flow_route.log"), text("flow_route_drc2.rpt"))


def test_route_log_without_antenna_check_fails():
    with pytest.raises(flow.ReportError, match="antenna"):
        flow.route_counts(text("flow_route_no_antenna.log"), "")
    with pytest.raises(flow.ReportError, match="router"):
        flow.route_counts("", "")


def test_read_whole_folder(tmp_path):
    (tmp_path / flow.ROUTE_LOG).parent.mkdir(parents=True)
    (tmp_path / flow.ROUTE_DRC).parent.mkdir(parents=True)
    (tmp_path / flow.ROUTE_LOG).write_text(text("flow_route_2.log"))
    (tmp_path / flow.ROUTE_DRC).write_text(text("flow_route_drc2.rpt"))
    (tmp_path / flow.TIMING).write_text(text("flow_timing_swapped.rpt"))
    figures = flow.read(tmp_path)
    assert figures["drc_violations"] == 3
    assert figures["cells"] == 1231
    assert figures["setup_slack_ns"] == pytest.approx(0.3431)
