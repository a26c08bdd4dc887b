"""The sweep bench: one die's whole trim procedure, as the raw figures of `make train`.

    python -m lonknob.sweep [--score]

With --score it is the heldout bench: the same sweep, then the figures of
lonknob.heldout against the committed coefficients. Each prints its own time
(sweep_seconds, heldout_seconds); the record keeps the simulation's. Run by `signoff sim` as a
command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_SEED and SIGNOFF_VDDD, simulates the die in one ngspice
process, writes sample.json in SIGNOFF_DIR and prints a summary.
Delays are timed at input common mode 0.3 V, the slower one on both edges in the
nominal runs of runs/vcm-check.md; the chosen bench times both.

    delay = t(OUT crosses VDD/2) - t(input pin crosses the trip point)
    idd   = max over the two output states of -(I(VDD) + I(VDDD))
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from lonknob.codes import DELAY_FIGURES, N_CODES, SIGNATURES, split
from lonknob import InputError, deck, heldout, samples, tester
from lonknob import coefficients as coefficient_file

FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|fatal error|"
                   r"doAnalyses: .*failed|no such command|unable to open|could not find", re.I)
RECORD = re.compile(r"^rec (signature|current|delay|state|transient|thr|done)\b(.*)$")
DC_ABORTED = re.compile(r"dc simulation\(s\) aborted", re.I)
ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")
LOOK_BACK = 12
RETRY = re.compile(r"^rec retry \S+ (gminfactor|rest)=\S+$")
SEED_RETRY = re.compile(r"^rec retry (\S+) seeds=states$")
ANALYSIS = re.compile(r"^Doing analysis at TEMP")


def excused(lines):
    """Indices of error lines of an analysis that failed and was replaced.

    A guess sweep that fails leaves no OUT to test, so the search runs the coarse
    sweep instead; the next analysis then has exactly the coarse sweep's rows. The
    lines of that failure (within LOOK_BACK lines before "dc simulation(s) aborted")
    are not a failed run. Nor are the lines of an analysis that the deck ran again
    (lonknob.deck.attempt): from its "Doing analysis" line to the "rec retry" line
    that follows it, nor those of a trip search run again from other seeds
    (lonknob.tester.search): from its "rec search TAG" line to "rec retry TAG
    seeds=states". Any other failure still is.
    """
    coarse = round(2 * deck.TRIP_SPAN / deck.COARSE_STEP) + 1
    result = set()
    for index, line in enumerate(lines):
        if RETRY.match(line.strip()):
            start = next((before for before in range(index - 1, -1, -1) if ANALYSIS.match(lines[before])), None)
            if start is not None:
                result.update(range(start, index + 1))
    for index, line in enumerate(lines):
        match = SEED_RETRY.match(line.strip())
        if match:
            start = next((before for before in range(index - 1, -1, -1)
                          if lines[before].strip() == f"rec search {match.group(1)}"), None)
            if start is not None:
                result.update(range(start, index + 1))
    for index, line in enumerate(lines):
        if not DC_ABORTED.search(line):
            continue
        following = next((ROWS.search(later) for later in lines[index + 1:] if ROWS.search(later)), None)
        if following and int(following.group(1)) == coarse:
            result.update(range(max(0, index - LOOK_BACK), index + 1))
    return result


class SimulationError(RuntimeError):
    """ngspice failed, or its log lacks a record that every run must have."""


def _fields(text):
    fields = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        if not equals:
            raise SimulationError(f"unparsed field {word!r}")
        fields[name] = value
    return fields


def _number(fields, name, where):
    value = fields.get(name, "")
    try:
        return float(value)
    except ValueError:
        raise SimulationError(f"{where}: {name} was not measured") from None


def _optional(fields, name, where):
    if fields.get(name, "") == "":
        return None
    return _number(fields, name, where)


def records(log):
    """{(kind, tag): {field: text}} of an ngspice log's records, after its error lines are judged.

    Any ngspice error but a guess sweep's that the coarse sweep took over from, or an
    analysis that the deck ran again (excused), is a failed simulation, and so is a
    log without its last record."""
    lines = log.splitlines()
    forgiven = excused(lines)
    fatal = [line for index, line in enumerate(lines) if FATAL.search(line) and index not in forgiven]
    if fatal:
        raise SimulationError(f"ngspice: {fatal[0].strip()}")
    parts, done = {}, False
    for line in lines:
        match = RECORD.match(line.strip())
        if not match:
            continue
        kind, rest = match.groups()
        if kind == "done":
            done = True
            continue
        tag, _, rest = rest.strip().partition(" ")
        fields = parts.setdefault((kind, tag), {})
        for name, value in _fields(rest).items():
            if name in fields:
                raise SimulationError(f"{kind} {tag}: {name} printed twice")
            fields[name] = value
    if not done:
        raise SimulationError("the run stopped before its last record")
    return parts


def _trip(fields, where):
    bracket = fields.get("bracket")
    if bracket == "0":
        raise SimulationError(f"{where}: OUT does not change between the trip search's end points, "
                              f"{-1e3 * deck.TRIP_SPAN:g} and {1e3 * deck.TRIP_SPAN:g} mV: no trip point")
    if bracket != "1":
        raise SimulationError(f"{where}: the trip search printed no bracket")
    trip = _number(fields, "trip", where)
    if not abs(trip) <= deck.TRIP_SPAN:
        raise SimulationError(f"{where}: trip point {trip:g} V outside the search's "
                              f"+-{1e3 * deck.TRIP_SPAN:g} mV")
    return trip


def trip_points(log):
    """{tag: trip point in V} of the DC run's trip searches."""
    return {tag: _trip(fields, f"delay {tag}") for (kind, tag), fields in records(log).items() if kind == "delay"}


