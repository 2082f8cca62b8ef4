# =============================================================================
# counterparts.py            Kit cells that the sleep bench sets beside ours
# =============================================================================

from ..source import TABLES
from ..source.cell import ISO0, ISO1, KIT, LSBUF

__all__ = ["ISO0", "ISO1", "KIT", "LSBUF", "ROLES", "LATCH", "chains", "longest"]

# role of each port: a supply, the isolation enable, an input of the VDDL
# domain (low) or of VPWR's (high), or the output
ROLES = {
    LSBUF: {"A": "low", "LOWLVPWR": "VDDL", "VGND": "VGND", "VPB": "VPB", "VPWR": "VPWR", "X": "out"},
    ISO0:  {"A": "high", "SLEEP": "iso", "VGND": "VGND", "VNB": "VGND", "VPB": "VPB", "VPWR": "VPWR", "X": "out"},
    ISO1:  {"A": "high", "SLEEP": "iso", "VGND": "VGND", "VNB": "VGND", "VPB": "VPB", "VPWR": "VPWR", "X": "out"},
}

# nets of the kit shifter's latch, as the kit's netlists name them
LATCH = {LSBUF: ("a_714_58", "a_620_911")}

# -----------------------------------------------------------------------------
# Chains
# -----------------------------------------------------------------------------

def longest(kit, chains):
    """The longest of the chains that starts with the kit chain, or None."""
    found = [chain for chain in chains if tuple(chain[:len(kit)]) == tuple(kit)]
    return max(found, key=len) if found else None


def chains(cells):
    """{cell: (chain, counted)}. A cell's counterpart is the kit chain of its
    table. It runs inside the longest chain of the cells that starts with it,
    so one chain can serve two cells, and its first counted cells count."""
    kits = {cell: tuple(TABLES[cell].kit) for cell in cells}
    found = {}
    for cell, kit in kits.items():
        unknown = [part for part in kit if part not in ROLES]
        if unknown:
            raise KeyError(f"{cell}: the kit cell {unknown[0]} has no port roles")
        found[cell] = (longest(kit, kits.values()), len(kit))
    return found
