"""Gather the threshold bench's records into one folder, one file a die.

    python -m lonknob.threshold_records RUNS_DIR OUT_DIR

Every threshold_record.json under RUNS_DIR, at any depth, is checked as a
training record (lonknob.threshold_train.from_dict) and written to
OUT_DIR/CORNER_seed_SEED.json, named by the corner and seed it holds. A
garbled or incomplete record, or a die (corner and seed) found twice, fails
with an error naming the file, and nothing is written. A run folder of a
thr_record bench (RUNS_DIR/.../spec/thr_record*/RUN) without its record, a
failed run, is listed on stderr and makes the command exit 1 after writing the
others, so that a missing die is never silent; so does finding no record.
Exit 0: every record written; 1: a missing, garbled or doubled record; 2: usage.
"""

import sys
from pathlib import Path

from lonknob import InputError, threshold_train

RECORD = "threshold_record.json"


def run_folders(runs):
    """Run folders of the thr_record benches under runs: .../spec/thr_record*/RUN."""
    return sorted(folder for spec in runs.rglob("spec") if spec.is_dir()
                  for bench in spec.iterdir() if bench.is_dir() and bench.name.startswith("thr_record")
                  for folder in bench.iterdir() if folder.is_dir())


def gather(runs, out):
    """Write every record under runs into out; returns (dies written, run folders without a record)."""
    runs, out = Path(runs), Path(out)
    if not runs.is_dir():
        raise InputError(f"{runs}: no such folder of runs")
    found = {}
    for path in sorted(runs.rglob(RECORD)):
        record = threshold_train.load(path)
        if record.die in found:
            raise InputError(f"{path}: die {record.die} already found in {found[record.die][0]}")
        found[record.die] = (path, path.read_text(encoding="utf-8"))
    missing = [folder for folder in run_folders(runs) if not (folder / RECORD).is_file()]
    out.mkdir(parents=True, exist_ok=True)
    for die, (_, text) in found.items():
        (out / f"{die}.json").write_text(text, encoding="utf-8")
    return sorted(found), missing


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m lonknob.threshold_records RUNS_DIR OUT_DIR", file=sys.stderr)
        return 2
    try:
        dies, missing = gather(argv[0], argv[1])
    except InputError as error:
        print(f"lonknob.threshold_records: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"lonknob.threshold_records: cannot write ({error})", file=sys.stderr)
        return 1
    print(f"lonknob.threshold_records: {len(dies)} records into {argv[1]}")
    for folder in missing:
        print(f"lonknob.threshold_records: no {RECORD} in {folder} (a failed run)", file=sys.stderr)
    if not dies:
        print(f"lonknob.threshold_records: no {RECORD} under {argv[0]}", file=sys.stderr)
    return 1 if missing or not dies else 0


if __name__ == "__main__":
    sys.exit(main())
