# =============================================================================
# test_sleep_nodes.py        Nodes held at the sleep operating points
# =============================================================================

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from jorel import cli
from jorel.checks import sleep_nodes

PDK        = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CASES      = Path(__file__).parent / "cases" / "sleep_nodes"
HAND       = CASES / "hand"
CDL        = CASES / "cdl"
STUCK      = CASES / "stuck"
EXTRACTED  = CASES / "extracted"
KIT        = CASES / "kit"

ONE_SIDE   = HAND / "one_side.spice"
SERIES     = HAND / "series_hold.spice"
INVERTER   = HAND / "vddl_inverter.spice"
CLAMP      = CDL / "jorel_clamp1_1.cdl"
CMLS       = CDL / "jorel_lsbuf_lh_cmls_1.cdl"
MAGIC_CMLS = EXTRACTED / "jorel_lsbuf_lh_cmls_1.spice"
ISOWELL    = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"

# old sleep state of the shifter, with X_N left between the rails
OLD_STATE  = {"A_N": 0.0, "A_H": 1.79, "A_H_PU": 1.8, "X_N": 0.617, "X_N_PU": 1.79, "X": 1.0}

OLD_FAULT  = ("sleep nodes: jorel_lsbuf_lh_cmls_1 at tt, case from_a1, state 0: node X_N at 0.617 V"
              " is not held, largest overdrive 0.980 V on MA_pmos")


def kit_netlist(tmp_path):
    """The kit shifter's subcircuit, read where the kit lies."""
    library = PDK / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    body = re.search(rf"(?ms)^\.subckt {ISOWELL} .*?^\.ends", library.read_text())[0]
    path = tmp_path / f"{ISOWELL}.spice"
    path.write_text(body + "\n")
    return path


def points_of(folder, cell):
    return json.loads((folder / f"{cell}.json").read_text())


def edited(tmp_path, folder, cell, change):
    data = points_of(folder, cell)
    change(data)
    (tmp_path / f"{cell}.json").write_text(json.dumps(data))
    return tmp_path


def first_point(tmp_path, folder, cell, change):
    return edited(tmp_path, folder, cell, lambda data: change(data["points"][0]))


def with_vth(tmp_path, device, vth, cell="one_side"):
    def change(point):
        point["devices"][device]["vth"] = vth
    return first_point(tmp_path, HAND, cell, change)


def with_nodes(point, values):
    for name in point["nodes"]:
        if name.upper() in values:
            point["nodes"][name] = values[name.upper()]


def verdicts(netlist, folder):
    circuit = sleep_nodes.read_netlist(netlist)
    points = sleep_nodes.read_points(folder / f"{circuit.name}.json", circuit)
    return sleep_nodes.verdicts(circuit, points)


def netlist_edited(tmp_path, *swaps):
    text = ONE_SIDE.read_text()
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "one_side.spice"
    path.write_text(text)
    shutil.copy(HAND / "one_side.json", tmp_path)
    return path


def only_fault(netlist, folder):
    faults, _ = sleep_nodes.check(netlist, folder)
    assert len(faults) == 1, faults
    assert faults[0].startswith(sleep_nodes.PREFIX)
    return faults[0]


# -----------------------------------------------------------------------------
# Overdrive margin
# -----------------------------------------------------------------------------

# MN1 has its gate at 1.8 V and its channel at 0 V, so its overdrive is 1.8 V less vth.

def test_node_held_just_past_the_margin_passes(tmp_path):
    assert sleep_nodes.check(ONE_SIDE, with_vth(tmp_path, "MN1", 1.599))[0] == []


def test_node_held_exactly_at_the_margin_passes(tmp_path):
    assert sleep_nodes.check(ONE_SIDE, with_vth(tmp_path, "MN1", 1.6))[0] == []


def test_node_held_just_short_of_the_margin_fails(tmp_path):
    fault = only_fault(ONE_SIDE, with_vth(tmp_path, "MN1", 1.601))
    assert "node Y1 at 0.000 V is not held" in fault
    assert "largest overdrive 0.199 V on MN1" in fault


# -----------------------------------------------------------------------------
# Holding paths
# -----------------------------------------------------------------------------

