"""Pump bench: detector timing, pump currents and trim, charge balance in periodic steady state, tracking of the dump
node and hold leakage."""

import sys

import numpy as np

from jelra import spice
from jelra.characterise.pump import (DUMP_NODES, DUMP_POINT_CYCLES, DUMP_SETTLE, DUMP_SETTLE_CYCLES, DUMP_VCTRLS,
                                     HOLD_CYCLES, LOCK_DELAYS, LOCK_POINT_CYCLES, LOCK_SETTLE_CYCLES, LOCK_STEP, NAMES,
                                     NOMINAL_CODE, PERIOD, PSS_BOUND, REPORTED_CYCLES, SHAPE_STOP, VMID, best_trim,
                                     charge_gain_error_pct, cycle_charges, edge_times, feedback_shape, finer_delays,
                                     hold_deck, local_gain, millivolts, missing_nodes, periodic, pulse_width,
                                     ratio_error_steps, ratio_target, settling_residual, spread_pct, static, switching,
                                     wider_delays, worst, zero_crossing)


def main():
    corner = spice.Corner()
    folder = corner.folder
    try:
        # the dump figures need these nodes of the steered pump; without them the bench prints the rest and fails
        missing = missing_nodes(corner.netlist.read_text(), "jelra_cp", DUMP_NODES)
        currents = static(corner, folder / "static")
        down = spice.read_wrdata(folder / "static" / "sweep_dn.dat", ["vsweep", "idn"])
        up = spice.read_wrdata(folder / "static" / "sweep_up.dat", ["vsweep", "iup"])
        shape, divider_cpu = feedback_shape(corner, folder / "divider", SHAPE_STOP)
        full = currents["iup"], currents[f"idn_code{NOMINAL_CODE}"]
        switched = switching(corner, folder / "switching", shape, full)

        points = [(VMID, delay) for delay in LOCK_DELAYS]
        resets = switched["up"][1], switched["down"][1]
        result = periodic(corner, folder / "periodic", shape, points, (NOMINAL_CODE,), LOCK_SETTLE_CYCLES,
                          LOCK_POINT_CYCLES, resets=resets)
        _, hold_cpu = spice.run(hold_deck(corner, shape), folder / "hold", "hold")
        held = spice.read_wrdata(folder / "hold" / "hold.dat", NAMES)
        hold_leak = cycle_charges(held["time"], held["i(vout)"], HOLD_CYCLES, 1)[0] / PERIOD

        # lags beyond the lock delays where the charge keeps one sign over them, then LOCK_STEP apart inside the
        # segment that brackets its zero, so the gain is fitted over close lags at every balance
        scheduled = np.array(LOCK_DELAYS)
        lags = result["lag"]
        charges = result["charge"][NOMINAL_CODE]
        wider_cpu = 0.0
        for fill, name in ((wider_delays, "wider"), (finer_delays, "finer")):
            added = fill(scheduled, charges)
            if not added:
                continue
            beyond = periodic(corner, folder / name, shape, [(VMID, delay) for delay in added], (NOMINAL_CODE,),
                              LOCK_SETTLE_CYCLES, LOCK_POINT_CYCLES)
            wider_cpu += beyond["cpu"]
            scheduled = np.concatenate([scheduled, added])
            lags = np.concatenate([lags, beyond["lag"]])
            charges = np.concatenate([charges, beyond["charge"][NOMINAL_CODE]])
            order = np.argsort(scheduled)
            scheduled, lags, charges = scheduled[order], lags[order], charges[order]
            print(f"note: the lock delays did not bracket the charge's zero {LOCK_STEP * 1e12:.0f} ps apart; "
                  f"{len(added)} lags from {added[0] * 1e12:.1f} to {added[-1] * 1e12:.1f} ps were added")
        offset = zero_crossing(lags, charges)
        gain = local_gain(lags, charges, offset)
        gain_error = charge_gain_error_pct(gain, currents["iup"])
        history = result["settle"][NOMINAL_CODE]
        aligned = result["skew"]
        step = result["step"][NOMINAL_CODE]
        residual = settling_residual(history)
        spreads = spread_pct(up["vsweep"], up["iup"]), spread_pct(down["vsweep"], down["idn"])
        target = ratio_target(switched["t_inv"], result["t_pfd"])

        # switch-in errors at the balance lag, the schedule's lag less the skew of the pins
        dump = None
        if not missing:
            runs = []
            for vctrl in DUMP_VCTRLS:
                point = (vctrl, offset - aligned)
                runs.append(periodic(corner, folder / f"dump_{millivolts(vctrl):04d}", shape, [point],
                                     (NOMINAL_CODE,), DUMP_SETTLE_CYCLES, DUMP_POINT_CYCLES, dump=True, start=point))
            dump = {"errors": np.vstack([run["dump"] for run in runs]),
                    "change": max(run["dump_change"] for run in runs),
                    "step": max(run["step"][NOMINAL_CODE] for run in runs),
                    "cpu": sum(run["cpu"] for run in runs)}
            dump["worst"] = worst(dump["errors"])
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

    iup = currents["iup"]
    idn = currents[f"idn_code{NOMINAL_CODE}"]
    ratio = idn / iup
    print(f"t_pfd_ps = {result['t_pfd'] * 1e12:.2f}")
    print(f"t_inv_ps = {switched['t_inv'] * 1e12:.2f}")
    print(f"t_inv_start_ps = {switched['t_inv_start'] * 1e12:.2f}")
    print(f"t_inv_reset_ps = {switched['t_inv_reset'] * 1e12:.2f}")
    for side, name in (("up", "up"), ("down", "dn")):
        print(f"{name}_lag_start_ps = {switched[side][0] * 1e12:.2f}")
        print(f"{name}_lag_reset_ps = {switched[side][1] * 1e12:.2f}")
    print(f"switching_change_ps = {switched['change'] * 1e12:.3f}")
    print(f"t_gate_ps = {switched['t_gate'] * 1e12:.2f}")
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
    print(f"charge_gain_error_pct = {gain_error:.2f}")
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
    print(f"cp_static_power_uw = {currents['cp_power'] * 1e6:.1f}")
    print(f"iup_spread_pct = {spreads[0]:.3f}")
    print(f"idn_spread_pct = {spreads[1]:.3f}")
    if dump is not None:
        print(f"dump_lag_ps = {offset * 1e12:.2f}")
        for vctrl, (up_error, down_error) in zip(DUMP_VCTRLS, dump["errors"]):
            print(f"dump_error_mv_{millivolts(vctrl):04d}_up = {up_error * 1e3:.2f}")
            print(f"dump_error_mv_{millivolts(vctrl):04d}_dn = {down_error * 1e3:.2f}")
        print(f"dump_change_mv = {dump['change'] * 1e3:.3f}")
        print(f"dump_pss_step_fc = {dump['step'] * 1e15:.4f}")
        print(f"dump_tracking_mv = {dump['worst'] * 1e3:.2f}")
    cpu = currents["cpu"] + divider_cpu + switched["cpu"] + result["cpu"] + wider_cpu + hold_cpu
    print(f"cpu_s = {cpu + (dump['cpu'] if dump else 0.0):.1f}")

    failures = []
    if step > PSS_BOUND:
        failures.append(f"the charge still changes by {step * 1e15:.3f} fC a cycle")
    if missing:
        failures.append(f"jelra_cp in {corner.netlist} has no node {', '.join(missing)}, so the dump node's "
                        "tracking can't be measured")
    elif dump["step"] > PSS_BOUND or dump["change"] > DUMP_SETTLE:
        failures.append("the dump runs are not in periodic steady state: their charge changes by "
                        f"{dump['step'] * 1e15:.3f} fC and their switch-in error by {dump['change'] * 1e3:.3f} mV "
                        "a cycle")
    if failures:
        print(f"pump bench failed: {'; '.join(failures)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
