# =============================================================================
# test_bench_retarget.py     Retarget benchmark table and records
# =============================================================================

import json
import re
import sys
from pathlib import Path

import pytest

from jorel.retarget import bench
from jorel.retarget.table import RetargetError

ROOT = Path(__file__).resolve().parents[1]

RECORD = {"cell": "jorel_clamp1_1", "source": 0.25, "place": 0.04, "route": 0.12, "views": 0.8,
          "placements": 1, "attempts": 1, "widths": [3], "width_nm": 1380}


def fake_python(tmp_path, body):
    script = tmp_path / "python"
    script.write_text(f"#!{sys.executable}\nimport json, sys\nargs = sys.argv\n{body}\n")
    script.chmod(0o755)
    return str(script)


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def test_row_gives_sites_and_microns():
    row = bench.row(RECORD, 1.93)
    assert row == ("jorel_clamp1_1", "1.9", "0.2", "0.0", "0.1", "0.8", "1", "1", "3", "3", "1.38")


def test_row_of_a_record_without_its_width_fails():
    record = dict(RECORD)
    del record["width_nm"]
    with pytest.raises(RetargetError, match="width_nm"):
        bench.row(record, 1.0)


def test_table_lines_up_its_columns():
    lines = bench.table([bench.row(RECORD, 1.9), bench.row(dict(RECORD, cell="jorel_clamp0_1"), 12.25)]).splitlines()
    assert len(lines) == 3 and lines[0].startswith("cell")
    assert len({len(line) for line in lines}) == 1


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_run_reads_the_record_that_the_retarget_writes(tmp_path):
    python = fake_python(tmp_path, f"open(args[args.index('--times') + 1], 'w').write({json.dumps(RECORD)!r})")
    rows = bench.run(["jorel_clamp1_1"], tmp_path / "out", python=python)
    assert rows[0][0] == "jorel_clamp1_1" and rows[0][-1] == "1.38"


def test_failed_retarget_fails_the_run(tmp_path):
    python = fake_python(tmp_path, "print('no routing found', file=sys.stderr); sys.exit(1)")
    with pytest.raises(RetargetError, match="no routing found"):
        bench.run(["jorel_clamp1_1"], tmp_path / "out", python=python)


def test_garbled_record_fails_the_run(tmp_path):
    python = fake_python(tmp_path, "open(args[args.index('--times') + 1], 'w').write('{\"cell\": ')")
    with pytest.raises(RetargetError, match="times record"):
        bench.run(["jorel_clamp1_1"], tmp_path / "out", python=python)


def test_width_found_is_the_width_of_the_lef_view(tmp_path):
    rows = bench.run(["jorel_clamp1_1"], tmp_path)
    lef = (tmp_path / "jorel_clamp1_1" / "lef" / "jorel_clamp1_1.lef").read_text()
    width = float(re.search(r"^\s*SIZE\s+(\S+)\s+BY", lef, re.M)[1])
    assert float(rows[0][-1]) == pytest.approx(width) and int(rows[0][-2]) == round(width / 0.46)
