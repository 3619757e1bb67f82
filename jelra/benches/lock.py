"""The whole loop on transistors at one corner through the 200 ps reference step (make lock), beside the loop
bench's settling run and a run between the two.

All three runs are the settling run's form: the logic writes the band with override and N = 30, enters track
without a search, the step comes after the logic declares lock by the loop bench's drift test, and each run ends
when the settled criterion has held over its window. They differ in one part at a time, the part from vctrl to
fb and fbclk:

- behavioural: the loop bench's settling run, the oscillator and the dividers behavioural;
- carrier: the oscillator of the lock band as an ideal clock at ck (model/jelra_carrier.va), the four divider
  cells on transistors;
- whole: the oscillator, its coil, the clock buffer, the dividers and the converter clock driver with its load on
  transistors, which is the whole loop.

The tuning of N = 30 and the pump's offset come from the loop bench's own fit at the corner, which here tunes only
N = 30, and the run's cap after the step from the fitted loop equations.
"""

import sys
from concurrent.futures import ProcessPoolExecutor

from jelra import spice
from jelra.benches import loop

CARRIER = spice.ROOT / "model" / "jelra_carrier.va"
FORMS = ("behavioural", "carrier", "whole")

# the ideal clock and the tank need a time step of a fiftieth of the carrier's period
TRANSISTOR_STEP = 4e-12

# the divider starts at a phase of its own, so the loop acquires before the logic can count 64 quiet cycles
ACQUIRE_CYCLES = 400


def band_lines(band, vdd):
    bits = loop.band_divider_bits(band, loop.DIVIDE)
    return "\n".join(f"v{name} {name} 0 {vdd if level else 0}" for name, level in bits.items())


def carrier_feedback(corner, tuning, phase0, folder):
    """The lock band's oscillator as an ideal clock at ck, fitted at the corner, into the transistor dividers."""
    model = loop.tuning_parameters(tuning, corner.vdd)
    lines = f"""* oscillator of the lock band as an ideal clock, fitted at the corner; dividers on transistors
{band_lines(tuning.band, corner.vdd)}
ncarrier vctrl 0 ck excess carrier
.model carrier jelra_carrier {model}
xdiv vdd 0 ck p0 p1 p2 p3 fb fbclk jelra_divider"""
    return loop.Feedback(("jelra_divider.spice",), loop.BIAS_SINKS, lines, (loop.compile_model(folder, CARRIER),), "")


def whole_feedback(corner, tuning, phase0, folder):
    """The oscillator, clock buffer, dividers and converter clock driver with its load, on transistors."""
    lines = f"""* oscillator, clock buffer, dividers and converter clock on transistors
{band_lines(tuning.band, corner.vdd)}
xvco vdd 0 ibvco en vctrl b0 b1 b2 b3 tankp tankn jelra_vco
xcoil tankp tankn 0 jelra_coil
xckbuf vdd 0 ibbuf tankp tankn ck jelra_ckbuf
xdiv vdd 0 ck p0 p1 p2 p3 fb fbclk jelra_divider
xcml vdd 0 ibcml tankp tankn clkp clkn jelra_cml
xload clkp clkn 0 converter_clock_load"""
    tank = f" v(tankp)={corner.vdd / 2 + 0.1:.4f} v(tankn)={corner.vdd / 2 - 0.1:.4f}"
    parents = ("jelra_divider.spice", "jelra_coil.spice", "converter_clock_load.spice")
    return loop.Feedback(parents, "", lines, (), tank)


def run_form(corner, folder, tuning, offset, cap, form):
    if form == "behavioural":
        figures, _, _, faults = loop.settle(corner, folder / form, tuning, offset, cap)
    else:
        part = carrier_feedback if form == "carrier" else whole_feedback
        figures, _, _, faults = loop.settle(corner, folder / form, tuning, offset, cap, max_step=TRANSISTOR_STEP,
                                            form=part, lock_cycles=ACQUIRE_CYCLES, in_lock=False)
    return figures, faults


def main():
    corner = spice.Corner()
    folder = corner.folder
    tuning, fit = loop.corner_fit(corner, folder, (loop.DIVIDE,))
    offset = fit.offset
    cap, within = loop.fitted_cap(fit, tuning[loop.DIVIDE])
    figures = {"band_code": tuning[loop.DIVIDE].band, "vtune_preset_v": tuning[loop.DIVIDE].vtune,
               "static_offset_ps": offset * 1e12, "fit_cpu_s": sum(fit.cpu.values()), "settle_cap_cycles": cap,
               "equations_settled_cycles": within}
    failures = []
    with ProcessPoolExecutor(max_workers=len(FORMS)) as pool:
        jobs = {form: pool.submit(run_form, corner, folder, tuning[loop.DIVIDE], offset, cap, form) for form in FORMS}
        for form, job in jobs.items():
            try:
                settled, faults = job.result()
            except (spice.SimulationError, ValueError) as fault:
                failures.append(f"{form}: {fault}")
                continue
            failures.extend(f"{form}: {fault}" for fault in faults)
            figures |= {f"{form}_{name.removeprefix('settle_')}": value for name, value in settled.items()}

    for form in FORMS[1:]:
        if f"{form}_error_ps" in figures and "behavioural_error_ps" in figures:
            figures[f"{form}_from_behavioural_ps"] = figures[f"{form}_error_ps"] - figures["behavioural_error_ps"]
    if "whole_locked" in figures:
        figures["locked"] = figures["whole_locked"]
        figures["step_time_us"] = figures["whole_step_time_us"]

    with open(folder / "summary.txt", "w") as stream:
        stream.write(f"corner {corner.name}\n")
        stream.writelines(f"{name} {value:.6g}\n" for name, value in figures.items())
        stream.writelines(f"failed {failure}\n" for failure in failures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failures:
        raise spice.SimulationError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as fault:
        print(f"lock bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
