import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
ALIGNED = [5.5e-9, 11.75e-9, 18.0e-9, 24.25e-9]


def pulse_count_lines():
    """The divider-pulse lines of the pfd_divider bench's control block, as the bench runs them."""
    text = (ROOT / "benches" / "pfd_divider.sp").read_text()
    start = text.index("* divider pulse, its width")
    return text[start:text.index(".endc", start)]


def pwl(starts, widths, edge=20e-12):
    points = [(0.0, 0.0)]
    for start, width in zip(starts, widths):
        points += [(start, 0.0), (start + edge, VDD), (start + edge + width, VDD), (start + 2 * edge + width, 0.0)]
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {value:g}" for time, value in points) + ")"


def run(folder, fb, up, dn):
    """Detector outputs as sources; fb, up and dn are (starts, widths). Returns the printed figures."""
    deck = f"""* pfd pulse count
vvdd vdd 0 {VDD}
vref refd 0 pulse(0 {VDD} 5.5n 20p 20p 3.105n 6.25n)
vfb fbd 0 {pwl(*fb)}
vup upd 0 {pwl(*up)}
vdn dnd 0 {pwl(*dn)}
rload fbd 0 1meg
.options method=trap
.tran 1p 26n 0 5p
.control
set num_threads=1
run
let half = {VDD / 2}
let t_pfd_ps = 350
{pulse_count_lines()}
.endc
.end
"""
    path = folder / "count.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout)}


def clean():
    """A start-up fb edge at 0.5 ns, then fb aligned with the reference, 300 ps wide; 430 ps detector pulses."""
    fb = ([0.5e-9] + ALIGNED, [0.3e-9] * 5)
    up = ([edge + 0.1e-9 for edge in ALIGNED], [0.43e-9] * 4)

    # the dn pulse of the start-up edge lasts until the first reference edge
    dn = ([0.6e-9] + [edge + 0.1e-9 for edge in ALIGNED], [5.43e-9] + [0.43e-9] * 4)
    return fb, up, dn


def test_clean_pulses_pass(tmp_path):
    figures = run(tmp_path, *clean())
    assert figures["ref_edges"] == pytest.approx(3)
    assert figures["up_pulses"] == pytest.approx(3)
    assert figures["dn_pulses"] == pytest.approx(3)
    assert figures["up_width_ps"] == pytest.approx(450, abs=3)
    assert figures["dn_width_ps"] == pytest.approx(450, abs=3)
    assert figures["fb_pulse_ps"] == pytest.approx(320, abs=3)
    assert figures["fb_ends_first"] == 1
    assert figures["divider_pulse_ok"] == 1


def test_a_second_dn_pulse_fails(tmp_path):
    fb, up, dn = clean()
    dn = (dn[0][:3] + [14e-9] + dn[0][3:], dn[1] + [0.43e-9])
    figures = run(tmp_path, fb, up, dn)
    assert figures["dn_pulses"] == pytest.approx(4)
    assert figures["divider_pulse_ok"] == 0


@pytest.mark.parametrize("longer", ["up", "dn"])
def test_a_pulse_that_outlasts_the_reset_fails(tmp_path, longer):
    fb, up, dn = clean()
    if longer == "up":
        up = (up[0], [0.43e-9, 0.43e-9, 1.0e-9, 0.43e-9])
    else:
        dn = (dn[0], [5.43e-9, 0.43e-9, 0.43e-9, 1.0e-9, 0.43e-9])
    figures = run(tmp_path, fb, up, dn)
    assert figures[f"{longer}_width_ps"] == pytest.approx((450 * 2 + 1020) / 3, abs=3)
    assert figures["divider_pulse_ok"] == 0


def test_fb_that_outlasts_the_reset_is_reported(tmp_path):
    fb, up, dn = clean()
    fb = (fb[0], [0.7e-9] * 5)
    figures = run(tmp_path, fb, up, dn)
    assert figures["fb_pulse_ps"] == pytest.approx(720, abs=3)
    assert figures["fb_ends_first"] == 0


def test_a_missing_fb_edge_gives_no_verdict(tmp_path):
    fb, up, dn = clean()
    fb = (fb[0][:2], fb[1][:2])
    figures = run(tmp_path, fb, up, dn)
    assert "fb_pulse_ps" not in figures
    assert "divider_pulse_ok" not in figures
