# =============================================================================
# make_cases.py              Synthetic cells for the rail ownership tests
# =============================================================================

import sys
from pathlib import Path

import klayout.db as kdb

from jorel.checks.rails import layer_spec
from jorel.template import (
    CELL_HEIGHT,
    LI_RAIL,
    MCON_PITCH,
    NWELL_BEYOND,
    NWELL_BOTTOM,
    NWELL_TOP,
    RAIL_BAND,
    RAIL_WIDTH,
    RAILS,
    SITE_WIDTH,
    VDDL_CLEAR,
    VDDL_WIDTH,
    VDDL_X,
)

# -----------------------------------------------------------------------------
# Geometry of the clean cell (um)
# -----------------------------------------------------------------------------

SITES      = 8
WIDTH      = SITES * SITE_WIDTH
MIDDLE     = RAILS[1][0]
VDDL_LEFT  = VDDL_X
VDDL_RIGHT = VDDL_X + VDDL_WIDTH
VDDL_MID   = VDDL_X + VDDL_WIDTH / 2
VDDL_PAD_Y = 3.7
GAP        = (2.0, 2.7)
CROSSING   = (2.2, 2.5)

VIA_SIZE   = 0.15
CUT_SIZE   = 0.17

# band edges, with the side a shape approaches each from
EDGES = {
    "bottom_top":   (RAIL_BAND,               "above"),
    "middle_lower": (MIDDLE - RAIL_BAND,      "below"),
    "middle_upper": (MIDDLE + RAIL_BAND,      "above"),
    "top_lower":    (CELL_HEIGHT - RAIL_BAND, "below"),
}


# -----------------------------------------------------------------------------
# Builder
# -----------------------------------------------------------------------------

class Cell:

    def __init__(self, name="rails_case", width=WIDTH, height=CELL_HEIGHT):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.width = width
        self.box("boundary", 0, 0, width, height)

    def box(self, layer, left, bottom, right, top):
        shapes = self.cell.shapes(self.layout.layer(*layer_spec(layer)))
        shapes.insert(kdb.DBox(left, bottom, right, top))

    def cut(self, layer, x, y, size=CUT_SIZE):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        half = 0.07
        self.box(layer + ".pin", x - half, y - half, x + half, y + half)
        shapes = self.cell.shapes(self.layout.layer(*layer_spec(layer + ".label")))
        shapes.insert(kdb.DText(text, x, y))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


# -----------------------------------------------------------------------------
# Clean cell
# -----------------------------------------------------------------------------

def add_rails(cell, gaps, met1_gap, drop, skip_met1):
    width = cell.width
    for centre, owner in RAILS:
        pieces = [(0.0, width)]
        if centre == MIDDLE:
            pieces = split(pieces, gaps)

        met1_gaps = [met1_gap] if met1_gap and centre == MIDDLE else []
        if centre not in skip_met1:
            for left, right in split([(0.0, width)], met1_gaps):
                cell.box("met1", left, centre - RAIL_WIDTH / 2, right, centre + RAIL_WIDTH / 2)
            if owner not in drop:
                cell.label("met1", owner, width - MCON_PITCH / 2, centre)

        for left, right in pieces:
            cell.box("li1", left, centre - LI_RAIL / 2, right, centre + LI_RAIL / 2)

        # mcon only where both rails are whole under it
        x = MCON_PITCH / 2
        while x < width:
            low, high = x - CUT_SIZE / 2, x + CUT_SIZE / 2
            on_li1 = any(left <= low and high <= right for left, right in pieces)
            on_met1 = centre not in skip_met1 and not any(
                high > gap_left and low < gap_right for gap_left, gap_right in met1_gaps
            )
            if on_li1 and on_met1:
                cell.cut("mcon", x, centre)
            x += MCON_PITCH


def split(pieces, gaps):
    for gap_left, gap_right in gaps:
        result = []
        for left, right in pieces:
            if gap_right <= left or right <= gap_left:
                result.append((left, right))
                continue
            if left < gap_left:
                result.append((left, gap_left))
            if gap_right < right:
                result.append((gap_right, right))
        pieces = result
    return pieces


def vddl_stack(cell, y):
    cell.cut("via", VDDL_MID, y, VIA_SIZE)
    cell.box("met1", VDDL_LEFT, y - 0.2, VDDL_RIGHT, y + 0.2)
    cell.cut("mcon", VDDL_MID, y)


