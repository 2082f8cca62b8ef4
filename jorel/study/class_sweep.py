# =============================================================================
# class_sweep.py             Class settings of the central cells from measurement
# =============================================================================

import argparse
import json
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import revision
from ..source import TABLES
from . import conditions, devices, glb

ROOT   = Path(__file__).resolve().parents[2]
WORK   = ROOT / "build" / "glb-classes"
OUT    = ROOT / "doc" / "glb_classes.rst"
LIMITS = ROOT / "signoff" / "jorel.limits.toml"

# Each class tries the lengths that the device sweep keeps, the two of least
# leakage at the cell's worst corner, and the output stage one wider device
# in each band. Longer L than 0.25 um does not fit a clamp.
LENGTHS      = (0.16, 0.17, 0.18, 0.21, 0.25)
TRIED        = 2
OUTPUT_WIDTH = {"n": (1.0, 0.18), "p": (1.26, None)}
DELAY_ROW    = 2.0
LEAK_ROW     = 1.0

# A change within this share of the default is no change: it would buy
# nothing and cost delay, and an unrelated device moves a figure this much.
GAIN         = 0.005
MODELS       = {"n": devices.NFET, "p": devices.PFET}

# A variant whose sleep run takes longer than this is not measured. The
# default cells take 10 to 25 s a run.
TIMEOUT_S    = 300


class ClassError(Exception):
    """A class study that could not be set up or read."""


# -----------------------------------------------------------------------------
# Variants
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Change:
    key:    str                   # CLASS.BAND
    length: float                 # um
    width:  float = 0.0           # um; 0 keeps the table's

    @property
    def label(self):
        text = f"{self.key} L {self.length:g}"
        return text + (f" W {self.width:g}" if self.width else "")


def classes_of(report):
    """{CLASS.BAND: (source L, target L, target W)} of a default build's report."""
    found = {}
    for device in report["devices"]:
        band = "p" if "pfet" in device["target"]["model"] else "n"
        key = f"{device['class']}.{band}"
        width = device["target"]["w"] * device["target"]["fingers"]
        found.setdefault(key, (device["source"]["l"], device["target"]["l"], width))
    return found


def device_leak(rows, model, width, length, corner):
    for one in rows:
        if one.model == model and one.w == width and abs(one.l - length) < 1e-9 and one.corner == corner:
            return one.leak_w
    raise ClassError(f"the device sweep has no {model} W {width:g} L {length:g} at {corner}")


def changes(report, rows, corners, worst):
    """Each single-class change worth measuring, from the device sweep: per
    class the lengths that it keeps, least device leakage at the worst corner
    first, then the wider output device."""
    found = []
    for key, (_, length, width) in sorted(classes_of(report).items()):
        band = key.rpartition(".")[2]
        swept = min(devices.WIDTHS, key=lambda one: abs(one - width))
        kept = [one for one in devices.candidates(rows, MODELS[band], swept, corners)
                if one in LENGTHS and abs(one - length) > 1e-9]
        kept.sort(key=lambda one: (device_leak(rows, MODELS[band], swept, one, worst), one))
        found += [Change(key, one) for one in kept]
        if key.startswith("output."):
            wider, at = OUTPUT_WIDTH[band]
            found.append(Change(key, at or length, wider))
    return found


def variant(cell, change, table, report):
    """The variant of a cell with one class changed from its table's settings."""
    source_l = classes_of(report)[change.key][0]
    scale = change.length / source_l
    others = [part for part in glb.scaled(table, 1.0).split(",") if not part.startswith(change.key + "=")]
    text = ",".join(others + [f"{change.key}={scale:.6g}"])
    name = change.label.replace(" ", "_")
    widths = f"{change.key}={change.width:g}" if change.width else ""
    return glb.Variant(cell, name, glb=text, widths=widths)


# -----------------------------------------------------------------------------
# Rows and choice
# -----------------------------------------------------------------------------

