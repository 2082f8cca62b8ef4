# =============================================================================
# route.py                   Gate contacts, maze router and rails
# =============================================================================

import heapq
import itertools
from dataclasses import dataclass, replace

import numpy as np
import klayout.db as db

from .. import template
from ..views import lef
from . import rules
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


def _contact(net, row, kind, columns, x, y, cost, point=None):
    half_x, half_y = nm(rules.LICON) // 2 + nm(rules.POLY_ENC_NEAR), nm(rules.LICON) // 2 + nm(rules.POLY_ENC_FAR)
    gx0 = min(column.x0 for _, column in columns)
    gx1 = max(column.x1 for _, column in columns)
    pad = Box(min(x - half_x, gx0), y - half_y, max(x + half_x, gx1), y + half_y)
    poly = [pad]
    for band, column in columns:
        if band == "n":
            poly.append(Box(column.x0, column.y0, column.x1, max(column.y1, y)))
        else:
            poly.append(Box(column.x0, min(column.y0, y), column.x1, column.y1))
    li_half = nm(rules.LICON) // 2
    li_pad = Box(x - li_half - nm(rules.LI_ENCLOSE), y - li_half, x + li_half + nm(rules.LI_ENCLOSE), y + li_half)
    access = None
    if point is not None:
        cut = centred(*point, nm(template.PIN_MCON))
        li_pad = Box(min(li_pad.x0, cut.x0), min(li_pad.y0, cut.y0), max(li_pad.x1, cut.x1), max(li_pad.y1, cut.y1))
        access = centred(*point, nm(rules.M1_PAD))
    return Contact(net, row, x, y, kind, tuple(poly), centred(x, y, nm(rules.LICON)), li_pad, cost, access)


