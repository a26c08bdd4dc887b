"""The model bench: block runs on the extracted core fit the Verilog-A model, then model against transistors.

    python -m lonknob.characterise

Block runs, one ngspice process for all 32 codes at the corner's supply and
temperature, vcm 0.3 V. Per code, the delay bench's trip search, then on its sweep

    vth = V(o2) where OUT is at VDD/2: the output stage's threshold, from a fine sweep
          (FINE_STEP) across the first code's trip point; it does not depend on the code
    vsw = V(o1) where V(o2) = vth;  a1 = -dV(o1)/dVin over trip +- STEP_A

and two transients, each from trip - 100 mV to trip + OD, then from trip + 100 mV
to trip - OD (through 1 kOhm, 1 ns edges), with o1 and o2 saved: first the delay
bench's own at OD = 10 mV, the figure the model is judged on, then the fit
transient at OD = FIT_OVERDRIVE (20 mV), the only one the model is fitted to:

    levels    V(o1), V(o2) settled at -100 mV (before the rising step), +OD,
              +100 mV (before the falling step) and -OD
    segments  s1 = input at the trip point to o1 at vsw
              s2 = o1 at vsw to o2 at vth
              s3 = o2 at vth to OUT at VDD/2,   delay = s1 + s2 + s3

The model (model/lk_comparator.va, one instance a code in one ngspice process)
starts each transient from the measured levels at -100 mV (.ic, uic) and is
timed at the same points. lonknob.model_fit sets each code's parameters from its
DC figures and the fit transient's levels, then steps each segment's own
parameter (o1's capacitance, stage two's pull up or down, the output's tau on
that edge) until the model's segments at 20 mV meet the transistors' at 20 mV
(each code keeps its best step). Then the model alone is run at the delay
bench's 10 mV and compared with the transistors' 10 mV transient, which the fit
never read:

    delay_err_pct = 100 max over codes and edges |model - transistors| / transistors   (10 mV)

The test code (4,2) is fitted and compared first; a miss there beyond MISS_PCT
stops the run. The transistors' per-code figures go to model.json before that.

    python -m lonknob.characterise --order

is fault A's short bench: the block runs of lonknob.model_check's ORDER_CODES
alone, without the fit transient or the model, their per-code figures to
model.json for the model's own test, and the Newton iterations of the run
(ngspice's rusage totiter) as model_order_iterations.
"""

import argparse
import json
import math
import re
import resource
import sys
import time
from pathlib import Path

from lonknob import InputError, deck, model_check, model_fit, sweep
from lonknob.codes import N_CODES, code_index, split

TEST_CODE = (4, 2)
VCM = 0.3
MISS_PCT = 15.0
O1, O2 = "v(xdut.o1)", "v(xdut.o2)"
STEP_A = 0.0001
# the fine sweep for vth, around the first code's trip point (V)
FINE_SPAN = 0.00015
FINE_STEP = 1e-6
EDGES = ("rise", "fall")
# the overdrive of the delay bench (the fixture's) and of the transient the model is fitted to (V)
OVERDRIVE = 0.01
FIT_OVERDRIVE = 0.02
# the model's transient: its step, and the largest step, so that crossings are read finely
MODEL_STEP = "0.05n"
MODEL_MAX_STEP = "0.05n"

BLOCK = re.compile(r"^rec (out|block|seg|fit|model) (\S+)(.*)$")
ITERATIONS = re.compile(r"^Total iterations = (\d+)\s*$", re.M)


def _ns(value):
    return f"{value * 1e9:.6g}n"


def level_times(overdrive=OVERDRIVE):
    """(level, time) read from a transient: the settled levels at -100 mV, +OD, +100 mV and -OD."""
    rise, fall, stop = deck.windows()
    fall_step = fall[0] + deck.LEAD
    mv = model_fit.millivolts(overdrive)
    return (("m100", deck.RISE_STEP - 0.1e-9), (f"p{mv}", rise[1] - 0.1e-9),
            ("p100", fall_step - 0.1e-9), (f"m{mv}", stop - 0.1e-9))


