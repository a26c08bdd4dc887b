"""The model's own test of its per-code figures, from the model bench's sweep (model.json).

    python -m lonknob.model_check [--order] MODEL_JSON

At every stage-two code, both edges' delay on the extracted core must fall with
tail code and o1's slew (the mean of the large edges' |dV(o1)/dt|) must rise,
each step by no more than TOLERANCE against the order. Every code is judged,
or with --order the codes of fault A's short bench (ORDER_CODES); at each
stage-two code among them the tail codes must run without a gap. Exit 0 when
both hold, 1 when one does not (each miss printed), 2 for a missing or garbled
file or a code missing from it.
"""

import argparse
import json
import math
import sys

from lonknob.codes import S2_CODES, TAIL_CODES

TOLERANCE = 0.02
FIGURES = ("extracted_rise_ns", "extracted_fall_ns", "o1_slew_v_per_ns")
ALL_CODES = tuple((t, s) for t in range(TAIL_CODES) for s in range(S2_CODES))

# FAULT A'S SHORT BENCH
# With tail legs t0 (4 units) and t2 (16 units) swapped, tail codes 3 and 4 carry
# 28 and 8 uA instead of 16 and 20 uA. Of all neighbouring codes this is the
# largest step against the order (codes 1 to 2 and 5 to 6 go from 20 to 12 and from
# 24 to 16 uA), so delay rises far beyond TOLERANCE where it should fall. Stage-two
# code 2 is the midpoint, where the first stage sets about half of the rise. (4,2)
# comes first, as in the model bench, so that the output stage's threshold is read
# at the same code.
ORDER_CODES = ((4, 2), (3, 2))


def _table(rows):
    table = {}
    for row in rows:
        code = (row["tail_code"], row["s2_code"])
        if code in table:
            raise ValueError(f"code {code} appears twice")
        for name in FIGURES:
            value = row[name]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"code {code}: {name} is {value!r}")
        table[code] = row
    return table


def _runs(codes):
    """{s2 code: sorted tail codes}; each must be two or more tail codes without a gap."""
    runs = {}
    for t, s in codes:
        if not (0 <= t < TAIL_CODES and 0 <= s < S2_CODES):
            raise ValueError(f"code {(t, s)} is no code")
        runs.setdefault(s, set()).add(t)
    for s, tails in runs.items():
        tails = sorted(tails)
        if len(tails) < 2 or tails != list(range(tails[0], tails[-1] + 1)):
            raise ValueError(f"tail codes {tails} at s2 code {s} are not two or more consecutive codes")
        runs[s] = tails
    return dict(sorted(runs.items()))


def misses(rows, codes=ALL_CODES):
    """Lines naming every step against the order among the codes; rows as model.json's "codes"."""
    table = _table(rows)
    runs = _runs(codes)
    missing = [code for code in sorted(set(codes)) if code not in table]
    if missing:
        raise ValueError(f"codes {missing} are missing")
    found = []
    for s, tails in runs.items():
        for t in tails[1:]:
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
    parser = argparse.ArgumentParser(prog="python -m lonknob.model_check", description=__doc__.splitlines()[0])
    parser.add_argument("--order", action="store_true", help="judge fault A's short bench's codes only")
    parser.add_argument("model_json")
    args = parser.parse_args(argv)
    codes = ORDER_CODES if args.order else ALL_CODES
    try:
        with open(args.model_json) as handle:
            found = misses(json.load(handle)["codes"], codes)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"model check: cannot read {args.model_json}: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    print(f"model check: {'FAIL' if found else 'PASS'}, {len(found)} steps against the order "
          f"over {sum(len(tails) - 1 for tails in _runs(codes).values())} steps")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
