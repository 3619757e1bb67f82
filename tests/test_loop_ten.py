import subprocess

import numpy as np
import pytest

from jelra import spice
from jelra.benches import loop
from jelra.measure.edges import crossings

N = loop.TEN_DIVIDE
VDD = 1.8
PERIOD = loop.PERIOD


def run(counts, charge, power=0.02, switch=40.13e-9):
    return {"counts": np.array(counts), "charge_v": charge, "power": power, "cpu": 100.0, "switch": switch,
            "first_error": 50e-12, "hold_release": 9.5e-9, "vctrl_switch": 0.4e-3, "vctrl_hold": 0.6e-3}


def test_ten_cycles_known_answer():
    figures = loop.ten_cycles(run([N] * 11, -0.9e-3, 0.0197), run([N] * 11, 0.8e-3, 0.0199))
    assert figures["ten_ok"] == 1
    assert figures[f"n{N}_correction_mv"] == pytest.approx(-1.7)
    assert figures["power_mw"] == pytest.approx(19.9)
    assert figures[f"n{N}_counts_min"] == figures[f"n{N}_counts_max"] == N


def test_power_is_the_larger_run_in_either_order():
    first = loop.ten_cycles(run([N] * 11, -0.9e-3, 0.0210), run([N] * 11, 0.8e-3, 0.0199))
    second = loop.ten_cycles(run([N] * 11, -0.9e-3, 0.0199), run([N] * 11, 0.8e-3, 0.0210))
    assert first["power_mw"] == second["power_mw"] == pytest.approx(21.0)


def test_swapped_runs_fail_the_sign():
    figures = loop.ten_cycles(run([N] * 11, 0.8e-3), run([N] * 11, -0.9e-3))
    assert figures[f"n{N}_sign_ok"] == 0
    assert figures["ten_ok"] == 0


def test_a_short_count_in_either_run_fails():
    for plus, minus in (([N] * 5 + [N - 1] + [N] * 5, [N] * 11), ([N] * 11, [N] * 10 + [N + 1])):
        figures = loop.ten_cycles(run(plus, -0.9e-3), run(minus, 0.8e-3))
        assert figures[f"n{N}_count_ok"] == 0
        assert figures["ten_ok"] == 0


def test_runs_switched_at_different_edges_fail():
    with pytest.raises(spice.SimulationError, match="switched"):
        loop.ten_cycles(run([N] * 11, -0.9e-3, switch=40.13e-9), run([N] * 11, 0.8e-3, switch=40.14e-9))


def square(time, first, period, high, ramp=10e-12):
    phase = np.mod(time - first, period)
    wave = VDD * (np.clip(phase / ramp, 0, 1) - np.clip((phase - high) / ramp, 0, 1))
    return np.where(time < first, 0.0, wave)


def ten_record(start, lag, end):
    """The probes of a ten-cycle run: reference edges from a period after start less 100 ps, feedback lag later,
    N clock edges a feedback period, C1 falling 1 mV over ten periods from start and 10 mA drawn."""
    time = np.arange(0, end, 1e-12)
    first_ref = start + PERIOD - 100e-12
    clock = PERIOD / N
    return {"time": time, "v(ref)": square(time, first_ref, PERIOD, PERIOD / 2),
            "v(fb)": square(time, first_ref + lag - 4 * PERIOD, PERIOD, PERIOD / 2),
            "v(xpll.ck)": square(time, first_ref + lag + clock / 3 - 4 * PERIOD, clock, clock / 2, 2e-12),
            "v(xpll.xlpf.nz)": 0.9 - 1e-3 * np.clip((time - start) / (10 * PERIOD), 0, None),
            "i(vsupply)": np.full(time.size, -10e-3)}


def test_ten_cycle_figures_known_answer():
    start = 20e-9
    window = start + 10 * PERIOD - 100e-12
    figures = loop.ten_cycle_figures(ten_record(start, 120e-12, window + PERIOD / 2 + 0.2e-9), start, VDD, "plus")
    assert figures["counts"].tolist() == [N] * 10
    assert figures["first_error"] == pytest.approx(120e-12, abs=0.1e-12)
    assert figures["charge_v"] == pytest.approx(-1e-3 * (10 * PERIOD - 95e-12) / (10 * PERIOD), rel=1e-6)
    assert figures["power"] == pytest.approx(VDD * 10e-3, rel=1e-6)
    assert figures["ref"][-1] == pytest.approx(window + 5e-12, abs=0.1e-12)


