import copy
import json
import math
import sys

import numpy as np
import pytest

from conftest import ROOT
from lonknob import InputError, threshold, threshold_train

CASES = ROOT / "tests" / "cases" / "threshold"
sys.path.insert(0, str(CASES))

import threshold_synthetic  # noqa: E402

LINEAR = threshold.nominal_shape()


def bowed(bow):
    return threshold_synthetic.true_shape(np.arange(64), bow)


# CONSTANTS AND NOMINAL CODE

def test_contract_constants():
    assert (threshold.CODES, threshold.RESET_CODE, threshold.TOP_CODE, threshold.STEP_MV) == (64, 10, 63, 0.75)
    assert (threshold.TARGET_MIN_MV, threshold.TARGET_MAX_MV) == (0, 30)
    assert threshold.RECORD_CODES == (0, 2, 5, 8, 9, 10, 11, 12, 16, 24, 32, 40, 48, 56, 62, 63)
    assert threshold.RECORD_CODES == threshold_synthetic.RECORD_CODES
    assert threshold.nominal_mv()[[0, 10, 11, 63]].tolist() == [-7.5, 0.0, 0.75, 39.75]


@pytest.mark.parametrize("target, n", [(0, 10), (10, 23), (20, 37), (30, 50), (0.374, 10), (0.375, 11),
                                       (-0.375, 10), (-100, 0), (100, 63)])
def test_nominal_code(target, n):
    assert threshold.nominal_code(target) == n


def test_nominal_code_of_nan_fails():
    with pytest.raises(InputError, match="not a finite number"):
        threshold.nominal_code(math.nan)


# PREDICTION AND CHOICE

def test_known_answers_with_the_linear_shape():
    assert threshold.choose_threshold({"shape": LINEAR.tolist()}, -7.5, 39.75, 0) == (10, pytest.approx(0.0, abs=1e-12))
    assert threshold.choose_threshold(LINEAR, -7.5, 39.75, 30) == (50, pytest.approx(30.0))
    assert threshold.predict_mv(LINEAR, -7.5, 39.75, [0, 10, 63]).tolist() == pytest.approx([-7.5, 0.0, 39.75])
    assert threshold.predict_mv(LINEAR, -7.5, 39.75, 50) == pytest.approx(30.0)


@pytest.mark.parametrize("vt0, vt63", [(39.75, -7.5), (10.0, 10.0)])
def test_swapped_or_equal_reads_fail(vt0, vt63):
    with pytest.raises(InputError, match="not above"):
        threshold.choose_threshold(LINEAR, vt0, vt63, 10)


@pytest.mark.parametrize("vt0, vt63", [(math.nan, 39.75), (-7.5, math.inf), (None, 39.75), ("-7.5 mV", 39.75)])
def test_non_finite_reads_fail(vt0, vt63):
    with pytest.raises(InputError, match="trip read"):
        threshold.choose_threshold(LINEAR, vt0, vt63, 10)


@pytest.mark.parametrize("target", [-0.5, 30.5, math.nan, math.inf, "ten", None])
def test_target_out_of_range_fails(target):
    with pytest.raises(InputError, match="threshold target"):
        threshold.choose_threshold(LINEAR, -7.5, 39.75, target)


@pytest.mark.parametrize("offset, n, predicted", [(1.0, 9, 0.25), (-1.0, 11, -0.25)])
def test_target_zero_trims_either_offset(offset, n, predicted):
    assert threshold.choose_threshold(LINEAR, -7.5 + offset, 39.75 + offset, 0) == (n, pytest.approx(predicted))


def test_a_doubled_span_halves_the_code_step():
    # step 1.5 mV: 30 mV at code 10 + 20; with the nominal span it would be code 50
    assert threshold.choose_threshold(LINEAR, -15.0, 79.5, 30) == (30, pytest.approx(30.0))
    assert threshold.choose_threshold(LINEAR, -3.75, 19.875, 10)[0] == 10 + round(10 / 0.375)


