"""Score of one held-out sample record against the coefficients.

    delay_err_ms  = mean over 32 codes x 4 delay figures of (100 (pred - meas) / meas)^2   [%^2]
    meets         = 1 if, at the code chosen from the sample's own signatures, the
                    simulated worst of the four delays (all resolved) <= 25 ns and the
                    simulated current <= 60 uA; else 0 (0 also for a rejected die)
    current_ratio = simulated current at the chosen code / at the coefficients' fixed code
    simulated choice = the code the same rule picks from the sample's simulated figures
                    (each times its layout ratio), an exhaustive search over the 32 codes

meets and current_ratio are the default (margin) rule's, chosen with the layout
ratios; by_rule gives both for every rule of lonknob.select, each choosing with
its own guard band, the other rules from the schematic prediction.

pred is the schematic prediction (no layout ratio), as the records are. An
unresolved measured delay leaves delay_err_ms undefined and raises; a rejected
die has no chosen code, so its current_ratio is undefined (None).

    python -m lonknob.heldout sample.json [--coefficients PATH]

Exit 0: all three figures printed; 1: missing or garbled input, nothing on
stdout; 2: usage; 3: a figure undefined (reason on stderr), the others printed.
"""

import argparse
import sys

import numpy as np

from lonknob import InputError, coefficients as coefficient_file, samples
from lonknob.codes import CURRENT_LIMIT_UA, DELAY_FIGURES, DELAY_LIMIT_NS, RULES, split
from lonknob.select import assign, choose


class UnresolvedDelay(ValueError):
    """A measured delay is null: the relative error is undefined."""


def _sample(record):
    return record if isinstance(record, samples.Sample) else samples.from_dict(record)


def relative_errors(sample, coefficients):
    """(pred - meas) / meas, (4, 32), NaN where the measured delay is unresolved."""
    predicted = coefficient_file.predict(coefficients, sample.signatures)
    return np.stack([predicted[f][0] / sample.figures[f] - 1.0 for f in DELAY_FIGURES])


def delay_error(sample, coefficients):
    if sample.unresolved:
        where = ", ".join(f"{figure} code {k}" for figure, k in sample.unresolved)
        raise UnresolvedDelay(f"{sample.name}: delay_err_ms undefined, unresolved delay at {where}")
    return float(np.mean((100.0 * relative_errors(sample, coefficients)) ** 2))


def outcome(sample, coefficients, rule="margin", guard=None, layout=True):
    """Chosen code and its simulated result: status, code, note, meets, current_ratio."""
    row = assign(coefficients, sample.signatures, rule, guard, layout)
    result = {"status": row["status"], "code": row["code"], "note": row["note"], "meets": 0,
              "current_ratio": None, "miss": "rejected" if row["code"] is None else ""}
    if row["code"] is None:
        return result
    k = row["code"]
    delays = np.array([sample.figures[figure][k] for figure in DELAY_FIGURES])
    current = sample.figures["idd"][k]
    worst = float(np.max(delays)) if np.all(np.isfinite(delays)) else None
    if worst is None:
        result["miss"] = f"unresolved delay at tail_code {split(k)[0]} s2_code {split(k)[1]}"
    elif worst > DELAY_LIMIT_NS:
        result["miss"] = f"delay {worst:.2f} ns > {DELAY_LIMIT_NS:g} ns"
    elif current > CURRENT_LIMIT_UA:
        result["miss"] = f"current {current:.2f} uA > {CURRENT_LIMIT_UA:g} uA"
    result["meets"] = 0 if result["miss"] else 1
    result["worst_delay_ns"] = worst
    result["idd_ua"] = float(current)
    result["current_ratio"] = float(current / sample.figures["idd"][coefficients["fixed_code"]["code"]])
    return result


def simulated_choice(sample, coefficients, rule="margin", guard=None):
    """The code that the same rule picks from the sample's own simulated figures, searched over all 32 codes."""
    if guard is None:
        guard = coefficient_file.guard_band(coefficients, rule)
    ratio = coefficients["layout_ratio"]
    delay = np.max([sample.figures[figure] * ratio[figure] for figure in DELAY_FIGURES], axis=0)
    return choose(delay, sample.figures["idd"] * ratio["idd"], rule, guard)


def by_rule(record, coefficients):
    """rule -> outcome of one die for every selection rule, each with its own guard band.

    The default rule selects as CI's locked rows do, with the layout ratios; the others from the
    schematic prediction, as the dies judged are schematic: least current chooses at the delay
    limit, and its guard band covers the prediction's error, not the 6 to 9 % by which the
    extracted core is faster. A rule that the coefficients cannot serve (a missing guard band)
    maps to {"meets": None, "current_ratio": None, "error": reason}: undefined, never a miss or
    a pass.
    """
    sample = _sample(record)
    result = {}
    for rule in RULES:
        try:
            result[rule] = outcome(sample, coefficients, rule, layout=rule == "margin")
        except InputError as error:
            result[rule] = {"meets": None, "current_ratio": None, "code": None, "error": str(error)}
    return result


def score(record, coefficients):
    """delay_err_ms, meets, current_ratio (and the chosen code) of one record; raises on a null delay."""
    sample = _sample(record)
    coefficient_file.check(coefficients)
    result = outcome(sample, coefficients)
    return {"delay_err_ms": delay_error(sample, coefficients), "meets": result["meets"],
            "current_ratio": result["current_ratio"], "status": result["status"], "code": result["code"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonknob.heldout",
                                     description="Score one held-out sample record against the coefficients.")
    parser.add_argument("sample", help="sample record JSON of the sweep bench")
    parser.add_argument("--coefficients", default=str(coefficient_file.DEFAULT), help="coefficients JSON")
    args = parser.parse_args(argv)
    try:
        coefficients = coefficient_file.load(args.coefficients)
        sample = samples.load(args.sample)
    except InputError as error:
        print(f"lonknob.heldout: {error}", file=sys.stderr)
        return 1
    lines, undefined = [], []
    try:
        lines.append(f"delay_err_ms = {delay_error(sample, coefficients):.6g}")
    except UnresolvedDelay as error:
        undefined.append(str(error))
    result = outcome(sample, coefficients)
    lines.append(f"meets = {result['meets']}")
    if result["current_ratio"] is None:
        undefined.append(f"{sample.name}: current_ratio undefined, die rejected ({result['note']})")
    else:
        lines.append(f"current_ratio = {result['current_ratio']:.6g}")
    if result["miss"] and result["code"] is not None:
        print(f"lonknob.heldout: {sample.name}: chosen code misses: {result['miss']}", file=sys.stderr)
    print("\n".join(lines))
    for message in undefined:
        print(f"lonknob.heldout: {message}", file=sys.stderr)
    return 3 if undefined else 0


if __name__ == "__main__":
    sys.exit(main())
