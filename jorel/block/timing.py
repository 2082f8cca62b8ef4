# =============================================================================
# timing.py                  Timing report of the xdom block
# =============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import revision
from ..characterise import corners as corner_table

ROOT     = Path(__file__).resolve().parents[2]
SCRIPT   = ROOT / "blocks" / "xdom" / "timing.tcl"
SUPPLIES = Path(__file__).resolve().with_name("supplies.tcl")
RESULTS  = Path("build/block/results/sky130hd/xdom/base")
OUT      = Path("reports/xdom_timing.md")
WORK     = Path("build/block/timing")
PREFIX   = "jorel block-timing:"

CORNERS   = ("tt", "ss")
RESULT    = ("6_final.odb", "6_final.v", "6_final.sdc", "6_final.spef")
TOLERANCE = 0.001   # ns
TIMEOUT   = 900     # s, per tool run

# kit views that stand in for the low domain, which has no Liberty of its own yet
LOW_VIEWS = {
    "tt": "ss_n40C_1v28",
    "ss": "ss_100C_1v40",
}

DOMAINS = {"VPWR": "high", "VDDL": "low"}

# the only warning allowed, from reading the high library a second time
REREAD = "Warning 1140"


class TimingError(Exception):
    """A tool, file or report that cannot give the timing figures."""


# -----------------------------------------------------------------------------
# Libraries
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class View:
    path:        Path
    library:     str
    voltage:     float
    temperature: float


@dataclass(frozen=True)
class CornerViews:
    corner: object
    high:   View
    cells:  View
    low:    View

    def for_domain(self, domain):
        return self.low if domain == "low" else self.high


HEADER = {
    "library":     re.compile(r'^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)', re.M),
    "voltage":     re.compile(r"^\s*nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", re.M),
    "temperature": re.compile(r"^\s*nom_temperature\s*:\s*([-+0-9.eE]+)\s*;", re.M),
}


def read_view(path):
    path = Path(path)
    try:
        with path.open(errors="replace") as stream:
            head = stream.read(65536)
    except OSError as error:
        raise TimingError(f"cannot read the Liberty {path}: {error.strerror}") from None
    found = {}
    for key, pattern in HEADER.items():
        match = pattern.search(head)
        if not match:
            raise TimingError(f"{path}: no {'nom_' if key != 'library' else ''}{key} in its header")
        found[key] = match[1]
    try:
        return View(path, found["library"], float(found["voltage"]), float(found["temperature"]))
    except ValueError:
        raise TimingError(f"{path}: unreadable nominal voltage or temperature") from None


def corner_views(name, liberty=None):
    try:
        corner = corner_table.read()[name]
        high = corner_table.kit_liberty(corner)
    except KeyError:
        raise TimingError(f"no corner {name} in {corner_table.LIMITS}") from None
    except corner_table.CornerError as error:
        raise TimingError(str(error)) from None
    kit = high.parent
    cells = Path(liberty or ROOT / "lib") / f"jorel__{corner.tag}.lib"
    low = kit / f"{corner_table.KIT}__{LOW_VIEWS[name]}.lib"
    for path in (cells, low):
        if not path.is_file():
            raise TimingError(f"missing Liberty {path}")
    return CornerViews(corner, read_view(high), read_view(cells), read_view(low))


# -----------------------------------------------------------------------------
# Report sections
# -----------------------------------------------------------------------------

@dataclass
class Row:
    incr: float
    time: float
    edge: str        # ^ or v on a pin, empty on other lines
    text: str


@dataclass
class TimingPath:
    check:    str        # setup or hold
    start:    str
    end:      str
    launch:   list
    arrival:  float
    capture:  list
    required: float
    slack:    float
    met:      bool


@dataclass
class Register:
    name:    str
    cell:    str
    library: str
    net:     str
    setup:   list = field(default_factory=list)
    hold:    list = field(default_factory=list)
    dcalc:   list = field(default_factory=list)

    @property
    def domain(self):
        return DOMAINS.get(self.net)


@dataclass
class Report:
    corner:      str
    clocks:      dict
    high_count:  int
    low_count:   int
    registers:   dict
    worst_setup: TimingPath
    worst_hold:  TimingPath
    summary:     dict
    unannotated: list
    partial:     list
    unconnected: list


