import math
import re
from pathlib import Path

import pytest

from lonknob import deck, sweep, tester
from lonknob.codes import N_CODES

CASES = Path(__file__).parent / "cases" / "sweep"


def parse(name):
    return sweep.parse((CASES / name).read_text())


def without_delays(name):
    """An earlier log with its delay records left out: what of it still applies."""
    return sweep.parse("\n".join(line for line in (CASES / name).read_text().splitlines()
                                 if not line.startswith("rec delay")))


# RECORDED LOGS

def test_signatures_known():
    signatures, _, _ = parse("window_88ns.log")
    assert signatures == {"vcs_0": 1.37577, "vdio_0": 0.840689, "vcs_300": 1.60419, "vdio_300": 0.840627}


def test_delays_known_answer_and_edges_apart():
    _, _, delays = parse("window_88ns.log")
    assert delays["k18_hot"]["rise"] == pytest.approx(48.9979 - 20.9899)
    assert delays["k18_hot"]["fall"] == pytest.approx(210.983 - 188.995)
    assert delays["k18_hot"]["trip_mv"] == pytest.approx(-0.25)
    assert delays["k0_hot"]["trip_mv"] == pytest.approx(0.55)


def test_unresolved_edge_is_none_never_a_number():
    _, _, delays = parse("window_88ns.log")
    assert delays["k0_hot"]["rise"] is None
    assert delays["k0_hot"]["fall"] == pytest.approx(271.859 - 188.991)


def test_current_takes_the_larger_state():
    _, currents, _ = parse("window_88ns.log")
    assert currents["k18"] == pytest.approx(34.1391 + 0.0000433576)
    assert currents["k5"] == pytest.approx(19.1 + 0.0000433576)


def test_no_bracket_fails_and_gives_no_number():
    with pytest.raises(sweep.SimulationError, match="k0_hot: OUT does not change between .* -40 and 40 mV"):
        parse("no_bracket.log")


# EARLIER LOGS

def test_earlier_records_still_read():
    signatures, currents, _ = without_delays("good.log")
    assert signatures == {"vcs_0": 1.31209, "vdio_0": 0.79219, "vcs_300": 1.54267, "vdio_300": 0.792131}
    assert currents["k18"] == pytest.approx(34.0002)  # high state worse
    assert currents["k5"] == pytest.approx(25.0001)  # low state worse


@pytest.mark.parametrize("name", ["good.log", "no_trip.log", "out_first.log"])
def test_delay_record_without_bracket_fails(name):
    with pytest.raises(sweep.SimulationError, match="printed no bracket"):
        parse(name)


@pytest.mark.parametrize("name, words", [
    ("no_done.log", "stopped before"),
    ("no_trip_bracketed.log", "trip was not measured"),
    ("timestep.log", "Timestep too small"),
    ("out_first_bracketed.log", "before the input"),
    ("bracket_garbled.log", "printed no bracket"),
    ("trip_outside.log", "outside the search"),
    ("garbled.log", "unparsed field"),
    ("twice.log", "printed twice"),
])
def test_bad_logs_fail(name, words):
    with pytest.raises(sweep.SimulationError, match=words):
        parse(name)


def test_empty_log_fails():
    with pytest.raises(sweep.SimulationError):
        sweep.parse("")


def full_parse(drop=None):
    signatures = {"vcs_0": 1.3, "vcs_300": 1.5, "vdio_0": 0.8, "vdio_300": 0.8}
    currents = {f"k{k}": 12.0 + k for k in range(N_CODES)}
    delays = {f"k{k}_{temp}": {"trip_mv": 0.1, "rise": 60.0 - k, "fall": 50.0 - k}
              for k in range(N_CODES) for temp in ("cold", "hot")}
    if drop:
        for table in (signatures, currents, delays):
            table.pop(drop, None)
    return signatures, currents, delays


def test_record_orders_codes_and_edges():
    sample = sweep.record(*full_parse(), "tt", 11, 100.0)
    assert sample["idd_ua"][5] == 17.0
    assert sample["delay_ns"]["rise_cold"][3] == 57.0
    assert sample["delay_ns"]["fall_hot"][31] == 19.0
    assert sample["view"] == "schematic"


