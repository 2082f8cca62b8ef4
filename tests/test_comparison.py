# =============================================================================
# test_comparison.py         Kit comparison from bench logs
# =============================================================================

import re
import shutil
from pathlib import Path

import pytest

from jorel import cli
from jorel.characterise import corners
from jorel.study import comparison
from jorel.study.comparison import Cell, ComparisonError, Figure, NOT_RESOLVED, tree_commit

CASES = Path(__file__).parent / "cases" / "comparison"
TT = corners.Corner("tt", "tt", 1.8, 25.0, 1.2)
CELL  = Cell("nokit_cell_1", ("nokit_kit_a", "nokit_kit_b"), ("a0", "a1"),
             ("sleep.hold_mv", "sequence.vddl_ua"), True)
CLAMP = Cell("nokit_clamp_1", ("nokit_kit_a",), ("a0", "a1"), ("sleep.hold_mv",), False)

# case and log file of each bench
LOGS = {
    "sleep":    ("sleep_command.txt", "command.log"),
    "swing":    ("swing_run.txt",     "run.log"),
    "delay":    ("delay_run.txt",     "run.log"),
    "sequence": ("sequence_run.txt",  "run.log"),
}


@pytest.fixture(autouse=True)
def fixed_commit(monkeypatch):
    """A commit for every document, so that only the tests of it need git."""
    monkeypatch.setattr(comparison, "tree_commit", lambda root: "0000000")


def run_folder(tmp_path, corner="tt", folder=None, **cases):
    """A signoff run folder whose bench logs are the named cases."""
    folder = tmp_path / "jorel" if folder is None else folder
    for bench, (case, log) in LOGS.items():
        case = cases.get(bench, case)
        if case is None:
            continue
        target = folder / "spec" / bench / corner
        target.mkdir(parents=True)
        shutil.copy(CASES / case, target / log)
    folder.mkdir(exist_ok=True)
    return folder


def tables(folder):
    run = comparison.Run(folder)
    return {table.title: table for table in comparison.collect(run, ["tt"], [CELL], CASES, CASES / "nokit_kit.lef")}


def sleep_tables(folder, cells=(CELL, CLAMP), corner="tt"):
    return {table.title: table for table in comparison.sleep_tables(comparison.Run(folder), [corner], cells)}


def write(folder, out):
    return comparison.write(folder, out, [CELL], [TT], CASES, CASES / "nokit_kit.lef")


def row(table, label="", cell=CELL.name):
    found = [figures for first, second, figures in table.rows if first == cell and second == label]
    assert len(found) == 1
    return found[0]


def values(figures):
    return [figure.value for figure in figures]


def section(text, title):
    """A numbered section of the document, up to the next."""
    return re.split(r"\n\d+\. [A-Z]", text.split(f". {title}\n", 1)[1], maxsplit=1)[0]


def words(text, first):
    """The words of each line of text that starts with first."""
    return [line.split() for line in text.splitlines() if line.startswith(first)]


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

    assert row(found["Sleep leakage, each history"], "A = 0")[2].value == pytest.approx(0.2)
    assert row(found["Sleep leakage, each history"], "A = 1")[2].value == pytest.approx(4.0)
    assert row(found["Switching energy"])[2].value == pytest.approx(2.5)

    # 7.5072 um2 against 7.5072 + 2.5024 um2
    area = found["Area"].rows[0][2]
    assert [figure.value for figure in area] == pytest.approx([7.5072, 10.0096, 0.75])


def test_printed_ratios_are_kept(tmp_path):
    found = tables(run_folder(tmp_path))

    # the bench's per-edge ratio, not the quotient of the worst delays (0.75)
    assert [figure.value for figure in row(found["Delay"])] == pytest.approx([150.0, 200.0, 1.25])
    assert [figure.value for figure in row(found["Sleep leakage"])] == pytest.approx([6.0, 1.2, 5.0])


# -----------------------------------------------------------------------------
# Sleep bench
# -----------------------------------------------------------------------------

