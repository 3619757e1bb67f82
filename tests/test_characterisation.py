import json
from pathlib import Path

import pytest

from jelra import spice
from jelra.model import characterisation

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* jelra_pfd extracted by signoff
.subckt jelra_pfd vdd vss ref fb
xm1 a ref vdd vdd sky130_fd_pr__pfet_01v8 w=1
+ l=0.15
.ends
* schematic
.subckt jelra_lpf vctrl vss
xc1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
"""


class Corner:
    def __init__(self, folder, name="tt", netlist=NETLIST, model="* tt models\n"):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "models.spice").write_text(model)
        self.header = folder / "header.spice"
        self.header.write_text(f".include {folder / 'models.spice'}\n.temp 27\n.param vdd=1.8\n")
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(netlist)
        self.name = name


def record(corner, tunings=None):
    fit = json.loads((ROOT / "model" / "typical_fit.json").read_text())["fit"]
    fit["corner"] = corner.name
    tuning = {"band": 9, "vtune": 0.93, "f0": 4.8e9, "vfit": 0.93, "k1": 1.2e8, "k2": 0.0, "k3": 0.0,
              "ctune": 0.9e-12, "cpu_s": 100.0}
    return {"corner": corner.name, "inputs": characterisation.inputs(corner.header, corner.netlist), "fit": fit,
            "tunings": tunings if tunings is not None else {"30": tuning, "31": dict(tuning, band=6)}}


def write(path, data):
    path.write_text(json.dumps(data))
    return path


def test_subcircuits_joins_continuations_and_keeps_each_cell():
    cells = characterisation.subcircuits(NETLIST)
    assert sorted(cells) == ["jelra_lpf", "jelra_pfd"]
    assert any("w=1" in line and "l=0.15" in line for line in cells["jelra_pfd"].splitlines())
    assert "xc1" not in cells["jelra_pfd"]


@pytest.mark.parametrize("text", ["", ".subckt a x\nr1 x 0 1\n", ".ends\n", ".subckt a x\n.subckt b y\n.ends\n"])
def test_subcircuits_refuses_a_broken_netlist(text):
    with pytest.raises(ValueError):
        characterisation.subcircuits(text)


def test_header_digest_follows_the_kit_files_and_not_their_folder(tmp_path):
    first = Corner(tmp_path / "first")
    second = Corner(tmp_path / "second")
    other = Corner(tmp_path / "other", model="* tt models, another release\n")
    assert characterisation.header_digest(first.header) == characterisation.header_digest(second.header)
    assert characterisation.header_digest(first.header) != characterisation.header_digest(other.header)


def test_header_with_a_missing_kit_file_fails(tmp_path):
    corner = Corner(tmp_path)
    (tmp_path / "models.spice").unlink()
    with pytest.raises(spice.SimulationError):
        characterisation.header_digest(corner.header)


def test_inputs_leave_out_the_filter():
    cells = characterisation.subcircuits(NETLIST)
    assert "jelra_lpf" in cells and "jelra_lpf" in characterisation.LIVE_CELLS


def test_changes_name_each_input_that_moved(tmp_path):
    corner = Corner(tmp_path)
    present = characterisation.inputs(corner.header, corner.netlist)
    assert characterisation.changes(present, present) == []
    moved = json.loads(json.dumps(present))
    moved["cells"]["jelra_pfd"] = "0" * 64
    moved["code"]["jelra/benches/pump.py"] = "0" * 64
    assert characterisation.changes(moved, present) == ["jelra_pfd", "jelra/benches/pump.py"]
    lost = json.loads(json.dumps(present))
    del lost["cells"]["jelra_pfd"]
    lost["cells"]["jelra_cml"] = "0" * 64
    assert characterisation.changes(lost, present) == ["jelra_cml (not in this run)", "jelra_pfd (not characterised)"]
    header = dict(present, header="0" * 64)
    assert characterisation.changes(header, present) == ["the corner header or the kit files it includes"]


def test_load_returns_the_fit_and_tunings(tmp_path):
    corner = Corner(tmp_path / "run")
    path = write(tmp_path / "tt.json", record(corner))
    stored = characterisation.load(corner, path)
    assert stored.fit.corner == "tt"
    assert stored.tunings[30].band == 9 and stored.tunings[31].band == 6


def test_load_fails_when_a_cell_changed(tmp_path):
    corner = Corner(tmp_path / "run")
    path = write(tmp_path / "tt.json", record(corner))
    corner.netlist.write_text(NETLIST.replace("w=1", "w=2"))
    with pytest.raises(characterisation.StaleError, match="jelra_pfd"):
        characterisation.load(corner, path)


def test_load_ignores_a_change_to_the_filter(tmp_path):
    corner = Corner(tmp_path / "run")
    path = write(tmp_path / "tt.json", record(corner))
    corner.netlist.write_text(NETLIST.replace("w=10 l=10", "w=5 l=5"))
    assert characterisation.load(corner, path).fit.corner == "tt"


def test_load_fails_on_another_corner(tmp_path):
    corner = Corner(tmp_path / "run")
    path = write(tmp_path / "tt.json", record(corner))
    corner.name = "ss"
    with pytest.raises(spice.SimulationError, match="corner"):
        characterisation.load(corner, path)


def test_load_fails_without_both_divides(tmp_path):
    corner = Corner(tmp_path / "run")
    data = record(corner)
    del data["tunings"]["31"]
    with pytest.raises(spice.SimulationError, match="tunings"):
        characterisation.load(corner, write(tmp_path / "tt.json", data))


@pytest.mark.parametrize("text", ["", "{", '{"corner": "tt"}', '{"corner": "tt", "inputs": {}, "fit": {}, "tunings": {}}'])
def test_load_fails_on_a_garbled_file(tmp_path, text):
    corner = Corner(tmp_path / "run")
    path = tmp_path / "tt.json"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        characterisation.load(corner, path)


def test_load_fails_on_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="make characterise"):
        characterisation.load(Corner(tmp_path / "run"), tmp_path / "tt.json")
