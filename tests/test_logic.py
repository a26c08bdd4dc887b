import pytest

from lonknob import InputError, bench_logic

RUN = ("FAIL reset code is (3,2), n = 10, thr_en = 0, selects 00; expected (4,2), n = 10, thr_en = 0, selects 00\n"
       "checks = 1221\nfailures = 35\n")


def test_known_count():
    assert bench_logic.failures(RUN) == 35
    assert bench_logic.failures("checks = 1221\nfailures = 0\n") == 0


def test_simulator_lines_around_the_counts():
    text = "VCD info: dumpfile opened\nchecks = 5\nfailures = 2\ntb/lk_trim_tb.sv:149: $finish called at 5670000 (1ps)\n"
    assert bench_logic.failures(text) == 2


@pytest.mark.parametrize("text", [
    "checks = 1221\n",                              # no failures line
    "",                                             # no output
    "checks = 1221\nfailures = two\n",              # garbled
    "checks = 1221\nfailures = -1\n",               # not a count
    "checks = 1221\nfailures = 0\nfailures = 0\n",  # twice
    "checks = 1221\nfailures = 3 of 1221\n",        # trailing words
    "failures = 0\n",                               # no checks line
    "checks = 0\nfailures = 0\n",                   # nothing checked
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(InputError):
        bench_logic.failures(text)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(InputError):
        bench_logic.run(["no-such-simulator-here", "-V"], tmp_path)


def test_failed_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a;\nendmodule\n")
    with pytest.raises(InputError):
        bench_logic.run(["iverilog", "-g2012", "-o", str(tmp_path / "x.vvp"), str(broken)], tmp_path)


def project(tmp_path, rtl, testbench):
    for name, text in (("rtl/lk_trim.sv", rtl), ("tb/lk_trim_tb.sv", testbench)):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text(text)
    return tmp_path


def test_bench_exits_non_zero_on_a_compile_error(tmp_path, monkeypatch):
    monkeypatch.chdir(project(tmp_path, "module lk_trim (input logic a;\nendmodule\n", "module lk_trim_tb;\nendmodule\n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench_logic.main() == 1


def test_bench_exits_non_zero_without_a_failures_line(tmp_path, monkeypatch):
    silent = 'module lk_trim_tb;\ninitial begin $display("checks = 3"); $finish; end\nendmodule\n'
    monkeypatch.chdir(project(tmp_path, "module lk_trim;\nendmodule\n", silent))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench_logic.main() == 1


def test_bench_prints_the_count(tmp_path, monkeypatch, capsys):
    counting = 'module lk_trim_tb;\ninitial begin $display("checks = 3"); $display("failures = 1"); $finish; end\nendmodule\n'
    monkeypatch.chdir(project(tmp_path, "module lk_trim;\nendmodule\n", counting))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench_logic.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 1"]
