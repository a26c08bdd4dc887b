import copy
import csv
import json
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, sample_list
from lonknob import InputError, coefficients as coefficient_file, ranges, select, signatures, threshold
from lonknob import threshold_train
from lonknob.codes import DELAY_FIGURES


def run(capsys, *argv):
    code = select.main(list(argv))
    out, err = capsys.readouterr()
    return code, out, err


def rows(out):
    lines = out.strip().splitlines()
    header = lines[0].split(",")
    return [dict(zip(header, line.split(","))) for line in lines[1:]]


# CHOICE OF CODE

def test_choose_known_answer():
    delay = np.full(32, 30.0)
    current = np.full(32, 20.0)
    delay[[3, 9, 20]] = [24.0, 15.0, 10.0]
    current[[3, 9, 20]] = [14.0, 27.0, 48.0]
    # scores: 3 -> min(0.04, 0.767) = 0.04; 9 -> min(0.4, 0.55) = 0.4; 20 -> min(0.6, 0.2) = 0.2
    assert select.choose(delay, current) == 9
    assert select.score(15.0, 27.0) == pytest.approx(0.4)
    assert select.choose(delay, current, "least_current") == 3
    assert select.choose(delay, current, "least_current", guard=0.05) == 9  # 24 x 1.05 > 25


def test_limits_inclusive_and_none_eligible():
    delay, current = np.full(32, 26.0), np.full(32, 20.0)
    assert select.choose(delay, current) is None
    delay[4] = 25.0
    assert select.choose(delay, current) == 4
    current[4] = 60.5
    assert select.choose(delay, current) is None


@pytest.mark.parametrize("order", [(5, 6), (6, 5)])
def test_ties_go_to_less_current(order):
    delay, current = np.full(32, 40.0), np.full(32, 20.0)
    low, high = order
    delay[[low, high]] = 20.0  # score min(0.2, ...) for both
    current[low], current[high] = 30.0, 40.0
    assert select.choose(delay, current) == low


@pytest.mark.parametrize("slow", DELAY_FIGURES)
def test_worst_of_four_delays(slow):
    predicted = {figure: np.full((1, 32), 10.0 + i) for i, figure in enumerate(DELAY_FIGURES)}
    predicted[slow][0, 7] = 33.0
    worst = select.worst_delay(predicted)[0]
    assert worst[7] == 33.0
    assert worst[0] == 13.0  # fall_hot, the last, is largest elsewhere


def test_worst_delay_both_orders():
    first = {"rise_cold": [[10.0, 30.0]], "fall_cold": [[20.0, 5.0]], "rise_hot": [[1.0, 1.0]], "fall_hot": [[1.0, 1.0]]}
    second = {"rise_cold": [[20.0, 5.0]], "fall_cold": [[10.0, 30.0]], "rise_hot": [[1.0, 1.0]], "fall_hot": [[1.0, 1.0]]}
    for predicted in (first, second):
        predicted = {key: np.array(value) for key, value in predicted.items()}
        assert select.worst_delay(predicted)[0].tolist() == [20.0, 30.0]


def test_layout_ratio_applies_to_selection(case_coefficients):
    a = np.array([1.52, 1.82, 0.80, 0.80])
    plain = select.assign(case_coefficients, a)
    slower = copy.deepcopy(case_coefficients)
    for figure in DELAY_FIGURES:
        slower["layout_ratio"][figure] = 1.3
    drawn = select.assign(slower, a)
    assert drawn["delay_ns"] <= 25.0
    assert drawn["code"] != plain["code"]
    assert drawn["idd_ua"] > plain["idd_ua"]


def test_no_eligible_code_is_reject(case_coefficients):
    slow = copy.deepcopy(case_coefficients)
    slow["figures"]["rise_hot"]["b0"] += 3.0
    row = select.assign(slow, np.array(slow["ranges"]["corner_means"]["tt"]))
    assert row["status"] == "reject"
    assert row["code"] is None
    assert "no code meets" in row["note"]


# SELECTION RULES

def table(entries, delay_elsewhere=30.0):
    """delay and current (32,) with {code: (delay, current)} set and every other code too slow."""
    delay, current = np.full(32, delay_elsewhere), np.full(32, 20.0)
    for k, (d, i) in entries.items():
        delay[k], current[k] = d, i
    return delay, current


@pytest.mark.parametrize("values, expected", [
    ({3: (24.0, 14.0), 9: (15.0, 27.0), 20: (10.0, 48.0)}, 3),
    ({3: (15.0, 27.0), 9: (24.0, 14.0), 20: (10.0, 48.0)}, 9),
])
def test_least_current_known_answer_both_orders(values, expected):
    assert select.choose(*table(values), "least_current") == expected


@pytest.mark.parametrize("order", [(5, 6), (6, 5)])
def test_least_current_tie_goes_to_lower_index(order):
    delay, current = table({order[0]: (20.0, 25.0), order[1]: (12.0, 25.0), 9: (10.0, 40.0)})
    assert select.choose(delay, current, "least_current") == 5


