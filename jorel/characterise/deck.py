# =============================================================================
# deck.py                    ngspice session of one corner
# =============================================================================

import math
from dataclasses import dataclass, field

from .corners import pdk_root

# -----------------------------------------------------------------------------
# Solver settings
# -----------------------------------------------------------------------------

# Leakage is taken at 1e-15 where a hundredfold smaller gmin moves it less
# than 5%, else at 1e-16 against 1e-18. A few states under 1 pW need the
# smaller pair.
GMINS = {"leak": (1e-15, 1e-16, 1e-17, 1e-18)}

# the transient that reaches the last gmin, in s, as the sleep runs take it
LEAK_SETTLE_S = 10.0
LEAK_STEP_S   = 1e-3


def tag(gmin):
    return f"g{round(-math.log10(gmin))}"


# Arc runs are split by load. Light loads give edges of 15 ps that need a
# 5 ps step to stay within 2 ps; heavy loads need long windows, where that
# step would cost four times the run time. An output stage with long pull-up
# pfets takes about 60 ns to settle into the kit grid's largest load, so the
# largest loads get a circuit of their own and the others keep short windows.
GROUPS = {
    #          step              settle             loads below
    "light": {"step_ns": 0.005, "settle_ns": 4.0,  "below_pf": 0.015},
    "heavy": {"step_ns": 0.025, "settle_ns": 10.0, "below_pf": 0.1},
    "bulk":  {"step_ns": 0.025, "settle_ns": 10.0, "below_pf": math.inf},
}
LIGHT_LOAD_PF = GROUPS["light"]["below_pf"]
SETTLE_NS_PER_PF = 150.0


def group_of(load):
    return next(name for name, settings in GROUPS.items() if load < settings["below_pf"])

# input ramps start here; each edge gets a window of its own
START_NS = 0.2

# A seeded point at small gmin needs more Newton steps than the default
# allows; without them ngspice falls back to gmin stepping and drops the
# seed. Gear integration is used because the trapezoidal rule rings on stiff
# nodes at long steps, such as the 1 ms steps of the swing bench's 10 s run.
# The sign-off benches take these options and gmin 1e-15 for the same reasons.
MAIN_OPTIONS = "itl1=2000 method=gear vntol=1e-9 pivrel=1e-2"

# session files
MAIN = "session.sp"
RESULTS = "results.txt"


# -----------------------------------------------------------------------------
# Session records
# -----------------------------------------------------------------------------

@dataclass
class Instance:
    name:     str            # ngspice instance is x<name>
    cell:     str
    ports:    tuple
    nets:     dict           # port -> node
    senses:   dict           # supply -> sense source name
    internal: tuple = ()


@dataclass
class ArcRun:
    plan:      object
    arc:       object
    source:    str           # ramp source name
    swing:     float
    instances: list          # [(Instance, load in pF, load index)]
    hidden:    bool = False  # the side state holds X, so only energy is taken


@dataclass
class Session:
    corner:   object
    files:    dict = field(default_factory=dict)     # file name -> text
    expected: list = field(default_factory=list)     # keys the results must hold
    arcs:     dict = field(default_factory=dict)     # group -> [ArcRun]
    leakage:  list = field(default_factory=list)     # (plan, state, Instance)
    windows:  dict = field(default_factory=dict)     # (group, slew index) -> (t1, t2, stop) in ns


# -----------------------------------------------------------------------------
# Control block
# -----------------------------------------------------------------------------

def _number(value):
    return f"{value:.6g}"


class _Control:
    def __init__(self):
        self.lines = []
        self.expected = []
        self.count = 0

    def _record(self, key, prefix, statement):
        self.count += 1
        vector = f"{prefix}{self.count}"
        self.lines.append(statement.replace("{vector}", vector))
        self.lines.append(f'echo "{key} $&{vector}" >> {RESULTS}')
        self.expected.append(key)
        return vector

    def emit(self, key, expression):
        """Echo one figure into the results file, through a vector of its own."""
        return self._record(key, "jv", f"let {{vector}} = {expression}")

    def measure(self, key, text):
        return self._record(key, "jm", f"meas tran {{vector}} {text}")


