import pytest

from lonknob import bench_threshold, sweep

LOG = """rec signature vcs_0 value=1.4
rec signature vthr value=0.0053
rec thr v0 trip=0.00015
rec thr n12 trip=0.01015
rec thr n31 bracket=0
Total iterations = 1234
rec done
"""


def test_nominal_code_steps_1_25_mv_from_the_reset_code():
    assert [bench_threshold.nominal_code(t) for t in (0, 10, 20, 30)] == [4, 12, 20, 28]


def test_parse_reads_trips_in_volts_and_an_unbracketed_search_as_none():
    signatures, trips, iterations = bench_threshold.parse(LOG)
    assert signatures["vthr"] == pytest.approx(0.0053)
    assert trips["n12"] == pytest.approx(0.01015) and trips["v0"] == pytest.approx(0.00015)
    assert trips["n31"] is None
    assert iterations == 1234


def test_a_log_without_its_last_record_or_count_fails():
    with pytest.raises(sweep.SimulationError):
        bench_threshold.parse(LOG.replace("rec done\n", ""))
    with pytest.raises(sweep.SimulationError):
        bench_threshold.parse(LOG.replace("Total iterations = 1234\n", ""))


def test_an_unbracketed_search_that_a_figure_needs_fails():
    _, trips, _ = bench_threshold.parse(LOG)
    with pytest.raises(sweep.SimulationError, match="n31"):
        bench_threshold.needed(trips, "n31")


def test_code_lines_set_each_bit_of_n_lsb_first():
    lines = bench_threshold.n_lines(12, 1.2)
    assert lines == ["alter vn0 dc = 0", "alter vn1 dc = 0", "alter vn2 dc = 1.2", "alter vn3 dc = 1.2",
                     "alter vn4 dc = 0"]


def test_the_seed_offset_draws_another_die(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_tt_mismatch\n.option seed=3 method=gear\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path), "seed": 3}
    bench_threshold.shifted_header(env, 10)
    assert "seed=13 " in (tmp_path / "header_seeded.spice").read_text() and env["seed"] == 13
    header.write_text(".option method=gear\n")
    with pytest.raises(sweep.SimulationError, match="one seed"):
        bench_threshold.shifted_header({"SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path), "seed": 1}, 10)


def test_a_training_record_keeps_the_searches_that_an_error_did_not_hit():
    log = LOG.replace("rec thr n31 bracket=0\n", "Error: Transient op failed, timestep too small\nrec thr n31 bracket=0\n")
    with pytest.raises(sweep.SimulationError):
        bench_threshold.parse(log)
    _, trips, _ = bench_threshold.parse(log, strict=False)
    assert trips["n12"] == pytest.approx(0.01015) and trips["n31"] is None
    with pytest.raises(sweep.SimulationError):
        bench_threshold.parse(log.replace("rec done\n", ""), strict=False)
