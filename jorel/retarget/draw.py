# =============================================================================
# draw.py                    Diffusion, gates and contacts of each row
# =============================================================================

from dataclasses import dataclass, field

from .. import template
from . import rules
from .geometry import Box, band_span, centred, in_row, nm
from .table import RetargetError


@dataclass
class Terminal:
    net:   str
    box:   Box
    row:   int
    band:  str
    kind:  str          # "diff" or "gate"


@dataclass
class RowDevices:
    index:      int
    gates:      list = field(default_factory=list)    # (Gate, band, poly Box in row frame)
    terminals:  list = field(default_factory=list)
    n_top:      int = 0
    p_bottom:   int = 0


def stack(low, high):
    """Centres of the licon that fit between low and high with the diffusion enclosure."""
    size, pitch, margin = nm(rules.LICON), nm(rules.LICON_PITCH), nm(rules.LICON_DIFF_Y)
    room = high - low - 2 * margin
    count = max(1, (room + pitch - size) // pitch)
    total = count * size + (count - 1) * (pitch - size)
    start = low + (high - low - total) // 2
    start -= start % 5
    return [start + size // 2 + index * pitch for index in range(count)]


def draw_row(drawing, row):
    """Draw the devices of one row; returns their gates and diffusion terminals."""
    found = RowDevices(row.index)
    tops, bottoms = [], []
    for band in ("n", "p"):
        for gate in row.gates(band):
            low, high = band_span(band, nm(gate.device.w))
            x0, x1 = nm(gate.x - gate.half), nm(gate.x + gate.half)
            drawing.add("diff", in_row(row.index, Box(x0, low, x1, high)))
            end = nm(rules.POLY_END)
            found.gates.append((gate, band, Box(x0, low - end, x1, high + end)))
            (tops if band == "n" else bottoms).append(high if band == "n" else low)

        for region in row.regions.get(band, []):
            _region(drawing, found, row.index, band, region)
    found.n_top = max(tops, default=nm(rules.N_BASE))
    found.p_bottom = min(bottoms, default=nm(rules.P_TOP))
    return found


def _region(drawing, found, row_index, band, region):
    x0, x1 = nm(region.x0), nm(region.x1)
    sides = [gate for gate in (region.left, region.right) if gate is not None]
    narrow = min(nm(gate.device.w) for gate in sides)
    low, high = band_span(band, narrow)
    drawing.add("diff", in_row(row_index, Box(x0, low, x1, high)))

    # width step kept clear of the narrower gate
    if len(sides) == 2 and region.left.device.w != region.right.device.w:
        step = nm(rules.POLY_DIFF)
        wide = max(sides, key=lambda gate: gate.device.w)
        wide_low, wide_high = band_span(band, nm(wide.device.w))
        if wide is region.left:
            drawing.add("diff", in_row(row_index, Box(x0, wide_low, x1 - step, wide_high)))
        else:
            drawing.add("diff", in_row(row_index, Box(x0 + step, wide_low, x1, wide_high)))

    if not region.contacted:
        return
    size, gap = nm(rules.LICON), nm(rules.LICON_GATE)
    if region.left is None:
        centre = x1 - gap - size // 2
    elif region.right is None:
        centre = x0 + gap + size // 2
    else:
        centre = (x0 + x1) // 2
        centre -= centre % 5
    # a signal strip keeps li1 spacing to the rail that its band faces
    reach = nm(rules.LI_SPACE) + nm(template.LI_RAIL) // 2 + nm(rules.LI_ENCLOSE) - nm(rules.LICON_DIFF_Y)
    lowest, highest = low, high
    if band == "n" and region.net != "VGND":
        lowest = max(low, reach)
    if band == "p" and region.net not in ("VPWR",):
        highest = min(high, nm(2.72) - reach)

    # VDDL li1 must end below the VPWR rail band. The strip reaches 20 nm past
    # the limit given to the licon stack, so the limit sits 25 nm under it.
    if region.net == template.LOW_SUPPLY:
        highest = min(high, nm(2.72) - nm(template.RAIL_BAND) - 25)
        if highest - low < size + 2 * nm(rules.LICON_DIFF_Y):
            raise RetargetError(f"the VDDL diffusion at x {x0 / 1000:g} um has no room for a licon below the rail band")
    ys = stack(lowest, highest)
    for y in ys:
        drawing.add("licon", in_row(row_index, centred(centre, y, size)), region.net)
    enclose = nm(rules.LI_ENCLOSE)
    strip = Box(centre - size // 2, ys[0] - size // 2 - enclose, centre + size // 2, ys[-1] + size // 2 + enclose)
    strip = in_row(row_index, strip)
    drawing.add("li1", strip, region.net)
    found.terminals.append(Terminal(region.net, strip, row_index, band, "diff"))