NUMBER  = r"(-?\d+\.\d+)"
ROW     = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+(?:([\^v])\s+)?(\S.*?)\s*$")
TOTAL   = re.compile(rf"^\s*{NUMBER}\s+(data arrival time|data required time)\s*$")
SLACK   = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$")
RULE    = re.compile(r"^-{10,}\s*$")
POINT   = re.compile(r"^(Startpoint|Endpoint): (\S+)")
KIND    = re.compile(r"^Path Type: (max|min)\s*$")
PVT     = re.compile(r"^P = \S+ V = (\S+) T = (\S+)\s*$")
SUMMARY = re.compile(rf"^(worst slack|tns) (max|min) {NUMBER}\s*$")
FOUND   = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$")

NO_PATHS = "No paths found."


def parse_path(lines, where):
    """The one path of a report_checks section, or None when it found no path."""
    text = [line for line in lines if line.strip()]
    if len(text) == 1 and text[0].strip() == NO_PATHS:
        return None

    def garbled(reason):
        return TimingError(f"{where}: garbled path report ({reason})")

    points, kind, index = {}, None, 0
    while index < len(text) and not RULE.match(text[index]):
        line = text[index]
        match = POINT.match(line)
        if match:
            points[match[1]] = match[2]
        match = KIND.match(line)
        if match:
            kind = match[1]
        index += 1
    if set(points) != {"Startpoint", "Endpoint"} or kind is None:
        raise garbled("no start point, end point or path type")
    index += 1

    def rows_until(label):
        nonlocal index
        rows = []
        while index < len(text):
            line = text[index]
            index += 1
            total = TOTAL.match(line)
            if total:
                if total[2] != label:
                    raise garbled(f"{total[2]} where {label} was due")
                return rows, float(total[1])
            row = ROW.match(line)
            if not row:
                raise garbled(f"unreadable line '{line.strip()}'")
            rows.append(Row(float(row[1]), float(row[2]), row[3] or "", row[4]))
        raise garbled(f"no {label}")

    launch, arrival = rows_until("data arrival time")
    capture, required = rows_until("data required time")

    tail = text[index:]
    if len(tail) != 5 or not RULE.match(tail[0]) or not RULE.match(tail[3]):
        raise garbled("no slack summary")
    first, second, slack = TOTAL.match(tail[1]), TOTAL.match(tail[2]), SLACK.match(tail[4])
    if not (first and second and slack):
        raise garbled("unreadable slack summary")
    if {first[2], second[2]} != {"data arrival time", "data required time"}:
        raise garbled("slack summary lacks arrival or required time")
    value, met = float(slack[1]), slack[2] == "MET"
    if (met and value < 0) or (not met and value > 0):
        raise garbled(f"slack {slack[1]} marked {slack[2]}")

    check = "setup" if kind == "max" else "hold"
    return TimingPath(check, points["Startpoint"], points["Endpoint"], launch, arrival, capture, required,
                      value, met)


def sections(text):
    """[(header, body lines)] split at the '@@ ' lines of timing.tcl."""
    found, header, body = [], None, []
    for line in text.splitlines():
        if line.startswith("@@ "):
            if header is not None:
                found.append((header, body))
            header, body = line[3:], []
        elif header is not None:
            body.append(line)
    if header is not None:
        found.append((header, body))
    return found


