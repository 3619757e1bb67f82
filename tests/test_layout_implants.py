"""Enclosure of diffusion and tap by their implant in the drawn cells, the kit's rules nsd.5a and psd.5a
(0.125 um). The kit's KLayout deck has no such rule, so this check runs on the GDS that `make layout` writes."""
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
ENCLOSURE_NM = 125
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}


def implant_misses(layout):
    """Count per rule the edge pairs where nsdm or psdm encloses the diffusion or tap it touches by less
    than 0.125 um; 'uncovered' counts pieces of diffusion or tap that stick out of the implant they touch."""
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    active = (region("diff") + region("tap")).merged()
    misses = {"uncovered": 0}
    for rule, implant in (("nsd.5a", region("nsdm")), ("psd.5a", region("psdm"))):
        touched = active.interacting(implant)
        misses[rule] = implant.enclosing_check(touched, ENCLOSURE_NM).count()
        misses["uncovered"] += (touched - implant).count()
    return misses


def read_gds(path):
    if not Path(path).is_file():
        raise FileNotFoundError(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout


def tap_in_implant(implant, below, ends=0.225):
    """A 10 x 0.41 um tap in an implant that reaches `below` um past its long edges and `ends` um past its ends."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    um = lambda v: round(v * 1000)
    cell.shapes(layout.layer(*LAYERS["tap"])).insert(db.Box(0, 0, um(10), um(0.41)))
    cell.shapes(layout.layer(*LAYERS[implant])).insert(db.Box(um(-ends), um(-below), um(10 + ends), um(0.41 + below)))
    return layout


def test_tap_enclosed_by_the_rule_passes():
    assert implant_misses(tap_in_implant("psdm", 0.125)) == {"nsd.5a": 0, "psd.5a": 0, "uncovered": 0}


@pytest.mark.parametrize("below", [0.095, 0.0625])
def test_short_enclosure_is_found_on_both_long_edges(below):
    assert implant_misses(tap_in_implant("psdm", below)) == {"nsd.5a": 0, "psd.5a": 2, "uncovered": 0}
    assert implant_misses(tap_in_implant("nsdm", below)) == {"nsd.5a": 2, "psd.5a": 0, "uncovered": 0}


def test_short_enclosure_at_the_ends_only():
    assert implant_misses(tap_in_implant("nsdm", 0.2, ends=0.1)) == {"nsd.5a": 2, "psd.5a": 0, "uncovered": 0}


def test_tap_sticking_out_of_its_implant_is_found():
    assert implant_misses(tap_in_implant("nsdm", -0.05))["uncovered"] == 2


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_gds(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        read_gds(path)


@pytest.mark.parametrize("cell", ["jelra_pfd", "jelra_cp"])
def test_drawn_cells_meet_the_implant_enclosure(cell):
    assert implant_misses(read_gds(ROOT / "build" / "layout" / f"{cell}.gds")) == {"nsd.5a": 0, "psd.5a": 0, "uncovered": 0}