def clean_cell(name="rails_case", gaps=(GAP,), met1_gap=None, labels=True,
               drop=(), height=CELL_HEIGHT, skip_met1=()):
    cell = Cell(name, height=height)
    drop = set(drop) if labels else {"VGND", "VPWR", "VDDL", "X", "A", "Y"}
    add_rails(cell, gaps, met1_gap, drop, skip_met1)

    # signal X crosses between rows through the li1 gap
    cell.box("li1", CROSSING[0], 1.0, CROSSING[1], 4.4)
    if "X" not in drop:
        cell.label("li1", "X", sum(CROSSING) / 2, 1.5)

    # signal A in the upper row
    cell.box("li1", 3.0, 3.6, 3.3, 4.4)
    if "A" not in drop:
        cell.label("li1", "A", 3.15, 4.0)

    # supply straps inside their own bands
    cell.box("li1", 3.0, 0.0, 3.2, 0.9)
    cell.box("li1", 3.0, 1.9, 3.2, MIDDLE)

    # VDDL bar on met2, carried down to a source
    cell.box("met2", VDDL_LEFT, VDDL_CLEAR, VDDL_RIGHT, CELL_HEIGHT - VDDL_CLEAR)
    if "VDDL" not in drop:
        cell.label("met2", "VDDL", VDDL_MID, 1.5)
    vddl_stack(cell, VDDL_PAD_Y)
    cell.box("li1", 0.7, 3.45, 0.96, 3.95)
    cell.cut("licon", VDDL_MID, VDDL_PAD_Y)

    # PMOS from VDDL to Y, whose gate must not join source and drain
    cell.box("diff", 0.55, 3.4, 1.75, 4.0)
    cell.box("poly", 1.1, 3.25, 1.25, 4.15)
    cell.cut("licon", 1.535, VDDL_PAD_Y)
    cell.box("li1", 1.4, 3.45, 1.67, 3.95)
    if "Y" not in drop:
        cell.label("li1", "Y", 1.535, VDDL_PAD_Y)
    return cell


# -----------------------------------------------------------------------------
# Faulty and borderline cells
# -----------------------------------------------------------------------------

# depth is how far the shape enters the band, negative to stay outside
def vddl_li1_near_edge(name, edge, depth):
    cell = clean_cell(name)
    y, side = EDGES[edge]
    if side == "below":
        bottom, top = y - 0.7, y + depth
        stack = y - 0.35
    else:
        bottom, top = y - depth, y + 0.7
        stack = y + 0.35
    cell.box("li1", 0.7, bottom, 0.96, top)
    vddl_stack(cell, stack)
    return cell


def vgnd_li1_near_middle(name, depth):
    cell = clean_cell(name)
    cell.box("li1", 3.4, 0.0, 3.6, MIDDLE - RAIL_BAND + depth)
    return cell


def signal_met1_in_band(name):
    cell = clean_cell(name)
    cell.box("met1", 1.5, 0.3, 2.5, 0.7)
    cell.label("met1", "B", 2.0, 0.5)
    return cell


def signal_met1_near_bottom(name, depth):
    cell = clean_cell(name)
    cell.box("met1", 1.5, RAIL_BAND - depth, 2.5, 1.0)
    cell.label("met1", "B", 2.0, 0.8)
    return cell


def signal_li1_in_top_band(name):
    cell = clean_cell(name)
    cell.box("li1", 1.5, 4.5, 1.8, 5.2)
    cell.label("li1", "S", 1.65, 4.8)
    return cell


def met1_rail_gap(name):
    return clean_cell(name, met1_gap=(1.0, 1.2))


def missing_top_rail(name):
    return clean_cell(name, skip_met1=(CELL_HEIGHT,))


def vddl_on_vpwr(name):
    cell = clean_cell(name)
    cell.cut("via", VDDL_MID, MIDDLE, VIA_SIZE)
    return cell


def vddl_li1_in_gap(name):
    cell = clean_cell(name, gaps=((0.45, 1.25), GAP))
    cell.box("li1", 0.7, 2.3, 0.96, 3.5)
    return cell


def vddl_met1_near_middle(name, depth):
    cell = clean_cell(name)
    cell.box("met1", VDDL_LEFT, MIDDLE + RAIL_BAND - depth, VDDL_RIGHT, 3.9)
    return cell


