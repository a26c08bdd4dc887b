import copy
import json

import numpy as np
import pytest

import synthetic
from conftest import sample_list
from lonknob import InputError, coefficients as coefficient_file, heldout, samples, train
from lonknob.codes import DELAY_FIGURES, FIGURES, knob_matrix


def write(records, folder):
    paths = []
    for record in records:
        path = folder / f"{record['corner']}_{record['seed']}.json"
        path.write_text(json.dumps(record))
        paths.append(str(path))
    return paths


def test_train_writes_coefficients_and_report(tmp_path, sweep):
    out, report = tmp_path / "lonknob" / "coefficients.json", tmp_path / "runs" / "train.md"
    code = train.main(["--out", str(out), "--report", str(report)] + write(sweep, tmp_path))
    assert code == 0
    coefficients = coefficient_file.load(out)
    assert "python -m lonknob.train" in coefficients["generated_by"] and "make train" in coefficients["generated_by"]
    assert coefficients["trained_on"]["corners"] == {"ss": 30, "tt": 30, "ff": 30, "sf": 11, "fs": 11}
    assert coefficients["trained_on"]["seeds"]["sf"] == "0, 11..20"
    assert set(coefficients["ranges"]["corner_means"]) == {"ss", "tt", "ff", "sf", "fs"}
    assert coefficients["layout_ratio"] == {figure: 1.0 for figure in FIGURES}
    text = report.read_text()
    for words in ("schematic", "| ss | 30 (seeds 11..40) | 10 (seeds 1..10) | 1 (seeds 0) |",
                  "| fs | 11 (seeds 0, 11..20) | 0 | 0 |", "Committed: **", "nominal dies", "Fixed code",
                  "least current", "best ratio", "## Chosen codes, time and count per corner", "## Failures"):
        assert words in text


def test_heldout_figures_on_synthetic_sweep(sweep, trained):
    coefficients, _ = trained
    scores = [heldout.score(s, coefficients) for s in sample_list(sweep) if 1 <= s.seed <= 10]
    assert len(scores) == 30
    assert np.mean([s["delay_err_ms"] for s in scores]) < 100.0
    assert np.mean([s["meets"] for s in scores]) >= 0.95


def test_quadratic_committed_when_cross_validation_says_so(trained):
    coefficients, text = trained
    # the synthetic delays carry 0.04 (ln I1 - 2.5)^2
    assert all(coefficients["figures"][f]["form"] == "quadratic" for f in FIGURES)
    assert "Committed: **quadratic**" in text


def test_linear_committed_on_linear_data(sweep):
    rng = np.random.default_rng(3)
    knobs = knob_matrix("linear")
    records = copy.deepcopy(sweep)
    for record in records:
        a = np.array([record["signatures"][k] for k in ("vcs_0", "vcs_300", "vdio_0", "vdio_300")])
        log_p = 3.0 + 2.0 * (a[0] - 1.52) + 3.0 * (a[2] - 0.80) + knobs @ [-0.7, -0.3, 0.02]
        for figure in DELAY_FIGURES:
            record["delay_ns"][figure] = np.exp(log_p + rng.normal(0.0, 0.005, 32)).tolist()
    coefficients, text = train.train(sample_list(records))
    assert coefficients["figures"]["rise_hot"]["form"] == "linear"
    assert "Committed: **linear**" in text


def test_heldout_and_nominal_never_used_in_fitting(sweep, trained):
    poisoned = copy.deepcopy(sweep)
    for record in poisoned:
        if record["corner"] in ("ss", "tt", "ff") and record["seed"] <= 10:
            record["signatures"] = {"vcs_0": 3.0, "vcs_300": 0.1, "vdio_0": 3.5, "vdio_300": 0.0}
            record["delay_ns"] = {f: [1000.0] * 16 + [None] * 16 for f in DELAY_FIGURES}
            record["idd_ua"] = [999.0] * 32
    coefficients, text = train.train(sample_list(poisoned))
    fitted = {key: value for key, value in coefficients.items() if key != "guard_band"}
    assert fitted == {key: value for key, value in trained[0].items() if key != "guard_band"}
    assert "rejected die" in text  # the poisoned dies are scored, not fitted
    assert coefficients["guard_band"] > 10 * trained[0]["guard_band"]  # the guard band is their delay error


