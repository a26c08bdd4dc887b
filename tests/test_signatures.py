import math

import numpy as np
import pytest

from conftest import ROOT
from lonknob import InputError, signatures

THRESHOLD = ROOT / "tests" / "cases" / "threshold"
TRIM = ROOT / "tests" / "cases" / "trim"
DEMO = ROOT / "tests" / "cases" / "demo" / "dies.csv"


def test_old_call_returns_the_four_only():
    names, values = signatures.read(THRESHOLD / "dies.csv")
    assert names == ["tt_typ_seed_1", "ss_wcs_seed_2", "ff_bcs_seed_3"]
    assert values.shape == (3, 4)
    assert values[0].tolist() == [1.519728, 1.819885, 0.794149, 0.794409]


def test_both_reads_given():
    names, values, extra = signatures.read(THRESHOLD / "dies.csv", optional=True)
    assert extra.shape == (3, 2)
    assert extra[:, 0].tolist() == [0.0040699, -0.0014655, -0.0000129]  # vtrip_0, either sign
    assert extra[:, 1].tolist() == [0.0047878, 0.006316, 0.0037946]  # vthr


def test_reads_in_any_column_order():
    reference = signatures.read(THRESHOLD / "dies.csv", optional=True)
    reordered = signatures.read(THRESHOLD / "reordered.csv", optional=True)
    assert reordered[0] == reference[0]
    assert np.array_equal(reordered[1], reference[1]) and np.array_equal(reordered[2], reference[2])


def test_empty_cells_are_reads_not_made():
    names, values, extra = signatures.read(THRESHOLD / "partial.csv", optional=True)
    assert not np.isnan(extra[0]).any()
    assert math.isnan(extra[1, 0]) and extra[1, 1] == 0.006316
    assert extra[2, 0] == -0.0000129 and math.isnan(extra[2, 1])


def test_one_column_alone():
    names, values, extra = signatures.read(THRESHOLD / "vtrip_only.csv", optional=True)
    assert extra[:, 0].tolist() == [0.0040699, -0.0014655, -0.0000129]
    assert np.isnan(extra[:, 1]).all()


@pytest.mark.parametrize("path", [DEMO, TRIM / "good.csv"])
def test_a_table_without_the_columns(path):
    names, values = signatures.read(path)
    again, same, extra = signatures.read(path, optional=True)
    assert again == names and np.array_equal(same, values)
    assert extra.shape == (len(names), 2) and np.isnan(extra).all()


@pytest.mark.parametrize("name, words", [
    ("vtrip_millivolts.csv", ["line 4", "column vtrip_0", "2.1389", "millivolts"]),
    ("vtrip_below_vmin.csv", ["line 3", "column vtrip_0", "-0.2", "-0.1..4"]),
    ("vthr_not_a_number.csv", ["line 4", "column vthr", "5.0e-3V", "not a number"]),
    ("vthr_nan.csv", ["line 3", "column vthr", "not finite"]),
    ("vthr_duplicated.csv", ["line 2", "column 8", "duplicated column 'vthr'"]),
])
def test_garbled_reads_fail(name, words):
    for optional in (False, True):
        with pytest.raises(InputError) as error:
            signatures.read(THRESHOLD / name, optional=optional)
        message = str(error.value)
        assert name in message and "\n" not in message
        for word in words:
            assert word in message


def test_an_empty_cell_among_the_four_fails(tmp_path):
    path = tmp_path / "empty_cell.csv"
    path.write_text("die,vcs_0,vcs_300,vdio_0,vdio_300,vtrip_0\ntt,1.52,,0.80,0.80,0.001\n")
    with pytest.raises(InputError, match="line 2, column vcs_300: '' is not a number"):
        signatures.read(path, optional=True)


def test_an_unknown_column_still_fails(tmp_path):
    path = tmp_path / "vtrip.csv"
    path.write_text("die,vcs_0,vcs_300,vdio_0,vdio_300,vtrip\ntt,1.52,1.82,0.80,0.80,0.001\n")
    with pytest.raises(InputError, match="unexpected column 'vtrip'"):
        signatures.read(path)