def area_limits(path=LIMITS):
    """{cell: um2} of the binding area rows."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ClassError(f"cannot read {path}: {error}") from None
    return {row["figure"].removesuffix(".area_um2"): float(row["max"]) for row in data.get("spec", [])
            if row.get("figure", "").endswith(".area_um2") and not row.get("stretch") and "max" in row}


def worst_corner(row, names):
    """The corner of the highest leakage ratio; the first in order on a tie."""
    return max(names, key=lambda name: (row.leak[name] / row.kit[name], -names.index(name)))


SITE_AREA = 0.46 * 5.44


def keeps_rows(row, default, names, area):
    """Whether a variant keeps the delay and area rows, and raises no leakage
    ratio past its row or past the default's."""
    if row.sites * SITE_AREA > area + 1e-6:
        return False
    for name in names:
        if row.delay[name]["ratio"] > DELAY_ROW:
            return False
        ratio = row.leak[name] / row.kit[name]
        if ratio > max(LEAK_ROW, default.leak[name] / default.kit[name]):
            return False
    return True


def choose(default, measured, names, area):
    """{CLASS.BAND: Change} of the least leakage at the default's worst corner
    that keeps the rows. A change must lower the leakage there by more than
    GAIN and raise it at no corner by more than GAIN, else the class is left
    as it is."""
    corner = worst_corner(default, names)
    chosen = {}
    for change, row in measured:
        if not isinstance(row, glb.Row) or not keeps_rows(row, default, names, area):
            continue
        if row.leak[corner] >= (1 - GAIN) * default.leak[corner]:
            continue
        if any(row.leak[name] > (1 + GAIN) * default.leak[name] for name in names):
            continue
        best = chosen.get(change.key)
        if best is None or row.leak[corner] < best[1].leak[corner]:
            chosen[change.key] = (change, row)
    return corner, chosen


def combined(cell, chosen, table, report):
    """The variant with every chosen change at once."""
    parts = {part.partition("=")[0]: part for part in glb.scaled(table, 1.0).split(",")}
    widths = []
    for key, (change, _) in sorted(chosen.items()):
        source_l = classes_of(report)[key][0]
        parts[key] = f"{key}={change.length / source_l:.6g}"
        if change.width:
            widths.append(f"{key}={change.width:g}")
    return glb.Variant(cell, "chosen", glb=",".join(parts.values()), widths=",".join(widths))


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run(cells, work, jobs, log, reuse=False):
    """(device rows, {cell: (default, [(change, row or reason)], corner, chosen)}, {(cell, name): row})"""
    signed = conditions.signed()
    names = [corner.name for corner in signed]
    rows = devices.sweep(signed, Path(work) / "devices", jobs)
    areas = area_limits()

    defaults = glb.measure([glb.Variant(cell, "default", default=True) for cell in cells], work, signed, signed,
                           jobs, log=log, reuse=reuse)
    defaults = {row.variant.cell: row for row in defaults}

    plans = {}
    for cell in cells:
        report = glb.read_report(ROOT / "build" / "report" / f"{cell}.json")
        worst = worst_corner(defaults[cell], names)
        plans[cell] = (report, [(change, variant(cell, change, TABLES[cell], report))
                                for change in changes(report, rows, signed, worst)])
    measured = measure_all([one for _, listed in plans.values() for _, one in listed], work, signed, jobs,
                           areas, log, reuse)

    results = {}
    second = []
    for cell in cells:
        report, listed = plans[cell]
        default = defaults[cell]
        pairs = [(change, measured[(cell, one.name)]) for change, one in listed]
        corner, chosen = choose(default, pairs, names, areas[cell])
        results[cell] = (default, pairs, corner, chosen)
        if chosen:
            second.append(combined(cell, chosen, TABLES[cell], report))
    final = measure_all(second, work, signed, jobs, areas, log)
    return rows, results, final