def parse_report(text, where="STA report"):
    parts = sections(text)
    if not parts or parts[-1][0] != "end":
        raise TimingError(f"{where}: the report stops before its end")

    corner, clocks, counts, registers, worst, summary = None, {}, None, {}, {}, {}
    annotation, unconnected = None, None
    for header, body in parts:
        words = header.split("\t")
        kind, _, rest = words[0].partition(" ")
        if kind == "corner":
            corner = rest
        elif kind == "clock":
            try:
                name, period = rest.split()
                clocks[name] = float(period)
            except ValueError:
                raise TimingError(f"{where}: unreadable clock line '{header}'") from None
        elif kind == "domains":
            try:
                counts = tuple(int(value) for value in rest.split())
            except ValueError:
                counts = ()
            if len(counts) != 2:
                raise TimingError(f"{where}: unreadable domain counts '{header}'")
        elif kind == "register":
            if len(words) != 4:
                raise TimingError(f"{where}: unreadable register line '{header}'")
            registers[rest] = Register(rest, words[1], words[2], words[3])
        elif kind in ("setup", "hold"):
            if len(words) != 2 or rest not in registers:
                raise TimingError(f"{where}: {kind} section of an unknown register '{header}'")
            path = parse_path(body, f"{where}, {kind} of {words[1]}")
            getattr(registers[rest], kind).append((words[1], path))
        elif kind == "dcalc":
            if rest not in registers:
                raise TimingError(f"{where}: delay calculation of an unknown register '{rest}'")
            registers[rest].dcalc = parse_dcalc(body, f"{where}, delay calculation of {rest}")
        elif kind == "worst":
            path = parse_path(body, f"{where}, worst {rest}")
            if path is None:
                raise TimingError(f"{where}: no {rest} path in the block")
            worst[rest] = path
        elif kind == "summary":
            for line in body:
                if not line.strip():
                    continue
                match = SUMMARY.match(line.strip())
                if not match:
                    raise TimingError(f"{where}: unreadable summary line '{line.strip()}'")
                summary[(match[1], match[2])] = float(match[3])
        elif kind == "annotation":
            annotation = parse_annotation(body, where)
        elif kind == "unconnected":
            unconnected = [line.strip() for line in body if line.strip()]
        elif kind != "end":
            raise TimingError(f"{where}: unknown section '{header}'")

    missing = [name for name, value in (("corner", corner), ("clock", clocks), ("domains", counts),
                                        ("register", registers), ("annotation", annotation),
                                        ("unconnected", unconnected)) if value is None or value == {}]
    missing += [f"worst {check}" for check in ("setup", "hold") if check not in worst]
    missing += [f"{name} {check}" for name in ("worst slack", "tns") for check in ("max", "min")
                if (name, check) not in summary]
    if missing:
        raise TimingError(f"{where}: no {', '.join(missing)} section")
    return Report(corner, clocks, counts[0], counts[1], registers, worst["setup"], worst["hold"], summary,
                  annotation[0], annotation[1], unconnected)


def parse_dcalc(lines, where):
    """[(library, voltage, temperature)] of every arc that report_dcalc printed."""
    arcs, library = [], None
    for line in lines:
        if line.startswith("Library: "):
            library = line.split(":", 1)[1].strip()
            continue
        match = PVT.match(line.strip())
        if match:
            if library is None:
                raise TimingError(f"{where}: conditions before any library")
            try:
                arcs.append((library, float(match[1]), float(match[2])))
            except ValueError:
                raise TimingError(f"{where}: unreadable conditions '{line.strip()}'") from None
    if not arcs:
        raise TimingError(f"{where}: no library or conditions")
    return arcs


def parse_annotation(lines, where):
    groups, current = {}, None
    for line in lines:
        if not line.strip():
            continue
        match = FOUND.match(line.strip())
        if match:
            current = groups.setdefault(match[2], [])
            current.append(int(match[1]))
        elif current is not None and line.startswith(" "):
            current.append(line.strip())
        else:
            raise TimingError(f"{where}: unreadable annotation line '{line.strip()}'")
    if set(groups) != {"unannotated", "partially unannotated"}:
        raise TimingError(f"{where}: annotation report without both driver counts")
    for name, entries in groups.items():
        if entries[0] != len(entries) - 1:
            raise TimingError(f"{where}: {entries[0]} {name} drivers counted, {len(entries) - 1} listed")
    return groups["unannotated"][1:], groups["partially unannotated"][1:]


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

EDGE = re.compile(r"^clock (\S+) \((rise|fall) edge\)$")

LATENCY = ("clock source latency", "clock network delay (ideal)", "clock network delay (propagated)")
CHECKS  = ("library setup time", "library hold time", "output external delay")


