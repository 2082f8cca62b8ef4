# =============================================================================
# place.py                   Row assignment and gate order
# =============================================================================

import itertools
import math
from collections import defaultdict
from dataclasses import dataclass, field

from . import rules
from .classes import snap
from .table import RetargetError

SITE = 0.46


@dataclass
class Gate:
    device: object
    flip:   bool
    x:      float = 0.0
    broken: bool = False    # its diffusion is not shared with the gate before

    @property
    def left(self):
        return self.device.s if self.flip else self.device.d

    @property
    def right(self):
        return self.device.d if self.flip else self.device.s

    @property
    def half(self):
        return self.device.l / 2


@dataclass
class Region:
    band:      str
    x0:        float
    x1:        float
    net:       str
    contacted: bool
    height:    float
    left:      object = None
    right:     object = None


@dataclass
class Row:
    index:   int
    slots:   list
    regions: dict = field(default_factory=dict)
    width:   float = 0.0
    starts:  tuple = ()     # slot numbers where a stage after the first begins

    def gates(self, band):
        return [slot[band] for slot in self.slots if slot[band] is not None]


# -----------------------------------------------------------------------------
# Gate order in a stage
# -----------------------------------------------------------------------------

def _chain(devices):
    """Least (breaks, signal regions) along a band, with the orientation of each device."""
    present = [(index, device) for index, device in enumerate(devices) if device is not None]
    if not present:
        return (0, 0), {}
    best = None
    for path in itertools.product((False, True), repeat=len(present)):
        flips = {index: flip for (index, _), flip in zip(present, path)}
        breaks = 0
        for (_, before), (_, after), flip_before, flip_after in zip(present, present[1:], path, path[1:]):
            right = before.d if flip_before else before.s
            left = after.s if flip_after else after.d
            breaks += right != left
        key = (breaks, _signal_strips(devices, flips), path)
        if best is None or key < best[0]:
            best = (key, flips)
    return best[0][:2], best[1]


def _signal_strips(devices, flips):
    """Diffusion regions of signal nets along a band, each of which needs a strip and a route."""
    nets = []
    for index, device in enumerate(devices):
        if device is None:
            continue
        left, right = (device.s, device.d) if flips[index] else (device.d, device.s)
        if not nets or nets[-1] != left:
            nets.append(left)
        nets.append(right)
    return sum(1 for net in nets if net not in ("VGND", "VPWR", "VDDL"))


def order_stage(members):
    """Slots of one stage: n and p devices paired by gate net, ordered for diffusion sharing."""
    by_gate = defaultdict(lambda: {"n": [], "p": []})
    for device in sorted(members, key=lambda device: (device.x, device.name)):
        by_gate[device.g][device.band].append(device)
    slots = []
    for bands in by_gate.values():
        for index in range(max(len(bands["n"]), len(bands["p"]))):
            pair = {band: (bands[band][index] if index < len(bands[band]) else None) for band in ("n", "p")}
            slots.append(pair)
    rank = sorted(range(len(slots)), key=lambda i: min(d.x for d in slots[i].values() if d is not None))
    source = {slot: position for position, slot in enumerate(rank)}

    orders = itertools.permutations(range(len(slots))) if len(slots) <= 7 else [tuple(rank)]
    best = None
    for order in orders:
        breaks, flips, strips = 0, {}, 0
        for band in ("n", "p"):
            (cost, count), band_flips = _chain([slots[i][band] for i in order])
            breaks += cost
            strips += count
            flips[band] = band_flips
        disorder = sum(abs(position - source[i]) for position, i in enumerate(order))
        key = (breaks, strips, disorder, order)
        if best is None or key < best[0]:
            best = (key, order, flips)
    _, order, flips = best
    return [{band: (Gate(slots[i][band], flips[band][position]) if slots[i][band] is not None else None)
             for band in ("n", "p")} for position, i in enumerate(order)]


def mirrored(slots):
    return [{band: (Gate(slot[band].device, not slot[band].flip) if slot[band] is not None else None)
             for band in ("n", "p")} for slot in reversed(slots)]


def _shares(left_slots, right_slots):
    count = 0
    for band in ("n", "p"):
        left = [slot[band] for slot in left_slots if slot[band] is not None]
        right = [slot[band] for slot in right_slots if slot[band] is not None]
        if left and right and left[-1].right == right[0].left:
            count += 1
    return count


# -----------------------------------------------------------------------------
# Columns
# -----------------------------------------------------------------------------

