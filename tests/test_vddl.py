# =============================================================================
# test_vddl.py               VDDL routing outside the low region
# =============================================================================

from pathlib import Path

import pytest

from jorel.checks import vddl

CASE     = Path(__file__).parent / "cases" / "xdom" / "pdn_def.txt"
TECH_LEF = Path("/opt/orfs/flow/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef")

STRAP    = "NEW met2 280 + SHAPE STRIPE ( 10350 13440 ) ( 10350 48360 )"
LAST     = "NEW met4 1600 + SHAPE STRIPE ( 32660 7920 ) ( 32660 15320 ) ;"
PIN      = "+ FIXED ( 32660 11620 ) N ;"
SHAPE    = "+ LAYER met4 ( -800 -3700 ) ( 800 3700 )"
NETS     = "NETS 43 ;\n"
REGION   = "REGIONS 1 ;\n    - LOW ( 5520 5440 ) ( 56120 16320 ) ;\nEND REGIONS\n"

# LOW runs from y = 5440 to 16320. The generated via is 1600 by 480.
TOP      = 16320
VIA      = "via2_3_1600_480_1_5_320_320"

# the same via with two rows of cuts
TALL     = "via2_3_1600_800_2_5_320_320"
TALL_VIA = (f"{TALL} + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2"
            "  + CUTSPACING 170 170  + ENCLOSURE 85 165 55 85  + ROWCOL 2 5")

# the generated via again, with the metal offsets written out
SHIFTED     = "via2_3_1600_480_1_5_320_320_offset"
SHIFTED_VIA = (f"{SHIFTED} + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2"
               "  + CUTSPACING 170 170  + ENCLOSURE 85 165 55 85  + ROWCOL 1 5  + OFFSET {}")

# a via drawn by rectangles, its met2 reaching 350 DBU up and down
DRAWN     = "via2_drawn"
DRAWN_VIA = (f"{DRAWN} + RECT met1 ( -200 -200 ) ( 200 200 ) + RECT via ( -75 -75 ) ( 75 75 )"
             " + RECT met2 ( -100 -350 ) ( 100 350 )")


def edited(tmp_path, *swaps):
    text = CASE.read_text()
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "pdn.def"
    path.write_text(text)
    return path


def added(tmp_path, wiring, *swaps):
    return edited(tmp_path, *swaps, (LAST, LAST[:-2] + "\n      " + wiring + " ;"))


def routed(tmp_path, wiring):
    return edited(tmp_path, (NETS, f"NETS 44 ;\n    - VDDL + ROUTED {wiring} ;\n"))


def declared(via):
    """Swaps that add a via to VIAS and raise its count to match."""
    return ("VIAS 4 ;", "VIAS 5 ;"), ("END VIAS\n", f"    - {via} ;\nEND VIAS\n")


def without(tmp_path, section, name):
    """The case with one named statement cut out of a section."""
    text = CASE.read_text()
    header = text.index(f"\n{section} ")
    start = text.index(f"\n    - {name} ", header) + 1
    end = text.index(" ;\n", start) + 3
    path = tmp_path / "pdn.def"
    path.write_text(text[:start] + text[end:])
    return path


# -----------------------------------------------------------------------------
# The block as written
# -----------------------------------------------------------------------------

def test_committed_floorplan_passes():
    faults, count = vddl.check(CASE)
    assert faults == []
    assert count == 22


def test_committed_floorplan_passes_with_the_technology_lef():
    assert TECH_LEF.is_file(), f"no ORFS technology LEF at {TECH_LEF}"
    assert vddl.check(CASE, tech_lef=TECH_LEF) == ([], 22)


def test_strap_on_met3_fails(tmp_path):
    faults, _ = vddl.check(edited(tmp_path, (STRAP, STRAP.replace("met2", "met3"))))
    assert len(faults) == 1
    assert "met3 wire at (10.21, 13.44)-(10.49, 48.36)" in faults[0] and "not met2" in faults[0]


def test_other_layer_is_allowed_when_named(tmp_path):
    path = edited(tmp_path, (STRAP, STRAP.replace("met2", "met3")))
    assert vddl.check(path, layer="met3")[0] == []


# -----------------------------------------------------------------------------
# Region edge
# -----------------------------------------------------------------------------

def test_met1_ending_on_the_top_edge_passes(tmp_path):
    path = added(tmp_path, f"NEW met1 200 + SHAPE STRIPE ( 20000 12000 ) ( 20000 {TOP} )")
    assert vddl.check(path)[0] == []


def test_met1_ending_one_past_the_top_edge_fails(tmp_path):
    path = added(tmp_path, f"NEW met1 200 + SHAPE STRIPE ( 20000 12000 ) ( 20000 {TOP + 1} )")
    faults, _ = vddl.check(path)
    assert len(faults) == 1 and "met1 wire" in faults[0] and "16.321" in faults[0]


