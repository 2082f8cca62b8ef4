# =============================================================================
# test_crossings.py          Domain crossings of the xdom netlist
# =============================================================================

import re
from pathlib import Path

import pytest

from jorel.checks import crossings

CASES   = Path(__file__).parent / "cases" / "xdom"
NETLIST = CASES / "synth.v"
LIBRARY = CASES / "library.toml"

# connections of the synthesised netlist that the cases rewire
CAPTURE_0 = ".D(\\held[0] ),"
CAPTURE_2 = ".D(\\held[2] ),"
CLAMP_2   = "jorel_clamp0_1 clamp_2 (\n    .A(\\level[2] ),\n    .ISO(iso),"
TOP_END   = "    .en(en)\n  );\nendmodule"


@pytest.fixture(scope="module")
def cells():
    return crossings.read_liberty(crossings.kit_liberty())


def edited(tmp_path, *swaps, text=None):
    text = NETLIST.read_text() if text is None else text
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "synth.v"
    path.write_text(text)
    return path


def run(path, cells, **options):
    faults, _ = crossings.check(path, liberty=cells, **options)
    return faults


def modules_of(text):
    head, _, body = text.partition("\n\n")
    return head, re.findall(r".*?^endmodule\n?", body, re.M | re.S)


# -----------------------------------------------------------------------------
# The block as synthesised
# -----------------------------------------------------------------------------

def test_committed_netlist_passes(cells):
    faults, summary = crossings.check(NETLIST, liberty=cells, library=LIBRARY)
    assert faults == []
    assert summary == "xdom: 36 leaf instances, 8 domain crossings, each through its cell"


def test_committed_netlist_passes_on_the_default_files():
    assert crossings.main([str(NETLIST), "--library", str(LIBRARY)]) == 0


def test_module_order_does_not_matter(tmp_path, cells):
    head, modules = modules_of(NETLIST.read_text())
    assert len(modules) == 3
    for order in ([2, 1, 0], [1, 2, 0]):
        text = head + "\n\n" + "\n".join(modules[index] for index in order)
        assert run(edited(tmp_path, text=text), cells, library=LIBRARY) == []
        bypass = edited(tmp_path, (CAPTURE_0, ".D(count[0]),"), text=text)
        assert run(bypass, cells) == run(edited(tmp_path, (CAPTURE_0, ".D(count[0]),")), cells)


def test_assign_alias_keeps_the_crossing(tmp_path, cells):
    path = edited(tmp_path, ("  wire iso;", "  wire iso;\n  wire \\kept[0] ;\n  assign \\kept[0]  = \\held[0] ;"),
                  (CAPTURE_0, ".D(\\kept[0] ),"))
    assert run(path, cells) == []


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def test_bypass_fails(tmp_path, cells):
    faults = run(edited(tmp_path, (CAPTURE_0, ".D(count[0]),")), cells)
    assert faults == [f"{crossings.PREFIX} count[0] runs from low (low/value[0]$_SDFF_PN0_ Q) into high"
                      " at high/capture[0]$_DFF_P_ D without a crossing cell"]


def test_bypass_through_an_assign_fails(tmp_path, cells):
    path = edited(tmp_path, ("  wire iso;", "  wire iso;\n  wire \\early[0] ;\n  assign \\early[0]  = count[0];"),
                  (CAPTURE_0, ".D(\\early[0] ),"))
    faults = run(path, cells)
    assert len(faults) == 1 and "count[0] runs from low" in faults[0]


def test_stand_in_buffer_crosses_only_where_named(tmp_path, cells):
    path = edited(tmp_path, ("sky130_fd_sc_hd__buf_1 cross_en (", "sky130_fd_sc_hd__buf_1 enable_in ("))
    faults = run(path, cells)
    assert len(faults) == 1 and "en runs from high (port en) into low at low/enable_in A" in faults[0]


# -----------------------------------------------------------------------------
# Isolation
# -----------------------------------------------------------------------------

