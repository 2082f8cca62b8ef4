# =============================================================================
# test_comparison.py         Kit comparison from bench logs
# =============================================================================

import shutil
from pathlib import Path

import pytest

from jorel import cli
from jorel.characterise import corners
from jorel.study import comparison
from jorel.study.comparison import Cell, ComparisonError, Figure, NOT_RESOLVED

CASES = Path(__file__).parent / "cases" / "comparison"
TT = corners.Corner("tt", "tt", 1.8, 25.0, 1.2)
CELL = Cell("nokit_cell_1", ("nokit_kit_a", "nokit_kit_b"), ("a0", "a1"), ("sleep.hold_mv", "sequence.vddl_ua"))
LOGS = {"sleep": "sleep_run.txt", "swing": "swing_run.txt", "delay": "delay_run.txt", "sequence": "sequence_run.txt"}


def run_folder(tmp_path, **cases):
    """A signoff run folder at tt whose bench logs are the named cases."""
    folder = tmp_path / "jorel"
    for bench, case in dict(LOGS, **cases).items():
        if case is None:
            continue
        target = folder / "spec" / bench / "tt"
        target.mkdir(parents=True)
        shutil.copy(CASES / case, target / "run.log")
    folder.mkdir(exist_ok=True)
    return folder


def tables(folder):
    run = comparison.Run(folder)
    return {table.title: table for table in comparison.collect(run, ["tt"], [CELL], CASES, CASES / "nokit_kit.lef")}


def write(folder, out):
    return comparison.write(folder, out, [CELL], [TT], CASES, CASES / "nokit_kit.lef")


def row(table, label=""):
    found = [figures for _, second, figures in table.rows if second == label]
    assert len(found) == 1
    return found[0]


# -----------------------------------------------------------------------------
# Ratios
# -----------------------------------------------------------------------------

def test_quotient_is_ours_over_the_kit_in_both_orders():
    assert comparison.quotient(Figure("ours", value=2.0), Figure("kit", value=8.0)).value == pytest.approx(0.25)
    assert comparison.quotient(Figure("ours", value=8.0), Figure("kit", value=2.0)).value == pytest.approx(4.0)


def test_ratios_of_the_tables_are_ours_over_the_kit(tmp_path):
    found = tables(run_folder(tmp_path))

    # leakage with VDDL on, ours below the kit at A = 0 and above it at A = 1
    assert row(found["Leakage with VDDL on"], "A = 0")[2].value == pytest.approx(0.25)
    assert row(found["Leakage with VDDL on"], "A = 1")[2].value == pytest.approx(3.0)

    assert row(found["Sleep leakage, each state"], "A = 0")[2].value == pytest.approx(0.2)
    assert row(found["Sleep leakage, each state"], "A = 1")[2].value == pytest.approx(4.0)
    assert row(found["Switching energy"])[2].value == pytest.approx(2.5)

    # 7.5072 um2 against 7.5072 + 2.5024 um2
    area = found["Area"].rows[0][2]
    assert [figure.value for figure in area] == pytest.approx([7.5072, 10.0096, 0.75])


def test_printed_ratios_are_kept(tmp_path):
    found = tables(run_folder(tmp_path))

    # the bench's per-edge ratio, not the quotient of the worst delays (0.75)
    assert [figure.value for figure in row(found["Delay"])] == pytest.approx([150.0, 200.0, 1.25])
    assert [figure.value for figure in row(found["Sleep leakage, worse state"])] == pytest.approx([6.0, 7.5, 0.8])


# -----------------------------------------------------------------------------
# Figures that the bench did not print
# -----------------------------------------------------------------------------

def test_not_printed_figure_is_not_resolved(tmp_path):
    folder = run_folder(tmp_path, swing="swing_not_printed_run.txt")
    ours, kit, ratio = row(tables(folder)["Leakage with VDDL on"], "A = 1")
    assert ours.value == pytest.approx(9.0)
    assert not kit.resolved and kit.reason == "a state that it needs was rejected"
    assert not ratio.resolved

    # the kit and ratio columns after ours, and nothing printed in their place
    text = write(folder, tmp_path / "out.rst").read_text()
    line = next(line for line in text.splitlines() if line.startswith("..") and "A = 1" in line and "9.00" in line)
    assert line.split("9.00", 1)[1].split() == ["not", "resolved", "not", "resolved"]
    assert ("``nokit_cell_1_kit_leak_on_a1_pw`` at tt, not printed because a state that it needs was rejected"
            in " ".join(text.split()))
    assert "kit_cell_a1 rejected: 0.336373 pW at gmin 1e-15" in text


