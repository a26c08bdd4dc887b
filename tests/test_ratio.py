import json

import pytest

from lonknob import InputError, ratio
from lonknob.codes import FIGURES


def table(scale=1.0, figure=None, value=None):
    rows = {}
    for k in ("0", "18", "31"):
        rows[k] = {name: 10.0 * scale for name in FIGURES}
        rows[k]["idd"] = 30.0
    if figure:
        rows["18"][figure] = value
    return rows


def views(extracted_tt):
    schematic = {corner: table() for corner in ratio.CORNERS}
    extracted = {corner: table(1.1) for corner in ratio.CORNERS}
    extracted["tt"] = extracted_tt
    return schematic, extracted


def test_largest_ratio_per_figure_in_both_orders():
    largest, rows = ratio.ratios(*views(table(1.1, "rise_hot", 13.0)))
    assert largest["rise_hot"] == pytest.approx(1.3)
    assert largest["fall_cold"] == pytest.approx(1.1)
    assert largest["idd"] == pytest.approx(1.0)
    assert len(rows) == 3 * 3 * len(FIGURES)
    low, _ = ratio.ratios(*views(table(1.1, "rise_hot", 5.0)))
    assert low["rise_hot"] == pytest.approx(1.1)


def test_a_corner_missing_from_one_view_fails():
    schematic, extracted = views(table(1.1))
    del extracted["ss"]
    with pytest.raises(InputError, match="ss"):
        ratio.ratios(schematic, extracted)


def record(path, corner, rows):
    path.write_text(json.dumps({"corner": corner, "figures": rows}))
    return path


def test_write_sets_layout_ratio_and_report(tmp_path):
    coefficients = tmp_path / "coefficients.json"
    coefficients.write_text(json.dumps({"layout_ratio": {name: 1.0 for name in FIGURES}, "other": 1}))
    schematic = [record(tmp_path / f"s_{c}.json", c, table()) for c in ratio.CORNERS]
    extracted = [record(tmp_path / f"e_{c}.json", c, table(1.2)) for c in ratio.CORNERS]
    ratio.write(coefficients, tmp_path / "report.md", schematic, extracted)
    data = json.loads(coefficients.read_text())
    assert data["layout_ratio"]["fall_hot"] == pytest.approx(1.2) and data["other"] == 1
    assert "| fall_hot | 1.2000 |" in (tmp_path / "report.md").read_text()


@pytest.mark.parametrize("text", ["", "{", '{"corner": "tt"}', '{"corner": "tt", "figures": {"0": {}}}'])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "bad.json"
    path.write_text(text)
    with pytest.raises(InputError):
        ratio.load(path)


def test_zero_or_missing_figure_fails(tmp_path):
    with pytest.raises(InputError, match="rise_cold"):
        ratio.load(record(tmp_path / "zero.json", "tt", table(1.0, "rise_cold", 0.0)))
    rows = table()
    del rows["31"]["fall_hot"]
    with pytest.raises(InputError):
        ratio.load(record(tmp_path / "missing.json", "tt", rows))


def test_unresolved_delay_fails():
    delays = {f"k{k}_{t}": {"rise": 5.0, "fall": 6.0} for k in (0, 18, 31) for t in ("cold", "hot")}
    delays["k31_hot"]["fall"] = None
    with pytest.raises(ratio.sweep.SimulationError, match="fall at hot"):
        ratio.figures({"k0": 1.0, "k18": 2.0, "k31": 3.0}, delays)