def recompute(path, clocks):
    """(arrival, required, slack) from the path's own increments and its clock period."""
    where = f"{path.check} path {path.start} to {path.end}"
    edges = []
    for rows in (path.launch, path.capture):
        match = EDGE.match(rows[0].text) if rows else None
        if not match:
            raise TimingError(f"{where}: the path does not open with a clock edge")
        if match[1] not in clocks:
            raise TimingError(f"{where}: unknown clock {match[1]}")
        edges.append((match[1], match[2], rows[0].incr))
    (launch_clock, launch_edge, launch_time), (capture_clock, capture_edge, capture_time) = edges
    if launch_clock != capture_clock or launch_edge != capture_edge:
        raise TimingError(f"{where}: launched on {launch_clock} {launch_edge} and captured on "
                          f"{capture_clock} {capture_edge}, which a single-cycle check does not allow")

    arrival = sum(row.incr for row in path.launch)

    period = clocks[capture_clock]
    cycle = launch_time + (period if path.check == "setup" else 0.0)
    if abs(capture_time - cycle) > TOLERANCE:
        raise TimingError(f"{where}: capture edge at {capture_time:.3f} ns, expected {cycle:.3f} ns "
                          f"from the {period:.3f} ns period")
    latency = pessimism = uncertainty = check = 0.0
    checks = 0
    for row in path.capture[1:]:
        if row.edge or row.text in LATENCY:
            latency += row.incr
        elif row.text == "clock reconvergence pessimism":
            pessimism += row.incr
        elif row.text == "clock uncertainty":
            uncertainty += row.incr
        elif row.text in CHECKS:
            check += row.incr
            checks += 1
        else:
            raise TimingError(f"{where}: unknown line '{row.text}' in the required time")
    if checks != 1:
        raise TimingError(f"{where}: {checks} setup, hold or output delay lines, not one")
    required = cycle + latency + pessimism + uncertainty + check

    slack = required - arrival if path.check == "setup" else arrival - required
    return arrival, required, slack


def check_path(path, clocks):
    arrival, required, slack = recompute(path, clocks)
    where = f"{path.check} path {path.start} to {path.end}"
    for name, ours, theirs in (("arrival", arrival, path.arrival), ("required time", required, path.required),
                               ("slack", slack, path.slack)):
        if abs(ours - theirs) > TOLERANCE:
            raise TimingError(f"{where}: {name} {theirs:.6f} ns as reported, {ours:.6f} ns from its increments")


def check_registers(report, views):
    for register in report.registers.values():
        where = f"{report.corner}: register {register.name}"
        if register.domain is None:
            raise TimingError(f"{where}: VPWR on {register.net}, which is neither VPWR nor VDDL")
        view = views.for_domain(register.domain)
        if register.library != view.library:
            raise TimingError(f"{where} is in the {register.domain} domain ({register.net}) but bound to "
                              f"{register.library}, not {view.library}")
        if not register.dcalc:
            raise TimingError(f"{where}: no delay calculation to show its library")
        for library, voltage, temperature in register.dcalc:
            if (library != view.library or abs(voltage - view.voltage) > 0.001
                    or abs(temperature - view.temperature) > 0.01):
                raise TimingError(f"{where}: its delay is calculated at {voltage:g} V and {temperature:g} C "
                                  f"under {library}, not at the {view.voltage:g} V and {view.temperature:g} C "
                                  f"of {view.library}")
        for check in ("setup", "hold"):
            pins = getattr(register, check)
            if not pins:
                raise TimingError(f"{where}: no data pin with a {check} check")
            for pin, path in pins:
                if path is None:
                    raise TimingError(f"{report.corner}: data pin {pin} has no {check} check")
                if path.check != check or path.end != register.name:
                    raise TimingError(f"{report.corner}: the {check} report of {pin} ends at {path.end} "
                                      f"with a {path.check} check")
                library_line = f"library {check} time"
                if not any(row.text == library_line for row in path.capture):
                    raise TimingError(f"{report.corner}: the {check} path of {pin} has no {library_line}")


def worst(paths):
    found = None
    for path in paths:
        if found is None or path.slack < found.slack:
            found = path
    if found is None:
        raise TimingError("no path to take the worst slack from")
    return found


def verify(report, views):
    """Every check of one corner's report; returns (worst setup path, worst hold path)."""
    if report.corner not in LOW_VIEWS:
        raise TimingError(f"report of an unknown corner {report.corner}")
    check_registers(report, views)

    every = {"setup": [report.worst_setup], "hold": [report.worst_hold]}
    for register in report.registers.values():
        for check in ("setup", "hold"):
            every[check] += [path for _, path in getattr(register, check)]
    for paths in every.values():
        for path in paths:
            check_path(path, report.clocks)

    found = {}
    for check, key in (("setup", "max"), ("hold", "min")):
        found[check] = worst(every[check])
        summary = report.summary[("worst slack", key)]
        if abs(found[check].slack - summary) > TOLERANCE:
            raise TimingError(f"{report.corner}: worst {check} slack {summary:.6f} ns in the summary, "
                              f"{found[check].slack:.6f} ns on the worst path")

    if report.partial:
        raise TimingError(f"{report.corner}: nets partly without parasitics at {', '.join(report.partial)}")
    bare = sorted(set(report.unannotated) - set(report.unconnected))
    if bare:
        raise TimingError(f"{report.corner}: nets without parasitics at {', '.join(bare)}")
    return found["setup"], found["hold"]