def test_extension_in_a_point_counts(tmp_path):
    inside = added(tmp_path, f"NEW met1 200 + SHAPE STRIPE ( 20000 12000 ) ( 20000 {TOP - 100} 100 )")
    assert vddl.check(inside)[0] == []
    past = added(tmp_path, f"NEW met1 200 + SHAPE STRIPE ( 20000 12000 ) ( 20000 {TOP - 100} 101 )")
    assert len(vddl.check(past)[0]) == 1


def test_regular_wire_runs_half_its_width_past_its_end(tmp_path):
    # met1 is 0.14 um wide by default, so the wire reaches 70 DBU past its end
    inside = routed(tmp_path, f"met1 ( 20000 12000 ) ( 20000 {TOP - 70} )")
    assert vddl.check(inside)[0] == []
    past = routed(tmp_path, f"met1 ( 20000 12000 ) ( 20000 {TOP - 69} )")
    faults, _ = vddl.check(past)
    assert len(faults) == 1 and "met1 wire" in faults[0]


def test_wire_after_a_via_runs_half_its_width_past_its_end(tmp_path):
    # the via turns the route onto met1, which reaches 70 DBU past its last point
    inside = routed(tmp_path, f"met2 ( 20000 12000 ) M1M2_PR ( 20000 {TOP - 70} )")
    assert vddl.check(inside)[0] == []
    past = routed(tmp_path, f"met2 ( 20000 12000 ) M1M2_PR ( 20000 {TOP - 69} )")
    faults, _ = vddl.check(past)
    assert len(faults) == 1 and "met1 wire" in faults[0] and "16.321" in faults[0]


def test_point_after_a_via_continues_the_route(tmp_path):
    shapes, _, _ = vddl.read(routed(tmp_path, "met2 ( 20000 12000 ) M1M2_PR ( * 14000 )"))
    found = [(shape.kind, shape.name, shape.box) for shape in shapes]
    assert ("via", "M1M2_PR", (19840, 11840, 20160, 12160)) in found
    assert ("wire", "met1", (19930, 11930, 20070, 14070)) in found


def test_zero_height_wire_on_the_top_edge_is_inside(tmp_path):
    on_edge = added(tmp_path, f"NEW met1 0 + SHAPE STRIPE ( 20000 {TOP} ) ( 30000 {TOP} )")
    assert vddl.check(on_edge)[0] == []
    past = added(tmp_path, f"NEW met1 0 + SHAPE STRIPE ( 20000 {TOP + 1} ) ( 30000 {TOP + 1} )")
    assert len(vddl.check(past)[0]) == 1


def test_via_just_inside_passes(tmp_path):
    path = added(tmp_path, f"NEW met1 0 + SHAPE STRIPE ( 20000 {TOP - 240} ) {VIA}")
    assert vddl.check(path)[0] == []


def test_via_just_outside_fails(tmp_path):
    path = added(tmp_path, f"NEW met1 0 + SHAPE STRIPE ( 20000 {TOP - 239} ) {VIA}")
    faults, _ = vddl.check(path)
    assert len(faults) == 1 and f"via {VIA}" in faults[0] and "not wholly inside LOW" in faults[0]


# Two rows of cuts stand 470 DBU high and met1 encloses them by 165, so the
# tall via reaches 400 DBU each way. The shifted via's met1 reaches 240; its
# met2 reaches 160 from the cuts, and 360 once an OFFSET moves it up by 200.
@pytest.mark.parametrize("name, text, reach", [
    (TALL,    TALL_VIA,                      400),
    (SHIFTED, SHIFTED_VIA.format("0 0 0 0"),   240),
    (SHIFTED, SHIFTED_VIA.format("0 0 0 200"), 360),
], ids=["two rows of cuts", "zero offsets after its rule", "offset moves its top metal"])
def test_via_is_judged_on_its_reach(tmp_path, name, text, reach):
    inside = added(tmp_path, f"NEW met1 0 + SHAPE STRIPE ( 20000 {TOP - reach} ) {name}", *declared(text))
    assert vddl.check(inside)[0] == []
    past = added(tmp_path, f"NEW met1 0 + SHAPE STRIPE ( 20000 {TOP - reach + 1} ) {name}", *declared(text))
    faults, _ = vddl.check(past)
    assert len(faults) == 1 and f"via {name}" in faults[0] and "16.321" in faults[0]


