# =============================================================================
# test_route_search.py       Compiled router search against the Python one
# =============================================================================

import heapq
import itertools
import os
import shutil
from dataclasses import replace

import numpy as np
import pytest

from jorel import template
from jorel.retarget import build, native, place, read_source, route, rules, table
from jorel.retarget.draw import Terminal, draw_row
from jorel.retarget.geometry import HEIGHT, MIDDLE, Box, Drawing, centred, frame, in_row, nm
from jorel.retarget.route import FREE, LI, M1, Contact, Router, box_gap
from jorel.retarget.table import RetargetError

WIDTH = 1380
NETS  = ("A", "B", "C", "VGND", "VPWR")


# -----------------------------------------------------------------------------
# Reference search
# -----------------------------------------------------------------------------

def reference_search(router, sources, targets, net_id):
    # The search as it stood before the compiled one, kept to compare routes.
    # Only cut_at has moved on, from a set of (i, j) to an array.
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
    nx, ny = len(router.xs), len(router.ys)
    expanded = 0
    while heap:
        expanded += 1
        if expanded > route.MAX_EXPANDED:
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
            if layer == LI and direction == 0 and (router.crossing[j] or router.crossing[b]):
                continue
            if not router._open(layer, a, b, net_id):
                continue
            step = route.M1_FACTOR if layer == M1 else 1
            if heading != 2 and heading != direction:
                step += route.TURN
            steps.append(((layer, a, b, direction), step))
        other = M1 if layer == LI else LI
        if router.metal1 and router._open(other, i, j, net_id) and router._open(LI, i, j, net_id) and not router.crossing[j]:
            value = router.pads[i, j]
            if (value == FREE or value == net_id) and (not router.cuts[i, j] or router.cut_at[i, j]):
                steps.append(((other, i, j, 2), route.VIA_COST))
        for following, step in steps:
            total = cost + step
            if total < best.get(following, 1 << 60):
                best[following] = total
                parent[following] = state
                heapq.heappush(heap, (total + estimate(following[1], following[2]), total, following))
    return None


def path_cost(path):
    """What the search pays along a path: steps, turns and vias."""
    total, heading = 0, None
    for (layer, i, j), (next_layer, a, b) in zip(path, path[1:]):
        if next_layer != layer:
            total, heading = total + route.VIA_COST, None
            continue
        direction = 0 if a != i else 1
        total += route.M1_FACTOR if layer == M1 else 1
        if heading is not None and heading != direction:
            total += route.TURN
        heading = direction
    return total


# -----------------------------------------------------------------------------
# Small cell
# -----------------------------------------------------------------------------

# A cell three sites wide. A B wall of li1 runs the full height, so A crosses
# it only on met1, and a C strap of met1 over the wall narrows the crossing.
# An A strip right of the wall holds a drawn mcon, which a via may land on.
WALL   = Box(660, 0, 720, HEIGHT)
STRAP  = Box(400, 1300, 980, 1500)
PIECES = {
    "left low":   Box(200, 700, 370, 1000),
    "left high":  Box(200, 1700, 370, 2000),
    "left upper": Box(200, 3500, 370, 3800),
    "right":      Box(1010, 1700, 1180, 2000),
    "c left":     Box(200, 4300, 370, 4600),
    "c right":    Box(1010, 3600, 1180, 3900),
    "slant low":  Box(180, 3300, 350, 3470),
    "slant high": Box(230, 4000, 400, 4170),
}


def small_cell():
    drawing = Drawing("route_search_1", WIDTH)
    frame(drawing)
    drawing.add("li1", WALL, "B")
    drawing.add("met1", STRAP, "C")
    drawing.add("li1", Box(1010, 650, 1180, 950), "A")
    drawing.add("mcon", centred(1095, 800, nm(rules.MCON)), "A")
    drawing.add("met1", centred(1095, 800, nm(rules.M1_PAD)), "A")
    return drawing


def small_router(metal1=True):
    return Router(small_cell(), NETS, metal1, list(PIECES.values()))


