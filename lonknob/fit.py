"""Joint knob and process model of one figure, fitted by ridge regression.

    ln P = b0 + A' ba + K' bk

A = the four signatures standardised, (a - mean) / std, with the mean and the
std (ddof 0) of the training samples; K = knob vector of lonknob.codes. This is
the midpoint alternate-test model of "Postproduction Performance Calibration",
section "Knob and process variation modeling" (P = b0 + A'ba + K'bk), taken on
ln P so that knob and process effects act as factors.

The fit runs over every training sample times every code; a point with an
unresolved delay is left out. Only ba is penalised:

    minimise  (1/n) sum (ln P - b0 - A'ba - K'bk)^2 + penalty |ba|^2

The penalty is the grid value with the least mean square error of ln P under
k-fold cross-validation grouped by sample: sample j (in the caller's order) is
in fold j mod FOLDS, and each fold standardises A with its own training
samples. Ties go to the larger penalty.
"""

import numpy as np

from lonknob.codes import FIGURES, knob_matrix

PENALTIES = (0.0,) + tuple(float(10.0 ** exponent) for exponent in np.arange(-6.0, 1.01, 0.5))
FOLDS = 5
MIN_STD_V = 1e-9


def standardisation(signatures):
    """Mean and std (ddof 0) of the training samples' signatures, (m, na)."""
    mean = signatures.mean(axis=0)
    std = signatures.std(axis=0)
    if np.any(std < MIN_STD_V):
        raise ValueError("a signature does not vary over the training samples; it cannot be standardised")
    return mean, std


def ridge(a, k, y, penalty):
    """b0, ba, bk minimising (1/n)|y - b0 - a ba - k bk|^2 + penalty |ba|^2."""
    n, na = a.shape
    x = np.column_stack([np.ones(n), a, k])
    if penalty > 0:
        rows = np.zeros((na, x.shape[1]))
        rows[:, 1:1 + na] = np.sqrt(n * penalty) * np.eye(na)
        x = np.vstack([x, rows])
        y = np.concatenate([y, np.zeros(na)])
    b = np.linalg.lstsq(x, y, rcond=None)[0]
    return b[0], b[1:1 + na], b[1 + na:]


def _points(signatures, values, knobs, mean, std):
    """Design rows of every sample x code with a resolved value."""
    m, codes = values.shape
    a = np.repeat((signatures - mean) / std, codes, axis=0)
    k = np.tile(knobs, (m, 1))
    y = values.reshape(-1)
    group = np.repeat(np.arange(m), codes)
    keep = np.isfinite(y)
    return a[keep], k[keep], np.log(y[keep]), group[keep]


def cross_validate(signatures, values, knobs, penalty, folds=FOLDS):
    """Mean square error of ln P over all left-out points, folds by sample."""
    fold = np.arange(len(signatures)) % folds
    error, count = 0.0, 0
    for f in range(folds):
        train, test = fold != f, fold == f
        mean, std = standardisation(signatures[train])
        a, k, y, _ = _points(signatures[train], values[train], knobs, mean, std)
        b0, ba, bk = ridge(a, k, y, penalty)
        a, k, y, _ = _points(signatures[test], values[test], knobs, mean, std)
        error += float(np.sum((y - b0 - a @ ba - k @ bk) ** 2))
        count += len(y)
    return error / count


def fit_values(signatures, values, knobs, mean, std, penalties=PENALTIES, folds=FOLDS):
    """ln values over samples x codes: signatures (m, na) V, values (m, codes) with NaN
    where unresolved, knobs (codes, nk); the penalty from the grid by cross-validation."""
    if len(signatures) < folds:
        raise ValueError(f"{len(signatures)} training samples, fewer than {folds} folds")
    scores = {penalty: cross_validate(signatures, values, knobs, penalty, folds) for penalty in penalties}
    penalty = None
    for candidate in sorted(penalties, reverse=True):
        if penalty is None or scores[candidate] < scores[penalty]:
            penalty = candidate
    a, k, y, _ = _points(signatures, values, knobs, mean, std)
    b0, ba, bk = ridge(a, k, y, penalty)
    return {"b0": float(b0), "ba": [float(v) for v in ba], "bk": [float(v) for v in bk],
            "penalty": penalty, "cv_mse": scores[penalty], "points": int(len(y))}


def fit_figure(signatures, values, form, mean, std, penalties=PENALTIES, folds=FOLDS):
    """One figure: signatures (m, 4) V, values (m, 32) with NaN for unresolved."""
    return {"form": form, **fit_values(signatures, values, knob_matrix(form), mean, std, penalties, folds)}


def fit(samples, form, penalties=PENALTIES, folds=FOLDS):
    """Every figure over the training samples, in the given order."""
    signatures = np.array([sample.signatures for sample in samples])
    mean, std = standardisation(signatures)
    models = {figure: fit_figure(signatures, np.array([sample.figures[figure] for sample in samples]),
                                 form, mean, std, penalties, folds) for figure in FIGURES}
    return {"mean": [float(v) for v in mean], "std": [float(v) for v in std]}, models
