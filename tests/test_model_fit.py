import math

import numpy as np
import pytest

from jelra.characterise import pump
from jelra.characterise.pump import PumpFit
from jelra.model import fitting
from jelra.model.fitting import (Fit, Tank, charge_zero, durations, filter_admittance, fit_filter, fit_pump_curve, fit_tank,
                                 point_sweeps, pump_table, vctrl_scaled)

# tank: L 1 nH, C0 0.9 pF, Cstep 21.7 fF, Cvar = -30 fF x + 2 fF x^3, x = (vtune - 0.9) / 0.55
KNOWN = Tank(inductance=1e-9, c0=0.9e-12, cstep=21.7e-15, cvar=[-30e-15, 0.0, 2e-15, 0.0, 0.0])


def synthetic_table(tank=KNOWN, codes=(0, 5, 10, 15)):
    vtune = np.linspace(0.35, 1.45, 40)
    return {code: (vtune, tank.frequency(code, vtune)) for code in codes}


def test_tank_fit_recovers_bank_and_varactor():
    tank = fit_tank(synthetic_table(), inductance=1e-9)
    assert tank.c0 == pytest.approx(0.9e-12, rel=1e-6)
    assert tank.cstep == pytest.approx(21.7e-15, rel=1e-5)
    assert tank.cvar[0] == pytest.approx(-30e-15, rel=1e-5)
    assert tank.error_hz < 1e3


def test_tank_fit_gives_unmeasured_codes():
    # code 7 at mid-tune: 1 / (2 pi sqrt(1e-9 * 1.0519e-12)) = 4.9072 GHz
    tank = fit_tank(synthetic_table(), inductance=1e-9)
    assert float(tank.frequency(7, 0.9)) == pytest.approx(4.9072e9, rel=1e-4)
    assert tank.band_search(4.9072e9) == 7


def test_tank_gain_is_the_slope():
    # df/dv = f / 2 * 30 fF / 0.55 V / C at mid-tune, code 0: 5.3052 GHz * 0.5 * 54.545e-15 / 0.9e-12 = 160.8 MHz/V
    assert KNOWN.gain(0, 0.9) == pytest.approx(160.8e6, rel=2e-3)


def test_tank_extends_beyond_the_window_by_its_tangent():
    slope = (KNOWN.capacitance(3, 1.45) - KNOWN.capacitance(3, 1.44)) / 0.01
    assert KNOWN.capacitance(3, 1.60) == pytest.approx(KNOWN.capacitance(3, 1.45) + 0.15 * slope, rel=1e-4)


def test_lock_vtune_solves_for_the_target():
    tank = fit_tank(synthetic_table(), inductance=1e-9)
    voltage = tank.lock_vtune(9, 4.80e9)
    assert float(tank.frequency(9, voltage)) == pytest.approx(4.80e9, rel=1e-7)
    with pytest.raises(ValueError):
        tank.lock_vtune(0, 4.0e9)


def test_tank_fit_rejects_garbled_tables():
    table = synthetic_table()
    with pytest.raises(ValueError):
        fit_tank({code: table[code] for code in (0, 15)}, inductance=1e-9)
    broken = dict(table)
    broken[5] = (table[5][0], np.where(np.arange(40) == 7, np.nan, table[5][1]))
    with pytest.raises(ValueError):
        fit_tank(broken, inductance=1e-9)
    reversed_bank = {15 - code: curve for code, curve in table.items()}
    with pytest.raises(ValueError):
        fit_tank(reversed_bank, inductance=1e-9)
    backwards = {code: (vtune[::-1], frequency) for code, (vtune, frequency) in table.items()}
    with pytest.raises(ValueError):
        fit_tank(backwards, inductance=1e-9)


def test_pulse_durations_at_the_pump():
    # t_pfd 300 ps, t_inv 40 ps
    # fb 100 ps late: UP 40 to 440, DN 100 to 400, so UP alone 100, DN alone 0, both 300
    # fb 100 ps early: UP 40 to 340, DN -100 to 300, so UP alone 40, DN alone 140, both 260
    # fb 20 ps late: UP 40 to 360, DN 20 to 320, so UP alone 40, DN alone 20, both 280
    for delay, expected in ((100e-12, (100e-12, 0.0, 300e-12)), (-100e-12, (40e-12, 140e-12, 260e-12)),
                            (20e-12, (40e-12, 20e-12, 280e-12))):
        assert durations(delay, 300e-12, 40e-12) == pytest.approx(expected, abs=1e-16)


