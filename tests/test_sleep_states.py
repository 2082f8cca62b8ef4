# =============================================================================
# test_sleep_states.py       Sleep method on the first cut and the kit
# =============================================================================

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from jorel.characterise import corners, netlist, points, sleep, spice_init
from jorel.characterise.counterparts import LATCH, LSBUF, ROLES
from jorel.checks import sleep_nodes

pytestmark = pytest.mark.sim

CASES = Path(__file__).parent / "cases" / "sleep"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
FIRST_CUT = "jorel_lsbuf_lh_cmls_1_first_cut"
SHIFTER_ROLES = {"A": "low", "VDDL": "VDDL", "VGND": "VGND", "VNB": "VGND", "VPB": "VPB", "VPWR": "VPWR", "X": "out"}


def header(corner, path):
    return [f".lib {LIBRARY} {corner.process}", f".temp {corner.temp:g}", f".include {path}"]


def method(path, cell, roles, latch, corner, value, folder, devices=False):
    """Every stable state of one case, by the sleep bench's own method."""
    found = netlist.parse(Path(path).read_text(), path)[cell]
    by_lower = {net.lower(): net for net in found.internal}
    view = sleep.Cell(cell, found.ports, found.internal, roles, tuple(by_lower[net.lower()] for net in latch),
                      found.transistors if devices else ())
    case = sleep.case(f"{cell}.a{value}", [view], corner.vdd, corner.vddl, value)
    values = sleep.run(case, header(corner, Path(path).resolve()), folder, spice_init())
    return case, sleep.stable(sleep.states(case, values), f"{cell} from A = {value}")


def schematic(tmp_path):
    """The committed CDL of the first cut as ngspice reads it, with no diffusion areas."""
    lines = []
    for line in (CASES / f"{FIRST_CUT}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("M"):
            words = ["X" + words[0][1:], *words[1:5], "sky130_fd_pr__" + words[5],
                     *(word for word in words[6:] if not word.startswith("m="))]
        lines.append(" ".join(words))
    path = tmp_path / f"{FIRST_CUT}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# First cut: the second state, and the same figure from a plain seeded deck
# -----------------------------------------------------------------------------

def test_first_cut_keeps_the_second_state_from_a_one(tmp_path):
    corner = corners.read()["tt"]
    path = CASES / f"{FIRST_CUT}.spice"
    case, kept = method(path, FIRST_CUT, SHIFTER_ROLES, ("X_N", "A_H"), corner, 1, tmp_path / "method")
    state, watts = sleep.worst(kept, case.parts, "first cut")
    assert watts > 1e-6
    assert state.nodes["xc0.X_N"] == pytest.approx(0.617, abs=0.02)
    assert state.nodes["xc0.A_H"] == pytest.approx(1.787, abs=0.02)

    # second simulation: a plain operating point seeded into that state
    nodesets = " ".join(f"v(x1.{node.split('.', 1)[1]})={state.nodes[node]:.6g}"
                        for node in case.nodes if node.startswith("xc0."))
    deck = [
        "* first cut seeded into its second sleep state",
        *header(corner, path.resolve()),
        ".option abstol=1e-18 vntol=1e-9 reltol=1e-5 gmin=1e-17 itl1=2000",
        f"Vp p 0 {corner.vdd}",
        f"Vb b 0 {corner.vdd}",
        "Vl l 0 0",
        f"x1 0 l 0 0 b p o {FIRST_CUT}",
        f".nodeset {nodesets} v(o)={state.nodes[case.free[0]]:.6g}",
        ".control",
        "op",
        f"let total = -(i(vp) + i(vb)) * {corner.vdd}",
        'echo "figure $&total"',
        ".endc",
        ".end",
    ]
    (tmp_path / "plain.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(spice_init())
    run = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:]
    plain = float(re.search(r"^figure (\S+)$", run.stdout, re.M)[1])
    assert plain == pytest.approx(watts, rel=0.05)


def test_first_cut_schematic_settles_in_the_designed_state(tmp_path):
    corner = corners.read()["tt"]
    path = schematic(tmp_path)
    case, kept = method(path, FIRST_CUT, SHIFTER_ROLES, ("X_N", "A_H"), corner, 1, tmp_path / "method")
    _, watts = sleep.worst(kept, case.parts, "first cut schematic")
    assert watts < 1e-9


# -----------------------------------------------------------------------------
# Kit shifter: a node left between off devices
# -----------------------------------------------------------------------------

def test_kit_shifter_from_a_zero_fails_the_sleep_node_check(tmp_path):
    corner = corners.read()["tt"]
    text = (PDK / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice").read_text()
    body = re.search(rf"(?ms)^\.subckt {LSBUF} .*?^\.ends", text)[0]
    path = tmp_path / f"{LSBUF}.spice"
    path.write_text(body.replace("#", "") + "\n")

    case, kept = method(path, LSBUF, ROLES[LSBUF], LATCH[LSBUF], corner, 0, tmp_path / "method", devices=True)
    entry = ("from_a0", (("A", False),), (("A", False),))
    listed = points(case, kept, corner, entry)
    folder = tmp_path / "points"
    folder.mkdir()
    document = {"cell": LSBUF, "rails": ["A", "LOWLVPWR", "VGND", "VPB", "VPWR"], "outputs": ["X"], "points": listed}
    (folder / f"{LSBUF}.json").write_text(json.dumps(document))

    faults, _ = sleep_nodes.check(path, folder)
    assert any("a_620_911" in fault and "from_a0" in fault for fault in faults), faults