def test_the_shape_is_used_between_the_reads():
    shape = bowed(0.03)
    assert threshold.predict_mv(shape, 0.0, 63.0, 32) == pytest.approx(32 + 63 * 0.03 * math.sin(math.pi * 32 / 63))
    # linear: code 50 gives 30 mV; bowed, 30 mV falls at a lower code, since g lies above n / 63
    n, predicted = threshold.choose_threshold(shape, -7.5, 39.75, 30)
    expected = -7.5 + 47.25 * shape
    assert n == int(np.argmin(np.abs(expected - 30))) and n < 50
    assert predicted == pytest.approx(expected[n])


def test_tie_goes_to_the_lower_code():
    # 0.375 mV lies halfway between code 10 (0 mV) and code 11 (0.75 mV)
    assert threshold.choose_threshold(LINEAR, -7.5, 39.75, 0.375)[0] == 10


@pytest.mark.parametrize("values, expected", [({9: 9.8, 10: 10.5}, 9), ({9: 9.5, 10: 10.2}, 10)])
def test_nearest_code_both_orders(values, expected):
    thresholds = np.arange(64) * 100.0
    for n, value in values.items():
        thresholds[n] = value
    assert threshold.nearest(thresholds, 10.0) == expected


@pytest.mark.parametrize("low, high", [(9, 10), (10, 9)])
def test_nearest_tie_in_both_orders(low, high):
    thresholds = np.arange(64) * 100.0
    thresholds[low], thresholds[high] = 9.5, 10.5
    assert threshold.nearest(thresholds, 10.0) == 9


def test_beyond_the_trims_reach_is_noted():
    n, predicted = threshold.choose_threshold(LINEAR, 1.0, 48.25, 0)
    assert (n, predicted) == (0, 1.0)
    assert "beyond the trim's reach" in threshold.notes(n, predicted, 0)[0]
    n, predicted = threshold.choose_threshold(LINEAR, -30.0, 17.25, 30)
    assert n == 63 and "beyond" in threshold.notes(n, predicted, 30)[0]
    assert threshold.notes(*threshold.choose_threshold(LINEAR, -7.5, 39.75, 10), 10) == []


@pytest.mark.parametrize("vt0, vt63, words", [
    (-7.5, 39.75, None),
    (-7.5, -7.5 + 47.25 / 2.01, "beyond a factor 2"),
    (-7.5, -7.5 + 47.25 * 2.01, "beyond a factor 2"),
    (-7500.0, 39750.0, r"beyond \+-100 mV"),
    (39.75, -7.5, "not above"),
])
def test_plausible_reads(vt0, vt63, words):
    if words is None:
        assert threshold.plausible_reads(vt0, vt63) == (vt0, vt63)
    else:
        with pytest.raises(InputError, match=words):
            threshold.plausible_reads(vt0, vt63)


def test_interpolation_between_record_codes():
    values = threshold.interpolate([0, 16, 24, 63], [0.0, 0.2, 0.4, 1.0])
    assert values[[0, 8, 16, 20, 24, 63]].tolist() == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4, 1.0])
    with pytest.raises(InputError, match="not increasing from 0 to 63"):
        threshold.interpolate([0, 24, 16, 63], [0.0, 0.4, 0.2, 1.0])
    with pytest.raises(InputError, match="not increasing from 0 to 63"):
        threshold.interpolate([2, 63], [0.0, 1.0])


# SHAPE FILE

def test_committed_shape_file_loads():
    data = threshold.load()
    assert data["codes"] == 64
    if data["records"] == 0:
        assert data["source"].startswith("nominal, not trained")
        assert data["shape"] == pytest.approx(LINEAR.tolist())
        assert "--nominal" in data["generated_by"]
    else:
        assert "make train-threshold" in data["generated_by"]


def test_nominal_placeholder():
    data = threshold_train.nominal()
    assert data["shape"] == pytest.approx((np.arange(64) / 63).tolist())
    assert data["shape_spread"] == [0.0] * 64 and data["records"] == 0
    assert data["source"].startswith("nominal, not trained")
    assert threshold.check(data) is data


def test_case_shape_file_loads():
    data = threshold.load(CASES / "threshold.json")
    assert data["records"] == len(threshold_synthetic.training())
    assert data["record_codes"] == list(threshold.RECORD_CODES)


