"""Flow bench: the control logic through the stock OpenROAD flow, and the routed block's violations and timing."""

import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RUN = ROOT / "flow" / "run.sh"
RESULTS = Path("results/sky130hd/jelra_logic/base")
ROUTE_LOG = Path("logs/sky130hd/jelra_logic/base/5_2_route.log")
ROUTE_DRC = Path("reports/sky130hd/jelra_logic/base/5_route_drc.rpt")
TIMING = Path("timing.rpt")

CORNERS = ("slow", "fast")
# the Gray count's bits, the maximum delay that holds them within one fbclk period into gray_meta, and the minimum
# delay that keeps their hold check and the counter's reset removal check
GRAY_BITS = 11
GRAY_BOUND_NS = 2.9
MIN_BOUND_NS = 0.0
SECTIONS = ("setup", "hold", "gray", "gray_min", "reset", "reset_min")


class ReportError(RuntimeError):
    pass


@dataclass
class TimedPath:
    start: str
    end: str
    group: str
    corner: str
    slack: float
    max_delay: float | None
    min_delay: float | None


# routing

def route_counts(log, drc_report):
    """(router violations, antenna net violations) of the final detailed route, from its log and its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not counts:
        raise ReportError("the route log has no count of the router's violations")
    if not antennas:
        raise ReportError("the route log has no antenna check")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != int(counts[-1]):
        raise ReportError(f"the router's report lists {listed} violations and its log counts {counts[-1]}")
    return int(counts[-1]), int(antennas[-1])


# timing

def sections(text):
    """{(kind, corner): text} of the sections that flow/sta.tcl marks with '== kind corner', closed by '== end'."""
    if not re.search(r"^== end\s*$", text, re.M):
        raise ReportError("the timing report is cut short: no closing '== end' line")
    found = {}
    marks = list(re.finditer(r"^== (\w+)(?: (\w+))?\s*$", text, re.M))
    for mark, after in zip(marks, marks[1:] + [None]):
        kind, corner = mark.group(1), mark.group(2)
        if kind in SECTIONS:
            if (kind, corner) in found:
                raise ReportError(f"the timing report has two sections '{kind} {corner}'")
            found[(kind, corner)] = text[mark.end():after.start() if after else len(text)]
    missing = [f"{kind} {corner}" for kind in SECTIONS for corner in CORNERS if (kind, corner) not in found]
    if missing:
        raise ReportError(f"the timing report lacks the sections {', '.join(missing)}")
    return found


def paths(text):
    """The paths of one section of report_checks output, each with its slack and any maximum delay."""
    found = []
    for block in re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]:
        fields = {}
        for key in ("Startpoint", "Endpoint", "Path Group", "Corner"):
            pattern = r"(\S.*?)\s*$" if key == "Path Group" else r"(\S+)"
            match = re.search(rf"^{key}: {pattern}", block, re.M)
            if match is None:
                raise ReportError(f"a path of the timing report has no {key}")
            fields[key] = match.group(1)
        slacks = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", block, re.M)
        if len(slacks) != 1:
            raise ReportError(f"the path to {fields['Endpoint']} has no single slack")
        slack, verdict = float(slacks[0][0]), slacks[0][1]
        if (slack < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"the path to {fields['Endpoint']} reads slack {slack} as {verdict}")
        bounds = {}
        for kind in ("max_delay", "min_delay"):
            bound = re.findall(rf"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+{kind}\s*$", block, re.M)
            bounds[kind] = float(bound[0][0]) if bound else None
        found.append(TimedPath(fields["Startpoint"], fields["Endpoint"], fields["Path Group"], fields["Corner"],
                           slack, bounds["max_delay"], bounds["min_delay"]))
    return found


def corner_paths(found, kind, corner):
    listed = paths(found[(kind, corner)])
    if not listed:
        raise ReportError(f"the section '{kind} {corner}' holds no path")
    wrong = [path.end for path in listed if path.corner != corner]
    if wrong:
        raise ReportError(f"the section '{kind} {corner}' holds paths of another corner, to {wrong[0]}")
    return listed


def bound_of(path, kind):
    return path.max_delay if kind == "maximum" else path.min_delay


def gray_slack(found, corner, kind="maximum"):
    """Worst slack of the Gray bits into gray_meta at a corner; each bit must be held by the maximum (or minimum)
    delay."""
    section, expected = ("gray", GRAY_BOUND_NS) if kind == "maximum" else ("gray_min", MIN_BOUND_NS)
    listed = corner_paths(found, section, corner)
    bits = {}
    for path in listed:
        match = re.fullmatch(r"gray_meta\[(\d+)\]\S*", path.end)
        if match is None:
            raise ReportError(f"the Gray section at {corner} holds a path to {path.end}, not to gray_meta")
        bound = bound_of(path, kind)
        if path.group != "path delay" or bound is None or abs(bound - expected) > 1e-6:
            raise ReportError(f"the Gray bit into {path.end} at {corner} is not held by the {kind} delay of "
                              f"{expected} ns (group {path.group}, bound {bound})")
        bits[int(match.group(1))] = path.slack
    if sorted(bits) != list(range(GRAY_BITS)):
        raise ReportError(f"the Gray {kind} delay paths at {corner} reach gray_meta bits {sorted(bits)}, "
                          f"not all {GRAY_BITS}")
    return min(bits.values())


def reset_slack(found, corner, kind="maximum"):
    """Worst slack of rst_n into the fbclk counter's resets, held by its maximum (or minimum) delay."""
    listed = corner_paths(found, "reset" if kind == "maximum" else "reset_min", corner)
    loose = [path.end for path in listed if path.group != "path delay" or bound_of(path, kind) is None]
    if loose:
        raise ReportError(f"rst_n into {loose[0]} at {corner} is not held by a {kind} delay")
    return min(path.slack for path in listed)


