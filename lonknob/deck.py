"""ngspice decks of one die at one code at a time, on benches/fixture.sp: the chosen,
supply, ratio, vcm and model benches, and the trip search of the sweep bench
(lonknob.tester steps the codes).

Every analysis of one deck runs in one ngspice process, so the die keeps one
mismatch draw across temperature, supply and code changes.

    signatures:  V(test) with sel_cs or sel_dio high, 27 C, 3.3 V, code (4,2), vcm 0 and 0.3 V
    current:     -(I(VDD) + I(VDDD)) averaged over 9-19 ns of a transient, input at
                 -100 mV and at +100 mV, 27 C, 3.3 V; the larger state counts
    trip:        DC search at the delay's code, supply and temperature. A fine sweep of
                 +-GUESS_SPAN around the run's previous trip point comes first; if OUT
                 does not cross VDD/2 inside it, a coarse sweep
                 over -TRIP_SPAN..+TRIP_SPAN must bracket the point where OUT crosses
                 VDD/2 (OUT low at the first point, high at the last), or the record
                 says bracket=0 and nothing more is done at that code; then a fine
                 sweep of TRIP_STEP across the coarse step that holds the crossing,
                 one fine step wider on each side (a DC sweep that starts at exactly
                 0 V gives meas a wrong scale in ngspice 45, and no such sweep does)
    delay:       one transient with both edges: input crossing the trip point to OUT
                 crossing VDD/2, each within its edge's window

Why sweeps and not a bisection of operating points: every ngspice analysis
starts from an operating point of its own (300 to 800 Newton iterations here,
by gmin stepping), while a point inside a sweep starts from its
neighbour (8 to 13). Two sweeps of 33 and 28 points cost less than ten
separate points.

Windows, from the fixture's one setting edge_window (W):

    rising step at RISE_STEP; rise window  RISE_STEP - LEAD .. RISE_STEP + W
    +100 mV at RISE_STEP + W; falling step HOLD later, at FALL_STEP
    fall window  FALL_STEP - LEAD .. FALL_STEP + W; the transient stops there

Measure names carry the block's tag, so a measure that fails leaves an empty
field in its record instead of an older value.

Retries: on some dies an operating point fails at one gmin stepping factor and
passes at another (docs/design-notes.md). Every analysis but the guess sweep
(whose failure the coarse sweep takes over) is therefore checked for v(out) in
its plot, and run again with gminfactor 3, then 30, while it left none; each
retry prints "rec retry NAME gminfactor=F" and the default factor comes back
after. A retried analysis is the same analysis, so its figures are too.
"""

import re
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.sp"

SIGNATURE_TEMP = 27
SIGNATURE_VDD = 3.3
MIDPOINT = (4, 2)

# TRIP SEARCH, volts
TRIP_SPAN = 0.04
COARSE_STEP = 0.0025
TRIP_STEP = 0.0001
GUESS_SPAN = 0.00205

# TRANSIENT, seconds: the PWL of benches/fixture.sp around its edge_window
RISE_STEP = 20e-9
HOLD = 80e-9
LEAD = 5e-9
STEP = "1n"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(text):
    """A SPICE time such as 180n, in seconds."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE time")
    return float(match.group(1)) * SCALE[match.group(2)]


def edge_window(fixture=FIXTURE):
    """The fixture's edge_window: how long each edge may take, in seconds."""
    match = re.search(r"^\.param\s+edge_window\s*=\s*(\S+)", Path(fixture).read_text(), re.M | re.I)
    if not match:
        raise ValueError(f"{fixture}: no '.param edge_window' line")
    return seconds(match.group(1))


EDGE_WINDOW = edge_window()


def windows(window=None):
    """(rise window, fall window, stop time) in seconds for an edge window (default: the fixture's)."""
    window = EDGE_WINDOW if window is None else window
    fall_step = RISE_STEP + window + HOLD
    return (RISE_STEP - LEAD, RISE_STEP + window), (fall_step - LEAD, fall_step + window), fall_step + window


# ngspice's default gmin stepping factor, and the ones a failed analysis is run again with
GMIN_FACTOR = 10
RETRY_GMIN_FACTORS = (3, 30)
# an operating point's input step (V) away from its DC value of 0, and how far it may be
STEP_OFF = "abs(v(inp) - v(tp))"
HELD_TOLERANCE = "1e-6"