# -----------------------------------------------------------------------------
# Instances
# -----------------------------------------------------------------------------

def _level(plan, pin, corner):
    return corner.vddl if pin in plan.low_inputs else corner.vdd


def _static_node(plan, pin, value):
    if not value:
        return "0"
    return "vddl" if pin in plan.low_inputs else "high"


def _instance(lines, plan, netlist, name, inputs, vddl_node, split_body=True):
    """One cell instance with its own sense sources; inputs maps pin -> node."""
    missing = set(plan.inputs) - set(inputs)
    if missing:
        raise ValueError(f"{plan.cell}: no drive for {', '.join(sorted(missing))}")
    nets, senses = {}, {}
    for port in netlist.ports:
        if port in inputs:
            nets[port] = inputs[port]
        elif port == plan.output:
            nets[port] = f"o_{name}"
        elif port in ("VGND", "VNB"):
            nets[port] = "0"
        elif port == "VPWR" or (port == "VPB" and not split_body):
            nets[port] = f"p_{name}"
            senses["VPWR"] = f"vp_{name}"
        elif port == "VPB":
            nets[port] = f"b_{name}"
            senses["VPB"] = f"vb_{name}"
        elif port == "VDDL":
            nets[port] = f"l_{name}"
            senses["VDDL"] = f"vl_{name}"
        else:
            raise ValueError(f"{plan.cell}: port {port} of the extracted netlist is not in the cell table")
    lines.append(f"Vp_{name} p_{name} high 0")
    if "VPB" in senses:
        lines.append(f"Vb_{name} b_{name} high 0")
    if "VDDL" in senses:
        lines.append(f"Vl_{name} l_{name} {vddl_node} 0")
    lines.append(f"x{name} " + " ".join(nets[port] for port in netlist.ports) + f" {plan.cell}")
    return Instance(name, plan.cell, netlist.ports, nets, senses, netlist.internal)


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

def _header(title, corner, plans, netlists):
    library = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [
        f"* {title}",
        f".lib {library} {corner.process}",
        f".temp {_number(corner.temp)}",
        f".option gmin={GMINS['leak'][0]:g}",
    ]
    lines += [f".include {netlists[plan.cell].path.resolve()}" for plan in plans]
    lines += ["", f"Vhigh high 0 {_number(corner.vdd)}", f"Vvddl vddl 0 {_number(corner.vddl)}", ""]
    return lines


def _op_figures(control, instances, prefix, at=""):
    for instance in instances:
        for supply, source in instance.senses.items():
            control.emit(f"{prefix}.{instance.name}.{supply}", f"{source}#branch{at}")
        control.emit(f"{prefix}.{instance.name}.out", f"v(o_{instance.name}){at}")


def _seeded_nodes(instance):
    return [(net, f"x{instance.name}.{net}") for net in instance.internal] + [("out", f"o_{instance.name}")]


# -----------------------------------------------------------------------------
# Session
# -----------------------------------------------------------------------------

