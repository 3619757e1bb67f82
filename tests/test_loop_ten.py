import subprocess

import numpy as np
import pytest

from jelra import spice
from jelra.benches import loop

N = loop.TEN_DIVIDE


def run(counts, charge, power=0.02, resumed=36.27e-9, switch=40.13e-9):
    return {"counts": np.array(counts), "charge_v": charge, "power": power, "cpu": 100.0, "resumed": resumed,
            "switch": switch, "first_error": 50e-12}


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


def test_runs_resumed_at_different_times_fail():
    with pytest.raises(spice.SimulationError, match="resumed"):
        loop.ten_cycles(run([N] * 11, -0.9e-3, resumed=36.27e-9), run([N] * 11, 0.8e-3, resumed=36.28e-9))


def test_runs_switched_at_different_edges_fail():
    with pytest.raises(spice.SimulationError, match="switched"):
        loop.ten_cycles(run([N] * 11, -0.9e-3, switch=40.13e-9), run([N] * 11, 0.8e-3, switch=40.14e-9))


# snapshot of the lead-in

def snapshot_deck(xspice):
    device = ("abuffer a b gate\n.model gate d_buffer(rise_delay=1e-12 fall_delay=1e-12)\n"
              "adac [b] [c] back\n.model back dac_bridge\naadc [out] [a] front\n.model front adc_bridge\n"
              if xspice else "")
    return f"""* snapshot
v1 in 0 pulse(0 1 1n 0.1n 0.1n 2n 5n)
r1 in out 1k
c1 out 0 1p
{device}.control
stop when time > 12n
tran 1p 30n 0 10p
snsave {loop.SNAPSHOT}
.endc
.end
"""


@pytest.mark.parametrize("xspice", [False, True])
def test_snapshot_check(tmp_path, xspice):
    (tmp_path / "lead.sp").write_text(snapshot_deck(xspice))
    done = subprocess.run(["ngspice", "-b", "lead.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path = tmp_path / loop.SNAPSHOT
    if xspice:
        with pytest.raises(spice.SimulationError, match="no snapshot"):
            loop.check_snapshot(path, log)
    else:
        loop.check_snapshot(path, log)


def test_an_empty_or_old_snapshot_fails(tmp_path):
    path = tmp_path / loop.SNAPSHOT
    path.write_bytes(b"")
    with pytest.raises(spice.SimulationError, match="no snapshot"):
        loop.check_snapshot(path, f"Snapshot saved to {loop.SNAPSHOT}.")
    path.write_bytes(b"old")
    with pytest.raises(spice.SimulationError, match="no snapshot"):
        loop.check_snapshot(path, "Warning: snsave not implemented for XSPICE A devices.")