def step_pwl(overdrive):
    """The input step of benches/fixture.sp at this overdrive: (time, V) pairs in seconds."""
    window, fall_step = deck.EDGE_WINDOW, deck.RISE_STEP + deck.EDGE_WINDOW + deck.HOLD
    return ((0, -0.1), (deck.RISE_STEP, -0.1), (deck.RISE_STEP + 1e-9, overdrive),
            (deck.RISE_STEP + window, overdrive), (deck.RISE_STEP + window + 1e-9, 0.1),
            (fall_step, 0.1), (fall_step + 1e-9, -overdrive), (fall_step + window, -overdrive))


def _pwl_words(overdrive):
    return " ".join(f"{_ns(t) if t else 0} {v:g}" for t, v in step_pwl(overdrive))


def threshold_figures(tag):
    """Lines on the trip sweep's plot of the first code: a fine sweep across its trip point gives vth, o2 where OUT is at VDD/2."""
    # the trip point is kept as a variable across the new plot, and made a vector on it again
    return [f"let lo = trip_{tag} - {FINE_SPAN:g}", f"let hi = trip_{tag} + {FINE_SPAN:g}",
            'set fine_lo = "$&lo"', 'set fine_hi = "$&hi"', f'set tripv = "$&trip_{tag}"',
            *deck.attempt(f"dc vtrip $fine_lo $fine_hi {FINE_STEP:g}", f"vth_{tag}"),
            f"let trip_{tag} = $tripv", f"meas dc vth find {O2} when v(out)=v(half) cross=1",
            'set vthv = "$&vth"', f'echo "rec out {tag} vth=$&vth"']


def trip_figures(tag):
    """Lines on the trip sweep's plot: vsw, o1 where o2 is at vth, and both stages' gains at the trip point."""
    lines = [f"let ta_{tag} = trip_{tag} - {STEP_A:g}", f"let tb_{tag} = trip_{tag} + {STEP_A:g}",
             f"meas dc vsw_{tag} find {O1} when {O2}=$vthv cross=1"]
    for side in ("a", "b"):
        lines += [f"meas dc o1{side}_{tag} find {O1} at=$&t{side}_{tag}", f"meas dc o2{side}_{tag} find {O2} at=$&t{side}_{tag}"]
    fields = " ".join(f"{name}=$&{name}_{tag}" for name in ("vsw", "o1a", "o2a", "o1b", "o2b"))
    # vectors die with their plot: what the transient needs is kept as a variable
    return lines + [f'set vswv_{tag} = "$&vsw_{tag}"', f'echo "rec block {tag} {fields}"']


def segment_figures(tag, kind="seg", overdrive=OVERDRIVE):
    """Lines on a transient's plot: o1 and o2 at the four levels, and when the input, o1, o2 and OUT
    crossed their switching points on each edge, printed as one record of this kind."""
    rise, fall, _ = deck.windows()
    lines, fields = [f"let vin_{kind} = v(inp) - v(tp)"], []
    for name, at in level_times(overdrive):
        for node_name, node in (("o1", O1), ("o2", O2)):
            lines.append(f"meas tran {node_name}_{name}_{kind}_{tag} find {node} at={_ns(at)}")
            fields.append(f"{node_name}_{name}=$&{node_name}_{name}_{kind}_{tag}")
    for edge, (start, stop), o1_edge, o2_edge in (("rise", rise, "fall", "rise"), ("fall", fall, "rise", "fall")):
        window = f"from={_ns(start)} to={_ns(stop)}"
        names = (("in", f"vin_{kind}=0 {edge}=1"), ("t1", f"{O1}=$vswv_{tag} {o1_edge}=1"),
                 ("t2", f"{O2}=$vthv {o2_edge}=1"), ("out", f"v(out)=v(half) {edge}=1"))
        for name, when in names:
            lines.append(f"meas tran {name}_{edge}_{kind}_{tag} when {when} {window}")
            fields.append(f"{name}_{edge}=$&{name}_{edge}_{kind}_{tag}")
    return lines + [f'echo "rec {kind} {tag} {" ".join(fields)}"']


def fit_transient(tag):
    """Lines after the delay transient: the fit transient at FIT_OVERDRIVE with its figures, then the
    fixture's 10 mV step back for the next code."""
    return [f"alter @vstep[pwl] = [ {_pwl_words(FIT_OVERDRIVE)} ]",
            *deck.attempt(f"tran {deck.STEP} {_ns(deck.windows()[2])}", f"fit_{tag}"),
            *segment_figures(tag, "fit", FIT_OVERDRIVE),
            f"alter @vstep[pwl] = [ {_pwl_words(OVERDRIVE)} ]"]


