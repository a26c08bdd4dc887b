"""Parameters of model/lk_comparator.va for one code, from its block figures in lonknob.characterise.

Currents out of o1 and o2 in the settled state, as the Verilog-A writes them:

    f1 = i1 tanh(gm1 vd / i1) + (V1 - vsw) / r1 + ih1 h - il1 l
    f2 = -pull(vsw - V1) + (V2 - vth) / r2 - ih1 h + (ih2 sp((V2 - o2hi) / w2) - il2 sp((o2lo - V2) / w2)) / ln 2
    h  = exp((V1 - V2 - dh) / nh),   l = exp((V2 - V1 - dl) / nl)      (the clamps below threshold)
    pull(x) = step(x) iup tanh(gmu x / iup) + step(-x) idn tanh(gmd x / idn)

From the levels and gains of one transient at the overdrive OD (lonknob.characterise gives its
fit transient, OD = 20 mV, with "overdrive" in the run), at every step:

    gm1 = I1nom / PAIR_KNEE (a weak-inversion pair),  i1 = I1nom,  r1 = a1 / gm1 (a1 = -dV1/dVin at the trip point)
    dh, dl the clamps' distances at -100 and +100 mV
    ih1, il1: o1 at rest at the -100 and +100 mV levels;  nh, nl: at the -OD and +OD levels
    r2: o2 at rest at its +100 mV level with O2_CLAMP_SHARE of the pull in its clamp
    ih2, il2: o2 at rest at both levels (a pull-down too weak to hold o2 at -100 mV is raised)

First guesses: c1 = i1 tanh(gm1 OD / i1) s1 / (V1(-100 mV) - vsw), stage two I2nom and 10 I2nom
per volt, taur and tauf = s3 / ln 2. Then each part's own parameter is stepped until the model's
part meets the transistors' on the same transient (lonknob.characterise runs the model between the
steps), by the log-log slope of the last two runs (the first step takes the part as inversely or
directly proportional):

    rising s1: c1     rising s2: iup and gmu     falling s1 + s2: idn and gmd     s3: taur, tauf

The falling edge's s1 and s2 are fitted together: o1 starts a few tens of mV from vsw there, so its
s1 is a fraction of a ns, set as much by the step's kick through the pair as by o1's slewing.
"""

import math

from lonknob.codes import i1_nom, i2_nom, split

PAIR_KNEE = 0.07  # 2 n kT/q of a weak-inversion pair, n about 1.35 at 27 C (V)
CLAMP_SLOPES = (0.01, 0.3)  # the clamps' slopes are kept within these (V an e-fold)
EXP_LIMIT = 40.0
C2 = 50e-15
WX = 0.005
W2 = 0.02
WTH = 0.02
O2_CLAMP_SHARE = 0.1
PULL_DOWN = 5.0  # stage two's pull-down limit at the start, times I2nom
GM2_PER_AMP = 10.0  # stage two's gm at the start, per ampere of its limit (1/V)
ITERATIONS = 20
SEGMENT_TOLERANCE = 1.0  # each segment within this share of its edge's delay (%)
LARGEST_SCALE = 4.0  # one step scales a parameter by at most this


class FitError(ValueError):
    """Block figures from which no model follows."""


def _softplus(x):
    return max(x, 0.0) + math.log1p(math.exp(-abs(x)))


def _step(x, width):
    return 0.5 * (1.0 + math.tanh(x / width))


def pull(p, x):
    """Stage two's current into o2 for o1 at vsw - x."""
    return (_step(x, p["wx"]) * p["iup"] * math.tanh(p["gmu"] * x / p["iup"])
            + _step(-x, p["wx"]) * p["idn"] * math.tanh(p["gmd"] * x / p["idn"]))


def _pair(p, vd):
    return p["i1"] * math.tanh(p["gm1"] * vd / p["i1"])


def _high(p, v1, v2):
    return _exp((v1 - v2 - p["dh"]) / p["nh"])


def _low(p, v1, v2):
    return _exp((v2 - v1 - p["dl"]) / p["nl"])


def _exp(x):
    """exp, continued as its tangent above EXP_LIMIT like Verilog-A's limexp."""
    return math.exp(x) if x < EXP_LIMIT else math.exp(EXP_LIMIT) * (1.0 + x - EXP_LIMIT)


