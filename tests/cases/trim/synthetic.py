"""Synthetic sweep records for the trim tests (no simulator involved).

Process: p (PMOS) and n (NMOS) in corner units, +1 slow: ss (+1, +1),
tt (0, 0), ff (-1, -1), sf (-1, +1: slow NMOS, fast PMOS), fs (+1, -1), plus
per-die mismatch N(0, MISMATCH) on each (seed 0: none). The input pair is PMOS,
the load mirror NMOS:

    vcs_0    = 1.52 + 0.080 p + 0.010 n + e        vcs_300 = vcs_0 + 0.300 + 0.004 p + e
    vdio_0   = 0.80 + 0.060 n + e                   vdio_300 = vdio_0 + 0.0005 + e
    e = meter noise N(0, METER_V)

    ln delay_f = ln c_f - 0.70 ln I1 - e_f ln I2 + 0.02 ln I1 ln I2 + 0.04 (ln I1 - 2.5)^2
                 + ap_f p + an_f n + 0.03 p (ln I1 - 2.5) + u + N(0, 0.5 %)
    idd        = (5 + I1 (1 + m1) + I2 (1 + m2) + 0.4 + 0.3 max(-n, 0)) (1 + N(0, 0.2 %))

u, m1, m2: per-die terms the signatures do not see. Delays above window_ns
are null (unresolved). Every draw comes from numpy's default_rng with a seed
made of the corner's index and the die's seed.
"""

import numpy as np

CORNER_PROCESS = {"ss": (1.0, 1.0), "tt": (0.0, 0.0), "ff": (-1.0, -1.0), "sf": (-1.0, 1.0), "fs": (1.0, -1.0)}
CORNER_INDEX = {"ss": 1, "tt": 2, "ff": 3, "sf": 4, "fs": 5}
SKEWED_SEEDS = (0, *range(11, 21))
MISMATCH = 0.05
METER_V = 0.3e-3
DELAYS = {  # c_f ns, e_f, ap_f, an_f
    "rise_cold": (108.0, 0.20, 0.24, 0.08),
    "fall_cold": (100.0, 0.40, 0.10, 0.22),
    "rise_hot": (137.0, 0.20, 0.26, 0.09),
    "fall_hot": (126.0, 0.40, 0.11, 0.24),
}


def signatures(p, n, rng=None):
    noise = (lambda: 0.0) if rng is None else (lambda: rng.normal(0.0, METER_V))
    vcs_0 = 1.52 + 0.080 * p + 0.010 * n + noise()
    vdio_0 = 0.80 + 0.060 * n + noise()
    return {"vcs_0": vcs_0, "vcs_300": vcs_0 + 0.300 + 0.004 * p + noise(),
            "vdio_0": vdio_0, "vdio_300": vdio_0 + 0.0005 + noise()}


def record(corner, seed, window_ns=100.0, p=None, n=None):
    rng = np.random.default_rng([CORNER_INDEX[corner], seed])
    spread = 0.0 if seed == 0 else 1.0
    p = CORNER_PROCESS[corner][0] + spread * rng.normal(0.0, MISMATCH) if p is None else p
    n = CORNER_PROCESS[corner][1] + spread * rng.normal(0.0, MISMATCH) if n is None else n
    unseen, m1, m2 = spread * rng.normal(0.0, [0.01, 0.01, 0.01])
    tail, s2 = np.divmod(np.arange(32), 4)
    i1, i2 = 4.0 + 4.0 * tail, 3.0 + 3.0 * s2
    x1, x2 = np.log(i1), np.log(i2)
    delays = {}
    for figure, (c, e, ap, an) in DELAYS.items():
        log_delay = (np.log(c) - 0.70 * x1 - e * x2 + 0.02 * x1 * x2 + 0.04 * (x1 - 2.5) ** 2
                     + ap * p + an * n + 0.03 * p * (x1 - 2.5) + unseen + rng.normal(0.0, 0.005, 32))
        delays[figure] = [None if d > window_ns else round(float(d), 4) for d in np.exp(log_delay)]
    idd = (5.0 + i1 * (1 + m1) + i2 * (1 + m2) + 0.4 + 0.3 * max(-n, 0.0)) * (1 + rng.normal(0.0, 0.002, 32))
    return {"corner": corner, "seed": seed,
            "signatures": {k: round(float(v), 6) for k, v in signatures(p, n, rng).items()},
            "delay_ns": delays, "idd_ua": [round(float(v), 4) for v in idd],
            "seconds": round(float(80.0 + 30.0 * rng.random()), 1)}


def sweep(seeds=range(0, 41), corners=("ss", "tt", "ff"), window_ns=100.0, skewed=SKEWED_SEEDS):
    """The records of `make train`: seeds at ss, tt and ff, and the skewed seeds at sf and fs."""
    return ([record(corner, seed, window_ns) for corner in corners for seed in seeds]
            + [record(corner, seed, window_ns) for corner in ("sf", "fs") for seed in skewed])
