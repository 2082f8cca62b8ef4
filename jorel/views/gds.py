# =============================================================================
# gds.py                     GDS writer without timestamps
# =============================================================================

import klayout.db as db

from .. import template
from .files import replace_atomically


def to_layout(drawing):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(drawing.name)
    by_layer = {}
    for shape in drawing.shapes:
        by_layer.setdefault(shape.layer, db.Region()).insert(
            db.Box(shape.box.x0, shape.box.y0, shape.box.x1, shape.box.y1))
    for name in sorted(by_layer, key=lambda name: template.LAYERS[name]):
        number, datatype = template.LAYERS[name]
        index = layout.layer(number, datatype)
        for polygon in sorted(by_layer[name].merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom, str(p))):
            cell.shapes(index).insert(polygon)
    for label in sorted(drawing.labels, key=lambda label: (label.layer, label.text, label.x, label.y)):
        number, datatype = template.LAYERS[label.layer]
        cell.shapes(layout.layer(number, datatype)).insert(db.Text(label.text, db.Trans(label.x, label.y)))
    return layout


def write(drawing, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "JOREL"
    layout = to_layout(drawing)

    def save(temporary):
        layout.write(str(temporary), options)

    replace_atomically(path, save)
