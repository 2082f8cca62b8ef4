# =============================================================================
# geometry.py                Shapes of a retargeted cell, in nm
# =============================================================================

from dataclasses import dataclass, field

from .. import template
from . import rules

HEIGHT = round(template.CELL_HEIGHT * 1000)
MIDDLE = HEIGHT // 2


def nm(value):
    return int(round(value * 1000))


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x0 > self.x1 or self.y0 > self.y1:
            raise ValueError(f"inverted box {self}")

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def mirrored(self):
        return Box(self.x0, HEIGHT - self.y1, self.x1, HEIGHT - self.y0)

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def centred(x, y, width, height=None):
    height = width if height is None else height
    return Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


@dataclass
class Shape:
    layer: str
    box:   Box
    net:   str = ""


@dataclass
class Label:
    layer: str
    x:     int
    y:     int
    text:  str


@dataclass
class Drawing:
    name:   str
    width:  int
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, shape_box, net=""):
        self.shapes.append(Shape(layer, shape_box, net))

    def copy(self):
        """A drawing whose shape and label lists can grow apart from this one's."""
        return Drawing(self.name, self.width, [Shape(s.layer, s.box, s.net) for s in self.shapes],
                       [Label(l.layer, l.x, l.y, l.text) for l in self.labels])

    def on(self, layer, net=None):
        return [shape for shape in self.shapes if shape.layer == layer and (net is None or shape.net == net)]


# -----------------------------------------------------------------------------
# Row frame
# -----------------------------------------------------------------------------

def in_row(row_index, shape_box):
    """A box drawn in the lower row's frame, placed in its row."""
    return shape_box.mirrored() if row_index == 1 else shape_box


def band_span(band, width):
    if band == "n":
        return nm(rules.N_BASE), nm(rules.N_BASE) + width
    return nm(rules.P_TOP) - width, nm(rules.P_TOP)


def frame(drawing):
    """Rails, wells, implants and markers common to every cell."""
    width = drawing.width
    half = nm(template.RAIL_WIDTH) // 2
    li_half = nm(template.LI_RAIL) // 2
    for centre, net in ((0, "VGND"), (HEIGHT, "VGND"), (MIDDLE, "VPWR")):
        drawing.add("met1", Box(0, centre - half, width, centre + half), net)
    for centre in (0, HEIGHT):
        drawing.add("li1", Box(0, centre - li_half, width, centre + li_half), "VGND")
        for x in rail_contacts(0, width):
            drawing.add("mcon", centred(x, centre, nm(rules.MCON)), "VGND")

    beyond = nm(template.NWELL_BEYOND)
    drawing.add("nwell", Box(-beyond, nm(template.NWELL_BOTTOM), width + beyond, nm(template.NWELL_TOP)), "VPB")
    drawing.add("nsdm", Box(0, -190, width, 1015))
    drawing.add("nsdm", Box(0, HEIGHT - 1015, width, HEIGHT + 190))
    drawing.add("psdm", Box(0, 1355, width, HEIGHT - 1355))
    drawing.add("hvtp", Box(0, 1250, width, HEIGHT - 1250))
    drawing.add("areaid.sc", Box(0, 0, width, HEIGHT))
    drawing.add("boundary", Box(0, 0, width, HEIGHT))


def rail_contacts(x0, x1):
    """Centres of rail mcon on the 0.46 um pitch that fit wholly in [x0, x1]."""
    pitch, size = nm(template.MCON_PITCH), nm(rules.MCON)
    first = pitch // 2
    return [x for x in range(first, x1, pitch) if x - size // 2 >= x0 and x + size // 2 <= x1]
