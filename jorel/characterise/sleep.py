# =============================================================================
# sleep.py                   Every stable sleep state of a cell
# =============================================================================

import itertools
import math
import os
import shutil
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import ngspice as runner

# -----------------------------------------------------------------------------
# Method
# -----------------------------------------------------------------------------

# Sleep tolerances. At ngspice's default abstol the femtoampere currents that
# hold a node in sleep are lost, and a latch flips to whichever state the
# numerical error favours.
OPTIONS = "abstol=1e-18 vntol=1e-9 reltol=1e-5 itl1=2000 method=gear pivrel=1e-2"
GMINS   = (1e-17, 1e-19)

# sleep entry: ISO first, then VDDL and the low-domain inputs ramp down
ISO_NS  = (10.0, 11.0)
DOWN_NS = (20.0, 30.0)

SLEEP_S = 10.0
STEP_S  = 1e-3

MERGED    = 1e-3     # seeds whose points lie this close at every node are one state (V)
DISPLACED = 0.01     # latch nodes moved toward the other rail for the stability run (V)
RETURNED  = 1e-3     # a stable state comes back this close at every node (V)
RESOLVED  = 0.05     # power may move this share from one gmin to the next
LEVEL     = 1e-6     # a driven node at an operating point lies this close to its sleep level (V)

LOAD_PF = 0.005
RESULTS = "sleep.txt"

# a run that takes longer than this has hung
TIMEOUT_S = 900


class SleepError(Exception):
    """A sleep run that could not be built, run or read."""


def tag(gmin):
    return f"g{round(-math.log10(gmin))}"


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    name:     str                 # ngspice instance is x<name>
    cell:     str
    ports:    tuple               # in the subcircuit's order
    nets:     dict                # port -> deck node
    internal: tuple               # nets of the subcircuit that are no port
    senses:   dict                # supply port -> (sense source, volts in sleep)
    devices:  tuple = ()          # (instance, model) of each transistor whose vth is read

    def node(self, net):
        return f"x{self.name}.{net}"


@dataclass(frozen=True)
class Case:
    """One cell (or a chain of cells) entering sleep from one history, in a deck of its own."""
    name:   str
    lines:  tuple                 # sources and loads
    parts:  tuple
    latch:  tuple                 # deck nodes seeded at each rail and displaced
    free:   tuple                 # deck nodes that no source drives (outputs, links)
    vdd:    float
    levels: dict = field(default_factory=dict)   # driven deck node -> V in sleep

    @property
    def nodes(self):
        inner = [part.node(net) for part in self.parts for net in part.internal]
        return tuple(inner) + tuple(self.free)

    @property
    def ports(self):
        """Deck nodes on the parts' ports that sources drive."""
        driven = [node for one in self.parts for node in one.nets.values()]
        return tuple(node for node in dict.fromkeys(driven) if node != "0" and node not in self.free)

    def seeds(self):
        """Seed 0 is the end of the entry; the others put the latch nodes at each rail."""
        combos = list(itertools.product((0.0, self.vdd), repeat=len(self.latch)))
        return [None] + [dict(zip(self.latch, combo)) for combo in combos] if self.latch else [None]


def number(value):
    return f"{value:.6g}"


def drive(pin, node, role, history, vdd, vddl):
    """Source lines of one input or supply: its sleep value is the dc value.

    role is iso, low (an input of the VDDL domain), high or vddl; history is
    the input's value before sleep."""
    down = f"pwl(0 {{{number(vddl)}*awake}} {DOWN_NS[0]}n {{{number(vddl)}*awake}} {DOWN_NS[1]}n 0)"
    if role == "iso":
        rest = f"{{{number(vdd)}*(1-awake)}}"
        return f"V{pin} {node} 0 dc {number(vdd)} pwl(0 {rest} {ISO_NS[0]}n {rest} {ISO_NS[1]}n {number(vdd)})"
    if role == "vddl" or (role == "low" and history):
        return f"V{pin} {node} 0 dc 0 {down}"
    if role == "low":
        return f"V{pin} {node} 0 0"
    return f"V{pin} {node} 0 {number(vdd) if history else 0}"


