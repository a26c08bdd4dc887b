"""Threshold trim: the threshold at every code from two trip reads and a trained shape.

The leaf moves the trip point by nominally (n - 10) x 0.75 mV, n = 0..63, code
10 the zero step, so -7.5 to +39.75 mV. The tester reads, with thr_en high at
the die's chosen bias code (27 C, 3.3 V, vcm 0), the trip points V_T(0) and
V_T(63) at threshold codes 0 and 63. Between them

    V_T(n) = V_T(0) + (V_T(63) - V_T(0)) g(n),      g(0) = 0,  g(63) = 1

g is the step's shape, the mean over the training records r of their
normalised trips

    g_r(n) = (V_r(n) - V_r(0)) / (V_r(63) - V_r(0))

at the record codes RECORD_CODES, linear between them; its spread (std, ddof 0,
across the records) is kept beside it. No signature enters the step: the two
reads carry the die's offset and its step's gain, the shape only the leaf's
non-linearity (lonknob.threshold_train).

For a target V_t of 0 to 30 mV the code is the one whose predicted threshold is
nearest the target,

    n = argmin |V_T(n) - V_t|

which, for a two-sided band around V_t, is the code of largest normalised
margin ("Postproduction Performance Calibration", section "Knob-setting
selection"). Ties (within TIE_MV) go to the lower code: its threshold is the
lower of the two, so OUT rises at the smaller reverse current.

choose_threshold refuses reads that are not finite or not ordered
(V_T(63) <= V_T(0)); lonknob.select also refuses a die's reads unless
plausible_reads takes them: each within +-TRIP_MAX_MV and V_T(63) - V_T(0)
within a factor SPAN_FACTOR of the nominal 47.25 mV.

Without a die's reads, nominal_code(V_t) = 10 + round(V_t / 0.75 mV), halves
rounded up, clipped to 0..63: the untrimmed code.

lonknob/threshold.json holds the shape:

    {"codes": 64, "reset_code": 10, "step_mv": 0.75, "record_codes": [...],
     "shape": [64], "shape_spread": [64], "records": N, "source": "..."}

The committed file is the trained shape of `make train-threshold`, or until
then the placeholder g(n) = n / 63 of `python -m lonknob.threshold_train
--nominal`, whose source says "nominal, not trained". load() and check() raise
InputError for a missing or garbled field, and for a shape that is not 0 at
code 0 and 1 at code 63, not increasing over the record codes, or not linear
between them.
"""

import json
import math
from pathlib import Path

import numpy as np

from lonknob import InputError

DEFAULT = Path(__file__).with_name("threshold.json")
CODES = 64
RESET_CODE = 10
TOP_CODE = CODES - 1
STEP_MV = 0.75
TARGET_MIN_MV = 0.0
TARGET_MAX_MV = 30.0
RECORD_CODES = (0, 2, 5, 8, 9, 10, 11, 12, 16, 24, 32, 40, 48, 56, 62, 63)
TIE_MV = 1e-9
NOMINAL_SPAN_MV = TOP_CODE * STEP_MV  # V_T(63) - V_T(0), 47.25 mV
# Plausible trip reads: V_T(0) nominally -7.5 mV and V_T(63) +39.75 mV, moved by the
# comparator's offset (about 2.5 mV sigma) and the step's spread (about 2 mV sigma
# at the top code); +-100 mV holds every die, and millivolts written as volts
# (39.75 V) or volts as millivolts (a span of 0.047 mV) fall outside.
TRIP_MAX_MV = 100.0
SPAN_FACTOR = 2.0  # V_T(63) - V_T(0) within 47.25 mV / 2 .. x 2
SHAPE_TOLERANCE = 1e-9  # g(0), g(63) and the linear pieces, as written by threshold_train
FIELDS = ("codes", "reset_code", "step_mv", "record_codes", "shape", "shape_spread", "records", "source")


def nominal_mv(n=None):
    """(n - 10) x 0.75 mV, the nominal step, for every code or the codes n."""
    n = np.arange(CODES) if n is None else np.asarray(n)
    return (n - RESET_CODE) * STEP_MV


