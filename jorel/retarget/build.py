# =============================================================================
# build.py                   Retarget steps from device table to drawing
# =============================================================================

import itertools
import time
from dataclasses import dataclass, field

import numpy as np

from ..checks import access
from ..views import lef
from . import classes, place, route, rules
from .draw import draw_row
from .geometry import HEIGHT, MIDDLE, Box, Drawing, Label, centred, frame, in_row, nm
from .table import RetargetError


@dataclass
class Result:
    drawing:  Drawing
    devices:  list
    scales:   dict
    rows:     list
    search:   object = None


def devices_of(cell_table, rows, glb, widths=None):
    """Class map, gate-length bias and fold of the source device table."""
    if not rows:
        raise RetargetError(f"{cell_table.name}: the source device table is empty")
    classified = classes.classify(cell_table, rows)
    sized, scales = classes.retarget_sizes(cell_table, classified, glb, widths)
    return classes.fold(sized, rules.BAND_HEIGHT), scales


def retarget(cell_table, rows, glb=None, widths=None):
    clock = time.perf_counter()
    devices, scales = devices_of(cell_table, rows, glb or {}, widths)
    ports = set(cell_table.ports)
    search = Search()

    # Packed rows come first at each width, as the kit's cells are drawn.
    # Spread rows give every gate contact room in a low channel, and
    # corridors between their stages let li1 cross from row to row.
    chosen = [cell_table.style] if cell_table.style else list(STYLES)
    if any(style not in STYLES for style in chosen):
        raise RetargetError(f"{cell_table.name}: row style '{cell_table.style}' is not one of {', '.join(STYLES)}")
    kinds = [place.candidates(devices, ports, **STYLES[style]) for style in chosen]
    first = min(_sites(width) for kind in kinds for _, width, _ in kind)
    first = max(first, cell_table.sites)
    search.place += time.perf_counter() - clock

    # The narrowest cell first, on li1 alone as the kit's cells are wired, then
    # with met1 crossings, then a site wider. At each width the placements
    # whose crossings find straight columns come first, each placement's best
    # row shifts before its second best, and fewer crossings first. With met1,
    # the styles that leave li1 most room between the stages come first.
    for sites in range(first, first + EXTRA_SITES + 1):
        clock = time.perf_counter()
        options = []
        for kind, candidates in enumerate(kinds):
            for rank, (rows_placed, width, crossings) in enumerate(candidates):
                if _sites(width) > sites:
                    continue
                rows_placed, width = place.widened(rows_placed, width, sites - _sites(width))
                for order, (missing, centring, shifts) in enumerate(_shift_options(rows_placed, width)):
                    options.append(((missing, order, crossings, kind, rank, centring), rows_placed, width, shifts))
        options.sort(key=lambda option: option[0])
        search.place += time.perf_counter() - clock
        search.widths.append(sites)

        # a placement whose gate contacts find no legal place is not counted
        contacts = {}
        for metal1, ordered in ((False, options), (True, sorted(options, key=_metal1_rank))):
            routed = 0
            for key, rows_placed, width, shifts in ordered:
                if routed >= MAX_PLACEMENTS[metal1]:
                    break
                clock = time.perf_counter()
                moved = [place.shifted(row, dx / 1000) for row, dx in zip(rows_placed, shifts)]
                result, tried = _route_placement(cell_table, moved, width, metal1,
                                                 contacts=contacts.setdefault(key, {}))
                search.route += time.perf_counter() - clock
                search.attempts += tried
                search.placements += tried > 0
                routed += tried > 0
                if result is not None:
                    return Result(result, devices, scales, moved, search)
    raise RetargetError(f"{cell_table.name}: no routing found in {search.attempts} attempts, "
                        f"from {first} to {first + EXTRA_SITES} sites")


@dataclass
class Search:
    """What the search tried, and the time of each step in seconds."""
    widths:     list = field(default_factory=list)
    placements: int = 0
    attempts:   int = 0
    source:     float = 0.0
    place:      float = 0.0
    route:      float = 0.0
    views:      float = 0.0


def _metal1_rank(option):
    (missing, order, crossings, kind, rank, centring), *_ = option
    return (missing, -kind, order, crossings, rank, centring)


# placements routed at each width, on li1 alone and with met1
MAX_PLACEMENTS = {False: 4, True: 16}
EXTRA_SITES    = 5

STYLES = {
    "packed":   {},
    "spread":   {"pitch": rules.CONTACT_PITCH},
    "corridor": {"pitch": rules.CONTACT_PITCH, "corridor": rules.CORRIDOR},
}


def _sites(width):
    return round(width / place.SITE)


