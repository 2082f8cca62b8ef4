# =============================================================================
# test_sleep.py              Sleep states: deck, seeds, merging and pickers
# =============================================================================


import pytest

from jorel.characterise import sleep
from jorel.characterise.ngspice import NgspiceError, read_results
from jorel.characterise.sleep import RETURNED, MERGED, SleepError

VDD = 1.8

ROLES = {"A": "low", "VDDL": "VDDL", "VGND": "VGND", "VNB": "VGND", "VPB": "VPB", "VPWR": "VPWR", "X": "out"}
PORTS = ("A", "VDDL", "VGND", "VNB", "VPB", "VPWR", "X")


def shifter(latch=("x_n", "a_h")):
    return sleep.Cell("nokit_shifter", PORTS, ("a_h", "a_n", "x_n"), ROLES, latch,
                      (("X0", "sky130_fd_pr__nfet_01v8"),))


def clamp():
    roles = {"A": "high", "ISO": "iso", "VGND": "VGND", "VNB": "VGND", "VPB": "VPB", "VPWR": "VPWR", "X": "out"}
    return sleep.Cell("nokit_clamp", ("A", "ISO", "VGND", "VNB", "VPB", "VPWR", "X"), ("x_n",), roles)


def values_for(case, nodes_by_seed, currents_by_seed, away_by_seed=None):
    """Results as a clean run gives them: nodes_by_seed[seed] maps node -> V,
    currents_by_seed[seed] maps gmin -> A drawn from each sensed supply."""
    values = {}
    _, expected = sleep.deck(case, [])
    for key in expected:
        words = key.split(".")
        if words[0] == "entry":
            values[key] = 0.0
        elif words[0] == "stable":
            values[key] = (away_by_seed or {}).get(int(words[1]), 0.0)
        elif words[3] == "node":
            node = ".".join(words[4:])
            values[key] = nodes_by_seed[int(words[1])].get(node, case.levels.get(node, 0.0))
        elif words[3] == "supply":
            gmin = float(f"1e-{words[2][1:]}")
            values[key] = -currents_by_seed[int(words[1])][gmin] if words[5] != "VDDL" else -1e-12
        elif words[3] == "vth":
            values[key] = 0.5
        else:
            raise AssertionError(key)
    return values


def two_states():
    """A shifter case whose seeds reach the designed state and a second one."""
    case = sleep.case("nokit.a1", [shifter()], VDD, 1.2, 1)
    low = {"xc0.x_n": VDD, "xc0.a_h": 0.0}
    high = {"xc0.x_n": 0.617, "xc0.a_h": 1.787}
    nodes = {0: high, 1: low, 2: high, 3: low, 4: low}
    currents = {seed: {1e-17: 1e-12, 1e-19: 1e-12} for seed in nodes}
    currents[0] = currents[2] = {1e-17: 5e-7, 1e-19: 4.9e-7}
    return case, nodes, currents


# -----------------------------------------------------------------------------
# Cases and deck
# -----------------------------------------------------------------------------

def test_seeds_put_each_latch_node_at_each_rail():
    case = sleep.case("nokit.a0", [shifter()], VDD, 1.2, 0)
    seeds = case.seeds()
    assert seeds[0] is None
    assert sorted(tuple(sorted(seed.items())) for seed in seeds[1:]) == sorted(
        ((("xc0.a_h", a_h), ("xc0.x_n", x_n)) for x_n in (0.0, VDD) for a_h in (0.0, VDD)))


def test_a_cell_without_latch_has_one_seed_and_no_stability_run():
    case = sleep.case("nokit.a0", [clamp()], VDD, 1.2, 0)
    text, expected = sleep.deck(case, [])
    assert case.seeds() == [None]
    assert not any(key.startswith("stable") for key in expected)
    # the entry, and the transient that takes the point to the smaller gmin
    assert sum(line.startswith("tran ") for line in text.splitlines()) == len(sleep.GMINS)


def test_deck_sets_the_sleep_tolerances_and_both_gmins():
    case = sleep.case("nokit.a1", [shifter()], VDD, 1.2, 1)
    text, expected = sleep.deck(case, [".lib nokit.lib tt"])
    assert ".option abstol=1e-18 vntol=1e-9 reltol=1e-5" in text
    assert "option gmin=1e-17" in text and "option gmin=1e-19" in text
    assert f"tran 1n 10 0 0.001" in text
    assert sum(key.startswith("stable.") for key in expected) == 5
    for node in case.nodes:
        assert f".nodeset v({node})=" in text and f".ic v({node})=" in text


