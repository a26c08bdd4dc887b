"""The threshold benches: the step's training record, and the trimmed threshold of one die.

    python -m lonknob.bench_threshold --record   training record: bias code (4,2), thr_en high, the trip
                                                 point at each of threshold.RECORD_CODES, 27 C, 3.3 V,
                                                 vcm 0; writes threshold_record.json in SIGNOFF_DIR
                                                 (every code read, or no record)
    python -m lonknob.bench_threshold            the trim: the tester's reads, then at the run's
                                                 temperature, supply and vcm the trip point at the code
                                                 chosen for each target and at its nominal code
    python -m lonknob.bench_threshold --binding  the same at 2.5 V, -40 and 125 C, vcm 0, in one run:
                                                 the worse error of both, and the mean square over both
                                                 and every target (--heldout: the chosen codes only)
    python -m lonknob.bench_threshold --extras   the step at bias codes (0,0) and (7,3) against (4,2),
                                                 the supply current that the leaf adds at the top code,
                                                 and the delay 10 mV beyond the top code's trip point

The tester's reads, in order, as signoff/threshold.toml runs them:

    1. the four signatures at bias code (4,2), thr_en low, 27 C, 3.3 V (lonknob.deck.signatures)
    2. the bias code that lonknob.select chooses from them with the committed coefficients
    3. that code loaded and thr_en high
    4. the trip points V_T(0) and V_T(63) at threshold codes 0 and 63, 27 C, 3.3 V, vcm 0:
       DC searches of the input with OUT read as a logic level (lonknob.deck.trip_search)

and for each target V_t the code n of threshold.choose_threshold. Each step is
an ngspice process of its own (steps 1 and 4, then the trims): the header's seed
and the instances are the same, so the die keeps one mismatch draw, and the
trims start from the solutions that the reads found at 27 C, 3.3 V (seeded_body).

A search near the top code starts from the input stepped by TOP_OFFSET_V (the
fixture's step source at a DC value), so that its coarse sweep covers 0 to
80 mV, where the top code's trip point lies; its trip point is the sweep's
crossing plus that offset. Every search starts with a fine sweep around the
trip point that the reads predict for its code, which usually spares it the
coarse sweep.

Figures, mV: thr_err_T_mv = |V_T(n) - T| at the code chosen for target T;
thr_untrimmed_T_mv the same at nominal_code(T), without the trip reads. Newton
iterations from ngspice's `rusage totiter`: thr_iterations counts the reads and
the chosen codes' searches (the die's threshold figures), thr_untrimmed_iterations
the nominal codes' searches; --extras prints each part's and thr_extras_iterations.
"""

import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from lonknob import InputError, deck, select, sweep, tester
from lonknob import coefficients as coefficient_file
from lonknob import threshold
from lonknob.codes import SIGNATURES

TARGETS_MV = (0, 10, 20, 30)
READ_CODE = deck.MIDPOINT
READ_CONDITION = (deck.SIGNATURE_TEMP, deck.SIGNATURE_VDD, 0.0)
BINDING = ((-40, 2.5, 0.0), (125, 2.5, 0.0))
INDEPENDENCE_CODES = ((0, 0), (7, 3))
# the delay at the top code: both temperatures at 2.5 V, both common modes; tail codes 0 and 1
DELAY_CONDITIONS = (("cold_vcm0", -40, 2.5, 0.0), ("cold_vcm300", -40, 2.5, 0.3),
                    ("hot_vcm0", 125, 2.5, 0.0), ("hot_vcm300", 125, 2.5, 0.3))
DELAY_TAILS = (0, 1)
# volts: the input's offset for a search whose trip point lies above OFFSET_ABOVE_V
TOP_OFFSET_V = 0.04
OFFSET_ABOVE_V = 0.03
NOMINAL_SPAN_V = threshold.TOP_CODE * threshold.STEP_MV * 1e-3
# the first read, V_T(0), is searched +-FIRST_SPAN_V around its nominal -7.5 mV (a die's offset
# is about 2.5 mV sigma), so that it seldom needs the coarse sweep
NOMINAL_VT0_V = -threshold.RESET_CODE * threshold.STEP_MV * 1e-3
FIRST_SPAN_V = 0.006
# the step source's DC line in lonknob.deck.trip_search
STEP_LINE = "alter vstep dc = 0"


# DECK LINES

def n_lines(n, vddd):
    """The threshold code n on pins n0..n5 (n5 the msb)."""
    if not 0 <= n < threshold.CODES:
        raise ValueError(f"threshold code {n} outside 0..{threshold.CODES - 1}")
    return [f"alter vn{bit} dc = {vddd * (n >> bit & 1):g}" for bit in range(6)]


def enable_lines(vddd, on=True):
    return [f"alter vten dc = {vddd if on else 0:g}"]


def offset_for(predicted_v):
    """The input offset of a search whose trip point is predicted at predicted_v (V)."""
    return TOP_OFFSET_V if predicted_v is not None and predicted_v > OFFSET_ABOVE_V else 0.0


