import copy
import math

import pytest

from lonknob import characterise, model_fit, sweep

# code (4,2) at tt as the model bench measured it on the extracted core
RUN = {"code": 18,
       "block": {"vsw": 0.754311, "o1a": 0.76628, "o2a": 0.264068, "o1b": 0.741932, "o2b": 1.29732, "trip": 0.00025,
                 "vth": 0.697315},
       "seg": {"o1_m100": 0.956434, "o2_m100": 0.074016, "o1_p10": 0.736893, "o2_p10": 1.54074, "o1_p100": 0.734201,
               "o2_p100": 1.69014, "o1_m10": 0.799368, "o2_m10": 0.108124},
       "edges": {"rise": {"s1": 5.1096, "s2": 3.3295, "s3": 2.2125, "delay": 10.6516},
                 "fall": {"s1": 0.118, "s2": 3.392, "s3": 4.477, "delay": 7.987}}}


def test_records_read_fields():
    log = "rec seg k18_m t1_rise=2.5893E-08 o1_m100=0.95\nrec done\n"
    assert characterise.records(log, "seg") == {"k18_m": {"t1_rise": 2.5893e-8, "o1_m100": 0.95}}


@pytest.mark.parametrize("line", ["rec seg k18_m t1_rise= t2_rise=1", "rec seg k18_m t1_rise=abc",
                                  "rec seg k18_m t1_rise", "rec seg k18_m t1_rise=nan"])
def test_garbled_or_missing_field_fails(line):
    with pytest.raises(sweep.SimulationError):
        characterise.records(line + "\n", "seg")


def test_record_printed_twice_fails():
    with pytest.raises(sweep.SimulationError):
        characterise.records("rec block k1_m vsw=0\nrec block k1_m vsw=0\n", "block")


def test_segments_known_answer():
    crossings = {"t1_rise": 30e-9, "t2_rise": 34e-9, "t1_fall": 171e-9, "t2_fall": 175e-9}
    delay = {"in_rise": 21e-9, "out_rise": 36e-9, "in_fall": 170e-9, "out_fall": 180e-9}
    found = characterise.segments(crossings, delay)
    assert found["rise"] == pytest.approx({"s1": 9.0, "s2": 4.0, "s3": 2.0, "delay": 15.0})
    assert found["fall"] == pytest.approx({"s1": 1.0, "s2": 4.0, "s3": 5.0, "delay": 10.0})


def test_solve_known_answer():
    assert model_fit._solve(((2.0, 1.0), (1.0, 3.0)), (5.0, 10.0)) == pytest.approx((1.0, 3.0))


def test_balance_puts_both_nodes_at_rest_at_the_levels():
    p = dict(model_fit.initial(RUN, 3.3), a1=1.0)
    seg = RUN["seg"]
    for vd, level in ((-0.1, "m100"), (0.1, "p100")):
        v1, v2 = seg[f"o1_{level}"], seg[f"o2_{level}"]
        assert abs(model_fit.out_of_o1(p, vd, v1, v2)) < 1e-3 * p["i1"]
        assert abs(model_fit.out_of_o2(p, v1, v2)) < 1e-3 * p["i1"]
    assert p["ih1"] > 0 and p["il1"] > 0 and p["ih2"] >= 0 and p["il2"] > 0


def test_initial_rejects_a_negative_segment():
    run = copy.deepcopy(RUN)
    run["edges"]["rise"]["s2"] = -0.5
    with pytest.raises(model_fit.FitError):
        model_fit.initial(run, 3.3)


def test_update_moves_each_parameter_the_right_way_by_the_right_factor():
    p = model_fit.initial(RUN, 3.3)
    model = copy.deepcopy(RUN["edges"])
    model["rise"]["s1"] *= 2  # stage one twice too slow: o1's capacitance halves
    model["rise"]["s3"] *= 0.5  # output twice too fast: taur doubles
    q = model_fit.update(p, RUN, model)
    assert q["c1"] / p["c1"] == pytest.approx(0.5, rel=1e-6)
    assert q["gm1"] == pytest.approx(p["gm1"])
    assert q["taur"] / p["taur"] == pytest.approx(2.0, rel=1e-6)
    assert q["tauf"] == pytest.approx(p["tauf"])
    assert q["iup"] == pytest.approx(p["iup"])


@pytest.mark.parametrize("ratio", [0.05, 0.3])
def test_clamp_slope_known_answer(ratio):
    # a clamp carrying ratio of its current 0.1 V inside its full level falls an e-fold every
    # 0.1 / ln(1 / ratio) V
    assert model_fit._slope(0.9, 0.8, ratio) == pytest.approx(0.1 / math.log(1 / ratio))
    assert model_fit._slope(0.9, 0.8, 0.3) > model_fit._slope(0.9, 0.8, 0.05)


