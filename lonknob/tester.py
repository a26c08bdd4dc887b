"""One die's reads as a tester makes them: DC reads, then every code stepped in one transient a condition.

    DC run         signatures: V(test) with sel_cs or sel_dio high, 27 C, 3.3 V, code (4,2), vcm 0 and 0.3 V
                   trips: at each delay condition, every code in Gray order, a DC sweep of the input
                   at that code, +-GUESS_SPAN around the neighbouring code's trip point
                   (+-FIRST_SPAN around 0 V for the first code; lonknob.deck.trip_search falls back
                   to its coarse and fine sweeps)
    transient run  currents: 27 C, 3.3 V, vcm 0, codes in Gray order, each settled CURRENT_SETTLE in
                   the output state the last code left, -(I(VDD) + I(VDDD)) read, the input stepped
                   to the other state (-100 or +100 mV), settled STATE_SETTLE and read again
                   delays: each condition, codes in Gray order, each settled SETTLE at trip - 100 mV
                   then trip + 10 mV, trip + 100 mV for HOLD, trip - 10 mV; each edge's window is
                   WINDOW_FACTOR times the delay the regression predicts, and WINDOW_MARGIN more

Both runs read the same header and cells, so they see one mismatch draw.

Operating points. A fresh operating point of this circuit takes 400 to 1,800
Newton iterations of gmin stepping, one from a nearby solution about 20. So
each DC search starts from the neighbouring code's solution: every net
carries a .nodeset from a parameter (ns_i), which the deck sets with
alterparam and then `reset`. Gray order changes one code bit a step; that
bit's own nets (its level shifter, shifted line and DAC leg, found from the
netlist by code_groups) take the values of the all-ones or all-zeros state
read at the condition, so no latch is seeded in the state it is leaving, and
every search records its shifters' levels for the sweep bench to check.
reset re-reads the circuit, keeps the mismatch draw and zeroes ngspice's
counters, so every block prints `rusage totiter` before its reset.

Transients. The currents need only settled states and run with the gear rule
at trtol 15; the delays run with the trapezoidal rule at trtol 5, which stays
closer to a 0.1 ns fixed step than the gear rule at a 1 ns step. Larger
steps let the time step collapse ("Timestep too small") on some dies; a
transient that collapses anyway is continued from its first unfinished code
(lonknob.sweep). docs/design-notes.md has the runs behind these choices.
"""

import re
from pathlib import Path

from lonknob import deck
from lonknob.codes import N_CODES, split

# ngspice silently ignores an alter vector of 1,000 numbers or more
ALTER_LIMIT = 900

GRAY = tuple(i ^ (i >> 1) for i in range(N_CODES))
CODE_BITS = (("s0", "vs0", 0), ("s1", "vs1", 1), ("t0", "vt0", 2), ("t1", "vt1", 3), ("t2", "vt2", 4))
ALL_ONES = N_CODES - 1
SUPPLY_NETS = {"0", "vdd", "vddd", "vss", "gnd"}

# TRIP SEARCH, volts: around the neighbouring code's trip point, and around 0 V for a condition's first code
GUESS_SPAN = 0.00105
FIRST_SPAN = 0.006

# TRANSIENTS, seconds
EDGE = 1e-9
SETTLE = 400e-9
CURRENT_SETTLE = 800e-9
STATE_SETTLE = 400e-9
LEAD = 5e-9
HOLD = 80e-9
WINDOW_FLOOR = 20e-9
WINDOW_FACTOR = 1.5
WINDOW_MARGIN = 5e-9
TSTEP = 1e-9
TMAX = 100e-9
CURRENT_OPTIONS = "trtol = 15"
DELAY_OPTIONS = "method = trap trtol = 5"
DEFAULT_OPTIONS = "method = gear maxord = 2 trtol = 7"


# NETLIST

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = re.sub(r"(^|\s)\$.*$", "", raw).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _nets(words):
    """The node words of an instance line: those before the first name=value, less the model."""
    nets = []
    for word in words[1:]:
        if "=" in word or word.startswith("{"):
            break
        nets.append(word.lower())
    return nets[:-1], (nets[-1] if nets else "")


