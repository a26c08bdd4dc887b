"""Range status of a die's signatures against the training samples.

Per signature i, with span [lo_i, hi_i] over the training samples and s_i the
pooled within-corner standard deviation:

    excess_i = max(lo_i - a_i, a_i - hi_i, 0) / s_i

Process plane: the corner means m_c of the training samples, whitened by
C = pooled within-corner covariance + (1 mV)^2 I (meter error; vdio_0 and
vdio_300 nearly repeat each other, so the raw C is nearly singular), z = L^-1 a
with C = L L'. The plane goes through tt's mean along the two principal
directions U of the other corners' means about it (ss, ff, sf, fs: the NMOS and
the PMOS axis); a file trained without sf and fs has one direction, the
ss - tt - ff line:

    plane = | (I - U U') (z - z_tt) |      the Mahalanobis distance from the plane

Each measure is in range up to IN_RANGE, extrapolated up to EXTRAPOLATED
(trimmed, with a warning), beyond that reject; a die's status is the worst.
"""

import numpy as np

from lonknob.codes import SIGNATURES
from lonknob.samples import CORNERS

IN_RANGE = 4.0
EXTRAPOLATED = 8.0
METER_ERROR_V = 1e-3
MIN_SPREAD_DOF = 4  # the spread is pooled, so a corner may hold a single die
STATUSES = ("in_range", "extrapolated", "reject")  # best to worst


def describe(signatures, corners):
    """Ranges of the training samples: signatures (m, 4) V, corners (m,) names."""
    signatures = np.asarray(signatures, dtype=float)
    corners = np.asarray(corners)
    means, scatter, count = {}, np.zeros((4, 4)), 0
    for corner in CORNERS:
        group = signatures[corners == corner]
        if len(group) < 1:
            raise ValueError(f"corner {corner}: no training sample")
        means[corner] = group.mean(axis=0)
        scatter += (group - means[corner]).T @ (group - means[corner])
        count += len(group) - 1
    if count < MIN_SPREAD_DOF:
        raise ValueError(f"{count} degrees of freedom for the within-corner spread, at least {MIN_SPREAD_DOF} needed")
    covariance = scatter / count
    return {"span_min": signatures.min(axis=0).tolist(), "span_max": signatures.max(axis=0).tolist(),
            "within_sigma": np.sqrt(np.diag(covariance)).tolist(),
            "corner_means": {corner: mean.tolist() for corner, mean in means.items()},
            "covariance": covariance.tolist(), "meter_error_v": METER_ERROR_V}


def grade(value):
    return 0 if value <= IN_RANGE else 1 if value <= EXTRAPOLATED else 2


def signature_excess(ranges, a):
    low, high = np.array(ranges["span_min"]), np.array(ranges["span_max"])
    beyond = np.maximum(np.maximum(low - a, a - high), 0.0)
    return beyond / np.array(ranges["within_sigma"])


def plane_distance(ranges, a):
    """Mahalanobis distance of a (4,) V from the process plane (the line without sf and fs)."""
    covariance = np.array(ranges["covariance"]) + ranges["meter_error_v"] ** 2 * np.eye(4)
    whiten = np.linalg.cholesky(covariance)
    means = {corner: np.linalg.solve(whiten, np.array(mean)) for corner, mean in ranges["corner_means"].items()}
    directions = np.array([mean - means["tt"] for corner, mean in means.items() if corner != "tt"])
    rank = 2 if {"sf", "fs"} <= means.keys() else 1
    basis = np.linalg.svd(directions, full_matrices=False)[2][:rank]
    offset = np.linalg.solve(whiten, np.asarray(a, dtype=float)) - means["tt"]
    return float(np.linalg.norm(offset - basis.T @ (basis @ offset)))


def status(ranges, a):
    """(status, notes) of one die from its signatures alone."""
    grades, notes = [], []
    for name, excess in zip(SIGNATURES, signature_excess(ranges, a)):
        grades.append(grade(excess))
        if grades[-1]:
            notes.append(f"{name} {excess:.1f} sigma beyond the training span")
    distance = plane_distance(ranges, a)
    grades.append(grade(distance))
    if grades[-1]:
        shape = "plane" if {"sf", "fs"} <= ranges["corner_means"].keys() else "line"
        notes.append(f"process-{shape} distance {distance:.1f} (in range up to {IN_RANGE:g})")
    return STATUSES[max(grades)], notes
