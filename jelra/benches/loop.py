"""Closed loop on transistors: preset at lock, 200 ps reference phase step, settle, judge lock."""

import csv
import sys

import numpy as np

from jelra import spice
from jelra.benches import pump, vco
from jelra.measure import edges

FREF = 160e6
PERIOD = 1 / FREF
DIVIDE = 30
STEP = 200e-12
EDGE = 50e-12
SOURCE_DELAY = 50 * 100e-15
STEP_CYCLE = 6
SETTLE = 1.2e-6
MAX_STEP = 4e-12
PRERUN = 150e-9
LOCK_CYCLES = 32
LOCK_SPREAD = 10e-12

# the closed-loop run takes about 37 cpu minutes at tt, over the 30 a corner allows, so only the
# first loop at tt runs whole on transistors and the other corners wait for the two-run form
TRANSISTOR_CORNERS = ("tt",)

CONTROLS = {"p3": 1, "p2": 1, "p1": 1, "p0": 0, "trim2": 1, "trim1": 0, "trim0": 0, "hold": 0, "en": 1}


def reference_edges(lead_in, cycles, step_cycle, step):
    """Rising edges: the lead-in edges as given, then one a period, step seconds earlier from step_cycle on."""
    periodic = lead_in[-1] + PERIOD * np.arange(1, cycles + 1)
    periodic[step_cycle:] -= step
    return np.concatenate([lead_in, periodic])