def test_low_input_from_one_ramps_down_and_from_zero_stays():
    assert "pwl" in sleep.drive("a", "a", "low", 1, VDD, 1.2)
    assert sleep.drive("a", "a", "low", 0, VDD, 1.2) == "Va a 0 0"
    assert sleep.drive("a", "a", "high", 1, VDD, 1.2) == "Va a 0 1.8"
    assert sleep.drive("iso", "iso", "iso", 1, VDD, 1.2).startswith("Viso iso 0 dc 1.8 pwl")


def test_chain_feeds_each_output_into_the_next_input():
    case = sleep.case("nokit.chain", [shifter(), clamp()], VDD, 1.2, 0)
    first, second = case.parts
    assert second.nets["A"] == first.nets["X"]
    assert case.free == (first.nets["X"], second.nets["X"])
    assert case.latch == ("xc0.x_n", "xc0.a_h")


def test_port_without_a_role_is_refused():
    cell = sleep.Cell("nokit_cell", ("A", "Q", "VGND", "X"), (), {"A": "high", "VGND": "VGND", "X": "out"})
    with pytest.raises(SleepError, match="no role"):
        sleep.case("nokit.a0", [cell], VDD, 1.2, 0)


# -----------------------------------------------------------------------------
# States
# -----------------------------------------------------------------------------

def test_seeds_that_meet_are_merged():
    case, nodes, currents = two_states()
    found = sleep.states(case, values_for(case, nodes, currents))
    assert [state.seeds for state in found] == [[0, 2], [1, 3, 4]]


def test_seeds_just_inside_and_just_past_the_merge_limit():
    case, nodes, currents = two_states()
    nodes[3] = dict(nodes[1], **{"xc0.x_n": VDD - 0.99 * MERGED})
    nodes[4] = dict(nodes[1], **{"xc0.x_n": VDD - 1.01 * MERGED})
    found = sleep.states(case, values_for(case, nodes, currents))
    assert [state.seeds for state in found] == [[0, 2], [1, 3], [4]]


def test_stability_just_inside_and_just_past_its_limit():
    case, nodes, currents = two_states()
    found = sleep.states(case, values_for(case, nodes, currents, {0: 0.99 * RETURNED, 1: 1.01 * RETURNED}))
    assert [state.stable for state in found] == [True, False]
    kept = sleep.stable(found, "nokit")
    assert [state.seeds for state in kept] == [[0, 2]]


def test_no_stable_state_fails():
    case, nodes, currents = two_states()
    found = sleep.states(case, values_for(case, nodes, currents, {0: 0.05, 1: 0.02}))
    with pytest.raises(SleepError, match="no stable state"):
        sleep.stable(found, "nokit")


def test_a_point_off_the_sleep_levels_fails():
    case, nodes, currents = two_states()
    assert case.levels["vddl_c0"] == 0.0 and case.levels["vpwr_c0"] == VDD
    values = values_for(case, nodes, currents)
    values["op.3.g19.node.vddl_c0"] = 0.99 * sleep.LEVEL
    sleep.states(case, values)
    values["op.3.g19.node.vddl_c0"] = 1.01 * sleep.LEVEL
    with pytest.raises(SleepError, match="not in sleep"):
        sleep.states(case, values)


def test_clamp_input_holds_its_level_in_sleep():
    assert sleep.case("nokit.a1", [clamp()], VDD, 1.2, 1).levels["a"] == VDD
    assert sleep.case("nokit.a0", [clamp()], VDD, 1.2, 0).levels["a"] == 0.0
    assert sleep.case("nokit.a1", [shifter()], VDD, 1.2, 1).levels["a"] == 0.0


def test_power_is_vpwr_and_vpb_at_vdd_and_vddl_at_zero():
    case, nodes, currents = two_states()
    found = sleep.states(case, values_for(case, nodes, currents))
    # 0.5 uA from each of VPWR and VPB at 1.8 V; VDDL at 0 V carries no power
    assert sleep.drawn(found[0], case.parts)[1e-17] == pytest.approx(2 * 5e-7 * VDD)
    assert sleep.drawn(found[1], case.parts)[1e-19] == pytest.approx(2 * 1e-12 * VDD)


# -----------------------------------------------------------------------------
# Pickers
# -----------------------------------------------------------------------------

def _states(*powers):
    return [sleep.State([number], {}, {1e-17: {("c0", "VPWR"): -watts[0] / VDD},
                                       1e-19: {("c0", "VPWR"): -watts[1] / VDD}}, None)
            for number, watts in enumerate(powers)]