def parse(log):
    """Records of an ngspice log: signatures (V), currents (uA by tag), delays (ns by tag).

    A delay whose OUT crossing is missing did not resolve in its window and is None;
    a trip search that did not bracket, a missing trip point, input crossing or end
    of run is a failed simulation, and so is any ngspice error but a guess sweep's
    that the coarse sweep took over from (excused).
    """
    signatures, currents, delays = {}, {}, {}
    for (kind, tag), fields in records(log).items():
        where = f"{kind} {tag}"
        if kind == "signature":
            signatures[tag] = _number(fields, "value", where)
        elif kind == "current":
            low = -(_number(fields, "low", where) + _number(fields, "low_d", where))
            high = -(_number(fields, "high", where) + _number(fields, "high_d", where))
            currents[tag] = max(low, high) * 1e6
        elif kind == "delay":
            trip = _trip(fields, where)
            _number(fields, "end", where)
            edges = {}
            for edge in ("rise", "fall"):
                start = _number(fields, f"in_{edge}", where)
                stop = _optional(fields, f"out_{edge}", where)
                if stop is not None and stop < start:
                    raise SimulationError(f"{where}: OUT crossed before the input on the {edge} edge")
                edges[edge] = None if stop is None else (stop - start) * 1e9
            delays[tag] = {"trip_mv": trip * 1e3, **edges}
    return signatures, currents, delays


def record(signatures, currents, delays, corner, seed, seconds):
    """The sample record of lonknob.samples from parsed sweep records."""
    missing = [name for name in SIGNATURES if name not in signatures]
    if missing:
        raise SimulationError(f"signature {missing[0]} missing")
    figures = {figure: [] for figure in DELAY_FIGURES}
    idd = []
    for k in range(N_CODES):
        if f"k{k}" not in currents:
            raise SimulationError(f"current of code {split(k)} missing")
        idd.append(round(currents[f"k{k}"], 4))
        for temp_name in ("cold", "hot"):
            found = delays.get(f"k{k}_{temp_name}")
            if found is None:
                raise SimulationError(f"delay of code {split(k)} at {temp_name} missing")
            for edge in ("rise", "fall"):
                value = found[edge]
                figures[f"{edge}_{temp_name}"].append(None if value is None else round(value, 4))
    return {"corner": corner, "seed": seed, "view": "schematic",
            "signatures": {name: round(signatures[name], 6) for name in SIGNATURES},
            "delay_ns": figures, "idd_ua": idd, "seconds": round(seconds, 1)}


COLLAPSE = re.compile(r"Timestep too small")
TRANSIENT_END = re.compile(r"^rec transient \S+ end=(\S+) stop=(\S+)\s*$", re.M)


def last_transient_stopped(log):
    """Whether the last transient of a log stopped short on a collapsed time step. ngspice -b exits
    with 1 when the deck's last analysis stopped, though its script ran on to the end."""
    ends = TRANSIENT_END.findall(log)
    if not ends or not COLLAPSE.search(log):
        return False
    try:
        end, stop = (float(value) for value in ends[-1])
    except ValueError:
        return False
    return end < stop * (1 - 1e-5)


