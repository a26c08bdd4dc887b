"""Parameters of model/lk_comparator.va for one code, from the block figures of lonknob.characterise.

Node currents of the model (into o1, into o2), as the Verilog-A writes them:

    into o1 = -i1 tanh(gm1 vd / i1) - (V1 - v1q) / r1 - ih1 h^2 + il1 l^2
    into o2 =  ih1 h^2 + pull(vsw - V1) - (V2 - v2q) / r2 - ih2 knee((V2 - o2hi) / w2) + il2 knee((o2lo - V2) / w2)
    h = sp(V1 - V2 - vonh) / sp(o1hi - o2lo - vonh),   l = sp(V2 - V1 - vonl) / sp(o2hi - o1lo - vonl)
    sp(x) = ws ln(1 + exp(x / ws)),   knee(x) = ln(1 + exp(x)) / ln 2

Stage one at the trip point: v1q = vsw, r1 = a1 / gm1, a1 = -dV1/dVin. With c1 fixed,
gm1, i1, vonh and vonl are fitted (Gauss-Newton, in log gm1 and log i1) so that the
node is at rest at the levels of -10 and +10 mV and its slope at each edge's halfway
point is the measured one; ih1 and il1 put it at rest at the -100 and +100 mV levels.

Stage two, each side on its own, with c2 fixed: the current at o2's crossing of vth,
c2 |s2| = i tanh(gm |vsw - x1| / i), on the small and the large edge gives gm and i.
r2 = a2 / sqrt(gmu gmd), v2q = vth; ih2 and il2 hold o2 at the +-100 mV levels.

Output: tau = (OUT crossing VDD/2 - o2 crossing vth) / ln 2 on the small edges.
"""

import math

import numpy as np

C1 = 100e-15
C2 = 50e-15
WS = 0.01
W2 = 0.02
OVERDRIVE = {"sr": 0.01, "sf": -0.01, "lr": 0.1, "lf": -0.1}
# o2 at the start of each edge: the level of the input held before it
O2_START = {"sr": "o2_m10", "sf": "o2_p10", "lr": "o2_m10", "lf": "o2_p100"}
CLAMP_FLOOR = 0.01  # o2's clamp current where o2 settles inside its levels by itself, of iup or idn


class FitError(ValueError):
    """Block figures from which no model follows."""


def _sp(x, width=WS):
    return width * np.logaddexp(0.0, x / width)


def _knee(x):
    return np.logaddexp(0.0, x) / math.log(2.0)


def pull(p, x):
    """Stage two's current into o2 for o1 at vsw - x."""
    if x > 0:
        return p["iup"] * math.tanh(p["gmu"] * x / p["iup"])
    return p["idn"] * math.tanh(p["gmd"] * x / p["idn"])


def stage_one(p, vd, v1, v2):
    """Current into o1."""
    high = _sp(v1 - v2 - p["vonh"]) / _sp(p["o1hi"] - p["o2lo"] - p["vonh"])
    low = _sp(v2 - v1 - p["vonl"]) / _sp(p["o2hi"] - p["o1lo"] - p["vonl"])
    return (-p["i1"] * math.tanh(p["gm1"] * vd / p["i1"]) - (v1 - p["v1q"]) / p["r1"]
            - p["ih1"] * high ** 2 + p["il1"] * low ** 2)


def stage_two(p, v1, v2, clamps=True):
    """Current into o2."""
    high = _sp(v1 - v2 - p["vonh"]) / _sp(p["o1hi"] - p["o2lo"] - p["vonh"])
    current = p["ih1"] * high ** 2 + pull(p, p["vsw"] - v1) - (v2 - p["v2q"]) / p["r2"]
    if clamps:
        current += -p["ih2"] * _knee((v2 - p["o2hi"]) / p["w2"]) + p["il2"] * _knee((p["o2lo"] - v2) / p["w2"])
    return float(current)


def _levels(char):
    return {"o1hi": char["o1_m100"], "o2lo": char["o2_m100"], "o1lo": char["o1_p100"], "o2hi": char["o2_p100"]}


def _stage_one_params(theta, base):
    p = dict(base, gm1=math.exp(theta[0]), i1=math.exp(theta[1]), vonh=theta[2], vonl=theta[3], ih1=1.0, il1=1.0)
    p["r1"] = base["a1"] / p["gm1"]
    steered = p["i1"] * math.tanh(p["gm1"] * 0.1 / p["i1"])
    p["ih1"] = steered - (p["o1hi"] - p["v1q"]) / p["r1"]
    p["il1"] = steered + (p["o1lo"] - p["v1q"]) / p["r1"]
    return p


def _stage_one_residuals(theta, base, char):
    p = _stage_one_params(theta, base)
    if p["ih1"] <= 0 or p["il1"] <= 0:
        return None
    out = [stage_one(p, -0.01, char["o1_m10"], char["o2_m10"]) / p["ih1"],
           stage_one(p, 0.01, char["o1_p10"], char["o2_p10"]) / p["il1"]]
    for edge, vd in OVERDRIVE.items():
        measured = C1 * char[f"s1_{edge}"]
        predicted = stage_one(p, vd, char[f"mid_{edge}"], char[O2_START[edge]])
        out.append((predicted - measured) / abs(measured))
    return np.array(out)


