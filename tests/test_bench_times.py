import json
import os
import shutil

import pytest

from lonknob import InputError, bench_times


def make_run(root, bench, run, start, stop):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("deck")
    log.write_text("log")
    os.utime(deck, (start, start))
    os.utime(log, (stop, stop))


def test_known_spans_and_sums(tmp_path):
    make_run(tmp_path, "heldout", "tt_sample_1", 1000.0, 1400.0)
    make_run(tmp_path, "heldout", "tt_sample_2", 1100.0, 1300.0)
    make_run(tmp_path, "trip", "tt", 1200.0, 1210.0)
    table = bench_times.bench_times(tmp_path)
    assert table["heldout"] == (2, pytest.approx(600.0), pytest.approx(400.0), pytest.approx(400.0))
    assert table["trip"] == (1, pytest.approx(10.0), pytest.approx(10.0), pytest.approx(10.0))


def test_link_to_an_older_file_counts_by_its_own_time(tmp_path):
    make_run(tmp_path, "whole", "tt", 1000.0, 1040.0)
    target = tmp_path / "lk_trim.vvp"
    target.write_text("vvp")
    os.utime(target, (10.0, 10.0))
    link = tmp_path / "spec" / "whole" / "tt" / "cosim1"
    link.symlink_to(target)
    os.utime(link, (1000.0, 1000.0), follow_symlinks=False)
    assert bench_times.bench_times(tmp_path)["whole"] == (1, pytest.approx(40.0), pytest.approx(40.0), pytest.approx(40.0))


def test_longest_run_in_both_orders(tmp_path):
    make_run(tmp_path, "a", "r1", 0.0, 50.0)
    make_run(tmp_path, "a", "r2", 0.0, 20.0)
    make_run(tmp_path, "b", "r1", 0.0, 20.0)
    make_run(tmp_path, "b", "r2", 0.0, 50.0)
    table = bench_times.bench_times(tmp_path)
    assert table["a"][2] == pytest.approx(50.0)
    assert table["b"][2] == pytest.approx(50.0)


def test_render_has_each_bench_and_the_total(tmp_path):
    make_run(tmp_path, "offset", "tt_sample_1", 0.0, 12.0)
    make_run(tmp_path, "delay", "tt", 0.0, 30.0)
    text = bench_times.render(bench_times.bench_times(tmp_path))
    assert "offset" in text and "delay" in text
    assert text.splitlines()[-1].split()[:3] == ["total", "2", "42"]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(InputError):
        bench_times.bench_times(tmp_path / "nothing")
    assert bench_times.main([str(tmp_path / "nothing")]) == 1


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "spec" / "delay" / "tt").mkdir(parents=True)
    with pytest.raises(InputError):
        bench_times.bench_times(tmp_path)


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "delay").mkdir(parents=True)
    with pytest.raises(InputError):
        bench_times.bench_times(tmp_path)


def make_fault_run(root, stage, faults, clean=()):
    """A signoff run folder with report.json and faults/: faults as (name, status, start, stop, command),
    clean runs as (hash, start, stop, command)."""
    folder = root / "faults"
    folder.mkdir(parents=True)
    items = [{"name": name, "status": status, "text": "caught"} for name, status, *_ in faults]
    (root / "report.json").write_text(json.dumps({"checks": {"faults": {"status": "pass", "seconds": stage,
                                                                         "items": items}}}))
    for name, _, start, stop, command in faults:
        own = folder / name
        own.mkdir()
        patch = own / "patch.log.cmd"
        patch.write_text(f"cd /var/tmp/copy && patch -p1 -i tests/faults/{name}.patch\n")
        os.utime(patch, (start, start))
        log = own / "command.log" if command else own / "run" / "report.json"
        log.parent.mkdir(exist_ok=True)
        log.write_text("log")
        os.utime(log, (stop, stop))
        if command:
            cmd = own / "command.log.cmd"
            cmd.write_text(f"cd /var/tmp/copy && bash -eo pipefail -c '{command}'\n")
            os.utime(cmd, (start + 1, start + 1))
    for digest, start, stop, command in clean:
        cmd, log = folder / f"clean-{digest}.log.cmd", folder / f"clean-{digest}.log"
        cmd.write_text(f"cd /var/tmp/clean && bash -eo pipefail -c '{command}'\n")
        log.write_text("log")
        os.utime(cmd, (start, start))
        os.utime(log, (stop, stop))


def test_fault_stage_known_answer(tmp_path):
    # the command fault's clean run (100 to 130 s) counts with its planted run (130 to 160 s)
    make_fault_run(tmp_path, 61.5, [("legs", "pass", 130.0, 160.0, "make model-order"),
                                    ("body", "pass", 100.0, 125.0, None)],
                   clean=[("d3149cfb", 100.0, 130.0, "make model-order")])
    stage, table = bench_times.fault_times(tmp_path)
    assert stage == pytest.approx(61.5)
    assert table == {"legs": ("pass", pytest.approx(60.0)), "body": ("pass", pytest.approx(25.0))}
    text = bench_times.render_faults(stage, table)
    assert text.splitlines()[0].startswith("fault stage: 62 s")
    assert text.splitlines()[-1] == "longest: legs, 60 s"


@pytest.mark.parametrize("slow_first", [True, False])
def test_longest_fault_in_both_orders(tmp_path, slow_first):
    faults = [("slow", "pass", 0.0, 90.0, None), ("quick", "fail", 0.0, 10.0, None)]
    make_fault_run(tmp_path, 90.0, faults if slow_first else faults[::-1])
    stage, table = bench_times.fault_times(tmp_path)
    assert bench_times.render_faults(stage, table).splitlines()[-1] == "longest: slow, 90 s"
    assert table["quick"] == ("fail", pytest.approx(10.0))


def test_clean_run_of_no_fault_is_listed(tmp_path):
    make_fault_run(tmp_path, 40.0, [("body", "pass", 0.0, 20.0, None)], clean=[("0000aaaa", 5.0, 45.0, "make other")])
    assert bench_times.fault_times(tmp_path)[1]["clean: make other"] == ("clean", pytest.approx(40.0))


def test_faults_main_prints_the_stage(tmp_path, capsys):
    make_fault_run(tmp_path, 12.0, [("body", "pass", 0.0, 12.0, None)])
    assert bench_times.main(["--faults", str(tmp_path)]) == 0
    assert "fault stage: 12 s" in capsys.readouterr().out


def test_missing_fault_folders_fail(tmp_path):
    assert bench_times.main(["--faults", str(tmp_path / "nothing")]) == 1
    make_fault_run(tmp_path, 12.0, [("body", "pass", 0.0, 12.0, None)])
    shutil.rmtree(tmp_path / "faults" / "body")
    with pytest.raises(InputError):
        bench_times.fault_times(tmp_path)
    shutil.rmtree(tmp_path / "faults")
    with pytest.raises(InputError):
        bench_times.fault_times(tmp_path)


@pytest.mark.parametrize("report", ["{not json", json.dumps({"checks": {}}),
                                    json.dumps({"checks": {"faults": {"seconds": 3, "items": []}}}),
                                    json.dumps({"checks": {"faults": {"seconds": "a", "items": [{"name": "x"}]}}})])
def test_garbled_report_fails(tmp_path, report):
    (tmp_path / "faults" / "x").mkdir(parents=True)
    (tmp_path / "faults" / "x" / "command.log").write_text("log")
    (tmp_path / "report.json").write_text(report)
    with pytest.raises(InputError):
        bench_times.fault_times(tmp_path)
    assert bench_times.main(["--faults", str(tmp_path)]) == 1