def run_ngspice(text, folder, name, continued=False):
    """Write and run one deck in folder; the log goes to NAME.log, never to stdout.

    continued: a code-stepped transient deck, whose collapsed transients lonknob.sweep.transients
    continues; its exit status 1 is read on when the last transient collapsed."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        # line-buffered, so that ngspice's messages and the deck's records keep their order in the log
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 and not (continued and done.returncode == 1 and last_transient_stopped(text)):
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log}")
    return text


def required(name):
    if not os.environ.get(name):
        raise SimulationError(f"{name} is not set: run this through signoff sim")
    return os.environ[name]


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDDD")
    for name in names:
        required(name)
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    return {name: os.environ[name] for name in names} | {"seed": int(seed), "vddd": float(os.environ["SIGNOFF_VDDD"])}


DELAY_CONDITIONS = (("cold", -40, 2.5, 0.3), ("hot", 125, 2.5, 0.3))
ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$", re.M)
ANALYSIS_START = re.compile(r"^Doing analysis at TEMP", re.M)


def counts(log):
    """(Newton iterations, operating points) of a log: every `rusage totiter` of the deck counts the
    iterations since the last reset, and every analysis starts from an operating point."""
    iterations = [int(value) for value in ITERATIONS.findall(log)]
    if not iterations:
        raise SimulationError("the run printed no iteration count")
    return sum(iterations), len(ANALYSIS_START.findall(log))


def check_states(log, conditions=DELAY_CONDITIONS):
    """Every trip search's level shifters in their code's state: each shifted line within 10 % of a rail.

    A nodeset of the wrong state could hold a latch there; this catches it."""
    vdd = {label: supply for label, _, supply, _ in conditions}
    seen = set()
    for (kind, tag), fields in records(log).items():
        if kind != "state":
            continue
        k, _, label = tag[1:].partition("_")
        if label not in vdd or not k.isdigit():
            raise SimulationError(f"state {tag}: no such code and condition")
        for pin, _, bit in tester.CODE_BITS:
            level = _number(fields, pin, f"state {tag}") / vdd[label]
            want = (int(k) >> bit) & 1
            if not (level > 0.9 if want else level < 0.1):
                raise SimulationError(f"state {tag}: the {pin} shifter sits at {level:.2f} VDD, its code bit is {want}")
        seen.add(tag)
    missing = [f"k{k}_{label}" for label in vdd for k in range(N_CODES) if f"k{k}_{label}" not in seen]
    if missing:
        raise SimulationError(f"no shifter state for {missing[0]}")


def windows(signatures, coefficients):
    """{condition: {k: (rise window, fall window)}} in seconds, from the delays the regression predicts."""
    predicted = coefficient_file.predict(coefficients, [signatures[name] for name in SIGNATURES])
    return {label: {k: (tester.window(predicted[f"rise_{label}"][0][k]), tester.window(predicted[f"fall_{label}"][0][k]))
                    for k in range(N_CODES)}
            for label, _, _, _ in DELAY_CONDITIONS}


RERUNS = 4


def unfinished(log, plans):
    """{transient: codes it left unfinished} of one transient run; plans: {transient: (stop, {k: end time})}.

    A transient that ended before its stop time finished the codes whose last reading came before
    its end; the others are left for a transient of their own."""
    ends = {tag: (_number(fields, "end", f"transient {tag}"), _number(fields, "stop", f"transient {tag}"))
            for (kind, tag), fields in records(log).items() if kind == "transient"}
    result = {}
    for name, (stop, code_ends) in plans.items():
        if name not in ends:
            raise SimulationError(f"transient {name} printed no end")
        end = ends[name][0]
        if end < stop * (1 - 1e-5):
            result[name] = [k for k, last in code_ends.items() if last > end]
    return result


def without(log, tags):
    """The log without its transient records and without the current and delay records of TAGS."""
    kept = []
    for line in log.splitlines():
        words = line.split()
        if words[:2] == ["rec", "transient"] or (words[:1] == ["rec"] and len(words) > 2 and words[2] in tags):
            continue
        kept.append(line)
    return "\n".join(kept)


def transients(env, trips, windows, first=None):
    """Logs of the currents and both conditions' delays, each code finished once.

    A transient whose time step collapses (lonknob.tester.transient) is continued from its first
    unfinished code in a run of its own, at most RERUNS times."""
    pending = first or {"currents": list(tester.GRAY), **{f"delays_{c[0]}": list(tester.GRAY) for c in DELAY_CONDITIONS}}
    logs = []
    for number in range(RERUNS + 1):
        body, plans = [], {}
        for name, codes in pending.items():
            if name == "currents":
                body += tester.current_body(env["vddd"], codes)
                _, _, reads, stop = tester.current_plan(codes)
                plans[name] = (stop, {k: max(states.values()) for k, states in reads})
            else:
                condition = next(c for c in DELAY_CONDITIONS if f"delays_{c[0]}" == name)
                label = condition[0]
                body += tester.delay_body(*condition, trips[label], windows[label], env["vddd"], codes)
                *_, edges, stop = tester.delay_plan(trips[label], windows[label], codes)
                plans[name] = (stop, {k: fall[1] for k, _, fall in edges})
        text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vddd"], body + ["rusage totiter"],
                         title="lonknob code-stepped transients of one die")
        log = run_ngspice(text, env["SIGNOFF_DIR"], "sweep_tran" + (f"_{number}" if number else ""), continued=True)
        pending = unfinished(log, plans)
        dropped = {f"k{k}" if name == "currents" else f"k{k}_{name.split('_')[1]}"
                   for name, codes in pending.items() for k in codes}
        logs.append((log, without(log, dropped)))
        if not pending:
            return logs
    raise SimulationError(f"transients {', '.join(pending)} still collapsed after {RERUNS} continuations")


def simulate(env, coefficients=None):
    """One die's sweep: the DC run, then the transient run; returns its sample record."""
    start = time.monotonic()
    coefficients = coefficient_file.load() if coefficients is None else coefficients
    header, netlist, vddd, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vddd"], env["SIGNOFF_DIR"]
    nets, groups = tester.circuit(netlist)
    text = deck.deck(header, netlist, vddd, tester.dc_body(nets, groups, vddd, DELAY_CONDITIONS),
                     title="lonknob DC reads of one die", netlist_lines=tester.nodeset_lines(nets))
    dc_log = run_ngspice(text, folder, "sweep_dc")
    check_states(dc_log)
    trips = trip_points(dc_log)
    signatures = {tag: _number(fields, "value", f"signature {tag}")
                  for (kind, tag), fields in records(dc_log).items() if kind == "signature"}
    missing = [name for name in SIGNATURES if name not in signatures]
    if missing:
        raise SimulationError(f"signature {missing[0]} missing")
    by_condition = {}
    for label, _, _, _ in DELAY_CONDITIONS:
        by_condition[label] = {}
        for k in range(N_CODES):
            if f"k{k}_{label}" not in trips:
                raise SimulationError(f"trip point of code {split(k)} at {label} missing")
            by_condition[label][k] = trips[f"k{k}_{label}"]
    logs = transients(env, by_condition, windows(signatures, coefficients))
    parsed = parse("\n".join([dc_log] + [kept for _, kept in logs]))
    runs = [counts(dc_log)] + [counts(log) for log, _ in logs]
    result = record(*parsed, env["SIGNOFF_CORNER"], env["seed"], time.monotonic() - start)
    return result | {"newton_iterations": sum(n for n, _ in runs), "op_points": sum(n for _, n in runs)}