def attempt(command, name, held=False):
    """An analysis, run again with each retry factor while its plot holds no v(out); held (an
    operating point): also while the input step source is off its DC value of 0, as it is when
    ngspice fell back to a transient from zero (held_read)."""
    if held:
        check = [f"let got_{name} = length(v(out))", f"if got_{name} > 0", f"let off_{name} = {STEP_OFF}",
                 f"if off_{name} < {HELD_TOLERANCE}", f"set ok_{name} = 1", "end", "end"]
    else:
        check = [f"let got_{name} = length(v(out))", f"if got_{name} > 0", f"set ok_{name} = 1", "end"]
    lines = [f"set ok_{name} = 0", command, *check]
    for factor in RETRY_GMIN_FACTORS:
        lines += [f"if $ok_{name} = 0", f'echo "rec retry {name} gminfactor={factor}"',
                  f"option gminfactor = {factor}", command, *check, "end"]
    return lines + [f"option gminfactor = {GMIN_FACTOR}"]


def _ns(value):
    return f"{value * 1e9:.6g}n"


def _code_lines(tail_code, s2_code, vddd):
    bits = {"vt0": tail_code & 1, "vt1": tail_code >> 1 & 1, "vt2": tail_code >> 2 & 1,
            "vs0": s2_code & 1, "vs1": s2_code >> 1 & 1}
    return [f"alter {source} dc = {vddd * bit:g}" for source, bit in bits.items()]


def conditions(temp, vdd, vcm):
    return [f"option temp = {temp:g}", f"alter vdd dc = {vdd:g}", f"alter vhalf dc = {vdd / 2:g}",
            f"alter vcm dc = {vcm:g}"]


def held_read(name, node="v(test)"):
    """An operating point's read, printed as 'rec signature NAME value=V' only if the input step
    source held its DC value of 0: ngspice's last resort for an operating point, a transient from
    zero, takes every source at its time-0 value, where the fixture's step is at -100 mV, and says
    nothing. Otherwise a fatal line, which fails the run."""
    return [f"let held_{name} = {STEP_OFF}", f"if held_{name} < {HELD_TOLERANCE}",
            f"let {name} = {node}", f'echo "rec signature {name} value=$&{name}"', "else",
            f'echo "fatal error: {name} was read with the input step at $&held_{name} V, not 0 '
            f'(a transient operating point took the step source at its time-0 value)"', "end"]


def signatures(vddd):
    lines = ["* SIGNATURES", *conditions(SIGNATURE_TEMP, SIGNATURE_VDD, 0), *_code_lines(*MIDPOINT, vddd),
             "alter vtrip dc = 0", "alter vstep dc = 0"]
    for vcm in (0, 0.3):
        for node, select in (("cs", "vsc"), ("dio", "vsd")):
            name = f"v{node}_{round(vcm * 1000)}"
            lines += [f"alter vcm dc = {vcm:g}", f"alter {select} dc = {vddd:g}", *attempt("op", f"sig_{name}", held=True),
                      *held_read(name), f"alter {select} dc = 0"]
    return lines


def current(tail_code, s2_code, vddd):
    """Both output states: -100 mV from the step source, then +100 mV with the trip source at +200 mV."""
    tag = f"k{4 * tail_code + s2_code}"
    lines = [f"* CURRENT, CODE ({tail_code},{s2_code})", *_code_lines(tail_code, s2_code, vddd), "alter vstep dc = -0.1"]
    for state, trip in (("low", 0), ("high", 0.2)):
        lines += [f"alter vtrip dc = {trip:g}", *attempt("tran 0.5n 19n", f"cur_{state}_{tag}"),
                  f"meas tran idd_{state}_{tag} avg i(vdd) from=9n to=19n",
                  f"meas tran iddd_{state}_{tag} avg i(vddd) from=9n to=19n",
                  f'echo "rec current {tag} {state}=$&idd_{state}_{tag} {state}_d=$&iddd_{state}_{tag}"']
    return lines + ["alter vtrip dc = 0"]


