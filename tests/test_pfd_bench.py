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
    start = text.index("* each divider copy")
    return text[start:text.index(".endc", start)]


def bench_run_line():
    """The .tran line of the pfd_divider bench, so that the harness counts over the bench's own window."""
    return re.search(r"(?m)^\.tran .*$", (ROOT / "benches" / "pfd_divider.sp").read_text())[0]


def pwl(starts, widths, edge=20e-12, high=VDD):
    points = [(0.0, 0.0)]
    for start, width in zip(starts, widths):
        points += [(start, 0.0), (start + edge, high), (start + edge + width, high), (start + 2 * edge + width, 0.0)]
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {value:g}" for time, value in points) + ")"


def copy_sources(copy, fb, up, dn, peak=VDD):
    return f"""vref{copy} ref{copy} 0 pulse(0 {VDD} 5.5n 20p 20p 3.105n 6.25n)
vfb{copy} fb{copy} 0 {pwl(*fb, high=peak)}
vup{copy} up{copy} 0 {pwl(*up)}
vdn{copy} dn{copy} 0 {pwl(*dn)}
rload{copy} fb{copy} 0 1meg"""


def run(folder, fb, up, dn, loaded=None, peak=VDD):
    """Detector outputs as sources; fb, up and dn are (starts, widths), for the copy at the product's load and,
    unless loaded gives its own, the same for the loaded copy, whose fb pulses reach peak. Returns the printed
    figures."""
    deck = f"""* pfd pulse count
vvdd vdd 0 {VDD}
{copy_sources("d", fb, up, dn)}
{copy_sources("l", *(loaded or (fb, up, dn)), peak=peak)}
.options method=trap
{bench_run_line()}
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
    """A start-up fb edge at 0.5 ns, then fb aligned with the reference, 300 ps wide; 400 ps detector pulses,
    420 ps at half supply against the harness's 450 ps limit."""
    fb = ([0.5e-9] + ALIGNED, [0.3e-9] * 5)
    up = ([edge + 0.1e-9 for edge in ALIGNED], [0.40e-9] * 4)

    # the dn pulse of the start-up edge lasts until the first reference edge
    dn = ([0.6e-9] + [edge + 0.1e-9 for edge in ALIGNED], [5.40e-9] + [0.40e-9] * 4)
    return fb, up, dn


def test_clean_pulses_pass(tmp_path):
    figures = run(tmp_path, *clean())
    assert figures["ref_edges_d"] == pytest.approx(2)
    assert figures["up_pulses_d"] == pytest.approx(2)
    assert figures["dn_pulses_d"] == pytest.approx(2)
    assert figures["up_width_ps_d"] == pytest.approx(420, abs=3)
    assert figures["dn_width_ps_d"] == pytest.approx(420, abs=3)
    assert figures["fb_pulse_ps_d"] == pytest.approx(320, abs=3)
    assert figures["fb_ends_first_d"] == 1
    assert figures["divider_pulse_ok"] == 1


def test_a_second_dn_pulse_fails(tmp_path):
    fb, up, dn = clean()
    dn = (dn[0][:3] + [14e-9] + dn[0][3:], dn[1] + [0.40e-9])
    figures = run(tmp_path, fb, up, dn)
    assert figures["dn_pulses_d"] == pytest.approx(3)
    assert figures["divider_pulse_ok"] == 0


@pytest.mark.parametrize("longer", ["up", "dn"])
def test_a_pulse_that_outlasts_the_reset_fails(tmp_path, longer):
    fb, up, dn = clean()
    if longer == "up":
        up = (up[0], [0.40e-9, 0.40e-9, 1.0e-9, 0.40e-9])
    else:
        dn = (dn[0], [5.40e-9, 0.40e-9, 0.40e-9, 1.0e-9, 0.40e-9])
    figures = run(tmp_path, fb, up, dn)
    assert figures[f"{longer}_width_ps_d"] == pytest.approx((420 + 1020) / 2, abs=3)
    assert figures["divider_pulse_ok"] == 0


def test_fb_that_outlasts_the_reset_is_reported(tmp_path):
    fb, up, dn = clean()
    fb = (fb[0], [0.7e-9] * 5)
    figures = run(tmp_path, fb, up, dn)
    assert figures["fb_pulse_ps_d"] == pytest.approx(720, abs=3)
    assert figures["fb_ends_first_d"] == 0


def test_a_missing_fb_edge_gives_no_verdict(tmp_path):
    fb, up, dn = clean()
    fb = (fb[0][:2], fb[1][:2])
    figures = run(tmp_path, fb, up, dn)
    assert "fb_pulse_ps_d" not in figures
    assert "divider_pulse_ok" not in figures


def test_the_loaded_copy_is_judged_on_its_own(tmp_path):
    fb, up, dn = clean()
    extra = (dn[0][:3] + [14e-9] + dn[0][3:], dn[1] + [0.40e-9])
    figures = run(tmp_path, fb, up, dn, loaded=(fb, up, extra))
    assert figures["dn_pulses_l"] == pytest.approx(3)
    assert figures["divider_pulse_ok_l"] == 0
    assert figures["divider_pulse_ok_d"] == figures["divider_pulse_ok"] == 1
    figures = run(tmp_path, fb, up, extra, loaded=(fb, up, dn))
    assert figures["divider_pulse_ok_d"] == figures["divider_pulse_ok"] == 0
    assert figures["divider_pulse_ok_l"] == 1


def test_a_missing_fb_edge_of_the_loaded_copy_leaves_it_without_figures(tmp_path):
    fb, up, dn = clean()
    figures = run(tmp_path, fb, up, dn, loaded=((fb[0][:2], fb[1][:2]), up, dn))
    assert figures["divider_pulse_ok"] == 1
    assert "fb_pulse_ps_l" not in figures and "divider_pulse_ok_l" not in figures


def test_peak_of_each_copy_at_the_detector_pin(tmp_path):
    figures = run(tmp_path, *clean(), peak=1.35)
    assert figures["fb_peak_v_l"] == pytest.approx(1.35, abs=0.01)
    assert figures["fb_peak_v_d"] == pytest.approx(VDD, abs=0.01)
    assert figures["fb_pulse_ps_l"] < figures["fb_pulse_ps_d"]