def trip(tag, guess=None, offset=0.0, keep=None, guess_span=deck.GUESS_SPAN):
    """One trip search (lonknob.deck.trip_search) echoed as 'rec thr TAG trip=V' or 'bracket=0'.

    guess: the predicted trip point in V, a number or a control-language expression (which needs a
    plot: after the run's first analysis); offset: the
    input's DC step during the search (TOP_OFFSET_V near the top code); keep: a control variable
    that takes the trip point when found, for the guesses of later searches."""
    lines = deck.trip_search(tag, [], guess_span=guess_span, records=False)
    if lines.count(STEP_LINE) != 1:
        raise ValueError(f"lonknob.deck.trip_search no longer sets the step source by {STEP_LINE!r}")
    lines[lines.index(STEP_LINE)] = f"alter vstep dc = {offset:g}"
    if guess is None:
        head = ["set guessed = 0"]
    elif isinstance(guess, str):
        head = [f"let guess_{tag} = {guess} - {offset:g}", f'set guess = "$&guess_{tag}"', "set guessed = 1"]
    else:
        head = [f'set guess = "{guess - offset:.7g}"', "set guessed = 1"]
    found = [f"let thr_{tag} = trip_{tag} + {offset:g}", f'echo "rec thr {tag} trip=$&thr_{tag}"']
    if keep:
        found.append(f'set {keep} = "$&thr_{tag}"')
    return [*head, *lines, STEP_LINE, "if $found = 1", *found, "else", f'echo "rec thr {tag} bracket=0"', "end"]


# SEEDED SEARCHES
# A fresh operating point of the die with the leaf on takes 600 to 2,300 Newton iterations
# of gmin stepping, one from a nearby solution a few tens (lonknob.tester): each search of
# a trim starts from nodesets, as the tester's do. At each condition two states (STATES,
# input 100 mV below, OUT low) are read first; a search at code n starts from the nearest
# solution in code (either state or the last search's first point), but takes the nets of
# each threshold bit that differs there (found from the netlist,
# lonknob.tester.code_groups) from the state that has that bit as n has it, so that no
# level shifter is seeded in a state it is leaving; the shifted code lines are recorded
# after every search and checked (checked_states).

THR_PINS = {f"n{bit}": bit for bit in range(6)}


def circuit(netlist, fixture=deck.FIXTURE):
    """(nets that carry a nodeset, {net: threshold bit}) of the die in the fixture."""
    root = Path(fixture).parent
    fixture_text = Path(fixture).read_text()
    texts = [Path(netlist).read_text()]
    for include in re.findall(r"^\.include\s+(\S+)", fixture_text, re.M | re.I):
        texts.append((root / include.strip('"')).read_text())
    subckts, top = tester.read_subckts(*texts, fixture_text)
    devices, instances = tester.flatten(subckts, top)
    groups = tester.code_groups(devices, instances, THR_PINS)
    nets = sorted({net for _, _, nets in devices for net in nets} - tester.source_nets(top) - tester.SUPPLY_NETS)
    for pin, bit in THR_PINS.items():
        if not any(group == bit and net != pin for net, group in groups.items()):
            raise ValueError(f"threshold pin {pin} drives no gate of the die in {fixture}")
    shifted = [f"xdut.xthr.n{bit}h" for bit in range(6)]
    if any(net not in nets for net in shifted):
        raise ValueError(f"the threshold leaf's shifted code lines {shifted[0]}.. are not nets of the die")
    return nets, {net: bit for net, bit in groups.items() if net in nets}


# the two states of a condition: every threshold bit is high in one and low in the other, and
# neither is an end code (the top code's cold state from the 27 C one lost gmin stepping and took
# 81,000 iterations of retries on a tt sample)
STATES = (("a", 0b010101), ("b", 0b101010))


def base_store(n, label, previous):
    """(store, code) of the solution nearest code n: one of the condition's STATES, or previous =
    (store, code) of the last search (ties to the last search)."""
    candidates = [(f"{state}_{label}", code) for state, code in STATES]
    if previous is not None:
        candidates.insert(0, previous)
    return min(candidates, key=lambda candidate: abs(candidate[1] - n))


def state_seed(nets, groups, n, label, previous=None):
    """alterparam lines for a search at code n: every net from the nearest solution (base_store),
    but the nets of a threshold bit that it has otherwise than n from the condition's state that
    has that bit as n has it."""
    store, code = base_store(n, label, previous)

    def source(net):
        bit = groups.get(net)
        if bit is None or (n >> bit & 1) == (code >> bit & 1):
            return store
        return next(f"{state}_{label}" for state, k in STATES if (k >> bit & 1) == (n >> bit & 1))
    return [f"alterparam ns{i}=${source(net)}{i}" for i, net in enumerate(nets)]


def copy_seed(nets, store):
    return [f"alterparam ns{i}=${store}{i}" for i, net in enumerate(nets)]


def block(name, condition, bias, n, seed_lines, saves):
    """Count the iterations so far (reset zeroes them), set every parameter and reset: after reset
    the circuit takes its sources from the parameters (thr_code, thr_en high, the bias code)."""
    temp, vdd, vcm = condition
    return [f"* {name}", "rusage totiter", *seed_lines, f"alterparam vdd={vdd:g}", f"alterparam vcm={vcm:g}",
            f"alterparam tail_code={bias[0]}", f"alterparam s2_code={bias[1]}", f"alterparam thr_code={n}",
            "alterparam thr_en=1", "reset", f"option temp = {temp:g}", saves]