@pytest.mark.parametrize("name, words", [
    ("threshold_garbled.json", "not JSON"),
    ("threshold_spread_garbled.json", "shape_spread: expected a list of 64 finite numbers"),
    ("threshold_spread_negative.json", "shape_spread at code 20 is negative"),
    ("threshold_not_linear.json", "shape at code 20 is not linear"),
    ("threshold_old.json", "missing field 'record_codes'"),
    ("no_such.json", "no such threshold shape file"),
])
def test_bad_shape_files_fail(name, words):
    with pytest.raises(InputError, match=words) as error:
        threshold.load(CASES / name)
    assert name in str(error.value)


def mutated(change):
    data = copy.deepcopy(threshold.load(CASES / "threshold.json"))
    change(data)
    return data


@pytest.mark.parametrize("change, words", [
    (lambda d: d.update(codes=32), "codes is 32"),
    (lambda d: d.update(reset_code=4), "reset_code is 4"),
    (lambda d: d.update(step_mv=1.25), "step_mv is 1.25"),
    (lambda d: d.update(records=1), "records is 1"),
    (lambda d: d.update(records="20"), "records is '20'"),
    (lambda d: d.update(source=""), "source"),
    (lambda d: d.update(record_codes=[0, 16, 8, 63]), "record_codes"),
    (lambda d: d.update(record_codes=[0, 32]), "record_codes"),
    (lambda d: d["shape"].pop(), "shape: expected a list of 64"),
    (lambda d: d["shape"].__setitem__(30, math.nan), "shape: expected a list of 64 finite"),
    (lambda d: d["shape"].__setitem__(0, 0.01), "expected 0 and 1"),
    (lambda d: d["shape"].__setitem__(63, 2.0), "expected 0 and 1"),
    (lambda d: d.update(shape=list(reversed(d["shape"]))), "expected 0 and 1"),
    (lambda d: d["shape"].__setitem__(24, d["shape"][16]), "does not increase from code 16 to code 24"),
    (lambda d: d["shape_spread"].__setitem__(5, None), "shape_spread"),
    (lambda d: d.pop("shape_spread"), "missing field 'shape_spread'"),
])
def test_garbled_shape_fields_fail(change, words):
    with pytest.raises(InputError, match=words):
        threshold.check(mutated(change))


def test_shape_file_as_written_is_json_without_nan():
    text = (CASES / "threshold.json").read_text()
    assert "NaN" not in text and json.loads(text)["generated_by"].startswith("generated by")


# TRAINING

def raw(corner="tt", seed=11, v0=-7.5, span=47.25, bow=0.0, codes=threshold.RECORD_CODES):
    trips = [None] * 64
    for n in codes:
        trips[n] = v0 + span * float(bowed(bow)[n])
    return {"corner": corner, "seed": seed, "bias_code": [4, 2], "thr_en": 1, "temp": 27, "vdd": 3.3, "vcm": 0,
            "record_codes": list(codes), "trips_mv": trips}


def records(*raws):
    return [threshold_train.from_dict(r, f"record {i}") for i, r in enumerate(raws)]


def test_shape_is_the_mean_and_spread_the_std_of_the_normalised_trips():
    # offsets and spans differ: normalisation takes both out; the bows are 0 and 0.04
    data = threshold_train.train(records(raw(seed=1, v0=-7.5, span=47.25, bow=0.0),
                                         raw(seed=2, v0=-4.0, span=56.7, bow=0.04)))
    sine = np.sin(np.pi * np.array(threshold.RECORD_CODES) / 63)
    codes = list(threshold.RECORD_CODES)
    assert np.array(data["shape"])[codes] == pytest.approx(np.array(codes) / 63 + 0.02 * sine, abs=1e-12)
    assert np.array(data["shape_spread"])[codes] == pytest.approx(0.02 * sine, abs=1e-12)  # ddof 0, not 0.028
    # between the record codes 16 and 24, linear
    assert data["shape"][20] == pytest.approx((data["shape"][16] + data["shape"][24]) / 2)
    assert data["shape_spread"][20] == pytest.approx((data["shape_spread"][16] + data["shape_spread"][24]) / 2)
    assert data["shape"][0] == 0.0 and data["shape"][63] == 1.0
    assert data["records"] == 2 and data["record_codes"] == codes


