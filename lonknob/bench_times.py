"""Time of each bench of one signoff run, from its run folders.

signoff keeps one folder a run under build/signoff/NAME/spec/BENCH/. A run's
time is the span of its files' modification times: its deck, header and cells
are written as it starts, its log as it ends. One run is one ngspice process on
one core, so a bench's core-seconds are the sum of its runs' times.

    bench       runs   core-s   longest run (s)   wall (s)

    python -m lonknob.bench_times build/signoff/lonknob
    python -m lonknob.bench_times --faults build/signoff/lonknob

With --faults, the fault stage: its wall time is the faults check's own seconds
in report.json. signoff plants each fault in a copy of the project, side by
side, and keeps its logs in faults/NAME/; a fault with a command first runs it
on a clean copy, logged as faults/clean-HASH.log with its command line in the
.cmd file beside it. A fault's time is the span of its own files and of the
clean run of its command.

Exit 0: the table printed; 1: no run folder, or a bench or run with no files;
for --faults, no report.json, no faults check in it, or a fault without its folder.
"""

import json
import shlex
import sys
from pathlib import Path

from lonknob import InputError


def _files(folder):
    return [path for path in Path(folder).rglob("*") if path.is_symlink() or path.is_file()]


def _spans(paths):
    """(first, last) modification time over some files, each counted by its own time."""
    times = [path.lstat().st_mtime for path in paths]
    return min(times), max(times)


def run_span(folder):
    """(first, last) modification time of the files in one run folder. A link counts by its own
    time, never by its target's: the whole bench's run links the register's build/lk_trim.vvp,
    which make wrote long before the run."""
    files = _files(folder)
    if not files:
        raise InputError(f"{folder}: the run folder holds no files")
    return _spans(files)


def bench_times(root):
    """{bench: (runs, core-seconds, longest run, wall span)} of a signoff run folder."""
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise InputError(f"{spec}: no such folder (has `signoff run` run?)")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        spans = [run_span(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not spans:
            raise InputError(f"{bench}: the bench has no run folders")
        lengths = [last - first for first, last in spans]
        wall = max(last for _, last in spans) - min(first for first, _ in spans)
        table[bench.name] = (len(spans), sum(lengths), max(lengths), wall)
    if not table:
        raise InputError(f"{spec}: no bench folders")
    return table


def _command(cmd_file):
    """The command line that signoff ran, from a log's .cmd file ("cd FOLDER && ARGV")."""
    _, _, argv = Path(cmd_file).read_text().partition(" && ")
    words = shlex.split(argv)
    if not words:
        raise InputError(f"{cmd_file}: no command line")
    return words[-1] if words[:3] == ["bash", "-eo", "pipefail"] and len(words) == 5 else " ".join(words)


def fault_times(root):
    """(stage seconds, {fault: (status, seconds)}) of a signoff run folder; a clean run whose command
    no fault ran is listed under "clean: COMMAND" with status "clean"."""
    root = Path(root)
    report_file = root / "report.json"
    try:
        report = json.loads(report_file.read_text())
    except OSError:
        raise InputError(f"{report_file}: no such file (has `signoff run` run?)") from None
    except ValueError as error:
        raise InputError(f"{report_file}: not JSON ({error})") from None
    try:
        check = report["checks"]["faults"]
        stage, items = float(check["seconds"]), check["items"]
        faults = {item["name"]: item["status"] for item in items}
    except (KeyError, TypeError, ValueError):
        raise InputError(f"{report_file}: no faults check with its seconds and items") from None
    if not faults:
        raise InputError(f"{report_file}: the faults check planted no fault")
    folder = root / "faults"
    if not folder.is_dir():
        raise InputError(f"{folder}: no such folder")
    clean = {}
    for cmd_file in sorted(folder.glob("clean-*.log.cmd")):
        log = cmd_file.with_suffix("")
        if not log.is_file():
            raise InputError(f"{log}: the clean run left no log")
        clean.setdefault(_command(cmd_file), []).extend([cmd_file, log])
    table = {}
    for name, status in faults.items():
        own = folder / name
        if not own.is_dir():
            raise InputError(f"{own}: the fault {name} has no folder")
        first, last = run_span(own)
        command = own / "command.log.cmd"
        if command.is_file():
            first, last = _spans([*clean.pop(_command(command), []), *_files(own)])
        table[name] = (status, last - first)
    for command, files in clean.items():
        first, last = _spans(files)
        table[f"clean: {command}"] = ("clean", last - first)
    # a clean rerun of a check, which signoff makes when its copies lack large files
    for other in sorted(path for path in folder.iterdir() if path.is_dir() and path.name not in faults):
        first, last = run_span(other)
        table[f"clean: {other.name}"] = ("clean", last - first)
    return stage, table


def render_faults(stage, table):
    width = max(12, *(len(name) for name in table))
    lines = [f"fault stage: {stage:.0f} s of wall time (the faults check in report.json)",
             f"{'fault':{width}s} {'status':>7s} {'wall (s)':>9s}"]
    for name, (status, seconds) in table.items():
        lines.append(f"{name:{width}s} {status:>7s} {seconds:9.0f}")
    name, (_, seconds) = max(table.items(), key=lambda item: item[1][1])
    lines.append(f"longest: {name}, {seconds:.0f} s")
    return "\n".join(lines)


def render(table):
    lines = [f"{'bench':12s} {'runs':>5s} {'core-s':>8s} {'longest (s)':>12s} {'wall (s)':>9s}"]
    for name, (runs, core, longest, wall) in table.items():
        lines.append(f"{name:12s} {runs:5d} {core:8.0f} {longest:12.0f} {wall:9.0f}")
    total = sum(row[1] for row in table.values())
    lines.append(f"{'total':12s} {sum(row[0] for row in table.values()):5d} {total:8.0f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    faults = argv[:1] == ["--faults"]
    if len(argv) != 1 + faults:
        print("usage: python -m lonknob.bench_times [--faults] build/signoff/NAME", file=sys.stderr)
        return 1
    try:
        text = render_faults(*fault_times(argv[1])) if faults else render(bench_times(argv[0]))
    except InputError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