def test_guard_band_moves_least_current_to_the_next_code():
    delay, current = table({3: (24.5, 14.0), 9: (15.0, 27.0), 20: (10.0, 48.0)})
    assert select.choose(delay, current, "least_current", guard=0.02) == 3  # 24.99 ns
    assert select.choose(delay, current, "least_current", guard=0.021) == 9  # 25.01 ns


@pytest.mark.parametrize("values, expected", [
    ({2: (20.0, 30.0), 7: (20.0, 10.0), 11: (20.0, 20.0)}, 11),
    ({2: (20.0, 10.0), 7: (20.0, 30.0), 11: (20.0, 20.0)}, 11),
    ({2: (20.0, 20.0), 7: (20.0, 10.0), 11: (20.0, 30.0)}, 2),
])
def test_median_odd_count(values, expected):
    assert select.choose(*table(values), "median") == expected


@pytest.mark.parametrize("values, expected", [
    ({3: (20.0, 10.0), 5: (20.0, 20.0), 8: (20.0, 30.0), 9: (20.0, 40.0)}, 5),
    ({3: (20.0, 40.0), 5: (20.0, 30.0), 8: (20.0, 20.0), 9: (20.0, 10.0)}, 8),
])
def test_median_even_count_takes_the_lower_middle(values, expected):
    assert select.choose(*table(values), "median") == expected


def test_median_counts_eligible_codes_only():
    delay, current = table({2: (20.0, 30.0), 7: (20.0, 10.0), 11: (20.0, 20.0),
                            15: (25.5, 15.0), 16: (12.0, 61.0)})  # too slow; too much current
    assert select.choose(delay, current, "median") == 11
    assert select.choose(delay, current, "median", guard=0.0) == 11


@pytest.mark.parametrize("order", [(4, 6), (6, 4)])
def test_median_tie_goes_to_lower_index(order):
    delay, current = table({order[0]: (20.0, 20.0), order[1]: (15.0, 20.0), 1: (22.0, 10.0)})
    assert select.choose(delay, current, "median") == 4


@pytest.mark.parametrize("values, expected", [
    ({3: (24.0, 14.0), 9: (15.0, 27.0), 20: (10.0, 48.0)}, 9),
    ({3: (15.0, 27.0), 9: (24.0, 14.0), 20: (10.0, 48.0)}, 3),
])
def test_margin_known_answer_both_orders(values, expected):
    assert select.choose(*table(values), "margin") == expected


@pytest.mark.parametrize("rule", select.RULES)
def test_no_eligible_code_for_every_rule(rule):
    delay, current = table({}, delay_elsewhere=25.5)
    assert select.choose(delay, current, rule) is None
    delay, current = table({4: (20.0, 60.5)})
    assert select.choose(delay, current, rule) is None


def test_guard_band_alone_leaves_no_eligible_code():
    delay, current = table({4: (24.8, 20.0)})
    assert select.choose(delay, current, "least_current", guard=0.02) is None  # 25.3 ns
    assert select.choose(delay, current, "median") == 4


@pytest.mark.parametrize("rule", select.RULES)
def test_no_eligible_code_is_reject_for_every_rule(case_coefficients, rule):
    slow = copy.deepcopy(case_coefficients)
    slow["figures"]["fall_cold"]["b0"] += 3.0
    row = select.assign(slow, np.array(slow["ranges"]["corner_means"]["tt"]), rule)
    assert row["status"] == "reject" and row["code"] is None
    assert "no code meets" in row["note"]


def test_unknown_rule_raises():
    delay, current = table({3: (20.0, 20.0)})
    with pytest.raises(ValueError, match="fastest"):
        select.choose(delay, current, "fastest")


def tt_die(cases):
    names, values = signatures.read(cases / "good.csv")
    return values[names.index("tt_1")]


