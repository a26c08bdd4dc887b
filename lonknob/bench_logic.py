"""The logic bench: the trim register's self-checking Icarus testbench.

    python -m lonknob.bench_logic

rtl/lk_trim.sv and tb/lk_trim_tb.sv are compiled with iverilog -g2012 in
$SIGNOFF_DIR (build/logic when run by hand) and run in vvp. The testbench counts
every check that saw a wrong or an unknown output, and the bench prints its
count:

    failures = N

Exit 1 when iverilog or vvp is missing, the compile or the run fails, or the
run's output holds no single `failures = N` line after a positive `checks = N`.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from lonknob import InputError

SOURCES = ("rtl/lk_trim.sv", "tb/lk_trim_tb.sv")
COUNT = re.compile(r"^(checks|failures) = (\d+)$")


def count(text, name):
    """The one `NAME = N` line of the testbench's output, as an integer."""
    values = []
    for line in text.splitlines():
        if not line.startswith(name):
            continue
        match = COUNT.match(line.strip())
        if not match or match.group(1) != name:
            raise InputError(f"unparsed line {line!r}")
        values.append(int(match.group(2)))
    if len(values) != 1:
        raise InputError(f"{len(values)} lines of `{name} = N` in the testbench's output, expected 1")
    return values[0]


def failures(text):
    """Failures the testbench counted; its checks must have run."""
    if count(text, "checks") == 0:
        raise InputError("the testbench ran no check")
    return count(text, "failures")


def run(command, cwd):
    if shutil.which(command[0]) is None:
        raise InputError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise InputError(f"{' '.join(command)} exited with {result.returncode}: {result.stderr.strip()[-2000:]}")
    return result.stdout


def main():
    root = Path.cwd()
    work = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        run(["iverilog", "-g2012", "-Wall", "-o", str(work / "lk_trim_tb.vvp"),
             *(str(root / source) for source in SOURCES)], work)
        output = run(["vvp", "-n", str(work / "lk_trim_tb.vvp")], work)
        (work / "lk_trim_tb.log").write_text(output)
        found = failures(output)
    except InputError as error:
        print(f"logic failed: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"failures = {found}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
