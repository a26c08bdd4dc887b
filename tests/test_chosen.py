import pytest

from lonknob.bench_chosen import edges, supply_ratio, worst


@pytest.mark.parametrize("order", [("rise_vcm0", "fall_vcm300"), ("fall_vcm300", "rise_vcm0")])
def test_worst_edge_in_both_orders(order):
    delays = dict(zip(order, (12.0, 24.0)))
    assert worst(delays) == 24.0


def test_unresolved_edge_gives_no_figure():
    assert worst({"rise_vcm0": 12.0, "fall_vcm0": None}) is None
    assert worst({}) is None


def four(rise0, fall0, rise3, fall3):
    return {"rise_vcm0": rise0, "fall_vcm0": fall0, "rise_vcm300": rise3, "fall_vcm300": fall3}


def test_supply_ratio_known_answer():
    low = four(10.0, 20.0, 12.0, 16.0)  # worst 20 ns at 2.5 V
    high = four(9.0, 15.0, 11.0, 18.0)  # worst 18 ns at 3.6 V
    assert supply_ratio(low, high) == pytest.approx(0.9)
    assert supply_ratio(high, low) == pytest.approx(20.0 / 18.0)  # the supplies swapped: above 1


KEYS = ("rise_vcm0", "fall_vcm0", "rise_vcm300", "fall_vcm300")


@pytest.mark.parametrize("keys", [KEYS, KEYS[::-1]])
def test_supply_ratio_takes_the_worst_of_each_supply_in_both_orders(keys):
    low = dict(zip(keys, (5.0, 8.0, 25.0, 7.0)))
    high = dict(zip(keys, (30.0, 8.0, 6.0, 7.0)))
    assert supply_ratio(low, high) == pytest.approx(30.0 / 25.0)


@pytest.mark.parametrize("side", [0, 1])
def test_supply_ratio_missing_delay_fails(side):
    pair = [four(10.0, 20.0, 12.0, 16.0), four(9.0, 15.0, 11.0, 18.0)]
    pair[side]["fall_vcm300"] = None
    assert supply_ratio(*pair) is None
    assert supply_ratio(four(10.0, 20.0, 12.0, 16.0), {}) is None


def test_edges_of_a_supply_from_parsed_records():
    delays = {f"k18_3v6_{vcm}": {"trip_mv": 0.1, "rise": 1.0 + i, "fall": 2.0 + i}
              for i, vcm in enumerate(("vcm0", "vcm300"))}
    assert edges(delays, 18, "3v6") == four(1.0, 2.0, 2.0, 3.0)
    delays = {f"k5_{vcm}": {"rise": 4.0, "fall": None} for vcm in ("vcm0", "vcm300")}
    assert edges(delays, 5, "")["fall_vcm300"] is None