def ends(router, source, target, net="A"):
    net_id = router.ids[net]
    return router.nodes_in(PIECES[source], net_id), router.nodes_in(PIECES[target], net_id), net_id


def both(router, source, target, net="A"):
    sources, targets, net_id = ends(router, source, target, net)
    return router.search(sources, targets, net_id), reference_search(router, sources, targets, net_id)


# -----------------------------------------------------------------------------
# Old against new search
# -----------------------------------------------------------------------------

# a slanted pair has two ways of one turn, which only the tie order splits
SAME_SIDE = [("left low", "left high"), ("left high", "left low"), ("left low", "left upper"),
             ("slant low", "slant high"), ("slant high", "slant low")]
ACROSS    = [("left low", "right"), ("c left", "c right")]


def net_of(piece):
    return "C" if piece.startswith("c ") else "A"


@pytest.mark.parametrize("metal1", [False, True])
@pytest.mark.parametrize("source, target", SAME_SIDE)
def test_search_matches_reference(metal1, source, target):
    found, expected = both(small_router(metal1), source, target)
    assert found is not None
    assert found == expected


@pytest.mark.parametrize("source, target", ACROSS)
def test_search_crosses_the_wall_on_met1(source, target):
    found, expected = both(small_router(), source, target, net_of(source))
    assert found is not None and {layer for layer, _, _ in found} == {LI, M1}
    assert found == expected


def test_search_without_met1_cannot_cross_the_wall():
    assert both(small_router(metal1=False), "left low", "right") == (None, None)


def test_search_stops_past_max_expanded(monkeypatch):
    router = small_router()
    assert router.search(*ends(router, "left low", "right")) is not None
    monkeypatch.setattr(route, "MAX_EXPANDED", 40)
    assert both(router, "left low", "right") == (None, None)


def test_search_is_repeatable_on_one_router():
    router = small_router()
    first = router.search(*ends(router, "left low", "right"))
    router.search(*ends(router, "left low", "left upper"))
    assert router.search(*ends(router, "left low", "right")) == first


def test_route_draws_what_the_reference_draws(monkeypatch):
    terminals = [Terminal("A", PIECES[name], 0 if PIECES[name].y1 < MIDDLE else 1, "p", "diff")
                 for name in ("left low", "left high", "left upper", "right")]
    terminals += [Terminal("C", PIECES[name], 1, "p", "diff") for name in ("c left", "c right")]
    base = small_cell()
    compiled, reference = base.copy(), base.copy()

    assert route.route(compiled, terminals, ["A", "C"]) is None
    monkeypatch.setattr(Router, "search", reference_search)
    assert route.route(reference, terminals, ["A", "C"]) is None
    assert len(compiled.shapes) > len(base.shapes)
    assert compiled.shapes == reference.shapes


# -----------------------------------------------------------------------------
# Least cost in both orders
# -----------------------------------------------------------------------------

# A bar of B lies across the way from a low to a high A terminal, both
# centred in the cell, with its near end by the left side; mirrored, the near
# end is by the right side, so the cheaper way comes last in the order that
# breaks ties between equal costs. MIDBAR is centred, leaving two ways of
# equal cost, and ties go to the lower column.
BAR    = Box(500, 1150, 900, 1250)
MIDBAR = Box(500, 1150, 880, 1250)
LOWER  = Box(605, 650, 775, 950)
UPPER  = Box(605, 1600, 775, 1900)


def mirrored(box):
    return Box(WIDTH - box.x1, box.y0, WIDTH - box.x0, box.y1)


def around_bar(side, closed=False, across=BAR):
    """The path round the bar, its router, and the bar, with the near way shut where closed."""
    flip = mirrored if side == "right" else (lambda box: box)
    bar = flip(across)
    drawing = Drawing("route_search_1", WIDTH)
    frame(drawing)
    drawing.add("li1", bar, "B")
    if closed:
        drawing.add("li1", flip(Box(0, across.y0, across.x0, across.y1)), "B")
    router = Router(drawing, NETS, False, [LOWER, UPPER])
    net_id = router.ids["A"]
    sources, targets = router.nodes_in(LOWER, net_id), router.nodes_in(UPPER, net_id)
    found = router.search(sources, targets, net_id)
    assert found == reference_search(router, sources, targets, net_id)
    return found, router, bar


