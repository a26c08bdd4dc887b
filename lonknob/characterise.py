"""The model bench: block runs on the extracted core fit the Verilog-A model, then model against transistors.

    python -m lonknob.characterise [--codes 4,2 ...]

Block runs (one ngspice process, the corner's supply and temperature, vcm 0.3 V),
per code: the DC trip search of the delay bench, then on its sweep

    vsw = V(o1) and vth = V(o2) at the trip point
    a1  = -dV(o1)/dVin,  a2 = -dV(o2)/dV(o1)      over trip +- STEP_A

and one transient from the delay bench's pre-step state (trip - 100 mV), whose
input holds at -100, -10, +10, +100, +10, -10, +100, -100 mV around the trip point:

    levels  V(o1), V(o2) settled at -100, -10, +10 and +100 mV
    edges   small (-10 to +10 mV and back) and large (-10 to +100, +100 to -100 mV):
            s1 = dV(o1)/dt where o1 is halfway from its start to vsw
            s2 = dV(o2)/dt and x1 = V(o1) where o2 crosses vth
            d3 = OUT crossing VDD/2 after o2 crossed vth

Fit (lonknob.model_fit) and model (model/lk_comparator.va):

    c1 dV1/dt = -i1 tanh(gm1 (vd - vos) / i1) - (V1 - v1q) / r1 - clamps(V1)
    c2 dV2/dt =  pull(vsw - V1) - (V2 - v2q) / r2 - clamps(V2)
    pull(x)   =  iup tanh(gm2 x / iup) for x > 0, idn tanh(gm2 x / idn) below
    OUT       =  an RC state towards VDD (1 + tanh((V2 - vth) / wth)) / 2, time constant taur or tauf

The transistors are then timed at every code by lonknob.deck's delay (trip - 100 mV
to trip + 10 mV and back from +100 to -10 mV, through 1 kOhm, 1 ns edges) in
the same process, and the model by one ngspice run with one instance a code:

    delay_err_pct = 100 max over codes and edges |model - transistors| / transistors

The test code is fitted and compared first; a miss there beyond MISS_PCT stops the run.
"""

import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

from lonknob import InputError, deck, model_fit, sweep
from lonknob.codes import N_CODES, code_index, split

TEST_CODE = (4, 2)
VCM = 0.3
MISS_PCT = 15.0
O1, O2 = "v(xdut.xcore.o1)", "v(xdut.o2)"
STEP_A = 0.0001
SLOPE_SPAN = 0.25  # o1's slope over this share of its way to vsw, about the halfway point
SLOPE_O2 = 0.05  # o2's slope over vth +- this (V)

# CHARACTERISATION INPUT, from the trip point: (start, volts) segments, 1 ns edges
SEGMENTS = ((0.0, -0.1), (2e-9, -0.01), (20e-9, 0.01), (80e-9, 0.1), (100e-9, 0.01), (120e-9, -0.01),
            (180e-9, 0.1), (210e-9, -0.1))
CHAR_STOP = 240e-9
EDGE = 1e-9
# settled levels: input (mV) and the time they are read
LEVELS = (("m100", 1.9e-9), ("m10", 19.9e-9), ("p100", 99.9e-9), ("p10", 119.9e-9))
# edges: name, input step time, end of its window, direction of OUT, input overdrive after it (V)
EDGES = (("sr", 20e-9, 80e-9, "rise", 0.01), ("sf", 120e-9, 180e-9, "fall", -0.01),
         ("lr", 180e-9, 210e-9, "rise", 0.1), ("lf", 210e-9, 240e-9, "fall", -0.1))

BLOCK = re.compile(r"^rec (block|char|model) (\S+)(.*)$")


def pwl(segments=SEGMENTS, edge=EDGE):
    """PWL points of a piecewise-constant input with edge-long ramps between segments."""
    points = [(0.0, segments[0][1])]
    for (_, before), (start, value) in zip(segments, segments[1:]):
        points += [(start, before), (start + edge, value)]
    return " ".join(f"{t * 1e9:.6g}n {v:.6g}" for t, v in points)


def _ns(value):
    return f"{value * 1e9:.6g}n"