def transistor_body(codes, vdd, temp, vddd, fit=True):
    """Every code's trip search, block figures, delay transient and (with fit) fit transient, in one
    process, then its Newton iterations."""
    body = deck.conditions(temp, vdd, VCM)
    for index, k in enumerate(codes):
        tag = f"k{k}_m"
        before = (threshold_figures(tag) if index == 0 else []) + trip_figures(tag)
        after = segment_figures(tag) + (fit_transient(tag) if fit else [])
        body += deck.delay(*split(k), vddd, "m", before=before, after=after)
    return body + ["rusage totiter"]


def newton_iterations(log):
    """The Newton iterations of one ngspice process: its last "rusage totiter" line."""
    found = ITERATIONS.findall(log)
    if not found:
        raise sweep.SimulationError("the run printed no Newton iteration count")
    return int(found[-1])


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


def segments(seg, delay):
    """{edge: {"s1", "s2", "s3", "delay"}} in ns from a code's crossing times (s) and its delay record."""
    result = {}
    for edge in EDGES:
        start, stop = delay[f"in_{edge}"], delay[f"out_{edge}"]
        t1, t2 = seg[f"t1_{edge}"], seg[f"t2_{edge}"]
        result[edge] = {"s1": (t1 - start) * 1e9, "s2": (t2 - t1) * 1e9, "s3": (stop - t2) * 1e9,
                        "delay": (stop - start) * 1e9}
    return result


def measure(env, codes, vdd, temp, name, fit=True):
    """Block figures, levels and segments of the transistors at the codes: ({k: {"code", "block", "seg",
    "edges", "fit"}}, Newton iterations), the 10 mV transient's levels and segments, and under "fit"
    the 20 mV fit transient's (none without fit)."""
    text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vddd"],
                     transistor_body(codes, vdd, temp, env["vddd"], fit), title="lonknob model characterisation",
                     saves=(O1, O2))
    log = sweep.run_ngspice(text, env["SIGNOFF_DIR"], name)
    _, _, delays = sweep.parse(log)
    blocks, segs, fits, outs = (records(log, kind) for kind in ("block", "seg", "fit", "out"))
    if fit:
        tables = (("block figures", blocks), ("segments", segs), ("fit segments", fits), ("delay", delays))
    else:
        if fits:
            raise sweep.SimulationError("a run without the fit transient printed fit records")
        tables = (("block figures", blocks), ("segments", segs), ("delay", delays))
    if len(outs) != 1 or "vth" not in next(iter(outs.values())):
        raise sweep.SimulationError("the output stage's threshold vth was not measured once")
    vth = next(iter(outs.values()))["vth"]
    result = {}
    for k in codes:
        tag = f"k{k}_m"
        for what, table in tables:
            if tag not in table:
                raise sweep.SimulationError(f"code {split(k)}: no {what} record")
        for edge in EDGES:
            if delays[tag][edge] is None:
                raise sweep.SimulationError(f"code {split(k)}: the transistors' {edge} edge did not resolve")
        block = dict(blocks[tag], trip=delays[tag]["trip_mv"] * 1e-3, vth=vth)
        result[k] = {"code": k, "block": block, "seg": segs[tag], "edges": segments(segs[tag], segs[tag])}
        if fit:
            result[k]["fit"] = {"code": k, "block": block, "seg": fits[tag], "edges": segments(fits[tag], fits[tag]),
                                "overdrive": FIT_OVERDRIVE}
    return result, newton_iterations(log)


