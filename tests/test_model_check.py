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
