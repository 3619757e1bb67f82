import json
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from jelra import spice
from jelra.characterise import oscillator, pump
from jelra.loop_equations import Loop
from jelra.measure.edges import increasing, positive

FREF = 160e6
VMID = 0.9
HALF_SPAN = 0.55
DEGREE = 5
TRIM_CODE = pump.NOMINAL_CODE

# the fit keeps to the loop's band: at ss the pump leaks about 80 nS into vctrl, which shows below 100 kHz, and
# the drawn pump's inner nodes load vctrl above some 5 MHz at ss
FILTER_BAND = (1e5, 5e6)

# the charge at the settling delay comes within 0.05 fC of its last value in ten cycles at every corner, and
# the first delay of the table follows with three cycles of its own
BALANCE_SETTLE = 10


@dataclass
class Tank:
    """1/(2 pi f)^2 = L (C0 + code Cstep + Cvar(vtune)), Cvar a polynomial in x = (vtune - vmid) / span."""
    inductance: float
    c0: float
    cstep: float
    cvar: list
    vmid: float = VMID
    span: float = HALF_SPAN
    error_hz: float = 0.0

    def capacitance(self, code, vtune):
        x = (np.asarray(vtune, dtype=float) - self.vmid) / self.span
        inside = np.clip(x, -1, 1)
        powers = np.arange(1, len(self.cvar) + 1)
        value = sum(coefficient * inside ** power for coefficient, power in zip(self.cvar, powers))
        edge_slope = sum(coefficient * power * inside ** (power - 1) for coefficient, power in zip(self.cvar, powers))
        return self.c0 + code * self.cstep + value + edge_slope * (x - inside)

    def frequency(self, code, vtune):
        return 1 / (2 * np.pi * np.sqrt(self.inductance * self.capacitance(code, vtune)))

    def gain(self, code, vtune, delta=1e-3):
        return float((self.frequency(code, vtune + delta) - self.frequency(code, vtune - delta)) / (2 * delta))

    def band_search(self, target):
        """The code whose frequency at mid-tune lies nearest the target, as the logic's search keeps it."""
        return min(range(16), key=lambda code: abs(float(self.frequency(code, self.vmid)) - target))

    def lock_vtune(self, code, target):
        low, high = self.vmid - 2 * self.span, self.vmid + 2 * self.span
        if not (self.frequency(code, low) - target) * (self.frequency(code, high) - target) < 0:
            raise ValueError(f"code {code} does not reach {target / 1e9:.4f} GHz")
        return optimize.brentq(lambda v: float(self.frequency(code, v)) - target, low, high, xtol=1e-7)


