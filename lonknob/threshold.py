"""Threshold trim: the step of each code, predicted from five DC reads, and the code for a target.

    V_nom(n) = (n - 4) x 1.25 mV                       n = 0..31, reset code 4
    ln|V_n|  = b0 + A' ba + K(n)' bk                   n != 4
    V_n      = sign(n - 4) exp(b0 + A' ba + K(n)' bk),  V_4 = 0
    K(n)     = (ln|V_nom(n)|, [n < 4])                 V in mV

A = the five reads a = (vcs_0, vcs_300, vdio_0, vdio_300, vthr) standardised
with the training mean and std (ddof 0), as for the bias figures (lonknob.fit).
vthr carries the step's own reference (4 I_u R), which no signature of the
pair's nodes sees; the indicator lets the steps below the reset code have
their own gain.

OUT rises when the switch node is V_0 + V_n above power ground, V_0 being the
die's trip point at the reset code (the vtrip_0 read). For a target V_t of
0 to 30 mV:

    n = argmin |V_0 + V_n - V_t|

For a two-sided band the code of largest normalised margin is the one nearest
its middle ("Postproduction Performance Calibration", section "Knob-setting
selection"), so the nearest code is the same rule. Ties (within TIE_MV) go to
the lower code: its threshold is the lower of the two, so OUT rises at the
smaller reverse current.
"""

import json
import math
from pathlib import Path

import numpy as np

from lonknob import InputError
from lonknob.codes import SIGNATURES

DEFAULT = Path(__file__).with_name("threshold.json")
READS = SIGNATURES + ("vthr",)
CODES = 32
RESET_CODE = 4
STEP_MV = 1.25
KNOBS = ["ln abs V_nom(n), mV", "n < 4"]
TARGET_MIN_MV = 0.0
TARGET_MAX_MV = 30.0
TIE_MV = 1e-9


def nominal_mv():
    return (np.arange(CODES) - RESET_CODE) * STEP_MV


def knob_matrix():
    """K for every code, shape (32, 2); the reset code's row is zero and never used."""
    nominal = nominal_mv()
    magnitude = np.log(np.abs(np.where(nominal == 0.0, 1.0, nominal)))
    below = (np.arange(CODES) < RESET_CODE).astype(float)
    knobs = np.column_stack([magnitude, below])
    knobs[RESET_CODE] = 0.0
    return knobs


def target(value):
    """A target threshold in mV as a float; ValueError unless a number in 0..30."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"threshold target {value!r} is not a number of mV") from None
    if not math.isfinite(number) or not TARGET_MIN_MV <= number <= TARGET_MAX_MV:
        raise ValueError(f"threshold target {value!r} mV is outside {TARGET_MIN_MV:g} to {TARGET_MAX_MV:g} mV")
    return number


def reads_array(reads):
    """The five reads (m, 5) in volts from a mapping by name, a sequence of five or rows of them."""
    if isinstance(reads, dict):
        missing = [name for name in READS if name not in reads]
        if missing:
            raise ValueError(f"reads lack {missing[0]!r}")
        reads = [reads[name] for name in READS]
    array = np.atleast_2d(np.asarray(reads, dtype=float))
    if array.ndim != 2 or array.shape[1] != len(READS):
        raise ValueError(f"expected the reads {', '.join(READS)}, got shape {np.shape(reads)}")
    if not np.all(np.isfinite(array)):
        raise ValueError("a read is not a finite number")
    return array


def predict_step(coefficients, reads):
    """V_n in mV, shape (m, 32), for the reads (m, 5) V in READS order."""
    scale = coefficients["standardisation"]
    a = (reads_array(reads) - np.array(scale["mean"])) / np.array(scale["std"])
    log_step = coefficients["b0"] + a @ np.array(coefficients["ba"])
    step = np.sign(nominal_mv()) * np.exp(log_step[:, None] + knob_matrix() @ np.array(coefficients["bk"]))
    step[:, RESET_CODE] = 0.0
    return step


def nearest(threshold_mv, target_mv):
    """Code whose threshold (32,) mV is nearest the target; ties to the lower code."""
    distance = np.abs(np.asarray(threshold_mv, dtype=float) - target_mv)
    return int(np.flatnonzero(distance <= distance.min() + TIE_MV)[0])


def choose_threshold(coefficients, reads, vtrip_0_volts, target_mv):
    """(n, predicted threshold V_0 + V_n in mV) of one die; reads: the five in volts."""
    target_mv = target(target_mv)
    v0 = float(vtrip_0_volts)
    if not math.isfinite(v0):
        raise ValueError(f"vtrip_0 {vtrip_0_volts!r} is not a finite number of volts")
    threshold = 1e3 * v0 + predict_step(coefficients, reads)[0]
    n = nearest(threshold, target_mv)
    return n, float(threshold[n])


def notes(coefficients, reads, n, predicted_mv, target_mv):
    """Warnings for one die's choice: vthr beyond the training span, a target past the trim's reach."""
    result = []
    vthr = reads_array(reads)[0, READS.index("vthr")]
    low, high = coefficients["vthr_span"]
    if not low <= vthr <= high:
        result.append(f"vthr {1e3 * vthr:.2f} mV outside the training span {1e3 * low:.2f}..{1e3 * high:.2f} mV")
    if (n == 0 and target_mv < predicted_mv) or (n == CODES - 1 and target_mv > predicted_mv):
        result.append(f"threshold target {target_mv:g} mV beyond the trim's reach, "
                      f"{predicted_mv:.2f} mV at code {n}")
    return result


# COEFFICIENTS FILE

def _numbers(value, length, where):
    if (not isinstance(value, list) or len(value) != length
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value)):
        raise InputError(f"{where}: expected a list of {length} finite numbers")
    return value


def _field(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise InputError(f"{where}: missing field {key!r}")
    return mapping[key]


def check(data, path="threshold coefficients"):
    """Raise InputError unless data is a complete threshold coefficients object."""
    if _field(data, "reads", path) != list(READS):
        raise InputError(f"{path}: reads must be {list(READS)}")
    for key, expected in (("knobs", KNOBS), ("reset_code", RESET_CODE), ("step_mv", STEP_MV), ("codes", CODES)):
        if _field(data, key, path) != expected:
            raise InputError(f"{path}: {key} is {data[key]!r}, expected {expected!r}")
    scale = _field(data, "standardisation", path)
    _numbers(_field(scale, "mean", f"{path}: standardisation"), len(READS), f"{path}: standardisation.mean")
    std = _numbers(_field(scale, "std", f"{path}: standardisation"), len(READS), f"{path}: standardisation.std")
    if min(std) <= 0:
        raise InputError(f"{path}: standardisation.std: expected positive numbers")
    _numbers([_field(data, "b0", path)], 1, f"{path}: b0")
    _numbers(_field(data, "ba", path), len(READS), f"{path}: ba")
    _numbers(_field(data, "bk", path), len(KNOBS), f"{path}: bk")
    low, high = _numbers(_field(data, "vthr_span", path), 2, f"{path}: vthr_span")
    if low > high:
        raise InputError(f"{path}: vthr_span: {low:g} above {high:g}")
    return data


def load(path=DEFAULT):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise InputError(f"{path}: no such threshold coefficients file "
                         "(python -m lonknob.threshold_train writes it)") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path}, line {error.lineno}, column {error.colno}: not JSON ({error.msg})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None
    return check(data, str(path))
