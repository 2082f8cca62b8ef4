# =============================================================================
# comparison.py              Central cells beside the kit, from bench logs
# =============================================================================

import itertools
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import revision
from ..characterise import corners as corner_table
from ..views.lef import outline
from ..source import TABLES

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "jorel"
OUT = ROOT / "doc" / "kit_comparison.rst"
LEF = ROOT / "lef"
KIT = "sky130_fd_sc_hd"
NOT_RESOLVED = "not resolved"

# log of each bench in spec/BENCH/CORNER
# The sleep bench is a command, and signoff keeps a command's output in
# command.log rather than in the run.log of a deck.
LOGS = {
    "sleep":    "command.log",
    "swing":    "run.log",
    "delay":    "run.log",
    "sequence": "run.log",
}
BENCHES = tuple(LOGS)


class ComparisonError(Exception):
    """A run, log or view that cannot give the document's figures."""


# -----------------------------------------------------------------------------
# Cells and their counterparts
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name:      str
    kit:       tuple   # kit cells whose areas add up to the counterpart's
    on_states: tuple   # input states of the swing bench
    own:       tuple   # BENCH.FIGURE without a kit counterpart
    shifter:   bool    # set against the kit's lowest sleep state

    @property
    def sleep_kit(self):
        """The kit's sleep figure that the cell's worst state is set against."""
        return "kit_low_pw" if self.shifter else "kit_leak_pw"


HISTORIES = ("a0", "a1")


def cell_of(table):
    """The comparison's view of a cell table."""
    own = []
    if table.clamp:
        own.append("sleep.hold_mv")
    if table.latch:
        own.append("sleep.latch_mv")
    if table.has_vddl:
        own += ["swing.drop_mv", "sequence.vddl_ua"]
    states = tuple("_".join(f"{pin.lower()}{value}" for pin, value in zip(table.inputs, values))
                   for values in itertools.product((0, 1), repeat=len(table.inputs)))
    return Cell(table.name, tuple(table.kit), states, tuple(own), table.has_vddl)


CELLS = tuple(cell_of(TABLES[name]) for name in TABLES)

# rows of the table of figures without a counterpart, in this order
OWN = {
    "sleep.hold_mv":    "X from its clamp value in sleep (mV)",
    "sleep.latch_mv":   "latch nodes from their rails in sleep (mV)",
    "swing.drop_mv":    "X from its rails with VDDL on (mV)",
    "sequence.vddl_ua": "current into VDDL at VPWR + 0.2 V (uA)",
}


def kit_lef():
    return corner_table.pdk_root() / "sky130A" / "libs.ref" / KIT / "lef" / f"{KIT}.lef"


# -----------------------------------------------------------------------------
# Bench logs
# -----------------------------------------------------------------------------

# A figure line is "name = number", which meas may follow with "trig= number"
# and the like. ngspice's own lines ("Doing analysis at TEMP = 25") have no
# single word before the sign, so they never match.
ASSIGNMENT  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
VALUE       = re.compile(r"^\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")
ANNOTATION  = re.compile(r"\w+=\s*(\S+)")
NOT_PRINTED = re.compile(r"^\s*([A-Za-z_]\w*) is not printed because (.+?)\.?\s*$")
REJECTED    = re.compile(r"^\s*(\S+ (?:\w+ )?rejected: .+?|no \w+ counts because .+?)\s*$")


@dataclass(frozen=True)
class Figure:
    name:   str = ""
    corner: str = ""
    value:  float = None
    reason: str = ""   # the bench's reason for not printing it
    ratio:  bool = False
    count:  bool = False

    @property
    def resolved(self):
        return self.value is not None


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


@dataclass
class Log:
    path:       Path
    corner:     str
    values:     dict = field(default_factory=dict)
    unresolved: dict = field(default_factory=dict)
    twice:      set = field(default_factory=set)
    rejections: list = field(default_factory=list)

    def figure(self, name):
        if name in self.twice:
            raise ComparisonError(f"{self.path}: {name} is given twice")
        if name in self.values:
            return Figure(name, self.corner, self.values[name])
        if name in self.unresolved:
            return Figure(name, self.corner, reason=self.unresolved[name])
        raise ComparisonError(f"{self.path}: no line '{name} = number'")