def read_subckts(*texts):
    """{name: (ports, [(instance, nets, model)])} and the top level's instances; the first definition wins."""
    subckts, top = {}, []
    body = top
    for text in texts:
        for line in _logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                name, body = words[1].lower(), []
                if name not in subckts:
                    subckts[name] = ([word.lower() for word in words[2:] if "=" not in word], body)
            elif head == ".ends":
                body = top
            elif not head.startswith("."):
                nets, model = _nets(words) if head[0] == "x" else (words[1:3], "")
                body.append((head, [net.lower() for net in nets], model))
    return subckts, top


def flatten(subckts, top):
    """Devices of the project's subcircuits, flattened: [(path, model, nets)] with ngspice's net names.

    A net inside instance x1 of instance xdut is xdut.x1.net; the top level's nets keep their names.
    A subcircuit that is not the project's (the kit's devices) is a leaf."""
    devices, instances = [], []

    def walk(entries, prefix, mapping):
        for name, nets, model in entries:
            full = [mapping.get(net, net if not prefix or net in SUPPLY_NETS else f"{prefix}.{net}") for net in nets]
            path = f"{prefix}.{name}" if prefix else name
            if name[0] == "x" and model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(full):
                    raise ValueError(f"{path}: {len(full)} nets for the {len(ports)} ports of {model}")
                inner = dict(zip(ports, full))
                instances.append((path, model, full))
                walk(body, path, inner)
            else:
                devices.append((path, model, full))

    walk(top, "", {})
    return devices, instances


def code_groups(devices, instances, pins):
    """{net: code bit} of the nets that follow one code bit.

    A net follows bit b if it is the drain of a MOS whose gate follows b (starting from b's pin);
    a net reached from two bits follows neither. A subcircuit instance whose every port, supplies
    apart, follows one bit brings its inner nets with it (the level shifters)."""
    group = dict(pins)
    conflict = set()
    changed = True
    while changed:
        changed = False
        for _, model, nets in devices:
            if not model.startswith("sg13_") or "mos" not in model or len(nets) != 4:
                continue
            drain, gate = nets[0], nets[1]
            if gate in group and drain not in SUPPLY_NETS and drain not in conflict:
                if drain in group and group[drain] != group[gate]:
                    conflict.add(drain)
                    del group[drain]
                    changed = True
                elif drain not in group:
                    group[drain] = group[gate]
                    changed = True
    for path, _, ports in instances:
        bits = {group.get(net) for net in ports if net not in SUPPLY_NETS}
        if len(bits) == 1 and None not in bits:
            bit = bits.pop()
            for net in {n for _, _, nets in devices for n in nets if n.startswith(path + ".")}:
                if net not in conflict:
                    group.setdefault(net, bit)
    return group


def source_nets(top):
    """Nets that an independent voltage source of the bench fixes: no nodeset there."""
    return {nets[0] for name, nets, _ in top if name[0] == "v"}


def circuit(netlist, fixture=deck.FIXTURE):
    """(seed nets, {net: code bit}) of the die in the fixture: the nets that carry a nodeset."""
    root = Path(fixture).parent
    texts = [Path(netlist).read_text()]
    fixture_text = Path(fixture).read_text()
    for include in re.findall(r"^\.include\s+(\S+)", fixture_text, re.M | re.I):
        texts.append((root / include.strip('"')).read_text())
    subckts, top = read_subckts(*texts, fixture_text)
    devices, instances = flatten(subckts, top)
    pins = {pin: pin for pin, _, _ in CODE_BITS}
    groups = code_groups(devices, instances, pins)
    fixed = source_nets(top) | SUPPLY_NETS
    nets = sorted({net for _, _, nets in devices for net in nets} - fixed)
    idle = [pin for pin in pins if not any(bit == pin and net != pin for net, bit in groups.items())]
    if idle:
        raise ValueError(f"code pin {idle[0]} drives no gate of the die in {fixture}")
    return nets, {net: bit for net, bit in groups.items() if net in nets}


# DC RUN

def _code_params(k):
    tail_code, s2_code = split(k)
    return [f"alterparam tail_code={tail_code}", f"alterparam s2_code={s2_code}"]


def nodeset_lines(nets):
    """The deck's .param and .nodeset lines: one parameter a net, 0 until the first solution."""
    params = [f".param {' '.join(f'ns{i}=0' for i in range(start, min(start + 20, len(nets))))}"
              for start in range(0, len(nets), 20)]
    return params + [f".nodeset v({net})={{ns{i}}}" for i, net in enumerate(nets)]


