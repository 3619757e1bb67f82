import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from jelra import spice
from jelra.measure import edges

FREF = 160e6
PERIOD = 1 / FREF
ROOT = Path(__file__).resolve().parent.parent.parent
OSCILLATOR = ROOT / "model" / "jelra_vco.va"

# digital delays of the model, small against a carrier cycle
GATE = 5e-12
BRIDGE = 1e-12
EDGE = 20e-12
FLOP_RESET = 10e-12
WIDE_MARGIN = 200e-12
CLEAR_PULSE = 100e-12

# the feedback edge follows the carrier crossing by the bridge, one flop in each of the four cells and a buffer
FEEDBACK_DELAY = BRIDGE + 4 * (GATE + BRIDGE) + BRIDGE

# time unit of the vcd that the digital side writes
VCD_RESOLUTION = 1e-15

REGISTER_BITS = ["rst_n", "we", "addr0", "addr1"] + [f"wdata{index}" for index in range(8)]
PROBES = (["en", "hold"] + [f"band{index}" for index in range(4)] + [f"p{index}" for index in range(4)]
          + [f"trim{index}" for index in range(3)] + ["lock", "error", "busy"] + [f"rdata{index}" for index in range(8)])


@dataclass
class Reference:
    """Rising reference edges: a period of 1/frequency from start, new_frequency from change_time on, and every
    edge from step_time on moved step seconds earlier (so the feedback then lags by step more)."""
    start: float = 2e-9
    frequency: float = FREF
    step: float = 0.0
    step_time: float | None = None
    new_frequency: float | None = None
    change_time: float | None = None

    def edges(self, stop):
        times, time, frequency = [], self.start, self.frequency
        while time < stop:
            times.append(time)
            if self.change_time is not None and time >= self.change_time:
                frequency = self.new_frequency
            time += 1 / frequency
        times = np.array(times)
        if self.step_time is not None:
            times[times >= self.step_time] -= self.step
        if np.any(np.diff(times) <= 0.3 * PERIOD):
            raise ValueError("the reference step leaves edges closer than 0.3 of a period")
        return times


@dataclass
class Presets:
    """Fixed controls in place of the logic: bank code, divider program, trim, hold and enable."""
    band: int
    n: int = 30
    trim: int = 4
    hold: bool = False
    enable: bool = True

    def bits(self):
        program = self.n - 16
        if not 0 <= program <= 15 or not 0 <= self.band <= 15 or not 0 <= self.trim <= 7:
            raise ValueError(f"presets out of range: band {self.band}, N {self.n}, trim {self.trim}")
        values = {f"band{index}": (self.band >> index) & 1 for index in range(4)}
        values |= {f"p{index}": (program >> index) & 1 for index in range(4)}
        values |= {f"trim{index}": (self.trim >> index) & 1 for index in range(3)}
        return values | {"hold": int(self.hold), "en": int(self.enable)}


@dataclass
class Run:
    """One model transient. Either presets or registers (d_source lines over REGISTER_BITS, with the logic).
    With lock_hold the run ends once the logic's lock flag has stayed high that long."""
    reference: Reference
    stop: float
    fine_step: float
    coarse_step: float
    vctrl: float
    presets: Presets | None = None
    registers: str | None = None
    library: Path | None = None
    cycles: float = 0.0
    name: str = "model"
    extra: list = field(default_factory=list)
    lock_hold: float | None = None


def register_vectors(writes, stop, release=20e-9, hold_time=PERIOD):
    """d_source lines for REGISTER_BITS: reset released at release, then each (time, addr, data) write held
    for hold_time with we high. Levels change on the reference's falling half, away from refo's rising edge."""
    def line(time, rst_n, we, addr, data):
        bits = [rst_n, we, addr & 1, addr >> 1 & 1] + [data >> index & 1 for index in range(8)]
        return f"{time:.6e} " + " ".join(f"{bit}s" for bit in bits)

    lines = [line(0.0, 0, 0, 0, 0), line(release, 1, 0, 0, 0)]
    last = release
    for time, addr, data in sorted(writes):
        if time <= last or not 0 <= addr <= 3 or not 0 <= data <= 255:
            raise ValueError(f"write at {time:.3e} s to {addr} of {data} is out of order or range")
        lines += [line(time, 1, 1, addr, data), line(time + hold_time, 1, 0, addr, data)]
        last = time + hold_time
    if last >= stop:
        raise ValueError("a register write falls after the end of the run")
    return "\n".join(lines) + "\n"