def trip_figures(tag):
    """Lines on the trip sweep's plot: the switching points and both stages' gains."""
    lines = [f"let ta_{tag} = trip_{tag} - {STEP_A:g}", f"let tb_{tag} = trip_{tag} + {STEP_A:g}"]
    for name, node in (("vsw", O1), ("vth", O2)):
        lines.append(f"meas dc {name}_{tag} find {node} at=$&trip_{tag}")
    for side in ("a", "b"):
        lines += [f"meas dc o1{side}_{tag} find {O1} at=$&t{side}_{tag}", f"meas dc o2{side}_{tag} find {O2} at=$&t{side}_{tag}"]
    fields = " ".join(f"{name}=$&{name}_{tag}" for name in ("vsw", "vth", "o1a", "o2a", "o1b", "o2b"))
    # vectors die with their plot: what the characterisation transient needs is kept as variables
    keep = [f'set {name}v_{tag} = "$&{name}_{tag}"' for name in ("trip", "vsw", "vth")]
    return lines + keep + [f'echo "rec block {tag} trip=$&trip_{tag} {fields}"']


def char_transient(tag):
    """The characterisation transient at the code set before, around the trip point found for tag."""
    lines = [f"alter vtrip dc = $tripv_{tag}", "alter vstep dc = -0.1",
             *deck.attempt(f"tran {deck.STEP} {_ns(CHAR_STOP)}", f"char_{tag}")]
    fields = []
    for name, at in LEVELS:
        for node_name, node in (("o1", O1), ("o2", O2)):
            lines.append(f"meas tran {node_name}_{name}_{tag} find {node} at={_ns(at)}")
            fields.append(f"{node_name}_{name}=$&{node_name}_{name}_{tag}")
    for name, start, stop, out_edge, _ in EDGES:
        o1_edge, o2_edge = ("fall", "rise") if out_edge == "rise" else ("rise", "fall")
        window = f"from={_ns(start)} to={_ns(stop)}"
        lines += [f"meas tran st_{name}_{tag} find {O1} at={_ns(start - 0.1e-9)}",
                  f"let mid_{name}_{tag} = (st_{name}_{tag} + $vswv_{tag}) / 2",
                  f"let h1_{name}_{tag} = abs($vswv_{tag} - st_{name}_{tag}) * {SLOPE_SPAN / 2:g}",
                  f"let a1_{name}_{tag} = mid_{name}_{tag} {'+' if o1_edge == 'fall' else '-'} h1_{name}_{tag}",
                  f"let b1_{name}_{tag} = mid_{name}_{tag} {'-' if o1_edge == 'fall' else '+'} h1_{name}_{tag}",
                  f"meas tran ta1_{name}_{tag} when {O1}=$&a1_{name}_{tag} {o1_edge}=1 {window}",
                  f"meas tran tb1_{name}_{tag} when {O1}=$&b1_{name}_{tag} {o1_edge}=1 {window}",
                  f"let s1_{name}_{tag} = (b1_{name}_{tag} - a1_{name}_{tag}) / (tb1_{name}_{tag} - ta1_{name}_{tag})",
                  f"meas tran t2_{name}_{tag} when {O2}=$vthv_{tag} {o2_edge}=1 {window}",
                  f"let a2_{name}_{tag} = $vthv_{tag} {'-' if o2_edge == 'rise' else '+'} {SLOPE_O2:g}",
                  f"let b2_{name}_{tag} = $vthv_{tag} {'+' if o2_edge == 'rise' else '-'} {SLOPE_O2:g}",
                  f"meas tran ta2_{name}_{tag} when {O2}=$&a2_{name}_{tag} {o2_edge}=1 {window}",
                  f"meas tran tb2_{name}_{tag} when {O2}=$&b2_{name}_{tag} {o2_edge}=1 {window}",
                  f"let s2_{name}_{tag} = (b2_{name}_{tag} - a2_{name}_{tag}) / (tb2_{name}_{tag} - ta2_{name}_{tag})",
                  f"meas tran x1_{name}_{tag} find {O1} at=$&t2_{name}_{tag}",
                  f"meas tran t3_{name}_{tag} when v(out)=v(half) {out_edge}=1 {window}"]
        fields += [f"{field}_{name}=$&{field}_{name}_{tag}" for field in ("mid", "s1", "t2", "s2", "x1", "t3")]
    return lines + [f'echo "rec char {tag} {" ".join(fields)}"']


