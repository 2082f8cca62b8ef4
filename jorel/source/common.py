# =============================================================================
# common.py                  Shared PDKMaster helpers for source cells
# =============================================================================

import importlib
import importlib.util
import sys
from collections import deque
from functools import cache
from types import SimpleNamespace

import klayout.db as kdb
from c4m.flexcell import activecolumnscell as _acc
from pdkmaster.io.klayout import export2db
from pdkmaster.technology import geometry as _geo

from . import SourceError

# -----------------------------------------------------------------------------
# Names
# -----------------------------------------------------------------------------

LIBRARY_NAME = "jorel_source"

# flexcell supply names and their device table names
SUPPLY_NAMES = {
    "vss":  "VGND",
    "vdd":  "VPWR",
    "vddl": "VDDL",
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# every source device is drawn at flexcell's minimum width (0.84 um)
W_SIZE = "min"

MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}

BANDS = {
    "nfet_01v8": "n",
    "pfet_01v8": "p",
}

BODIES = {
    "n": "VNB",
    "p": "VPB",
}

# rails that sources are traced from, by device table name
BAND_SUPPLIES = {
    "n": ("VGND",),
    "p": ("VPWR", "VDDL"),
}

# flexcell nets allowed on the body of each band
BAND_BULKS = {
    "n": ("vss",),
    "p": ("vdd", "vddl"),
}

# -----------------------------------------------------------------------------
# Geometry (um)
# -----------------------------------------------------------------------------

DBU              = 0.001

# strip read beside each gate for the net of its diffusion
PROBE_WIDTH      = 0.005

# drawn gate against circuit w and l
MATCH_TOLERANCE  = 0.0015


# -----------------------------------------------------------------------------
# Factory
# -----------------------------------------------------------------------------

PDK = "c4m.pdk.sky130"


@cache
def pdk():
    """The technology and standard-cell factory of c4m-pdk-sky130, without its IO library.

    The package's __init__ imports its io module, which builds the whole IO
    gallery at import, the longest step of a source build and one that no
    source cell uses. Its pdkmaster and stdcell modules are loaded here under a package
    entry whose __init__ does not run, and the entry is then removed, so a
    later import of the package runs its __init__ and reuses both modules.
    """
    if PDK in sys.modules:
        package = sys.modules[PDK]
        return SimpleNamespace(tech=package.tech, gds_layers=package.gds_layers,
                               stdcellcanvas=package.stdcellcanvas, StdCellFactory=package.StdCellFactory)
    spec = importlib.util.find_spec(PDK)
    if spec is None:
        raise SourceError(f"{PDK} is not installed")
    stub = importlib.util.module_from_spec(spec)
    sys.modules[PDK] = stub
    try:
        technology = importlib.import_module(f"{PDK}.pdkmaster")
        stdcell = importlib.import_module(f"{PDK}.stdcell")
    finally:
        if sys.modules.get(PDK) is stub:
            del sys.modules[PDK]
    return SimpleNamespace(tech=technology.tech, gds_layers=technology.gds_layers,
                           stdcellcanvas=stdcell.stdcellcanvas, StdCellFactory=stdcell.StdCellFactory)


@cache
def factory():
    # The PDK is loaded here rather than when the package is imported.
    sky130 = pdk()
    from pdkmaster.design import library as _lbry

    library = _lbry.RoutingGaugeLibrary(
        name=LIBRARY_NAME, tech=sky130.tech,
        routinggauge=sky130.stdcellcanvas.routinggauge,
    )
    return sky130.StdCellFactory(lib=library)


def build_cell(name, cell_class):
    return factory().getcreate_cell(name=name, cell_class=cell_class)


def table_net(name):
    return SUPPLY_NAMES.get(name, name)


# -----------------------------------------------------------------------------
# Drawn cells (um)
# -----------------------------------------------------------------------------

# Layer names follow the canvas, where metal1 is li and metal2 is met1.

# gate to gate, one placement grid step
PITCH        = 0.76

# Poly contacts of n and shared gates sit on the low row, those of p gates on
# the high row. The high row keeps the 0.11 space of a poly contact to the p
# implant, which starts at 2.70.
LOW_ROW      = 1.90
HIGH_ROW     = 2.45

# span that every pin covers at least
PIN_BOTTOM   = 1.90
PIN_TOP      = 3.95


