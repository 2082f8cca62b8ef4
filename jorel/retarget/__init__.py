# =============================================================================
# __init__.py                Retarget one cell into its views
# =============================================================================

import tempfile
import time
from dataclasses import replace
from pathlib import Path
from typing import NamedTuple

from .. import source as sources
from ..source import tables
from ..views import cdl, gds, lef, mag, report
from ..views.files import replace_atomically
from . import build, classes
from .table import RetargetError, lookup

ROOT   = Path(__file__).resolve().parents[2]
TABLES = ROOT / "sources"


def folders(out=None):
    """Where each view goes: the repository's view folders, or one tree under out."""
    if out is None:
        build_folder = ROOT / "build"
        return {"gds": build_folder / "gds", "mag": ROOT / "mag", "lef": ROOT / "lef",
                "cdl": ROOT / "cdl", "report": build_folder / "report"}
    out = Path(out)
    return {name: out / name for name in ("gds", "mag", "lef", "cdl", "report")}


# -----------------------------------------------------------------------------
# Source
# -----------------------------------------------------------------------------

class Source(NamedTuple):
    rows:   list
    path:   str
    reason: str


def read_source(cell, path=None, log=None):
    """Device rows by the PDKMaster path, or from the source table; path None may fall back."""
    if path == "fallback":
        try:
            return Source(_table_rows(cell), "fallback", "requested with --source fallback")
        except tables.TableError as refusal:
            raise RetargetError(f"{cell}: source table refused: {refusal}") from None
    if path not in (None, "pdkmaster"):
        raise RetargetError(f"{cell}: no source path {path}")

    try:
        return Source(sources.device_table(cell), "pdkmaster", "")
    except Exception as error:
        failure = _failure(cell, error)
        if path == "pdkmaster":
            raise RetargetError(failure) from error

    try:
        rows = _table_rows(cell)
    except tables.TableError as refusal:
        raise RetargetError(f"{failure}, and its source table is refused: {refusal}") from None
    if log is not None:
        log(f"{failure}, so it is built from its source table by the fallback path")
    return Source(rows, "fallback", failure)


def _table_rows(cell):
    try:
        return tables.read(cell, TABLES)
    except ValueError as error:
        raise tables.TableError(str(error)) from None


def _failure(cell, error):
    # Source errors mostly name the cell already; a bare import error does not.
    text = " ".join(str(error).split())
    if text.startswith(f"{cell}: "):
        return text
    if isinstance(error, ImportError):
        return f"{cell}: source module failed to import: {text}"
    return f"{cell}: source cell failed to build: {text}"


# -----------------------------------------------------------------------------
# Views
# -----------------------------------------------------------------------------

def retarget(cell, glb_text="", path=None, out=None, log=None, widths_text=""):
    """Every view of one cell and the source it came from; nothing is written unless all steps pass."""
    cell_table = lookup(cell)
    scales = classes.parse_glb(glb_text)
    widths = classes.parse_widths(widths_text)
    clock = time.perf_counter()
    source = read_source(cell, path, log)
    source_time = time.perf_counter() - clock
    rows, path_used, reason = source
    result = build.retarget(cell_table, rows, scales, widths)
    result.search.source = source_time
    clock = time.perf_counter()
    circuit = _circuit(cell_table, rows, scales, widths)
    where = folders(out)

    # every view is made in a scratch folder first, so a failure leaves the old ones
    with tempfile.TemporaryDirectory(prefix="jorel-") as scratch:
        scratch = Path(scratch)
        gds.write(result.drawing, scratch / f"{cell}.gds")
        mag.write(scratch / f"{cell}.gds", cell, cell_table.ports, scratch / f"{cell}.mag")
        cdl.write(cell_table, circuit, scratch / f"{cell}.cdl")
        lef.write(cell_table, result.drawing, scratch / f"{cell}.lef")
        report.write(scratch / f"{cell}.json",
                     report.data(cell_table, path_used, reason, rows, circuit, result))
        for name, suffix in (("gds", "gds"), ("mag", "mag"), ("cdl", "cdl"), ("lef", "lef"),
                             ("report", "json")):
            target = where[name] / f"{cell}.{suffix}"
            data = (scratch / f"{cell}.{suffix}").read_bytes()
            replace_atomically(target, lambda temporary, data=data: temporary.write_bytes(data))
        lef.write_site(where["lef"] / "jorel_site.lef")
    result.search.views = time.perf_counter() - clock
    return result, where, source


def _circuit(cell_table, rows, scales, widths):
    classified = classes.classify(cell_table, rows)
    sized, _ = classes.retarget_sizes(cell_table, classified, scales, widths)
    return sized
