import copy

import numpy as np
import pytest

from conftest import sample_list
from lonknob import coefficients as coefficient_file, heldout, report, samples
from lonknob.codes import DELAY_FIGURES


def test_code_spread_known_answer():
    assert report.code_spread([29, 30, 29, None, 5]) == "t1 s1: 1, t7 s1: 2, t7 s2: 1, rejected: 1"
    assert report.code_spread([]) == ""


def die(worst, idd, corner="tt", seed=1, seconds=50.0):
    """A sample whose four delays are all worst (32,) and whose current is idd (32,)."""
    figures = {f: np.array(worst, dtype=float) for f in DELAY_FIGURES}
    figures["idd"] = np.array(idd, dtype=float)
    return samples.Sample(f"{corner} seed {seed}", corner, seed, np.zeros(4), figures, seconds)


def test_simulated_choice_known_answer(case_coefficients):
    worst, idd = np.full(32, 30.0), np.full(32, 20.0)
    worst[[3, 9, 20]] = [24.0, 15.0, 10.0]
    idd[[3, 9, 20]] = [14.0, 27.0, 48.0]
    assert heldout.simulated_choice(die(worst, idd), case_coefficients) == 9  # largest smaller margin
    assert heldout.simulated_choice(die(worst, idd), case_coefficients, "least_current") == 3
    worst[9] = np.nan  # an unresolved delay is never chosen
    assert heldout.simulated_choice(die(worst, idd), case_coefficients) == 20


@pytest.mark.parametrize("slow", DELAY_FIGURES)
def test_simulated_choice_takes_the_worst_figure(case_coefficients, slow):
    sample = die(np.full(32, 30.0), np.full(32, 20.0))
    sample.figures = {f: v.copy() for f, v in sample.figures.items()}
    for figure in DELAY_FIGURES:
        sample.figures[figure][[4, 8]] = 10.0
    sample.figures[slow][4] = 26.0  # code 4 misses on one figure only
    assert heldout.simulated_choice(sample, case_coefficients) == 8


def matching(case_coefficients, corner, seed, seconds):
    """A die whose simulated figures are the prediction from its signatures, so both searches agree."""
    a = np.array(case_coefficients["ranges"]["corner_means"][corner])
    predicted = coefficient_file.predict(case_coefficients, a)
    figures = {f: predicted[f][0].copy() for f in predicted}
    return samples.Sample(f"{corner} seed {seed}", corner, seed, a, figures, seconds)


def chosen_rows(text):
    part = text.split("## Chosen codes, time and count per corner")[1].split("##")[0]
    return {line.split(" | ")[0].strip("| "): [c.strip(" |") for c in line.split(" | ")[1:]]
            for line in part.splitlines() if line.startswith("| ") and not line.startswith("| corner")}


def test_chosen_codes_same_share_and_time_known_answer(sweep, trained, case_coefficients):
    coefficients = copy.deepcopy(trained[0])
    training = [s for s in sample_list(sweep) if s.seed >= 11 or (s.corner in ("sf", "fs"))]
    nominal = [s for s in sample_list(sweep) if s.seed == 0 and s.corner in ("ss", "tt", "ff")]
    heldout_set = [matching(coefficients, corner, seed, 10.0 * seed)
                   for corner in ("ss", "tt", "ff") for seed in (1, 2)]
    code = heldout.outcome(heldout_set[0], coefficients)["code"]
    moved = heldout_set[1]  # its simulated figures now favour another code
    other = (code + 1) % 32
    for figure in DELAY_FIGURES:
        moved.figures[figure][:] = 40.0
        moved.figures[figure][other] = 12.0
    text = report.render({"linear": coefficients, "quadratic": coefficients}, "quadratic", training,
                         heldout_set, nominal, "schematic", 0.02)
    rows = chosen_rows(text)
    assert rows["ss"][1] == "1/2" and rows["tt"][1] == "2/2" and rows["ff"][1] == "2/2"
    assert rows["ss"][0] == report.code_spread([code, heldout.outcome(moved, coefficients)["code"]])
    assert sum(int(cell.split(": ")[1]) for cell in rows["tt"][0].split(", ")) == 2
    times = [s.seconds for s in training + heldout_set + nominal if s.corner == "tt"]
    assert rows["tt"][2:4] == [f"{np.mean(times):.1f}", f"{max(times):.1f}"]
    assert rows["sf"][:2] == ["no held-out dies", "-"]


