"""Synthetic threshold records for the threshold trim tests (no simulator involved).

Each die's trips follow a known bowed shape, with a known offset and step gain:

    g_true(n) = n / 63 + bow sin(pi n / 63)        increasing for bow < 1 / pi
    V(n)      = V(0) + span g_true(n)              mV, at the record codes
    V(0)      = -7.5 mV + N(0, 2.5 mV)             the comparator's offset
    span      = 47.25 mV x (1 + N(0, 5 %))         the step's gain
    bow       = BOW + N(0, BOW_SIGMA)              the leaf's non-linearity

Seed 0 is the nominal die: no offset, gain 1, bow BOW. Every draw comes from
numpy's default_rng with a seed made of the corner's index and the die's seed.
The four signatures of a die are those of tests/cases/trim/synthetic.py for the
same MOS corner and seed, so that the bias coefficients of the trim cases take
them.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "trim"))

import synthetic  # noqa: E402

RECORD_CODES = (0, 2, 5, 8, 9, 10, 11, 12, 16, 24, 32, 40, 48, 56, 62, 63)
CORNER_INDEX = {"tt": 1, "ss": 2, "ff": 3, "tt_rwcs": 4, "tt_rbcs": 5, "ss_rbcs": 6, "ff_rwcs": 7}
BOW = 0.03
BOW_SIGMA = 0.01
OFFSET_SIGMA_MV = 2.5
GAIN_SIGMA = 0.05
NOMINAL_V0_MV = -7.5
NOMINAL_SPAN_MV = 47.25


def true_shape(n, bow=BOW):
    n = np.asarray(n, dtype=float)
    return n / 63 + bow * np.sin(np.pi * n / 63)


def draw(corner, seed):
    """(V(0) mV, span mV, bow) of one die."""
    if seed == 0:
        return NOMINAL_V0_MV, NOMINAL_SPAN_MV, BOW
    rng = np.random.default_rng([CORNER_INDEX[corner], seed])
    return (NOMINAL_V0_MV + OFFSET_SIGMA_MV * rng.normal(), NOMINAL_SPAN_MV * (1 + GAIN_SIGMA * rng.normal()),
            BOW + BOW_SIGMA * rng.normal())


def record(corner, seed, bias_code=(4, 2), codes=RECORD_CODES):
    """One die's threshold_record.json object."""
    v0, span, bow = draw(corner, seed)
    trips = [None] * 64
    for n in codes:
        trips[n] = round(float(v0 + span * true_shape(n, bow)), 4)
    return {"corner": corner, "seed": seed, "bias_code": list(bias_code), "thr_en": 1, "temp": 27, "vdd": 3.3,
            "vcm": 0, "record_codes": list(codes), "trips_mv": trips}


def training(corners=tuple(CORNER_INDEX), seeds=(0, 11, 12, 13)):
    """The records of make train-threshold's set: the nominal die and three seeds a corner."""
    return [record(corner, seed) for corner in corners for seed in seeds]


def signatures(corner, seed):
    """The four signatures (V) of the trim cases' synthetic die of that MOS corner and seed."""
    return synthetic.record(corner, seed)["signatures"]