def test_sleep_figures_are_read_from_the_command_log(tmp_path):
    folder = run_folder(tmp_path, "ff", sleep="sleep_ff_command.txt", swing=None, delay=None, sequence=None)

    # a run.log left beside it by the sleep deck must not be read
    shutil.copy(CASES / "sleep_command.txt", folder / "spec" / "sleep" / "ff" / "run.log")
    found = sleep_tables(folder, comparison.CELLS, "ff")

    worst = found["Sleep leakage"]
    assert values(row(worst, cell="jorel_clamp0_1")) == pytest.approx([18.7274, 18.73, 0.99986])
    assert values(row(worst, cell="jorel_clamp1_1")) == pytest.approx([9.28963, 9.2897, 0.999993])
    ours, kit, ratio = row(worst, cell="jorel_lsbuf_lh_cmls_1")
    assert ours.reason == "jorel_lsbuf_lh_cmls_1_leak_a1_pw is not printed"
    assert kit.name == "jorel_lsbuf_lh_cmls_1_kit_low_pw"
    assert kit.reason.startswith("jorel_lsbuf_lh_cmls_1's kit: no stable state is resolved (8.441e-12 W")
    assert not ratio.resolved

    each = found["Sleep leakage, each history"]
    assert row(each, "A = 1", "jorel_lsbuf_lh_en_1")[0].value == pytest.approx(9.68713)
    assert values(row(each, "A = 0", "jorel_clamp1_1")) == pytest.approx([0.279788, 0.279804, 0.279788 / 0.279804])

    states = found["Stable sleep states"]
    assert values(row(states, "A = 0", "jorel_lsbuf_lh_cmls_1")) == [2, 1]
    assert values(row(states, "A = 1", "jorel_lsbuf_lh_en_1")) == [2, 1]
    assert values(row(states, "A = 1", "jorel_clamp0_1")) == [1, 1]

    shifters = found["Kit shifter states"]
    assert [cell for cell, _, _ in shifters.rows] == ["jorel_lsbuf_lh_cmls_1", "jorel_lsbuf_lh_en_1"]
    assert [figure.name for figure in shifters.unresolved] == [
        "jorel_lsbuf_lh_cmls_1_kit_low_pw", "jorel_lsbuf_lh_cmls_1_kit_leak_pw",
        "jorel_lsbuf_lh_en_1_kit_low_pw", "jorel_lsbuf_lh_en_1_kit_leak_pw"]


def test_missing_sleep_command_log_fails_naming_it(tmp_path):
    folder = run_folder(tmp_path, sleep=None)
    stale = folder / "spec" / "sleep" / "tt"
    stale.mkdir(parents=True)
    shutil.copy(CASES / "sleep_command.txt", stale / "run.log")

    with pytest.raises(ComparisonError, match=r"cannot read .*spec/sleep/tt/command\.log"):
        write(folder, tmp_path / "out.rst")
    assert not (tmp_path / "out.rst").exists()


def test_shifter_is_set_against_the_kits_lowest_state_and_a_clamp_against_its_worst(tmp_path):
    found = sleep_tables(run_folder(tmp_path))

    # the shifter's kit prints 1.2 pW lowest and 7.5 pW worst
    ours, kit, ratio = row(found["Sleep leakage"])
    assert kit.name == "nokit_cell_1_kit_low_pw"
    assert values([ours, kit, ratio]) == pytest.approx([6.0, 1.2, 5.0])

    # the clamp prints no kit_low_pw, as the bench does
    ours, kit, ratio = row(found["Sleep leakage"], cell="nokit_clamp_1")
    assert kit.name == "nokit_clamp_1_kit_leak_pw"
    assert values([ours, kit, ratio]) == pytest.approx([4.5, 6.0, 0.75])

    shifters = found["Kit shifter states"]
    assert shifters.columns == ("lowest", "worst")
    assert [cell for cell, _, _ in shifters.rows] == ["nokit_cell_1"]
    assert values(row(shifters)) == pytest.approx([1.2, 7.5])


