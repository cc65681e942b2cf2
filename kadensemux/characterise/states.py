# Arcs and side states

import itertools
from dataclasses import dataclass

from kadensemux import verilog

EDGES = ("rise", "fall")


class StateError(ValueError):
    pass


@dataclass(frozen=True)
class State:
    """One side state of an arc: the levels of the other inputs and the sense it gives."""
    pin: str
    output: str
    levels: tuple           # ((side pin, 0 or 1), ...) in pin order
    sense: str              # positive_unate or negative_unate

    def input_edge(self, output_edge):
        if self.sense == "positive_unate":
            return output_edge
        return "fall" if output_edge == "rise" else "rise"

    @property
    def when(self):
        return liberty_condition(self.levels)

    @property
    def token(self):
        return "_".join(f"{pin}{level}" for pin, level in self.levels) or "none"


def liberty_condition(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels)


def input_names(cell):
    return [pin.name for pin in cell.pins if pin.direction == "input"]


def states(cell, pin, output):
    """Every side state in which pin moves output, in the order of the binary count."""
    expression = cell.function[output]
    sides = [name for name in input_names(cell) if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(sides)):
        levels = tuple(zip(sides, values))
        low = verilog.evaluate(expression, dict(levels, **{pin: 0}))
        high = verilog.evaluate(expression, dict(levels, **{pin: 1}))
        if low != high:
            found.append(State(pin, output, levels, "positive_unate" if high else "negative_unate"))
    return found


def quiet_states(cell, pin):
    """Side states in which pin moves no output, for the pin's own power."""
    sides = [name for name in input_names(cell) if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(sides)):
        levels = tuple(zip(sides, values))
        if all(verilog.evaluate(expression, dict(levels, **{pin: 0}))
               == verilog.evaluate(expression, dict(levels, **{pin: 1}))
               for expression in cell.function.values()):
            found.append(levels)
    return found


def input_states(cell):
    """Every level of every input, for the leakage table."""
    names = input_names(cell)
    return [tuple(zip(names, values)) for values in itertools.product((0, 1), repeat=len(names))]


def combined_sense(senses):
    senses = set(senses)
    if not senses:
        raise StateError("an arc with no side state has no sense")
    return senses.pop() if len(senses) == 1 else "non_unate"


# The screen runs every state at the four corner points of the grid. A
# state that is the slowest or the fastest at any of them is kept.
def screen(delays):
    """States to simulate in full, from delays: {state: {point: delay}} for one output edge.

    Every state must give a delay at the same points. Ties go to the state given first."""
    if not delays:
        raise StateError("no state was screened")
    names = list(delays)
    points = set(delays[names[0]])
    if not points:
        raise StateError("the screen holds no point")
    for name in names:
        if set(delays[name]) != points:
            raise StateError(f"state {name} was screened at other points than {names[0]}")
    kept = set()
    for point in sorted(points):
        values = [(delays[name][point], index) for index, name in enumerate(names)]
        kept.add(names[max(values, key=lambda item: (item[0], -item[1]))[1]])
        kept.add(names[min(values)[1]])
    return [name for name in names if name in kept]


def slowest(tables):
    """Pointwise greatest of equal-sized tables (lists of rows)."""
    if not tables:
        raise StateError("no table to take the slowest of")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise StateError("tables of different sizes cannot be compared point by point")
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]
