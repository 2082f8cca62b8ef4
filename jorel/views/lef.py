# =============================================================================
# lef.py                     LEF abstracts of the cells and the site
# =============================================================================

import re
from pathlib import Path

import klayout.db as db

from .. import template
from .files import write_text

HEIGHT = round(template.CELL_HEIGHT * 1000)   # nm

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "supply": "INOUT"}
USES = {"VPWR": "POWER", "VPB": "POWER", "VDDL": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
METALS = ("li1", "met1", "met2")


def um(value):
    return f"{value / 1000:.3f}"


def rectangles(shapes):
    region = db.Region()
    for box in shapes:
        region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    found = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            bbox = piece.bbox()
            found.append((bbox.left, bbox.bottom, bbox.right, bbox.top))
    return sorted(found, key=lambda r: (r[1], r[0], r[3], r[2]))


def _layer_block(layer, rects, indent):
    lines = [f"{indent}LAYER {layer} ;"]
    lines += [f"{indent}  RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;" for x0, y0, x1, y1 in rects]
    return lines


def text(cell_table, drawing):
    name, width = cell_table.name, drawing.width
    rails = {"VGND": [], "VPWR": []}
    for shape in drawing.on("met1.pin"):
        rails.setdefault(shape.net, []).append(shape.box)
    pin_nets = set(cell_table.inputs) | set(cell_table.outputs)

    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(width)} BY {um(HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.SITE_NAME} ;",
    ]
    for port in cell_table.ports:
        lines.append(f"  PIN {port}")
        if port in cell_table.inputs:
            lines += ["    DIRECTION INPUT ;", "    USE SIGNAL ;"]
        elif port in cell_table.outputs:
            lines += ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;"]
        else:
            lines += ["    DIRECTION INOUT ;", f"    USE {USES[port]} ;"]
        if port in ("VGND", "VPWR"):
            lines.append("    SHAPE ABUTMENT ;")
            for rail in sorted(rails[port], key=lambda box: box.y0):
                lines += ["    PORT"] + _layer_block("met1", [(rail.x0, rail.y0, rail.x1, rail.y1)], "      ") + ["    END"]
        elif port == "VPB":
            well = [(s.box.x0, s.box.y0, s.box.x1, s.box.y1) for s in drawing.on("nwell")]
            lines += ["    PORT"] + _layer_block("nwell", well, "      ") + ["    END"]
        elif port == "VNB":
            low = template.NWELL_BOTTOM * 1000
            substrate = [(0, 0, width, int(low) - 305), (0, HEIGHT - int(low) + 305, width, HEIGHT)]
            lines += ["    PORT"] + _layer_block("pwell", substrate, "      ") + ["    END"]
        elif port == template.LOW_SUPPLY:
            # VDDL enters on its met2 bar alone, and its li1 and met1 are obstructions
            bars = [(s.box.x0, s.box.y0, s.box.x1, s.box.y1) for s in drawing.on("met2.pin", port)]
            lines += ["    PORT"] + _layer_block("met2", bars, "      ") + ["    END"]
        else:
            lines.append("    PORT")
            for layer in METALS:
                rects = rectangles([s.box for s in drawing.on(layer, port)])
                if rects:
                    lines += _layer_block(layer, rects, "      ")
            lines.append("    END")
        lines.append(f"  END {port}")

    lines.append("  OBS")
    for layer in METALS:
        inner = [s.box for s in drawing.on(layer) if s.net not in pin_nets
                 and not (layer == "met2" and s.net == template.LOW_SUPPLY)]
        if layer == "met1":
            inner = [box for box in inner if not any(box == rail for boxes in rails.values() for rail in boxes)]
        rects = rectangles(inner)
        if rects:
            lines += _layer_block(layer, rects, "    ")
    lines += ["  END", f"END {name}"]
    return "\n".join(lines) + "\n"


def header():
    return 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'


def write(cell_table, drawing, path):
    write_text(path, f"# {cell_table.name}: written by the JOREL retargeter\n" + header()
               + text(cell_table, drawing) + "\nEND LIBRARY\n")


def site_text():
    return (f"# {template.SITE_NAME}: the JOREL double-height site\n" + header()
            + f"SITE {template.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            + f"  SIZE {template.SITE_WIDTH:.3f} BY {template.CELL_HEIGHT:.3f} ;\n"
            + f"END {template.SITE_NAME}\n\nEND LIBRARY\n")


def write_site(path):
    write_text(path, site_text())


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def outline(lef_path, cell):
    """(width, height) in um of the cell's SIZE statement."""
    try:
        text = Path(lef_path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {lef_path}: {error.strerror}") from None
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise ValueError(f"{lef_path} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if not size:
        raise ValueError(f"MACRO {cell} in {lef_path} has no SIZE")
    try:
        return float(size[1]), float(size[2])
    except ValueError:
        raise ValueError(f"MACRO {cell} has an unreadable SIZE '{size[1]} BY {size[2]}'") from None