def trip_search(tag, then, guess_span=GUESS_SPAN, records=True):
    """Guess, coarse sweep and bracket test; with a bracketed trip point, its record and then the lines given.

    The guess is the previous search's trip point in the same run: a fine sweep of
    +-guess_span around it. Only when OUT does not cross inside it is the coarse
    sweep run, then the fine one across the coarse step that holds the crossing.
    """
    return [
        "alter vtrip dc = 0", "alter vstep dc = 0", "set found = 0",
        "if $guessed = 1",
        f"let lo = $guess - {guess_span:g}", f"let hi = $guess + {guess_span:g}",
        'set guess_lo = "$&lo"', 'set guess_hi = "$&hi"',
        "dc vtrip $guess_lo $guess_hi " + f"{TRIP_STEP:g}",
        "let last = length(v(out)) - 1",
        "if v(out)[0] < v(half)[0] and v(out)[last] > v(half)[last]",
        f"meas dc trip_{tag} when v(out)=v(half) cross=1", *_inside(tag, "$guess_lo", "$guess_hi"),
        "end", "end",
        "if $found = 0",
        *attempt(f"dc vtrip {-TRIP_SPAN:g} {TRIP_SPAN:g} {COARSE_STEP:g}", f"coarse_{tag}"),
        "let last = length(v(out)) - 1",
        "if v(out)[0] < v(half)[0] and v(out)[last] > v(half)[last]",
        f"meas dc coarse_{tag} when v(out)=v(half) cross=1",
        f"let lo = {-TRIP_SPAN - TRIP_STEP - COARSE_STEP:g} + {COARSE_STEP:g} * floor((coarse_{tag} + {TRIP_SPAN:g}) / {COARSE_STEP:g})",
        f"let hi = lo + {2 * COARSE_STEP + 2 * TRIP_STEP:g}",
        'set fine_lo = "$&lo"', 'set fine_hi = "$&hi"',
        *attempt(f"dc vtrip $fine_lo $fine_hi {TRIP_STEP:g}", f"fine_{tag}"),
        "let last = length(v(out)) - 1",
        "if v(out)[0] < v(half)[0] and v(out)[last] > v(half)[last]",
        f"meas dc trip_{tag} when v(out)=v(half) cross=1", *_inside(tag, "$fine_lo", "$fine_hi"),
        "end", "end", "end",
        *(trip_records(tag, then) if records else ["if $found = 1", f'set guess = "$&trip_{tag}"', "set guessed = 1", "end"]),
    ]


def _inside(tag, lo, hi):
    """found = 1 only for a crossing inside the sweep that measured it (lo, hi: control variables,
    as a vector of the plot before the sweep is out of reach after it): a sweep point left on a
    wrong operating point can put the interpolated crossing far outside (343,988 V was seen), and
    then the guess falls through to the coarse sweep, or the search reports no bracket."""
    return [f"if trip_{tag} >= {lo} and trip_{tag} <= {hi}", "set found = 1", "end"]


def trip_records(tag, then=()):
    """The search's records and the guess for the next search; then the lines given."""
    return ["if $found = 1", f'echo "rec delay {tag} bracket=1"', f'echo "rec delay {tag} trip=$&trip_{tag}"',
            f'set guess = "$&trip_{tag}"', "set guessed = 1", *then,
            "else", f'echo "rec delay {tag} bracket=0"', "end"]


def delay(tail_code, s2_code, vddd, label, before=(), after=()):
    """Trip search, then the lines given (on the trip sweep's plot), the delay transient, then the lines after (on its plot)."""
    tag = f"k{4 * tail_code + s2_code}_{label}"
    rise, fall, stop = windows()
    transient = [
        f"alter vtrip dc = $&trip_{tag}", "alter vstep dc = -0.1",
        *attempt(f"tran {STEP} {_ns(stop)}", f"tran_{tag}"),
        "let vin = v(inp) - v(tp)",
        f"meas tran in_rise_{tag} when vin=0 rise=1 from={_ns(rise[0])} to={_ns(rise[1])}",
        f"meas tran out_rise_{tag} when v(out)=v(half) rise=1 from={_ns(rise[0])} to={_ns(rise[1])}",
        f"meas tran in_fall_{tag} when vin=0 fall=1 from={_ns(fall[0])} to={_ns(fall[1])}",
        f"meas tran out_fall_{tag} when v(out)=v(half) fall=1 from={_ns(fall[0])} to={_ns(fall[1])}",
        f"let end_{tag} = time[length(time) - 1]",
        f'echo "rec delay {tag} in_rise=$&in_rise_{tag} out_rise=$&out_rise_{tag} '
        f'in_fall=$&in_fall_{tag} out_fall=$&out_fall_{tag} end=$&end_{tag}"',
    ]
    return [f"* DELAY, CODE ({tail_code},{s2_code}), {label}", *_code_lines(tail_code, s2_code, vddd),
            *trip_search(tag, [*before, *transient, *after])]


# no guess before the first search
START = ["set guessed = 0", "set guess = 0"]


def deck(header, netlist, vddd, body, title="lonknob trim procedure of one die", saves=(), netlist_lines=()):
    """A whole deck: the kit's header and cells, the fixture at this module's edge window, any further
    netlist lines, and a control block."""
    lines = [title, f'.include "{header}"', f'.include "{netlist}"',
             ".param vcm=0 tail_code=4 s2_code=2", f'.include "{FIXTURE}"', f".param edge_window={_ns(EDGE_WINDOW)}",
             *netlist_lines, "",
             ".control", " ".join(["save v(out) v(inp) v(tp) v(half) v(test) i(vdd) i(vddd)", *saves]), *START, *body,
             'echo "rec done"', ".endc", ".end", ""]
    return "\n".join(lines)
