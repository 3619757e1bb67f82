"""Pump bench: detector timing, pump currents and trim, static phase offset and hold leakage."""

import sys

import numpy as np

from jelra import spice
from jelra.measure.edges import crossings

PERIOD = 1 / 160e6
START = 1e-9
EDGE = 50e-12
VMID, VLOW, VHIGH = 0.9, 0.35, 1.45
OFFSET_DELAYS = (-60e-12, 0.0, 60e-12, 120e-12)
HOLD_DELAY = 1e-9
MEASURED = 2
STOP = START + (MEASURED + 0.5) * PERIOD + 0.6e-9
MAX_STEP = 5e-12
TRIM_STEP = 0.025
NOMINAL_CODE = 4


def edges(time, signal, level):
    """Interpolated rising and falling crossings of level."""
    return crossings(time, signal, level), crossings(time, signal, level, rising=False)


def pulse(time, signal, level, after):
    """Rise and fall times of the first high pulse that starts after a given time."""
    rising, falling = edges(time, signal, level)
    rising = rising[rising > after]
    if rising.size == 0:
        raise ValueError(f"no pulse starts after {after:.3e} s")
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise ValueError(f"the pulse at {rising[0]:.3e} s never ends")
    return rising[0], falling[0]


def overlap(time, up, down, level, after):
    """Width of the interval in which the first UP and DN pulses after a given time are both high."""
    up_rise, up_fall = pulse(time, up, level, after)
    down_rise, down_fall = pulse(time, down, level, after)
    width = min(up_fall, down_fall) - max(up_rise, down_rise)
    if width <= 0:
        raise ValueError("the UP and DN pulses do not overlap")
    return width


def inverter_delay(time, driver, gate, level, after):
    """Mean of the two propagation delays of an inverting stage, from its input pulse to its output."""
    rise, fall = pulse(time, driver, level, after)
    gate_fall, gate_rise = edges(time, gate, level)[::-1]
    gate_fall = gate_fall[gate_fall > rise]
    gate_rise = gate_rise[gate_rise > fall]
    if gate_fall.size == 0 or gate_rise.size == 0:
        raise ValueError("the stage output does not answer its input pulse")
    delays = np.array([gate_fall[0] - rise, gate_rise[0] - fall])
    if np.any(delays > fall - rise):
        raise ValueError("the stage output does not follow its input pulse")
    return float(delays.mean())


