# =============================================================================
# test_area.py               Outline area against the area rows
# =============================================================================

import pytest

from jorel.checks import area

LIMITS = """
[[spec]]
name   = "nokit_cell_1_area"
figure = "nokit_cell_1.area_um2"
max    = 7.51

[[spec]]
name    = "nokit_cell_1_area_stretch"
figure  = "nokit_cell_1.area_um2"
max     = 6.0
stretch = true
"""


def lef(tmp_path, width, height="5.440", cell="nokit_cell_1"):
    path = tmp_path / f"{cell}.lef"
    path.write_text(f"MACRO {cell}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\nEND {cell}\n")
    return path


@pytest.fixture
def bounds(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return area.limits(path)


def test_stretch_rows_bind_nothing(bounds):
    assert bounds == {"nokit_cell_1": 7.51}


def test_three_sites_within(tmp_path, bounds):
    assert area.check("nokit_cell_1", lef(tmp_path, "1.380"), bounds) == []


def test_just_past_the_limit(tmp_path, bounds):
    # 1.385 by 5.44 is 7.5344 um2, 0.024 over
    faults = area.check("nokit_cell_1", lef(tmp_path, "1.385"), bounds)
    assert len(faults) == 1 and "over its row's 7.51" in faults[0]


def test_height_counts(tmp_path, bounds):
    assert area.check("nokit_cell_1", lef(tmp_path, "1.380", "5.450"), bounds)


def test_missing_lef_fails(tmp_path, bounds):
    with pytest.raises(ValueError, match="cannot read"):
        area.check("nokit_cell_1", tmp_path / "none.lef", bounds)


@pytest.mark.parametrize("text", ["", "MACRO nokit_cell_1\nEND nokit_cell_1\n",
                                  "MACRO nokit_cell_1\n  SIZE 1.38 BY five ;\nEND nokit_cell_1\n"])
def test_garbled_lef_fails(tmp_path, bounds, text):
    path = tmp_path / "nokit_cell_1.lef"
    path.write_text(text)
    with pytest.raises(ValueError):
        area.check("nokit_cell_1", path, bounds)


def test_cell_without_row_fails(tmp_path, bounds):
    assert area.check("nokit_other_1", lef(tmp_path, "1.380", cell="nokit_other_1"), bounds)


def test_unreadable_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(ValueError, match="cannot read"):
        area.limits(path)


def test_command_exit_codes(tmp_path, capsys):
    (tmp_path / "limits.toml").write_text(LIMITS)
    lef(tmp_path, "1.380")
    assert area.main(["nokit_cell_1", "--lef", str(tmp_path), "--limits", str(tmp_path / "limits.toml")]) == 0
    lef(tmp_path, "1.840")
    assert area.main(["nokit_cell_1", "--lef", str(tmp_path), "--limits", str(tmp_path / "limits.toml")]) == 1
    assert area.main(["nokit_none_1", "--lef", str(tmp_path), "--limits", str(tmp_path / "limits.toml")]) == 1
