"""Loop bench in the two-run form: a settling run with the oscillator and dividers behavioural, then ten
reference cycles of the whole loop on transistors at N = 31."""

import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from typing import NamedTuple

import numpy as np

from jelra import spice
from jelra.loop_equations import settling_cycles
from jelra.measure import edges
from jelra.characterise import oscillator
from jelra.model import fitting

FREF = 160e6
PERIOD = 1 / FREF
DIVIDE = 30
STEP = 200e-12
EDGE = 50e-12
SOURCE_DELAY = 50 * 100e-15
LOCK_CYCLES = 32
LOCK_SPREAD = 10e-12
QUIET_CYCLES = 64
OFFSET_BAND = 20e-12
MODEL = spice.ROOT / "model" / "jelra_phase_feedback.va"

# settling run
SETTLE_START = 2e-9
SETTLE_MAX_STEP = 60e-12
LOCK_CAP_CYCLES = 200
SETTLE_CHUNK = 4
SETTLE_TAIL = 1.2
SETTLE_DRIFT = 3e-12
# meas gives a trig/targ difference to seven digits, 0.01 fs at 20 ps
SETTLE_AGREEMENT = 0.1e-15
MEAS_DIGITS = 1e-6
SETTLE_MARGIN = 1.5
# the step waits for the phase error's least-squares slope over the last DRIFT_CYCLES cycles to fall below
# STEP_DRIFT a cycle, at most STEP_WAIT_CYCLES cycles after the first edge after lock
STEP_DRIFT = 0.1e-12
DRIFT_CYCLES = 16
STEP_WAIT_CYCLES = 200
STEP_EXCURSION = 30e-12
SWAP_LEAD = 100e-12
# the most that the reference may move at the release; the source swap moves with it, and the phase-error windows
# open about 1.8 ns before each reference edge
SHIFT_LIMIT = 200e-12
FEEDBACK_PULSE = 350e-12
FEEDBACK_EDGE = 30e-12
CLOCK_LAG = 0.3
STAGE_DELAY = 35e-12
LOGIC_OVERRIDES = {"BIAS_CYCLES": 8, "START_CYCLES": 8, "LOCK_CYCLES": 16}
BAND_WRITE_CYCLE, CTRL_WRITE_CYCLE = 6, 7
RESET_CYCLES = 2

# ten-cycle runs
TEN_DIVIDE = 31
TEN_CYCLES = 10
TEN_LEAD = 20e-9
TEN_DELTA = 50e-12
# the cap of the tuning sweep, so the tank starts at its lock point; at 8 ps trap ran it 0.4 % slow
TEN_MAX_STEP = 4e-12
# the figures read feedback edges up to half a period after the tenth reference edge, and nothing later
TEN_END = PERIOD / 2 + 2 * EDGE
TEN_PROBES = "v(ref) v(fb) v(xpll.ck) v(vctrl) v(xpll.xlpf.nz) i(vsupply)"
HOLD_RISE = 100e-12
HOLD_AFTER = PERIOD / 4
HOLD_MID = 100e-9

# a start of the divider other than the operating point's at tt, where q of cells 2 to 4 reads high, low, high
# and fb is high
DIVIDER_STATE = {"xcell2.q": 0, "xcell3.q": 1, "xcell4.q": 0, "modulus2": 0, "modulus3": 1, "modulus4": 0}



