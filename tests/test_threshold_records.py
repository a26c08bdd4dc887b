import json
import sys

from conftest import ROOT
from lonknob import threshold_records, threshold_train

CASES = ROOT / "tests" / "cases" / "threshold"
sys.path.insert(0, str(CASES))

import threshold_synthetic  # noqa: E402


def run_folder(runs, name, bench, run, record=None):
    """runs/NAME/spec/BENCH/RUN as signoff lays a run out, with its record if given."""
    folder = runs / name / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("ran\n")
    if record is not None:
        (folder / "threshold_record.json").write_text(json.dumps(record, indent=1))
    return folder


def main(capsys, runs, out):
    code = threshold_records.main([str(runs), str(out)])
    return code, *capsys.readouterr()


def test_every_record_is_written_under_its_corner_and_seed(tmp_path, capsys):
    runs = tmp_path / "runs"
    tt = threshold_synthetic.record("tt", 0)
    ss = threshold_synthetic.record("ss_rbcs", 12, bias_code=(5, 2))
    run_folder(runs, "nom_tt", "thr_record_nominal", "tt", tt)
    run_folder(runs, "seeds_ss_rbcs", "thr_record", "ss_rbcs_sample_2", ss)
    code, out, err = main(capsys, runs, runs / "records")  # the Makefile's layout: OUT inside RUNS
    assert code == 0, err
    assert sorted(p.name for p in (runs / "records").iterdir()) == ["ss_rbcs_seed_12.json", "tt_seed_0.json"]
    assert json.loads((runs / "records" / "ss_rbcs_seed_12.json").read_text()) == ss
    assert "2 records" in out
    # gathered again over its own output: the written files are not records to gather
    assert main(capsys, runs, runs / "records")[0] == 0
    assert len(list((runs / "records").iterdir())) == 2
    # and the training reads them
    assert [r.die for r in threshold_train.load_folder(runs / "records")] == ["ss_rbcs_seed_12", "tt_seed_0"]


def test_records_at_any_depth(tmp_path, capsys):
    deep = tmp_path / "runs" / "a" / "b" / "c"
    deep.mkdir(parents=True)
    (deep / "threshold_record.json").write_text(json.dumps(threshold_synthetic.record("ff", 13)))
    code, out, err = main(capsys, tmp_path / "runs", tmp_path / "out")
    assert code == 0, err
    assert [p.name for p in (tmp_path / "out").iterdir()] == ["ff_seed_13.json"]


def test_a_run_without_its_record_fails_after_writing_the_others(tmp_path, capsys):
    runs = tmp_path / "runs"
    run_folder(runs, "nom_tt", "thr_record_nominal", "tt", threshold_synthetic.record("tt", 0))
    run_folder(runs, "nom_ff", "thr_record_nominal", "ff")
    code, out, err = main(capsys, runs, tmp_path / "out")
    assert code == 1
    assert "nom_ff" in err and "failed run" in err
    assert (tmp_path / "out" / "tt_seed_0.json").exists()


def test_a_garbled_record_fails_naming_its_file_and_writes_nothing(tmp_path, capsys):
    runs = tmp_path / "runs"
    run_folder(runs, "nom_tt", "thr_record_nominal", "tt", threshold_synthetic.record("tt", 0))
    bad = run_folder(runs, "nom_ss", "thr_record_nominal", "ss")
    (bad / "threshold_record.json").write_text('{"corner": "ss", "seed": 0,')
    code, out, err = main(capsys, runs, tmp_path / "out")
    assert code == 1 and out == ""
    assert str(bad / "threshold_record.json") in err and "not JSON" in err
    assert len(err.strip().splitlines()) == 1
    assert not (tmp_path / "out").exists()


def test_an_incomplete_record_fails_naming_its_file(tmp_path, capsys):
    runs = tmp_path / "runs"
    record = threshold_synthetic.record("tt", 11)
    record["trips_mv"][40] = None
    folder = run_folder(runs, "seeds_tt", "thr_record", "tt_sample_1", record)
    code, out, err = main(capsys, runs, tmp_path / "out")
    assert code == 1
    assert str(folder / "threshold_record.json") in err and "trips_mv[40] is null" in err


def test_a_die_twice_fails_naming_both_files(tmp_path, capsys):
    runs = tmp_path / "runs"
    first = run_folder(runs, "a", "thr_record", "tt", threshold_synthetic.record("tt", 11))
    second = run_folder(runs, "b", "thr_record", "tt", threshold_synthetic.record("tt", 11))
    code, out, err = main(capsys, runs, tmp_path / "out")
    assert code == 1
    assert "tt_seed_11" in err and str(first / "threshold_record.json") in err
    assert str(second / "threshold_record.json") in err
    assert not (tmp_path / "out").exists()


def test_no_record_at_all_fails(tmp_path, capsys):
    (tmp_path / "runs").mkdir()
    code, out, err = main(capsys, tmp_path / "runs", tmp_path / "out")
    assert code == 1 and "no threshold_record.json" in err


def test_no_runs_folder_fails(tmp_path, capsys):
    code, out, err = main(capsys, tmp_path / "none", tmp_path / "out")
    assert code == 1 and "no such folder" in err


def test_usage(capsys):
    assert threshold_records.main(["only_one"]) == 2
    assert "usage" in capsys.readouterr().err
