"""Loop bench in the two-run form: a settling run with the oscillator and dividers behavioural, then ten
reference cycles of the whole loop on transistors at N = 30 and 31."""

import csv
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from jelra import spice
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

# whole transistor loop (make lock)
SETTLE = 1.2e-6
MAX_STEP = 4e-12
PRERUN = 150e-9
STEP_CYCLE = 6
CONTROLS = {"p3": 1, "p2": 1, "p1": 1, "p0": 0, "trim2": 1, "trim1": 0, "trim0": 0, "hold": 0, "en": 1}

# settling run
SETTLE_START = 2e-9
SETTLE_STEP_CYCLE = 120
SETTLE_AFTER_STEP = 1.2e-6
SETTLE_MAX_STEP = 20e-12
FEEDBACK_PULSE = 350e-12
FEEDBACK_EDGE = 30e-12
CLOCK_LAG = 0.3
STAGE_DELAY = 35e-12
LOGIC_OVERRIDES = {"BIAS_CYCLES": 8, "START_CYCLES": 8}
BAND_WRITE_CYCLE, CTRL_WRITE_CYCLE = 6, 7
RESET_CYCLES = 2

# ten-cycle runs
TEN_CYCLES = 10
TEN_LEAD = 30e-9
TEN_DELTA = 50e-12
TEN_MAX_STEP = 4e-12
TEN_OPTIONS = "klu"
DIVIDER_CODES = {30: (1, 1, 1, 0), 31: (1, 1, 1, 1)}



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


# whole loop on transistors