@pytest.mark.parametrize("drop", ["vdio_300", "k7", "k31_hot"])
def test_record_missing_part_fails(drop):
    with pytest.raises(sweep.SimulationError):
        sweep.record(*full_parse(drop), "tt", 11, 100.0)


def test_code_pins_follow_binary_code():
    lines = deck._code_lines(5, 2, 1.2)
    assert lines == ["alter vt0 dc = 1.2", "alter vt1 dc = 0", "alter vt2 dc = 1.2", "alter vs0 dc = 0", "alter vs1 dc = 1.2"]


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(sweep.SimulationError, match="signoff sim"):
        sweep.environment()


# DECKS

def test_windows_follow_the_edge_window():
    rise, fall, stop = deck.windows(180e-9)
    assert rise == pytest.approx((15e-9, 200e-9)) and fall == pytest.approx((275e-9, 460e-9))
    assert stop == pytest.approx(460e-9)
    rise, fall, stop = deck.windows(60e-9)
    assert rise == pytest.approx((15e-9, 80e-9)) and fall == pytest.approx((155e-9, 220e-9))
    assert stop == pytest.approx(220e-9)


def pwl_times(window):
    """Breakpoint times of the fixture's step source at an edge window, in seconds."""
    text = (deck.FIXTURE).read_text().replace("\n+", " ")
    source = re.search(r"^Vstep .*pwl\((.*)\)", text, re.M).group(1).split()
    values = [eval(token.strip("{}").replace("edge_window", repr(window)).replace("n", "e-9")) for token in source]
    return values[0::2]


@pytest.mark.parametrize("window", [180e-9, 60e-9])
def test_fixture_steps_sit_in_the_deck_windows(window):
    times = pwl_times(window)
    rise, fall, stop = deck.windows(window)
    assert times[1] == pytest.approx(deck.RISE_STEP) and rise[0] < times[1] and times[3] == pytest.approx(rise[1])
    assert times[5] == pytest.approx(deck.RISE_STEP + window + deck.HOLD) and fall[0] < times[5]
    assert times[-1] == pytest.approx(stop) == pytest.approx(fall[1])


def test_edge_window_is_read_from_the_fixture(tmp_path):
    assert deck.EDGE_WINDOW == pytest.approx(70e-9)
    assert deck.seconds("60n") == pytest.approx(60e-9) and deck.seconds("0.2u") == pytest.approx(200e-9)
    missing = tmp_path / "fixture.sp"
    missing.write_text("Vstep st tp dc 0\n")
    with pytest.raises(ValueError, match="edge_window"):
        deck.edge_window(missing)


def test_delay_deck_stops_at_the_fall_window_and_resolves_0_1_mv():
    lines = deck.delay(0, 0, 1.2, "hot")
    assert "tran 1n 240n" in lines
    assert any("from=165n to=240n" in line for line in lines)
    coarse = next(line for line in lines if line.startswith("dc vtrip -0.04 0.04"))
    fine = next(line for line in lines if line.startswith("dc vtrip $guess_lo"))
    assert float(coarse.split()[-1]) == deck.COARSE_STEP and float(fine.split()[-1]) <= 1e-4
    assert deck.TRIP_SPAN / deck.COARSE_STEP * 2 + 1 + deck.COARSE_STEP / deck.TRIP_STEP + 1 < 92


@pytest.mark.parametrize("steps", range(0, 32))
def test_fine_sweep_covers_its_coarse_step_and_never_starts_at_zero(steps):
    lines = deck.delay(0, 0, 1.2, "hot")
    low = next(line for line in lines if line.startswith("let lo = ") and "coarse" in line).split(" = ")[1]
    high = next(line for line in lines if line.startswith("let hi = lo")).split(" = ")[1]
    crossing = -deck.TRIP_SPAN + (steps + 0.5) * deck.COARSE_STEP
    lo = eval(low.replace(f"coarse_k0_hot", repr(crossing)), {"floor": math.floor})
    hi = eval(high.replace("lo", repr(lo)))
    assert lo < crossing - deck.COARSE_STEP / 2 and crossing + deck.COARSE_STEP / 2 < hi
    assert hi - lo < 2 * deck.COARSE_STEP + 3 * deck.TRIP_STEP
    assert abs(lo) > deck.TRIP_STEP / 2 and abs(hi) > deck.TRIP_STEP / 2


