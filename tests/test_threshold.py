import json
import math
import shutil
import sys

import numpy as np
import pytest

from conftest import ROOT
from lonknob import InputError, threshold, threshold_train

CASES = ROOT / "tests" / "cases" / "threshold"
sys.path.insert(0, str(CASES))

import threshold_synthetic  # noqa: E402


def records(raw):
    return [threshold_train.from_dict(r, r["die"]) for r in raw]


def nominal_coefficients(gain=1.0, below=1.0):
    """V_n = gain x V_nom(n) (x below under the reset code) for any reads."""
    return {"reads": list(threshold.READS), "knobs": threshold.KNOBS, "reset_code": 4, "step_mv": 1.25,
            "codes": 32, "standardisation": {"mean": [0.0] * 5, "std": [1.0] * 5},
            "b0": math.log(gain), "ba": [0.0] * 5, "bk": [1.0, math.log(below)], "vthr_span": [0.003, 0.007]}


READS = [1.52, 1.82, 0.80, 0.80, 0.005]


@pytest.fixture(scope="module")
def linear_fit():
    return threshold_train.fit_step(records(threshold_synthetic.training("linear")))


# MODEL

def test_knob_vector_and_nominal_steps():
    assert threshold.nominal_mv()[[0, 4, 5, 31]].tolist() == [-5.0, 0.0, 1.25, 33.75]
    knobs = threshold.knob_matrix()
    assert knobs.shape == (32, 2)
    assert knobs[0] == pytest.approx([math.log(5.0), 1.0])
    assert knobs[3] == pytest.approx([math.log(1.25), 1.0])
    assert knobs[5] == pytest.approx([math.log(1.25), 0.0])
    assert knobs[31] == pytest.approx([math.log(33.75), 0.0])


def test_prediction_signs_and_sizes():
    step = threshold.predict_step(nominal_coefficients(gain=2.0, below=0.5), READS)[0]
    assert step[4] == 0.0
    assert step[5] == pytest.approx(2.5)
    assert step[31] == pytest.approx(67.5)
    assert step[3] == pytest.approx(-1.25)  # 2 x 0.5 x -1.25
    assert step[0] == pytest.approx(-5.0)
    assert np.all(np.diff(step) > 0)


def test_fit_recovers_the_model_form_exactly():
    fitted = threshold_train.fit_step(records(threshold_synthetic.training("log")), penalties=(0.0,))
    std = fitted["standardisation"]["std"][4]
    mean = fitted["standardisation"]["mean"][4]
    assert fitted["bk"] == pytest.approx([1.0, math.log(threshold_synthetic.BELOW)], abs=2e-4)
    assert fitted["ba"][4] == pytest.approx(threshold_synthetic.GAIN_PER_MV * std / 1e-3, rel=2e-3)
    assert fitted["ba"][:4] == pytest.approx([0.0] * 4, abs=5e-4)
    assert fitted["b0"] == pytest.approx(threshold_synthetic.GAIN_PER_MV * (mean - 5e-3) / 1e-3, abs=2e-4)
    assert fitted["points"] == 100 * 31
    assert fitted["trained_on"] == {"dies": 100, "corners": {"tt": 60, "ss": 20, "ff": 20},
                                    "res": {"typ": 20, "bcs": 40, "wcs": 40}}


def test_fit_recovers_a_linear_gain_law_within_one_percent(linear_fit):
    assert linear_fit["penalty"] in threshold_train.fit.PENALTIES
    for raw in threshold_synthetic.heldout("linear"):
        record = threshold_train.from_dict(raw, raw["die"])
        predicted = threshold.predict_step(linear_fit, record.reads)[0]
        measured = record.step_mv
        others = np.arange(32) != 4
        assert np.all(np.abs(predicted[others] / measured[others] - 1.0) < 0.01), record.die
        assert predicted[4] == 0.0


def test_fit_follows_the_resistor_corner_through_vthr(linear_fit):
    low, high = (threshold_synthetic.record("tt", res, 1) for res in ("bcs", "wcs"))
    predicted = [threshold.predict_step(linear_fit, r["signatures"])[0][31] for r in (low, high)]
    measured = [r["trip_mv"][31] - r["trip_mv"][4] for r in (low, high)]
    assert predicted[1] / predicted[0] == pytest.approx(measured[1] / measured[0], rel=0.01)
    assert predicted[1] / predicted[0] > 1.2  # the same MOS die, a step 1.28 times larger


