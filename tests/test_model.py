import math

import pytest

from lonknob import characterise, model_fit, sweep


def test_characterisation_input_known_points():
    points = characterise.pwl(((0.0, -0.1), (2e-9, -0.01), (20e-9, 0.01)), 1e-9).split()
    assert points == ["0n", "-0.1", "2n", "-0.1", "3n", "-0.01", "20n", "-0.01", "21n", "0.01"]


def test_records_read_fields():
    log = "rec char k18_m s1_sr=-2.9E+07 t2_sr=2.5893E-08\nrec done\n"
    assert characterise.records(log, "char") == {"k18_m": {"s1_sr": -2.9e7, "t2_sr": 2.5893e-8}}


@pytest.mark.parametrize("line", ["rec char k18_m s1_sr= t2_sr=1", "rec char k18_m s1_sr=abc", "rec char k18_m s1_sr",
                                  "rec char k18_m s1_sr=nan"])
def test_garbled_or_missing_field_fails(line):
    with pytest.raises(sweep.SimulationError):
        characterise.records(line + "\n", "char")


def test_record_printed_twice_fails():
    with pytest.raises(sweep.SimulationError):
        characterise.records("rec block k1_m trip=0\nrec block k1_m trip=0\n", "block")


def test_side_fit_recovers_gm_and_limit():
    gm, limit = 150e-6, 12e-6
    small = limit * math.tanh(gm * 0.05 / limit)
    large = limit * math.tanh(gm * 0.4 / limit)
    found_gm, found_limit = model_fit.fit_side(0.05, small, 0.4, large)
    assert found_gm == pytest.approx(gm, rel=1e-3)
    assert found_limit == pytest.approx(limit, rel=1e-3)


def test_side_fit_rejects_a_wrong_sign():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_side(0.05, -1e-6, 0.4, 2e-6)


def test_errors_known_answer_and_factor_of_two():
    transistors = {0: {"rise": 10.0, "fall": 20.0}}
    errors = model_fit.errors(transistors, {0: {"rise": 11.0, "fall": 40.0}})
    assert errors[(0, "rise")] == pytest.approx(10.0)
    assert errors[(0, "fall")] == pytest.approx(100.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_error_in_both_orders(order):
    transistors = {k: {"rise": 10.0, "fall": 10.0} for k in order}
    model = {order[0]: {"rise": 10.5, "fall": 10.0}, order[1]: {"rise": 10.0, "fall": 13.0}}
    errors = model_fit.errors(transistors, model)
    assert max(errors, key=errors.get) == (order[1], "fall")


def test_swapped_edges_show():
    errors = model_fit.errors({0: {"rise": 10.0, "fall": 5.0}}, {0: {"rise": 5.0, "fall": 10.0}})
    assert max(errors.values()) == pytest.approx(100.0)


@pytest.mark.parametrize("model", [{}, {0: {"rise": None, "fall": 1.0}}])
def test_missing_code_or_edge_fails(model):
    with pytest.raises(model_fit.FitError):
        model_fit.errors({0: {"rise": 1.0, "fall": 1.0}}, model)