def transistor_body(codes, vdd, temp, vddd, label="m"):
    """Every code's trip search, block figures and delay transient, then every code's characterisation transient."""
    body = deck.conditions(temp, vdd, VCM)
    for k in codes:
        tag = f"k{k}_{label}"
        body += deck.delay(*split(k), vddd, label, before=trip_figures(tag))
    body.append(f"alter @vstep[pwl] = [ {pwl()} ]")
    for k in codes:
        body += [f"* CHARACTERISATION, CODE {split(k)}", *deck._code_lines(*split(k), vddd), *char_transient(f"k{k}_{label}")]
    return body


def records(log, kind):
    """{tag: {field: float}} of one kind of record; an empty or garbled field is a failed measurement."""
    found = {}
    for line in log.splitlines():
        match = BLOCK.match(line.strip())
        if not match or match.group(1) != kind:
            continue
        tag = match.group(2)
        if tag in found:
            raise sweep.SimulationError(f"{kind} {tag} printed twice")
        fields = {}
        for word in match.group(3).split():
            name, equals, value = word.partition("=")
            if not equals:
                raise sweep.SimulationError(f"{kind} {tag}: unparsed field {word!r}")
            try:
                fields[name] = float(value)
            except ValueError:
                raise sweep.SimulationError(f"{kind} {tag}: {name} was not measured") from None
            if not math.isfinite(fields[name]):
                raise sweep.SimulationError(f"{kind} {tag}: {name} is {value}")
        found[tag] = fields
    return found


def measure(env, codes, vdd, temp, name):
    """Block figures and transistor delays of the codes: {k: {"block", "char", "delay"}}."""
    text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vddd"],
                     transistor_body(codes, vdd, temp, env["vddd"]), title="lonknob model characterisation",
                     saves=(O1, O2))
    log = sweep.run_ngspice(text, env["SIGNOFF_DIR"], name)
    _, _, delays = sweep.parse(log)
    blocks, chars = records(log, "block"), records(log, "char")
    result = {}
    for k in codes:
        tag = f"k{k}_m"
        for what, table in (("block figures", blocks), ("characterisation", chars), ("delay", delays)):
            if tag not in table:
                raise sweep.SimulationError(f"code {split(k)}: no {what} record")
        for edge in ("rise", "fall"):
            if delays[tag][edge] is None:
                raise sweep.SimulationError(f"code {split(k)}: the transistors' {edge} edge did not resolve")
        result[k] = {"block": blocks[tag], "char": chars[tag], "delay": delays[tag]}
    return result


def model_deck(parameters, vdd, window=deck.EDGE_WINDOW):
    """One model instance a code, each with its own input at its own trip point, and one transient."""
    rise, fall, stop = deck.windows(window)
    step = (f"pwl(0 -0.1 20n -0.1 21n 0.01 {_ns(20e-9 + window)} 0.01 {_ns(21e-9 + window)} 0.1 "
            f"{_ns(100e-9 + window)} 0.1 {_ns(101e-9 + window)} -0.01 {_ns(100e-9 + 2 * window)} -0.01)")
    lines = ["lonknob Verilog-A model, every code", f"Vdd vdd 0 {vdd:g}", f"Vhalf half 0 {vdd / 2:g}",
             f"Vcm cm 0 {VCM:g}", "Rinm cm inm 1k"]
    control = [".control", "save all", f"tran {deck.STEP} {_ns(stop)}"]
    for k, p in sorted(parameters.items()):
        card = " ".join(f"{name}={value:.8g}" for name, value in p.items())
        lines += [f"Vtrip{k} tp{k} cm dc {p['vos']:.8g}", f"Vstep{k} st{k} tp{k} {step}", f"Rinp{k} st{k} inp{k} 1k",
                  f"N{k} inp{k} inm out{k} vdd 0 lkm{k}", f".model lkm{k} lk_comparator {card}", f"Cload{k} out{k} 0 20f"]
        control += [f"let vin{k} = v(inp{k}) - v(tp{k})"]
        measures = []
        for edge, (start, end) in (("rise", rise), ("fall", fall)):
            window_text = f"from={_ns(start)} to={_ns(end)}"
            control += [f"meas tran in_{edge}_{k} when vin{k}=0 {edge}=1 {window_text}",
                        f"meas tran out_{edge}_{k} when v(out{k})=v(half) {edge}=1 {window_text}"]
            measures += [f"in_{edge}=$&in_{edge}_{k}", f"out_{edge}=$&out_{edge}_{k}"]
        control.append(f'echo "rec model k{k} {" ".join(measures)}"')
    return "\n".join(lines + control + ['echo "rec done"', ".endc", ".end", ""])


