# =============================================================================
# test_retarget.py           Retargeter options, errors and repeatable views
# =============================================================================

import dataclasses
import filecmp
import sys
import types
from pathlib import Path

import pytest

from jorel import cli, source
from jorel.retarget import build, classes, table
from jorel.retarget.table import RetargetError

CELL = "jorel_clamp1_1"
VIEWS = ("gds", "mag", "lef", "cdl", "report")


def run(capsys, *argv):
    code = cli.main(["retarget", *argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture
def seeded(tmp_path):
    """An out folder that already holds views, which a failed run must leave alone."""
    for view in VIEWS:
        (tmp_path / view).mkdir()
        (tmp_path / view / f"{CELL}.old").write_text(f"earlier {view}\n")
    return tmp_path


# -----------------------------------------------------------------------------
# Class map and gate-length bias
# -----------------------------------------------------------------------------

def test_class_map_of_clamp0():
    devices, scales = build.devices_of(table.lookup("jorel_clamp0_1"), source.device_table("jorel_clamp0_1"), {})
    found = {device.name: (device.cls, device.model, device.w, device.l) for device in devices}
    assert found == {
        "A_nmos":    ("pull-down", "nfet_01v8",     0.42, 0.15),
        "A_pmos":    ("pull-up",   "pfet_01v8_hvt", 0.42, 0.15),
        "A_N_nmos":  ("output",    "nfet_01v8",     0.65, 0.15),
        "ISO_nmos":  ("output",    "nfet_01v8",     0.65, 0.15),
        "A_N_pmos":  ("output",    "pfet_01v8_hvt", 1.0,  0.15),
        "ISO_pmos":  ("output",    "pfet_01v8_hvt", 1.0,  0.15),
    }
    assert set(scales.values()) == {1.0}


@pytest.mark.parametrize("scale, length", [(1.0, 0.15), (1.2, 0.18), (1.4, 0.21), (1.03, 0.155)])
def test_glb_rounds_to_grid(scale, length):
    rows = source.device_table(CELL)
    devices, scales = build.devices_of(table.lookup(CELL), rows, classes.parse_glb(f"pull-up={scale}"))
    assert scales["pull-up"] == scale
    assert {device.l for device in devices if device.cls == "pull-up"} == {length}
    assert {device.l for device in devices if device.cls != "pull-up"} == {0.15}


def test_glb_lengthens_only_its_class_in_the_views():
    result = build.retarget(table.lookup(CELL), source.device_table(CELL), {"pull-up": 1.2})
    biased = {finger.name: finger.l for finger in result.devices}
    assert biased["A_pmos"] == 0.18 and biased["ISO_pmos"] == 0.18
    assert biased["X_N_pmos"] == 0.15 and biased["A_nmos"] == 0.15


# -----------------------------------------------------------------------------
# Bad input: one line, a non-zero exit, no view touched
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("glb, words", [
    ("nokit=1.2", "unknown class 'nokit'"),
    ("pull-up=0.99", "below 1.0"),
    ("pull-up=0.5", "below 1.0"),
    ("pull-up=abc", "not a number"),
    ("pull-up", "not CLASS=SCALE"),
    ("pull-up.q=1.2", "names no band"),
    ("output.p=0.99", "below 1.0"),
])
def test_bad_glb(capsys, seeded, glb, words):
    before = snapshot(seeded)
    code, out, err = run(capsys, CELL, "--glb", glb, "--out", str(seeded))
    assert code != 0
    assert len(err.strip().splitlines()) == 1 and words in err
    assert snapshot(seeded) == before


@pytest.mark.parametrize("widths, words", [
    ("output=1.0", "names no band"),
    ("output.n=0.41", "under 0.42 um"),
    ("output.n=wide", "not a number"),
    ("nokit.n=1.0", "unknown class 'nokit'"),
    ("output.n", "not CLASS.BAND=W"),
])
def test_bad_widths(capsys, seeded, widths, words):
    before = snapshot(seeded)
    code, out, err = run(capsys, CELL, "--widths", widths, "--out", str(seeded))
    assert code != 0
    assert len(err.strip().splitlines()) == 1 and words in err
    assert snapshot(seeded) == before


def test_band_scale_and_width_set_one_band():
    rows = source.device_table("jorel_clamp1_1")
    cell = table.lookup("jorel_clamp1_1")
    devices, scales = build.devices_of(cell, rows, classes.parse_glb("output=1.2,output.p=1.4"),
                                       classes.parse_widths("output.n=0.84"))
    output = {device.band: device for device in devices if device.cls == "output"}
    drawn = {band: sum(device.w for device in devices if device.cls == "output" and device.band == band)
             for band in "np"}
    assert (output["n"].l, output["p"].l) == (0.18, 0.21)
    assert drawn == {"n": 0.84, "p": 1.0}
    assert scales["output.n"] == 1.2 and scales["output.p"] == 1.4
    assert all(device.l == round(0.15 * cell.glb.get(f"{device.cls}.{device.band}", 1.0), 3)
               for device in devices if device.cls != "output")


def test_class_given_whole_replaces_the_tables_band_scale(monkeypatch):
    from dataclasses import replace
    cell = replace(table.lookup("jorel_clamp1_1"), glb={"output.p": 1.4})
    rows = source.device_table("jorel_clamp1_1")
    devices, _ = build.devices_of(cell, rows, {})
    assert {device.band: device.l for device in devices if device.cls == "output"} == {"n": 0.15, "p": 0.21}
    devices, _ = build.devices_of(cell, rows, classes.parse_glb("output=1.2"))
    assert {device.band: device.l for device in devices if device.cls == "output"} == {"n": 0.18, "p": 0.18}


def test_scale_of_exactly_one_is_taken(capsys, tmp_path):
    code, out, err = run(capsys, CELL, "--glb", "pull-up=1.0", "--out", str(tmp_path))
    assert code == 0, err


def test_finger_under_the_narrowest_bin(capsys, seeded, monkeypatch):
    # 0.70 um in a 0.65 um band folds into two 0.35 um fingers, which no nfet bin holds
    widths = dict(table.CLASS_WIDTHS)
    widths["output"] = {"n": 0.70, "p": 1.00}
    monkeypatch.setattr(classes, "CLASS_WIDTHS", widths)
    before = snapshot(seeded)
    code, out, err = run(capsys, CELL, "--out", str(seeded))
    assert code != 0
    assert len(err.strip().splitlines()) == 1 and "under 0.42 um" in err
    assert snapshot(seeded) == before


def test_finger_just_at_the_narrowest_bin():
    device = classes.Device("M", "nfet_01v8", 0.84, 0.15, "X", "A", "VGND", "VNB", "n", 0, 0.0, 0, "output")
    assert [finger.w for finger in classes.fold([device], {"n": 0.42, "p": 1.0})] == [0.42, 0.42]
    with pytest.raises(RetargetError, match="under 0.42"):
        classes.fold([dataclasses.replace(device, w=0.83)], {"n": 0.42, "p": 1.0})


def test_source_that_fails_to_build(capsys, seeded, monkeypatch):
    broken = types.ModuleType("jorel.source.nokit_broken")

    def build_broken():
        raise RuntimeError("flexcell could not place a column")

    broken.build = build_broken
    broken.TABLE = source.TABLES[CELL]
    monkeypatch.setitem(sys.modules, "jorel.source.nokit_broken", broken)
    monkeypatch.setitem(source.MODULES, CELL, "nokit_broken")
    before = snapshot(seeded)
    code, out, err = run(capsys, CELL, "--out", str(seeded))
    assert code != 0
    assert len(err.strip().splitlines()) == 1 and CELL in err and "failed to build" in err
    assert snapshot(seeded) == before


def test_unknown_cell(capsys, seeded):
    before = snapshot(seeded)
    code, out, err = run(capsys, "nokit_inv_1", "--out", str(seeded))
    assert code != 0 and len(err.strip().splitlines()) == 1
    assert snapshot(seeded) == before


def test_unrequested_path_is_refused(capsys, seeded, monkeypatch):
    # The table still matches the sources, so only --source pdkmaster stops the fallback.
    def build_broken():
        raise RuntimeError("flexcell could not place a column")

    monkeypatch.setattr(source.SOURCES[CELL], "build", build_broken)
    before = snapshot(seeded)
    code, out, err = run(capsys, CELL, "--source", "pdkmaster", "--out", str(seeded))
    assert code != 0
    assert len(err.strip().splitlines()) == 1 and "could not place a column" in err
    assert snapshot(seeded) == before


# -----------------------------------------------------------------------------
# Repeatable views
# -----------------------------------------------------------------------------

def test_two_builds_are_byte_equal(capsys, tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    for folder in (first, second):
        code, out, err = run(capsys, CELL, "--out", str(folder))
        assert code == 0, err
    names = sorted(path.relative_to(first) for path in first.rglob("*") if path.is_file())
    assert {path.parts[0] for path in names} == set(VIEWS)
    assert names == sorted(path.relative_to(second) for path in second.rglob("*") if path.is_file())
    for name in names:
        assert filecmp.cmp(first / name, second / name, shallow=False), f"{name} differs between builds"


def test_long_pull_ups_need_a_fourth_site():
    # two 0.18 um gates around a shared contact need L1 + L2 + 1.06 um, past a 3-site band
    result = build.retarget(table.lookup(CELL), source.device_table(CELL), {"pull-up": 1.2})
    assert result.drawing.width == 1840
    shorter = build.retarget(table.lookup(CELL), source.device_table(CELL), {"output": 1.4})
    assert shorter.drawing.width == 1380
