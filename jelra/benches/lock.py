"""The whole loop on transistors at one corner through the 200 ps reference step (make lock)."""

import sys

import numpy as np

from jelra import spice
from jelra.benches import loop
from jelra.characterise import oscillator, pump
from jelra.measure import edges


def main():
    corner = spice.Corner()
    folder = corner.folder

    table = oscillator.tuning(corner, folder / "vco", oscillator.CODES)
    band, vtune_table = oscillator.lock_point(table, loop.DIVIDE * loop.FREF)
    offset = pump.static_offset(corner, folder / "pump")
    vtune, lead_in, free_frequency = loop.preset(corner, folder / "prerun", table, band, vtune_table)
    figures = loop.closed_loop(corner, folder, band, vtune, offset, lead_in)

    # wide over the last 64 cycles and the settled error against the pump bench's offset
    data = spice.read_wrdata(folder / "loop.dat", ["time", "v(ref)", "v(wide)"])
    ref = edges.crossings(data["time"], data["v(ref)"], corner.vdd / 2)
    quiet = data["time"] >= ref[-loop.QUIET_CYCLES - 1]
    figures["wide_quiet"] = int(not np.any(data["v(wide)"][quiet] > corner.vdd / 2))
    figures["settle_error_ps"] = figures["lock_offset_ps"] - offset * 1e12
    figures["lock_window"] = figures["locked"]
    figures["locked"] = int(figures["lock_window"] and figures["wide_quiet"]
                            and abs(figures["settle_error_ps"]) <= loop.OFFSET_BAND * 1e12)

    presets = {"band_code": band, "vtune_table_v": vtune_table, "free_run_ghz": free_frequency / 1e9,
               "vtune_preset_v": vtune, "static_offset_ps": offset * 1e12}
    with open(folder / "summary.txt", "w") as stream:
        stream.write(f"corner {corner.name}\n")
        stream.writelines(f"{name} {value:.6g}\n" for name, value in (presets | figures).items())
    for name, value in (figures | presets).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as fault:
        print(f"lock bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
