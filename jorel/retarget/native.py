# =============================================================================
# native.py                  Compiled inner loops of the router (search.c)
# =============================================================================

import ctypes
from functools import cache
from pathlib import Path

import numpy as np
from numpy.ctypeslib import ndpointer

from .table import RetargetError

SOURCE  = Path(__file__).with_name("search.c")
LIBRARY = Path(__file__).with_name("_search.so")

# what jorel_search returns where memory runs out or the grid is too large
# for its state numbers; every other negative value means no route
NO_ROOM = -3


def _array(dtype):
    return ndpointer(dtype, flags="C_CONTIGUOUS")


@cache
def library():
    """search.c as make setup compiles it; a missing or stale build fails."""
    if not LIBRARY.exists():
        raise RetargetError(f"{LIBRARY.name} is missing: make setup compiles it from {SOURCE.name}")
    if LIBRARY.stat().st_mtime < SOURCE.stat().st_mtime:
        raise RetargetError(f"{LIBRARY.name} is older than {SOURCE.name}: make setup compiles it again")
    compiled = ctypes.CDLL(str(LIBRARY))
    i64, i32, i16, u8 = ctypes.c_int64, ctypes.c_int32, ctypes.c_int16, ctypes.c_int

    compiled.jorel_search.restype = i64
    compiled.jorel_search.argtypes = [
        i64, i64,
        _array(np.int16), _array(np.int16), _array(np.int16),
        _array(np.uint8), _array(np.uint8), _array(np.uint8),
        u8, i16,
        i64, _array(np.int64),
        _array(np.uint8), i64, i64, i64, i64,
        i64, i64, i64, i64,
        _array(np.int32), _array(np.int32), i32, _array(np.uint8), _array(np.int64),
    ]
    compiled.jorel_contact_sets.restype = i64
    compiled.jorel_contact_sets.argtypes = [
        i64, _array(np.int64),
        _array(np.int64), _array(np.int64), i64,
        _array(np.int64), _array(np.int64), _array(np.int64), _array(np.uint8),
        i64, i64, i64, i64,
        i64, i64, _array(np.int64), _array(np.int64),
    ]
    return compiled


def contact_sets(counts, contacts, spaces, max_sets, max_visits):
    """Sets of option numbers, one per depth, in the order of a depth-first walk that skips clashes.

    contacts holds the arrays net, poly, licon, pad, access and held of every
    option, depth by depth; spaces the poly, li1, met1 and licon spacing.
    """
    first = np.concatenate([[0], np.cumsum(counts)]).astype(np.int64)
    total = int(first[-1])
    net, poly, licon, pad, access, held = contacts
    if poly.ndim != 3 or any(len(array) != total for array in contacts):
        raise RetargetError(f"contact arrays do not hold {total} options")
    sets = np.zeros((max_sets, len(counts)), np.int64)
    chosen = np.zeros(max(len(counts), 1), np.int64)
    found = library().jorel_contact_sets(
        len(counts), first, np.ascontiguousarray(net, np.int64), np.ascontiguousarray(poly, np.int64), poly.shape[1],
        *(np.ascontiguousarray(array, np.int64) for array in (licon, pad, access)),
        np.ascontiguousarray(held, np.uint8), *spaces, max_sets, max_visits, sets, chosen)
    return sets[:found]