def test_training_on_the_synthetic_set_recovers_the_bow():
    training = records(*threshold_synthetic.training())
    data = threshold_train.train(training)
    shape = np.array(data["shape"])
    codes = list(threshold.RECORD_CODES)
    expected = np.mean([r.normalised for r in training], axis=0)
    assert shape[codes] == pytest.approx(expected, abs=1e-12)
    assert shape[32] == pytest.approx(float(bowed(threshold_synthetic.BOW)[32]), abs=0.01)
    assert max(data["shape_spread"]) == pytest.approx(threshold_synthetic.BOW_SIGMA, rel=0.5)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_summary_worst_and_rms_in_both_orders(order):
    given = [raw(seed=1, bow=0.0), raw(seed=2, bow=0.04), raw(seed=3, bow=0.01)]
    group = records(*[given[i] for i in order])
    data = threshold_train.train(group)
    figures = threshold_train.summary(group, data)
    # mean bow 0.05 / 3; the die of bow 0.04 errs most, negative, at the code of largest sin
    inner = np.array(threshold.RECORD_CODES[1:-1])
    sine = np.sin(np.pi * inner / 63)
    errors = np.concatenate([47.25 * (0.05 / 3 - bow) * sine for bow in (0.0, 0.04, 0.01)])
    assert figures["worst_mv"] == pytest.approx(47.25 * (0.05 / 3 - 0.04) * math.sin(math.pi * 32 / 63))
    assert figures["worst_mv"] < 0 and figures["worst_code"] == 32
    assert figures["rms_mv"] == pytest.approx(float(np.sqrt(np.mean(errors ** 2))))
    assert figures["spread_code"] == 32 and figures["span_mv"] == pytest.approx(47.25)


def test_prediction_error_is_zero_for_a_record_of_the_trained_shape():
    group = records(raw(seed=1, bow=0.02), raw(seed=2, bow=0.02, v0=-3.0, span=50.0))
    data = threshold_train.train(group)
    assert np.abs(threshold_train.prediction_errors(data, group[1])).max() < 1e-9


def test_records_of_other_codes_fail():
    with pytest.raises(InputError, match="record_codes .* differ"):
        threshold_train.train(records(raw(seed=1), raw(seed=2, codes=(0, 10, 32, 63))))


def test_fewer_than_two_records_fail():
    with pytest.raises(InputError, match="at least 2"):
        threshold_train.train(records(raw(seed=1)))


def test_a_die_twice_fails():
    with pytest.raises(InputError, match="tt_seed_1 already given"):
        threshold_train.train(records(raw(seed=1), raw(seed=1, bow=0.01)))


@pytest.mark.parametrize("name, words", [
    ("missing_trips_mv", "missing field 'trips_mv'"),
    ("missing_bias_code", "missing field 'bias_code'"),
    ("null_at_read_code", "trips_mv[16] is null"),
    ("number_at_unread_code", "trips_mv[20] = 8.0 at a code not in record_codes"),
    ("trips_short", "not a list of 64"),
    ("trip_string", "trips_mv[24] = '8.1' is not a finite number"),
    ("trip_nan", "trips_mv[32] = nan is not a finite number"),
    ("trips_decreasing", "trips not increasing from 0 to 63"),
    ("trips_in_volts", "beyond a factor 2 of the nominal 47.25 mV"),
    ("thr_en_low", "thr_en is 0"),
    ("bias_code_out_of_range", "bias_code [8, 2]"),
    ("no_top_code", "record_codes"),
    ("seed_string", "seed '11'"),
    ("not_json", "not JSON"),
])
def test_garbled_records_fail(name, words):
    path = CASES / "garbled" / f"{name}.json"
    with pytest.raises(InputError) as error:
        threshold_train.load(path)
    assert words in str(error.value) and str(path) in str(error.value)


def test_good_record_loads():
    record = threshold_train.load(CASES / "good_record.json")
    assert (record.die, record.bias_code, record.codes) == ("tt_seed_11", (4, 2), threshold.RECORD_CODES)


