import pytest

from lonknob.bench_chosen import worst


@pytest.mark.parametrize("order", [("rise_vcm0", "fall_vcm300"), ("fall_vcm300", "rise_vcm0")])
def test_worst_edge_in_both_orders(order):
    delays = dict(zip(order, (12.0, 24.0)))
    assert worst(delays) == 24.0


def test_unresolved_edge_gives_no_figure():
    assert worst({"rise_vcm0": 12.0, "fall_vcm0": None}) is None
    assert worst({}) is None