@pytest.mark.parametrize("side", ["left", "right"])
def test_search_takes_the_cheaper_way_round(side):
    found, router, bar = around_bar(side)
    level = [router.xs[i] for _, i, j in found if bar.y0 <= router.ys[j] <= bar.y1]
    assert level
    if side == "left":
        assert max(level) < bar.x0
    else:
        assert min(level) > bar.x1

    # the far way round
    longer, _, _ = around_bar(side, closed=True)
    assert longer is not None and path_cost(longer) > path_cost(found)


def test_cheaper_way_costs_the_same_on_both_sides():
    assert path_cost(around_bar("left")[0]) == path_cost(around_bar("right")[0])


def test_equal_ways_round_go_left_as_the_reference_does():
    found, router, bar = around_bar("left", across=MIDBAR)
    level = [router.xs[i] for _, i, j in found if bar.y0 <= router.ys[j] <= bar.y1]
    assert level and max(level) < bar.x0


# -----------------------------------------------------------------------------
# Reference gate contacts
# -----------------------------------------------------------------------------

# The contact search as it stood before the vectorised candidates and the
# compiled walk, kept to compare contact sets.

def reference_contact(net, row, kind, columns, x, y, cost, point=None):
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


def reference_pin_places(centre, xs, ys, preferred):
    stretch = nm(rules.PIN_STRETCH)
    places = []
    for x in xs:
        for y in ys:
            for track_x in route.tracks(template.LI_TRACKS_X, x - stretch, x + stretch):
                for track_y in route.tracks(template.M1_TRACKS_Y, y - stretch, y + stretch):
                    cost = abs(x - centre) + abs(y - preferred) // 2 + abs(track_x - x) + abs(track_y - y)
                    places.append((x, y, (track_x, track_y), cost))
    return places


