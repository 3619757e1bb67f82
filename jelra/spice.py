"""ngspice runs for the project's command benches."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks"

# The KLU sparse solver, for the decks of the detector, pump, bias and filter without the oscillator: their extracted
# detector and pump make the largest matrices, and KLU factors them about a fifth faster on the same time points.
# Paired runs at the default solver are in doc/simulator_options.rst. The oscillator's decks keep the default: a
# tuning sweep with KLU stopped on a varactor (timestep too small), and a whole-loop run gained nothing.
PUMP_SOLVER = "klu"

# With static inputs the detector's latches have more than one DC solution, and which one the operating point
# finds moves with the corner and with the form of the netlist: at ss one extraction started with UP asserted and
# another with wide set. Every transient with the detector starts it idle, in the state that tt finds: both pulse
# latches and both of their followers reset, the long-pulse flag set and the wide register clear.
# One ngspice run at a time in a bench. A sign-off already runs one bench a core, and a bench's side-by-side runs
# load the machine past its cores, where every run takes more CPU time (doc/loop.rst, Simulation settings).
WORKERS = 1

DETECTOR_IDLE = (("ua", 0), ("uc", 0), ("da", 0), ("dc", 0), ("flag", 1), ("m2", 1), ("s1", 1))


def detector_idle(vdd, instance="xpfd"):
    """Initial conditions that start the detector instance idle."""
    return " ".join(f"v({instance}.{node})={level * vdd:g}" for node, level in DETECTOR_IDLE)


# lines that make a run worthless; a failed measure is caught by the caller
_FAULT = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open input file|could not find a valid modelname|"
                    r"^Too (few|many) parameters for subcircuit|Undefined parameter|singular matrix", re.M)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The conditions that signoff hands a command bench through its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(name)]
        if missing:
            raise SimulationError(f"run this bench through signoff sim or signoff run: {', '.join(missing)} not set")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED", "")

    def preamble(self, *parents):
        """Models, corner, the configured cells, then the parents that sit above them."""
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{BLOCKS / parent}"' for parent in parents]
        return "\n".join(lines) + "\n"


def cell_sources(text):
    """Each subcircuit of a signoff netlist with 'extracted' or 'schematic', from the comment lines above it."""
    sources, comments = {}, []
    for line in text.splitlines():
        tokens = line.split()
        if line.startswith("*"):
            comments.append(line.lower())
            continue
        if tokens[:1] and tokens[0].lower() == ".subckt":
            if len(tokens) < 2:
                raise ValueError(f"a .subckt line without a name: {line!r}")
            drawn = any("extracted by" in comment for comment in comments)
            sources[tokens[1].lower()] = "extracted" if drawn else "schematic"
        if tokens:
            comments = []
    if not sources:
        raise ValueError("the netlist holds no subcircuit")
    return sources


def describe_cells(text):
    """'schematic', or which cells are extracted and which are schematic."""
    sources = cell_sources(text)
    drawn = sorted(cell for cell, source in sources.items() if source == "extracted")
    if not drawn:
        return "schematic"
    return f"{', '.join(drawn)} extracted, other cells schematic"


def run(deck, folder, name, timeout_steps=None):
    """Run one deck in batch mode. Returns (log text, CPU seconds). Any error raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    if not deck.lstrip().startswith("*"):
        deck = f"* {name}\n" + deck
    if not re.search(r"(?im)^\.end\s*$", deck):
        deck += "\n.end\n"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    faults = [line.strip() for line in text.split("\n") if _FAULT.search(line)]
    if done.returncode != 0 or faults:
        first = faults[0] if faults else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice {name}: {first}; see {log}")
    return text, after.ru_utime - before.ru_utime


def measures(text, names):
    """The values of named .meas results; a missing or failed one raises SimulationError."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not match or re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{re.escape(name)}\b.*failed", text):
            raise SimulationError(f"measure {name} found nothing")
        found[name] = float(match[1])
    return found


def read_wrdata(path, names):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with open(path) as stream:
        header = stream.readline().split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(header):
        raise SimulationError(f"{path}: {len(header)} names for {table.shape[1]} columns")
    columns = {key.lower(): table[:, index] for index, key in enumerate(header)}
    wanted = [name.lower() for name in names]
    if lost := [name for name in wanted if name not in columns]:
        raise SimulationError(f"{path} has no column {', '.join(lost)}")
    return {name: columns[name] for name in wanted}
