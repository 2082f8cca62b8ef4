# =============================================================================
# test_rails_cells.py        Rail ownership of the committed shifters
# =============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from jorel.checks import rails
from jorel.template import LAYERS, LOW_SUPPLY, RAIL_BAND

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("jorel_lsbuf_lh_cmls_1", "jorel_lsbuf_lh_en_1")
MIDDLE = 2.72


# -----------------------------------------------------------------------------
# Committed views as GDS
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """GDS that Magic writes from each committed .mag, as signoff judges it."""
    magic = shutil.which("magic")
    assert magic is not None, "magic is not on PATH"
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    assert rcfile.is_file(), f"{rcfile} is missing"

    folder = tmp_path_factory.mktemp("committed")
    script = folder / "write.tcl"
    lines = [f"addpath {ROOT / 'mag'}"]
    for cell in CELLS:
        lines += [f"load {cell}", f"gds write {folder / cell}.gds"]
    script.write_text("\n".join(lines + ["quit -noprompt", ""]))
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                          cwd=folder, env=dict(os.environ, HOME=str(folder)),
                          capture_output=True, text=True, timeout=120)
    paths = {cell: folder / f"{cell}.gds" for cell in CELLS}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    assert not missing, f"magic wrote no GDS for {missing}:\n{done.stdout}{done.stderr}"
    return paths


class Planted:
    """A copy of a committed cell with one more shape on a layer."""

    def __init__(self, path):
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cells()[0]
        self.dbu = self.layout.dbu

    def low_supply(self, layer):
        """Bounding box of one VDDL shape on the layer, the lower row's first."""
        nets = rails.Nets(self.layout, self.cell)
        for net in nets.nets:
            if LOW_SUPPLY in nets.labels_of(net):
                boxes = [polygon.bbox().to_dtype(self.dbu) for polygon in nets.shapes(net, layer).merged().each()]
                assert boxes, f"no VDDL shape on {layer}"
                return min(boxes, key=lambda box: (box.top >= MIDDLE, box.bottom, box.left))
        raise AssertionError("no VDDL net in the committed cell")

    def add(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.DBox(left, bottom, right, top))

    def write(self, path):
        self.layout.write(str(path))
        return path


def faults(planted, tmp_path):
    return rails.check(planted.write(tmp_path / f"{planted.cell.name}.gds"))


# -----------------------------------------------------------------------------
# Clean cells
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_committed_shifter_passes(written, cell):
    assert rails.check(written[cell]) == []


# -----------------------------------------------------------------------------
# Planted faults
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_vddl_via_onto_the_middle_rail(written, tmp_path, cell):
    planted = Planted(written[cell])
    bar = planted.low_supply("met2")
    centre = (bar.left + bar.right) / 2
    planted.add("via", centre - 0.075, MIDDLE - 0.075, centre + 0.075, MIDDLE + 0.075)
    found = faults(planted, tmp_path)
    assert found and all(fault.startswith("rail ownership:") for fault in found)
    assert any("short between VDDL and VPWR" in fault for fault in found), found


def toward_the_middle(shape, width):
    """A box from a VDDL shape of either row 0.05 um into the VPWR rail band."""
    if shape.top < MIDDLE:
        return shape.left, shape.top - 0.1, shape.left + width, MIDDLE - RAIL_BAND + 0.05
    return shape.left, MIDDLE + RAIL_BAND - 0.05, shape.left + width, shape.bottom + 0.1


@pytest.mark.parametrize("cell", CELLS)
def test_vddl_li1_into_a_middle_gap(written, tmp_path, cell):
    planted = Planted(written[cell])
    planted.add("li1", *toward_the_middle(planted.low_supply("li1"), 0.17))
    assert any("li1 VDDL in the VPWR rail band" in fault for fault in faults(planted, tmp_path))


@pytest.mark.parametrize("cell", CELLS)
def test_vddl_met1_into_the_rail_band(written, tmp_path, cell):
    planted = Planted(written[cell])
    planted.add("met1", *toward_the_middle(planted.low_supply("met1"), 0.3))
    assert any("met1 VDDL in the VPWR rail band" in fault for fault in faults(planted, tmp_path))


@pytest.mark.parametrize("cell", CELLS)
def test_vddl_met1_to_the_cell_side(written, tmp_path, cell):
    planted = Planted(written[cell])
    jog = planted.low_supply("met1")
    planted.add("met1", 0.0, jog.bottom, jog.left + 0.1, jog.top)
    assert any("met1 VDDL touches the left cell side" in fault for fault in faults(planted, tmp_path))
