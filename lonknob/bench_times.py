"""Time of each bench of one signoff run, from its run folders.

signoff keeps one folder a run under build/signoff/NAME/spec/BENCH/. A run's
time is the span of its files' modification times: its deck, header and cells
are written as it starts, its log as it ends. One run is one ngspice process on
one core, so a bench's core-seconds are the sum of its runs' times.

    bench       runs   core-s   longest run (s)   wall (s)

    python -m lonknob.bench_times build/signoff/lonknob

Exit 0: the table printed; 1: no run folder, or a bench or run with no files.
"""

import sys
from pathlib import Path

from lonknob import InputError


def run_span(folder):
    """(first, last) modification time of the files in one run folder. A link counts by its own
    time, never by its target's: the whole bench's run links the register's build/lk_trim.vvp,
    which make wrote long before the run."""
    times = [path.lstat().st_mtime for path in Path(folder).rglob("*") if path.is_symlink() or path.is_file()]
    if not times:
        raise InputError(f"{folder}: the run folder holds no files")
    return min(times), max(times)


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


def render(table):
    lines = [f"{'bench':12s} {'runs':>5s} {'core-s':>8s} {'longest (s)':>12s} {'wall (s)':>9s}"]
    for name, (runs, core, longest, wall) in table.items():
        lines.append(f"{name:12s} {runs:5d} {core:8.0f} {longest:12.0f} {wall:9.0f}")
    total = sum(row[1] for row in table.values())
    lines.append(f"{'total':12s} {sum(row[0] for row in table.values()):5d} {total:8.0f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m lonknob.bench_times build/signoff/NAME", file=sys.stderr)
        return 1
    try:
        table = bench_times(argv[0])
    except InputError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(render(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
