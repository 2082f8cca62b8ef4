# =============================================================================
# table.py                   Per-cell tables of the retargeter
# =============================================================================

from dataclasses import dataclass, field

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


@dataclass(frozen=True)
class CellTable:
    name:       str
    function:   str
    inputs:     tuple
    outputs:    tuple
    drive:      int
    kit:        str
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

    @property
    def ports(self):
        return tuple(sorted(self.inputs + self.outputs + self.supplies))


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

# The default gate-length scale is 1.0 for every class until the GLB study
# decides otherwise; --glb sets it per run. Overrides give a class by device
# name, and widths replace a class's target width in one cell. A cell may fix
# its row style and the width that the placement search starts from, because
# a search over every style and width costs minutes for the shifters.
SHIFTER_SUPPLIES = ("VDDL", "VGND", "VNB", "VPB", "VPWR")

# The VDDL-fed pfet drives only two 0.42 um gates, so it takes one 1.0 um
# finger in the shared VPWR n-well rather than an own VDDL well. The delay
# rows at VDDL 1.08 V under VPWR 1.95 V judge this width.
LOW_DOMAIN_WIDTHS = {"low-domain": {"n": 0.42, "p": 1.00}}

# supply of each input that is not driven from VPWR
LOW_DOMAIN_INPUTS = {"A": "VDDL"}

CONTENTION = {"A_pmos": "contention", "A_N_pmos": "contention"}

# latch nodes, which the sleep analysis seeds at each rail
LATCH = ("X_N", "A_H")

TABLES = {
    "jorel_clamp0_1": CellTable(
        name      = "jorel_clamp0_1",
        function  = "A&!ISO",
        inputs    = ("A", "ISO"),
        outputs   = ("X",),
        drive     = 1,
        kit       = "sky130_fd_sc_hd__lpflow_inputiso0p_1",
        isolation = "ISO",
        clamp     = "0",
    ),
    "jorel_clamp1_1": CellTable(
        name      = "jorel_clamp1_1",
        function  = "A|ISO",
        inputs    = ("A", "ISO"),
        outputs   = ("X",),
        drive     = 1,
        kit       = "sky130_fd_sc_hd__lpflow_inputiso1p_1",
        isolation = "ISO",
        clamp     = "1",
    ),
    "jorel_lsbuf_lh_cmls_1": CellTable(
        name       = "jorel_lsbuf_lh_cmls_1",
        function   = "A",
        inputs     = ("A",),
        outputs    = ("X",),
        drive      = 1,
        kit        = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1",
        supplies   = SHIFTER_SUPPLIES,
        domains    = LOW_DOMAIN_INPUTS,
        widths     = LOW_DOMAIN_WIDTHS,
        overrides  = CONTENTION,
        latch      = LATCH,
        style      = "corridor",
        sites      = 9,
    ),
    "jorel_lsbuf_lh_en_1": CellTable(
        name       = "jorel_lsbuf_lh_en_1",
        function   = "A&!ISO",
        inputs     = ("A", "ISO"),
        outputs    = ("X",),
        drive      = 1,
        kit        = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1",
        supplies   = SHIFTER_SUPPLIES,
        domains    = LOW_DOMAIN_INPUTS,
        isolation  = "ISO",
        clamp      = "0",
        widths     = LOW_DOMAIN_WIDTHS,
        overrides  = CONTENTION,
        latch      = LATCH,
        style      = "corridor",
        sites      = 9,
    ),
}


def lookup(cell):
    try:
        return TABLES[cell]
    except KeyError:
        raise RetargetError(f"{cell}: no cell table (known: {', '.join(sorted(TABLES))})") from None


class RetargetError(Exception):
    """A fault in the input or options of one retarget run."""