def violations(worst_paths):
    """One line per corner and check whose worst slack is below zero."""
    lines = []
    for corner, paths in worst_paths.items():
        for path in paths:
            if path.slack < 0 or not path.met:
                lines.append(f"{corner}: {path.check} slack {path.slack:.6f} ns from {path.start} to {path.end}")
    return lines


def check_output(text, corner, views):
    """STA's own errors, and warnings other than the expected one, stop the run."""
    for line in text.splitlines():
        if re.match(r"^\s*Error\b", line):
            raise TimingError(f"STA at {corner}: {line.strip()}")
        if re.match(r"^\s*Warning\b", line):
            if line.startswith(REREAD) and str(views.high.path) in line:
                continue
            raise TimingError(f"STA at {corner}: {line.strip()}")


# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise TimingError(f"{name} is not on PATH")
    return path


def results_files(results):
    results = Path(results)
    missing = [name for name in RESULT if not (results / name).is_file()]
    if missing:
        raise TimingError(f"{results}: missing {', '.join(missing)}")
    return {name: results / name for name in RESULT}


def run(command, env, where):
    try:
        done = subprocess.run(command, env=env, capture_output=True, text=True, errors="replace",
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TimingError(f"{where}: no answer within {TIMEOUT} s") from None
    except OSError as error:
        raise TimingError(f"{where}: cannot start {command[0]}: {error.strerror}") from None
    text = done.stdout + done.stderr
    if done.returncode != 0:
        last = [line for line in text.splitlines() if line.strip()][-3:]
        raise TimingError(f"{where}: exit status {done.returncode}: {' | '.join(last)}")
    return text


def read_supplies(path):
    supplies = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("\t")
        if len(fields) != 3:
            raise TimingError(f"{path}: unreadable line '{line}'")
        name, _, net = fields
        if name in supplies:
            raise TimingError(f"{path}: two instances named {name}")
        supplies[name] = net
    if not supplies:
        raise TimingError(f"{path}: no instances")
    return supplies


def dump_supplies(openroad, odb, work):
    out = work / "supplies.txt"
    env = dict(os.environ, XDOM_ODB=str(odb), XDOM_SUPPLIES=str(out))
    text = run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SUPPLIES)], env,
               "supply dump")
    (work / "supplies.log").write_text(text)
    if re.search(r"^\s*(\[ERROR|Error\b)", text, re.M):
        raise TimingError(f"supply dump: {text.strip().splitlines()[-1]}")
    return out, read_supplies(out)


def run_corner(sta, corner, views, results, supplies, work):
    env = dict(os.environ,
               XDOM_CORNER=corner,
               XDOM_RESULTS=str(results),
               XDOM_HIGH_LIBERTY=str(views.high.path),
               XDOM_CELL_LIBERTY=str(views.cells.path),
               XDOM_LOW_LIBERTY=str(views.low.path),
               XDOM_LOW_LIBRARY=views.low.library,
               XDOM_SUPPLIES=str(supplies))
    text = run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)], env, f"STA at {corner}")
    (work / f"sta_{corner}.log").write_text(text)
    check_output(text, corner, views)
    report = parse_report(text, f"STA at {corner}")
    if report.corner != corner:
        raise TimingError(f"STA at {corner}: the report is of corner {report.corner}")
    return report


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def run_label(results):
    results = Path(results).resolve()
    try:
        shown = results.relative_to(ROOT)
    except ValueError:
        shown = results
    try:
        commit = revision.commit(ROOT)
    except revision.RevisionError as error:
        raise TimingError(str(error)) from None
    return f"{shown}, at commit {commit}"


def table(head, rows, right=()):
    """Markdown table with its columns padded to line up in the source."""
    cells = [list(head)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(4, *(len(row[index]) for row in cells)) for index in range(len(head))]

    def line(row):
        return "| " + " | ".join(cell.rjust(width) if index in right else cell.ljust(width)
                                 for index, (cell, width) in enumerate(zip(row, widths))) + " |"

    rule = ["-" * (width - 1) + ":" if index in right else ":" + "-" * (width - 1)
            for index, width in enumerate(widths)]
    return [line(cells[0]), "| " + " | ".join(rule) + " |"] + [line(row) for row in cells[1:]] + [""]


def ns(value):
    return f"{value:.3f}"