def bit_pwl(changes, vdd, edge=EDGE):
    """A logic level as a PWL from (time, level) changes, starting low; of changes at one time the last holds."""
    merged = {}
    for time, value in changes:
        merged[time] = value
    points, level = [(0.0, 0.0)], 0
    for time, value in sorted(merged.items()):
        if value != level:
            points += [(time, level * vdd), (time + edge, value * vdd)]
            level = value
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def write_traces(folder, errors, time, vctrl):
    """Phase error at each reference edge and a thinned vctrl record, for the plots."""
    with open(folder / "phase_error.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["time_s", "phase_error_s", "count"])
        table.writerows(zip(errors.ref, errors.error, errors.count))
    keep = slice(None, None, max(1, len(time) // 4000))
    np.savetxt(folder / "vctrl.csv", np.column_stack([time[keep], vctrl[keep]]), delimiter=",",
               header="time_s,vctrl_v", comments="")


# ten cycles on transistors

def printed(text, names):
    """Values that the control section wrote with print (name = value), each exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
        if len(lines) != 1:
            raise spice.SimulationError(f"the run printed {name} {len(lines)} times, once expected")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise spice.SimulationError(f"the run printed {name} as {lines[0].strip()!r}") from None
    return found


def band_divider_bits(band, divide):
    """Levels of the band bits b0 to b3 and of the divider's program bits p3 to p0 (N = 16 + program)."""
    program = divide - 16
    bits = {f"b{index}": (band >> index) & 1 for index in range(4)}
    return bits | {f"p{index}": (program >> index) & 1 for index in range(3, -1, -1)}


def preset_lines(vtune, vmid):
    """vctrl held at its preset and the vmid node at its own level while the pump is held; the control section
    lets both go through 1 Gohm once hold has fallen.

    The pump's hold gates UP and DN off but also ties vctrl to vmid, and vmid sets the pump current through the
    bias servo. So vctrl is held at its preset by a source and vmid at its own level by a large capacitor, which
    charges to vmid at the operating point because hold rises only after it.
    """
    return f"""vpreset preset 0 {vtune:.4f}
rpreset preset vctrl 1
rmidpin {vmid} midpin 1
cmidpin midpin 0 {HOLD_MID:.3e}"""


def hold_lines(vdd, vtune):
    """Hold for the lead-in of the ten-cycle runs, released by the control section."""
    return (f"vhold hold 0 pulse(0 {vdd} {HOLD_RISE:.3e} {EDGE:.3e} {EDGE:.3e} 1 2)\n"
            + preset_lines(vtune, "xpll.vmid"))


def ten_circuit(corner, divide, band, vtune, start_state=""):
    """The whole loop with the detector fed its own feedback and a pulse reference held off, without analysis.

    start_state holds extra initial conditions, such as another state of the divider.
    """
    bits = band_divider_bits(band, divide) | {"trim2": 1, "trim1": 0, "trim0": 0, "en": 1}
    sources = "\n".join(f"v{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in bits.items())
    return f"""* jelra ten reference cycles at {corner.name}, N = {divide}
{corner.preamble('jelra_divider.spice', 'jelra_coil.spice', 'converter_clock_load.spice', 'jelra_pll.spice')}
vsupply vdd 0 {{vdd}}
{sources}

* reference: the feedback itself during the lead-in, then the pulse source
vrefpulse refpulse 0 pulse(0 {{vdd}} 1 {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rrefpulse refpulse refsource 1e9
efbcopy fbcopy 0 fb 0 1
rrefsource fbcopy refsource 1
rref refsource ref 50
cref ref 0 100f

* the copy of fb is a voltage source, so fb carries only the product's load before and after the switch

* pump held until the divider has given two feedback edges
{hold_lines(corner.vdd, vtune)}

xpll vdd 0 ref en hold b0 b1 b2 b3 p0 p1 p2 p3 trim0 trim1 trim2 clkp clkn refo wide vctrl fb fbclk jelra_pll
cfbclk fbclk 0 5f
xload clkp clkn 0 converter_clock_load
xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ic v(vctrl)={vtune:.4f} v(xpll.xlpf.nz)={vtune:.4f} v(xpll.tankp)={{vdd/2+0.1}} v(xpll.tankn)={{vdd/2-0.1}}
.ic {spice.detector_idle(corner.vdd, "xpll.xpfd")}
{start_state}
.options method=trap
.save {TEN_PROBES}
"""


def divider_state_lines(state):
    """Initial conditions on nodes of the divider, {node below xpll.xdiv: level 0 or 1}."""
    if not state:
        raise ValueError("a divider state needs one node or more")
    levels = []
    for node, level in state.items():
        if level not in (0, 1) or not re.fullmatch(r"[a-z0-9_.]+", node):
            raise ValueError(f"the divider state sets {node!r} to {level!r}, a node name and 0 or 1 expected")
        levels.append(f"v(xpll.xdiv.{node})={{{level}*vdd}}")
    return ".ic " + " ".join(levels)


def ten_stop():
    """The analysis' final time, which every run stops short of: the lead-in ends at most a period and a quarter
    past TEN_LEAD, the switch edge lies at most two periods and a quarter after that, and the run ends less than
    TEN_CYCLES + 1 periods after it."""
    return TEN_LEAD + (TEN_CYCLES + 6) * PERIOD


def hold_steps(level, limit):
    """Stops at fb low, fb high, fb low and fb high again, or at limit."""
    steps = []
    for index, sign in enumerate("<><>"):
        steps += ["delete all"] if index else []
        steps += [f"stop when v(fb) {sign} {level}", f"stop when time > {limit:.4e}"]
        steps += [f"tran 1p {ten_stop():.4e} 0 {TEN_MAX_STEP:.1e}" if index == 0 else "resume"]
    return "\n".join(steps)


def ten_deck(circuit, vdd, offset, shift):
    """Hold, lead-in, switch and ten cycles in one run.

    The pump is held until the divider's second feedback edge, so the detector's start state can't move vctrl,
    and released a quarter period after it, and vctrl and vmid are let go once hold has fallen. The lead-in stops
    at TEN_LEAD, or a period after the release if that is later, finds the last feedback edge before it and runs
    on for two and a quarter periods from that edge; the last feedback edge by then, two periods after it, is the
    switch edge. The detector's reference input then
    moves from the copy of fb to a 160 MHz pulse whose first edge comes one period after the switch edge, less the
    offset, plus shift, and the run ends TEN_END after the last of TEN_CYCLES pulse edges. Up to the switch the decks
    of the two runs are the same, so both switch at the same edge. A run whose divider gives no two feedback edges
    before TEN_LEAD prints no hold edge and stops.
    """
    level = vdd / 2
    placement = PERIOD - offset + shift - EDGE / 2 - SOURCE_DELAY
    return circuit + f""".control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* hold until the second feedback edge
{hold_steps(level, TEN_LEAD)}
let hold_end = time[length(time) - 1]
if hold_end lt {TEN_LEAD:.4e}
  meas tran holdedge when v(fb)={level} rise=last
  let hold_edge = holdedge
  let release_time = holdedge + {HOLD_AFTER:.6e}
  delete all
  stop when time > $&release_time
  resume
  let hold_release = time[length(time) - 1] + {EDGE / 5:.3e}
  let hold_width = hold_release - {HOLD_RISE + EDGE:.6e}
  alter @vhold[pulse] = [ 0 {vdd} {HOLD_RISE:.3e} {EDGE:.3e} {EDGE:.3e} $&hold_width 1 ]
  let pins_off = hold_release + {EDGE * 1.2:.3e}
  delete all
  stop when time > $&pins_off
  resume
  alter rpreset r=1e9
  alter rmidpin r=1e9
  print hold_edge
  print hold_release

  * lead-in
  let lead_end = hold_release + {PERIOD:.6e}
  if lead_end lt {TEN_LEAD:.4e}
    let lead_end = {TEN_LEAD:.4e}
  end
  print lead_end
  delete all
  stop when time > $&lead_end
  resume
  meas tran lastedge when v(fb)={level} rise=last
  let switchtime = lastedge + {2.25 * PERIOD:.6e}
  delete all
  stop when time > $&switchtime
  resume

  * switch
  meas tran switchedge when v(fb)={level} rise=last
  let switch_edge = switchedge
  let start = switchedge + {placement:.15e}
  let endtime = start + {(TEN_CYCLES - 1) * PERIOD + TEN_END:.6e}
  print switch_edge
  alter rrefsource r=1e9
  alter rrefpulse r=1
  alter @vrefpulse[pulse] = [ 0 {vdd} $&start {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e} ]
  delete all
  stop when time > $&endtime
  resume
end
rusage totcputime
wrdata ten.dat {TEN_PROBES}
.endc
"""


TEN_COLUMNS = ["time", "v(ref)", "v(fb)", "v(xpll.ck)", "v(vctrl)", "v(xpll.xlpf.nz)", "i(vsupply)"]


def ten_cycle_figures(data, start, vdd, name):
    """Clock counts, C1 change and supply power over the ten reference cycles after the switch at start."""
    level = vdd / 2
    time = data["time"]
    ref = edges.crossings(time, data["v(ref)"], level)
    ref = ref[ref > start + PERIOD / 2]
    fb = edges.crossings(time, data["v(fb)"], level)
    fb = fb[fb >= start - PERIOD / 4]
    clock = edges.crossings(time, data["v(xpll.ck)"], level)
    if ref.size < TEN_CYCLES:
        raise spice.SimulationError(f"{name}: {ref.size} reference edges after the switch, {TEN_CYCLES} needed")
    window = ref[TEN_CYCLES - 1]
    if time[-1] < window + PERIOD / 2:
        raise spice.SimulationError(f"{name}: the record ends {(window + PERIOD / 2 - time[-1]) * 1e12:.0f} ps "
                                    f"before half a period after the last reference edge")
    counts = edges.clock_counts(fb[fb <= window + PERIOD / 2], clock)
    nz = data["v(xpll.xlpf.nz)"]
    span = (time >= start) & (time <= window)
    power = vdd * np.trapezoid(-data["i(vsupply)"][span], time[span]) / (time[span][-1] - time[span][0])
    return {"switch": start, "counts": counts, "charge_v": float(np.interp(window, time, nz) - np.interp(start, time, nz)),
            "power": float(power), "first_error": float(fb[fb > ref[0] - PERIOD / 2][0] - ref[0]),
            "ref": ref[:TEN_CYCLES], "fb": fb[fb <= window + PERIOD / 2]}


def ten_timing(log, name):
    """Hold edge, release, end of the lead-in and switch edge that a ten-cycle run printed, checked for order."""
    if not re.search(r"(?m)^hold_edge = ", log):
        raise spice.SimulationError(f"{name}: the divider gave fewer than two feedback edges within "
                                    f"{TEN_LEAD * 1e9:.0f} ns, so the pump was never released")
    values = printed(log, ["hold_edge", "hold_release", "lead_end", "switch_edge"])
    switch, lead_end = values["switch_edge"], values["lead_end"]
    if not values["hold_edge"] < values["hold_release"] < lead_end:
        raise spice.SimulationError(f"{name}: the hold ended at {values['hold_release'] * 1e9:.4f} ns, not between "
                                    f"its feedback edge and the end of the lead-in")
    if not lead_end + 0.75 * PERIOD < switch < lead_end + 2.25 * PERIOD:
        raise spice.SimulationError(f"{name}: the switch edge at {switch * 1e9:.4f} ns is not the second feedback "
                                    f"edge after {lead_end * 1e9:.3f} ns")
    return values


def ten_run(corner, folder, band, vtune, offset, shift, start_state=""):
    """One ten-cycle run with the reference at +shift or -shift."""
    name = "plus" if shift > 0 else "minus"
    circuit = ten_circuit(corner, TEN_DIVIDE, band, vtune, start_state)
    log, cpu = spice.run(ten_deck(circuit, corner.vdd, offset, shift), folder / name, name)
    values = ten_timing(log, name)
    switch = values["switch_edge"]
    data = spice.read_wrdata(folder / name / "ten.dat", TEN_COLUMNS)
    return (ten_cycle_figures(data, switch, corner.vdd, name) | {"cpu": cpu, "hold_release": values["hold_release"]}
            | lead_figures(data["time"], data["v(vctrl)"], values["hold_release"], switch, round(vtune, 4)))


def lead_figures(time, vctrl, release, switch, preset):
    """vctrl less its preset: the largest distance while held, and the mean over the reference period before the
    switch edge, which averages out the carrier's ripple."""
    held = (time >= HOLD_RISE + EDGE) & (time < release)
    before = (time >= switch - PERIOD) & (time <= switch)
    if np.count_nonzero(held) < 2 or np.count_nonzero(before) < 2:
        raise spice.SimulationError("the record holds no samples of the hold or of the period before the switch")
    mean = np.trapezoid(vctrl[before], time[before]) / (time[before][-1] - time[before][0])
    return {"vctrl_hold": float(np.max(np.abs(vctrl[held] - preset))), "vctrl_switch": float(mean - preset)}


def ten_cycles(plus, minus):
    """Counts, correction sign and power of the two runs, which must switch at the same feedback edge."""
    if abs(plus["switch"] - minus["switch"]) > 1e-15:
        raise spice.SimulationError(f"the two runs switched {(plus['switch'] - minus['switch']) * 1e12:.4f} ps apart")
    difference, right = edges.correction(plus["charge_v"], minus["charge_v"])
    counted = np.concatenate([plus["counts"], minus["counts"]])
    tag = f"n{TEN_DIVIDE}"
    figures = {
        f"{tag}_counts_min": int(counted.min()),
        f"{tag}_counts_max": int(counted.max()),
        f"{tag}_count_ok": int(edges.divides_by(plus["counts"], TEN_DIVIDE)
                               and edges.divides_by(minus["counts"], TEN_DIVIDE)),
        f"{tag}_correction_mv": difference * 1e3,
        f"{tag}_sign_ok": int(right),
        f"{tag}_power_mw": max(plus["power"], minus["power"]) * 1e3,
        f"{tag}_plus_cpu_s": plus["cpu"],
        f"{tag}_minus_cpu_s": minus["cpu"],
        f"{tag}_start_error_ps": plus["first_error"] * 1e12,
        f"{tag}_hold_release_ns": plus["hold_release"] * 1e9,
        f"{tag}_vctrl_hold_mv": max(plus["vctrl_hold"], minus["vctrl_hold"]) * 1e3,
        f"{tag}_plus_vctrl_switch_mv": plus["vctrl_switch"] * 1e3,
        f"{tag}_minus_vctrl_switch_mv": minus["vctrl_switch"] * 1e3,
    }
    figures["ten_ok"] = int(figures[f"{tag}_count_ok"] and figures[f"{tag}_sign_ok"])
    figures["power_mw"] = figures[f"{tag}_power_mw"]
    return figures


# settling run

def compile_model(folder, source=MODEL):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{source.stem}.osdi"
    done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise spice.SimulationError(f"openvaf failed on {source.name}: {done.stderr.strip() or done.stdout.strip()}")
    return target


def logic_lines(folder, band, reference, vdd, overrides=LOGIC_OVERRIDES):
    """The logic through d_cosim, fed the detector's refo and wide and the behavioural fbclk, with its register
    writes: band forced with override, N = 30, start."""
    from jelra import logic

    library = logic.build(folder, overrides)
    inputs = ["drefo", "dfbclk", "dwide", "drstn", "dwe", "daddr0", "daddr1"] + [f"dwdata{bit}" for bit in range(8)]
    outputs = ["den", "dhold"] + [f"dband{bit}" for bit in range(4)] + [f"dp{bit}" for bit in range(4)]
    outputs += [f"dtrim{bit}" for bit in range(3)] + ["dlock", "derror", "dbusy"] + [f"drdata{bit}" for bit in range(8)]

    # register port levels change half a reference cycle before and after the refo edge that takes them
    half = PERIOD / 2
    ctrl = 0b110000 | 0b1110
    writes = [(reference[BAND_WRITE_CYCLE], 1, band), (reference[CTRL_WRITE_CYCLE], 0, ctrl)]
    levels = {"rstn": [(reference[RESET_CYCLES] + half, 1)], "we": [], "addr0": [], "addr1": []}
    levels |= {f"wdata{bit}": [] for bit in range(8)}
    for edge, address, data in writes:
        levels["we"] += [(edge - half, 1), (edge + half, 0)]
        for bit in range(2):
            levels[f"addr{bit}"] += [(edge - half, (address >> bit) & 1), (edge + half, 0)]
        for bit in range(8):
            levels[f"wdata{bit}"] += [(edge - half, (data >> bit) & 1), (edge + half, 0)]
    stimulus = [f"v{name} {name} 0 pwl({bit_pwl(changes, vdd)})" for name, changes in levels.items()]

    analog_in = ["refo", "fbclk", "wide"] + list(levels)
    return "\n".join(stimulus + [
        f"aadc [{' '.join(analog_in)}] [{' '.join(inputs)}] logicin",
        f".model logicin adc_bridge(in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f} rise_delay=1e-12 fall_delay=1e-12)",
        "adac [dhold dtrim0 dtrim1 dtrim2 dlock] [hold trim0 trim1 trim2 lock] logicout",
        f".model logicout dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)",
        logic.instance("alogic", library, inputs, outputs),
    ])


SETTLE_PROBES = "v(ref) v(fb) v(vctrl) v(wide) v(lock) v(hold) i(vsupply)"


class Feedback(NamedTuple):
    """The part of the settling deck that turns vctrl into fb and fbclk, and what it needs."""

    parents: tuple  # files of blocks/ that sit above the configured cells
    sinks: str  # what takes the bias currents that the part does not use
    lines: str
    models: tuple  # compiled Verilog-A models to load
    ic: str  # initial conditions besides vctrl and the filter


# the bias currents of the oscillator, clock buffer and converter driver, where the deck has none of the three
BIAS_SINKS = "vibvco ibvco vdd 0\nvibbuf ibbuf vdd 0\nvibcml ibcml vdd 0"


def tuning_parameters(tuning, vdd):
    """The lock band's fitted tuning curve and vtune capacitance as Verilog-A model parameters."""
    return (f"f0={tuning.f0:.6e} vfit={tuning.vfit:.5f} k1={tuning.k1:.6e} k2={tuning.k2:.6e} k3={tuning.k3:.6e} "
            f"divide={DIVIDE} fref={FREF:.6e} cin={tuning.ctune:.4e} vdd={vdd}")


def behavioural_feedback(corner, tuning, phase0, folder):
    """Oscillator and dividers behavioural, fitted at the corner, through the divider's own output stages."""
    pulse = FEEDBACK_PULSE / PERIOD
    slope = 2 * np.pi * np.sin(np.pi * pulse) * FREF
    model = (f"{tuning_parameters(tuning, corner.vdd)} pulse={pulse:.5f} "
             f"sharpness={2.2 / (slope * FEEDBACK_EDGE):.1f} clock_lag={CLOCK_LAG} phase0={phase0:.6f}")
    lines = f"""* oscillator and dividers, behavioural, fitted at the corner
nosc vctrl 0 fbdrive clkdrive excess phasefeedback
.model phasefeedback jelra_phase_feedback {model}

* output stages of the divider
xfp1 feedbackb fbdrive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn1 feedbackb fbdrive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp2 fb feedbackb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfn2 fb feedbackb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp1 fbclkb clkdrive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn1 fbclkb clkdrive 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkp2 fbclk fbclkb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkn2 fbclk fbclkb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwfb fb 0 30f
cwfbclk fbclk 0 20f"""
    return Feedback((), BIAS_SINKS, lines, (compile_model(folder),), "")


def settle_circuit(corner, tuning, reference_lines, logic_text, feedback, options=""):
    return f"""* jelra settling run at {corner.name}
{corner.preamble(*feedback.parents)}
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}

* bias, detector, pump and filter on transistors
xbias vdd 0 en ibcp ibvco ibbuf ibcml vmid jelra_bias
{feedback.sinks}
xpfd vdd 0 ref fb refo up dn wide jelra_pfd
xcp vdd 0 ibcp up dn hold vmid trim0 trim1 trim2 vctrl jelra_cp
xlpf vctrl 0 jelra_lpf
xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

{feedback.lines}

* reference through its source impedance
{reference_lines}
rref refsource ref 50
cref ref 0 100f

* vctrl and vmid kept while the logic holds the pump in its waits before track
{preset_lines(tuning.vtune, "vmid")}

* logic
{logic_text}

.ic v(vctrl)={tuning.vtune:.4f} v(xlpf.nz)={tuning.vtune:.4f}{feedback.ic}
.ic {spice.detector_idle(corner.vdd)}
.options method=trap {spice.PUMP_SOLVER} {options}
"""


# the reference pulse sources: start of the unstepped one, so that its edge crosses mid-supply at the pin at
# SETTLE_START, and the shape that follows the start
REFERENCE_START = SETTLE_START - EDGE / 2 - SOURCE_DELAY
REFERENCE_SHAPE = f"{EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e}"


def stepped_control(models, vdd, max_step, cap, offset, lock_cycles=LOCK_CAP_CYCLES, step=STEP):
    """Runs until the logic declares lock and on until the phase error has stopped moving, moves the reference step
    seconds earlier from the next edge on, then runs a chunk of cycles at a time until the settled criterion holds
    over the last cycles or cap cycles have passed.

    The step comes at the first reference edge after lock at which the least-squares slope of the last
    DRIFT_CYCLES phase errors is below STEP_DRIFT a cycle, to keep the loop's swing after the release off the step.
    The slope is also small where a swing turns, so the bench judges the excursion as well (pre_step). The section
    measures and prints the error of every cycle from the release on (lead_error), checking one cycle at a time
    from lock on, and prints the slope at the step. A run whose slope is still above the bound STEP_WAIT_CYCLES
    cycles after the first edge after lock prints no step_cycle and stops.
    With offset None the errors start DRIFT_CYCLES cycles before the first edge after lock, because such a run
    may slip cycles while it acquires.

    Besides the lock criterion the mean phase error of each of the last two windows of 32 cycles must lie within
    SETTLE_DRIFT of that of the window before it. The loop's slow mode leaves a flat undershoot after the step. On
    the spread alone the run at tt ended there, 33 ps from the offset, and with one window compared to the one
    before it ended 24 cycles later, where the two windows lay either side of the bottom.

    Each phase error is one trig/targ measurement and is printed, so the bench reads the values that the section
    judged. meas rounds a result to seven digits, so an absolute edge time at a microsecond comes to about 0.1 ps
    and a trig/targ difference of 20 ps to 0.01 fs.

    The stepped source runs from the start, step ahead of the first, and the two are swapped just before the
    stepped source's next ramp, where both are low. Edge j of the stepped reference lies at base + j periods.

    While the logic holds the pump, vctrl and vmid are held (preset_lines), so the feedback keeps one lag behind
    the reference. Once hold has fallen the section measures that lag at the last reference edge, moves both
    reference sources by its difference from offset in the reference's low phase, three quarters of a period after
    that edge, and lets vctrl and vmid go there, so the loop enters track at its offset and the pump's first
    pulses are not split by the release. It prints the move as reference_shift, and the source swap before the step
    moves with it. With offset None the reference stays where it is (reference_shift 0), for a run whose feedback
    starts at no set phase.
    """
    level = vdd / 2
    shift = "0" if offset is None else f"held_error - {offset:.6e}"
    base = SETTLE_START - step
    swap = base - EDGE / 2 - SOURCE_DELAY - SWAP_LEAD
    lock_cap = SETTLE_START + lock_cycles * PERIOD
    stop = SETTLE_START + (lock_cycles + STEP_WAIT_CYCLES + cap + 8) * PERIOD
    squares = DRIFT_CYCLES * (DRIFT_CYCLES ** 2 - 1) / 12
    acquiring = "" if offset is not None else f"""
  if lead_from lt first_step - {DRIFT_CYCLES}
    let lead_from = first_step - {DRIFT_CYCLES}
  end"""
    loads = "".join(f"pre_osdi {model}\n" for model in models)
    return f""".control
{loads}set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save {SETTLE_PROBES}

* the reference moved to the offset and vctrl and vmid let go after the logic's hold has fallen on entering track
stop when time > {HOLD_RISE + 2 * EDGE:.3e}
tran 1p {stop:.6e} 0 {max_step:.1e}
delete all
stop when v(hold) < {level}
stop when time > {lock_cap:.6e}
resume
let hold_fall = time[length(time) - 1]
let reference_shift = 0
let track_cycle = -1
if v(hold)[length(time) - 1] lt {level}
  meas tran held_ref when v(ref)={level} rise=last
  let track_cycle = floor((held_ref - {SETTLE_START:.6e}) / {PERIOD:.6e} + 0.5)
  let held_from = held_ref - {EDGE:.3e}
  let fb_from = held_ref - {PERIOD / 2:.6e}
  meas tran held_error trig v(ref) val={level} rise=1 td=$&held_from targ v(fb) val={level} rise=1 td=$&fb_from
  let reference_shift = {shift}
  let pins_off = held_ref + {0.75 * PERIOD:.6e}
  delete all
  stop when time > $&pins_off
  resume
  let ref_start = {REFERENCE_START:.6e} + reference_shift
  let step_start = ref_start - {step:.6e}
  alter @vreference[pulse] = [ 0 {vdd} $&ref_start {REFERENCE_SHAPE} ]
  alter @vstepped[pulse] = [ 0 {vdd} $&step_start {REFERENCE_SHAPE} ]
  alter rpreset r=1e9
  alter rmidpin r=1e9
  print hold_fall
  print held_error
  print reference_shift
  print track_cycle
end

* until lock
delete all
stop when v(lock) > {level}
stop when time > {lock_cap:.6e}
resume
let lock_level = v(lock)[length(time) - 1]
let step_cycle = -1
if lock_level gt {level}
  let lock_time = time[length(time) - 1]
  print lock_time

  * phase error of every cycle from the release, until its slope over the last {DRIFT_CYCLES} cycles is small
  let first_step = ceil((lock_time - {swap:.6e} - reference_shift) / {PERIOD:.6e})
  let lead_from = track_cycle + 1{acquiring}
  print lead_from
  let lead_errors = vector({lock_cycles + STEP_WAIT_CYCLES + DRIFT_CYCLES}) * 0
  let lead_ramp = vector({DRIFT_CYCLES}) - {(DRIFT_CYCLES - 1) / 2}
  let lead_count = 0
  let step_drift = 1
  let cycle = lead_from
  while step_cycle lt 0 and cycle lt first_step + {STEP_WAIT_CYCLES}
    let lead_check = {SETTLE_START + PERIOD / 2:.6e} + reference_shift + cycle * {PERIOD:.6e}
    if lead_check gt time[length(time) - 1]
      delete all
      stop when time > $&lead_check
      resume
    end
    let window_start = {SETTLE_START - PERIOD / 4:.6e} + reference_shift + cycle * {PERIOD:.6e}
    let phase_error = 1
    meas tran ref_edge when v(ref)={level} rise=1 td=$&window_start
    let fb_start = ref_edge - {PERIOD / 2:.6e}
    meas tran phase_error trig v(ref) val={level} rise=1 td=$&window_start targ v(fb) val={level} rise=1 td=$&fb_start
    let lead_error = phase_error
    print lead_error
    let lead_errors[lead_count] = phase_error
    let lead_count = lead_count + 1
    if cycle ge first_step - 1 and lead_count ge {DRIFT_CYCLES}
      let recent_first = lead_count - {DRIFT_CYCLES}
      let recent_last = lead_count - 1
      let recent = lead_errors[recent_first, recent_last]
      let step_drift = mean(lead_ramp * recent) * {DRIFT_CYCLES} / {squares:g}
      if abs(step_drift) lt {STEP_DRIFT:.4e}
        let step_cycle = cycle + 1
      end
    end
    let cycle = cycle + 1
  end
  print step_drift
end
if step_cycle ge 0
  print step_cycle

  * step
  let swap_time = {swap:.6e} + reference_shift + step_cycle * {PERIOD:.6e}
  delete all
  stop when time > $&swap_time
  resume
  alter rrefsource r=1e9
  alter rrefstep r=1

  * settle a chunk at a time
  let judged = {3 * LOCK_CYCLES - SETTLE_CHUNK}
  let settled = 0
  while settled eq 0 and judged lt {cap}
    let judged = judged + {SETTLE_CHUNK}
    let end_time = {base + SETTLE_TAIL * PERIOD:.6e} + (step_cycle + judged) * {PERIOD:.6e}
    delete all
    stop when time > $&end_time
    resume

    * phase error over the last {3 * LOCK_CYCLES} reference cycles, feedback edges over the last {LOCK_CYCLES}
    let window_good = 1
    let error_high = -1
    let error_low = 1
    let first_sum = 0
    let earlier_sum = 0
    let later_sum = 0
    let cycle = judged - {3 * LOCK_CYCLES - 1}
    while cycle le judged
      let window_start = {base - PERIOD / 4:.6e} + (step_cycle + cycle) * {PERIOD:.6e}
      meas tran ref_edge when v(ref)={level} rise=1 td=$&window_start
      let fb_start = ref_edge - {PERIOD / 2:.6e}
      meas tran phase_error trig v(ref) val={level} rise=1 td=$&window_start targ v(fb) val={level} rise=1 td=$&fb_start
      print phase_error
      if cycle le judged - {2 * LOCK_CYCLES}
        let first_sum = first_sum + phase_error
      end
      if cycle le judged - {LOCK_CYCLES} and cycle gt judged - {2 * LOCK_CYCLES}
        let earlier_sum = earlier_sum + phase_error
      end
      if cycle gt judged - {LOCK_CYCLES}
        let later_sum = later_sum + phase_error
        meas tran fb_second when v(fb)={level} rise=2 td=$&fb_start
        if phase_error ge {PERIOD / 2:.6e}
          let window_good = 0
        end
        if fb_second lt ref_edge + {PERIOD / 2:.6e}
          let window_good = 0
        end
        if phase_error gt error_high
          let error_high = phase_error
        end
        if phase_error lt error_low
          let error_low = phase_error
        end
      end
      let cycle = cycle + 1
    end
    let drift = abs(later_sum - earlier_sum) / {LOCK_CYCLES}
    let drift_before = abs(earlier_sum - first_sum) / {LOCK_CYCLES}

    * wide over the last {QUIET_CYCLES}
    let window_start = {base - PERIOD / 4:.6e} + (step_cycle + judged - {QUIET_CYCLES}) * {PERIOD:.6e}
    meas tran quiet_edge when v(ref)={level} rise=1 td=$&window_start
    meas tran wide_peak max v(wide) from=$&quiet_edge
    if window_good eq 1 and error_high - error_low lt {LOCK_SPREAD:.4e} and wide_peak le {level} and drift lt {SETTLE_DRIFT:.4e} and drift_before lt {SETTLE_DRIFT:.4e}
      let settled = 1
    end
  end
  let settle_end_time = time[length(time) - 1]
  print settle_end_time
  print judged
  print settled
end
rusage totcputime
wrdata settle.dat {SETTLE_PROBES}
.endc
"""


def stepped_deck(corner, tuning, phase0, logic_text, feedback, cap, offset, max_step=SETTLE_MAX_STEP, options="",
                 lock_cycles=LOCK_CAP_CYCLES, step=STEP):
    vdd = corner.vdd
    reference = f"""vreference reference 0 pulse(0 {vdd} {REFERENCE_START:.6e} {REFERENCE_SHAPE})
rrefsource reference refsource 1
vstepped stepped 0 pulse(0 {vdd} {REFERENCE_START - step:.6e} {REFERENCE_SHAPE})
rrefstep stepped refsource 1e9"""
    circuit = settle_circuit(corner, tuning, reference, logic_text, feedback, options)
    return circuit + stepped_control(feedback.models, vdd, max_step, cap, offset, lock_cycles, step)


def reference_pins(count):
    """Reference edges at the pin before the step, from SETTLE_START."""
    return SETTLE_START + PERIOD * np.arange(count)


def settle_timing(log, lock_cycles=LOCK_CAP_CYCLES, step=STEP):
    """Lock time, the phase errors before the step, step edge, end time and verdict that the settling run printed.

    Returns a dict, or raises when the logic did not declare lock within its cap, when the phase error still moved
    STEP_WAIT_CYCLES cycles after lock, or when the step is not at the first edge after lock at which the printed
    errors pass the drift test.
    """
    if not re.search(r"(?m)^lock_time = ", log):
        raise spice.SimulationError(f"the logic did not declare lock within {lock_cycles} reference cycles")
    values = printed(log, ["reference_shift", "track_cycle", "lock_time", "lead_from", "step_drift"])
    shift = values["reference_shift"]
    if abs(shift) > SHIFT_LIMIT:
        raise spice.SimulationError(f"the feedback lagged the reference by {shift * 1e12:+.1f} ps against the offset "
                                    f"while held, beyond the {SHIFT_LIMIT * 1e12:.0f} ps that the reference may move")
    if not re.search(r"(?m)^step_cycle = ", log):
        raise spice.SimulationError(f"the phase error still moved {values['step_drift'] * 1e12:+.3f} ps a cycle "
                                    f"{STEP_WAIT_CYCLES} cycles after lock, against {STEP_DRIFT * 1e12:.1f} ps")
    values |= printed(log, ["step_cycle", "settle_end_time", "judged", "settled"])
    for name in ("track_cycle", "lead_from", "step_cycle", "judged", "settled"):
        if values[name] != round(values[name]):
            raise spice.SimulationError(f"the run printed {name} = {values[name]}, a whole number expected")
    cycle, lead_from = int(values["step_cycle"]), int(values["lead_from"])

    lead = lead_errors(log, cycle - lead_from)
    first = first_step(values["lock_time"], shift, step)
    if step_edge(lead, lead_from, first) != cycle:
        raise spice.SimulationError(f"the step at cycle {cycle} is not the first reference edge after lock at which "
                                    f"the last {DRIFT_CYCLES} phase errors move by less than "
                                    f"{STEP_DRIFT * 1e12:.1f} ps a cycle")
    drift = lead_drift(lead)
    if abs(drift - values["step_drift"]) > 1e-6 * STEP_DRIFT:
        raise spice.SimulationError(f"the run printed a drift of {values['step_drift'] * 1e12:.6f} ps a cycle at the "
                                    f"step, where its phase errors give {drift * 1e12:.6f} ps")

    step_time = reference_pins(cycle + 1)[cycle] + shift - step
    if values["settle_end_time"] <= step_time:
        raise spice.SimulationError("the settling run ended before its step")
    return {"reference_shift": shift, "lock_time": values["lock_time"], "step_cycle": cycle, "step_time": step_time,
            "end_time": values["settle_end_time"], "cycles_after_step": int(values["judged"]),
            "settled": bool(values["settled"]), "track_cycle": int(values["track_cycle"]), "first_step": first,
            "lead_from": lead_from, "lead_errors": lead, "step_drift": drift}


def first_step(lock_time, shift, step=STEP):
    """The first reference edge whose source swap comes after lock_time."""
    swap = SETTLE_START - step - EDGE / 2 - SOURCE_DELAY - SWAP_LEAD + shift
    return math.ceil((lock_time - swap) / PERIOD)


def lead_drift(errors):
    """Slope of the least-squares line through the last DRIFT_CYCLES phase errors, in seconds a reference cycle."""
    error = edges.series("phase error", errors, DRIFT_CYCLES)[-DRIFT_CYCLES:]
    ramp = np.arange(DRIFT_CYCLES) - (DRIFT_CYCLES - 1) / 2
    return float(ramp @ error / (ramp @ ramp))


def step_edge(errors, lead_from, first):
    """The first reference edge from cycle first on at which the errors of the DRIFT_CYCLES cycles before it pass
    the drift test, or None. errors holds one phase error a cycle from cycle lead_from on."""
    errors = edges.series("phase error", errors)
    for cycle in range(max(first, lead_from + DRIFT_CYCLES), lead_from + errors.size + 1):
        if abs(lead_drift(errors[:cycle - lead_from])) < STEP_DRIFT:
            return cycle
    return None


def lead_excursion(errors, offset):
    """The phase error's largest distance from offset, with its sign."""
    distance = edges.series("phase error", errors) - edges.finite("static offset", offset)
    return float(distance[np.argmax(np.abs(distance))])


def printed_errors(lines, what):
    try:
        values = np.array([float(line) for line in lines])
    except ValueError:
        raise spice.SimulationError(f"the run printed a {what} that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"the run printed a {what} that is not finite")
    return values


def lead_errors(log, count):
    """The phase errors that the control section printed from the release up to the step, one a cycle."""
    lines = re.findall(r"(?m)^lead_error = (.*)$", log)
    if len(lines) != count:
        raise spice.SimulationError(f"the run printed {len(lines)} phase errors before the step, {count} expected")
    return printed_errors(lines, "phase error before the step")


def section_errors(log, judged):
    """The phase errors of the last 3 x LOCK_CYCLES reference cycles that the control section judged, as it printed
    them, the last cycle last. Every chunk prints all of its cycles, so the count must match the chunks run."""
    window = 3 * LOCK_CYCLES
    chunks, left = divmod(judged - (window - SETTLE_CHUNK), SETTLE_CHUNK)
    if chunks < 1 or left:
        raise spice.SimulationError(f"the run judged {judged} cycles, not a whole number of chunks")
    lines = re.findall(r"(?m)^phase_error = (.*)$", log)
    if len(lines) != chunks * window:
        raise spice.SimulationError(f"the run printed {len(lines)} phase errors, {chunks * window} expected")
    return printed_errors(lines[-window:], "phase error")


def first_feedback_errors(ref, fb, period):
    """The first feedback edge after half a period before each reference edge, less that edge, as the control
    section measures it."""
    ref = edges.increasing("reference edges", ref)
    fb = edges.increasing("feedback edges", fb)
    index = np.searchsorted(fb, ref - period / 2, side="right")
    if index[-1] >= fb.size:
        raise ValueError("the last reference edge has no feedback edge after it")
    return fb[index] - ref


def recheck(log, timing, data, vdd, step=STEP):
    """The settled criterion judged again on the phase errors that the control section printed, after checking
    them and the errors before the step against the recorded waveforms: the first feedback edge after half a period
    before each reference edge.

    Returns the lock state of the last LOCK_CYCLES, the two drifts, the largest difference between printed and
    recorded errors and the edges of the record, or raises when that difference exceeds what meas rounds off.
    """
    level = vdd / 2
    time = data["time"]
    ref = edges.crossings(time, data["v(ref)"], level)
    ref = ref[ref < time[-1] - PERIOD / 2]
    fb = edges.crossings(time, data["v(fb)"], level)
    judged = timing["cycles_after_step"]
    errors = section_errors(log, judged)
    if ref.size < errors.size:
        raise spice.SimulationError(f"the record holds {ref.size} reference edges, {errors.size} judged")
    last = SETTLE_START - step + (timing["step_cycle"] + judged) * PERIOD
    if abs(ref[-1] - last) > PERIOD / 4:
        raise spice.SimulationError(f"the record's last reference edge at {ref[-1] * 1e6:.6f} us is not the last "
                                    f"judged one at {last * 1e6:.6f} us")
    difference = np.abs(first_feedback_errors(ref[-errors.size:], fb, PERIOD) - errors)
    if np.any(difference > SETTLE_AGREEMENT + MEAS_DIGITS * np.abs(errors)):
        raise spice.SimulationError(f"the printed phase errors and the recorded waveforms differ by up to "
                                    f"{difference.max() * 1e15:.3g} fs")

    # the errors before the step
    lead = timing["lead_errors"]
    expected = SETTLE_START + timing["reference_shift"] + PERIOD * (timing["lead_from"] + np.arange(lead.size))
    nearest = ref[np.abs(ref[None, :] - expected[:, None]).argmin(axis=1)]
    if np.any(np.abs(nearest - expected) > PERIOD / 4):
        raise spice.SimulationError("the record lacks a reference edge of the cycles before the step")
    before = np.abs(first_feedback_errors(nearest, fb, PERIOD) - lead)
    if np.any(before > SETTLE_AGREEMENT + MEAS_DIGITS * np.abs(lead)):
        raise spice.SimulationError(f"the printed phase errors before the step and the recorded waveforms differ by "
                                    f"up to {before.max() * 1e15:.3g} fs")
    disagreement = float(max(difference.max(), before.max()))

    window = errors[-LOCK_CYCLES:]
    counts = edges.lock_state(ref, fb, PERIOD, LOCK_CYCLES, LOCK_SPREAD).bad_cycles
    spread = float(window.max() - window.min())
    state = edges.LockState(locked=counts == 0 and spread < LOCK_SPREAD, spread=spread, offset=float(window.mean()),
                            bad_cycles=counts)
    judged_errors = edges.PhaseErrors(ref=ref[-errors.size:], error=errors, count=np.ones(errors.size))
    return state, settle_drift(judged_errors), disagreement, ref, fb


def settle_drift(errors):
    """Mean phase error of each of the last two windows of LOCK_CYCLES reference cycles less that of the window
    before it, the last first."""
    error = edges.series("phase error", errors.error, 3 * LOCK_CYCLES)
    means = [error[len(error) - (index + 1) * LOCK_CYCLES:len(error) - index * LOCK_CYCLES].mean() for index in range(3)]
    return float(means[0] - means[1]), float(means[1] - means[2])


def settle_cap(equations, step=STEP):
    """Cycles after the step that the settling run may take, and the cycles after which the loop equations'
    response to the step stays within half the drift bound.

    Within half the bound no two window means can differ by more than the bound. The run gets SETTLE_MARGIN
    times that, for what the equations leave out, and the criterion's three windows.
    """
    within = settling_cycles(equations, step, SETTLE_DRIFT / 2, PERIOD)
    return math.ceil(SETTLE_MARGIN * within) + 3 * LOCK_CYCLES, within


def fitted_cap(fit, tuning, step=STEP):
    """settle_cap of the corner's fitted loop at the settling run's band, preset vtune and N."""
    if not isinstance(fit, fitting.Fit):
        raise ValueError(f"the settling run's cap needs the corner's model fit, not {type(fit).__name__}")
    return settle_cap(fit.loop(tuning.band, tuning.vtune, DIVIDE), step)


def pre_step(timing, offset, in_lock=True):
    """Figures of the cycles between the release and the step, and the fault when the phase error strayed more
    than STEP_EXCURSION from offset there. The drift test alone also passes where a large swing turns.
    """
    figures = {"settle_track_to_step_cycles": timing["step_cycle"] - timing["track_cycle"] - 1,
               "settle_step_wait_cycles": timing["step_cycle"] - timing["first_step"],
               "settle_pre_step_drift_ps": timing["step_drift"] * 1e12}
    if not in_lock:
        return figures, []
    excursion = lead_excursion(timing["lead_errors"], offset)
    figures["settle_pre_step_excursion_ps"] = excursion * 1e12
    if abs(excursion) <= STEP_EXCURSION:
        return figures, []
    return figures, [f"settling run: the phase error moved {excursion * 1e12:+.1f} ps from the offset between the "
                     f"release and the step, beyond {STEP_EXCURSION * 1e12:.0f} ps"]


def settle(corner, folder, tuning, offset, cap, max_step=SETTLE_MAX_STEP, options="", name="settle",
           form=behavioural_feedback, lock_cycles=LOCK_CAP_CYCLES, step=STEP, in_lock=True):
    """The settling run through the reference step. Returns figures, the phase errors, the run's timing and faults.

    form gives the part from vctrl to fb and fbclk; by default the oscillator and dividers are behavioural. The
    run stops cap cycles after the step if it has not settled by then. in_lock says that the form's feedback starts
    at the placed phase: the reference is then moved onto the offset at the release and the lock wait shortened.
    A form whose dividers start at no set phase acquires, with the reference where it is and the product's lock wait.
    The phase error's excursion from the offset between the release and the step is judged only in lock, because
    an acquiring run may slip cycles before it.
    """
    # feedback pin edges placed at the reference pins plus the offset, less the two output stages
    phase0 = -((SETTLE_START + offset - 2 * STAGE_DELAY) * FREF) % 1.0
    feedback = form(corner, tuning, phase0, folder)
    overrides = LOGIC_OVERRIDES if in_lock else {name: value for name, value in LOGIC_OVERRIDES.items()
                                                 if name != "LOCK_CYCLES"}
    logic_text = logic_lines(folder, tuning.band, reference_pins(CTRL_WRITE_CYCLE + 2), corner.vdd, overrides)
    deck = stepped_deck(corner, tuning, phase0, logic_text, feedback, cap, offset if in_lock else None, max_step,
                        options, lock_cycles, step)
    log, cpu = spice.run(deck, folder, name)
    timing = settle_timing(log, lock_cycles, step)
    step_time = timing["step_time"]

    data = spice.read_wrdata(folder / "settle.dat", ["time", "v(ref)", "v(fb)", "v(vctrl)", "v(wide)", "v(lock)"])
    state, drift, disagreement, ref, fb = recheck(log, timing, data, corner.vdd, step)
    time = data["time"]
    level = corner.vdd / 2
    errors = edges.phase_errors(ref, fb, PERIOD)

    quiet_from = ref[-QUIET_CYCLES - 1]
    wide_high = bool(np.any(data["v(wide)"][time >= quiet_from] > level))
    held = time >= step_time
    lock_kept = bool(np.all(data["v(lock)"][held] > level))
    lock_rise = edges.crossings(time, data["v(lock)"], level)

    write_traces(folder, errors, time, data["v(vctrl)"])
    settled = state.offset - offset
    before_step, faults = pre_step(timing, offset, in_lock)
    figures = {
        "settle_locked": int(state.locked and not wide_high and abs(settled) <= OFFSET_BAND and lock_kept),
        "settle_spread_ps": state.spread * 1e12,
        "settle_bad_cycles": state.bad_cycles,
        "settle_mean_error_ps": state.offset * 1e12,
        "settle_error_ps": settled * 1e12,
        "settle_wide_quiet": int(not wide_high),
        "settle_lock_kept": int(lock_kept),
        "settle_drift_ps": drift[0] * 1e12,
        "settle_drift_before_ps": drift[1] * 1e12,
        "settle_record_difference_fs": disagreement * 1e15,
        "settle_lock_declared_us": (lock_rise[0] * 1e6) if lock_rise.size else -1.0,
        "settle_reference_shift_ps": timing["reference_shift"] * 1e12,
        "settle_lock_time_us": timing["lock_time"] * 1e6,
        "settle_step_time_us": step_time * 1e6,
        "settle_end_time_us": timing["end_time"] * 1e6,
        "settle_cycles_after_step": timing["cycles_after_step"],
        "settle_cap_cycles": cap,
        "settle_cpu_s": cpu,
    } | before_step
    if not timing["settled"]:
        faults.append(f"settling run: the settled criterion did not hold within {cap} cycles after the step")
    elif not (state.locked and not wide_high and max(abs(drift[0]), abs(drift[1])) < SETTLE_DRIFT):
        faults.append("settling run: the run ended on its settled criterion, which the recorded waveforms do not meet")
    return figures, errors, timing, faults


# model through the same step

def model_step(fit, folder, lead, settle_time, step=STEP):
    """The model through the same step, taken lead seconds after its first reference edge as in the settling run.
    Returns reference edge times, phase errors and the CPU seconds."""
    from jelra import model

    details = {}
    times, error = model.phase_step(fit, folder, DIVIDE, step=step, settle=settle_time, lead=lead, details=details)
    return times, error, details["cpu"]


RUNS = {
    "settle": "settling run: bias, detector, pump and filter on transistors, oscillator and dividers behavioural; "
              "the step comes at the first reference edge after the logic declares lock at which the phase error's "
              f"least-squares slope over the last {DRIFT_CYCLES} cycles is below {STEP_DRIFT * 1e12:.1f} ps a cycle, "
              f"the phase error must stay within {STEP_EXCURSION * 1e12:.0f} ps of the offset from the release to the "
              "step, and the run ends when the settled criterion holds or at the cap that the fitted loop gives",
    "ten": f"ten reference cycles of the whole loop on transistors, N = {TEN_DIVIDE}, reference at +-50 ps, each run "
           "with its own lead-in, the pump held until the divider's second feedback edge, the two decks equal up to "
           "the switch; power_mw comes from these two runs",
    "model": "behavioural model through the same step, its filter fitted on this run's netlist",
    "characterisation": "lock tunings of the lock bands and their neighbours, the pump's static offset near "
                        "balance and the model fit, from this bench's own runs at the corner",
}


def write_summary(path, corner, named, failures):
    with open(path, "w") as stream:
        stream.write(f"corner {corner.name}\n")
        stream.writelines(f"run {run}: {text}\n" for run, text in RUNS.items())
        stream.writelines(f"{name} {value:.6g} ({run})\n" for name, value, run in named)
        stream.writelines(f"failed {failure}\n" for failure in failures)


def corner_fit(corner, folder, divides=(DIVIDE, TEN_DIVIDE)):
    """Lock tunings of each N and the model fit, from the bench's own runs at the corner; the vtune capacitance
    comes from the lock band of the first N."""
    table, details, _, tuning_cpu = oscillator.lock_table(corner, folder / "vco", divides)
    tuning = {divide: oscillator.lock_tuning(table, details, divide, tuning_cpu) for divide in divides}
    fit = fitting.fit(corner, folder / "fit", table, details | {"cpu_seconds": tuning_cpu}, tuning[divides[0]].band)
    return tuning, fit


def main():
    corner = spice.Corner()
    folder = corner.folder
    figures, named, failures = {}, [], []

    # the summary is rewritten after every run, so a stopped bench still shows what it measured
    def record(run, values):
        figures.update(values)
        named.extend((name, value, run) for name, value in values.items())
        write_summary(folder / "summary.txt", corner, named, failures)

    tuning, fit = corner_fit(corner, folder)
    offset = fit.offset
    record("characterisation", {"band_n30": tuning[30].band, "vtune_n30_v": tuning[30].vtune,
                                "band_n31": tuning[31].band, "vtune_n31_v": tuning[31].vtune,
                                "kvco_n30_mhz_v": tuning[30].k1 / 1e6, "ctune_pf": tuning[30].ctune * 1e12,
                                "static_offset_ps": offset * 1e12,
                                "fit_cpu_s": sum(fit.cpu.values())})
    cap, within = fitted_cap(fit, tuning[DIVIDE])
    record("characterisation", {"settle_cap_cycles": cap, "equations_settled_cycles": within})

    # each job counts its own children's cpu time; the model starts once the settling run has placed its step
    cpu = sum(fit.cpu.values())
    with ProcessPoolExecutor(max_workers=spice.WORKERS) as pool:
        settling = pool.submit(settle, corner, folder / "settle", tuning[30], offset, cap)
        band, vtune = tuning[TEN_DIVIDE].band, tuning[TEN_DIVIDE].vtune
        runs = {shift: pool.submit(ten_run, corner, folder / "ten", band, vtune, offset, shift)
                for shift in (TEN_DELTA, -TEN_DELTA)}

        stepped = None
        try:
            settled, errors, timing, faults = settling.result()
            record("settle", settled)
            failures.extend(faults)
            cpu += settled["settle_cpu_s"]
            lead_time = timing["step_cycle"] * PERIOD
            stepped = pool.submit(model_step, fit, folder / "model", lead_time,
                                  timing["end_time"] - timing["step_time"] + PERIOD)
        except (spice.SimulationError, ValueError) as fault:
            failures.append(f"settling run: {fault}")

        try:
            plus, minus = runs[TEN_DELTA].result(), runs[-TEN_DELTA].result()
            cpu += plus["cpu"] + minus["cpu"]
            record("ten", ten_cycles(plus, minus))
        except (spice.SimulationError, ValueError) as fault:
            failures.append(f"ten-cycle runs: {fault}")

        if stepped is not None:
            try:
                times, error, model_cpu = stepped.result()
                cpu += model_cpu
                record("model", {"agreement_pct": edges.agreement_pct(errors.ref, errors.error, times, error, STEP),
                                 "model_cpu_s": model_cpu})
            except Exception as fault:  # noqa: BLE001, a fault in the model must not hide the other runs
                failures.append(f"model: {type(fault).__name__}: {fault}")

    record("all runs", {"cpu_s": cpu})
    if "ten_ok" in figures and "settle_locked" in figures:
        record("settle and ten", {"locked": int(figures["settle_locked"] and figures["ten_ok"])})
    finish(folder, corner, figures, named, failures)


def finish(folder, corner, figures, named, failures):
    write_summary(folder / "summary.txt", corner, named, failures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failures:
        raise spice.SimulationError("; ".join(failures))


def main_step(step):
    """The settling run alone through another step, with its cap from the corner's fitted loop."""
    corner = spice.Corner()
    folder = corner.folder
    tuning, fit = corner_fit(corner, folder, (DIVIDE,))
    cap, within = fitted_cap(fit, tuning[DIVIDE], step)
    figures = {"step_ps": step * 1e12, "static_offset_ps": fit.offset * 1e12, "fit_cpu_s": sum(fit.cpu.values()),
               "settle_cap_cycles": cap, "equations_settled_cycles": within}
    failures = []
    try:
        settled, _, _, faults = settle(corner, folder / "settle", tuning[DIVIDE], fit.offset, cap, step=step)
        figures |= settled
        failures += faults
    except (spice.SimulationError, ValueError) as fault:
        failures.append(f"settling run: {fault}")
    named = [(name, value, "settle") for name, value in figures.items()]
    finish(folder, corner, figures, named, failures)


def main_divider_state():
    """The two ten-cycle runs started from DIVIDER_STATE instead of the operating point's divider state."""
    corner = spice.Corner()
    folder = corner.folder
    tuning, fit = corner_fit(corner, folder, (TEN_DIVIDE,))
    band, vtune = tuning[TEN_DIVIDE].band, tuning[TEN_DIVIDE].vtune
    figures = {"band_n31": band, "vtune_n31_v": vtune, "static_offset_ps": fit.offset * 1e12,
               "fit_cpu_s": sum(fit.cpu.values())}
    failures = []
    state = divider_state_lines(DIVIDER_STATE)
    with ProcessPoolExecutor(max_workers=2) as pool:
        runs = {shift: pool.submit(ten_run, corner, folder / "ten", band, vtune, fit.offset, shift, state)
                for shift in (TEN_DELTA, -TEN_DELTA)}
        try:
            figures |= ten_cycles(runs[TEN_DELTA].result(), runs[-TEN_DELTA].result())
        except (spice.SimulationError, ValueError) as fault:
            failures.append(f"ten-cycle runs: {fault}")
    named = [(name, value, "ten") for name, value in figures.items()]
    finish(folder, corner, figures, named, failures)


def options(arguments):
    """The run that the command line asks for: the bench, --step SECONDS or --divider-state."""
    if not arguments:
        return main, ()
    if arguments[0] == "--step" and len(arguments) == 2:
        try:
            step = float(arguments[1])
        except ValueError:
            raise ValueError(f"--step needs a time in seconds, not {arguments[1]!r}") from None
        if not 0 < step < PERIOD / 2 - SWAP_LEAD - EDGE:
            raise ValueError(f"--step {arguments[1]} lies outside the reference's low phase")
        return main_step, (step,)
    if arguments == ["--divider-state"]:
        return main_divider_state, ()
    raise ValueError(f"unknown options {' '.join(arguments)}; use --step SECONDS or --divider-state")


if __name__ == "__main__":
    try:
        function, values = options(sys.argv[1:])
        function(*values)
    except (spice.SimulationError, ValueError) as fault:
        print(f"loop bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
