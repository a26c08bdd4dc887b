"""Datasheet plot of the threshold trim from a `signoff run signoff/threshold.toml`.

    python -m lonknob.plot_threshold build/signoff/threshold/spec/values.csv docs/threshold-error.png

|V_0 + V_n - V_t| against the target V_t on the nominal die of each corner, at
the code chosen from the die's reads (trimmed) and at the nominal code
4 + V_t / 1.25 mV (untrimmed), the worse of 2.5 V at -40 and 125 C, vcm 0 (rows
threshold_trimmed_T and threshold_untrimmed_T), with the everywhere limit
1 mV + 5 % of V_t.
"""

import csv
import re
import sys
from pathlib import Path

TARGETS = (0, 10, 20, 30)
ROW = re.compile(r"^threshold_(trimmed|untrimmed)_(\d+)$")


def read(path):
    """{(kind, corner): {target: mV}} of the binding rows in a values.csv."""
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            match = ROW.match(row["row"])
            if not match or not row["value"]:
                continue
            corner = row["where"].split()[0]
            found.setdefault((match.group(1), corner), {})[int(match.group(2))] = float(row["value"])
    if not found:
        raise SystemExit(f"plot_threshold: {path} holds no threshold_trimmed or threshold_untrimmed row")
    return found


def plot(found, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 3.6))
    corners = sorted({corner for _, corner in found})
    for index, corner in enumerate(corners):
        color = f"C{index}"
        for kind, style in (("trimmed", "-o"), ("untrimmed", ":x")):
            values = found.get((kind, corner), {})
            targets = [t for t in TARGETS if t in values]
            axis.plot(targets, [values[t] for t in targets], style, color=color, label=f"{corner} {kind}")
    axis.plot(TARGETS, [1 + 0.05 * t for t in TARGETS], "k--", label="limit 1 mV + 5 %")
    axis.set_xlabel("target V_t (mV)")
    axis.set_ylabel("|V_0 + V_n - V_t| (mV)")
    axis.set_title("Threshold error, nominal dies, 2.5 V, -40 and 125 C (extracted core)", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m lonknob.plot_threshold VALUES_CSV OUT_PNG", file=sys.stderr)
        return 2
    plot(read(Path(argv[0])), argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