def whole_deck(corner, band, vtune, reference, stop, save_all):
    """reference is a PWL list, or None to feed the detector its own feedback edges."""
    bits = {f"b{index}": (band >> index) & 1 for index in range(4)} | CONTROLS
    sources = "\n".join(f"v{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in bits.items())
    probes = "v(ref) v(fb) v(vctrl) v(refo) v(wide) i(vsupply)" if save_all else "v(ref) v(fb) v(vctrl)"
    # the free run feeds the detector a voltage copy of its own feedback, which draws no current from fb,
    # so fb carries the same load in the free and the closed run
    source = f"vrefsource refsource 0 pwl({reference})" if reference else "efbcopy fbcopy 0 fb 0 1\nrrefsource fbcopy refsource 1"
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
    spice.run(whole_deck(corner, band, vtune, None, PRERUN, False), folder, name)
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


def write_traces(folder, errors, time, vctrl):
    """Phase error at each reference edge and a thinned vctrl record, for the plots."""
    with open(folder / "phase_error.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["time_s", "phase_error_s", "count"])
        table.writerows(zip(errors.ref, errors.error, errors.count))
    keep = slice(None, None, max(1, len(time) // 4000))
    np.savetxt(folder / "vctrl.csv", np.column_stack([time[keep], vctrl[keep]]), delimiter=",",
               header="time_s,vctrl_v", comments="")


def closed_loop(corner, folder, band, vtune, offset, lead_in, settle=SETTLE):
    """The closed-loop run with the step, judged by the lock criterion. Returns the figures and writes the traces."""
    cycles = STEP_CYCLE + int(settle / PERIOD) + 2
    rising = reference_edges(lead_in - offset, cycles, STEP_CYCLE, STEP)
    step_time = rising[len(lead_in) + STEP_CYCLE]
    ramps = rising - (EDGE / 2 + SOURCE_DELAY)
    _, cpu = spice.run(whole_deck(corner, band, vtune, reference_pwl(ramps, corner.vdd), step_time + settle, True), folder, "loop")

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

    write_traces(folder, errors, time, data["v(vctrl)"])
    return {
        "locked": int(state.locked),
        "power_mw": power * 1e3,
        "lock_spread_ps": state.spread * 1e12,
        "lock_offset_ps": state.offset * 1e12,
        "vctrl_final_v": data["v(vctrl)"][-1],
        "step_time_us": step_time * 1e6,
        "cpu_s": cpu,
    }


# ten cycles on transistors

def ten_cycle_deck(corner, divide, band, vtune, offset, shift, options=""):
    """Whole loop from a lead-in with the detector fed its own feedback, then a periodic reference.

    The reference edges follow the next feedback edge less the offset plus shift. Every deck of one N is
    identical up to that switch, so the runs at +shift and -shift start from one state.
    """
    bits = {f"b{index}": (band >> index) & 1 for index in range(4)}
    bits |= dict(zip(("p3", "p2", "p1", "p0"), DIVIDER_CODES[divide]))
    bits |= {"trim2": 1, "trim1": 0, "trim0": 0, "hold": 0, "en": 1}
    sources = "\n".join(f"v{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in bits.items())
    probes = "v(ref) v(fb) v(xpll.ck) v(vctrl) v(xpll.xlpf.nz) i(vsupply)"
    lead = TEN_LEAD
    stop = lead + (TEN_CYCLES + 3) * PERIOD
    placement = PERIOD - offset + shift - EDGE / 2 - SOURCE_DELAY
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

xpll vdd 0 ref en hold b0 b1 b2 b3 p0 p1 p2 p3 trim0 trim1 trim2 clkp clkn refo wide vctrl fb fbclk jelra_pll
cfbclk fbclk 0 5f
xload clkp clkn 0 converter_clock_load
xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ic v(vctrl)={vtune:.4f} v(xpll.xlpf.nz)={vtune:.4f} v(xpll.tankp)={{vdd/2+0.1}} v(xpll.tankn)={{vdd/2-0.1}}
.options method=trap {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
stop when time > {lead:.4e}
tran 1p {stop:.4e} 0 {TEN_MAX_STEP:.1e}
meas tran lastedge when v(fb)={corner.vdd / 2} rise=last
let switchtime = lastedge + {1.25 * PERIOD:.6e}
delete all
stop when time > $&switchtime
resume
meas tran nextedge when v(fb)={corner.vdd / 2} rise=last
let start = nextedge + {placement:.6e}
echo switch_edge $&nextedge
alter rrefsource r=1e9
alter rrefpulse r=1
alter @vrefpulse[pulse] = [ 0 {corner.vdd} $&start {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e} ]
delete all
resume
rusage totcputime
wrdata ten.dat {probes}
.endc
"""


def ten_cycle_run(corner, folder, divide, band, vtune, offset, shift, options=""):
    name = f"ten_n{divide}_{'plus' if shift > 0 else 'minus'}"
    deck = ten_cycle_deck(corner, divide, band, vtune, offset, shift, options)
    log, cpu = spice.run(deck, folder / name, name)
    switch = [line.split()[1] for line in log.splitlines() if line.startswith("switch_edge")]
    if len(switch) != 1:
        raise spice.SimulationError(f"{name}: the feedback edge at the reference switch was not found")
    data = spice.read_wrdata(folder / name / "ten.dat",
                             ["time", "v(ref)", "v(fb)", "v(xpll.ck)", "v(xpll.xlpf.nz)", "i(vsupply)"])
    level = corner.vdd / 2
    time = data["time"]
    start = float(switch[0])
    ref = edges.crossings(time, data["v(ref)"], level)
    ref = ref[ref > start + PERIOD / 2]
    fb = edges.crossings(time, data["v(fb)"], level)
    fb = fb[fb >= start - PERIOD / 4]
    clock = edges.crossings(time, data["v(xpll.ck)"], level)
    if ref.size < TEN_CYCLES:
        raise spice.SimulationError(f"{name}: {ref.size} reference edges after the switch, {TEN_CYCLES} needed")
    window = ref[TEN_CYCLES - 1]
    counts = edges.clock_counts(fb[fb <= window + PERIOD / 2], clock)
    nz = data["v(xpll.xlpf.nz)"]
    span = (time >= start) & (time <= window)
    power = corner.vdd * np.trapezoid(-data["i(vsupply)"][span], time[span]) / (time[span][-1] - time[span][0])
    return {"switch": start, "counts": counts, "charge_v": float(np.interp(window, time, nz) - np.interp(start, time, nz)),
            "power": float(power), "cpu": cpu, "first_error": float(fb[fb > ref[0] - PERIOD / 2][0] - ref[0])}


def start_ten_cycles(pool, corner, folder, tuning, offset):
    """Both N, each at +delta and -delta, as four jobs of the pool."""
    return {(divide, shift): pool.submit(ten_cycle_run, corner, folder, divide, tuning[divide].band, tuning[divide].vtune,
                                         offset, shift, TEN_OPTIONS)
            for divide in (30, 31) for shift in (TEN_DELTA, -TEN_DELTA)}


def ten_cycles(jobs):
    """Counts, correction sign and power of the four runs, each pair from one lead-in."""
    figures, runs = {}, {}
    for divide in (30, 31):
        plus = jobs[divide, TEN_DELTA].result()
        minus = jobs[divide, -TEN_DELTA].result()
        if abs(plus["switch"] - minus["switch"]) > 1e-15:
            raise spice.SimulationError(f"N = {divide}: the two lead-ins differ by "
                                        f"{(plus['switch'] - minus['switch']) * 1e12:.4f} ps")
        difference, right = edges.correction(plus["charge_v"], minus["charge_v"])
        counted = np.concatenate([plus["counts"], minus["counts"]])
        tag = f"n{divide}"
        figures[f"{tag}_counts_min"] = int(counted.min())
        figures[f"{tag}_counts_max"] = int(counted.max())
        figures[f"{tag}_count_ok"] = int(edges.divides_by(plus["counts"], divide) and edges.divides_by(minus["counts"], divide))
        figures[f"{tag}_correction_mv"] = difference * 1e3
        figures[f"{tag}_sign_ok"] = int(right)
        figures[f"{tag}_power_mw"] = max(plus["power"], minus["power"]) * 1e3
        figures[f"{tag}_plus_cpu_s"] = plus["cpu"]
        figures[f"{tag}_minus_cpu_s"] = minus["cpu"]
        figures[f"{tag}_start_error_ps"] = plus["first_error"] * 1e12
        runs[divide] = (plus, minus)
    figures["ten_ok"] = int(all(figures[f"n{divide}_count_ok"] and figures[f"n{divide}_sign_ok"] for divide in (30, 31)))
    figures["power_mw"] = max(figures["n30_power_mw"], figures["n31_power_mw"])
    return figures


# settling run

def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "jelra_phase_feedback.osdi"
    done = subprocess.run(["openvaf", str(MODEL), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise spice.SimulationError(f"openvaf failed on {MODEL.name}: {done.stderr.strip() or done.stdout.strip()}")
    return target


def logic_lines(folder, band, reference, vdd):
    """The logic through d_cosim, fed the detector's refo and wide and the behavioural fbclk, with its register
    writes: band forced with override, N = 30, start."""
    from jelra import logic

    library = logic.build(folder, LOGIC_OVERRIDES)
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


def settle_deck(corner, tuning, osdi, reference, phase0, stop, max_step, logic_text, options=""):
    vdd = corner.vdd
    pulse = FEEDBACK_PULSE / PERIOD
    slope = 2 * np.pi * np.sin(np.pi * pulse) * FREF
    model = (f"f0={tuning.f0:.6e} vfit={tuning.vfit:.5f} k1={tuning.k1:.6e} k2={tuning.k2:.6e} k3={tuning.k3:.6e} "
             f"divide={DIVIDE} fref={FREF:.6e} cin={tuning.ctune:.4e} vdd={vdd} pulse={pulse:.5f} "
             f"sharpness={2.2 / (slope * FEEDBACK_EDGE):.1f} clock_lag={CLOCK_LAG} phase0={phase0:.6f}")
    probes = "v(ref) v(fb) v(vctrl) v(wide) v(lock) v(hold) i(vsupply)"
    return f"""* jelra settling run at {corner.name}
{corner.preamble()}
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}

* bias, detector, pump and filter on transistors
xbias vdd 0 en ibcp ibvco ibbuf ibcml vmid jelra_bias
vibvco ibvco vdd 0
vibbuf ibbuf vdd 0
vibcml ibcml vdd 0
xpfd vdd 0 ref fb refo up dn wide jelra_pfd
xcp vdd 0 ibcp up dn hold vmid trim0 trim1 trim2 vctrl jelra_cp
xlpf vctrl 0 jelra_lpf
xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* oscillator and dividers, behavioural, fitted at the corner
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
cwfbclk fbclk 0 20f

* reference through its source impedance
vrefsource refsource 0 pwl({reference})
rref refsource ref 50
cref ref 0 100f

* logic
{logic_text}

.ic v(vctrl)={tuning.vtune:.4f} v(xlpf.nz)={tuning.vtune:.4f}
.options method=trap {options}
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
tran 1p {stop:.4e} 0 {max_step:.1e}
rusage totcputime
wrdata settle.dat {probes}
.endc
"""


def settle(corner, folder, tuning, offset, logic_text=None, max_step=SETTLE_MAX_STEP, options="", name="settle"):
    """The settling run through the 200 ps step. Returns figures, the phase errors and the CPU seconds."""
    osdi = compile_model(folder)
    cycles = SETTLE_STEP_CYCLE + int(SETTLE_AFTER_STEP / PERIOD) + 2
    pins = reference_edges(np.array([SETTLE_START]), cycles, SETTLE_STEP_CYCLE, STEP)
    step_time = pins[1 + SETTLE_STEP_CYCLE]
    stop = step_time + SETTLE_AFTER_STEP

    # feedback pin edges placed at the reference pins plus the offset, less the two output stages
    phase0 = -((SETTLE_START + offset - 2 * STAGE_DELAY) * FREF) % 1.0
    if logic_text is None:
        logic_text = logic_lines(folder, tuning.band, pins, corner.vdd)
    deck = settle_deck(corner, tuning, osdi, reference_pwl(pins - (EDGE / 2 + SOURCE_DELAY), corner.vdd),
                       phase0, stop, max_step, logic_text, options)
    _, cpu = spice.run(deck, folder, name)

    data = spice.read_wrdata(folder / "settle.dat", ["time", "v(ref)", "v(fb)", "v(vctrl)", "v(wide)", "v(lock)"])
    time = data["time"]
    level = corner.vdd / 2
    ref = edges.crossings(time, data["v(ref)"], level)
    ref = ref[ref < time[-1] - PERIOD / 2]
    fb = edges.crossings(time, data["v(fb)"], level)
    state = edges.lock_state(ref, fb, PERIOD, LOCK_CYCLES, LOCK_SPREAD)
    errors = edges.phase_errors(ref, fb, PERIOD)

    quiet_from = ref[-QUIET_CYCLES - 1]
    wide_high = bool(np.any(data["v(wide)"][time >= quiet_from] > level))
    held = time >= step_time
    lock_kept = bool(np.all(data["v(lock)"][held] > level))
    lock_rise = edges.crossings(time, data["v(lock)"], level)

    write_traces(folder, errors, time, data["v(vctrl)"])
    settled = state.offset - offset
    figures = {
        "settle_locked": int(state.locked and not wide_high and abs(settled) <= OFFSET_BAND and lock_kept),
        "settle_spread_ps": state.spread * 1e12,
        "settle_bad_cycles": state.bad_cycles,
        "settle_mean_error_ps": state.offset * 1e12,
        "settle_error_ps": settled * 1e12,
        "settle_wide_quiet": int(not wide_high),
        "settle_lock_kept": int(lock_kept),
        "settle_lock_declared_us": (lock_rise[0] * 1e6) if lock_rise.size else -1.0,
        "settle_step_time_us": step_time * 1e6,
        "settle_cpu_s": cpu,
    }
    return figures, errors, step_time


# model through the same step

def model_step(fit, folder):
    """The model through the same step: reference edge times and phase errors."""
    from jelra import model

    return model.phase_step(fit, folder, DIVIDE, step=STEP, settle=SETTLE_AFTER_STEP)


RUNS = {
    "settle": "settling run: bias, detector, pump and filter on transistors, oscillator and dividers behavioural",
    "ten": "ten reference cycles of the whole loop on transistors, N = 30 and 31, reference at +-50 ps",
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


def main():
    corner = spice.Corner()
    folder = corner.folder
    figures, named, failures = {}, [], []

    # the summary is rewritten after every run, so a stopped bench still shows what it measured
    def record(run, values):
        figures.update(values)
        named.extend((name, value, run) for name, value in values.items())
        write_summary(folder / "summary.txt", corner, named, failures)

    table, details, _, tuning_cpu = oscillator.lock_table(corner, folder / "vco", (30, 31))
    tuning = {divide: oscillator.lock_tuning(table, details, divide, tuning_cpu) for divide in (30, 31)}
    fit = fitting.fit(corner, folder / "fit", table, details | {"cpu_seconds": tuning_cpu}, tuning[30].band)
    offset = fit.offset
    record("characterisation", {"band_n30": tuning[30].band, "vtune_n30_v": tuning[30].vtune,
                                "band_n31": tuning[31].band, "vtune_n31_v": tuning[31].vtune,
                                "kvco_n30_mhz_v": tuning[30].k1 / 1e6, "ctune_pf": tuning[30].ctune * 1e12,
                                "static_offset_ps": offset * 1e12,
                                "fit_cpu_s": sum(fit.cpu.values())})

    # the model and the four ten-cycle runs need only the tuning and the offset, so they run beside the
    # settling run, one ngspice process each, and every process counts its own children's cpu time
    with ProcessPoolExecutor(max_workers=5) as pool:
        stepped = pool.submit(model_step, fit, folder / "model")
        ten = start_ten_cycles(pool, corner, folder / "ten", tuning, offset)
        settled, errors, _ = settle(corner, folder / "settle", tuning[30], offset)
        record("settle", settled)

        try:
            times, error = stepped.result()
            record("model", {"agreement_pct": edges.agreement_pct(errors.ref, errors.error, times, error, STEP)})
        except Exception as fault:  # noqa: BLE001, a fault in the model must not hide the ten-cycle runs
            failures.append(f"model: {type(fault).__name__}: {fault}")

        try:
            record("ten", ten_cycles(ten))
        except (spice.SimulationError, ValueError) as fault:
            failures.append(f"ten-cycle runs: {fault}")

    if "ten_ok" in figures:
        record("settle and ten", {"locked": int(figures["settle_locked"] and figures["ten_ok"])})
    write_summary(folder / "summary.txt", corner, named, failures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failures:
        raise spice.SimulationError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as fault:
        print(f"loop bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
