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


def read(cell, folder):
    path = Path(folder) / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{cell}: no extracted netlist at {path} ({error.strerror}); run signoff extract") from None

    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation before any statement")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)

    ports = None
    ended = False
    nets = []
    devices = 0
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise NetlistError(f"{path}: more than one .subckt")
            if len(words) < 3 or words[1] != cell:
                raise NetlistError(f"{path}: the subcircuit is '{' '.join(words[1:2])}', not {cell}")
            ports = tuple(words[2:])
        elif head == ".ends":
            if ports is None:
                raise NetlistError(f"{path}: .ends before .subckt")
            ended = True
        elif ports is None or ended:
            raise NetlistError(f"{path}: statement outside the subcircuit: {line[:60]}")
        elif head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5 or not nodes[-1].startswith("sky130_fd_pr__"):
                raise NetlistError(f"{path}: cannot read the device line: {line[:60]}")
            nets += nodes[:4]
            devices += 1
        elif head[0] in "cr":
            if len(words) < 4:
                raise NetlistError(f"{path}: cannot read the line: {line[:60]}")
            nets += words[1:3]
        else:
            raise NetlistError(f"{path}: unexpected statement: {line[:60]}")

    if ports is None or not ended:
        raise NetlistError(f"{path}: no complete .subckt {cell}")
    if devices == 0:
        raise NetlistError(f"{path}: no transistors")
    internal = tuple(sorted({net for net in nets if net not in ports and net != "0"}))
    return Netlist(cell, path, ports, internal, devices)