def test_unresolved_points_are_left_out():
    raw = threshold_synthetic.training("log")
    raw[0]["trip_mv"][20] = None
    raw[7]["trip_mv"][0] = None
    fitted = threshold_train.fit_step(records(raw), penalties=(0.0,))
    assert fitted["points"] == 100 * 31 - 2
    assert fitted["bk"][0] == pytest.approx(1.0, abs=2e-4)


def test_too_few_dies_fail():
    with pytest.raises(ValueError, match="fewer than 5 folds"):
        threshold_train.fit_step(records(threshold_synthetic.training(seeds=range(11, 12))[:4]))


# CHOICE OF CODE

@pytest.mark.parametrize("values, expected", [
    ({9: 9.8, 10: 10.5}, 9),  # 0.2 and 0.5 from 10
    ({9: 9.5, 10: 10.2}, 10),
])
def test_nearest_code_both_orders(values, expected):
    thresholds = np.arange(32) * 100.0
    for n, value in values.items():
        thresholds[n] = value
    assert threshold.nearest(thresholds, 10.0) == expected


@pytest.mark.parametrize("low, high", [(9, 10), (10, 9)])
def test_tie_goes_to_the_lower_code(low, high):
    thresholds = np.arange(32) * 100.0
    thresholds[low], thresholds[high] = 9.5, 10.5
    assert threshold.nearest(thresholds, 10.0) == 9


def test_target_zero_trims_either_offset():
    coefficients = nominal_coefficients()
    assert threshold.choose_threshold(coefficients, READS, 2.6e-3, 0.0) == (2, pytest.approx(0.1))
    assert threshold.choose_threshold(coefficients, READS, -2.6e-3, 0.0) == (6, pytest.approx(-0.1))
    assert threshold.choose_threshold(coefficients, READS, 0.0, 0.0) == (4, 0.0)


def test_target_with_offset_and_gain():
    coefficients = nominal_coefficients(gain=2.0)
    n, predicted = threshold.choose_threshold(coefficients, READS, 1.0e-3, 10.0)
    assert (n, predicted) == (8, pytest.approx(11.0))  # 1 + 2 x 5; code 7 gives 8.5
    n, predicted = threshold.choose_threshold(coefficients, READS, -1.0e-3, 10.0)
    assert (n, predicted) == (8, pytest.approx(9.0))  # code 9 gives 11.5
    n, _ = threshold.choose_threshold(nominal_coefficients(), READS, 1.0e-3, 10.0)
    assert n == 11  # 9.75 against 11.0


def test_reads_by_name():
    by_name = dict(zip(threshold.READS, READS))
    assert (threshold.choose_threshold(nominal_coefficients(), by_name, 0.0, 20.0)
            == threshold.choose_threshold(nominal_coefficients(), READS, 0.0, 20.0))
    del by_name["vthr"]
    with pytest.raises(ValueError, match="vthr"):
        threshold.choose_threshold(nominal_coefficients(), by_name, 0.0, 20.0)


@pytest.mark.parametrize("value", [-0.01, 30.01, 100, "abc", "", None, math.nan, math.inf, "10 mV"])
def test_target_out_of_range_or_not_a_number(value):
    with pytest.raises(ValueError, match="threshold target"):
        threshold.target(value)
    with pytest.raises(ValueError, match="threshold target"):
        threshold.choose_threshold(nominal_coefficients(), READS, 0.0, value)


@pytest.mark.parametrize("value", [0, 0.0, "30", 12.5])
def test_target_ends_accepted(value):
    assert threshold.target(value) == float(value)


@pytest.mark.parametrize("reads, vtrip_0", [(READS[:4], 0.0), (READS + [0.1], 0.0),
                                            (READS[:4] + [math.nan], 0.0), (READS, math.nan)])
def test_bad_reads_fail(reads, vtrip_0):
    with pytest.raises(ValueError):
        threshold.choose_threshold(nominal_coefficients(), reads, vtrip_0, 10.0)


def test_notes_at_the_ends_of_the_range():
    coefficients = nominal_coefficients()
    n, predicted = threshold.choose_threshold(coefficients, READS, 8e-3, 0.0)
    assert (n, predicted) == (0, pytest.approx(3.0))
    assert "beyond the trim's reach" in threshold.notes(coefficients, READS, n, predicted, 0.0)[0]
    n, predicted = threshold.choose_threshold(coefficients, READS, -5e-3, 30.0)
    assert (n, predicted) == (31, pytest.approx(28.75))
    assert "beyond the trim's reach" in threshold.notes(coefficients, READS, n, predicted, 30.0)[0]
    n, predicted = threshold.choose_threshold(coefficients, READS, 0.0, 30.0)
    assert threshold.notes(coefficients, READS, n, predicted, 30.0) == []
    outside = READS[:4] + [0.008]
    assert "outside the training span" in threshold.notes(coefficients, outside, n, predicted, 30.0)[0]


