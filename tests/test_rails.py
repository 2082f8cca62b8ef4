# =============================================================================
# test_rails.py              Rail ownership check on synthetic cells
# =============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from jorel.checks import rails
from jorel.template import LAYERS, RAIL_BAND

HERE = Path(__file__).parent
ROOT = HERE.parent


def load_cases():
    path = HERE / "cases" / "rails" / "make_cases.py"
    spec = importlib.util.spec_from_file_location("rail_cases", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load_cases()


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def run_case(tmp_path, case):
    return rails.check(cases.write_case(tmp_path, case))


def run_cell(tmp_path, cell):
    return rails.check(cell.write(tmp_path / f"{cell.cell.name}.gds"))


def assert_faults(faults, *expected):
    assert faults, "check passed a faulty cell"
    for fault in faults:
        assert fault.startswith(rails.PREFIX), fault
    for text in expected:
        assert any(text in fault for fault in faults), (text, faults)


# -----------------------------------------------------------------------------
# Clean cells
# -----------------------------------------------------------------------------

def test_clean_cell_passes(tmp_path):
    assert run_case(tmp_path, "clean") == []


def test_signal_crosses_middle_gap_on_li1(tmp_path):
    cell = cases.clean_cell("gap")
    dbu = cell.layout.dbu
    li1 = kdb.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*LAYERS["li1"]))).merged()
    middle = int(round(cases.MIDDLE / dbu))
    reach = int(round(RAIL_BAND / dbu))

    # the li1 rail is in two pieces and one li1 shape runs across the band
    line = kdb.Region(kdb.Box(0, middle - 1, cell.cell.bbox().right, middle + 1))
    assert (li1 & line).count() == 3
    crossing = [
        polygon for polygon in li1.each()
        if polygon.bbox().bottom < middle - reach and polygon.bbox().top > middle + reach
    ]
    assert len(crossing) == 1

    assert run_cell(tmp_path, cell) == []


def test_signal_li1_in_top_band_accepted(tmp_path):
    assert run_case(tmp_path, "signal_li1_in_top_band") == []


def test_vddl_source_diffusion_in_band_accepted(tmp_path):
    assert run_case(tmp_path, "vddl_diff_in_band") == []


def test_gate_keeps_source_and_drain_apart(tmp_path):
    cell = cases.clean_cell("gate")
    diff = kdb.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*LAYERS["diff"])))
    poly = kdb.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*LAYERS["poly"])))

    # one diffusion runs from the VDDL source under the gate to the Y drain
    assert diff.merged().count() == 1
    assert (diff - poly).merged().count() == 2

    faults = run_cell(tmp_path, cell)
    assert not any("short" in fault for fault in faults)


# -----------------------------------------------------------------------------
# Faulty cells
# -----------------------------------------------------------------------------

FAULTY = [
    ("signal_met1_in_band",    ["met1 B in the VGND rail band (y = 0)"]),
    ("met1_rail_gap",          ["met1 VPWR rail at y = 2.72 is broken at x = 1 .. 1.2"]),
    ("missing_top_rail",       ["met1 VGND rail at y = 5.44 is missing"]),
    ("vddl_on_vpwr",           ["short between VDDL and VPWR",
                                "met1 VPWR rail at y = 2.72 carries VDDL+VPWR"]),
    ("vddl_li1_in_gap",        ["li1 VDDL in the VPWR rail band (y = 2.72)"]),
    ("vddl_met1_in_band",      ["met1 VDDL in the VPWR rail band (y = 2.72)"]),
    ("vddl_left_side",         ["li1 VDDL touches the left cell side"]),
    ("vddl_right_side",        ["met1 VDDL touches the right cell side"]),
    ("vddl_diff_left_side",    ["diff VDDL touches the left cell side"]),
    ("vddl_met3",              ["via2 VDDL", "met3 VDDL", "above met2"]),
    ("vddl_met2_bottom",       ["met2 VDDL in the VGND rail band (y = 0)"]),
    ("vgnd_shorted_to_signal", ["short between VGND and X",
                                "li1 VGND+X in the VPWR rail band"]),
    ("stray_label",            ["label Z on li1 at (1.8, 1.5) is on no li1 shape"]),
    ("unlabelled_rail",        ["met1 VPWR rail at y = 2.72 carries unlabelled net"]),
    ("short_cell",             ["cell is 5.2 um high"]),
    ("no_labels",              ["no labels on li1"]),
]


@pytest.mark.parametrize("case, expected", FAULTY, ids=[case for case, _ in FAULTY])
def test_faulty_cell_fails(tmp_path, case, expected):
    assert_faults(run_case(tmp_path, case), *expected)


def test_met1_gap_is_the_only_fault(tmp_path):
    faults = run_case(tmp_path, "met1_rail_gap")
    assert faults == [f"{rails.PREFIX} met1 VPWR rail at y = 2.72 is broken at x = 1 .. 1.2"]


def test_vddl_on_middle_rail_names_rail_ownership(tmp_path):
    faults = run_case(tmp_path, "vddl_on_vpwr")
    assert all(fault.startswith("rail ownership:") for fault in faults)
    assert any("VDDL" in fault and "VPWR" in fault for fault in faults)


