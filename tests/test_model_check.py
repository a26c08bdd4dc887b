import json

import pytest

from lonknob import model_check, model_sweep


def rows(delay=lambda t, s: 20.0 - 2 * t, slew=lambda t, s: 0.01 * (t + 1)):
    return [{"tail_code": t, "s2_code": s, "extracted_rise_ns": delay(t, s), "extracted_fall_ns": delay(t, s) / 2,
             "o1_slew_v_per_ns": slew(t, s), "model_rise_ns": delay(t, s), "model_fall_ns": delay(t, s) / 2}
            for t in range(8) for s in range(4)]


def test_ordered_codes_pass():
    assert model_check.misses(rows()) == []


def test_swapped_tail_legs_fail_with_the_fault_text():
    # code 4 gets the current of code 1 and code 1 that of code 4, as with legs t0 and t2 swapped
    swap = {1: 4, 4: 1}
    found = model_check.misses(rows(delay=lambda t, s: 20.0 - 2 * swap.get(t, t),
                                    slew=lambda t, s: 0.01 * (swap.get(t, t) + 1)))
    assert found and all("is not monotonic in tail code" in line for line in found)
    assert any("tail code 3," in line for line in found)


def test_a_step_inside_the_tolerance_passes_and_beyond_it_fails():
    inside = rows(delay=lambda t, s: 20.0 if t in (2, 3) else 20.0 - 2 * t)
    assert model_check.misses(rows(delay=lambda t, s: 20.0 - 2 * t + (0.39 if t == 3 else 0))) == []
    assert model_check.misses(inside)


def test_missing_code_fails():
    with pytest.raises(ValueError):
        model_check.misses(rows()[1:])


def test_garbled_file_is_exit_2(tmp_path):
    path = tmp_path / "model.json"
    path.write_text("{not json")
    assert model_check.main([str(path)]) == 2
    assert model_check.main([str(tmp_path / "missing.json")]) == 2


def test_check_reads_its_file(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"codes": rows()}))
    assert model_check.main([str(path)]) == 0


@pytest.mark.parametrize("first", [0, 1])
def test_sweep_worst_in_both_orders(first):
    table = rows()
    table[first]["model_rise_ns"] *= 1.1
    table[1 - first]["model_fall_ns"] *= 1.2
    error, tail_code, s2_code, edge = model_sweep.worst(table)
    assert error == pytest.approx(20.0)
    assert (tail_code, s2_code, edge) == (0, 1 - first, "fall")


def order_rows(current):
    """Rows of the short bench's codes from their tail currents (uA): delay falls and slew rises with it."""
    return [{"tail_code": t, "s2_code": s, "extracted_rise_ns": 190.0 / current[t], "extracted_fall_ns": 130.0 / current[t],
             "o1_slew_v_per_ns": 0.002 * current[t]} for t, s in model_check.ORDER_CODES]


def test_short_bench_codes_pass_alone():
    assert model_check.misses(order_rows({3: 16.0, 4: 20.0}), model_check.ORDER_CODES) == []


@pytest.mark.parametrize("reverse", [False, True])
def test_short_bench_catches_the_swapped_legs_in_either_row_order(reverse):
    # legs t0 and t2 swapped: code 3 gets 28 uA and code 4 gets 8 uA
    table = order_rows({3: 28.0, 4: 8.0})
    found = model_check.misses(table[::-1] if reverse else table, model_check.ORDER_CODES)
    assert len(found) == 3 and all("is not monotonic in tail code at s2 code 2" in line for line in found)
    assert all("tail code 3," in line for line in found)


def test_short_bench_step_of_a_factor_of_two_each_way():
    assert model_check.misses(order_rows({3: 10.0, 4: 20.0}), model_check.ORDER_CODES) == []
    assert len(model_check.misses(order_rows({3: 20.0, 4: 10.0}), model_check.ORDER_CODES)) == 3


@pytest.mark.parametrize("missing", [0, 1])
def test_a_missing_short_bench_code_fails(tmp_path, missing):
    table = order_rows({3: 16.0, 4: 20.0})
    del table[missing]
    with pytest.raises(ValueError):
        model_check.misses(table, model_check.ORDER_CODES)
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"codes": table}))
    assert model_check.main(["--order", str(path)]) == 2


def test_short_bench_file_passes_and_fails_by_main(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"codes": order_rows({3: 16.0, 4: 20.0})}))
    assert model_check.main(["--order", str(path)]) == 0
    # the whole sweep needs all 32 codes
    assert model_check.main([str(path)]) == 2
    path.write_text(json.dumps({"codes": order_rows({3: 28.0, 4: 8.0})}))
    assert model_check.main(["--order", str(path)]) == 1


def test_order_judges_its_codes_in_a_whole_sweep():
    # a step against the order at s2 code 0 is not among the short bench's codes
    table = rows(delay=lambda t, s: 20.0 - 2 * t + (5.0 if (t, s) == (6, 0) else 0))
    assert model_check.misses(table)
    assert model_check.misses(table, model_check.ORDER_CODES) == []


@pytest.mark.parametrize("codes", [((3, 2), (5, 2)), ((4, 2),), ((3, 2), (4, 2), (4, 1)), ((8, 2), (7, 2))])
def test_codes_with_a_gap_or_alone_fail(codes):
    with pytest.raises(ValueError):
        model_check.misses(rows(), codes)


@pytest.mark.parametrize("value", [float("nan"), None, "8.4"])
def test_garbled_figure_fails(value):
    table = order_rows({3: 16.0, 4: 20.0})
    table[0]["extracted_fall_ns"] = value
    with pytest.raises(ValueError):
        model_check.misses(table, model_check.ORDER_CODES)


def test_code_twice_fails():
    table = order_rows({3: 16.0, 4: 20.0})
    with pytest.raises(ValueError):
        model_check.misses(table + table[:1], model_check.ORDER_CODES)
