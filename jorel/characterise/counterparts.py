# =============================================================================
# counterparts.py            Kit cells that the sleep bench sets beside ours
# =============================================================================

KIT   = "sky130_fd_sc_hd"
LSBUF = f"{KIT}__lpflow_lsbuf_lh_isowell_tap_1"
ISO0  = f"{KIT}__lpflow_inputiso0p_1"
ISO1  = f"{KIT}__lpflow_inputiso1p_1"

# role of each port: a supply, the isolation enable, an input of the VDDL
# domain (low) or of VPWR's (high), or the output
ROLES = {
    LSBUF: {"A": "low", "LOWLVPWR": "VDDL", "VGND": "VGND", "VPB": "VPB", "VPWR": "VPWR", "X": "out"},
    ISO0:  {"A": "high", "SLEEP": "iso", "VGND": "VGND", "VNB": "VGND", "VPB": "VPB", "VPWR": "VPWR", "X": "out"},
    ISO1:  {"A": "high", "SLEEP": "iso", "VGND": "VGND", "VNB": "VGND", "VPB": "VPB", "VPWR": "VPWR", "X": "out"},
}

# nets of the kit shifter's latch, as the kit's netlists name them
LATCH = {LSBUF: ("a_714_58", "a_620_911")}

# Each cell's counterpart is a chain of kit cells, and the number of its
# first cells that count. The shifter's chain serves both shifters.
CHAINS = {
    "jorel_lsbuf_lh_cmls_1": ((LSBUF, ISO0), 1),
    "jorel_lsbuf_lh_en_1":   ((LSBUF, ISO0), 2),
    "jorel_clamp0_1":        ((ISO0,), 1),
    "jorel_clamp1_1":        ((ISO1,), 1),
}
