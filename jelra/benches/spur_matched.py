"""Spur of the same loop with a matched pump, for the comparison with the ratioed pump (make spur-matched).

The run folder gets a copy of the configured netlist in which the down mirror's output units, the cascode and
source devices under the pair that steers the sink into the pump output, are narrowed until Idn = Iup at the
nominal trim code. The sink reference is left as drawn. The devices are found by their connections, so the same code serves
the schematic and the extracted pump. The spur is then measured as in bench spur, at the nominal code only.
"""

import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from jelra import spice
from jelra.benches import spur
from jelra.characterise import pump

CELL = "jelra_cp"
OUT_PORT, GROUND_PORT = 10, 1
MATCH_TOLERANCE = 2e-3
MATCH_ROUNDS = 4

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(.*)$")


def logical_lines(text):
    """Netlist lines with their continuations joined, and the physical lines each one came from."""
    lines, spans = [], []
    for number, line in enumerate(text.splitlines()):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            spans[-1].append(number)
        else:
            lines.append(line)
            spans.append([number])
    return lines, spans


def transistor(line):
    """(name, drain, gate, source, model, parameters) of a kit MOS instance, None for any other line."""
    tokens = line.split("$")[0].split()
    models = [index for index, token in enumerate(tokens) if token.lower().startswith("sky130_fd_pr__") and "fet" in token.lower()]
    if not tokens or tokens[0][0].lower() not in "xm" or not models:
        return None
    index = models[0]
    if index != 5:
        raise ValueError(f"{tokens[0]}: a MOS device needs four nodes before its model")
    parameters = dict(token.lower().split("=", 1) for token in tokens[index + 1:] if "=" in token)
    return tokens[0], tokens[1], tokens[2], tokens[3], tokens[index].lower(), parameters