def part(name, cell, ports, internal, roles, inputs, vdd, devices=(), output=None):
    """An instance whose supplies each get a sense source; inputs maps pin -> deck node.

    roles maps each supply port to VPWR, VPB, VGND or VDDL. VDDL is at 0 V in
    sleep, so the current into it carries no power."""
    nets, senses, lines = {}, {}, []
    for port in ports:
        role = roles.get(port)
        if port in inputs:
            nets[port] = inputs[port]
        elif role == "VGND":
            nets[port] = "0"
        elif role in ("VPWR", "VPB"):
            nets[port] = f"{role.lower()}_{name}"
            senses[port] = (f"v{role.lower()}_{name}", vdd)
            lines.append(f"V{role.lower()}_{name} {nets[port]} high 0")
        elif role == "VDDL":
            nets[port] = f"vddl_{name}"
            senses[port] = (f"vvddl_{name}", 0.0)
            lines.append(f"Vvddl_{name} {nets[port]} vddl 0")
        elif port == output:
            nets[port] = f"out_{name}"
        else:
            raise SleepError(f"{cell}: port {port} is neither a supply, an input nor the output")
    lines.append(f"x{name} " + " ".join(nets[port] for port in ports) + f" {cell}")
    return Part(name, cell, tuple(ports), nets, tuple(internal), senses, tuple(devices)), lines


@dataclass(frozen=True)
class Cell:
    """What a case needs of a cell: its ports and their roles, and its latch."""
    name:     str
    ports:    tuple
    internal: tuple
    roles:    dict                # port -> VPWR, VPB, VGND, VDDL, iso, low, high or out
    latch:    tuple = ()          # internal nets seeded at each rail
    devices:  tuple = ()          # (instance, model) whose vth is read


