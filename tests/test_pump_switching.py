import numpy as np
import pytest

from jelra.characterise.pump import (PERIOD, QUIET, START, half_current_lags, settled_switching, static,
                                     static_deck, switch_lags, switching_deck)

VDD = 1.8
STEP = 1e-12
IUP, IDN = 100e-6, 130e-6
FULL = (IUP, IDN)


def trapezoid(time, rise, fall, edge=60e-12):
    """Logic pulse crossing vdd/2 at rise and fall."""
    return VDD * np.clip(np.minimum((time - rise) / edge + 0.5, (fall - time) / edge + 0.5), 0, 1)


def switched(time, rise, fall, lags, full, ramp, off=0.0):
    """A current that moves half-way from off to full lags[0] after rise and back lags[1] after fall."""
    shape = np.clip(np.minimum((time - rise - lags[0]) / ramp + 0.5, (fall + lags[1] - time) / ramp + 0.5), 0, 1)
    return off + (full - off) * shape


def record(cycles=3, up_lags=(70e-12, 64e-12), down_lags=(30e-12, 36e-12), width=300e-12, drift=0.0, off=0.0,
           down_delay=0.0):
    """UP and DN logic pulses 100 ps after each reference edge, the up current into outa over a 40 ps ramp and the
    down current out of outb over a 16 ps ramp; drift lengthens the up lags each cycle."""
    time = np.arange(0, START + (cycles - 0.5) * PERIOD, STEP)
    data = {name: np.zeros_like(time) for name in ("v(up)", "v(dn)", "i(vouta)", "i(voutb)")}
    data["time"] = time
    data["v(xcpa.upb)"] = np.full_like(time, VDD)
    for cycle in range(cycles):
        rise = START + cycle * PERIOD + 100e-12
        lags = (up_lags[0] + cycle * drift, up_lags[1] + cycle * drift)
        data["v(up)"] += trapezoid(time, rise, rise + width)
        data["v(dn)"] += trapezoid(time, rise + down_delay, rise + down_delay + width)
        data["v(xcpa.upb)"] -= trapezoid(time, rise + 40e-12, rise + width + 40e-12)
        data["i(vouta)"] += switched(time, rise, rise + width, lags, IUP, 40e-12)
        data["i(voutb)"] -= switched(time, rise + down_delay, rise + down_delay + width, down_lags, IDN, 16e-12)
    data["i(vouta)"] += off
    return data


def lags_of(data, cycle=1, full=FULL):
    return switch_lags(data["time"], data["i(vouta)"], -data["i(voutb)"], data["v(up)"], data["v(dn)"], VDD / 2, full,
                       START + (cycle - 0.25) * PERIOD)


# known answers

def test_half_way_lags_of_two_ramps():
    data = record()
    after = START + 0.75 * PERIOD
    up = half_current_lags(data["time"], data["i(vouta)"], data["v(up)"], VDD / 2, IUP, after)
    down = half_current_lags(data["time"], -data["i(voutb)"], data["v(dn)"], VDD / 2, IDN, after)
    assert up == pytest.approx((70e-12, 64e-12), abs=0.05e-12)
    assert down == pytest.approx((30e-12, 36e-12), abs=0.05e-12)


def test_t_inv_is_the_up_lag_less_the_down_lag_on_both_edges():
    found = lags_of(record())
    assert found["t_inv_start"] == pytest.approx(40e-12, abs=0.05e-12)
    assert found["t_inv_reset"] == pytest.approx(28e-12, abs=0.05e-12)
    assert found["t_inv"] == pytest.approx(34e-12, abs=0.05e-12)


def test_swapped_currents_swap_the_sign():
    found = lags_of(record(up_lags=(30e-12, 36e-12), down_lags=(70e-12, 64e-12)))
    assert found["t_inv"] == pytest.approx(-34e-12, abs=0.05e-12)


def test_the_half_level_is_half_the_full_current():
    # a level of a quarter or of the whole current would move the 40 ps ramp's crossing by 10 ps or more
    found = lags_of(record(), full=(IUP, IDN))
    wrong = lags_of(record(), full=(IUP / 1.5, IDN))
    assert found["up"][0] == pytest.approx(70e-12, abs=0.05e-12)
    assert wrong["up"][0] == pytest.approx(70e-12 - 40e-12 / 6, abs=0.05e-12)


def test_an_off_current_raises_the_half_level():
    # between pulses the current sits at 10 uA, so half-way is 55 uA, the middle of the ramp from 10 to 100 uA
    data = record(off=0.0)
    time = data["time"]
    rise = START + PERIOD + 100e-12
    data["i(vouta)"] = sum(switched(time, START + cycle * PERIOD + 100e-12, START + cycle * PERIOD + 400e-12,
                                    (70e-12, 64e-12), IUP, 40e-12, off=10e-6) for cycle in range(3)) - 20e-6
    found = half_current_lags(time, data["i(vouta)"], data["v(up)"], VDD / 2, IUP, rise - PERIOD / 4)
    assert found == pytest.approx((70e-12, 64e-12), abs=0.05e-12)


def test_the_detector_skew_counts_in_t_inv():
    # DN's logic pulse 15 ps late: its lags behind its own edges stay, and t_inv loses the skew at both edges
    found = lags_of(record(down_delay=15e-12))
    assert found["down"] == pytest.approx((30e-12, 36e-12), abs=0.05e-12)
    assert found["t_inv_start"] == pytest.approx(25e-12, abs=0.05e-12)
    assert found["t_inv_reset"] == pytest.approx(13e-12, abs=0.05e-12)
    assert found["t_inv"] == pytest.approx(19e-12, abs=0.05e-12)


