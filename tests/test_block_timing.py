# =============================================================================
# test_block_timing.py       Timing report of the xdom block
# =============================================================================

import dataclasses
import os
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from jorel.block import timing
from jorel.block.timing import TimingError

CASES    = Path(__file__).parent / "cases" / "timing"
REPORT   = CASES / "sta_tt.txt"
VIOLATED = CASES / "path_violated.txt"

HIGH = timing.View(Path("high.lib"), "sky130_fd_sc_hd__tt_025C_1v80", 1.8, 25.0)
CELL = timing.View(Path("cells.lib"), "jorel__tt_025C_1v80", 1.8, 25.0)
LOW  = timing.View(Path("low.lib"), "sky130_fd_sc_hd__ss_n40C_1v28", 1.28, -40.0)
TT   = timing.CornerViews(SimpleNamespace(name="tt", vdd=1.8, vddl=1.2, temp=25.0), HIGH, CELL, LOW)

HIGH_REGISTER = "@@ register high/capture[0]$_DFF_P_\tsky130_fd_sc_hd__dfxtp_1\t"
LOW_REGISTER  = "@@ register low/value[5]$_SDFF_PN0_\tsky130_fd_sc_hd__dfxtp_1\t"
LOW_HOLD      = "@@ hold low/value[5]$_SDFF_PN0_\tlow/value[5]$_SDFF_PN0_/D\n"
LOW_DCALC     = "@@ dcalc low/value[5]$_SDFF_PN0_\n"

CLOCK = {"clk": 20.0}


def edited(*swaps):
    text = REPORT.read_text()
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def section(text, header):
    """Body of the section that opens with header, up to the next '@@ ' line."""
    start = text.index(header) + len(header)
    return text[start:text.index("\n@@ ", start) + 1]


def violated_path(text=None):
    text = VIOLATED.read_text() if text is None else text
    return timing.parse_path(text.splitlines(), "case")


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def test_report_parses():
    report = timing.parse_report(REPORT.read_text())
    assert report.corner == "tt"
    assert report.clocks == CLOCK
    assert (report.high_count, report.low_count) == (26, 22)
    assert list(report.registers) == ["high/capture[0]$_DFF_P_", "low/value[5]$_SDFF_PN0_"]
    assert report.summary[("worst slack", "max")] == 8.525508
    assert report.unannotated == report.unconnected == ["clkload0/X"]


def test_slacks_are_read():
    report = timing.parse_report(REPORT.read_text())
    assert report.worst_setup.slack == 8.525508 and report.worst_setup.met
    assert report.worst_hold.slack == 0.495039 and report.worst_hold.met
    assert (report.worst_setup.start, report.worst_setup.end) == ("low/value[0]$_SDFF_PN0_",
                                                                  "low/value[5]$_SDFF_PN0_")
    hold = report.registers["high/capture[0]$_DFF_P_"].hold
    assert hold[0][0] == "high/capture[0]$_DFF_P_/D" and hold[0][1].slack == 0.533831

    path = violated_path()
    assert path.check == "setup" and path.start == "en"
    assert path.slack == -0.252906 and not path.met


def test_slack_against_its_mark_fails():
    text = VIOLATED.read_text().replace("slack (VIOLATED)", "slack (MET)")
    with pytest.raises(TimingError, match="marked MET"):
        violated_path(text)


@pytest.mark.parametrize("line", ["-0.252906   slack (UNKNOWN)", "slack (UNKNOWN)"])
def test_unknown_slack_fails(line):
    text = VIOLATED.read_text().replace("-0.252906   slack (VIOLATED)", line)
    with pytest.raises(TimingError, match="unreadable slack summary"):
        violated_path(text)


def test_report_before_its_end_fails():
    text = REPORT.read_text()
    with pytest.raises(TimingError, match="stops before its end"):
        timing.parse_report(text[:text.index("@@ summary")])


def test_garbled_path_line_fails():
    text = edited(("   2.564155    4.556953 ^ low/value[0]", "   2.564l55    4.556953 ^ low/value[0]"))
    with pytest.raises(TimingError, match="unreadable line"):
        timing.parse_report(text)


def test_missing_summary_fails():
    text = REPORT.read_text()
    body = section(text, "@@ summary\n")
    with pytest.raises(TimingError, match="no worst slack max, worst slack min, tns max, tns min section"):
        timing.parse_report(text.replace("@@ summary\n" + body, ""))