def read_log(path, corner):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ComparisonError(f"cannot read {path}: {error.strerror}") from None

    log = Log(path, corner)
    for number, line in enumerate(text.splitlines(), 1):
        skipped = NOT_PRINTED.match(line)
        rejected = REJECTED.match(line)
        assigned = ASSIGNMENT.match(line)
        if skipped:
            name = skipped[1]
            if name in log.values or name in log.unresolved:
                log.twice.add(name)
            log.unresolved[name] = skipped[2]
        elif rejected:
            log.rejections.append(rejected[1])
        elif assigned:
            name = assigned[1]
            parts = VALUE.match(assigned[2])
            value = _number(parts[1]) if parts else None
            if value is None or any(_number(extra) is None for extra in ANNOTATION.findall(parts[2])):
                raise ComparisonError(f"{path}:{number}: unreadable figure line '{line.strip()}'")
            if name in log.values or name in log.unresolved:
                log.twice.add(name)
            log.values[name] = value
    return log


class Run:
    """The spec folder of one signoff run, read a log at a time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise ComparisonError(f"no signoff run folder {self.folder}")
        self.logs = {}

    def figure(self, bench, corner, name):
        if bench not in LOGS:
            raise ComparisonError(f"no log is known for the {bench} bench")
        key = (bench, corner)
        if key not in self.logs:
            self.logs[key] = read_log(self.folder / "spec" / bench / corner / LOGS[bench], corner)
        return self.logs[key].figure(name)

    def rejections(self):
        order = {bench: index for index, bench in enumerate(BENCHES)}
        found = []
        for (bench, corner), log in sorted(self.logs.items(), key=lambda item: order.get(item[0][0], 99)):
            if log.rejections:
                found.append((bench, corner, log.rejections))
        return found


# -----------------------------------------------------------------------------
# Figures of the document
# -----------------------------------------------------------------------------

def quotient(ours, kit):
    """Ours over the kit's, not resolved where either is."""
    if not (ours.resolved and kit.resolved):
        return Figure(corner=ours.corner, reason="a figure of the quotient is not resolved", ratio=True)
    if kit.value == 0:
        raise ComparisonError(f"{kit.name} at {kit.corner} is 0, so it has no ratio")
    return Figure(corner=ours.corner, value=ours.value / kit.value, ratio=True)


@dataclass
class Table:
    title:   str
    intro:   str
    rows:    list                             # (cell, label, [Figure per column])
    lead:    tuple = ("cell",)
    columns: tuple = ("ours", "kit", "ratio")
    groups:  bool = True                      # the columns under each corner

    @property
    def unresolved(self):
        return [figure for _, _, figures in self.rows for figure in figures
                if not figure.resolved and figure.name]


def compared(run, corners, bench, cell, ours, kit, ratio=None):
    """[ours, kit, ratio] at every corner. A ratio, when named, is the bench's own."""
    figures = []
    for corner in corners:
        mine = run.figure(bench, corner, f"{cell.name}_{ours}")
        theirs = run.figure(bench, corner, f"{cell.name}_{kit}")
        if ratio:
            share = replace(run.figure(bench, corner, f"{cell.name}_{ratio}"), ratio=True)
        else:
            share = quotient(mine, theirs)
        figures += [mine, theirs, share]
    return figures


def printed(run, corners, bench, cell, names):
    """CELL_NAME for each of names at every corner, as the bench printed them."""
    return [run.figure(bench, corner, f"{cell.name}_{name}") for corner in corners for name in names]


def counted(figure):
    """A number of states, which must be whole."""
    if figure.resolved and (figure.value < 0 or not figure.value.is_integer()):
        raise ComparisonError(f"{figure.name} at {figure.corner} is {figure.value:g}, not a number of states")
    return replace(figure, count=True)


def state_label(state):
    """a0_iso1 as 'A = 0, ISO = 1'."""
    parts = []
    for part in state.split("_"):
        pin = re.fullmatch(r"([a-z]+)(\d)", part)
        if not pin:
            raise ComparisonError(f"unknown input state '{state}'")
        parts.append(f"{pin[1].upper()} = {pin[2]}")
    return ", ".join(parts)