def test_settled_switching_reads_the_last_cycle_and_the_gate():
    found = settled_switching(record(cycles=3, drift=0.2e-12), VDD / 2, FULL, 3)
    assert found["t_inv"] == pytest.approx(34.4e-12, abs=0.05e-12)
    assert found["change"] == pytest.approx(0.2e-12, abs=0.05e-12)
    assert found["t_gate"] == pytest.approx(40e-12, abs=0.05e-12)


# failures

def test_a_drifting_lag_fails():
    with pytest.raises(ValueError, match="still change"):
        settled_switching(record(cycles=3, drift=1e-12), VDD / 2, FULL, 3)
    with pytest.raises(ValueError):
        settled_switching(record(cycles=3), VDD / 2, FULL, 1)


def test_pulses_of_different_edges_fail():
    with pytest.raises(ValueError, match="same edge"):
        lags_of(record(down_delay=2 * QUIET))


def test_a_current_that_does_not_switch_fails():
    data = record()
    data["i(vouta)"] = np.full_like(data["time"], 2e-6)
    with pytest.raises(ValueError, match="half"):
        lags_of(data)
    data = record()
    data["i(voutb)"] = -data["i(voutb)"]
    with pytest.raises(ValueError):
        lags_of(data)
    with pytest.raises(ValueError, match="positive"):
        lags_of(record(), full=(IUP, 0.0))


def test_a_current_that_is_off_before_its_pulse_ends_fails():
    with pytest.raises(ValueError, match="not on"):
        lags_of(record(up_lags=(70e-12, -150e-12)))
    with pytest.raises(ValueError, match="does not reach"):
        lags_of(record(up_lags=(350e-12, 400e-12)))


def test_a_missing_pulse_or_garbled_record_fails():
    data = record()
    data["v(dn)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="no pulse"):
        lags_of(data)
    data = record()
    data["i(vouta)"][int((START + PERIOD + 170e-12) / STEP)] = np.nan
    with pytest.raises(ValueError):
        lags_of(data)
    data = record()
    with pytest.raises(ValueError):
        half_current_lags(data["time"], data["i(vouta)"][:-3], data["v(up)"], VDD / 2, IUP, START)


# decks

class FakeCorner:
    name, vdd = "tt", 1.8

    def preamble(self, *parents):
        return "* models\n"


def shape():
    offsets = np.array([-0.2e-9, -0.05e-9, 0.0, 0.3e-9, 0.35e-9, 0.6e-9])
    return offsets, np.array([0.0, 0.0, 0.9, 1.8, 0.9, 0.0])


def test_switching_deck_drives_each_pump_input_once():
    deck = switching_deck(FakeCorner(), shape(), cycles=4)
    pumps = [line.split() for line in deck.splitlines() if line.endswith("jelra_cp")]
    assert len(pumps) == 2
    ports = ("vdd", "vss", "ib", "up", "dn", "hold", "vmid", "trim0", "trim1", "trim2", "out")
    first, second = (dict(zip(ports, line[1:-1])) for line in pumps)
    assert (first["up"], first["dn"], first["hold"], first["out"]) == ("up", "0", "0", "outa")
    assert (second["up"], second["dn"], second["hold"], second["out"]) == ("0", "dn", "0", "outb")
    assert first["ib"] != second["ib"] and first["vmid"] != second["vmid"]
    assert "xbiasa vdd 0 vdd iba ibvcoa ibbufa ibcmla vmida jelra_bias" in deck
    assert "xbiasb vdd 0 vdd ibb ibvcob ibbufb ibcmlb vmidb jelra_bias" in deck
    assert "vouta outa 0 0.9\nvoutb outb 0 0.9\n" in deck
    assert "vtrim0 trim0 0 0\nvtrim1 trim1 0 0\nvtrim2 trim2 0 1.8\n" in deck
    assert "xpfd core 0 ref fb refo up dn wide jelra_pfd" in deck
    assert f".tran 1p {START + 3.5 * PERIOD:.6e} " in deck
    assert "wrdata switching.dat v(ref) v(fb) v(up) v(dn) v(xcpa.upb) i(vouta) i(voutb)" in deck
    assert "bypass" not in deck


def test_static_deck_reads_the_idle_supply_at_the_nominal_code():
    lines = static_deck(FakeCorner(), sweeps=False).splitlines()
    assert "vcore core 0 1.8" in lines
    assert "xcp core 0 ib up dn hold vmid trim0 trim1 trim2 out jelra_cp" in lines
    idle = lines.index("let cp_idle = -i(vcore)")
    assert lines[idle - 4:idle] == ["alter vtrim0 dc=0", "alter vtrim1 dc=0", "alter vtrim2 dc=1.8", "op"]
    assert idle < lines.index("alter vup dc=1.8")


def test_static_gives_the_idle_power_and_fails_without_it(monkeypatch, tmp_path):
    from jelra import spice

    names = ["vmid_low = 0.8999", "vmid_high = 0.9001", "iup = 1e-4"] + [f"idn_code{code} = 1.3e-4"
                                                                          for code in range(8)]
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: ("\n".join(names + ["cp_idle = 2.5e-4"]), 1.0))
    assert static(FakeCorner(), tmp_path, sweeps=False)["cp_power"] == pytest.approx(1.8 * 2.5e-4)
    for line in ([], ["cp_idle = -2.5e-4"]):
        monkeypatch.setattr(spice, "run", lambda deck, folder, name: ("\n".join(names + line), 1.0))
        with pytest.raises((spice.SimulationError, ValueError)):
            static(FakeCorner(), tmp_path, sweeps=False)