# -----------------------------------------------------------------------------
# Band edges
# -----------------------------------------------------------------------------

# A shape that only touches the band edge is within the band, so it fails.
DEPTHS = [(0.005, False), (0.0, False), (-0.005, True)]
DEPTH_IDS = ["inside", "touching", "outside"]


@pytest.mark.parametrize("edge", list(cases.EDGES))
@pytest.mark.parametrize("depth, passes", DEPTHS, ids=DEPTH_IDS)
def test_vddl_li1_at_band_edge(tmp_path, edge, depth, passes):
    faults = run_cell(tmp_path, cases.vddl_li1_near_edge("edge", edge, depth))
    if passes:
        assert faults == []
    else:
        assert_faults(faults, "li1 VDDL in the")


@pytest.mark.parametrize("depth, passes", DEPTHS, ids=DEPTH_IDS)
def test_vgnd_li1_at_vpwr_band_edge(tmp_path, depth, passes):
    faults = run_cell(tmp_path, cases.vgnd_li1_near_middle("vgnd", depth))
    if passes:
        assert faults == []
    else:
        assert_faults(faults, "li1 VGND in the VPWR rail band")


@pytest.mark.parametrize("depth, passes", DEPTHS, ids=DEPTH_IDS)
def test_signal_met1_at_vgnd_band_edge(tmp_path, depth, passes):
    faults = run_cell(tmp_path, cases.signal_met1_near_bottom("signal", depth))
    if passes:
        assert faults == []
    else:
        assert_faults(faults, "met1 B in the VGND rail band")


@pytest.mark.parametrize("depth, passes", DEPTHS, ids=DEPTH_IDS)
def test_vddl_met1_at_vpwr_band_edge(tmp_path, depth, passes):
    faults = run_cell(tmp_path, cases.vddl_met1_near_middle("met1", depth))
    if passes:
        assert faults == []
    else:
        assert_faults(faults, "met1 VDDL in the VPWR rail band")


# -----------------------------------------------------------------------------
# Unreadable input
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert_faults(rails.check(tmp_path / "absent.gds"), "no such file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_faults(rails.check(path), "cannot read as GDS")


def test_truncated_file_fails(tmp_path):
    whole = cases.write_case(tmp_path, "clean").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_faults(rails.check(path), "cannot read as GDS")


def test_several_top_cells_need_a_name(tmp_path):
    path = cases.two_top_cells("pair_main").write(tmp_path / "pair.gds")
    assert_faults(rails.check(path), "several top cells (pair_main, spare)")
    assert rails.check(path, "pair_main") == []
    assert_faults(rails.check(path, "nocell"), "no cell named nocell")


def test_top_cell_named_after_file_is_chosen(tmp_path):
    assert run_case(tmp_path, "two_top_cells") == []


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_main_exit_codes(tmp_path, capsys):
    clean = cases.write_case(tmp_path, "clean")
    faulty = cases.write_case(tmp_path, "met1_rail_gap")

    assert rails.main([str(clean)]) == 0
    assert "clean: rails owned" in capsys.readouterr().out

    assert rails.main([str(clean), str(faulty)]) == 1
    out = capsys.readouterr().out
    assert "clean: rails owned" in out
    assert "rail ownership: 1 faults in met1_rail_gap" in out

    assert rails.main([str(tmp_path / "absent.gds")]) == 1


def test_main_defaults_to_build_gds(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert rails.main([]) == 1

    cases.clean_cell("clean").write(tmp_path / "build" / "gds" / "clean.gds")
    assert rails.main([]) == 0
    assert rails.main([], cells=["clean"]) == 0
    assert rails.main([], cells=["clean", "absent"]) == 1
    assert "absent.gds: no such file" in capsys.readouterr().out


def test_module_runs_as_command(tmp_path):
    clean = cases.write_case(tmp_path, "clean")
    faulty = cases.write_case(tmp_path, "vddl_on_vpwr")
    env = dict(os.environ, PYTHONPATH=str(ROOT))

    def command(*paths):
        return subprocess.run(
            [sys.executable, "-m", "jorel.checks.rails", *map(str, paths)],
            capture_output=True, text=True, env=env, cwd=tmp_path,
        )

    result = command(clean)
    assert result.returncode == 0, result.stdout + result.stderr
    result = command(clean, faulty)
    assert result.returncode == 1
    assert "faults in vddl_on_vpwr" in result.stdout


# -----------------------------------------------------------------------------
# Known blind spots
# -----------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason=(
    "VDDL is known only by its label. An unlabelled VDDL bar tied to the VPWR "
    "rail reads as part of VPWR and passes."
))
def test_unlabelled_vddl_on_vpwr_fails(tmp_path):
    assert_faults(run_case(tmp_path, "unlabelled_vddl_on_vpwr"))


@pytest.mark.xfail(strict=True, reason=(
    "Wells are not traced. A VDDL n-tap in the VPWR nwell shorts the supplies "
    "through the well and passes."
))
def test_vddl_tap_in_vpwr_well_fails(tmp_path):
    assert_faults(run_case(tmp_path, "vddl_tap_in_vpwr_well"))