def capture(nets, store, scalar=False):
    """Keep every net's value (an op's, or a DC sweep's first point) in shell variables STORE_i."""
    index = "" if scalar else "[0]"
    lines = []
    for i, net in enumerate(nets):
        lines += [f"let seed_value = v({net}){index}", f'set {store}{i} = "$&seed_value"']
    return lines


def seed(nets, groups, store="prev", changed=None, template=None):
    """alterparam lines: every net from STORE; the nets of bit CHANGED from TEMPLATE."""
    return [f"alterparam ns{i}=${template if changed is not None and groups.get(net) == changed else store}{i}"
            for i, net in enumerate(nets)]


def states_seed(nets, groups, k, label):
    """alterparam lines from the condition's own states alone: each bit's nets from the all-ones
    or all-zeros state as code k has it, every other net from the all-zeros state."""
    bits = {pin: (k >> bit) & 1 for pin, _, bit in CODE_BITS}
    return [f"alterparam ns{i}=${'one' if bits.get(groups.get(net)) else 'zero'}_{label}{i}" for i, net in enumerate(nets)]


def block(name, temp, vdd, vcm, k, seed_lines, saves):
    """Count the block before, then parameters, reset and the condition: each analysis starts here.

    reset forgets the saved vectors, so SAVES follows it: the seeded nets and v(half), not
    every device's inner nodes (which took a third of the run's time)."""
    return [f"* {name}", "rusage totiter", *seed_lines, f"alterparam vdd={vdd:g}", f"alterparam vcm={vcm:g}",
            *_code_params(k), "reset", f"option temp = {temp:g}", saves]


def _state_record(tag):
    fields = " ".join(f"{pin}=$&state_{pin}" for pin, _, _ in CODE_BITS)
    return [*(f"let state_{pin} = v(xdut.{pin}h)[0]" for pin, _, _ in CODE_BITS), f'echo "rec state {tag} {fields}"']


def search(tag, span, again):
    """The trip search; if it measured no trip point, again after the lines AGAIN (other seeds).

    A seed can lead an operating point astray (ff seed 21, code (6,1), -40 C: gmin and source
    stepping and the transient operating point all failed from the neighbour's solution). The
    rerun prints "rec retry TAG seeds=states", which excuses the search's failed analyses since
    its "rec search TAG" line."""
    return [*deck.trip_search(tag, [], span, records=False),
            "if $found = 0", f'echo "rec retry {tag} seeds=states"', *again,
            *deck.trip_search(tag, [], span, records=False), "end", *deck.trip_records(tag)]


