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

BANDS = ("n", "p")


def _key(name, option):
    """A class, or a class and band as CLASS.BAND."""
    cls, dot, band = name.partition(".")
    if cls not in CLASSES:
        raise RetargetError(f"{option}: unknown class '{cls}' (classes: {', '.join(CLASSES)})")
    if dot and band not in BANDS:
        raise RetargetError(f"{option}: '{name}' names no band (n or p)")
    return name


def _pairs(text, option, form):
    for part in text.split(","):
        name, equals, value = part.partition("=")
        name = name.strip()
        if not equals or not name:
            raise RetargetError(f"{option}: '{part}' is not {form}")
        name = _key(name, option)
        try:
            number = float(value)
        except ValueError:
            raise RetargetError(f"{option}: '{value}' of {name} is not a number") from None
        if not math.isfinite(number):
            raise RetargetError(f"{option}: '{value}' of {name} is not a number")
        yield name, value, number


def parse_glb(text):
    """--glb CLASS=SCALE,... into {class: scale}; CLASS.BAND scales one band."""
    scales = {}
    if not text:
        return scales
    for name, value, scale in _pairs(text, "--glb", "CLASS=SCALE"):
        if scale < 1.0:
            raise RetargetError(f"--glb: scale {value} of {name} is below 1.0")
        scales[name] = scale
    return scales


def parse_widths(text):
    """--widths CLASS.BAND=W,... into {class: {band: W}}."""
    widths = {}
    if not text:
        return widths
    for name, value, width in _pairs(text, "--widths", "CLASS.BAND=W"):
        cls, _, band = name.partition(".")
        if not band:
            raise RetargetError(f"--widths: '{name}' names no band (CLASS.n or CLASS.p)")
        if width < MIN_FINGER - 1e-9:
            raise RetargetError(f"--widths: W {value} um of {name} is under {MIN_FINGER} um, which no model bin holds")
        widths.setdefault(cls, {})[band] = width
    return widths


def merged(table, given):
    """The cell table's entries with the given ones on top; a class given whole
    replaces the table's entries for each of its bands."""
    chosen = {key: value for key, value in table.items() if key.partition(".")[0] not in given}
    chosen.update(given)
    return chosen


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


def retarget_sizes(cell_table, devices, scales, widths=None):
    """Map model, width and length of every device by its class and band.

    Returns the devices and the scale of each class and of each class and band."""
    for key in list(cell_table.glb) + list(cell_table.widths):
        _key(key, f"{cell_table.name}'s table")
    chosen = merged(cell_table.glb, scales)
    sizes = {cls: dict(bands) for cls, bands in cell_table.widths.items()}
    for cls, bands in (widths or {}).items():
        sizes.setdefault(cls, dict(CLASS_WIDTHS[cls])).update(bands)
    mapped, used = [], {}
    for device in devices:
        if device.model not in MODEL_MAP:
            raise RetargetError(f"{device.name}: model {device.model} has no target model")
        band_widths = sizes.get(device.cls, CLASS_WIDTHS[device.cls])
        if device.band not in band_widths:
            raise RetargetError(f"{device.name}: class {device.cls} has no {device.band}-band width")
        width = band_widths[device.band] * (cell_table.drive if device.cls == "output" else 1)
        scale = chosen.get(f"{device.cls}.{device.band}", chosen.get(device.cls, 1.0))
        used[f"{device.cls}.{device.band}"] = scale
        length = snap(device.l * scale)
        mapped.append(replace(device, model=MODEL_MAP[device.model], w=snap(width), l=max(length, L_MIN)))
    found = {cls: chosen.get(cls, 1.0) for cls in CLASSES}
    found.update(used)
    return mapped, found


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
