import pytest

from lonknob import plot_threshold

CSV = """row,where,value,unit,netlist
threshold_trimmed_10,ss temp=-40,0.4,mV,extracted
threshold_untrimmed_10,ss temp=-40,1.9,mV,extracted
threshold_trimmed_10_27c,ss temp=27,0.1,mV,extracted
threshold_current,ss temp=125,0.8,uA,extracted
"""


def test_reads_the_binding_rows_by_kind_corner_and_target(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV)
    found = plot_threshold.read(path)
    assert found == {("trimmed", "ss"): {10: 0.4}, ("untrimmed", "ss"): {10: 1.9}}


def test_a_file_without_the_rows_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nthreshold_current,ss,0.8,uA,x\n")
    with pytest.raises(SystemExit, match="no threshold_trimmed"):
        plot_threshold.read(path)