def nominal_code(t_mv):
    """10 + round(t / 0.75 mV), halves up, clipped to 0..63."""
    t_mv = float(t_mv)
    if not math.isfinite(t_mv):
        raise InputError(f"threshold target {t_mv!r} mV is not a finite number")
    return int(min(max(RESET_CODE + math.floor(t_mv / STEP_MV + 0.5), 0), TOP_CODE))


def nominal_shape():
    """g(n) = n / 63, the shape of equal steps."""
    return np.arange(CODES) / TOP_CODE


def interpolate(codes, values):
    """Values at every code 0..63, linear between the given codes (which include 0 and 63)."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape or len(codes) < 2:
        raise InputError("interpolation needs as many values as codes, at least two")
    if codes[0] != 0 or codes[-1] != TOP_CODE or np.any(np.diff(codes) <= 0):
        raise InputError(f"interpolation codes {codes.astype(int).tolist()} are not increasing from 0 to {TOP_CODE}")
    return np.interp(np.arange(CODES), codes, values)


def target(value):
    """A target threshold in mV as a float; InputError unless a number in 0..30."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise InputError(f"threshold target {value!r} is not a number of mV") from None
    if not math.isfinite(number) or not TARGET_MIN_MV <= number <= TARGET_MAX_MV:
        raise InputError(f"threshold target {value!r} mV is outside {TARGET_MIN_MV:g} to {TARGET_MAX_MV:g} mV")
    return number


def shape_of(data):
    """The shape g (64,) from a threshold.json object or from the shape itself."""
    shape = data["shape"] if isinstance(data, dict) else data
    shape = np.asarray(shape, dtype=float)
    if shape.shape != (CODES,):
        raise InputError(f"a shape of {CODES} values is needed, got shape {shape.shape}")
    return shape


def _reads(vt0_mv, vt63_mv):
    """The two trip reads as floats in mV; InputError unless finite with V_T(63) above V_T(0)."""
    values = []
    for name, value in (("V_T(0)", vt0_mv), ("V_T(63)", vt63_mv)):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise InputError(f"trip read {name} = {value!r} is not a number of mV") from None
        if not math.isfinite(number):
            raise InputError(f"trip read {name} = {value!r} is not a finite number of mV")
        values.append(number)
    if values[1] <= values[0]:
        raise InputError(f"trip read V_T(63) = {values[1]:.4g} mV is not above V_T(0) = {values[0]:.4g} mV "
                         "(swapped reads, or the leaf not stepping)")
    return values


def plausible_reads(vt0_mv, vt63_mv):
    """The two trip reads in mV, once finite, ordered, within +-TRIP_MAX_MV and of a span
    within a factor SPAN_FACTOR of the nominal 47.25 mV; InputError otherwise."""
    vt0, vt63 = _reads(vt0_mv, vt63_mv)
    for name, value in (("V_T(0)", vt0), ("V_T(63)", vt63)):
        if abs(value) > TRIP_MAX_MV:
            raise InputError(f"trip read {name} = {value:g} mV beyond +-{TRIP_MAX_MV:g} mV (a read in the wrong unit?)")
    span = vt63 - vt0
    if not NOMINAL_SPAN_MV / SPAN_FACTOR <= span <= NOMINAL_SPAN_MV * SPAN_FACTOR:
        raise InputError(f"trip reads V_T(63) - V_T(0) = {span:.4g} mV, beyond a factor {SPAN_FACTOR:g} of the "
                         f"nominal {NOMINAL_SPAN_MV:g} mV")
    return vt0, vt63


def predict_mv(shape, vt0_mv, vt63_mv, n=None):
    """V_T(n) = V_T(0) + (V_T(63) - V_T(0)) g(n) in mV, at the codes n (every code if None)."""
    g = shape_of(shape)
    vt0, vt63 = float(vt0_mv), float(vt63_mv)
    predicted = vt0 + (vt63 - vt0) * (g if n is None else g[np.asarray(n)])
    return float(predicted) if np.ndim(predicted) == 0 else predicted


