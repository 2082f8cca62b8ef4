# =============================================================================
# test_fallback.py           Source tables and the fallback path
# =============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import jorel.retarget
from jorel import cli, source
from jorel.source import tables

ROOT = Path(__file__).resolve().parents[1]
CELL = "jorel_clamp1_1"
VIEWS = ("gds", "mag", "lef", "cdl", "report")
RUN_TIMEOUT = 300

# Runs the jorel command with every import of PDKMaster and c4m failing, as
# when they did not install, and saves the names whose import was tried.
BLOCKED = """
import json
import sys

tried = []


class Blocker:
    def find_spec(self, name, path=None, target=None):
        if name.partition(".")[0] in ("pdkmaster", "c4m"):
            tried.append(name)
            raise ImportError(f"No module named {name!r}")
        return None


sys.meta_path.insert(0, Blocker())
from jorel import cli

code = cli.main(sys.argv[2:])
with open(sys.argv[1], "w") as handle:
    json.dump(tried, handle)
sys.exit(code)
"""


def run(capsys, *argv):
    code = cli.main(["retarget", *argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def run_blocked(tmp_path, *argv):
    tried = tmp_path / "tried.json"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-c", BLOCKED, str(tried), "retarget", *argv],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    assert tried.is_file(), f"the blocked run stopped early:\n{done.stderr}"
    return done.returncode, done.stderr, json.loads(tried.read_text())


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture
def seeded(tmp_path):
    """An out folder that already holds views, which a refused run must leave alone."""
    folder = tmp_path / "out"
    for view in VIEWS:
        (folder / view).mkdir(parents=True)
        (folder / view / f"{CELL}.old").write_text(f"earlier {view}\n")
    return folder


@pytest.fixture
def table_folder(tmp_path, monkeypatch):
    """A copy of the committed tables that the fallback path reads instead."""
    folder = tmp_path / "sources"
    shutil.copytree(ROOT / "sources", folder)
    monkeypatch.setattr(jorel.retarget, "TABLES", folder)
    return folder


def assert_refused(capsys, seeded, *words):
    before = snapshot(seeded)
    code, out, err = run(capsys, CELL, "--source", "fallback", "--out", str(seeded))
    assert code != 0
    assert len(err.strip().splitlines()) == 1, err
    for word in words:
        assert word in err
    assert snapshot(seeded) == before


# -----------------------------------------------------------------------------
# Committed tables
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(source.MODULES))
def test_committed_table_is_current(cell):
    committed = ROOT / "sources" / f"{cell}.json"
    assert committed.is_file(), f"{committed} is missing, run make tables"
    assert committed.read_text(encoding="utf-8") == tables.text(cell, source.device_table(cell)), \
        f"{committed} differs from the PDKMaster path, run make tables"


def test_tables_are_repeatable(tmp_path):
    rows = source.device_table(CELL)
    first = tables.write(CELL, rows, tmp_path / "first").read_bytes()
    second = tables.write(CELL, rows, tmp_path / "second").read_bytes()
    assert first == second and first.endswith(b"}\n")
    assert json.loads(first)["rows"] == rows


# -----------------------------------------------------------------------------
# Views
# -----------------------------------------------------------------------------

def test_fallback_views_equal_pdkmaster_views(capsys, tmp_path):
    main, fallback = tmp_path / "pdkmaster", tmp_path / "fallback"
    for folder, path in ((main, "pdkmaster"), (fallback, "fallback")):
        code, out, err = run(capsys, CELL, "--source", path, "--out", str(folder))
        assert code == 0, err
    main_files, fallback_files = snapshot(main), snapshot(fallback)
    assert main_files.keys() == fallback_files.keys()

    report = Path("report", f"{CELL}.json")
    for name in main_files:
        if name != report:
            assert main_files[name] == fallback_files[name], f"{name} differs between the paths"

    reports = [json.loads(files[report]) for files in (main_files, fallback_files)]
    assert [entry.pop("path") for entry in reports] == ["pdkmaster", "fallback"]
    for entry in reports:
        del entry["reason"]
    assert reports[0] == reports[1]


# -----------------------------------------------------------------------------
# Refused tables
# -----------------------------------------------------------------------------

def test_table_of_other_sources_is_refused(capsys, seeded, table_folder):
    path = table_folder / f"{CELL}.json"
    path.write_text(path.read_text().replace(source.source_hash(CELL), "0" * 64))
    assert_refused(capsys, seeded, CELL, "other source files")


def test_edited_source_module_is_refused(capsys, seeded, tmp_path, monkeypatch):
    copy = tmp_path / "source"
    shutil.copytree(source.FOLDER, copy, ignore=shutil.ignore_patterns("__pycache__"))
    with open(copy / f"{source.MODULES[CELL]}.py", "a", encoding="utf-8") as module:
        module.write("\n# edited after the table was written\n")
    monkeypatch.setattr(source, "FOLDER", copy)
    assert_refused(capsys, seeded, CELL, "other source files")


def test_missing_table_is_refused(capsys, seeded, table_folder):
    (table_folder / f"{CELL}.json").unlink()
    assert_refused(capsys, seeded, CELL, "no source table")


@pytest.mark.parametrize("edit, words", [
    (lambda text: text[: len(text) // 2],                          "not readable JSON"),
    (lambda text: "[]\n",                                          "does not hold a table"),
    (lambda text: text.replace('"rows"', '"devices"'),             "lacks rows"),
    (lambda text: text.replace('"cell": "jorel_clamp1_1"', '"cell": "nokit_inv_1"'), "nokit_inv_1"),
    (lambda text: text.replace('"w": 0.84, ', "", 1),             "lacks w"),
    (lambda text: text.replace('"column": 0', '"column": "0"', 1), "column is not a whole number"),
])
def test_garbled_table_is_refused(capsys, seeded, table_folder, edit, words):
    path = table_folder / f"{CELL}.json"
    path.write_text(edit(path.read_text()))
    assert_refused(capsys, seeded, CELL, words)


# -----------------------------------------------------------------------------
# PDKMaster that does not load
# -----------------------------------------------------------------------------

def test_requested_pdkmaster_that_fails_is_an_error(tmp_path, seeded):
    before = snapshot(seeded)
    code, err, tried = run_blocked(tmp_path, CELL, "--source", "pdkmaster", "--out", str(seeded))
    assert code != 0 and tried
    assert len(err.strip().splitlines()) == 1, err
    assert CELL in err and "failed to import" in err
    assert snapshot(seeded) == before


def test_unrequested_fallback_is_logged_and_reported(tmp_path):
    out = tmp_path / "out"
    code, err, tried = run_blocked(tmp_path, CELL, "--out", str(out))
    assert code == 0, err
    assert "fallback path" in err and "failed to import" in err
    report = json.loads((out / "report" / f"{CELL}.json").read_text())
    assert report["path"] == "fallback"
    assert "failed to import" in report["reason"]


def test_fallback_imports_no_pdkmaster(tmp_path):
    out = tmp_path / "out"
    code, err, tried = run_blocked(tmp_path, CELL, "--source", "fallback", "--out", str(out))
    assert code == 0, err
    assert tried == []
    assert json.loads((out / "report" / f"{CELL}.json").read_text())["path"] == "fallback"
