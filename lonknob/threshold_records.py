"""Collect the threshold bench's training records into one folder, one file a die.

    python -m lonknob.threshold_records RUNS_DIR OUT_DIR

Every threshold_record.json under RUNS_DIR is copied to OUT_DIR/DIE.json. A run
folder without its record (a failed run) is listed on stderr and makes the
command exit 1 after copying the others, so that a missing die is never silent.
"""

import json
import sys
from pathlib import Path


def collect(runs, out):
    out.mkdir(parents=True, exist_ok=True)
    found, missing = [], []
    for folder in sorted(runs.glob("*/spec/thr_record*/*")):
        if not folder.is_dir():
            continue
        record = folder / "threshold_record.json"
        if not record.is_file():
            missing.append(str(folder))
            continue
        die = json.loads(record.read_text())["die"]
        target = out / f"{die}.json"
        if target.exists():
            raise SystemExit(f"threshold_records: die {die} twice ({record})")
        target.write_text(record.read_text())
        found.append(die)
    return found, missing


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m lonknob.threshold_records RUNS_DIR OUT_DIR", file=sys.stderr)
        return 2
    found, missing = collect(Path(argv[0]), Path(argv[1]))
    print(f"threshold_records: {len(found)} records")
    for folder in missing:
        print(f"threshold_records: no record in {folder}", file=sys.stderr)
    return 1 if missing or not found else 0


if __name__ == "__main__":
    sys.exit(main())
