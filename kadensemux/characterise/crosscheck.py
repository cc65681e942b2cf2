# Liberty cross-check

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from kadensemux import libertyfile, spice

ROOT = Path(__file__).resolve().parents[2]
LIB = ROOT / "build" / "lib"
EXTRACTED = ROOT / "build" / "extracted"
BENCHES = ROOT / "benches" / "char"
WORK = ROOT / "build" / "char-check"

LIMIT = 0.05                # of the deck's delay, so a factor of 2 or a swapped edge shows
GRID_LIMIT = 0.001          # stated slew and load against the Liberty index
SLEW_LIMIT = 0.01           # measured input slew against the stated slew
RAIL_MARGIN = 0.05          # of VDD, from the rail a start or end level must be on
RAILS = {"low": 0.0, "high": 1.0}


class CrosscheckError(RuntimeError):
    pass


def fail(message):
    raise CrosscheckError(message)


@dataclass(frozen=True)
class Case:
    """One Liberty table value and the hand-written deck that simulates it."""
    name: str
    deck: str
    liberty: str
    supply: float           # V
    cell: str
    ports: tuple
    output: str
    related: str
    table: str              # cell_rise or cell_fall
    row: int
    column: int
    slew: float             # ns, as written in the deck
    load: float             # pF, as written in the deck
    delays: tuple           # delay measures, the greatest is the figure
    slews: tuple            # input slew measures
    levels: tuple           # (measure, low or high)

    @property
    def edge(self):
        return self.table.removeprefix("cell_")

    @property
    def point(self):
        return f"{self.slew * 1e3:g} ps, {self.load * 1e3:g} fF"


CASES = (
    Case("inv_x1_a_fall_tt", "inv_x1_a_fall_tt.sp", "kadensemux_tt_1p20V_27C.lib", 1.20,
         "INV_X1", ("A", "Y", "VDD", "VSS"), "Y", "A", "cell_fall", 3, 4, 0.2, 0.05,
         delays=("y_delay",), slews=("a_slew",),
         levels=(("a_start", "low"), ("a_end", "high"), ("y_start", "high"), ("y_end", "low"))),
    Case("mux2_x1_s_rise_ss", "mux2_x1_s_rise_ss.sp", "kadensemux_ss_1p08V_125C.lib", 1.08,
         "MUX2_X1", ("D0", "D1", "S", "Y", "VDD", "VSS"), "Y", "S", "cell_rise", 2, 6, 0.08, 0.2,
         delays=("up_delay", "down_delay"), slews=("up_s_slew", "down_s_slew"),
         levels=(("up_s_start", "low"), ("up_s_end", "high"), ("up_y_start", "low"), ("up_y_end", "high"),
                 ("down_s_start", "high"), ("down_s_end", "low"), ("down_y_start", "low"),
                 ("down_y_end", "high"))),
)


# Widen each limit by a rounding step, so a value exactly at it passes.
def within(value, reference, limit):
    return abs(value / reference - 1) <= limit * (1 + 1e-9)


def measures(case):
    return [*case.delays, *case.slews, *(name for name, _ in case.levels)]


# Liberty side

def check_grid(case, slew, load):
    """Fail when the Liberty index at the case's row and column is not the slew and load the deck is written for."""
    for what, stated, index in (("slew", case.slew, slew), ("load", case.load, load)):
        if not within(index, stated, GRID_LIMIT):
            fail(f"{case.name}: {case.liberty} has {what} {index:g} at {case.table} ({case.row}, {case.column}), "
                 f"the deck is written for {stated:g}")


def table_value(case, folder=LIB):
    """The Liberty delay of the case in seconds, after checking the supply and the grid point."""
    path = Path(folder) / case.liberty
    try:
        library = libertyfile.read(path, [case.cell])
        group = libertyfile.timing_group(library, case.cell, case.output, case.related)
        value, slew, load = libertyfile.grid_value(group, case.table, case.row, case.column)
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

    check_grid(case, slew, load)
    if not value > 0:
        fail(f"{case.name}: {path} {case.cell} {case.related}->{case.output} {case.table} "
             f"is {value:g} ns at {case.point}")
    return value * 1e-9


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
    """Fail when an input or output is not on its rail before or after its edge."""
    for name, rail in case.levels:
        value = value_of(case, values, name)
        target = RAILS[rail] * case.supply
        if abs(value - target) > RAIL_MARGIN * case.supply:
            fail(f"{case.name}: {name} is {value:.3f} V, not within {RAIL_MARGIN:.0%} of VDD "
                 f"from the {rail} rail ({target:g} V)")


def check_slews(case, values):
    for name in case.slews:
        slew = value_of(case, values, name)
        if not within(slew, case.slew * 1e-9, SLEW_LIMIT):
            fail(f"{case.name}: {name} is {slew * 1e12:.1f} ps, the grid point is {case.slew * 1e3:g} ps")


def deck_delay(case, values):
    """The greatest of the case's delay measures, which must all be positive."""
    delays = [value_of(case, values, name) for name in case.delays]
    for name, delay in zip(case.delays, delays):
        if not delay > 0:
            fail(f"{case.name}: {name} is {delay * 1e12:.1f} ps, the output moved before the input")
    return max(delays)


def ratio(table, deck):
    """Table over deck, and whether it is within the limit."""
    return table / deck, within(table, deck, LIMIT)


def line(case, table, deck, share, ok):
    return (f"lib-check: {case.liberty} {case.cell} {case.related}->{case.output} {case.edge} "
            f"at {case.point}: table {table * 1e12:.1f} ps, deck {deck * 1e12:.1f} ps, "
            f"ratio {share:.3f}{'' if ok else '  DIFFERS'}")


def check(cases, folder=LIB, work=WORK):
    """Failure messages of every case; each case prints its comparison line or its failure."""
    failures = []

    # read every table value and check its grid point before any run
    tables = {}
    for case in cases:
        try:
            tables[case] = table_value(case, folder)
        except CrosscheckError as error:
            failures.append(str(error))
            print(f"lib-check: FAILED {error}", flush=True)

    try:
        kit = spice.kit_files()
    except spice.SpiceError as error:
        failures.append(str(error))
        print(f"lib-check: FAILED {error}", flush=True)
        return failures

    # run each deck, check its levels and compare its delay
    for case in cases:
        try:
            values = run_deck(case, kit, work=work)
            check_levels(case, values)
            check_slews(case, values)
            deck = deck_delay(case, values)
        except CrosscheckError as error:
            failures.append(str(error))
            print(f"lib-check: FAILED {error}", flush=True)
            continue
        if case not in tables:
            print(f"lib-check: {case.name}: deck {deck * 1e12:.1f} ps, no table value to compare", flush=True)
            continue
        share, ok = ratio(tables[case], deck)
        print(line(case, tables[case], deck, share, ok), flush=True)
        if not ok:
            failures.append(f"{case.name}: table over deck is {share:.3f}, outside 1 +- {LIMIT:g}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadensemux.characterise.crosscheck",
                                     description="Compare one delay of each Liberty file with a hand-written deck")
    parser.add_argument("--lib", type=Path, default=LIB, help="folder of the Liberty files")
    args = parser.parse_args(argv)

    failures = check(CASES, args.lib)
    if failures:
        for message in failures:
            print(f"lib-check: error: {message}", file=sys.stderr)
        print(f"lib-check: failed, {len(failures)} failures", file=sys.stderr)
        return 1
    print("lib-check: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
