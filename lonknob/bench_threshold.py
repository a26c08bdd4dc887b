"""The threshold benches: the step's training record, and the trimmed threshold of one die.

    python -m lonknob.bench_threshold --record   training record: the reads, then the trip point
                                                 at every threshold code, 27 C, 3.3 V, vcm 0, code (4,2)
    python -m lonknob.bench_threshold            the trim: the reads at 27 C, 3.3 V, the bias code and,
                                                 for each target, the threshold code from the
                                                 committed coefficients; then at the run's temperature,
                                                 supply and vcm the trip point at each chosen code and
                                                 at the nominal code 4 + V_t / 1.25 mV
    python -m lonknob.bench_threshold --binding  the same at 2.5 V, -40 and 125 C, vcm 0, in one run
                                                 (held-out dies: the worst error of both, and the mean
                                                 square over both and every target)
    python -m lonknob.bench_threshold --extras   the step at bias codes (0,0) and (7,3) against (4,2),
                                                 the supply current at the top code against the reset
                                                 code, and the delay 10 mV beyond the top code's trip
                                                 point, at the chosen bias code

The reads are the four signatures, vthr (the step reference on the test pin with
sel_thr high) and vtrip_0 (the trip point at the reset code, OUT read as a logic
level by a DC search of the input). Every figure comes from ngspice in one
process a run, so one mismatch draw. Trip points are DC searches (lonknob.deck);
the trim's searches start with a fine sweep around the die's predicted trip point
(V_0 plus the predicted step), and fall back to the coarse sweep when it misses.

Figures, mV: thr_err_T_mv = |V_0 + V_n - T| at the chosen code for target T;
thr_untrimmed_T_mv the same at the nominal code without the V_0 read.
"""

import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from lonknob import InputError, deck, select, sweep
from lonknob import coefficients as coefficient_file
from lonknob import threshold
from lonknob.bench_chosen import worst
from lonknob.codes import SIGNATURES

TARGETS_MV = (0, 10, 20, 30)
STEP_MV = 1.25
RESET_CODE = 4
TOP_CODE = 31
# the record's codes: each leg alone and with its neighbours, both ends, the reset code
RECORD_CODES = (0, 1, 2, 3, 4, 5, 6, 8, 12, 16, 20, 24, 28, 31)
INDEPENDENCE_CODES = ((0, 0), (7, 3))
# the resistor corner of each corner of signoff/threshold.toml
RES = {"ss": "wcs", "ff": "bcs", "tt_rwcs": "wcs", "tt_rbcs": "bcs", "ss_rbcs": "bcs", "ff_rwcs": "wcs"}


def nominal_code(target_mv):
    """The untrimmed code: 4 + V_t / 1.25 mV, rounded."""
    return RESET_CODE + int(round(target_mv / STEP_MV))


def n_lines(n, vddd):
    return [f"alter vn{bit} dc = {vddd * (n >> bit & 1):g}" for bit in range(5)]


def guess_lines(predicted_mv):
    """The next search starts with a fine sweep around this die's predicted trip point (V_0 at
    27 C plus the predicted step), so that it needs no coarse sweep."""
    return [f'set guess = "{predicted_mv * 1e-3:.7g}"', "set guessed = 1"]


def trip(tag):
    """A DC trip search whose point is echoed as 'rec thr TAG trip=V' (or bracket=0)."""
    return [*deck.trip_search(tag, [], records=False),
            "if $found = 1", f'echo "rec thr {tag} trip=$&trip_{tag}"', "else", f'echo "rec thr {tag} bracket=0"', "end"]


def reads(vddd):
    """The four signatures, vthr and vtrip_0 at 27 C, 3.3 V, the reset codes."""
    return [*deck.signatures(vddd), *n_lines(RESET_CODE, vddd), "alter vcm dc = 0",
            f"alter vst dc = {vddd:g}", *deck.attempt("op", "sig_vthr", held=True), *deck.held_read("vthr"),
            "alter vst dc = 0", *trip("v0")]


THR_RECORD = re.compile(r"^rec (signature|thr) (\S+) (value|trip|bracket)=(\S+)$", re.M)


def lenient(log):
    """The records of a log whose failed analyses leave only their own searches unresolved
    (a training record: a search that did not bracket its trip point is null there)."""
    if "rec done" not in log:
        raise sweep.SimulationError("the run ended before its last record")
    found = {}
    for kind, tag, name, value in THR_RECORD.findall(log):
        found.setdefault((kind, tag), {})[name] = value
    return found


def parse(log, strict=True):
    """(signatures incl. vthr, {tag: trip in V or None}, Newton iterations) of a log; strict: any
    ngspice error fails the run (lonknob.sweep.records), else only the searches it hit are lost."""
    found = sweep.records(log) if strict else lenient(log)
    signatures, trips = {}, {}
    for (kind, tag), fields in found.items():
        if kind == "signature":
            signatures[tag] = float(fields["value"])
        elif kind == "thr":
            trips[tag] = float(fields["trip"]) if "trip" in fields else None
    iterations, _ = sweep.counts(log)
    return signatures, trips, iterations