def test_fixed_code_known_answer():
    def sample(worst_by_code, idd):
        figures = {f: np.full(32, 5.0) for f in DELAY_FIGURES}
        for k, value in worst_by_code.items():
            figures["fall_hot"][k] = value
        figures["idd"] = np.array(idd, dtype=float)
        return samples.Sample("s", "tt", 11, np.zeros(4), figures, 1.0)
    idd = 20.0 + np.arange(32)
    slow = {k: 30.0 for k in range(0, 6)}  # codes 0-5 miss on every sample
    first = sample({**slow, 6: 26.0}, idd)  # code 6 misses on one sample only
    second = sample({**slow, 7: np.nan}, idd)  # code 7 unresolved on one sample
    fixed = train.fixed_code([first, second])
    assert fixed["code"] == 8 and (fixed["tail_code"], fixed["s2_code"]) == (2, 0)
    assert fixed["mean_idd_ua"] == pytest.approx(28.0)


def test_fixed_code_from_ss_tt_ff_only():
    def sample(corner, miss):
        figures = {f: np.full(32, 5.0) for f in DELAY_FIGURES}
        figures["fall_hot"][:miss] = 30.0  # codes below miss fail the delay limit
        figures["idd"] = 20.0 + np.arange(32)
        return samples.Sample(corner, corner, 11, np.zeros(4), figures, 1.0)
    line = [sample(corner, 3) for corner in ("ss", "tt", "ff")]
    assert train.fixed_code(line)["code"] == 3
    assert train.fixed_code(line + [sample("sf", 9), sample("fs", 12)])["code"] == 3
    assert train.fixed_code([sample("sf", 9)] + line)["code"] == 3


def test_unresolved_delays_left_out_and_listed(sweep):
    records = [synthetic.record(r["corner"], r["seed"], window_ns=45.0) for r in sweep]
    training = train.partition(sample_list(records))[0]
    nulls = sum(len(s.unresolved) for s in training)
    assert nulls > 0 and len(training) == 112
    coefficients, text = train.train(sample_list(records))
    points = sum(coefficients["figures"][f]["points"] for f in DELAY_FIGURES)
    assert points == 4 * 112 * 32 - nulls
    assert "unresolved delay: ss seed" in text
    fixed = coefficients["fixed_code"]["code"]
    assert all(r["delay_ns"][f][fixed] is not None for r in records for f in DELAY_FIGURES)


@pytest.mark.parametrize("change, words", [
    (lambda rs: [r for r in rs if (r["corner"], r["seed"]) != ("ss", 17)], ["ss", "training", "17"]),
    (lambda rs: [r for r in rs if (r["corner"], r["seed"]) != ("tt", 3)], ["tt", "heldout", "3"]),
    (lambda rs: [r for r in rs if r["corner"] != "ff" or r["seed"] != 0], ["ff", "nominal"]),
    (lambda rs: [r for r in rs if r["corner"] != "ff"], ["ff"]),
    (lambda rs: rs + [rs[5]], ["already given"]),
    (lambda rs: rs + [dict(rs[5], seed=41)], ["seed 41"]),
    (lambda rs: [r for r in rs if (r["corner"], r["seed"]) != ("sf", 15)], ["sf", "training", "15", "0, 11..20"]),
    (lambda rs: [r for r in rs if (r["corner"], r["seed"]) != ("fs", 0)], ["fs", "training", "0"]),
    (lambda rs: rs + [synthetic.record("sf", 5)], ["sf seed 5", "no role", "0, 11..20"]),
])
def test_incomplete_sets_fail(tmp_path, capsys, sweep, change, words):
    records = change(copy.deepcopy(sweep))
    with pytest.raises(InputError) as error:
        train.partition(sample_list(records))
    for word in words:
        assert word in str(error.value)
    out = tmp_path / "coefficients.json"
    paths = [str(tmp_path / f"record_{i}.json") for i in range(len(records))]
    for path, record in zip(paths, records):
        (tmp_path / path).write_text(json.dumps(record))
    assert train.main(["--out", str(out), "--report", str(tmp_path / "train.md")] + paths) == 1
    assert not out.exists() and not (tmp_path / "train.md").exists()
    assert "lonknob.train:" in capsys.readouterr().err


def test_view_mismatch_fails(sweep):
    records = copy.deepcopy(sweep)
    records[0]["view"] = "extracted"
    with pytest.raises(InputError, match="view"):
        train.train(sample_list(records))


