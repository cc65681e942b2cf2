# Liberty cross-check

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from kadensemux import libertyfile, spice
from kadensemux.characterise import stepcheck

ROOT = Path(__file__).resolve().parents[2]
LIB = ROOT / "build" / "lib"
EXTRACTED = ROOT / "build" / "extracted"
BENCHES = ROOT / "benches" / "char"
WORK = ROOT / "build" / "char-check"

TIMING_LIMIT = 0.05         # of the deck's figure, so a factor of 2 or a swapped edge shows

# The energy deck and the tables both integrate with Gear, and the supply
# current that the deck samples for its leakage does not ring on 1 fF at a
# 2 ps cap, so the two agree within a few parts in a thousand. The step check
# allows a table 2 % of energy.
ENERGY_LIMIT = 0.02

# The leakage deck solves the operating point the characteriser solves, so
# only the written digits differ. The inputs' own leakage is 0.9 % of the state.
LEAKAGE_LIMIT = 0.005

SEPARATION = 2              # times the limit, from the figure to the value a mix-up would give
GRID_LIMIT = 0.001          # stated slew and load against the Liberty index
SLEW_LIMIT = 0.01           # measured input slew against the stated slew
RAIL_MARGIN = 0.05          # of VDD, from the rail a start or end level must be on
RAILS = {"low": 0.0, "high": 1.0}

# A floating output drifts off its rail as the enable edge couples into it
# and the stack node it stays joined to, so its levels get a wider margin.
# EBUFN_X2's Z on 2 fF goes 86 mV (7 % of VDD) below VSS as EN_N rises in 80 ps.
FLOAT_MARGIN = 0.1

# A disable deck holds Z by a DC source at the driver's rest level. The
# source's current before the edge must equal the pull's current at that level
# (a source left at 0 V shows), and at the end of the run it must lie below the
# share where the delay ends.
HOLD_LIMIT = 0.01
RELEASE_SHARE = 0.1

# An enable case also reads the disable group's delay and transition at its
# point, and the other way round, so a Liberty with the two groups swapped would show.
THREE_STATE = {"three_state_enable": "three_state_disable", "three_state_disable": "three_state_enable"}

# Liberty unit and printed unit in SI, the printed unit's name and decimal places
UNITS = {"time": (1e-9, 1e-12, "ps", 1), "energy": (1e-12, 1e-15, "fJ", 3), "leakage": (1e-12, 1e-12, "pW", 1)}

TT_LIBERTY = "kadensemux_tt_1p20V_27C.lib"
SS_LIBERTY = "kadensemux_ss_1p08V_125C.lib"


class CrosscheckError(RuntimeError):
    pass


def fail(message):
    raise CrosscheckError(message)


@dataclass(frozen=True)
class Figure:
    """One Liberty value and the deck measures that repeat it."""
    table: str              # cell_fall, rise_transition, rise_power or leakage_power
    measures: tuple         # the greatest in magnitude is the figure
    limit: float
    alike: bool = False     # the other edge or state is held within the limit, not apart from it
    sign: int = 1           # -1 for a figure that table and deck must both give negative

    @property
    def kind(self):
        if self.table == "leakage_power":
            return "leakage"
        return "energy" if self.table.endswith("_power") else "time"

    @property
    def other(self):
        """The table of the other output edge, which a swap would read."""
        first, second = ("rise", "fall") if "rise" in self.table else ("fall", "rise")
        return self.table.replace(first, second)


@dataclass(frozen=True)
class Hold:
    """The measures of a DC source that holds an output at the driver's rest level."""
    settled: str            # source current before the edge
    pull: str               # pull current at the rest level, from the operating point
    released: str           # source current at the end of the run
    sign: int               # 1 when the driver pushes current into the output, -1 when it draws it out