def run(env, body, name, strict=True):
    text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vddd"], body + ["rusage totiter"],
                     title=f"lonknob threshold {name}")
    return parse(sweep.run_ngspice(text, env["SIGNOFF_DIR"], name), strict)


def needed(trips, tag):
    if trips.get(tag) is None:
        raise sweep.SimulationError(f"trip search {tag} did not bracket the trip point")
    return trips[tag]


def shifted_header(env, offset):
    """A copy of the kit header whose mismatch seed is offset, so that --samples 10 draws seeds
    offset + 1 to offset + 10 (the held-out rows draw 1 to 10)."""
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    seeded, count = re.subn(r"\bseed=(\d+)", lambda m: f"seed={int(m.group(1)) + offset}", text)
    if count != 1:
        raise sweep.SimulationError(f"{env['SIGNOFF_HEADER']}: expected one seed=N, found {count}")
    path = Path(env["SIGNOFF_DIR"], "header_seeded.spice")
    path.write_text(seeded)
    env["SIGNOFF_HEADER"] = str(path)
    env["seed"] = env["seed"] + offset if env["seed"] else 0


def record_bench(env, start):
    body = reads(env["vddd"])
    for n in RECORD_CODES:
        body += n_lines(n, env["vddd"]) + trip(f"n{n}")
    signatures, trips, iterations = run(env, body, "record", strict=False)
    missing = [name for name in SIGNATURES + ("vthr",) if name not in signatures]
    if missing:
        raise sweep.SimulationError(f"read {missing[0]} missing")
    record = {"die": f"{env['SIGNOFF_CORNER']}_seed_{env['seed']}", "corner": sweep.required("SIGNOFF_PROCESS"),
              "res": env["res"], "signatures": {name: round(signatures[name], 7) for name in SIGNATURES + ("vthr",)},
              "vtrip_0": round(needed(trips, "v0"), 7),
              "trip_mv": [None if trips.get(f"n{n}") is None else round(trips[f"n{n}"] * 1e3, 5) for n in range(32)],
              "codes": list(RECORD_CODES),
              "newton_iterations": iterations, "seconds": round(time.monotonic() - start, 1)}
    Path(env["SIGNOFF_DIR"], "threshold_record.json").write_text(json.dumps(record, indent=1) + "\n")
    steps = [value - record["trip_mv"][RESET_CODE] for value in record["trip_mv"] if value is not None]
    print(f"vthr_mv = {signatures['vthr'] * 1e3:.5g}")
    print(f"vtrip_0_mv = {record['vtrip_0'] * 1e3:.5g}")
    print(f"step_top_mv = {steps[-1]:.5g}")
    print(f"record_iterations = {iterations}")
    return 0


def choose(env, signatures):
    """Bias row and {target: (n, predicted mV)} from the reads."""
    coefficients = coefficient_file.load()
    row = select.assign(coefficients, np.array([signatures[name] for name in SIGNATURES]))
    if row["code"] is None:
        raise sweep.SimulationError(f"die rejected ({row['note']})")
    thr = threshold.load()
    a = [signatures[name] for name in SIGNATURES + ("vthr",)]
    chosen = {target: threshold.choose_threshold(thr, a, signatures["vtrip_0"], target) for target in TARGETS_MV}
    return row, chosen, 1e3 * signatures["vtrip_0"] + threshold.predict_step(thr, [a])[0]


def read_and_choose(env):
    signatures, trips, iterations = run(env, reads(env["vddd"]), "reads")
    signatures["vtrip_0"] = needed(trips, "v0")
    row, chosen, predicted = choose(env, signatures)
    print(f"tail_code = {row['tail_code']}")
    print(f"s2_code = {row['s2_code']}")
    for target, (n, _) in chosen.items():
        print(f"thr_code_{target} = {n}")
    return signatures, row, chosen, predicted, iterations


def condition(env):
    temp = float(sweep.required("SIGNOFF_TEMP"))
    vdd = float(sweep.required("SIGNOFF_VDD"))
    vcm = float(env.get("vcm", 0.0))
    return temp, vdd, vcm


BINDING = ((-40, 2.5, 0.0), (125, 2.5, 0.0))


