# =============================================================================
# rails.py                   Rail ownership check on built cells
# =============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from jorel.template import (
    CELL_HEIGHT,
    LAYERS,
    LOW_SUPPLY,
    POWER_NETS,
    RAIL_BAND,
    RAIL_WIDTH,
    RAILS,
)

PREFIX   = "rail ownership:"
SUPPLIES = frozenset(POWER_NETS) | {LOW_SUPPLY}

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

# The template stops at met2. The layers above are traced only so that a
# low supply carried up out of its own layers can be seen.
UPPER_LAYERS = {
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3.label": (70, 5),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4.label": (71, 5),
    "via4":       (71, 44),
    "met5":       (72, 20),
    "met5.label": (72, 5),
}

# cut, lower conductor, upper conductor
CONNECTIONS = (
    ("licon", "diff", "li1"),
    ("licon", "poly", "li1"),
    ("mcon",  "li1",  "met1"),
    ("via",   "met1", "met2"),
    ("via2",  "met2", "met3"),
    ("via3",  "met3", "met4"),
    ("via4",  "met4", "met5"),
)

LABELLED    = ("li1", "met1", "met2", "met3", "met4", "met5")
LOW_LAYERS  = ("diff", "poly", "licon", "li1", "mcon", "met1", "via", "met2")
TRACED      = LOW_LAYERS + ("via2", "met3", "via3", "met4", "via4", "met5")
RAIL_LAYER  = "met1"
ENTRY       = "met2"

# The source diffusion of a VDDL-fed pfet lies in the p band, which reaches
# into the VPWR rail band, so only the wiring layers are held out of the bands.
BAND_LAYERS = ("li1", "mcon", "met1", "via", "met2")


def layer_spec(name):
    if name in LAYERS:
        return LAYERS[name]
    return UPPER_LAYERS[name]


# -----------------------------------------------------------------------------
# Cell frame
# -----------------------------------------------------------------------------

class Frame:

    def __init__(self, dbu, width):
        self.dbu   = dbu
        self.width = width

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def um(self, value):
        return um_text(value * self.dbu)

    def point(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)})"

    def box(self, box):
        return f"{self.point(box.p1)}-{self.point(box.p2)}"

    def band(self, centre):
        reach  = self.to_dbu(RAIL_BAND)
        middle = self.to_dbu(centre)
        return kdb.Box(-self.width, middle - reach, 2 * self.width, middle + reach)

    def rail(self, centre):
        half   = self.to_dbu(RAIL_WIDTH / 2)
        middle = self.to_dbu(centre)
        return kdb.Box(0, middle - half, self.width, middle + half)


