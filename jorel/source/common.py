# =============================================================================
# common.py                  Shared PDKMaster helpers for source cells
# =============================================================================

from collections import deque
from functools import cache

import klayout.db as kdb
from pdkmaster.io.klayout import export2db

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


class SourceError(RuntimeError):
    """Raised when a source cell cannot be built or read back."""


# -----------------------------------------------------------------------------
# Factory
# -----------------------------------------------------------------------------

@cache
def factory():
    # The sky130 PDK takes a few seconds to load, so it is imported here
    # rather than when the package is imported.
    from c4m.pdk import sky130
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
    from c4m.pdk import sky130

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
    from c4m.pdk import sky130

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