def coil_inductance(path=spice.BLOCKS / "jelra_coil.spice"):
    """The coil's inductance from its pi model; only the products L C enter the fit."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("l") and len(words) >= 4:
            return spice_number(words[3])
    raise ValueError(f"{path} holds no inductor")


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.lower())
    if not match:
        raise ValueError(f"{text} is not a SPICE number")
    return float(match[1]) * scales.get(match[2], 1.0)


def fit_tank(table, inductance=None, degree=DEGREE, vmid=VMID, span=HALF_SPAN):
    """Least-squares tank fit to tuning curves {code: (vtune, frequency)} of three codes or more."""
    inductance = positive("inductance", coil_inductance() if inductance is None else inductance)
    if len(table) < 3:
        raise ValueError("the tank fit needs the curves of three codes or more")
    rows, targets = [], []
    for code, (control, frequency) in table.items():
        control = increasing(f"vtune of code {code}", control, 4)
        frequency = np.asarray(frequency, dtype=float)
        if frequency.shape != control.shape or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
            raise ValueError(f"code {code}: frequencies must be positive and match the vtune points")
        x = (control - vmid) / span
        for position, value in zip(x, frequency):
            rows.append([1.0, float(code)] + [position ** power for power in range(1, degree + 1)])
            targets.append(1 / ((2 * np.pi * value) ** 2 * inductance))
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    tank = Tank(inductance, float(solution[0]), float(solution[1]), [float(value) for value in solution[2:]],
                vmid, span)
    if tank.c0 <= 0 or tank.cstep <= 0:
        raise ValueError("the fitted bank does not lower the frequency as the code rises")
    tank.error_hz = max(float(np.max(np.abs(tank.frequency(code, control) - frequency)))
                        for code, (control, frequency) in table.items())
    return tank


def durations(delay, t_pfd, t_inv):
    """Time with UP alone, DN alone and both on at the pump, for a feedback delay (positive when fb lags).

    The detector raises UP on the reference and DN on the feedback and resets both t_pfd after the later one.
    The UP switch answers t_inv late.
    """
    up_start, up_stop = t_inv, max(0.0, delay) + t_pfd + t_inv
    down_start, down_stop = delay, max(0.0, delay) + t_pfd
    both = max(0.0, min(up_stop, down_stop) - max(up_start, down_start))
    return up_stop - up_start - both, down_stop - down_start - both, both


def fit_pump_curve(delays, charges, t_pfd, t_inv, near=50e-12):
    """Currents (UP alone, DN alone, both) whose pulse charge matches the measured net charge per cycle.

    The fit weights the delays near lock most and keeps the measured zero crossing exactly, because the static
    offset and the gain there set where and how the loop settles.
    """
    delays = increasing("delays", delays, 3)
    charges = np.asarray(charges, dtype=float)
    if charges.shape != delays.shape or not np.all(np.isfinite(charges)):
        raise ValueError("charges must be finite and match the delays")
    t_pfd, t_inv = positive("t_pfd", t_pfd), positive("t_inv", t_inv)
    sign = np.array([1.0, -1.0, 1.0])
    basis = np.array([durations(delay, t_pfd, t_inv) for delay in delays]) * sign
    zero, _ = charge_zero(delays, charges)
    weights = 1 / (1 + np.abs(delays - zero) / near)
    rows = np.vstack([basis * weights[:, None], 1e3 * np.array(durations(zero, t_pfd, t_inv)) * sign])
    targets = np.concatenate([charges * weights, [0.0]])
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    residual = float(np.max(np.abs(basis @ solution - charges)))
    up, down, both = (float(value) for value in solution)
    if up <= 0 or down <= 0:
        raise ValueError(f"the charge table gives a pump current of the wrong sign (up {up:.3g}, down {down:.3g} A)")
    return up, down, both, residual


def charge_zero(delays, charges):
    """Delay at which a rising charge curve crosses zero, and its slope there (A)."""
    delays = increasing("delays", delays, 2)
    charges = np.asarray(charges, dtype=float)
    change = np.nonzero(np.sign(charges[:-1]) != np.sign(charges[1:]))[0]
    if change.size != 1:
        raise ValueError(f"the net charge changes sign {change.size} times over the delays")
    k = change[0]
    slope = (charges[k + 1] - charges[k]) / (delays[k + 1] - delays[k])
    if slope <= 0:
        raise ValueError("the net charge falls as the feedback lags more")
    return float(delays[k] - charges[k] / slope), float(slope)


def filter_admittance(frequency, r1, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def fit_filter(frequency, impedance):
    """R1, C1 and C2 of the R1-C1 || C2 filter from its impedance, C2 counting everything on vctrl."""
    frequency = increasing("frequency", frequency, 6)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise ValueError("the impedance must be finite, non-zero and match the frequencies")
    admittance = 1 / impedance
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    conductance = admittance[-1].real
    if not (total > c2 > 0 and conductance > 0):
        raise ValueError("the impedance does not look like a series R-C beside a capacitor")
    start = np.log([1 / conductance, total - c2, c2])

    def residual(logs):
        model = filter_admittance(frequency, *np.exp(logs))
        ratio = model / admittance
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    result = optimize.least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    r1, c1, c2 = (float(value) for value in np.exp(result.x))
    if np.max(np.abs(result.fun)) > 0.02:
        raise ValueError(f"the filter fit misses the impedance by {100 * np.max(np.abs(result.fun)):.1f} %")
    return r1, c1, c2


@dataclass
class Fit:
    corner: str
    vdd: float
    temp: float
    tank: Tank
    ctune: float
    t_pfd: float
    t_inv: float
    vctrls: list
    up: list
    down: list
    both: list
    trim_code: int
    idn: dict
    iup: float
    offset: float
    icp: float
    vmid: float
    vmid_ohm: float
    r1: float
    c1: float
    c2: float
    cpump: float
    pump_error: float = 0.0
    cpu: dict = field(default_factory=dict)
    source: str = ""

    def loop(self, code, vtune, n):
        return Loop(icp=self.icp, kvco=self.tank.gain(code, vtune), n=float(n), r1=self.r1, c1=self.c1, c2=self.c2)

    def lock_point(self, n):
        target = n * FREF
        code = self.tank.band_search(target)
        return code, self.tank.lock_vtune(code, target)

    def to_json(self):
        data = asdict(self)
        data["idn"] = {str(code): value for code, value in self.idn.items()}
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        data["tank"] = Tank(**data["tank"])
        data["idn"] = {int(code): value for code, value in data["idn"].items()}
        return cls(**data)


def filter_deck(corner, ctune, pump):
    """AC impedance on vctrl of the kit filter, the idle pump output and the vtune input capacitance."""
    lines = [corner.preamble()]
    if pump:
        lines.append(f"vdd vdd 0 {corner.vdd}\nxbias vdd 0 vdd ib ibvco ibbuf ibcml vmid jelra_bias\n"
                     "vvco ibvco vdd 0\nvbuf ibbuf vdd 0\nvcml ibcml vdd 0\n"
                     f"vup up 0 0\nvdn dn 0 0\nvhold hold 0 0\nvt0 t0 0 0\nvt1 t1 0 0\nvt2 t2 0 {corner.vdd}\n"
                     "xcp vdd 0 ib up dn hold vmid t0 t1 t2 vctrl jelra_cp\n")
    lines.append(f"xlpf vctrl 0 jelra_lpf\nctune vctrl 0 {ctune:.5e}\n"
                 f"vbias bias 0 {VMID}\nrbias bias vctrl 1e12\niac 0 vctrl dc 0 ac 1\n"
                 ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                 "ac dec 20 1k 1g\nlet zr = real(v(vctrl))\nlet zi = imag(v(vctrl))\nwrdata impedance.dat zr zi\n")
    if pump:
        lines.append("op\nprint v(vmid)\n")
    lines.append(".endc\n")
    return "".join(lines)


def read_filter(folder, corner, ctune):
    """(R1, C1, C2) with the pump, the pump's own share of C2, vmid and the CPU seconds."""
    found, cpu = {}, 0.0
    for loaded in (False, True):
        place = Path(folder) / ("pump" if loaded else "bare")
        text, seconds = spice.run(filter_deck(corner, ctune, loaded), place, "filter")
        cpu += seconds
        columns = spice.read_wrdata(place / "impedance.dat", ["frequency", "zr", "zi"])
        band = (columns["frequency"] >= FILTER_BAND[0]) & (columns["frequency"] <= FILTER_BAND[1])
        found[loaded] = fit_filter(columns["frequency"][band], (columns["zr"] + 1j * columns["zi"])[band])
    vmid = spice.measures(text, ["v(vmid)"])["v(vmid)"]
    return found[True], found[True][2] - found[False][2], vmid, cpu