def table(points, values):
    return ", ".join(f"{point:.5g}, {value:.6e}" for point, value in zip(points, values))


def pump_lines(fit):
    """Pump currents into vctrl against vctrl for UP alone, DN alone and both, flat beyond the fitted range,
    with the DN side scaled by the trim code."""
    vctrls = list(fit.vctrls)
    up, down, both = list(fit.up), list(fit.down), list(fit.both)
    grid = [-1.0] + vctrls + [fit.vdd + 1.0]
    up, down, both = ([values[0]] + values + [values[-1]] for values in (up, down, both))
    reference = fit.idn[fit.trim_code]
    scale = table(range(8), [fit.idn[code] / reference for code in range(8)])
    code = "v(t0) + 2 * v(t1) + 4 * v(t2)"
    return f"""bscale trimscale 0 v = pwl({code}, {scale})
bup upcurrent 0 v = pwl(v(vctrl), {table(grid, up)})
bdown downcurrent 0 v = v(trimscale) * pwl(v(vctrl), {table(grid, down)})
bboth bothcurrent 0 v = pwl(v(vctrl), {table(grid, both)}) - (v(trimscale) - 1) * pwl(v(vctrl), {table(grid, down)})
bpump 0 vctrl i = v(su) * (1 - v(sd)) * v(upcurrent) - v(sd) * (1 - v(su)) * v(downcurrent) + v(su) * v(sd) * v(bothcurrent)
bhold 0 vctrl i = v(holdlevel) * (v(enlevel) * {fit.vmid:.5f} - v(vctrl)) / {fit.vmid_ohm:.5g}
cpump vctrl 0 {max(fit.cpump, 0.0):.4e}
"""


def divider_lines():
    """Four 2/3 cells, fastest first. A cell toggles, and once a cycle of the last cell, with p and modin high,
    holds its output low for one extra input cycle (states A: out high, B: out low, C: the extra cycle)."""
    lines = []
    for cell in range(4):
        clock = "dck" if cell == 0 else f"o{cell - 1}"
        modin = "one" if cell == 3 else f"mo{cell + 1}"
        lines += [f"asw{cell} [dp{cell} {modin}] sw{cell} gate_and",
                  f"anosw{cell} [dp{cell} {modin}] nsw{cell} gate_nand",
                  f"astay{cell} [ob{cell} nsw{cell}] stay{cell} gate_and",
                  f"anext{cell} [s{cell} stay{cell}] next{cell} gate_or",
                  f"aextra{cell} [ob{cell} sb{cell} sw{cell}] extra{cell} gate_and",
                  f"aout{cell} next{cell} {clock} NULL NULL o{cell} ob{cell} flop",
                  f"aswallow{cell} extra{cell} {clock} NULL NULL s{cell} sb{cell} flop",
                  f"amod{cell} [{modin} o{cell}] mo{cell} gate_and"]
    lines += ["afb o3 dfb gate_buffer", "afbclk o3 dfbclk gate_buffer"]
    return "\n".join(lines)


def detector_lines():
    return """aup one dref NULL dreset dup dupb pfd_flop
adown one dfb NULL dreset ddn ddnb pfd_flop
areset [dup ddn] dreset reset_gate
alongup dup dlongup long_filter
alongdown ddn dlongdown long_filter
along [dlongup dlongdown] dlong gate_or
aflag one dlong NULL dclear dflag NULL flop
arefinvert dref drefb gate_inverter
awide dflag drefb NULL NULL dwide NULL flop
alate drefb dlate clear_delay
alaten dlate dlaten gate_inverter
aclear [drefb dlaten] dclear gate_and
aholdn dhold dholdn gate_inverter
agateup [dup dholdn den] dupgated gate_and
agatedown [ddn dholdn den] ddngated gate_and
aupswitch dupgated dupswitch up_inverter
aswitch [dupswitch ddngated] [su sd] unit_bridge
"""


