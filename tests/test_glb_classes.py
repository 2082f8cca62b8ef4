# =============================================================================
# test_glb_classes.py        Class settings chosen from measured variants
# =============================================================================

from dataclasses import replace

import pytest

from jorel.retarget.classes import parse_glb, parse_widths
from jorel.source import TABLES
from jorel.study import class_sweep, glb
from jorel.study.class_sweep import Change

CELL  = "jorel_clamp1_1"
NAMES = ["tt", "ss", "ff"]
KIT   = 5e-12
AREA  = 3 * 0.46 * 5.44


def row(name, leak, ratio=1.5, sites=3, ratios=None):
    """A measured variant; leak in W per corner of NAMES, the kit at 5 pW everywhere."""
    ratios = ratios or {corner: ratio for corner in NAMES}
    return glb.Row(glb.Variant(CELL, name), sites, dict(zip(NAMES, leak)), {corner: KIT for corner in NAMES},
                   {corner: {"ratio": ratios[corner]} for corner in NAMES})


def device(cls, model, source_l, target_l, width, fingers=1):
    return {"class": cls, "source": {"l": source_l}, "target": {"model": model, "l": target_l, "w": width,
                                                                 "fingers": fingers}}


# source L 0.15 everywhere but the pull-down, which the source draws at 0.18
REPORT = {"devices": [
    device("output",    "pfet_01v8_hvt", 0.15, 0.15, 1.0),
    device("output",    "nfet_01v8",     0.15, 0.15, 0.325, 2),
    device("pull-up",   "pfet_01v8_hvt", 0.15, 0.15, 0.42),
    device("pull-down", "nfet_01v8",     0.18, 0.18, 0.42),
]}


# -----------------------------------------------------------------------------
# Worst corner
# -----------------------------------------------------------------------------

def test_worst_corner_is_the_highest_ratio_in_both_orders():
    high_at_ss = row("default", [4e-12, 6e-12, 3e-12])
    high_at_tt = row("default", [6e-12, 4e-12, 3e-12])
    assert class_sweep.worst_corner(high_at_ss, ["tt", "ss"]) == "ss"
    assert class_sweep.worst_corner(high_at_ss, ["ss", "tt"]) == "ss"
    assert class_sweep.worst_corner(high_at_tt, ["tt", "ss"]) == "tt"
    assert class_sweep.worst_corner(high_at_tt, ["ss", "tt"]) == "tt"


def test_worst_corner_on_a_tie_is_the_first_in_order():
    tied = row("default", [6e-12, 4e-12, 6e-12])
    assert class_sweep.worst_corner(tied, ["tt", "ss", "ff"]) == "tt"
    assert class_sweep.worst_corner(tied, ["ff", "ss", "tt"]) == "ff"


# -----------------------------------------------------------------------------
# Rows kept
# -----------------------------------------------------------------------------

DEFAULT = row("default", [4e-12, 6e-12, 3e-12])


def test_area_exactly_at_the_limit_passes_and_just_over_fails():
    variant = row("output.p_L_0.18", [4e-12, 5e-12, 3e-12])
    assert class_sweep.keeps_rows(variant, DEFAULT, NAMES, AREA)
    assert not class_sweep.keeps_rows(variant, DEFAULT, NAMES, AREA - 1e-5)
    assert not class_sweep.keeps_rows(replace(variant, sites=4), DEFAULT, NAMES, AREA)


def test_delay_ratio_at_two_passes_and_just_over_fails():
    at_row = row("output.p_L_0.18", [4e-12, 5e-12, 3e-12], ratios={"tt": 1.2, "ss": 2.0, "ff": 1.2})
    past_row = row("output.p_L_0.18", [4e-12, 5e-12, 3e-12], ratios={"tt": 1.2, "ss": 1.2, "ff": 2.0001})
    assert class_sweep.keeps_rows(at_row, DEFAULT, NAMES, AREA)
    assert not class_sweep.keeps_rows(past_row, DEFAULT, NAMES, AREA)


def test_leakage_ratio_may_rise_to_its_row_or_to_the_defaults():
    # the default's ratio is 1.2 at ss and 0.8 at tt
    assert class_sweep.keeps_rows(row("up_to_the_default", [4e-12, 6e-12, 3e-12]), DEFAULT, NAMES, AREA)
    assert class_sweep.keeps_rows(row("above_one", [4e-12, 5.5e-12, 3e-12]), DEFAULT, NAMES, AREA)
    assert class_sweep.keeps_rows(row("up_to_the_row", [5e-12, 5e-12, 3e-12]), DEFAULT, NAMES, AREA)
    assert not class_sweep.keeps_rows(row("past_the_default", [4e-12, 6.01e-12, 3e-12]), DEFAULT, NAMES, AREA)
    assert not class_sweep.keeps_rows(row("past_the_row", [5.01e-12, 5e-12, 3e-12]), DEFAULT, NAMES, AREA)