# COEFFICIENTS FILE

def test_case_coefficients_load():
    data = threshold.load(CASES / "threshold.json")
    assert "generated by tests/cases/threshold/make_cases.py" in data["generated_by"]


@pytest.mark.parametrize("name, words", [("threshold_garbled.json", "not JSON"),
                                         ("threshold_wrong_knobs.json", "knobs"),
                                         ("no_such.json", "no such threshold coefficients file")])
def test_bad_coefficients_fail(name, words):
    with pytest.raises(InputError, match=words) as error:
        threshold.load(CASES / name)
    assert name in str(error.value)


@pytest.mark.parametrize("key, value", [("b0", "1"), ("ba", [0.0] * 4), ("bk", [1.0, None]),
                                        ("reset_code", 5), ("step_mv", 2.5), ("vthr_span", [0.007, 0.003])])
def test_garbled_coefficient_fields_fail(key, value):
    data = dict(nominal_coefficients(), **{key: value})
    with pytest.raises(InputError, match=key):
        threshold.check(data)


# RECORDS

@pytest.mark.parametrize("name, words", [
    ("missing_vtrip_0", "missing field 'vtrip_0'"),
    ("missing_vthr", "signatures must hold exactly"),
    ("unexpected_field", "unexpected field 'vtrip_300'"),
    ("unknown_res", "res 'rppd'"),
    ("unknown_corner", "corner 'nokit_tt'"),
    ("trip_short", "not a list of 32"),
    ("trip_string", "trip_mv[7]"),
    ("reset_null", "trip_mv[4]"),
    ("wrong_sign", "trip_mv[5] - trip_mv[4]"),
    ("trip_in_volts", "volts given as millivolts"),
    ("vthr_millivolts", "signatures.vthr"),
    ("vtrip_0_string", "vtrip_0 = '0.0021'"),
    ("vtrip_0_bool", "vtrip_0 = True"),
    ("empty_die", "die ' '"),
    ("not_json", "not JSON"),
])
def test_garbled_records_fail(name, words):
    path = CASES / "garbled" / f"{name}.json"
    with pytest.raises(InputError) as error:
        threshold_train.load(path)
    message = str(error.value)
    assert str(path) in message and words in message and "\n" not in message


def test_good_case_record():
    record = threshold_train.load(CASES / "good_record.json")
    assert record.reads.shape == (5,)
    assert record.step_mv[4] == 0.0 and record.step_mv[5] > 1.0 and record.step_mv[3] < -1.0
    assert record.vtrip_0 * 1e3 == pytest.approx(record.trip_mv[4], abs=1e-3)


def test_a_negative_offset_is_a_good_record():
    raw = threshold_synthetic.record("tt", "typ", 1, offset_mv=-3.0)
    assert threshold_train.from_dict(raw).vtrip_0 == pytest.approx(-3e-3)


# COMMAND LINE

def write_records(folder, raw):
    folder.mkdir(parents=True)
    for record in raw:
        (folder / f"{record['die']}.json").write_text(json.dumps(record))
    return folder


@pytest.fixture(scope="module")
def record_folders(tmp_path_factory):
    root = tmp_path_factory.mktemp("threshold")
    return (write_records(root / "train_tt", [r for r in threshold_synthetic.training() if r["corner"] == "tt"]),
            write_records(root / "train_line", [r for r in threshold_synthetic.training() if r["corner"] != "tt"]),
            write_records(root / "heldout", threshold_synthetic.heldout()))


def train(tmp_path, *folders, heldout=None):
    out, report = tmp_path / "threshold.json", tmp_path / "threshold-train.md"
    argv = [str(folder) for folder in folders] + ["--out", str(out), "--report", str(report)]
    code = threshold_train.main(argv + (["--heldout", str(heldout)] if heldout else []))
    return code, out, report