@dataclass(frozen=True)
class Case:
    """A hand-written deck and the Liberty values it repeats, at one grid point or in one leakage state."""
    name: str
    deck: str
    liberty: str
    supply: float           # V
    cell: str
    ports: tuple
    figures: tuple
    levels: tuple           # (measure, low or high)
    slews: tuple = ()       # input slew measures
    output: str = ""
    related: str = ""
    row: int = 0
    column: int = 0
    slew: float = 0.0       # ns, as written in the deck
    load: float = 0.0       # pF, as written in the deck
    when: str = ""          # leakage or pin power state
    timing: str = "combinational"
    holds: tuple = ()
    floating: tuple = ()    # (measure, low or high) of an output left floating, within FLOAT_MARGIN
    pin_power: bool = False     # the related pin's own energy in the when state, not the arc's

    @property
    def point(self):
        if self.when and not self.slew:
            return f"when {self.when}"
        point = f"at {self.slew * 1e3:g} ps, {self.load * 1e3:g} fF"
        return f"{point} when {self.when}" if self.when else point

    @property
    def arc(self):
        if self.pin_power:
            return self.related
        if not self.output:
            return ""
        kind = "" if self.timing == "combinational" else f" {self.timing}"
        return f"{self.related}->{self.output}{kind}"


INVERTER_PORTS = ("A", "Y", "VDD", "VSS")
MUX_PORTS = ("D0", "D1", "S", "Y", "VDD", "VSS")
EBUFN_PORTS = ("A", "EN_N", "Z", "VDD", "VSS")

CASES = (
    Case("inv_x1_a_fall_tt", "inv_x1_a_fall_tt.sp", TT_LIBERTY, 1.20, "INV_X1", INVERTER_PORTS,
         figures=(Figure("cell_fall", ("y_delay",), TIMING_LIMIT),
                  Figure("fall_transition", ("y_slew",), TIMING_LIMIT)),
         levels=(("a_start", "low"), ("a_end", "high"), ("y_start", "high"), ("y_end", "low")),
         slews=("a_slew",), output="Y", related="A", row=3, column=4, slew=0.2, load=0.05),
    Case("mux2_x1_s_rise_ss", "mux2_x1_s_rise_ss.sp", SS_LIBERTY, 1.08, "MUX2_X1", MUX_PORTS,
         figures=(Figure("cell_rise", ("up_delay", "down_delay"), TIMING_LIMIT),
                  Figure("rise_transition", ("up_y_slew", "down_y_slew"), TIMING_LIMIT)),
         levels=(("up_s_start", "low"), ("up_s_end", "high"), ("up_y_start", "low"), ("up_y_end", "high"),
                 ("down_s_start", "high"), ("down_s_end", "low"), ("down_y_start", "low"),
                 ("down_y_end", "high")),
         slews=("up_s_slew", "down_s_slew"), output="Y", related="S", row=2, column=6, slew=0.08, load=0.2),
    Case("inv_x1_a_rise_power_tt", "inv_x1_a_rise_power_tt.sp", TT_LIBERTY, 1.20, "INV_X1", INVERTER_PORTS,
         figures=(Figure("rise_power", ("energy",), ENERGY_LIMIT),),
         levels=(("a_start", "high"), ("a_end", "low"), ("y_start", "low"), ("y_end", "high")),
         slews=("a_slew",), output="Y", related="A", row=2, column=0, slew=0.08, load=0.001),
    Case("mux2_x1_leakage_ss", "mux2_x1_leakage_ss.sp", SS_LIBERTY, 1.08, "MUX2_X1", MUX_PORTS,
         figures=(Figure("leakage_power", ("power",), LEAKAGE_LIMIT),),
         levels=(("y_level", "high"),), when="D0&D1&!S"),
    Case("ebufn_x2_en_n_enable_tt", "ebufn_x2_en_n_enable_tt.sp", TT_LIBERTY, 1.20, "EBUFN_X2", EBUFN_PORTS,
         figures=(Figure("cell_rise", ("up_delay",), TIMING_LIMIT),
                  Figure("rise_transition", ("up_z_slew",), TIMING_LIMIT),
                  Figure("cell_fall", ("down_delay",), TIMING_LIMIT),
                  Figure("fall_transition", ("down_z_slew",), TIMING_LIMIT)),
         levels=(("en_n_start", "high"), ("en_n_end", "low"), ("up_z_start", "low"), ("up_z_end", "high"),
                 ("down_z_start", "high"), ("down_z_end", "low")),
         slews=("en_n_slew",), output="Z", related="EN_N", row=1, column=1, slew=0.03, load=0.008,
         timing="three_state_enable"),
    # The deck holds Z by a source, so the column's load is not in it and the table is flat along the row.
    Case("ebufn_x2_en_n_disable_ss", "ebufn_x2_en_n_disable_ss.sp", SS_LIBERTY, 1.08, "EBUFN_X2", EBUFN_PORTS,
         figures=(Figure("cell_rise", ("rise_delay",), TIMING_LIMIT),
                  Figure("rise_transition", ("rise_slew",), TIMING_LIMIT),
                  Figure("cell_fall", ("fall_delay",), TIMING_LIMIT),
                  Figure("fall_transition", ("fall_slew",), TIMING_LIMIT)),
         levels=(("en_n_start", "low"), ("en_n_end", "high")),
         slews=("en_n_slew",), output="Z", related="EN_N", row=3, column=0, slew=0.2, load=0.002,
         timing="three_state_disable",
         holds=(Hold("rise_settled", "rise_pull", "rise_released", -1),
                Hold("fall_settled", "fall_pull", "fall_released", 1))),
    # The enable energies of Z's two edges lie within 1 % of each other at every
    # point, so no deck can tell them apart. The other edge is held within the
    # limit of the figure instead, which keeps a swap of the two harmless.
    Case("ebufn_x2_en_n_rise_power_tt", "ebufn_x2_en_n_rise_power_tt.sp", TT_LIBERTY, 1.20, "EBUFN_X2",
         EBUFN_PORTS,
         figures=(Figure("rise_power", ("energy",), ENERGY_LIMIT, alike=True),),
         levels=(("en_n_start", "high"), ("en_n_end", "low"), ("z_start", "low"), ("z_end", "high")),
         slews=("en_n_slew",), output="Z", related="EN_N", row=2, column=2, slew=0.08, load=0.02,
         timing="three_state_enable"),
    # EN_N's own energy as it disables the driver, at the least load of Z's grid.
    # The states !A and A lie within 1 % of each other at 80 ps, so A is held
    # within the limit as for the enable energy.
    Case("ebufn_x2_en_n_pin_power_tt", "ebufn_x2_en_n_pin_power_tt.sp", TT_LIBERTY, 1.20, "EBUFN_X2",
         EBUFN_PORTS,
         figures=(Figure("rise_power", ("energy",), ENERGY_LIMIT, alike=True, sign=-1),),
         levels=(("en_n_start", "low"), ("en_n_end", "high"), ("z_start", "low")),
         floating=(("z_end", "low"), ("z_least", "low"), ("z_most", "low")),
         slews=("en_n_slew",), output="Z", related="EN_N", row=2, column=0, slew=0.08, load=0.002,
         when="!A", timing="three_state_disable", pin_power=True),
)