@pytest.mark.parametrize("edit, words", [
    (lambda r: r.pop("idd_ua"), "idd_ua"),
    (lambda r: r["delay_ns"]["rise_hot"].pop(), "rise_hot"),
    (lambda r: r["delay_ns"]["rise_hot"].__setitem__(3, -1.0), "rise_hot[3]"),
    (lambda r: r["signatures"].__setitem__("vcs_0", 1520.0), "vcs_0"),
    (lambda r: r.__setitem__("corner", "sff"), "corner"),
    (lambda r: r.__setitem__("extra", 1), "extra"),
])
def test_garbled_record_fails(sweep, edit, words):
    record = copy.deepcopy(sweep[0])
    edit(record)
    with pytest.raises(InputError, match=words.replace("[", r"\[").replace("]", r"\]")):
        samples.from_dict(record, "record")


def test_seed_lists_parse_and_refuse_garbage():
    from lonknob import train as training
    assert training.seeds("0,11-13") == (0, 11, 12, 13)
    assert training.seeds("5") == (5,)
    for text in ("", "a-3", "11-", "1;2"):
        with pytest.raises(InputError):
            training.seeds(text)


def test_other_training_seeds_replace_the_default_and_keep_held_out_apart():
    from lonknob import train as training
    chosen = training.roles(line=(11, 12), skewed=(0, 1))
    assert chosen["training"]["tt"] == (11, 12) and chosen["training"]["sf"] == (0, 1)
    assert chosen["heldout"] == training.ROLES["heldout"]
    assert training.roles()["training"]["ss"] == training.LINE
    with pytest.raises(InputError, match="held-out"):
        training.roles(line=(10, 11))


def test_reduced_run_without_held_out_dies():
    records = [synthetic.record(c, seed) for c in ("ss", "tt", "ff") for seed in (0, 11)]
    records += [synthetic.record(c, seed) for c in ("sf", "fs") for seed in (0, 1, 2, 3)]
    chosen = train.roles(line=(0, 11), skewed=(0, 1, 2, 3), held_out=False)
    coefficients, text = train.train(sample_list(records), roles=chosen)
    assert coefficients["trained_on"]["corners"]["sf"] == 4 and coefficients["trained_on"]["corners"]["tt"] == 2
    assert "no held-out dies" in text and "| sf | 4 (" in text
    with pytest.raises(InputError, match="no role"):
        train.partition(sample_list(records))


def test_a_lone_die_per_corner_needs_pooled_spread():
    from lonknob import ranges
    import numpy as np
    signatures = np.array([[1.4, 1.5, 0.8, 0.8]] * 5) + np.arange(5)[:, None] * 1e-3
    with pytest.raises(ValueError, match="degrees of freedom"):
        ranges.describe(signatures, ["ss", "tt", "ff", "sf", "fs"])


def without(records, *keys):
    return [r for r in records if (r["corner"], r["seed"]) not in keys]


def test_listed_missing_dies_are_left_out_and_reported(tmp_path, sweep):
    records = without(copy.deepcopy(sweep), ("sf", 13), ("tt", 4))
    listing = tmp_path / "missing.txt"
    listing.write_text("sf 13 sweep failed: ngspice: Error: Transient op failed, timestep too small\n"
                       "tt 4 sweep failed: the run stopped before its last record\n")
    out, report = tmp_path / "coefficients.json", tmp_path / "train.md"
    assert train.main(["--out", str(out), "--report", str(report), "--missing", str(listing)]
                      + write(records, tmp_path)) == 0
    coefficients = coefficient_file.load(out)
    assert coefficients["trained_on"]["corners"]["sf"] == 10
    text = report.read_text()
    assert "no record (left out): sf seed 13: sweep failed: ngspice" in text
    assert "no record (left out): tt seed 4: sweep failed" in text
    assert "| tt | 30 (seeds 11..40) | 9 (seeds 1..3, 5..10) |" in text


def test_missing_list_in_both_orders_gives_the_same_training(tmp_path, sweep):
    records = sample_list(without(copy.deepcopy(sweep), ("sf", 13), ("ss", 20)))
    one = train.missing_dies("sf 13 failed\nss 20 failed\n")
    two = train.missing_dies("ss 20 failed\nsf 13 failed\n")
    assert [s.name for s in train.partition(records, missing=one)[0]] == \
        [s.name for s in train.partition(records, missing=two)[0]]


