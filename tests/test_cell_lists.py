# =============================================================================
# test_cell_lists.py         Every list of cells follows the cell tables
# =============================================================================

import dataclasses
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from jorel.characterise import bench_decks
from jorel.source import TABLES

ROOT = Path(__file__).resolve().parents[1]
NEW = "jorel_clamp1_4"


# -----------------------------------------------------------------------------
# Entries of the sign-off configuration that the tables give
# -----------------------------------------------------------------------------

def expected(tables):
    """The cell entries of the sign-off configuration for these tables."""
    names = list(tables)
    kits = {part for name in names for part in tables[name].kit}
    vddl = [name for name in names if tables[name].has_vddl]
    return {
        "library": names,
        "cell": {name: {"bias": {"VDDL": "vddl"},
                        "levels": {pin: [0, "vddl"] for pin, supply in tables[name].domains.items()
                                   if supply == "VDDL"}}
                 for name in vddl},
        "sleep cells": sorted(names) + sorted(kits),
        "sleep printed": sorted([f"{name}_latch_mv" for name in names if tables[name].latch]
                                + [f"{name}_hold_mv" for name in names if tables[name].clamp]),
        "swing printed": sorted(f"{name}_drop_mv" for name in vddl),
        "sequence printed": sorted(f"{name}_vddl_ua" for name in vddl),
    }


def configured(path):
    data = tomllib.loads(Path(path).read_text())
    benches = {bench["name"]: bench for bench in data["bench"]}
    return {
        "library": data["library"]["cells"],
        "cell": {entry["name"]: {"bias": entry["bias"], "levels": entry["levels"]} for entry in data.get("cell", [])},
        "sleep cells": sorted(name for name in benches["sleep"]["cell"] if name.startswith("jorel_"))
                       + sorted(name for name in benches["sleep"]["cell"] if not name.startswith("jorel_")),
        "sleep printed": sorted(benches["sleep"].get("as_printed", [])),
        "swing printed": sorted(benches["swing"].get("as_printed", [])),
        "sequence printed": sorted(benches["sequence"].get("as_printed", [])),
    }


def test_signoff_entries_follow_the_tables():
    assert configured(ROOT / "signoff" / "jorel_cells.toml") == expected(TABLES)


def test_a_cell_missing_from_the_entries_is_seen():
    entries = expected({name: table for name, table in TABLES.items() if name != "jorel_lsbuf_lh_en_1"})
    assert configured(ROOT / "signoff" / "jorel_cells.toml") != entries


def test_configuration_names_its_cells_only_through_the_generated_entries():
    data = tomllib.loads((ROOT / "signoff" / "jorel.toml").read_text())
    assert "signoff/jorel_cells.toml" in data["include"]
    assert "cells" not in data["library"] and "cell" not in data and "bench" not in data


def test_crossing_cells_of_the_block_follow_the_tables():
    data = tomllib.loads((ROOT / "blocks" / "xdom" / "domains.toml").read_text())
    ours = [entry for entry in data["cell"] if entry["name"] in TABLES]
    assert sorted(entry["name"] for entry in ours) == sorted(TABLES)
    for entry in ours:
        table = TABLES[entry["name"]]
        assert entry["isolates"] == bool(table.clamp)
        assert entry.get("enable") == (table.isolation or None)
        assert entry.get("from") == ("low" if table.domains.get(entry["input"]) == "VDDL" else None)


def test_committed_decks_and_entries_are_the_generated_ones():
    for name, text in bench_decks.decks().items():
        committed = ROOT / ("signoff" if name == bench_decks.CONFIG else "benches") / name
        assert committed.read_text() == text, f"{committed} differs from the tables, run make benches"


# -----------------------------------------------------------------------------
# A throwaway cell in a copy
# -----------------------------------------------------------------------------

SHOW = r"""
import json
from jorel.characterise import bench_decks
from jorel.characterise.counterparts import chains
from jorel.retarget.table import lookup
from jorel.source import TABLES
from jorel.study import comparison

decks = bench_decks.decks()
print(json.dumps({
    "tables":     list(TABLES),
    "retarget":   lookup("%s").name,
    "sleep":      sorted(chains(list(TABLES))),
    "comparison": [cell.name for cell in comparison.CELLS],
    "decks":      {name: "%s" in text for name, text in decks.items()},
    "entries":    decks[bench_decks.CONFIG],
}))
"""


def copy_project(folder):
    for name in ("jorel", "blocks", "benches", "signoff", "Makefile", "requirements.txt", "pyproject.toml"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / name)
    module = (folder / "jorel" / "source" / "clamp1_1.py").read_text()
    assert 'NAME = "jorel_clamp1_1"' in module
    (folder / "jorel" / "source" / "clamp1_4.py").write_text(module.replace("jorel_clamp1_1", NEW))


def test_a_new_source_module_reaches_every_list(tmp_path):
    copy_project(tmp_path)
    environment = dict(os.environ, PYTHONPATH=str(tmp_path), PYTHONDONTWRITEBYTECODE="1")

    listed = subprocess.run(["python3", "-m", "jorel.source"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, check=True).stdout.split()
    assert NEW in listed

    make = subprocess.run(["make", "-n", "cells"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, check=True).stdout
    assert NEW in make

    block = subprocess.run(["make", "-f", "blocks/xdom/config.mk", "--eval", "show: ; @echo $(ADDITIONAL_LEFS)",
                            "show"], cwd=tmp_path, env=environment, capture_output=True, text=True,
                           check=True).stdout
    assert f"lef/{NEW}.lef" in block

    shown = subprocess.run([sys.executable, "-c", SHOW % (NEW, NEW)], cwd=tmp_path, env=environment,
                           capture_output=True, text=True, check=True).stdout
    found = json.loads(shown)
    assert NEW in found["tables"] and found["retarget"] == NEW
    assert NEW in found["sleep"] and NEW in found["comparison"]
    assert found["decks"] == {"delay.sp": True, "swing.sp": True, "sequence.sp": False,
                              bench_decks.CONFIG: True}

    # the generated entries hold the new cell as the tables give it
    tables = dict(TABLES) | {NEW: dataclasses.replace(TABLES["jorel_clamp1_1"], name=NEW)}
    (tmp_path / "entries.toml").write_text(found["entries"])
    assert configured(tmp_path / "entries.toml") == expected(dict(sorted(tables.items())))
