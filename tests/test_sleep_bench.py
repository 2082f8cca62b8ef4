# =============================================================================
# test_sleep_bench.py        Figures of the sleep bench from known states
# =============================================================================

import re

import pytest

from jorel.characterise import bench, sleep
from jorel.characterise.counterparts import ISO0, ISO1, LSBUF, ROLES

VDD = 1.8
SHIFTER = "jorel_lsbuf_lh_cmls_1"
CLAMP = "jorel_clamp0_1"

OUR_ROLES = {
    SHIFTER: {"A": "low", "VDDL": "VDDL", "VGND": "VGND", "VNB": "VGND", "VPB": "VPB", "VPWR": "VPWR", "X": "out"},
    CLAMP:   {"A": "high", "ISO": "iso", "VGND": "VGND", "VNB": "VGND", "VPB": "VPB", "VPWR": "VPWR", "X": "out"},
}
LATCHES = {SHIFTER: ("x_n", "a_h"), LSBUF: ("a_714_58", "a_620_911")}


def cell(name, roles):
    return sleep.Cell(name, tuple(roles), ("x_n", "a_h", "n1") if name in LATCHES else ("n1",), roles,
                      LATCHES.get(name, ()))


def kit_cell(name):
    roles = ROLES[name]
    internal = ("a_714_58", "a_620_911") if name == LSBUF else ("n1",)
    return sleep.Cell(name, tuple(roles), internal, roles, LATCHES.get(name, ()))


def values_for(case, states):
    """Raw results whose seeds reach the given states in turn: each state is
    (watts at 1e-17, watts at 1e-19, {node: V}), drawn from VPWR alone."""
    _, expected = sleep.deck(case, [])
    seeds = len(case.seeds())
    chosen = [states[seed % len(states)] for seed in range(seeds)]
    values = {}
    for key in expected:
        words = key.split(".")
        if words[0] in ("entry", "stable"):
            values[key] = 0.0
            continue
        seed, gmin = int(words[1]), words[2]
        first, second, nodes = chosen[seed]
        if words[3] == "node":
            node = ".".join(words[4:])
            values[key] = nodes.get(node, case.levels.get(node, 0.0))
        elif words[3] == "supply":
            watts = first if gmin == "g17" else second
            values[key] = -watts / VDD if words[5] == "VPWR" else 0.0
        else:
            values[key] = 0.5
    return values


def run(shifter_states, kit_states, clamp_states=None, kit_clamp_states=None):
    ours, chains, values = {}, {}, {}
    shifter = cell(SHIFTER, OUR_ROLES[SHIFTER])
    ours[SHIFTER] = [(f"a{value}", sleep.case(f"{SHIFTER}.a{value}", [shifter], VDD, 1.2, value)) for value in (0, 1)]
    pair = [kit_cell(LSBUF), kit_cell(ISO0)]
    chains[(LSBUF, ISO0)] = [(f"a{value}", sleep.case(f"kit.pair.a{value}", pair, VDD, 1.2, value))
                             for value in (0, 1)]
    for (_, case), states in zip(ours[SHIFTER], shifter_states):
        values[case.name] = values_for(case, states)
    for (_, case), states in zip(chains[(LSBUF, ISO0)], kit_states):
        values[case.name] = values_for(case, states)
    if clamp_states:
        clamp = cell(CLAMP, OUR_ROLES[CLAMP])
        ours[CLAMP] = [(f"a{value}", sleep.case(f"{CLAMP}.a{value}", [clamp], VDD, 1.2, value)) for value in (0, 1)]
        chains[(ISO0,)] = [(f"a{value}", sleep.case(f"kit.iso0.a{value}", [kit_cell(ISO0)], VDD, 1.2, value))
                           for value in (0, 1)]
        for (_, case), states in zip(ours[CLAMP], clamp_states):
            values[case.name] = values_for(case, states)
        for (_, case), states in zip(chains[(ISO0,)], kit_clamp_states):
            values[case.name] = values_for(case, states)
    lines = bench.figures(ours, chains, values, VDD)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", "\n".join(lines), re.M))
    return {name: float(value) for name, value in printed.items()}, lines


DESIGNED = {"xc0.x_n": VDD, "xc0.a_h": 0.0}
SECOND = {"xc0.x_n": 0.0, "xc0.a_h": VDD}


def shifter(watts_designed, watts_second):
    return [(watts_designed, watts_designed, DESIGNED), (watts_second, watts_second, SECOND)]


def kit(low, high):
    return [(low, low, {"xc0.a_620_911": 0.0, "xc0.a_714_58": VDD}),
            (high, high, {"xc0.a_620_911": 0.34, "xc0.a_714_58": VDD})]