def test_conditions_before_any_library_fail():
    library = "Library: sky130_fd_sc_hd__tt_025C_1v80\n"
    conditions = "P = 1.000 V = 1.800 T = 25.000\n"
    text = edited((library, ""), (conditions, conditions + library))
    with pytest.raises(TimingError, match="conditions before any library"):
        timing.parse_report(text)


def test_path_without_its_rules_fails():
    lines = VIOLATED.read_text().splitlines()
    bare = "\n".join(line for line in lines if not timing.RULE.match(line))
    with pytest.raises(TimingError, match="no data arrival time"):
        violated_path(bare)


def test_garbled_summary_fails():
    with pytest.raises(TimingError, match="unreadable summary line"):
        timing.parse_report(edited(("worst slack max 8.525508", "worst slack max 8.52.5508")))


@pytest.mark.parametrize("count", ["Found 1 unannotated drivers.\n clkload0/X\n",
                                   "Found 0 partially unannotated drivers.\n"])
def test_annotation_with_one_driver_count_fails(count):
    with pytest.raises(TimingError, match="without both driver counts"):
        timing.parse_report(edited((count, "")))


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(TimingError, match="missing 6_final.spef"):
        for name in timing.RESULT[:-1]:
            (tmp_path / name).write_text("")
        timing.results_files(tmp_path)
    with pytest.raises(TimingError, match="cannot read the Liberty"):
        timing.read_view(tmp_path / "nokit.lib")


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimingError, match="sta is not on PATH"):
        timing.tool("sta")
    assert timing.main(["--results", str(tmp_path), "--out", str(tmp_path / "out.md"),
                        "--work", str(tmp_path / "work")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_sta_error_fails():
    text = REPORT.read_text() + "Error: timing.tcl, 70 xdom timing: cannot read 6_final.spef\n"
    with pytest.raises(TimingError, match="cannot read 6_final.spef"):
        timing.check_output(text, "tt", TT)


def test_only_the_second_read_warning_is_allowed():
    warning = f"Warning 1140: {HIGH.path} line 1, library {HIGH.library} already exists.\n"
    timing.check_output(warning + REPORT.read_text(), "tt", TT)
    black_box = "Warning 198: 6_final.v line 97, module jorel_clamp0_1 not found.\n"
    with pytest.raises(TimingError, match="Warning 198"):
        timing.check_output(black_box + REPORT.read_text(), "tt", TT)


# -----------------------------------------------------------------------------
# Paths
# -----------------------------------------------------------------------------

def test_slack_is_recomputed_from_increments():
    path = timing.parse_report(REPORT.read_text()).worst_setup

    arrival = sum(row.incr for row in path.launch)
    latency = sum(row.incr for row in path.capture if row.edge or row.text == "clock source latency")
    setup = next(row.incr for row in path.capture if row.text == "library setup time")
    required = CLOCK["clk"] + latency + setup
    assert abs((required - arrival) - path.slack) < 0.001
    assert abs(arrival - path.arrival) < 0.001 and abs(required - path.required) < 0.001

    assert timing.recompute(path, CLOCK) == pytest.approx((arrival, required, path.slack), abs=0.001)
    timing.check_path(path, CLOCK)


def test_violated_path_is_recomputed():
    path = violated_path()
    timing.check_path(path, CLOCK)
    assert timing.recompute(path, CLOCK)[2] == pytest.approx(-0.252906, abs=0.001)


def test_doubled_slack_fails():
    path = violated_path(VIOLATED.read_text().replace("-0.252906   slack", "-0.505812   slack"))
    with pytest.raises(TimingError, match="slack -0.505812 ns as reported"):
        timing.check_path(path, CLOCK)


def test_doubled_period_fails():
    with pytest.raises(TimingError, match="capture edge at 20.000 ns, expected 40.000 ns"):
        timing.check_path(violated_path(), {"clk": 40.0})


def test_swapped_edge_fails():
    path = violated_path()
    path.capture[0] = dataclasses.replace(path.capture[0], text="clock clk (fall edge)")
    with pytest.raises(TimingError, match="captured on clk fall"):
        timing.check_path(path, CLOCK)

    # a capture at the falling edge, written as if it were the rising one
    text = VIOLATED.read_text()
    capture = text[text.index("  20.000000   20.000000   clock clk"):]
    half = capture.replace("  20.000000   20.000000   clock clk", "  10.000000   10.000000   clock clk", 1)
    with pytest.raises(TimingError, match="capture edge at 10.000 ns, expected 20.000 ns"):
        timing.check_path(violated_path(text.replace(capture, half)), CLOCK)


def test_doubled_increment_fails():
    text = VIOLATED.read_text().replace("   1.260125   20.743488 v", "   2.520250   20.743488 v")
    with pytest.raises(TimingError, match="arrival 20.743590 ns as reported, 22.003715 ns from its increments"):
        timing.check_path(violated_path(text), CLOCK)


@pytest.mark.parametrize("offset, fails", [
    (0.00105, True),
    (-0.00105, True),
    (0.00095, False),
    (-0.00095, False),
])
def test_arrival_is_held_to_1ps_of_its_increments(offset, fails):
    path = violated_path()
    arrival = sum(row.incr for row in path.launch)
    moved = dataclasses.replace(path, arrival=arrival + offset)
    if fails:
        with pytest.raises(TimingError, match="arrival .* as reported"):
            timing.check_path(moved, CLOCK)
    else:
        timing.check_path(moved, CLOCK)


def test_every_path_of_the_report_is_checked():
    text = edited(("  -0.070953   20.558619   library setup time", "  -0.170953   20.558619   library setup time"))
    with pytest.raises(TimingError, match="required time 20.558619 ns as reported, 20.4586"):
        timing.verify(timing.parse_report(text), TT)


# -----------------------------------------------------------------------------
# Registers
# -----------------------------------------------------------------------------

def test_report_passes():
    setup, hold = timing.verify(timing.parse_report(REPORT.read_text()), TT)
    assert (setup.slack, hold.slack) == (8.525508, 0.495039)


def test_low_register_on_the_high_library_fails():
    text = edited((LOW_REGISTER + LOW.library, LOW_REGISTER + HIGH.library))
    with pytest.raises(TimingError, match=r"low/value\[5\]\$_SDFF_PN0_ is in the low domain \(VDDL\) but bound "
                                          "to sky130_fd_sc_hd__tt_025C_1v80"):
        timing.verify(timing.parse_report(text), TT)


def test_high_register_on_the_low_library_fails():
    text = edited((HIGH_REGISTER + HIGH.library, HIGH_REGISTER + LOW.library))
    with pytest.raises(TimingError, match=r"high/capture\[0\]\$_DFF_P_ is in the high domain \(VPWR\) but bound "
                                          "to sky130_fd_sc_hd__ss_n40C_1v28"):
        timing.verify(timing.parse_report(text), TT)


def test_high_register_timed_on_the_low_tables_fails():
    # OpenSTA names the bound library while it calculates on the last one read
    text = edited(("P = 1.000 V = 1.800 T = 25.000", "P = 1.000 V = 1.280 T = -40.000"))
    with pytest.raises(TimingError, match="calculated at 1.28 V and -40 C under sky130_fd_sc_hd__tt_025C_1v80"):
        timing.verify(timing.parse_report(text), TT)


def test_delay_calculation_0_015_C_off_its_corner_fails_and_0_005_C_passes():
    conditions = "P = 1.000 V = 1.800 T = 25.000"
    near = edited((conditions, "P = 1.000 V = 1.800 T = 25.005"))
    timing.verify(timing.parse_report(near), TT)
    off = edited((conditions, "P = 1.000 V = 1.800 T = 25.015"))
    with pytest.raises(TimingError, match="calculated at 1.8 V and 25.015 C"):
        timing.verify(timing.parse_report(off), TT)


def test_register_without_a_hold_check_fails():
    text = REPORT.read_text()
    body = section(text, LOW_HOLD)
    no_path = text.replace(LOW_HOLD + body, LOW_HOLD + "No paths found.\n")
    with pytest.raises(TimingError, match=r"data pin low/value\[5\]\$_SDFF_PN0_/D has no hold check"):
        timing.verify(timing.parse_report(no_path), TT)

    no_section = text.replace(LOW_HOLD + body, "")
    with pytest.raises(TimingError, match="no data pin with a hold check"):
        timing.verify(timing.parse_report(no_section), TT)


def test_register_without_a_delay_calculation_fails():
    text = REPORT.read_text()
    body = section(text, LOW_DCALC)
    with pytest.raises(TimingError, match="no delay calculation"):
        timing.verify(timing.parse_report(text.replace(LOW_DCALC + body, "")), TT)


def test_driver_without_parasitics_fails():
    text = edited(("@@ unconnected\nclkload0/X\n", "@@ unconnected\n"))
    with pytest.raises(TimingError, match="nets without parasitics at clkload0/X"):
        timing.verify(timing.parse_report(text), TT)


# -----------------------------------------------------------------------------
# Worst slack and the verdict
# -----------------------------------------------------------------------------

def with_slack(path, slack):
    return dataclasses.replace(path, slack=slack, met=slack >= 0)


def test_worst_picks_the_least_slack_in_either_order():
    path = violated_path()
    small, large = with_slack(path, 0.125), with_slack(path, 3.5)
    assert timing.worst([small, large]) is small
    assert timing.worst([large, small]) is small
    below = with_slack(path, -0.25)
    assert timing.worst([large, below]) is below
    assert timing.worst([below, large]) is below


def test_worst_of_nothing_fails():
    with pytest.raises(TimingError):
        timing.worst([])


def test_slack_just_below_zero_fails_and_zero_passes():
    path = violated_path()
    hold = dataclasses.replace(path, check="hold")
    assert timing.violations({"tt": (with_slack(path, 0.0), with_slack(hold, 0.0))}) == []
    below = timing.violations({"tt": (with_slack(path, -0.000001), with_slack(hold, 0.0))})
    assert below == ["tt: setup slack -0.000001 ns from en to low/value[0]$_SDFF_PN0_"]


@pytest.mark.parametrize("slack, allow, status", [
    (0.0, False, 0),
    (-0.000001, False, 1),
    (-0.000001, True, 0),
])
def test_exit_status_follows_the_slack(monkeypatch, tmp_path, slack, allow, status):
    report = timing.parse_report(REPORT.read_text())
    setup = with_slack(report.worst_setup, slack)
    worst_paths = {"tt": (setup, report.worst_hold), "ss": (setup, report.worst_hold)}
    views = {"tt": TT, "ss": TT}
    monkeypatch.setattr(timing, "build", lambda results, work, liberty=None: ({"tt": report, "ss": report}, worst_paths, views))
    monkeypatch.setattr(timing, "run_label", lambda results: "nokit, at commit 0000000")
    out = tmp_path / "timing.md"
    argv = ["--out", str(out)] + (["--allow-violations"] if allow else [])
    assert timing.main(argv) == status
    text = out.read_text()
    assert text.startswith("# xdom timing\n\nThis file is generated by `jorel block-timing`")
    assert ("violates timing" in text) == (slack < 0)


def test_cli_dispatches_block_timing(monkeypatch):
    from jorel import cli

    seen = []
    monkeypatch.setattr(timing, "main", lambda argv: seen.append(argv) or 7)
    assert cli.main(["block-timing", "--allow-violations"]) == 7
    assert seen == [["--allow-violations"]]


# -----------------------------------------------------------------------------
# Tools and the document
# -----------------------------------------------------------------------------

def test_tool_output_is_returned_and_a_failed_run_fails():
    env = dict(os.environ)
    assert timing.run([sys.executable, "-c", "print('sta ready')"], env, "case") == "sta ready\n"
    failing = [sys.executable, "-c", "import sys; print('cannot read 6_final.spef'); sys.exit(3)"]
    with pytest.raises(TimingError, match="case: exit status 3: cannot read 6_final.spef"):
        timing.run(failing, env, "case")


def test_register_table_right_aligns_the_slack_columns():
    report = timing.parse_report(REPORT.read_text())
    worst_paths = {"tt": (report.worst_setup, report.worst_hold), "ss": (report.worst_setup, report.worst_hold)}
    text = timing.render({"tt": report, "ss": report}, worst_paths, {"tt": TT, "ss": TT}, "nokit")

    registers = text[text.index("## 5. Registers"):text.index("## 6. Checks")]
    head, rule = [[cell.strip() for cell in line.strip("|").split("|")]
                  for line in registers.splitlines() if line.startswith("|")][:2]
    right = [name for name, cell in zip(head, rule) if cell.endswith(":")]
    assert right == ["tt setup (ns)", "tt hold (ns)", "ss setup (ns)", "ss hold (ns)"]