def out_of_o1(p, vd, v1, v2):
    return _pair(p, vd) + (v1 - p["vsw"]) / p["r1"] + p["ih1"] * _high(p, v1, v2) - p["il1"] * _low(p, v1, v2)


def out_of_o2(p, v1, v2):
    clamps = (p["ih2"] * _softplus((v2 - p["o2hi"]) / p["w2"]) - p["il2"] * _softplus((p["o2lo"] - v2) / p["w2"]))
    return -pull(p, p["vsw"] - v1) + (v2 - p["vth"]) / p["r2"] - p["ih1"] * _high(p, v1, v2) + clamps / math.log(2.0)


def _slope(full, distance, ratio):
    """nh or nl (V an e-fold) such that the clamp carries ratio of its current at full at distance."""
    if not (0.0 < ratio < 1.0) or not distance < full:
        return CLAMP_SLOPES[1]
    return min(max((distance - full) / math.log(ratio), CLAMP_SLOPES[0]), CLAMP_SLOPES[1])


def _solve(matrix, rhs):
    """x of a 2 x 2 linear system, by Cramer's rule."""
    (a, b), (c, d) = matrix
    det = a * d - b * c
    if det == 0:
        raise FitError("the clamps' levels do not fix their currents")
    return (rhs[0] * d - b * rhs[1]) / det, (a * rhs[1] - c * rhs[0]) / det


def millivolts(overdrive):
    """The overdrive in the names of its levels: o1_p20, o2_m20 and so on at 20 mV."""
    return f"{overdrive * 1e3:g}"


def balance(p, levels, overdrive=0.01):
    """The clamps' currents and slopes, so that o1 and o2 rest at the measured levels (-100 mV, +OD,
    +100 mV and -OD, named with millivolts)."""
    mv = millivolts(overdrive)
    p["r1"] = p["a1"] / p["gm1"]
    a = (levels["o1_m100"], levels["o2_m100"])
    b = (levels["o1_p100"], levels["o2_p100"])
    p["dh"], p["dl"] = a[0] - a[1], b[1] - b[0]
    p.setdefault("nh", CLAMP_SLOPES[1])
    p.setdefault("nl", CLAMP_SLOPES[1])
    for _ in range(4):
        # o1 at rest at -100 and +100 mV: ih1 h^2 - il1 l^2 = -(pair + r1 term), two equations
        rhs_a = -(_pair(p, -0.1) + (a[0] - p["vsw"]) / p["r1"])
        rhs_b = -(_pair(p, 0.1) + (b[0] - p["vsw"]) / p["r1"])
        ha, la, hb, lb = _high(p, *a), _low(p, *a), _high(p, *b), _low(p, *b)
        p["ih1"], p["il1"] = _solve(((ha, -la), (hb, -lb)), (rhs_a, rhs_b))
        if not (p["ih1"] > 0 and p["il1"] > 0):
            raise FitError(f"o1's clamps carry no current at the -100 and +100 mV levels "
                           f"(ih1 {p['ih1']:.3g} A, il1 {p['il1']:.3g} A)")
        # the knees from the -OD and +OD levels
        m10 = (levels[f"o1_m{mv}"], levels[f"o2_m{mv}"])
        p10 = (levels[f"o1_p{mv}"], levels[f"o2_p{mv}"])
        need_h = -(_pair(p, -overdrive) + (m10[0] - p["vsw"]) / p["r1"]) + p["il1"] * _low(p, *m10)
        need_l = _pair(p, overdrive) + (p10[0] - p["vsw"]) / p["r1"] + p["ih1"] * _high(p, *p10)
        p["nh"] = _slope(p["dh"], m10[0] - m10[1], need_h / p["ih1"])
        p["nl"] = _slope(p["dl"], p10[1] - p10[0], need_l / p["il1"])
    # r2: o2 rests at its +100 mV level with O2_CLAMP_SHARE of stage two's pull in its clamp
    feed = pull(p, p["vsw"] - b[0]) + p["ih1"] * _high(p, *b)
    if not (feed > 0 and b[1] > p["vth"]):
        raise FitError(f"stage two does not pull o2 up at the +100 mV level (o1 {b[0]:.4g} V, vsw {p['vsw']:.4g} V)")
    p["r2"] = (b[1] - p["vth"]) / ((1.0 - O2_CLAMP_SHARE) * feed)
    # at the -100 mV level stage two sinks the diode's current and r2's, and o2's low clamp at
    # least O2_CLAMP_SHARE of its pull: a pull-down too weak for that is raised
    need = (p["ih1"] * _high(p, *a) + (p["vth"] - a[1]) / p["r2"]) / (1.0 - O2_CLAMP_SHARE)
    sink = -pull(p, p["vsw"] - a[0])
    if not need > 0:
        raise FitError(f"o2 is not below vth at the -100 mV level ({a[1]:.4g} V)")
    if not sink > 0:
        raise FitError(f"stage two does not pull o2 down at the -100 mV level (o1 {a[0]:.4g} V, vsw {p['vsw']:.4g} V)")
    if sink < need:
        p["idn"] *= need / sink
        p["gmd"] *= need / sink
    # o2 at rest at both levels: ih2 u - il2 d = -(rest of f2) ln 2, two equations
    p["o2lo"], p["o2hi"] = a[1], b[1]
    rest_a = out_of_o2(dict(p, ih2=0.0, il2=0.0), *a) * math.log(2.0)
    rest_b = out_of_o2(dict(p, ih2=0.0, il2=0.0), *b) * math.log(2.0)
    ua, da = _softplus((a[1] - p["o2hi"]) / p["w2"]), _softplus((p["o2lo"] - a[1]) / p["w2"])
    ub, db = _softplus((b[1] - p["o2hi"]) / p["w2"]), _softplus((p["o2lo"] - b[1]) / p["w2"])
    p["ih2"], p["il2"] = _solve(((ua, -da), (ub, -db)), (-rest_a, -rest_b))
    if not (p["ih2"] >= 0 and p["il2"] >= 0):
        raise FitError(f"o2's clamps carry no current at the -100 and +100 mV levels "
                       f"(ih2 {p['ih2']:.3g} A, il2 {p['il2']:.3g} A)")
    return p