# -----------------------------------------------------------------------------
# Shifter against the kit's lowest state, clamp against the kit's worst
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_shifter_is_set_against_the_kit_lowest_state(order):
    states = kit(2e-12, 2.9e-9)
    kit_states = [states if order == 0 else states[::-1]] * 2
    printed, _ = run([shifter(3e-12, 1e-12)] * 2, kit_states)
    assert printed[f"{SHIFTER}_leak_pw"] == pytest.approx(3.0)
    assert printed[f"{SHIFTER}_kit_low_pw"] == pytest.approx(2.0)
    assert printed[f"{SHIFTER}_kit_leak_pw"] == pytest.approx(2900.0)
    assert printed[f"{SHIFTER}_leak_ratio"] == pytest.approx(1.5)
    assert printed[f"{SHIFTER}_states_a0"] == 2


@pytest.mark.parametrize("order", [0, 1])
def test_our_worst_state_counts_in_both_orders(order):
    states = shifter(3e-12, 7e-12)
    printed, _ = run([states if order == 0 else states[::-1]] * 2, [kit(10e-12, 20e-12)] * 2)
    assert printed[f"{SHIFTER}_leak_pw"] == pytest.approx(7.0)
    assert printed[f"{SHIFTER}_leak_ratio"] == pytest.approx(0.7)


def test_clamp_is_set_against_the_kit_worst_state():
    clamp_states = [[(2e-12, 2e-12, {})], [(6e-12, 6e-12, {})]]
    kit_clamp_states = [[(3e-12, 3e-12, {})], [(8e-12, 8e-12, {})]]
    printed, _ = run([shifter(3e-12, 1e-12)] * 2, [kit(10e-12, 20e-12)] * 2, clamp_states, kit_clamp_states)
    assert printed[f"{CLAMP}_leak_pw"] == pytest.approx(6.0)
    assert printed[f"{CLAMP}_kit_leak_pw"] == pytest.approx(8.0)
    assert printed[f"{CLAMP}_leak_ratio"] == pytest.approx(0.75)
    assert f"{CLAMP}_kit_low_pw" not in printed


def test_shifter_counts_only_the_kit_shifter_of_its_chain():
    # the pair draws 2 pW in the clamp too, which only the enable-gated cell counts
    printed, _ = run([shifter(3e-12, 1e-12)] * 2, [kit(2e-12, 2.9e-9)] * 2)
    assert printed[f"{SHIFTER}_kit_low_pw"] == pytest.approx(2.0)


# -----------------------------------------------------------------------------
# Figures that are not printed
# -----------------------------------------------------------------------------

def test_unresolved_state_leaves_its_figures_unprinted():
    moving = [(3e-12, 3.2e-12, DESIGNED), (1e-12, 1e-12, SECOND)]
    printed, lines = run([moving, shifter(3e-12, 1e-12)], [kit(2e-12, 2.9e-9)] * 2)
    assert f"{SHIFTER}_leak_a0_pw" not in printed
    assert f"{SHIFTER}_leak_pw" not in printed and f"{SHIFTER}_leak_ratio" not in printed
    assert any(line.startswith(f"{SHIFTER}_leak_ratio is not printed because") for line in lines)
    assert printed[f"{SHIFTER}_leak_a1_pw"] == pytest.approx(3.0)


def test_kit_state_that_may_be_lowest_leaves_the_ratio_unprinted():
    states = [(2e-12, 2e-12, {"xc0.a_620_911": 0.0}), (3e-12, 1e-12, {"xc0.a_620_911": 0.34})]
    printed, _ = run([shifter(3e-12, 1e-12)] * 2, [states] * 2)
    assert f"{SHIFTER}_kit_low_pw" not in printed
    assert f"{SHIFTER}_leak_ratio" not in printed


# -----------------------------------------------------------------------------
# Latch and hold
# -----------------------------------------------------------------------------

def test_latch_is_the_farthest_node_from_its_rail():
    off = {"xc0.x_n": VDD - 0.004, "xc0.a_h": 0.002}
    printed, _ = run([[(3e-12, 3e-12, off), (1e-12, 1e-12, SECOND)], shifter(3e-12, 1e-12)],
                     [kit(2e-12, 2.9e-9)] * 2)
    assert printed[f"{SHIFTER}_latch_mv"] == pytest.approx(4.0)


def test_hold_is_x_from_its_clamp_value():
    clamp_states = [[(2e-12, 2e-12, {"out_c0": 0.003})], [(6e-12, 6e-12, {"out_c0": 0.001})]]
    kit_clamp_states = [[(3e-12, 3e-12, {})], [(8e-12, 8e-12, {})]]
    printed, _ = run([shifter(3e-12, 1e-12)] * 2, [kit(10e-12, 20e-12)] * 2, clamp_states, kit_clamp_states)
    assert printed[f"{CLAMP}_hold_mv"] == pytest.approx(3.0)


def test_missing_cell_in_the_netlist_fails():
    with pytest.raises(sleep.SleepError, match="has no"):
        bench.cases({}, VDD, 1.2)