def level_records(tag):
    """The shifted code lines at the search's first point, as fractions of VDD."""
    return [line for bit in range(6) for line in (f"let lvl = v(xdut.xthr.n{bit}h)[0] / v(half)[0] / 2",
                                                  f'echo "rec thr lvl_{tag}_b{bit} value=$&lvl"')]


def checked_states(values, searches):
    """SimulationError unless every search's shifted code lines sit within 10 % of the rail its
    code bit asks for; searches: {tag: n}."""
    for tag, n in searches.items():
        for bit in range(6):
            name = f"lvl_{tag}_b{bit}"
            if name not in values:
                raise sweep.SimulationError(f"search {tag}: no level of code line n{bit}")
            level, want = values[name], n >> bit & 1
            if not (level > 0.9 if want else level < 0.1):
                raise sweep.SimulationError(f"search {tag}: shifted code line n{bit} at {level:.2f} VDD, "
                                            f"its bit of code {n} is {want}")


# A state at a binding condition is reached from the last condition's by continuation: a DC sweep
# of the supply at the last temperature in steps of at most VDD_STEP_V, one of the temperature in
# steps of at most TEMP_STEP, each from the last's end point, then the operating point at the
# condition from the sweep's last point (an operating point at -40 C, 2.5 V from the state at
# 27 C, 3.3 V took 1,100 to 2,800 iterations of gmin stepping, and one at 27 C, 2.5 V 1,900 to
# 3,000). Beside the two states, a third, W, holds the code of the first search (the smallest
# chosen code), continued in the same way: at -40 C a seed that takes a 16-unit leg's nets from
# the other state took 900 to 2,700 iterations of gmin stepping. At 27 C, W starts from the reads'
# solution of code 0 (READ_SOLUTION; from state a, with the 16-unit leg's nets from b, it took 740
# to 980 iterations of gmin stepping, and by DC sweeps of the code bits from a 2,800, the bit's
# level shifter flipping in the sweep). A condition's first search then
# starts from a walk: a DC sweep of the input from the state's -100 mV up to the search's first
# point in steps of at most WALK_STEP_V.
TEMP_STEP = 10.0
VDD_STEP_V = 0.1
WALK_STEP_V = 0.005
STATE_INPUT_V = -0.1


# the solution that the reads hand on beside their STATES: the end of the first read's walk, code
# 0 a few mV below its trip point, the nearest solution in code to the smallest chosen code
READ_SOLUTION = ("z", 0)


def given_states(nets, states, label):
    """set lines that hold the condition's STATES and READ_SOLUTION from values read in an earlier
    run: states {state: [V a net]}, as state_values returns them."""
    lines = []
    for state, _ in (*STATES, READ_SOLUTION):
        values = states.get(state)
        if values is None or len(values) != len(nets):
            raise ValueError(f"state {state}: {0 if values is None else len(values)} values for {len(nets)} nets")
        lines += [f'set {state}_{label}{i} = "{value:.9g}"' for i, value in enumerate(values)]
    return lines


def state_records(nets, store, state):
    """Echo every net's value of a captured state as 'rec thr st_STATE_I value=V' (state_values)."""
    return [f'echo "rec thr st_{state}_{i} value=${store}{i}"' for i in range(len(nets))]


def state_values(values, nets):
    """{state: [V a net]} of the STATES and READ_SOLUTION that a run echoed (state_records);
    SimulationError if a net's value is missing."""
    result = {}
    for state, _ in (*STATES, READ_SOLUTION):
        missing = [i for i in range(len(nets)) if f"st_{state}_{i}" not in values]
        if missing:
            raise sweep.SimulationError(f"state {state}: no value of net {nets[missing[0]]}")
        result[state] = [values[f"st_{state}_{i}"] for i in range(len(nets))]
    return result


def sweep_steps(start, stop, largest):
    """(points - 1, step) of a sweep from start to stop in equal steps of at most |largest|."""
    count = max(1, math.ceil(abs(stop - start) / largest - 1e-9))
    return count, (stop - start) / count


def last_capture(nets, store):
    """Keep every net's value at a DC sweep's last point in shell variables STORE_i."""
    lines = []
    for i, net in enumerate(nets):
        lines += [f"let seed_value = v({net})[length(v({net})) - 1]", f'set {store}{i} = "$&seed_value"']
    return lines


def state_lines(nets, store):
    """The operating point of a state (input STATE_INPUT_V, OUT low), kept in STORE_i."""
    return ["alter vtrip dc = 0", f"alter vstep dc = {STATE_INPUT_V:g}", *deck.attempt("op", store),
            "alter vstep dc = 0", *tester.capture(nets, store, scalar=True)]


