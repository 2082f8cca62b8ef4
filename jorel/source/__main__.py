# =============================================================================
# __main__.py                Names of the cells with a source module
# =============================================================================

# The Makefile and the block read the cell list from here with the system
# Python, before the virtual environment exists.

from . import cells

print(" ".join(cells()))
