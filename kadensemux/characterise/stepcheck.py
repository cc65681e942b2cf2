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


@dataclass(frozen=True)
class ThreeStateCase:
    """The enable or the disable of a three-state output at one corner, in every side state that has it."""
    cell: str
    corner: str
    pin: str
    output: str
    kind: str               # enable or disable

    @property
    def name(self):
        return f"{self.cell}_{self.corner}_{self.pin}_{self.output}_{self.kind}"

    @property
    def label(self):
        return f"{self.cell} {self.corner} {self.pin}->{self.output} {self.kind}"


THREE_STATE_KINDS = {"enable": ("delay", "slew", "energy"), "disable": ("delay", "slew")}

# MUX2_X1 S->Y with D0 high is the arc whose fast output behind a slow ramp
# was read 2.6 % slow at a 10 ps cap.
CASES = (
    Case("INV_X1", "tt", "A", "Y"),
    Case("INV_X1", "ss", "A", "Y"),
    Case("MUX2_X1", "tt", "S", "Y", (("D0", 1), ("D1", 0))),
    Case("MUX2_X1", "ss", "S", "Y", (("D0", 1), ("D1", 0))),
    Case("EBUFN_X2", "tt", "A", "Z", (("EN_N", 0),)),
    Case("EBUFN_X2", "ss", "A", "Z", (("EN_N", 0),)),
    ThreeStateCase("EBUFN_X2", "tt", "EN_N", "Z", "enable"),
    ThreeStateCase("EBUFN_X2", "tt", "EN_N", "Z", "disable"),
    ThreeStateCase("EBUFN_X2", "ss", "EN_N", "Z", "enable"),
    ThreeStateCase("EBUFN_X2", "ss", "EN_N", "Z", "disable"),
)


def check_points(cell):
    """The four corners of the grid, the greatest slew at the least load first, where a fast
    output follows a slow ramp."""
    slews, loads = run.grid(cell)
    return ((slews[-1], loads[0]), (slews[0], loads[-1]), (slews[0], loads[0]), (slews[-1], loads[-1]))


def disable_points(cell):
    """The least and the greatest slew, each at the least load, which a disable does not see."""
    slews, loads = run.grid(cell)
    return ((slews[0], loads[0]), (slews[-1], loads[0]))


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


def simulate_three_state(case, netlist, three, points, step, kit, folder):
    """Enables or disables measured by the characteriser's own three-state runner under step."""
    table = run.ThreeStateTable(netlist, corners.get(case.corner), three, case.kind, tuple(points))
    try:
        found, _, _ = run.run_three_state(table, kit, Path(folder), step)
    except (spice.SpiceError, measure.MeasureError, OSError) as error:
        fail(f"{case.label}: {error}")
    return found


def check_count(what, points, coarse, fine):
    if not len(coarse) == len(fine) == len(points):
        fail(f"{what}: {len(coarse)} and {len(fine)} results for {len(points)} points")


# Widen each limit by a rounding step, so a change exactly at it passes.
def moved(coarse, fine, limit):
    """The share by which halving the step moved a value, and whether it is within limit."""
    if not fine or not coarse or (coarse > 0) != (fine > 0):
        return float("inf"), False
    share = coarse / fine - 1
    return share, abs(share) <= limit * (1 + 1e-9)


def compare(what, coarse, fine, quantities=tuple(LIMITS)):
    """The line of one point and its failures: each quantity at the rule's step against half of it."""
    parts, failures = [], []
    for quantity in quantities:
        limit = LIMITS[quantity]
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
        check_count(f"{case.label} {output_edge}", points, coarse, fine)
        for (slew, load), first, second in zip(points, coarse, fine):
            what = f"{case.label} {output_edge} at {slew * 1e12:g} ps, {load * 1e15:g} fF"
            line, found = compare(what, first, second)
            lines.append(line)
            failures += found
    return lines, failures


def check_three_state(case, netlist, step=decks.STEP, kit=None, work=WORK):
    """Lines and failures of one three-state case: each side state at its points, at step and at half of it."""
    kit = kit or spice.kit_files()
    cell = run.check_cell(case.cell)
    if case.kind not in THREE_STATE_KINDS:
        fail(f"{case.label}: no such three-state arc, only {' or '.join(THREE_STATE_KINDS)}")
    found = states.three_states(cell, case.pin, case.output)
    if not found:
        fail(f"{case.label}: {case.pin} does not turn {case.output} of {case.cell} on or off")
    enable = case.kind == "enable"
    points = check_points(cell) if enable else disable_points(cell)
    lines, failures = [], []
    for three in found:
        folder = Path(work) / case.name / three.token
        coarse = simulate_three_state(case, netlist, three, points, step, kit, folder / "step")
        fine = simulate_three_state(case, netlist, three, points, step.halved(), kit, folder / "half")
        edge = three.enable_output_edge if enable else three.disable_output_edge
        arc = f"{case.label}{f' when {three.when}' if three.when else ''} {edge}"
        check_count(arc, points, coarse, fine)
        for (slew, load), first, second in zip(points, coarse, fine):
            where = f"{slew * 1e12:g} ps, {load * 1e15:g} fF" if enable else f"{slew * 1e12:g} ps"
            line, moved_too_far = compare(f"{arc} at {where}", first, second, THREE_STATE_KINDS[case.kind])
            lines.append(line)
            failures += moved_too_far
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
            checker = check_three_state if isinstance(case, ThreeStateCase) else check_case
            lines, found = checker(case, netlist, decks.STEP, kit, work)
        except (StepCheckError, run.CharacteriseError) as error:
            print(f"step-check: FAILED {error}", flush=True)
            failures.append(str(error))
            continue
        for line in lines:
            print(line, flush=True)
        failures += found
    return failures