def models(fit, run):
    vdd = fit.vdd
    tank = fit.tank
    coefficients = " ".join(f"a{index + 1}={value:.6e}" for index, value in enumerate(tank.cvar))
    return f""".model jelra_vco_fit jelra_vco l={tank.inductance:.6e} c0={tank.c0:.6e} cstep={tank.cstep:.6e} {coefficients}
+ vmid={tank.vmid} span={tank.span} cin={fit.ctune:.4e} vdd={vdd}
+ fine_step={run.fine_step:.3e} coarse_step={run.coarse_step:.3e}
.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay={BRIDGE:.1e} fall_delay={BRIDGE:.1e})
.model gate_and d_and(rise_delay={GATE:.1e} fall_delay={GATE:.1e})
.model gate_nand d_nand(rise_delay={GATE:.1e} fall_delay={GATE:.1e})
.model gate_or d_or(rise_delay={GATE:.1e} fall_delay={GATE:.1e})
.model gate_inverter d_inverter(rise_delay={GATE:.1e} fall_delay={GATE:.1e})
.model gate_buffer d_buffer(rise_delay={BRIDGE:.1e} fall_delay={BRIDGE:.1e})
.model flop d_dff(clk_delay={GATE:.1e} set_delay={GATE:.1e} reset_delay={GATE:.1e} rise_delay={BRIDGE:.1e} fall_delay={BRIDGE:.1e} ic=0)
.model pfd_flop d_dff(clk_delay={BRIDGE:.1e} set_delay={FLOP_RESET:.1e} reset_delay={FLOP_RESET:.1e} rise_delay={BRIDGE:.1e} fall_delay={BRIDGE:.1e} ic=0)
.model reset_gate d_and(rise_delay={fit.t_pfd - FLOP_RESET:.4e} fall_delay={BRIDGE:.1e})
.model long_filter d_buffer(rise_delay={fit.t_pfd + WIDE_MARGIN:.4e} fall_delay={BRIDGE:.1e} inertial_delay=true)
.model clear_delay d_buffer(rise_delay={CLEAR_PULSE:.1e} fall_delay={CLEAR_PULSE:.1e})
.model up_inverter d_buffer(rise_delay={fit.t_inv:.4e} fall_delay={fit.t_inv:.4e})
.model unit_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={EDGE:.1e} t_fall={EDGE:.1e})
.model level_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={EDGE:.1e} t_fall={EDGE:.1e})
.model pullup d_pullup(load=1e-15)
.model pulldown d_pulldown(load=1e-15)
"""


def source_file(times, stop):
    """d_source lines of a square wave rising at the given times, high for half the following interval."""
    lines = ["0 0s"]
    for index, time in enumerate(times):
        following = times[index + 1] if index + 1 < len(times) else time + PERIOD
        lines += [f"{time:.9e} 1s", f"{time + 0.5 * (following - time):.9e} 0s"]
    return "\n".join(lines) + "\n"


