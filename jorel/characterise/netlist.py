# =============================================================================
# netlist.py                 Extracted netlists of the cells
# =============================================================================

from dataclasses import dataclass
from pathlib import Path


class NetlistError(Exception):
    """An extracted netlist that is missing or cannot be read."""


@dataclass(frozen=True)
class Netlist:
    cell:     str
    path:     Path
    ports:    tuple
    internal: tuple      # nets that are no port, lowercase as extracted
    devices:  int
    transistors: tuple = ()   # (instance, model) of each transistor


def read(cell, folder):
    path = Path(folder) / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{cell}: no extracted netlist at {path} ({error.strerror}); run signoff extract") from None
    found = parse(text, path)
    if len(found) != 1:
        raise NetlistError(f"{path}: more than one .subckt")
    if cell not in found:
        raise NetlistError(f"{path}: the subcircuit is '{next(iter(found))}', not {cell}")
    return found[cell]


def statements(text, path):
    """[(line number, statement)] with continuation lines joined and comments dropped."""
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetlistError(f"{path}, line {number}: continuation with no line before it")
            start, before = found[-1]
            found[-1] = (start, f"{before} {line[1:]}")
            continue
        found.append((number, line))
    return found


def parse(text, path):
    """{cell: Netlist} of every subcircuit of a file of extracted cells."""
    found = {}
    name = ports = None
    nets, transistors = [], []
    for _, line in statements(text, path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"{path}: .subckt {words[1:2]} inside {name}")
            if len(words) < 3:
                raise NetlistError(f"{path}: a .subckt without ports")
            name, ports = words[1], tuple(words[2:])
            nets, transistors = [], []
        elif head == ".ends":
            if name is None:
                raise NetlistError(f"{path}: .ends before .subckt")
            if not transistors:
                raise NetlistError(f"{path}: {name} has no transistors")
            internal = tuple(sorted({net for net in nets if net not in ports and net != "0"}))
            if name in found:
                raise NetlistError(f"{path}: {name} is defined twice")
            found[name] = Netlist(name, Path(path), ports, internal, len(transistors), tuple(transistors))
            name = None
        elif head == ".end" and name is None:
            continue
        elif name is None:
            raise NetlistError(f"{path}: statement outside the subcircuit: {line[:60]}")
        elif head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5 or not nodes[-1].startswith("sky130_fd_pr__"):
                raise NetlistError(f"{path}: cannot read the device line: {line[:60]}")
            nets += nodes[:4]
            transistors.append((words[0], nodes[-1]))
        elif head[0] in "cr":
            if len(words) < 4:
                raise NetlistError(f"{path}: cannot read the line: {line[:60]}")
            nets += words[1:3]
        else:
            raise NetlistError(f"{path}: unexpected statement: {line[:60]}")
    if name is not None:
        raise NetlistError(f"{path}: no complete .subckt {name}")
    if not found:
        raise NetlistError(f"{path}: no complete .subckt")
    return found
