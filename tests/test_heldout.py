import copy
import json

import numpy as np
import pytest

from lonknob import coefficients as coefficient_file, heldout, select
from lonknob.codes import DELAY_FIGURES


def record_with(case_coefficients, cases, factor=None, delays=10.0, idd=None, name="heldout_tt_1.json"):
    """The case record with its delays replaced: pred / factor, or a constant."""
    record = json.loads((cases / name).read_text())
    a = [record["signatures"][key] for key in ("vcs_0", "vcs_300", "vdio_0", "vdio_300")]
    predicted = coefficient_file.predict(case_coefficients, a)
    for figure in DELAY_FIGURES:
        values = predicted[figure][0] / factor if factor else np.full(32, delays)
        record["delay_ns"][figure] = [float(v) for v in values]
    if idd is not None:
        record["idd_ua"] = [float(v) for v in idd]
    return record, select.assign(case_coefficients, np.array(a))


@pytest.mark.parametrize("factor, expected", [(1.10, 100.0), (0.80, 400.0), (1.0, 0.0)])
def test_delay_error_known_answer(cases, case_coefficients, factor, expected):
    record, _ = record_with(case_coefficients, cases, factor=factor)
    assert heldout.score(record, case_coefficients)["delay_err_ms"] == pytest.approx(expected, abs=1e-6)


def test_delay_error_ignores_layout_ratio(cases, case_coefficients):
    record, _ = record_with(case_coefficients, cases, factor=1.1)
    drawn = copy.deepcopy(case_coefficients)
    drawn["layout_ratio"]["rise_hot"] = 1.4
    assert heldout.score(record, drawn)["delay_err_ms"] == pytest.approx(100.0, abs=1e-6)


def test_null_delay_raises(cases, case_coefficients):
    record = json.loads((cases / "unresolved_ss_0.json").read_text())
    with pytest.raises(heldout.UnresolvedDelay, match="rise_cold code 0"):
        heldout.score(record, case_coefficients)
    assert issubclass(heldout.UnresolvedDelay, ValueError)


def test_meets_and_current_ratio_known_answer(cases, case_coefficients):
    fixed = case_coefficients["fixed_code"]["code"]
    idd = np.full(32, 25.0)
    record, row = record_with(case_coefficients, cases, delays=10.0, idd=idd)
    k = row["code"]
    assert k != fixed
    idd[k], idd[fixed] = 30.0, 20.0
    record["idd_ua"] = idd.tolist()
    result = heldout.score(record, case_coefficients)
    assert result["code"] == k
    assert result["meets"] == 1
    assert result["current_ratio"] == pytest.approx(1.5)


@pytest.mark.parametrize("figure", DELAY_FIGURES)
def test_any_delay_over_limit_at_chosen_code_misses(cases, case_coefficients, figure):
    record, row = record_with(case_coefficients, cases, delays=10.0)
    record["delay_ns"][figure][row["code"]] = 25.5
    assert heldout.score(record, case_coefficients)["meets"] == 0
    record["delay_ns"][figure][row["code"]] = 25.0
    assert heldout.score(record, case_coefficients)["meets"] == 1


def test_current_over_limit_or_unresolved_at_chosen_code_misses(cases, case_coefficients):
    record, row = record_with(case_coefficients, cases, delays=10.0)
    record["idd_ua"][row["code"]] = 60.5
    assert heldout.score(record, case_coefficients)["meets"] == 0
    record, row = record_with(case_coefficients, cases, delays=10.0)
    record["delay_ns"]["fall_cold"][row["code"]] = None
    sample = heldout._sample(record)
    result = heldout.outcome(sample, case_coefficients)
    assert result["meets"] == 0 and "unresolved" in result["miss"]


def test_rejected_die_does_not_meet(cases, case_coefficients):
    record, _ = record_with(case_coefficients, cases, delays=10.0)
    tt = case_coefficients["ranges"]["corner_means"]["tt"]
    record["signatures"] = {"vcs_0": tt[0], "vcs_300": tt[1], "vdio_0": tt[2], "vdio_300": tt[3] + 0.05}  # off the plane
    result = heldout.score(record, case_coefficients)
    assert result["status"] == "reject"
    assert result["meets"] == 0 and result["current_ratio"] is None


# COMMAND LINE

def run(capsys, *argv):
    code = heldout.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def test_cli_prints_three_figures(capsys, cases):
    code, out, err = run(capsys, cases / "heldout_tt_1.json", "--coefficients", cases / "coefficients.json")
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert list(figures) == ["delay_err_ms", "meets", "current_ratio"]
    assert 0.0 < float(figures["delay_err_ms"]) < 100.0
    assert figures["meets"] == "1"
    assert float(figures["current_ratio"]) > 0.0


def test_cli_unresolved_delay_prints_no_delay_error(capsys, cases):
    code, out, err = run(capsys, cases / "unresolved_ss_0.json", "--coefficients", cases / "coefficients.json")
    assert code == 3
    assert "delay_err_ms" not in out and "delay_err_ms undefined" in err
    assert "meets = " in out


@pytest.mark.parametrize("sample, coefficients", [
    ("garbled_sample.json", "coefficients.json"), ("no_such.json", "coefficients.json"),
    ("heldout_tt_1.json", "coefficients_garbled.json"), ("heldout_tt_1.json", "coefficients_no_ranges.json"),
])
def test_cli_garbled_input_fails(capsys, cases, sample, coefficients):
    code, out, err = run(capsys, cases / sample, "--coefficients", cases / coefficients)
    assert code == 1 and out == ""
    assert "lonknob.heldout:" in err
