# =============================================================================
# template.py                Double-height target frame and kit layers
# =============================================================================

# -----------------------------------------------------------------------------
# Frame (um)
# -----------------------------------------------------------------------------

SITE_NAME    = "jorel_dbl"
SITE_WIDTH   = 0.46
CELL_HEIGHT  = 5.44

RAIL_WIDTH   = 0.48
LI_RAIL      = 0.17
MCON_PITCH   = 0.46

NWELL_BOTTOM = 1.305
NWELL_TOP    = 4.135
NWELL_BEYOND = 0.19

VDDL_X       = 0.69
VDDL_WIDTH   = 0.28
VDDL_CLEAR   = 0.6

# rail centres and the nets that own them
RAILS = (
    (0.0,  "VGND"),
    (2.72, "VPWR"),
    (5.44, "VGND"),
)

# a shape whose y lies within this distance of a rail centre is on the rail band
RAIL_BAND = 0.48

# -----------------------------------------------------------------------------
# GDS layers (number, datatype)
# -----------------------------------------------------------------------------

LAYERS = {
    "nwell":       (64, 20),
    "nwell.pin":   (64, 16),
    "nwell.label": (64, 5),
    "pwell.pin":   (122, 16),
    "pwell.label": (64, 59),
    "diff":        (65, 20),
    "tap":         (65, 44),
    "poly":        (66, 20),
    "licon":       (66, 44),
    "npc":         (95, 20),
    "nsdm":        (93, 44),
    "psdm":        (94, 20),
    "hvtp":        (78, 44),
    "li1":         (67, 20),
    "li1.pin":     (67, 16),
    "li1.label":   (67, 5),
    "mcon":        (67, 44),
    "met1":        (68, 20),
    "met1.pin":    (68, 16),
    "met1.label":  (68, 5),
    "via":         (68, 44),
    "met2":        (69, 20),
    "met2.pin":    (69, 16),
    "met2.label":  (69, 5),
    "areaid.sc":   (81, 4),
    "boundary":    (235, 4),
}

POWER_NETS  = ("VPWR", "VGND", "VPB", "VNB")
LOW_SUPPLY  = "VDDL"
