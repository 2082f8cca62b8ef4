# =============================================================================
# bench.py                   Sleep bench figures, ours beside the kit's
# =============================================================================

from . import netlist, sleep, sleep_cases
from ..source import TABLES
from .counterparts import KIT, LATCH, ROLES, longest
from .counterparts import chains as kit_chains
from .plan import plan as plan_cell


def history(case_name):
    return case_name.removeprefix("from_")


def kit_cell(name, extracted):
    found = extracted.get(name)
    if found is None:
        raise sleep.SleepError(f"the bench's netlist has no {name}")
    return sleep.Cell(name, found.ports, found.internal, ROLES[name], LATCH.get(name, ()))


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def cases(extracted, vdd, vddl, cells=None):
    """({cell: [(history, Case)]}, {chain: [(history, Case)]}) of our cells and
    their kit chains. A chain that serves two cells is run once."""
    cells = list(TABLES) if cells is None else list(cells)
    counterparts = kit_chains(cells)
    ours, chains = {}, {}
    for name in cells:
        plan = plan_cell(name)
        if name not in extracted:
            raise sleep.SleepError(f"the bench's netlist has no {name}")
        for case, (case_name, _, _) in sleep_cases(plan, extracted[name], vdd, vddl, name, devices=False):
            ours.setdefault(name, []).append((history(case_name), case))

        chain, _ = counterparts[name]
        if chain not in chains:
            kit = [kit_cell(part, extracted) for part in chain]
            title = "_".join(part.removeprefix(f"{KIT}__") for part in chain)
            chains[chain] = [(f"a{value}", sleep.case(f"kit.{title}.a{value}", kit, vdd, vddl, value))
                             for value in (0, 1)]
    return ours, chains


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def serving(name, chains):
    """(chain, counted): the longest chain run that starts with the cell's kit."""
    kit = TABLES[name].kit
    found = longest(kit, chains)
    if found is None:
        raise sleep.SleepError(f"no kit chain was run for {name}")
    return found, len(kit)


class Figures:
    """Each figure as signoff reads it, or the reason it has none."""

    def __init__(self):
        self.values = {}
        self.lines = []

    def add(self, name, compute, *needs):
        try:
            missing = [need for need in needs if self.values.get(need) is None]
            if missing:
                raise sleep.SleepError(f"{missing[0]} is not printed")
            value = compute()
        except sleep.SleepError as error:
            self.lines.append(f"{name} is not printed because {error}")
            self.values[name] = None
            return
        self.lines.append(f"{name} = {value:.6g}")
        self.values[name] = value


def figures(ours, chains, values, vdd):
    """The bench's lines from the raw values of every case."""
    return compute(ours, chains, values, vdd).lines


def compute(ours, chains, values, vdd):
    """Every figure of the bench, or the reason it has none."""
    found = Figures()
    for name, own in ours.items():
        plan = plan_cell(name)
        chain, counted = serving(name, chains)
        mine = {label: (case, sleep.stable(sleep.states(case, values[case.name]), f"{name} from {label}"))
                for label, case in own}
        theirs = {label: (case, sleep.stable(sleep.states(case, values[case.name]), f"{name}'s kit from {label}"))
                  for label, case in chains[chain]}

        for label, (case, states) in mine.items():
            found.add(f"{name}_states_{label}", lambda: len(states))
            found.add(f"{name}_leak_{label}_pw",
                      lambda: 1e12 * sleep.worst(states, case.parts, f"{name} from {label}")[1])
        for label, (case, states) in theirs.items():
            parts = case.parts[:counted]
            found.add(f"{name}_kit_states_{label}", lambda: len(states))
            found.add(f"{name}_kit_leak_{label}_pw",
                      lambda: 1e12 * sleep.worst(states, parts, f"{name}'s kit from {label}")[1])

        own_keys = [f"{name}_leak_{label}_pw" for label in mine]
        kit_keys = [f"{name}_kit_leak_{label}_pw" for label in theirs]
        found.add(f"{name}_leak_pw", lambda: max(found.values[key] for key in own_keys), *own_keys)
        found.add(f"{name}_kit_leak_pw", lambda: max(found.values[key] for key in kit_keys), *kit_keys)

        # A shifter is set against the kit's lowest stable state, because the
        # kit shifter's floating-node state would flatter any ratio.
        against = f"{name}_kit_leak_pw"
        if plan.has_vddl:
            every = [state for _, states in theirs.values() for state in states]
            parts = chains[chain][0][1].parts[:counted]
            against = f"{name}_kit_low_pw"
            found.add(against, lambda: 1e12 * sleep.lowest(every, parts, f"{name}'s kit")[1])
        found.add(f"{name}_leak_ratio", lambda: found.values[f"{name}_leak_pw"] / found.values[against],
                  f"{name}_leak_pw", against)

        if plan.clamp:
            level = vdd if plan.clamp == "1" else 0.0
            found.add(f"{name}_hold_mv", lambda: 1e3 * max(
                abs(state.nodes[case.free[-1]] - level) for case, states in mine.values() for state in states))
        if plan.latch:
            found.add(f"{name}_latch_mv", lambda: 1e3 * max(
                min(abs(state.nodes[node]), abs(vdd - state.nodes[node]))
                for case, states in mine.values() for state in states for node in case.latch))
    return found


def run(environment, workers=None):
    """Lines of the bench at the corner that signoff gives in the environment."""
    vdd = float(environment["SIGNOFF_VDD"])
    vddl = float(environment["SIGNOFF_VDDL"])
    folder = environment["SIGNOFF_DIR"]
    cells_file = environment["SIGNOFF_NETLIST"]
    header = [f".include {environment['SIGNOFF_HEADER']}", f".include {cells_file}"]

    with open(cells_file) as handle:
        extracted = netlist.parse(handle.read(), cells_file)
    ours, chains = cases(extracted, vdd, vddl)
    every = [case for own in ours.values() for _, case in own] + [case for chain in chains.values() for _, case in chain]
    jobs = [(case, header, f"{folder}/{case.name}", None) for case in every]
    values = sleep.run_all(jobs, workers or sleep.cores())
    return figures(ours, chains, values, vdd)
