# Arcs and side states

import itertools
from dataclasses import dataclass

from kadensemux import verilog

EDGES = ("rise", "fall")


class StateError(ValueError):
    pass


class SideState:
    """The Liberty condition and file-name token of the side levels of an arc."""

    @property
    def when(self):
        return liberty_condition(self.levels)

    @property
    def token(self):
        return "_".join(f"{pin}{level}" for pin, level in self.levels) or "none"


@dataclass(frozen=True)
class State(SideState):
    """One side state of an arc: the levels of the other inputs and the sense it gives."""
    pin: str
    output: str
    levels: tuple           # ((side pin, 0 or 1), ...) in pin order
    sense: str              # positive_unate or negative_unate

    def input_edge(self, output_edge):
        if self.sense == "positive_unate":
            return output_edge
        return "fall" if output_edge == "rise" else "rise"


def liberty_condition(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels)


def input_names(cell):
    return [pin.name for pin in cell.pins if pin.direction == "input"]


def output_value(cell, output, levels):
    """The output's level for levels, or "z" where its three-state enable is false."""
    enable = cell.three_state.get(output)
    if enable is not None and not verilog.evaluate(enable, levels):
        return "z"
    return verilog.evaluate(cell.function[output], levels)


def side_levels(cell, pin):
    sides = [name for name in input_names(cell) if name != pin]
    return [tuple(zip(sides, values)) for values in itertools.product((0, 1), repeat=len(sides))]


def states(cell, pin, output):
    """Every side state in which pin moves output between its levels, in the order of the binary count."""
    found = []
    for levels in side_levels(cell, pin):
        low = output_value(cell, output, dict(levels, **{pin: 0}))
        high = output_value(cell, output, dict(levels, **{pin: 1}))
        if "z" not in (low, high) and low != high:
            found.append(State(pin, output, levels, "positive_unate" if high else "negative_unate"))
    return found


def quiet_states(cell, pin):
    """Side states in which pin moves no output, for the pin's own power. A three-state output
    that stays off counts as not moving."""
    return [levels for levels in side_levels(cell, pin)
            if all(output_value(cell, output, dict(levels, **{pin: 0}))
                   == output_value(cell, output, dict(levels, **{pin: 1})) for output in cell.function)]


@dataclass(frozen=True)
class ThreeState(SideState):
    """A side state in which pin turns a three-state output on and off, and the level the output
    then takes."""
    pin: str
    output: str
    levels: tuple
    level: int
    enable_edge: str        # the edge of pin that turns the output on

    @property
    def disable_edge(self):
        return "fall" if self.enable_edge == "rise" else "rise"

    @property
    def enable_output_edge(self):
        return "rise" if self.level else "fall"

    # Liberty's cell_rise of a disable arc is the output leaving 0 for Z
    @property
    def disable_output_edge(self):
        return "fall" if self.level else "rise"


def three_states(cell, pin, output):
    """Every side state in which pin turns output on and off, in the order of the binary count."""
    found = []
    for levels in side_levels(cell, pin):
        low = output_value(cell, output, dict(levels, **{pin: 0}))
        high = output_value(cell, output, dict(levels, **{pin: 1}))
        if (low == "z") != (high == "z"):
            level = high if low == "z" else low
            found.append(ThreeState(pin, output, levels, level, "rise" if low == "z" else "fall"))
    return found


def high_impedance(cell, output):
    """Liberty's three_state attribute: the condition under which output is off."""
    enable = verilog.tree(cell.three_state[output])
    if enable[0] == "not":
        return verilog.liberty_function(cell.three_state[output].strip()[1:])
    return f"!({verilog.liberty_function(cell.three_state[output])})"


def input_states(cell):
    """Every level of every input, for the leakage table."""
    names = input_names(cell)
    return [tuple(zip(names, values)) for values in itertools.product((0, 1), repeat=len(names))]


def combined_sense(senses):
    senses = set(senses)
    if not senses:
        raise StateError("an arc with no side state has no sense")
    return senses.pop() if len(senses) == 1 else "non_unate"


# Screen tolerance: states closer than this in every delay and slew are one group
MERGE_SHARE = 0.005
MERGE_TIME = 0.5e-12        # s


@dataclass(frozen=True)
class Group:
    """Side states of one arc that the screen could not tell apart, simulated once, by the
    member that was the slowest at the most screen points."""
    states: tuple           # in side-state order
    representative: State

    @property
    def when(self):
        return " | ".join(state.when for state in self.states)

    @property
    def sense(self):
        return self.representative.sense


# Widen the tolerance by a rounding step, so a difference exactly at it merges.
def agree(first, second):
    limit = max(MERGE_TIME, MERGE_SHARE * min(abs(first), abs(second)))
    return abs(first - second) <= limit * (1 + 1e-9)


def check_screen(screened):
    """Fail on an empty screen or states screened at other points than the first."""
    if not screened:
        raise StateError("no state was screened")
    names = list(screened)
    points = set(screened[names[0]])
    if not points:
        raise StateError("the screen holds no point")
    for name in names:
        if set(screened[name]) != points:
            raise StateError(f"state {name} was screened at other points than {names[0]}")
    return sorted(points)


def merge(screened):
    """Groups of states of one sense whose delays and slews all agree within the tolerance.

    screened is {state: {point: (delay, slew)}}, a point being an output edge and a grid corner.
    States are taken in side-state order, whatever the order of screened, and a state joins the
    first group in which it agrees with every member, so a chain of states each close to the next
    is not one group."""
    points = check_screen(screened)
    groups = []
    for state in sorted(screened, key=lambda state: state.levels):
        for group in groups:
            if all(member.sense == state.sense
                   and all(agree(screened[member][point][quantity], screened[state][point][quantity])
                           for point in points for quantity in (0, 1))
                   for member in group):
                group.append(state)
                break
        else:
            groups.append([state])

    # simulate each group by the member that is the slowest at the most points
    found = []
    for members in groups:
        wins = [sum(1 for point in points
                    if screened[member][point][0] == max(screened[other][point][0] for other in members))
                for member in members]
        found.append(Group(tuple(members), members[wins.index(max(wins))]))
    return found


def screen(screened):
    """Groups to simulate in full: those whose representative has the greatest or the least
    delay or slew at any screen point. Ties go to the group first in side-state order."""
    groups = merge(screened)
    kept = set()
    for point in check_screen(screened):
        for quantity in (0, 1):
            values = [(screened[group.representative][point][quantity], index) for index, group in enumerate(groups)]
            kept.add(max(values, key=lambda item: (item[0], -item[1]))[1])
            kept.add(min(values)[1])
    return [group for index, group in enumerate(groups) if index in kept]


def slowest(tables):
    """Pointwise greatest of equal-sized tables (lists of rows)."""
    if not tables:
        raise StateError("no table to take the slowest of")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise StateError("tables of different sizes cannot be compared point by point")
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]
