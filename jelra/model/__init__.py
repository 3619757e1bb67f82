"""The behavioural loop: oscillator, divider, detector and pump fitted at a corner, around the kit filter."""

import json
from pathlib import Path

from jelra.model.fitting import Fit, fit
from jelra.model.runs import cold_start, lock_time, phase_step

TYPICAL = Path(__file__).resolve().parent.parent.parent / "model" / "typical_fit.json"


def typical_fit(path=TYPICAL):
    """The tt fit committed in model/typical_fit.json, for benches that have no corner."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; write it with python3 -m jelra.model --write-typical")
    data = json.loads(path.read_text())
    if "fit" not in data or "generated" not in data:
        raise ValueError(f"{path} is not a fit written by python3 -m jelra.model")
    return Fit.from_json(json.dumps(data["fit"]))


__all__ = ["Fit", "fit", "phase_step", "cold_start", "lock_time", "typical_fit"]
