# =============================================================================
# report.py                  Retarget report of one cell
# =============================================================================

import json

from ..retarget.place import SITE
from .files import write_text


def data(cell_table, path_used, reason, source_rows, circuit, result):
    by_name = {row["name"]: row for row in source_rows}
    devices = []
    for device in sorted(circuit, key=lambda device: device.name):
        source = by_name[device.name]
        fingers = [finger for finger in result.devices if finger.name == device.name or finger.name.startswith(device.name + "_f")]
        devices.append({
            "name":    device.name,
            "class":   device.cls,
            "source":  {"model": source["model"], "w": source["w"], "l": source["l"]},
            "target":  {"model": device.model, "w": device.w, "l": device.l, "fingers": len(fingers)},
            "nets":    {"d": device.d, "g": device.g, "s": device.s, "b": device.b},
        })
    classes = {}
    for device in circuit:
        entry = classes.setdefault(device.cls, {"scale": {}, "l": {}, "w": {}})
        entry["scale"][device.band] = result.scales.get(f"{device.cls}.{device.band}", 1.0)
        entry["l"][device.band] = device.l
        entry["w"][device.band] = device.w
    width = result.drawing.width / 1000
    return {
        "cell":       cell_table.name,
        "path":       path_used,
        "reason":     reason,
        "width_um":   width,
        "sites":      round(width / SITE),
        "height_um":  5.44,
        "area_um2":   round(width * 5.44, 4),
        "classes":    dict(sorted(classes.items())),
        "devices":    devices,
    }


def write(path, report):
    write_text(path, json.dumps(report, indent=2, sort_keys=False) + "\n")