def initial(run, vdd):
    """A code's first parameters from its block figures {"block", "seg", "edges"} and, where given,
    the "overdrive" of the transient that seg and edges come from (10 mV if not)."""
    block, seg, edges = run["block"], run["seg"], run["edges"]
    overdrive = run.get("overdrive", 0.01)
    tail_code, s2_code = split(run["code"])
    gain1 = (block["o1a"] - block["o1b"]) / (2 * 1e-4)
    gain2 = (block["o2b"] - block["o2a"]) / (block["o1a"] - block["o1b"]) if block["o1a"] != block["o1b"] else 0
    if not gain1 > 0 or not gain2 > 0:
        raise FitError(f"gains at the trip point are not positive (a1 {gain1:.3g}, a2 {gain2:.3g})")
    for edge, names in (("rise", ("s1", "s2", "s3")), ("fall", ("s3",))):
        for name in names:
            if not edges[edge][name] > 0:
                raise FitError(f"the transistors' {edge} segment {name} is {edges[edge][name]:.3g} ns, not positive")
    if not _part(edges["fall"], "fall") > 0:
        raise FitError("o2 crossed vth before the input crossed the trip point on the falling edge")
    i1 = float(i1_nom(tail_code)) * 1e-6
    i2 = float(i2_nom(s2_code)) * 1e-6
    # stage one: the pair's gm as a weak-inversion pair's, so that its tanh limits where the pair's
    # does; o1's capacitance is what the slewing over s1 sets
    gm1 = i1 / PAIR_KNEE
    c1 = i1 * math.tanh(gm1 * overdrive / i1) * edges["rise"]["s1"] * 1e-9 / abs(seg["o1_m100"] - block["vsw"])
    p = dict(vos=block["trip"], gm1=gm1, i1=i1, r1=1.0, c1=c1, vsw=block["vsw"],
             gmu=GM2_PER_AMP * i2, gmd=GM2_PER_AMP * i2, iup=i2, idn=PULL_DOWN * i2, wx=WX, r2=1.0,
             c2=C2, vth=block["vth"], w2=W2, wth=WTH,
             taur=edges["rise"]["s3"] * 1e-9 / math.log(2.0), tauf=edges["fall"]["s3"] * 1e-9 / math.log(2.0),
             a1=gain1)
    return finish(balance(p, seg, overdrive))


def finish(p):
    """The parameter card: the fit's own figure (the gain) left out."""
    return {name: value for name, value in p.items() if name != "a1"}