def model_deck(parameters, vdd, starts, overdrive=OVERDRIVE):
    """One model instance a code, each with its own input at its own trip point, from its measured levels."""
    rise, fall, stop = deck.windows()
    step = f"pwl({_pwl_words(overdrive)})"
    lines = ["lonknob Verilog-A model, every code", f"Vdd vdd 0 {vdd:g}", f"Vhalf half 0 {vdd / 2:g}",
             f"Vcm cm 0 {VCM:g}", "Rinm cm inm 1k"]
    initial = []
    control = [".control", f"tran {MODEL_STEP} {_ns(stop)} 0 {MODEL_MAX_STEP} uic"]
    for k, p in sorted(parameters.items()):
        card = " ".join(f"{name}={value:.10g}" for name, value in p.items())
        lines += [f"Vtrip{k} tp{k} cm dc {p['vos']:.10g}", f"Vstep{k} st{k} tp{k} {step}", f"Rinp{k} st{k} inp{k} 1k",
                  f"N{k} inp{k} inm out{k} o1_{k} o2_{k} vdd 0 lkm{k}", f".model lkm{k} lk_comparator {card}",
                  f"Cload{k} out{k} 0 20f"]
        initial += [f"v(o1_{k})={starts[k][0]:.8g}", f"v(o2_{k})={starts[k][1]:.8g}", f"v(out{k})=0"]
        control.append(f"let vin{k} = v(inp{k}) - v(tp{k})")
        fields = []
        for edge, (start, end), o1_edge, o2_edge in (("rise", rise, "fall", "rise"), ("fall", fall, "rise", "fall")):
            window_text = f"from={_ns(start)} to={_ns(end)}"
            control += [f"meas tran in_{edge}_{k} when vin{k}=0 {edge}=1 {window_text}",
                        f"meas tran t1_{edge}_{k} when v(o1_{k})={p['vsw']:.10g} {o1_edge}=1 {window_text}",
                        f"meas tran t2_{edge}_{k} when v(o2_{k})={p['vth']:.10g} {o2_edge}=1 {window_text}",
                        f"meas tran out_{edge}_{k} when v(out{k})=v(half) {edge}=1 {window_text}"]
            fields += [f"{name}_{edge}=$&{name}_{edge}_{k}" for name in ("in", "t1", "t2", "out")]
        control.append(f'echo "rec model k{k} {" ".join(fields)}"')
    return "\n".join(lines + [".ic " + " ".join(initial)] + control + ['echo "rec done"', ".endc", ".end", ""])


def model_run(env, parameters, vdd, starts, name, overdrive=OVERDRIVE):
    """{k: {edge: {"s1", "s2", "s3", "delay"}}} of the model; an edge that did not resolve is a failed run."""
    log = sweep.run_ngspice(model_deck(parameters, vdd, starts, overdrive), env["SIGNOFF_DIR"], name)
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
        result[k] = segments({f"t{i}_{edge}": fields[f"t{i}_{edge}"] for i in (1, 2) for edge in EDGES},
                             {f"{name}_{edge}": fields[f"{name}_{edge}"] for name in ("in", "out") for edge in EDGES})
    return result


def fit_codes(env, runs, vdd, name):
    """Each code's parameters, stepped until its model segments meet the transistors' on the fit
    transient (runs[k]["fit"], 20 mV); each code keeps its best step. Then the model alone at the
    delay bench's overdrive: (parameters, model segments at OVERDRIVE, model runs)."""
    fits = {k: runs[k]["fit"] for k in runs}
    fitted = {k: model_fit.initial(fits[k], vdd) for k in runs}
    starts = {k: (fits[k]["seg"]["o1_m100"], fits[k]["seg"]["o2_m100"]) for k in runs}
    before, best = {}, {}
    for iteration in range(model_fit.ITERATIONS):
        model = model_run(env, fitted, vdd, starts, name, FIT_OVERDRIVE)
        miss = {k: model_fit.segment_miss(fits[k]["edges"], model[k]) for k in runs}
        for k in runs:
            if k not in best or miss[k] < best[k][0]:
                best[k] = (miss[k], fitted[k])
        if max(miss.values()) <= model_fit.SEGMENT_TOLERANCE:
            break
        updated = {k: model_fit.update(fitted[k], fits[k], model[k], before.get(k)) for k in runs}
        before = {k: (fitted[k], model[k]) for k in runs}
        fitted = updated
    fitted = {k: best[k][1] for k in runs}
    return fitted, model_run(env, fitted, vdd, starts, name, OVERDRIVE), iteration + 2


def characterised(runs):
    """The transistors' per-code figures, for the model's own test: {"codes": [row, ...]}."""
    rows = []
    for k in sorted(runs):
        tail_code, s2_code = split(k)
        edges, seg, block = runs[k]["edges"], runs[k]["seg"], runs[k]["block"]
        row = {"tail_code": tail_code, "s2_code": s2_code}
        for edge in EDGES:
            row[f"extracted_{edge}_ns"] = round(edges[edge]["delay"], 4)
            for name in ("s1", "s2", "s3"):
                row[f"extracted_{edge}_{name}_ns"] = round(edges[edge][name], 4)
        # o1's mean slew on the rising edge: from its high clamp to vsw over s1
        row["o1_slew_v_per_ns"] = round((seg["o1_m100"] - block["vsw"]) / edges["rise"]["s1"], 5)
        rows.append(row)
    return {"codes": rows}


