import pytest

from jelra import spice
from jelra.benches import model
from jelra.loop_equations import Loop

# hand loop: Icp 100 uA, Kvco 125 MHz/V, N 30, R1 19 kohm, C1 30 pF, C2 1.5 pF
#   PM = atan(w tz) - atan(w tp) at the 1.2065 MHz crossover = 76.97 - 11.63 = 65.34 deg
#   -3 dB where |1 + G|^2 = 2 |G|^2, at 1.7735 MHz
HAND = Loop(icp=100e-6, kvco=125e6, n=30, r1=19e3, c1=30e-12, c2=1.5e-12)


def test_bandwidth_and_margin_of_a_hand_loop():
    bandwidth, margin = model.loop_figures(HAND)
    assert bandwidth == pytest.approx(1.7735, rel=3e-3)
    assert margin == pytest.approx(65.34, abs=0.2)


def test_a_quarter_c1_loses_margin():
    # C1 7.5 pF: tz = 142.5 ns; the crossover moves to about 1.3 MHz and the margin below 50 deg
    _, margin = model.loop_figures(Loop(icp=100e-6, kvco=125e6, n=30, r1=19e3, c1=7.5e-12, c2=1.5e-12))
    assert margin < 50


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        model.main()
