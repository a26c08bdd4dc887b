"""The model's own test of its per-code figures, from the model bench's sweep (model.json).

    python -m lonknob.model_check MODEL_JSON

At every stage-two code, both edges' delay on the extracted core must fall with
tail code and o1's slew (the mean of the large edges' |dV(o1)/dt|) must rise,
each step by no more than TOLERANCE against the order. Exit 0 when both hold,
1 when one does not (each miss printed), 2 for a missing or garbled file.
"""

import json
import sys

from lonknob.codes import S2_CODES, TAIL_CODES

TOLERANCE = 0.02


def misses(rows):
    """Lines naming every step against the order; rows as model.json's "codes"."""
    table = {(row["tail_code"], row["s2_code"]): row for row in rows}
    missing = [(t, s) for t in range(TAIL_CODES) for s in range(S2_CODES) if (t, s) not in table]
    if missing:
        raise ValueError(f"codes {missing} are missing")
    found = []
    for s in range(S2_CODES):
        for t in range(1, TAIL_CODES):
            before, after = table[(t - 1, s)], table[(t, s)]
            for edge in ("rise", "fall"):
                key = f"extracted_{edge}_ns"
                if after[key] > before[key] * (1 + TOLERANCE):
                    found.append(f"model check: {edge} delay is not monotonic in tail code at s2 code {s}: "
                                 f"{before[key]:.4g} ns at tail code {t - 1}, {after[key]:.4g} ns at {t}")
            key = "o1_slew_v_per_ns"
            if after[key] < before[key] * (1 - TOLERANCE):
                found.append(f"model check: o1 slew is not monotonic in tail code at s2 code {s}: "
                             f"{before[key]:.4g} V/ns at tail code {t - 1}, {after[key]:.4g} V/ns at {t}")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m lonknob.model_check MODEL_JSON", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            found = misses(json.load(handle)["codes"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"model check: cannot read {argv[0]}: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    print(f"model check: {'FAIL' if found else 'PASS'}, {len(found)} steps against the order")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
