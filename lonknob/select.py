"""Trim code selection from a die's four signatures.

At every code k, with the layout ratio r_f of each figure:

    d(k) = max over the four delays f of r_f P_f(k)        predicted worst delay, ns
    i(k) = r_idd P_idd(k)                                   predicted current, uA
    eligible:  d(k) (1 + g) <= DELAY_LIMIT_NS  and  i(k) <= CURRENT_LIMIT_UA
    score(k) = min((25 - d) / 25, (60 - i) / 60)

Three rules of "Postproduction Performance Calibration", section "Knob-setting
selection", pick one eligible code:

    margin         highest score, g = 0: the single-sided "distance from
                   specification planes", each margin normalised by its limit
                   (the specification's rule, the default)
    least-current  least i, g = the coefficients' guard band (the held-out RMS
                   error of predicted delay), since the least-current code sits
                   nearest the delay limit, where a prediction error turns into a miss
    median         the code of median i among the eligible ones, g = 0

Ties go to less current, then to the lower code index. With an even number of
eligible codes, median takes the lower of the two middle codes (rank n/2 - 1 of
0..n-1 in that order): both are equally the median, and the tie goes to less
current as in the other rules. Every eligible code meets both limits as
predicted, so the upper one buys only more delay margin, which is the margin
rule's trade.

    python -m lonknob.select --signatures die.csv [--rule margin|least-current|median]
                             [--coefficients PATH] [--csv]

The rule is printed above the table, or on stderr with --csv, which keeps the
table's columns. Exit 0: every die assigned (warnings allowed); 1: missing or
garbled input (a coefficients file without a field the rule needs included),
nothing on stdout; 2: usage, an unknown rule included; 3: one or more dies
rejected, the others assigned.
"""

import argparse
import csv
import sys

import numpy as np

from lonknob import InputError, coefficients as coefficient_file, ranges, signatures
from lonknob.codes import CURRENT_LIMIT_UA, DELAY_FIGURES, DELAY_LIMIT_NS, GUARDED_RULES, RULES, split

TIE = 1e-12
COLUMNS = ("die", "status", "tail_code", "s2_code", "delay_ns", "idd_ua", "score", "note")


def worst_delay(predicted):
    """Largest of the four delays at every code; predicted: figure -> (..., 32)."""
    return np.max(np.stack([predicted[figure] for figure in DELAY_FIGURES]), axis=0)


def score(delay, current):
    return np.minimum((DELAY_LIMIT_NS - delay) / DELAY_LIMIT_NS, (CURRENT_LIMIT_UA - current) / CURRENT_LIMIT_UA)


def choose(delay, current, rule="margin", guard=0.0):
    """Code index chosen from per-code delay and current (32,), or None if none is eligible."""
    if rule not in RULES:
        raise ValueError(f"unknown rule {rule!r}")
    delay, current = np.asarray(delay, dtype=float), np.asarray(current, dtype=float)
    eligible = (delay * (1.0 + guard) <= DELAY_LIMIT_NS) & (current <= CURRENT_LIMIT_UA)
    if not eligible.any():
        return None
    if rule == "margin":
        value = np.where(eligible, score(delay, current), -np.inf)
        eligible &= value >= value.max() - TIE
    candidates = np.flatnonzero(eligible)
    ranked = candidates[np.lexsort((candidates, current[candidates]))]
    return int(ranked[(len(ranked) - 1) // 2] if rule == "median" else ranked[0])


def assign(coefficients, a, rule="margin", guard=None, layout=True):
    """Status and code of one die from its signatures a (4,) V; guard None takes the rule's own.
    layout=False selects from the schematic prediction (every layout ratio 1)."""
    if guard is None:
        guard = coefficient_file.guard_band(coefficients, rule)
    status, notes = ranges.status(coefficients["ranges"], np.asarray(a, dtype=float))
    predicted = coefficient_file.predict(coefficients, a, layout=layout)
    delay, current = worst_delay(predicted)[0], predicted["idd"][0]
    k = choose(delay, current, rule, guard)
    if k is None:
        status = "reject"
        notes.append(f"no code meets {DELAY_LIMIT_NS:g} ns and {CURRENT_LIMIT_UA:g} uA"
                     + (f" with a {100 * guard:.2f} % guard band on delay" if guard else ""))
    row = {"status": status, "code": None, "note": "; ".join(notes)}
    if status != "reject":
        tail_code, s2_code = split(k)
        row.update(code=k, tail_code=tail_code, s2_code=s2_code, delay_ns=float(delay[k]),
                   idd_ua=float(current[k]), score=float(score(delay[k], current[k])))
    return row


def rule_line(coefficients, rule):
    """'rule: least-current, guard band 1.33 % on delay' for the printout."""
    guard = coefficient_file.guard_band(coefficients, rule)
    text = f"rule: {rule.replace('_', '-')}"
    return text + (f", guard band {100 * guard:.2f} % on delay" if rule in GUARDED_RULES else "")


def _cells(die, row):
    if row["code"] is None:
        return [die, row["status"], "", "", "", "", "", row["note"]]
    return [die, row["status"], str(row["tail_code"]), str(row["s2_code"]), f"{row['delay_ns']:.2f}",
            f"{row['idd_ua']:.2f}", f"{row['score']:.3f}", row["note"]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonknob.select",
                                     description="Choose the trim code of each die from its signatures.")
    parser.add_argument("--signatures", required=True, help="CSV: die,vcs_0,vcs_300,vdio_0,vdio_300 in volts")
    parser.add_argument("--rule", default="margin", choices=[rule.replace("_", "-") for rule in RULES],
                        help="selection rule (default margin, the specification's)")
    parser.add_argument("--coefficients", default=str(coefficient_file.DEFAULT), help="coefficients JSON")
    parser.add_argument("--csv", action="store_true", help="print CSV instead of a table")
    args = parser.parse_args(argv)
    rule = args.rule.replace("-", "_")
    try:
        coefficients = coefficient_file.load(args.coefficients, rules=(rule,))
        names, values = signatures.read(args.signatures)
    except InputError as error:
        print(f"lonknob.select: {error}", file=sys.stderr)
        return 1
    rows = [_cells(die, assign(coefficients, a, rule)) for die, a in zip(names, values)]
    print(rule_line(coefficients, rule), file=sys.stderr if args.csv else sys.stdout)
    if args.csv:
        writer = csv.writer(sys.stdout, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    else:
        table = [list(COLUMNS)] + [[cell or "-" for cell in row[:-1]] + [row[-1]] for row in rows]
        widths = [max(len(row[i]) for row in table) for i in range(len(COLUMNS) - 1)]
        for row in table:
            print(("  ".join(cell.ljust(width) for cell, width in zip(row, widths)) + "  " + row[-1]).rstrip())
    return 3 if any(row[1] == "reject" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