# Widen each limit by a rounding step, so a value exactly at it passes.
def within(value, reference, limit):
    return abs(value / reference - 1) <= limit * (1 + 1e-9)


def apart(value, other, share):
    """Whether the greater of two values lies at least share above the smaller, in magnitude."""
    return abs(value - other) >= share * min(abs(value), abs(other)) * (1 - 1e-9)


def shown(figure, value):
    _, scale, unit, places = UNITS[figure.kind]
    return f"{value / scale:.{places}f} {unit}"


def measures(case):
    return [*(name for figure in case.figures for name in figure.measures), *case.slews,
            *(name for name, _ in case.levels + case.floating),
            *(name for hold in case.holds for name in (hold.settled, hold.pull, hold.released))]


# Liberty side

def check_index(case, what, stated, index, where):
    if not within(index, stated, GRID_LIMIT):
        fail(f"{case.name}: {case.liberty} has {what} {index:g} at {where}, the deck is written for {stated:g}")


def check_grid(case, table, slew, load):
    """Fail when the Liberty index at the case's row and column is not the slew and load the deck is written for."""
    for what, stated, index in (("slew", case.slew, slew), ("load", case.load, load)):
        check_index(case, what, stated, index, f"{table} ({case.row}, {case.column})")


def check_separation(case, figure, value, others):
    """Fail when a value that a swapped edge or state would give is not clearly apart from the figure's own."""
    share = SEPARATION * figure.limit
    for label, other in others.items():
        if not apart(value, other, share):
            fail(f"{case.name}: {figure.table} {case.point} is {shown(figure, value)} and {label} is "
                 f"{shown(figure, other)}, less than {share:.0%} apart, so a swap would not show")


def check_alike(case, figure, value, label, other):
    """Fail when the other edge's or state's value, which a swap would read, is not within the figure's limit."""
    if not within(other, value, figure.limit):
        fail(f"{case.name}: {figure.table} {case.point} is {shown(figure, value)} and {label} "
             f"{shown(figure, other)}, more than {figure.limit:.0%} apart, so a swap of the two would not "
             f"stay within the limit")