def _scale(ratio):
    return min(max(ratio, 1.0 / LARGEST_SCALE), LARGEST_SCALE)


def _s1(segments, edge):
    return segments["s1"]


def _s3(segments, edge):
    return segments["s3"]


# each segment's parameter: the names scaled together, its edge, the segment, and how the segment
# follows the parameter before two runs show it (log-log slope)
KNOBS = ((("c1",), "rise", "_s1", 1.0), (("iup", "gmu"), "rise", "_part", -1.0), (("idn", "gmd"), "fall", "_part", -1.0),
         (("taur",), "rise", "_s3", 1.0), (("tauf",), "fall", "_s3", 1.0))
SLOPES = (0.05, 3.0)  # the largest and smallest |log-log slope| a step believes


def update(p, run, model, before=None):
    """One step: each segment's parameter moved so that its segment meets the transistors', by the
    log-log slope of the last two runs (before = (parameters, model segments) of the run before)."""
    q = dict(p, a1=(run["block"]["o1a"] - run["block"]["o1b"]) / (2 * 1e-4))
    for names, edge, which, slope in KNOBS:
        segment = globals()[which]
        target, now = segment(run["edges"][edge], edge), segment(model[edge], edge)
        if not (target > 0 and now > 0):
            raise FitError(f"the {edge} edge's {which.strip('_')} segment is not positive")
        if before is not None:
            moved = math.log(p[names[0]] / before[0][names[0]])
            then = segment(before[1][edge], edge)
            if abs(moved) > 1e-4 and then > 0:
                seen = math.log(now / then) / moved
                if seen * slope > 0:
                    slope = math.copysign(min(max(abs(seen), SLOPES[0]), SLOPES[1]), slope)
        factor = _scale(math.exp(math.log(target / now) / slope))
        for name in names:
            q[name] *= factor
    return finish(balance(q, run["seg"], run.get("overdrive", 0.01)))


def _part(segments, edge):
    """What stage two's pull sets: s2 on the rising edge, s1 + s2 on the falling one, where o1 starts
    only a few tens of mV from vsw and s1 is a fraction of a ns."""
    return segments["s2"] if edge == "rise" else segments["s1"] + segments["s2"]


def segment_miss(transistors, model):
    """Largest |model - transistors| of a fitted part (s1 rising, stage two's part, s3) or a delay,
    in % of the transistors' delay on its edge."""
    worst = 0.0
    for edge in ("rise", "fall"):
        delay = transistors[edge]["delay"]
        pairs = [(model[edge]["s3"], transistors[edge]["s3"]), (model[edge]["delay"], delay),
                 (_part(model[edge], edge), _part(transistors[edge], edge))]
        if edge == "rise":
            pairs.append((model[edge]["s1"], transistors[edge]["s1"]))
        for value, reference in pairs:
            worst = max(worst, 100 * abs(value - reference) / delay)
    return worst


def errors(transistors, model):
    """{(k, edge): |model - transistors| / transistors in %} over the codes both have; delays in ns."""
    missing = sorted(set(transistors) ^ set(model))
    if missing:
        raise FitError(f"codes {missing} are in only one of the model and the transistors")
    result = {}
    for k in transistors:
        for edge in ("rise", "fall"):
            reference, value = transistors[k][edge], model[k][edge]
            if reference is None or value is None or not reference > 0:
                raise FitError(f"code {k}: the {edge} edge has no delay")
            result[(k, edge)] = 100 * abs(value - reference) / reference
    return result


def delays(edges):
    """{k: {edge: delay in ns}} of {k: {edge: {"delay", ...}}}."""
    return {k: {edge: found[edge]["delay"] for edge in ("rise", "fall")} for k, found in edges.items()}


def sweep_table(table, model, fitted):
    """The characterised per-code rows with the model's delays, segments and parameters added."""
    rows = []
    for row in table["codes"]:
        k = 4 * row["tail_code"] + row["s2_code"]
        row = dict(row)
        for edge in ("rise", "fall"):
            row[f"model_{edge}_ns"] = round(model[k][edge]["delay"], 4)
            for name in ("s1", "s2", "s3"):
                row[f"model_{edge}_{name}_ns"] = round(model[k][edge][name], 4)
        row["parameters"] = fitted[k]
        rows.append(row)
    return {"codes": rows}
