import pytest

from jelra.spice import cell_sources, describe_cells

NETLIST = """* The cells of bench pump
* jelra_pfd, extracted by Magic
.subckt jelra_pfd vdd vss ref fb
m1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
* jelra_bias
.subckt jelra_bias vdd vss
.ends
* jelra_cp, extracted by Magic
.subckt JELRA_CP vdd vss
.ends
"""


def test_sources_follow_the_comment_above_each_cell():
    assert cell_sources(NETLIST) == {"jelra_pfd": "extracted", "jelra_bias": "schematic", "jelra_cp": "extracted"}


def test_description_names_the_extracted_cells():
    assert describe_cells(NETLIST) == "jelra_cp, jelra_pfd extracted, other cells schematic"
    assert describe_cells(NETLIST.replace(", extracted by Magic", "")) == "schematic"


def test_own_extraction_with_a_name_line_below_its_source():
    text = NETLIST.replace("* jelra_cp, extracted by Magic\n", "* jelra_cp, extracted by the project\n* jelra_cp\n")
    assert cell_sources(text)["jelra_cp"] == "extracted"


def test_source_comment_of_one_cell_does_not_reach_the_next():
    text = NETLIST.replace("* jelra_bias\n", "")
    assert cell_sources(text)["jelra_bias"] == "schematic"


@pytest.mark.parametrize("text", ["", "* only a comment\n", ".subckt\n"])
def test_netlist_without_cells_fails(text):
    with pytest.raises(ValueError):
        cell_sources(text)