def subcircuit(lines, name):
    """Index range and ports of one subcircuit among logical lines."""
    start = [index for index, line in enumerate(lines)
             if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name]
    if len(start) != 1:
        raise ValueError(f"the netlist holds {len(start)} definitions of {name}")
    begin = start[0]
    for end in range(begin + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            break
    else:
        raise ValueError(f"{name} has no .ends")
    ports = [token.lower() for token in lines[begin].split()[2:] if "=" not in token]
    return begin, end, ports


def down_mirror(devices, ports):
    """Names of the down mirror's output units: behind the nfet that steers the sink into the output, the cascodes
    on the pair's common node and the sources under them, which share one gate net and end on vss. Raises when the
    chain is not found whole."""
    output, ground = ports[OUT_PORT], ports[GROUND_PORT]
    nfets = {name: device for name, device in devices.items() if "nfet" in device[4]}

    def ends(name):
        return {nfets[name][1].lower(), nfets[name][3].lower()}

    def touching(nets, exclude=()):
        return {name for name in nfets if name not in exclude and ends(name) & nets}

    inner = {name for name in nfets if nfets[name][2].lower() not in ports}
    steering = touching({output}) & inner
    commons = set().union(*(ends(name) for name in steering)) - {output} if steering else set()
    if not commons:
        raise ValueError("no steering device found on the pump output")

    # the sink's sources carry one gate net under most of the candidates; the dump side's device has another
    candidates = (touching(commons) & inner) - steering
    below = {name: touching(ends(name) - commons, candidates) for name in candidates}
    gates = [nfets[other][2].lower() for others in below.values() for other in others]
    if not gates:
        raise ValueError("no down mirror output chain found on the pump output")
    gate = max(sorted(set(gates)), key=gates.count)
    cascodes = {name for name, others in below.items() if any(nfets[other][2].lower() == gate for other in others)}
    sources = set().union(*(below[name] for name in cascodes))
    if any(ground not in ends(name) or nfets[name][2].lower() != gate for name in sources):
        raise ValueError("the down mirror's sources do not all end on vss under one gate net")
    chosen = cascodes | sources
    lengths = {nfets[name][5].get("l") for name in chosen}
    if len(lengths) != 1 or any("w" not in nfets[name][5] for name in chosen):
        raise ValueError(f"the down mirror units are not of one length with a width each: {sorted(map(str, lengths))}")
    return chosen


def scaled(value, factor, add=None):
    """A parameter value times factor (or plus add), its unit suffix kept."""
    match = NUMBER.match(value)
    if not match:
        raise ValueError(f"the parameter value {value!r} is not a number")
    number = float(match[1])
    return f"{number * factor if add is None else number + add:.6g}{match[2]}"


def narrowed(text, factor):
    """The netlist with the down mirror's units narrowed by factor, junctions following the width."""
    lines, spans = logical_lines(text)
    begin, end, ports = subcircuit(lines, CELL)
    devices = {}
    for index in range(begin + 1, end):
        device = transistor(lines[index])
        if device:
            devices[device[0]] = device + (index,)
    chosen = down_mirror({name: device[:6] for name, device in devices.items()}, ports)

    physical = text.splitlines()
    for name in chosen:
        parameters, index = devices[name][5], devices[name][6]
        change = float(scaled(parameters["w"], factor - 1))
        line = lines[index]
        for key in ("w", "ad", "as"):
            if key in parameters:
                line = re.sub(rf"(?i)(\s{key}=)(\S+)", lambda found: found[1] + scaled(found[2], factor), line, count=1)
        for key in ("pd", "ps"):
            if key in parameters:
                line = re.sub(rf"(?i)(\s{key}=)(\S+)", lambda found: found[1] + scaled(found[2], 1, 2 * change), line,
                              count=1)
        first, *rest = spans[index]
        physical[first] = line
        for number in rest:
            physical[number] = None
    return "\n".join(line for line in physical if line is not None) + "\n", sorted(chosen)


def next_factor(tried):
    """Width factor to try next from the (factor, Idn/Iup) pairs so far: scaled by the ratio after the first, then
    by the secant through the last two, because the trim legs that are not narrowed make the ratio fall slower
    than the width."""
    if not tried or any(not (np.isfinite(factor) and np.isfinite(ratio) and factor > 0 and ratio > 0)
                        for factor, ratio in tried):
        raise ValueError("the width factors and ratios must be positive numbers")
    if len(tried) == 1:
        return tried[0][0] / tried[0][1]
    (first, early), (second, late) = tried[-2:]
    if late == early:
        raise ValueError("the ratio did not move between the last two widths")
    factor = second + (1 - late) * (second - first) / (late - early)
    if not 0 < factor <= 1:
        raise ValueError(f"the secant asks for a width factor of {factor:.4f}")
    return factor


def matched_corner(corner, folder):
    """A corner whose netlist has Idn = Iup at the nominal code, found by rescaling the units until the op points
    agree. Returns the corner, the ratio reached, the devices changed, the factor and the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    original = corner.netlist.read_text()
    currents = pump.static(corner, folder / "ratioed", sweeps=False)
    cpu = currents["cpu"]
    ratio = currents[f"idn_code{pump.NOMINAL_CODE}"] / currents["iup"]
    tried = [(1.0, ratio)]
    for round_ in range(MATCH_ROUNDS):
        factor = next_factor(tried)
        text, devices = narrowed(original, factor)
        path = folder / "cells_matched.spice"
        path.write_text(text)
        variant = spice.Corner(dict(os.environ, SIGNOFF_NETLIST=str(path), SIGNOFF_DIR=str(folder)))
        currents = pump.static(variant, folder / f"match{round_}", sweeps=False)
        cpu += currents["cpu"]
        ratio = currents[f"idn_code{pump.NOMINAL_CODE}"] / currents["iup"]
        tried.append((factor, ratio))
        if abs(ratio - 1) <= MATCH_TOLERANCE:
            return variant, ratio, devices, factor, cpu
    raise ValueError(f"Idn/Iup is {ratio:.4f} after {MATCH_ROUNDS} rescalings of the down mirror")


def main():
    corner = spice.Corner()
    folder = corner.folder
    variant, ratio, devices, factor, match_cpu = matched_corner(corner, folder / "matched")

    # the oscillator is the same in both netlists, so the lock point is taken on the configured one
    with ProcessPoolExecutor(max_workers=spice.WORKERS) as pool:
        setting, shared_cpu = spur.prepare(variant, folder, pool, lock=corner)
        results = spur.search(setting, pool, first=(pump.NOMINAL_CODE,), codes=(pump.NOMINAL_CODE,))

    result = results[pump.NOMINAL_CODE]
    figures = {
        "spur_dbc": result.spur_dbc,
        "ripple_mv": result.amplitude * 1e3,
        "ratio": ratio,
        "width_factor": factor,
        "units_changed": len(devices),
        "kvco_mhz_per_v": setting.tuning.k1 / 1e6,
        "balance_lag_ps": result.balance.lag * 1e12,
        "drift_fc": result.drift * 1e15,
        "pss_step_fc": result.balance.step * 1e15,
        "cpu_s": match_cpu + shared_cpu + result.cpu,
    }
    (folder / "matched" / "devices.txt").write_text("\n".join(devices) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if spur.drift_faults(results):
        raise spice.SimulationError(f"vctrl drifts by {result.drift * 1e15:.2f} fC a cycle, more than "
                                    f"{spur.DRIFT_BOUND * 1e15:.0f} fC")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as fault:
        print(f"matched spur bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