def _route_placement(cell_table, rows_placed, width, metal1, limit=2, contacts=None):
    """A drawing of the placement routed, or None, and the attempts made.

    contacts keeps each row's gate contact sets for the same placement on
    li1 alone and with met1, which differ only in the routing.
    """
    base = Drawing(cell_table.name, nm(width))
    frame(base)
    placed = [draw_row(base, row) for row in rows_placed]
    terminals = route.supply_strips(base, [t for found in placed for t in found.terminals])
    signal_nets = sorted({t.net for t in terminals} | {gate.device.g for row in rows_placed for slot in row.slots
                                                      for gate in slot.values() if gate is not None})
    low_strips = [t for t in terminals if t.net == route.LOW]
    if route.LOW in cell_table.supplies:
        if not low_strips:
            raise RetargetError(f"{cell_table.name}: VDDL reaches no diffusion")
        if not route.entry(base.copy(), low_strips):
            return None, 0
    contacts = {} if contacts is None else contacts
    if "rows" not in contacts:
        try:
            contacts["rows"] = [list(route.row_contact_sets(row, found, base.width, base, _corridors(found, terminals),
                                                            limit=6, pins=cell_table.inputs))
                                for row, found in zip(rows_placed, placed)]
        except RetargetError:
            contacts["rows"] = None
    per_row = contacts["rows"]
    if per_row is None:
        return None, 0
    if not all(per_row):
        return None, 0
    attempts = 0
    for sets in itertools.product(*per_row):
        contacts = [contact for chosen in sets for contact in chosen]

        # A gate on VDDL joins the bar as a strip does, so VDDL still enters on
        # met2 alone; the router never takes the net.
        low_gates = [route.Terminal(c.net, _placed_pad(c), c.row, "", "gate") for c in contacts if c.net == route.LOW]

        # a net that fails is routed first on the next try
        order, tried = _order(signal_nets, terminals, contacts), set()
        while tuple(order) not in tried:
            attempts += 1
            if attempts > limit:
                return None, attempts
            tried.add(tuple(order))
            drawing = base.copy()
            route.draw_contacts(drawing, contacts)
            if route.LOW in cell_table.supplies and not route.entry(drawing, low_strips + low_gates):
                break
            gate_terminals = [route.Terminal(c.net, _placed_pad(c), c.row, "", "gate") for c in contacts]
            reserved = [(c.net, in_row(c.row, c.access)) for c in contacts if c.access is not None]
            failed = route.route(drawing, terminals + gate_terminals, order, metal1, reserved)
            if failed is not None:
                order = [failed] + [net for net in order if net != failed]
                continue
            route.fill_notches(drawing)
            route.fill_notches(drawing, "met1")
            try:
                route.middle_rail(drawing)
                route.draw_npc(drawing, contacts, placed)
            except RetargetError:
                break
            if not _pin_access(drawing, cell_table) or route.spacing_faults(drawing):
                break
            labels(drawing, cell_table, contacts, terminals)

            # the LEF's rectangles, not the drawn ones, must hold each access mcon
            if access.judge_macros(access.parse(lef.text(cell_table, drawing), cell_table.name))[1]:
                break
            return drawing, attempts
    return None, max(attempts, 1)


