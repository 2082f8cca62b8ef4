# =============================================================================
# glb.py                     Gate-length biasing study of the core cells
# =============================================================================

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import characterise as characteriser
from ..characterise import bench, bench_decks, netlist, sleep
from ..characterise import ngspice as runner
from ..characterise.counterparts import KIT, chains as kit_chains
from ..characterise.plan import plan as plan_cell
from ..source import TABLES
from . import conditions

ROOT    = Path(__file__).resolve().parents[2]
WORK    = ROOT / "build" / "glb"
OUT     = ROOT / "doc" / "glb_study.rst"
PENDING = ROOT / "signoff" / "pending"
LIMITS  = ROOT / "signoff" / "jorel.limits.toml"

SETTINGS = (1.0, 1.2, 1.4)
CLASSES  = ("output", "pull-up", "pull-down", "contention", "low-domain", "stack")
MISS_ROW = "plan:study:glb:"

DELAY_RESULTS = "glb.txt"
DELAY_TITLE   = "glb delay"

# a step that runs longer than this has hung
TIMEOUT_S = 900

# A sleep run of a variant takes 10 to 60 s. A few variants with every device
# at L 0.18 um crawl at gmin 1e-19 and the sleep tolerances, at a few ms of the
# 10 s transient in ten minutes; such a variant is listed as not measured.
SLEEP_TIMEOUT_S = 300


class GlbError(Exception):
    """A variant that could not be retargeted, extracted or measured."""


# -----------------------------------------------------------------------------
# Variants
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Variant:
    cell:    str
    name:    str                  # run folder, e.g. 1.2
    glb:     str = ""             # --glb of the retarget run
    widths:  str = ""             # --widths of the retarget run
    default: bool = False         # the default build, whose views and netlist are in build/

    def folder(self, work):
        return Path(work) / self.cell / self.name


def scaled(table, setting):
    """--glb text that multiplies the cell table's L of every class by setting."""
    parts = []
    for cls in CLASSES:
        parts.append(f"{cls}={table.glb.get(cls, 1.0) * setting:.6g}")
        for band in ("n", "p"):
            key = f"{cls}.{band}"
            if key in table.glb:
                parts.append(f"{key}={table.glb[key] * setting:.6g}")
    return ",".join(parts)


def setting_variants(cells, settings=SETTINGS):
    """Each cell at each setting; setting 1.0 is the default build."""
    found = []
    for cell in cells:
        for setting in settings:
            name = f"{setting:.1f}"
            if setting == 1.0:
                found.append(Variant(cell, name, default=True))
            else:
                found.append(Variant(cell, name, glb=scaled(TABLES[cell], setting)))
    return found


# -----------------------------------------------------------------------------
# Retarget and extract
# -----------------------------------------------------------------------------

