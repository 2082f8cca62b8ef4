# =============================================================================
# area.py                    Cell outline area against the area rows
# =============================================================================

import argparse
import sys
import tomllib
from pathlib import Path

from ..views import lef

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "jorel.limits.toml"
PREFIX = "area:"


def limits(path=LIMITS):
    """{cell: largest area in um2} from the binding area rows."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{PREFIX} cannot read the limits {path}: {error}") from None
    found = {}
    for row in data.get("spec", []):
        figure = row.get("figure", "")
        if figure.endswith(".area_um2") and not row.get("stretch", False):
            if "max" not in row:
                raise ValueError(f"{PREFIX} the row {row.get('name')} has no max")
            found[figure.removesuffix(".area_um2")] = float(row["max"])
    return found


def outline(lef_path, cell):
    try:
        return lef.outline(lef_path, cell)
    except ValueError as error:
        raise ValueError(f"{PREFIX} {error}") from None


def check(cell, lef_path, bounds):
    if cell not in bounds:
        return [f"{PREFIX} {cell} has no area row"]
    width, height = outline(lef_path, cell)
    area = round(width * height, 6)
    if area > bounds[cell]:
        return [f"{PREFIX} {cell} is {area:.4f} um2 ({width:g} by {height:g}), over its row's {bounds[cell]:g} um2"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jorel check-area",
                                     description="Hold each cell's outline to its area row.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"), help="folder of CELL.lef")
    parser.add_argument("--limits", default=str(LIMITS))
    options = parser.parse_args(argv)
    failed = False
    try:
        bounds = limits(options.limits)
    except ValueError as error:
        print(error)
        return 1
    for cell in options.cells:
        try:
            faults = check(cell, Path(options.lef) / f"{cell}.lef", bounds)
        except ValueError as error:
            faults = [str(error)]
        for fault in faults:
            print(fault)
        if faults:
            failed = True
        else:
            width, height = outline(Path(options.lef) / f"{cell}.lef", cell)
            print(f"{cell}: {width * height:.4f} um2 outline, within {bounds[cell]:g} um2")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