def test_nodes_held_from_one_side_pass():
    faults, summary = sleep_nodes.check(ONE_SIDE, HAND)
    assert faults == []
    assert summary == "one_side: 1 point, 4 nodes judged, each held"


# The rail of MN1 and MP3 is their source, that of MN2 and MP4 their drain.
@pytest.mark.parametrize("device, node", [("MN1", "Y1"), ("MN2", "Y2"), ("MP3", "Y3"), ("MP4", "Y4")])
def test_node_with_its_holding_device_off_fails(tmp_path, device, node):
    fault = only_fault(ONE_SIDE, with_vth(tmp_path, device, 1.7))
    assert f"node {node} at" in fault
    assert f"largest overdrive 0.100 V on {device}" in fault


def test_node_held_through_a_held_stack_node_passes():
    faults, summary = sleep_nodes.check(SERIES, HAND)
    assert faults == []
    assert summary == "series_hold: 1 point, 1 node judged, each held"
    ((_, verdict),) = verdicts(SERIES, HAND)
    assert verdict.judged == ["y"]
    assert {"mid", "y"} <= verdict.held


def test_node_behind_an_off_stack_device_fails(tmp_path):
    fault = only_fault(SERIES, with_vth(tmp_path, "MN_bottom", 1.7, cell="series_hold"))
    assert "node Y at" in fault


# -----------------------------------------------------------------------------
# Nodes not judged
# -----------------------------------------------------------------------------

def test_clamp_passes_as_designed():
    faults, summary = sleep_nodes.check(CLAMP, CDL)
    assert faults == []
    assert summary == "jorel_clamp1_1: 4 points, 2 nodes judged, each held"


def test_nor2_stack_node_is_not_judged_with_both_pfets_off():
    for point, verdict in verdicts(CLAMP, CDL):
        assert set(verdict.judged) == {"x_n", "x"}
        if point.case == "from_a1":
            assert verdict.drive["MA_pmos"] < sleep_nodes.OVERDRIVE
            assert verdict.drive["MISO_pmos"] < sleep_nodes.OVERDRIVE
            assert "x_n_pu" not in verdict.held


def test_vddl_inverter_output_at_zero_vddl_is_not_judged():
    faults, _ = sleep_nodes.check(INVERTER, HAND)
    assert faults == []
    ((_, verdict),) = verdicts(INVERTER, HAND)
    assert verdict.judged == ["y"]
    assert "a_n" not in verdict.held


def test_rails_just_short_of_the_spread_are_not_judged(tmp_path):
    folder = first_point(tmp_path, HAND, "vddl_inverter", lambda point: point["nodes"].update(VDDL=0.099))
    assert sleep_nodes.check(INVERTER, folder)[0] == []


def test_rails_just_past_the_spread_are_judged(tmp_path):
    folder = first_point(tmp_path, HAND, "vddl_inverter", lambda point: point["nodes"].update(VDDL=0.101))
    assert "node A_N at 0.043 V is not held" in only_fault(INVERTER, folder)


def test_points_with_no_node_to_judge_fail(tmp_path):
    folder = first_point(tmp_path, HAND, "vddl_inverter",
                         lambda point: point["nodes"].update(VPB=0.0, VPWR=0.0, Y=0.0))
    assert only_fault(INVERTER, folder) == "sleep nodes: vddl_inverter: no point has a node to judge"


# -----------------------------------------------------------------------------
# Level shifter
# -----------------------------------------------------------------------------

def test_old_shifter_state_fails_at_x_n():
    assert sleep_nodes.check(CMLS, STUCK)[0] == [OLD_FAULT]


def test_designed_shifter_state_passes():
    faults, summary = sleep_nodes.check(CMLS, CDL)
    assert faults == []
    assert summary == "jorel_lsbuf_lh_cmls_1: 3 points, 3 nodes judged, each held"


def test_extracted_shifter_passes_as_designed():
    faults, summary = sleep_nodes.check(MAGIC_CMLS, EXTRACTED)
    assert faults == []
    assert summary == "jorel_lsbuf_lh_cmls_1: 2 points, 3 nodes judged, each held"


