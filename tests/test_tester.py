from pathlib import Path

import pytest

from lonknob import tester
from lonknob.codes import N_CODES

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "tester"


def leaves():
    """The leaf blocks as the cells file that signoff writes holds them."""
    return "\n".join((ROOT / "ip" / f"{name}.sp").read_text() for name in
                     ("lk_preamp", "lk_stage2", "lk_clamp", "lk_tail_dac", "lk_s2_dac", "lk_outbuf", "lk_testmux", "lk_lshift"))


@pytest.fixture(scope="module")
def die(tmp_path_factory):
    cells = tmp_path_factory.mktemp("cells") / "cells.spice"
    cells.write_text(leaves())
    return tester.circuit(cells)


# GRAY ORDER

def test_gray_order_visits_every_code_once_and_changes_one_bit_a_step():
    assert sorted(tester.GRAY) == list(range(N_CODES))
    for before, after in zip(tester.GRAY, tester.GRAY[1:]):
        assert bin(before ^ after).count("1") == 1


# NETS AND CODE GROUPS

def test_two_bit_netlist_groups_known():
    subckts, top = tester.read_subckts((CASES / "two_bits.sp").read_text())
    devices, instances = tester.flatten(subckts, top)
    groups = tester.code_groups(devices, instances, {"a": "a", "b": "b"})
    assert groups["xdut.ah"] == "a" and groups["xdut.bh"] == "b"
    assert groups["xdut.xsa.inb"] == "a" and groups["xdut.xsb.inb"] == "b"
    # a shifter's inner nets follow its bit, even one no gate reaches
    assert groups["xdut.xsa.mid"] == "a" and groups["xdut.xsb.mid"] == "b"
    assert groups["xdut.xd.sa"] == "a" and groups["xdut.xd.sb"] == "b"
    # driven from both bits, and the DAC's shared output, follow neither; supplies never
    for net in ("xdut.xd.both", "o", "bias", "vdd", "0"):
        assert net not in groups


def test_the_comparator_groups_each_bit_with_its_shifter_and_dac_leg(die):
    nets, groups = die
    assert groups["xdut.xlt0.latch"] == "t0" and groups["xdut.t0h"] == "t0"
    assert groups["xdut.xcore.xtail.s0n"] == "t0" and groups["xdut.xcore.xtail.tb0"] == "t0"
    assert groups["xdut.xcore.xload.s0n"] == "s0" and groups["xdut.xcore.xload.sb1"] == "s1"
    assert groups["xdut.xlt2.leak_mid"] == "t2"
    for net in ("xdut.cs", "xdut.dio", "xdut.o2", "xdut.o1", "ibias", "out", "xdut.xlsc.latch"):
        assert net in nets and net not in groups


def test_nets_fixed_by_a_source_carry_no_nodeset(die):
    nets, _ = die
    for net in ("vdd", "vddd", "cm", "tp", "st", "half", "t0s", "0"):
        assert net not in nets


def test_a_fixture_whose_code_pin_drives_nothing_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "ip").mkdir()
    for name in ("lk_core.sp", "lonknob.sp"):
        (tmp_path / "ip" / name).write_text((ROOT / "ip" / name).read_text())
    fixture = tmp_path / "benches" / "fixture.sp"
    fixture.write_text((ROOT / "benches" / "fixture.sp").read_text().replace("ibias t0 t1 t2", "ibias t0 t1 t0"))
    cells = tmp_path / "cells.spice"
    cells.write_text(leaves())
    with pytest.raises(ValueError, match="code pin t2 drives no gate"):
        tester.circuit(cells, fixture)


# SEEDS

def test_seed_takes_the_changed_bits_nets_from_the_template():
    nets = ["a", "b", "c"]
    lines = tester.seed(nets, {"b": "t0", "c": "s1"}, "prev", "t0", "one_cold")
    assert lines == ["alterparam ns0=$prev0", "alterparam ns1=$one_cold1", "alterparam ns2=$prev2"]
    assert tester.seed(nets, {"b": "t0"}) == [f"alterparam ns{i}=$prev{i}" for i in range(3)]


def test_nodeset_lines_one_parameter_a_net():
    lines = tester.nodeset_lines([f"n{i}" for i in range(45)])
    assert sum(line.count("=0") for line in lines if line.startswith(".param")) == 45
    assert lines[-1] == ".nodeset v(n44)={ns44}"