def vctrl_scaled(vctrls, sweep, value, at=VMID):
    """A current known at vmid carried to other vctrl by a static sweep's shape."""
    voltage, current = sweep
    reference = float(np.interp(at, voltage, current))
    if not np.all(np.isfinite(current)) or reference <= 0:
        raise ValueError("the static sweep holds no positive current at vmid")
    return [float(value * np.interp(vctrl, voltage, current) / reference) for vctrl in vctrls]


def pump_table(near, sweeps, vctrls=pump.VCTRLS):
    """Currents (UP alone, DN alone, both) at each vctrl, offset and Icp, and the fit residual.

    The periodic table near balance at vmid sets the currents, the offset and the gain there, and the static
    sweeps of Iup and Idn carry them to the other vctrl.
    """
    charges = np.asarray(near.charge[TRIM_CODE], dtype=float)[0]
    up, down, both, residual = fit_pump_curve(near.delays, charges, near.t_pfd, near.t_inv)
    offset, icp = charge_zero(near.delays, charges)
    ups = vctrl_scaled(vctrls, sweeps["up"], up)
    downs = vctrl_scaled(vctrls, sweeps["down"], down)
    boths = [both + (high - up) - (low - down) for high, low in zip(ups, downs)]
    return ups, downs, boths, offset, icp, residual