def _run(words, cwd, label):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    try:
        done = subprocess.run(words, cwd=cwd, capture_output=True, text=True, env=environment,
                              timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise GlbError(f"{label}: {words[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise GlbError(f"{label}: {words[0]} ran past {TIMEOUT_S} s") from None
    if done.returncode != 0:
        lines = (done.stderr.strip() or done.stdout.strip() or f"exit status {done.returncode}").splitlines()
        raise GlbError(f"{label}: {lines[-1]}")
    return done.stdout


def config(cells, build):
    """A sign-off configuration that names the views of one run folder, for signoff extract."""
    names = ", ".join(f'"{cell}"' for cell in cells)
    return "\n".join([
        "# extraction of one study variant, written by jorel glb",
        f'include = ["{LIMITS}"]',
        'name    = "glb"',
        "",
        "[library]",
        f"cells     = [{names}]",
        f'layout    = "{build}/mag/{{cell}}.mag"',
        f'schematic = "{build}/cdl/{{cell}}.cdl"',
        f'lef       = ["{build}/lef/{{cell}}.lef", "{build}/lef/jorel_site.lef"]',
        "",
    ])


def extract(cells, build, folder, signoff, more=()):
    """Netlists of the cells (and of the kit cells in more) by signoff extract, in folder."""
    folder = Path(folder)
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    (folder / "signoff" / "glb.toml").write_text(config(cells, build))
    for name in list(cells) + list(more):
        stale = folder / "build" / "extracted" / f"{name}.spice"
        if stale.exists():
            stale.unlink()
    _run([signoff, "extract", "signoff/glb.toml", *cells, *more], folder, f"signoff extract in {folder}")
    paths = {name: folder / "build" / "extracted" / f"{name}.spice" for name in list(cells) + list(more)}
    missing = [name for name, path in paths.items() if not path.is_file()]
    if missing:
        raise GlbError(f"signoff extract in {folder} wrote no netlist of {missing[0]}")
    return paths


@dataclass
class Built:
    variant: Variant
    netlist: Path
    sites:   int
    report:  dict = field(default_factory=dict)


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
        sites = report["sites"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise GlbError(f"cannot read the retarget report {path}: {error}") from None
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise GlbError(f"{path}: sites {sites!r} is not a count")
    return report


def build_variant(variant, work, source="pdkmaster", signoff="signoff", python=sys.executable):
    """Retarget and extract a variant in its own run folder; the default build's are read from build/."""
    if variant.default:
        report = read_report(ROOT / "build" / "report" / f"{variant.cell}.json")
        path = ROOT / "build" / "extracted" / f"{variant.cell}.spice"
        if not path.is_file():
            raise GlbError(f"{variant.cell}: the default build has no netlist {path} (make extract)")
        return Built(variant, path, report["sites"], report)

    folder = variant.folder(work)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    words = [python, "-m", "jorel", "retarget", variant.cell, "--source", source, "--out", str(folder / "build")]
    if variant.glb:
        words += ["--glb", variant.glb]
    if variant.widths:
        words += ["--widths", variant.widths]
    _run(words, ROOT, f"{variant.cell} {variant.name}: jorel retarget")
    report = read_report(folder / "build" / "report" / f"{variant.cell}.json")
    paths = extract([variant.cell], folder / "build", folder, signoff)
    return Built(variant, paths[variant.cell], report["sites"], report)


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def kit_cells(cells):
    return sorted({part for cell in cells for part in TABLES[cell].kit})


def read_netlists(paths):
    found = {}
    for name, path in paths.items():
        try:
            found.update(netlist.parse(Path(path).read_text(), str(path)))
        except (OSError, netlist.NetlistError) as error:
            raise GlbError(f"cannot read the netlist {path}: {error}") from None
        if name not in found:
            raise GlbError(f"{path} holds no {name}")
    return found


def sleep_jobs(cell, cell_path, kit_paths, corner, folder, init):
    """(own jobs, kit jobs, own cases, chain cases) of a cell at a corner."""
    extracted = read_netlists({cell: cell_path, **kit_paths})
    try:
        ours, chains = bench.cases(extracted, corner.vdd, corner.vddl, cells=[cell])
    except sleep.SleepError as error:
        raise GlbError(f"{cell} at {corner.name}: {error}") from None
    own = [(case, characteriser.sleep_header(corner, [cell_path]), Path(folder) / case.name, init)
           for _, case in ours[cell]]
    kit = []
    for chain, cases in chains.items():
        paths = [kit_paths[part] for part in chain]
        kit += [(case, characteriser.sleep_header(corner, paths), None, init) for _, case in cases]
    return own, kit, ours, chains


def leak_figures(cell, ours, chains, values, vdd):
    """(own worst-state W, the kit's W that the ratio is set against)."""
    try:
        found = bench.compute(ours, chains, values, vdd)
    except sleep.SleepError as error:
        raise GlbError(f"{cell}: {error}") from None
    against = f"{cell}_kit_low_pw" if TABLES[cell].has_vddl else f"{cell}_kit_leak_pw"
    for key in (f"{cell}_leak_pw", against):
        if found.values.get(key) is None:
            # the first figure that failed on its own names the cause
            causes = [line for line in found.lines if " is not printed because " in line
                      and " is not printed because " not in line.partition(" is not printed because ")[2]
                      and not line.partition(" is not printed because ")[2].endswith(" is not printed")]
            reason = causes[0] if causes else next((line for line in found.lines if line.startswith(f"{key} ")),
                                                   f"{key} is not printed")
            raise GlbError(f"{cell}: {reason}")
    return found.values[f"{cell}_leak_pw"] * 1e-12, found.values[against] * 1e-12


def data_pin(cell):
    plan = plan_cell(cell)
    pins = [pin for pin in plan.inputs if pin != plan.isolation]
    if not pins:
        raise GlbError(f"{cell}: no data input")
    return pins[0]


def delay_keys(cell):
    tag = f"{bench_decks.label(cell)}_{data_pin(cell).lower()}"
    return {"rise": f"rise_{tag}", "fall": f"fall_{tag}", "kit_rise": f"rise_kit_{tag}",
            "kit_fall": f"fall_kit_{tag}", "ratio": f"ratio_{bench_decks.label(cell)}"}


def delay_deck(cell, corner, paths):
    """The delay bench of one cell and its kit chain, with the corner's models
    and supplies and the figures of the data arc written to a results file."""
    text = bench_decks.delay_deck(bench_decks.cells([cell]))
    title, _, body = text.partition("\n")
    header = characteriser.sleep_header(corner, paths)
    header.insert(2, f".param vdd={corner.vdd:g} vddl={corner.vddl:g}")
    end = body.rfind("\n.endc")
    if end < 0:
        raise GlbError(f"{cell}: the delay bench has no .endc")
    echo = [f'echo "{DELAY_TITLE}" > {DELAY_RESULTS}']
    echo += [f'echo "{name} $&{vector}" >> {DELAY_RESULTS}' for name, vector in delay_keys(cell).items()]
    echo += [f'echo "end" >> {DELAY_RESULTS}']
    return "\n".join([title, *header, body[:end], *echo]) + body[end:]


def run_delay(cell, corner, paths, folder, init, ngspice="ngspice"):
    """{rise, fall, kit_rise, kit_fall: s, ratio} of the data arc at 0.1 ns and 5 fF."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "delay.sp").write_text(delay_deck(cell, corner, paths))
    (folder / ".spiceinit").write_text(init)
    try:
        runner.batch(folder, "delay.sp", f"{cell} delay at {corner.name}", TIMEOUT_S, ngspice)
    except runner.NgspiceError as error:
        raise GlbError(f"{cell} delay at {corner.name}: {error}") from None
    return read_delay(cell, corner, folder)


def read_delay(cell, corner, folder):
    """The figures of a delay run in folder."""
    keys = list(delay_keys(cell))
    results = Path(folder) / DELAY_RESULTS
    try:
        if not results.is_file():
            raise runner.NgspiceError(f"ngspice wrote no {results}")
        values = runner.read_results(results.read_text(), keys, DELAY_TITLE)
    except runner.NgspiceError as error:
        raise GlbError(f"{cell} delay at {corner.name}: {error}") from None
    bad = [key for key in keys if not values[key] > 0]
    if bad:
        raise GlbError(f"{cell} delay at {corner.name}: {bad[0]} is {values[bad[0]]:g}")
    return values


def read_sleep(case, header, folder, spice_init=None, timeout=None):
    """The raw values of a sleep case that an earlier run left in folder."""
    _, expected = sleep.deck(case, header)
    path = Path(folder) / sleep.RESULTS
    try:
        return runner.read_results(path.read_text(), expected, f"case {case.name}")
    except OSError as error:
        raise sleep.SleepError(f"{case.name}: cannot read {path}: {error.strerror}") from None
    except runner.NgspiceError as error:
        raise sleep.SleepError(f"{case.name}: {path}: {error}") from None


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------

@dataclass
class Row:
    variant: Variant
    sites:   int
    leak:    dict                 # corner -> W
    kit:     dict                 # corner -> W of the kit, as the ratio takes it
    delay:   dict                 # corner -> {rise, fall, kit_rise, kit_fall, ratio}


def built_variant(variant, work):
    """A variant that build_variant has built already."""
    if variant.default:
        return build_variant(variant, work)
    folder = variant.folder(work) / "build"
    report = read_report(folder / "report" / f"{variant.cell}.json")
    path = folder / "extracted" / f"{variant.cell}.spice"
    if not path.is_file():
        raise GlbError(f"{variant.cell} {variant.name}: no netlist {path}")
    return Built(variant, path, report["sites"], report)


def measure(variants, work, corners, delay_corners, jobs, source="pdkmaster", signoff="signoff", log=print,
            built=False, failures=None, timeout=sleep.TIMEOUT_S, reuse=False):
    """A Row for each variant. Every variant is retargeted and extracted
    first (unless built says that it is), then every ngspice run goes into
    one pool. A variant whose runs fail stops the study, or where failures
    is a dict, goes into it with the reason and has no row. With reuse, the
    results that earlier runs left in the run folders are read instead."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    cells = sorted({variant.cell for variant in variants})
    init = characteriser.spice_init()

    kit_paths = extract(cells, ROOT / "build", work / "kit", signoff, kit_cells(cells))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        if built:
            built = [built_variant(variant, work) for variant in variants]
        else:
            built = list(pool.map(lambda variant: build_variant(variant, work, source, signoff), variants))
    log(f"{len(built)} variants built")

    # own sleep cases, the kit chains once a corner, delay runs
    own_jobs, kit_jobs, delay_jobs, plans = {}, {}, [], {}
    for one in built:
        variant = one.variant
        kit_of = {part: kit_paths[part] for part in TABLES[variant.cell].kit}
        for corner in corners:
            folder = variant.folder(work) / "sleep" / corner.name
            own, kit, ours, chains = sleep_jobs(variant.cell, one.netlist, kit_of, corner, folder, init)
            plans[(variant, corner.name)] = (ours, chains)
            own_jobs[(variant, corner.name)] = own
            for case, header, _, _ in kit:
                kit_jobs.setdefault((case.name, corner.name),
                                    (case, header, work / "kit" / "sleep" / corner.name / case.name, init))
        for corner in delay_corners:
            paths = [one.netlist] + [kit_paths[part] for part in TABLES[variant.cell].kit]
            delay_jobs.append((variant, corner, paths))

    count = sum(len(own) for own in own_jobs.values()) + len(kit_jobs) + len(delay_jobs)
    log(f"{count} ngspice runs, {jobs} at once")
    def reread_delay(cell, corner, paths, folder, init):
        return read_delay(cell, corner, folder)

    run_sleep, delay = (read_sleep, reread_delay) if reuse else (sleep.run, run_delay)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        kit_runs = {key: pool.submit(run_sleep, *job) for key, job in kit_jobs.items()}
        own_runs = {key: [pool.submit(run_sleep, *job, timeout=timeout) for job in own]
                    for key, own in own_jobs.items()}
        delay_runs = [pool.submit(delay, variant.cell, corner, paths,
                                  variant.folder(work) / "delay" / corner.name, init)
                      for variant, corner, paths in delay_jobs]
        try:
            kit_values = {key: run.result() for key, run in kit_runs.items()}
        except sleep.SleepError as error:
            raise GlbError(str(error)) from None
        own_values, delays, failed = {}, {}, {}
        for key, runs in own_runs.items():
            try:
                own_values[key] = [run.result() for run in runs]
            except sleep.SleepError as error:
                failed.setdefault(key[0], f"sleep at {key[1]}: {error}")
        for (variant, corner, _), run in zip(delay_jobs, delay_runs):
            try:
                delays.setdefault(variant, {})[corner.name] = run.result()
            except GlbError as error:
                failed.setdefault(variant, str(error))

    rows = []
    for one in built:
        variant = one.variant
        try:
            if variant in failed:
                raise GlbError(failed[variant])
            leak, kit = {}, {}
            for corner in corners:
                ours, chains = plans[(variant, corner.name)]
                values = {case.name: kit_values[(case.name, corner.name)]
                          for cases in chains.values() for _, case in cases}
                for (_, case), found in zip(ours[variant.cell], own_values[(variant, corner.name)]):
                    values[case.name] = found
                try:
                    leak[corner.name], kit[corner.name] = leak_figures(variant.cell, ours, chains, values,
                                                                       corner.vdd)
                except GlbError as error:
                    raise GlbError(f"sleep at {corner.name}: {error}") from None
        except GlbError as error:
            if failures is None:
                raise
            failures[variant] = str(error)
            log(f"{variant.cell} {variant.name}: not measured: {error}")
            continue
        rows.append(Row(variant, one.sites, leak, kit, delays.get(variant, {})))
    return rows


# -----------------------------------------------------------------------------
# Misses
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Miss:
    cell:    str
    corner:  str
    shorter: str                  # setting
    longer:  str
    before:  float                # W at the shorter setting
    after:   float                # W at the longer one


def misses(rows, corners):
    """Each corner where a longer setting of a cell does not lower its worst-state leakage."""
    found = []
    by_cell = {}
    for row in rows:
        by_cell.setdefault(row.variant.cell, []).append(row)
    for cell, cell_rows in by_cell.items():
        ordered = sorted(cell_rows, key=lambda row: float(row.variant.name))
        for shorter, longer in zip(ordered, ordered[1:]):
            for corner in corners:
                before, after = shorter.leak[corner], longer.leak[corner]
                if not after < before:
                    found.append(Miss(cell, corner, shorter.variant.name, longer.variant.name, before, after))
    return found


def pending_rows(path=PENDING):
    """Cells that signoff/pending lists as study misses."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise GlbError(f"cannot read {path}: {error.strerror}") from None
    return {line.split()[0][len(MISS_ROW):] for line in lines
            if line.startswith(MISS_ROW) and len(line.split()) > 1}


def unmeasured_reasons(failures, timeout=SLEEP_TIMEOUT_S):
    """{(cell, setting): reason} of the variants that the study measured but
    could not give figures: a sleep run past its time limit, no stable sleep
    state, a state that moves with gmin, or an edge of the delay bench that
    never crosses. Any other failure stops the study."""
    found = {}
    for variant, message in failures.items():
        key = (variant.cell, variant.name)
        history = message.partition(" from ")[2].partition(":")[0]
        delay = re.search(rf"^{re.escape(variant.cell)} delay at (\w+): .*measure\s+(\S+)\s.*out of interval",
                          message)
        if message.startswith("sleep at "):
            corner = message.removeprefix("sleep at ").partition(": ")[0]
            if "ran past" in message:
                found[key] = f"its sleep run at {corner} ran past {timeout} s"
                continue
            if "no stable state" in message and history:
                found[key] = f"no stable sleep state at {corner} from {history}"
                continue
            if "is unresolved" in message and history:
                found[key] = f"its sleep state at {corner} from {history} moves with gmin"
                continue
        elif delay:
            found[key] = f"the delay bench's {delay[2]} at {delay[1]} never crosses"
            continue
        raise GlbError(f"{variant.cell} {variant.name}: {message}")
    return found


def check_pending(found, listed, cells=None, unmeasured=()):
    """The cells with misses or unmeasured variants must be exactly those
    listed. Rows of cells that the study did not run (cells not built yet)
    are left alone."""
    missed = {miss.cell for miss in found} | {cell for cell, _ in unmeasured}
    if cells is not None:
        listed = {cell for cell in listed if cell in cells}
    unlisted = sorted(missed - listed)
    stale = sorted(listed - missed)
    if unlisted:
        raise GlbError(f"{unlisted[0]} misses or is not measured (see the table) but signoff/pending has no "
                       f"{MISS_ROW}{unlisted[0]}")
    if stale:
        raise GlbError(f"signoff/pending lists {MISS_ROW}{stale[0]}, which misses nowhere")


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def digest(paths):
    """Short SHA-256 over the netlists, in the order given."""
    total = hashlib.sha256()
    for path in paths:
        total.update(Path(path).read_bytes())
    return total.hexdigest()[:12]


def picowatts(watts):
    from .comparison import number
    return number(watts * 1e12, 4)


def picoseconds(seconds):
    return f"{seconds * 1e12:.1f}"


def kit_sites(cell, lef=None):
    """Area of the cell's kit chain in sites of the double-height jorel_dbl site
    (0.46 by 5.44 um), to the half site, as a single-height cell may be odd."""
    from .comparison import kit_lef
    from ..views.lef import outline
    total = 0.0
    for part in TABLES[cell].kit:
        try:
            width, height = outline(lef or kit_lef(), part)
        except ValueError as error:
            raise GlbError(str(error)) from None
        total += width * height
    return f"{round(2 * total / (0.46 * 5.44)) / 2:g}"


def render(rows, corners, delay_corners, found, run_digest, kit_widths, classes_file=None, unbuilt=(),
           unmeasured=None):
    from .comparison import heading, paragraph, simple_table

    signed = [corner.name for corner in delay_corners]
    study = [corner.name for corner in corners if corner.name not in signed]
    by_cell = {}
    for row in rows:
        by_cell.setdefault(row.variant.cell, []).append(row)

    out = [
        ".. " + "=" * 75,
        f".. {'glb_study.rst':<26} Gate-length biasing study of the core cells",
        ".. " + "=" * 75,
        "",
        ".. This file is generated by python -m jorel glb, which make glb runs,",
        ".. and make glb-doc copies it here. Edits are lost at the next run.",
        "",
        *heading("Gate-length biasing study", "=", over=True),
        *heading("1. Method", "="),
    ]
    out += paragraph(
        "Each core cell is retargeted at three settings of the gate length. A setting multiplies the "
        "length that the cell table gives every device class, so setting 1.0 is the default build and "
        "1.4 lengthens every device by 40%, rounded to the 5 nm grid. Each variant is extracted by "
        "signoff extract in a run folder of its own and measured on that netlist. The kit counterpart "
        "is measured from its own extracted netlist by the same method.")
    out += paragraph(
        "The sleep leakage is the power drawn from VPWR, VPB and VDDL in the worst stable sleep state, "
        "found by the sleep bench's method at the sleep tolerances. The kit figure is the one that "
        "the leakage ratio is set against, which is the lowest stable state of the kit shifter and the "
        "worst state of the kit clamps. Delays are those of the delay bench at the corner's own "
        "supplies, from the data input A with a 0.1 ns input slew into 5 fF. The delay ratio is the "
        "delay bench's figure, the worst of rise and fall over every arc and over the gap supplies.")
    out += paragraph(
        f"The columns at {' and '.join(study)} are study columns for the next release's leakage "
        "corners. They are not signed off and no miss is judged on them. Widths are in sites of the "
        "double-height jorel_dbl site (0.46 by 5.44 um), and a kit counterpart's is its area over that "
        "site's.")
    out += paragraph(
        f"The figures come from make glb on the extracted netlists with digest {run_digest} (the "
        "first 12 hexadecimal digits of SHA-256 over every variant's netlist in table order). CI "
        "runs make glb on every landing, and the rebuilt check of the sign-off holds this file equal "
        "to the one just made.")

    out += heading("2. Settings", "=")
    for number, (cell, cell_rows) in enumerate(by_cell.items(), start=1):
        ordered = sorted(cell_rows, key=lambda row: float(row.variant.name))
        kit = " into ".join(part.removeprefix(f"{KIT}__") for part in TABLES[cell].kit)
        out += heading(f"2.{number} {cell}", "-")
        out += paragraph(f"The sleep leakage of {cell} in pW, beside {kit}, is given below.")
        groups = [("sleep leakage (pW)", signed)]
        if study:
            groups.append(("study, not signed off (pW)", study))
        groups.append(("ratio to the kit", signed))
        table = []
        for row in ordered:
            cells = [row.variant.name, str(row.sites)] + [picowatts(row.leak[name]) for name in signed]
            cells += [picowatts(row.leak[name]) for name in study]
            cells += [f"{row.leak[name] / row.kit[name]:.4f}" for name in signed]
            table.append(cells)
        first = ordered[0]
        table.append(["kit", str(kit_widths[cell])] + [picowatts(first.kit[name]) for name in signed + study]
                     + ["" for _ in signed])
        out += simple_table(["setting", "sites"], groups, table) + [""]

        out += paragraph(f"The delays of {cell} in ps, from A with a 0.1 ns slew into 5 fF, are given below.")
        groups = [(name, ("rise", "fall")) for name in signed] + [("delay ratio", signed)]
        table = []
        for row in ordered:
            cells = [row.variant.name]
            for name in signed:
                cells += [picoseconds(row.delay[name]["rise"]), picoseconds(row.delay[name]["fall"])]
            cells += [f"{row.delay[name]['ratio']:.3f}" for name in signed]
            table.append(cells)
        cells = ["kit"]
        for name in signed:
            cells += [picoseconds(first.delay[name]["kit_rise"]), picoseconds(first.delay[name]["kit_fall"])]
        table.append(cells + ["" for _ in signed])
        out += simple_table(["setting"], groups, table) + [""]

    out += heading("3. Misses", "=")
    if unmeasured:
        out += paragraph("The variants below were retargeted, extracted and simulated, but give no figures for "
                         "the reason stated. Each cell stands in signoff/pending as a row of the study.")
        table = [[cell, setting, reason] for (cell, setting), reason in sorted(unmeasured.items())]
        out += simple_table(["cell", "setting", "reason"], [], table) + [""]
    if found:
        out += paragraph(
            "At each corner below, a longer setting does not lower the cell's worst-state sleep "
            "leakage. Each such cell stands in signoff/pending as a row of the study.")
        table = [[miss.cell, miss.corner, f"{miss.shorter} to {miss.longer}", picowatts(miss.before),
                  picowatts(miss.after)] for miss in found]
        out += simple_table(["cell", "corner", "setting", "before (pW)", "after (pW)"], [], table) + [""]
    else:
        out += paragraph("A longer setting lowers the worst-state sleep leakage of every cell at every corner.")

    if unbuilt:
        listed = f"{', '.join(unbuilt[:-1])} and {unbuilt[-1]}" if len(unbuilt) > 1 else unbuilt[0]
        out += paragraph(f"The core cells not built yet ({listed}) stand in signoff/pending as rows of the study.")
    if classes_file:
        out += heading("4. Class settings", "=")
        out += [f".. include:: {classes_file}", ""]
    return "\n".join(out).rstrip() + "\n"


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="jorel glb")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell with a table)")
    parser.add_argument("--work", default=str(WORK), help="folder of the variants' run folders")
    parser.add_argument("--out", default=str(WORK / "glb_study.rst"), help="document to write")
    parser.add_argument("--jobs", type=int, default=None, help="runs at once (default: one per core)")
    parser.add_argument("--source", default="pdkmaster", choices=("pdkmaster", "fallback"))
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--reuse", action="store_true",
                        help="read the views and results that an earlier run left in --work")
    args = parser.parse_args(argv)

    def log(message):
        print(f"jorel glb: {message}", file=sys.stderr)

    cells = args.cells or list(TABLES)
    try:
        unknown = [cell for cell in cells if cell not in TABLES]
        if unknown:
            raise GlbError(f"no cell table {unknown[0]}")
        corners = conditions.every()
        signed = conditions.signed()
        variants = setting_variants(cells)
        failures = {}
        rows = measure(variants, args.work, corners, signed, args.jobs or sleep.cores(), args.source,
                       args.signoff, log, built=args.reuse, reuse=args.reuse, failures=failures,
                       timeout=SLEEP_TIMEOUT_S)
        unmeasured = unmeasured_reasons(failures)
        found = misses(rows, [corner.name for corner in signed])
        listed = pending_rows(args.pending)
        unbuilt = sorted(cell for cell in listed if cell not in TABLES)
        text = render(rows, corners, signed, found, digest(
            [row_netlist(row, args.work) for row in rows]), {cell: kit_sites(cell) for cell in cells},
            "glb_classes.rst", unbuilt, unmeasured)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(out)
        for miss in found:
            log(f"miss: {miss.cell} at {miss.corner}, {miss.shorter} to {miss.longer}: "
                f"{picowatts(miss.before)} to {picowatts(miss.after)} pW")
        for (cell, setting), reason in sorted(unmeasured.items()):
            log(f"not measured: {cell} {setting}: {reason}")
        check_pending(found, listed, set(cells), unmeasured)
    except GlbError as error:
        log(error)
        return 1
    return 0


def row_netlist(row, work):
    if row.variant.default:
        return ROOT / "build" / "extracted" / f"{row.variant.cell}.spice"
    return row.variant.folder(work) / "build" / "extracted" / f"{row.variant.cell}.spice"
