# =============================================================================
# table.py                   Per-cell tables of the retargeter
# =============================================================================

from .. import source

# -----------------------------------------------------------------------------
# Device classes
# -----------------------------------------------------------------------------

# Target width per class and band at drive 1 (um). Inner stages take the
# narrowest width that every model bin of both devices holds.
CLASS_WIDTHS = {
    "output":     {"n": 0.65, "p": 1.00},
    "pull-up":    {"p": 0.42},
    "pull-down":  {"n": 0.42},
    "contention": {"p": 0.42},
    "low-domain": {"n": 0.42, "p": 0.42},
    "stack":      {"n": 0.42, "p": 0.42},
}

CLASSES = tuple(CLASS_WIDTHS)

MODEL_MAP = {
    "nfet_01v8": "nfet_01v8",
    "pfet_01v8": "pfet_01v8_hvt",
}

SUPPLIES = ("VGND", "VPWR", "VDDL")

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

# Each cell's table stands in its source module. The default gate-length
# scale is 1.0 for every class until the GLB study decides otherwise, and
# --glb sets it per run. Overrides give a class by device name, and widths
# replace a class's target width in one cell. A cell may also fix its row
# style and the width that the placement search starts from, to reproduce a
# given layout; the full search takes seconds, and no table does so today.
TABLES = source.TABLES


def lookup(cell):
    try:
        return source.lookup(cell)
    except source.SourceError as error:
        raise RetargetError(str(error)) from None


class RetargetError(Exception):
    """A fault in the input or options of one retarget run."""