def test_training_writes_coefficients_and_report(tmp_path, record_folders, capsys):
    code, out, report = train(tmp_path, *record_folders[:2], heldout=record_folders[2])
    assert code == 0, capsys.readouterr().err
    data = threshold.load(out)
    assert "python -m lonknob.threshold_train" in data["generated_by"]
    assert data["trained_on"]["dies"] == 100
    text = report.read_text()
    assert "Generated by `python -m lonknob.threshold_train`" in text
    assert "| tt | 20 | 20 | 20 | 60 |" in text and "| ss | 0 | 0 | 20 | 20 |" in text
    assert "| all | 40 | 20 | 40 | 100 |" in text
    assert f"{data['penalty']:g}" in text
    assert "| tt_wcs_seed_2 | tt | wcs |" in text
    rms = float(text.split("RMS over every held-out point")[1].split(":")[1].split("mV")[0])
    assert 0.0 < rms < 0.2
    assert "| 0 |" in text and "| 30 |" in text


def test_held_out_error_is_measured_against_the_records(tmp_path, record_folders):
    coefficients = threshold.load(CASES / "threshold.json")
    record = threshold_train.load(CASES / "good_record.json")
    shifted = threshold_train.Record(**{**record.__dict__, "trip_mv": record.trip_mv + np.where(
        np.arange(32) == 20, 0.5, 0.0)})
    before, after = (threshold_train.step_errors(coefficients, r) for r in (record, shifted))
    assert after[20] - before[20] == pytest.approx(-0.5)
    assert np.isnan(before[4]) and np.allclose(np.delete(after - before, [4, 20]), 0.0)


def test_threshold_error_at_the_chosen_and_the_nominal_code():
    coefficients = nominal_coefficients()
    raw = threshold_synthetic.record("tt", "typ", 0, offset_mv=2.6)
    record = threshold_train.from_dict(raw)
    trimmed, nominal = threshold_train.threshold_error(coefficients, record, 10.0)
    assert trimmed == pytest.approx(0.1, abs=1e-3)  # code 10: 2.6 + 7.5; code 9 gives 8.85
    assert nominal == pytest.approx(2.6, abs=1e-3)  # code 12: 2.6 + 10
    assert threshold_train.nominal_code(30.0) == 28 and threshold_train.nominal_code(0.0) == 4


def test_report_without_held_out_records(tmp_path, record_folders):
    code, out, report = train(tmp_path, *record_folders[:2])
    assert code == 0
    assert "No held-out records were given" in report.read_text()


@pytest.mark.parametrize("garbled", ["wrong_sign", "missing_vtrip_0", "not_json"])
def test_a_garbled_record_writes_nothing(tmp_path, record_folders, capsys, garbled):
    folder = tmp_path / "mixed"
    shutil.copytree(record_folders[0], folder)
    shutil.copy(CASES / "garbled" / f"{garbled}.json", folder)
    code, out, report = train(tmp_path, folder, record_folders[1])
    err = capsys.readouterr().err
    assert code == 1
    assert f"{garbled}.json" in err and len(err.strip().splitlines()) == 1
    assert not out.exists() and not report.exists()


def test_a_garbled_held_out_record_writes_nothing(tmp_path, record_folders, capsys):
    folder = tmp_path / "heldout"
    shutil.copytree(record_folders[2], folder)
    shutil.copy(CASES / "garbled" / "reset_null.json", folder)
    code, out, report = train(tmp_path, *record_folders[:2], heldout=folder)
    assert code == 1 and "reset_null.json" in capsys.readouterr().err
    assert not out.exists() and not report.exists()


def test_a_die_given_twice_fails(tmp_path, record_folders, capsys):
    code, out, report = train(tmp_path, record_folders[0], record_folders[0])
    err = capsys.readouterr().err
    assert code == 1 and "already given by" in err and "tt_" in err
    assert not out.exists()


@pytest.mark.parametrize("make", ["empty", "missing"])
def test_an_empty_or_missing_folder_fails(tmp_path, record_folders, capsys, make):
    folder = tmp_path / "records"
    if make == "empty":
        folder.mkdir()
    code, out, report = train(tmp_path, record_folders[0], folder)
    err = capsys.readouterr().err
    assert code == 1 and str(folder) in err
    assert not out.exists()


def test_too_few_dies_write_nothing(tmp_path, capsys):
    folder = write_records(tmp_path / "few", threshold_synthetic.training(seeds=range(11, 12))[:4])
    code, out, report = train(tmp_path, folder)
    assert code == 1 and "fewer than 5" in capsys.readouterr().err
    assert not out.exists() and not report.exists()