def test_dc_run_searches_every_code_once_a_condition_after_a_reset(die):
    nets, groups = die
    conditions = (("cold", -40, 2.5, 0.3), ("hot", 125, 2.5, 0.3))
    body = tester.dc_body(nets, groups, 1.2, conditions)
    for label, *_ in conditions:
        searches = [line for line in body if line.startswith("* TRIP") and line.endswith(label)]
        assert len(searches) == N_CODES
        assert sum(line.startswith(f'echo "rec state k') and f"_{label} " in line for line in body) == N_CODES
    assert sum(line.startswith('echo "rec signature') for line in body) == 4
    # every block counts what came before its reset
    assert body.count("reset") + 1 == body.count("rusage totiter")


# TRANSIENTS

def test_a_pwl_over_the_alter_limit_fails():
    with pytest.raises(ValueError, match="limit"):
        tester._vector([(i, 0) for i in range(tester.ALTER_LIMIT // 2 + 1)])


def test_steps_change_over_one_edge_and_skip_held_levels():
    assert tester._steps([(0, 1), (5, 1), (9, 2)], edge=1) == [(0.0, 1), (9, 1), (10, 2)]


def test_code_sources_start_at_the_first_code_and_change_one_source_a_step():
    lines = tester.code_sources([0, 10e-9, 20e-9], [3, 2, 6], 1.2)
    assert "alter vs0 dc = 1.2" in lines and "alter vt0 dc = 0" in lines
    assert "alter @vs0[pwl] = [ 0 1.2 1e-08 1.2 1.1e-08 0 ]" in lines
    assert "alter @vs1[pwl] = [ 0 1.2 ]" in lines
    assert "alter @vt0[pwl] = [ 0 0 2e-08 0 2.1e-08 1.2 ]" in lines


def test_currents_read_each_code_in_both_states_turn_about():
    starts, levels, reads, stop = tester.current_plan((0, 1, 3))
    assert [sorted(states) for _, states in reads] == [["high", "low"]] * 3
    first = [min(states, key=states.get) for _, states in reads]
    assert first == ["low", "high", "low"]
    k, states = reads[0]
    assert states["low"] == pytest.approx(tester.CURRENT_SETTLE)
    assert states["high"] == pytest.approx(tester.CURRENT_SETTLE + tester.STATE_SETTLE)
    assert levels[:2] == [(0.0, -0.1), (tester.CURRENT_SETTLE, 0.1)]
    assert stop > max(max(s.values()) for _, s in reads)


def test_delay_plan_steps_and_windows():
    trips = {0: -0.001, 1: 0.002}
    windows = {0: (30e-9, 20e-9), 1: (40e-9, 25e-9)}
    starts, trip_levels, step_levels, edges, stop = tester.delay_plan(trips, windows, (0, 1))
    assert trip_levels == [(0.0, -0.001), (starts[1], 0.002)]
    rise = tester.SETTLE
    assert step_levels[:4] == [(0.0, -0.1), (rise, 0.01), (rise + 30e-9, 0.1), (rise + 30e-9 + tester.HOLD, -0.01)]
    k, rise_window, fall_window = edges[1]
    assert k == 1 and rise_window == pytest.approx((starts[1] + rise - tester.LEAD, starts[1] + rise + 40e-9))
    assert fall_window[1] == pytest.approx(stop)
    assert starts[1] == pytest.approx(rise + 30e-9 + tester.HOLD + 20e-9)


def test_every_code_settles_alike():
    trips = {k: 0.0 for k in (1, 5, 4)}
    windows = {k: (30e-9, 20e-9) for k in trips}
    starts, _, step_levels, _, _ = tester.delay_plan(trips, windows, (1, 5, 4))
    rises = [at for at, level in step_levels if level == 0.01]
    # the threshold leaf is off in every delay run: a tail code change settles as long as any
    assert [rise - start for rise, start in zip(rises, starts)] == pytest.approx([tester.SETTLE] * 3)


def test_window_from_the_predicted_delay():
    assert tester.window(20.0) == pytest.approx(tester.WINDOW_FACTOR * 20e-9 + tester.WINDOW_MARGIN)
    assert tester.window(1.0) == tester.WINDOW_FLOOR
    assert tester.window(40.0) - tester.window(20.0) == pytest.approx(tester.WINDOW_FACTOR * 20e-9)