def test_ten_cycle_figures_refuse_a_record_that_ends_early():
    start = 20e-9
    window = start + 10 * PERIOD - 100e-12
    with pytest.raises(spice.SimulationError, match="record ends"):
        loop.ten_cycle_figures(ten_record(start, 120e-12, window + PERIOD / 2 - 0.5e-9), start, VDD, "plus")
    with pytest.raises(spice.SimulationError, match="reference edges"):
        loop.ten_cycle_figures(ten_record(start, 120e-12, window - PERIOD), start, VDD, "plus")


# the ten-cycle deck's hold and switch on ideal sources

PROBES = "v(ref) v(fb) v(vctrl) v(xpll.vmid) v(hold)"


def run_switch(folder, circuit, offset, shift):
    deck = loop.ten_deck(circuit, VDD, offset, shift).replace(loop.TEN_PROBES, PROBES)
    (folder / "ten.sp").write_text(deck + ".end\n")
    done = subprocess.run(["ngspice", "-b", "ten.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    return log

def switch_circuit(first_fb, vtune=1.0, vmid=0.9):
    """The reference network and hold of the ten-cycle circuit, with fb a pulse train of the reference period,
    vctrl pulled towards vtune + 0.2 V through 1 kohm, vmid behind 15 kohm as in the bias, and the pump's hold
    switch between the two."""
    return f"""* ten-cycle switch
vfb fb 0 pulse(0 {VDD} {first_fb:.6e} {loop.EDGE:.3e} {loop.EDGE:.3e} 1e-9 {PERIOD:.6e})
rfb fb 0 1k
{loop.hold_lines(VDD, vtune)}
vpull pull 0 {vtune + 0.2}
rpull pull vctrl 1k
vbias bias 0 {vmid}
rbias bias xpll.vmid 15k
cvctrl vctrl 0 1p
shold vctrl xpll.vmid hold 0 holdswitch
.model holdswitch sw(vt={VDD / 2} ron=1k roff=1e12)
vrefpulse refpulse 0 pulse(0 {VDD} 1 {loop.EDGE:.3e} {loop.EDGE:.3e} {PERIOD / 2 - loop.EDGE:.6e} {PERIOD:.6e})
rrefpulse refpulse refsource 1e9
efbcopy fbcopy 0 fb 0 1
rrefsource fbcopy refsource 1
rref refsource ref 50
cref ref 0 100f
"""


@pytest.mark.parametrize("shift", [loop.TEN_DELTA, -loop.TEN_DELTA])
def test_the_reference_follows_the_switch_edge_by_a_period_less_the_offset(tmp_path, shift):
    offset = 30e-12
    first_fb = 1.3e-9
    log = run_switch(tmp_path, switch_circuit(first_fb), offset, shift)
    switch = loop.ten_timing(log, "plus")["switch_edge"]

    # the fb edges cross mid-supply half an edge after each start; the last before TEN_LEAD, then two periods on
    fb_edges = first_fb + loop.EDGE / 2 + PERIOD * np.arange(40)
    last = fb_edges[fb_edges <= loop.TEN_LEAD][-1]
    assert switch == pytest.approx(last + 2 * PERIOD, abs=1e-13)

    data = spice.read_wrdata(tmp_path / "ten.dat", ["time", "v(ref)", "v(fb)"])
    ref = crossings(data["time"], data["v(ref)"], VDD / 2)
    after = ref[ref > switch + PERIOD / 2]
    assert after.size >= loop.TEN_CYCLES
    assert after[0] - switch == pytest.approx(PERIOD - offset + shift, abs=2e-12)
    assert np.diff(after) == pytest.approx([PERIOD] * (after.size - 1), abs=1e-12)
    # the pulse crosses mid-supply half an edge and the source's own delay after its start
    start = after[0] - loop.EDGE / 2 - loop.SOURCE_DELAY
    assert data["time"][-1] == pytest.approx(start + (loop.TEN_CYCLES - 1) * PERIOD + loop.TEN_END, abs=5e-12)
    assert data["time"][-1] > after[loop.TEN_CYCLES - 1] + PERIOD / 2


def test_the_hold_keeps_vctrl_and_vmid_until_after_the_second_feedback_edge(tmp_path):
    first_fb = 3.1e-9
    log = run_switch(tmp_path, switch_circuit(first_fb), 30e-12, loop.TEN_DELTA)
    values = loop.ten_timing(log, "plus")
    second = first_fb + loop.EDGE / 2 + PERIOD
    assert values["hold_edge"] == pytest.approx(second, abs=1e-12)
    assert values["hold_release"] - values["hold_edge"] == pytest.approx(loop.HOLD_AFTER, abs=loop.EDGE / 2)
    assert values["lead_end"] == pytest.approx(loop.TEN_LEAD)

    data = spice.read_wrdata(tmp_path / "ten.dat", ["time", "v(vctrl)", "v(xpll.vmid)", "v(hold)"])
    time = data["time"]
    falling = crossings(time, data["v(hold)"], VDD / 2, rising=False)
    assert falling == pytest.approx([values["hold_release"] + loop.EDGE / 2], abs=2e-12)
    held = (time > loop.HOLD_RISE + loop.EDGE) & (time < values["hold_release"] + loop.EDGE)
    assert np.max(np.abs(data["v(vctrl)"][held] - 1.0)) < 0.5e-3
    assert np.max(np.abs(data["v(xpll.vmid)"][held] - 0.9)) < 0.5e-3

    # released, vctrl follows its pull and vmid its bias
    late = time > values["hold_release"] + 20e-9
    assert np.min(data["v(vctrl)"][late]) > 1.19
    assert np.max(np.abs(data["v(xpll.vmid)"][late] - 0.9)) < 0.5e-3


def test_a_late_second_feedback_edge_moves_the_end_of_the_lead_in(tmp_path):
    first_fb = loop.TEN_LEAD - 7.5e-9
    values = loop.ten_timing(run_switch(tmp_path, switch_circuit(first_fb), 30e-12, -loop.TEN_DELTA), "minus")
    assert values["hold_edge"] == pytest.approx(first_fb + loop.EDGE / 2 + PERIOD, abs=1e-12)
    assert values["lead_end"] == pytest.approx(values["hold_release"] + PERIOD)
    assert values["switch_edge"] == pytest.approx(values["hold_edge"] + 3 * PERIOD, abs=1e-12)


def test_a_divider_without_two_feedback_edges_is_never_released(tmp_path):
    log = run_switch(tmp_path, switch_circuit(loop.TEN_LEAD - 5e-9), 30e-12, loop.TEN_DELTA)
    with pytest.raises(spice.SimulationError, match="fewer than two feedback edges"):
        loop.ten_timing(log, "plus")


def test_ten_timing_refuses_a_switch_outside_the_lead_in():
    text = "hold_edge = 7.6e-09\nhold_release = 9.2e-09\nlead_end = 3e-08\nswitch_edge = {}\n"
    assert loop.ten_timing(text.format(3.5e-08), "plus")["switch_edge"] == 3.5e-08
    for switch in (3.2e-08, 4.5e-08):
        with pytest.raises(spice.SimulationError, match="switch edge"):
            loop.ten_timing(text.format(switch), "plus")
    with pytest.raises(spice.SimulationError, match="hold ended"):
        loop.ten_timing(text.format(3.5e-08).replace("hold_release = 9.2e-09", "hold_release = 7.0e-09"), "plus")


def test_divider_state_lines():
    assert loop.divider_state_lines({"xcell4.q": 1, "xcell3.q": 0}) == \
        ".ic v(xpll.xdiv.xcell4.q)={1*vdd} v(xpll.xdiv.xcell3.q)={0*vdd}"
    for state in ({}, {"xcell4.q": 0.5}, {"xcell4.q; .end": 1}):
        with pytest.raises(ValueError):
            loop.divider_state_lines(state)


def test_lead_figures_known_answer():
    time = np.linspace(0, 50e-9, 50001)
    preset = 1.0
    ripple = 0.012 * np.sin(2 * np.pi * 4.96e9 * time)
    vctrl = preset + np.where(time < 11e-9, 0.001 * np.sin(2 * np.pi * 1e9 * time), -0.020 + ripple)
    figures = loop.lead_figures(time, vctrl, 11e-9, 40e-9, preset)
    assert figures["vctrl_hold"] == pytest.approx(1e-3, rel=1e-3)
    assert figures["vctrl_switch"] == pytest.approx(-0.020, abs=0.1e-3)
    with pytest.raises(spice.SimulationError, match="no samples"):
        loop.lead_figures(time[:5], vctrl[:5], 11e-9, 40e-9, preset)
