# =============================================================================
# cli.py                     The jorel command
# =============================================================================

import argparse
import sys

from .retarget import RetargetError, retarget
from .views.mag import MagicError


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["check-rails"]:
        from .checks import rails as rails_check
        return rails_check.main(argv[1:])
    if argv[:1] == ["check-area"]:
        from .checks import area as area_check
        return area_check.main(argv[1:])

    parser = argparse.ArgumentParser(prog="jorel")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("retarget", help="rebuild one cell as a double-height cell")
    one.add_argument("cell")
    one.add_argument("--glb", default="", help="gate-length scale per class, CLASS=SCALE,...")
    one.add_argument("--source", default=None, choices=("pdkmaster", "fallback"),
                     help="source path (default: pdkmaster, falling back to the source table)")
    one.add_argument("--out", default=None, help="folder for the views (default: the repository's)")

    written = commands.add_parser("source-tables", help="write the source tables of the fallback path")
    written.add_argument("cells", nargs="*", help="source cells (default: all)")
    written.add_argument("--out", default=None, help="folder for the tables (default: the repository's sources/)")

    commands.add_parser("check-rails", help="rail ownership of built cells (GDS ...)")
    commands.add_parser("check-area", help="cell outlines against the area rows (CELL ...)")

    args = parser.parse_args(argv)
    if args.command == "retarget":
        return _retarget(args)
    if args.command == "source-tables":
        return _source_tables(args)
    return 2


def _retarget(args):
    def log(message):
        print(f"jorel retarget: {message}", file=sys.stderr)

    try:
        result, where, _ = retarget(args.cell, args.glb, args.source, args.out, log)
    except (RetargetError, MagicError, ValueError) as error:
        log(error)
        return 1
    print(f"{args.cell}: {result.drawing.width / 1000:g} um wide, views in {where['cells'].parent}")
    return 0


def _source_tables(args):
    from pathlib import Path

    from . import source
    from .retarget import TABLES
    from .source import tables

    cells = args.cells or list(source.MODULES)
    folder = Path(args.out) if args.out else TABLES

    # every table is built before any is written, so a failure leaves the old ones
    built = {}
    for cell in cells:
        if cell not in source.MODULES:
            print(f"jorel source-tables: {cell}: no such source cell", file=sys.stderr)
            return 1
        try:
            built[cell] = source.device_table(cell)
        except Exception as error:
            message = " ".join(str(error).split())
            print(f"jorel source-tables: {cell}: {message.removeprefix(f'{cell}: ')}", file=sys.stderr)
            return 1

    for cell, rows in built.items():
        print(tables.write(cell, rows, folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
