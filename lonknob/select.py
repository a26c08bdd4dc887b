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

Threshold trim, with --threshold V_t (0 to 30 mV), for each die that has the
vtrip_0 and vthr reads and a bias code (lonknob.threshold):

    n = argmin |V_0 + V_n - V_t|,   V_0 = vtrip_0,   V_n from the five reads

which is the largest normalised margin of a two-sided band, its middle; ties go
to the lower code. thr_code and thr_mv (V_0 + V_n, predicted) follow the bias
code. A die without those reads keeps its bias code, with empty threshold
columns and a note, and does not change the exit status.

    python -m lonknob.select --signatures die.csv [--rule margin|least-current|median]
                             [--coefficients PATH] [--threshold MV]
                             [--threshold-coefficients PATH] [--csv]

The rule, and the threshold target if given, are printed above the table, or
on stderr with --csv, which keeps the table's columns. Exit 0: every die
assigned (warnings allowed); 1: missing or garbled input (a coefficients file
without a field the rule needs included, and with --threshold the threshold
coefficients), nothing on stdout; 2: usage, an unknown rule or a threshold
target that is not a number of 0 to 30 mV included; 3: one or more dies
rejected, the others assigned.
"""

import argparse
import csv
import sys

import numpy as np

from lonknob import InputError, coefficients as coefficient_file, ranges, signatures, threshold
from lonknob.codes import CURRENT_LIMIT_UA, DELAY_FIGURES, DELAY_LIMIT_NS, GUARDED_RULES, RULES, split

TIE = 1e-12
COLUMNS = ("die", "status", "tail_code", "s2_code", "delay_ns", "idd_ua", "score", "note")
THRESHOLD_COLUMNS = COLUMNS[:4] + ("thr_code", "thr_mv") + COLUMNS[4:]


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


def assign_threshold(coefficients, row, a, extra, target_mv):
    """Add thr_code and thr_mv to a die's row; extra: (vtrip_0, vthr) V, NaN where not read."""
    row.update(thr_code=None, thr_mv=None)
    if row["code"] is None:
        return row
    absent = [name for name, value in zip(signatures.OPTIONAL, extra) if not np.isfinite(value)]
    if absent:
        note = f"no {' or '.join(absent)} read, no threshold code"
        row["note"] = "; ".join(filter(None, [row["note"], note]))
        return row
    vtrip_0, vthr = extra
    reads = np.append(np.asarray(a, dtype=float), vthr)
    n, predicted = threshold.choose_threshold(coefficients, reads, vtrip_0, target_mv)
    notes = threshold.notes(coefficients, reads, n, predicted, target_mv)
    row.update(thr_code=n, thr_mv=predicted, note="; ".join(filter(None, [row["note"]] + notes)))
    return row


def _cells(die, row, with_threshold=False):
    if row["code"] is None:
        cells = [die, row["status"], "", "", "", "", "", row["note"]]
    else:
        cells = [die, row["status"], str(row["tail_code"]), str(row["s2_code"]), f"{row['delay_ns']:.2f}",
                 f"{row['idd_ua']:.2f}", f"{row['score']:.3f}", row["note"]]
    if with_threshold:
        cells[4:4] = ["", ""] if row["thr_code"] is None else [str(row["thr_code"]), f"{row['thr_mv']:.2f}"]
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonknob.select",
                                     description="Choose the trim code of each die from its signatures.")
    parser.add_argument("--signatures", required=True,
                        help="CSV: die,vcs_0,vcs_300,vdio_0,vdio_300 in volts, optionally vtrip_0,vthr")
    parser.add_argument("--rule", default="margin", choices=[rule.replace("_", "-") for rule in RULES],
                        help="selection rule (default margin, the specification's)")
    parser.add_argument("--coefficients", default=str(coefficient_file.DEFAULT), help="coefficients JSON")
    parser.add_argument("--threshold", metavar="MV", help="target threshold, 0 to 30 mV: choose the threshold code")
    parser.add_argument("--threshold-coefficients", default=str(threshold.DEFAULT), metavar="PATH",
                        help="threshold coefficients JSON, read with --threshold only")
    parser.add_argument("--csv", action="store_true", help="print CSV instead of a table")
    args = parser.parse_args(argv)
    rule = args.rule.replace("-", "_")
    target_mv = None
    if args.threshold is not None:
        try:
            target_mv = threshold.target(args.threshold)
        except ValueError as error:
            print(f"lonknob.select: --threshold: {error}", file=sys.stderr)
            return 2
    try:
        coefficients = coefficient_file.load(args.coefficients, rules=(rule,))
        threshold_coefficients = None if target_mv is None else threshold.load(args.threshold_coefficients)
        names, values, extra = signatures.read(args.signatures, optional=True)
    except InputError as error:
        print(f"lonknob.select: {error}", file=sys.stderr)
        return 1
    assigned = [assign(coefficients, a, rule) for a in values]
    if target_mv is not None:
        assigned = [assign_threshold(threshold_coefficients, row, a, reads, target_mv)
                    for row, a, reads in zip(assigned, values, extra)]
    columns = COLUMNS if target_mv is None else THRESHOLD_COLUMNS
    rows = [_cells(die, row, target_mv is not None) for die, row in zip(names, assigned)]
    header = sys.stderr if args.csv else sys.stdout
    print(rule_line(coefficients, rule), file=header)
    if target_mv is not None:
        print(f"threshold target: {target_mv:g} mV", file=header)
    if args.csv:
        writer = csv.writer(sys.stdout, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)
    else:
        table = [list(columns)] + [[cell or "-" for cell in row[:-1]] + [row[-1]] for row in rows]
        widths = [max(len(row[i]) for row in table) for i in range(len(columns) - 1)]
        for row in table:
            print(("  ".join(cell.ljust(width) for cell, width in zip(row, widths)) + "  " + row[-1]).rstrip())
    return 3 if any(row["status"] == "reject" for row in assigned) else 0

if __name__ == "__main__":
    sys.exit(main())
