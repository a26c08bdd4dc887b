"""ngspice decks of one die's trim procedure, on benches/fixture.sp.

Every analysis of one die runs in one ngspice process, so the die keeps one
mismatch draw across temperature, supply and code changes.

    signatures:  V(test) with sel_cs or sel_dio high, 27 C, 3.3 V, code (4,2), vcm 0 and 0.3 V
    current:     -(I(VDD) + I(VDDD)) averaged over 9-19 ns of a transient, input at
                 -100 mV and at +100 mV, 27 C, 3.3 V; the larger state counts
    delay:       DC trip search (2 mV, then 0.1 mV steps), then one transient with
                 both edges: input crossing the trip point to OUT crossing VDD/2

Measure names carry the block's tag, so a measure that fails leaves an empty
field in its record instead of an older value.
"""

from pathlib import Path

from lonknob.codes import N_CODES, split

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.sp"

SIGNATURE_TEMP = 27
SIGNATURE_VDD = 3.3
MIDPOINT = (4, 2)

# transient of benches/fixture.sp: +10 mV at 20 ns, +100 mV at 200 ns, -10 mV at 280 ns
RISE_WINDOW = ("15n", "200n")
FALL_WINDOW = ("275n", "460n")
STOP = "460n"
STEP = "1n"


def _code_lines(tail_code, s2_code, vddd):
    bits = {"vt0": tail_code & 1, "vt1": tail_code >> 1 & 1, "vt2": tail_code >> 2 & 1,
            "vs0": s2_code & 1, "vs1": s2_code >> 1 & 1}
    return [f"alter {source} dc = {vddd * bit:g}" for source, bit in bits.items()]


def conditions(temp, vdd, vcm):
    return [f"option temp = {temp:g}", f"alter vdd dc = {vdd:g}", f"alter vhalf dc = {vdd / 2:g}",
            f"alter vcm dc = {vcm:g}"]


def signatures(vddd):
    lines = ["* SIGNATURES", *conditions(SIGNATURE_TEMP, SIGNATURE_VDD, 0), *_code_lines(*MIDPOINT, vddd),
             "alter vtrip dc = 0", "alter vstep dc = 0"]
    for vcm in (0, 0.3):
        for node, select in (("cs", "vsc"), ("dio", "vsd")):
            name = f"v{node}_{round(vcm * 1000)}"
            lines += [f"alter vcm dc = {vcm:g}", f"alter {select} dc = {vddd:g}", "op",
                      f"let {name} = v(test)", f'echo "rec signature {name} value=$&{name}"', f"alter {select} dc = 0"]
    return lines


def current(tail_code, s2_code, vddd):
    """Both output states: -100 mV from the step source, then +100 mV with the trip source at +200 mV."""
    tag = f"k{4 * tail_code + s2_code}"
    lines = [f"* CURRENT, CODE ({tail_code},{s2_code})", *_code_lines(tail_code, s2_code, vddd), "alter vstep dc = -0.1"]
    for state, trip in (("low", 0), ("high", 0.2)):
        lines += [f"alter vtrip dc = {trip:g}", "tran 0.5n 19n",
                  f"meas tran idd_{state}_{tag} avg i(vdd) from=9n to=19n",
                  f"meas tran iddd_{state}_{tag} avg i(vddd) from=9n to=19n",
                  f'echo "rec current {tag} {state}=$&idd_{state}_{tag} {state}_d=$&iddd_{state}_{tag}"']
    return lines + ["alter vtrip dc = 0"]


def delay(tail_code, s2_code, vddd, label):
    tag = f"k{4 * tail_code + s2_code}_{label}"
    return [
        f"* DELAY, CODE ({tail_code},{s2_code}), {label}", *_code_lines(tail_code, s2_code, vddd),
        "alter vtrip dc = 0", "alter vstep dc = 0",
        "dc vtrip -0.04 0.04 0.002",
        f"meas dc coarse_{tag} when v(out)=v(half)",
        f"let lo = coarse_{tag} - 0.0025", f"let hi = coarse_{tag} + 0.0025",
        "dc vtrip $&lo $&hi 0.0001",
        f"meas dc trip_{tag} when v(out)=v(half)",
        f'echo "rec delay {tag} trip=$&trip_{tag}"',
        f"alter vtrip dc = $&trip_{tag}", "alter vstep dc = -0.1",
        f"tran {STEP} {STOP}",
        "let vin = v(inp) - v(tp)",
        f"meas tran in_rise_{tag} when vin=0 rise=1 from={RISE_WINDOW[0]} to={RISE_WINDOW[1]}",
        f"meas tran out_rise_{tag} when v(out)=v(half) rise=1 from={RISE_WINDOW[0]} to={RISE_WINDOW[1]}",
        f"meas tran in_fall_{tag} when vin=0 fall=1 from={FALL_WINDOW[0]} to={FALL_WINDOW[1]}",
        f"meas tran out_fall_{tag} when v(out)=v(half) fall=1 from={FALL_WINDOW[0]} to={FALL_WINDOW[1]}",
        f"let end_{tag} = time[length(time) - 1]",
        f'echo "rec delay {tag} in_rise=$&in_rise_{tag} out_rise=$&out_rise_{tag} '
        f'in_fall=$&in_fall_{tag} out_fall=$&out_fall_{tag} end=$&end_{tag}"',
    ]


def deck(header, netlist, vddd, body, title="lonknob trim procedure of one die"):
    """A whole deck: the kit's header and cells, the fixture, and a control block."""
    lines = [title, f'.include "{header}"', f'.include "{netlist}"',
             ".param vcm=0 tail_code=4 s2_code=2", f'.include "{FIXTURE}"', "",
             ".control", "save v(out) v(inp) v(tp) v(half) v(test) i(vdd) i(vddd)", *body,
             'echo "rec done"', ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_body(vddd, vdd=2.5, vcm=0.3, temps=(("cold", -40), ("hot", 125))):
    """The sweep bench: signatures, the current of every code, every code's delay at both temperatures."""
    body = signatures(vddd)
    body += conditions(SIGNATURE_TEMP, SIGNATURE_VDD, 0)
    for k in range(N_CODES):
        body += current(*split(k), vddd)
    for temp_name, temp in temps:
        body += conditions(temp, vdd, vcm)
        for k in range(N_CODES):
            body += delay(*split(k), vddd, temp_name)
    return body
