# =============================================================================
# figures.py                 Results of a session as cell figures
# =============================================================================

import math
from dataclasses import dataclass, field

from . import ngspice
from .deck import GMINS, tag
from .plan import when

# a leakage figure stands only if a hundredfold smaller gmin moves it less
RESOLVED = 0.05

# an output counts as settled within this share of VPWR from its rail
SETTLED = 0.02


class FigureError(Exception):
    """A result that is missing, garbled or not a measurement."""


# -----------------------------------------------------------------------------
# Results file
# -----------------------------------------------------------------------------

def read_results(text, expected, corner):
    try:
        return ngspice.read_results(text, expected, f"corner {corner}")
    except ngspice.NgspiceError as error:
        raise FigureError(str(error)) from None


# -----------------------------------------------------------------------------
# Pickers
# -----------------------------------------------------------------------------

def worst(values):
    """(key, value) of the greatest value; every value must be a positive number."""
    if not values:
        raise FigureError("no values to pick the worst from")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FigureError(f"{key}: {value!r} is not a positive figure")
    key = max(sorted(values, key=str), key=lambda name: values[name])
    return key, values[key]


def resolved(by_gmin, label):
    """(figure, gmin) of the first pair, from the largest gmin down, that a
    hundredfold smaller gmin moves by less than RESOLVED.

    The figure is the one at the smaller gmin of that pair, so a figure near the
    edge of the band moves by no more than one step of gmin when the pair that
    resolves changes. by_gmin maps each gmin setting to the figure taken there."""
    settings = sorted(by_gmin, reverse=True)
    for gmin in settings:
        finer = [other for other in settings if abs(other / gmin - 0.01) < 1e-9]
        if not finer:
            continue
        value, check = by_gmin[gmin], by_gmin[finer[0]]
        if value > 0 and abs(value - check) < RESOLVED * abs(value):
            return check, finer[0]
    if not any(abs(other / gmin - 0.01) < 1e-9 for gmin in settings for other in settings):
        raise FigureError(f"{label}: no two gmin settings a hundredfold apart")
    moves = ", ".join(f"{by_gmin[gmin]:.4g} W at {gmin:g}" for gmin in settings)
    raise FigureError(f"{label}: unresolved, it moves with gmin ({moves})")


# -----------------------------------------------------------------------------
# Cell figures
# -----------------------------------------------------------------------------

@dataclass
class ArcFigures:
    pin:    str
    sense:  str
    slews:  tuple
    loads:  tuple
    tables: dict = field(default_factory=dict)   # cell_rise, cell_fall, rise_transition, ... -> rows


@dataclass
class CellFigures:
    cell:        str
    corner:      str
    leakage:     dict = field(default_factory=dict)   # when -> W, VDDL on
    leakage_gmin: dict = field(default_factory=dict)
    sleep:       dict = field(default_factory=dict)   # when -> W, the worse history
    sleep_cases: dict = field(default_factory=dict)   # case name -> W of its worst stable state
    sleep_states: dict = field(default_factory=dict)  # case name -> [W of each stable state]
    arcs:        list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)   # pin -> (rise, fall) in pF
    input_power: dict = field(default_factory=dict)   # pin -> (when, slews, rise pJ, fall pJ)


def _power(values, prefix, instance, corner, vddl):
    total = 0.0
    for supply in instance.senses:
        volts = vddl if supply == "VDDL" else corner.vdd
        total += -values[f"{prefix}.{instance.name}.{supply}"] * volts
    return total


def _near(value, target, corner):
    return abs(value - target) <= SETTLED * corner.vdd


def _input_power(session, values, group, run, figures, slews_by_cell):
    """Energy of an input edge that leaves X where it is."""
    corner = session.corner
    plan, arc = run.plan, run.arc
    instance, _, _ = run.instances[0]
    side = dict(arc.side)
    before = tuple((pin, side.get(pin, False)) for pin in plan.inputs)
    after = tuple((pin, side.get(pin, True)) for pin in plan.inputs)
    held = corner.vdd if plan.output_value(before) else 0.0
    slews = slews_by_cell[plan.grid_cell]
    rise, fall = [], []
    for slew_index, slew in enumerate(slews):
        t1, t2, stop = session.windows[(group, slew_index)]
        key = f"arc.{slew_index}.{instance.name}"
        for window, state, span, table in (("first", before, t2 - t1, rise), ("second", after, stop - t2, fall)):
            settled = values[f"{key}.out_{window}"]
            if not _near(settled, held, corner):
                raise FigureError(f"{plan.cell} {arc.pin} with {when(arc.side)} at slew {slew:g} ns at {corner.name}: "
                                  f"X ends at {settled:.3f} V, not held at {held:g} V")
            energy = 0.0
            for supply in instance.senses:
                volts = corner.vddl if supply == "VDDL" else corner.vdd
                energy += -values[f"{key}.charge_{window}.{supply}"] * volts
            energy -= figures.leakage[when(state)] * span * 1e-9
            table.append(energy * 1e12)
    figures.input_power[arc.pin] = (when(arc.side), slews, rise, fall)