def reference_candidates(row, devices, width, corridors=(), pins=()):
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
    pin_ys = sorted(set(ys) | set(route.tracks(template.M1_TRACKS_Y, low, high)))
    found = []
    for net, kind, gate_columns, preferred in wanted:
        centre = (gate_columns[0][1].x0 + gate_columns[0][1].x1) // 2
        centre -= centre % 5
        xs = [centre + dx for dx in (0, -60, 60, -120, 120, -210, 210, -250, 250, -300, 300)]
        if net in pins:
            reach = nm(rules.PIN_REACH)
            xs += [track for track in route.tracks(template.LI_TRACKS_X, centre - reach, centre + reach) if track not in xs]
            places = reference_pin_places(centre, xs, pin_ys, preferred)
        else:
            places = [(x, y, None, abs(x - centre) + abs(y - preferred) // 2) for x in xs for y in ys]
        options = []
        for x, y, point, cost in places:
            option = reference_contact(net, row.index, kind, gate_columns, x, y, cost, point)
            blocked = sum(1 for corridor_net, x0, x1 in corridors if corridor_net != net
                          and option.pad.x1 + nm(rules.LI_SPACE) > x0 and option.pad.x0 - nm(rules.LI_SPACE) < x1)
            option = replace(option, cost=cost + route.CORRIDOR_COST * blocked)
            if reference_inside(option, width):
                options.append(option)
        options.sort(key=lambda option: (option.cost, option.x, option.y))
        found.append(options)
    return found


def reference_inside(contact, width):
    poly_edge, li_edge = nm(rules.POLY_EDGE), nm(rules.LI_EDGE)
    return (min(box.x0 for box in contact.poly) >= poly_edge and max(box.x1 for box in contact.poly) <= width - poly_edge
            and contact.pad.x0 >= li_edge and contact.pad.x1 <= width - li_edge)


def reference_clashes(a, b):
    if a.net != b.net:
        if any(box_gap(p, q) < nm(rules.POLY_SPACE) for p in a.poly for q in b.poly):
            return True
        if box_gap(a.pad, b.pad) < nm(rules.LI_SPACE):
            return True
        if a.access is not None and b.access is not None and box_gap(a.access, b.access) < nm(rules.M1_SPACE):
            return True
    return box_gap(a.licon, b.licon) < nm(rules.LICON_SPACE)


def reference_fits(contact, fixed):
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


def reference_contact_sets(row, devices, width, drawing, corridors=(), limit=400, pins=()):
    candidates = reference_candidates(row, devices, width, corridors, pins)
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
    candidates = [[option for option in options if reference_fits(option, fixed)] for options in candidates]
    if any(not options for options in candidates):
        raise RetargetError(f"row {row.index}: a gate contact has no legal place")
    candidates = [options[:60] for options in candidates]
    sets = [(sum(option.cost for option in chosen), chosen)
            for chosen in reference_walk(candidates, route.MAX_CONTACT_SETS, route.MAX_CONTACT_VISITS)]
    sets.sort(key=lambda item: item[0])
    for _, combination in sets[:limit]:
        yield list(combination)


def reference_walk(candidates, max_sets, max_visits):
    """Sets of one option per depth that do not clash, in the order found."""
    sets, chosen, visits = [], [], 0

    def extend(depth):
        nonlocal visits
        if depth == len(candidates):
            sets.append(tuple(chosen))
            return len(sets) < max_sets
        for option in candidates[depth]:
            visits += 1
            if visits > max_visits:
                return False
            if any(reference_clashes(other, option) for other in chosen):
                continue
            chosen.append(option)
            going = extend(depth + 1)
            chosen.pop()
            if not going:
                return False
        return True

    extend(0)
    return sets


# -----------------------------------------------------------------------------
# Real placements
# -----------------------------------------------------------------------------

def candidate_placements(cell, style):
    cell_table = table.lookup(cell)
    devices, _ = build.devices_of(cell_table, read_source(cell, "fallback").rows, {})
    return cell_table, place.candidates(devices, set(cell_table.ports), **build.STYLES[style])


def placed_rows(cell, style):
    """Rows, devices, drawing and corridors of a style's first placement, as the retargeter routes them."""
    cell_table, candidates = candidate_placements(cell, style)
    rows_placed, width, _ = candidates[0]
    _, _, shifts = build._shift_options(rows_placed, width)[0]
    moved = [place.shifted(row, dx / 1000) for row, dx in zip(rows_placed, shifts)]
    base = Drawing(cell, nm(width))
    frame(base)
    placed = [draw_row(base, row) for row in moved]
    terminals = route.supply_strips(base, [t for found in placed for t in found.terminals])
    return cell_table, [(row, found, base, build._corridors(found, terminals)) for row, found in zip(moved, placed)]


def outcome(sets):
    try:
        return list(sets)
    except RetargetError as error:
        return str(error)


# -----------------------------------------------------------------------------
# Contact candidates and sets
# -----------------------------------------------------------------------------

# The spread rows of jorel_lsbuf_lh_cmls_1 are left out, as the reference
# walks them as long as the packed ones and the file must stay quick.
PLACEMENTS = [("jorel_clamp0_1", style) for style in build.STYLES] + [("jorel_lsbuf_lh_cmls_1", "packed"),
                                                                     ("jorel_lsbuf_lh_cmls_1", "corridor")]


@pytest.mark.parametrize("cell, style", PLACEMENTS)
def test_contact_candidates_match_reference(cell, style):
    cell_table, rows = placed_rows(cell, style)
    for row, found, base, corridors in rows:
        expected = reference_candidates(row, found, base.width, corridors, cell_table.inputs)
        assert route.contact_candidates(row, found, base.width, corridors, cell_table.inputs) == expected


@pytest.mark.parametrize("cell, style", PLACEMENTS)
def test_contact_sets_match_reference(cell, style):
    cell_table, rows = placed_rows(cell, style)
    for row, found, base, corridors in rows:
        arguments = (row, found, base.width, base, corridors)
        expected = outcome(reference_contact_sets(*arguments, pins=cell_table.inputs))
        assert outcome(route.row_contact_sets(*arguments, pins=cell_table.inputs)) == expected


def test_contact_sets_without_a_legal_place_fail_alike():
    cell_table, rows = placed_rows("jorel_clamp0_1", "packed")
    row, found, base, corridors = rows[0]
    base.add("li1", Box(0, found.n_top, base.width, found.p_bottom), "X")
    arguments = (row, found, base.width, base, corridors)
    expected = outcome(reference_contact_sets(*arguments, pins=cell_table.inputs))
    assert "no legal place" in expected
    assert outcome(route.row_contact_sets(*arguments, pins=cell_table.inputs)) == expected


# -----------------------------------------------------------------------------
# Clash rule
# -----------------------------------------------------------------------------

SPACES = tuple(nm(space) for space in (rules.POLY_SPACE, rules.LI_SPACE, rules.M1_SPACE, rules.LICON_SPACE))


def random_contact(rng):
    x, y = (5 * int(value) for value in rng.integers(0, 300, 2))
    columns = []
    for _ in range(int(rng.integers(0, 3))):
        centre = x + 5 * int(rng.integers(-40, 41))
        columns.append(Box(centre - 75, y - 600, centre + 75, y + 100 * int(rng.integers(0, 4))))
    stretch = 5 * int(rng.integers(0, 30))
    pad = Box(x - 165 - stretch, y - 85, x + 165, y + 85 + stretch)
    access = centred(x - stretch, y + stretch, nm(rules.M1_PAD)) if rng.random() < 0.5 else None
    return Contact(str(rng.choice(["A", "B", "C"])), 0, x, y, "np", (Box(x - 135, y - 165, x + 135, y + 165), *columns),
                   centred(x, y, nm(rules.LICON)), pad, 0, access)


def walk(depths, max_sets=10**6, max_visits=10**7):
    """Sets that the compiled walk keeps, as tuples of numbers within each depth."""
    counts = [len(options) for options in depths]
    first = np.concatenate([[0], np.cumsum(counts)])
    sets = native.contact_sets(counts, route.contact_arrays([option for options in depths for option in options]),
                               SPACES, max_sets, max_visits)
    return [tuple(int(number - start) for number, start in zip(chosen, first)) for chosen in sets]


def numbered(depths, sets):
    """Sets of contacts as tuples of numbers within each depth."""
    numbers = {id(option): at for options in depths for at, option in enumerate(options)}
    return [tuple(numbers[id(option)] for option in chosen) for chosen in sets]


def test_random_pairs_keep_what_the_reference_allows():
    rng = np.random.default_rng(1)
    contacts = [random_contact(rng) for _ in range(80)]
    allowed = [(a, b) for a, b in itertools.product(range(len(contacts)), repeat=2)
               if not reference_clashes(contacts[a], contacts[b])]
    assert 0.1 < len(allowed) / len(contacts) ** 2 < 0.9
    assert walk([contacts, contacts]) == allowed


def test_random_triples_match_the_reference_walk():
    rng = np.random.default_rng(1)
    depths = [[random_contact(rng) for _ in range(15)] for _ in range(3)]
    expected = numbered(depths, reference_walk(depths, 10**6, 10**7))
    assert expected
    assert walk(depths) == expected


@pytest.mark.parametrize("max_sets, max_visits", [(7, 10**6), (10**6, 100)])
def test_walk_stops_at_its_limits_as_the_reference_does(max_sets, max_visits):
    rng = np.random.default_rng(1)
    depths = [[random_contact(rng) for _ in range(15)] for _ in range(3)]
    expected = numbered(depths, reference_walk(depths, max_sets, max_visits))
    assert 0 < len(expected) < len(reference_walk(depths, 10**6, 10**7))
    assert walk(depths, max_sets, max_visits) == expected


def edge_pair(layer, gap, same_net=False, side="right"):
    """Two contacts far apart on every layer but one, where they lie gap apart."""
    square = Box(0, 0, 170, 170)
    near = Box(170 + gap, 0, 340 + gap, 170) if side == "right" else Box(0, -170 - gap, 170, -gap)
    far = Box(10000, 0, 10170, 170)
    first = Contact("A", 0, 85, 85, "np", (square,), square, square, 0, square)
    boxes = {name: (near if name == layer else far) for name in ("poly", "licon", "pad", "access")}
    second = Contact("A" if same_net else "B", 0, 10085, 85, "np", (far, boxes["poly"]), boxes["licon"], boxes["pad"],
                     0, boxes["access"])
    return first, second


@pytest.mark.parametrize("layer, space", [
    ("poly",   rules.POLY_SPACE),
    ("pad",    rules.LI_SPACE),
    ("access", rules.M1_SPACE),
    ("licon",  rules.LICON_SPACE),
])
@pytest.mark.parametrize("side", ["right", "below"])
@pytest.mark.parametrize("under", [1, 0])
def test_clash_at_the_spacing_edge(layer, space, under, side):
    first, second = edge_pair(layer, nm(space) - under, side=side)
    assert reference_clashes(first, second) == bool(under)
    assert walk([[first], [second]]) == ([] if under else [(0, 0)])
    assert walk([[second], [first]]) == ([] if under else [(0, 0)])


@pytest.mark.parametrize("under", [1, 0])
def test_licon_clashes_within_one_net(under):
    first, second = edge_pair("licon", nm(rules.LICON_SPACE) - under, same_net=True)
    assert walk([[first], [second]]) == ([] if under else [(0, 0)])


def test_access_clashes_only_where_both_hold_one():
    first, second = edge_pair("access", nm(rules.M1_SPACE) - 1)
    first = replace(first, access=None)
    assert not reference_clashes(first, second)
    assert walk([[first], [second]]) == [(0, 0)]


# -----------------------------------------------------------------------------
# Row shifts
# -----------------------------------------------------------------------------

def reference_shift_options(rows_placed, width, keep=6):
    # The row shift search as it stood before it was vectorised, kept to
    # compare the shifts chosen.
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
    scored = []
    lists = [place.offsets(row, width) for row in rows_placed]
    for shifts in itertools.product(*lists):
        missing = 0
        for net in crossing:
            joint = bounds.copy()
            for mask, dx in zip(masks[net], shifts):
                moved = np.zeros(len(columns), bool)
                step = dx // 10
                moved[step:] = mask[:len(columns) - step] if step else mask
                joint &= moved
            missing += not joint.any()
        scored.append((missing, sum(lists[i].index(dx) for i, dx in enumerate(shifts)), shifts))
    scored.sort()
    return scored[:keep]


SHIFTED = "jorel_lsbuf_lh_en_1"
THINNED = 6
EVERY   = 10**6
OFFSETS = place.offsets


def thinned(row, width):
    # A row has a shift every 10 nm, hundreds of them in the wider cells, and
    # the reference tries their product one by one. Keeping at most THINNED,
    # centred first still, lets every placement run in a few seconds.
    offsets = OFFSETS(row, width)
    return offsets[::-(-len(offsets) // THINNED)]


@pytest.mark.parametrize("extra", [0, 1, 2])
@pytest.mark.parametrize("style", list(build.STYLES))
def test_shift_options_match_reference(monkeypatch, style, extra):
    _, candidates = candidate_placements(SHIFTED, style)
    monkeypatch.setattr(place, "offsets", thinned)
    for rows_placed, width, _ in candidates:
        rows_placed, width = place.widened(rows_placed, width, extra)
        assert build._shift_options(rows_placed, width, EVERY) == reference_shift_options(rows_placed, width, EVERY)


@pytest.mark.parametrize("extra", [0, 1])
@pytest.mark.parametrize("style", list(build.STYLES))
def test_shift_options_match_reference_on_every_offset(style, extra):
    _, candidates = candidate_placements(SHIFTED, style)
    rows_placed, width = place.widened(*candidates[0][:2], extra)
    expected = reference_shift_options(rows_placed, width, EVERY)
    assert build._shift_options(rows_placed, width, EVERY) == expected
    assert build._shift_options(rows_placed, width) == expected[:6]


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_library_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(native, "LIBRARY", tmp_path / "_absent.so")
    with pytest.raises(RetargetError, match="_absent.so is missing"):
        native.library.__wrapped__()


def stale_copies(tmp_path, library_age):
    source = tmp_path / "search.c"
    library = tmp_path / "_search.so"
    shutil.copyfile(native.SOURCE, source)
    shutil.copyfile(native.LIBRARY, library)
    stamp = source.stat().st_mtime
    os.utime(library, (stamp + library_age, stamp + library_age))
    return source, library


def test_library_older_than_its_source_fails(monkeypatch, tmp_path):
    source, library = stale_copies(tmp_path, -60)
    monkeypatch.setattr(native, "SOURCE", source)
    monkeypatch.setattr(native, "LIBRARY", library)
    with pytest.raises(RetargetError, match="_search.so is older than search.c"):
        native.library.__wrapped__()


def test_library_newer_than_its_source_loads(monkeypatch, tmp_path):
    source, library = stale_copies(tmp_path, 60)
    monkeypatch.setattr(native, "SOURCE", source)
    monkeypatch.setattr(native, "LIBRARY", library)
    assert native.library.__wrapped__().jorel_search.restype is not None


@pytest.mark.parametrize("counts", [[2, 2], [5]])
def test_contact_arrays_of_the_wrong_length_fail(counts):
    rng = np.random.default_rng(1)
    contacts = route.contact_arrays([random_contact(rng) for _ in range(3)])
    with pytest.raises(RetargetError, match=f"do not hold {sum(counts)} options"):
        native.contact_sets(counts, contacts, SPACES, 10, 100)


def test_contact_arrays_short_of_one_field_fail():
    rng = np.random.default_rng(1)
    net, poly, licon, pad, access, held = route.contact_arrays([random_contact(rng) for _ in range(3)])
    with pytest.raises(RetargetError, match="do not hold 3 options"):
        native.contact_sets([3], (net, poly, licon[:2], pad, access, held), SPACES, 10, 100)
    with pytest.raises(RetargetError, match="do not hold 3 options"):
        native.contact_sets([3], (net, poly[:, 0], licon, pad, access, held), SPACES, 10, 100)


def test_grid_too_large_for_the_state_numbers_is_refused():
    # the size check comes before any array is read, so one-element arrays stand in
    small = {kind: np.zeros(1, kind) for kind in (np.int16, np.uint8, np.int64, np.int32)}
    known = np.zeros((1, 2), np.int32)
    end = native.library().jorel_search(
        1 << 20, 1, small[np.int16], small[np.int16], small[np.int16], small[np.uint8], small[np.uint8],
        small[np.uint8], 1, 0, 1, np.zeros(3, np.int64), small[np.uint8], 0, 0, 0, 0,
        route.M1_FACTOR, route.TURN, route.VIA_COST, route.MAX_EXPANDED,
        known, small[np.int32], 1, small[np.uint8], small[np.int64])
    assert end == native.NO_ROOM


def test_search_without_room_fails(monkeypatch):
    router = small_router()

    class Full:
        def jorel_search(self, *arguments):
            return native.NO_ROOM

    monkeypatch.setattr(native, "library", lambda: Full())
    sources, targets, net_id = ends(router, "left low", "left high")
    with pytest.raises(RetargetError, match="out of memory, or its grid is too large"):
        router.search(sources, targets, net_id)
