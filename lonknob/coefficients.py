"""Coefficients file of the trim regression: reading, checking and prediction.

    P_f(k) = exp(b0_f + A' ba_f + K_f(k)' bk_f)          schematic prediction
    P_f(k) x layout_ratio_f                               used for selection

A = (a - mean) / std with the stored standardisation; K_f by the figure's form.

    guard_band g = held-out RMS error of predicted delay, as a fraction (least-current rule)

A file without guard_band serves the margin and median rules; the least-current
rule refuses it (make train writes the field whenever it has held-out dies).
"""

import json
import math
from pathlib import Path

import numpy as np

from lonknob import InputError
from lonknob.samples import CORNERS, LINE_CORNERS
from lonknob.codes import (CURRENT_LIMIT_UA, DELAY_LIMIT_NS, FIGURES, FORMS, GUARDED_RULES, N_CODES, RULES,
                           SIGNATURES, knob_matrix)

DEFAULT = Path(__file__).with_name("coefficients.json")
KNOB_TERMS = {"linear": 3, "quadratic": 5}


def _vector(value, length, where):
    if (not isinstance(value, list) or len(value) != length
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value)):
        raise InputError(f"{where}: expected a list of {length} finite numbers")
    return value


def _number(value, where, positive=False):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
            or (positive and value <= 0):
        raise InputError(f"{where}: expected a {'positive ' if positive else ''}finite number")
    return value


def _field(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise InputError(f"{where}: missing field {key!r}")
    return mapping[key]


def _guard_value(data, path):
    value = _number(data["guard_band"], f"{path}: guard_band")
    if value < 0.0:
        raise InputError(f"{path}: guard_band: expected a fraction of delay, not below 0, got {value:g}")
    return float(value)


def guard_band(data, rule, path="coefficients"):
    """The delay guard band that rule selects with: the stored one for a guarded rule, else 0."""
    if rule not in RULES:
        raise ValueError(f"unknown rule {rule!r}")
    if rule not in GUARDED_RULES:
        return 0.0
    if not isinstance(data, dict) or "guard_band" not in data:
        raise InputError(f"{path}: missing field 'guard_band', which the {rule.replace('_', '-')} rule needs "
                         "(make train writes it from the held-out dies)")
    return _guard_value(data, path)


def check(data, path="coefficients", rules=("margin",)):
    """Raise InputError unless data is a complete coefficients object for the given selection rules."""
    if _field(data, "signatures", path) != list(SIGNATURES):
        raise InputError(f"{path}: signatures must be {list(SIGNATURES)}")
    scale = _field(data, "standardisation", path)
    _vector(_field(scale, "mean", f"{path}: standardisation"), 4, f"{path}: standardisation.mean")
    for value in _vector(_field(scale, "std", f"{path}: standardisation"), 4, f"{path}: standardisation.std"):
        _number(value, f"{path}: standardisation.std", positive=True)
    figures = _field(data, "figures", path)
    ratios = _field(data, "layout_ratio", path)
    for figure in FIGURES:
        model = _field(figures, figure, f"{path}: figures")
        where = f"{path}: figures.{figure}"
        form = _field(model, "form", where)
        if form not in FORMS:
            raise InputError(f"{where}.form: {form!r} is not one of {', '.join(FORMS)}")
        _number(_field(model, "b0", where), f"{where}.b0")
        _vector(_field(model, "ba", where), 4, f"{where}.ba")
        _vector(_field(model, "bk", where), KNOB_TERMS[form], f"{where}.bk")
        _number(_field(ratios, figure, f"{path}: layout_ratio"), f"{path}: layout_ratio.{figure}", positive=True)
    ranges = _field(data, "ranges", path)
    for key in ("span_min", "span_max"):
        _vector(_field(ranges, key, f"{path}: ranges"), 4, f"{path}: ranges.{key}")
    for value in _vector(_field(ranges, "within_sigma", f"{path}: ranges"), 4, f"{path}: ranges.within_sigma"):
        _number(value, f"{path}: ranges.within_sigma", positive=True)
    means = _field(ranges, "corner_means", f"{path}: ranges")
    skewed = ("sf", "fs") if isinstance(means, dict) and {"sf", "fs"} & means.keys() else ()
    for corner in LINE_CORNERS + skewed:
        _vector(_field(means, corner, f"{path}: ranges.corner_means"), 4, f"{path}: ranges.corner_means.{corner}")
    if set(means) - set(CORNERS):
        raise InputError(f"{path}: ranges.corner_means: unknown corner {sorted(set(means) - set(CORNERS))[0]!r}")
    covariance = _field(ranges, "covariance", f"{path}: ranges")
    if not isinstance(covariance, list) or len(covariance) != 4:
        raise InputError(f"{path}: ranges.covariance: expected a 4 x 4 matrix")
    for row in covariance:
        _vector(row, 4, f"{path}: ranges.covariance")
    _number(_field(ranges, "meter_error_v", f"{path}: ranges"), f"{path}: ranges.meter_error_v", positive=True)
    fixed = _field(_field(data, "fixed_code", path), "code", f"{path}: fixed_code")
    if not isinstance(fixed, int) or isinstance(fixed, bool) or not 0 <= fixed < N_CODES:
        raise InputError(f"{path}: fixed_code.code: expected a code index 0..{N_CODES - 1}")
    limits = _field(data, "limits", path)
    if (_field(limits, "delay_ns", f"{path}: limits") != DELAY_LIMIT_NS
            or _field(limits, "idd_ua", f"{path}: limits") != CURRENT_LIMIT_UA):
        raise InputError(f"{path}: limits {limits} differ from {DELAY_LIMIT_NS:g} ns and {CURRENT_LIMIT_UA:g} uA")
    if "guard_band" in data:
        _guard_value(data, path)
    for rule in rules:
        guard_band(data, rule, path)
    return data


def load(path=DEFAULT, rules=("margin",)):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise InputError(f"{path}: no such coefficients file (make train writes it)") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path}, line {error.lineno}, column {error.colno}: not JSON ({error.msg})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None
    return check(data, str(path), rules)


def predict(coefficients, signatures, layout=False):
    """figure -> (n, 32) predictions for signatures (n, 4) V; layout applies layout_ratio."""
    signatures = np.atleast_2d(np.asarray(signatures, dtype=float))
    scale = coefficients["standardisation"]
    a = (signatures - np.array(scale["mean"])) / np.array(scale["std"])
    result = {}
    for figure in FIGURES:
        model = coefficients["figures"][figure]
        log_value = model["b0"] + a @ np.array(model["ba"])
        result[figure] = np.exp(log_value[:, None] + knob_matrix(model["form"]) @ np.array(model["bk"]))
        if layout:
            result[figure] = result[figure] * coefficients["layout_ratio"][figure]
    return result
