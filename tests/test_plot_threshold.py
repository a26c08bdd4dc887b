import pytest

from lonknob import InputError, plot_threshold

CSV = """row,where,value,unit,netlist
threshold_trimmed_10,ss temp=-40,0.4,mV,extracted
threshold_untrimmed_10,ss temp=-40,1.9,mV,extracted
threshold_trimmed_30,ff_rwcs temp=125,0.7,mV,extracted
threshold_trimmed_0,tt,,mV,extracted
threshold_trimmed_10_27c,ss temp=27,0.1,mV,extracted
threshold_current,ss temp=125,0.8,uA,extracted
"""


def written(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_reads_the_binding_rows_by_kind_corner_and_target(tmp_path):
    found, views = plot_threshold.read(written(tmp_path, CSV))
    # the 27 C rows and the other figures are left out; a row without its value is no point
    assert found == {("trimmed", "ss"): {10: 0.4}, ("untrimmed", "ss"): {10: 1.9}, ("trimmed", "ff_rwcs"): {30: 0.7}}
    assert views == ["extracted"]


@pytest.mark.parametrize("text, words", [
    ("row,where,value,unit,netlist\nthreshold_current,ss,0.8,uA,x\n", "no threshold_trimmed"),
    ("", "no threshold_trimmed"),
    ("row,where,value,unit,netlist\nthreshold_trimmed_10,ss,0.4O,mV,extracted\n",
     "line 2: threshold_trimmed_10 value '0.4O'"),
    ("row,where,value,unit,netlist\nthreshold_trimmed_10,ss,nan,mV,extracted\n", "not finite"),
    ("row,where,value,unit,netlist\nthreshold_trimmed_10,ss,400,uV,extracted\n", "in 'uV', expected mV"),
    ("row,where,value,unit,netlist\nthreshold_trimmed_10,,0.4,mV,extracted\n", "names no corner"),
    ("row,where,value,unit,netlist\nthreshold_trimmed_10,ss temp=-40,0.4,mV,x\n"
     "threshold_trimmed_10,ss temp=125,0.5,mV,x\n", "line 3: threshold_trimmed_10 at ss given twice"),
    ("row,place,value\nthreshold_trimmed_10,ss,0.4\n", "no column 'where'"),
])
def test_bad_files_fail(tmp_path, text, words):
    path = written(tmp_path, text)
    with pytest.raises(InputError, match=words) as error:
        plot_threshold.read(path)
    assert str(path) in str(error.value)


def test_command_fails_before_plotting(tmp_path, capsys):
    out = tmp_path / "plot.png"
    assert plot_threshold.main([str(tmp_path / "none.csv"), str(out)]) == 1
    err = capsys.readouterr().err
    assert "no such file" in err and len(err.strip().splitlines()) == 1
    assert not out.exists()


def test_room_reads_the_27c_rows_only(tmp_path):
    found, _ = plot_threshold.read(written(tmp_path, CSV), "room")
    assert found == {("trimmed", "ss"): {10: 0.1}}
    with pytest.raises(InputError, match="no threshold_trimmed_T_27c"):
        plot_threshold.read(written(tmp_path, "row,where,value,unit,netlist\nthreshold_trimmed_10,ss,0.4,mV,x\n"), "room")