# -----------------------------------------------------------------------------
# Choice
# -----------------------------------------------------------------------------

SHORTER = Change("output.p", 0.18)
LONGER  = Change("output.p", 0.21)


def test_the_change_of_least_leakage_at_the_worst_corner_is_chosen_in_both_orders():
    # ss is the default's worst corner; at tt the order is the other way round
    shorter = row("output.p_L_0.18", [3.0e-12, 5.0e-12, 3e-12])
    longer = row("output.p_L_0.21", [3.5e-12, 4.5e-12, 3e-12])
    for measured in ([(SHORTER, shorter), (LONGER, longer)], [(LONGER, longer), (SHORTER, shorter)]):
        corner, chosen = class_sweep.choose(DEFAULT, measured, NAMES, AREA)
        assert corner == "ss"
        assert chosen == {"output.p": (LONGER, longer)}


def test_each_class_is_chosen_on_its_own():
    pull_up = Change("pull-up.p", 0.25)
    found = row("pull-up.p_L_0.25", [4e-12, 5.8e-12, 3e-12])
    _, chosen = class_sweep.choose(DEFAULT, [(SHORTER, row("a", [4e-12, 5e-12, 3e-12])), (pull_up, found)],
                                   NAMES, AREA)
    assert set(chosen) == {"output.p", "pull-up.p"}
    assert chosen["pull-up.p"] == (pull_up, found)


def test_a_change_that_does_not_lower_the_defaults_leakage_by_its_share_is_not_chosen():
    same = row("output.p_L_0.18", [3e-12, 6e-12, 3e-12])
    at_the_share = row("output.p_L_0.18", [3e-12, 6e-12 * (1 - class_sweep.GAIN), 3e-12])
    past_the_share = row("output.p_L_0.18", [3e-12, 6e-12 * (1 - 1.02 * class_sweep.GAIN), 3e-12])
    assert class_sweep.choose(DEFAULT, [(SHORTER, same)], NAMES, AREA)[1] == {}
    assert class_sweep.choose(DEFAULT, [(SHORTER, at_the_share)], NAMES, AREA)[1] == {}
    assert class_sweep.choose(DEFAULT, [(SHORTER, past_the_share)], NAMES, AREA)[1] == {
        "output.p": (SHORTER, past_the_share)}


def test_a_change_that_raises_another_corner_past_its_share_is_not_chosen():
    # ss is the worst corner; tt of the default is 4 pW
    raised = row("output.p_L_0.18", [4e-12 * (1 + 1.02 * class_sweep.GAIN), 5e-12, 3e-12])
    within = row("output.p_L_0.18", [4e-12 * (1 + 0.98 * class_sweep.GAIN), 5e-12, 3e-12])
    assert class_sweep.choose(DEFAULT, [(SHORTER, raised)], NAMES, AREA)[1] == {}
    assert class_sweep.choose(DEFAULT, [(SHORTER, within)], NAMES, AREA)[1] == {"output.p": (SHORTER, within)}


def test_a_change_that_breaks_a_row_is_not_chosen_though_lowest():
    slow = row("output.p_L_0.21", [3e-12, 3e-12, 3e-12], ratios={"tt": 1.2, "ss": 1.2, "ff": 2.0001})
    kept = row("output.p_L_0.18", [3e-12, 5e-12, 3e-12])
    _, chosen = class_sweep.choose(DEFAULT, [(LONGER, slow), (SHORTER, kept)], NAMES, AREA)
    assert chosen == {"output.p": (SHORTER, kept)}


def test_a_variant_that_was_not_built_is_skipped():
    kept = row("output.p_L_0.18", [3e-12, 5e-12, 3e-12])
    _, chosen = class_sweep.choose(DEFAULT, [(LONGER, None), (SHORTER, kept)], NAMES, AREA)
    assert chosen == {"output.p": (SHORTER, kept)}
    assert class_sweep.choose(DEFAULT, [(LONGER, None)], NAMES, AREA)[1] == {}


# -----------------------------------------------------------------------------
# Variants
# -----------------------------------------------------------------------------

def test_a_change_sets_its_class_and_band_over_the_source_length():
    bare = replace(TABLES[CELL], glb={})
    found = class_sweep.variant(CELL, Change("output.p", 0.18), bare, REPORT)
    assert (found.cell, found.name, found.widths, found.default) == (CELL, "output.p_L_0.18", "", False)
    assert parse_glb(found.glb) == pytest.approx({cls: 1.0 for cls in glb.CLASSES} | {"output.p": 1.2})


