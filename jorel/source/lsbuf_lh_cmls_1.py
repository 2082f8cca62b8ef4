# =============================================================================
# lsbuf_lh_cmls_1.py         Source cell of the low-to-high level shifter
# =============================================================================

import sys
from functools import cache

from .cell import (CONTENTION, LATCH, LOW_DOMAIN_INPUTS, LOW_DOMAIN_WIDTHS, LSBUF,
                   SHIFTER_SUPPLIES, CellTable, STUDY)

NAME = "jorel_lsbuf_lh_cmls_1"

TABLE = CellTable(
    name       = NAME,
    function   = "A",
    inputs     = ("A",),
    outputs    = ("X",),
    drive      = 1,
    kit        = (LSBUF,),
    supplies   = SHIFTER_SUPPLIES,
    domains    = LOW_DOMAIN_INPUTS,
    widths     = LOW_DOMAIN_WIDTHS,
    overrides  = CONTENTION,
    latch      = LATCH,
    glb        = {"contention.p": 0.18 / 0.15, "output.p": 0.21 / 0.15},
    study      = STUDY,
)

# X = A, with A swinging from vss to vddl
INTERNAL_NETS = ("A_N", "X_N", "X_N_PU", "A_H", "A_H_PU", "A_H_PD")

# -----------------------------------------------------------------------------
# Circuit
# -----------------------------------------------------------------------------

# A_N floats in sleep, so A_N_nmos stands on a foot gated by vddl, which is
# off whenever VDDL is down.
# name                 drain     gate    source
DEVICES = {
    "A_lo_pmos":     ("A_N",    "A",    "vddl"),
    "A_lo_nmos":     ("A_N",    "A",    "vss"),
    "A_H_pmos":      ("X_N_PU", "A_H",  "vdd"),
    "A_pmos":        ("X_N",    "A",    "X_N_PU"),
    "A_nmos":        ("X_N",    "A",    "vss"),
    "X_N_pmos":      ("A_H_PU", "X_N",  "vdd"),
    "A_N_pmos":      ("A_H",    "A_N",  "A_H_PU"),
    "A_N_nmos":      ("A_H",    "A_N",  "A_H_PD"),
    "VDDL_nmos":     ("A_H_PD", "vddl", "vss"),
    "X_N_keep_nmos": ("A_H",    "X_N",  "vss"),
    "A_H_keep_nmos": ("X_N",    "A_H",  "vss"),
    "X_N_out_pmos":  ("X",      "X_N",  "vdd"),
    "X_N_out_nmos":  ("X",      "X_N",  "vss"),
}

EXTERNAL_NETS = ("A", "X", "vddl")

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# Diffusion nets left to right, with the gate between each pair. A missing
# gate between two equal nets is a run of diffusion, otherwise a break.
N_DIFFUSIONS = ("vss",  "A_N", "vss", "X_N",    "vss", "A_H_PD", "A_H", "vss", "X")
P_DIFFUSIONS = ("vddl", "A_N", "X_N", "X_N_PU", "vdd", "A_H_PU", "A_H", "vdd", "X")

N_GATES = (
    "A_lo_nmos", None, "A_nmos", "A_H_keep_nmos",
    "VDDL_nmos", "A_N_nmos", "X_N_keep_nmos", "X_N_out_nmos",
)
P_GATES = (
    "A_lo_pmos", None, "A_pmos", "A_H_pmos",
    "X_N_pmos", "A_N_pmos", None, "X_N_out_pmos",
)

# series nodes, drawn as bare diffusion
SERIES_NETS = ("X_N_PU", "A_H_PU", "A_H_PD")

# Metal2 track of each net that crosses other columns. The vddl track runs
# on the low row, so that its via lands on the VDDL_nmos pad without a stub
# that would reach the X_N pad above it.
TRACKS = {
    "vddl": 1.90,
    "A":    2.95,
    "A_H":  2.95,
    "A_N":  3.45,
    "X_N":  3.95,
}

# pins sit on the leftmost column of the net, X on the rightmost
PIN_COLUMNS = {
    "vddl": "first",
    "A":    "first",
    "X":    "last",
}


# PDKMaster keeps one cell per name and checks its class, so the class is
# made once, on first use.
@cache
def cell_class():
    from . import common

    class LevelShifter(common.DrawnCell):
        plan = sys.modules[__name__]

    return LevelShifter


def build():
    from . import common

    cell = common.build_cell(NAME, cell_class())
    return cell.circuit, cell.layout
