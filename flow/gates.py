"""The logic bench on the flow's routed netlist, or on the netlist that FLOW_NETLIST names."""

import os
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
sys.path.insert(0, str(ROOT))

from jelra import logic, spice  # noqa: E402
from jelra.benches import logic as bench  # noqa: E402
NETLIST = Path(os.environ.get("FLOW_NETLIST") or ROOT / "build/flow/results/sky130hd/jelra_logic/base/6_final.v")
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# the defines go first, so that the cell models read as their functional view without delays
SOURCES = [FLOW / "gates_defines.v", CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v", NETLIST,
           FLOW / "jelra_logic_gates_cosim.sv"]
rtl_build = logic.build


def build(folder, overrides=None):
    """The d_cosim library of the netlist; Verilator reads the lint waiver of the cell models first."""
    saved = logic.SOURCES
    logic.SOURCES = [FLOW / "gates.vlt"] + saved
    try:
        return rtl_build(folder, overrides)
    finally:
        logic.SOURCES = saved


def main():
    if not NETLIST.is_file():
        raise bench.BenchError(f"no netlist at {NETLIST}: run make flow first")
    print(f"netlist: {NETLIST}")
    logic.SOURCES = SOURCES
    logic.build = build
    bench.main()


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, logic.BuildError, ValueError, OSError) as problem:
        print(f"gate-level logic bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