def continued_state(nets, bias, n, previous, condition, store, saves):
    """The state of code n at condition from the state previous = (store, (temp, vdd, vcm)) of the
    last condition: the supply sweep, the temperature sweep (each where it changes), then the
    operating point (see TEMP_STEP)."""
    source, (old_temp, old_vdd, _) = previous
    temp, vdd, vcm = condition
    lines = []
    for kind, old, new, largest, at, sweep_name in (
            ("SUPPLY", old_vdd, vdd, VDD_STEP_V, (old_temp, old_vdd, vcm), "vdd"),
            ("TEMPERATURE", old_temp, temp, TEMP_STEP, (old_temp, vdd, vcm), "temp")):
        if new == old:
            continue
        _, step_size = sweep_steps(old, new, largest)
        kept = f"{sweep_name[0]}_{store}"
        lines += [*block(f"{store.upper()} {kind} SWEEP, {old:g} to {new:g}", at, bias, n, copy_seed(nets, source), saves),
                  "alter vtrip dc = 0", f"alter vstep dc = {STATE_INPUT_V:g}",
                  *deck.attempt(f"dc {sweep_name} {old:g} {new:g} {step_size:.9g}", f"{sweep_name}sweep_{store}"),
                  "alter vstep dc = 0", *last_capture(nets, kept)]
        source = kept
    return [*lines, *block(f"{store.upper()} STATE, {condition}", condition, bias, n, copy_seed(nets, source), saves),
            *state_lines(nets, store)]


def walk(nets, bias, condition, tag, n, start, offset, label, seeds, saves):
    """The walk of a condition's first search at code n: the input from STATE_INPUT_V to start (V,
    the search's first point, the true input), from the seed lines given; the last point lands in
    store walk_LABEL."""
    begin = STATE_INPUT_V
    _, step_size = sweep_steps(begin, start, WALK_STEP_V)
    return [*block(f"WALK {tag}", condition, bias, n, seeds, saves),
            f"alter vstep dc = {offset:g}",
            *deck.attempt(f"dc vtrip {begin - offset:.7g} {start - offset:.7g} {step_size:.7g}", f"walk_{tag}"),
            "alter vstep dc = 0", *last_capture(nets, f"walk_{label}")]


def seeded_body(circuit_nets, bias, conditions, searches, vddd, given=None, echo=False):
    """The states and searches of one die: conditions [(temp, vdd, vcm)], searches [[(tag, n, guess,
    keep, offset[, guess span])] a condition] (as for trip). The states are read first at 27 C,
    3.3 V, vcm 0, where they start from nothing (a cold state from nothing took 82,000 iterations
    of retried gmin stepping on a tt sample), or are given: {state: [V a net]} read by an earlier
    run of the same die with READ_SOLUTION (echo: this run echoes them, state_records); each later condition's
    states, and state W at the first search's code, are continued from the last's
    (continued_state; at 27 C from READ_SOLUTION where given). A condition's first search with a numeric guess starts from its walk (from
    W where it has W's code), the others from the nearest solution in code (state_seed)."""
    nets, groups = circuit_nets
    saves = " ".join(["save", *(f"v({net})" for net in nets), "v(half)"])
    body = []
    ladder = list(conditions) if conditions[0] == READ_CONDITION else [READ_CONDITION, *conditions]
    first = len(ladder) - len(conditions)
    w_code = searches[0][0][1] if len(ladder) > 1 and searches and searches[0] else None
    for c, condition in enumerate(ladder):
        label = f"s{c}"
        if c == 0 and given is not None:
            body += given_states(nets, given, label)
        for state, n in STATES:
            store = f"{state}_{label}"
            if c == 0 and given is None:
                body += [*block(f"{state.upper()} STATE, {condition}", condition, bias, n, [], saves),
                         *state_lines(nets, store)]
            elif c:
                body += continued_state(nets, bias, n, (f"{state}_s{c - 1}", ladder[c - 1]), condition, store, saves)
            if c == 0 and echo:
                body += state_records(nets, store, state)
        if w_code is not None:
            if c == 0:
                near = (f"{READ_SOLUTION[0]}_{label}", READ_SOLUTION[1]) if given is not None else None
                body += [*block(f"W STATE, CODE {w_code}, {condition}", condition, bias, w_code,
                                state_seed(nets, groups, w_code, label, near), saves),
                         "alter vtrip dc = 0", f"alter vstep dc = {STATE_INPUT_V:g}",
                         *deck.attempt("dc vtrip 0 0.0001 0.0001", f"w_{label}"),
                         "alter vstep dc = 0", *last_capture(nets, f"w_{label}")]
            else:
                body += continued_state(nets, bias, w_code, (f"w_s{c - 1}", ladder[c - 1]), condition, f"w_{label}", saves)
        if c < first:
            continue
        previous = None
        for tag, n, guess, keep, offset, *span in searches[c - first]:
            guess_span = span[0] if span else deck.GUESS_SPAN
            if previous is None and isinstance(guess, float):
                start = copy_seed(nets, f"w_{label}") if n == w_code else state_seed(nets, groups, n, label)
                body += walk(nets, bias, condition, tag, n, guess - guess_span, offset, label, start, saves)
                if c == 0 and echo:
                    body += state_records(nets, f"walk_{label}", READ_SOLUTION[0])
                seeds = copy_seed(nets, f"walk_{label}")
            else:
                seeds = state_seed(nets, groups, n, label, previous)
            body += block(f"SEARCH {tag}", condition, bias, n, seeds, saves)
            if keep:
                body.append(f"set {keep} = {guess if isinstance(guess, float) else 0:.7g}")
            body += [*trip(tag, guess=guess, offset=offset, keep=keep, guess_span=guess_span),
                     *level_records(tag),
                     *tester.capture(nets, "prev")]
            previous = ("prev", n)
    return body