def fit_stage_one(base, char):
    """gm1, i1, vonh, vonl, r1, ih1, il1 by damped Gauss-Newton."""
    gm1 = C1 * abs(char["s1_sr"]) / 0.01
    i1 = 1.5 * C1 * abs(char["s1_lr"])
    theta = np.array([math.log(gm1), math.log(i1),
                      0.5 * (char["o1_m10"] - char["o2_m10"]), 0.5 * (char["o2_p10"] - char["o1_p10"])])
    residuals = _stage_one_residuals(theta, base, char)
    if residuals is None:
        raise FitError("stage one: no clamp current at the first guess")
    for _ in range(60):
        jacobian = np.empty((len(residuals), len(theta)))
        for j in range(len(theta)):
            step = np.zeros(len(theta))
            step[j] = 1e-4
            moved = _stage_one_residuals(theta + step, base, char)
            if moved is None:
                raise FitError("stage one: the fit left the clamps without current")
            jacobian[:, j] = (moved - residuals) / 1e-4
        delta = np.linalg.lstsq(jacobian, -residuals, rcond=None)[0]
        for damping in (1.0, 0.5, 0.25, 0.1, 0.03):
            trial = theta + damping * delta
            moved = _stage_one_residuals(trial, base, char)
            if moved is not None and moved @ moved < residuals @ residuals:
                theta, residuals = trial, moved
                break
        else:
            break
    return _stage_one_params(theta, base), float(np.sqrt(np.mean(residuals ** 2)))


def fit_side(small_x, small_current, large_x, large_current):
    """(gm, limit) with limit tanh(gm x / limit) through both points; the small point sets gm if no limit shows."""
    small_x, large_x = max(small_x, 1e-3), max(large_x, 1e-3)
    if not (small_current > 0 and large_current > 0):
        raise FitError("stage two: a current at o2's crossing is not positive")

    def residual(limit):
        gm = limit * math.atanh(min(large_current / limit, 1 - 1e-12)) / large_x
        return limit * math.tanh(gm * small_x / limit) - small_current, gm

    low, high = large_current * (1 + 1e-9), large_current * 1e3
    if residual(high)[0] >= 0 or residual(low)[0] <= 0:
        return small_current / small_x, max(large_current, small_current) * 1.05
    for _ in range(100):
        middle = math.sqrt(low * high)
        if residual(middle)[0] > 0:
            low = middle
        else:
            high = middle
    return residual(high)[1], high


def fit(run, vdd):
    """The model's parameters for one code from its block figures {"block", "char"}."""
    block, char = run["block"], run["char"]
    gain1 = (block["o1a"] - block["o1b"]) / (2 * 1e-4)
    gain2 = (block["o2b"] - block["o2a"]) / (block["o1a"] - block["o1b"]) if block["o1a"] != block["o1b"] else 0
    if not gain1 > 0 or not gain2 > 0:
        raise FitError(f"gains at the trip point are not positive (a1 {gain1:.3g}, a2 {gain2:.3g})")
    base = dict(_levels(char), vos=block["trip"], vsw=block["vsw"], vth=block["vth"], v1q=block["vsw"],
                a1=gain1, c1=C1, ws=WS)
    p, _ = fit_stage_one(base, char)

    gmu, iup = fit_side(block["vsw"] - char["x1_sr"], C2 * char["s2_sr"], block["vsw"] - char["x1_lr"], C2 * char["s2_lr"])
    gmd, idn = fit_side(char["x1_sf"] - block["vsw"], -C2 * char["s2_sf"], char["x1_lf"] - block["vsw"], -C2 * char["s2_lf"])
    p.update(gmu=gmu, iup=iup, gmd=gmd, idn=idn, c2=C2, v2q=block["vth"], w2=W2, ih2=0.0, il2=0.0)
    p["r2"] = gain2 / math.sqrt(gmu * gmd)
    high = stage_two(p, char["o1_p100"], char["o2_p100"], clamps=False)
    low = -stage_two(p, char["o1_m100"], char["o2_m100"], clamps=False)
    p["ih2"] = max(high, CLAMP_FLOOR * iup)
    p["il2"] = max(low, CLAMP_FLOOR * idn)

    taur = (char["t3_sr"] - char["t2_sr"]) / math.log(2)
    tauf = (char["t3_sf"] - char["t2_sf"]) / math.log(2)
    if not (taur > 0 and tauf > 0):
        raise FitError("OUT switched before o2 crossed vth")
    p.update(taur=taur, tauf=tauf)
    del p["a1"]
    return p


def errors(transistors, model):
    """{(k, edge): |model - transistors| / transistors in %} over the codes both have."""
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


def sweep_table(transistors, model, runs, fitted):
    """The delay-versus-code sweep with each code's slews: {"codes": [row, ...]}, in code order."""
    from lonknob.codes import split
    rows = []
    for k in sorted(transistors):
        tail_code, s2_code = split(k)
        char = runs[k]["char"]
        rows.append({"tail_code": tail_code, "s2_code": s2_code,
                     "model_rise_ns": round(model[k]["rise"], 4), "model_fall_ns": round(model[k]["fall"], 4),
                     "extracted_rise_ns": round(transistors[k]["rise"], 4),
                     "extracted_fall_ns": round(transistors[k]["fall"], 4),
                     "o1_slew_v_per_ns": round(0.5 * (abs(char["s1_lr"]) + abs(char["s1_lf"])) * 1e-9, 5),
                     "parameters": fitted[k]})
    return {"codes": rows}
