"""Schematic-to-extracted delay ratios of the drawn core, for selection.

    r_f = max over corners c and codes k of  D_f,extracted(c, k) / D_f,schematic(c, k)

for each delay figure f (rise and fall at -40 and 125 C, 2.5 V, vcm 0.3 V) and
for the supply current, on nominal tt, ss and ff dies at codes (0,0), (4,2) and
(7,3). The largest ratio is kept, so that the prediction of a schematic-trained
regression, times r_f, does not fall short of the extracted core.

    python -m lonknob.ratio              the ratio bench: one view's figures at one corner
    python -m lonknob.ratio --write COEFFICIENTS --report REPORT --schematic JSON... --extracted JSON...

The bench runs through `signoff sim` (ratio_schematic lists the core's leaves,
ratio_extracted the drawn core) and writes ratio.json in SIGNOFF_DIR. The
second form pairs the records by corner, writes layout_ratio into the
coefficients file and a table into REPORT.
"""

import argparse
import json
import sys
import time
from pathlib import Path

from lonknob import InputError, deck, sweep
from lonknob.codes import FIGURES, code_index

CODES = ((0, 0), (4, 2), (7, 3))
TEMPS = (("cold", -40), ("hot", 125))
VDD = 2.5
VCM = 0.3
CORNERS = ("tt", "ss", "ff")


def body(vddd):
    lines = deck.conditions(deck.SIGNATURE_TEMP, deck.SIGNATURE_VDD, 0)
    for tail_code, s2_code in CODES:
        lines += deck.current(tail_code, s2_code, vddd)
    for temp_name, temp in TEMPS:
        lines += deck.conditions(temp, VDD, VCM)
        for tail_code, s2_code in CODES:
            lines += deck.delay(tail_code, s2_code, vddd, temp_name)
    return lines


def figures(currents, delays):
    """{code index: {figure: value}} from parsed records; a missing or unresolved figure fails."""
    result = {}
    for tail_code, s2_code in CODES:
        k = code_index(tail_code, s2_code)
        if f"k{k}" not in currents:
            raise sweep.SimulationError(f"current of code ({tail_code},{s2_code}) missing")
        row = {"idd": currents[f"k{k}"]}
        for temp_name, _ in TEMPS:
            found = delays.get(f"k{k}_{temp_name}")
            for edge in ("rise", "fall"):
                if found is None or found[edge] is None:
                    raise sweep.SimulationError(f"{edge} at {temp_name}, code ({tail_code},{s2_code}) did not resolve")
                row[f"{edge}_{temp_name}"] = found[edge]
        result[str(k)] = row
    return result


def bench():
    start = time.monotonic()
    try:
        env = sweep.environment()
        text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vddd"], body(env["vddd"]))
        _, currents, delays = sweep.parse(sweep.run_ngspice(text, env["SIGNOFF_DIR"], "ratio"))
        result = figures(currents, delays)
    except sweep.SimulationError as error:
        print(f"ratio failed: {error}", file=sys.stderr)
        return 1
    record = {"corner": env["SIGNOFF_CORNER"], "figures": result}
    Path(env["SIGNOFF_DIR"], "ratio.json").write_text(json.dumps(record, indent=1) + "\n")
    for k, row in result.items():
        for figure, value in row.items():
            print(f"{figure}_k{k} = {value:.5g}")
    print(f"ratio_seconds = {time.monotonic() - start:.4g}")
    return 0


def load(path):
    """One ratio.json record: its corner and {code: {figure: value}}, every figure positive."""
    try:
        record = json.loads(Path(path).read_text())
        corner, table = record["corner"], record["figures"]
        codes = {str(code_index(*code)) for code in CODES}
        if set(table) != codes:
            raise InputError(f"{path}: codes {sorted(table)} instead of {sorted(codes)}")
        for row in table.values():
            for figure in FIGURES:
                if not isinstance(row[figure], (int, float)) or not row[figure] > 0:
                    raise InputError(f"{path}: {figure} is {row[figure]!r}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        if isinstance(error, InputError):
            raise
        raise InputError(f"{path}: not a ratio record ({error})") from None
    return corner, table


def ratios(schematic, extracted):
    """Per figure, the largest extracted/schematic ratio over the corners both views hold.

    schematic, extracted: {corner: {code: {figure: value}}}; every one of CORNERS must be in both.
    Returns ({figure: ratio}, rows) with rows (corner, code, figure, schematic, extracted, ratio).
    """
    missing = [corner for corner in CORNERS if corner not in schematic or corner not in extracted]
    if missing:
        raise InputError(f"no schematic and extracted pair at {', '.join(missing)}")
    largest, rows = {}, []
    for corner in CORNERS:
        for code, row in schematic[corner].items():
            for figure in FIGURES:
                value = extracted[corner][code][figure] / row[figure]
                rows.append((corner, int(code), figure, row[figure], extracted[corner][code][figure], value))
                largest[figure] = max(largest.get(figure, value), value)
    return largest, rows


def report(largest, rows):
    lines = ["# Schematic-to-extracted ratios of the drawn core", "",
             "Generated by `make ratios` (the ratio_schematic and ratio_extracted benches, nominal dies,",
             "2.5 V, vcm 0.3 V; current at 27 C, 3.3 V). Do not edit.", "",
             "| figure | ratio used (largest) |", "|---|---|"]
    lines += [f"| {figure} | {largest[figure]:.4f} |" for figure in FIGURES]
    lines += ["", "| corner | code | figure | schematic | extracted | ratio |", "|---|---|---|---|---|---|"]
    for corner, code, figure, low, high, value in rows:
        unit = "uA" if figure == "idd" else "ns"
        lines.append(f"| {corner} | ({code // 4},{code % 4}) | {figure} | {low:.3f} {unit} | {high:.3f} {unit} | {value:.4f} |")
    return "\n".join(lines) + "\n"


def write(coefficients_path, report_path, schematic_paths, extracted_paths):
    views = []
    for paths in (schematic_paths, extracted_paths):
        view = {}
        for path in paths:
            corner, table = load(path)
            if corner in view:
                raise InputError(f"{path}: a second record at {corner}")
            view[corner] = table
        views.append(view)
    largest, rows = ratios(*views)
    data = json.loads(Path(coefficients_path).read_text())
    if "layout_ratio" not in data:
        raise InputError(f"{coefficients_path}: no layout_ratio field")
    data["layout_ratio"] = {figure: round(largest[figure], 4) for figure in FIGURES}
    Path(coefficients_path).write_text(json.dumps(data, indent=1) + "\n")
    Path(report_path).write_text(report(largest, rows))
    return largest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonknob.ratio", description=__doc__.splitlines()[0])
    parser.add_argument("--write", metavar="COEFFICIENTS")
    parser.add_argument("--report", metavar="REPORT")
    parser.add_argument("--schematic", nargs="+", default=[])
    parser.add_argument("--extracted", nargs="+", default=[])
    args = parser.parse_args(argv)
    if not args.write:
        return bench()
    if not args.report:
        parser.error("--write needs --report")
    try:
        largest = write(args.write, args.report, args.schematic, args.extracted)
    except InputError as error:
        print(f"ratio: {error}", file=sys.stderr)
        return 1
    for figure in FIGURES:
        print(f"{figure} {largest[figure]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
