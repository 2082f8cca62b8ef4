# =============================================================================
# plan.py                    Arcs and states of each cell
# =============================================================================

import itertools
import re
from dataclasses import dataclass

from ..source import SourceError, lookup

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|()])")


class PlanError(Exception):
    """A cell table that the characteriser cannot plan."""


# -----------------------------------------------------------------------------
# Function expressions
# -----------------------------------------------------------------------------

def parse(function):
    """Function text ('A&!ISO', 'A|ISO') as a nested tuple tree."""
    tokens = []
    position = 0
    text = function.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise PlanError(f"cannot read the function '{function}' at '{text[position:]}'")
        tokens.append(match[1])
        position = match.end()
    if not tokens:
        raise PlanError("empty function")

    def expression(index):
        node, index = term(index)
        while index < len(tokens) and tokens[index] == "|":
            right, index = term(index + 1)
            node = ("|", node, right)
        return node, index

    def term(index):
        node, index = factor(index)
        while index < len(tokens) and tokens[index] == "&":
            right, index = factor(index + 1)
            node = ("&", node, right)
        return node, index

    def factor(index):
        if index >= len(tokens):
            raise PlanError(f"the function '{function}' ends early")
        token = tokens[index]
        if token == "!":
            node, index = factor(index + 1)
            return ("!", node), index
        if token == "(":
            node, index = expression(index + 1)
            if index >= len(tokens) or tokens[index] != ")":
                raise PlanError(f"the function '{function}' has an open parenthesis")
            return node, index + 1
        if token in "&|)":
            raise PlanError(f"the function '{function}' has '{token}' out of place")
        return ("pin", token), index + 1

    tree, index = expression(0)
    if index != len(tokens):
        raise PlanError(f"the function '{function}' has '{tokens[index]}' out of place")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "!":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return (left and right) if kind == "&" else (left or right)


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins_of(branch) for branch in tree[1:]))


def when(state):
    """Liberty condition of an input state, in the kit's style ('A&!ISO')."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state)


# -----------------------------------------------------------------------------
# Cell plan
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    pin:    str
    sense:  str            # positive_unate or negative_unate
    side:   tuple          # ((pin, value), ...) of the other inputs


@dataclass(frozen=True)
class Plan:
    cell:       str
    kit:        tuple      # counterpart chain; its last cell drives X and gives the grid
    grid_cell:  str
    function:   str
    inputs:     tuple
    output:     str
    supplies:   tuple
    low_inputs: tuple      # inputs that swing from 0 to VDDL
    isolation:  str
    clamp:      str
    arcs:       tuple
    hidden:     tuple      # each input toggling in a side state that holds X
    states:     tuple      # every input state, as ((pin, value), ...)
    sleep:      tuple      # (name, state, history) of each sleep case
    latch:      tuple = () # nets of the latch, seeded at each rail in sleep

    @property
    def has_vddl(self):
        return "VDDL" in self.supplies

    def output_value(self, state):
        return evaluate(parse(self.function), dict(state))


def plan(cell):
    try:
        table = lookup(cell)
    except SourceError as error:
        raise PlanError(str(error)) from None
    tree = parse(table.function)
    inputs = tuple(table.inputs)
    if pins_of(tree) != set(inputs):
        raise PlanError(f"{cell}: the function {table.function} does not use exactly the inputs {', '.join(inputs)}")
    if len(table.outputs) != 1:
        raise PlanError(f"{cell}: one output expected, found {len(table.outputs)}")

    has_vddl = "VDDL" in table.supplies
    low_inputs = tuple(pin for pin in inputs if has_vddl and pin != table.isolation)

    # each input's arc takes the side state that lets it through; two
    # inputs have exactly one such state, more would need the slowest one
    arcs = []
    hidden = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        found = []
        for values in itertools.product((False, True), repeat=len(others)):
            side = tuple(zip(others, values))
            low = evaluate(tree, dict(side) | {pin: False})
            high = evaluate(tree, dict(side) | {pin: True})
            if low != high:
                found.append((side, "positive_unate" if high else "negative_unate"))
            elif len(hidden) == 0 or hidden[-1].pin != pin:
                hidden.append(Arc(pin, "non_unate", side))
        if not found:
            raise PlanError(f"{cell}: the input {pin} never reaches {table.outputs[0]}")
        if len(found) > 1:
            raise PlanError(f"{cell}: {pin} passes in {len(found)} side states; only one is planned")
        side, sense = found[0]
        arcs.append(Arc(pin, sense, side))

    states = tuple(tuple(zip(inputs, values))
                   for values in itertools.product((False, True), repeat=len(inputs)))

    # Sleep: the isolation enable is asserted. A low-domain input ends at 0
    # whatever it was, so its prior value is a history, not a state; an input
    # from the high domain keeps its value.
    sleep = []
    high_inputs = [pin for pin in inputs if pin not in low_inputs and pin != table.isolation]
    histories = list(itertools.product((False, True), repeat=len(low_inputs)))
    for values in itertools.product((False, True), repeat=len(high_inputs)):
        for history in histories:
            state = dict(zip(high_inputs, values))
            state.update({pin: False for pin in low_inputs})
            if table.isolation:
                state[table.isolation] = True
            state = tuple((pin, state[pin]) for pin in inputs)
            prior = tuple(zip(low_inputs, history))
            name = "_".join(f"{pin.lower()}{int(value)}" for pin, value in state if pin in high_inputs)
            name += "".join(f"_from_{pin.lower()}{int(value)}" for pin, value in prior)
            sleep.append((name.strip("_") or "sleep", state, prior))

    return Plan(
        cell       = cell,
        kit        = tuple(table.kit),
        grid_cell  = table.kit[-1],
        function   = table.function,
        inputs     = inputs,
        output     = table.outputs[0],
        supplies   = tuple(table.supplies),
        low_inputs = low_inputs,
        isolation  = table.isolation,
        clamp      = table.clamp,
        arcs       = tuple(arcs),
        hidden     = tuple(hidden),
        states     = states,
        sleep      = tuple(sleep),
        latch      = tuple(table.latch),
    )