def point_sweeps(currents):
    """Iup and Idn of the nominal code against the output voltage, from the static run's single points."""
    sweeps = {}
    for side, name in (("up", "iup_at"), ("down", "idn_at")):
        voltages = sorted(currents[name])
        sweeps[side] = (np.array(voltages), np.array([currents[name][vctrl] for vctrl in voltages]))
    return sweeps


def balance_table(corner, folder, delays, currents, shaped, start=0.0, settle=BALANCE_SETTLE):
    """The periodic table at vmid and the trim code over the given delays, after `settle` cycles at the start
    delay, on which the detector timing is read."""
    return pump.characterise(corner, folder, delays=delays, vctrls=(VMID,), codes=(TRIM_CODE,), currents=currents,
                             shaped=shaped, each=pump.LOCK_POINT_CYCLES, settle=settle, start=(VMID, start))


def near_balance(corner, folder, currents, shaped):
    """The periodic table at vmid over the lock delays, with more delays where the charge keeps one sign over
    them or where the lags that bracket its zero lie further apart than the lock step.

    The added delays run on their own and join the table, and the detector timing stays that of the first run.
    """
    near = balance_table(corner, folder, pump.LOCK_DELAYS, currents, shaped)
    charges = near.charge[TRIM_CODE][0]
    more = pump.wider_delays(near.delays, charges) or pump.finer_delays(near.delays, charges)
    if not more:
        return near

    # the table's delays carry the skew at the detector pins, which must come off before they are asked for again
    skew = near.delays[0] - pump.LOCK_DELAYS[0]
    asked = np.sort(np.asarray(more) - skew)

    # Each added delay gets three cycles after a step from the delay below it, as in one run of the whole table,
    # so the added run settles at the table's delay below the first added one, or at 0 ps where none lies below.
    # Settled for ten cycles at 215 ps in place of three after 165 ps, the charge at ss read 0.10 fC higher.
    below = near.delays[near.delays < asked[0] + skew]
    start = float(below[-1] - skew) if below.size else 0.0
    added = balance_table(corner, Path(folder) / "more", asked, currents, shaped, start=start)
    delays = np.concatenate([near.delays, added.delays])
    order = np.argsort(delays)
    if np.any(np.diff(delays[order]) <= 0):
        raise ValueError("the added delays repeat a delay of the table")
    near.delays = delays[order]
    near.charge = {TRIM_CODE: np.concatenate([charges, added.charge[TRIM_CODE][0]])[order][None, :]}
    near.cpu_s += added.cpu_s
    near.pss_step = max(near.pss_step, added.pss_step)
    return near


def fit(corner, folder, table, details, ctune_code):
    """The model's parameters at the corner from its own block runs.

    table and details are the oscillator's tuning curves of the codes that the caller uses, ctune_code the code
    whose ramp gives the vtune capacitance.
    """
    folder = Path(folder)
    cpu = {"vco": float(details.get("cpu_seconds", 0.0))}
    tank = fit_tank(table)
    ctune = oscillator.tune_capacitance(details[ctune_code])

    currents = pump.static(corner, folder / "static", sweeps=False, points=pump.VCTRLS)
    shaped = pump.feedback_shape(corner, folder / "divider")
    near = near_balance(corner, folder / "pump", currents, shaped)
    up, down, both, offset, icp, residual = pump_table(near, point_sweeps(currents))
    cpu["pump"] = currents["cpu"] + shaped[1] + near.cpu_s

    (r1, c1, c2), cpump, vmid, cpu["filter"] = read_filter(folder / "filter", corner, ctune)

    return Fit(corner=corner.name, vdd=corner.vdd, temp=corner.temp, tank=tank, ctune=float(ctune),
               t_pfd=float(near.t_pfd), t_inv=float(near.t_inv), vctrls=[float(v) for v in pump.VCTRLS],
               up=up, down=down, both=both, trim_code=TRIM_CODE,
               idn={code: float(currents[f"idn_code{code}"]) for code in range(8)}, iup=float(near.iup),
               offset=offset, icp=icp, vmid=float(vmid), vmid_ohm=float(near.vmid_ohm),
               r1=r1, c1=c1, c2=c2, cpump=cpump, pump_error=residual, cpu=cpu,
               source=f"vco and pump runs at {corner.name} (codes {sorted(table)}), "
                      f"{spice.describe_cells(corner.netlist.read_text())}")