# RECORDS

THR_RECORD = re.compile(r"^rec thr (\S+) (trip|bracket|value)=(\S+)$", re.M)


def _value(fields, name, where):
    try:
        value = float(fields[name])
    except (KeyError, ValueError):
        raise sweep.SimulationError(f"{where}: {name} is not a number ({fields.get(name)!r})") from None
    if not math.isfinite(value):
        raise sweep.SimulationError(f"{where}: {name} is {value}")
    return value


def parse(log):
    """({tag: trip point in V, or None where the search did not bracket}, {tag: value}, Newton
    iterations) of a log's 'rec thr' records. Any ngspice error but those that the deck's searches
    recover from fails the run, and so does a log without its last record (lonknob.sweep.records)."""
    found = sweep.records(log)
    trips, values = {}, {}
    for (kind, tag), fields in found.items():
        if kind != "thr":
            continue
        where = f"thr {tag}"
        if "value" in fields:
            values[tag] = _value(fields, "value", where)
        elif "trip" in fields:
            trips[tag] = _value(fields, "trip", where)
        elif fields.get("bracket") == "0":
            trips[tag] = None
        else:
            raise sweep.SimulationError(f"{where}: neither a trip point nor bracket=0")
    iterations, _ = sweep.counts(log)
    return trips, values, iterations


def needed(trips, tag):
    """A trip point that a figure needs, in V; SimulationError if its search did not give one."""
    if tag not in trips:
        raise sweep.SimulationError(f"trip search {tag} printed no record")
    if trips[tag] is None:
        raise sweep.SimulationError(f"trip search {tag} did not bracket the trip point")
    return trips[tag]


def run(env, body, name, nets=None):
    """One deck's parsed records; nets: the seeded nets, whose nodeset lines it carries."""
    text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vddd"], body + ["rusage totiter"],
                     title=f"lonknob threshold {name}",
                     netlist_lines=tester.nodeset_lines(nets) if nets is not None else ())
    return parse(sweep.run_ngspice(text, env["SIGNOFF_DIR"], f"thr_{name}"))


# FIGURES

def worst_abs(values, what):
    """Largest |value| of a list; SimulationError if it is empty or holds None (a figure missing)."""
    if not values or any(value is None for value in values):
        raise sweep.SimulationError(f"{what}: a figure is missing")
    return max(abs(value) for value in values)


def errors_at(trips, codes, conditions, label):
    """{target: [V_T(n) - target in mV at each condition]} of the searches LABEL{c}_n{n}; codes:
    {target mV: n}. A search that a target needs and that gave no trip point fails."""
    return {t: [needed(trips, f"{label}{c}_n{n}") * 1e3 - t for c in range(conditions)] for t, n in codes.items()}


def mean_square(errors):
    """Mean of the squares of every error of {target: [mV, ...]}; SimulationError if one is missing."""
    flat = [value for values in errors.values() for value in values]
    if not flat or any(value is None for value in flat):
        raise sweep.SimulationError("mean square: an error is missing")
    return sum(value * value for value in flat) / len(flat)


def step(trips, label):
    """V_T(63) - V_T(0) in V of the searches LABEL_n0 and LABEL_n63."""
    return needed(trips, f"{label}_n{threshold.TOP_CODE}") - needed(trips, f"{label}_n0")


def code_dependence(steps, reference):
    """Largest |step / reference step - 1| in % over the steps {code: V}; reference: the key of (4,2)."""
    base = steps[reference]
    if not base > 0:
        raise sweep.SimulationError(f"the step at {reference} is {base:g} V, not positive")
    others = [value for code, value in steps.items() if code != reference]
    if not others:
        raise sweep.SimulationError("no step to compare with the reference")
    return 100 * max(abs(value / base - 1) for value in others)


def worst_delay(delays):
    """Largest of {case: ns or None}; SimulationError naming the first case that did not resolve."""
    if not delays:
        raise sweep.SimulationError("no delay was timed")
    unresolved = [case for case, value in delays.items() if value is None]
    if unresolved:
        raise sweep.SimulationError(f"delay {unresolved[0]} did not resolve in its window")
    return max(delays.values())


# THE TESTER'S READS

def read_signatures(env):
    """Step 1: the four signatures {name: V} at (4,2), thr_en low, 27 C, 3.3 V."""
    text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vddd"],
                     deck.signatures(env["vddd"]) + ["rusage totiter"], title="lonknob threshold signatures")
    log = sweep.run_ngspice(text, env["SIGNOFF_DIR"], "thr_signatures")
    signatures = sweep.parse(log)[0]
    missing = [name for name in SIGNATURES if name not in signatures]
    if missing:
        raise sweep.SimulationError(f"signature {missing[0]} missing")
    return {name: signatures[name] for name in SIGNATURES}, sweep.counts(log)[0]


