"""Trim bench: the ratio Idn/Iup of every trim code against 1 + 2 t_inv/t_PFD, on the detector and pump alone.

The bias block and the divider are replaced by ideal sources, so the figure can be judged on the drawn cells.
"""

import argparse
import sys

import numpy as np

from jelra import spice
from jelra.characterise.pump import (NOMINAL_CODE, PERIOD, REFERENCE_LAG, START, VMID, best_trim, code_lines, inverter_delay,
                                overlap, ratio_error_steps, ratio_target, reference_source)
from jelra.measure.edges import crossings

# ib_cp of jelra_bias is vmid/Rb and its vmid is vdd/2 (doc/bias.rst), so the reference is vdd/2 across a kit
# resistor of rb's size at the corner, copied into ib; 25 uA at tt
RB_UNIT = "sky130_fd_pr__res_high_po w=1.41 l=77.4"

# the divider's pulse at N = 30 on the extracted detector's fb pin, as pump.feedback_shape reads it (schematic
# jelra_div23): width at vdd/2, 10-90% rise and fall. The detector resets later on this pulse than on a square wave.
FEEDBACK_PULSES = {"tt": (345.6e-12, 81.9e-12, 58.5e-12),
                   "ss": (323.8e-12, 99.5e-12, 79.7e-12),
                   "ff": (363.7e-12, 67.7e-12, 46.5e-12)}

CYCLES = 4
# a 2 ps cap aborted at the second reference edge with a time step too small
MAX_STEP = 5e-12
SKEW_BOUND = 1e-12
SETTLE_BOUND = 0.5e-12
CODES = tuple(range(8))

NAMES = ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(xcp.upb)"]


def ideal_bias(vdd, reference=None):
    """Supply, the pump reference current sunk from ib (the bias's vmid/Rb, or a fixed current), and vmid."""
    if reference is None:
        sink = (f"vrb rbtop 0 {vdd / 2:.6f}\nxrb1 rbtop rbmid 0 {RB_UNIT}\nxrb2 rbmid rbfoot 0 {RB_UNIT}\n"
                "vrbsense rbfoot 0 0\nfref ib 0 vrbsense 1\n")
    else:
        sink = f"iref ib 0 dc {reference:.6e}\n"
    return f"vcore core 0 {vdd}\n{sink}vvmid vmid 0 {vdd / 2:.6f}\n"


def feedback_pulse(corner_name):
    if corner_name not in FEEDBACK_PULSES:
        raise ValueError(f"no feedback pulse is known for corner '{corner_name}'")
    return FEEDBACK_PULSES[corner_name]


def feedback_source(vdd, width, rise, fall):
    """A trapezoid with the pulse's width and edges once a reference cycle through 50 ohm, its rising crossing of
    vdd/2 placed where the reference's lands at its pin."""
    ramp_rise, ramp_fall = rise / 0.8, fall / 0.8
    flat = width - (ramp_rise + ramp_fall) / 2
    if min(rise, fall) <= 0 or flat <= 0 or width >= PERIOD / 2:
        raise ValueError("the feedback pulse needs positive edges within a width under half a period")
    start = START + REFERENCE_LAG - ramp_rise / 2
    return (f"vfb fbraw 0 pulse(0 {vdd} {start:.6e} {ramp_rise:.4e} {ramp_fall:.4e} {flat:.4e} {PERIOD:.6e})\n"
            "rfb fbraw fb 50\n")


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


def timing_deck(corner, reference, pulse, cycles=CYCLES):
    """Detector and pump at code 4 with ref and fb aligned, out held at 0.9 V."""
    vdd = corner.vdd
    stop = START + (cycles - 0.5) * PERIOD
    return "".join([
        corner.preamble(), ideal_bias(vdd, reference),
        reference_source(vdd), feedback_source(vdd, *pulse),
        f"vout out 0 {VMID}\nvhold hold 0 0\n",
        "".join(f"vtrim{bit} trim{bit} 0 {vdd if NOMINAL_CODE >> bit & 1 else 0}\n" for bit in range(3)),
        "xpfd core 0 ref fb refo up dn wide jelra_pfd\n",
        "xcp core 0 ib up dn hold vmid trim0 trim1 trim2 out jelra_cp\n",
        "xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n",
        "xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n",
        ".options method=trap\n",
        f".tran 1p {stop:.6e} 0 {MAX_STEP:.3e}\n",
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nrun\n",
        f"wrdata timing.dat {' '.join(NAMES[1:])}\n.endc\n"])


def aligned_timing(data, level, cycle):
    """t_PFD, t_inv and the lag of fb behind ref at the detector pins, on the pulses of one reference cycle."""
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
    t_pfd = overlap(time, data["v(up)"], data["v(dn)"], level, after)
    t_inv = inverter_delay(time, data["v(up)"], data["v(xcp.upb)"], level, after)
    return t_pfd, t_inv, found[1] - found[0]


def settled_timing(data, level, cycles=CYCLES):
    """Timing of the last cycle, after checking that the inputs are aligned and the last two cycles agree."""
    if cycles < 2:
        raise ValueError("two cycles or more are needed")
    last = aligned_timing(data, level, cycles - 1)
    before = aligned_timing(data, level, cycles - 2)
    if abs(last[2]) > SKEW_BOUND:
        raise ValueError(f"fb and ref are {last[2] * 1e12:.2f} ps apart at the detector pins")
    change = max(abs(last[0] - before[0]), abs(last[1] - before[1]))
    if change > SETTLE_BOUND:
        raise ValueError(f"the detector timing still changes by {change * 1e12:.2f} ps a cycle")
    return {"t_pfd": last[0], "t_inv": last[1], "skew": last[2], "change": change}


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
    pulse = feedback_pulse(corner.name)
    text, static_cpu = spice.run(static_deck(corner, reference), folder / "static", "static")
    currents = spice.measures(text, ["iref", "iup"] + [f"idn_code{code}" for code in CODES])
    if not currents["iref"] > 0:
        raise ValueError(f"the pump reference current is {currents['iref']:.3e} A")
    _, timing_cpu = spice.run(timing_deck(corner, reference, pulse), folder / "timing", "timing")
    data = spice.read_wrdata(folder / "timing" / "timing.dat", NAMES)
    timing = settled_timing(data, corner.vdd / 2)
    idn = {code: currents[f"idn_code{code}"] for code in CODES}
    figures = trim_figures(currents["iup"], idn, timing["t_pfd"], timing["t_inv"])
    return {**timing, **figures, "iref": currents["iref"], "iup": currents["iup"], "idn": idn[NOMINAL_CODE], "pulse": pulse,
            "cpu": static_cpu + timing_cpu}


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
    except (spice.SimulationError, ValueError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

    print(f"reference_ua = {result['iref'] * 1e6:.3f}")
    print(f"t_pfd_ps = {result['t_pfd'] * 1e12:.2f}")
    print(f"t_inv_ps = {result['t_inv'] * 1e12:.2f}")
    print(f"timing_change_ps = {result['change'] * 1e12:.3f}")
    print(f"input_skew_ps = {result['skew'] * 1e12:.3f}")
    print(f"feedback_width_ps = {result['pulse'][0] * 1e12:.1f}")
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