def case(name, cells, vdd, vddl, value, load_pf=LOAD_PF):
    """Cells in a chain, each output into the next one's data input, entering sleep.

    value is the data input's value before sleep where it comes from the VDDL
    domain, and its value in sleep where it comes from VPWR's."""
    lines, parts, latch, free = [], [], [], []
    roles = [role for cell in cells for role in cell.roles.values()]
    if "VDDL" in roles:
        lines.append(drive("vddl", "vddl", "vddl", True, vdd, vddl))
    if "iso" in roles:
        lines.append(drive("iso", "iso", "iso", True, vdd, vddl))
    signal = None
    for number_, cell in enumerate(cells):
        inputs, output = {}, None
        for port in cell.ports:
            role = cell.roles.get(port)
            if role == "iso":
                inputs[port] = "iso"
            elif role in ("low", "high") and signal is None:
                lines.append(drive("a", "a", role, value, vdd, vddl))
                inputs[port] = signal = "a"
            elif role in ("low", "high"):
                inputs[port] = signal
            elif role == "out":
                output = port
            elif role not in ("VPWR", "VPB", "VGND", "VDDL"):
                raise SleepError(f"{cell.name}: port {port} has no role")
        if output is None:
            raise SleepError(f"{cell.name}: no output port")
        one, supplies = part(f"c{number_}", cell.name, cell.ports, cell.internal, cell.roles, inputs, vdd,
                             cell.devices, output)
        parts.append(one)
        lines += supplies
        latch += [one.node(net) for net in cell.latch]
        signal = one.nets[output]
        free.append(signal)
    lines.append(f"Cload {signal} 0 {load_pf:g}p")
    data = [role for role in cells[0].roles.values() if role in ("low", "high")]
    levels = {"vddl": 0.0, "iso": vdd, "a": vdd if value and data[:1] == ["high"] else 0.0}
    for one in parts:
        for port, (source, volts) in one.senses.items():
            levels[one.nets[port]] = volts
    found = Case(name, tuple(lines), tuple(parts), tuple(latch), tuple(free), vdd)
    return replace(found, levels={node: volts for node, volts in levels.items() if node in found.ports})


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(case, header, gmins=GMINS):
    """The ngspice deck of one case: entry, seeded points at each gmin, stability runs."""
    nodes = case.nodes
    index = {node: number_ for number_, node in enumerate(nodes)}
    lines = [f"* jorel sleep, case {case.name}", *header, f".option {OPTIONS} gmin={gmins[0]:g}", ".param awake=1"]
    lines += [f"Vhigh high 0 {number(case.vdd)}", *case.lines]
    lines += [f".param seed_{number_} = 0" for number_ in range(len(nodes))]
    lines += [f".param start_{number_} = 0" for number_ in range(len(nodes))]
    lines += [f".nodeset v({node})={{seed_{number_}}}" for number_, node in enumerate(nodes)]
    lines += [f".ic v({node})={{start_{number_}}}" for number_, node in enumerate(nodes)]

    control = _Control()
    control.line("set num_threads=1")
    control.line(f'echo "case {case.name}" > {RESULTS}')

    # entry from the history
    control.line(f"tran 1n {SLEEP_S:g} 0 {STEP_S:g}")
    control.line("let last = length(time) - 1")
    for node in nodes:
        vector = control.emit(f"entry.{node}", f"v({node})[last]")
        control.line(f"set e{index[node]} = $&{vector}")

    # From here on every source holds its sleep level, also where ngspice
    # falls back to a transient to find an operating point.
    control.line("alterparam awake = 0")

    for seed, rails in enumerate(case.seeds()):
        for node in nodes:
            value = f"$e{index[node]}" if rails is None or node not in rails else number(rails[node])
            control.line(f"alterparam seed_{index[node]} = {value}")
        control.line("reset")
        control.line(f"option gmin={gmins[0]:g}")
        control.line("op")
        key = f"op.{seed}.{tag(gmins[0])}"
        for node in nodes:
            vector = control.emit(f"{key}.node.{node}", f"v({node})")
            control.line(f"set o{seed}_{index[node]} = $&{vector}")
        _point(control, case, key, "")
        for one in case.parts:
            for device, model in one.devices:
                control.emit(f"{key}.vth.{one.name}.{device}",
                             f"@m.x{one.name}.{device.lower()}.m{model.lower()}[vth]")

        # A seed that lands on the point of an earlier one takes that
        # point's later runs, so each state is run once.
        control.line("let twin = -1")
        for earlier in range(seed):
            control.line(f"if $u{earlier}")
            control.line("let gap = 0")
            for node in nodes:
                control.line(f"let step = abs($o{seed}_{index[node]} - $o{earlier}_{index[node]})")
                control.line("let gap = (gap + step + abs(gap - step)) / 2")
            control.line(f"if (gap le {MERGED:g}) * (twin lt 0)")
            control.line(f"let twin = {earlier}")
            control.line("end")
            control.line("end")
        control.line("if twin lt 0")
        control.line(f"set u{seed} = 1")
        stored = _later(control, case, nodes, index, seed, gmins)
        control.line("else")
        control.line(f"set u{seed} = 0")
        for earlier in range(seed):
            control.line(f"if twin eq {earlier}")
            for number_, key in enumerate(stored):
                control.line(f'echo "{key} $w{earlier}_{number_}" >> {RESULTS}')
            control.line("end")
        control.line("end")

    control.line(f'echo "end" >> {RESULTS}')
    text = "\n".join(lines + ["", ".control", *control.lines, ".endc", ".end", ""])
    return text, control.expected