def bias_code(signatures):
    """Step 2: (tail, s2) from the signatures with the committed coefficients, as the chosen bench."""
    row = select.assign(coefficient_file.load(), np.array([signatures[name] for name in SIGNATURES]))
    if row["code"] is None:
        raise sweep.SimulationError(f"die rejected ({row['note']}): no bias code to read the trips at")
    return row["tail_code"], row["s2_code"]


def read_trips(env, tail_code, s2_code, states=False):
    """Steps 3 and 4: (V_T(0), V_T(63)) in V and the Newton iterations; V_T(63) is searched around
    V_T(0) + 63 nominal steps, with the input offset. states: also the run's 27 C states
    {state: [V a net]}, for the trim of the same die (seeded_body's given)."""
    nets = circuit(env["SIGNOFF_NETLIST"])
    top = threshold.TOP_CODE
    searches = [[("read_n0", 0, NOMINAL_VT0_V, "read_0", 0.0, FIRST_SPAN_V),
                 (f"read_n{top}", top, f"($read_0) + {NOMINAL_SPAN_V:.7g}", None, TOP_OFFSET_V)]]
    trips, values, iterations = run(env, seeded_body(nets, (tail_code, s2_code), [READ_CONDITION], searches,
                                                     env["vddd"], echo=states), "reads", nets[0])
    checked_states(values, {"read_n0": 0, f"read_n{top}": top})
    found = needed(trips, "read_n0"), needed(trips, f"read_n{top}"), iterations
    return (*found, state_values(values, nets[0])) if states else found


def reads(env):
    """The tester's reads: {tail_code, s2_code, vt0, vt63 (V), iterations}, printed as figures."""
    signatures, first = read_signatures(env)
    tail_code, s2_code = bias_code(signatures)
    vt0, vt63, second, states = read_trips(env, tail_code, s2_code, states=True)
    print(f"tail_code = {tail_code}")
    print(f"s2_code = {s2_code}")
    print(f"vtrip_0_mv = {vt0 * 1e3:.5g}")
    print(f"vtrip_63_mv = {vt63 * 1e3:.5g}")
    return {"tail_code": tail_code, "s2_code": s2_code, "vt0": vt0, "vt63": vt63, "iterations": first + second,
            "states": states}


# MODES

def record_bench(env, start):
    vddd = env["vddd"]
    body = [*deck.conditions(*READ_CONDITION), *deck._code_lines(*READ_CODE, vddd), *enable_lines(vddd),
            "set rec_0 = 0", "set rec_63 = 0", *n_lines(0, vddd), *trip("n0", keep="rec_0"),
            *n_lines(threshold.TOP_CODE, vddd),
            *trip(f"n{threshold.TOP_CODE}", guess=f"($rec_0) + {NOMINAL_SPAN_V:.7g}", offset=TOP_OFFSET_V,
                  keep="rec_63")]
    for n in threshold.RECORD_CODES:
        if n in (0, threshold.TOP_CODE):
            continue
        nominal = n / threshold.TOP_CODE
        body += n_lines(n, vddd) + trip(f"n{n}", guess=f"($rec_0) + (($rec_63) - ($rec_0)) * {nominal:.7g}",
                                        offset=offset_for(nominal * NOMINAL_SPAN_V - 0.0075))
    trips, _, iterations = run(env, body, "record")
    # lonknob.threshold_train takes records of one set of codes: a code not read fails the record
    vt0, vt63 = needed(trips, "n0"), needed(trips, f"n{threshold.TOP_CODE}")
    read = list(threshold.RECORD_CODES)
    for n in read:
        needed(trips, f"n{n}")
    record = {"corner": env["SIGNOFF_CORNER"], "seed": env["seed"], "bias_code": list(READ_CODE), "thr_en": 1,
              "temp": READ_CONDITION[0], "vdd": READ_CONDITION[1], "vcm": 0,
              "record_codes": read,
              "trips_mv": [round(trips[f"n{n}"] * 1e3, 5) if n in read else None for n in range(threshold.CODES)]}
    Path(env["SIGNOFF_DIR"], "threshold_record.json").write_text(json.dumps(record, indent=1) + "\n")
    g = [(trips[f"n{n}"] - vt0) / (vt63 - vt0) - n / threshold.TOP_CODE for n in read]
    print(f"vtrip_0_mv = {vt0 * 1e3:.5g}")
    print(f"vtrip_63_mv = {vt63 * 1e3:.5g}")
    print(f"step_top_mv = {(vt63 - vt0) * 1e3:.5g}")
    print(f"shape_from_nominal_max = {max(abs(value) for value in g):.4g}")
    print(f"record_codes_read = {len(read)}")
    print(f"record_iterations = {iterations}")
    print(f"record_seconds = {time.monotonic() - start:.4g}")
    return 0


def chosen_codes(die):
    """{target: (n, predicted mV)} of threshold.choose_threshold from the die's trip reads."""
    data = threshold.load()
    return {t: threshold.choose_threshold(data, die["vt0"] * 1e3, die["vt63"] * 1e3, t) for t in TARGETS_MV}, data