def contact_needs(devices, ports):
    """Nets that need a contact wherever their diffusion is: more than a series node."""
    terminals = defaultdict(int)
    gates = set()
    for device in devices:
        terminals[device.d] += 1
        terminals[device.s] += 1
        gates.add(device.g)
    return {net for net, count in terminals.items() if count > 2 or net in gates or net in ports}


def columns(row, needs, pitch=0.0, corridor=0.0):
    """Gate centres and source-drain regions of a row, from the left cell side.

    A pitch spreads the slots so that their gate contacts fit side by side in
    a channel too low to stack them. A corridor breaks the diffusion between
    stages, that far apart, so that an li1 wire can cross the row there.
    """
    slots = row.slots
    breaks = set(row.starts) if corridor else set()
    for band in ("n", "p"):
        gates = [slot[band] for slot in slots if slot[band] is not None]
        for gate in gates:
            if gate.left == gate.right:
                raise RetargetError(f"{gate.device.name}: source and drain on one net")

    # left edges of gates, forward pass
    lefts = []
    last = {"n": None, "p": None}
    previous_slot = None
    previous_centre = None
    pending = {"n": False, "p": False}
    for number, slot in enumerate(slots):
        lower = 0.0
        if number in breaks:
            pending = {"n": True, "p": True}
        for band in ("n", "p"):
            gate = slot[band]
            if gate is None:
                continue

            # the first gate of each band after a stage boundary starts the break
            gate.broken, pending[band] = pending[band], False
            before = last[band]
            if before is None:
                need = rules.END_CONTACT if gate.left in needs else rules.END_BARE
                lower = max(lower, rules.EDGE + need)
            else:
                lower = max(lower, before[1] + _between(before[0], gate, needs, corridor if gate.broken else 0.0))
        length = max(slot[band].device.l for band in ("n", "p") if slot[band] is not None)
        if previous_slot is not None:
            lower = max(lower, previous_slot + rules.POLY_SPACE)
        if previous_centre is not None and pitch:
            lower = max(lower, previous_centre + pitch - length / 2)
        lower = snap(lower)
        for band in ("n", "p"):
            gate = slot[band]
            if gate is not None:
                # gates of a slot share their left edge, so every edge stays on the 5 nm grid
                gate.x = lower + gate.device.l / 2
                last[band] = (gate, snap(gate.x + gate.half))
        lefts.append(lower)
        previous_slot = snap(lower + length)
        previous_centre = lower + length / 2

    # source-drain regions
    right_end = 0.0
    for band in ("n", "p"):
        gates = [slot[band] for slot in slots if slot[band] is not None]
        regions = []
        for index, gate in enumerate(gates):
            gx0, gx1 = snap(gate.x - gate.half), snap(gate.x + gate.half)
            if index == 0:
                need = rules.END_CONTACT if gate.left in needs else rules.END_BARE
                regions.append(Region(band, snap(gx0 - need), gx0, gate.left, gate.left in needs,
                                      gate.device.w, None, gate))
            else:
                before = gates[index - 1]
                bx1 = snap(before.x + before.half)
                if before.right == gate.left and not gate.broken:
                    regions.append(Region(band, bx1, gx0, gate.left, gate.left in needs,
                                          min(before.device.w, gate.device.w), before, gate))
                else:
                    end_left = rules.END_CONTACT if before.right in needs else rules.END_BARE
                    end_right = rules.END_CONTACT if gate.left in needs else rules.END_BARE
                    regions.append(Region(band, bx1, snap(bx1 + end_left), before.right,
                                          before.right in needs, before.device.w, before, None))
                    regions.append(Region(band, snap(gx0 - end_right), gx0, gate.left,
                                          gate.left in needs, gate.device.w, None, gate))
            if index == len(gates) - 1:
                need = rules.END_CONTACT if gate.right in needs else rules.END_BARE
                regions.append(Region(band, gx1, snap(gx1 + need), gate.right, gate.right in needs,
                                      gate.device.w, gate, None))
                right_end = max(right_end, snap(gx1 + need))
        row.regions[band] = regions
    row.width = snap(right_end + rules.EDGE)
    return row


def _between(before, gate, needs, corridor=0.0):
    """Least distance from one gate's right edge to the next gate's left edge in a band."""
    if before.right == gate.left and not corridor:
        return rules.SHARED_CONTACT if gate.left in needs else rules.SHARED_BARE
    left = rules.END_CONTACT if before.right in needs else rules.END_BARE
    right = rules.END_CONTACT if gate.left in needs else rules.END_BARE
    return left + max(rules.DIFF_SPACE, corridor) + right


