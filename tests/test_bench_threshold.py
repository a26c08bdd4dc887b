import json
from pathlib import Path

import pytest

from lonknob import bench_threshold, sweep, threshold, threshold_train

CASES = Path(__file__).parent / "cases" / "bench_threshold"


def log(name):
    return (CASES / name).read_text()


# RECORDS

def test_parse_reads_trips_in_volts_values_and_an_unbracketed_search_as_none():
    trips, values, iterations = bench_threshold.parse(log("trim.log"))
    assert trips["c0_n23"] == pytest.approx(0.00985) and trips["c1_n37"] == pytest.approx(0.01966)
    assert trips["c1_n50"] is None
    assert values == {"idd_on_low": pytest.approx(25e-6)}
    assert iterations == 1234


@pytest.mark.parametrize("name, message", [("no_done.log", "last record"), ("no_count.log", "iteration count"),
                                           ("fatal.log", "Transient op failed"), ("garbled.log", "not a number"),
                                           ("neither.log", "neither a trip point")])
def test_a_cut_garbled_or_failed_log_fails(name, message):
    with pytest.raises(sweep.SimulationError, match=message):
        bench_threshold.parse(log(name))


def test_a_search_that_a_figure_needs_fails_when_it_did_not_bracket_or_is_absent():
    trips, _, _ = bench_threshold.parse(log("trim.log"))
    with pytest.raises(sweep.SimulationError, match="c1_n50 did not bracket"):
        bench_threshold.needed(trips, "c1_n50")
    with pytest.raises(sweep.SimulationError, match="c0_n51 printed no record"):
        bench_threshold.needed(trips, "c0_n51")


# DECK LINES

def test_code_lines_set_all_six_bits_lsb_first():
    assert bench_threshold.n_lines(37, 1.2) == ["alter vn0 dc = 1.2", "alter vn1 dc = 0", "alter vn2 dc = 1.2",
                                                "alter vn3 dc = 0", "alter vn4 dc = 0", "alter vn5 dc = 1.2"]
    assert bench_threshold.n_lines(63, 1.08)[5] == "alter vn5 dc = 1.08"
    with pytest.raises(ValueError, match="outside"):
        bench_threshold.n_lines(64, 1.2)


def test_enable_line_drives_thr_en_at_vddd():
    assert bench_threshold.enable_lines(1.2) == ["alter vten dc = 1.2"]
    assert bench_threshold.enable_lines(1.2, on=False) == ["alter vten dc = 0"]


def test_a_search_near_the_top_code_runs_offset_and_reports_the_true_trip_point():
    lines = bench_threshold.trip("t", guess=0.045, offset=0.04, keep="kept")
    assert lines[:2] == ['set guess = "0.005"', "set guessed = 1"]  # the guess in the offset frame
    assert "alter vstep dc = 0.04" in lines and lines.count("alter vstep dc = 0") == 1
    assert lines.index("alter vstep dc = 0.04") < lines.index("alter vstep dc = 0")
    assert "let thr_t = trip_t + 0.04" in lines and 'set kept = "$&thr_t"' in lines
    assert 'echo "rec thr t bracket=0"' in lines
    plain = bench_threshold.trip("u")
    assert plain[0] == "set guessed = 0" and "let thr_u = trip_u + 0" in plain


def test_the_offset_goes_only_to_searches_above_30_mv():
    assert bench_threshold.offset_for(0.0301) == bench_threshold.TOP_OFFSET_V
    assert bench_threshold.offset_for(0.0299) == 0.0
    assert bench_threshold.offset_for(None) == 0.0


def test_delay_cases_are_the_chosen_code_and_tail_codes_0_and_1_at_its_stage_two_code():
    assert bench_threshold.delay_cases(3, 2) == {"chosen": (3, 2), "tail0": (0, 2), "tail1": (1, 2)}


# FIGURES