def test_transient_runs_only_inside_the_bracket():
    lines = deck.delay(4, 2, 1.2, "cold")
    start, other = lines.index("if $found = 1"), lines.index("else")
    assert start < lines.index("tran 1n 240n") < other < len(lines) - 1 == other + 2 and lines[-1] == "end"
    assert lines[other + 1] == 'echo "rec delay k18_cold bracket=0"'


def test_guess_comes_before_the_coarse_sweep_and_follows_each_trip_point():
    lines = deck.delay(4, 2, 1.2, "cold")
    guess = lines.index("if $guessed = 1")
    guess_sweep = next(i for i, line in enumerate(lines) if line.startswith("dc vtrip $guess_lo"))
    coarse = next(i for i, line in enumerate(lines) if line.startswith("dc vtrip -0.04"))
    assert guess < guess_sweep < lines.index("if $found = 0") < coarse
    assert lines[guess + 1] == f"let lo = $guess - {deck.GUESS_SPAN:g}" and lines[guess + 2] == f"let hi = $guess + {deck.GUESS_SPAN:g}"
    assert lines.index('set guess = "$&trip_k18_cold"') < lines.index("tran 1n 240n")
    assert 2 * deck.GUESS_SPAN / deck.TRIP_STEP + 1 < 45


def test_deck_starts_without_a_guess():
    text = deck.deck("h.spice", "c.spice", 1.2, deck.delay(0, 0, 1.2, "hot")).splitlines()
    assert text.index("set guessed = 0") < text.index("if $guessed = 1")


def test_deck_restates_the_edge_window():
    text = deck.deck("h.spice", "c.spice", 1.2, [])
    assert text.index(str(deck.FIXTURE)) < text.index(".param edge_window=70n")


def test_recovered_warning_is_not_a_failure():
    signatures, _, _ = parse("recovered.log")
    assert signatures == {"vcs_0": 1.31209}


def test_a_failed_guess_sweep_that_the_coarse_sweep_replaced_is_excused():
    signatures, currents, delays = sweep.parse((CASES / "guess_failed.log").read_text())
    assert delays["k18_cold"]["trip_mv"] == pytest.approx(-0.25)


def test_a_failed_dc_sweep_not_replaced_by_the_coarse_sweep_fails():
    with pytest.raises(sweep.SimulationError, match="timestep too small"):
        sweep.parse((CASES / "dc_failed.log").read_text())


def test_a_failed_transient_is_never_excused():
    text = (CASES / "guess_failed.log").read_text().replace("dc simulation(s) aborted", "tran simulation(s) aborted")
    with pytest.raises(sweep.SimulationError):
        sweep.parse(text)


def test_a_failed_analysis_that_the_deck_ran_again_is_excused():
    signatures, currents, delays = sweep.parse((CASES / "retried.log").read_text())
    assert delays["k0_cold"]["fall"] == pytest.approx(59.0)
    assert delays["k0_cold"]["rise"] is None


def test_an_analysis_that_failed_at_every_factor_fails_the_run():
    with pytest.raises(sweep.SimulationError, match="timestep too small"):
        sweep.parse((CASES / "retry_failed.log").read_text())


def test_a_retry_line_excuses_only_its_own_analysis():
    text = (CASES / "retried.log").read_text().replace(
        "rec signature vcs_0 value=1.31209", "rec signature vcs_0 value=1.31209\ndc simulation(s) aborted", 1)
    with pytest.raises(sweep.SimulationError, match="aborted"):
        sweep.parse(text)


def test_every_analysis_but_the_guess_sweep_is_retried_with_each_factor():
    lines = deck.delay(4, 2, 1.2, "cold") + deck.current(4, 2, 1.2) + deck.signatures(1.2)
    for command, count in (("tran 1n 240n", 3), ("tran 0.5n 19n", 6), ("op", 12),
                           ("dc vtrip -0.04 0.04 0.0025", 3), ("dc vtrip $fine_lo $fine_hi 0.0001", 3),
                           ("dc vtrip $guess_lo $guess_hi 0.0001", 1)):
        assert lines.count(command) == count, command
    for factor in deck.RETRY_GMIN_FACTORS:
        assert f'echo "rec retry tran_k18_cold gminfactor={factor}"' in lines
    # coarse, fine and delay transient; two current states; four signatures
    assert lines.count(f"option gminfactor = {deck.GMIN_FACTOR}") == 3 + 2 + 4