def test_via_drawn_by_rectangles_is_judged_on_its_outline(tmp_path):
    inside = added(tmp_path, f"NEW met1 0 + SHAPE STRIPE ( 20000 {TOP - 350} ) {DRAWN}", *declared(DRAWN_VIA))
    assert vddl.check(inside)[0] == []
    past = added(tmp_path, f"NEW met1 0 + SHAPE STRIPE ( 20000 {TOP - 349} ) {DRAWN}", *declared(DRAWN_VIA))
    faults, _ = vddl.check(past)
    assert len(faults) == 1 and f"via {DRAWN}" in faults[0] and "(19.8, 15.621)-(20.2, 16.321)" in faults[0]


def test_via_outside_fails_even_on_met2(tmp_path):
    path = added(tmp_path, "NEW met2 0 + SHAPE STRIPE ( 10350 30000 ) M1M2_PR")
    faults, _ = vddl.check(path)
    assert len(faults) == 1 and "via M1M2_PR" in faults[0]


def test_kit_via_is_judged_at_its_largest_outline(tmp_path):
    # M1M2_PR_C reaches 0.16 um each way, the largest of its family
    inside = added(tmp_path, f"NEW met1 0 + SHAPE STRIPE ( 20000 {TOP - 160} ) M1M2_PR_R")
    assert vddl.check(inside)[0] == []
    past = added(tmp_path, f"NEW met1 0 + SHAPE STRIPE ( 20000 {TOP - 159} ) M1M2_PR_R")
    assert len(vddl.check(past)[0]) == 1


# -----------------------------------------------------------------------------
# Region test
# -----------------------------------------------------------------------------

def test_box_equal_to_a_region_rectangle_away_from_the_origin_is_inside():
    assert vddl.inside((100, 0, 110, 10), [(100, 0, 110, 10)])


@pytest.mark.parametrize("box", [(100, 0, 111, 10), (99, 0, 110, 10), (100, 0, 110, 11), (100, -1, 110, 10)])
def test_box_one_past_a_region_rectangle_away_from_the_origin_is_not_inside(box):
    assert not vddl.inside(box, [(100, 0, 110, 10)])


# -----------------------------------------------------------------------------
# Pin
# -----------------------------------------------------------------------------

def test_met4_pin_outside_fails(tmp_path):
    faults, _ = vddl.check(edited(tmp_path, (PIN, "+ FIXED ( 32660 30000 ) N ;")))
    assert len(faults) == 1 and "met4 pin" in faults[0] and "line 121" in faults[0]


def test_rotated_pin_is_placed_by_its_orientation(tmp_path):
    # turned east the pin is 7.4 um wide and 1.6 um high, so it fits under y = 16.32
    inside = edited(tmp_path, (PIN, f"+ FIXED ( 32660 {TOP - 800} ) E ;"))
    assert vddl.check(inside)[0] == []
    past = edited(tmp_path, (PIN, f"+ FIXED ( 32660 {TOP - 799} ) E ;"))
    assert len(vddl.check(past)[0]) == 1


def test_pin_shape_with_one_point_fails(tmp_path):
    faults, _ = vddl.check(edited(tmp_path, (SHAPE, "+ LAYER met4 ( -800 -3700 )")))
    assert len(faults) == 1 and "pin shape on met4 has too few points" in faults[0]


def test_pin_shape_with_one_point_names_its_line(tmp_path):
    faults, _ = vddl.check(edited(tmp_path, (SHAPE, "+ LAYER met4 ( -800 -3700 )")))
    assert "line 121:" in faults[0]


def test_pin_without_placement_fails(tmp_path):
    faults, _ = vddl.check(edited(tmp_path, (PIN, ";")))
    assert len(faults) == 1 and "a pin of VDDL has shapes but no placement" in faults[0]


# -----------------------------------------------------------------------------
# Inputs that cannot be judged
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    (STRAP, STRAP.replace("13440", "l3440")),
    (STRAP, STRAP.replace("( 10350 48360 )", "( 10350 48360")),
    (STRAP, STRAP.replace("+ SHAPE", "+ SHAPES")),
    (LAST, LAST.replace(" ;", "")),
    ("END DESIGN", ""),
    (NETS, "NETS ;\n"),
    (NETS, "NETS forty ;\n"),
])
def test_garbled_def_fails(tmp_path, old, new):
    faults, _ = vddl.check(edited(tmp_path, (old, new)))
    assert len(faults) == 1 and faults[0].startswith(vddl.PREFIX)


def test_garbled_line_is_named(tmp_path):
    faults, _ = vddl.check(edited(tmp_path, (STRAP, STRAP.replace("13440", "l3440"))))
    assert "line 146" in faults[0] and "l3440" in faults[0]


def test_unknown_via_fails(tmp_path):
    path = edited(tmp_path, ("( 10350 13600 ) M1M2_PR", "( 10350 13600 ) M1M9_PR"))
    faults, _ = vddl.check(path)
    assert len(faults) == 1 and "unknown via M1M9_PR" in faults[0]