@pytest.mark.parametrize("text, words", [
    ("sf 13\n", "CORNER SEED REASON"),
    ("nokit 13 failed\n", "CORNER SEED REASON"),
    ("sf x failed\n", "CORNER SEED REASON"),
    ("sf 13 failed\nsf 13 again\n", "twice"),
])
def test_garbled_missing_list_fails(text, words):
    with pytest.raises(InputError, match=words):
        train.missing_dies(text)


def test_missing_die_with_a_record_or_no_role_fails(sweep):
    records = sample_list(copy.deepcopy(sweep))
    with pytest.raises(InputError, match="on the missing list"):
        train.partition(records, missing={("sf", 13): "failed"})
    with pytest.raises(InputError, match="no role"):
        train.partition(records, missing={("sf", 5): "failed"})


def test_unlisted_missing_die_still_fails(sweep):
    records = sample_list(without(copy.deepcopy(sweep), ("sf", 13), ("tt", 4)))
    with pytest.raises(InputError, match="tt: heldout seeds incomplete, missing 4"):
        train.partition(records, missing={("sf", 13): "failed"})


def test_unreadable_missing_list_fails(tmp_path, capsys, sweep):
    out, report = tmp_path / "coefficients.json", tmp_path / "train.md"
    assert train.main(["--out", str(out), "--report", str(report), "--missing", str(tmp_path / "none.txt")]
                      + write(sweep, tmp_path)) == 1
    assert "cannot read" in capsys.readouterr().err and not out.exists()


def test_guard_band_is_the_held_out_delay_error(sweep, trained):
    coefficients, text = trained
    heldout_set = [s for s in sample_list(sweep) if s.corner in ("ss", "tt", "ff") and 1 <= s.seed <= 10]
    relative = np.concatenate([(coefficient_file.predict(coefficients, [s.signatures for s in heldout_set])[f]
                                / np.array([s.figures[f] for s in heldout_set]) - 1.0).ravel()
                               for f in DELAY_FIGURES])
    assert coefficients["guard_band"] == pytest.approx(np.sqrt(np.mean(relative ** 2)), abs=1e-6)
    assert 0.005 < coefficients["guard_band"] < 0.05
    assert f"guard band on delay of {100 * coefficients['guard_band']:.2f} %" in text
    assert coefficient_file.check(coefficients, rules=("least_current",)) is coefficients


def test_reduced_run_writes_no_guard_band():
    records = [synthetic.record(c, seed) for c in ("ss", "tt", "ff") for seed in (0, 11)]
    records += [synthetic.record(c, seed) for c in ("sf", "fs") for seed in (0, 1, 2, 3)]
    chosen = train.roles(line=(0, 11), skewed=(0, 1, 2, 3), held_out=False)
    coefficients, text = train.train(sample_list(records), roles=chosen)
    assert "guard_band" not in coefficients
    assert "no guard band" in text
    coefficient_file.check(coefficients, rules=("margin", "median"))
    with pytest.raises(InputError, match="guard_band"):
        coefficient_file.check(coefficients, rules=("least_current",))


def test_report_gives_every_rule(trained):
    coefficients, text = trained
    part = text.split("## Trim outcome on held-out samples")[1].split("##")[0]
    header = next(line for line in part.splitlines() if line.startswith("| corner"))
    assert [cell.strip() for cell in header.strip("|").split("|")] == [
        "corner", "meets, max margin", "current ratio, max margin", "meets, least current",
        "current ratio, least current", "meets, median current", "current ratio, median current",
        "best ratio, nominal die"]
    rows = {line.split("|")[1].strip(): line for line in part.splitlines()
            if line.startswith("| ") and not line.startswith("| corner")}
    assert list(rows) == ["ss", "tt", "ff", "all"]


def test_no_resolved_held_out_delay_gives_no_guard_band(sweep):
    records = copy.deepcopy(sweep)
    for record in records:
        if record["corner"] in ("ss", "tt", "ff") and 1 <= record["seed"] <= 10:
            record["delay_ns"] = {f: [None] * 32 for f in DELAY_FIGURES}
    with pytest.raises(ValueError, match="no guard band"):
        train.train(sample_list(records))