def power_group(library, case):
    """The one unconditional internal_power group of the case's output from its related pin."""
    groups = [group for group in libertyfile.pin(library, case.cell, case.output).get_groups("internal_power")
              if libertyfile.unwrap(group.get("related_pin")) == case.related and group.get("when") is None]
    if len(groups) != 1:
        fail(f"{case.name}: {case.liberty} has {len(groups)} unconditional internal_power groups of "
             f"{case.cell} {case.arc}, expected 1")
    return groups[0]


def grid_table(library, case, table, timing=None):
    """A table's value at the case's grid point, in Liberty units, after checking the point."""
    if table.endswith("_power"):
        group = power_group(library, case)
    else:
        group = libertyfile.timing_group(library, case.cell, case.output, case.related, timing or case.timing)
    value, slew, load = libertyfile.grid_value(group, table, case.row, case.column)
    check_grid(case, table, slew, load)
    return value


def slew_value(case, group, table, when):
    """A table over the input slew alone at the case's row, with the index value there."""
    where = f"{case.liberty} {case.cell} {case.related} {table} when {when}"
    tables = group.get_groups(table)
    if len(tables) != 1:
        fail(f"{case.name}: {where}: no single table")
    if "index_1" not in tables[0] or "index_2" in tables[0] or "values" not in tables[0]:
        fail(f"{case.name}: {where}: not a table of values over index_1 alone")

    # read values and index as numbers
    try:
        values = tables[0].get_array("values")
        index = [float(value) for value in tables[0].get_array("index_1").flatten()]
    except ValueError as error:
        fail(f"{case.name}: {where}: not a row of numbers: {error}")
    if values.shape != (1, len(index)):
        fail(f"{case.name}: {where}: {values.shape} values for an index of {len(index)}")
    if not 0 <= case.row < len(index):
        fail(f"{case.name}: {where}: no index {case.row}")
    value = float(values[0][case.row])
    if not math.isfinite(value):
        fail(f"{case.name}: {where}: {value} at index {case.row}")
    return value, index[case.row]


def pin_power_states(library, case, table):
    """The related pin's own energy in each when state at the case's slew, in Liberty units, after checking
    the slew and that the deck's load is the least of the output's grid."""
    found = {}
    for group in libertyfile.pin(library, case.cell, case.related).get_groups("internal_power"):
        when = libertyfile.unwrap(group.get("when"))
        if when is None:
            fail(f"{case.name}: {case.liberty} {case.cell} {case.related} has an internal_power group without when")
        if when in found:
            fail(f"{case.name}: {case.liberty} {case.cell} {case.related} has two internal_power groups when {when}")
        found[when], slew = slew_value(case, group, table, when)
        check_index(case, "slew", case.slew, slew, f"{case.related} {table} when {when} index {case.row}")
    if case.when not in found:
        fail(f"{case.name}: {case.liberty} {case.cell} {case.related} has no internal_power when {case.when}")
    if len(found) < 2:
        fail(f"{case.name}: {case.liberty} {case.cell} {case.related} has no internal_power state beside "
             f"when {case.when}")

    # check the deck's load against the output's grid
    group = libertyfile.timing_group(library, case.cell, case.output, case.related, case.timing)
    _, _, load = libertyfile.grid_value(group, "cell_rise", 0, case.column)
    check_index(case, "load", case.load, load, f"{case.related}->{case.output} {case.timing} cell_rise "
                f"column {case.column}")
    return found


def leakage_states(library, case):
    """Leakage power of each state of the case's cell by its when, in Liberty units."""
    try:
        groups = libertyfile.leakage_groups(library, case.cell)
    except libertyfile.LibertyFileError as error:
        fail(f"{case.name}: {case.liberty}: {error}")
    found = {}
    for when, value in groups:
        if when in found:
            fail(f"{case.name}: {case.liberty} {case.cell} has two leakage_power groups when {when}")
        found[when] = value
    if case.when not in found:
        fail(f"{case.name}: {case.liberty} {case.cell} has no leakage_power when {case.when}")
    return found


