"""Pump bench: detector timing, pump currents and trim, charge balance in periodic steady state and hold leakage."""

import sys

import numpy as np

from jelra import spice
from jelra.characterise.pump import (HOLD_CYCLES, LOCK_DELAYS, LOCK_POINT_CYCLES, LOCK_SETTLE_CYCLES, LOCK_STEP,
                                     NAMES, NOMINAL_CODE, PERIOD, PSS_BOUND, REPORTED_CYCLES, VMID, best_trim,
                                     charge_gain, cycle_charges, edge_times, feedback_shape, finer_delays, hold_deck,
                                     periodic, pulse_width, ratio_error_steps, ratio_target, settling_residual,
                                     spread_pct, static, wider_delays, zero_crossing)


def main():
    corner = spice.Corner()
    folder = corner.folder
    try:
        currents = static(corner, folder / "static")
        down = spice.read_wrdata(folder / "static" / "sweep_dn.dat", ["vsweep", "idn"])
        up = spice.read_wrdata(folder / "static" / "sweep_up.dat", ["vsweep", "iup"])
        shape, divider_cpu = feedback_shape(corner, folder / "divider")

        points = [(VMID, delay) for delay in LOCK_DELAYS]
        result = periodic(corner, folder / "periodic", shape, points, (NOMINAL_CODE,), LOCK_SETTLE_CYCLES,
                          LOCK_POINT_CYCLES)
        _, hold_cpu = spice.run(hold_deck(corner, shape), folder / "hold", "hold")
        held = spice.read_wrdata(folder / "hold" / "hold.dat", NAMES)
        hold_leak = cycle_charges(held["time"], held["i(vout)"], HOLD_CYCLES, 1)[0] / PERIOD

        lags = result["lag"]
        charges = result["charge"][NOMINAL_CODE]
        wider_cpu = 0.0
        wider = wider_delays(LOCK_DELAYS, charges) or finer_delays(LOCK_DELAYS, charges)
        if wider:
            beyond = periodic(corner, folder / "wider", shape, [(VMID, delay) for delay in wider], (NOMINAL_CODE,),
                              LOCK_SETTLE_CYCLES, LOCK_POINT_CYCLES)
            wider_cpu = beyond["cpu"]
            lags = np.concatenate([lags, beyond["lag"]])
            charges = np.concatenate([charges, beyond["charge"][NOMINAL_CODE]])
            order = np.argsort(lags)
            lags, charges = lags[order], charges[order]
            print(f"note: the lock delays did not bracket the charge's zero {LOCK_STEP * 1e12:.0f} ps apart; lags "
                  f"from {wider[0] * 1e12:.0f} to {wider[-1] * 1e12:.0f} ps were added")
        offset = zero_crossing(lags, charges)
        gain = charge_gain(lags, charges, offset)
        history = result["settle"][NOMINAL_CODE]
        aligned = result["skew"]
        step = result["step"][NOMINAL_CODE]
        residual = settling_residual(history)
        spreads = spread_pct(up["vsweep"], up["iup"]), spread_pct(down["vsweep"], down["idn"])
        target = ratio_target(result["t_inv"], result["t_pfd"])
    except (spice.SimulationError, ValueError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

    iup = currents["iup"]
    idn = currents[f"idn_code{NOMINAL_CODE}"]
    ratio = idn / iup
    print(f"t_pfd_ps = {result['t_pfd'] * 1e12:.2f}")
    print(f"t_inv_ps = {result['t_inv'] * 1e12:.2f}")
    print(f"iup_ua = {iup * 1e6:.3f}")
    print(f"idn_ua = {idn * 1e6:.3f}")
    print(f"ratio = {ratio:.4f}")
    for code in range(8):
        print(f"ratio_code{code} = {currents[f'idn_code{code}'] / iup:.4f}")
    print(f"ratio_target = {target:.4f}")
    print(f"ratio_error_steps = {ratio_error_steps(ratio, target):.3f}")
    trim_code, trim_error = best_trim({code: currents[f"idn_code{code}"] / iup for code in range(8)}, target)
    print(f"trim_code = {trim_code}")
    print(f"trim_error_steps = {trim_error:.3f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"charge_gain_fc_per_ps = {gain * 1e3:.4f}")
    print(f"pss_step_fc = {step * 1e15:.4f}")
    print(f"pss_bound_fc = {PSS_BOUND * 1e15:.4f}")
    print(f"pss_residual_ps = {-residual / gain * 1e12:.2f}")
    print(f"tail_fc = {result['tail'] * 1e15:.4f}")
    print(f"tail_window_ns = {result['tail_window'] * 1e9:.3f}")
    with open(folder / "convergence.txt", "w") as log:
        print("cycle  charge_fc  offset_ps", file=log)
        for cycle, value in enumerate(history, start=1):
            print(f"{cycle:5d}  {value * 1e15:9.4f}  {(aligned - value / gain) * 1e12:9.3f}", file=log)
    for cycle in REPORTED_CYCLES:
        print(f"offset_cycle{cycle}_ps = {(aligned - history[cycle - 1] / gain) * 1e12:.2f}")
    print(f"feedback_width_ps = {pulse_width(shape, corner.vdd) * 1e12:.1f}")
    rise, fall = edge_times(shape, corner.vdd)
    print(f"feedback_rise_ps = {rise * 1e12:.1f}")
    print(f"feedback_fall_ps = {fall * 1e12:.1f}")
    print(f"vmid_ohm = {currents['vmid_ohm']:.0f}")
    print(f"hold_leak_na = {hold_leak * 1e9:.4f}")
    print(f"pfd_cp_power_uw = {result['power'] * 1e6:.1f}")
    print(f"iup_spread_pct = {spreads[0]:.3f}")
    print(f"idn_spread_pct = {spreads[1]:.3f}")
    print(f"cpu_s = {currents['cpu'] + divider_cpu + result['cpu'] + wider_cpu + hold_cpu:.1f}")
    if step > PSS_BOUND:
        print(f"pump bench failed: the charge still changes by {step * 1e15:.3f} fC a cycle", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
