# =============================================================================
# route.py                   Gate contacts, maze router and rails
# =============================================================================

import itertools
from dataclasses import dataclass

import numpy as np
import klayout.db as db

from .. import template
from ..views import lef
from . import native, rules
from .draw import Terminal
from .geometry import HEIGHT, MIDDLE, Box, centred, in_row, nm, rail_contacts
from .table import RetargetError

STEP      = 10
TURN      = 20
VIA_COST  = 150
CORRIDOR_COST = 10000
M1_FACTOR = 2

MAX_EXPANDED = 200000

MAX_CONTACT_SETS   = 20000
MAX_CONTACT_VISITS = 100000

LI, M1 = 0, 1
FREE, MANY, BARRED = -1, -2, -3


# -----------------------------------------------------------------------------
# Gate contacts
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Contact:
    net:    str
    row:    int
    x:      int
    y:      int
    kind:   str           # "np", "n" or "p"
    poly:   tuple         # boxes in the row frame
    licon:  Box
    pad:    Box
    cost:   int
    access: Box = None    # met1 kept for the block router's via to an input pin


def box_gap(a, b):
    """Chebyshev gap between two boxes; negative where they overlap."""
    return max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)


def tracks(offset_pitch, low, high):
    """Block router tracks (nm) from low to high."""
    offset, pitch = (nm(value) for value in offset_pitch)
    first = offset + max(0, -(-(low - offset) // pitch)) * pitch
    return list(range(first, high + 1, pitch))


def _pin_places(centre, xs, ys, preferred):
    """Places of an input's gate contact: arrays x, y, access point x and y, and cost.

    The li1 pad is drawn out to hold an mcon on the nearest li1 and met1
    tracks, and costs what it grows.
    """
    stretch = nm(rules.PIN_STRETCH)
    near_x = {x: tracks(template.LI_TRACKS_X, x - stretch, x + stretch) for x in xs}
    near_y = {y: tracks(template.M1_TRACKS_Y, y - stretch, y + stretch) for y in ys}
    places = [[], [], [], [], []]
    for x in xs:
        for y in ys:
            for track_x in near_x[x]:
                for track_y in near_y[y]:
                    cost = abs(x - centre) + abs(y - preferred) // 2 + abs(track_x - x) + abs(track_y - y)
                    for column, value in zip(places, (x, y, track_x, track_y, cost)):
                        column.append(value)
    return tuple(np.array(column, np.int64) for column in places)


def contact_candidates(row, devices, width, corridors=(), pins=(), fixed=(), keep=None):
    """Each gate net's candidate contacts in a row, as lists ordered by cost.

    A candidate must lie inside the cell and keep its spacing to the fixed
    shapes, given as (layer, boxes, nets) with an array of boxes and one of
    their nets; each list holds at most keep of them.
    """
    if not row.slots:
        return []
    low = devices.n_top + nm(rules.PCON_DIFF) + nm(rules.LICON) // 2
    high = devices.p_bottom - nm(rules.PCON_PDIFF) - nm(rules.LICON) // 2
    if low > high:
        raise RetargetError(f"row {row.index}: no room between the bands for a gate contact")
    columns = {id(gate): box for gate, _, box in devices.gates}

    wanted = []
    for slot in row.slots:
        n, p = slot["n"], slot["p"]
        if n is not None and p is not None and n.device.g == p.device.g:
            wanted.append((n.device.g, "np", [("n", columns[id(n)]), ("p", columns[id(p)])], (low + high) // 2))
        else:
            if n is not None:
                wanted.append((n.device.g, "n", [("n", columns[id(n)])], low))
            if p is not None:
                wanted.append((p.device.g, "p", [("p", columns[id(p)])], high))

    ys = sorted(set(list(range(low - low % 5, high + 1, 40)) + [high - high % 5]))
    ys = [y for y in ys if low <= y <= high]
    pin_ys = sorted(set(ys) | set(tracks(template.M1_TRACKS_Y, low, high)))
    found = []
    for net, kind, gate_columns, preferred in wanted:
        centre = (gate_columns[0][1].x0 + gate_columns[0][1].x1) // 2
        centre -= centre % 5
        xs = [centre + dx for dx in (0, -60, 60, -120, 120, -210, 210, -250, 250, -300, 300)]
        if net in pins:
            reach = nm(rules.PIN_REACH)
            xs += [track for track in tracks(template.LI_TRACKS_X, centre - reach, centre + reach) if track not in xs]
            x, y, px, py, cost = _pin_places(centre, xs, pin_ys, preferred)
            held = np.ones(len(x), bool)
        else:
            x, y = (grid.reshape(-1) for grid in np.meshgrid(np.array(xs, np.int64), np.array(ys, np.int64),
                                                           indexing="ij"))
            px, py, cost = np.zeros_like(x), np.zeros_like(y), np.abs(x - centre) + np.abs(y - preferred) // 2
            held = np.zeros(len(x), bool)
        places = (x, y, px, py, cost, held)
        found.append(_options(net, row.index, kind, gate_columns, places, width, corridors, fixed, keep))
    return found


def _options(net, row, kind, gate_columns, places, width, corridors, fixed, keep):
    """The contacts at each place that lie inside and fit, cheapest first.

    places holds arrays of x, y, the access point's x and y, cost, and
    whether the place holds an access point.
    """
    x, y, px, py, cost, held = places

    half_x, half_y = nm(rules.LICON) // 2 + nm(rules.POLY_ENC_NEAR), nm(rules.LICON) // 2 + nm(rules.POLY_ENC_FAR)
    gx0 = min(column.x0 for _, column in gate_columns)
    gx1 = max(column.x1 for _, column in gate_columns)
    poly = [np.stack([np.minimum(x - half_x, gx0), y - half_y, np.maximum(x + half_x, gx1), y + half_y], -1)]
    for band, column in gate_columns:
        if band == "n":
            poly.append(np.stack(np.broadcast_arrays(column.x0, column.y0, column.x1, np.maximum(column.y1, y)), -1))
        else:
            poly.append(np.stack(np.broadcast_arrays(column.x0, np.minimum(column.y0, y), column.x1, column.y1), -1))
    poly = np.stack(poly, 1)
    li_half, enclose = nm(rules.LICON) // 2, nm(rules.LI_ENCLOSE)
    pad = np.stack([x - li_half - enclose, y - li_half, x + li_half + enclose, y + li_half], -1)
    cut = _centred(px, py, nm(template.PIN_MCON))
    pad = np.where(held[:, None], np.concatenate([np.minimum(pad[:, :2], cut[:, :2]), np.maximum(pad[:, 2:], cut[:, 2:])], 1), pad)
    access = _centred(px, py, nm(rules.M1_PAD))
    licon = _centred(x, y, nm(rules.LICON))

    space = nm(rules.LI_SPACE)
    blocked = np.zeros(len(x), np.int64)
    for corridor_net, x0, x1 in corridors:
        if corridor_net != net:
            blocked += (pad[:, 2] + space > x0) & (pad[:, 0] - space < x1)
    cost = cost + CORRIDOR_COST * blocked

    poly_edge, li_edge = nm(rules.POLY_EDGE), nm(rules.LI_EDGE)
    good = ((poly[:, :, 0].min(1) >= poly_edge) & (poly[:, :, 2].max(1) <= width - poly_edge)
            & (pad[:, 0] >= li_edge) & (pad[:, 2] <= width - li_edge))
    for layer, boxes, nets in fixed:
        other = nets != net
        if layer == "poly":
            good &= ~((_gaps(poly[:, :, None], boxes) < nm(rules.POLY_SPACE)).any(1) & other).any(1)
        elif layer == "licon":
            good &= ~(_gaps(licon[:, None], boxes) < nm(rules.LICON_SPACE)).any(1)
        elif layer == "li1":
            good &= ~((_gaps(pad[:, None], boxes) < space) & other).any(1)
        elif layer == "met1":
            good &= ~(held & ((_gaps(access[:, None], boxes) < nm(rules.M1_SPACE)) & other).any(1))

    chosen = [at for at in np.lexsort((y, x, cost)) if good[at]][:keep]
    options = []
    for at in chosen:
        polys = tuple(Box(*(int(value) for value in box)) for box in poly[at])
        options.append(Contact(net, row, int(x[at]), int(y[at]), kind, polys, Box(*(int(v) for v in licon[at])),
                               Box(*(int(v) for v in pad[at])), int(cost[at]),
                               Box(*(int(v) for v in access[at])) if held[at] else None))
    return options


def _centred(x, y, size):
    """centred() of arrays of centres, as an array of boxes."""
    x0, y0 = x - size // 2, y - size // 2
    return np.stack([x0, y0, x0 + size, y0 + size], -1)


def row_contact_sets(row, devices, width, drawing, corridors=(), limit=400, pins=()):
    """Legal sets of gate contacts for a row, cheapest first (row frame)."""
    fixed = []
    for gate, band, column in devices.gates:
        fixed.append((gate.device.g, "poly", column))
    for shape in drawing.shapes:
        if shape.layer in ("licon", "li1", "met1"):
            local = in_row(row.index, shape.box)
            if -1000 < local.y0 < MIDDLE + 1000:
                fixed.append((shape.net, shape.layer, local))
    by_layer = []
    for layer in ("poly", "licon", "li1", "met1"):
        mine = [(net, box) for net, shape_layer, box in fixed if shape_layer == layer]
        if mine:
            by_layer.append((layer, _boxes([box for _, box in mine]), np.array([net for net, _ in mine], object)))
    candidates = contact_candidates(row, devices, width, corridors, pins, by_layer, keep=60)
    if not candidates:
        yield []
        return
    if any(not options for options in candidates):
        raise RetargetError(f"row {row.index}: a gate contact has no legal place")

    # Depth first in the order of itertools.product, cutting a branch at its
    # first clash, so that rows with many contacts do not walk every product.
    options = [option for options in candidates for option in options]
    spaces = tuple(nm(space) for space in (rules.POLY_SPACE, rules.LI_SPACE, rules.M1_SPACE, rules.LICON_SPACE))
    found = native.contact_sets([len(options) for options in candidates], contact_arrays(options), spaces,
                                MAX_CONTACT_SETS, MAX_CONTACT_VISITS)
    costs = np.array([option.cost for option in options], np.int64)
    totals = costs[found].sum(axis=1)
    for number in np.argsort(totals, kind="stable")[:limit]:
        yield [options[index] for index in found[number]]


def _boxes(boxes):
    return np.array([(box.x0, box.y0, box.x1, box.y1) for box in boxes], np.int64).reshape(-1, 4)


def _gaps(a, b):
    """box_gap of boxes a and b, given as arrays whose last axis is x0, y0, x1, y1."""
    return np.maximum.reduce([a[..., 0] - b[..., 2], b[..., 0] - a[..., 2],
                              a[..., 1] - b[..., 3], b[..., 1] - a[..., 3]])


def contact_arrays(options):
    """Net number, poly boxes, licon, pad, access and whether it holds one, of each contact."""
    nets = {net: number for number, net in enumerate(sorted({option.net for option in options}))}
    most = max(len(option.poly) for option in options)
    # the first poly box stands in for any a contact has fewer of
    poly = np.stack([_boxes(option.poly + (option.poly[0],) * (most - len(option.poly))) for option in options])
    return (np.array([nets[option.net] for option in options], np.int64), poly,
            _boxes([option.licon for option in options]), _boxes([option.pad for option in options]),
            _boxes([option.pad if option.access is None else option.access for option in options]),
            np.array([option.access is not None for option in options], np.uint8))


def draw_contacts(drawing, contacts):
    for contact in contacts:
        for shape in contact.poly:
            drawing.add("poly", in_row(contact.row, shape), contact.net)
        drawing.add("licon", in_row(contact.row, contact.licon), contact.net)
        drawing.add("li1", in_row(contact.row, contact.pad), contact.net)


def draw_npc(drawing, contacts, rows_devices):
    """One full-width npc stripe per row that holds the kit's stripe and every gate contact."""
    for devices in rows_devices:
        mine = [contact for contact in contacts if contact.row == devices.index]
        if not mine:
            continue
        enclose = nm(rules.NPC_ENCLOSE)
        low = min([nm(rules.NPC_KIT_LOW)] + [c.licon.y0 - enclose for c in mine])
        high = max([nm(rules.NPC_KIT_HIGH)] + [c.licon.y1 + enclose for c in mine])
        if low < devices.n_top + nm(rules.NPC_GATE) or high > devices.p_bottom - nm(rules.NPC_GATE):
            raise RetargetError(f"row {devices.index}: the npc stripe would reach a gate")
        drawing.add("npc", in_row(devices.index, Box(0, low, drawing.width, high)))


# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------

def supply_strips(drawing, terminals):
    """Run each supply strip straight to its rail; returns the terminals not yet joined."""
    li_half = nm(template.LI_RAIL) // 2
    left = []
    for terminal in terminals:
        box = terminal.box
        if terminal.net == "VGND" and terminal.band == "n":
            rail = 0 if terminal.row == 0 else HEIGHT
            drawing.add("li1", Box(box.x0, min(box.y0, rail - li_half), box.x1, max(box.y1, rail + li_half)), "VGND")
        elif terminal.net == "VPWR" and terminal.band == "p":
            drawing.add("li1", Box(box.x0, min(box.y0, MIDDLE - li_half), box.x1, max(box.y1, MIDDLE + li_half)), "VPWR")
        elif terminal.net in ("VGND", "VPWR"):
            raise RetargetError(f"{terminal.net} on the {terminal.band} band is not joined to its rail")
        else:
            left.append(terminal)
    return left


def middle_rail(drawing):
    """The VPWR li1 rail, cut where signal nets cross between the rows, with its mcon."""
    li_half, space = nm(template.LI_RAIL) // 2, nm(rules.LI_SPACE)
    band = Box(0, MIDDLE - li_half, drawing.width, MIDDLE + li_half)
    gaps = sorted((shape.box.x0 - space, shape.box.x1 + space) for shape in drawing.on("li1")
                  if shape.net != "VPWR" and shape.box.overlaps(band))
    if any(shape.net in ("VGND", "VDDL") for shape in drawing.on("li1") if shape.box.overlaps(band)):
        raise RetargetError("a VGND or VDDL li1 shape crosses the VPWR rail")
    pieces, start = [], 0
    for x0, x1 in gaps:
        if x0 > start:
            pieces.append((start, x0))
        start = max(start, x1)
    if start < drawing.width:
        pieces.append((start, drawing.width))

    size = nm(rules.MCON)
    strips = [shape.box for shape in drawing.on("li1", "VPWR")]
    placed = []
    for x0, x1 in pieces:
        if x1 - x0 < size:
            continue
        piece = Box(x0, band.y0, x1, band.y1)
        centres = rail_contacts(x0, x1)
        if not centres:
            centre = (x0 + x1) // 2
            centre -= centre % 5
            if all(abs(centre - other) >= size + nm(rules.MCON_SPACE) for other in placed):
                centres = [centre]
        carries = any(strip.touches(piece) for strip in strips)
        if not centres:
            if carries:
                raise RetargetError(f"the VPWR rail piece at x {x0 / 1000:g} to {x1 / 1000:g} um has no room for mcon")
            continue

        # a piece that joins no strip and is under li1's least area is left out
        if not carries and (x1 - x0) * (band.y1 - band.y0) < round(rules.LI_AREA * 1e6):
            continue
        drawing.add("li1", piece, "VPWR")
        for centre in centres:
            drawing.add("mcon", centred(centre, MIDDLE, size), "VPWR")
            placed.append(centre)
    for strip in strips:
        if strip.y1 < band.y0 or strip.y0 > band.y1:
            continue
        if not any(shape.box.touches(strip) and shape.box.y0 == band.y0 and shape.box.y1 == band.y1
                   for shape in drawing.on("li1", "VPWR")):
            raise RetargetError("a VPWR strip lost its rail to a crossing net")


# -----------------------------------------------------------------------------
# Low supply entry
# -----------------------------------------------------------------------------

LOW = template.LOW_SUPPLY


def entry_bar(width):
    """The VDDL pin: a met2 bar at its fixed distance from the left side, clear of the top and bottom."""
    x, half = nm(template.VDDL_X), nm(template.VDDL_WIDTH) // 2
    clear = nm(template.VDDL_CLEAR)
    if x + half > width:
        raise RetargetError(f"the VDDL bar at x {template.VDDL_X} um does not fit a cell {width / 1000:g} um wide")
    return Box(x - half, clear, x + half, HEIGHT - clear)


def _entry_heights(strip):
    """Centres along a VDDL strip where an mcon fits and the met1 stays out of the rail bands, middle first."""
    half_mcon, half_pad = nm(rules.MCON) // 2, nm(rules.VIA_PAD) // 2
    band = nm(template.RAIL_BAND)
    low, high = strip.box.y0 + half_mcon, strip.box.y1 - half_mcon
    if strip.row == 0:
        low, high = max(low, band + half_pad + 5), min(high, MIDDLE - band - half_pad - 5)
    else:
        low, high = max(low, MIDDLE + band + half_pad + 5), min(high, HEIGHT - band - half_pad - 5)
    middle = (strip.box.y0 + strip.box.y1) // 2
    ys = [y for y in range(low + (-low) % 10, high + 1, 10)]
    return sorted(ys, key=lambda y: (abs(y - middle), y))


def entry(drawing, strips):
    """Join each VDDL strip to the met2 bar: an mcon on the strip, a met1 jog and a via on the bar.

    Returns False where a jog would come too near other met1.
    """
    if not strips:
        raise RetargetError("VDDL has no diffusion strip to join to its bar")
    bar = entry_bar(drawing.width)
    x_bar = (bar.x0 + bar.x1) // 2
    half_pad = nm(rules.VIA_PAD) // 2
    shapes = []
    for strip in strips:
        x_strip = (strip.box.x0 + strip.box.x1) // 2
        others = [shape.box for shape in drawing.on("met1") if shape.net != LOW]
        for y in _entry_heights(strip):
            jog = Box(min(x_strip, x_bar) - half_pad, y - half_pad, max(x_strip, x_bar) + half_pad, y + half_pad)
            if jog.x0 < nm(rules.M1_EDGE) or jog.x1 > drawing.width - nm(rules.M1_EDGE):
                continue
            if any(box_gap(jog, other) < nm(rules.M1_SPACE) for other in others):
                continue
            shapes += [("mcon", centred(x_strip, y, nm(rules.MCON))), ("met1", jog),
                       ("via", centred(x_bar, y, nm(rules.VIA)))]
            break
        else:
            return False
    for layer, shape_box in shapes:
        drawing.add(layer, shape_box, LOW)
    drawing.add("met2", bar, LOW)
    return True


# -----------------------------------------------------------------------------
# Maze router
# -----------------------------------------------------------------------------

class Router:
    """A* on a 10 nm grid over li1 and met1, with obstacles grown by spacing and half width."""

    def __init__(self, drawing, nets, metal1=True, terminals=(), reserved=()):
        self.metal1 = metal1
        self.drawing = drawing
        self.nets = list(nets)
        self.ids = {net: index for index, net in enumerate(self.nets)}
        width = drawing.width
        edge = nm(rules.LI_EDGE) + nm(rules.LI_WIDTH) // 2

        # the grid also holds the centre lines of the terminals, which may lie off the 10 nm steps
        half = nm(rules.LI_WIDTH) // 2
        xs, ys = set(range(edge, width - edge + 1, STEP)), set(range(0, HEIGHT + 1, STEP))
        for box in terminals:
            xs.update(value for value in (box.x0 + half, box.x1 - half, (box.x0 + box.x1) // 2) if edge <= value <= width - edge)
            ys.update(value for value in (box.y0 + half, box.y1 - half, (box.y0 + box.y1) // 2) if 0 <= value <= HEIGHT)
        self.xs = np.array(sorted(xs))
        self.ys = np.array(sorted(ys))
        shape = (len(self.xs), len(self.ys))
        self.grid = {LI: np.full(shape, FREE, np.int16), M1: np.full(shape, FREE, np.int16)}
        self.pads = np.full(shape, FREE, np.int16)
        self.cuts = np.zeros(shape, bool)
        self.cut_at = np.zeros(shape, np.uint8)

        # the search's generation and cost, and parent, of each (layer, x, y,
        # heading), and its reachability flood
        states = 2 * shape[0] * shape[1] * 3
        self.known = np.zeros((states, 2), np.int32)
        self.parent = np.empty(states, np.int32)
        self.generation = 0
        self.seen = np.empty(2 * shape[0] * shape[1], np.uint8)
        self.queue = np.empty(2 * shape[0] * shape[1], np.int64)

        # met1 keeps out of the rail bands and off the cell sides
        band = nm(template.RAIL_BAND)
        for centre in (0, MIDDLE, HEIGHT):
            self._bar(self.grid[M1], Box(-10**6, centre - band - nm(rules.LI_WIDTH) // 2, 10**6, centre + band + nm(rules.LI_WIDTH) // 2))
            self._bar(self.pads, Box(-10**6, centre - band - nm(rules.M1_PAD) // 2, 10**6, centre + band + nm(rules.M1_PAD) // 2))
        m1_edge = nm(rules.M1_EDGE) + nm(rules.M1_PAD) // 2
        self._bar(self.pads, Box(-10**6, -10**6, m1_edge, 10**6))
        self._bar(self.pads, Box(width - m1_edge, -10**6, 10**6, 10**6))

        # li1 crossing the middle band goes straight through it
        reach = nm(template.LI_RAIL) // 2 + nm(rules.LI_SPACE) + nm(rules.LI_WIDTH) // 2
        self.crossing = (np.abs(self.ys - MIDDLE) < reach)
        self.crossing_bytes = self.crossing.astype(np.uint8)

        # a crossing keeps li1 spacing to the neighbours' whole rails at the cell sides
        side = nm(rules.LI_SPACE) + nm(rules.LI_WIDTH) // 2
        near_side = (self.xs < side) | (self.xs > width - side)
        self.grid[LI][np.ix_(near_side, self.crossing)] = BARRED

        for shape in drawing.shapes:
            if shape.layer in ("li1", "met1"):
                self.block(shape.layer, shape.box, shape.net)
        for net, box in reserved:
            self.block("met1", box, net)
        for shape in drawing.on("mcon"):
            self.cut(shape.box)

    def _range(self, values, low, high):
        return np.searchsorted(values, low, "right"), np.searchsorted(values, high, "left")

    def _bar(self, grid, box):
        i0, i1 = self._range(self.xs, box.x0, box.x1)
        j0, j1 = self._range(self.ys, box.y0, box.y1)
        grid[i0:i1, j0:j1] = BARRED

    def _mark(self, grid, box, net_id):
        i0, i1 = self._range(self.xs, box.x0, box.x1)
        j0, j1 = self._range(self.ys, box.y0, box.y1)
        part = grid[i0:i1, j0:j1]
        others = (part != FREE) & (part != net_id) & (part != BARRED)
        part[others] = MANY
        part[part == FREE] = net_id

    def block(self, layer, box, net):
        net_id = self.ids.get(net, MANY) if net else MANY
        if layer == "li1":
            self._mark(self.grid[LI], box.grown(nm(rules.LI_SPACE) + nm(rules.LI_WIDTH) // 2), net_id)
        elif layer == "met1":
            self._mark(self.grid[M1], box.grown(nm(rules.M1_SPACE) + nm(rules.LI_WIDTH) // 2), net_id)
            self._mark(self.pads, box.grown(nm(rules.M1_SPACE) + nm(rules.M1_PAD) // 2), net_id)

    def cut(self, box):
        """Keep a new mcon a spacing from a drawn one, or exactly on it."""
        grown = box.grown(nm(rules.MCON_SPACE) + nm(rules.MCON) // 2)
        i0, i1 = self._range(self.xs, grown.x0, grown.x1)
        j0, j1 = self._range(self.ys, grown.y0, grown.y1)
        self.cuts[i0:i1, j0:j1] = True
        i = np.searchsorted(self.xs, (box.x0 + box.x1) // 2)
        j = np.searchsorted(self.ys, (box.y0 + box.y1) // 2)
        if i < len(self.xs) and j < len(self.ys):
            self.cut_at[i, j] = 1

    def _open(self, layer, i, j, net_id):
        value = self.grid[layer][i, j]
        return value == FREE or value == net_id

    def nodes_in(self, box, net_id):
        """Nodes whose wire square lies wholly in the box, so that a wire joins it without a neck."""
        half = nm(rules.LI_WIDTH) // 2
        x0, x1 = (box.x0 + half, box.x1 - half) if box.width >= 2 * half else ((box.x0 + box.x1) // 2,) * 2
        y0, y1 = (box.y0 + half, box.y1 - half) if box.height >= 2 * half else ((box.y0 + box.y1) // 2,) * 2
        i0, i1 = np.searchsorted(self.xs, x0, "left"), np.searchsorted(self.xs, x1, "right")
        j0, j1 = np.searchsorted(self.ys, y0, "left"), np.searchsorted(self.ys, y1, "right")
        return {(LI, i, j) for i in range(i0, i1) for j in range(j0, j1) if self._open(LI, i, j, net_id)}

    def search(self, sources, targets, net_id):
        """Cheapest path from a source node to a target node on li1, by the A* of search.c."""
        if not sources or not targets:
            return None
        nx, ny = len(self.xs), len(self.ys)
        ends = np.array(list(targets), np.int64).reshape(-1, 3)
        on_li = np.zeros((nx, ny), np.uint8)
        on_li[ends[ends[:, 0] == LI, 1], ends[ends[:, 0] == LI, 2]] = 1
        starts = np.array(list(sources), np.int64).reshape(-1, 3)
        self.generation += 1
        end = native.library().jorel_search(
            nx, ny, self.grid[LI], self.grid[M1], self.pads, self.cuts.view(np.uint8), self.cut_at,
            self.crossing_bytes, int(self.metal1), net_id, len(starts), starts, on_li,
            int(ends[:, 1].min()), int(ends[:, 1].max()), int(ends[:, 2].min()), int(ends[:, 2].max()),
            M1_FACTOR, TURN, VIA_COST, MAX_EXPANDED,
            self.known, self.parent, self.generation, self.seen, self.queue)
        if end == native.NO_ROOM:
            raise RetargetError("the route search ran out of memory, or its grid is too large")
        if end < 0:
            return None
        slots = [int(end)]
        while self.parent[slots[-1]] >= 0:
            slots.append(int(self.parent[slots[-1]]))
        path = []
        for slot in reversed(slots):
            node = slot // 3
            path.append((node // (nx * ny), (node // ny) % nx, node % ny))
        return path

    def shapes(self, path):
        """li1 and met1 wires, mcon and pads along a path."""
        found, half = [], nm(rules.LI_WIDTH) // 2
        runs = [list(group) for _, group in itertools.groupby(path, key=lambda node: node[0])]
        for number, run in enumerate(runs):
            layer = "li1" if run[0][0] == LI else "met1"
            turns = [b for a, b, c in zip(run, run[1:], run[2:]) if not (a[1] == b[1] == c[1] or a[2] == b[2] == c[2])]
            corners = [run[0], *turns, run[-1]]
            for first, last in zip(corners, corners[1:]):
                x0, x1 = sorted((int(self.xs[first[1]]), int(self.xs[last[1]])))
                y0, y1 = sorted((int(self.ys[first[2]]), int(self.ys[last[2]])))
                found.append((layer, Box(x0 - half, y0 - half, x1 + half, y1 + half)))
            if number + 1 < len(runs):
                x, y = int(self.xs[run[-1][1]]), int(self.ys[run[-1][2]])
                found.append(("mcon", centred(x, y, nm(rules.MCON))))
                found.append(("met1", centred(x, y, nm(rules.M1_PAD))))
                found.append(("li1", centred(x, y, nm(rules.LI_WIDTH))))
        return found

    def connect(self, net, boxes):
        """Join the li1 boxes of one net; returns the shapes added, or None."""
        net_id = self.ids[net]
        groups = [self.nodes_in(box, net_id) for box in boxes]
        if any(not group for group in groups):
            return None
        tree, rest, added = set(groups[0]), [set(group) for group in groups[1:]], []
        while rest:
            targets = set().union(*rest)
            path = self.search(tree, targets, net_id)
            if path is None:
                return None
            end = path[-1]
            reached = next(group for group in rest if end in group)
            rest.remove(reached)
            tree |= reached
            for shape_layer, shape_box in self.shapes(path):
                added.append((shape_layer, shape_box))
                if shape_layer == "mcon":
                    self.cut(shape_box)
                if shape_layer in ("li1", "met1"):
                    self.block(shape_layer, shape_box, net)
                    if shape_layer == "li1":
                        tree |= self.nodes_in(shape_box, net_id)
        return added


def route(drawing, terminals, order, metal1=True, reserved=()):
    """Route every signal net in the given order; returns the net that failed, or None.

    Reserved (net, box) pairs keep met1 of every other net away from the box.
    """
    by_net = {}
    for terminal in terminals:
        by_net.setdefault(terminal.net, []).append(terminal.box)
    router = Router(drawing, sorted({shape.net for shape in drawing.shapes if shape.net} | set(by_net)), metal1,
                    [box for boxes in by_net.values() for box in boxes], reserved)
    for net in order:
        boxes = by_net.get(net, [])
        if len(boxes) < 2:
            continue
        added = router.connect(net, boxes)
        if added is None:
            return net
        for layer, shape_box in added:
            drawing.add(layer, shape_box, net)
    return None


SPACING = {"li1": rules.LI_SPACE, "met1": rules.M1_SPACE, "mcon": rules.MCON_SPACE}


def _regions(drawing, layer):
    """Merged shapes of each net on a layer."""
    regions = {}
    for shape in drawing.on(layer):
        if shape.net:
            box = shape.box
            regions.setdefault(shape.net, db.Region()).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return {net: region.merged() for net, region in sorted(regions.items())}


def fill_notches(drawing, layer="li1"):
    """Close gaps under spacing between shapes of one net, where no other net is near."""
    space = nm(SPACING[layer])
    regions = _regions(drawing, layer)
    nets = list(regions)
    for net in nets:
        closed = regions[net].sized(space // 2).sized(-space // 2)
        extra = closed - regions[net]
        if extra.is_empty():
            continue
        others = db.Region()
        for other in nets:
            if other != net:
                others += regions[other]
        if not closed.separation_check(others, space).is_empty() or not (closed & others).is_empty():
            continue
        for polygon in extra.each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                bbox = piece.bbox()
                drawing.add(layer, Box(bbox.left, bbox.bottom, bbox.right, bbox.top), net)


def spacing_faults(drawing):
    """Edge pairs under met1 or mcon spacing, within a net and between nets.

    Two paths of one net can meet at vias side by side, or leave a notch
    between a via pad and a wire, which the grid does not see.
    """
    count = 0
    for layer in ("met1", "mcon"):
        space = nm(SPACING[layer])
        regions = _regions(drawing, layer)
        for net, region in regions.items():
            count += region.space_check(space).count()
            for other, other_region in regions.items():
                if other > net:
                    count += region.separation_check(other_region, space).count()
    return count


# -----------------------------------------------------------------------------
# Pin access
# -----------------------------------------------------------------------------

def _track_points(width):
    """Points of the block router's li1 and met1 tracks in the cell, li1 tracks only for x."""
    xs = tracks(template.LI_TRACKS_X, 0, width)
    ys = tracks(template.M1_TRACKS_Y, 0, HEIGHT)
    return [(x, y) for y in ys for x in xs]


def _surroundings(drawing, net):
    """li1 and met1 of the other nets, with the rails drawn the full width of a row of cells."""
    far = 10 * drawing.width
    li_half, rail_half = nm(template.LI_RAIL) // 2, nm(template.RAIL_WIDTH) // 2
    li1 = [shape.box for shape in drawing.on("li1") if shape.net != net]
    met1 = [shape.box for shape in drawing.on("met1") if shape.net != net]
    for centre in (0, MIDDLE, HEIGHT):
        li1.append(Box(-far, centre - li_half, far, centre + li_half))
        met1.append(Box(-far, centre - rail_half, far, centre + rail_half))
    return li1, met1


def _pad_rank(drawing, x, y, met1):
    """0 where a square met1 pad is clear, so L1M1_PR fits either way round, 1 where one way fits, else None."""
    edge, space = nm(rules.M1_EDGE), nm(rules.M1_SPACE)
    long, short = (nm(value) for value in template.PIN_PAD)
    for rank, shapes in enumerate(((long, long), (long, short), (short, long))):
        pad = centred(x, y, *shapes)
        if (pad.x0 >= edge and pad.x1 <= drawing.width - edge
                and all(box_gap(pad, other) >= space for other in met1)):
            return min(rank, 1)
    return None


def _held(boxes, cut):
    """Whether one rectangle of the net's li1, as its LEF abstract gives it, holds the square."""
    return any(x0 <= cut.x0 and y0 <= cut.y0 and cut.x1 <= x1 and cut.y1 <= y1
               for x0, y0, x1, y1 in lef.rectangles(boxes))


def access_points(drawing, net):
    """Track points where the net's li1 holds an mcon whose met1 pad is clear."""
    _, met1 = _surroundings(drawing, net)
    shapes = [shape.box for shape in drawing.on("li1", net)]
    size = nm(template.PIN_MCON)
    return [(x, y) for x, y in _track_points(drawing.width)
            if _held(shapes, centred(x, y, size)) and _pad_rank(drawing, x, y, met1) is not None]


def _tabs(cut, shape):
    """li1 that joins a track square to a shape it overlaps: the square alone, or the shape grown over it."""
    grown = Box(min(cut.x0, shape.x0), min(cut.y0, shape.y0), max(cut.x1, shape.x1), max(cut.y1, shape.y1))
    beside = (shape.y0 <= cut.y0 and cut.y1 <= shape.y1) or (shape.x0 <= cut.x0 and cut.x1 <= shape.x1)
    return [cut, grown] if beside and grown != cut else [grown]


def _overlap(a, b):
    return Box(max(a.x0, b.x0), max(a.y0, b.y0), min(a.x1, b.x1), min(a.y1, b.y1))


def _li_faults(boxes):
    """Width and spacing edge pairs of one net's li1, notches included."""
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    region.merge()
    return region.space_check(nm(rules.LI_SPACE)).count() + region.width_check(nm(rules.LI_WIDTH)).count()


def access_tab(drawing, net):
    """Draw the smallest li1 tab that gives a net an access point; False where none fits."""
    li1, met1 = _surroundings(drawing, net)
    own = [shape.box for shape in drawing.on("li1", net)]
    size, space, edge = nm(template.PIN_MCON), nm(rules.LI_SPACE), nm(rules.LI_EDGE)
    before = _li_faults(own)
    best = None
    for x, y in _track_points(drawing.width):
        cut = centred(x, y, size)
        rank = _pad_rank(drawing, x, y, met1)
        if rank is None:
            continue
        for shape in own:
            if not cut.overlaps(shape):
                continue
            for tab in _tabs(cut, shape):
                if tab.x0 < edge or tab.x1 > drawing.width - edge:
                    continue
                if any(box_gap(tab, other) < space for other in li1):
                    continue
                if _li_faults(own + [tab]) > before or not _held(own + [tab], cut):
                    continue
                joined = _overlap(tab, shape)
                key = (rank, tab.width * tab.height - joined.width * joined.height, y, x)
                if best is None or key < best[0]:
                    best = (key, tab)
    if best is None:
        return False
    drawing.add("li1", best[1], net)
    return True
