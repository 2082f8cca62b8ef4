# =============================================================================
# __init__.py                Retarget one cell into its views
# =============================================================================

import tempfile
from dataclasses import replace
from pathlib import Path

from .. import source as sources
from ..views import cdl, gds, lef, mag, report, verilog
from ..views.files import replace_atomically
from . import build, classes
from .table import RetargetError, lookup

ROOT = Path(__file__).resolve().parents[2]


def folders(out=None):
    """Where each view goes: the repository's view folders, or one tree under out."""
    if out is None:
        build_folder = ROOT / "build"
        return {"gds": build_folder / "gds", "cells": ROOT / "cells", "lef": ROOT / "lef",
                "cdl": ROOT / "cdl", "verilog": ROOT / "verilog", "report": build_folder / "report"}
    out = Path(out)
    return {name: out / name for name in ("gds", "cells", "lef", "cdl", "verilog", "report")}


def read_source(cell, path):
    if path != "pdkmaster":
        raise RetargetError(f"{cell}: --source {path} is not available; the fallback path is not built")
    try:
        return sources.device_table(cell), "pdkmaster", ""
    except Exception as error:
        raise RetargetError(f"{cell}: source cell failed to build: {error}") from error


def retarget(cell, glb_text="", path="pdkmaster", out=None):
    """Every view of one cell; nothing is written unless all steps pass."""
    cell_table = lookup(cell)
    scales = classes.parse_glb(glb_text)
    rows, path_used, reason = read_source(cell, path)
    result = build.retarget(cell_table, rows, scales)
    circuit = _circuit(cell_table, rows, scales)
    where = folders(out)

    # every view is made in a scratch folder first, so a failure leaves the old ones
    with tempfile.TemporaryDirectory(prefix="jorel-") as scratch:
        scratch = Path(scratch)
        gds.write(result.drawing, scratch / f"{cell}.gds")
        mag.write(scratch / f"{cell}.gds", cell, cell_table.ports, scratch / f"{cell}.mag")
        cdl.write(cell_table, circuit, scratch / f"{cell}.cdl")
        lef.write(cell_table, result.drawing, scratch / f"{cell}.lef")
        verilog.write(cell_table, scratch / f"{cell}.v")
        report.write(scratch / f"{cell}.json",
                     report.data(cell_table, path_used, reason, rows, circuit, result))
        for name, suffix in (("gds", "gds"), ("cells", "mag"), ("cdl", "cdl"), ("lef", "lef"),
                             ("verilog", "v"), ("report", "json")):
            target = where[name] / f"{cell}.{suffix}"
            data = (scratch / f"{cell}.{suffix}").read_bytes()
            replace_atomically(target, lambda temporary, data=data: temporary.write_bytes(data))
        lef.write_site(where["lef"] / "jorel_site.lef")
    return result, where


def _circuit(cell_table, rows, scales):
    classified = classes.classify(cell_table, rows)
    sized, _ = classes.retarget_sizes(cell_table, classified, scales)
    return sized
