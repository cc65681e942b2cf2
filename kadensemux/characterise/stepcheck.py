# Solver step check

from dataclasses import dataclass
from pathlib import Path

from kadensemux import corners, spice
from kadensemux.characterise import decks, measure, run, states

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "step-check"

# Halving the step may move a table entry by no more than these shares
LIMITS = {"delay": 0.005, "slew": 0.005, "energy": 0.02}
UNITS = {"delay": (1e-12, "ps", 2), "slew": (1e-12, "ps", 2), "energy": (1e-15, "fJ", 4)}


class StepCheckError(RuntimeError):
    pass


def fail(message):
    raise StepCheckError(message)


@dataclass(frozen=True)
class Case:
    """One arc in one side state at one corner, checked on both output edges."""
    cell: str
    corner: str
    pin: str
    output: str
    levels: tuple = ()

    @property
    def name(self):
        token = "_".join(f"{pin}{level}" for pin, level in self.levels)
        return f"{self.cell}_{self.corner}_{self.pin}_{self.output}" + (f"_{token}" if token else "")

    @property
    def label(self):
        when = states.liberty_condition(self.levels)
        return f"{self.cell} {self.corner} {self.pin}->{self.output}" + (f" when {when}" if when else "")


# MUX2_X1 S->Y with D0 high is the arc whose fast output behind a slow ramp
# was read 2.6 % slow at a 10 ps cap.
CASES = (
    Case("INV_X1", "tt", "A", "Y"),
    Case("INV_X1", "ss", "A", "Y"),
    Case("MUX2_X1", "tt", "S", "Y", (("D0", 1), ("D1", 0))),
    Case("MUX2_X1", "ss", "S", "Y", (("D0", 1), ("D1", 0))),
)


def check_points(cell):
    """The four corners of the grid, the greatest slew at the least load first, where a fast
    output follows a slow ramp."""
    slews, loads = run.grid(cell)
    return ((slews[-1], loads[0]), (slews[0], loads[-1]), (slews[0], loads[0]), (slews[-1], loads[-1]))


def state_of(case, cell):
    found = [state for state in states.states(cell, case.pin, case.output) if state.levels == case.levels]
    if len(found) != 1:
        fail(f"{case.label}: no such side state of {case.cell}")
    return found[0]


def simulate(case, netlist, state, output_edge, points, step, kit, folder):
    """Points measured by the characteriser's own table runner under step."""
    table = run.Table(netlist, corners.get(case.corner), state, output_edge, tuple(points), "step")
    try:
        found, _, _ = run.run_table(table, kit, Path(folder), step)
    except (spice.SpiceError, measure.MeasureError, OSError) as error:
        fail(f"{case.label}: {error}")
    return found


# Widen each limit by a rounding step, so a change exactly at it passes.
def moved(coarse, fine, limit):
    """The share by which halving the step moved a value, and whether it is within limit."""
    if not fine or not coarse or (coarse > 0) != (fine > 0):
        return float("inf"), False
    share = coarse / fine - 1
    return share, abs(share) <= limit * (1 + 1e-9)


def compare(what, coarse, fine):
    """The line of one point and its failures: each quantity at the rule's step against half of it."""
    parts, failures = [], []
    for quantity, limit in LIMITS.items():
        first, second = getattr(coarse, quantity), getattr(fine, quantity)
        scale, unit, places = UNITS[quantity]
        share, ok = moved(first, second, limit)
        parts.append(f"{quantity} {first / scale:.{places}f}/{second / scale:.{places}f} {unit} ({share:+.2%})")
        if not ok:
            failures.append(f"{what}: halving the step moves the {quantity} from {first / scale:.{places}f} "
                            f"to {second / scale:.{places}f} {unit} ({share:+.2%}), more than {limit:.1%}")
    line = f"step-check: {what}: " + ", ".join(parts)
    return line + ("  DIFFERS" if failures else ""), failures


def check_case(case, netlist, step=decks.STEP, kit=None, work=WORK):
    """Lines and failures of one case: both output edges at the check points, at step and at half of it."""
    kit = kit or spice.kit_files()
    cell = run.check_cell(case.cell)
    state = state_of(case, cell)
    points = check_points(cell)
    lines, failures = [], []
    for output_edge in states.EDGES:
        coarse = simulate(case, netlist, state, output_edge, points, step, kit,
                          Path(work) / case.name / output_edge / "step")
        fine = simulate(case, netlist, state, output_edge, points, step.halved(), kit,
                        Path(work) / case.name / output_edge / "half")
        for (slew, load), first, second in zip(points, coarse, fine):
            what = f"{case.label} {output_edge} at {slew * 1e12:g} ps, {load * 1e15:g} fF"
            line, found = compare(what, first, second)
            lines.append(line)
            failures += found
    return lines, failures


def check(cases=CASES, extracted=run.EXTRACTED, work=WORK):
    """Failure messages of every case; each point prints its line."""
    print(f"step-check: {decks.STEP.label} against {decks.STEP.halved().label}", flush=True)
    failures = []
    try:
        kit = spice.kit_files()
    except spice.SpiceError as error:
        return [str(error)]
    for case in cases:
        try:
            netlist = run.read_netlist(case.cell, extracted)
            lines, found = check_case(case, netlist, decks.STEP, kit, work)
        except (StepCheckError, run.CharacteriseError) as error:
            print(f"step-check: FAILED {error}", flush=True)
            failures.append(str(error))
            continue
        for line in lines:
            print(line, flush=True)
        failures += found
    return failures