def test_rules_on_a_case_die(case_coefficients, cases):
    a = tt_die(cases)
    predicted = coefficient_file.predict(case_coefficients, a, layout=True)
    delay, current = select.worst_delay(predicted)[0], predicted["idd"][0]
    guard = case_coefficients["guard_band"]
    eligible = np.flatnonzero((delay <= 25.0) & (current <= 60.0))
    guarded = np.flatnonzero((delay * (1 + guard) <= 25.0) & (current <= 60.0))
    by_current = eligible[np.argsort(current[eligible], kind="stable")]
    codes = {rule: select.assign(case_coefficients, a, rule)["code"] for rule in select.RULES}
    assert codes["least_current"] == guarded[np.argmin(current[guarded])]
    assert codes["median"] == by_current[(len(by_current) - 1) // 2]
    assert len(set(codes.values())) == 3  # the case die tells the rules apart
    assert current[codes["least_current"]] < min(current[codes["median"]], current[codes["margin"]])


def test_guard_band_from_the_coefficients_moves_the_pick(case_coefficients, cases):
    a = tt_die(cases)
    plain = copy.deepcopy(case_coefficients)
    plain["guard_band"] = 0.0
    first = select.assign(plain, a, "least_current")
    guarded = copy.deepcopy(case_coefficients)
    guarded["guard_band"] = 25.0 / first["delay_ns"] - 1.0 + 1e-3  # the least-current code is just too slow
    second = select.assign(guarded, a, "least_current")
    assert second["code"] != first["code"]
    assert second["idd_ua"] > first["idd_ua"]
    assert second["delay_ns"] < first["delay_ns"]
    assert select.assign(guarded, a, "median") == select.assign(plain, a, "median")  # median takes no guard band


@pytest.mark.parametrize("value, words", [(-0.01, "not below 0"), ("2 %", "finite number"), (None, "finite number")])
def test_garbled_guard_band_fails(case_coefficients, value, words):
    changed = copy.deepcopy(case_coefficients)
    changed["guard_band"] = value
    with pytest.raises(InputError, match=words):
        coefficient_file.check(changed)


def test_guard_band_needed_by_least_current_only(cases):
    path = cases / "coefficients_no_guard_band.json"
    for rule in ("margin", "median"):
        assert "guard_band" not in coefficient_file.load(path, rules=(rule,))
    with pytest.raises(InputError, match="missing field 'guard_band', which the least-current rule needs"):
        coefficient_file.load(path, rules=("least_current",))


# RANGE STATUS

def test_span_cases(cases, case_coefficients):
    names, values = signatures.read(cases / "span.csv")
    excess = [ranges.signature_excess(case_coefficients["ranges"], a).max() for a in values]
    assert excess == pytest.approx([2.0, 6.0, 12.0], abs=0.01)
    statuses = [ranges.status(case_coefficients["ranges"], a)[0] for a in values]
    assert statuses == ["in_range", "extrapolated", "reject"]
    for a in values:  # in the process plane: the signature check governs
        assert ranges.plane_distance(case_coefficients["ranges"], a) < 1.0


def test_crossed_process_die_lies_in_the_plane(cases, case_coefficients):
    names, values = signatures.read(cases / "crossed.csv")
    r = case_coefficients["ranges"]
    assert np.all(ranges.signature_excess(r, values[0]) <= ranges.IN_RANGE)
    assert ranges.plane_distance(r, values[0]) < ranges.IN_RANGE
    line = copy.deepcopy(r)
    for corner in ("sf", "fs"):
        del line["corner_means"][corner]
    assert ranges.plane_distance(line, values[0]) > ranges.EXTRAPOLATED  # trained on the line, it was rejected
    assert "process-line distance" in ranges.status(line, values[0])[1][-1]


def test_skewed_dies_in_range(cases, case_coefficients):
    names, values = signatures.read(cases / "skewed.csv")
    for name, a in zip(names, values):
        assert ranges.status(case_coefficients["ranges"], a) == ("in_range", []), name
        assert select.assign(case_coefficients, a)["code"] is not None, name


def test_off_plane_cases(cases, case_coefficients):
    names, values = signatures.read(cases / "off_plane.csv")
    r = case_coefficients["ranges"]
    assert [ranges.plane_distance(r, a) for a in values] == pytest.approx([6.0, 12.0], abs=0.01)
    assert all(ranges.signature_excess(r, a).max() == 0.0 for a in values)  # inside every span
    statuses = [ranges.status(r, a) for a in values]
    assert [status for status, _ in statuses] == ["extrapolated", "reject"]
    assert "process-plane distance 12.0" in statuses[1][1][0]


def plane_ranges(skewed=True):
    """Whitened by 0.5 in every direction; NMOS along axis 0, PMOS along axis 1."""
    means = {"ss": [1.0, 1.0, 0, 0], "tt": [0.0, 0, 0, 0], "ff": [-1.0, -1.0, 0, 0]}
    if skewed:
        means |= {"sf": [1.0, -1.0, 0, 0], "fs": [-1.0, 1.0, 0, 0]}
    return {"corner_means": means, "covariance": np.zeros((4, 4)).tolist(), "meter_error_v": 0.5,
            "span_min": [-1.0, -1.0, -0.5, -0.5], "span_max": [1.0, 1.0, 0.5, 0.5], "within_sigma": [0.5] * 4}


def test_plane_distance_known_answer():
    r = plane_ranges()
    assert ranges.plane_distance(r, [0.7, -0.3, 0, 0]) == pytest.approx(0.0, abs=1e-12)  # in the plane
    assert ranges.plane_distance(r, [5.0, 3.0, 0, 0]) == pytest.approx(0.0, abs=1e-12)  # beyond the corners
    assert ranges.plane_distance(r, [0.2, 0.1, 1.5, 0]) == pytest.approx(3.0)
    assert ranges.plane_distance(r, [0.0, 0.0, 0.3, -0.4]) == pytest.approx(1.0)


def test_line_without_skewed_corners():
    r = plane_ranges(skewed=False)
    assert ranges.plane_distance(r, [0.5, 0.5, 0, 0]) == pytest.approx(0.0, abs=1e-12)
    assert ranges.plane_distance(r, [0.5, -0.5, 0, 0]) == pytest.approx(np.sqrt(0.5) / 0.5)  # an sf die, off the line
    assert ranges.plane_distance(r, [3.0, 3.0, 0, 1.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("a, worst", [
    ([1.0 + 6 * 0.5, 1.0, 0, 0], "extrapolated"),  # 6 sigma past the span, in the plane
    ([1.0 + 6 * 0.5, 1.0, 12 * 0.5, 0], "reject"),  # and 12 off the plane: the plane decides
    ([1.0 + 12 * 0.5, 1.0, 6 * 0.5, 0], "reject"),  # 12 past the span, 6 off the plane: the span decides
    ([0.0, 0.0, 6 * 0.5, 0], "extrapolated"),
])
def test_status_is_the_worst_measure(a, worst):
    r = plane_ranges()
    r["span_max"] = [1.0, 1.0, 10.0, 10.0]
    assert ranges.status(r, a)[0] == worst


def test_one_millivolt_moves_worst_delay_under_two_percent(sweep, trained):
    coefficients, _ = trained
    heldout = [s for s in sample_list(sweep) if 1 <= s.seed <= 10]
    largest = 0.0
    for sample in heldout:
        base = select.worst_delay(coefficient_file.predict(coefficients, sample.signatures))[0]
        for i in range(4):
            for step in (1e-3, -1e-3):
                a = sample.signatures.copy()
                a[i] += step
                moved = select.worst_delay(coefficient_file.predict(coefficients, a))[0]
                largest = max(largest, float(np.max(np.abs(moved / base - 1.0))))
    assert 0.0 < largest < 0.02


# COMMAND LINE

def test_good_dies_assigned(capsys, cases):
    code, out, err = run(capsys, "--signatures", str(cases / "good.csv"),
                         "--coefficients", str(cases / "coefficients.json"), "--csv")
    assert code == 0, err
    table = rows(out)
    assert [row["die"] for row in table] == ["tt_1", "ss_2", "ff_3"]
    assert all(row["status"] == "in_range" for row in table)
    assert all(float(row["delay_ns"]) <= 25.0 and float(row["idd_ua"]) <= 60.0 for row in table)
    # the slow die needs more current than the fast one
    assert float(table[1]["idd_ua"]) > float(table[2]["idd_ua"])


def test_column_order_free(capsys, cases):
    reference = run(capsys, "--signatures", str(cases / "good.csv"), "--coefficients",
                    str(cases / "coefficients.json"), "--csv")
    reordered = run(capsys, "--signatures", str(cases / "reordered_columns.csv"), "--coefficients",
                    str(cases / "coefficients.json"), "--csv")
    assert reordered == reference


def test_extrapolated_die_trimmed_with_warning(capsys, cases):
    code, out, err = run(capsys, "--signatures", str(cases / "extrapolated.csv"),
                         "--coefficients", str(cases / "coefficients.json"), "--csv")
    assert code == 0
    row = rows(out)[1]
    assert row["status"] == "extrapolated"
    assert row["tail_code"] != "" and "sigma beyond" in row["note"]


@pytest.mark.parametrize("name, bad", [("bad_first.csv", 0), ("bad_last.csv", 2),
                                       ("off_plane_first.csv", 0), ("off_plane_last.csv", 2)])
def test_bad_die_among_good_ones(capsys, cases, name, bad):
    code, out, err = run(capsys, "--signatures", str(cases / name),
                         "--coefficients", str(cases / "coefficients.json"), "--csv")
    assert code == 3
    table = rows(out)
    assert len(table) == 3
    assert table[bad]["status"] == "reject" and table[bad]["tail_code"] == ""
    for i, row in enumerate(table):
        if i != bad:
            assert row["status"] == "in_range" and row["tail_code"] in "01234567"


def test_skewed_dies_get_codes_from_the_command_line(capsys, cases):
    code, out, err = run(capsys, "--signatures", str(cases / "skewed.csv"),
                         "--coefficients", str(cases / "coefficients.json"), "--csv")
    assert code == 0, err
    assert [row["status"] for row in rows(out)] == ["in_range"] * 4


@pytest.mark.parametrize("name, words", [
    ("missing_column.csv", ["line 2", "vdio_300"]),
    ("extra_column.csv", ["line 2", "column 6", "vout"]),
    ("duplicated_column.csv", ["line 2", "column 6", "vcs_0"]),
    ("not_a_number.csv", ["line 4", "vdio_0", "0.8O"]),
    ("millivolts.csv", ["line 3", "vcs_0", "millivolts"]),
    ("duplicated_die.csv", ["line 4", "tt_1", "line 3"]),
    ("ragged.csv", ["line 4", "4 fields"]),
    ("header_only.csv", ["no die rows"]),
    ("empty.csv", ["empty file"]),
    ("no_such_file.csv", ["no such file"]),
])
def test_garbled_signatures_fail(capsys, cases, name, words):
    code, out, err = run(capsys, "--signatures", str(cases / name), "--coefficients", str(cases / "coefficients.json"))
    assert code == 1
    assert out == ""
    assert name in err and len(err.strip().splitlines()) == 1
    for word in words:
        assert word in err


@pytest.mark.parametrize("name", ["coefficients_garbled.json", "coefficients_no_ranges.json", "no_such.json"])
def test_garbled_coefficients_fail(capsys, cases, name):
    code, out, err = run(capsys, "--signatures", str(cases / "good.csv"), "--coefficients", str(cases / name))
    assert code == 1
    assert out == ""
    assert name in err


def test_coefficients_limits_must_agree(tmp_path, case_coefficients):
    changed = copy.deepcopy(case_coefficients)
    changed["limits"]["delay_ns"] = 30
    with pytest.raises(InputError, match="limits"):
        coefficient_file.check(changed)


def test_rule_printed_and_columns_kept(capsys, cases):
    code, out, err = run(capsys, "--signatures", str(cases / "good.csv"), "--coefficients",
                         str(cases / "coefficients.json"), "--rule", "least-current")
    assert code == 0, err
    assert out.splitlines()[0] == "rule: least-current, guard band 1.97 % on delay"
    assert out.splitlines()[1].split() == list(select.COLUMNS)
    code, out, err = run(capsys, "--signatures", str(cases / "good.csv"), "--coefficients",
                         str(cases / "coefficients.json"), "--rule", "median", "--csv")
    assert code == 0
    assert out.splitlines()[0] == ",".join(select.COLUMNS)
    assert err.strip() == "rule: median"
    code, out, err = run(capsys, "--signatures", str(cases / "good.csv"), "--coefficients",
                         str(cases / "coefficients.json"))
    assert out.splitlines()[0] == "rule: margin"


@pytest.mark.parametrize("rule", select.RULES)
def test_command_line_rule_is_the_one_used(capsys, cases, case_coefficients, rule):
    code, out, err = run(capsys, "--signatures", str(cases / "good.csv"), "--coefficients",
                         str(cases / "coefficients.json"), "--rule", rule.replace("_", "-"), "--csv")
    assert code == 0, err
    names, values = signatures.read(cases / "good.csv")
    for row, a in zip(rows(out), values):
        expected = select.assign(case_coefficients, a, rule)
        assert (int(row["tail_code"]), int(row["s2_code"])) == (expected["tail_code"], expected["s2_code"])


def test_least_current_draws_less_than_margin_on_every_case_die(capsys, cases):
    table_of = {}
    for rule in ("margin", "least-current"):
        code, out, err = run(capsys, "--signatures", str(cases / "good.csv"), "--coefficients",
                             str(cases / "coefficients.json"), "--rule", rule, "--csv")
        assert code == 0
        table_of[rule] = rows(out)
    for margin, least in zip(table_of["margin"], table_of["least-current"]):
        assert float(least["idd_ua"]) < float(margin["idd_ua"])
        assert float(margin["delay_ns"]) < float(least["delay_ns"]) <= 25.0


@pytest.mark.parametrize("rule", select.RULES)
def test_rejected_die_for_every_rule_from_the_command_line(capsys, cases, rule):
    code, out, err = run(capsys, "--signatures", str(cases / "bad_last.csv"), "--coefficients",
                         str(cases / "coefficients.json"), "--rule", rule.replace("_", "-"), "--csv")
    assert code == 3
    assert [row["status"] for row in rows(out)] == ["in_range", "in_range", "reject"]


def test_no_guard_band_fails_least_current_only(capsys, cases):
    path = str(cases / "coefficients_no_guard_band.json")
    code, out, err = run(capsys, "--signatures", str(cases / "good.csv"), "--coefficients", path,
                         "--rule", "least-current")
    assert code == 1 and out == ""
    assert len(err.strip().splitlines()) == 1
    assert "coefficients_no_guard_band.json" in err and "guard_band" in err and "least-current" in err
    for rule in ("margin", "median"):
        code, out, err = run(capsys, "--signatures", str(cases / "good.csv"), "--coefficients", path, "--rule", rule)
        assert code == 0, err


@pytest.mark.parametrize("rule", ["fastest", "least_current", "Margin", ""])
def test_bad_rule_is_a_usage_error(capsys, cases, rule):
    with pytest.raises(SystemExit) as stop:
        select.main(["--signatures", str(cases / "good.csv"), "--coefficients", str(cases / "coefficients.json"),
                     "--rule", rule])
    assert stop.value.code == 2
    out, err = capsys.readouterr()
    assert out == "" and "--rule" in err and "invalid choice" in err


def test_module_exit_codes(cases):
    def module(*argv):
        return subprocess.run([sys.executable, "-m", "lonknob.select", *argv], cwd=ROOT,
                              capture_output=True, text=True)
    usage = module()
    assert usage.returncode == 2 and usage.stdout == ""
    rejected = module("--signatures", str(cases / "bad_last.csv"), "--coefficients", str(cases / "coefficients.json"))
    assert rejected.returncode == 3
    assert "past_12_sigma" in rejected.stdout and "tt_1" in rejected.stdout
    garbled = module("--signatures", str(cases / "millivolts.csv"), "--coefficients", str(cases / "coefficients.json"))
    assert garbled.returncode == 1 and garbled.stdout == ""
    bad_rule = module("--signatures", str(cases / "good.csv"), "--coefficients", str(cases / "coefficients.json"),
                      "--rule", "fastest")
    assert bad_rule.returncode == 2 and bad_rule.stdout == ""


# THRESHOLD TRIM

THRESHOLD = ROOT / "tests" / "cases" / "threshold"
TRIPS = select.TRIP_COLUMNS


def csv_rows(out):
    return list(csv.DictReader(out.splitlines()))


def threshold_run(capsys, cases, table, *extra, shape=THRESHOLD / "threshold.json"):
    return run(capsys, "--signatures", str(table), "--coefficients", str(cases / "coefficients.json"),
               "--threshold-coefficients", str(shape), *extra)


def file_rows(name):
    """The die file's rows as {column: text}."""
    lines = [line for line in (THRESHOLD / name).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


@pytest.mark.parametrize("target", ["0", "10", "30"])
def test_threshold_columns_from_the_command_line(capsys, cases, case_coefficients, target):
    code, out, err = threshold_run(capsys, cases, THRESHOLD / "dies.csv", "--threshold", target, "--csv")
    assert code == 0, err
    assert out.splitlines()[0] == ",".join(select.THRESHOLD_COLUMNS)
    assert err.splitlines() == ["rule: margin", f"threshold target: {target} mV"]
    shape = threshold.load(THRESHOLD / "threshold.json")
    names, values, _ = select.read_dies(THRESHOLD / "dies.csv")
    for row, given, a in zip(csv_rows(out), file_rows("dies.csv"), values):
        vt0, vt63 = 1e3 * float(given["vtrip_0"]), 1e3 * float(given["vtrip_63"])
        n, predicted = threshold.choose_threshold(shape, vt0, vt63, float(target))
        assert (int(row["thr_code"]), row["thr_mv"]) == (n, f"{predicted:.2f}")
        assert abs(predicted - float(target)) < 0.5
        expected = select.assign(case_coefficients, a)
        assert (int(row["tail_code"]), int(row["s2_code"])) == (expected["tail_code"], expected["s2_code"])
        assert (row["tail_code"], row["s2_code"]) == (given["trip_tail"], given["trip_s2"])


def test_threshold_code_from_the_shape_file(capsys, cases, tmp_path):
    """The trained shape (bowed above n / 63) moves the codes from those of the nominal shape."""
    nominal = tmp_path / "nominal.json"
    nominal.write_text(json.dumps(threshold_train.nominal()))
    trained = csv_rows(threshold_run(capsys, cases, THRESHOLD / "dies.csv", "--threshold", "20", "--csv")[1])
    plain = csv_rows(threshold_run(capsys, cases, THRESHOLD / "dies.csv", "--threshold", "20", "--csv",
                                   shape=nominal)[1])
    for row, flat, given in zip(trained, plain, file_rows("dies.csv")):
        vt0, vt63 = 1e3 * float(given["vtrip_0"]), 1e3 * float(given["vtrip_63"])
        n = int(flat["thr_code"])
        assert flat["thr_mv"] == f"{vt0 + (vt63 - vt0) * n / 63:.2f}"  # the nominal shape by hand
        assert abs(vt0 + (vt63 - vt0) * n / 63 - 20) <= (vt63 - vt0) / 63 / 2 + 1e-9
        assert int(row["thr_code"]) < n


def test_threshold_code_follows_the_offset(capsys, cases, tmp_path):
    """Two dies alike but for V_T(0) and V_T(63), moved by +-1.5 mV, two codes apart at 0.75 mV a step."""
    given = file_rows("dies.csv")[0]
    table = tmp_path / "offsets.csv"
    lines = [",".join(given)]
    for name, shift in (("low", -1.5e-3), ("high", 1.5e-3)):
        cells = dict(given, die=name, vtrip_0=f"{-7.5e-3 + shift:.7f}", vtrip_63=f"{39.75e-3 + shift:.7f}")
        lines.append(",".join(cells.values()))
    table.write_text("\n".join(lines) + "\n")
    nominal = tmp_path / "nominal.json"
    nominal.write_text(json.dumps(threshold_train.nominal()))
    code, out, err = threshold_run(capsys, cases, table, "--threshold", "0", "--csv", shape=nominal)
    assert code == 0, err
    low, high = csv_rows(out)
    assert (low["thr_code"], low["thr_mv"]) == ("12", "0.00")
    assert (high["thr_code"], high["thr_mv"]) == ("8", "0.00")


def test_threshold_table_printout(capsys, cases):
    code, out, err = threshold_run(capsys, cases, THRESHOLD / "dies.csv", "--threshold", "12.5")
    assert code == 0, err
    lines = out.splitlines()
    assert lines[:2] == ["rule: margin", "threshold target: 12.5 mV"]
    assert lines[2].split() == list(select.THRESHOLD_COLUMNS)
    assert err == ""


@pytest.mark.parametrize("name", ["no_trip_columns.csv", "good.csv"])
def test_dies_without_trip_reads_keep_their_bias_code(capsys, cases, name):
    table = THRESHOLD / name if name != "good.csv" else cases / name
    plain = csv_rows(run(capsys, "--signatures", str(cases / "good.csv"), "--coefficients",
                         str(cases / "coefficients.json"), "--csv")[1])
    code, out, err = threshold_run(capsys, cases, table, "--threshold", "10", "--csv")
    assert code == 0, err
    for before, after in zip(plain, csv_rows(out), strict=True):
        assert {key: before[key] for key in select.COLUMNS if key != "note"} == \
            {key: after[key] for key in select.COLUMNS if key != "note"}
        assert after["thr_code"] == "" and after["thr_mv"] == ""
        assert after["note"] == "no trip reads, no threshold code"


def test_partial_trips_reject_that_die_and_empty_ones_get_a_note(capsys, cases):
    code, out, err = threshold_run(capsys, cases, THRESHOLD / "partial.csv", "--threshold", "10", "--csv")
    assert code == 3
    tt, ss, ff = csv_rows(out)
    assert tt["status"] == "in_range" and tt["thr_code"] != "" and tt["note"] == ""
    assert ss["status"] == "reject" and ss["tail_code"] == "" and ss["thr_code"] == ""
    assert ss["note"].startswith("partial trip reads, trip_s2 empty")
    assert ff["status"] == "in_range" and ff["tail_code"] != "" and ff["thr_code"] == ""
    assert ff["note"] == "no trip reads, no threshold code"
    refused = [line for line in err.splitlines() if "refused" in line]
    assert len(refused) == 1 and "partial.csv, line 4: die ss_2 refused: partial trip reads" in refused[0]


def test_trips_read_at_another_bias_code_are_refused(capsys, cases):
    given = file_rows("other_bias.csv")[1]
    chosen = file_rows("dies.csv")[1]
    assert (given["trip_tail"], given["trip_s2"]) != (chosen["trip_tail"], chosen["trip_s2"])
    code, out, err = threshold_run(capsys, cases, THRESHOLD / "other_bias.csv", "--threshold", "10", "--csv")
    assert code == 3
    tt, ss, ff = csv_rows(out)
    assert ss["status"] == "reject" and ss["tail_code"] == "" and ss["thr_code"] == ""
    read_at, chosen_at = f"{given['trip_tail']},{given['trip_s2']}", f"{chosen['trip_tail']},{chosen['trip_s2']}"
    assert f"trips read at bias code {read_at}" in ss["note"]
    assert f"the bias code chosen is {chosen_at}" in ss["note"]
    assert "die ss_2 refused" in err and read_at in err and chosen_at in err
    assert tt["thr_code"] != "" and ff["thr_code"] != ""  # the others assigned


@pytest.mark.parametrize("name, die, words", [
    ("nan.csv", 0, "column vtrip_63: 'nan' is not finite"),
    ("millivolts.csv", 2, "column vtrip_0: -11.804 V outside -0.1..0.1 V (millivolts given as volts?)"),
    ("swapped.csv", 0, "is not above V_T(0)"),
    ("span_short.csv", 1, "beyond a factor 2 of the nominal 47.25 mV"),
    ("bias_not_a_code.csv", 0, "column trip_tail: '4.5' is not a bias code 0..7"),
])
def test_garbled_trip_reads_reject_that_die(capsys, cases, name, die, words):
    code, out, err = threshold_run(capsys, cases, THRESHOLD / name, "--threshold", "10", "--csv")
    assert code == 3
    table = csv_rows(out)
    assert len(table) == 3
    for i, row in enumerate(table):
        if i == die:
            assert row["status"] == "reject" and row["thr_code"] == "" and row["tail_code"] == ""
            assert words in row["note"]
            assert f"die {row['die']} refused" in err and words in err and name in err
        else:
            assert row["status"] == "in_range" and row["thr_code"] != ""


@pytest.mark.parametrize("name, words", [
    ("vthr_column.csv", ["line 2", "column 7", "unexpected column 'vthr'"]),
    ("duplicated_trip_column.csv", ["line 2", "column 10", "duplicated column 'vtrip_0'"]),
])
def test_garbled_trip_columns_fail_the_file(capsys, cases, name, words):
    for extra in ([], ["--threshold", "10"]):
        code, out, err = threshold_run(capsys, cases, THRESHOLD / name, *extra)
        assert code == 1 and out == ""
        assert name in err and len(err.strip().splitlines()) == 1
        for word in words:
            assert word in err


def test_reordered_columns(capsys, cases):
    reference = threshold_run(capsys, cases, THRESHOLD / "dies.csv", "--threshold", "10", "--csv")
    assert threshold_run(capsys, cases, THRESHOLD / "reordered.csv", "--threshold", "10", "--csv") == reference


def test_a_rejected_die_gets_no_threshold_code(capsys, cases, tmp_path):
    table = tmp_path / "rejected.csv"
    bad = (cases / "bad_last.csv").read_text().splitlines()
    table.write_text("\n".join([bad[1] + ",trip_tail,trip_s2,vtrip_0,vtrip_63"]
                               + [line + ",,,," for line in bad[2:]]) + "\n")
    code, out, err = threshold_run(capsys, cases, table, "--threshold", "10", "--csv")
    assert code == 3
    result = csv_rows(out)
    assert [row["status"] for row in result] == ["in_range", "in_range", "reject"]
    assert result[2]["thr_code"] == "" and result[2]["thr_mv"] == "" and "refused" not in err


@pytest.mark.parametrize("target", ["-0.5", "30.5", "1e3", "ten", "nan", "inf", "10mV", ""])
def test_bad_threshold_target_is_a_usage_error(capsys, cases, target):
    code, out, err = threshold_run(capsys, cases, THRESHOLD / "dies.csv", "--threshold", target)
    assert code == 2
    assert out == ""
    assert len(err.strip().splitlines()) == 1 and "--threshold" in err and "threshold target" in err


@pytest.mark.parametrize("name", ["threshold_garbled.json", "threshold_spread_garbled.json", "threshold_old.json",
                                  "no_such.json"])
def test_bad_shape_files_fail_only_with_a_target(capsys, cases, name):
    argv = ["--signatures", str(THRESHOLD / "dies.csv"), "--coefficients", str(cases / "coefficients.json"),
            "--threshold-coefficients", str(THRESHOLD / name)]
    code, out, err = run(capsys, *argv, "--threshold", "10")
    assert code == 1 and out == ""
    assert name in err and len(err.strip().splitlines()) == 1
    code, out, err = run(capsys, *argv)
    assert code == 0, err


def test_without_a_target_the_printout_is_unchanged(capsys, cases):
    reference = run(capsys, "--signatures", str(cases / "good.csv"), "--coefficients",
                    str(cases / "coefficients.json"), "--csv")
    for name in ("dies.csv", "reordered.csv", "nan.csv", "partial.csv"):  # trip cells are not read
        same = run(capsys, "--signatures", str(THRESHOLD / name), "--coefficients",
                   str(cases / "coefficients.json"), "--csv")
        assert same == reference, name
    assert reference[1].splitlines()[0] == ",".join(select.COLUMNS)


def test_read_dies():
    names, values, trips = select.read_dies(THRESHOLD / "partial.csv")
    assert names == ["tt_1", "ss_2", "ff_3"] and values.shape == (3, 4)
    assert select.trip_reads(trips[0])[0] == (4, 1)
    assert select.trip_reads(trips[0])[1:] == pytest.approx((-6.1666, 44.0182))
    assert select.trip_reads(trips[2]) is None
    with pytest.raises(InputError, match="trip_s2 empty"):
        select.trip_reads(trips[1])
    assert trips[1]["where"].endswith("partial.csv, line 4")
    names, values, trips = select.read_dies(THRESHOLD / "no_trip_columns.csv")
    assert all(select.trip_reads(cells) is None for cells in trips)


def test_demo_table_unchanged():
    result = subprocess.run([sys.executable, "-m", "lonknob.select", "--signatures",
                             str(ROOT / "tests" / "cases" / "demo" / "dies.csv")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "rule: margin" and lines[1].split() == list(select.COLUMNS)
    assert [line.split()[0] for line in lines[2:]] == ["tt", "ss", "ff", "sf", "fs"]


def test_module_threshold_exit_codes(cases):
    def module(table, *argv):
        return subprocess.run([sys.executable, "-m", "lonknob.select", "--signatures", str(THRESHOLD / table),
                               "--coefficients", str(cases / "coefficients.json"), *argv],
                              cwd=ROOT, capture_output=True, text=True)
    usage = module("dies.csv", "--threshold", "31")
    assert usage.returncode == 2 and usage.stdout == ""
    missing = module("dies.csv", "--threshold", "10", "--threshold-coefficients", str(THRESHOLD / "no_such.json"))
    assert missing.returncode == 1 and missing.stdout == ""
    good = module("dies.csv", "--threshold", "10", "--threshold-coefficients", str(THRESHOLD / "threshold.json"))
    assert good.returncode == 0 and "thr_code" in good.stdout
    refused = module("other_bias.csv", "--threshold", "10", "--threshold-coefficients",
                     str(THRESHOLD / "threshold.json"))
    assert refused.returncode == 3 and "tt_1" in refused.stdout and "refused" in refused.stderr
    default = module("dies.csv", "--threshold", "10")  # the committed lonknob/threshold.json
    assert default.returncode == 0, default.stderr


def test_help_names_the_trip_columns():
    result = subprocess.run([sys.executable, "-m", "lonknob.select", "--help"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0
    for word in ("trip_tail", "trip_s2", "vtrip_0", "vtrip_63", "threshold shape"):
        assert word in result.stdout