def um_text(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def within(shapes, box):
    part = shapes & kdb.Region(box)
    if not part.is_empty():
        return part.bbox()
    edges = shapes.edges() & kdb.Region(box)
    if not edges.is_empty():
        return edges.bbox()
    return shapes.bbox() & box


def net_name(labels):
    if not labels:
        return "unlabelled net"
    return "+".join(sorted(labels))


# -----------------------------------------------------------------------------
# Reading the cell
# -----------------------------------------------------------------------------

def read_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        return None, None, [f"{PREFIX} {path}: no such file"]

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split("\n")[0]
        return None, None, [f"{PREFIX} {path}: cannot read as GDS ({reason})"]

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            return None, None, [f"{PREFIX} {path}: no cell named {cell_name}"]
    else:
        tops = layout.top_cells()
        named = [top for top in tops if top.name == path.stem]
        if len(tops) == 1:
            cell = tops[0]
        elif named:
            cell = named[0]
        elif not tops:
            return None, None, [f"{PREFIX} {path}: no cells"]
        else:
            names = ", ".join(sorted(top.name for top in tops))
            return None, None, [f"{PREFIX} {path}: several top cells ({names}), name one"]

    # Judge a flat copy, so every net and shape lives in the one top circuit.
    flat = kdb.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(True)
    return flat, top, []


def frame_of(layout, cell):
    spec = LAYERS["boundary"]
    boundary = cell.bbox_per_layer(layout.layer(*spec))
    if boundary.empty():
        return None, [f"{PREFIX} {cell.name}: no cell boundary on {spec[0]}/{spec[1]}"]

    frame = Frame(layout.dbu, boundary.right)
    if boundary.height() != frame.to_dbu(CELL_HEIGHT):
        return None, [
            f"{PREFIX} {cell.name}: cell is {frame.um(boundary.height())} um high,"
            f" the frame is {CELL_HEIGHT} um"
        ]
    if boundary.left != 0 or boundary.bottom != 0:
        return None, [
            f"{PREFIX} {cell.name}: boundary starts at {frame.point(boundary.p1)},"
            " not at the origin"
        ]
    return frame, []


# -----------------------------------------------------------------------------
# Net tracing
# -----------------------------------------------------------------------------

class Nets:

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell   = cell
        self.l2n    = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}

        def drawn(name):
            return self.l2n.make_layer(layout.layer(*layer_spec(name)), name)

        for name in TRACED:
            if name != "diff":
                self.layers[name] = drawn(name)

        # Take the gates out of the diffusion so that source and drain stay
        # apart. Without this every transistor shorts its own terminals.
        diffusion = self.l2n.make_layer(layout.layer(*LAYERS["diff"]), "diff.drawn")
        tap       = self.l2n.make_layer(layout.layer(*LAYERS["tap"]), "tap")
        self.layers["diff"] = (diffusion + tap) - self.layers["poly"]
        self.l2n.register(self.layers["diff"], "diff")

        for name in TRACED:
            if not name.startswith(("licon", "mcon", "via")):
                self.l2n.connect(self.layers[name])
        for cut, lower, upper in CONNECTIONS:
            self.l2n.connect(self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[lower])
            self.l2n.connect(self.layers[cut], self.layers[upper])

        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)

        self.labels = {}
        self.places = {}
        self.stray  = []
        self.count  = 0
        for name in LABELLED:
            self._attach_labels(name)

        self.nets = list(self.circuit.each_net()) if self.circuit else []
        self._shapes = {}

    def _attach_labels(self, name):
        index = self.layout.find_layer(*layer_spec(name + ".label"))
        if index is None:
            return
        for shape in self.cell.shapes(index).each(kdb.Shapes.STexts):
            self.count += 1
            text = shape.text_string
            place = shape.text_pos
            net = self.l2n.probe_net(self.layers[name], place)
            if net is None:
                self.stray.append((text, name, place))
                continue
            key = net.cluster_id
            self.labels.setdefault(key, set()).add(text)
            self.places.setdefault(key, {}).setdefault(text, (name, place))

    def labels_of(self, net):
        return self.labels.get(net.cluster_id, set())

    def shapes(self, net, layer):
        key = (net.cluster_id, layer)
        if key not in self._shapes:
            self._shapes[key] = self.l2n.shapes_of_net(net, self.layers[layer], True)
        return self._shapes[key]


# -----------------------------------------------------------------------------
# Faults
# -----------------------------------------------------------------------------

def label_faults(nets, frame):
    faults = []
    for text, layer, place in nets.stray:
        faults.append(
            f"{PREFIX} label {text} on {layer} at {frame.point(place)} is on no {layer} shape"
        )

    for net in nets.nets:
        labels = nets.labels_of(net)
        if len(labels) < 2 or not labels & SUPPLIES:
            continue
        places = nets.places[net.cluster_id]
        where = ", ".join(
            f"{text} on {places[text][0]} at {frame.point(places[text][1])}"
            for text in sorted(labels)
        )
        faults.append(f"{PREFIX} short between {' and '.join(sorted(labels))} ({where})")
    return faults


def rail_faults(nets, frame):
    faults = []
    for centre, owner in RAILS:
        band_box = frame.band(centre)
        band = kdb.Region(band_box)
        rail = kdb.Region(frame.rail(centre))
        place = f"y = {um_text(centre)}"

        # met1 rail whole and owned
        carriers = []
        covered = kdb.Region()
        for net in nets.nets:
            metal = nets.shapes(net, RAIL_LAYER)
            if (metal & rail).is_empty():
                continue
            carriers.append(net.cluster_id)
            if owner in nets.labels_of(net):
                covered += metal

        if not carriers:
            faults.append(f"{PREFIX} {RAIL_LAYER} {owner} rail at {place} is missing")
        elif not covered.is_empty():
            rail_box = frame.rail(centre)
            for gap in (rail - covered).each_merged():
                box = gap.bbox()
                if box.bottom == rail_box.bottom and box.top == rail_box.top:
                    faults.append(
                        f"{PREFIX} {RAIL_LAYER} {owner} rail at {place} is broken"
                        f" at x = {frame.um(box.left)} .. {frame.um(box.right)}"
                    )
                else:
                    faults.append(
                        f"{PREFIX} {RAIL_LAYER} {owner} rail at {place} is narrower"
                        f" than {RAIL_WIDTH} um at {frame.box(box)}"
                    )

        # met1 band
        for net in nets.nets:
            labels = nets.labels_of(net)
            if labels == {owner}:
                continue
            reach = nets.shapes(net, RAIL_LAYER).interacting(band)
            if reach.is_empty():
                continue
            if net.cluster_id in carriers:
                faults.append(
                    f"{PREFIX} {RAIL_LAYER} {owner} rail at {place} carries {net_name(labels)}"
                )
            else:
                faults.append(
                    f"{PREFIX} {RAIL_LAYER} {net_name(labels)} in the {owner} rail band"
                    f" ({place}) at {frame.box(within(reach, band_box))}"
                )

        # li1 band, where a signal may cross through a gap
        for net in nets.nets:
            labels = nets.labels_of(net)
            if not (labels & SUPPLIES) - {owner}:
                continue
            reach = nets.shapes(net, "li1").interacting(band)
            if reach.is_empty():
                continue
            faults.append(
                f"{PREFIX} li1 {net_name(labels)} in the {owner} rail band"
                f" ({place}) at {frame.box(within(reach, band_box))}"
            )
    return faults


