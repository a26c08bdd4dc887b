"""The flow bench: the trim register routed by the kit's stock OpenROAD flow.

    python -m lonknob.bench_flow                 flow/run.sh, then its reports
    python -m lonknob.bench_flow --reports DIR   the reports in DIR only

flow/run.sh runs the flow in build/flow and writes, from the final routed
database and its extracted parasitics, OpenSTA's worst path of each path group
at the slow and fast corners for setup and hold (sta_CORNER_max.rpt,
sta_CORNER_min.rpt, with the constraint file's 5 % derate), the detailed
router's DRC of the whole design (drc.rpt) and check_antennas in report.log.

    worst_slack_ns = min over the four reports of every path's slack
    violations     = DRC violations + nets that break the antenna rule

Exit 1 when the flow or the report script fails, or a report is missing, empty
of paths or holds a line that cannot be read.
"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

from lonknob import InputError

CORNERS = ("slow", "fast")
DELAYS = {"max": "setup", "min": "hold"}
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")


def path_slacks(text, corner):
    """Slack of every path in one report_checks report, checked against its corner."""
    slacks, corners, starts = [], [], 0
    for line in text.splitlines():
        if line.startswith("Startpoint:"):
            starts += 1
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise InputError(f"unparsed slack line {line!r}")
            value = float(match.group(1))
            if (match.group(2) == "MET") != (value >= 0):
                raise InputError(f"slack {value} marked {match.group(2)}")
            slacks.append(value)
        elif line.startswith("Corner:"):
            match = CORNER.match(line)
            if not match:
                raise InputError(f"unparsed corner line {line!r}")
            corners.append(match.group(1))
    if not slacks:
        raise InputError("the report holds no path")
    if starts != len(slacks) or corners != [corner] * len(slacks):
        raise InputError(f"{len(slacks)} slacks for {starts} paths at corners {corners}, expected {corner}")
    return slacks


def worst_slack(reports):
    """({(corner, check): worst slack}, worst of all) from the STA reports in a folder."""
    worst = {}
    for corner in CORNERS:
        for delay, check in DELAYS.items():
            path = Path(reports) / f"sta_{corner}_{delay}.rpt"
            if not path.is_file():
                raise InputError(f"{path}: no such report")
            try:
                worst[(corner, check)] = min(path_slacks(path.read_text(), corner))
            except InputError as error:
                raise InputError(f"{path}: {error}") from None
    return worst, min(worst.values())


def drc_count(text):
    """Violations in a detailed-router DRC report; an empty report is clean."""
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if count == 0 and text.strip():
        raise InputError("the DRC report holds text but no violation")
    return count


def antenna_count(log):
    """Nets that break the antenna rule, from check_antennas's one summary line."""
    counts = [int(match.group(1)) for match in map(ANTENNA.match, log.splitlines()) if match]
    if len(counts) != 1:
        raise InputError(f"{len(counts)} antenna summaries in the report log, expected 1")
    return counts[0]


def violations(reports):
    """(DRC, antenna) violations of the final design."""
    drc, log = Path(reports) / "drc.rpt", Path(reports) / "report.log"
    for path in (drc, log):
        if not path.is_file():
            raise InputError(f"{path}: no such report")
    return drc_count(drc.read_text()), antenna_count(log.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonknob.bench_flow", description=__doc__.splitlines()[0])
    parser.add_argument("--reports", help="read the reports in this folder, without running the flow")
    args = parser.parse_args(argv)
    start = time.monotonic()
    reports = args.reports
    if reports is None:
        if subprocess.run(["bash", "flow/run.sh"]).returncode != 0:
            print("flow failed: flow/run.sh did not finish", file=sys.stderr)
            return 1
        reports = "build/flow/final"
    try:
        slacks, worst = worst_slack(reports)
        drc, antenna = violations(reports)
    except InputError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for (corner, check), value in slacks.items():
        print(f"{check}_slack_{corner}_ns = {value:.3f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"worst_slack_ns = {worst:.3f}")
    print(f"violations = {drc + antenna}")
    print(f"flow_seconds = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
