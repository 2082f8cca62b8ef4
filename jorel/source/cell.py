# =============================================================================
# cell.py                    Cell table of a source module
# =============================================================================

from dataclasses import dataclass, field

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

# Every list of cells in the project is read from these tables or generated
# from them: the Makefile, the block, the benches and the kit comparison.
# kit is the counterpart as a chain of kit cells in signal order, each driving
# the first data input of the next, and the sum of their areas and leakage is
# what the cell is set against.


@dataclass(frozen=True)
class CellTable:
    name:       str
    function:   str
    inputs:     tuple
    outputs:    tuple
    drive:      int
    kit:        tuple
    supplies:   tuple = ("VGND", "VNB", "VPB", "VPWR")
    isolation:  str = ""
    clamp:      str = ""
    domains:    dict = field(default_factory=dict)
    sites:      int = 0
    style:      str = ""
    glb:        dict = field(default_factory=dict)
    widths:     dict = field(default_factory=dict)
    overrides:  dict = field(default_factory=dict)
    latch:      tuple = ()
    study:      str = ""

    @property
    def ports(self):
        return tuple(sorted(self.inputs + self.outputs + self.supplies))

    @property
    def has_vddl(self):
        return "VDDL" in self.supplies


# -----------------------------------------------------------------------------
# Shared entries
# -----------------------------------------------------------------------------

KIT   = "sky130_fd_sc_hd"
LSBUF = f"{KIT}__lpflow_lsbuf_lh_isowell_tap_1"
ISO0  = f"{KIT}__lpflow_inputiso0p_1"
ISO1  = f"{KIT}__lpflow_inputiso1p_1"

SHIFTER_SUPPLIES = ("VDDL", "VGND", "VNB", "VPB", "VPWR")

# supply of each input that is not driven from VPWR
LOW_DOMAIN_INPUTS = {"A": "VDDL"}

# The VDDL-fed pfet drives only two 0.42 um gates, so it takes one 1.0 um
# finger in the shared VPWR n-well rather than an own VDDL well. The delay
# rows at VDDL 1.08 V under VPWR 1.95 V judge this width.
LOW_DOMAIN_WIDTHS = {"low-domain": {"n": 0.42, "p": 1.00}}

CONTENTION = {"A_pmos": "contention", "A_N_pmos": "contention"}

# The run that chose the class lengths of the central cells' glb entries.
# Each entry is a length over the source's 0.15 um.
STUDY = "make glb-classes at a2ac15f (doc/glb_classes.rst)"

# latch nodes, which the sleep analysis seeds at each rail
LATCH = ("X_N", "A_H")