def dc_body(nets, groups, vddd, conditions):
    """Signatures, the all-zeros and all-ones states, then each condition's trip points in Gray order.

    conditions: ((label, temp, vdd, vcm), ...). Each condition's two states start from the
    last condition's, so only the signatures' first operating point starts from nothing."""
    body = []
    saves = " ".join(["save", *(f"v({net})" for net in nets), "v(half)"])
    reads = ((0, "cs", "vsc"), (0.3, "cs", "vsc"), (0.3, "dio", "vsd"), (0, "dio", "vsd"))
    for number, (vcm, node, select) in enumerate(reads):
        name = f"v{node}_{round(vcm * 1000)}"
        seeds = seed(nets, groups) if number else []
        body += block(f"SIGNATURE {name}", deck.SIGNATURE_TEMP, deck.SIGNATURE_VDD, vcm, 18, seeds, saves)
        body += [f"alter {select} dc = {vddd:g}", "alter vtrip dc = 0", "alter vstep dc = 0",
                 *deck.attempt("op", f"sig_{name}"), f"let {name} = v(test)",
                 f'echo "rec signature {name} value=$&{name}"', *capture(nets, "prev", scalar=True)]
    states = [("sig", deck.SIGNATURE_TEMP, deck.SIGNATURE_VDD, 0)] + list(conditions)
    for (before, *_), (label, temp, vdd, vcm) in zip(states, states[1:]):
        for k, store in ((0, "zero"), (ALL_ONES, "one")):
            source = "prev" if before == "sig" else f"{store}_{before}"
            body += block(f"{store.upper()} STATE, {label}", temp, vdd, vcm, k, seed(nets, groups, source), saves)
            body += ["alter vtrip dc = 0", "alter vstep dc = -0.1", *deck.attempt("op", f"{store}_{label}"),
                     *capture(nets, store, scalar=True), *capture(nets, f"{store}_{label}", scalar=True)]
    for number, (label, temp, vdd, vcm) in enumerate(conditions):
        previous = None
        for k in GRAY:
            tag = f"k{k}_{label}"
            if previous is None:
                seeds = seed(nets, groups, f"zero_{label}")
                guess = ["set guessed = 1", "set guess = 0" if number == 0 else 'set guess = "$first_guess"']
                span = FIRST_SPAN if number == 0 else GUESS_SPAN
            else:
                bit = (previous ^ k).bit_length() - 1
                name = next(pin for pin, _, b in CODE_BITS if b == bit)
                seeds = seed(nets, groups, "prev", name, f"{'one' if (k >> bit) & 1 else 'zero'}_{label}")
                guess, span = [], GUESS_SPAN
            name = f"TRIP, CODE {split(k)}, {label}"
            body += block(name, temp, vdd, vcm, k, seeds, saves) + guess + [f'echo "rec search {tag}"']
            body += search(tag, span, block(f"{name}, AGAIN", temp, vdd, vcm, k, states_seed(nets, groups, k, label),
                                            saves))
            body += [*_state_record(tag), *capture(nets, "prev")]
            if previous is None and number == 0:
                body.append('set first_guess = "$guess"')
            previous = k
    return body + ["rusage totiter"]


# TRANSIENT RUN

def _vector(points):
    numbers = [f"{value:.9g}" for point in points for value in point]
    if len(numbers) > ALTER_LIMIT:
        raise ValueError(f"a source's PWL of {len(numbers)} numbers is over ngspice's limit for alter")
    return "[ " + " ".join(numbers) + " ]"


def _steps(levels, edge=EDGE):
    """PWL points of a staircase: levels [(time, value)] held, each change over EDGE."""
    points = [(0.0, levels[0][1])]
    for (time, value), (_, before) in zip(levels[1:], levels):
        if value != before:
            points += [(time, before), (time + edge, value)]
    return points


def code_sources(starts, codes, vddd):
    """alter lines for the five code sources: code codes[i] from starts[i] on, the first also
    as the DC value, which the transient's operating point takes."""
    lines = []
    for _, source, bit in CODE_BITS:
        levels = [(start, vddd * ((k >> bit) & 1)) for start, k in zip(starts, codes)]
        lines += [f"alter {source} dc = {levels[0][1]:g}", f"alter @{source}[pwl] = {_vector(_steps(levels))}"]
    return lines


def transient(stop, name, options):
    """The transient to STOP with OPTIONS, and where it ended.

    A transient whose time step collapsed ends early with "Timestep too small". Then
    "rec retry NAME rest=..." follows: the sweep bench keeps the codes finished before the
    collapse and runs the rest in a transient of their own (lonknob.sweep)."""
    command = f"tran {TSTEP:g} {stop:.9g} 0 {TMAX:g}"
    return [f"option {options}", *deck.attempt(command, name), f"let end_{name} = 0",
            f"if length(time) > 0", f"let end_{name} = time[length(time) - 1]", "end",
            f'echo "rec transient {name} end=$&end_{name} stop={stop:.9g}"',
            f"if end_{name} < {stop * (1 - 1e-6):.9g}", f'echo "rec retry {name} rest=1"', "end",
            f"option {DEFAULT_OPTIONS}"]


def current_plan(codes=GRAY):
    """Code starts, input levels, each code's two reading times, and the stop time of the current
    transient: serpentine in the output state.

    Each code is settled in the state the last one ended in, read, stepped to the other state,
    settled and read again."""
    starts, levels, reads = [], [], []
    time, state = 0.0, "low"
    value = {"low": -0.1, "high": 0.1}
    for k in codes:
        starts.append(time)
        other = "high" if state == "low" else "low"
        first = time + CURRENT_SETTLE
        second = first + STATE_SETTLE
        levels += [(time, value[state]), (first, value[other])]
        reads.append((k, {state: first, other: second}))
        time, state = second, other
    return starts, levels, reads, time + LEAD


