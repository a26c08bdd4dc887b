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

Threshold trim, with --threshold V_t (0 to 30 mV). The die file may carry
four more columns: trip_tail and trip_s2, the bias code the trip points were
read at, and vtrip_0 and vtrip_63, the trip points V_T(0) and V_T(63) in volts
at threshold codes 0 and 63, read with thr_en high at that bias code, 27 C,
3.3 V, vcm 0. The bias code is chosen as above, from the four signatures
alone; then, with the shape g of lonknob/threshold.json (lonknob.threshold),

    V_T(n) = V_T(0) + (V_T(63) - V_T(0)) g(n),   n = argmin |V_T(n) - V_t|

the largest normalised margin of a two-sided band, its middle; ties go to the
lower code. thr_code and thr_mv (V_T(n), predicted) follow the bias code.

A die without the trip columns, or with all four empty, keeps its bias code,
with empty threshold columns and a note, and does not change the exit status.
A die is rejected, its error in the note and on stderr, when its trips were read
at a bias code other than the one chosen here (the trip point moves between
bias codes: read them again at the chosen code), when some of the four are
empty, or when one is garbled: a bias code that is not an integer in range, a
read that is not a finite number within +-TRIP_MAX_V (millivolts written as
volts fail), V_T(63) not above V_T(0), or a span V_T(63) - V_T(0) beyond a
factor 2 of the nominal 63 x 0.75 mV. Without --threshold the four columns are
not read.

    python -m lonknob.select --signatures die.csv [--rule margin|least-current|median]
                             [--coefficients PATH] [--threshold MV]
                             [--threshold-coefficients PATH] [--csv]

    die file: die,vcs_0,vcs_300,vdio_0,vdio_300[,trip_tail,trip_s2,vtrip_0,vtrip_63]