def test_clamp_slope_out_of_reach_takes_the_softest():
    assert model_fit._slope(0.9, 0.95, 0.3) == model_fit.CLAMP_SLOPES[1]
    assert model_fit._slope(0.9, 0.8, 1.5) == model_fit.CLAMP_SLOPES[1]


def test_balance_reads_the_levels_of_its_overdrive():
    # the same levels named for a 20 mV transient give clamps that hold o1 at rest there too, and
    # a 20 mV run without its levels fails
    run = dict(RUN, overdrive=0.02)
    run["seg"] = {(name[:-2] + "20" if name.endswith(("_p10", "_m10")) else name): value
                  for name, value in RUN["seg"].items()}
    p = dict(model_fit.initial(run, 3.3), a1=1.0)
    for vd, v1, v2 in ((-0.1, RUN["seg"]["o1_m100"], RUN["seg"]["o2_m100"]),
                       (0.1, RUN["seg"]["o1_p100"], RUN["seg"]["o2_p100"])):
        assert abs(model_fit.out_of_o1(p, vd, v1, v2)) < 1e-3 * p["i1"]
    with pytest.raises(KeyError):
        model_fit.initial(dict(RUN, overdrive=0.02), 3.3)


def test_fit_step_is_the_fixtures_at_its_overdrive():
    # benches/fixture.sp at edge_window 70 ns: -100 mV, +10 mV at 20 ns, +100 mV at 90 ns, -10 mV at 170 ns
    assert characterise._pwl_words(0.01) == "0 -0.1 20n -0.1 21n 0.01 90n 0.01 91n 0.1 170n 0.1 171n -0.01 240n -0.01"
    assert characterise._pwl_words(0.02).split()[5] == "0.02"
    assert characterise._pwl_words(0.02).split()[13] == "-0.02"


def test_update_swapped_edges_move_the_other_side():
    p = model_fit.initial(RUN, 3.3)
    model = copy.deepcopy(RUN["edges"])
    model["fall"]["s3"] *= 2
    q = model_fit.update(p, RUN, model)
    assert q["tauf"] / p["tauf"] == pytest.approx(0.5, rel=1e-6)
    assert q["taur"] == pytest.approx(p["taur"])


def test_segment_miss_known_answer():
    model = copy.deepcopy(RUN["edges"])
    assert model_fit.segment_miss(RUN["edges"], model) == pytest.approx(0.0)
    model["fall"]["s3"] += 0.7987
    model["fall"]["delay"] += 0.7987
    assert model_fit.segment_miss(RUN["edges"], model) == pytest.approx(10.0)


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


def test_characterised_o1_slew_known_answer():
    table = characterise.characterised({18: RUN})
    row = table["codes"][0]
    assert (row["tail_code"], row["s2_code"]) == (4, 2)
    assert row["o1_slew_v_per_ns"] == pytest.approx((0.956434 - 0.754311) / 5.1096, abs=1e-5)
    assert row["extracted_rise_ns"] == pytest.approx(10.6516)
    assert math.isclose(row["extracted_fall_ns"], 7.987)


def test_newton_iterations_reads_the_last_count():
    log = "Total iterations = 911\nrec done\nTotal iterations = 8420\nTransient iterations = 5120\n"
    assert characterise.newton_iterations(log) == 8420


@pytest.mark.parametrize("log", ["rec done\n", "Total iterations = \n", "Total iterations = many\n"])
def test_missing_or_garbled_newton_count_fails(log):
    with pytest.raises(sweep.SimulationError):
        characterise.newton_iterations(log)


def test_short_bench_body_has_no_fit_transient_and_counts():
    with_fit = characterise.transistor_body([18, 14], 3.3, 27, 1.2)
    without = characterise.transistor_body([18, 14], 3.3, 27, 1.2, fit=False)
    # each analysis opens with "set ok_NAME = 0" (lonknob.deck.attempt)
    assert [line for line in with_fit if line.startswith("set ok_fit_") and line.endswith("= 0")] == ["set ok_fit_k18_m = 0", "set ok_fit_k14_m = 0"]
    assert not any("fit_k" in line for line in without)
    assert with_fit[-1] == without[-1] == "rusage totiter"
    assert [line for line in without if line.startswith("set ok_vth_") and line.endswith("= 0")] == ["set ok_vth_k18_m = 0"]