def _later(control, case, nodes, index, seed, gmins):
    """Runs of a state found first by this seed. Every figure is also kept in a
    variable, for the seeds that land on the same point; returns their keys."""
    first = len(control.expected)
    control.keep, control.kept = f"w{seed}_", 0

    # Each smaller gmin is reached by a transient from the point just
    # found. Newton at gmin 1e-19 leaves a latch state at -40 C for the
    # latch's metastable point, however it is seeded.
    for gmin in gmins[1:]:
        _start(control, nodes, index, seed, {})
        control.line(f"option gmin={gmin:g}")
        control.line(f"tran 1n {SLEEP_S:g} 0 {STEP_S:g}")
        control.line("let last = length(time) - 1")
        key = f"op.{seed}.{tag(gmin)}"
        for node in nodes:
            control.emit(f"{key}.node.{node}", f"v({node})[last]")
        _point(control, case, key, "[last]")

    # Stability: the latch displaced toward the other rail, then left alone.
    # The run stops once every node is back.
    if case.latch:
        half = number(case.vdd / 2)
        for node in case.latch:
            stored = f"$o{seed}_{index[node]}"
            control.line(f"let moved{index[node]} = {stored} + {DISPLACED:g} * (1 - 2 * ({stored} gt {half}))")
        _start(control, nodes, index, seed, {node: f"$&moved{index[node]}" for node in case.latch})
        conditions = []
        for node in nodes:
            control.line(f"let low{index[node]} = $o{seed}_{index[node]} - {RETURNED:g}")
            control.line(f"let high{index[node]} = $o{seed}_{index[node]} + {RETURNED:g}")
            conditions.append(f"when v({node}) gt $&low{index[node]} when v({node}) lt $&high{index[node]}")
        control.line("stop " + " ".join(conditions))
        control.line(f"option gmin={gmins[0]:g}")
        control.line(f"tran 1n {SLEEP_S:g} 0 {STEP_S:g}")
        control.line("delete all")
        control.line("let last = length(time) - 1")
        control.line("let away = 0")
        for node in nodes:
            control.line(f"let gap = abs(v({node})[last] - $o{seed}_{index[node]})")
            control.line("let away = (away + gap + abs(away - gap)) / 2")
        control.emit(f"stable.{seed}", "away")

    control.keep = None
    return control.expected[first:]


def _start(control, nodes, index, seed, moved):
    """Hold every node at the seed's point, or moved, as the next transient starts."""
    for node in nodes:
        control.line(f"alterparam start_{index[node]} = {moved.get(node, f'$o{seed}_{index[node]}')}")
    control.line("reset")


def _point(control, case, key, at):
    for node in case.ports:
        control.emit(f"{key}.node.{node}", f"v({node}){at}")
    for one in case.parts:
        for supply, (source, _) in one.senses.items():
            control.emit(f"{key}.supply.{one.name}.{supply}", f"{source}#branch{at}")


