import numpy as np
import pytest

from jelra import plot_ripple
from jelra.benches.spur import CODE_NAMES

PERIOD = 6.25e-9


def write_run(folder, ripple, edges=(1e-9, 1e-9 + PERIOD, 1e-9 + 2 * PERIOD)):
    time = np.linspace(0, 3.2 * PERIOD, 4001)
    reference = np.zeros_like(time)
    for edge in edges:
        reference += 1.8 * np.clip((time - edge) / 50e-12 + 0.5, 0, 1) * (time < edge + PERIOD / 2)
    columns = {name: np.zeros_like(time) for name in CODE_NAMES}
    columns["time"] = time
    columns["v(ref)"] = reference
    columns["v(vctrl)"] = 0.9 + ripple(time)
    (folder / "code.dat").write_text(" " + " ".join(CODE_NAMES) + "\n" + "\n".join(
        " ".join(f"{value:.12e}" for value in row) for row in zip(*(columns[name] for name in CODE_NAMES))))
    np.savetxt(folder / "vctrl.csv", np.column_stack([time, 0.9 + ripple(time), time * 0, time * 0]), delimiter=",",
               header="time_s,vctrl_v,nz_v,pump_a", comments="")


def test_last_cycle_is_the_ripple_less_its_mean(tmp_path):
    write_run(tmp_path, lambda time: 2e-3 * np.sin(2 * np.pi * time / PERIOD) + 1e-3)
    time, ripple = plot_ripple.last_cycle(tmp_path)
    assert time[0] == pytest.approx(0, abs=2e-12)
    assert time[-1] == pytest.approx(PERIOD, abs=5e-12)
    assert np.max(ripple) == pytest.approx(2e-3, rel=0.02)
    assert np.mean(ripple) == pytest.approx(0, abs=5e-5)


def test_a_run_with_one_reference_edge_fails(tmp_path):
    write_run(tmp_path, lambda time: 0 * time, edges=(1e-9,))
    with pytest.raises(ValueError):
        plot_ripple.last_cycle(tmp_path)
