# =============================================================================
# corners.py                 Corners and the kit's Liberty grids
# =============================================================================

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "jorel.limits.toml"
KIT = "sky130_fd_sc_hd"


class CornerError(Exception):
    """A corner or a kit grid that cannot be read."""


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    vddl:    float

    @property
    def tag(self):
        """The kit's corner naming, e.g. tt_025C_1v80 or ff_n40C_1v95."""
        temp = int(round(self.temp))
        degrees = f"n{abs(temp):02d}" if temp < 0 else f"{temp:03d}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{degrees}C_{volts}"


def read(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the corners of {path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), float(entry["params"]["vddl"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
    if not corners:
        raise CornerError(f"{path} has no [[corner]]")
    return {corner.name: corner for corner in corners}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_liberty(corner):
    path = pdk_root() / "sky130A" / "libs.ref" / KIT / "lib" / f"{KIT}__{corner.tag}.lib"
    if not path.is_file():
        raise CornerError(f"the kit has no Liberty for corner {corner.name} ({path})")
    return path


# -----------------------------------------------------------------------------
# Kit index grids
# -----------------------------------------------------------------------------

def _numbers(text):
    try:
        return tuple(float(value) for value in text.split(","))
    except ValueError:
        raise CornerError(f"unreadable index '{text}'") from None


def grid(liberty_text, cell):
    """(slews, loads) of the first delay table of cell's output, in ns and pF."""
    start = liberty_text.find(f'cell ("{cell}")')
    if start < 0:
        raise CornerError(f"the kit Liberty has no cell {cell}")
    following = liberty_text.find("\n    cell (", start + 1)
    body = liberty_text[start:following if following > 0 else len(liberty_text)]
    table = re.search(r'cell_(?:rise|fall)\s*\("[^"]*"\)\s*\{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);', body)
    if not table:
        raise CornerError(f"{cell} has no delay table with index_1 and index_2 in the kit Liberty")
    slews, loads = _numbers(table[1]), _numbers(table[2])
    for name, values in (("slew", slews), ("load", loads)):
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
            raise CornerError(f"{cell}: the kit's {name} index {values} is not rising and positive")
    return slews, loads


def grids(corner, cells):
    """{kit cell: (slews, loads)} at one corner."""
    text = kit_liberty(corner).read_text()
    return {cell: grid(text, cell) for cell in sorted(set(cells))}
