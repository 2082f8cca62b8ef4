# =============================================================================
# cli.py                     The jorel command
# =============================================================================

import argparse
import sys

from .retarget import RetargetError, retarget
from .source.common import SourceError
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
    one.add_argument("--source", default="pdkmaster", choices=("pdkmaster", "fallback"))
    one.add_argument("--out", default=None, help="folder for the views (default: the repository's)")

    commands.add_parser("check-rails", help="rail ownership of built cells (GDS ...)")
    commands.add_parser("check-area", help="cell outlines against the area rows (CELL ...)")

    args = parser.parse_args(argv)
    if args.command == "retarget":
        try:
            result, where = retarget(args.cell, args.glb, args.source, args.out)
        except (RetargetError, SourceError, MagicError, ValueError) as error:
            print(f"jorel retarget: {error}", file=sys.stderr)
            return 1
        print(f"{args.cell}: {result.drawing.width / 1000:g} um wide, views in {where['cells'].parent}")
        return 0
    return 2


if __name__ == "__main__":
    sys.exit(main())