def trim_bench(env, start, binding=False):
    signatures, row, chosen, predicted, first = read_and_choose(env)
    conditions = BINDING if binding else (condition(env),)
    codes = sorted({n for n, _ in chosen.values()} | {nominal_code(t) for t in TARGETS_MV})
    body = deck._code_lines(row["tail_code"], row["s2_code"], env["vddd"])
    for c, (temp, vdd, vcm) in enumerate(conditions):
        body += deck.conditions(temp, vdd, vcm)
        for n in codes:
            body += n_lines(n, env["vddd"]) + guess_lines(predicted[n]) + trip(f"c{c}_n{n}")
    _, trips, second = run(env, body, "trim")
    errors, untrimmed = {t: [] for t in TARGETS_MV}, {t: [] for t in TARGETS_MV}
    for c in range(len(conditions)):
        for target, (n, _) in chosen.items():
            errors[target].append(needed(trips, f"c{c}_n{n}") * 1e3 - target)
            untrimmed[target].append(needed(trips, f"c{c}_n{nominal_code(target)}") * 1e3 - target)
    for target in TARGETS_MV:
        print(f"thr_err_{target}_mv = {max(abs(e) for e in errors[target]):.4g}")
        print(f"thr_untrimmed_{target}_mv = {max(abs(e) for e in untrimmed[target]):.4g}")
    squares = [e * e for values in errors.values() for e in values]
    print(f"thr_ms_mv2 = {sum(squares) / len(squares):.4g}")
    print(f"thr_iterations = {first + second}")
    print(f"thr_seconds = {time.monotonic() - start:.4g}")
    return 0


def extras_bench(env, start):
    signatures, row, chosen, _, first = read_and_choose(env)
    temp, vdd, vcm = condition(env)
    vddd = env["vddd"]
    body = deck.conditions(temp, vdd, vcm)
    for tail, s2 in INDEPENDENCE_CODES + ((4, 2),):
        body += deck._code_lines(tail, s2, vddd)
        for n in (RESET_CODE, TOP_CODE):
            body += n_lines(n, vddd) + trip(f"k{tail}{s2}_n{n}")
    _, trips, second = run(env, body, "independence")
    step = {code: needed(trips, f"k{code[0]}{code[1]}_n{TOP_CODE}") - needed(trips, f"k{code[0]}{code[1]}_n{RESET_CODE}")
            for code in INDEPENDENCE_CODES + ((4, 2),)}
    for code in INDEPENDENCE_CODES + ((4, 2),):
        print(f"thr_step_{code[0]}{code[1]}_mv = {step[code] * 1e3:.4g}")
    spread = max(abs(step[code] / step[(4, 2)] - 1) for code in INDEPENDENCE_CODES) * 100
    print(f"thr_code_dependence_pct = {spread:.4g}")

    tail, s2 = row["tail_code"], row["s2_code"]
    k = 4 * tail + s2
    currents = {}
    for n in (RESET_CODE, TOP_CODE):
        body = deck.conditions(temp, vdd, vcm) + n_lines(n, vddd) + deck.current(tail, s2, vddd)
        text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vddd, body + ["rusage totiter"],
                         title="lonknob threshold current")
        log = sweep.run_ngspice(text, env["SIGNOFF_DIR"], f"current_n{n}")
        currents[n] = sweep.parse(log)[1][f"k{k}"]
    print(f"idd_reset_ua = {currents[RESET_CODE]:.4g}")
    print(f"idd_top_ua = {currents[TOP_CODE]:.4g}")
    print(f"thr_extra_idd_ua = {currents[TOP_CODE] - currents[RESET_CODE]:.4g}")

    body = deck.conditions(temp, vdd, vcm) + n_lines(TOP_CODE, vddd) + deck.delay(tail, s2, vddd, "top")
    text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vddd, body + ["rusage totiter"],
                     title="lonknob threshold delay")
    delays = sweep.parse(sweep.run_ngspice(text, env["SIGNOFF_DIR"], "delay_top"))[2][f"k{k}_top"]
    edges = {"rise": delays["rise"], "fall": delays["fall"]}
    print(f"thr_top_trip_mv = {delays['trip_mv']:.4g}")
    for edge, value in edges.items():
        if value is not None:
            print(f"thr_delay_{edge}_ns = {value:.4g}")
    if worst(edges) is None:
        print("threshold: an edge at the top code did not resolve in its window", file=sys.stderr)
    else:
        print(f"thr_delay_ns = {worst(edges):.4g}")
    print(f"extras_seconds = {time.monotonic() - start:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonknob.bench_threshold", description=__doc__.splitlines()[0])
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--record", action="store_true", help="the step's training record")
    mode.add_argument("--binding", action="store_true", help="the trim at 2.5 V, -40 and 125 C, vcm 0, in one run")
    mode.add_argument("--extras", action="store_true", help="code independence, current and delay at the top code")
    parser.add_argument("--seed-offset", type=int, default=0, help="draw seed + OFFSET (training records)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        env = sweep.environment()
        env["res"] = RES.get(env["SIGNOFF_CORNER"], "typ")
        if sweep.os.environ.get("SIGNOFF_VCM"):
            env["vcm"] = float(sweep.os.environ["SIGNOFF_VCM"])
        if args.seed_offset:
            shifted_header(env, args.seed_offset)
        if args.record:
            return record_bench(env, start)
        return extras_bench(env, start) if args.extras else trim_bench(env, start, args.binding)
    except (sweep.SimulationError, InputError, KeyError, ValueError) as error:
        print(f"threshold failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
