"""Sample records of the sweep bench, one simulated die per JSON file.

    {"corner": "tt", "seed": 11,
     "signatures": {"vcs_0": V, "vcs_300": V, "vdio_0": V, "vdio_300": V},
     "delay_ns": {"rise_cold": [32], "fall_cold": [32], "rise_hot": [32], "fall_hot": [32]},
     "idd_ua": [32], "seconds": s}

List index = code index k = 4 t + s. Seed 0 is the nominal die (no mismatch).
A null delay did not resolve within its window: it is kept as NaN in
`Sample.figures` and every user treats it as a failure, never as a number.
"""

import json
import math
from dataclasses import dataclass, field

import numpy as np

from lonknob import InputError
from lonknob.codes import DELAY_FIGURES, FIGURES, N_CODES, SIGNATURES
from lonknob.signatures import VMAX, VMIN

LINE_CORNERS = ("ss", "tt", "ff")  # the process line: held-out samples and the fixed code
CORNERS = LINE_CORNERS + ("sf", "fs")  # with the skewed corners: the process plane
KEYS = {"corner", "seed", "signatures", "delay_ns", "idd_ua", "seconds"}
OPTIONAL_KEYS = {"view", "generated_by", "newton_iterations", "op_points"}


@dataclass
class Sample:
    name: str
    corner: str
    seed: int
    signatures: np.ndarray  # (4,) volts, SIGNATURES order
    figures: dict  # figure -> (32,) array; NaN = unresolved delay
    seconds: float
    view: str = None
    unresolved: list = field(default_factory=list)  # (figure, code index)
    newton_iterations: int = None  # of the whole sweep, ngspice's rusage
    op_points: int = None


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def from_dict(record, name="record"):
    """Validate one parsed record; InputError names the record and the field."""
    if not isinstance(record, dict):
        raise InputError(f"{name}: not a JSON object")
    missing = KEYS - record.keys()
    if missing:
        raise InputError(f"{name}: missing field {sorted(missing)[0]!r}")
    extra = record.keys() - KEYS - OPTIONAL_KEYS
    if extra:
        raise InputError(f"{name}: unexpected field {sorted(extra)[0]!r}")
    corner, seed = record["corner"], record["seed"]
    if corner not in CORNERS:
        raise InputError(f"{name}: corner {corner!r} is not one of {', '.join(CORNERS)}")
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 0:
        raise InputError(f"{name}: seed {seed!r} is not a whole number >= 0")

    signatures = record["signatures"]
    if not isinstance(signatures, dict) or set(signatures) != set(SIGNATURES):
        raise InputError(f"{name}: signatures must hold exactly {', '.join(SIGNATURES)}")
    for key in SIGNATURES:
        value = signatures[key]
        if not _number(value) or not VMIN <= value <= VMAX:
            raise InputError(f"{name}: signatures.{key} = {value!r} is not a number in "
                             f"{VMIN:g}..{VMAX:g} V")

    delays = record["delay_ns"]
    if not isinstance(delays, dict) or set(delays) != set(DELAY_FIGURES):
        raise InputError(f"{name}: delay_ns must hold exactly {', '.join(DELAY_FIGURES)}")
    figures, unresolved = {}, []
    for key in DELAY_FIGURES:
        values = delays[key]
        if not isinstance(values, list) or len(values) != N_CODES:
            raise InputError(f"{name}: delay_ns.{key} is not a list of {N_CODES}")
        for k, value in enumerate(values):
            if value is None:
                unresolved.append((key, k))
            elif not _number(value) or value <= 0:
                raise InputError(f"{name}: delay_ns.{key}[{k}] = {value!r} is neither a positive number nor null")
        figures[key] = np.array([math.nan if value is None else float(value) for value in values])

    currents = record["idd_ua"]
    if not isinstance(currents, list) or len(currents) != N_CODES:
        raise InputError(f"{name}: idd_ua is not a list of {N_CODES}")
    for k, value in enumerate(currents):
        if not _number(value) or value <= 0:
            raise InputError(f"{name}: idd_ua[{k}] = {value!r} is not a positive number")
    figures["idd"] = np.array(currents, dtype=float)

    seconds = record["seconds"]
    if not _number(seconds) or seconds < 0:
        raise InputError(f"{name}: seconds = {seconds!r} is not a number >= 0")
    view = record.get("view")
    if view is not None and not isinstance(view, str):
        raise InputError(f"{name}: view {view!r} is not a string")
    for key in ("newton_iterations", "op_points"):
        value = record.get(key)
        if value is not None and (not isinstance(value, int) or isinstance(value, bool) or value < 0):
            raise InputError(f"{name}: {key} = {value!r} is not a whole number >= 0")
    return Sample(name, corner, seed, np.array([signatures[key] for key in SIGNATURES], dtype=float),
                  {key: figures[key] for key in FIGURES}, float(seconds), view, unresolved,
                  record.get("newton_iterations"), record.get("op_points"))


def seed_runs(seeds):
    """Seeds as runs: 0, 11..20."""
    runs = []
    for seed in seeds:
        if runs and seed == runs[-1][1] + 1:
            runs[-1][1] = seed
        else:
            runs.append([seed, seed])
    return ", ".join(str(a) if a == b else f"{a}..{b}" for a, b in runs)


def load(path):
    try:
        with open(path, encoding="utf-8") as handle:
            record = json.load(handle)
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path}, line {error.lineno}, column {error.colno}: not JSON ({error.msg})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None
    return from_dict(record, str(path))