def shift(row, dx):
    for slot in row.slots:
        for band in ("n", "p"):
            if slot[band] is not None:
                slot[band].x = slot[band].x + dx
    for regions in row.regions.values():
        for region in regions:
            region.x0, region.x1 = snap(region.x0 + dx), snap(region.x1 + dx)


# -----------------------------------------------------------------------------
# Rows of the cell
# -----------------------------------------------------------------------------

def candidates(devices, ports, keep=12, pitch=0.0, corridor=0.0):
    """Ways to split the stages between the rows and to mirror them, narrowest first.

    Each candidate is (rows, width in um, nets crossing between the rows), with
    every row drawn from the left edge; offsets are chosen later, against the
    crossing nets. A pitch spreads the gates of every row (see columns).
    """
    needs = contact_needs(devices, ports)
    by_stage = defaultdict(list)
    for device in devices:
        by_stage[device.stage].append(device)
    numbers = sorted(by_stage)
    ordered = {number: order_stage(by_stage[number]) for number in numbers}

    found = []
    for assignment in itertools.product((0, 1), repeat=len(numbers)):
        if len(numbers) > 1 and len(set(assignment)) == 1:
            continue
        per_row = []
        for index in (0, 1):
            chosen = [ordered[number] for number, side in zip(numbers, assignment) if side == index]
            options = []
            for mirrors in itertools.product((False, True), repeat=len(chosen)):
                parts = [mirrored(slots) if mirror else _copy(slots) for slots, mirror in zip(chosen, mirrors)]
                shared = sum(_shares(a, b) for a, b in zip(parts, parts[1:]))
                starts = tuple(itertools.accumulate(len(part) for part in parts[:-1]))
                row = Row(index, [slot for part in parts for slot in part], starts=starts)
                # corridors break the diffusion between stages, so every mirroring is kept
                if corridor:
                    shared = 0
                options.append((-shared, mirrors, columns(row, needs, pitch, corridor) if row.slots else row))
            best_share = min(option[0] for option in options)
            per_row.append([option[2] for option in options if option[0] == best_share])
        for lower, upper in itertools.product(*per_row):
            rows = [_clone(lower), _clone(upper)]
            widest = max(row.width for row in rows)
            sites = max(1, math.ceil(widest / SITE - 1e-6))
            found.append(((sites, _crossings(rows), assignment, len(found)), rows, snap(sites * SITE)))
    found.sort(key=lambda item: item[0])
    kept, per_width = [], defaultdict(int)
    for key, rows, width in found:
        per_width[key[0]] += 1
        if per_width[key[0]] <= keep:
            kept.append((rows, width, key[1]))
    return kept


def widened(rows, width, sites):
    """The same rows in a cell a number of sites wider."""
    return rows, snap(width + sites * SITE)


def offsets(row, width):
    """Every shift of a row in the cell on the 10 nm grid, centred first."""
    slack = int(round((width - row.width) * 1000))
    if not row.slots or slack <= 0:
        return [0]
    steps = list(range(0, slack + 1, 10))
    if steps[-1] != slack:
        steps.append(slack)
    return sorted(steps, key=lambda step: (abs(2 * step - slack), step))


def _clone(row):
    copied = Row(row.index, _copy(row.slots), {}, row.width, row.starts)
    mapping = {}
    for old, new in zip(row.slots, copied.slots):
        for band in ("n", "p"):
            if old[band] is not None:
                new[band].x = old[band].x
                new[band].broken = old[band].broken
                mapping[id(old[band])] = new[band]
    for band, regions in row.regions.items():
        copied.regions[band] = [Region(r.band, r.x0, r.x1, r.net, r.contacted, r.height,
                                       mapping.get(id(r.left)) if r.left is not None else None,
                                       mapping.get(id(r.right)) if r.right is not None else None)
                                for r in regions]
    return copied


def shifted(row, dx):
    copied = _clone(row)
    shift(copied, dx)
    return copied


def _copy(slots):
    return [{band: (Gate(slot[band].device, slot[band].flip) if slot[band] is not None else None)
             for band in ("n", "p")} for slot in slots]


def _crossings(rows):
    nets = [set() for _ in rows]
    for row, found in zip(rows, nets):
        for slot in row.slots:
            for gate in slot.values():
                if gate is not None:
                    found.update((gate.device.d, gate.device.g, gate.device.s))
    return len((nets[0] & nets[1]) - {"VGND", "VPWR"})