def build(fit, run, folder, header, netlist):
    """The deck text; writes the reference and register files it reads into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    reference = run.reference.edges(run.stop)
    (folder / f"{run.name}_reference.txt").write_text(source_file(reference, run.stop))

    if (run.presets is None) == (run.library is None):
        raise ValueError("a run takes either presets or the logic")
    if run.presets is not None:
        controls = "\n".join(f"a{name}tie d{name} {'pullup' if level else 'pulldown'}"
                             for name, level in run.presets.bits().items())
    else:
        from jelra import logic
        if run.registers is None:
            raise ValueError("the logic needs register vectors")
        for number, line in enumerate(run.registers.strip().splitlines()):
            if len(line.split()) != len(REGISTER_BITS) + 1:
                raise ValueError(f"register line {number + 1} has {len(line.split())} fields, "
                                 f"{len(REGISTER_BITS) + 1} needed")
        (folder / f"{run.name}_registers.txt").write_text(run.registers)
        inputs = ["dref", "dfbclk", "dwide"] + [f"d{name}" for name in REGISTER_BITS]
        controls = (f".model register_source d_source(input_file=\"{run.name}_registers.txt\")\n"
                    f"aregisters [{' '.join(f'd{name}' for name in REGISTER_BITS)}] register_source\n"
                    + logic.instance("logic", run.library, inputs, [f"d{name}" for name in PROBES]))

    early = ""
    if run.lock_hold is not None:
        if run.library is None or not run.lock_hold > 0:
            raise ValueError("an early stop needs the logic and a positive hold time")
        early = (f".model lock_filter d_buffer(rise_delay={run.lock_hold:.4e} fall_delay={BRIDGE:.1e} "
                 "inertial_delay=true)\nalockheld dlock dlockheld lock_filter\n"
                 "alockstop [dlockheld] [lockstop] unit_bridge\n")

    return f"""* jelra behavioural loop, {fit.corner}
.include "{header}"
.include "{netlist}"
.options method=trap

.model reference_source d_source(input_file="{run.name}_reference.txt")
areference [dref] reference_source
apullup one pullup

{controls}

* oscillator
abands [dband0 dband1 dband2 dband3 den dholdn] [b0 b1 b2 b3 enable fine] level_bridge
nvco vctrl enable fine b0 b1 b2 b3 outp outn cycles jelra_vco_fit
acarrier [outp] [dck] bridge_in

* divider
{divider_lines()}

* detector and pump switches
{detector_lines()}
acontrols [dhold den dtrim0 dtrim1 dtrim2] [holdlevel enlevel t0 t1 t2] unit_bridge

* pump and hold path
{pump_lines(fit)}
* filter
xlpf vctrl 0 jelra_lpf

{chr(10).join(run.extra)}
{early}{models(fit, run)}
.ic v(cycles)={run.cycles:.6f} v(vctrl)={run.vctrl:.5f} v(xlpf.nz)={run.vctrl:.5f}