def areas(cells, lef, kit_path):
    rows = []
    for cell in cells:
        try:
            width, height = outline(Path(lef) / f"{cell.name}.lef", cell.name)
            ours = Figure(f"{cell.name}.area_um2", value=width * height)
            total = 0.0
            for name in cell.kit:
                width, height = outline(kit_path, name)
                total += width * height
        except ValueError as error:
            raise ComparisonError(str(error)) from None
        kit = Figure("+".join(cell.kit), value=total)
        counterpart = " + ".join(f"``{name.removeprefix(f'{KIT}__')}``" for name in cell.kit)
        rows.append((cell.name, counterpart, [ours, kit, quotient(ours, kit)]))
    return rows


def sleep_tables(run, corners, cells=CELLS):
    # worst state against the kit's
    worst = Table("Sleep leakage",
                  "In sleep VDDL is at 0 V and ISO is asserted, and the leakage is the power drawn from VPWR, "
                  "VPB and VDDL, in pW. The worst stable state of each cell over both histories is listed "
                  "below. A clamp is set against the worst stable state of its kit counterpart. A shifter is "
                  "set against the kit's lowest stable state instead, because the kit shifter can be left "
                  "with a node floating between off devices, and that state leaks enough to flatter any "
                  "ratio taken against it. The ratio is the bench's own CELL_leak_ratio, which the "
                  "CELL_sleep_leak row binds.",
                  [(cell.name, "", compared(run, corners, "sleep", cell, "leak_pw", cell.sleep_kit, "leak_ratio"))
                   for cell in cells])

    # each history
    rows = []
    for cell in cells:
        for history in HISTORIES:
            rows.append((cell.name, state_label(history),
                         compared(run, corners, "sleep", cell, f"leak_{history}_pw", f"kit_leak_{history}_pw")))
    each = Table("Sleep leakage, each history",
                 "The worst stable state from each history of A is listed below, in pW, against the kit's "
                 "worst from the same history. For a shifter, A is its value before sleep. For a clamp, A is "
                 "held at 0 or at VPWR during sleep.",
                 rows, lead=("cell", "state"))

    # stable states found
    rows = []
    for cell in cells:
        for history in HISTORIES:
            figures = printed(run, corners, "sleep", cell, (f"states_{history}", f"kit_states_{history}"))
            rows.append((cell.name, state_label(history), [counted(figure) for figure in figures]))
    states = Table("Stable sleep states",
                   "The number of stable sleep states that the bench found from each history is listed "
                   "below, for each cell and for its kit counterpart. The counts are given as printed.",
                   rows, lead=("cell", "state"), columns=("ours", "kit"))

    # kit shifter, lowest and worst
    shifters = [cell for cell in cells if cell.shifter]
    if not shifters:
        return [worst, each, states]
    kit = Table("Kit shifter states",
                "The kit counterpart of each shifter is listed below with its lowest and its worst stable "
                "sleep state over both histories, in pW. The shifter is set against the lowest. The worst "
                "holds the floating-node state wherever the bench finds it.",
                [(cell.name, "", printed(run, corners, "sleep", cell, ("kit_low_pw", "kit_leak_pw")))
                 for cell in shifters],
                columns=("lowest", "worst"))
    return [worst, each, states, kit]