def render(reports, worst_paths, views, label):
    clocks = sorted({(name, value) for report in reports.values() for name, value in report.clocks.items()})
    tt, ss = views["tt"], views["ss"]

    out = ["# xdom timing", ""]
    out += [f"This file is generated by `jorel block-timing` from the routed results in {label}. "
            "Edits are lost at the next run.", ""]

    out += ["## 1. Design", ""]
    out += ["The xdom block holds a 6-bit counter in the low domain, on VDDL, whose outputs are captured in "
            "the high domain, on VPWR, through the JOREL level shifters and clamps. The block is timed after "
            "routing by OpenSTA, one corner per run, on the netlist, constraints and parasitics of the "
            "results (6_final.v, 6_final.sdc and 6_final.spef). An instance belongs to the low domain "
            "when its VPWR pin is on net VDDL in 6_final.odb, and to the high domain when it is on VPWR.", ""]
    out += ["The clocks are defined as follows.", ""]
    out += table(("clock", "period (ns)"), [(name, ns(value)) for name, value in clocks], right=(1,))

    out += ["## 2. Libraries", ""]
    counts = {(reports[name].high_count, reports[name].low_count) for name in CORNERS}
    if len(counts) != 1:
        raise TimingError("the corners split the instances between the domains differently")
    high_count, low_count = counts.pop()
    out += [f"Of the {high_count + low_count} instances of the netlist, {low_count} are on VDDL and are "
            "rebound to the low view of the kit. The JOREL crossing cells sit in the high domain and are "
            "timed on the project's own library. The libraries of each corner are listed below.", ""]
    rows = []
    for name in CORNERS:
        corner = views[name]
        rows.append((name, "high, kit cells", f"{corner.corner.vdd:.2f}", f"{corner.corner.temp:g}",
                     f"`{corner.high.library}`"))
        rows.append((name, "high, JOREL cells", f"{corner.corner.vdd:.2f}", f"{corner.corner.temp:g}",
                     f"`{corner.cells.library}`"))
        rows.append((name, "low", f"{corner.corner.vddl:.2f}", f"{corner.corner.temp:g}",
                     f"`{corner.low.library}` ({corner.low.voltage:.2f} V, {corner.low.temperature:g} C)"))
    out += table(("corner", "domain", "supply (V)", "temperature (C)", "Liberty"), rows, right=(2, 3))
    out += [f"The kit has no Liberty at the VDDL levels, so the low domain is timed on the kit's nearest "
            f"low-voltage view. At tt this is `{tt.low.library}`, the kit's lowest-voltage view, because no "
            f"25 C view below 1.80 V exists. At ss it is `{ss.low.library}`, the lowest-voltage view at the "
            f"same process and temperature. The ss view is {ss.low.voltage - ss.corner.vddl:.2f} V above the "
            f"real VDDL level of {ss.corner.vddl:.2f} V and therefore faster, so the setup slack of the low "
            f"domain at ss, and of the paths that leave it, is optimistic. The tt view is "
            f"{tt.low.voltage - tt.corner.vddl:.2f} V above the real level of {tt.corner.vddl:.2f} V but at "
            f"the slow process and {tt.low.temperature:g} C, so its conditions alone do not settle the "
            "direction of its error. Neither view is fit for sign-off of the low domain. The views also set "
            "the latency of the low domain's clock, so hold slack on the paths between the domains can move "
            "either way at the real levels. The project's own low-domain library "
            "(lib/jorel_lowkit__CORNER.lib) is not built yet.", ""]

    out += ["## 3. Slack", ""]
    out += ["The worst slack of the block at each corner is given below. A negative slack is a violation.", ""]
    rows = []
    for name in CORNERS:
        setup, hold = worst_paths[name]
        summary = reports[name].summary
        rows.append((name, ns(setup.slack), ns(summary[("tns", "max")]), ns(hold.slack),
                     ns(summary[("tns", "min")])))
    out += table(("corner", "worst setup slack (ns)", "setup TNS (ns)", "worst hold slack (ns)", "hold TNS (ns)"),
                 rows, right=(1, 2, 3, 4))
    broken = violations(worst_paths)
    if broken:
        out += ["The run violates timing at the checks listed below.", ""]
        out += [f"- {line}" for line in broken] + [""]

    out += ["## 4. Critical paths", ""]
    out += ["The paths with the worst setup and hold slack at each corner run between the points below.", ""]
    rows = []
    for name in CORNERS:
        for path in worst_paths[name]:
            rows.append((name, path.check, f"`{path.start}`", f"`{path.end}`", ns(path.arrival),
                         ns(path.required), ns(path.slack)))
    out += table(("corner", "check", "start point", "end point", "arrival (ns)", "required (ns)", "slack (ns)"),
                 rows, right=(4, 5, 6))

    out += ["## 5. Registers", ""]
    out += ["Every register is listed below with its domain, taken from the net on its VPWR pin, the library "
            "its cell is bound to at each corner, and the worst setup and hold slack at its data pin.", ""]
    rows = []
    for register in reports["tt"].registers.values():
        row = [f"`{register.name}`", register.cell, f"{register.domain} ({register.net})"]
        for name in CORNERS:
            other = reports[name].registers.get(register.name)
            if other is None:
                raise TimingError(f"register {register.name} is at tt but not at {name}")
            row += [f"`{other.library}`", ns(min(path.slack for _, path in other.setup)),
                    ns(min(path.slack for _, path in other.hold))]
        rows.append(row)
    if set(reports["tt"].registers) != set(reports["ss"].registers):
        raise TimingError("the corners report different registers")
    out += table(("register", "cell", "domain", "tt library", "tt setup (ns)", "tt hold (ns)", "ss library",
                  "ss setup (ns)", "ss hold (ns)"), rows, right=(4, 5, 7, 8))

    out += ["## 6. Checks", ""]
    out += ["The run stops without a report when any of the following checks fails.", "",
            "- The library of every register matches its domain, and the delay calculation of its clock to "
            "output arc uses that library at its nominal voltage and temperature.",
            "- Every register data pin has a setup check and a hold check.",
            "- The arrival, required time and slack of every path reported agree within 1 ps with the "
            "path's own increments, its clock period and its setup or hold time.",
            "- The worst slack of the summary is that of the worst path.",
            "- Every driver with a net carries parasitics from 6_final.spef.",
            "- OpenSTA prints no error, and no warning other than the one for reading the high library twice.",
            "",
            "The command exits with status 1 when a slack is negative, unless `--allow-violations` is given."]
    return "\n".join(out).rstrip() + "\n"


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def build(results=RESULTS, work=WORK, liberty=None):
    """(reports, worst paths, views) of every corner; raises TimingError on any failure."""
    sta = tool("sta")
    openroad = tool("openroad")
    results = Path(results).resolve()
    files = results_files(results)
    if not SCRIPT.is_file():
        raise TimingError(f"missing the STA script {SCRIPT}")
    views = {name: corner_views(name, liberty) for name in CORNERS}

    work = Path(work).resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise TimingError(f"cannot make {work}: {error.strerror}") from None
    supplies, _ = dump_supplies(openroad, files["6_final.odb"], work)

    reports, worst_paths = {}, {}
    for name in CORNERS:
        reports[name] = run_corner(sta, name, views[name], results, supplies, work)
        worst_paths[name] = verify(reports[name], views[name])
    return reports, worst_paths, views


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="jorel block-timing",
        description="Time the routed xdom block at tt and ss and write its timing report.",
    )
    parser.add_argument("--results", default=str(RESULTS), help=f"ORFS results folder (default: {RESULTS})")
    parser.add_argument("--out", default=str(OUT), help=f"report to write (default: {OUT})")
    parser.add_argument("--work", default=str(WORK), help=f"folder for the tool logs (default: {WORK})")
    parser.add_argument("--liberty", default=None, help="folder of the JOREL Liberty files (default: lib)")
    parser.add_argument("--allow-violations", action="store_true",
                        help="exit 0 on negative slack, which is still reported")
    options = parser.parse_args(argv)

    try:
        reports, worst_paths, views = build(options.results, options.work, options.liberty)
        text = render(reports, worst_paths, views, run_label(options.results))
        out = Path(options.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except TimingError as error:
        print(f"{PREFIX} {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{PREFIX} cannot write {options.out}: {error.strerror}", file=sys.stderr)
        return 1

    for name in CORNERS:
        setup, hold = worst_paths[name]
        print(f"{name}: setup slack {setup.slack:.3f} ns, hold slack {hold.slack:.3f} ns")
    print(out)
    broken = violations(worst_paths)
    for line in broken:
        print(f"{PREFIX} violation at {line}", file=sys.stderr)
    if broken and not options.allow_violations:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