class _Control:
    def __init__(self):
        self.lines = []
        self.expected = []
        self.keep = None        # prefix of the variables that keep each figure, counted from the first
        self.kept = 0

    def line(self, text):
        self.lines.append(text)

    def emit(self, key, expression):
        vector = f"jv{len(self.expected)}"
        self.lines.append(f"let {vector} = {expression}")
        self.lines.append(f'echo "{key} $&{vector}" >> {RESULTS}')
        self.expected.append(key)
        if self.keep:
            self.lines.append(f"set {self.keep}{self.kept} = $&{vector}")
            self.kept += 1
        return vector


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run(case, header, folder, spice_init, ngspice="ngspice", timeout=TIMEOUT_S):
    """Run one case in folder, one thread, and return its raw values."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text, expected = deck(case, header)
    (folder / "sleep.sp").write_text(text)
    if spice_init is not None:
        (folder / ".spiceinit").write_text(spice_init)
    results = folder / RESULTS
    try:
        runner.batch(folder, "sleep.sp", case.name, timeout, ngspice)
        if not results.is_file():
            raise runner.NgspiceError(f"ngspice wrote no {results}")
        return runner.read_results(results.read_text(), expected, f"case {case.name}")
    except runner.NgspiceError as error:
        raise SleepError(f"{case.name}: {str(error).removeprefix(f'{case.name}: ')}") from None


# -----------------------------------------------------------------------------
# States
# -----------------------------------------------------------------------------

@dataclass
class State:
    seeds:    list                # seeds that converged here
    nodes:    dict                # deck node -> V at the first gmin
    currents: dict                # gmin -> {(part, supply): A}
    away:     float               # V from the state at the end of its stability run, or None
    vth:      dict = field(default_factory=dict)   # (part, device) -> V

    @property
    def stable(self):
        return self.away is None or self.away <= RETURNED


def drawn(state, parts):
    """{gmin: W} that the parts draw from their sensed supplies."""
    return {gmin: sum(-currents[(one.name, supply)] * volts
                      for one in parts for supply, (_, volts) in one.senses.items())
            for gmin, currents in state.currents.items()}


def resolved(power):
    """Whether a hundredfold smaller gmin moves the power less than RESOLVED."""
    settings = sorted(power, reverse=True)
    first = power[settings[0]]
    return first > 0 and all(abs(power[gmin] - first) < RESOLVED * first for gmin in settings[1:])


def figure(power):
    """The power written for a state: the one at the smallest gmin."""
    return power[min(power)]


def states(case, values, gmins=GMINS):
    """The distinct points that the seeds reached, in the order first found."""
    found = []
    for seed in range(len(case.seeds())):
        for gmin in gmins:
            for node, volts in case.levels.items():
                found_volts = values[f"op.{seed}.{tag(gmin)}.node.{node}"]
                if abs(found_volts - volts) > LEVEL:
                    raise SleepError(f"{case.name}: the point of seed {seed} at gmin {gmin:g} is not in sleep "
                                     f"({node} at {found_volts:.6g} V, not {volts:g} V)")
        key = f"op.{seed}.{tag(gmins[0])}"
        nodes = {node: values[f"{key}.node.{node}"] for node in case.nodes + case.ports}
        same = next((state for state in found
                     if all(abs(state.nodes[node] - nodes[node]) <= MERGED for node in case.nodes)), None)
        if same:
            same.seeds.append(seed)
            continue
        currents = {gmin: {(one.name, supply): values[f"op.{seed}.{tag(gmin)}.supply.{one.name}.{supply}"]
                           for one in case.parts for supply in one.senses} for gmin in gmins}
        vth = {(one.name, device): values[f"{key}.vth.{one.name}.{device}"]
               for one in case.parts for device, _ in one.devices}
        away = values[f"stable.{seed}"] if case.latch else None
        found.append(State([seed], nodes, currents, away, vth))
    return found


def stable(found, label):
    """The stable states. A case must have one."""
    kept = [state for state in found if state.stable]
    if not kept:
        away = ", ".join(f"seeds {state.seeds} end {state.away * 1e3:.3g} mV away" for state in found)
        raise SleepError(f"{label}: no stable state ({away})")
    return kept


def _moves(power):
    return ", ".join(f"{watts:.4g} W at gmin {gmin:g}" for gmin, watts in sorted(power.items(), reverse=True))


def worst(kept, parts, label):
    """(state, W) of the stable state that draws the most. Every state must be
    resolved, or none can be called the worst."""
    if not kept:
        raise SleepError(f"{label}: no states to pick the worst from")
    powers = []
    for state in kept:
        power = drawn(state, parts)
        if not resolved(power):
            raise SleepError(f"{label}: the state of seeds {state.seeds} is unresolved ({_moves(power)})")
        powers.append((figure(power), state))
    watts, state = max(powers, key=lambda pair: (pair[0], -pair[1].seeds[0]))
    return state, watts


def lowest(kept, parts, label):
    """(state, W) of the stable state that draws the least. It must be resolved,
    and an unresolved state must lie above it at every gmin."""
    if not kept:
        raise SleepError(f"{label}: no states to pick the lowest from")
    powers = [(drawn(state, parts), state) for state in kept]
    candidates = [(figure(power), state) for power, state in powers if resolved(power)]
    if not candidates:
        raise SleepError(f"{label}: no stable state is resolved ({'; '.join(_moves(power) for power, _ in powers)})")
    watts, least = min(candidates, key=lambda pair: (pair[0], pair[1].seeds[0]))
    for power, state in powers:
        if not resolved(power) and min(power.values()) <= watts:
            raise SleepError(f"{label}: the state of seeds {state.seeds} is unresolved and may be the lowest "
                             f"({_moves(power)})")
    return least, watts


def run_all(jobs, workers):
    """Run (case, header, folder, spice_init) jobs, several at once; {case name: values}."""
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {job[0].name: pool.submit(run, *job) for job in jobs}
        return {name: future.result() for name, future in futures.items()}


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1