class DrawnCell(_acc.ActiveColumnsCellFrame):
    # ActiveColumnsCell routes in poly and metal1 only, which is too little for
    # the latch nets that run to far columns in one row. The devices are placed
    # and wired directly on its canvas frame instead, with metal2 tracks, from
    # the floorplan of the cell module in plan.

    plan = None

    def __init__(self, *, name, fab):
        super().__init__(name=name, fab=fab)

        self.terminals = {}
        self.gate_poly = {}
        self.build_circuit()
        self.draw_diffusion()
        self.draw_gates()
        self.draw_routing()
        self.set_width(width=PITCH*len(self.plan.N_DIFFUSIONS))

    # -------------------------------------------------------------------------
    # Circuit
    # -------------------------------------------------------------------------

    def build_circuit(self):
        canvas = self.canvas
        circuit = self.circuit

        self.nets = {"vdd": self.vdd, "vss": self.vss}
        for name in self.plan.EXTERNAL_NETS:
            self.nets[name] = circuit.new_net(name=name, external=True)
        for name in self.plan.INTERNAL_NETS:
            self.nets[name] = circuit.new_net(name=name, external=False)

        self.bands = {
            "n": (canvas.nmos, canvas._nmos_min_w, self.plan.N_DIFFUSIONS, self.plan.N_GATES),
            "p": (canvas.pmos, canvas._pmos_min_w, self.plan.P_DIFFUSIONS, self.plan.P_GATES),
        }
        places = {}
        drawn = []
        for band, (_, _, diffusions, gates) in self.bands.items():
            for column, name in enumerate(gates):
                if name is not None:
                    places[name] = (band, diffusions[column], diffusions[column + 1])
                    drawn.append(name)
        if sorted(drawn) != sorted(self.plan.DEVICES):
            raise SourceError(f"{self.plan.NAME}: floorplan does not hold every device once")

        # Source and drain are connected as drawn, left to right.
        self.devices = {}
        for name, (drain, gate, source) in self.plan.DEVICES.items():
            band, left, right = places[name]
            if {left, right} != {drain, source}:
                raise SourceError(f"{self.plan.NAME}: {name} is drawn between {left} and {right}")
            mos, width, _, _ = self.bands[band]
            instance = circuit.instantiate(mos, name=name, l=canvas.l, w=width)
            bulk = self.vss if band == "n" else self.vdd
            self.nets[gate].childports += instance.ports["gate"]
            self.nets[left].childports += instance.ports["sourcedrain1"]
            self.nets[right].childports += instance.ports["sourcedrain2"]
            bulk.childports += instance.ports["bulk"]
            self.devices[name] = instance

    # -------------------------------------------------------------------------
    # Diffusion
    # -------------------------------------------------------------------------

    def band_style(self, band):
        canvas = self.canvas
        if band == "n":
            return {
                "implant":            canvas._nimplant,
                "implant_enclosure":  canvas._min_nsd_enc,
                "well":               canvas._pwell,
                "well_net":           self.pwell_net,
            }
        return {
            "implant":            canvas._pimplant,
            "implant_enclosure":  canvas._min_psd_enc,
            "well":               canvas._nwell,
            "well_net":           self.nwell_net,
        }

    def active_span(self, band):
        canvas = self.canvas
        if band == "n":
            bottom = self.ac_canvas._nact_bottom
            return bottom, bottom + canvas._nmos_min_w
        top = self.ac_canvas._pact_top
        return top - canvas._pmos_min_w, top

    def contact_edges(self, band, name):
        # Signal contacts keep the rail space, supply contacts merge into
        # their rail.
        canvas = self.canvas
        vss_top = canvas._m1_vssrail_width
        vdd_bottom = canvas._cell_height - canvas._m1_vddrail_width
        if name == "vss":
            return {"top_top": vss_top}
        if name == "vdd":
            return {"top_bottom": vdd_bottom}
        if band == "n":
            return {"top_bottom": vss_top + canvas._min_m1vssrail_space}
        return {"top_top": vdd_bottom - canvas._min_m1vddrail_space}

    def add_terminal(self, name, x, layout):
        box = layout.bounds(mask=self.canvas._metal1.mask)
        self.terminals.setdefault(name, []).append((x, box))

    def draw_diffusion(self):
        canvas = self.canvas
        layouter = self.layouter
        active = canvas._active
        contact = canvas._contact
        half_contact = 0.5*self.ac_canvas._actcont_width
        half_gate = 0.5*canvas.l

        for band, (_, _, diffusions, gates) in self.bands.items():
            style = self.band_style(band)
            bottom, top = self.active_span(band)

            # transistors
            for column, name in enumerate(gates):
                if name is None:
                    continue
                instance = self.devices[name]
                box = layouter.inst_layout(inst=instance).bounds(mask=active.mask)
                placed = layouter.place(
                    instance, x=PITCH*(column + 1), y=bottom - box.bottom,
                )
                self.gate_poly[name] = placed.bounds(mask=canvas._poly.mask)

            # source and drain regions
            for column, name in enumerate(diffusions):
                x = PITCH*(column + 0.5)

                left = x - half_contact
                if column > 0:
                    if gates[column - 1] is not None:
                        left = x - 0.5*PITCH + half_gate
                    elif diffusions[column - 1] == name:
                        left = x - PITCH
                right = x + half_contact
                if column < len(gates):
                    if gates[column] is not None:
                        right = x + 0.5*PITCH - half_gate
                    elif diffusions[column + 1] == name:
                        right = x + PITCH
                layouter.add_wire(
                    net=self.nets[name], wire=active, shape=_geo.Rect(
                        left=left, bottom=bottom, right=right, top=top,
                    ), **style,
                )

                if name in self.plan.SERIES_NETS:
                    continue
                supply = name in ("vss", "vdd")
                layout = layouter.add_wire(
                    net=self.nets[name], wire=contact, x=x, y=0.0,
                    well_net=style["well_net"],
                    bottom=active, bottom_implant=style["implant"],
                    bottom_implant_enclosure=style["implant_enclosure"],
                    bottom_well=style["well"], bottom_enclosure="tall",
                    bottom_bottom=bottom, bottom_top=top,
                    top_enclosure="wide" if supply else "tall",
                    **self.contact_edges(band, name),
                )
                if not supply:
                    self.add_terminal(name, x, layout)

    # -------------------------------------------------------------------------
    # Gates
    # -------------------------------------------------------------------------

    def draw_gates(self):
        canvas = self.canvas
        layouter = self.layouter
        poly = canvas._poly
        contact = canvas._contact

        for column, (n_name, p_name) in enumerate(zip(self.plan.N_GATES, self.plan.P_GATES)):
            x = PITCH*(column + 1)
            n_gate = None if n_name is None else self.plan.DEVICES[n_name][1]
            p_gate = None if p_name is None else self.plan.DEVICES[p_name][1]

            # gate net, row, and the devices the poly reaches
            if n_gate is not None and n_gate == p_gate:
                pads = [(n_gate, LOW_ROW, (n_name, p_name))]
            else:
                pads = []
                if n_gate is not None:
                    pads.append((n_gate, LOW_ROW, (n_name,)))
                if p_gate is not None:
                    pads.append((p_gate, HIGH_ROW, (p_name,)))

            for gate, y, names in pads:
                net = self.nets[gate]
                layout = layouter.add_wire(
                    net=net, wire=contact, x=x, y=y, bottom=poly,
                    bottom_enclosure="tall", top_enclosure="tall",
                )
                self.add_terminal(gate, x, layout)

                boxes = [self.gate_poly[name] for name in names]
                layouter.add_wire(net=net, wire=poly, shape=_geo.Rect(
                    left=x - 0.5*canvas.l,
                    bottom=min(y, *(box.top for box in boxes)),
                    right=x + 0.5*canvas.l,
                    top=max(y, *(box.bottom for box in boxes)),
                ))

    # -------------------------------------------------------------------------
    # Routing
    # -------------------------------------------------------------------------

    def draw_routing(self):
        canvas = self.canvas
        layouter = self.layouter
        metal1 = canvas._metal1
        via1 = canvas._via1
        metal2 = canvas._metal2
        half_width = 0.5*self.ac_canvas._m1col_width

        for name, terminals in self.terminals.items():
            net = self.nets[name]
            track = self.plan.TRACKS.get(name)

            # one metal1 stub per column, down or up to the track
            stubs = {}
            for x, box in terminals:
                low, high = stubs.get(x, (box.bottom, box.top))
                stubs[x] = (min(low, box.bottom), max(high, box.top))
            if track is not None:
                for x, (low, high) in stubs.items():
                    stubs[x] = (min(low, track - half_width), max(high, track + half_width))
            elif len(stubs) > 1:
                raise SourceError(f"{self.plan.NAME}: net {name} spans columns but has no track")

            pin_x = None
            if name in self.plan.PIN_COLUMNS:
                pin_x = min(stubs) if self.plan.PIN_COLUMNS[name] == "first" else max(stubs)
                low, high = stubs[pin_x]
                stubs[pin_x] = (min(low, PIN_BOTTOM), max(high, PIN_TOP))

            for x, (low, high) in stubs.items():
                shape = _geo.Rect(
                    left=x - half_width, bottom=low, right=x + half_width, top=high,
                )
                pin = canvas._metal1pin if x == pin_x else None
                layouter.add_wire(net=net, wire=metal1, pin=pin, shape=shape)

            if track is None:
                continue
            for x in stubs:
                pad = layouter.add_wire(
                    net=net, wire=via1, x=x, y=track,
                    bottom_enclosure="tall", top_enclosure="wide",
                ).bounds(mask=metal2.mask)
            layouter.add_wire(net=net, wire=metal2, shape=_geo.Rect(
                left=min(stubs) - 0.5*pad.width, bottom=pad.bottom,
                right=max(stubs) + 0.5*pad.width, top=pad.top,
            ))