def test_a_retry_runs_only_when_the_plot_has_no_out():
    lines = deck.attempt("tran 1n 240n", "x")
    first = lines.index("tran 1n 240n")
    assert lines[first + 1] == "let got_x = length(v(out))" and lines[first + 2] == "if got_x > 0"
    assert lines[first + 3] == "set ok_x = 1"
    retry = lines.index("if $ok_x = 0")
    assert lines[retry + 2] == "option gminfactor = 3" and lines[-1] == "option gminfactor = 10"


# CODE-STEPPED SWEEP (lonknob.tester)

def collapsed():
    return (CASES / "collapsed.log").read_text()


def plans_of(log):
    """Each transient's stop and its codes' last times, as lonknob.sweep.transients builds them."""
    plans = {"currents": (8e-5, {0: 8e-5}), "delays_hot": (1.71332624e-05, {})}
    ends = {}
    for line in log.splitlines():
        match = re.match(r"rec delay k(\d+)_cold .* end=(\S+)$", line)
        if match:
            ends[int(match.group(1))] = float(match.group(2))
    plans["delays_cold"] = (1.6887196e-05, ends)
    return plans


def test_a_collapsed_transient_leaves_the_codes_after_its_end():
    pending = sweep.unfinished(collapsed(), plans_of(collapsed()))
    assert list(pending) == ["delays_cold"]
    assert 0 not in pending["delays_cold"] and 30 not in pending["delays_cold"]
    assert 31 in pending["delays_cold"] and 29 in pending["delays_cold"]
    assert len(pending["delays_cold"]) == 11


def test_a_finished_transient_leaves_nothing():
    log = collapsed().replace("end=1.11399E-05 stop", "end=1.6887196E-05 stop")
    assert sweep.unfinished(log, plans_of(collapsed())) == {}


def test_a_transient_without_its_end_record_fails():
    log = collapsed().replace("rec transient delays_hot", "rec other delays_hot")
    with pytest.raises(sweep.SimulationError, match="delays_hot printed no end"):
        sweep.unfinished(log, plans_of(collapsed()))


def test_the_collapse_is_excused_and_the_unfinished_records_dropped():
    pending = sweep.unfinished(collapsed(), plans_of(collapsed()))
    kept = sweep.without(collapsed(), {f"k{k}_cold" for k in pending["delays_cold"]})
    assert "rec delay k31_cold" not in kept and "rec delay k30_cold" in kept and "rec transient" not in kept
    records = sweep.records(kept)
    assert ("delay", "k30_cold") in records and ("delay", "k29_cold") not in records


def test_a_collapse_without_its_retry_line_fails():
    with pytest.raises(sweep.SimulationError, match="Timestep too small"):
        sweep.records(collapsed().replace("rec retry delays_cold rest=1\n", ""))


def test_counts_sum_each_reset_block_and_count_analyses():
    log = "Doing analysis at TEMP = 27\nTotal iterations = 120\nDoing analysis at TEMP = 27\nTotal iterations = 80\n"
    assert sweep.counts(log) == (200, 2)
    assert sweep.counts(collapsed()) == (65379, 3)
    with pytest.raises(sweep.SimulationError, match="no iteration count"):
        sweep.counts("Doing analysis at TEMP = 27\n")


def state_log(levels=None, drop=None):
    """State records of every code at both conditions, each shifted line at its rail (VDD 2.5 V)."""
    lines = []
    for label in ("cold", "hot"):
        for k in range(N_CODES):
            if f"k{k}_{label}" == drop:
                continue
            fields = " ".join(f"{pin}={2.5 * ((k >> bit) & 1)}" for pin, _, bit in
                              (("s0", 0, 0), ("s1", 0, 1), ("t0", 0, 2), ("t1", 0, 3), ("t2", 0, 4)))
            lines.append(f"rec state k{k}_{label} {fields}")
    text = "\n".join(lines + ["rec done"])
    for old, new in (levels or {}).items():
        text = text.replace(old, new)
    return text