def table_values(case, folder=LIB):
    """Each figure's Liberty value and the values a mix-up would give by their table or state, in SI
    units, after checking the supply, the grid point and the separation."""
    path = Path(folder) / case.liberty
    try:
        library = libertyfile.read(path, [case.cell])
        voltage = libertyfile.unwrap(library.get("nom_voltage"))
    except libertyfile.LibertyFileError as error:
        fail(f"{case.name}: {error}")

    # check the library is at the deck's supply
    try:
        voltage = float(voltage)
    except (TypeError, ValueError):
        fail(f"{case.name}: {path} has no nom_voltage")
    if not within(voltage, case.supply, GRID_LIMIT):
        fail(f"{case.name}: {path} is at {voltage:g} V, the deck at {case.supply:g} V")

    # read each figure and what a swapped edge or state would read instead
    found = {}
    for figure in case.figures:
        try:
            if figure.kind == "leakage":
                others = leakage_states(library, case)
                value = others.pop(case.when)
            elif case.pin_power:
                others = pin_power_states(library, case, figure.table)
                value = others.pop(case.when)
            else:
                value = grid_table(library, case, figure.table)
                others = {figure.other: grid_table(library, case, figure.other)}
                swapped = THREE_STATE.get(case.timing)
                if swapped and figure.kind == "time":
                    others[f"{swapped} {figure.table}"] = grid_table(library, case, figure.table, swapped)
        except libertyfile.LibertyFileError as error:
            fail(f"{case.name}: {error}")
        unit = UNITS[figure.kind][0]
        value, others = value * unit, {label: other * unit for label, other in others.items()}
        if not value * figure.sign > 0:
            fail(f"{case.name}: {path} {case.cell} {case.arc} {figure.table} is {shown(figure, value)} {case.point}")
        if figure.alike:
            for label in list(others):
                check_alike(case, figure, value, label, others.pop(label))
        check_separation(case, figure, value, others)
        found[figure] = value, others
    return found


# deck side

def run_deck(case, kit, benches=BENCHES, extracted=EXTRACTED, work=WORK):
    """The deck's measures, after checking the deck and the netlist it includes."""
    deck = Path(benches) / case.deck
    netlist = Path(extracted) / f"{case.cell}.spice"
    if not deck.is_file():
        fail(f"{case.name}: deck missing: {deck}")
    if not netlist.is_file():
        fail(f"{case.name}: netlist missing: {netlist}")

    # check the deck's port order against the netlist
    try:
        ports = spice.subckt_ports(netlist.read_text(), case.cell, netlist)
    except spice.SpiceError as error:
        fail(f"{case.name}: {error}")
    if tuple(port.upper() for port in ports) != case.ports:
        fail(f"{case.name}: {deck.name} connects {case.cell} as {' '.join(case.ports)}, "
             f"{netlist} has {' '.join(ports)}")

    try:
        return spice.run(Path(work) / case.name, deck.name, deck.read_text(), measures(case),
                         {netlist.name: netlist}, kit)
    except spice.SpiceError as error:
        fail(f"{case.name}: {error}")


def value_of(case, values, name):
    try:
        return values[name.lower()]
    except KeyError:
        fail(f"{case.name}: measure {name} missing")


def check_levels(case, values):
    """Fail when an input or output is not on its rail before or after its edge, or a floating output strays."""
    for levels, margin in ((case.levels, RAIL_MARGIN), (case.floating, FLOAT_MARGIN)):
        for name, rail in levels:
            value = value_of(case, values, name)
            target = RAILS[rail] * case.supply
            if abs(value - target) > margin * case.supply:
                fail(f"{case.name}: {name} is {value:.3f} V, not within {margin:.0%} of VDD "
                     f"from the {rail} rail ({target:g} V)")


def check_slews(case, values):
    for name in case.slews:
        slew = value_of(case, values, name)
        if not within(slew, case.slew * 1e-9, SLEW_LIMIT):
            fail(f"{case.name}: {name} is {slew * 1e12:.1f} ps, the grid point is {case.slew * 1e3:g} ps")


def check_holds(case, values):
    """Fail when a held output's settled current has the wrong sign, is not the pull's current or is not released."""
    for hold in case.holds:
        settled, pull, released = (value_of(case, values, name) for name in (hold.settled, hold.pull, hold.released))
        if not settled * hold.sign > 0:
            direction = "source current into" if hold.sign > 0 else "sink current from"
            fail(f"{case.name}: {hold.settled} is {settled * 1e6:.3f} uA, the driver should {direction} Z")
        if not within(settled, pull, HOLD_LIMIT):
            fail(f"{case.name}: {hold.settled} is {settled * 1e6:.3f} uA and {hold.pull} {pull * 1e6:.3f} uA, "
                 f"more than {HOLD_LIMIT:.0%} apart, so Z is not held at the rest level")
        if abs(released) > RELEASE_SHARE * abs(settled) * (1 + 1e-9):
            fail(f"{case.name}: {hold.released} is {released * 1e6:.3f} uA, over {RELEASE_SHARE:.0%} of "
                 f"{hold.settled} {settled * 1e6:.3f} uA, so the driver has not let go")