# -----------------------------------------------------------------------------
# SPICE
# -----------------------------------------------------------------------------

def instance_nets(instance, circuit):
    nets = {}
    for net in circuit.nets:
        for port in net.childports:
            if getattr(port, "inst", None) is instance:
                nets[port.name] = net.name
    return nets


def spice_netlist(name, circuit):
    ports = [net.name for net in circuit.nets if net.external]
    lines = [
        f"* {name} source circuit",
        "",
        f".subckt {name} {' '.join(ports)}",
    ]
    for instance in circuit.instances:
        model = MODELS.get(instance.prim.name)
        if model is None:
            raise SourceError(
                f"{name}: no SPICE model for device {instance.name}"
                f" ({instance.prim.name})"
            )
        nets = instance_nets(instance, circuit)
        terminals = " ".join(
            nets[port] for port in ("sourcedrain1", "gate", "sourcedrain2", "bulk")
        )
        width  = instance.params["w"]
        length = instance.params["l"]
        lines.append(
            f"X{instance.name} {terminals} {model} w={width:.3f} l={length:.3f}"
        )
    lines += [".ends", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# GDS
# -----------------------------------------------------------------------------

def gds_layout(name, layout):
    sky130 = pdk()

    pya_layout = export2db(
        layout, gds_layers=sky130.gds_layers, cell_name=name,
        add_pin_label=True,
    )
    boundary = layout.boundary
    top = pya_layout.cell(name)
    top.shapes(pya_layout.layer(*sky130.gds_layers["prBoundary"])).insert(kdb.DBox(
        boundary.left, boundary.bottom, boundary.right, boundary.top,
    ))
    return pya_layout


# -----------------------------------------------------------------------------
# Gate extraction
# -----------------------------------------------------------------------------

def _region(layout, mask, net=None):
    region = kdb.Region()
    for maskshape in layout.filter_polygons(net=net, mask=mask, split=True):
        region.insert(export2db(maskshape.shape).to_itype(DBU))
    return region.merged()


def _net_regions(layout, circuit, mask):
    regions = {}
    for net in circuit.nets:
        region = _region(layout, mask, net=net)
        if not region.is_empty():
            regions[net.name] = region
    return regions


def _touching(regions, box):
    window = kdb.Region(box)
    return sorted(
        name for name, region in regions.items()
        if not (region & window).is_empty()
    )


def _gates(name, circuit, layout):
    sky130 = pdk()

    primitives = sky130.tech.primitives
    poly_mask  = primitives["poly"].mask
    diff_mask  = primitives["difftap"].mask
    nwell_mask = primitives["nwm"].mask

    poly_nets = _net_regions(layout, circuit, poly_mask)
    diff_nets = _net_regions(layout, circuit, diff_mask)
    nwell = _region(layout, nwell_mask)
    channels = _region(layout, poly_mask) & _region(layout, diff_mask)

    probe = round(PROBE_WIDTH/DBU)
    gates = []
    for polygon in channels.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise SourceError(f"{name}: gate at {box.to_dtype(DBU)} is not a rectangle")

        gate_nets = _touching(poly_nets, box)
        left = _touching(diff_nets, kdb.Box(box.left - probe, box.bottom, box.left, box.top))
        right = _touching(diff_nets, kdb.Box(box.right, box.bottom, box.right + probe, box.top))
        if len(gate_nets) != 1 or len(left) != 1 or len(right) != 1:
            raise SourceError(
                f"{name}: gate at {box.to_dtype(DBU)} has gate nets {gate_nets},"
                f" left diffusion {left} and right diffusion {right}"
            )

        # a gate fully covered by n-well is a pfet gate
        in_nwell = (kdb.Region(box) - nwell).is_empty()
        gates.append({
            "band":   "p" if in_nwell else "n",
            "gate":   gate_nets[0],
            "left":   left[0],
            "right":  right[0],
            "x":      0.5*(box.left + box.right)*DBU,
            "w":      box.height()*DBU,
            "l":      box.width()*DBU,
        })

    return sorted(gates, key=lambda gate: (gate["band"], gate["x"]))


# -----------------------------------------------------------------------------
# Source and drain
# -----------------------------------------------------------------------------

def _supply_distance(rows, band):
    # channel hops from each net to a rail of the band
    links = {}
    for row in rows:
        if row["band"] != band:
            continue
        links.setdefault(row["d"], set()).add(row["s"])
        links.setdefault(row["s"], set()).add(row["d"])

    distance = {net: 0 for net in BAND_SUPPLIES[band] if net in links}
    queue = deque(distance)
    while queue:
        net = queue.popleft()
        for other in links[net]:
            if other not in distance:
                distance[other] = distance[net] + 1
                queue.append(other)
    return distance


def _orient(rows):
    # The source is the terminal nearer to the band's rail. When both are
    # equally far (or unconnected) the left diffusion stays the source.
    far = len(rows) + 1
    for band in BODIES:
        distance = _supply_distance(rows, band)
        for row in rows:
            if row["band"] != band:
                continue
            if distance.get(row["d"], far) < distance.get(row["s"], far):
                row["d"], row["s"] = row["s"], row["d"]


# -----------------------------------------------------------------------------
# Device table
# -----------------------------------------------------------------------------

def _devices(name, circuit):
    devices = []
    for instance in circuit.instances:
        band = BANDS.get(instance.prim.name)
        if band is None:
            raise SourceError(
                f"{name}: device {instance.name} is a {instance.prim.name},"
                f" which the device table does not carry"
            )
        nets = instance_nets(instance, circuit)
        if nets["bulk"] not in BAND_BULKS[band]:
            raise SourceError(f"{name}: body of {instance.name} is on {nets['bulk']}")
        devices.append({
            "instance": instance,
            "band":     band,
            "gate":     nets["gate"],
            "ends":     {nets["sourcedrain1"], nets["sourcedrain2"]},
        })
    return devices


def device_table(name, circuit, layout):
    unused = _devices(name, circuit)
    columns = {band: 0 for band in BODIES}
    rows = []
    for gate in _gates(name, circuit, layout):
        match = next((
            device for device in unused
            if device["band"] == gate["band"]
            and device["gate"] == gate["gate"]
            and device["ends"] == {gate["left"], gate["right"]}
        ), None)
        if match is None:
            raise SourceError(
                f"{name}: {gate['band']} gate of {gate['gate']} at x={gate['x']:.3f}"
                f" between {gate['left']} and {gate['right']} matches no device"
            )
        unused.remove(match)

        instance = match["instance"]
        band     = match["band"]
        width    = round(instance.params["w"], 3)
        length   = round(instance.params["l"], 3)
        if (
            abs(width - gate["w"]) > MATCH_TOLERANCE
            or abs(length - gate["l"]) > MATCH_TOLERANCE
        ):
            raise SourceError(
                f"{name}: {instance.name} is drawn {gate['w']:.3f}/{gate['l']:.3f}"
                f" but is {width:.3f}/{length:.3f} in the circuit"
            )

        rows.append({
            "name":   instance.name,
            "model":  instance.prim.name,
            "w":      width,
            "l":      length,
            "d":      table_net(gate["right"]),
            "g":      table_net(gate["gate"]),
            "s":      table_net(gate["left"]),
            "b":      BODIES[band],
            "band":   band,
            "column": columns[band],
            "x":      round(gate["x"], 3),
        })
        columns[band] += 1

    if unused:
        missing = ", ".join(device["instance"].name for device in unused)
        raise SourceError(f"{name}: no drawn gate for {missing}")

    _orient(rows)
    return rows