def tracks(offset_pitch, low, high):
    """Block router tracks (nm) from low to high."""
    offset, pitch = (nm(value) for value in offset_pitch)
    first = offset + max(0, -(-(low - offset) // pitch)) * pitch
    return list(range(first, high + 1, pitch))


def _pin_places(centre, xs, ys, preferred):
    """Places (x, y, access point, cost) of an input's gate contact.

    The li1 pad is drawn out to hold an mcon on the nearest li1 and met1
    tracks, and costs what it grows.
    """
    stretch = nm(rules.PIN_STRETCH)
    places = []
    for x in xs:
        for y in ys:
            for track_x in tracks(template.LI_TRACKS_X, x - stretch, x + stretch):
                for track_y in tracks(template.M1_TRACKS_Y, y - stretch, y + stretch):
                    cost = abs(x - centre) + abs(y - preferred) // 2 + abs(track_x - x) + abs(track_y - y)
                    places.append((x, y, (track_x, track_y), cost))
    return places


def contact_candidates(row, devices, width, corridors=(), pins=()):
    """Each gate net's candidate contacts in a row, as lists ordered by cost."""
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
            places = _pin_places(centre, xs, pin_ys, preferred)
        else:
            places = [(x, y, None, abs(x - centre) + abs(y - preferred) // 2) for x in xs for y in ys]
        options = []
        for x, y, point, cost in places:
            option = _contact(net, row.index, kind, gate_columns, x, y, cost, point)
            blocked = sum(1 for corridor_net, x0, x1 in corridors if corridor_net != net
                          and option.pad.x1 + nm(rules.LI_SPACE) > x0 and option.pad.x0 - nm(rules.LI_SPACE) < x1)
            option = replace(option, cost=cost + CORRIDOR_COST * blocked)
            if _inside(option, width):
                options.append(option)
        options.sort(key=lambda option: (option.cost, option.x, option.y))
        found.append(options)
    return found


def _inside(contact, width):
    poly_edge, li_edge = nm(rules.POLY_EDGE), nm(rules.LI_EDGE)
    return (min(box.x0 for box in contact.poly) >= poly_edge and max(box.x1 for box in contact.poly) <= width - poly_edge
            and contact.pad.x0 >= li_edge and contact.pad.x1 <= width - li_edge)


def _clashes(a, b):
    if a.net != b.net:
        if any(box_gap(p, q) < nm(rules.POLY_SPACE) for p in a.poly for q in b.poly):
            return True
        if box_gap(a.pad, b.pad) < nm(rules.LI_SPACE):
            return True
        if a.access is not None and b.access is not None and box_gap(a.access, b.access) < nm(rules.M1_SPACE):
            return True
    return box_gap(a.licon, b.licon) < nm(rules.LICON_SPACE)


def _fits(contact, fixed):
    """Whether a contact keeps its spacing to the drawn gates, contacts and strips of the row."""
    for net, layer, shape in fixed:
        if layer == "poly" and net != contact.net and any(box_gap(p, shape) < nm(rules.POLY_SPACE) for p in contact.poly):
            return False
        if layer == "licon" and box_gap(contact.licon, shape) < nm(rules.LICON_SPACE):
            return False
        if layer == "li1" and net != contact.net and box_gap(contact.pad, shape) < nm(rules.LI_SPACE):
            return False
        if (layer == "met1" and net != contact.net and contact.access is not None
                and box_gap(contact.access, shape) < nm(rules.M1_SPACE)):
            return False
    return True


def row_contact_sets(row, devices, width, drawing, corridors=(), limit=400, pins=()):
    """Legal sets of gate contacts for a row, cheapest first (row frame)."""
    candidates = contact_candidates(row, devices, width, corridors, pins)
    if not candidates:
        yield []
        return
    fixed = []
    for gate, band, column in devices.gates:
        fixed.append((gate.device.g, "poly", column))
    for shape in drawing.shapes:
        if shape.layer in ("licon", "li1", "met1"):
            local = in_row(row.index, shape.box)
            if -1000 < local.y0 < MIDDLE + 1000:
                fixed.append((shape.net, shape.layer, local))
    candidates = [[option for option in options if _fits(option, fixed)] for options in candidates]
    if any(not options for options in candidates):
        raise RetargetError(f"row {row.index}: a gate contact has no legal place")
    candidates = [options[:60] for options in candidates]
    sets = []

    # Depth first in the order of itertools.product, cutting a branch at its
    # first clash, so that rows with many contacts do not walk every product.
    chosen, visits = [], 0

    def extend(depth):
        nonlocal visits
        if depth == len(candidates):
            sets.append((sum(option.cost for option in chosen), tuple(chosen)))
            return len(sets) < MAX_CONTACT_SETS
        for option in candidates[depth]:
            visits += 1
            if visits > MAX_CONTACT_VISITS:
                return False
            if any(_clashes(other, option) for other in chosen):
                continue
            chosen.append(option)
            going = extend(depth + 1)
            chosen.pop()
            if not going:
                return False
        return True

    extend(0)
    sets.sort(key=lambda item: item[0])
    for _, combination in sets[:limit]:
        yield list(combination)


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
        self.cut_at = set()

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
        self.cut_at.add((int(i), int(j)))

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
        if not sources or not targets:
            return None
        tx0 = min(i for _, i, _ in targets)
        tx1 = max(i for _, i, _ in targets)
        ty0 = min(j for _, _, j in targets)
        ty1 = max(j for _, _, j in targets)

        def estimate(i, j):
            return max(tx0 - i, 0, i - tx1) + max(ty0 - j, 0, j - ty1)

        best, parent, heap = {}, {}, []
        for layer, i, j in sources:
            state = (layer, i, j, 2)
            best[state] = 0
            heapq.heappush(heap, (estimate(i, j), 0, state))
        nx, ny = len(self.xs), len(self.ys)
        expanded = 0
        while heap:
            expanded += 1
            if expanded > MAX_EXPANDED:
                return None
            _, cost, state = heapq.heappop(heap)
            if best.get(state, 1 << 60) < cost:
                continue
            layer, i, j, heading = state
            if (layer, i, j) in targets and layer == LI:
                path = [state]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return [(s[0], s[1], s[2]) for s in reversed(path)]
            steps = []
            for di, dj, direction in ((1, 0, 0), (-1, 0, 0), (0, 1, 1), (0, -1, 1)):
                a, b = i + di, j + dj
                if not (0 <= a < nx and 0 <= b < ny):
                    continue
                if layer == LI and direction == 0 and (self.crossing[j] or self.crossing[b]):
                    continue
                if not self._open(layer, a, b, net_id):
                    continue
                step = M1_FACTOR if layer == M1 else 1
                if heading != 2 and heading != direction:
                    step += TURN
                steps.append(((layer, a, b, direction), step))
            other = M1 if layer == LI else LI
            if self.metal1 and self._open(other, i, j, net_id) and self._open(LI, i, j, net_id) and not self.crossing[j]:
                value = self.pads[i, j]
                if (value == FREE or value == net_id) and (not self.cuts[i, j] or (i, j) in self.cut_at):
                    steps.append(((other, i, j, 2), VIA_COST))
            for following, step in steps:
                total = cost + step
                if total < best.get(following, 1 << 60):
                    best[following] = total
                    parent[following] = state
                    heapq.heappush(heap, (total + estimate(following[1], following[2]), total, following))
        return None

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
