from types import SimpleNamespace

import pytest

from jelra import noise, spice
from jelra.benches import loop, spur, trim
from jelra.characterise import pump

ENVIRON = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "run",
           "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "125"}
TUNING = SimpleNamespace(band=7, vtune=0.84, f0=4.8e9, vfit=0.84, k1=120e6, k2=0.0, k3=0.0, ctune=0.7e-12)
SHAPE = ([-0.1e-9, 0.0, 0.3e-9], [0.0, 1.71, 0.0])
IDLE = "v(xpfd.ua)=0 v(xpfd.uc)=0 v(xpfd.da)=0 v(xpfd.dc)=0 v(xpfd.flag)=1.71 v(xpfd.m2)=1.71 v(xpfd.s1)=1.71"


def corner():
    return spice.Corner(ENVIRON)


def test_idle_state_of_a_known_supply_and_instance():
    assert spice.detector_idle(1.71) == IDLE
    assert spice.detector_idle(1.8, "xpll.xpfd").split() == [
        "v(xpll.xpfd.ua)=0", "v(xpll.xpfd.uc)=0", "v(xpll.xpfd.da)=0", "v(xpll.xpfd.dc)=0",
        "v(xpll.xpfd.flag)=1.8", "v(xpll.xpfd.m2)=1.8", "v(xpll.xpfd.s1)=1.8"]


def test_idle_levels_set_each_latch_against_its_partner():
    levels = dict(spice.DETECTOR_IDLE)
    assert levels["ua"] == levels["da"] == 0 and levels["uc"] == levels["dc"] == 0
    assert levels["flag"] == levels["m2"] == levels["s1"] == 1


@pytest.mark.parametrize("deck", [
    lambda: pump.divider_deck(corner()),
    lambda: pump.periodic_deck(corner(), SHAPE, [0.0] * 4, [0.9] * 4, (4,)),
    lambda: pump.hold_deck(corner(), SHAPE),
    lambda: spur.code_deck(corner(), SHAPE, 4, TUNING, 20e-9, 30e-12, 0.1e-3),
    lambda: trim.timing_deck(corner(), 25e-6, ["jelra_div23.spice", "jelra_divider.spice"], 2.1e-9),
    lambda: noise.detector_timing_deck(corner()),
])
def test_every_transient_with_the_detector_starts_it_idle(deck):
    text = deck()
    assert IDLE in text
    ic = [line for line in text.splitlines() if IDLE in line]
    assert len(ic) == 1 and ic[0].startswith(".ic ")


def test_both_loop_runs_start_their_detector_idle():
    ten = loop.ten_circuit(corner(), 31, 5, 0.73)
    assert f".ic {spice.detector_idle(1.71, 'xpll.xpfd')}" in ten.splitlines()
    feedback = SimpleNamespace(parents=(), sinks="", lines="", ic="")
    settle = loop.settle_circuit(corner(), TUNING, "", "", feedback)
    assert f".ic {IDLE}" in settle.splitlines()