def test_stable_states_are_counted_as_printed(tmp_path):
    folder = run_folder(tmp_path)
    states = sleep_tables(folder)["Stable sleep states"]
    assert states.columns == ("ours", "kit")
    assert values(row(states, "A = 0")) == [2, 3]
    assert values(row(states, "A = 1")) == [1, 1]
    assert values(row(states, "A = 1", "nokit_clamp_1")) == [1, 2]

    # whole numbers under ours and kit, with no ratio
    text = section(write(folder, tmp_path / "out.rst").read_text(), "Stable sleep states")
    assert words(text, "cell") == [["cell", "state", "ours", "kit"]]
    assert words(text, "nokit_cell_1") == [["nokit_cell_1", "A", "=", "0", "2", "3"]]
    assert words(text, "..") == [["..", "tt"], ["..", "A", "=", "1", "1", "1"]]


@pytest.mark.parametrize("line, shown", [("nokit_cell_1_states_a0 = 1.5", "1.5"),
                                         ("nokit_cell_1_kit_states_a1 = -1", "-1")])
def test_a_count_of_states_that_is_not_whole_fails(tmp_path, line, shown):
    folder = run_folder(tmp_path)
    log = folder / "spec" / "sleep" / "tt" / "command.log"
    name = line.split()[0]
    log.write_text(re.sub(rf"^{name} = .*$", line, log.read_text(), flags=re.M))

    with pytest.raises(ComparisonError, match=f"{name} at tt is {shown}, not a number of states"):
        write(folder, tmp_path / "out.rst")


def test_not_printed_kit_low_of_a_shifter_is_not_resolved(tmp_path):
    folder = run_folder(tmp_path, sleep="sleep_kit_low_not_printed_command.txt")
    text = write(folder, tmp_path / "out.rst").read_text()

    # no worst state of the kit in its place
    sleep = section(text, "Sleep leakage")
    assert words(sleep, "nokit_cell_1") == [["nokit_cell_1", "6.00", "not", "resolved", "not", "resolved"]]
    assert ("``nokit_cell_1_kit_low_pw`` at tt, not printed because nokit_cell_1's kit: no stable state is "
            "resolved (8.441e-12 W at gmin 1e-17, 3.381e-12 W at gmin 1e-19)" in " ".join(sleep.split()))
    assert ("``nokit_cell_1_leak_ratio`` at tt, not printed because nokit_cell_1_kit_low_pw is not printed"
            in " ".join(sleep.split()))

    shifters = section(text, "Kit shifter states")
    assert words(shifters, "cell") == [["cell", "lowest", "worst"]]
    assert words(shifters, "nokit_cell_1") == [["nokit_cell_1", "not", "resolved", "7.50"]]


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
    folder = run_folder(tmp_path, sleep="sleep_garbled_command.txt")
    with pytest.raises(ComparisonError, match=r"sleep/tt/command.log:11: unreadable figure line 'x = abc'"):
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


@pytest.mark.parametrize("length", [10, 90])
def test_document_names_its_run_and_command(tmp_path, monkeypatch, length):
    # a run folder named jorel, at a path of the given length below the project
    label = "r" * (length - len("/jorel")) + "/jorel"
    assert len(label) == length
    monkeypatch.setattr(comparison, "ROOT", tmp_path)
    text = write(run_folder(tmp_path, folder=tmp_path / label), tmp_path / "doc" / "out.rst").read_text()

    assert "generated by python -m jorel kit-comparison" in text
    assert f"from the spec check of the signoff run in {label}, at commit 0000000." in " ".join(text.split())
    assert "``make kit-comparison`` wrote this document" in " ".join(text.split())
    assert "nokit_kit_a`` + ``nokit_kit_b``" in text

    # the command whole, in a literal block after the paragraph that names the run
    before, found, _ = text.partition("\n::\n\n   signoff run signoff/jorel.toml\n\n")
    assert found and "made that run" in before.split("\n\n")[-1]


def test_numbered_headings_are_ruled_to_their_length(tmp_path):
    lines = write(run_folder(tmp_path), tmp_path / "out.rst").read_text().splitlines()
    headings = [(line, below) for above, line, below in zip(lines, lines[1:], lines[2:])
                if not above and re.match(r"\d+\. [A-Z]", line)]
    assert [int(line.split(".")[0]) for line, _ in headings] == list(range(1, 12))
    for line, below in headings:
        assert below == "=" * len(line), line