def measure_all(variants, work, corners, jobs, areas, log, reuse=False):
    """{(cell, name): Row, or the reason it has none}. A variant that cannot
    be retargeted or breaks its area row is not simulated. With reuse, the
    views and results of an earlier run are read."""
    from concurrent.futures import ThreadPoolExecutor

    def build(one):
        try:
            built = (glb.built_variant if reuse else glb.build_variant)(one, work)
        except glb.GlbError as error:
            return f"not built: {error}"
        if built.sites * SITE_AREA > areas[one.cell] + 1e-6:
            return f"{built.sites} sites, over the area row"
        return None

    found = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        reasons = list(pool.map(build, variants))
    for one, reason in zip(variants, reasons):
        if reason:
            log(f"{one.cell} {one.name}: {reason}")
            found[(one.cell, one.name)] = reason

    # the first few lengths of each class that fit are simulated
    kept, counts = [], {}
    for one, reason in zip(variants, reasons):
        if reason:
            continue
        key = (one.cell, one.name.partition("_")[0], "_W_" in one.name)
        counts[key] = counts.get(key, 0) + 1
        if counts[key] > TRIED:
            found[(one.cell, one.name)] = "not simulated, ranked below the lengths tried"
            continue
        kept.append(one)
    failures = {}
    for row in glb.measure(kept, work, corners, corners, jobs, log=log, built=True, failures=failures,
                           timeout=TIMEOUT_S, reuse=reuse):
        found[(row.variant.cell, row.variant.name)] = row
    for one, reason in failures.items():
        found[(one.cell, one.name)] = f"not measured: {reason}"
    return found


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def render(rows, results, final, commit):
    from .comparison import heading, paragraph, simple_table

    signed = conditions.signed()
    names = [corner.name for corner in signed]
    out = [
        ".. " + "=" * 75,
        f".. {'glb_classes.rst':<26} Class settings of the central cells",
        ".. " + "=" * 75,
        "",
        ".. This file is generated by python -m jorel.study.class_sweep, which",
        ".. make glb-classes runs. glb_study.rst includes it.",
        "",
    ]
    out += paragraph(
        f"The class settings come from make glb-classes at commit {commit}. A device sweep across the "
        "model bins narrows each class to a few lengths. Variants of each central cell that change one "
        "class at a time are then retargeted, extracted and measured as in the settings study. The "
        "chosen change of a class is the one of least worst-state sleep leakage at the cell's worst "
        f"corner that keeps the delay row ({DELAY_ROW:g}), the area row and every leakage ratio at or "
        "below its row or the default's.")
    out += ["Device sweep", "------------", ""]
    out += devices.render(rows, signed).splitlines() + [""]

    for cell, (default, pairs, corner, chosen) in results.items():
        out += [f"{cell}", "-" * len(cell), ""]
        out += paragraph(f"The worst corner of the default build is {corner}. Leakage is in pW.")
        table = [["default", str(default.sites)] + [glb.picowatts(default.leak[name]) for name in names]
                 + [f"{max(default.delay[name]['ratio'] for name in names):.3f}", "", ""]]
        for change, row in pairs:
            if not isinstance(row, glb.Row):
                table.append([change.label, "", "", "", "", "", "", row.split(":")[0].split(",")[0]])
                continue
            taken = chosen.get(change.key, (None,))[0] == change
            table.append([change.label, str(row.sites)] + [glb.picowatts(row.leak[name]) for name in names]
                         + [f"{max(row.delay[name]['ratio'] for name in names):.3f}",
                            "yes" if keeps_rows(row, default, names, area_limits()[cell]) else "no",
                            "chosen" if taken else ""])
        groups = [("sleep leakage (pW)", names)]
        lead = ["change", "sites"]
        out += simple_table(lead, groups + [("", ("delay ratio", "rows kept", "choice"))], table) + [""]
        row = final.get((cell, "chosen"))
        if chosen and isinstance(row, glb.Row):
            text = ", ".join(change.label for change, _ in chosen.values())
            figures = ", ".join(f"{glb.picowatts(row.leak[name])} pW ({row.leak[name] / row.kit[name]:.4f} of "
                                f"the kit) at {name}" for name in names)
            out += paragraph(f"All chosen changes together ({text}) give {row.sites} sites and {figures}.")
        elif chosen:
            out += paragraph(f"All chosen changes together were not measured ({row}).")
        else:
            out += paragraph("No change lowers the leakage at the worst corner within the rows.")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jorel.study.class_sweep")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--reuse", action="store_true",
                        help="read the results of an earlier run in --work; only the combined variants run")
    args = parser.parse_args(argv)

    def log(message):
        print(f"glb-classes: {message}", file=sys.stderr)

    cells = args.cells or list(TABLES)
    try:
        commit = revision.commit(ROOT)
        rows, results, final = run(cells, args.work, args.jobs or glb.sleep.cores(), log, args.reuse)
        Path(args.out).write_text("\n".join(render(rows, results, final, commit)).rstrip() + "\n")
        summary = {cell: {key: change.label for key, (change, _) in chosen.items()}
                   for cell, (_, _, _, chosen) in results.items()}
        print(json.dumps(summary, indent=1))
    except (ClassError, glb.GlbError, devices.DeviceError, revision.RevisionError) as error:
        log(error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