def trim_searches(codes, conditions, label):
    """[[(tag, n, guess, keep, offset)] a condition] for codes [(n, predicted V)]: the first search of a
    condition starts around its prediction from the reads, the later ones around theirs moved by
    what the first found."""
    result = []
    for c in range(len(conditions)):
        first_n, first_v = codes[0]
        keep = f"first_{label}{c}"
        result.append([(f"{label}{c}_n{n}", n,
                        predicted if n == first_n else f"{predicted:.7g} + (${keep}) - {first_v:.7g}",
                        keep if n == first_n else None, offset_for(predicted)) for n, predicted in codes])
    return result


def condition(env):
    temp = float(sweep.required("SIGNOFF_TEMP"))
    vdd = float(sweep.required("SIGNOFF_VDD"))
    vcm = float(env.get("vcm", 0.0))
    return temp, vdd, vcm


def trim_bench(env, start, binding=False, heldout=False):
    die = reads(env)
    chosen, data = chosen_codes(die)
    for target, (n, predicted) in chosen.items():
        print(f"thr_code_{target} = {n}")
        print(f"thr_predicted_{target}_mv = {predicted:.4g}")
    conditions = BINDING if binding else (condition(env),)
    vt0_mv, vt63_mv = die["vt0"] * 1e3, die["vt63"] * 1e3

    def searches(code_list):
        unique = sorted(set(code_list))
        return [(n, threshold.predict_mv(data, vt0_mv, vt63_mv, n) * 1e-3) for n in unique]

    nets = circuit(env["SIGNOFF_NETLIST"])
    bias = (die["tail_code"], die["s2_code"])

    def trim(codes, label, name):
        plan = trim_searches(searches(codes.values()), conditions, label)
        trips, values, iterations = run(env, seeded_body(nets, bias, conditions, plan, env["vddd"],
                                                         given=die["states"]),
                                        name, nets[0])
        checked_states(values, {tag: n for searched in plan for tag, n, *_ in searched})
        return errors_at(trips, codes, len(conditions), label), iterations

    errors, trim_iterations = trim({t: n for t, (n, _) in chosen.items()}, "c", "trim")
    for target in TARGETS_MV:
        print(f"thr_err_{target}_mv = {worst_abs(errors[target], f'target {target} mV'):.4g}")
    if binding:
        ms = mean_square(errors)
        print(f"thr_ms_mv2 = {ms:.4g}")
        print(f"thr_rms_mv = {math.sqrt(ms):.4g}")
    print(f"thr_iterations = {die['iterations'] + trim_iterations}")
    if not heldout:
        nominal = {t: threshold.nominal_code(t) for t in TARGETS_MV}
        untrimmed, untrimmed_iterations = trim(nominal, "u", "untrimmed")
        for target in TARGETS_MV:
            print(f"thr_untrimmed_{target}_mv = {worst_abs(untrimmed[target], f'untrimmed {target} mV'):.4g}")
        print(f"thr_untrimmed_iterations = {untrimmed_iterations}")
    print(f"thr_seconds = {time.monotonic() - start:.4g}")
    return 0


def independence(env):
    """The step V_T(63) - V_T(0) at bias codes (0,0), (7,3) and (4,2), thr_en high, at the run's
    conditions; prints each and the largest relative difference against (4,2)."""
    vddd = env["vddd"]
    body = [*deck.conditions(*condition(env)), *enable_lines(vddd)]
    labels = {code: f"k{code[0]}{code[1]}" for code in (READ_CODE, *INDEPENDENCE_CODES)}
    for code, label in labels.items():
        body += [*deck._code_lines(*code, vddd), f"set {label}_0 = 0", *n_lines(0, vddd),
                 *trip(f"{label}_n0", keep=f"{label}_0"), *n_lines(threshold.TOP_CODE, vddd),
                 *trip(f"{label}_n{threshold.TOP_CODE}", guess=f"(${label}_0) + {NOMINAL_SPAN_V:.7g}",
                       offset=TOP_OFFSET_V)]
    trips, _, iterations = run(env, body, "independence")
    steps = {code: step(trips, label) for code, label in labels.items()}
    for code, value in steps.items():
        print(f"thr_step_{code[0]}{code[1]}_mv = {value * 1e3:.4g}")
    print(f"thr_code_dependence_pct = {code_dependence(steps, READ_CODE):.4g}")
    return iterations


def current(env, tail_code, s2_code):
    """Supply current from VDD at the top code with thr_en high less that with thr_en low, the same
    bias code, operating points at the run's conditions in both output states; the larger prints."""
    vddd = env["vddd"]
    body = [*deck.conditions(*condition(env)), *deck._code_lines(tail_code, s2_code, vddd),
            *n_lines(threshold.TOP_CODE, vddd), "alter vstep dc = -0.1"]
    for state, vtrip in (("low", 0.0), ("high", 0.2)):
        body.append(f"alter vtrip dc = {vtrip:g}")
        for enable in ("off", "on"):
            name = f"idd_{enable}_{state}"
            body += [*enable_lines(vddd, enable == "on"), *deck.attempt("op", name),
                     f"let {name} = -i(vdd)", f'echo "rec thr {name} value=$&{name}"']
    body += ["alter vtrip dc = 0", "alter vstep dc = 0"]
    _, values, iterations = run(env, body, "current")
    extra = {}
    for state in ("low", "high"):
        for enable in ("off", "on"):
            if f"idd_{enable}_{state}" not in values:
                raise sweep.SimulationError(f"supply current {enable} in the {state} state missing")
        extra[state] = (values[f"idd_on_{state}"] - values[f"idd_off_{state}"]) * 1e6
        print(f"idd_thr_off_{state}_ua = {values[f'idd_off_{state}'] * 1e6:.4g}")
        print(f"idd_thr_on_{state}_ua = {values[f'idd_on_{state}'] * 1e6:.4g}")
    print(f"thr_extra_idd_ua = {max(extra.values()):.4g}")
    return iterations


