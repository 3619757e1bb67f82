import pytest

from jelra import logic

INPUTS = [f"i{index}" for index in range(15)]
OUTPUTS = [f"o{index}" for index in range(24)]


def test_vector_names():
    assert len(logic.INPUTS) == 15 and len(logic.OUTPUTS) == 24
    assert logic.INPUTS[:4] == ["refo", "fbclk", "wide", "rst_n"]
    assert logic.INPUTS[7] == "wdata0" and logic.INPUTS[14] == "wdata7"
    assert logic.OUTPUTS[13:16] == ["lock", "error", "busy"]
    assert logic.OUTPUTS[2] == "band0" and logic.OUTPUTS[5] == "band3"


def test_instance_orders_nodes_top_bit_first(tmp_path):
    text = logic.instance("core", tmp_path / "x.so", INPUTS, OUTPUTS)
    model, line = text.strip().splitlines()
    assert model.startswith(".model core_model d_cosim(")
    assert f'simulation="{(tmp_path / "x.so").resolve()}"' in model
    inputs = line[line.index("[") + 1:line.index("]")].split()
    outputs = line[line.rindex("[") + 1:line.rindex("]")].split()
    assert line.startswith("acore ") and line.endswith(" core_model")
    assert inputs[0] == "i14" and inputs[-1] == "i0"
    assert outputs[0] == "o23" and outputs[-1] == "o0"
    assert len(inputs) == 15 and len(outputs) == 24


@pytest.mark.parametrize("inputs, outputs", [
    (INPUTS[:14], OUTPUTS),
    (INPUTS, OUTPUTS + ["o24"]),
    (INPUTS[:14] + ["i0"], OUTPUTS),
    (INPUTS[:14] + ["bad node"], OUTPUTS),
    (INPUTS[:14] + [""], OUTPUTS),
    (INPUTS, OUTPUTS[:23] + ["i3"]),
    (INPUTS[:14] + [None], OUTPUTS),
])
def test_garbled_node_lists_fail(inputs, outputs):
    with pytest.raises(ValueError):
        logic.instance("core", "x.so", inputs, outputs)


@pytest.mark.parametrize("overrides", [{"LOSS_CYCLES": 16}, {"BIAS_CYCLES": 200}, {"START_CYCLES": 0}, {"LOCK_CYCLES": 65},
                                       {"BIAS_CYCLES": 10.5}, {"BIAS_CYCLES": True}])
def test_build_refuses_other_parameters(tmp_path, overrides):
    with pytest.raises(logic.BuildError):
        logic.build(tmp_path, overrides)


def test_build_failure_raises(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module jelra_logic_cosim(input logic [14:0] in, output logic [23:0] out);\n"
                      "  assign out = in[99:0] +;\nendmodule\n")
    monkeypatch.setattr(logic, "SOURCES", [broken])
    with pytest.raises(logic.BuildError):
        logic.build(tmp_path / "build")