def write_folder(folder, raws):
    folder.mkdir()
    for r in raws:
        (folder / f"{r['corner']}_seed_{r['seed']}.json").write_text(json.dumps(r))
    return folder


def test_command_writes_the_shape_and_the_report(tmp_path, capsys):
    folder = write_folder(tmp_path / "records", [raw("tt", 0, bow=0.0), raw("tt", 11, bow=0.04),
                                                 raw("ss", 0, bow=0.01)])
    out, report = tmp_path / "threshold.json", tmp_path / "threshold-train.md"
    assert threshold_train.main([str(folder), "--out", str(out), "--report", str(report)]) == 0
    data = threshold.load(out)
    assert data["records"] == 3 and "make train-threshold" in data["generated_by"]
    assert "at ss, tt" in data["source"]  # in the order of the file names
    text = report.read_text()
    assert "Generated by `python -m lonknob.threshold_train` (`make train-threshold`)" in text
    assert "this is the training set, not held out" in text
    rows = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}
    assert set(rows) >= {"tt", "ss", "all"}
    assert "| 2 | 0, 11 | 0.0200 | 32 |" in rows["tt"]  # bows 0 and 0.04: spread 0.02 sin(pi 32/63)
    assert "| 1 | 0 | 0.0000 |" in rows["ss"]
    assert "(code 32)" in rows["all"]


def test_command_refuses_a_garbled_record_and_writes_nothing(tmp_path, capsys):
    folder = write_folder(tmp_path / "records", [raw("tt", 0), raw("tt", 11, bow=0.01)])
    bad = raw("ss", 0)
    bad["trips_mv"][5] = math.nan
    (folder / "ss_seed_0.json").write_text(json.dumps(bad))
    out, report = tmp_path / "threshold.json", tmp_path / "threshold-train.md"
    assert threshold_train.main([str(folder), "--out", str(out), "--report", str(report)]) == 1
    err = capsys.readouterr().err
    assert "ss_seed_0.json" in err and "trips_mv[5] = nan" in err
    assert not out.exists() and not report.exists()


def test_command_refuses_one_record(tmp_path, capsys):
    folder = write_folder(tmp_path / "records", [raw("tt", 0)])
    out = tmp_path / "threshold.json"
    assert threshold_train.main([str(folder), "--out", str(out), "--report", str(tmp_path / "r.md")]) == 1
    assert "at least 2" in capsys.readouterr().err and not out.exists()


def test_nominal_command(tmp_path, capsys):
    out = tmp_path / "threshold.json"
    assert threshold_train.main(["--nominal", "--out", str(out)]) == 0
    data = threshold.load(out)
    assert data == json.loads(json.dumps(threshold_train.nominal()))
    assert threshold.choose_threshold(data, -7.5, 39.75, 0) == (10, pytest.approx(0.0, abs=1e-12))
    with pytest.raises(SystemExit) as stop:
        threshold_train.main(["--nominal", str(tmp_path), "--out", str(out)])
    assert stop.value.code == 2
    with pytest.raises(SystemExit) as stop:
        threshold_train.main(["--out", str(out)])
    assert stop.value.code == 2


def _record_with_fall(tmp_path, fall_mv):
    raw = json.loads((CASES / "good_record.json").read_text())
    trips = list(raw["trips_mv"])
    trips[10] = trips[9] - fall_mv  # code 10 reads below code 9 by fall_mv
    path = tmp_path / f"fall_{fall_mv:g}.json"
    path.write_text(json.dumps(dict(raw, trips_mv=trips)))
    return path


def test_a_flat_run_within_the_search_step_loads(tmp_path):
    # a dead band around code 10 reads flat trips, up to the search's 0.1 mV apart
    record = threshold_train.load(_record_with_fall(tmp_path, 0.06))
    assert record.codes == threshold.RECORD_CODES


def test_a_fall_beyond_the_search_step_fails(tmp_path):
    path = _record_with_fall(tmp_path, 0.2)
    with pytest.raises(InputError, match="a fall of more than 0.1 mV"):
        threshold_train.load(path)
