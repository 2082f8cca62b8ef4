# =============================================================================
# sleep_nodes.py             Nodes held at the sleep operating points
# =============================================================================

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..characterise.netlist import NetlistError, statements

PREFIX    = "sleep nodes:"
OVERDRIVE = 0.2     # V past the threshold for strong inversion
SPREAD    = 0.1     # V between the rails a node reaches before it is judged

# A voltage difference taken from the points can land a few ulps short of a
# margin it meets exactly, so the margins are compared with this allowance.
ROUNDING  = 1e-9

PARAMETER = re.compile(r"[A-Za-z_][\w.]*=\S+$")


class SleepError(Exception):
    pass


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

@dataclass
class Device:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str


@dataclass
class Circuit:
    name:    str
    ports:   list
    names:   dict
    devices: list


def key(name):
    """Name as ngspice matches it, without the kit's trailing '#' and case."""
    return name.removesuffix("#").lower()


def read_device(words, where):
    name = words[0]
    terminals, parameters = [], []
    for word in words[1:]:
        if "=" in word:
            if not PARAMETER.match(word):
                raise SleepError(f"{where}: cannot read {name}, {word} is no parameter")
            parameters.append(word)
        elif parameters:
            raise SleepError(f"{where}: cannot read {name}, {word} follows its parameters")
        else:
            terminals.append(word)

    if len(terminals) != 5:
        raise SleepError(f"{where}: cannot read {name}, a transistor gives drain, gate, source,"
                         f" body and model")
    model = terminals[4].lower()
    if "nfet" in model:
        kind = "nfet"
    elif "pfet" in model:
        kind = "pfet"
    else:
        raise SleepError(f"{where}: model {terminals[4]} of {name} is neither an nfet nor a pfet,"
                         f" and cannot be judged")
    drain, gate, source, _ = (key(terminal) for terminal in terminals[:4])
    return Device(name, kind, drain, gate, source), terminals[:4]


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SleepError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SleepError(f"{path} is not a text netlist") from None

    try:
        lines = statements(text, path)
    except NetlistError as error:
        raise SleepError(str(error)) from None

    circuit, ended, seen = None, False, set()
    for number, statement in lines:
        where = f"{path}, line {number}"
        words = re.sub(r"\s*=\s*", "=", statement).split()
        head = words[0].lower()

        if head == ".subckt":
            if circuit is not None:
                raise SleepError(f"{where}: a second .subckt, where one cell is expected")
            if len(words) < 2:
                raise SleepError(f"{where}: .subckt with no name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            circuit = Circuit(words[1], [key(port) for port in ports], {}, [])
            for port in ports:
                circuit.names.setdefault(key(port), port.removesuffix("#"))
        elif head == ".ends":
            if circuit is None or ended:
                raise SleepError(f"{where}: .ends with no .subckt open")
            if len(words) > 1 and words[1].lower() != circuit.name.lower():
                raise SleepError(f"{where}: .ends {words[1]} closes {circuit.name}")
            ended = True
        elif head == ".end" and (circuit is None or ended):
            break
        elif circuit is None or ended:
            raise SleepError(f"{where}: {words[0]} lies outside the subcircuit")
        elif head.startswith("."):
            raise SleepError(f"{where}: {words[0]} inside the subcircuit is not read")
        elif head[0] == "c":
            continue
        elif head[0] in "mx":
            device, terminals = read_device(words, where)
            if device.name.lower() in seen:
                raise SleepError(f"{where}: a second device named {device.name}")
            seen.add(device.name.lower())
            circuit.devices.append(device)
            for terminal in terminals:
                circuit.names.setdefault(key(terminal), terminal.removesuffix("#"))
        else:
            raise SleepError(f"{where}: {words[0]} is neither a transistor nor a capacitor,"
                             f" and cannot be judged")

    if circuit is None:
        raise SleepError(f"{path}: no .subckt")
    if not ended:
        raise SleepError(f"{path}: .subckt {circuit.name} has no .ends")
    if not circuit.devices:
        raise SleepError(f"{path}: {circuit.name} has no transistor")
    return circuit


# -----------------------------------------------------------------------------
# Points
# -----------------------------------------------------------------------------

@dataclass
class Point:
    corner: str
    case:   str
    state:  int
    volts:  dict
    vth:    dict

    def label(self):
        return f"{self.corner}, case {self.case}, state {self.state}"


@dataclass
class Points:
    rails:   set
    outputs: set
    points:  list


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SleepError(f"{what} is {json.dumps(value)}, not a finite number")
    return float(value)


def port_list(data, field, path, circuit):
    names = data.get(field)
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise SleepError(f"{path}: {field} is not a list of port names")
    for name in names:
        if key(name) not in circuit.ports:
            raise SleepError(f"{path}: {field} names {name}, which is no port of {circuit.name}")
    return {key(name) for name in names}


def read_point(entry, index, path, circuit):
    where = f"{path}: points[{index}]"
    if not isinstance(entry, dict):
        raise SleepError(f"{where} is not an object")
    corner, case, state = entry.get("corner"), entry.get("case"), entry.get("state")
    if not isinstance(corner, str) or not isinstance(case, str):
        raise SleepError(f"{where} has no corner or no case")
    if isinstance(state, bool) or not isinstance(state, int):
        raise SleepError(f"{where} has no integer state")
    where = f"{path}: {corner}, case {case}, state {state}"

    nodes, devices = entry.get("nodes"), entry.get("devices")
    if not isinstance(nodes, dict):
        raise SleepError(f"{where} has no nodes object")
    if not isinstance(devices, dict):
        raise SleepError(f"{where} has no devices object")

    # Node voltages
    volts = {}
    for name, value in nodes.items():
        net = key(name)
        if net not in circuit.names:
            raise SleepError(f"{where}: node {name} is no net of {circuit.name}")
        if net in volts:
            raise SleepError(f"{where}: node {name} is given twice")
        volts[net] = number(value, f"{where}: node {name}")
    missing = [circuit.names[net] for net in circuit.names if net not in volts]
    if missing:
        raise SleepError(f"{where}: no voltage for node {', '.join(missing)}")

    # Device thresholds
    known = {device.name.lower(): device.name for device in circuit.devices}
    vth = {}
    for name, value in devices.items():
        if name.lower() not in known:
            raise SleepError(f"{where}: device {name} is not in {circuit.name}")
        if name.lower() in vth:
            raise SleepError(f"{where}: device {name} is given twice")
        if not isinstance(value, dict) or "vth" not in value:
            raise SleepError(f"{where}: device {name} has no vth")
        threshold = number(value["vth"], f"{where}: vth of {name}")
        if threshold < 0:
            raise SleepError(f"{where}: vth of {name} is {threshold:g}, where its magnitude is expected")
        vth[name.lower()] = threshold
    missing = [name for lower, name in known.items() if lower not in vth]
    if missing:
        raise SleepError(f"{where}: no vth for device {', '.join(missing)}")

    return Point(corner, case, state, volts, vth)


def read_points(path, circuit):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise SleepError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SleepError(f"{path} is not a text file") from None
    except json.JSONDecodeError as error:
        raise SleepError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(data, dict):
        raise SleepError(f"{path}: not a JSON object")

    cell = data.get("cell")
    if not isinstance(cell, str):
        raise SleepError(f"{path}: no cell name")
    if cell.lower() != circuit.name.lower():
        raise SleepError(f"{path}: points of {cell}, where the netlist holds {circuit.name}")

    rails = port_list(data, "rails", path, circuit)
    outputs = port_list(data, "outputs", path, circuit)
    if not rails:
        raise SleepError(f"{path}: no rails")
    for port in circuit.ports:
        name = circuit.names[port]
        if port in rails and port in outputs:
            raise SleepError(f"{path}: port {name} is both a rail and an output")
        if port not in rails and port not in outputs:
            raise SleepError(f"{path}: port {name} is neither a rail nor an output")

    entries = data.get("points")
    if not isinstance(entries, list):
        raise SleepError(f"{path}: no points list")
    if not entries:
        raise SleepError(f"{path}: no points")
    points = [read_point(entry, index, path, circuit) for index, entry in enumerate(entries)]
    return Points(rails, outputs, points)


# -----------------------------------------------------------------------------
# Judging a point
# -----------------------------------------------------------------------------

@dataclass
class Verdict:
    judged: list
    held:   set
    drive:  dict

    def loose(self):
        return [net for net in self.judged if net not in self.held]


def overdrive(device, point):
    drain = point.volts[device.drain]
    gate = point.volts[device.gate]
    source = point.volts[device.source]
    threshold = point.vth[device.name.lower()]
    if device.kind == "nfet":
        return gate - min(drain, source) - threshold
    return max(drain, source) - gate - threshold


def reach(circuit, rails):
    """{net: rails it reaches through channels}, walking past non-rail nets only."""
    neighbours = {}
    for device in circuit.devices:
        neighbours.setdefault(device.drain, set()).add(device.source)
        neighbours.setdefault(device.source, set()).add(device.drain)

    found = {}
    for net in circuit.names:
        if net in rails:
            continue
        seen, stack, reached = {net}, [net], set()
        while stack:
            for other in neighbours.get(stack.pop(), ()):
                if other in rails:
                    reached.add(other)
                elif other not in seen:
                    seen.add(other)
                    stack.append(other)
        found[net] = reached
    return found


def judge(circuit, points, reached, point):
    drive = {device.name: overdrive(device, point) for device in circuit.devices}

    # Held nets
    held = set(points.rails)
    growing = True
    while growing:
        growing = False
        for device in circuit.devices:
            if drive[device.name] < OVERDRIVE - ROUNDING:
                continue
            for near, far in ((device.drain, device.source), (device.source, device.drain)):
                if near in held and far not in held:
                    held.add(far)
                    growing = True

    # Judged nets
    gates = {device.gate for device in circuit.devices}
    judged = []
    for net in circuit.names:
        if net in points.rails or (net not in gates and net not in points.outputs):
            continue
        levels = [point.volts[rail] for rail in reached[net]]
        if levels and max(levels) - min(levels) > SPREAD + ROUNDING:
            judged.append(net)
    return Verdict(judged, held, drive)


def verdicts(circuit, points):
    reached = reach(circuit, points.rails)
    return [(point, judge(circuit, points, reached, point)) for point in points.points]


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def check(netlist_path, points_folder):
    """(faults, summary); a netlist or points file that cannot be read gives a single fault."""
    try:
        circuit = read_netlist(netlist_path)
        points = read_points(Path(points_folder) / f"{circuit.name}.json", circuit)
    except SleepError as error:
        return [f"{PREFIX} {error}"], ""

    faults, judged = [], set()
    for point, verdict in verdicts(circuit, points):
        judged.update(verdict.judged)
        for net in verdict.loose():
            channels = [device for device in circuit.devices if net in (device.drain, device.source)]
            strongest = max(channels, key=lambda device: verdict.drive[device.name])
            faults.append(
                f"{PREFIX} {circuit.name} at {point.label()}: node {circuit.names[net]}"
                f" at {point.volts[net]:.3f} V is not held, largest overdrive"
                f" {verdict.drive[strongest.name]:.3f} V on {strongest.name}"
            )
    if not judged:
        faults.append(f"{PREFIX} {circuit.name}: no point has a node to judge")

    summary = (f"{circuit.name}: {counted(len(points.points), 'point')},"
               f" {counted(len(judged), 'node')} judged, each held")
    return faults, summary


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="jorel check-sleep-nodes",
        description="Check that every node driving a gate at a sleep point is held by a channel"
                    " in strong inversion.",
    )
    parser.add_argument("netlists", nargs="+", metavar="NETLIST", help="SPICE or CDL netlist of one cell")
    parser.add_argument("--points", required=True, metavar="DIR", help="folder of the points, CELL.json")
    options = parser.parse_args(argv)

    failed = False
    for path in options.netlists:
        faults, summary = check(path, options.points)
        for fault in faults:
            print(fault)
        if faults:
            failed = True
        else:
            print(summary)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
