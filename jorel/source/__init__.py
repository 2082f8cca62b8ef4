# =============================================================================
# __init__.py                Source cells and their device tables
# =============================================================================

import hashlib
import importlib
import importlib.util
from collections.abc import Mapping
from pathlib import Path

from . import common
from .common import SourceError

# -----------------------------------------------------------------------------
# Registry
# -----------------------------------------------------------------------------

MODULES = {
    "jorel_clamp0_1": "clamp0_1",
    "jorel_clamp1_1": "clamp1_1",
}


class _Sources(Mapping):
    # Modules are imported on first use, so that one broken source cell does
    # not stop the others from loading.

    def __getitem__(self, cell):
        if cell not in MODULES:
            raise KeyError(cell)
        try:
            return importlib.import_module(f"{__name__}.{MODULES[cell]}")
        except Exception as error:
            raise SourceError(f"{cell}: source module failed to import: {error}") from error

    def __iter__(self):
        return iter(MODULES)

    def __len__(self):
        return len(MODULES)


SOURCES = _Sources()


def _module(cell):
    if cell not in MODULES:
        raise SourceError(f"{cell}: no such source cell")
    return SOURCES[cell]


# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

def build(cell):
    module = _module(cell)
    try:
        return module.build()
    except SourceError:
        raise
    except Exception as error:
        raise SourceError(f"{cell}: source cell failed to build: {error}") from error


def device_table(cell):
    circuit, layout = build(cell)
    return common.device_table(cell, circuit, layout)


def spice_netlist(cell):
    circuit, _ = build(cell)
    return common.spice_netlist(cell, circuit)


def gds_layout(cell):
    _, layout = build(cell)
    return common.gds_layout(cell, layout)


def write_gds(cell, path):
    gds_layout(cell).write(str(path))


# -----------------------------------------------------------------------------
# Stamp
# -----------------------------------------------------------------------------

def source_hash(cell):
    if cell not in MODULES:
        raise SourceError(f"{cell}: no such source cell")
    spec = importlib.util.find_spec(f"{__name__}.{MODULES[cell]}")
    text = Path(spec.origin).read_text(encoding="utf-8")
    return hashlib.sha256(text.encode("utf-8")).hexdigest()
