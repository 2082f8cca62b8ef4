# =============================================================================
# conditions.py              Corners of the gate-length study
# =============================================================================

from ..characterise import corners as corner_table
from ..characterise.corners import Corner

# The next release's leakage corners. The study reports them in columns of
# their own, and nothing is signed off there.
NEXT = (
    Corner("ss_125C", "ss", 1.60, 125.0, 1.08),
    Corner("ff_125C", "ff", 1.95, 125.0, 1.32),
)


def signed():
    """The signed-off corners, in the order of the locked limits."""
    return list(corner_table.read().values())


def every():
    return signed() + list(NEXT)