def test_iso_from_the_low_domain_fails(tmp_path, cells):
    faults = run(edited(tmp_path, (CLAMP_2, CLAMP_2.replace(".ISO(iso)", ".ISO(count[5])"))), cells)
    assert f"{crossings.PREFIX} high/clamp_2 ISO (count[5]) is driven from the low domain" \
           " by low/value[5]$_SDFF_PN0_ Q" in faults
    assert len(faults) == 2


def test_iso_through_a_shifter_fails(tmp_path, cells):
    faults = run(edited(tmp_path, (CLAMP_2, CLAMP_2.replace(".ISO(iso)", ".ISO(\\held[0] )"))), cells)
    assert faults == [f"{crossings.PREFIX} high/clamp_2 ISO (high/held[0]) is driven through the level shifter"
                      " high/cross_0 (jorel_lsbuf_lh_en_1)"]


def test_cmls_output_into_a_register_fails(tmp_path, cells):
    faults = run(edited(tmp_path, (CAPTURE_2, ".D(\\level[2] ),")), cells)
    assert faults == [f"{crossings.PREFIX} high/cross_2 (jorel_lsbuf_lh_cmls_1) does not isolate, and its output"
                      " high/level[2] is read by high/capture[2]$_DFF_P_ D"]


def test_cmls_output_into_a_clamp_enable_fails(tmp_path, cells):
    faults = run(edited(tmp_path, (CLAMP_2, CLAMP_2.replace(".ISO(iso)", ".ISO(\\level[3] )"))), cells)
    assert any("does not isolate" in fault and "high/clamp_2 ISO" in fault for fault in faults)
    assert any("through the level shifter high/cross_3" in fault for fault in faults)


# -----------------------------------------------------------------------------
# Cells and instances
# -----------------------------------------------------------------------------

def test_missing_library_cell_fails(tmp_path, cells):
    text = NETLIST.read_text().replace("jorel_clamp1_1 clamp_", "jorel_clamp0_1 clamp_")
    faults = run(edited(tmp_path, text=text), cells, library=LIBRARY)
    assert faults == [f"{crossings.PREFIX} library cell jorel_clamp1_1 is not used in the block"]


def test_unknown_leaf_cell_fails(tmp_path, cells):
    faults = run(edited(tmp_path, ("sky130_fd_sc_hd__xor2_1 _20_", "nokit_cell_1 _20_")), cells)
    assert faults == [f"{crossings.PREFIX} low/_20_: cell nokit_cell_1 has no Liberty entry"]


def test_unknown_pin_fails(tmp_path, cells):
    faults = run(edited(tmp_path, ("    .B(count[5]),", "    .C(count[5]),")), cells)
    assert faults == [f"{crossings.PREFIX} low/_20_: sky130_fd_sc_hd__xor2_1 has no pin C in the Liberty"]


def test_instance_outside_both_domains_fails(tmp_path, cells):
    faults = run(edited(tmp_path, (TOP_END, TOP_END.replace("endmodule",
                                   "  sky130_fd_sc_hd__buf_1 stray (.A(clk), .X());\nendmodule"))), cells)
    assert faults == [f"{crossings.PREFIX} stray (sky130_fd_sc_hd__buf_1) is in neither the low nor the high domain"]


def test_stub_of_a_cell_is_read_as_the_cell(tmp_path, cells):
    stub = "\nmodule jorel_clamp0_1(A, ISO, X);\n  input A;\n  input ISO;\n  output X;\nendmodule\n"
    faults, summary = crossings.check(edited(tmp_path, text=NETLIST.read_text() + stub), liberty=cells)
    assert faults == [] and summary.startswith("xdom: 36 leaf instances")


def test_top_must_be_clear(tmp_path, cells):
    path = edited(tmp_path, text=NETLIST.read_text() + "\nmodule spare(a);\n  input a;\n  wire a;\nendmodule\n")
    faults = run(path, cells)
    assert len(faults) == 1 and "the top module is not clear (spare, xdom)" in faults[0]
    assert run(path, cells, top="xdom") == []