.control
set num_threads=1
set filetype=binary
pre_osdi jelra_vco.osdi
save v(cycles) v(vctrl){' v(lockstop)' if early else ''}
{'stop when v(lockstop) > 0.5' + chr(10) if early else ''}tran {run.fine_step:.3e} {run.stop:.6e} 0 {max(run.fine_step, run.coarse_step):.3e}
rusage totcputime
write {run.name}.raw v(cycles) v(vctrl)
eprvcd {' '.join(['dfb', 'dref', 'dwide', 'dhold', 'den'] + ([f'd{name}' for name in PROBES if name not in ('hold', 'en')] if run.library else []))} > {run.name}.vcd
.endc
.end
"""


def compile_oscillator(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "jelra_vco.osdi"
    done = subprocess.run(["openvaf", str(OSCILLATOR), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise spice.SimulationError(f"openvaf failed on {OSCILLATOR}: {done.stdout[-400:]} {done.stderr[-400:]}")
    return target


def simulate(fit, run, folder, header, netlist):
    """Compile, run and read one model transient: analog columns, digital events and CPU seconds."""
    folder = Path(folder)
    compile_oscillator(folder)
    text, cpu = spice.run(build(fit, run, folder, header, netlist), folder, run.name)
    analog = read_raw(folder / f"{run.name}.raw")
    digital = read_vcd(folder / f"{run.name}.vcd")
    return analog, digital, cpu


def read_raw(path):
    """Vectors of a binary ngspice raw file of one real transient plot, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    count = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not count or not points or "complex" in header.split("Flags:")[-1].split("\n")[0]:
        raise spice.SimulationError(f"{path}: header unreadable or not a real plot")
    count, points = int(count[1]), int(points[1])
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1], re.M)[:count]
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if len(names) != count or values.size != count * points:
        raise spice.SimulationError(f"{path}: {values.size} values for {count} vectors of {points} points")
    values = values.reshape(points, count)
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def read_vcd(path):
    """Changes of each one-bit signal of a VCD file: {name: (times in s, levels 0/1, with nan for x or z)}."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    text = path.read_text(errors="replace")
    unit = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|s)\s+\$end", text)
    if not unit:
        raise spice.SimulationError(f"{path} has no time scale")
    scale = int(unit[1]) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "s": 1.0}[unit[2]]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)(?:\s+\S+)?\s+\$end", text):
        codes[code] = name.lower()
    if not codes:
        raise spice.SimulationError(f"{path} declares no one-bit signals")
    changes = {name: ([], []) for name in codes.values()}
    body = text.split("$enddefinitions", 1)[-1]
    time = 0.0
    for word in body.split():
        if word.startswith("#"):
            time = int(word[1:]) * scale
        elif word[0] in "01xXzZ" and word[1:] in codes:
            times, levels = changes[codes[word[1:]]]
            times.append(time)
            levels.append(float(word[0]) if word[0] in "01" else np.nan)
    return {name: (np.array(times), np.array(levels)) for name, (times, levels) in changes.items()}


def rising(digital, name):
    times, levels = digital[name.lower()]
    high = levels == 1
    return times[1:][high[1:] & ~high[:-1]] if times.size > 1 else np.array([])


def level_at(digital, name, time):
    """Level of a digital signal just after a time."""
    times, levels = digital[name.lower()]
    index = np.searchsorted(times, time, side="right") - 1
    if index < 0:
        raise ValueError(f"{name} has no value at {time:.3e} s")
    return levels[index]


def bus_value(digital, prefix, width, time):
    levels = [level_at(digital, f"{prefix}{index}", time) for index in range(width)]
    if any(np.isnan(level) for level in levels):
        raise ValueError(f"{prefix} is unknown at {time:.3e} s")
    return sum(int(level) << index for index, level in enumerate(levels))


def carrier_edges(time, cycles, feedback, delay=FEEDBACK_DELAY, late=50e-12, resolution=VCD_RESOLUTION):
    """Feedback edges rebuilt from the oscillator phase, free of the time step's quantization of the bridge.

    A digital feedback edge follows the carrier crossing of a whole cycle count m by the gate delays plus up
    to one time step; the rebuilt edge is the time at which the phase reaches m, plus the gate delays.
    """
    time, cycles = edges.waveform(time, cycles, names=("time", "oscillator phase"))
    feedback = edges.increasing("feedback edges", feedback)
    if np.any(np.diff(cycles) < 0):
        raise ValueError("the oscillator phase runs backwards")

    # an edge that lands on its crossing can read up to one vcd time unit early
    counts = np.floor(np.interp(feedback - delay + resolution, time, cycles))
    crossing = np.interp(counts, cycles, time)
    rebuilt = crossing + delay
    if np.any(feedback - rebuilt < -resolution) or np.any(np.diff(rebuilt) <= 0):
        raise ValueError("a feedback edge comes before the carrier crossing that should have caused it")
    if np.any(feedback - rebuilt > late):
        raise ValueError(f"a feedback edge comes {1e12 * np.max(feedback - rebuilt):.0f} ps after its carrier crossing")
    return rebuilt


def divider_edges(n, carrier_cycles):
    """Carrier edge counts (from 1) at which the model divider raises its output, from its reset state."""
    program = [(n - 16) >> index & 1 for index in range(4)]
    if not 16 <= n <= 31:
        raise ValueError(f"N = {n} is outside 16 to 31")
    out, extra = [0] * 4, [0] * 4

    def modout(cell):
        modin = 1 if cell == 3 else modout(cell + 1)
        return modin & out[cell]

    found = []
    for count in range(1, carrier_cycles + 1):
        cell = 0
        while cell < 4:
            modin = 1 if cell == 3 else modout(cell + 1)
            swallow = program[cell] & modin
            before = out[cell]
            out[cell], extra[cell] = (extra[cell] | (1 - before) & (1 - swallow),
                                      (1 - before) & (1 - extra[cell]) & swallow)
            if not (out[cell] and not before):
                break
            if cell == 3:
                found.append(count)
            cell += 1
    return found
