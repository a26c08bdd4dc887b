"""Datasheet plot of the threshold trim from a `signoff run signoff/threshold.toml`.

    python -m lonknob.plot_threshold VALUES_CSV OUT_PNG [--run TEXT] [--room]

    e.g. python -m lonknob.plot_threshold build/signoff/threshold/spec/values.csv \\
             docs/threshold-error.png --run "CI run of <commit>"

|V_T(n) - V_t| against the target V_t on the nominal die of each corner, at the
code n chosen from the die's two trip reads (trimmed, lonknob.threshold) and at
the nominal code 10 + V_t / 0.75 mV (untrimmed), the worse of 2.5 V at -40 and
125 C, vcm 0: the rows threshold_trimmed_T and threshold_untrimmed_T of the
run's values.csv (row, where, value, unit, netlist), with the limit 1 mV + 5 %
of V_t. With --room, the rows threshold_trimmed_T_27c and
threshold_untrimmed_T_27c instead: 27 C, 3.3 V, vcm 0, limit 0.5 mV + 3 % of
V_t. The title names the run (--run, else the file) and the netlist view the
rows were simulated on.

A missing file, a file without those rows, a value that is not a finite
number, a unit other than mV or a row given twice for one corner fails with a
one-line error naming the file.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from lonknob import InputError

TARGETS = (0, 10, 20, 30)
ROW = re.compile(r"^threshold_(trimmed|untrimmed)_(\d+)$")
ROOM_ROW = re.compile(r"^threshold_(trimmed|untrimmed)_(\d+)_27c$")
# (rows, limit in mV as (base, share of the target), title's conditions)
CONDITIONS = {"binding": (ROW, (1.0, 0.05), "2.5 V, worse of -40 and 125 C"),
              "room": (ROOM_ROW, (0.5, 0.03), "27 C, 3.3 V")}
COLUMNS = ("row", "where", "value")


def read(path, conditions="binding"):
    """({(kind, corner): {target: mV}}, netlist views) of the binding (or room) rows in a values.csv."""
    pattern = CONDITIONS[conditions][0]
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = list(csv.DictReader(handle))
            header = rows[0].keys() if rows else []
    except FileNotFoundError:
        raise InputError(f"{path}: no such file (the values.csv of a signoff run of signoff/threshold.toml)") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise InputError(f"{path}: cannot read ({error})") from None
    missing = [name for name in COLUMNS if name not in header]
    if rows and missing:
        raise InputError(f"{path}: no column {missing[0]!r}; expected row, where, value, unit, netlist")
    found, views = {}, set()
    for line, row in enumerate(rows, start=2):
        match = pattern.match(row["row"] or "")
        if not match:
            continue
        if not row["value"]:
            continue  # a row the run did not reach: no point, as signoff prints it
        try:
            value = float(row["value"])
        except ValueError:
            raise InputError(f"{path}, line {line}: {row['row']} value {row['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path}, line {line}: {row['row']} value {row['value']!r} is not finite")
        if row.get("unit") not in (None, "mV"):
            raise InputError(f"{path}, line {line}: {row['row']} in {row['unit']!r}, expected mV")
        words = (row["where"] or "").split()
        if not words:
            raise InputError(f"{path}, line {line}: {row['row']} names no corner")
        kind, target, corner = match.group(1), int(match.group(2)), words[0]
        points = found.setdefault((kind, corner), {})
        if target in points:
            raise InputError(f"{path}, line {line}: {row['row']} at {corner} given twice")
        points[target] = value
        if row.get("netlist"):
            views.add(row["netlist"])
    if not found:
        suffix = "_27c" if conditions == "room" else ""
        raise InputError(f"{path}: holds no threshold_trimmed_T{suffix} or threshold_untrimmed_T{suffix} row")
    return found, sorted(views)


def plot(found, out, run, views, conditions="binding"):
    _, (base, share), where = CONDITIONS[conditions]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 3.6))
    corners = sorted({corner for _, corner in found})
    for index, corner in enumerate(corners):
        color = f"C{index}"
        for kind, style in (("trimmed", "-o"), ("untrimmed", ":x")):
            values = found.get((kind, corner), {})
            targets = sorted(values)
            axis.plot(targets, [values[t] for t in targets], style, color=color, label=f"{corner} {kind}")
    axis.plot(TARGETS, [base + share * t for t in TARGETS], "k--", label=f"limit {base:g} mV + {100 * share:g} %")
    axis.set_xlabel("target V_t (mV)")
    axis.set_ylabel("|V_T(n) - V_t| (mV)")
    view = " and ".join(views) if views else "view not given"
    axis.set_title(f"Threshold error, nominal dies, {where} ({view})\n{run}", fontsize=8)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonknob.plot_threshold", description=__doc__.splitlines()[0])
    parser.add_argument("values", metavar="VALUES_CSV", help="values.csv of a signoff run of signoff/threshold.toml")
    parser.add_argument("out", metavar="OUT_PNG", help="the plot to write")
    parser.add_argument("--run", help="the run that made the figures, printed in the title (default: the file)")
    parser.add_argument("--room", action="store_true", help="the 27 C, 3.3 V rows instead of the binding ones")
    args = parser.parse_args(argv)
    conditions = "room" if args.room else "binding"
    try:
        found, views = read(Path(args.values), conditions)
    except InputError as error:
        print(f"lonknob.plot_threshold: {error}", file=sys.stderr)
        return 1
    plot(found, args.out, args.run or f"from {args.values}", views, conditions)
    return 0


if __name__ == "__main__":
    sys.exit(main())