def timing(text):
    """Worst setup and hold at each corner and over both, and the slack of the Gray and reset bounds."""
    found = sections(text)
    figures = {}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = min(path.slack for path in corner_paths(found, "setup", corner))
        figures[f"hold_slack_{corner}_ns"] = min(path.slack for path in corner_paths(found, "hold", corner))
        figures[f"gray_slack_{corner}_ns"] = gray_slack(found, corner)
        figures[f"reset_slack_{corner}_ns"] = reset_slack(found, corner)
        figures[f"gray_min_slack_{corner}_ns"] = gray_slack(found, corner, "minimum")
        figures[f"reset_min_slack_{corner}_ns"] = reset_slack(found, corner, "minimum")
    for name in ("setup", "hold", "gray", "reset", "gray_min", "reset_min"):
        figures[f"{name}_slack_ns"] = min(figures[f"{name}_slack_{corner}_ns"] for corner in CORNERS)
    return figures


def worst_paths(text):
    """{(kind, corner): path} of the worst setup and hold path at each corner, for the log."""
    found = sections(text)
    return {(kind, corner): min(corner_paths(found, kind, corner), key=lambda path: path.slack)
            for kind in ("setup", "hold") for corner in CORNERS}


def design(text):
    """(cells, area in um2) of the routed block, as flow/sta.tcl prints them."""
    cells = re.findall(r"^cells = (\d+)\s*$", text, re.M)
    area = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2", text, re.M)
    if len(cells) != 1 or len(area) != 1:
        raise ReportError("the timing report has no single cell count and design area")
    return int(cells[0]), float(area[0])


def read(work):
    """All figures of a finished flow run in its work folder."""
    work = Path(work)
    for name in (ROUTE_LOG, ROUTE_DRC, TIMING):
        if not (work / name).is_file():
            raise ReportError(f"the flow left no {work / name}")
    text = (work / TIMING).read_text(errors="replace")
    routed, antennas = route_counts((work / ROUTE_LOG).read_text(errors="replace"),
                                    (work / ROUTE_DRC).read_text(errors="replace"))
    cells, area = design(text)
    figures = {"cells": cells, "area_um2": area, "route_violations": routed, "antenna_violations": antennas,
               "drc_violations": routed + antennas}
    figures.update(timing(text))
    return figures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(arguments):
    """Run flow/run.sh in $SIGNOFF_DIR/flow (build/flow outside signoff) and print its figures; with --read FOLDER,
    only read a finished run."""
    if arguments[:1] == ["--read"] and len(arguments) == 2:
        work, wall = Path(arguments[1]), None
    elif not arguments:
        folder = os.environ.get("SIGNOFF_DIR")
        work = Path(folder) / "flow" if folder else ROOT / "build" / "flow"
        start = time.monotonic()
        done = subprocess.run([str(RUN)], cwd=ROOT, env=dict(os.environ, FLOW_WORK=str(work)), stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            raise ReportError(f"flow/run.sh exited with {done.returncode}")
        wall = time.monotonic() - start
    else:
        raise ReportError("usage: python3 -m jelra.benches.flow [--read FOLDER]")
    figures = read(work)
    timing_text = (work / TIMING).read_text(errors="replace")
    for (kind, corner), path in worst_paths(timing_text).items():
        print(f"worst {kind} path at {corner}: {path.start} to {path.end}, group {path.group}, slack {path.slack:.4f} ns")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    if wall is not None:
        print(f"wall_s = {wall:.1f}")
        print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ReportError, OSError) as problem:
        print(f"flow bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