def current_body(vddd, codes=GRAY):
    starts, levels, reads, stop = current_plan(codes)
    body = ["* CURRENTS", *deck.conditions(deck.SIGNATURE_TEMP, deck.SIGNATURE_VDD, 0),
            *code_sources(starts, codes, vddd), "alter vtrip dc = 0", f"alter @vtrip[pwl] = {_vector([(0, 0)])}",
            f"alter vstep dc = {levels[0][1]:g}", f"alter @vstep[pwl] = {_vector(_steps(levels))}",
            *transient(stop, "currents", CURRENT_OPTIONS)]
    for k, states in reads:
        tag = f"k{k}"
        fields = []
        for state, at in states.items():
            body += [f"meas tran idd_{state}_{tag} find i(vdd) at={at:.9g}",
                     f"meas tran iddd_{state}_{tag} find i(vddd) at={at:.9g}"]
            fields.append(f"{state}=$&idd_{state}_{tag} {state}_d=$&iddd_{state}_{tag}")
        body.append(f'echo "rec current {tag} {" ".join(fields)}"')
    return body


def delay_plan(trips, windows, codes=GRAY):
    """Code starts, trip and input levels, each code's edge windows, and the stop time.

    trips: {k: V}; windows: {k: (rise window, fall window)} in seconds."""
    starts, trip_levels, step_levels, edges = [], [], [], []
    time = 0.0
    for k in codes:
        rise_window, fall_window = windows[k]
        rise = time + SETTLE
        fall = rise + rise_window + HOLD
        end = fall + fall_window
        starts.append(time)
        trip_levels.append((time, trips[k]))
        step_levels += [(time, -0.1), (rise, 0.01), (rise + rise_window, 0.1), (fall, -0.01)]
        edges.append((k, (rise - LEAD, rise + rise_window), (fall - LEAD, end)))
        time = end
    step_levels.append((time, -0.1))
    return starts, trip_levels, step_levels, edges, time


def delay_body(label, temp, vdd, vcm, trips, windows, vddd, codes=GRAY):
    starts, trip_levels, step_levels, edges, stop = delay_plan(trips, windows, codes)
    body = [f"* DELAYS, {label}", *deck.conditions(temp, vdd, vcm), *code_sources(starts, codes, vddd),
            f"alter vtrip dc = {trips[codes[0]]:.9g}", f"alter @vtrip[pwl] = {_vector(_steps(trip_levels))}",
            "alter vstep dc = -0.1", f"alter @vstep[pwl] = {_vector(_steps(step_levels))}",
            *transient(stop, f"delays_{label}", DELAY_OPTIONS), "let vin = v(inp) - v(tp)"]
    for start, (k, rise, fall) in zip(starts, edges):
        tag = f"k{k}_{label}"
        body += [f"meas tran in_rise_{tag} when vin=0 rise=1 from={rise[0]:.9g} to={rise[1]:.9g}",
                 f"meas tran out_rise_{tag} when v(out)=v(half) rise=1 from={rise[0]:.9g} to={rise[1]:.9g}",
                 f"meas tran in_fall_{tag} when vin=0 fall=1 from={fall[0]:.9g} to={fall[1]:.9g}",
                 f"meas tran out_fall_{tag} when v(out)=v(half) fall=1 from={fall[0]:.9g} to={fall[1]:.9g}"]
        # echo prints six digits, 0.1 ns at 15 us: each time is printed from the code's own start
        for name in ("in_rise", "out_rise", "in_fall", "out_fall"):
            body.append(f"let {name}_{tag} = {name}_{tag} - {start:.9g}")
        body.append(f'echo "rec delay {tag} in_rise=$&in_rise_{tag} out_rise=$&out_rise_{tag} '
                    f'in_fall=$&in_fall_{tag} out_fall=$&out_fall_{tag} end={fall[1] - start:.9g}"')
    return body


def window(predicted_ns):
    """An edge window from a predicted delay: WINDOW_FACTOR times it and WINDOW_MARGIN more, at least
    WINDOW_FLOOR (seconds)."""
    return max(WINDOW_FLOOR, WINDOW_FACTOR * predicted_ns * 1e-9 + WINDOW_MARGIN)
