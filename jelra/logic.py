"""The logic as an XSPICE d_cosim model, compiled from rtl/ by Verilator through ngspice's vlnggen."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = [RTL / "jelra_logic.sv", RTL / "jelra_logic_cosim.sv"]
TOP = "jelra_logic_cosim"

INPUTS = ["refo", "fbclk", "wide", "rst_n", "we", "addr0", "addr1"] + [f"wdata{index}" for index in range(8)]
OUTPUTS = (["en", "hold"] + [f"band{index}" for index in range(4)] + [f"p{index}" for index in range(4)]
           + [f"trim{index}" for index in range(3)] + ["lock", "error", "busy"] + [f"rdata{index}" for index in range(8)])

# waits that a bench may shorten, the quiet cycles that declare lock among them; the loss rules are fixed in the RTL
WAITS = {"BIAS_CYCLES": 160, "START_CYCLES": 640, "SETTLE_CYCLES": 32, "TIMEOUT_CYCLES": 640, "LOCK_CYCLES": 64}

OUTPUT_DELAY = 10e-12

_NODE = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


class BuildError(RuntimeError):
    pass


def build(folder, overrides=None):
    """Compile the RTL into a d_cosim library in folder and return its path."""
    overrides = dict(overrides or {})
    unknown = sorted(set(overrides) - set(WAITS))
    if unknown:
        raise BuildError(f"no such wait: {', '.join(unknown)}")
    for name, value in overrides.items():
        if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= WAITS[name]:
            raise BuildError(f"{name} = {value!r}: a wait may only be shortened, to a whole number of cycles")
    missing = [str(source) for source in SOURCES if not source.is_file()]
    if missing:
        raise BuildError(f"missing source: {', '.join(missing)}")

    folder = Path(folder).resolve()
    work = folder / "vlnggen"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    arguments = ["--top-module", TOP] + [f"-G{name}={value}" for name, value in sorted(overrides.items())]
    command = ["ngspice", "vlnggen", "--"] + arguments + [str(source) for source in SOURCES]
    log = work / "vlnggen.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")

    # vlnggen names its library after a source ending in .v, so with .sv sources it writes a bare ".so"
    built = [path for path in work.iterdir() if path.is_file() and path.name.endswith(".so")]
    faults = [line for line in text.splitlines() if re.search(r"^%Error|\*\*\* .*Error \d|\berror:", line)]
    if done.returncode != 0 or faults or len(built) != 1:
        first = faults[0] if faults else f"exit code {done.returncode}, {len(built)} libraries written"
        raise BuildError(f"vlnggen: {first}; see {log}")

    library = folder / f"{TOP}.so"
    shutil.move(built[0], library)
    return library


def _check_nodes(kind, nodes, count):
    nodes = list(nodes)
    if len(nodes) != count:
        raise ValueError(f"{kind}: {len(nodes)} nodes given for {count} bits")
    for node in nodes:
        if not isinstance(node, str) or not _NODE.match(node):
            raise ValueError(f"{kind}: {node!r} is not a digital node name")
    if len(set(nodes)) != len(nodes):
        raise ValueError(f"{kind}: a node is named twice")
    return nodes


def instance(name, library, inputs, outputs):
    """The model line and the d_cosim instance, given node names in the order of INPUTS and OUTPUTS."""
    if not _NODE.match(name):
        raise ValueError(f"{name!r} is not an instance name")
    inputs = _check_nodes("inputs", inputs, len(INPUTS))
    outputs = _check_nodes("outputs", outputs, len(OUTPUTS))
    if set(inputs) & set(outputs):
        raise ValueError("a node is both an input and an output of the logic")

    # d_cosim hands the first node of a list to the top bit of the vector
    model = f"{name}_model"
    return (f".model {model} d_cosim(simulation=\"{Path(library).resolve()}\" delay={OUTPUT_DELAY:g})\n"
            f"a{name} [{' '.join(reversed(inputs))}] [{' '.join(reversed(outputs))}] {model}\n")