def test_pump_fit_recovers_currents_and_keeps_the_zero():
    delays = np.array([-120e-12, -60e-12, 0.0, 30e-12, 60e-12, 120e-12])
    up, down, both = 100e-6, 126e-6, -20e-6
    charges = np.array([up * a - down * b + both * c for a, b, c in (durations(d, 308e-12, 41e-12) for d in delays)])
    fitted = fit_pump_curve(delays, charges, 308e-12, 41e-12)
    assert fitted[:3] == pytest.approx((up, down, both), rel=1e-6)
    zero, slope = charge_zero(delays, charges)
    a, b, c = durations(zero, 308e-12, 41e-12)
    assert abs(fitted[0] * a - fitted[1] * b + fitted[2] * c) < 1e-20


def test_charge_zero_and_its_slope():
    # line through (0, -2 fC) and (60 ps, 4 fC): zero at 20 ps, slope 100 uA
    delays = np.array([-60e-12, 0.0, 60e-12])
    charges = np.array([-8e-15, -2e-15, 4e-15])
    zero, slope = charge_zero(delays, charges)
    assert zero == pytest.approx(20e-12, rel=1e-9)
    assert slope == pytest.approx(100e-6, rel=1e-9)
    with pytest.raises(ValueError):
        charge_zero(delays, -charges)
    with pytest.raises(ValueError):
        charge_zero(delays, np.array([1e-15, 2e-15, 3e-15]))


def test_pump_fit_rejects_garbled_charges():
    delays = np.array([-60e-12, 0.0, 60e-12])
    with pytest.raises(ValueError):
        fit_pump_curve(delays, np.array([1e-15, np.nan, 2e-15]), 300e-12, 40e-12)
    with pytest.raises(ValueError):
        fit_pump_curve(delays, np.array([1e-15, 2e-15]), 300e-12, 40e-12)
    with pytest.raises(ValueError):
        fit_pump_curve(delays, np.array([6e-15, 0.1e-15, -6e-15]), 300e-12, 40e-12)


def test_filter_fit_recovers_the_elements():
    frequency = np.geomspace(1e3, 1e9, 121)
    impedance = 1 / filter_admittance(frequency, 19e3, 30e-12, 1.5e-12)
    r1, c1, c2 = fit_filter(frequency, impedance)
    assert (r1, c1, c2) == pytest.approx((19e3, 30e-12, 1.5e-12), rel=1e-4)


def test_filter_fit_tells_the_capacitors_apart():
    frequency = np.geomspace(1e3, 1e9, 121)
    r1, c1, c2 = fit_filter(frequency, 1 / filter_admittance(frequency, 19e3, 1.5e-12, 30e-12))
    assert (c1, c2) == pytest.approx((1.5e-12, 30e-12), rel=1e-4)


def test_filter_fit_rejects_garbled_impedance():
    frequency = np.geomspace(1e3, 1e9, 121)
    with pytest.raises(ValueError):
        fit_filter(frequency, 1 / (2j * np.pi * frequency * 2e-12))
    impedance = 1 / filter_admittance(frequency, 19e3, 30e-12, 1.5e-12)
    with pytest.raises(ValueError):
        fit_filter(frequency[::-1], impedance)
    with pytest.raises(ValueError):
        fit_filter(frequency, np.where(frequency > 1e6, np.nan, impedance))


def hand_fit(tank):
    return Fit(corner="tt", vdd=1.8, temp=27, tank=tank, ctune=0.3e-12, t_pfd=300e-12, t_inv=40e-12,
               vctrls=[0.9], up=[100e-6], down=[126e-6], both=[0.0], trim_code=4, idn={code: 126e-6 for code in range(8)},
               iup=100e-6, offset=2e-12, icp=100e-6, vmid=0.9, vmid_ohm=16e3, r1=19e3, c1=30e-12, c2=1.5e-12,
               cpump=0.1e-12)