def delay_cases(tail_code, s2_code):
    """{case name: (tail, s2)}: the chosen bias code and tail codes 0 and 1 at its stage-two code."""
    return {"chosen": (tail_code, s2_code), **{f"tail{tail}": (tail, s2_code) for tail in DELAY_TAILS}}


def delays(env, tail_code, s2_code):
    """The delay 10 mV beyond the top code's trip point (searched first at each condition), worse edge
    at each of DELAY_CONDITIONS, thr_en high, at each case of delay_cases; one figure a case
    (thr_delay_CASE_ns), and none for a case with an edge that did not resolve."""
    vddd = env["vddd"]
    cases = delay_cases(tail_code, s2_code)
    body = [*enable_lines(vddd), *n_lines(threshold.TOP_CODE, vddd)]
    for code in sorted(set(cases.values())):
        for name, temp, vdd, vcm in DELAY_CONDITIONS:
            lines = deck.delay(*code, vddd, f"top_{name}", before=[
                f"let trip_k{4 * code[0] + code[1]}_top_{name} = trip_k{4 * code[0] + code[1]}_top_{name}"
                f" + {TOP_OFFSET_V:g}"])
            if lines.count(STEP_LINE) != 1:
                raise ValueError(f"lonknob.deck.delay no longer sets the step source by {STEP_LINE!r}")
            lines[lines.index(STEP_LINE)] = f"alter vstep dc = {TOP_OFFSET_V:g}"
            body += [*deck.conditions(temp, vdd, vcm), *lines, STEP_LINE]
    text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vddd, body + ["rusage totiter"],
                     title="lonknob threshold delay at the top code")
    log = sweep.run_ngspice(text, env["SIGNOFF_DIR"], "thr_delay")
    timed = sweep.parse(log)[2]
    worst = {}
    for case, code in cases.items():
        k = 4 * code[0] + code[1]
        edges = {}
        for name, *_ in DELAY_CONDITIONS:
            record = timed.get(f"k{k}_top_{name}")
            if record is None:
                raise sweep.SimulationError(f"delay at code {code}, {name} printed no record")
            edges[f"rise_{name}"], edges[f"fall_{name}"] = record["rise"], record["fall"]
            print(f"thr_trip_{case}_{name}_mv = {record['trip_mv'] + TOP_OFFSET_V * 1e3:.4g}")
        try:
            worst[case] = worst_delay(edges)
        except sweep.SimulationError as error:
            print(f"threshold delay {case} {code}: {error}", file=sys.stderr)
            continue
        print(f"thr_delay_{case}_ns = {worst[case]:.4g}")
    return sweep.counts(log)[0]


def extras_bench(env, start):
    signatures, first = read_signatures(env)
    tail_code, s2_code = bias_code(signatures)
    print(f"tail_code = {tail_code}")
    print(f"s2_code = {s2_code}")
    counts = {"independence": independence(env), "current": current(env, tail_code, s2_code),
              "delay": delays(env, tail_code, s2_code)}
    for name, count in counts.items():
        print(f"thr_{name}_iterations = {count}")
    print(f"thr_signatures_iterations = {first}")
    print(f"thr_extras_iterations = {first + sum(counts.values())}")
    print(f"thr_extras_seconds = {time.monotonic() - start:.4g}")
    return 0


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonknob.bench_threshold", description=__doc__.splitlines()[0])
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--record", action="store_true", help="the step's training record")
    mode.add_argument("--binding", action="store_true", help="the trim at 2.5 V, -40 and 125 C, vcm 0, in one run")
    mode.add_argument("--extras", action="store_true", help="code independence, current and delay at the top code")
    parser.add_argument("--heldout", action="store_true", help="with --binding: the chosen codes only")
    parser.add_argument("--seed-offset", type=int, default=0, help="draw seed + OFFSET (training records)")
    args = parser.parse_args(argv)
    if args.heldout and not args.binding:
        parser.error("--heldout goes with --binding")
    start = time.monotonic()
    try:
        env = sweep.environment()
        if sweep.os.environ.get("SIGNOFF_VCM"):
            env["vcm"] = float(sweep.os.environ["SIGNOFF_VCM"])
        if args.seed_offset:
            shifted_header(env, args.seed_offset)
        if args.record:
            return record_bench(env, start)
        if args.extras:
            return extras_bench(env, start)
        return trim_bench(env, start, args.binding, args.heldout)
    except (sweep.SimulationError, InputError, KeyError, ValueError) as error:
        print(f"threshold failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
