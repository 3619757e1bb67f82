"""Transistor characterisation of a corner, stored in model/characterisation/CORNER.json for the model, loop and
spur benches: the model's tank and pump fit, and the oscillator's lock tunings for N = 30 and 31.

make characterise writes the files. Each records digests of the cells, the corner header with the kit files it
includes, the block files and the measurement code it was taken from, and a bench that reads it fails when any
of them differs from its own run. The loop filter is left out, because every bench fits it afresh.
"""

import hashlib
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from jelra import spice
from jelra.model import fitting
from jelra.tuning import Tuning, tunings

FOLDER = spice.ROOT / "model" / "characterisation"
LIVE_CELLS = ("jelra_lpf",)
BLOCK_FILES = ("jelra_coil.spice", "converter_clock_load.spice", "jelra_divider.spice")
# the measurement code; measure() below only calls fitting.fit and tuning.tunings
CODE_FILES = ("jelra/model/fitting.py", "jelra/tuning.py", "jelra/benches/vco.py", "jelra/benches/pump.py",
              "jelra/spice.py", "jelra/measure/edges.py")
DIVIDES = (30, 31)


class StaleError(spice.SimulationError):
    pass


def digest(data):
    if isinstance(data, str):
        data = data.encode()
    return hashlib.sha256(data).hexdigest()


def subcircuits(text):
    """Text of each subcircuit of a netlist by lower-case name, continuation lines joined."""
    found, name, lines = {}, None, []
    for line in text.replace("\n+", " ").splitlines():
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt":
            if name is not None or len(tokens) < 2:
                raise ValueError(f"a .subckt line out of place: {line!r}")
            name, lines = tokens[1].lower(), [line]
        elif keyword == ".ends":
            if name is None:
                raise ValueError("an .ends line without its .subckt")
            found[name] = "\n".join(lines + [line])
            name = None
        elif name is not None:
            lines.append(line)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    if not found:
        raise ValueError("the netlist holds no subcircuit")
    return found


def header_digest(path):
    """Digest of the corner header with each included file replaced by the digest of its content, so that the
    kit's folder does not enter it."""
    lines = []
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() in (".include", ".lib"):
            if len(tokens) < 2:
                raise ValueError(f"an include without a file: {line!r}")
            included = Path(tokens[1].strip("'\""))
            if not included.is_file():
                raise spice.SimulationError(f"the corner header includes {included}, which is missing")
            lines.append(" ".join([tokens[0].lower(), digest(included.read_bytes())] + tokens[2:]))
        else:
            lines.append(line)
    return digest("\n".join(lines))


def inputs(header, netlist):
    """Digests of everything a characterisation depends on."""
    cells = subcircuits(Path(netlist).read_text())
    return {"header": header_digest(header),
            "cells": {name: digest(text) for name, text in sorted(cells.items()) if name not in LIVE_CELLS},
            "blocks": {name: digest((spice.BLOCKS / name).read_bytes()) for name in BLOCK_FILES},
            "code": {path: digest((spice.ROOT / path).read_bytes()) for path in CODE_FILES}}


def changes(recorded, present):
    """The inputs whose digests differ, or that only one side has."""
    found = []
    if recorded.get("header") != present["header"]:
        found.append("the corner header or the kit files it includes")
    for group in ("cells", "blocks", "code"):
        old, new = recorded.get(group, {}), present[group]
        for name in sorted(set(old) | set(new)):
            if name not in new:
                found.append(f"{name} (not in this run)")
            elif name not in old:
                found.append(f"{name} (not characterised)")
            elif old[name] != new[name]:
                found.append(name)
    return found


@dataclass
class Characterisation:
    fit: fitting.Fit
    tunings: dict


def load(corner, path=None):
    """The corner's characterisation, checked against the header, netlist and code of this run."""
    path = Path(path) if path else FOLDER / f"{corner.name}.json"
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing; write it with make characterise")
    try:
        data = json.loads(path.read_text())
        recorded, corner_name = data["inputs"], data["corner"]
        fit = fitting.Fit.from_json(json.dumps(data["fit"]))
        tuned = {int(divide): Tuning(**values) for divide, values in data["tunings"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as fault:
        raise spice.SimulationError(f"{path} is not a characterisation: {type(fault).__name__}: {fault}") from None
    if corner_name != corner.name or fit.corner != corner.name:
        raise spice.SimulationError(f"{path} holds corner {corner_name}, not {corner.name}")
    if sorted(tuned) != list(DIVIDES):
        raise spice.SimulationError(f"{path} holds tunings for N = {sorted(tuned)}, not {list(DIVIDES)}")
    changed = changes(recorded, inputs(corner.header, corner.netlist))
    if changed:
        raise StaleError(f"{path} was measured on other inputs ({', '.join(changed)}); run make characterise")
    return Characterisation(fit=fit, tunings=tuned)


def with_filter(fit, corner, folder):
    """The fit with R1, C1, C2, the pump's share of C2 and vmid taken afresh from this run's filter and pump."""
    (r1, c1, c2), cpump, vmid, cpu = fitting.read_filter(folder, corner, fit.ctune)
    return replace(fit, r1=r1, c1=c1, c2=c2, cpump=cpump, vmid=vmid, cpu={"filter": cpu})


def measure(corner, folder):
    """The record of a corner: the model fit and the lock tunings, with the digests of their inputs."""
    folder = Path(folder)
    with ProcessPoolExecutor(max_workers=1) as pool:
        tuned = pool.submit(tunings, corner, folder / "vco")
        fit = fitting.fit(corner, folder / "fit")
        found = tuned.result()
    return {"generated": "written by make characterise (python3 -m jelra.model.characterisation through signoff sim "
                         "make/characterise.toml); do not edit",
            "corner": corner.name,
            "source": fit.source,
            "inputs": inputs(corner.header, corner.netlist),
            "fit": json.loads(fit.to_json()),
            "tunings": {str(divide): asdict(found[divide]) for divide in DIVIDES}}


def main():
    corner = spice.Corner()
    record = measure(corner, corner.folder)
    (corner.folder / "characterisation.json").write_text(json.dumps(record, indent=1) + "\n")
    fit = record["fit"]
    print(f"static_offset_ps = {fit['offset'] * 1e12:.3f}")
    print(f"icp_ua = {fit['icp'] * 1e6:.3f}")
    for divide in DIVIDES:
        tuned = record["tunings"][str(divide)]
        print(f"band_n{divide} = {tuned['band']}")
        print(f"vtune_n{divide}_v = {tuned['vtune']:.5f}")
    print(f"cpu_s = {sum(fit['cpu'].values()) + record['tunings']['30']['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as fault:
        print(f"characterisation failed: {fault}", file=sys.stderr)
        sys.exit(1)