def test_extracted_shifter_in_the_old_state_fails_at_x_n(tmp_path):
    folder = edited(tmp_path, EXTRACTED, "jorel_lsbuf_lh_cmls_1",
                    lambda data: [with_nodes(point, OLD_STATE) for point in data["points"]])
    faults, _ = sleep_nodes.check(MAGIC_CMLS, folder)
    assert len(faults) == 2
    assert all("node x_n at 0.617 V is not held" in fault for fault in faults)
    assert "case from_a0" in faults[0] and "case from_a1" in faults[1]


# -----------------------------------------------------------------------------
# Kit netlist style
# -----------------------------------------------------------------------------

def test_kit_shifter_leaves_one_latch_side_loose_in_sleep(tmp_path):
    faults, _ = sleep_nodes.check(kit_netlist(tmp_path), KIT)
    assert len(faults) == 2
    assert "case from_a0, state 0: node a_620_911 at 0.270 V is not held" in faults[0]
    assert "case from_a1, state 0: node a_714_58 at 0.310 V is not held" in faults[1]
    assert not any("#" in fault for fault in faults)


def test_point_names_may_keep_the_hash(tmp_path):
    def change(point):
        point["nodes"]["a_714_58#"] = point["nodes"].pop("a_714_58")
    netlist = kit_netlist(tmp_path)
    (tmp_path / "points").mkdir()
    folder = first_point(tmp_path / "points", KIT, ISOWELL, change)
    assert sleep_nodes.check(netlist, folder)[0] == sleep_nodes.check(netlist, KIT)[0]


def test_names_are_matched_without_regard_to_case(tmp_path):
    def change(point):
        point["nodes"]["y1"] = point["nodes"].pop("Y1")
        point["devices"]["mn1"] = point["devices"].pop("MN1")
    assert sleep_nodes.check(ONE_SIDE, first_point(tmp_path, HAND, "one_side", change))[0] == []


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def test_continuation_lines_and_spaced_parameters_are_read(tmp_path):
    split = "MN2 VGND G1\n+ Y2 VNB nfet_01v8\n+ w = 0.42"
    path = netlist_edited(tmp_path, ("MN2 VGND G1 Y2 VNB nfet_01v8 w=0.42", split))
    assert sleep_nodes.check(path, tmp_path)[0] == []


@pytest.mark.parametrize("old, new, message", [
    ("MN1 Y1 G1 VGND VNB nfet_01v8", "MN1 Y1 G1 VGND nfet_01v8", "line 3: cannot read MN1"),
    ("MN1 Y1 G1 VGND VNB nfet_01v8 w=0.42", "MN1 Y1 G1 w=0.42 VGND VNB nfet_01v8", "line 3: cannot read MN1"),
    ("MN4 VGND G0 Y4 VNB nfet_01v8", "MN4 VGND G0 Y4 VNB nmos",
     "line 10: model nmos of MN4 is neither an nfet nor a pfet"),
    (".ends one_side", "R1 Y1 VGND 1k\n.ends one_side",
     "line 11: R1 is neither a transistor nor a capacitor"),
    (".ends one_side", "D1 VGND Y1 diode\n.ends one_side",
     "line 11: D1 is neither a transistor nor a capacitor"),
    ("MN4 VGND", "MN1 VGND", "line 10: a second device named MN1"),
    (".ends one_side", ".ends one_side\n.subckt other A\n.ends other", "line 12: a second .subckt"),
    (".ends one_side", "", "has no .ends"),
    (".ends one_side", ".param size=1\n.ends one_side",
     "line 11: .param inside the subcircuit is not read"),
    (".subckt one_side", "+ w=1\n.subckt one_side", "line 2: continuation with no line before it"),
])
def test_unreadable_netlist_fails(tmp_path, old, new, message):
    path = netlist_edited(tmp_path, (old, new))
    fault = only_fault(path, tmp_path)
    assert f"{path}" in fault and message in fault


def test_missing_netlist_fails(tmp_path):
    fault = only_fault(tmp_path / "none.spice", HAND)
    assert "cannot read" in fault and "none.spice" in fault


# -----------------------------------------------------------------------------
# Points reading
# -----------------------------------------------------------------------------

def test_missing_points_file_fails(tmp_path):
    fault = only_fault(ONE_SIDE, tmp_path)
    assert "cannot read" in fault and str(tmp_path / "one_side.json") in fault