def test_domain_instance_must_exist(tmp_path, cells):
    faults = run(edited(tmp_path, ("xdom_low low (", "xdom_low cold (")), cells)
    assert len(faults) == 1 and "xdom has no instance low" in faults[0]


# -----------------------------------------------------------------------------
# Port lists
# -----------------------------------------------------------------------------

def test_ansi_ports_keep_their_directions_and_bounds():
    module = crossings.Parser("module m(input a, output [1:0] y);\nendmodule\n", "m.v").modules()["m"]
    assert module.ports == ["a", "y"]
    assert module.directions == {"a": "input", "y": "output"}
    assert module.nets == {"a": None, "y": (1, 0)}


# -----------------------------------------------------------------------------
# Inputs that cannot be read
# -----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, cells):
    faults = run(tmp_path / "none.v", cells)
    assert len(faults) == 1 and "cannot read" in faults[0]


@pytest.mark.parametrize("old, new", [
    ("  wire iso;", "  wire iso"),
    (".D(\\held[0] ),", ".D(\\held[0] ,"),
    ("  wire iso;", "  wire iso;\n  always @(posedge clk) iso <= iso_req;"),
    ("  wire iso;", "  wire iso;\n  wire [5:0] held;\n  assign held = count[2:0];"),
    (".D(\\held[0] ),", ".D(\\hold[0] ),"),
    ("module xdom_low(clk, en, count);", "module xdom_low(clk, en, count)"),
])
def test_garbled_netlist_fails(tmp_path, cells, old, new):
    faults = run(edited(tmp_path, (old, new)), cells)
    assert len(faults) == 1 and faults[0].startswith(crossings.PREFIX) and " line " in faults[0]


def test_truncated_netlist_fails(tmp_path, cells):
    text = NETLIST.read_text()
    faults = run(edited(tmp_path, text=text[:text.rindex("\n", 0, len(text) // 2) + 1]), cells)
    assert len(faults) == 1 and "has no endmodule" in faults[0]


def test_unreadable_domains_fail(tmp_path, cells):
    path = tmp_path / "domains.toml"
    path.write_text('[domains]\nlow = "low"\nhigh = "high"\nports = "high"\n\n[[cell]]\nname = "jorel_clamp0_1"\n'
                    'input = "A"\nenable = "ISO"\nisolate = true\n')
    faults = run(NETLIST, cells, domains_path=path)
    assert len(faults) == 1 and "unknown keys isolate" in faults[0]
    faults = run(NETLIST, cells, domains_path=tmp_path / "none.toml")
    assert len(faults) == 1 and "cannot read the domains" in faults[0]


# -----------------------------------------------------------------------------
# Liberty
# -----------------------------------------------------------------------------

LIBERTY = """
library (nokit) {
    cell ("nokit_cell_1") {
        pg_pin ("VPWR") { pg_type : "primary_power"; direction : "inout"; }
        pin ("A") { direction : input; timing () { related_pin : "A"; } }
        pin ("X") { direction : "output"; }
        test_cell () { pin ("S") { direction : input; } }
    }
}
"""


def test_liberty_reads_signal_pins_alone(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text(LIBERTY)
    cell = crossings.read_liberty([path])["nokit_cell_1"]
    assert cell.pins == {"A": "input", "X": "output"}
    assert cell.power == {"VPWR"}


def test_missing_liberty_fails(tmp_path):
    faults, _ = crossings.check(NETLIST, liberty=[tmp_path / "none.lib"])
    assert len(faults) == 1 and "cannot read the Liberty" in faults[0]


def test_command_exit_codes(tmp_path, capsys):
    liberty = [option for path in crossings.kit_liberty() for option in ("--liberty", str(path))]
    assert crossings.main([str(NETLIST), *liberty]) == 0
    assert crossings.main([str(edited(tmp_path, (CAPTURE_0, ".D(count[0]),"))), *liberty]) == 1
    assert crossings.main([str(tmp_path / "none.v"), *liberty]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("xdom: ")
    assert all(line.startswith(crossings.PREFIX) for line in lines[1:])