def test_count_per_corner_known_answer_and_uncounted_records_said(sweep, trained):
    coefficients = copy.deepcopy(trained[0])
    training = [s for s in sample_list(sweep) if s.seed >= 11 or (s.corner in ("sf", "fs"))]
    nominal = [s for s in sample_list(sweep) if s.seed == 0 and s.corner in ("ss", "tt", "ff")]
    heldout_set = [matching(coefficients, corner, seed, 10.0) for corner in ("ss", "tt", "ff") for seed in (1, 2)]
    for figure in DELAY_FIGURES:
        heldout_set[0].figures[figure] = heldout_set[0].figures[figure] * 1.01
    records = training + heldout_set + nominal
    for number, s in enumerate(records):
        s.newton_iterations, s.op_points = 1000 + number, 70 + number % 3
    text = report.render({"linear": coefficients, "quadratic": coefficients}, "quadratic", training,
                         heldout_set, nominal, "schematic", 0.02)
    tt = [s for s in records if s.corner == "tt"]
    iterations = [s.newton_iterations for s in tt]
    assert chosen_rows(text)["tt"][4:] == [f"{np.mean(iterations):,.0f}", f"{max(iterations):,}",
                                           f"{np.mean([s.op_points for s in tt]):.1f}"]
    most = max(records, key=lambda s: s.newton_iterations)
    assert f"largest {most.newton_iterations:,} ({most.corner} seed {most.seed})" in text
    training[0].newton_iterations = None
    text = report.render({"linear": coefficients, "quadratic": coefficients}, "quadratic", training,
                         heldout_set, nominal, "schematic", 0.02)
    corner = training[0].corner
    total = sum(s.corner == corner for s in records)
    assert chosen_rows(text)[corner][4] == f"not counted on 1 of {total}"


def outcome_rows(text):
    part = text.split("## Trim outcome on held-out samples")[1].split("##")[0]
    return {line.split(" | ")[0].strip("| "): [c.strip(" |") for c in line.split(" | ")[1:]]
            for line in part.splitlines() if line.startswith("| ") and not line.startswith("| corner")}


def test_trim_outcome_per_rule_known_answer(sweep, trained):
    coefficients = copy.deepcopy(trained[0])
    training = [s for s in sample_list(sweep) if s.seed >= 11 or (s.corner in ("sf", "fs"))]
    nominal = [s for s in sample_list(sweep) if s.seed == 0 and s.corner in ("ss", "tt", "ff")]
    heldout_set = [matching(coefficients, corner, seed, 10.0) for corner in ("ss", "tt", "ff") for seed in (1, 2)]
    fixed = 0  # a code that no rule picks here
    coefficients["fixed_code"].update(code=fixed, tail_code=0, s2_code=0)
    for sample in heldout_set:
        codes = {rule: r["code"] for rule, r in heldout.by_rule(sample, coefficients).items()}
        assert len({*codes.values(), fixed}) == 4, sample.name
        sample.figures["idd"][:] = 25.0
        sample.figures["idd"][fixed] = 20.0
        for rule, current in (("margin", 30.0), ("least_current", 16.0), ("median", 24.0)):
            sample.figures["idd"][codes[rule]] = current
        for figure in DELAY_FIGURES:
            sample.figures[figure][:] = 10.0
    missed = heldout_set[3]  # tt seed 2: least current's code too slow
    missed.figures["fall_hot"][heldout.by_rule(missed, coefficients)["least_current"]["code"]] = 26.0
    text = report.render({"linear": coefficients, "quadratic": coefficients}, "quadratic", training,
                         heldout_set, nominal, "schematic", 0.02)
    rows = outcome_rows(text)
    assert rows["ss"][:6] == ["2/2", "1.500", "2/2", "0.800", "2/2", "1.200"]
    assert rows["tt"][:6] == ["2/2", "1.500", "1/2", "0.800", "2/2", "1.200"]
    assert rows["all"][:6] == ["6/6", "1.500", "5/6", "0.800", "6/6", "1.200"]
    assert "missed limit, least current rule: tt seed 2 at tail_code" in text
    assert "delay 26.00 ns > 25 ns" in text


def test_trim_outcome_without_guard_band_says_not_scored(sweep, trained):
    coefficients = copy.deepcopy(trained[0])
    del coefficients["guard_band"]
    training = [s for s in sample_list(sweep) if s.seed >= 11 or (s.corner in ("sf", "fs"))]
    nominal = [s for s in sample_list(sweep) if s.seed == 0 and s.corner in ("ss", "tt", "ff")]
    heldout_set = [s for s in sample_list(sweep) if s.corner in ("ss", "tt", "ff") and s.seed in (1, 2)]
    text = report.render({"linear": coefficients, "quadratic": coefficients}, "quadratic", training,
                         heldout_set, nominal, "schematic", 0.02)
    rows = outcome_rows(text)
    assert rows["all"][2:4] == ["not scored", "not scored"]
    assert rows["all"][4].endswith("/6") and rows["all"][0].endswith("/6")
    assert "not scored, least current rule: ss seed 1" in text and "guard_band" in text