def test_a_change_keeps_the_tables_other_entries_and_replaces_its_own():
    table = replace(TABLES[CELL], glb={"output.p": 1.4, "pull-up": 1.1})
    found = class_sweep.variant(CELL, Change("output.p", 0.18), table, REPORT)
    assert found.glb.count("output.p=") == 1
    expected = {cls: 1.0 for cls in glb.CLASSES} | {"pull-up": 1.1, "output.p": 1.2}
    assert parse_glb(found.glb) == pytest.approx(expected)


def test_a_change_is_set_against_its_own_source_length():
    found = class_sweep.variant(CELL, Change("pull-down.n", 0.21), TABLES[CELL], REPORT)
    # six digits, which the 5 nm grid takes back to 0.21
    assert parse_glb(found.glb)["pull-down.n"] == pytest.approx(0.21 / 0.18, rel=1e-5)


def test_a_width_change_gives_widths():
    found = class_sweep.variant(CELL, Change("output.n", 0.15, 0.84), TABLES[CELL], REPORT)
    assert found.name == "output.n_L_0.15_W_0.84"
    assert found.widths == "output.n=0.84"
    assert parse_widths(found.widths) == {"output": {"n": 0.84}}
    assert parse_glb(found.glb)["output.n"] == pytest.approx(1.0)


def test_combined_variant_holds_every_chosen_change():
    table = replace(TABLES[CELL], glb={"pull-up": 1.1})
    kept = row("any", [3e-12, 5e-12, 3e-12])
    chosen = {"output.p": (Change("output.p", 0.18), kept), "output.n": (Change("output.n", 0.18, 1.0), kept),
              "pull-down.n": (Change("pull-down.n", 0.21, 0.84), kept)}
    found = class_sweep.combined(CELL, chosen, table, REPORT)
    assert (found.cell, found.name) == (CELL, "chosen")
    assert parse_glb(found.glb) == pytest.approx({cls: 1.0 for cls in glb.CLASSES} | {
        "pull-up": 1.1, "output.p": 1.2, "output.n": 1.2, "pull-down.n": 0.21 / 0.18}, rel=1e-5)
    assert found.widths == "output.n=1,pull-down.n=0.84"


def test_combined_variant_without_widths_gives_none():
    kept = row("any", [3e-12, 5e-12, 3e-12])
    found = class_sweep.combined(CELL, {"output.p": (Change("output.p", 0.21), kept)}, TABLES[CELL], REPORT)
    assert found.widths == ""
    assert parse_glb(found.glb)["output.p"] == pytest.approx(1.4)


# -----------------------------------------------------------------------------
# Changes from the device sweep
# -----------------------------------------------------------------------------

def sweep_rows(leak_at):
    """Device rows of every swept width and length; leak_at maps (band, L) to W at tt, else 1 pW."""
    from jorel.study import devices
    found = []
    for model, band in ((devices.NFET, "n"), (devices.PFET, "p")):
        for width in devices.WIDTHS:
            for length in devices.LENGTHS:
                for corner in NAMES:
                    leak = leak_at.get((band, length), 1e-12) if corner == "tt" else 1e-12
                    found.append(devices.Row(model, width, length, corner, leak, 1e-4))
    return found


def test_lengths_are_tried_least_device_leakage_at_the_worst_corner_first():
    from jorel.study import devices
    for first, second in ((0.21, 0.18), (0.18, 0.21)):
        rows = sweep_rows({("p", first): 0.2e-12, ("p", second): 0.5e-12})
        found = [change.length for change in class_sweep.changes(REPORT, rows, NAMES, "tt")
                 if change.key == "pull-up.p" and not change.width]
        assert found[:2] == [first, second]
        assert 0.15 not in found and all(length in class_sweep.LENGTHS for length in found)
    assert devices.SHORTEST == 0.15


def test_a_length_that_leaks_more_at_a_corner_is_not_tried():
    rows = sweep_rows({("p", 0.21): 2e-12})
    found = [change.length for change in class_sweep.changes(REPORT, rows, NAMES, "ss")
             if change.key == "pull-up.p" and not change.width]
    assert 0.21 not in found and found


def test_the_output_stage_tries_one_wider_device_in_each_band():
    found = [change for change in class_sweep.changes(REPORT, sweep_rows({}), NAMES, "tt") if change.width]
    assert {(change.key, change.width) for change in found} == {("output.n", 1.0), ("output.p", 1.26)}


def test_a_missing_device_figure_fails():
    with pytest.raises(class_sweep.ClassError, match="no .* L 0.21 at tt"):
        class_sweep.device_leak([], "x", 0.42, 0.21, "tt")
