"""Lock bands of the oscillator for N = 30 and 31 and a cubic of its tuning curve about each lock point."""

from dataclasses import dataclass

import numpy as np

from jelra.benches import vco

FREF = 160e6
FIT_SPAN = 0.3

# lock codes of bench vco for 4.80 and 4.96 GHz; the sweep covers each and its neighbours and confirms it
BAND_GUESS = {"tt": {30: 9, 31: 6}, "ss": {30: 8, 31: 5}, "ff": {30: 10, 31: 7}}


@dataclass
class Tuning:
    band: int
    vtune: float
    f0: float
    vfit: float
    k1: float
    k2: float
    k3: float
    ctune: float
    cpu_s: float

    def frequency(self, voltage):
        x = voltage - self.vfit
        return self.f0 + x * (self.k1 + x * (self.k2 + x * self.k3))


def fit_band(control, frequency, target, centre, span=FIT_SPAN):
    """vtune at which a band reaches the target, and a cubic of frequency about that vtune over span volts."""
    control = np.asarray(control, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    for _ in range(2):
        near = np.abs(control - centre) <= span
        if np.count_nonzero(near) < 6:
            raise ValueError(f"only {np.count_nonzero(near)} tuning points within {span} V of {centre:.3f} V")
        k3, k2, k1, f0 = np.polyfit(control[near] - centre, frequency[near], 3)
        roots = np.roots([k3, k2, k1, f0 - target])
        real = roots[np.abs(roots.imag) < 1e-9].real
        inside = real[np.abs(real) <= span]
        if inside.size == 0:
            raise ValueError(f"the fitted curve does not reach {target / 1e9:.4f} GHz within {span} V")
        centre += float(inside[np.argmin(np.abs(inside))])
    k3, k2, k1, f0 = np.polyfit(control[near] - centre, frequency[near], 3)
    return centre, (f0, k1, k2, k3)


def tunings(corner, folder):
    """Lock band, vtune and fitted curve for N = 30 and 31, from a sweep of the two lock bands and their neighbours."""
    guess = BAND_GUESS.get(corner.name, BAND_GUESS["tt"])
    codes = list(range(min(guess.values()) - 1, max(guess.values()) + 2))
    details = {}
    table = vco.tuning(corner, folder, codes, details)
    found = {}
    for divide in (30, 31):
        target = divide * FREF
        near = {code: table[code] for code in (guess[divide] - 1, guess[divide], guess[divide] + 1)}
        band, vtune = vco.lock_point(near, target)
        vtune, (f0, k1, k2, k3) = fit_band(*table[band], target, vtune)
        found[divide] = Tuning(band=band, vtune=vtune, f0=f0, vfit=vtune, k1=k1, k2=k2, k3=k3,
                               ctune=vco.tune_capacitance(details[band]), cpu_s=details["cpu_seconds"])
    return found
