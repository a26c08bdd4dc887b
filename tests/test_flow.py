import pytest

from lonknob import InputError, bench_flow

# OpenSTA's report_checks, two path groups, shortened
PATH = """
Startpoint: {start}
Endpoint: shadow[0]$_DFFE_PN0P_ (removal check against rising-edge clock sclk)
Path Group: {group}
Path Type: {delay}
Corner: {corner}

   Delay     Time   Description
-----------------------------------------------------------
   4.000    4.000 ^ input external delay
   0.188    4.188 ^ input2/X (sg13g2_buf_1)
            4.191   data arrival time
-----------------------------------------------------------
            0.285   data required time
           -4.191   data arrival time
-----------------------------------------------------------
{slack:>16.3f}   slack ({state})
"""


def report(corner, delay, *slacks):
    return "".join(PATH.format(start=f"rst_n_{k}", group=f"group{k}", delay=delay, corner=corner,
                               slack=value, state="MET" if value >= 0 else "VIOLATED")
                   for k, value in enumerate(slacks))


def write_reports(folder, slacks):
    for (corner, delay), values in slacks.items():
        (folder / f"sta_{corner}_{delay}.rpt").write_text(report(corner, delay, *values))


CLEAN = {("slow", "max"): (14.879, 13.806), ("slow", "min"): (4.103, 0.759),
         ("fast", "max"): (15.368, 14.916), ("fast", "min"): (3.906, 0.175)}


def test_known_slacks(tmp_path):
    write_reports(tmp_path, CLEAN)
    worst, overall = bench_flow.worst_slack(tmp_path)
    assert worst[("slow", "setup")] == pytest.approx(13.806)
    assert worst[("fast", "hold")] == pytest.approx(0.175)
    assert overall == pytest.approx(0.175)


def test_negative_slack_is_kept_with_its_sign(tmp_path):
    write_reports(tmp_path, {**CLEAN, ("slow", "max"): (2.5, -0.412)})
    assert bench_flow.worst_slack(tmp_path)[1] == pytest.approx(-0.412)


@pytest.mark.parametrize("pair", [(0.3, 0.8), (0.8, 0.3)])
def test_worse_of_two_paths_in_both_orders(pair):
    assert min(bench_flow.path_slacks(report("fast", "min", *pair), "fast")) == pytest.approx(0.3)


@pytest.mark.parametrize("setup, hold, expected", [(0.2, 0.9, 0.2), (0.9, 0.2, 0.2)])
def test_worse_of_setup_and_hold_in_both_orders(tmp_path, setup, hold, expected):
    write_reports(tmp_path, {**CLEAN, ("slow", "max"): (setup,), ("fast", "min"): (hold,)})
    assert bench_flow.worst_slack(tmp_path)[1] == pytest.approx(expected)


def test_missing_report_fails(tmp_path):
    write_reports(tmp_path, CLEAN)
    (tmp_path / "sta_fast_min.rpt").unlink()
    with pytest.raises(InputError):
        bench_flow.worst_slack(tmp_path)


@pytest.mark.parametrize("text", [
    "",                                                               # no path
    "No paths found.\n",
    report("slow", "max", 1.0).replace("1.000   slack", "1,000   slack"),   # garbled number
    report("slow", "max", 1.0).replace("slack (MET)", "slack (VIOLATED)"),  # state against sign
    report("fast", "max", 1.0),                                       # another corner's report
    report("slow", "max", 1.0).replace("Corner: slow\n", ""),        # no corner
    report("slow", "max", 1.0, 2.0).replace("Startpoint: rst_n_1\n", ""),  # a slack without its path
])
def test_garbled_report_fails(text):
    with pytest.raises(InputError):
        bench_flow.path_slacks(text, "slow")


def test_drc_count():
    assert bench_flow.drc_count("") == 0
    text = ("violation type: Short\n\tsrcs: net:_12_ net:VDD\n\tbbox = ( 40.1, 52.3 ) - ( 40.3, 52.5 ) on Layer Metal2\n"
            "violation type: Metal2.MinSpacing\n\tsrcs: net:sdo\n")
    assert bench_flow.drc_count(text) == 2
    with pytest.raises(InputError):
        bench_flow.drc_count("[ERROR DRT-0001] something went wrong\n")


def test_antenna_count():
    log = "[INFO DRT-0157] Number of guides:     461\n[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert bench_flow.antenna_count(log) == 3
    for bad in ("", "[INFO ANT-0002] Found three net violations.\n",
                "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 0 net violations.\n"):
        with pytest.raises(InputError):
            bench_flow.antenna_count(bad)


def test_missing_drc_report_fails(tmp_path):
    (tmp_path / "report.log").write_text("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(InputError):
        bench_flow.violations(tmp_path)
    (tmp_path / "drc.rpt").write_text("violation type: Short\n")
    assert bench_flow.violations(tmp_path) == (1, 0)


def test_bench_prints_figures_and_fails_on_missing_reports(tmp_path, capsys):
    write_reports(tmp_path, CLEAN)
    (tmp_path / "report.log").write_text("[INFO ANT-0002] Found 2 net violations.\n")
    (tmp_path / "drc.rpt").write_text("violation type: Short\n")
    assert bench_flow.main(["--reports", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "worst_slack_ns = 0.175" in lines and "violations = 3" in lines
    (tmp_path / "drc.rpt").unlink()
    assert bench_flow.main(["--reports", str(tmp_path)]) == 1
