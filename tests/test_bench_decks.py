# =============================================================================
# test_bench_decks.py        Bench decks generated from the cell tables
# =============================================================================

import dataclasses

import pytest

from jorel.characterise import bench_decks
from jorel.characterise.bench_decks import DeckError
from jorel.source.cell import ISO1, LSBUF

ISO1_NETLIST = """\
.subckt sky130_fd_sc_hd__lpflow_inputiso1p_1 A SLEEP VGND VNB VPB VPWR X
X0 a_150_297# SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VGND a_68_297# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def cell(name):
    return {found.name: found for found in bench_decks.cells()}[name]


def measures(deck, name):
    """{(edge, side): (trigger edge, target edge)} of one arc's meas lines."""
    lines = deck.splitlines()
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == ["meas", "tran"] and words[2].endswith(f"_{name}") and words[2].split("_")[0] in ("rise", "fall"):
            side = words[2].split("_", 1)[1]
            found[(words[2].split("_")[0], side)] = (words[-1], lines[index + 1].split()[-1])
    return found


# -----------------------------------------------------------------------------
# Arcs and their edges
# -----------------------------------------------------------------------------

def test_inverting_arc_times_the_rise_from_the_input_fall():
    deck = bench_decks.delay_deck(bench_decks.cells())
    found = measures(deck, "clamp0_1_iso")
    assert found[("rise", "clamp0_1_iso")] == ("fall=1", "rise=1")
    assert found[("fall", "clamp0_1_iso")] == ("rise=2", "fall=2")


def test_following_arc_times_each_edge_from_the_same_edge():
    deck = bench_decks.delay_deck(bench_decks.cells())
    found = measures(deck, "clamp1_1_iso")
    assert found[("fall", "clamp1_1_iso")] == ("fall=1", "fall=1")
    assert found[("rise", "clamp1_1_iso")] == ("rise=2", "rise=2")


def test_side_input_holds_the_arc_open():
    deck = bench_decks.delay_deck(bench_decks.cells())
    # clamp0's ISO arc needs A high, clamp1's needs A low
    assert "Xclamp0_1_iso vpwr in_high " in deck
    assert "Xclamp1_1_iso vgnd in_high " in deck


def test_shifter_runs_in_the_gap_and_its_enable_at_vpwr():
    deck = bench_decks.delay_deck(bench_decks.cells())
    assert "Xgap_lsbuf_lh_en_1_iso vddl_gap in_high_gap vddl_gap" in deck
    assert "Xlsbuf_lh_en_1_a in_low vgnd " in deck


# -----------------------------------------------------------------------------
# Kit chains
# -----------------------------------------------------------------------------

def test_chain_links_each_part_to_the_next():
    wiring = bench_decks.kit_wiring(cell("jorel_lsbuf_lh_en_1"))
    assert wiring[0][1] == {"A": "A", "X": "out"}
    assert wiring[1][1] == {"SLEEP": "ISO", "A": "link", "X": "out"}


def test_input_without_a_kit_port_fails():
    shifter = cell("jorel_lsbuf_lh_cmls_1")
    broken = dataclasses.replace(shifter, table=dataclasses.replace(shifter.table, kit=(ISO1,)))
    with pytest.raises(DeckError, match="takes the low input A"):
        bench_decks.kit_wiring(broken)


def test_kit_port_left_without_an_input_fails():
    clamp = cell("jorel_clamp0_1")
    broken = dataclasses.replace(clamp, table=dataclasses.replace(clamp.table, kit=(LSBUF, ISO1)))
    with pytest.raises(DeckError):
        bench_decks.kit_wiring(broken)


def test_unknown_kit_cell_fails():
    clamp = cell("jorel_clamp0_1")
    broken = dataclasses.replace(clamp, table=dataclasses.replace(clamp.table, kit=("nokit_inv_1",)))
    with pytest.raises(DeckError, match="no port roles"):
        bench_decks.kit_wiring(broken)


# -----------------------------------------------------------------------------
# Kit netlist
# -----------------------------------------------------------------------------

def test_kit_internal_nets_drop_the_extractor_mark(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(ISO1_NETLIST)
    assert bench_decks.kit_internal(ISO1, path) == ("a_150_297", "a_68_297")


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(DeckError, match="cannot read the kit netlist"):
        bench_decks.kit_internal(ISO1, tmp_path / "nokit.spice")


def test_kit_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(ISO1_NETLIST.replace("inputiso1p_1", "inputiso0p_1"))
    with pytest.raises(DeckError, match="has no"):
        bench_decks.kit_internal(ISO1, path)