def test_fit_loop_takes_kvco_at_the_lock_point():
    fit = hand_fit(KNOWN)
    code, vtune = fit.lock_point(30)
    loop = fit.loop(code, vtune, 30)
    assert float(KNOWN.frequency(code, vtune)) == pytest.approx(4.80e9, rel=1e-7)
    slope = (KNOWN.frequency(code, vtune + 1e-4) - KNOWN.frequency(code, vtune - 1e-4)) / 2e-4
    assert loop.kvco == pytest.approx(slope, rel=1e-4)
    assert (loop.icp, loop.n, loop.r1, loop.c1, loop.c2) == (100e-6, 30.0, 19e3, 30e-12, 1.5e-12)


def test_fit_round_trip_through_json():
    fit = hand_fit(KNOWN)
    again = Fit.from_json(fit.to_json())
    assert again == fit
    assert math.isclose(again.tank.frequency(4, 0.9), KNOWN.frequency(4, 0.9))


def test_committed_typical_fit_reads_back(tmp_path):
    from jelra.model import typical_fit
    fit = typical_fit()
    assert fit.corner == "tt"
    assert 4.0e9 < float(fit.tank.frequency(*fit.lock_point(30))) < 5.6e9
    (tmp_path / "bare.json").write_text(fit.to_json())
    with pytest.raises(ValueError):
        typical_fit(tmp_path / "bare.json")
    with pytest.raises(FileNotFoundError):
        typical_fit(tmp_path / "missing.json")


def near_table(up, down, both, code=4):
    delays = np.linspace(-30e-12, 90e-12, 9)
    charges = np.array([up * a - down * b + both * c for a, b, c in (durations(d, 300e-12, 45e-12) for d in delays)])
    return PumpFit(t_pfd=300e-12, t_inv=45e-12, iup=up, idn={code: down}, delays=delays, vctrls=np.array([0.9]),
                   charge={code: charges[None, :]}, offset=0.0, vmid_ohm=1e4, cpu_s=0.0)


def test_vctrl_scaled_follows_the_sweep_shape():
    # current 100 uA at 0.9 V falling 10 uA/V: 50 uA at vmid becomes 52.5 uA at 0.4 V and 47.5 uA at 1.4 V
    voltage = np.linspace(0.3, 1.5, 13)
    sweep = (voltage, 100e-6 - 10e-6 * (voltage - 0.9))
    assert vctrl_scaled((0.4, 0.9, 1.4), sweep, 50e-6) == pytest.approx([52.5e-6, 50e-6, 47.5e-6], rel=1e-9)
    with pytest.raises(ValueError):
        vctrl_scaled((0.9,), (voltage, -sweep[1]), 50e-6)
    with pytest.raises(ValueError):
        vctrl_scaled((0.9,), (voltage, sweep[1] * np.nan), 50e-6)


def test_pump_table_recovers_currents_and_carries_them_along_vctrl():
    up, down, both = 100e-6, 130e-6, -22e-6
    voltage = np.linspace(0.3, 1.5, 13)
    sweeps = {"up": (voltage, up * (1 - 0.1 * (voltage - 0.9))), "down": (voltage, down * (1 + 0.2 * (voltage - 0.9)))}
    ups, downs, boths, offset, icp, residual = pump_table(near_table(up, down, both), sweeps, vctrls=(0.5, 0.9, 1.3))
    assert ups == pytest.approx([104e-6, 100e-6, 96e-6], rel=1e-6)
    assert downs == pytest.approx([119.6e-6, 130e-6, 140.4e-6], rel=1e-6)
    assert boths[1] == pytest.approx(both, rel=1e-6)
    assert boths[0] == pytest.approx(both + 4e-6 + 10.4e-6, rel=1e-6)
    assert boths[2] == pytest.approx(both - 4e-6 - 10.4e-6, rel=1e-6)
    a, b, c = durations(offset, 300e-12, 45e-12)
    assert abs(up * a - down * b + both * c) < 1e-20
    assert icp > 0 and residual < 1e-20
    swapped = {"up": sweeps["down"], "down": sweeps["up"]}
    assert pump_table(near_table(up, down, both), swapped, vctrls=(0.5,))[0][0] == pytest.approx(up * 0.92, rel=1e-6)