def greatest(case, figure, values):
    """The greatest in magnitude of a figure's measures, which must all have the figure's sign."""
    found = [value_of(case, values, name) for name in figure.measures]
    sense = "positive" if figure.sign > 0 else "negative"
    for name, value in zip(figure.measures, found):
        if not value * figure.sign > 0:
            fail(f"{case.name}: {name} is {shown(figure, value)}, not a {sense} value")
    return max(found, key=abs)


def deck_values(case, values):
    """Each figure's deck value in SI units, after checking the levels, the input slews and any held output."""
    check_levels(case, values)
    check_slews(case, values)
    check_holds(case, values)
    return {figure: greatest(case, figure, values) for figure in case.figures}


def ratio(table, deck, limit):
    """Table over deck, and whether it is within the limit."""
    return table / deck, within(table, deck, limit)


def compare(case, figure, table, others, deck):
    """The comparison line of one figure and its failures: a table off the deck, or a swap that would pass."""
    share, ok = ratio(table, deck, figure.limit)
    matching = [label for label, other in others.items() if within(other, deck, figure.limit)]
    failures = []
    if not ok:
        failures.append(f"{case.name}: {figure.table} table over deck is {share:.3f}, outside 1 +- {figure.limit:g}"
                        + "".join(f"; {label} {shown(figure, others[label])} matches the deck, so the tables "
                                  f"may be swapped" for label in matching))
    else:
        failures += [f"{case.name}: {label} {shown(figure, others[label])} is within {figure.limit:.1%} "
                     f"of the deck too, so a swap would pass" for label in matching]

    line = (f"lib-check: {case.liberty} {case.cell} {case.arc + ' ' if case.arc else ''}{figure.table} "
            f"{case.point}: table {shown(figure, table)}, deck {shown(figure, deck)}, ratio {share:.3f}")
    if others:
        nearest = min(others, key=lambda label: abs(others[label] / deck - 1))
        line += f"; {nearest} {shown(figure, others[nearest])}"
    return line + ("" if not failures else "  DIFFERS"), failures


def check(cases, folder=LIB, work=WORK, benches=BENCHES, extracted=EXTRACTED):
    """Failure messages of every case; each figure prints its comparison line, each case its failure."""
    failures = []

    def failed(error):
        failures.append(str(error))
        print(f"lib-check: FAILED {error}", flush=True)

    # read every table value and check its grid point before any run
    tables = {}
    for case in cases:
        try:
            tables[case] = table_values(case, folder)
        except CrosscheckError as error:
            failed(error)

    try:
        kit = spice.kit_files()
    except spice.SpiceError as error:
        failed(error)
        return failures

    # run each deck, check its levels and compare its figures
    for case in cases:
        try:
            decks = deck_values(case, run_deck(case, kit, benches, extracted, work))
        except CrosscheckError as error:
            failed(error)
            continue
        if case not in tables:
            figures = ", ".join(f"{figure.table} {shown(figure, decks[figure])}" for figure in case.figures)
            print(f"lib-check: {case.name}: deck {figures}, no table value to compare", flush=True)
            continue
        for figure in case.figures:
            table, others = tables[case][figure]
            line, found = compare(case, figure, table, others, decks[figure])
            print(line, flush=True)
            failures += found
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadensemux.characterise.crosscheck",
                                     description="Compare delays, slews, three-state delays, energies "
                                                 "and a leakage of each Liberty file with hand-written "
                                                 "decks, and check the characteriser's solver step")
    parser.add_argument("--lib", type=Path, default=LIB, help="folder of the Liberty files")
    args = parser.parse_args(argv)

    failures = check(CASES, args.lib)
    failures += stepcheck.check()
    if failures:
        for message in failures:
            print(f"lib-check: error: {message}", file=sys.stderr)
        print(f"lib-check: failed, {len(failures)} failures", file=sys.stderr)
        return 1
    print("lib-check: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