def test_shifters_in_their_codes_states_pass():
    sweep.check_states(state_log())


@pytest.mark.parametrize("old, new, words", [
    ("rec state k5_cold s0=2.5", "rec state k5_cold s0=0.0", "k5_cold: the s0 shifter sits at 0.00 VDD, its code bit is 1"),
    ("rec state k4_hot s0=0.0", "rec state k4_hot s0=2.5", "k4_hot: the s0 shifter sits at 1.00 VDD, its code bit is 0"),
    ("rec state k31_hot s0=2.5", "rec state k31_hot s0=1.5", "the s0 shifter sits at 0.60 VDD"),
    ("rec state k3_cold s0=2.5", "rec state k3_cold s0=", "s0 was not measured"),
])
def test_a_shifter_off_its_rail_fails(old, new, words):
    with pytest.raises(sweep.SimulationError, match=words):
        sweep.check_states(state_log({old: new}))


def test_a_missing_state_record_fails():
    with pytest.raises(sweep.SimulationError, match="no shifter state for k7_hot"):
        sweep.check_states(state_log(drop="k7_hot"))


def test_trip_points_of_the_dc_run():
    log = ("rec delay k0_cold bracket=1\nrec delay k0_cold trip=-0.00035\n"
           "rec delay k1_cold bracket=1\nrec delay k1_cold trip=0.0012\nrec done\n")
    assert sweep.trip_points(log) == {"k0_cold": pytest.approx(-0.00035), "k1_cold": pytest.approx(0.0012)}
    with pytest.raises(sweep.SimulationError, match="no trip point"):
        sweep.trip_points(log.replace("k1_cold bracket=1", "k1_cold bracket=0"))


def test_windows_follow_the_predicted_delays():
    from lonknob import coefficients as coefficient_file
    coefficients = coefficient_file.load(Path(__file__).parent / "cases" / "trim" / "coefficients.json")
    signatures = dict(zip(("vcs_0", "vcs_300", "vdio_0", "vdio_300"), coefficients["standardisation"]["mean"]))
    predicted = coefficient_file.predict(coefficients, list(signatures.values()))
    windows = sweep.windows(signatures, coefficients)
    for label in ("cold", "hot"):
        for k in (0, 31):
            rise, fall = windows[label][k]
            assert rise == pytest.approx(max(tester.WINDOW_FLOOR, tester.WINDOW_FACTOR * predicted[f"rise_{label}"][0][k] * 1e-9
                                             + tester.WINDOW_MARGIN))
            assert fall == pytest.approx(max(tester.WINDOW_FLOOR, tester.WINDOW_FACTOR * predicted[f"fall_{label}"][0][k] * 1e-9
                                             + tester.WINDOW_MARGIN))
    assert windows["hot"][0][0] > windows["hot"][31][0]


def test_a_read_with_the_step_source_off_its_dc_value_fails_the_run():
    lines = deck.held_read("vcs_0")
    fatal = next(line for line in lines if "fatal error" in line)
    printed = fatal.split('"')[1].replace("$&held_vcs_0", "-0.1")
    assert sweep.FATAL.search(printed)
    with pytest.raises(sweep.SimulationError, match="vcs_0 was read with the input step"):
        sweep.records(printed + "\nrec done\n")
    # held: the value is printed as a signature record, and no fatal line
    ok = lines[lines.index("if held_vcs_0 < 1e-6") + 1:lines.index("else")]
    assert 'echo "rec signature vcs_0 value=$&vcs_0"' in ok and not any("fatal" in line for line in ok)


def test_an_operating_point_off_the_step_source_dc_value_is_run_again():
    lines = deck.attempt("op", "x", held=True)
    check = lines[lines.index("op") + 1:lines.index("if $ok_x = 0")]
    assert "let off_x = abs(v(inp) - v(tp))" in check and "if off_x < 1e-6" in check
    assert check.index("set ok_x = 1") > check.index("if off_x < 1e-6")
    assert lines.count("op") == 1 + len(deck.RETRY_GMIN_FACTORS)
    assert "let off_x" not in "\n".join(deck.attempt("op", "x"))


# EXIT STATUS OF A CONTINUED TRANSIENT DECK

