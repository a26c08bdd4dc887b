import copy
import json

import numpy as np
import pytest

from lonknob import coefficients as coefficient_file, heldout, select, sweep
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


# EVERY SELECTION RULE

def rule_codes(case_coefficients, record):
    a = np.array([record["signatures"][key] for key in ("vcs_0", "vcs_300", "vdio_0", "vdio_300")])
    return {rule: select.assign(case_coefficients, a, rule)["code"] for rule in select.RULES}


def test_by_rule_known_answer(cases, case_coefficients):
    record, _ = record_with(case_coefficients, cases, delays=10.0)
    codes = rule_codes(case_coefficients, record)
    fixed = case_coefficients["fixed_code"]["code"]
    assert len({*codes.values(), fixed}) == 4
    idd = np.full(32, 25.0)
    idd[fixed] = 20.0
    idd[codes["margin"]], idd[codes["least_current"]], idd[codes["median"]] = 30.0, 16.0, 24.0
    record["idd_ua"] = idd.tolist()
    record["delay_ns"]["rise_hot"][codes["median"]] = 25.5  # only median's code misses
    result = heldout.by_rule(record, case_coefficients)
    assert list(result) == list(select.RULES)
    assert {rule: result[rule]["code"] for rule in result} == codes
    assert [result[rule]["meets"] for rule in select.RULES] == [1, 1, 0]
    assert [result[rule]["current_ratio"] for rule in select.RULES] == pytest.approx([1.5, 0.8, 1.2])
    assert result["margin"] == heldout.outcome(heldout._sample(record), case_coefficients)


def test_by_rule_miss_swapped_between_rules(cases, case_coefficients):
    record, _ = record_with(case_coefficients, cases, delays=10.0)
    codes = rule_codes(case_coefficients, record)
    record["delay_ns"]["fall_cold"][codes["least_current"]] = 25.5
    result = heldout.by_rule(record, case_coefficients)
    assert [result[rule]["meets"] for rule in select.RULES] == [1, 0, 1]
    assert "delay 25.50 ns" in result["least_current"]["miss"]


def test_by_rule_least_current_uses_the_guard_band(cases, case_coefficients):
    record, _ = record_with(case_coefficients, cases, delays=10.0)
    plain = copy.deepcopy(case_coefficients)
    plain["guard_band"] = 0.0
    wide = copy.deepcopy(case_coefficients)
    wide["guard_band"] = 0.05
    assert heldout.by_rule(record, plain)["least_current"]["code"] != \
        heldout.by_rule(record, wide)["least_current"]["code"]


def test_by_rule_rejected_die_for_every_rule(cases, case_coefficients):
    record, _ = record_with(case_coefficients, cases, delays=10.0)
    tt = case_coefficients["ranges"]["corner_means"]["tt"]
    record["signatures"] = {"vcs_0": tt[0], "vcs_300": tt[1], "vdio_0": tt[2], "vdio_300": tt[3] + 0.05}
    for rule, result in heldout.by_rule(record, case_coefficients).items():
        assert result["status"] == "reject", rule
        assert result["meets"] == 0 and result["current_ratio"] is None


def test_by_rule_without_guard_band(cases, case_coefficients):
    record, _ = record_with(case_coefficients, cases, delays=10.0)
    unguarded = json.loads((cases / "coefficients_no_guard_band.json").read_text())
    result = heldout.by_rule(record, unguarded)
    assert result["least_current"]["meets"] is None and result["least_current"]["current_ratio"] is None
    assert "guard_band" in result["least_current"]["error"]
    assert result["margin"]["meets"] == 1 and result["median"]["meets"] == 1


def bench_score(monkeypatch, capsys, coefficients, record):
    monkeypatch.setattr(sweep.coefficient_file, "load", lambda *args, **kwargs: coefficients)
    sweep.print_score(record)
    out, err = capsys.readouterr()
    return [line.split(" = ") for line in out.strip().splitlines()], err


def test_heldout_bench_prints_every_rule(monkeypatch, capsys, cases, case_coefficients):
    record, _ = record_with(case_coefficients, cases, delays=10.0)
    codes = rule_codes(case_coefficients, record)
    fixed = case_coefficients["fixed_code"]["code"]
    idd = np.full(32, 25.0)
    idd[fixed] = 20.0
    idd[codes["margin"]], idd[codes["least_current"]], idd[codes["median"]] = 30.0, 16.0, 24.0
    record["idd_ua"] = idd.tolist()
    record["delay_ns"]["rise_cold"][codes["least_current"]] = 26.0
    figures, err = bench_score(monkeypatch, capsys, case_coefficients, record)
    assert [name for name, _ in figures] == ["delay_err_ms", "meets", "current_ratio", "meets_least_current",
                                            "current_ratio_least_current", "meets_median", "current_ratio_median"]
    values = dict(figures)
    assert (values["meets"], values["meets_least_current"], values["meets_median"]) == ("1", "0", "1")
    assert [float(values[name]) for name in ("current_ratio", "current_ratio_least_current",
                                             "current_ratio_median")] == pytest.approx([1.5, 0.8, 1.2])
    assert "least-current rule" in err and "delay 26.00 ns" in err


def test_heldout_bench_without_guard_band_leaves_least_current_out(monkeypatch, capsys, cases, case_coefficients):
    record, _ = record_with(case_coefficients, cases, delays=10.0)
    unguarded = json.loads((cases / "coefficients_no_guard_band.json").read_text())
    figures, err = bench_score(monkeypatch, capsys, unguarded, record)
    assert [name for name, _ in figures] == ["delay_err_ms", "meets", "current_ratio", "meets_median",
                                            "current_ratio_median"]
    assert "least-current rule not scored" in err and "guard_band" in err


def test_by_rule_margin_selects_with_the_layout_ratios_the_others_without(cases, case_coefficients):
    record, _ = record_with(case_coefficients, cases, delays=10.0)
    a = np.array([record["signatures"][key] for key in ("vcs_0", "vcs_300", "vdio_0", "vdio_300")])
    faster = copy.deepcopy(case_coefficients)
    faster["layout_ratio"] = {**faster["layout_ratio"], **{f: 0.7 for f in DELAY_FIGURES}}
    result = heldout.by_rule(record, faster)
    assert result["margin"]["code"] == select.assign(faster, a, "margin")["code"]
    for rule in ("least_current", "median"):
        assert result[rule]["code"] == select.assign(case_coefficients, a, rule)["code"]
    # the ratio moves least current's choice, so the test would catch a rule choosing with it
    assert select.assign(faster, a, "least_current")["code"] != select.assign(case_coefficients, a, "least_current")["code"]