PARTS = (sleep.Part("c0", "nokit", ("VPWR",), {"VPWR": "vpwr_c0"}, (), {"VPWR": ("vvpwr_c0", VDD)}),)


def test_worst_picks_the_greater_in_both_orders():
    first, second = _states((2e-12, 2e-12), (7e-12, 7e-12))
    assert sleep.worst([first, second], PARTS, "x")[0] is second
    assert sleep.worst([second, first], PARTS, "x")[0] is second
    assert sleep.worst([first, second], PARTS, "x")[1] == pytest.approx(7e-12)


def test_pickers_write_the_figure_at_the_smaller_gmin():
    states = _states((2.00e-12, 2.08e-12), (7.00e-12, 6.80e-12))
    assert sleep.worst(states, PARTS, "x")[1] == pytest.approx(6.80e-12)
    assert sleep.lowest(states, PARTS, "x")[1] == pytest.approx(2.08e-12)


def test_lowest_picks_the_smaller_in_both_orders():
    first, second = _states((2e-12, 2e-12), (7e-12, 7e-12))
    assert sleep.lowest([first, second], PARTS, "x")[0] is first
    assert sleep.lowest([second, first], PARTS, "x")[0] is first


def test_resolved_just_inside_and_just_past_five_percent():
    assert sleep.resolved({1e-17: 1.0, 1e-19: 1.049})
    assert sleep.resolved({1e-17: 1.0, 1e-19: 0.951})
    assert not sleep.resolved({1e-17: 1.0, 1e-19: 1.051})
    assert not sleep.resolved({1e-17: 1.0, 1e-19: 0.949})


def test_worst_refuses_an_unresolved_state():
    states = _states((2e-12, 2e-12), (7e-12, 9e-12))
    with pytest.raises(SleepError, match="unresolved"):
        sleep.worst(states, PARTS, "x")


def test_lowest_takes_an_unresolved_state_above_it():
    states = _states((2e-12, 2e-12), (7e-12, 9e-12))
    assert sleep.lowest(states, PARTS, "x")[1] == pytest.approx(2e-12)


def test_lowest_refuses_an_unresolved_state_that_may_lie_below():
    states = _states((2e-12, 2e-12), (3e-12, 1e-12))
    with pytest.raises(SleepError, match="may be the lowest"):
        sleep.lowest(states, PARTS, "x")


def test_pickers_refuse_no_states():
    with pytest.raises(SleepError):
        sleep.worst([], PARTS, "x")
    with pytest.raises(SleepError):
        sleep.lowest([], PARTS, "x")


# -----------------------------------------------------------------------------
# Results and runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("end\n", "start"),
    ("case nokit.a0\nop.0 1\n", "end early"),
    ("case nokit.a0\nend\n", "missing"),
    ("case nokit.a0\nop.0 abc\nend\n", "no number"),
    ("case nokit.a0\nop.0 nan\nend\n", "not finite"),
    ("case nokit.a0\nop.0 1\nop.0 2\nend\n", "twice"),
    ("case nokit.a0\nop.0 1\nop.1 2\nend\n", "unexpected"),
    ("case nokit.a0\nop.0 1 2\nend\n", "unreadable"),
])
def test_results_must_be_whole(text, message):
    with pytest.raises(NgspiceError, match=message):
        read_results(text, ["op.0"], "case nokit.a0")
    assert read_results("case nokit.a0\nop.0 1e-12\nend\n", ["op.0"], "case nokit.a0") == {"op.0": 1e-12}


@pytest.mark.parametrize("body, message", [
    ("echo 'doAnalyses: TRAN:  Timestep too small'; exit 0", "too small"),
    ("exit 3", "exit status 3"),
    ("exit 0", "wrote no"),
    ("echo 'case nokit.a0' > sleep.txt", "end early"),
    ("echo 'case nokit.a1' > sleep.txt; echo end >> sleep.txt", "start"),
])
def test_a_run_that_goes_wrong_fails(tmp_path, fake_ngspice, body, message):
    case = sleep.case("nokit.a0", [clamp()], VDD, 1.2, 0)
    with pytest.raises(SleepError, match=message):
        sleep.run(case, [], tmp_path / "run", None, ngspice=fake_ngspice(body))


def test_missing_ngspice_fails(tmp_path):
    case = sleep.case("nokit.a0", [clamp()], VDD, 1.2, 0)
    with pytest.raises(SleepError, match="not installed"):
        sleep.run(case, [], tmp_path / "run", None, ngspice="nokit-ngspice")