def print_score(sample):
    """The heldout bench's figures; one that is undefined is left out, so its row fails.

    meets and current_ratio are the default rule's; the other rules' carry the
    rule's name (meets_least_current, current_ratio_median).
    """
    coefficients = coefficient_file.load()
    die = samples.from_dict(sample, "this sample")
    try:
        print(f"delay_err_ms = {heldout.delay_error(die, coefficients):.6g}")
    except heldout.UnresolvedDelay as error:
        print(f"sweep: {error}", file=sys.stderr)
    for rule, result in heldout.by_rule(die, coefficients).items():
        suffix = "" if rule == "margin" else f"_{rule}"
        if result["meets"] is None:
            print(f"sweep: {rule.replace('_', '-')} rule not scored: {result['error']}", file=sys.stderr)
            continue
        print(f"meets{suffix} = {result['meets']}")
        if result["current_ratio"] is not None:
            print(f"current_ratio{suffix} = {result['current_ratio']:.6g}")
        code = "none" if result["code"] is None else "tail_code %d s2_code %d" % split(result["code"])
        print(f"sweep: {rule.replace('_', '-')} rule: {result['status']}, {code}, "
              f"{result['miss'] or 'meets both limits'}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonknob.sweep", description="One die's whole trim procedure.")
    parser.add_argument("--score", action="store_true", help="score it against the committed coefficients")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if args.score:
            coefficient_file.load()
        env = environment()
        sample = simulate(env)
    except (SimulationError, InputError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1
    Path(env["SIGNOFF_DIR"], "sample.json").write_text(json.dumps(sample, indent=1) + "\n")
    resolved = [value for values in sample["delay_ns"].values() for value in values if value is not None]
    unresolved = sum(value is None for values in sample["delay_ns"].values() for value in values)
    if resolved:
        print(f"sweep_delay_min_ns = {min(resolved):.4g}")
    print(f"sweep_unresolved = {unresolved}")
    print(f"sweep_idd_max_ua = {max(sample['idd_ua']):.4g}")
    print(f"sweep_iterations = {sample['newton_iterations']}")
    print(f"sweep_op_points = {sample['op_points']}")
    if args.score:
        print_score(sample)
    print(f"{'heldout' if args.score else 'sweep'}_seconds = {time.monotonic() - start:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