def test_last_transient_stopped_reads_the_last_record_only():
    # collapsed.log: delays_cold collapsed, delays_hot (the last) finished
    assert not sweep.last_transient_stopped(collapsed())
    last_short = collapsed().replace("end=1.71333E-05 stop", "end=6.0353E-06 stop")
    assert sweep.last_transient_stopped(last_short)


def test_last_transient_stopped_needs_the_collapse_and_a_number():
    last_short = collapsed().replace("end=1.71333E-05 stop", "end=6.0353E-06 stop")
    assert not sweep.last_transient_stopped(last_short.replace("Timestep too small", "something else"))
    assert not sweep.last_transient_stopped(last_short.replace("end=6.0353E-06 stop", "end=garbled stop"))
    assert not sweep.last_transient_stopped("")


def _fake_ngspice(tmp_path, monkeypatch, log, status):
    """An ngspice on PATH that prints LOG and exits with STATUS."""
    (tmp_path / "fake.log").write_text(log)
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\ncat '{tmp_path / 'fake.log'}'\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{__import__('os').environ['PATH']}")
    (tmp_path / "run").mkdir()
    return tmp_path / "run"


def test_a_continued_deck_whose_last_transient_collapsed_is_read_on(tmp_path, monkeypatch):
    log = collapsed().replace("end=1.71333E-05 stop", "end=6.0353E-06 stop")
    folder = _fake_ngspice(tmp_path, monkeypatch, log, 1)
    assert "rec transient delays_hot end=6.0353E-06" in sweep.run_ngspice("x", folder, "sweep_tran", continued=True)
    with pytest.raises(sweep.SimulationError, match="exited with 1"):
        sweep.run_ngspice("x", folder, "other")


def test_exit_status_1_with_the_last_transient_finished_fails(tmp_path, monkeypatch):
    folder = _fake_ngspice(tmp_path, monkeypatch, collapsed(), 1)
    with pytest.raises(sweep.SimulationError, match="exited with 1"):
        sweep.run_ngspice("x", folder, "sweep_tran", continued=True)


def test_another_exit_status_fails_even_after_a_collapse(tmp_path, monkeypatch):
    log = collapsed().replace("end=1.71333E-05 stop", "end=6.0353E-06 stop")
    folder = _fake_ngspice(tmp_path, monkeypatch, log, 2)
    with pytest.raises(sweep.SimulationError, match="exited with 2"):
        sweep.run_ngspice("x", folder, "sweep_tran", continued=True)


# TRIP SEARCH IN NGSPICE: a known crossing, and a crossing outside its sweep

TRIP_CIRCUIT = """trip search
Vtrip tp 0 dc 0
Vstep st 0 dc 0
Vhalf half 0 1.25
Bout out 0 V = 1.25 + 1.25 * tanh((v(tp) - 0.0123) * 2000)
Rout out 0 1k
.control
set guessed = 0
set guess = 0
{body}
echo "rec done"
.endc
.end
"""


def _run_control(tmp_path, lines):
    deck_file = tmp_path / "t.sp"
    deck_file.write_text(TRIP_CIRCUIT.format(body="\n".join(lines)))
    done = __import__("subprocess").run(["ngspice", "-b", str(deck_file)], capture_output=True, text=True, cwd=tmp_path)
    return done.stdout + done.stderr


def test_trip_search_finds_a_known_crossing(tmp_path):
    log = _run_control(tmp_path, deck.trip_search("t", []))
    trip = float(re.search(r"rec delay t trip=(\S+)", log).group(1))
    assert abs(trip - 0.0123) < 5e-5


def test_a_crossing_outside_its_sweep_is_not_found(tmp_path):
    lines = ["set lo = -0.001", "set hi = 0.002", "set found = 0", "let trip_t = 343988",
             *deck._inside("t", "$lo", "$hi"), 'echo "outside found=$found"',
             "let trip_t = -0.0015", *deck._inside("t", "$lo", "$hi"), 'echo "below found=$found"',
             "let trip_t = 0.0015", *deck._inside("t", "$lo", "$hi"), 'echo "inside found=$found"']
    log = _run_control(tmp_path, lines)
    assert "outside found=0" in log and "below found=0" in log and "inside found=1" in log
