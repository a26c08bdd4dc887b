import os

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
