import pytest

from conftest import ROOT
from lonknob import InputError, signatures

TRIM = ROOT / "tests" / "cases" / "trim"


def test_a_good_table():
    names, values = signatures.read(TRIM / "good.csv")
    assert values.shape == (len(names), 4)
    assert len(set(names)) == len(names)


def test_columns_in_any_order(tmp_path):
    path = tmp_path / "reordered.csv"
    path.write_text("vdio_300,die,vcs_300,vdio_0,vcs_0\n0.7917,tt,1.6615,0.7918,1.4333\n")
    names, values = signatures.read(path)
    assert names == ["tt"]
    assert values[0].tolist() == [1.4333, 1.6615, 0.7918, 0.7917]  # SIGNATURES order


def test_an_empty_cell_among_the_four_fails(tmp_path):
    path = tmp_path / "empty_cell.csv"
    path.write_text("die,vcs_0,vcs_300,vdio_0,vdio_300\ntt,1.52,,0.80,0.80\n")
    with pytest.raises(InputError, match="line 2, column vcs_300: '' is not a number"):
        signatures.read(path)


def test_millivolts_given_as_volts_fail(tmp_path):
    path = tmp_path / "millivolts.csv"
    path.write_text("die,vcs_0,vcs_300,vdio_0,vdio_300\ntt,1520,1820,800,800\n")
    with pytest.raises(InputError, match="millivolts given as volts"):
        signatures.read(path)


@pytest.mark.parametrize("column", ["vtrip", "vthr", "vtrip_0"])
def test_a_column_it_does_not_read_fails(tmp_path, column):
    # the trip columns are lonknob.select's; this reader takes the four signatures only
    path = tmp_path / "extra.csv"
    path.write_text(f"die,vcs_0,vcs_300,vdio_0,vdio_300,{column}\ntt,1.52,1.82,0.80,0.80,0.001\n")
    with pytest.raises(InputError, match=f"unexpected column '{column}'"):
        signatures.read(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        signatures.read(tmp_path / "none.csv")
