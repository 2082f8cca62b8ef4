# =============================================================================
# classes.py                 Stages, device classes and gate-length bias
# =============================================================================

import math
from dataclasses import dataclass, replace

from .table import CLASSES, CLASS_WIDTHS, MODEL_MAP, SUPPLIES, RetargetError

GRID       = 0.005
MIN_FINGER = 0.42
L_MIN      = 0.15


@dataclass(frozen=True)
class Device:
    name:    str
    model:   str
    w:       float
    l:       float
    d:       str
    g:       str
    s:       str
    b:       str
    band:    str
    column:  int
    x:       float
    stage:   int = -1
    cls:     str = ""
    fingers: int = 1


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


# -----------------------------------------------------------------------------
# Stages
# -----------------------------------------------------------------------------

def stages(rows):
    """Channel-connected groups of the source devices, numbered from the left."""
    parent = list(range(len(rows)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    by_net = {}
    for index, row in enumerate(rows):
        for net in (row["d"], row["s"]):
            if net in SUPPLIES:
                continue
            if net in by_net:
                parent[find(index)] = find(by_net[net])
            else:
                by_net[net] = index

    groups = {}
    for index in range(len(rows)):
        groups.setdefault(find(index), []).append(index)
    ordered = sorted(groups.values(), key=lambda members: min(rows[i]["x"] for i in members))
    return [[rows[i] for i in members] for members in ordered]


# -----------------------------------------------------------------------------
# Class map
# -----------------------------------------------------------------------------

def parse_glb(text):
    """--glb CLASS=SCALE,... into {class: scale}."""
    scales = {}
    if not text:
        return scales
    for part in text.split(","):
        name, equals, value = part.partition("=")
        name = name.strip()
        if not equals or not name:
            raise RetargetError(f"--glb: '{part}' is not CLASS=SCALE")
        if name not in CLASSES:
            raise RetargetError(f"--glb: unknown class '{name}' (classes: {', '.join(CLASSES)})")
        try:
            scale = float(value)
        except ValueError:
            raise RetargetError(f"--glb: scale '{value}' of {name} is not a number") from None
        if not math.isfinite(scale) or scale < 1.0:
            raise RetargetError(f"--glb: scale {value} of {name} is below 1.0")
        scales[name] = scale
    return scales


def classify(cell_table, rows):
    """Devices of the target, each with its stage, class, model, width and biased length."""
    outputs = set(cell_table.outputs)
    devices = []
    for number, members in enumerate(stages(rows)):
        nets = {net for row in members for net in (row["d"], row["s"])}
        for row in members:
            if row["name"] in cell_table.overrides:
                cls = cell_table.overrides[row["name"]]
            elif nets & outputs:
                cls = "output"
            elif "VDDL" in nets:
                cls = "low-domain"
            else:
                cls = "pull-up" if row["band"] == "p" else "pull-down"
            if cls not in CLASSES:
                raise RetargetError(f"{row['name']}: class {cls} of the cell table is not a device class")
            devices.append(Device(
                name=row["name"], model=row["model"], w=row["w"], l=row["l"],
                d=row["d"], g=row["g"], s=row["s"], b=row["b"], band=row["band"],
                column=row["column"], x=row["x"], stage=number, cls=cls,
            ))
    return devices


def retarget_sizes(cell_table, devices, scales):
    """Map model, width and length of every device by its class."""
    chosen = dict(cell_table.glb)
    chosen.update(scales)
    mapped = []
    for device in devices:
        if device.model not in MODEL_MAP:
            raise RetargetError(f"{device.name}: model {device.model} has no target model")
        widths = cell_table.widths.get(device.cls, CLASS_WIDTHS[device.cls])
        if device.band not in widths:
            raise RetargetError(f"{device.name}: class {device.cls} has no {device.band}-band width")
        width = widths[device.band] * (cell_table.drive if device.cls == "output" else 1)
        length = snap(device.l * chosen.get(device.cls, 1.0))
        mapped.append(replace(device, model=MODEL_MAP[device.model], w=snap(width), l=max(length, L_MIN)))
    return mapped, {cls: chosen.get(cls, 1.0) for cls in CLASSES}


# -----------------------------------------------------------------------------
# Fold
# -----------------------------------------------------------------------------

def fold(devices, band_height):
    """Split each device into equal fingers that fit its band; none may be under 0.42 um."""
    fingers = []
    for device in devices:
        limit = band_height[device.band]
        count = max(1, math.ceil(device.w / limit - 1e-9))
        while count <= 16:
            width = device.w / count
            if abs(snap(width) - width) < 1e-9:
                break
            count += 1
        else:
            raise RetargetError(f"{device.name}: W {device.w:g} um has no finger split on the 5 nm grid")
        width = snap(device.w / count)
        if width < MIN_FINGER - 1e-9:
            raise RetargetError(
                f"{device.name}: finger W {width:g} um of {device.model} is under {MIN_FINGER} um, "
                f"which no model bin holds")
        for index in range(count):
            name = device.name if count == 1 else f"{device.name}_f{index}"
            fingers.append(replace(device, name=name, w=width, fingers=count))
    return fingers