def test_garbled_points_file_fails(tmp_path):
    (tmp_path / "one_side.json").write_text('{"cell": "one_side", "rails": [\n')
    fault = only_fault(ONE_SIDE, tmp_path)
    assert "one_side.json: not JSON" in fault and "line 2" in fault


def test_points_file_without_points_fails(tmp_path):
    folder = edited(tmp_path, HAND, "one_side", lambda data: data.update(points=[]))
    assert only_fault(ONE_SIDE, folder).endswith("one_side.json: no points")


def test_point_missing_a_node_fails(tmp_path):
    folder = first_point(tmp_path, HAND, "one_side", lambda point: point["nodes"].pop("Y2"))
    fault = only_fault(ONE_SIDE, folder)
    assert "one_side.json: tt, case from_a0, state 0: no voltage for node Y2" in fault


def test_point_missing_a_device_fails(tmp_path):
    folder = first_point(tmp_path, HAND, "one_side", lambda point: point["devices"].pop("MP3"))
    assert "state 0: no vth for device MP3" in only_fault(ONE_SIDE, folder)


def test_device_without_vth_fails(tmp_path):
    def change(point):
        point["devices"]["MP3"] = {"vdsat": 0.1}
    folder = first_point(tmp_path, HAND, "one_side", change)
    assert "device MP3 has no vth" in only_fault(ONE_SIDE, folder)


@pytest.mark.parametrize("value, shown", [("0.81", '"0.81"'), (None, "null"), (True, "true"),
                                          (float("nan"), "NaN"), ([0.81], "[0.81]")])
def test_vth_that_is_no_finite_number_fails(tmp_path, value, shown):
    fault = only_fault(ONE_SIDE, with_vth(tmp_path, "MP3", value))
    assert f"vth of MP3 is {shown}, not a finite number" in fault


def test_negative_vth_fails(tmp_path):
    assert "vth of MP3 is -0.81, where its magnitude" in only_fault(ONE_SIDE, with_vth(tmp_path, "MP3", -0.81))


def test_node_voltage_that_is_no_finite_number_fails(tmp_path):
    def change(point):
        point["nodes"]["Y1"] = float("inf")
    folder = first_point(tmp_path, HAND, "one_side", change)
    assert "node Y1 is Infinity, not a finite number" in only_fault(ONE_SIDE, folder)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(cell="series_hold"), "points of series_hold, where the netlist holds one_side"),
    (lambda data: data["rails"].remove("G0"), "port G0 is neither a rail nor an output"),
    (lambda data: data["rails"].append("VDDL"), "rails names VDDL, which is no port of one_side"),
    (lambda data: data["outputs"].append("G0"), "port G0 is both a rail and an output"),
    (lambda data: data["points"][0].update(state="0"), "points[0] has no integer state"),
    (lambda data: data["points"][0]["nodes"].update(Y5=0.0), "node Y5 is no net of one_side"),
    (lambda data: data["points"][0]["devices"].update(MN5={"vth": 0.78}), "device MN5 is not in one_side"),
])
def test_points_that_do_not_fit_the_netlist_fail(tmp_path, change, message):
    assert message in only_fault(ONE_SIDE, edited(tmp_path, HAND, "one_side", change))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_passes_the_cells_as_designed(capsys):
    assert sleep_nodes.main(["--points", str(CDL), str(CLAMP), str(CMLS)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "jorel_clamp1_1: 4 points, 2 nodes judged, each held",
        "jorel_lsbuf_lh_cmls_1: 3 points, 3 nodes judged, each held",
    ]


def test_command_fails_the_old_shifter_state(capsys):
    assert cli.main(["check-sleep-nodes", "--points", str(STUCK), str(CMLS)]) == 1
    assert capsys.readouterr().out.splitlines() == [OLD_FAULT]


def test_command_fails_when_one_cell_cannot_be_judged(capsys):
    assert sleep_nodes.main(["--points", str(CDL), str(CLAMP), str(ONE_SIDE)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "jorel_clamp1_1: 4 points, 2 nodes judged, each held"
    assert lines[1].startswith("sleep nodes: cannot read") and "one_side.json" in lines[1]
    assert len(lines) == 2