The rule, and the threshold target if given, are printed above the table, or
on stderr with --csv, which keeps the table's columns. Exit 0: every die
assigned (warnings allowed); 1: missing or garbled input (a coefficients file
without a field the rule needs included, and with --threshold the threshold
shape file), nothing on stdout; 2: usage, an unknown rule or a threshold
target that is not a number of 0 to 30 mV included; 3: one or more dies
rejected, the others assigned.
"""

import argparse
import csv
import sys

import numpy as np

from lonknob import InputError, coefficients as coefficient_file, ranges, signatures, threshold
from lonknob.codes import (CURRENT_LIMIT_UA, DELAY_FIGURES, DELAY_LIMIT_NS, GUARDED_RULES, RULES, S2_CODES,
                           SIGNATURES, TAIL_CODES, split)

TIE = 1e-12
COLUMNS = ("die", "status", "tail_code", "s2_code", "delay_ns", "idd_ua", "score", "note")
THRESHOLD_COLUMNS = COLUMNS[:4] + ("thr_code", "thr_mv") + COLUMNS[4:]
TRIP_COLUMNS = ("trip_tail", "trip_s2", "vtrip_0", "vtrip_63")
TRIP_MAX_V = 1e-3 * threshold.TRIP_MAX_MV  # the trip reads' plausible range, lonknob.threshold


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


# DIE FILE

def read_dies(path):
    """(die names, signatures (n, 4) V in SIGNATURES order, trip cells) of a die file: the
    signature table of lonknob.signatures (its checks and messages) with the optional
    TRIP_COLUMNS; trip cells is one {column: text} a die, with 'where' (file and line).
    The trip cells are checked per die by trip_reads, so that one die's bad reads
    reject that die only."""
    return signatures.read(path, extra=TRIP_COLUMNS)


def trip_reads(cells):
    """((trip_tail, trip_s2), V_T(0) mV, V_T(63) mV) of one die's trip cells, None when all four are
    empty or absent; InputError, naming the column, for partial or garbled reads."""
    given = [name for name in TRIP_COLUMNS if cells.get(name)]
    if not given:
        return None
    if len(given) < len(TRIP_COLUMNS):
        empty = [name for name in TRIP_COLUMNS if name not in given]
        raise InputError(f"partial trip reads, {', '.join(empty)} empty "
                         f"({', '.join(TRIP_COLUMNS)}: all four or none)")
    code = []
    for name, count in (("trip_tail", TAIL_CODES), ("trip_s2", S2_CODES)):
        text = cells[name]
        if not text.isdigit() or not 0 <= int(text) < count:
            raise InputError(f"column {name}: {text!r} is not a bias code 0..{count - 1}")
        code.append(int(text))
    volts = []
    for name in ("vtrip_0", "vtrip_63"):
        text = cells[name]
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"column {name}: {text!r} is not a number") from None
        if not np.isfinite(value):
            raise InputError(f"column {name}: {text!r} is not finite")
        if abs(value) > TRIP_MAX_V:
            raise InputError(f"column {name}: {value:g} V outside {-TRIP_MAX_V:g}..{TRIP_MAX_V:g} V "
                             "(millivolts given as volts?)")
        volts.append(value)
    try:
        vt0, vt63 = threshold.plausible_reads(1e3 * volts[0], 1e3 * volts[1])
    except InputError as error:
        raise InputError(f"columns vtrip_0, vtrip_63: {error}") from None
    return tuple(code), vt0, vt63


def assign_threshold(shape, row, cells, target_mv):
    """Add thr_code and thr_mv to a die's row from its trip cells; a die whose trip reads are
    partial, garbled or read at another bias code is rejected, with the error as its note."""
    row.update(thr_code=None, thr_mv=None)
    if row["code"] is None:
        return row
    try:
        reads = trip_reads(cells)
        if reads is not None and reads[0] != (row["tail_code"], row["s2_code"]):
            raise InputError(f"trips read at bias code {reads[0][0]},{reads[0][1]} "
                             f"(trip_tail, trip_s2), but the bias code chosen is "
                             f"{row['tail_code']},{row['s2_code']}: read vtrip_0 and vtrip_63 again at "
                             f"{row['tail_code']},{row['s2_code']}")
    except InputError as error:
        row.update(status="reject", code=None, note=str(error), refused=True)
        return row
    if reads is None:
        note = "no trip reads, no threshold code"
        row["note"] = "; ".join(filter(None, [row["note"], note]))
        return row
    _, vt0, vt63 = reads
    n, predicted = threshold.choose_threshold(shape, vt0, vt63, target_mv)
    notes = threshold.notes(n, predicted, target_mv)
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
                                     description="Choose the bias code of each die from its signatures and, "
                                                 "with --threshold, its threshold code from its trip reads.")
    parser.add_argument("--signatures", required=True,
                        help="CSV: die,vcs_0,vcs_300,vdio_0,vdio_300 in volts, optionally trip_tail,trip_s2 "
                             "(the bias code of the trip reads) and vtrip_0,vtrip_63 (volts, thr_en high)")
    parser.add_argument("--rule", default="margin", choices=[rule.replace("_", "-") for rule in RULES],
                        help="selection rule (default margin, the specification's)")
    parser.add_argument("--coefficients", default=str(coefficient_file.DEFAULT), help="coefficients JSON")
    parser.add_argument("--threshold", metavar="MV",
                        help="target threshold, 0 to 30 mV: choose the threshold code of each die with trip reads")
    parser.add_argument("--threshold-coefficients", default=str(threshold.DEFAULT), metavar="PATH",
                        help="threshold shape JSON (default lonknob/threshold.json), read with --threshold only")
    parser.add_argument("--csv", action="store_true", help="print CSV instead of a table")
    args = parser.parse_args(argv)
    rule = args.rule.replace("-", "_")
    target_mv = None
    if args.threshold is not None:
        try:
            target_mv = threshold.target(args.threshold)
        except InputError as error:
            print(f"lonknob.select: --threshold: {error}", file=sys.stderr)
            return 2
    try:
        coefficients = coefficient_file.load(args.coefficients, rules=(rule,))
        shape = None if target_mv is None else threshold.load(args.threshold_coefficients)
        names, values, trips = read_dies(args.signatures)
    except InputError as error:
        print(f"lonknob.select: {error}", file=sys.stderr)
        return 1
    assigned = [assign(coefficients, a, rule) for a in values]
    if target_mv is not None:
        assigned = [assign_threshold(shape, row, cells, target_mv) for row, cells in zip(assigned, trips)]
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
    for die, row, cells in zip(names, assigned, trips):
        if row.get("refused"):
            print(f"lonknob.select: {cells['where']}: die {die} refused: {row['note']}", file=sys.stderr)
    return 3 if any(row["status"] == "reject" for row in assigned) else 0


if __name__ == "__main__":
    sys.exit(main())