def reference_pwl(rising, vdd):
    """Square wave with real edges; each high phase lasts half a period or up to the next edge."""
    points = [(0.0, 0.0)]
    for index, start in enumerate(rising):
        following = rising[index + 1] if index + 1 < len(rising) else start + PERIOD
        high = min(PERIOD / 2, (following - start) / 2)
        for time, level in ((start, 0.0), (start + EDGE, vdd), (start + high, vdd), (start + high + EDGE, 0.0)):
            if time > points[-1][0]:
                points.append((time, level))
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def deck(corner, band, vtune, reference, stop, save_all):
    """reference is a PWL list, or None to feed the detector its own feedback edges."""
    bits = {f"b{index}": (band >> index) & 1 for index in range(4)} | CONTROLS
    sources = "\n".join(f"v{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in bits.items())
    probes = "v(ref) v(fb) v(vctrl) v(refo) v(wide) i(vsupply)" if save_all else "v(ref) v(fb) v(vctrl)"
    # the free run feeds the detector its own feedback; the closed run keeps the same load on fb
    source = f"vrefsource refsource 0 pwl({reference})\nrfbcopy fb fbcopy 51\ncfbcopy fbcopy 0 100f" if reference else "rrefsource fb refsource 1"
    return f"""* jelra loop at {corner.name}
{corner.preamble('jelra_divider.spice', 'jelra_coil.spice', 'converter_clock_load.spice', 'jelra_pll.spice')}
vsupply vdd 0 {{vdd}}
{sources}

* reference through its source impedance
{source}
rref refsource ref 50
cref ref 0 100f

xpll vdd 0 ref en hold b0 b1 b2 b3 p0 p1 p2 p3 trim0 trim1 trim2 clkp clkn refo wide vctrl fb fbclk jelra_pll
cfbclk fbclk 0 5f
xload clkp clkn 0 converter_clock_load
cfb fb 0 5f

.ic v(vctrl)={vtune:.4f} v(xpll.xlpf.nz)={vtune:.4f} v(xpll.tankp)={{vdd/2+0.1}} v(xpll.tankn)={{vdd/2-0.1}}
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
tran 1p {stop:.4e} 0 {MAX_STEP:.1e}
rusage totcputime
wrdata loop.dat {probes}
.endc
"""


def free_run(corner, folder, band, vtune, name):
    """Reference-pin edges with the detector fed its own feedback, so the pump stays balanced and vtune holds."""
    spice.run(deck(corner, band, vtune, None, PRERUN, False), folder, name)
    data = spice.read_wrdata(folder / "loop.dat", ["time", "v(ref)"])
    rising = edges.crossings(data["time"], data["v(ref)"], corner.vdd / 2)
    if len(rising) < 4:
        raise spice.SimulationError(f"the divider gave {len(rising)} edges in {PRERUN * 1e9:.0f} ns of free run")
    return rising


def preset(corner, folder, table, band, vtune):
    """vtune corrected once by the free-running feedback period, and the feedback edges at that vtune."""
    rising = free_run(corner, folder, band, vtune, "prerun1")
    frequency = DIVIDE / np.diff(rising[-3:]).mean()
    control, tuning = table[band]
    gain = np.interp(vtune, control, np.gradient(tuning, control))
    vtune += (DIVIDE * FREF - frequency) / gain
    return vtune, free_run(corner, folder, band, vtune, "prerun2"), frequency


def closed_loop(corner, folder, band, vtune, offset, lead_in, settle=SETTLE):
    """The closed-loop run with the step, judged by the lock criterion. Returns the figures and writes the traces."""
    cycles = STEP_CYCLE + int(settle / PERIOD) + 2
    rising = reference_edges(lead_in - offset, cycles, STEP_CYCLE, STEP)
    step_time = rising[len(lead_in) + STEP_CYCLE]
    ramps = rising - (EDGE / 2 + SOURCE_DELAY)
    _, cpu = spice.run(deck(corner, band, vtune, reference_pwl(ramps, corner.vdd), step_time + settle, True), folder, "loop")

    data = spice.read_wrdata(folder / "loop.dat", ["time", "v(ref)", "v(fb)", "v(vctrl)", "i(vsupply)"])
    time = data["time"]
    ref_edges = edges.crossings(time, data["v(ref)"], corner.vdd / 2)
    ref_edges = ref_edges[ref_edges < time[-1] - PERIOD / 2]
    fb_edges = edges.crossings(time, data["v(fb)"], corner.vdd / 2)
    state = edges.lock_state(ref_edges, fb_edges, PERIOD, LOCK_CYCLES, LOCK_SPREAD)
    errors = edges.phase_errors(ref_edges, fb_edges, PERIOD)

    window = time >= ref_edges[-LOCK_CYCLES - 1]
    supply = -data["i(vsupply)"][window]
    power = corner.vdd * np.trapezoid(supply, time[window]) / (time[window][-1] - time[window][0])

    with open(folder / "phase_error.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["time_s", "phase_error_s", "count"])
        table.writerows(zip(errors.ref, errors.error, errors.count))
    keep = slice(None, None, max(1, len(time) // 4000))
    np.savetxt(folder / "vctrl.csv", np.column_stack([time[keep], data["v(vctrl)"][keep]]), delimiter=",",
               header="time_s,vctrl_v", comments="")
    return {
        "locked": int(state.locked),
        "power_mw": power * 1e3,
        "lock_spread_ps": state.spread * 1e12,
        "lock_offset_ps": state.offset * 1e12,
        "vctrl_final_v": data["v(vctrl)"][-1],
        "step_time_us": step_time * 1e6,
        "cpu_s": cpu,
    }


def main():
    corner = spice.Corner()
    folder = corner.folder
    if corner.name not in TRANSISTOR_CORNERS:
        raise spice.SimulationError(f"at {corner.name} the loop needs the two-run form (behavioural oscillator and "
                                    "dividers fitted at the corner, then ten cycles on transistors), which is not built yet")

    table = vco.tuning(corner, folder / "vco")
    band, vtune_table = vco.lock_point(table, DIVIDE * FREF)
    offset = pump.static_offset(corner, folder / "pump")
    vtune, lead_in, free_frequency = preset(corner, folder / "prerun", table, band, vtune_table)
    figures = closed_loop(corner, folder, band, vtune, offset, lead_in)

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
        print(f"loop bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