def low_supply_faults(nets, frame):
    faults = []
    low = [
        net for net in nets.nets
        if (nets.labels_of(net) & SUPPLIES) == {LOW_SUPPLY}
    ]
    bands = [(centre, owner, frame.band(centre)) for centre, owner in RAILS]
    middle = RAILS[1][0]
    left = kdb.Region(kdb.Box(-frame.width, -frame.width, 0, 3 * frame.width))
    right = kdb.Region(kdb.Box(frame.width, -frame.width, 2 * frame.width, 3 * frame.width))

    for net in low:
        name = net_name(nets.labels_of(net))
        if nets.shapes(net, ENTRY).is_empty():
            extent = kdb.Box()
            for layer in TRACED:
                extent += nets.shapes(net, layer).bbox()
            faults.append(
                f"{PREFIX} {name} at {frame.box(extent)} does not enter on {ENTRY}"
            )

        for layer in TRACED:
            shapes = nets.shapes(net, layer)
            if shapes.is_empty():
                continue

            if layer not in LOW_LAYERS:
                faults.append(
                    f"{PREFIX} {layer} {name} at {frame.box(shapes.bbox())},"
                    f" above {ENTRY}"
                )
                continue

            # The entry bar must cross the middle rail, one layer above it.
            for centre, owner, band in bands:
                if layer not in BAND_LAYERS or (layer == ENTRY and centre == middle):
                    continue
                reach = shapes.interacting(kdb.Region(band))
                if not reach.is_empty():
                    faults.append(
                        f"{PREFIX} {layer} {name} in the {owner} rail band"
                        f" (y = {um_text(centre)}) at {frame.box(within(reach, band))}"
                    )

            for side, edge in (("left", left), ("right", right)):
                reach = shapes.interacting(edge)
                if not reach.is_empty():
                    faults.append(
                        f"{PREFIX} {layer} {name} touches the {side} cell side"
                        f" at {frame.box(reach.bbox())}"
                    )
    return faults


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def check(gds_path, cell_name=None):
    layout, cell, faults = read_cell(gds_path, cell_name)
    if faults:
        return faults

    frame, faults = frame_of(layout, cell)
    if faults:
        return faults

    nets = Nets(layout, cell)
    if nets.count == 0:
        layers = ", ".join(LABELLED[:-1]) + " or " + LABELLED[-1]
        return [f"{PREFIX} {cell.name}: no labels on {layers}"]

    faults += label_faults(nets, frame)
    faults += rail_faults(nets, frame)
    faults += low_supply_faults(nets, frame)

    # A fault seen from both the rail and the VDDL side is reported once.
    return list(dict.fromkeys(faults))


def default_paths(cells=None, root="."):
    folder = Path(root) / "build" / "gds"
    if cells:
        return [folder / f"{cell}.gds" for cell in cells]
    return sorted(folder.glob("*.gds"))


def main(argv=None, cells=None):
    parser = argparse.ArgumentParser(
        prog="jorel check-rails",
        description="Check that the rails carry their own nets and VDDL stays off them.",
    )
    parser.add_argument("gds", nargs="*", help="GDS files (default: build/gds/*.gds)")
    parser.add_argument("--cell", help="cell to judge when a file holds several")
    options = parser.parse_args(argv)

    paths = [Path(path) for path in options.gds] or default_paths(cells)
    if not paths:
        print(f"{PREFIX} no GDS to check under build/gds")
        return 1

    failed = False
    for path in paths:
        faults = check(path, options.cell)
        name = options.cell or path.stem
        for fault in faults:
            print(fault)
        if faults:
            failed = True
            print(f"{PREFIX} {len(faults)} faults in {name}")
        else:
            print(f"{name}: rails owned")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