def collect(run, corners, cells=CELLS, lef=LEF, kit_path=None):
    kit_path = kit_lef() if kit_path is None else kit_path

    # area, from the LEF outlines
    combined = [cell for cell in cells if len(cell.kit) > 1]
    summed = "".join(f" The counterpart of {cell.name} is "
                     + " followed by ".join(f"``{name.removeprefix(f'{KIT}__')}``" for name in cell.kit)
                     + ", so its area is the sum of their areas." for cell in combined)
    area = Table("Area",
                 "The areas below, in um2, are the SIZE outlines of lef/CELL.lef and of the kit's "
                 f"LEF.{summed}",
                 areas(cells, lef, kit_path), lead=("cell", "counterpart"), groups=False)

    # leakage with VDDL on
    rows = []
    for cell in cells:
        for state in cell.on_states:
            rows.append((cell.name, state_label(state),
                         compared(run, corners, "swing", cell, f"leak_on_{state}_pw", f"kit_leak_on_{state}_pw")))
    on = Table("Leakage with VDDL on",
               "Leakage with VDDL on is taken at each input state from a seeded DC operating point of the "
               "swing bench, after a real transition of A and with VDDL at the corner's value. It is the "
               "power drawn from VPWR, VPB and VDDL, in pW, and is listed below.",
               rows, lead=("cell", "state"))

    # sleep
    sleep = sleep_tables(run, corners, cells)

    # delay and energy
    delay = Table("Delay",
                  "The delay below, in ps, is the worst of rise and fall over every arc of the cell, each taken "
                  "at 50% of its own swing. The shifters are also run with VDDL at 1.08 V under VPWR at "
                  "1.95 V, and the worse case is given. The ratio is the bench's own CELL_tpd_ratio, the worst "
                  "over every edge of the ratio to the kit's same edge, which the CELL_delay row binds. It "
                  "can therefore differ from the quotient of the two worst delays.",
                  [(cell.name, "", compared(run, corners, "delay", cell, "tpd_ps", "kit_tpd_ps", "tpd_ratio"))
                   for cell in cells])
    energy = Table("Switching energy",
                   "The energy below, in fJ, is that of one fall and one rise of A at the corner's supplies. "
                   "It is drawn from every supply over 20 ns, less the leakage of both states and the "
                   "C VPWR squared that charging the 5 fF load draws.",
                   [(cell.name, "", compared(run, corners, "delay", cell, "energy_fj", "kit_energy_fj"))
                    for cell in cells])

    # figures without a counterpart
    unknown = sorted({key for cell in cells for key in cell.own} - set(OWN))
    if unknown:
        raise ComparisonError(f"no description of the figure {unknown[0]}")
    rows = []
    for key, meaning in OWN.items():
        bench, name = key.split(".")
        for cell in cells:
            if key in cell.own:
                rows.append((meaning, cell.name,
                             [run.figure(bench, corner, f"{cell.name}_{name}") for corner in corners]))
    own = Table("Figures without a counterpart",
                "The figures below have no kit counterpart in the benches. They are given as printed.",
                rows, lead=("figure", "cell"), columns=tuple(corners), groups=False)

    return [area, on, *sleep, delay, energy, own]


# -----------------------------------------------------------------------------
# reStructuredText
# -----------------------------------------------------------------------------

def number(value, digits=3):
    """Significant digits, in plain notation from 0.001 to 99999."""
    if value == 0:
        return "0"
    rounded = float(f"{value:.{digits}g}")
    magnitude = math.floor(math.log10(abs(rounded)))
    if -3 <= magnitude <= 4:
        return f"{rounded:.{max(0, digits - 1 - magnitude)}f}"
    return f"{value:.{digits - 1}e}"


def shown(figure):
    if not figure.resolved:
        return NOT_RESOLVED
    if figure.count:
        return f"{figure.value:.0f}"

    # a fourth digit on ratios keeps one just past a row's bound of 1 from reading as 1.00
    return number(figure.value, 4 if figure.ratio else 3)


def simple_table(lead, groups, rows):
    """A simple table whose group titles span their columns.

    groups holds (title, column titles) pairs and may be empty. A row whose
    first cell repeats the row above leaves it blank."""
    titles = list(lead) + [column for _, columns in groups for column in columns]
    widths = [len(title) for title in titles]
    for row in rows:
        widths = [max(width, len(text)) for width, text in zip(widths, row)]

    # spans: a lead column each, then one per group
    spans = [[index] for index in range(len(lead))]
    for _, columns in groups:
        start = spans[-1][-1] + 1
        spans.append(list(range(start, start + len(columns))))
    for (title, _), span in zip(groups, spans[len(lead):]):
        room = sum(widths[index] for index in span) + 2 * (len(span) - 1)
        widths[span[-1]] += max(0, len(title) - room)

    def line(texts, columns):
        sizes = [sum(widths[index] for index in span) + 2 * (len(span) - 1) for span in columns]
        return "  ".join(text.ljust(size) for text, size in zip(texts, sizes)).rstrip()

    singles = [[index] for index in range(len(widths))]
    rule = line(["=" * width for width in widths], singles)
    lines = [rule]
    if groups:
        # a blank first cell would continue the row above, so it holds an empty comment
        lines.append(line([".."] + [""] * (len(lead) - 1) + [title for title, _ in groups], spans))
        lines.append(line(["-" * (sum(widths[i] for i in span) + 2 * (len(span) - 1)) for span in spans], spans))
    lines += [line(titles, singles), rule]
    previous = None
    for row in rows:
        first = ".." if row[0] == previous else row[0]
        previous = row[0]
        lines.append(line([first] + list(row[1:]), singles))
    lines.append(rule)
    return lines


def heading(text, mark, over=False):
    rule = mark * len(text)
    return ([rule] if over else []) + [text, rule, ""]