@pytest.mark.parametrize("value, text", [(2902.61, "2900"), (9.94128e-4, "9.94e-04"), (9.996, "10.0"),
                                         (0.0651, "0.0651"), (1.0000033, "1.00"), (0.0, "0")])
def test_number(value, text):
    assert comparison.number(value) == text


def test_ratio_past_one_shows():
    assert comparison.shown(Figure(value=1.0036, ratio=True)) == "1.004"
    assert comparison.shown(Figure(value=1.0036)) == "1.00"


def test_paragraph_of_the_full_width_stays_on_one_line():
    text = "The kit figures are read from the bench logs of one signoff run at each corner."
    assert len(text) == 79
    assert comparison.paragraph(text) == [text, ""]
    longer = text.replace("each", "every")
    assert comparison.paragraph(longer) == [longer[:-len(" corner.")], "corner.", ""]


def test_group_title_wider_than_its_columns_widens_the_rule():
    lines = comparison.simple_table(("cell",), [("delay at tt (ps)", ("rise", "fall"))],
                                    [("nokit_inv_1", "12", "13")])
    assert lines == [
        "===========  ====  ==========",
        "..           delay at tt (ps)",
        "-----------  ----------------",
        "cell         rise  fall",
        "===========  ====  ==========",
        "nokit_inv_1  12    13",
        "===========  ====  ==========",
    ]


def test_state_label():
    assert comparison.state_label("a1_iso0") == "A = 1, ISO = 0"
    with pytest.raises(ComparisonError):
        comparison.state_label("high")


# -----------------------------------------------------------------------------
# Commit of the tree
# -----------------------------------------------------------------------------

@pytest.fixture
def tree(git_tree, monkeypatch):
    folder = git_tree({"README.md": "JOREL\n"})
    monkeypatch.setattr(comparison, "tree_commit", tree_commit)
    monkeypatch.setattr(comparison, "ROOT", folder)
    return folder


def test_document_names_the_commit_of_a_clean_tree(tmp_path, tree, git):
    text = write(run_folder(tmp_path), tmp_path / "out.rst").read_text()
    assert f"at commit {git(tree, 'rev-parse', '--short', 'HEAD')}. The" in " ".join(text.split())
    assert "local changes" not in text


def test_document_says_when_the_tree_has_local_changes(tmp_path, tree, git):
    (tree / "README.md").write_text("JOREL cells\n")
    text = write(run_folder(tmp_path), tmp_path / "out.rst").read_text()
    assert f"at commit {git(tree, 'rev-parse', '--short', 'HEAD')} with local changes." in " ".join(text.split())


# message of each case, with TREE for the tree's path
UNREAD = {
    "not a repository": "cannot name the commit of TREE: fatal: not a git repository",
    "no commit":        "cannot name the commit of TREE: fatal: ",
    "no git":           "cannot run git in TREE: ",
    "silent git":       "git gives no commit for TREE",
}


@pytest.mark.parametrize("case", UNREAD)
def test_commit_that_cannot_be_read_fails(tmp_path, tree, git, monkeypatch, case):
    if case == "not a repository":
        shutil.rmtree(tree / ".git")
    elif case == "no commit":
        shutil.rmtree(tree / ".git")
        git(tree, "init", "-q")
    elif case == "no git":
        monkeypatch.setenv("PATH", str(tmp_path / "none"))
    else:
        # a git that answers nothing and exits cleanly
        folder = tmp_path / "bin"
        folder.mkdir()
        (folder / "git").write_text("#!/bin/sh\nexit 0\n")
        (folder / "git").chmod(0o755)
        monkeypatch.setenv("PATH", str(folder))

    with pytest.raises(ComparisonError, match=re.escape(UNREAD[case].replace("TREE", str(tree)))):
        write(run_folder(tmp_path), tmp_path / "out.rst")
    assert not (tmp_path / "out.rst").exists()