def _shift_options(rows_placed, width, keep=6):
    """Row shifts (nm) ordered by how many crossing nets find a straight column, then by centring."""
    scratch = Drawing("scratch", nm(width))
    strips = []
    nets = []
    for row in rows_placed:
        found = draw_row(scratch, row)
        strips.append([(t.net, t.box.x0, t.box.x1) for t in found.terminals if t.band == "p"])
        nets.append({t.net for t in found.terminals} | {g.device.g for slot in row.slots for g in slot.values() if g})
    crossing = sorted((nets[0] & nets[1]) - {"VGND", "VPWR", "VDDL"})
    size = nm(width)
    columns = np.arange(0, size + 1, 10)
    reach = nm(rules.LI_SPACE) + nm(rules.LI_WIDTH) // 2
    edge = nm(rules.LI_SPACE) + nm(rules.LI_WIDTH) // 2

    def allowed(row_strips, net):
        free = np.ones(len(columns), bool)
        for other, x0, x1 in row_strips:
            if other != net:
                free &= ~((columns > x0 - reach) & (columns < x1 + reach))
        return free

    masks = {net: [allowed(row_strips, net) for row_strips in strips] for net in crossing}
    bounds = (columns >= edge) & (columns <= size - edge)
    lists = [place.offsets(row, width) for row in rows_placed]

    # missing[a, b]: crossing nets with no column free in both rows at the
    # a-th shift of the lower row and the b-th of the upper; a product of the
    # two column masks counts the free columns exactly in float32
    missing = np.zeros([len(shifts) for shifts in lists], np.int64)
    for net in crossing:
        lower = _moved(masks[net][0], np.array(lists[0]) // 10) & bounds
        upper = _moved(masks[net][1], np.array(lists[1]) // 10)
        missing += (lower.astype(np.float32) @ upper.astype(np.float32).T) == 0

    # centring adds up each row's place in its own list, and ties go to the
    # smaller shifts, row by row
    numbers = np.indices(missing.shape).reshape(len(lists), -1)
    shifts = np.array([np.array(values)[row_numbers] for values, row_numbers in zip(lists, numbers)])
    first = []
    for values in lists:
        positions = {}
        for position, dx in enumerate(values):
            positions.setdefault(dx, position)
        first.append(np.array([positions[dx] for dx in values]))
    centring = sum(first[row][numbers[row]] for row in range(len(lists)))
    keys = [missing.reshape(-1), centring] + list(shifts)
    best = np.lexsort(keys[::-1])[:keep]
    return [(int(missing.reshape(-1)[at]), int(centring[at]), tuple(int(dx) for dx in shifts[:, at])) for at in best]


def _moved(mask, steps):
    """A column mask moved each of steps columns to the right, empty where it enters; one row per step."""
    source = np.arange(len(mask))[None, :] - steps[:, None]
    return (source >= 0) & mask[np.clip(source, 0, None)]


def _corridors(found, terminals):
    """x ranges where a diffusion strip's net must pass through the row's gate channel."""
    corridors = []
    for terminal in found.terminals:
        if terminal not in terminals:
            continue
        elsewhere = [other for other in terminals if other.net == terminal.net
                     and (other.row != terminal.row or other.band != terminal.band)]
        if elsewhere:
            corridors.append((terminal.net, terminal.box.x0, terminal.box.x1))
    return corridors


def _placed_pad(contact):
    return in_row(contact.row, contact.pad)


def _pin_access(drawing, cell_table):
    """Give every signal pin an mcon on the block router's tracks, adding an li1 tab where needed."""
    for net in cell_table.inputs + cell_table.outputs:
        if not route.access_points(drawing, net) and not route.access_tab(drawing, net):
            return False
    return True


def _order(nets, terminals, contacts):
    """Nets with more than one terminal, the most connected first; VDDL strips join at their bar."""
    count = {}
    for net in [t.net for t in terminals] + [c.net for c in contacts]:
        count[net] = count.get(net, 0) + 1
    routed = (net for net in nets if count.get(net, 0) > 1 and net != route.LOW)
    return sorted(routed, key=lambda net: (-count[net], net))


# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------

def labels(drawing, cell_table, contacts, terminals):
    size = nm(rules.LICON)
    first = 230

    for centre, net in ((0, "VGND"), (HEIGHT, "VGND"), (MIDDLE, "VPWR")):
        drawing.labels.append(Label("met1.label", first, centre, net))
        drawing.add("met1.pin", Box(0, centre - 240, drawing.width, centre + 240), net)
    drawing.labels.append(Label("nwell.label", first, MIDDLE, "VPB"))
    drawing.add("nwell.pin", centred(first, MIDDLE, size), "VPB")
    drawing.labels.append(Label("pwell.label", first, 0, "VNB"))
    drawing.add("pwell.pin", centred(first, 0, size), "VNB")

    if route.LOW in cell_table.supplies:
        bar = route.entry_bar(drawing.width)
        drawing.labels.append(Label("met2.label", (bar.x0 + bar.x1) // 2, MIDDLE, route.LOW))
        drawing.add("met2.pin", bar, route.LOW)

    for net in cell_table.inputs:
        pads = [in_row(c.row, c.pad) for c in contacts if c.net == net]
        if not pads:
            raise RetargetError(f"{cell_table.name}: input {net} has no gate contact")
        _pin(drawing, net, pads[0])
    for net in cell_table.outputs:
        strips = [t.box for t in terminals if t.net == net]
        if not strips:
            raise RetargetError(f"{cell_table.name}: output {net} has no diffusion contact")
        _pin(drawing, net, strips[0])


def _pin(drawing, net, shape_box):
    x = (shape_box.x0 + shape_box.x1) // 2
    y = (shape_box.y0 + shape_box.y1) // 2
    x -= x % 5
    y -= y % 5
    drawing.labels.append(Label("li1.label", x, y, net))
    drawing.add("li1.pin", centred(x, y, nm(rules.LI_WIDTH)), net)