def nearest(threshold_mv, target_mv):
    """Code whose threshold (64,) mV is nearest the target; ties to the lower code."""
    distance = np.abs(np.asarray(threshold_mv, dtype=float) - target_mv)
    return int(np.flatnonzero(distance <= distance.min() + TIE_MV)[0])


def choose_threshold(data, vt0_mv, vt63_mv, target_mv):
    """(n, predicted V_T(n) in mV) for one die from its trip reads V_T(0), V_T(63) in mV.

    InputError for a target outside 0..30 mV, a read that is not a finite number
    or V_T(63) not above V_T(0)."""
    target_mv = target(target_mv)
    vt0, vt63 = _reads(vt0_mv, vt63_mv)
    predicted = predict_mv(data, vt0, vt63)
    n = nearest(predicted, target_mv)
    return n, float(predicted[n])


def notes(n, predicted_mv, target_mv):
    """Warnings for one die's choice: a target past the trim's reach."""
    if (n == 0 and target_mv < predicted_mv) or (n == TOP_CODE and target_mv > predicted_mv):
        return [f"threshold target {target_mv:g} mV beyond the trim's reach, {predicted_mv:.2f} mV at code {n}"]
    return []


# SHAPE FILE

def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _numbers(value, length, where):
    if not isinstance(value, list) or len(value) != length or not all(_number(v) for v in value):
        raise InputError(f"{where}: expected a list of {length} finite numbers")
    return np.array(value, dtype=float)


def check(data, path="threshold shape"):
    """Raise InputError unless data is a complete threshold.json object; returns it."""
    if not isinstance(data, dict):
        raise InputError(f"{path}: not a JSON object")
    for key in FIELDS:
        if key not in data:
            raise InputError(f"{path}: missing field {key!r}")
    for key, expected in (("codes", CODES), ("reset_code", RESET_CODE), ("step_mv", STEP_MV)):
        if not _number(data[key]) or data[key] != expected:
            raise InputError(f"{path}: {key} is {data[key]!r}, expected {expected!r}")
    codes = data["record_codes"]
    if (not isinstance(codes, list) or len(codes) < 2
            or not all(isinstance(c, int) and not isinstance(c, bool) for c in codes)
            or codes[0] != 0 or codes[-1] != TOP_CODE or any(b <= a for a, b in zip(codes, codes[1:]))):
        raise InputError(f"{path}: record_codes {codes!r} is not a list of codes increasing from 0 to {TOP_CODE}")
    shape = _numbers(data["shape"], CODES, f"{path}: shape")
    if abs(shape[0]) > SHAPE_TOLERANCE or abs(shape[TOP_CODE] - 1.0) > SHAPE_TOLERANCE:
        raise InputError(f"{path}: shape is {shape[0]:g} at code 0 and {shape[TOP_CODE]:g} at code {TOP_CODE}, "
                         "expected 0 and 1")
    at_codes = shape[codes]
    if np.any(np.diff(at_codes) <= 0):
        k = int(np.flatnonzero(np.diff(at_codes) <= 0)[0])
        raise InputError(f"{path}: shape does not increase from code {codes[k]} to code {codes[k + 1]}")
    between = np.abs(interpolate(codes, at_codes) - shape)
    if between.max() > SHAPE_TOLERANCE:
        raise InputError(f"{path}: shape at code {int(np.argmax(between))} is not linear between the record codes")
    spread = _numbers(data["shape_spread"], CODES, f"{path}: shape_spread")
    if spread.min() < 0:
        raise InputError(f"{path}: shape_spread at code {int(np.argmin(spread))} is negative")
    records = data["records"]
    if not isinstance(records, int) or isinstance(records, bool) or records < 0 or records == 1:
        raise InputError(f"{path}: records is {records!r}, expected 0 (nominal shape) or a count of 2 or more")
    if not isinstance(data["source"], str) or not data["source"].strip():
        raise InputError(f"{path}: source is {data['source']!r}, expected a description")
    return data


def load(path=DEFAULT):
    """The checked threshold.json object at path."""
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise InputError(f"{path}: no such threshold shape file "
                         "(python -m lonknob.threshold_train writes it)") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path}, line {error.lineno}, column {error.colno}: not JSON ({error.msg})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None
    return check(data, str(path))
