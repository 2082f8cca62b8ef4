# =============================================================================
# __init__.py                Source cells and their device tables
# =============================================================================

import hashlib
import importlib
from collections.abc import Mapping
from pathlib import Path

FOLDER = Path(__file__).resolve().parent

# -----------------------------------------------------------------------------
# Registry
# -----------------------------------------------------------------------------

# Every module of this folder but these holds one cell, named jorel_ and the
# module's name, with its table in TABLE. No module imports PDKMaster at its
# top, so the tables can be read where PDKMaster does not load.
SHARED = ("__init__", "__main__", "cell", "common", "tables")

MODULES = {f"jorel_{path.stem}": path.stem
           for path in sorted(FOLDER.glob("*.py")) if path.stem not in SHARED}


class SourceError(RuntimeError):
    """Raised when a source cell cannot be built or read back."""


def __getattr__(name):
    # common imports PDKMaster, so it is loaded on first use only. The
    # fallback path reads this package without ever touching it.
    if name == "common":
        return importlib.import_module(f"{__name__}.common")
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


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
        return iter(sorted(MODULES))

    def __len__(self):
        return len(MODULES)


class _Tables(Mapping):

    def __getitem__(self, cell):
        module = SOURCES[cell]
        table = getattr(module, "TABLE", None)
        if table is None:
            raise SourceError(f"{cell}: source module {MODULES[cell]} has no TABLE")
        if table.name != cell:
            raise SourceError(f"{cell}: the table in {MODULES[cell]}.py is named {table.name}")
        return table

    def __iter__(self):
        return iter(sorted(MODULES))

    def __len__(self):
        return len(MODULES)


SOURCES = _Sources()
TABLES = _Tables()


def cells():
    """Every cell with a source module, in name order."""
    return list(TABLES)


def lookup(cell):
    """The cell table of a source cell."""
    try:
        return TABLES[cell]
    except KeyError:
        raise SourceError(f"{cell}: no cell table (known: {', '.join(sorted(TABLES))})") from None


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
    from . import common

    circuit, layout = build(cell)
    return common.device_table(cell, circuit, layout)


def spice_netlist(cell):
    from . import common

    circuit, _ = build(cell)
    return common.spice_netlist(cell, circuit)


def gds_layout(cell):
    from . import common

    _, layout = build(cell)
    return common.gds_layout(cell, layout)


def write_gds(cell, path):
    gds_layout(cell).write(str(path))


# -----------------------------------------------------------------------------
# Stamp
# -----------------------------------------------------------------------------

def source_files(cell):
    """The files a device table depends on, in hashing order."""
    if cell not in MODULES:
        raise ValueError(f"{cell}: no such source cell")
    return [FOLDER / "__init__.py", FOLDER / "common.py", FOLDER / f"{MODULES[cell]}.py"]


def source_hash(cell):
    # The files are read as bytes, never imported, so the hash can be taken
    # when PDKMaster does not load. The digest equals that of sha256sum's
    # listing of the three files, run in jorel/source/.
    listing = "".join(
        f"{hashlib.sha256(path.read_bytes()).hexdigest()}  {path.name}\n"
        for path in source_files(cell)
    )
    return hashlib.sha256(listing.encode("utf-8")).hexdigest()