def charge(time, current, start, stop):
    """Charge delivered between two times."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 3:
        raise ValueError("time and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("time or current holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:.3e} to {stop:.3e} s is not inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def zero_crossing(delays, charges):
    """Delay at which the net charge per cycle crosses zero, interpolated between the bracketing runs."""
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.ndim != 1 or delays.shape != charges.shape or delays.size < 2:
        raise ValueError("delays and charges must be one-dimensional, of equal length, two or more")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))):
        raise ValueError("a delay or a charge is not finite")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("delays must increase")
    change = np.nonzero(np.sign(charges[:-1]) != np.sign(charges[1:]))[0]
    if change.size != 1:
        raise ValueError(f"the charge changes sign {change.size} times over the delays run")
    k = change[0]
    if charges[k + 1] < charges[k]:
        raise ValueError("the charge falls as the feedback lags more")
    return float(delays[k] - charges[k] * (delays[k + 1] - delays[k]) / (charges[k + 1] - charges[k]))


def spread_pct(voltage, current, low=VLOW, high=VHIGH, nominal=VMID):
    """Change of a current over a voltage window, in percent of its value at the nominal voltage."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 3:
        raise ValueError("voltage and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("voltage or current holds a value that is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("voltage must increase")
    if voltage[0] > low or voltage[-1] < high:
        raise ValueError(f"the sweep does not cover {low} to {high} V")
    inside = (voltage >= low) & (voltage <= high)
    grid = np.concatenate(([low], voltage[inside], [high]))
    values = np.interp(grid, voltage, current)
    reference = abs(np.interp(nominal, voltage, current))
    if reference == 0:
        raise ValueError("the current is zero at the nominal voltage")
    return float(100 * (values.max() - values.min()) / reference)


def ratio_target(t_inv, t_pfd):
    if t_inv <= 0 or t_pfd <= 0:
        raise ValueError("t_inv and t_pfd must be positive")
    return 1 + 2 * t_inv / t_pfd


def ratio_error_steps(ratio, target, step=TRIM_STEP):
    """Distance of the measured ratio from its target, in trim steps of the measured down current."""
    if ratio <= 0 or target <= 0:
        raise ValueError("ratios must be positive")
    return (ratio - target) / (step * ratio)


def bias_lines(corner):
    """Pump reference from jelra_bias; the other bias outputs sink from vdd."""
    return f"vdd vdd 0 {corner.vdd}\nxbias vdd 0 vdd ib ibvco ibbuf ibcml vmid jelra_bias\n" \
           "vvco ibvco vdd 0\nvbuf ibbuf vdd 0\nvcml ibcml vdd 0\n"


def static_deck(corner):
    lines = [corner.preamble(), bias_lines(corner),
             "vup up 0 0\nvdn dn 0 0\nvhold hold 0 0\n",
             "vtrim0 trim0 0 0\nvtrim1 trim1 0 0\nvtrim2 trim2 0 0\n",
             f"vout out 0 {VMID}\n",
             "xcp vdd 0 ib up dn hold vmid trim0 trim1 trim2 out jelra_cp\n",
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"]
    high = corner.vdd

    def code_lines(code):
        return [f"alter vtrim{bit} dc={high if code >> bit & 1 else 0}" for bit in range(3)]

    control = [f"alter vup dc={high}", "op", "let iup = i(vout)", "print iup"]
    control += ["alter vup dc=0", f"alter vdn dc={high}"]
    for code in range(8):
        control += code_lines(code) + ["op", f"let idn_code{code} = -i(vout)", f"print idn_code{code}"]
    control += code_lines(NOMINAL_CODE)
    control += [f"dc vout {VLOW - 0.05} {VHIGH + 0.05} 0.01", "let idn = -i(vout)", "wrdata sweep_dn.dat idn",
                "alter vdn dc=0", f"alter vup dc={high}",
                f"dc vout {VLOW - 0.05} {VHIGH + 0.05} 0.01", "let iup = i(vout)", "wrdata sweep_up.dat iup"]
    lines.append("\n".join(control) + "\n.endc\n")
    return "".join(lines)


def source_line(name, node, delay, vdd):
    return (f"v{name} {name}raw 0 pulse(0 {vdd} {START + delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})\nr{name} {name}raw {node} 50\nc{name} {node} 0 100f\n")


def pulse_vector(delay, vdd):
    return f"[ 0 {vdd} {START + delay:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e} ]"


def switching_deck(corner, delays, hold_run):
    """One transient a feedback delay, the pump output held at mid-tune by a source."""
    vdd = corner.vdd

    # the hold gate goes to a source at the output voltage, not to the bias vmid, so that the hold run
    # measures the pump's own leakage rather than the vmid error
    lines = [corner.preamble(), bias_lines(corner), ".options method=trap\n",
             source_line("ref", "ref", 0.0, vdd), source_line("fb", "fb", delays[0], vdd),
             "vhold hold 0 0\n",
             f"vout out 0 {VMID}\nvheld held 0 {VMID}\nvcore core 0 {vdd}\n",
             "xpfd core 0 ref fb refo up dn wide jelra_pfd\n",
             "xcp core 0 ib up dn hold held 0 0 core out jelra_cp\n",
             "xrefo refo 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n",
             "xwide wide 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n",
             f".tran 1p {STOP:.6e} 0 {MAX_STEP:.3e}\n",
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"]
    control = []
    for index, delay in enumerate(delays):
        if index:
            control.append(f"alter @vfb[pulse] = {pulse_vector(delay, vdd)}")
        control += ["run", f"wrdata run{index}.dat v(ref) v(fb) v(up) v(dn) v(xcp.upb) i(vout) i(vcore)", "destroy all"]
    if hold_run:
        control += [f"alter vhold dc={vdd}", f"alter @vfb[pulse] = {pulse_vector(HOLD_DELAY, vdd)}",
                    "run", "wrdata hold.dat v(ref) v(fb) v(up) v(dn) v(xcp.upb) i(vout) i(vcore)"]
    lines.append("\n".join(control) + "\n.endc\n")
    return "".join(lines)


NAMES = ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(xcp.upb)", "i(vout)", "i(vcore)"]


def cycle_charge(data, delay=0.0, column="i(vout)"):
    """Charge through a source over the measured reference cycle, the pulse in its middle."""
    start = START + (MEASURED - 0.5) * PERIOD + delay / 2
    return charge(data["time"], data[column], start, start + PERIOD)


def switching(corner, folder, hold_run=True):
    _, cpu = spice.run(switching_deck(corner, OFFSET_DELAYS, hold_run), folder, "switching")
    runs = [spice.read_wrdata(folder / f"run{index}.dat", NAMES) for index in range(len(OFFSET_DELAYS))]
    level = corner.vdd / 2
    after = START + (MEASURED - 0.25) * PERIOD
    aligned = runs[OFFSET_DELAYS.index(0.0)]
    figures = {
        "t_pfd": overlap(aligned["time"], aligned["v(up)"], aligned["v(dn)"], level, after),
        "t_inv": inverter_delay(aligned["time"], aligned["v(up)"], aligned["v(xcp.upb)"], level, after),
        "charges": [cycle_charge(run, delay) for run, delay in zip(runs, OFFSET_DELAYS)],
        "power": -corner.vdd * cycle_charge(aligned, column="i(vcore)") / PERIOD,
        "cpu": cpu,
    }
    figures["offset"] = zero_crossing(OFFSET_DELAYS, figures["charges"])
    if hold_run:
        held = spice.read_wrdata(folder / "hold.dat", NAMES)
        figures["hold_leak"] = cycle_charge(held, HOLD_DELAY) / PERIOD
    return figures


def static_offset(corner, folder):
    """Feedback lag in seconds at which the pump's net charge per cycle is zero, positive when fb lags."""
    return switching(corner, folder, hold_run=False)["offset"]


def main():
    corner = spice.Corner()
    folder = corner.folder
    try:
        text, static_cpu = spice.run(static_deck(corner), folder / "static", "static")
        currents = spice.measures(text, ["iup"] + [f"idn_code{code}" for code in range(8)])
        down = spice.read_wrdata(folder / "static" / "sweep_dn.dat", ["v-sweep", "idn"])
        up = spice.read_wrdata(folder / "static" / "sweep_up.dat", ["v-sweep", "iup"])
        timing = switching(corner, folder / "switching")
    except (spice.SimulationError, ValueError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

    iup = currents["iup"]
    idn = currents[f"idn_code{NOMINAL_CODE}"]
    ratio = idn / iup
    target = ratio_target(timing["t_inv"], timing["t_pfd"])
    print(f"t_pfd_ps = {timing['t_pfd'] * 1e12:.2f}")
    print(f"t_inv_ps = {timing['t_inv'] * 1e12:.2f}")
    print(f"iup_ua = {iup * 1e6:.3f}")
    print(f"idn_ua = {idn * 1e6:.3f}")
    print(f"ratio = {ratio:.4f}")
    for code in range(8):
        print(f"ratio_code{code} = {currents[f'idn_code{code}'] / iup:.4f}")
    print(f"ratio_target = {target:.4f}")
    print(f"ratio_error_steps = {ratio_error_steps(ratio, target):.3f}")
    print(f"static_offset_ps = {timing['offset'] * 1e12:.2f}")
    print(f"hold_leak_na = {timing['hold_leak'] * 1e9:.4f}")
    print(f"pfd_cp_power_uw = {timing['power'] * 1e6:.1f}")
    print(f"iup_spread_pct = {spread_pct(up['v-sweep'], up['iup']):.3f}")
    print(f"idn_spread_pct = {spread_pct(down['v-sweep'], down['idn']):.3f}")
    print(f"cpu_s = {static_cpu + timing['cpu']:.1f}")


if __name__ == "__main__":
    main()