def test_errors_at_each_condition_in_mv_and_the_worse_of_both_in_either_order():
    trips, _, _ = bench_threshold.parse(log("trim.log"))
    errors = bench_threshold.errors_at(trips, {10: 23, 20: 37}, 2, "c")
    assert errors[10] == pytest.approx([-0.15, 0.42]) and errors[20] == pytest.approx([0.31, -0.34])
    assert bench_threshold.worst_abs(errors[10], "10") == pytest.approx(0.42)
    assert bench_threshold.worst_abs(errors[10][::-1], "10") == pytest.approx(0.42)
    assert bench_threshold.worst_abs(errors[20], "20") == pytest.approx(0.34)  # a negative error is the worse
    assert bench_threshold.worst_abs(errors[20][::-1], "20") == pytest.approx(0.34)
    with pytest.raises(sweep.SimulationError, match="c1_n50"):
        bench_threshold.errors_at(trips, {30: 50}, 2, "c")


def test_a_missing_error_fails_the_worst_and_the_mean_square():
    with pytest.raises(sweep.SimulationError, match="missing"):
        bench_threshold.worst_abs([0.1, None], "0")
    with pytest.raises(sweep.SimulationError, match="missing"):
        bench_threshold.worst_abs([], "0")
    with pytest.raises(sweep.SimulationError, match="missing"):
        bench_threshold.mean_square({0: [0.1, None]})


def test_mean_square_over_every_target_and_condition():
    assert bench_threshold.mean_square({0: [1.0, -1.0], 10: [2.0, 0.0]}) == pytest.approx(1.5)


def test_step_and_its_largest_relative_difference_against_the_reference_code():
    trips = {"k42_n0": -0.0075, "k42_n63": 0.04,    # 47.5 mV
             "k00_n0": -0.0080, "k00_n63": 0.040925,  # 48.925 mV, 3 % more
             "k73_n0": -0.0070, "k73_n63": 0.03860}   # 45.6 mV, 4 % less
    steps = {code: bench_threshold.step(trips, f"k{code[0]}{code[1]}") for code in ((4, 2), (0, 0), (7, 3))}
    assert steps[(4, 2)] == pytest.approx(0.0475) and steps[(7, 3)] == pytest.approx(0.0456)
    assert bench_threshold.code_dependence(steps, (4, 2)) == pytest.approx(4.0)
    swapped = {(4, 2): steps[(4, 2)], (0, 0): steps[(7, 3)], (7, 3): steps[(0, 0)]}
    assert bench_threshold.code_dependence(swapped, (4, 2)) == pytest.approx(4.0)
    assert bench_threshold.code_dependence({(4, 2): 0.0475, (0, 0): 0.048925}, (4, 2)) == pytest.approx(3.0)


def test_a_step_needs_both_trip_reads_and_a_positive_reference():
    with pytest.raises(sweep.SimulationError, match="k00_n63"):
        bench_threshold.step({"k00_n0": -0.008, "k00_n63": None}, "k00")
    with pytest.raises(sweep.SimulationError, match="not positive"):
        bench_threshold.code_dependence({(4, 2): -0.001, (0, 0): 0.047}, (4, 2))


def test_worst_delay_in_either_order_and_an_unresolved_edge_fails():
    assert bench_threshold.worst_delay({"rise_cold": 12.0, "fall_hot": 18.5}) == 18.5
    assert bench_threshold.worst_delay({"fall_hot": 18.5, "rise_cold": 12.0}) == 18.5
    with pytest.raises(sweep.SimulationError, match="rise_cold did not resolve"):
        bench_threshold.worst_delay({"rise_cold": None, "fall_hot": 18.5})
    with pytest.raises(sweep.SimulationError, match="no delay"):
        bench_threshold.worst_delay({})


# THE TRAINING RECORD

def fake_run(trips):
    def run(env, body, name):
        assert "alter vten dc = 1.2" in body  # thr_en high
        return trips, {}, 4321
    return run