def vddl_met1_in_band(name):
    return vddl_met1_near_middle(name, 0.05)


def vddl_left_side(name):
    cell = clean_cell(name)
    cell.box("li1", 0.0, 3.45, 0.96, 3.95)
    return cell


def vddl_right_side(name):
    cell = clean_cell(name)
    cell.box("met1", VDDL_LEFT, 3.5, WIDTH, 3.9)
    return cell


def vddl_met3(name):
    cell = clean_cell(name)
    cell.cut("via2", VDDL_MID, 2.0, 0.2)
    cell.box("met3", VDDL_LEFT - 0.05, 1.8, VDDL_RIGHT + 0.05, 2.2)
    return cell


def vddl_met2_bottom(name):
    cell = clean_cell(name)
    cell.box("met2", VDDL_LEFT, 0.3, VDDL_RIGHT, VDDL_CLEAR)
    return cell


def vddl_diff_in_band(name):
    # the source diffusion reaches down into the VPWR band, as a p-band pfet does
    cell = clean_cell(name)
    cell.box("diff", 0.55, MIDDLE + RAIL_BAND - 0.25, 1.0, 4.0)
    return cell


def vddl_diff_left_side(name):
    cell = clean_cell(name)
    cell.box("diff", 0.0, 3.4, 0.6, 4.0)
    return cell


def vgnd_shorted_to_signal(name):
    cell = clean_cell(name)
    cell.box("li1", 2.2, 0.0, 2.5, 1.0)
    return cell


def stray_label(name):
    cell = clean_cell(name)
    cell.label("li1", "Z", 1.8, 1.5)
    return cell


def short_cell(name):
    return clean_cell(name, height=2 * 2.6)


def two_top_cells(name):
    cell = clean_cell(name)
    cell.layout.create_cell("spare")
    return cell


def no_labels(name):
    return clean_cell(name, labels=False)


def unlabelled_rail(name):
    return clean_cell(name, drop=("VPWR",))


def unlabelled_vddl_on_vpwr(name):
    cell = clean_cell(name, drop=("VDDL",))
    cell.cut("via", VDDL_MID, MIDDLE, VIA_SIZE)
    return cell


def vddl_tap_in_vpwr_well(name):
    cell = clean_cell(name)
    cell.box("nwell", -NWELL_BEYOND, NWELL_BOTTOM, WIDTH + NWELL_BEYOND, NWELL_TOP)

    # VPWR tap on its own strap
    cell.box("tap", 2.95, 2.0, 3.25, 2.3)
    cell.cut("licon", 3.1, 2.15)

    # VDDL tap in the same well
    vddl_stack(cell, 1.9)
    cell.box("li1", 0.7, 1.6, 0.96, 2.05)
    cell.box("tap", 0.65, 1.55, 1.01, 1.95)
    cell.cut("licon", VDDL_MID, 1.75)
    return cell


CASES = {
    "clean":                   clean_cell,
    "signal_li1_in_top_band":  signal_li1_in_top_band,
    "signal_met1_in_band":     signal_met1_in_band,
    "met1_rail_gap":           met1_rail_gap,
    "missing_top_rail":        missing_top_rail,
    "vddl_on_vpwr":            vddl_on_vpwr,
    "vddl_li1_in_gap":         vddl_li1_in_gap,
    "vddl_met1_in_band":       vddl_met1_in_band,
    "vddl_left_side":          vddl_left_side,
    "vddl_right_side":         vddl_right_side,
    "vddl_diff_in_band":       vddl_diff_in_band,
    "vddl_diff_left_side":     vddl_diff_left_side,
    "vddl_met3":               vddl_met3,
    "vddl_met2_bottom":        vddl_met2_bottom,
    "vgnd_shorted_to_signal":  vgnd_shorted_to_signal,
    "stray_label":             stray_label,
    "short_cell":              short_cell,
    "two_top_cells":           two_top_cells,
    "no_labels":               no_labels,
    "unlabelled_rail":         unlabelled_rail,
    "unlabelled_vddl_on_vpwr": unlabelled_vddl_on_vpwr,
    "vddl_tap_in_vpwr_well":   vddl_tap_in_vpwr_well,
}


def write_case(folder, case):
    path = Path(folder) / f"{case}.gds"
    return CASES[case](case).write(path)


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/cases/rails")
    for case in CASES:
        print(write_case(folder, case))
