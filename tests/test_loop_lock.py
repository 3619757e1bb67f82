from types import SimpleNamespace

import pytest

from jelra import spice
from jelra.benches import lock, loop

ENVIRON = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "run",
           "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
TUNING = SimpleNamespace(band=9, vtune=0.93, f0=4.8e9, vfit=0.93, k1=123e6, k2=0.0, k3=0.0, ctune=0.9e-12)


class Stop(Exception):
    pass


def test_make_lock_tunes_n30_only(monkeypatch):
    asked = []

    def corner_fit(corner, folder, divides=(loop.DIVIDE, loop.TEN_DIVIDE)):
        asked.append(divides)
        raise Stop

    for name, value in ENVIRON.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(loop, "corner_fit", corner_fit)
    with pytest.raises(Stop):
        lock.main()
    assert asked == [(loop.DIVIDE,)]


def test_the_loop_bench_still_tunes_both_n(monkeypatch):
    asked = []

    def lock_table(corner, folder, divides):
        asked.append(tuple(divides))
        raise Stop

    monkeypatch.setattr(loop.oscillator, "lock_table", lock_table)
    with pytest.raises(Stop):
        loop.corner_fit(spice.Corner(ENVIRON), spice.ROOT / "build" / "unused")
    assert asked == [(30, 31)]


@pytest.mark.parametrize("form", [lock.whole_feedback, lock.carrier_feedback])
def test_the_transistor_forms_build_with_the_fitted_cap(monkeypatch, form):
    monkeypatch.setattr(loop, "compile_model", lambda folder, source=loop.MODEL: f"{source.stem}.osdi")
    corner = spice.Corner(ENVIRON)
    feedback = form(corner, TUNING, 0.25, "run")
    deck = loop.stepped_deck(corner, TUNING, 0.25, "* logic", feedback, 517, 20e-12, max_step=lock.TRANSISTOR_STEP,
                             lock_cycles=lock.ACQUIRE_CYCLES)
    assert "xdiv vdd 0 ck p0 p1 p2 p3 fb fbclk jelra_divider" in deck
    assert "while settled eq 0 and judged lt 517" in deck
    assert "trig v(ref) val=0.9 rise=1" in deck and "targ v(fb) val=0.9 rise=1" in deck
    assert "GUARD" not in deck