def build(corner, plans, netlists, grids):
    """Every leakage state and every arc at every grid point of one corner."""
    session = Session(corner)
    control = _Control()

    # leakage circuit
    main = _header(f"jorel characterise, leakage, corner {corner.name}", corner, plans, netlists)
    main.insert(4, f".option {MAIN_OPTIONS}")

    # leakage in every input state, VDDL on
    for plan in plans:
        for state in plan.states:
            inputs = {pin: _static_node(plan, pin, value) for pin, value in state}
            instance = _instance(main, plan, netlists[plan.cell], f"k{len(session.leakage)}", inputs, "vddl")
            session.leakage.append((plan, state, instance))
            for net, node in _seeded_nodes(instance):
                main.append(f".param seed_{instance.name}_{net} = 0")
                main.append(f".nodeset v({node})={{seed_{instance.name}_{net}}}")
                main.append(f".ic v({node})={{seed_{instance.name}_{net}}}")

    # control block
    control.lines += ["set num_threads=1", f'echo "corner {corner.name}" > {RESULTS}']

    # Leakage states from unseeded points, except the last gmin. Newton there
    # leaves a node held by leakage alone wherever it first converges, which
    # moved with the other cells of the session, so the last gmin is reached
    # by a transient from the point found one step above, as in sleep.
    leak_saved = []
    for plan, state, instance in session.leakage:
        leak_saved += [f"{source}#branch" for source in instance.senses.values()]
        leak_saved += [f"v({node})" for _, node in _seeded_nodes(instance)]
    control.lines += ["save " + " ".join(leak_saved)]
    instances = [instance for _, _, instance in session.leakage]
    *unseeded, last = GMINS["leak"]
    for gmin in unseeded:
        control.lines += [f"option gmin={gmin:g}", "op"]
        _op_figures(control, instances, f"leak.{tag(gmin)}")
        if gmin == unseeded[-1]:
            for instance in instances:
                for net, node in _seeded_nodes(instance):
                    vector = control.emit(f"leak.seed.{instance.name}.{net}", f"v({node})")
                    control.lines.append(f"alterparam seed_{instance.name}_{net} = $&{vector}")
        control.lines.append("destroy all")
    control.lines += ["reset", "save " + " ".join(leak_saved), f"option gmin={last:g}",
                      f"tran 1n {LEAK_SETTLE_S:g} 0 {LEAK_STEP_S:g}", "let last = length(time) - 1"]
    _op_figures(control, instances, f"leak.{tag(last)}", "[last]")
    control.lines += ["destroy all", f"option gmin={GMINS['leak'][0]:g}"]

    # common slew grid
    slews = None
    for plan in plans:
        cell_slews, _ = grids[plan.grid_cell]
        if slews is not None and cell_slews != slews:
            raise ValueError(f"{plan.cell}: its kit grid has other slews than the first cell's")
        slews = cell_slews

    # arcs: one circuit per load group, one ramp per arc, one instance per load
    for group, settings in GROUPS.items():
        lines = _header(f"jorel characterise, {group} arcs, corner {corner.name}", corner, plans, netlists)
        runs = []
        for plan in plans:
            _, loads = grids[plan.grid_cell]
            chosen = [(index, load) for index, load in enumerate(loads) if group_of(load) == group]
            for arc in plan.arcs:
                number = len(runs)
                source = f"va_{group}{number}"
                swing = _level(plan, arc.pin, corner)
                lines.append(f"{source} in_{group}{number} 0 dc 0 pulse(0 {_number(swing)} 1n 1n 1n 1n 1000)")
                run = ArcRun(plan, arc, source, swing, [])
                for load_index, load in chosen:
                    name = f"{group[0]}{number}l{load_index}"
                    inputs = {pin: _static_node(plan, pin, value) for pin, value in arc.side}
                    inputs[arc.pin] = f"in_{name}"
                    lines.append(f"Vq_{name} in_{name} in_{group}{number} 0")
                    instance = _instance(lines, plan, netlists[plan.cell], name, inputs, "vddl", split_body=False)
                    lines.append(f"Cl_{name} o_{name} 0 {_number(load)}p")
                    run.instances.append((instance, load, load_index))
                runs.append(run)

            # each input toggling while its side state holds X, at the lightest load
            for arc in plan.hidden if group == "light" else ():
                number = len(runs)
                source = f"va_{group}{number}"
                swing = _level(plan, arc.pin, corner)
                lines.append(f"{source} in_{group}{number} 0 dc 0 pulse(0 {_number(swing)} 1n 1n 1n 1n 1000)")
                name = f"h{number}"
                inputs = {pin: _static_node(plan, pin, value) for pin, value in arc.side}
                inputs[arc.pin] = f"in_{group}{number}"
                instance = _instance(lines, plan, netlists[plan.cell], name, inputs, "vddl", split_body=False)
                load_index, load = 0, grids[plan.grid_cell][1][0]
                lines.append(f"Cl_{name} o_{name} 0 {_number(load)}p")
                runs.append(ArcRun(plan, arc, source, swing, [(instance, load, load_index)], hidden=True))
        if not any(run.instances for run in runs):
            continue
        session.arcs[group] = runs
        file = f"{group}.cir"
        session.files[file] = "\n".join(lines + [".end", ""])

        # saved vectors
        saved = []
        for number, run in enumerate(runs):
            saved.append(f"v(in_{group}{number})")
            for instance, _, _ in run.instances:
                saved.append(f"v(o_{instance.name})")
                saved += [] if run.hidden else [f"vq_{instance.name}#branch"]
                saved += [f"{source}#branch" for source in instance.senses.values()]
        control.lines += [f"source {file}", "save " + " ".join(saved)]

        # one transient per input slew
        max_load = max(load for run in runs for _, load, _ in run.instances)
        settle = settings["settle_ns"] + SETTLE_NS_PER_PF * max_load
        step = settings["step_ns"]
        for slew_index, slew in enumerate(slews):
            # the kit's tables take slew between 20 and 80 percent of a straight ramp
            ramp = slew / 0.6
            half = ramp + settle
            t1 = START_NS
            t2 = t1 + half
            stop = t2 + half
            session.windows[(group, slew_index)] = (t1, t2, stop)
            for run in runs:
                control.lines.append(f"alter @{run.source}[pulse] = [ 0 {_number(run.swing)} {_number(t1)}n "
                                     f"{_number(ramp)}n {_number(ramp)}n {_number(settle)}n 1000 ]")
            control.lines.append(f"tran {_number(step)}n {_number(stop)}n 0 {_number(step)}n")

            # measurements
            for number, run in enumerate(runs):
                first_out = "rise" if run.arc.sense == "positive_unate" else "fall"
                second_out = "fall" if first_out == "rise" else "rise"
                middle_in = _number(run.swing / 2)
                middle, low, high = (_number(corner.vdd * share) for share in (0.5, 0.2, 0.8))
                for instance, load, load_index in run.instances:
                    key = f"arc.{slew_index}.{instance.name}"
                    out = f"v(o_{instance.name})"
                    if run.hidden:
                        for window, (start, end) in (("first", (t1, t2)), ("second", (t2, stop))):
                            for supply, source in instance.senses.items():
                                control.measure(f"{key}.charge_{window}.{supply}",
                                                f"integ {source}#branch from={_number(start)}n to={_number(end)}n")
                            control.measure(f"{key}.out_{window}", f"find {out} at={_number(end - step)}n")
                        continue
                    for edge_in, edge_out in (("rise", first_out), ("fall", second_out)):
                        control.measure(f"{key}.delay_{edge_out}", f"trig v(in_{group}{number}) val={middle_in} "
                                        f"{edge_in}=1 targ {out} val={middle} {edge_out}=1")
                        if edge_out == "rise":
                            control.measure(f"{key}.slew_rise", f"trig {out} val={low} rise=1 targ {out} val={high} rise=1")
                        else:
                            control.measure(f"{key}.slew_fall", f"trig {out} val={high} fall=1 targ {out} val={low} fall=1")
                    for window, (start, end) in (("first", (t1, t2)), ("second", (t2, stop))):
                        for supply, source in instance.senses.items():
                            control.measure(f"{key}.charge_{window}.{supply}",
                                            f"integ {source}#branch from={_number(start)}n to={_number(end)}n")
                        control.measure(f"{key}.input_{window}",
                                        f"integ vq_{instance.name}#branch from={_number(start)}n to={_number(end)}n")
                        control.measure(f"{key}.out_{window}", f"find {out} at={_number(end - step)}n")
            control.lines.append("destroy all")

    # session file
    control.lines.append(f'echo "end" >> {RESULTS}')
    session.files[MAIN] = "\n".join(main + ["", ".control"] + control.lines + [".endc", ".end", ""])
    session.expected = control.expected
    return session