def model_delays(env, parameters, vdd, name):
    """{k: {"rise": ns, "fall": ns}} of the model; an edge that did not resolve is a failed run."""
    log = sweep.run_ngspice(model_deck(parameters, vdd), env["SIGNOFF_DIR"], name)
    fatal = [line for line in log.splitlines() if sweep.FATAL.search(line)]
    if fatal:
        raise sweep.SimulationError(f"model run: {fatal[0].strip()}")
    if "rec done" not in log:
        raise sweep.SimulationError("model run stopped before its last record")
    found = records(log, "model")
    result = {}
    for k in parameters:
        fields = found.get(f"k{k}")
        if fields is None:
            raise sweep.SimulationError(f"model run: code {split(k)} did not resolve")
        result[k] = {edge: (fields[f"out_{edge}"] - fields[f"in_{edge}"]) * 1e9 for edge in ("rise", "fall")}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonknob.characterise", description=__doc__.splitlines()[0])
    parser.add_argument("--codes", help="only these codes after the test code, as t,s t,s ...", nargs="*")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        env = sweep.environment()
        vdd, temp = float(sweep.required("SIGNOFF_VDD")), float(sweep.required("SIGNOFF_TEMP"))
        test = code_index(*TEST_CODE)
        rest = [k for k in range(N_CODES) if k != test]
        if args.codes is not None:
            rest = [code_index(*map(int, text.split(","))) for text in args.codes]

        # MODEL TEST: one code, both edges
        runs = measure(env, [test], vdd, temp, "blocks_test")
        fitted = {test: model_fit.fit(runs[test], vdd)}
        model = model_delays(env, fitted, vdd, "model_test")
        errors = model_fit.errors({test: runs[test]["delay"]}, model)
        worst_test = max(errors.values())
        for edge in ("rise", "fall"):
            print(f"test_{edge}_model_ns = {model[test][edge]:.4g}")
            print(f"test_{edge}_transistors_ns = {runs[test]['delay'][edge]:.4g}")
        if worst_test > MISS_PCT:
            print(f"model: the test code {TEST_CODE} misses by {worst_test:.3g} % (limit {MISS_PCT:g} %), "
                  "so the sweep is not run", file=sys.stderr)
            return 1

        # EVERY CODE
        runs |= measure(env, rest, vdd, temp, "blocks")
        fitted |= {k: model_fit.fit(runs[k], vdd) for k in rest}
        model = model_delays(env, fitted, vdd, "model")
    except (sweep.SimulationError, InputError, model_fit.FitError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    transistors = {k: runs[k]["delay"] for k in runs}
    errors = model_fit.errors(transistors, model)
    table = model_fit.sweep_table(transistors, model, runs, fitted)
    Path(env["SIGNOFF_DIR"], "model.json").write_text(json.dumps(table, indent=1) + "\n")
    for row in table["codes"]:
        tag = f"t{row['tail_code']}s{row['s2_code']}"
        print(f"delay_rise_{tag}_model_ns = {row['model_rise_ns']:.4g}")
        print(f"delay_fall_{tag}_model_ns = {row['model_fall_ns']:.4g}")
        print(f"delay_rise_{tag}_extracted_ns = {row['extracted_rise_ns']:.4g}")
        print(f"delay_fall_{tag}_extracted_ns = {row['extracted_fall_ns']:.4g}")
    (k, edge), worst = max(errors.items(), key=lambda item: item[1])
    print(f"model: worst at code {split(k)}, {edge} edge", file=sys.stderr)
    print(f"delay_err_pct = {worst:.4g}")
    print(f"model_seconds = {time.monotonic() - start:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
