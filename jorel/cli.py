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
    if argv[:1] == ["check-access"]:
        from .checks import access as access_check
        return access_check.main(argv[1:])
    if argv[:1] == ["check-vddl"]:
        from .checks import vddl as vddl_check
        return vddl_check.main(argv[1:])
    if argv[:1] == ["check-crossings"]:
        from .checks import crossings as crossings_check
        return crossings_check.main(argv[1:])
    if argv[:1] == ["check-sleep-nodes"]:
        from .checks import sleep_nodes as sleep_nodes_check
        return sleep_nodes_check.main(argv[1:])
    if argv[:1] == ["glb"]:
        from .study import glb
        return glb.main(argv[1:])
    if argv[:1] == ["block-timing"]:
        from .block import timing as block_timing
        return block_timing.main(argv[1:])

    parser = argparse.ArgumentParser(prog="jorel")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("retarget", help="rebuild one cell as a double-height cell")
    one.add_argument("cell")
    one.add_argument("--glb", default="", help="gate-length scale per class, CLASS=SCALE or CLASS.BAND=SCALE,...")
    one.add_argument("--widths", default="", help="width per class and band, CLASS.BAND=W,... (um)")
    one.add_argument("--source", default=None, choices=("pdkmaster", "fallback"),
                     help="source path (default: pdkmaster, falling back to the source table)")
    one.add_argument("--out", default=None, help="folder for the views (default: the repository's)")
    one.add_argument("--times", default=None, help="file for the step times and search counts, in JSON")

    timed = commands.add_parser("bench-retarget", help="retarget each cell once on one core, with its step times")
    timed.add_argument("cells", nargs="*", help="cells (default: every cell with a source module)")
    timed.add_argument("--out", default="build/bench-retarget", help="folder for the views and times")
    timed.add_argument("--core", type=int, default=0, help="core to run on")

    written = commands.add_parser("source-tables", help="write the source tables of the fallback path")
    written.add_argument("cells", nargs="*", help="source cells (default: all)")
    written.add_argument("--out", default=None, help="folder for the tables (default: the repository's sources/)")

    commands.add_parser("check-rails", help="rail ownership of built cells (GDS ...)")
    commands.add_parser("check-area", help="cell outlines against the area rows (CELL ...)")
    commands.add_parser("check-access", help="router access points of the signal pins (LEF ...)")
    commands.add_parser("check-vddl", help="VDDL on met2 alone outside the low region (DEF)")
    commands.add_parser("check-crossings", help="domain crossings through their cells (NETLIST)")
    commands.add_parser("check-sleep-nodes", help="nodes held at the sleep points (--points DIR NETLIST ...)")
    commands.add_parser("block-timing", help="timing report of the routed xdom block at tt and ss")
    commands.add_parser("glb", help="gate-length biasing study of the core cells (CELL ...)")

    measured = commands.add_parser("characterise", help="Liberty of the extracted cells at every corner")
    measured.add_argument("cells", nargs="*", help="cells (default: every cell with a table)")
    measured.add_argument("--corners", default="", help="corners, with commas (default: all of the limits)")
    measured.add_argument("--extracted", default="build/extracted", help="folder of the netlists from signoff extract")
    measured.add_argument("--lef", default="build/lef", help="folder of the LEF views, for the areas")
    measured.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    measured.add_argument("--work", default="build/characterise", help="folder for the ngspice sessions")
    measured.add_argument("--verilog", default="build/verilog", help="folder for the Verilog models")
    measured.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one per core)")

    compared = commands.add_parser("kit-comparison", help="comparison with the kit, from the last signoff run")
    compared.add_argument("--run", default="build/signoff/jorel", help="folder of the signoff run")
    compared.add_argument("--out", default="doc/kit_comparison.rst", help="document to write")

    generated = commands.add_parser("bench-decks", help="write the sign-off bench decks from the cell tables")
    generated.add_argument("--out", default="build/benches", help="folder for the decks")

    args = parser.parse_args(argv)
    if args.command == "bench-decks":
        return _bench_decks(args)
    if args.command == "characterise":
        return _characterise(args)
    if args.command == "retarget":
        return _retarget(args)
    if args.command == "bench-retarget":
        return _bench_retarget(args)
    if args.command == "source-tables":
        return _source_tables(args)
    if args.command == "kit-comparison":
        return _kit_comparison(args)
    return 2


def _retarget(args):
    def log(message):
        print(f"jorel retarget: {message}", file=sys.stderr)

    try:
        result, where, _ = retarget(args.cell, args.glb, args.source, args.out, log, args.widths)
    except (RetargetError, MagicError, ValueError) as error:
        log(error)
        return 1
    if args.times:
        import json
        from pathlib import Path
        from .retarget.bench import times_record
        Path(args.times).write_text(json.dumps(times_record(args.cell, result), indent=1) + "\n")
    print(f"{args.cell}: {result.drawing.width / 1000:g} um wide, views in {where['mag'].parent}")
    return 0


def _bench_retarget(args):
    from . import source
    from .retarget import bench

    try:
        rows = bench.run(args.cells or source.cells(), args.out, args.core)
    except (RetargetError, OSError) as error:
        print(f"jorel bench-retarget: {error}", file=sys.stderr)
        return 1
    print(bench.table(rows))
    return 0


def _characterise(args):
    from .characterise import CharacteriseError, corners
    from .characterise.library import build
    from .characterise.plan import PlanError
    from .retarget.table import TABLES

    def log(message):
        print(f"jorel characterise: {message}", file=sys.stderr)

    try:
        names = [name for name in args.corners.split(",") if name] or list(corners.read())
        paths, _ = build(args.cells or list(TABLES), names, args.extracted, args.lef, args.out, args.work,
                         args.jobs, log, args.verilog)
    except (CharacteriseError, PlanError, corners.CornerError, ValueError) as error:
        log(error)
        return 1
    for path in paths:
        print(path)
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


def _kit_comparison(args):
    from .study.comparison import ComparisonError, write

    try:
        path = write(args.run, args.out)
    except ComparisonError as error:
        print(f"jorel kit-comparison: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0



def _bench_decks(args):
    from .characterise.bench_decks import DeckError, write
    from .characterise.plan import PlanError
    from .source import SourceError

    try:
        paths = write(args.out)
    except (DeckError, PlanError, SourceError) as error:
        print(f"jorel bench-decks: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