def test_point_sweeps_sort_the_static_points():
    currents = {"iup_at": {1.3: 96e-6, 0.5: 104e-6, 0.9: 100e-6}, "idn_at": {0.9: 130e-6, 1.3: 140e-6, 0.5: 120e-6}}
    sweeps = point_sweeps(currents)
    assert sweeps["up"][0] == pytest.approx([0.5, 0.9, 1.3])
    assert sweeps["up"][1] == pytest.approx([104e-6, 100e-6, 96e-6])
    assert sweeps["down"][1] == pytest.approx([120e-6, 130e-6, 140e-6])
    assert vctrl_scaled((0.5, 1.3), sweeps["down"], 65e-6) == pytest.approx([60e-6, 70e-6], rel=1e-9)
    with pytest.raises(KeyError):
        point_sweeps({"iup_at": {0.9: 100e-6}})


def fake_periodic(calls, slope=0.1e-3, zero=190e-12, skew=-0.3e-12, step=0.01e-15):
    """pump.periodic with a linear charge curve that crosses zero at `zero`, recording each call."""
    def periodic(corner, folder, shape, points, codes, settle, each, start):
        calls.append({"points": points, "settle": settle, "each": each, "start": start})
        delays = np.array([delay for _, delay in points]) + skew
        return {"cpu": 10.0, "charge": {codes[0]: slope * (delays - zero)}, "step": {codes[0]: step},
                "t_pfd": 300e-12 + start[1], "t_gate": 45e-12, "skew": skew}
    return periodic


CURRENTS = {"iup": 100e-6, "idn_code4": 130e-6, "vmid_ohm": 2e3}


def test_near_balance_settles_briefly_and_keeps_its_table(monkeypatch):
    calls = []
    monkeypatch.setattr(fitting.pump, "periodic", fake_periodic(calls, zero=100e-12))
    near = fitting.near_balance(None, "/nonexistent", CURRENTS, ((0.0,), 1.0))
    assert len(calls) == 1
    assert calls[0]["settle"] == fitting.BALANCE_SETTLE < pump.SETTLE_CYCLES
    assert calls[0]["start"] == (0.9, 0.0) and calls[0]["each"] == pump.LOCK_POINT_CYCLES
    assert [delay for _, delay in calls[0]["points"]] == pytest.approx(pump.LOCK_DELAYS)
    assert near.delays == pytest.approx(np.array(pump.LOCK_DELAYS) - 0.3e-12)
    assert charge_zero(near.delays, near.charge[4][0]) == pytest.approx((100e-12, 0.1e-3))
    assert near.t_pfd == pytest.approx(300e-12) and near.cpu_s == pytest.approx(10.0)


def test_near_balance_runs_only_the_added_delays_and_joins_them(monkeypatch):
    calls = []
    monkeypatch.setattr(fitting.pump, "periodic", fake_periodic(calls, zero=190e-12))
    near = fitting.near_balance(None, "/nonexistent", CURRENTS, ((0.0,), 1.0))
    assert len(calls) == 2
    added = [delay for _, delay in calls[1]["points"]]
    assert added == pytest.approx([165e-12 + 50e-12 * k for k in range(1, 7)])
    # settled at the last lock delay, so the first added delay follows a step from it
    assert calls[1]["start"] == (0.9, pytest.approx(165e-12))
    assert near.delays.size == len(pump.LOCK_DELAYS) + 6 and np.all(np.diff(near.delays) > 0)
    assert near.charge[4].shape == (1, near.delays.size)
    assert charge_zero(near.delays, near.charge[4][0]) == pytest.approx((190e-12, 0.1e-3))
    # the detector timing is that of the first run, settled at 0 ps
    assert near.t_pfd == pytest.approx(300e-12) and near.cpu_s == pytest.approx(20.0)


def test_near_balance_settles_below_the_table_at_zero(monkeypatch):
    calls = []
    monkeypatch.setattr(fitting.pump, "periodic", fake_periodic(calls, zero=-100e-12))
    near = fitting.near_balance(None, "/nonexistent", CURRENTS, ((0.0,), 1.0))
    assert [delay for _, delay in calls[1]["points"]] == pytest.approx([30e-12 - 50e-12 * k for k in range(6, 0, -1)])
    assert calls[1]["start"] == (0.9, 0.0)
    assert charge_zero(near.delays, near.charge[4][0]) == pytest.approx((-100e-12, 0.1e-3))


def test_near_balance_fails_out_of_steady_state(monkeypatch):
    monkeypatch.setattr(fitting.pump, "periodic", fake_periodic([], zero=100e-12, step=0.2e-15))
    with pytest.raises(ValueError, match="still changes"):
        fitting.near_balance(None, "/nonexistent", CURRENTS, ((0.0,), 1.0))