def test_missing_file_fails(tmp_path):
    faults, _ = vddl.check(tmp_path / "none.def")
    assert len(faults) == 1 and "cannot read" in faults[0]


def test_missing_region_fails(tmp_path):
    faults, _ = vddl.check(edited(tmp_path, (REGION, "")))
    assert len(faults) == 1 and "no REGIONS section" in faults[0]
    faults, _ = vddl.check(CASE, region="HIGH")
    assert len(faults) == 1 and "no region HIGH" in faults[0]


def test_missing_net_fails():
    faults, _ = vddl.check(CASE, net="VDDX")
    assert len(faults) == 1 and "no net VDDX" in faults[0]


def test_unknown_layer_fails():
    faults, _ = vddl.check(CASE, layer="metal2")
    assert len(faults) == 1 and "metal2 is not a routing layer" in faults[0]


def test_command_exit_codes(tmp_path, capsys):
    assert vddl.main([str(CASE)]) == 0
    assert vddl.main([str(edited(tmp_path, (STRAP, STRAP.replace("met2", "met3"))))]) == 1
    assert vddl.main([str(tmp_path / "none.def")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "VDDL: 22 shapes, each inside LOW or on met2"
    assert all(line.startswith(vddl.PREFIX) for line in lines[1:])


# -----------------------------------------------------------------------------
# Section counts
# -----------------------------------------------------------------------------

# header line and count of each section of the case
HEADERS = {"VIAS": (44, 4), "REGIONS": (50, 1), "COMPONENTS": (53, 63), "PINS": (118, 12),
           "SPECIALNETS": (142, 3), "NETS": (300, 43), "GROUPS": (346, 1)}

# a statement more for a section, and the name of one to cut from it
MORE = {"VIAS":        f"    - {TALL_VIA} ;\n",
        "NETS":        "    - VDDL + ROUTED met2 ( 20000 12000 ) ( 20000 14000 ) ;\n",
        "SPECIALNETS": "    - VDDX ( PIN VDDX ) + USE POWER ;\n"}
FEWER = {"VIAS": "via5_6_1600_1600_1_1_1600_1600", "NETS": "q[5]", "SPECIALNETS": "VGND"}


def miscounted(path, section, stated, holds):
    line = HEADERS[section][0]
    return [f"{vddl.PREFIX} {path} line {line}: {section} {stated} ; heads {holds} statements"]


def test_committed_sections_hold_their_counts():
    sections, _ = vddl.split_sections(CASE.read_text(), CASE)
    assert {name: len(statements) for name, statements in sections.items()} == \
        {name: count for name, (_, count) in HEADERS.items()}
    assert vddl.check(CASE)[0] == []


@pytest.mark.parametrize("section", MORE)
def test_section_with_a_statement_more_than_its_count_fails(tmp_path, section):
    path = edited(tmp_path, (f"END {section}\n", MORE[section] + f"END {section}\n"))
    count = HEADERS[section][1]
    assert vddl.check(path)[0] == miscounted(path, section, count, count + 1)


@pytest.mark.parametrize("section", FEWER)
def test_section_with_a_statement_fewer_than_its_count_fails(tmp_path, section):
    path = without(tmp_path, section, FEWER[section])
    count = HEADERS[section][1]
    assert vddl.check(path)[0] == miscounted(path, section, count, count - 1)


@pytest.mark.parametrize("change", [-1, 1], ids=["count low", "count high"])
@pytest.mark.parametrize("section", HEADERS)
def test_section_header_off_by_one_fails(tmp_path, section, change):
    count = HEADERS[section][1]
    path = edited(tmp_path, (f"\n{section} {count} ;", f"\n{section} {count + change} ;"))
    assert vddl.check(path)[0] == miscounted(path, section, count + change, count)


def test_stray_semicolon_in_a_section_fails(tmp_path):
    path = edited(tmp_path, ("COMPONENTS 63 ;", "COMPONENTS 64 ;"), ("END COMPONENTS", ";\nEND COMPONENTS"))
    faults, _ = vddl.check(path)
    assert len(faults) == 1 and "line 117: a COMPONENTS statement must begin with '-', not ;" in faults[0]


@pytest.mark.parametrize("properties", ["", "COMPONENTPIN text STRING ;\n"], ids=["empty", "one property"])
def test_property_definitions_carry_no_count(tmp_path, properties):
    units = "UNITS DISTANCE MICRONS 1000 ;\n"
    path = edited(tmp_path, (units, units + f"PROPERTYDEFINITIONS\n{properties}END PROPERTYDEFINITIONS\n"))
    assert vddl.check(path) == ([], 22)
