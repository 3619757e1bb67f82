"""Icp is in A, Kvco in Hz/V, R1 in ohm and C1 and C2 in F, with C2 counting every capacitance on vctrl.

Frequencies are in Hz.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal


@dataclass(frozen=True)
class Loop:
    icp: float
    kvco: float
    n: float
    r1: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "r1", "c1", "c2"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{name} must be a number, not {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be finite and positive, not {value!r}")

    @property
    def tau_zero(self):
        return self.r1 * self.c1

    @property
    def tau_pole(self):
        return self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)

    @property
    def gain_constant(self):
        """K of G(s) = K (1 + s tz) / (s^2 (1 + s tp)), in 1/s^2."""
        return self.icp * self.kvco / (self.n * (self.c1 + self.c2))

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (1 + s * self.tau_zero) / (s * (self.c1 + self.c2) * (1 + s * self.tau_pole))

    def open_loop(self, frequency):
        """G = (Icp / 2 pi) Z (2 pi Kvco / s) / N."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (self.icp / (2 * np.pi)) * self.impedance(frequency) * (2 * np.pi * self.kvco / s) / self.n

    def closed_loop(self, frequency):
        """Phase transfer from the reference to the divided output, G / (1 + G)."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def crossover_hz(self):
        # |G| falls monotonically, so one root lies between these bounds
        low, high = 1.0, 1e12
        return _root(lambda f: abs(self.open_loop(f)) - 1, low, high)

    def phase_margin_deg(self):
        return 180 + math.degrees(np.angle(self.open_loop(self.crossover_hz())))

    def bandwidth_hz(self):
        """Closed-loop -3 dB frequency of the phase transfer, above the peaking."""
        crossover = self.crossover_hz()
        frequencies = np.geomspace(crossover / 10, crossover * 1e3, 4001)
        magnitude = np.abs(self.closed_loop(frequencies))
        above = np.nonzero((magnitude < 1 / math.sqrt(2)) & (frequencies > frequencies[np.argmax(magnitude)]))[0]
        if len(above) == 0:
            raise ValueError("the closed loop has no -3 dB point in range")
        index = above[0]
        return _root(lambda f: abs(self.closed_loop(f)) - 1 / math.sqrt(2), frequencies[index - 1], frequencies[index])

    def phase_error_step(self, time, step):
        """Phase error (reference minus divided output) after a reference step of size step, at the times given.

        The error is in the unit of step. E(s) = step / s / (1 + G).
        """
        time = np.asarray(time, dtype=float)
        if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0) or time[0] < 0:
            raise ValueError("time must be an increasing series from zero or later")
        gain, tz, tp = self.gain_constant, self.tau_zero, self.tau_pole
        # 1 / (1 + G) = s^2 (1 + s tp) / (tp s^3 + s^2 + K tz s + K)
        system = signal.lti([tp, 1, 0, 0], [tp, 1, gain * tz, gain])
        _, response = signal.step(system, T=time)
        return step * response


def settling_cycles(loop, step, band, period, limit=20000):
    """Reference cycles after a phase step from which the error stays within +-band, sampled a period apart.

    Raises when the loop is not a Loop or its error is still outside the band after limit cycles.
    """
    if not isinstance(loop, Loop):
        raise ValueError(f"settling_cycles needs a Loop, not {type(loop).__name__}")
    for name, value in (("step", step), ("band", band), ("period", period)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be finite and positive, not {value!r}")
    error = loop.phase_error_step(np.arange(limit) * period, step)
    outside = np.flatnonzero(~(np.abs(error) <= band))
    if outside.size and outside[-1] == limit - 1:
        raise ValueError(f"the phase error is still outside +-{band:.3g} after {limit} cycles")
    return int(outside[-1] + 1) if outside.size else 0


def _root(function, low, high):
    return math.exp(optimize.brentq(lambda x: function(math.exp(x)), math.log(low), math.log(high), xtol=1e-12))


def spread(icp=100e-6, r1=19e3, c1=30e-12, c2=1.5e-12):
    """Crossover, margin and bandwidth over Kvco, N, Icp R1 and the extra capacitance on vctrl."""
    rows = []
    for kvco in (100e6, 125e6, 150e6):
        for n in (30, 31):
            for scale in (0.95, 1.0, 1.05):
                for extra in (0.0, 0.3e-12):
                    loop = Loop(icp * scale, kvco, n, r1, c1, c2 + extra)
                    rows.append({"kvco_mhz": kvco / 1e6, "n": n, "icp_r1_scale": scale, "extra_pf": extra * 1e12,
                                 "crossover_mhz": loop.crossover_hz() / 1e6,
                                 "phase_margin_deg": loop.phase_margin_deg(),
                                 "bandwidth_mhz": loop.bandwidth_hz() / 1e6})
    return rows


if __name__ == "__main__":
    table = spread()
    print(f"{'Kvco':>6} {'N':>3} {'IcpR1':>6} {'extra':>6} {'fc':>7} {'PM':>6} {'f3dB':>6}")
    for row in table:
        print(f"{row['kvco_mhz']:6.0f} {row['n']:3d} {row['icp_r1_scale']:6.2f} {row['extra_pf']:6.1f} "
              f"{row['crossover_mhz']:7.3f} {row['phase_margin_deg']:6.1f} {row['bandwidth_mhz']:6.3f}")
    for key in ("crossover_mhz", "phase_margin_deg", "bandwidth_mhz"):
        values = [row[key] for row in table]
        print(f"{key}: {min(values):.3f} to {max(values):.3f}")
