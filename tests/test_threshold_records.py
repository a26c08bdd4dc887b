import json

from lonknob import threshold_records


def _run(root, name, corner, die, record=True):
    folder = root / name / "spec" / "thr_record" / corner
    folder.mkdir(parents=True)
    if record:
        (folder / "threshold_record.json").write_text(json.dumps({"die": die, "trip_mv": [1.0] * 32}))
    return folder


def test_every_record_is_copied_under_its_die(tmp_path):
    _run(tmp_path / "runs", "nom_tt", "tt", "tt_seed_0")
    _run(tmp_path / "runs", "seeds_ss", "ss_sample_1", "ss_seed_11")
    assert threshold_records.main([str(tmp_path / "runs"), str(tmp_path / "out")]) == 0
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == ["ss_seed_11.json", "tt_seed_0.json"]
    assert json.loads((tmp_path / "out" / "ss_seed_11.json").read_text())["die"] == "ss_seed_11"


def test_a_run_without_its_record_fails_after_copying_the_others(tmp_path, capsys):
    _run(tmp_path / "runs", "nom_tt", "tt", "tt_seed_0")
    _run(tmp_path / "runs", "nom_ff", "ff", "ff_seed_0", record=False)
    assert threshold_records.main([str(tmp_path / "runs"), str(tmp_path / "out")]) == 1
    assert "nom_ff" in capsys.readouterr().err
    assert (tmp_path / "out" / "tt_seed_0.json").exists()


def test_no_record_at_all_fails(tmp_path):
    (tmp_path / "runs").mkdir()
    assert threshold_records.main([str(tmp_path / "runs"), str(tmp_path / "out")]) == 1


def test_a_die_twice_is_an_error(tmp_path):
    _run(tmp_path / "runs", "a", "tt", "tt_seed_0")
    _run(tmp_path / "runs", "b", "tt", "tt_seed_0")
    try:
        threshold_records.main([str(tmp_path / "runs"), str(tmp_path / "out")])
    except SystemExit as error:
        assert "twice" in str(error)
    else:
        raise AssertionError("a die twice was accepted")


def test_usage(capsys):
    assert threshold_records.main(["only_one"]) == 2