def record_env(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt_rbcs", "seed": 12, "vddd": 1.2}


def test_the_record_is_one_the_trainer_takes(tmp_path, monkeypatch, capsys):
    trips = {f"n{n}": (-7.5 + 0.75 * n) * 1e-3 for n in threshold.RECORD_CODES}
    monkeypatch.setattr(bench_threshold, "run", fake_run(trips))
    assert bench_threshold.record_bench(record_env(tmp_path), 0.0) == 0
    record = json.loads((tmp_path / "threshold_record.json").read_text())
    assert record["bias_code"] == [4, 2] and record["thr_en"] == 1 and record["corner"] == "tt_rbcs"
    assert record["trips_mv"][63] == pytest.approx(39.75) and record["trips_mv"][1] is None
    checked = threshold_train.from_dict(record)
    assert checked.codes == threshold.RECORD_CODES
    out = capsys.readouterr().out
    assert "step_top_mv = 47.25" in out and "record_iterations = 4321" in out


def test_a_record_with_a_code_not_read_fails_and_writes_nothing(tmp_path, monkeypatch):
    trips = {f"n{n}": (-7.5 + 0.75 * n) * 1e-3 for n in threshold.RECORD_CODES}
    trips["n24"] = None
    monkeypatch.setattr(bench_threshold, "run", fake_run(trips))
    with pytest.raises(sweep.SimulationError, match="n24 did not bracket"):
        bench_threshold.record_bench(record_env(tmp_path), 0.0)
    assert not (tmp_path / "threshold_record.json").exists()


def test_the_seed_offset_draws_another_die(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_tt_mismatch\n.option seed=3 method=gear\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path), "seed": 3}
    bench_threshold.shifted_header(env, 10)
    assert "seed=13 " in (tmp_path / "header_seeded.spice").read_text() and env["seed"] == 13
    header.write_text(".option method=gear\n")
    with pytest.raises(sweep.SimulationError, match="one seed"):
        bench_threshold.shifted_header({"SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path), "seed": 1}, 10)


# SEEDS

def test_a_search_starts_from_the_nearest_solution_in_code():
    assert bench_threshold.base_store(36, "s0", ("prev", 30)) == ("prev", 30)  # a tie to the last search
    assert bench_threshold.base_store(36, "s0", ("prev", 23)) == ("b_s0", 42)
    assert bench_threshold.base_store(63, "s0", ("prev", 10)) == ("b_s0", 42)
    assert bench_threshold.base_store(5, "s1", ("prev", 40)) == ("a_s1", 21)
    assert bench_threshold.base_store(10, "s0", None) == ("a_s0", 21)


def test_the_nets_of_a_bit_that_changes_come_from_the_state_with_that_bit():
    nets = ["gd", "xdut.xthr.n0h", "xdut.xthr.n4h", "xdut.xthr.n5h"]
    groups = {"xdut.xthr.n0h": 0, "xdut.xthr.n4h": 4, "xdut.xthr.n5h": 5}
    nets.append("xdut.xthr.n2h")
    groups["xdut.xthr.n2h"] = 2
    # from code 33 (100001) to code 37 (100101): bits 0 and 5 kept, bit 4 low as before; bit 2
    # rises, from a (010101)
    assert bench_threshold.state_seed(nets, groups, 37, "s1", ("prev", 33)) == [
        "alterparam ns0=$prev0", "alterparam ns1=$prev1", "alterparam ns2=$prev2", "alterparam ns3=$prev3",
        "alterparam ns4=$a_s14"]
    # from state a (010101) to code 0: bits 0, 2 and 4 fall, each from b
    assert bench_threshold.state_seed(nets, groups, 0, "s0") == [
        "alterparam ns0=$a_s00", "alterparam ns1=$b_s01", "alterparam ns2=$b_s02", "alterparam ns3=$a_s03",
        "alterparam ns4=$b_s04"]


def test_a_shifted_code_line_off_its_rail_fails_the_run():
    values = {f"lvl_t_b{bit}": float(37 >> bit & 1) for bit in range(6)}
    bench_threshold.checked_states(values, {"t": 37})
    with pytest.raises(sweep.SimulationError, match="n0 at 0.50 VDD"):
        bench_threshold.checked_states(values | {"lvl_t_b0": 0.5}, {"t": 37})
    with pytest.raises(sweep.SimulationError, match="no level of code line n3"):
        bench_threshold.checked_states({k: v for k, v in values.items() if k != "lvl_t_b3"}, {"t": 37})


def test_sweeps_end_on_their_stop_in_steps_no_larger_than_asked():
    assert bench_threshold.sweep_steps(27, -40, 10) == (7, pytest.approx(-67 / 7))
    assert bench_threshold.sweep_steps(-40, 125, 10) == (17, pytest.approx(165 / 17))
    assert bench_threshold.sweep_steps(-0.1, -0.0022, 0.005) == (20, pytest.approx(0.0978 / 20))
    assert bench_threshold.sweep_steps(0.0, 0.002, 0.005) == (1, pytest.approx(0.002))


def test_the_states_echoed_by_the_reads_come_back_net_by_net_and_a_missing_one_fails():
    nets = ["gd", "xdut.xthr.n0h", "xdut.o1"]
    lines = bench_threshold.state_records(nets, "a_s0", "a")
    assert lines[1] == 'echo "rec thr st_a_1 value=$a_s01"'
    values = {f"st_{state}_{i}": 0.1 * i + "abz".index(state) for state in "abz" for i in range(3)}
    states = bench_threshold.state_values(values, nets)
    assert states["a"] == pytest.approx([0.0, 0.1, 0.2]) and states["b"] == pytest.approx([1.0, 1.1, 1.2])
    assert states["z"] == pytest.approx([2.0, 2.1, 2.2])
    given = bench_threshold.given_states(nets, states, "s0")
    assert given[2] == 'set a_s02 = "0.2"' and given[3] == 'set b_s00 = "1"' and given[8] == 'set z_s02 = "2.2"'
    for name in ("st_b_2", "st_z_0"):
        with pytest.raises(sweep.SimulationError, match=f"state {name[3]}: no value of net {nets[int(name[-1])]}"):
            bench_threshold.state_values({k: v for k, v in values.items() if k != name}, nets)
    with pytest.raises(ValueError, match="state a: 2 values for 3 nets"):
        bench_threshold.given_states(nets, {"a": [0.0, 0.1], "b": [1.0, 1.1, 1.2], "z": [0, 0, 0]}, "s0")
    with pytest.raises(ValueError, match="state z: 0 values for 3 nets"):
        bench_threshold.given_states(nets, {"a": [0.0, 0.1, 0.2], "b": [1.0, 1.1, 1.2]}, "s0")


def body_of(given=None):
    nets = (["gd", "xdut.xthr.n0h"], {"xdut.xthr.n0h": 0})
    searches = [[("c0_n5", 5, -0.0002, "first_c0", 0.0), ("c0_n19", 19, "0.0101 + ($first_c0) - -0.0002", None, 0.0)],
                [("c1_n5", 5, -0.0003, "first_c1", 0.0)]]
    return bench_threshold.seeded_body(nets, (3, 2), bench_threshold.BINDING, searches, 1.2, given=given)


def test_given_states_replace_the_27_c_operating_points_and_the_cold_ones_are_continued():
    body = body_of()
    assert body.count("* A STATE, (27, 3.3, 0.0)") == 1
    given = body_of({"a": [0.1, 0.0], "b": [0.2, 1.2], "z": [0.3, 0.0]})
    assert "* A STATE, (27, 3.3, 0.0)" not in given and 'set b_s01 = "1.2"' in given
    # -40 C, 2.5 V from 27 C, 3.3 V: the supply swept at 27 C from the 27 C state, then the
    # temperature at 2.5 V from the supply sweep's end, then the operating point from the latter's
    at = given.index("* A_S1 SUPPLY SWEEP, 3.3 to 2.5")
    assert "alterparam ns1=$a_s01" in given[at:at + 5] and "option temp = 27" in given[at:at + 14]
    assert "alterparam vdd=3.3" in given[at:at + 14] and "dc vdd 3.3 2.5 -0.1" in given
    at = given.index("* A_S1 TEMPERATURE SWEEP, 27 to -40")
    assert "alterparam ns1=$v_a_s11" in given[at:at + 5] and "alterparam vdd=2.5" in given[at:at + 14]
    assert f"dc temp 27 -40 {-67 / 7:.9g}" in given
    state = given.index("* A_S1 STATE, (-40, 2.5, 0.0)")
    assert "alterparam ns0=$t_a_s10" in given[state:state + 4] and "option temp = -40" in given[state:state + 14]
    # 125 C from -40 C at the same supply: the temperature alone
    assert "* A_S2 SUPPLY SWEEP, 2.5 to 2.5" not in given and "* B_S2 TEMPERATURE SWEEP, -40 to 125" in given


def test_a_conditions_first_search_starts_from_its_walk_and_the_next_from_the_last_search():
    body = body_of()
    # state W at the first search's code 5 (000101): from state a (010101), its n4 nets from b
    w = body.index("* W STATE, CODE 5, (27, 3.3, 0.0)")
    assert body[w + 2:w + 4] == ["alterparam ns0=$a_s00", "alterparam ns1=$a_s01"] and "alterparam thr_code=5" in body[w:w + 12]
    # given the reads' solution of code 0, from it, its n0 nets from a (bit 0 of 5 is high)
    given = body_of({"a": [0.1, 0.0], "b": [0.2, 1.2], "z": [0.3, 0.0]})
    w = given.index("* W STATE, CODE 5, (27, 3.3, 0.0)")
    assert given[w + 2:w + 4] == ["alterparam ns0=$z_s00", "alterparam ns1=$a_s01"]
    assert "* W_S1 TEMPERATURE SWEEP, 27 to -40" in body and "* W_S2 STATE, (125, 2.5, 0.0)" in body
    walk = body.index("* WALK c0_n5")
    search = body.index("* SEARCH c0_n5")
    assert walk < search and "alterparam ns0=$w_s10" in body[walk:walk + 3]
    assert "alterparam ns0=$walk_s10" in body[search:search + 3]
    # from -100 mV to the guess less its span, in steps of at most 5 mV
    assert f"dc vtrip -0.1 {-0.0002 - 0.00205:.7g} {0.09775 / 20:.7g}" in body[walk:search]
    later = body.index("* SEARCH c0_n19")
    assert "alterparam ns0=$a_s10" in body[later:later + 3] and "* WALK c0_n19" not in body  # state a, code 21
    assert body.index("* WALK c1_n5") > body.index("* W_S2 STATE, (125, 2.5, 0.0)")


def test_a_run_at_the_read_condition_alone_has_no_third_state():
    nets = (["gd", "xdut.xthr.n0h"], {"xdut.xthr.n0h": 0})
    body = bench_threshold.seeded_body(nets, (3, 2), [bench_threshold.READ_CONDITION],
                                       [[("read_n0", 0, -0.0075, "read_0", 0.0, 0.006)]], 1.2, echo=True)
    assert not any(line.startswith("* W") and "STATE" in line for line in body)
    walk = body.index("* WALK read_n0")
    assert "alterparam ns1=$b_s01" in body[walk:walk + 4]  # code 0: its bit-0 line from state b
    assert 'echo "rec thr st_b_1 value=$b_s01"' in body
    # the end of the walk, code 0, handed on as the reads' solution
    assert body.index('echo "rec thr st_z_1 value=$walk_s01"') < body.index("* SEARCH read_n0")
