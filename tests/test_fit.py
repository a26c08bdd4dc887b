import numpy as np
import pytest

from lonknob import codes, fit
from lonknob.samples import Sample

# KNOWN MODEL
B0 = 3.1
BA = np.array([0.12, -0.05, 0.08, 0.02])
BK = {"linear": np.array([-0.7, -0.3, 0.02]), "quadratic": np.array([-0.7, -0.3, 0.02, 0.04, -0.01])}


def make_samples(form, m=30, seed=5, noise=0.0, null=()):
    """Samples whose every figure is exp(B0 + A'BA + K'BK), A standardised over these samples."""
    rng = np.random.default_rng(seed)
    corner = np.repeat([-1.0, 0.0, 1.0], m // 3)
    a = (np.array([1.52, 1.82, 0.80, 0.80]) + np.outer(corner, [0.08, 0.08, 0.06, 0.06])
         + rng.normal(0.0, 0.004, (m, 4)))
    z = (a - a.mean(axis=0)) / a.std(axis=0)
    log_p = B0 + (z @ BA)[:, None] + (codes.knob_matrix(form) @ BK[form])[None, :]
    values = np.exp(log_p + rng.normal(0.0, noise, log_p.shape))
    result = []
    for j in range(m):
        figures = {figure: values[j].copy() for figure in codes.FIGURES}
        for figure, k in null:
            if j == 0:
                figures[figure][k] = np.nan
        result.append(Sample(f"die {j}", "tt", 11 + j, a[j], figures, 1.0))
    return result


def test_knob_vector_ends():
    knobs = codes.knob_matrix("linear")
    assert knobs.shape == (32, 3)
    assert np.allclose(knobs[0], [np.log(4), np.log(3), np.log(4) * np.log(3)])
    assert np.allclose(knobs[31], [np.log(32), np.log(12), np.log(32) * np.log(12)])
    quadratic = codes.knob_matrix("quadratic")
    assert quadratic.shape == (32, 5)
    assert np.allclose(quadratic[codes.code_index(7, 0), 3:], [np.log(32) ** 2, np.log(3) ** 2])
    assert codes.split(codes.code_index(5, 2)) == (5, 2)
    with pytest.raises(ValueError):
        codes.knob_matrix("cubic")


@pytest.mark.parametrize("form", codes.FORMS)
def test_fit_recovers_known_coefficients(form):
    scale, models = fit.fit(make_samples(form), form, penalties=(0.0,))
    for figure in codes.FIGURES:
        model = models[figure]
        assert model["b0"] == pytest.approx(B0, abs=1e-9)
        assert np.allclose(model["ba"], BA, atol=1e-9)
        assert np.allclose(model["bk"], BK[form], atol=1e-9)
        assert model["points"] == 30 * 32


def test_fit_through_grid_recovers_coefficients():
    scale, models = fit.fit(make_samples("linear", noise=0.002), "linear")
    model = models["rise_hot"]
    assert model["penalty"] in fit.PENALTIES
    assert np.allclose(model["ba"], BA, atol=5e-3)
    assert np.allclose(model["bk"], BK["linear"], atol=5e-3)


def test_null_points_left_out():
    null = [("rise_hot", 0), ("rise_hot", 1), ("fall_cold", 5)]
    scale, models = fit.fit(make_samples("linear", null=null), "linear", penalties=(0.0,))
    assert models["rise_hot"]["points"] == 30 * 32 - 2
    assert models["fall_cold"]["points"] == 30 * 32 - 1
    assert models["idd"]["points"] == 30 * 32
    assert np.allclose(models["rise_hot"]["bk"], BK["linear"], atol=1e-9)


def test_penalty_shrinks_signature_terms_only():
    samples = make_samples("linear")
    signatures = np.array([s.signatures for s in samples])
    values = np.array([s.figures["idd"] for s in samples])
    mean, std = fit.standardisation(signatures)
    model = fit.fit_figure(signatures, values, "linear", mean, std, penalties=(1e6,))
    assert np.max(np.abs(model["ba"])) < 1e-4
    assert np.allclose(model["bk"], BK["linear"], atol=1e-9)  # A is orthogonal to K over the full code grid
    assert model["b0"] == pytest.approx(B0, abs=1e-9)


def test_penalty_from_grid_and_deterministic():
    samples = make_samples("linear", noise=0.02)
    first = fit.fit(samples, "linear")[1]
    second = fit.fit(list(samples), "linear")[1]
    for figure in codes.FIGURES:
        assert first[figure]["penalty"] in fit.PENALTIES
        assert first[figure] == second[figure]


def test_cross_validation_groups_by_sample():
    samples = make_samples("linear", m=30)
    signatures = np.array([s.signatures for s in samples])
    values = np.array([s.figures["rise_cold"] for s in samples])
    knobs = codes.knob_matrix("linear")
    exact = fit.cross_validate(signatures, values, knobs, 0.0)
    assert exact < 1e-20
    # a corrupted sample raises the error of its own fold only: folds are j mod 5
    corrupted = values.copy()
    corrupted[7] *= 1.5
    assert fit.cross_validate(signatures, corrupted, knobs, 0.0) > 1e-4


def test_constant_signature_is_an_error():
    samples = make_samples("linear")
    for sample in samples:
        sample.signatures[2] = 0.8
    with pytest.raises(ValueError, match="does not vary"):
        fit.fit(samples, "linear")