def test_no_rejection_is_said_so(tmp_path):
    text = write(run_folder(tmp_path), tmp_path / "out.rst").read_text()
    assert "No bench rejected a state in this run." in text
    assert NOT_RESOLVED not in text.split("1. Conditions")[1].split("The benches are run")[1]


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_figure_fails(tmp_path):
    folder = run_folder(tmp_path, delay="delay_missing_run.txt")
    with pytest.raises(ComparisonError, match="no line 'nokit_cell_1_kit_energy_fj = number'"):
        write(folder, tmp_path / "out.rst")
    assert not (tmp_path / "out.rst").exists()


def test_garbled_line_fails(tmp_path):
    folder = run_folder(tmp_path, sleep="sleep_garbled_run.txt")
    with pytest.raises(ComparisonError, match=r"run.log:24: unreadable figure line 'x = abc'"):
        write(folder, tmp_path / "out.rst")


@pytest.mark.parametrize("line", ["nokit_cell_1_tpd_ps = nan", "nokit_cell_1_tpd_ps = 150 ps",
                                  "fall_cell_a = 1.5e-10 targ= late"])
def test_other_unreadable_lines_fail(tmp_path, line):
    path = tmp_path / "run.log"
    path.write_text((CASES / "delay_run.txt").read_text() + line + "\n")
    with pytest.raises(ComparisonError, match="unreadable figure line"):
        comparison.read_log(path, "tt")


def test_figure_given_twice_fails(tmp_path):
    folder = run_folder(tmp_path)
    log = folder / "spec" / "delay" / "tt" / "run.log"
    log.write_text(log.read_text() + "nokit_cell_1_tpd_ps = 1.6e+02\n")
    with pytest.raises(ComparisonError, match="nokit_cell_1_tpd_ps is given twice"):
        write(folder, tmp_path / "out.rst")


def test_missing_run_folder_fails(tmp_path, capsys):
    with pytest.raises(ComparisonError, match="no signoff run folder"):
        write(tmp_path / "none", tmp_path / "out.rst")

    assert cli.main(["kit-comparison", "--run", str(tmp_path / "none"), "--out", str(tmp_path / "out.rst")]) == 1
    assert "no signoff run folder" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


def test_missing_bench_log_fails(tmp_path):
    folder = run_folder(tmp_path, sequence=None)
    with pytest.raises(ComparisonError, match=r"cannot read .*sequence/tt/run.log"):
        write(folder, tmp_path / "out.rst")


def test_missing_kit_macro_fails(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text((CASES / "nokit_kit.lef").read_text().split("MACRO nokit_kit_b")[0])
    with pytest.raises(ComparisonError, match="no MACRO nokit_kit_b"):
        comparison.write(run_folder(tmp_path), tmp_path / "out.rst", [CELL], [TT], CASES, lef)


# -----------------------------------------------------------------------------
# Reading and writing
# -----------------------------------------------------------------------------

def test_measure_lines_and_ngspice_notes_are_read(tmp_path):
    log = comparison.read_log(CASES / "delay_run.txt", "tt")
    assert log.values["fall_cell_a"] == pytest.approx(1.5e-10)
    assert log.figure("nokit_cell_1_tpd_ps").value == pytest.approx(150.0)
    assert "TEMP" not in log.values and "time" not in log.values


def test_document_names_its_run_and_command(tmp_path):
    text = write(run_folder(tmp_path), tmp_path / "doc" / "out.rst").read_text()
    assert "generated by python -m jorel kit-comparison" in text
    assert "``signoff run signoff/jorel.toml`` (spec check)" in text
    assert "written by ``make kit-comparison``" in text
    assert "nokit_kit_a`` + ``nokit_kit_b``" in text


@pytest.mark.parametrize("value, text", [(2902.61, "2900"), (9.94128e-4, "9.94e-04"), (9.996, "10.0"),
                                         (0.0651, "0.0651"), (1.0000033, "1.00"), (0.0, "0")])
def test_number(value, text):
    assert comparison.number(value) == text


def test_ratio_past_one_shows():
    assert comparison.shown(Figure(value=1.0036, ratio=True)) == "1.004"
    assert comparison.shown(Figure(value=1.0036)) == "1.00"


def test_state_label():
    assert comparison.state_label("a1_iso0") == "A = 1, ISO = 0"
    with pytest.raises(ComparisonError):
        comparison.state_label("high")