def add_sleep(cells, plan, corner, name, state, powers):
    """A sleep case's stable states; the input state keeps its worst history."""
    figures = cells.setdefault(plan.cell, CellFigures(plan.cell, corner))
    figures.sleep_states[name] = sorted(powers)
    figures.sleep_cases[name] = max(powers)
    key = when(state)
    figures.sleep[key] = max(figures.sleep.get(key, 0.0), max(powers))


def compute(session, values, slews_by_cell):
    corner = session.corner
    cells = {}

    def figures_of(plan):
        return cells.setdefault(plan.cell, CellFigures(plan.cell, corner.name))

    # leakage per state, VDDL on
    for plan, state, instance in session.leakage:
        label = f"{plan.cell} {when(state)} at {corner.name}"
        target = corner.vdd if plan.output_value(state) else 0.0
        output = values[f"leak.{tag(GMINS['leak'][0])}.{instance.name}.out"]
        if not _near(output, target, corner):
            raise FigureError(f"{label}: X is at {output:.3f} V, not at its rail {target:g} V")
        power, gmin = resolved({gmin: _power(values, f"leak.{tag(gmin)}", instance, corner, corner.vddl)
                                for gmin in GMINS["leak"]}, label)
        figures_of(plan).leakage[when(state)] = power
        figures_of(plan).leakage_gmin[when(state)] = gmin

    # arcs: each arc's loads are split over the groups' runs
    runs = {}
    for group, group_runs in session.arcs.items():
        for run in group_runs:
            if run.hidden:
                _input_power(session, values, group, run, figures_of(run.plan), slews_by_cell)
                continue
            runs.setdefault((run.plan.cell, run.arc.pin), []).append((group, run))
    for plan in dict.fromkeys(run.plan for group_runs in session.arcs.values() for run in group_runs):
        for arc in plan.arcs:
            parts = runs[(plan.cell, arc.pin)]
            points = sorted((load_index, load, group, instance, run.swing)
                            for group, run in parts for instance, load, load_index in run.instances)
            slews = slews_by_cell[plan.grid_cell]
            loads = tuple(load for _, load, _, _, _ in points)
            result = ArcFigures(arc.pin, arc.sense, slews, loads)
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
                result.tables[name] = [[None] * len(loads) for _ in slews]
            side = dict(arc.side)
            before = tuple((pin, side.get(pin, False)) for pin in plan.inputs)
            after = tuple((pin, side.get(pin, True)) for pin in plan.inputs)
            leak_before = figures_of(plan).leakage[when(before)]
            leak_after = figures_of(plan).leakage[when(after)]
            first_out = "rise" if arc.sense == "positive_unate" else "fall"
            second_out = "fall" if first_out == "rise" else "rise"
            for slew_index in range(len(slews)):
                for column, (_, load, group, instance, swing) in enumerate(points):
                    t1, t2, stop = session.windows[(group, slew_index)]
                    key = f"arc.{slew_index}.{instance.name}"
                    label = f"{plan.cell} {arc.pin} slew {slews[slew_index]:g} ns load {load:g} pF at {corner.name}"
                    for window, edge, leak, span in (("first", first_out, leak_before, t2 - t1),
                                                     ("second", second_out, leak_after, stop - t2)):
                        target = corner.vdd if edge == "rise" else 0.0
                        settled = values[f"{key}.out_{window}"]
                        if not _near(settled, target, corner):
                            raise FigureError(f"{label}: X ends the {edge} window at {settled:.3f} V")
                        delay = values[f"{key}.delay_{edge}"]
                        transition = values[f"{key}.slew_{edge}"]
                        # a slow input edge can cross its midpoint after X does, so a delay may be negative
                        if transition <= 0 or abs(delay) * 1e9 >= span:
                            raise FigureError(f"{label}: {edge} delay {delay:g} s or slew {transition:g} s "
                                              f"is no measurement within the {span:g} ns window")
                        energy = 0.0
                        for supply in instance.senses:
                            volts = corner.vddl if supply == "VDDL" else corner.vdd
                            energy += -values[f"{key}.charge_{window}.{supply}"] * volts
                        energy -= leak * span * 1e-9
                        if edge == "rise":
                            energy -= load * 1e-12 * corner.vdd ** 2
                        result.tables[f"cell_{edge}"][slew_index][column] = delay * 1e9
                        result.tables[f"{edge}_transition"][slew_index][column] = transition * 1e9
                        result.tables[f"{edge}_power"][slew_index][column] = energy * 1e12
            figures_of(plan).arcs.append(result)

            # input capacitance: charge over swing at the middle slew and the lightest load
            _, _, _, instance, swing = points[0]
            key = f"arc.{len(slews) // 2}.{instance.name}"
            rise = -values[f"{key}.input_first"] / swing * 1e12
            fall = values[f"{key}.input_second"] / swing * 1e12
            if rise <= 0 or fall <= 0:
                raise FigureError(f"{plan.cell} {arc.pin}: input charge over swing {rise:g} and {fall:g} pF "
                                  f"is not positive")
            figures_of(plan).capacitance[arc.pin] = (rise, fall)

    return cells
