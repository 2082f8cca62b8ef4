# =============================================================================
# bench.py                   Retarget time of each cell on one core
# =============================================================================

import json
import os
import subprocess
import sys
import time
from pathlib import Path

from .geometry import nm
from .place import SITE
from .table import RetargetError

# one thread for every numerical library, so that a cell runs on one core
SINGLE_THREAD = {name: "1" for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")}

COLUMNS = ("cell", "wall s", "source s", "place s", "route s", "views s", "placements", "attempts",
           "widths tried", "sites", "um")


def times_record(cell, result):
    """The step times and search counts of one retarget, as bench-retarget reads them."""
    search = result.search
    return {"cell": cell, "source": search.source, "place": search.place, "route": search.route,
            "views": search.views, "placements": search.placements, "attempts": search.attempts,
            "widths": search.widths, "width_nm": result.drawing.width}


def run(cells, out, core=0, python=None):
    """Retarget each cell in a process of its own on one core; returns one row per cell."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, **SINGLE_THREAD)
    rows = []
    for cell in cells:
        record = out / f"{cell}.json"
        record.unlink(missing_ok=True)
        command = [python or sys.executable, "-m", "jorel", "retarget", cell, "--source", "pdkmaster",
                   "--out", str(out / cell), "--times", str(record)]
        start = time.perf_counter()
        done = subprocess.run(command, env=environment, capture_output=True, text=True,
                              preexec_fn=lambda: os.sched_setaffinity(0, {core}))
        wall = time.perf_counter() - start
        if done.returncode != 0:
            raise RetargetError(f"{cell}: retarget failed: {(done.stderr or done.stdout).strip()}")
        try:
            rows.append(row(json.loads(record.read_text()), wall))
        except (OSError, ValueError) as error:
            raise RetargetError(f"{cell}: times record {record} unread: {error}") from None
    return rows


def row(record, wall):
    """A table row from the record of one retarget and its wall time."""
    try:
        width = record["width_nm"]
        return (record["cell"], f"{wall:.1f}", f"{record['source']:.1f}", f"{record['place']:.1f}",
                f"{record['route']:.1f}", f"{record['views']:.1f}", str(record["placements"]),
                str(record["attempts"]), " ".join(str(sites) for sites in record["widths"]),
                str(round(width / nm(SITE))), f"{width / 1000:g}")
    except (KeyError, TypeError) as error:
        raise RetargetError(f"times record lacks {error}") from None


def table(rows):
    widths = [max(len(text) for text in column) for column in zip(COLUMNS, *rows)]
    lines = []
    for values in (COLUMNS, *rows):
        lines.append("  ".join(text.ljust(width) if number == 0 else text.rjust(width)
                               for number, (text, width) in enumerate(zip(values, widths))).rstrip())
    return "\n".join(lines)