def paragraph(text, width=79):
    lines, current = [], ""
    for word in text.split():
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    return lines + [current, ""]


def render(tables, corners, run_label, commit, rejections):
    names = [corner.name for corner in corners]
    out = [
        ".. " + "=" * 75,
        ".. kit_comparison.rst         JOREL central cells beside the kit's",
        ".. " + "=" * 75,
        "",
        ".. This file is generated by python -m jorel kit-comparison, which",
        ".. make kit-comparison runs. Edits are lost at the next run.",
        "",
    ]
    out += heading("JOREL cells against the kit", "=", over=True)

    out += heading("1. Conditions", "=")
    out += paragraph(
        "The central JOREL cells are compared here with their sky130_fd_sc_hd counterparts. Each kit cell "
        "is simulated from its own extracted netlist in the same testbench as the JOREL cell, by the same "
        "method. The delay bench drives its input with a 0.1 ns slew (20% to 80%) into a 5 fF load. The "
        "sleep bench asserts ISO, takes VDDL to 0 V, enters sleep from each history of A and keeps every "
        "stable state that it finds. Every ratio is the JOREL figure over the kit's, and below 1 it favours "
        "JOREL. A figure that a bench did not print is given as not resolved, with the bench's reason.")

    # The command goes in a literal block because the run's path can be of
    # any length, and wrapping it into the paragraph could split the command.
    out += paragraph(
        f"The figures come from the spec check of the signoff run in {run_label}, at commit {commit}. The "
        "command below made that run, and ``make kit-comparison`` wrote this document from its bench logs.")
    out += ["::", "", f"   signoff run signoff/{run_label.name}.toml", ""]

    out += paragraph("The benches are run at the corners below.")
    out += simple_table(("corner", "process", "temperature (C)", "VPWR (V)", "VDDL (V)"), [],
                        [(corner.name, corner.process, f"{corner.temp:g}", f"{corner.vdd:.2f}",
                          f"{corner.vddl:.2f}") for corner in corners])
    out.append("")

    for index, table in enumerate(tables, 2):
        out += heading(f"{index}. {table.title}", "=")
        out += paragraph(table.intro)
        rows = [(first, second, *[shown(figure) for figure in figures]) if len(table.lead) == 2
                else (first, *[shown(figure) for figure in figures])
                for first, second, figures in table.rows]
        if table.groups:
            out += simple_table(table.lead, [(name, table.columns) for name in names], rows)
        else:
            out += simple_table(tuple(table.lead) + tuple(table.columns), [], rows)
        out.append("")
        missing = table.unresolved
        if missing:
            out += paragraph("Not resolved:")
            for figure in missing:
                item = paragraph(f"``{figure.name}`` at {figure.corner}, not printed because {figure.reason} "
                                 f"(section {len(tables) + 2}).", width=77)
                out += ["- " + item[0]] + ["  " + text for text in item[1:-1]]
            out.append("")

    out += heading(f"{len(tables) + 2}. Rejected states", "=")
    if rejections:
        out += paragraph(
            "The benches rejected the states below, as they printed them. A state is rejected when its "
            "figure moves by 5% or more from gmin 1e-15 to 1e-17, or when its operating point lands 10 mV "
            "or more from the end of the transient.")
        for bench, corner, lines in rejections:
            out += [f"{bench} at {corner}::", ""] + [f"   {text}" for text in lines] + [""]
    else:
        out += paragraph("No bench rejected a state in this run.")
    return "\n".join(out).rstrip() + "\n"


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

def _label(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def tree_commit(root):
    try:
        return revision.commit(root)
    except revision.RevisionError as error:
        raise ComparisonError(str(error)) from None


def write(run=RUN, out=OUT, cells=CELLS, corners=None, lef=LEF, kit_path=None):
    """Write the document and return its path; nothing is written on a failure."""
    if corners is None:
        try:
            corners = list(corner_table.read().values())
        except corner_table.CornerError as error:
            raise ComparisonError(str(error)) from None
    bench_run = Run(run)
    commit = tree_commit(ROOT)
    tables = collect(bench_run, [corner.name for corner in corners], cells, lef, kit_path)
    text = render(tables, corners, _label(run), commit, bench_run.rejections())
    out = Path(out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as error:
        raise ComparisonError(f"cannot write {out}: {error.strerror}") from None
    return out
