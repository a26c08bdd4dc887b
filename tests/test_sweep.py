import math
from pathlib import Path

import pytest

from lonknob import deck, sweep
from lonknob.codes import N_CODES

CASES = Path(__file__).parent / "cases" / "sweep"


def parse(name):
    return sweep.parse((CASES / name).read_text())


def test_signatures_known():
    signatures, _, _ = parse("good.log")
    assert signatures == {"vcs_0": 1.31209, "vdio_0": 0.79219, "vcs_300": 1.54267, "vdio_300": 0.792131}


def test_delays_known_answer_and_edges_apart():
    _, _, delays = parse("good.log")
    assert delays["k18_cold"]["rise"] == pytest.approx(20.0)
    assert delays["k18_cold"]["fall"] == pytest.approx(5.0)
    assert delays["k18_cold"]["trip_mv"] == pytest.approx(-0.25)


def test_unresolved_edge_is_none_never_a_number():
    _, _, delays = parse("good.log")
    assert delays["k0_cold"]["rise"] is None
    assert delays["k0_cold"]["fall"] == pytest.approx(59.0)


def test_current_takes_the_larger_state_in_both_orders():
    _, currents, _ = parse("good.log")
    assert currents["k18"] == pytest.approx(34.0002)
    assert currents["k5"] == pytest.approx(25.0001)


@pytest.mark.parametrize("name, words", [
    ("no_done.log", "stopped before"),
    ("no_trip.log", "trip was not measured"),
    ("timestep.log", "Timestep too small"),
    ("out_first.log", "before the input"),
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


def test_sweep_deck_covers_every_code_once_per_temperature():
    body = deck.sweep_body(1.2)
    assert sum(line.startswith("* DELAY") for line in body) == 2 * N_CODES
    assert sum(line.startswith("* CURRENT") for line in body) == N_CODES
    assert "option temp = -40" in body and "option temp = 125" in body
    assert "alter vhalf dc = 1.25" in body


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(sweep.SimulationError, match="signoff sim"):
        sweep.environment()


def test_recovered_warning_is_not_a_failure():
    signatures, _, _ = parse("recovered.log")
    assert signatures == {"vcs_0": 1.31209}
