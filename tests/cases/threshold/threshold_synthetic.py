"""Synthetic threshold records for the threshold trim tests (no simulator involved).

The four signatures are those of tests/cases/trim/synthetic.py for the same
corner and seed, so that the bias coefficients of the trim cases take them.
The step reference follows the resistor corner (rhigh +-25 %) with 2 % of
unit-current mismatch, and the steps follow a known gain law of it:

    vthr = 5 mV x R x (1 + N(0, 2 %)),   R = 0.75, 1, 1.25 at res bcs, typ, wcs
    z    = (vthr - 5 mV) / 1 mV
    V_n  = (n - 4) 1.25 mV x gain(z) x (BELOW if n < 4)
    gain = 1 + 0.1 z  (law "linear", as on silicon)  or  exp(0.1 z)  (law "log", the model's own form)
    V_0  = N(0, 1.8 mV)  (seed 0: none),  trip_mv[n] = V_0 + V_n,  vtrip_0 = V_0

Every draw comes from numpy's default_rng with a seed made of the corner's,
the resistor corner's and the die's index.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "trim"))

import synthetic  # noqa: E402

RESISTOR = {"bcs": 0.75, "typ": 1.0, "wcs": 1.25}
RESISTOR_INDEX = {"bcs": 1, "typ": 2, "wcs": 3}
VTHR_V = 5e-3
GAIN_PER_MV = 0.1
BELOW = 0.96
OFFSET_SIGMA_MV = 1.8


def gain(vthr, law):
    z = (vthr - VTHR_V) / 1e-3
    return 1.0 + GAIN_PER_MV * z if law == "linear" else np.exp(GAIN_PER_MV * z)


def step_mv(vthr, law="linear"):
    n = np.arange(32)
    return (n - 4) * 1.25 * gain(vthr, law) * np.where(n < 4, BELOW, 1.0)


def record(corner, res, seed, law="linear", offset_mv=None, null=()):
    rng = np.random.default_rng([synthetic.CORNER_INDEX[corner], RESISTOR_INDEX[res], seed])
    vthr = VTHR_V * RESISTOR[res] * (1.0 + (0.02 * rng.normal() if seed else 0.0))
    v0 = (OFFSET_SIGMA_MV * rng.normal() if seed else 0.0) if offset_mv is None else offset_mv
    trip = [round(float(v), 4) for v in v0 + step_mv(vthr, law)]
    for n in null:
        trip[n] = None
    reads = dict(synthetic.record(corner, seed)["signatures"], vthr=round(float(vthr), 7))
    return {"die": f"{corner}_{res}_seed_{seed}", "corner": corner, "res": res, "signatures": reads,
            "vtrip_0": round(float(v0) * 1e-3, 7), "trip_mv": trip}


def training(law="linear", seeds=range(11, 31)):
    """tt at every resistor corner, ss with wcs and ff with bcs (the MOS corner's own)."""
    pairs = [("tt", "typ"), ("tt", "bcs"), ("tt", "wcs"), ("ss", "wcs"), ("ff", "bcs")]
    return [record(corner, res, seed, law) for corner, res in pairs for seed in seeds]


def heldout(law="linear", seeds=range(1, 4)):
    pairs = [("tt", "typ"), ("tt", "bcs"), ("tt", "wcs"), ("ss", "wcs"), ("ff", "bcs")]
    return [record(corner, res, seed, law) for corner, res in pairs for seed in seeds]