def core_seconds():
    """CPU time of this bench: its own and its finished ngspice runs' (user and system)."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def order_bench(start):
    """The short bench: the transistors' per-code figures at ORDER_CODES to model.json, and the run's count."""
    try:
        env = sweep.environment()
        vdd, temp = float(sweep.required("SIGNOFF_VDD")), float(sweep.required("SIGNOFF_TEMP"))
        runs, iterations = measure(env, [code_index(*code) for code in model_check.ORDER_CODES], vdd, temp,
                                   "blocks", fit=False)
    except (sweep.SimulationError, InputError) as error:
        print(f"model order failed: {error}", file=sys.stderr)
        return 1
    Path(env["SIGNOFF_DIR"], "model.json").write_text(json.dumps(characterised(runs), indent=1) + "\n")
    print(f"model_order_iterations = {iterations}")
    print(f"model_order_seconds = {time.monotonic() - start:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonknob.characterise", description=__doc__.splitlines()[0])
    parser.add_argument("--order", action="store_true",
                        help="fault A's short bench: block runs of the model check's codes only, no model")
    args = parser.parse_args(argv)
    start = time.monotonic()
    if args.order:
        return order_bench(start)
    try:
        env = sweep.environment()
        vdd, temp = float(sweep.required("SIGNOFF_VDD")), float(sweep.required("SIGNOFF_TEMP"))
        test = code_index(*TEST_CODE)
        out = Path(env["SIGNOFF_DIR"], "model.json")
        runs, _ = measure(env, [test] + [k for k in range(N_CODES) if k != test], vdd, temp, "blocks")
        table = characterised(runs)
        out.write_text(json.dumps(table, indent=1) + "\n")
        transistors_seconds = time.monotonic() - start
        print(f"model_transistor_seconds = {transistors_seconds:.4g}")
        print(f"model_transistor_core_seconds = {core_seconds():.4g}")

        # MODEL TEST: one code, both edges
        fitted, model, _ = fit_codes(env, {test: runs[test]}, vdd, "model_test")
        errors = model_fit.errors(model_fit.delays({test: runs[test]["edges"]}), model_fit.delays(model))
        for edge in EDGES:
            print(f"test_{edge}_model_ns = {model[test][edge]['delay']:.4g}")
            print(f"test_{edge}_transistors_ns = {runs[test]['edges'][edge]['delay']:.4g}")
        worst_test = max(errors.values())
        if worst_test > MISS_PCT:
            print(f"model: the test code {TEST_CODE} misses by {worst_test:.3g} % (limit {MISS_PCT:g} %), "
                  "so the sweep is not run", file=sys.stderr)
            return 1

        # EVERY CODE
        fitted, model, iterations = fit_codes(env, runs, vdd, "model")
    except (sweep.SimulationError, InputError, model_fit.FitError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    errors = model_fit.errors(model_fit.delays({k: runs[k]["edges"] for k in runs}), model_fit.delays(model))
    table = model_fit.sweep_table(table, model, fitted)
    out.write_text(json.dumps(table, indent=1) + "\n")
    for row in table["codes"]:
        tag = f"t{row['tail_code']}s{row['s2_code']}"
        for edge in EDGES:
            print(f"delay_{edge}_{tag}_model_ns = {row[f'model_{edge}_ns']:.4g}")
            print(f"delay_{edge}_{tag}_extracted_ns = {row[f'extracted_{edge}_ns']:.4g}")
    (k, edge), worst = max(errors.items(), key=lambda item: item[1])
    tail_code, s2_code = split(k)
    print(f"model: worst at code ({tail_code},{s2_code}), {edge} edge, after {iterations} model runs", file=sys.stderr)
    print(f"worst_tail_code = {tail_code}")
    print(f"worst_s2_code = {s2_code}")
    print(f"worst_edge_rising = {int(edge == 'rise')}")
    print(f"delay_err_pct = {worst:.4g}")
    print(f"model_seconds = {time.monotonic() - start:.4g}")
    print(f"model_core_seconds = {core_seconds():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
