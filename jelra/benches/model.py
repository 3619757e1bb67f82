"""Model bench: the loop model of the corner, its bandwidth and margin at each lock point, cold start and the
noise budget, fitted on the oscillator, pump and filter runs that the bench makes at its own corner."""

import resource
import sys

from jelra import spice
from jelra.characterise import oscillator
from jelra.model import fitting, runs

FREF = 160e6
DIVIDES = (30, 31)
NOISE_DIVIDE = 30


def loop_figures(loop):
    """Closed-loop -3 dB frequency of the phase transfer (MHz) and phase margin (deg)."""
    return loop.bandwidth_hz() / 1e6, loop.phase_margin_deg()


def fit_figures(fit):
    return {
        "tank_error_mhz": fit.tank.error_hz / 1e6,
        "ctune_pf": fit.ctune * 1e12,
        "cpump_pf": fit.cpump * 1e12,
        "r1_kohm": fit.r1 / 1e3,
        "c1_pf": fit.c1 * 1e12,
        "c2_pf": fit.c2 * 1e12,
        "icp_ua": fit.icp * 1e6,
        "t_pfd_ps": fit.t_pfd * 1e12,
        "t_inv_ps": fit.t_inv * 1e12,
        "static_offset_ps": fit.offset * 1e12,
        "pump_fit_error_fc": fit.pump_error * 1e15,
        "vmid_v": fit.vmid,
    }


def main():
    corner = spice.Corner()
    folder = corner.folder
    from jelra import logic

    # the bands that the band search and the lock visit, from a guess at mid-tune
    table, details, _, tuning_cpu = oscillator.lock_table(corner, folder / "vco", DIVIDES, search=True)
    lock_band, lock_vtune = oscillator.lock_point(table, NOISE_DIVIDE * FREF)
    fit = fitting.fit(corner, folder / "fit", table, details | {"cpu_seconds": tuning_cpu}, lock_band)
    (folder / "fit.json").write_text(fit.to_json())
    figures = fit_figures(fit) | {"tuned_codes": len(table)}
    cpu = {f"cpu_fit_{part}_s": seconds for part, seconds in fit.cpu.items()}

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    library = logic.build(folder / "logic")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu["cpu_logic_build_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    loops, missing = {}, []
    cpu["cpu_cold_start_s"] = 0.0
    for n in DIVIDES:
        started = runs.cold_start(fit, folder / f"cold_start_{n}", n, library)
        cpu["cpu_cold_start_s"] += started.cpu
        target = n * FREF
        vtune = fit.tank.lock_vtune(started.band, target)
        loop = fit.loop(started.band, vtune, n)
        loops[n] = loop
        bandwidth, margin = loop_figures(loop)
        print(f"bandwidth_mhz = {bandwidth:.4f}")
        print(f"phase_margin_deg = {margin:.3f}")
        if started.lock_time is None:
            missing.append(f"N = {n}: the cold start did not meet the lock criterion within "
                           f"{runs.COLD_START_RUN * 1e6:.0f} us (band {started.band}, lock flag {started.locked_flag}, "
                           f"error flag {started.error_flag})")
        else:
            print(f"cold_start_us = {started.lock_time * 1e6:.4f}")
        figures |= {f"band_n{n}": started.band, f"vtune_lock_n{n}_v": vtune, f"vctrl_end_n{n}_v": started.vtune,
                    f"kvco_n{n}_mhz_per_v": loop.kvco / 1e6, f"lock_flag_n{n}": int(started.locked_flag),
                    f"error_flag_n{n}": int(started.error_flag), f"search_band_n{n}": fit.tank.band_search(target)}

    # the noise budget runs its own oscillator and pump noise runs, so it is taken at 4.80 GHz alone
    from jelra import noise
    budget = noise.budget(corner, folder / "noise", loops[NOISE_DIVIDE], lock=(lock_band, lock_vtune))
    cpu["cpu_noise_s"] = budget.pop("noise_cpu_s")
    print(f"jitter_ps = {budget.pop('jitter_ps'):.4f}")
    figures |= {f"noise_{name}": value for name, value in budget.items()}

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in cpu.items():
        print(f"{name} = {value:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    for reason in missing:
        print(f"model bench: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, RuntimeError, ImportError, OSError) as fault:
        print(f"model bench failed: {type(fault).__name__}: {fault}", file=sys.stderr)
        sys.exit(1)
