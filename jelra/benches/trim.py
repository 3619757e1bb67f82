"""Trim bench: the ratio Idn/Iup of every trim code against 1 + 2 t_inv/t_PFD, on the detector and pump.

The bias block is replaced by ideal sources, so the figure can be judged on the drawn cells. The divider's schematic
drives fb at the bench's own corner.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from jelra import spice
from jelra.characterise.pump import (CLOCK_EDGE, DIVIDER_N, DIVIDER_STEP, NOMINAL_CODE, PERIOD, START, VMID,
                                     best_trim, code_lines, edge_times, feedback_pulse, inverter_delay, overlap,
                                     pump_pair, pulse_width, ratio_error_steps, ratio_target, reference_source,
                                     switch_lags)
from jelra.measure.edges import crossings

# ib_cp of jelra_bias is vmid/Rb and its vmid is vdd/2 (doc/bias.rst), so the reference is vdd/2 across a kit
# resistor of rb's size at the corner, copied into ib; 25 uA at tt
RB_UNIT = "sky130_fd_pr__res_high_po w=1.41 l=77.4"

# the divider's levels, leaf first, included from blocks/ where the netlist lacks them
DIVIDER_BLOCKS = ("jelra_div23", "jelra_divider")

# the divider starts with a stray pulse, and the run must hold two steady pulses after it
PHASE_STOP = START + 2.25 * PERIOD
STEADY_BOUND = 1e-12

# on the first schematic of the steered pump the up current's start lag still moved 0.53 ps from the third
# cycle to the fourth at ss, and it settles by about half its change each cycle. The run is therefore repeated
# with two more cycles, up to MAX_CYCLES, while the last two cycles still differ by more than SETTLE_BOUND.
CYCLES = 5
MAX_CYCLES = 7
SKEW_BOUND = 1e-12
SETTLE_BOUND = 0.5e-12
CODES = tuple(range(8))

NAMES = ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(xcpa.upb)", "i(vouta)", "i(voutb)"]


def ideal_bias(vdd, reference=None, sinks=("ib",)):
    """Supply, the pump reference current sunk from each node of `sinks` (the bias's vmid/Rb, or a fixed current),
    and vmid."""
    if reference is None:
        sink = (f"vrb rbtop 0 {vdd / 2:.6f}\nxrb1 rbtop rbmid 0 {RB_UNIT}\nxrb2 rbmid rbfoot 0 {RB_UNIT}\n"
                "vrbsense rbfoot 0 0\n")
        sink += "".join(f"fref{index or ''} {node} 0 vrbsense 1\n" for index, node in enumerate(sinks))
    else:
        sink = "".join(f"iref{index or ''} {node} 0 dc {reference:.6e}\n" for index, node in enumerate(sinks))
    return f"vcore core 0 {vdd}\n{sink}vvmid vmid 0 {vdd / 2:.6f}\n"


def divider_blocks(netlist):
    """Schematic files of the divider's levels that the configured netlist does not hold."""
    held = spice.cell_sources(Path(netlist).read_text())
    return [f"{cell}.spice" for cell in DIVIDER_BLOCKS if cell not in held]


def divider_lines(vdd, delay):
    """The divider at N = 30 on a 4.8 GHz clock through 50 ohm, the clock held low for `delay`, fb unbuffered."""
    if not 0 <= delay < PERIOD:
        raise ValueError(f"a clock delay of {delay:.4e} s is outside one reference period")
    cycle = PERIOD / DIVIDER_N
    return (f"vclock clockraw 0 pulse(0 {vdd} {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
            f"{cycle / 2 - CLOCK_EDGE:.6e} {cycle:.6e})\n"
            "rclock clockraw clock 50\n"
            "xdiv core 0 clock 0 core core core fb fbclk jelra_divider\n"
            "cfbclk fbclk 0 5f\n")


def detector_lines(vdd):
    return ("xpfd core 0 ref fb refo up dn wide jelra_pfd\n"
            "xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n"
            "xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n"
            f".ic {spice.detector_idle(vdd)}\n")


def static_deck(corner, reference):
    """Operating points with up or dn held high, out at 0.9 V, at every trim code."""
    high = corner.vdd
    lines = [corner.preamble(), ideal_bias(high, reference),
             "vup up 0 0\nvdn dn 0 0\nvhold hold 0 0\n",
             "vtrim0 trim0 0 0\nvtrim1 trim1 0 0\nvtrim2 trim2 0 0\n",
             f"vout out 0 {VMID}\n",
             "xcp core 0 ib up dn hold vmid trim0 trim1 trim2 out jelra_cp\n",
             ".control\nset num_threads=1\n"]
    control = [f"alter vup dc={high}", "op", "let iup = i(vout)", "print iup",
               f"let iref = {'i(vrbsense)' if reference is None else f'{reference:.6e}'}", "print iref",
               "alter vup dc=0", f"alter vdn dc={high}"]
    for code in CODES:
        control += code_lines(code, high) + ["op", f"let idn_code{code} = -i(vout)", f"print idn_code{code}"]
    lines.append("\n".join(control) + "\n.endc\n")
    return "".join(lines)


def phase_deck(corner, parents):
    """Divider and detector with the reference, the clock undelayed, to place the divider's steady pulses."""
    vdd = corner.vdd
    return "".join([
        corner.preamble(*parents), f"vcore core 0 {vdd}\n",
        reference_source(vdd), divider_lines(vdd, 0.0), detector_lines(vdd),
        ".options method=trap\n",
        f".tran 1p {PHASE_STOP:.6e} 0 {DIVIDER_STEP:.3e}\n",
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nrun\n",
        "wrdata phase.dat v(ref) v(fb)\n.endc\n"])


def divider_phase(time, ref, fb, level, period=PERIOD):
    """Clock delay that puts the divider's steady rising crossings of fb on those of ref, and the reference cycle
    of the first steady fb pulse once the clock is so delayed."""
    ref_edges = crossings(time, ref, level)
    fb_edges = crossings(time, fb, level)
    if ref_edges.size == 0:
        raise ValueError("ref never rises")
    if fb_edges.size < 2:
        raise ValueError(f"the divider gave {fb_edges.size} rising edges on fb, two or more are needed")
    steady = np.abs(np.diff(fb_edges) - period) < STEADY_BOUND
    if not steady[-1]:
        raise ValueError(f"the last fb pulses are {(fb_edges[-1] - fb_edges[-2]) * 1e12:.2f} ps apart, "
                         "not one reference period")
    first = steady.size
    while first > 0 and steady[first - 1]:
        first -= 1
    delay = float((ref_edges[-1] - fb_edges[-1]) % period)
    cycle = int(round((fb_edges[first] + delay - ref_edges[0]) / period))
    return delay, max(cycle, 0)


def timing_deck(corner, reference, parents, delay, cycles=CYCLES):
    """Detector and the pump pair at code 4, fb from the divider with its clock delayed onto ref, both outs held at
    0.9 V."""
    vdd = corner.vdd
    stop = START + (cycles - 0.5) * PERIOD
    return "".join([
        corner.preamble(*parents), ideal_bias(vdd, reference, ("iba", "ibb")),
        reference_source(vdd), divider_lines(vdd, delay),
        "".join(f"vtrim{bit} trim{bit} 0 {vdd if NOMINAL_CODE >> bit & 1 else 0}\n" for bit in range(3)),
        detector_lines(vdd),
        pump_pair(("vmid", "vmid"), VMID),
        f".options method=trap {spice.PUMP_SOLVER}\n",
        f".tran 1p {stop:.6e} 0 {DIVIDER_STEP:.3e}\n",
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nrun\n",
        f"wrdata timing.dat {' '.join(NAMES[1:])}\n.endc\n"])


def aligned_timing(data, level, cycle, full):
    """t_PFD, the lag of fb behind ref at the detector pins, and the currents' lags with t_inv (switch_lags) and
    the NAND's gate delay, on the pulses of one reference cycle. full = (Iup, Idn) is static."""
    time = data["time"]
    edge = START + cycle * PERIOD
    after = edge - PERIOD / 4
    found = []
    for name in ("v(ref)", "v(fb)"):
        rising = crossings(time, data[name], level)
        rising = rising[np.abs(rising - edge) < PERIOD / 4]
        if rising.size != 1:
            raise ValueError(f"{name} has {rising.size} rising edges near {edge:.3e} s, not one")
        found.append(rising[0])
    timing = switch_lags(time, data["i(vouta)"], -data["i(voutb)"], data["v(up)"], data["v(dn)"], level, full,
                         after)
    timing["t_pfd"] = overlap(time, data["v(up)"], data["v(dn)"], level, after)
    timing["t_gate"] = inverter_delay(time, data["v(up)"], data["v(xcpa.upb)"], level, after)
    timing["skew"] = found[1] - found[0]
    return timing


class Unsettled(ValueError):
    pass


def settled_timing(data, level, full, cycles=CYCLES):
    """Timing of the last cycle, after checking that the inputs are aligned and the last two cycles agree."""
    if cycles < 2:
        raise ValueError("two cycles or more are needed")
    last = aligned_timing(data, level, cycles - 1, full)
    before = aligned_timing(data, level, cycles - 2, full)
    if abs(last["skew"]) > SKEW_BOUND:
        raise ValueError(f"fb and ref are {last['skew'] * 1e12:.2f} ps apart at the detector pins")
    change = max(abs(last[name] - before[name]) for name in ("t_pfd", "t_inv_start", "t_inv_reset", "t_gate"))
    if change > SETTLE_BOUND:
        raise Unsettled(f"the detector timing still changes by {change * 1e12:.2f} ps a cycle")
    return {**last, "change": change}


def trim_figures(iup, idn, t_pfd, t_inv):
    """Ratio of every code, the target, the error at the nominal code and the best code with its error."""
    if set(idn) != set(CODES):
        raise ValueError("the down current of every code 0 to 7 is needed")
    currents = [iup] + [idn[code] for code in CODES]
    if not all(np.isfinite(current) and current > 0 for current in currents):
        raise ValueError("the pump currents must be positive, up into out and down out of it")
    ratios = {code: idn[code] / iup for code in CODES}
    rising = int(np.all(np.diff([ratios[code] for code in CODES]) > 0))
    target = ratio_target(t_inv, t_pfd)
    code, error = best_trim(ratios, target)
    return {"ratios": ratios, "target": target, "nominal_error": ratio_error_steps(ratios[NOMINAL_CODE], target),
            "trim_code": code, "trim_error": error, "rising": rising}


def measure(corner, folder, reference=None):
    parents = divider_blocks(corner.netlist)
    level = corner.vdd / 2
    text, static_cpu = spice.run(static_deck(corner, reference), folder / "static", "static")
    currents = spice.measures(text, ["iref", "iup"] + [f"idn_code{code}" for code in CODES])
    if not currents["iref"] > 0:
        raise ValueError(f"the pump reference current is {currents['iref']:.3e} A")

    _, phase_cpu = spice.run(phase_deck(corner, parents), folder / "phase", "phase")
    phase = spice.read_wrdata(folder / "phase" / "phase.dat", ["time", "v(ref)", "v(fb)"])
    delay, first = divider_phase(phase["time"], phase["v(ref)"], phase["v(fb)"], level)

    # one aligned cycle ahead of the two that are compared
    cycles = max(CYCLES, first + 3)
    limit = max(MAX_CYCLES, first + 3)
    full = (currents["iup"], currents[f"idn_code{NOMINAL_CODE}"])
    timing_cpu = 0.0
    while True:
        _, seconds = spice.run(timing_deck(corner, reference, parents, delay, cycles), folder / "timing", "timing")
        timing_cpu += seconds
        data = spice.read_wrdata(folder / "timing" / "timing.dat", NAMES)
        try:
            timing = settled_timing(data, level, full, cycles)
            break
        except Unsettled:
            if cycles >= limit:
                raise
            cycles = min(cycles + 2, limit)
    shape = feedback_pulse(data["time"], data["v(fb)"], corner.vdd, PERIOD)

    idn = {code: currents[f"idn_code{code}"] for code in CODES}
    figures = trim_figures(currents["iup"], idn, timing["t_pfd"], timing["t_inv"])
    pulse = (pulse_width(shape, corner.vdd),) + edge_times(shape, corner.vdd)
    return {**timing, **figures, "iref": currents["iref"], "iup": currents["iup"], "idn": idn[NOMINAL_CODE],
            "pulse": pulse, "delay": delay, "cycles": cycles, "cpu": static_cpu + phase_cpu + timing_cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--reference-ua", type=float, default=None,
                        help="a fixed pump reference current in uA in place of the bias's vmid/Rb")
    args = parser.parse_args(argv)
    try:
        if args.reference_ua is not None and not args.reference_ua > 0:
            raise ValueError("the reference current must be positive")
        corner = spice.Corner()
        result = measure(corner, corner.folder, None if args.reference_ua is None else args.reference_ua * 1e-6)
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

    print(f"reference_ua = {result['iref'] * 1e6:.3f}")
    print(f"t_pfd_ps = {result['t_pfd'] * 1e12:.2f}")
    print(f"t_inv_ps = {result['t_inv'] * 1e12:.2f}")
    print(f"t_inv_start_ps = {result['t_inv_start'] * 1e12:.2f}")
    print(f"t_inv_reset_ps = {result['t_inv_reset'] * 1e12:.2f}")
    print(f"t_gate_ps = {result['t_gate'] * 1e12:.2f}")
    print(f"timing_change_ps = {result['change'] * 1e12:.3f}")
    print(f"input_skew_ps = {result['skew'] * 1e12:.3f}")
    print(f"feedback_width_ps = {result['pulse'][0] * 1e12:.1f}")
    print(f"feedback_rise_ps = {result['pulse'][1] * 1e12:.1f}")
    print(f"feedback_fall_ps = {result['pulse'][2] * 1e12:.1f}")
    print(f"clock_delay_ps = {result['delay'] * 1e12:.1f}")
    print(f"iup_ua = {result['iup'] * 1e6:.3f}")
    print(f"idn_ua = {result['idn'] * 1e6:.3f}")
    for code in CODES:
        print(f"ratio_code{code} = {result['ratios'][code]:.4f}")
    print(f"ratio_target = {result['target']:.4f}")
    print(f"ratio_error_steps = {result['nominal_error']:.3f}")
    print(f"trim_code = {result['trim_code']}")
    print(f"trim_error_steps = {result['trim_error']:.3f}")
    print(f"trim_rising = {result['rising']}")
    print(f"cpu_s = {result['cpu']:.1f}")


if __name__ == "__main__":
    main()
