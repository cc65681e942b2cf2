# Characteriser

import argparse
import hashlib
import json
import multiprocessing
import os
import resource
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

from kadensemux import catalog, corners, spice, template, verilog
from kadensemux.characterise import decks, liberty, measure, states

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "lib"
WORK = ROOT / "build" / "char"
LIBRARY_CORNERS = ("tt", "ss")
GENERATOR = "kadensemux/characterise"

# Grids are input slew by load. The X1 loads reach 0.2 pF, several times
# the largest net of the routed block, and an X2 drives twice as much.
SLEWS = (10e-12, 30e-12, 80e-12, 200e-12, 500e-12, 1.2e-9, 2.5e-9)
LOADS = {"X1": (1e-15, 4e-15, 10e-15, 25e-15, 50e-15, 100e-15, 200e-15),
         "X2": (2e-15, 8e-15, 20e-15, 50e-15, 100e-15, 200e-15, 400e-15)}
CAP_SLEW = SLEWS[2]
WAVE = ("in", "out", "supply", "load")
VECTORS = ("v(in)", "v(out)", "i(vdd)", "@cload[i]")


class CharacteriseError(RuntimeError):
    pass


def fail(message):
    raise CharacteriseError(message)


@dataclass(frozen=True)
class Table:
    """One ngspice process: an arc in one side state and one output edge over its points."""
    netlist: spice.Netlist
    corner: corners.Corner
    state: states.State
    output_edge: str
    points: tuple
    kind: str               # screen or full

    @property
    def name(self):
        return (f"{self.netlist.cell}_{self.corner.name}_{self.state.pin}_{self.state.output}_"
                f"{self.output_edge}_{self.state.token}_{self.kind}")

    @property
    def label(self):
        levels = " ".join(f"{pin}={level}" for pin, level in self.state.levels) or "no side state"
        return (f"{self.corner.name} {self.netlist.cell} {self.state.pin}->{self.state.output} "
                f"{self.output_edge}, {levels}, {self.kind}")


@dataclass(frozen=True)
class QuietTable:
    """An input moving in a side state where no output moves, over the slew index, for the pin's own power."""
    netlist: spice.Netlist
    corner: corners.Corner
    pin: str
    output: str
    levels: tuple
    input_edge: str
    points: tuple
    start: float = None     # the output's level at the start, where it is off
    floating: bool = False  # the output is off after the edge

    @property
    def name(self):
        token = "_".join(f"{pin}{level}" for pin, level in self.levels)
        return f"{self.netlist.cell}_{self.corner.name}_{self.pin}_{self.input_edge}_{token}_quiet"

    @property
    def label(self):
        levels = " ".join(f"{pin}={level}" for pin, level in self.levels)
        return f"{self.corner.name} {self.netlist.cell} {self.pin} {self.input_edge}, {levels}, output held"


@dataclass(frozen=True)
class ThreeStateTable:
    """An enable or a disable of a three-state output in one side state, over its points."""
    netlist: spice.Netlist
    corner: corners.Corner
    three: states.ThreeState
    kind: str               # enable or disable
    points: tuple

    @property
    def name(self):
        return (f"{self.netlist.cell}_{self.corner.name}_{self.three.pin}_{self.three.output}_"
                f"{self.three.token}_{self.kind}")

    @property
    def label(self):
        levels = " ".join(f"{pin}={level}" for pin, level in self.three.levels) or "no side state"
        return f"{self.corner.name} {self.netlist.cell} {self.three.pin}->{self.three.output} {self.kind}, {levels}"


@dataclass(frozen=True)
class OffTable:
    """Charge into a three-state output that is off, for cases: ((levels, edge), ...)."""
    netlist: spice.Netlist
    corner: corners.Corner
    output: str
    cases: tuple

    @property
    def name(self):
        return f"{self.netlist.cell}_{self.corner.name}_{self.output}_off_capacitance"

    @property
    def label(self):
        return f"{self.corner.name} {self.netlist.cell} {self.output} capacitance off, {len(self.cases)} edges"


@dataclass(frozen=True)
class PinTable:
    netlist: spice.Netlist
    corner: corners.Corner
    cases: tuple            # (pin, output, levels, edge)
    load: float

    @property
    def name(self):
        return f"{self.netlist.cell}_{self.corner.name}_capacitance"

    @property
    def label(self):
        return f"{self.corner.name} {self.netlist.cell} input capacitance, {len(self.cases)} edges"


@dataclass(frozen=True)
class LeakageTable:
    netlist: spice.Netlist
    corner: corners.Corner
    states: tuple

    @property
    def name(self):
        return f"{self.netlist.cell}_{self.corner.name}_leakage"

    @property
    def label(self):
        return f"{self.corner.name} {self.netlist.cell} leakage, {len(self.states)} states"


# cells and grids

def library_cells():
    """Cells that go into the Liberty files, in catalogue order."""
    return [cell.name for cell in catalog.CELLS.values() if cell.kind == "logic"]


def check_cell(name):
    try:
        cell = catalog.get(name)
    except KeyError as error:
        fail(error.args[0])
    if cell.kind != "logic":
        fail(f"{name} has no logic to characterise")
    return cell


def grid(cell):
    drive = cell.name.rsplit("_", 1)[-1]
    if drive not in LOADS:
        fail(f"{cell.name}: no load index for drive {drive}")
    return SLEWS, LOADS[drive]


def corner_points(slews, loads):
    return tuple((slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1]))


def all_points(slews, loads):
    return tuple((slew, load) for slew in slews for load in loads)


def read_netlist(name, extracted=EXTRACTED):
    path = Path(extracted) / f"{name}.spice"
    if not path.is_file():
        fail(f"{name}: extracted netlist missing: {path} (run signoff extract signoff/kadensemux.toml {name})")
    text = path.read_text()
    return spice.Netlist(name, text, spice.subckt_ports(text, name, path))


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


# worker side

FOLDER = None


def start_worker(numbers, work):
    global FOLDER
    FOLDER = Path(work) / f"worker{numbers.get()}"


def numbered(manager, workers):
    numbers = manager.Queue()
    for number in range(workers):
        numbers.put(number)
    return numbers


def worker_pool(manager, workers, work):
    """A pool whose workers each run their tables in a folder of their own under work."""
    return ProcessPoolExecutor(max_workers=workers, initializer=start_worker,
                               initargs=(numbered(manager, workers), work))


def timed(function):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    result = function()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result, cpu, time.perf_counter() - start


LEAKAGE = ("leakage_before", "leakage_after")


def run_waves(table, folder, deck_name, deck, kit, measure_point):
    """Run a deck that writes one waveform a point, and measure each with measure_point(wave, what, leakage)."""
    files = {f"{table.netlist.cell}.spice": table.netlist.text}
    values, cpu, wall = timed(lambda: spice.run(folder, deck_name, deck, LEAKAGE, files, kit))
    leakage = tuple(values[name] for name in LEAKAGE)

    # measure each point, then drop its waveform
    results = []
    for index, (slew, load) in enumerate(table.points):
        path = folder / f"point{index}"
        wave = measure.read_wrdata(path, WAVE, VECTORS)
        what = f"{folder / deck_name} point {index} ({slew * 1e12:g} ps, {load * 1e15:g} fF)"
        results.append(measure_point(wave, what, leakage))
        path.unlink()
    return results, cpu, wall


def run_table(table, kit, folder=None, step=decks.STEP):
    """Delay, slew and energy at each point of table, run in folder (by default this worker's) under step."""
    state = table.state
    input_edge = state.input_edge(table.output_edge)
    deck = decks.table_deck(table.netlist, table.corner, kit.models, state.pin, state.output, state.levels,
                            input_edge, table.points, "point", step)
    return run_waves(table, folder or FOLDER / table.name, "table.sp", deck, kit,
                     lambda wave, what, leakage: measure.measure_point(
                         wave, table.corner.vdd, input_edge, table.output_edge, leakage, what))


def run_quiet(table, kit):
    deck = decks.table_deck(table.netlist, table.corner, kit.models, table.pin, table.output, table.levels,
                            table.input_edge, table.points, "point", start=table.start)
    return run_waves(table, FOLDER / table.name, "quiet.sp", deck, kit,
                     lambda wave, what, leakage: measure.quiet_energy(
                         wave, table.corner.vdd, table.input_edge, leakage, what, table.floating))


HELD = ("in", "out", "held")
HELD_VECTORS = ("v(in)", "v(out)", "i(vhold)")


def run_three_state(table, kit, folder=None, step=decks.STEP):
    """Enable delay, slew and energy at each point, or the disable delay and slew at each slew, of table."""
    three, corner = table.three, table.corner
    folder = folder or FOLDER / table.name
    if table.kind == "enable":
        # start the output at the rail opposite the level it is enabled to
        deck = decks.table_deck(table.netlist, corner, kit.models, three.pin, three.output, three.levels,
                                three.enable_edge, table.points, "point", step,
                                start=0.0 if three.level else corner.vdd)
        return run_waves(table, folder, "enable.sp", deck, kit,
                         lambda wave, what, leakage: measure.measure_point(
                             wave, corner.vdd, three.enable_edge, three.enable_output_edge, leakage, what))

    slews = [slew for slew, _ in table.points]
    deck = decks.disable_deck(table.netlist, corner, kit.models, three.pin, three.output, three.levels,
                              three.level, three.disable_edge, slews, "point", step)
    files = {f"{table.netlist.cell}.spice": table.netlist.text}
    values, cpu, wall = timed(lambda: spice.run(folder, "disable.sp", deck, ("rest", "held_settled"), files, kit))

    # time each slew, then drop its waveform
    disables = []
    for index, slew in enumerate(slews):
        path = folder / f"point{index}"
        wave = measure.read_wrdata(path, HELD, HELD_VECTORS)
        what = f"{folder / 'disable.sp'} point {index} ({slew * 1e12:g} ps, held at {values['rest']:.4g} V)"
        disables.append(measure.disable_delay(wave, corner.vdd, three.disable_edge, values["held_settled"], what))
        path.unlink()
    return disables, cpu, wall


def run_off(table, kit):
    folder = FOLDER / table.name
    deck, names = decks.off_capacitance_deck(table.netlist, table.corner, kit.models, table.output, table.cases,
                                             CAP_SLEW)
    files = {f"{table.netlist.cell}.spice": table.netlist.text}
    values, cpu, wall = timed(lambda: spice.run(folder, "off_capacitance.sp", deck, names, files, kit))

    # the source ramps the output, so a rising edge draws a negative charge from it
    capacitances = {}
    for name, (levels, edge) in zip(names, table.cases):
        value = (-values[name] if edge == "rise" else values[name]) / table.corner.vdd
        if not value > 0:
            fail(f"{folder / 'off_capacitance.sp'}: {table.output} {edge} with "
                 f"{states.liberty_condition(levels)} takes {value * 1e15:.4g} fF, not a positive value")
        capacitances.setdefault(edge, []).append(value)
    return capacitances, cpu, wall


def run_pins(table, kit):
    folder = FOLDER / table.name
    deck, names = decks.capacitance_deck(table.netlist, table.corner, kit.models, table.cases, CAP_SLEW, table.load)
    files = {f"{table.netlist.cell}.spice": table.netlist.text}
    values, cpu, wall = timed(lambda: spice.run(folder, "capacitance.sp", deck, names, files, kit))

    # ngspice counts a source's current positive into its positive node, so a
    # rising input draws a negative charge and a falling one a positive charge
    capacitances = {}
    for name, (pin, _, _, edge) in zip(names, table.cases):
        value = (-values[name] if edge == "rise" else values[name]) / table.corner.vdd
        if not value > 0:
            fail(f"{folder / 'capacitance.sp'}: {pin} {edge} takes {value * 1e15:.4g} fF, not a positive value")
        capacitances.setdefault(pin, {}).setdefault(edge, []).append(value)
    return capacitances, cpu, wall


def run_leakage(table, kit):
    folder = FOLDER / table.name
    deck, names = decks.leakage_deck(table.netlist, table.corner, kit.models, table.states)
    files = {f"{table.netlist.cell}.spice": table.netlist.text}
    values, cpu, wall = timed(lambda: spice.run(folder, "leakage.sp", deck, names, files, kit))
    powers = [values[name] for name in names]
    for levels, power in zip(table.states, powers):
        if not power > 0:
            fail(f"{folder / 'leakage.sp'}: state {states.liberty_condition(levels)} draws {power:.4g} W")
    return powers, cpu, wall


def run_job(job, kit):
    """Run one table in this worker's folder; any failure comes back as a message naming the deck."""
    runner = {Table: run_table, QuietTable: run_quiet, PinTable: run_pins, LeakageTable: run_leakage,
              ThreeStateTable: run_three_state, OffTable: run_off}[type(job)]
    try:
        return runner(job, kit)
    except (CharacteriseError, spice.SpiceError, measure.MeasureError, OSError) as error:
        raise CharacteriseError(str(error)) from None


# parent side

class Run:
    """Submits tables to the pool, prints a line for each finished one and keeps the times."""

    def __init__(self, pool, kit):
        self.pool = pool
        self.kit = kit
        self.times = []
        self.failures = {}          # (corner, cell) -> message
        self.chosen = {}            # (corner, cell) -> {(output, pin): kept states}

    def gather(self, jobs):
        """Results by job, for every job whose cell has not failed."""
        futures = {self.pool.submit(run_job, job, self.kit): job for job in jobs}
        results = {}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                job = futures[future]
                key = (job.corner.name, job.netlist.cell)
                try:
                    result, cpu, wall = future.result()
                except (CharacteriseError, BrokenProcessPool) as error:
                    self.failures.setdefault(key, str(error))
                    print(f"char: FAILED {job.label}: {error}", flush=True)
                    continue
                self.times.append((job, cpu, wall))
                results[job] = result
                print(f"char: done {job.label}, cpu {cpu:.2f} s, wall {wall:.2f} s", flush=True)
        return results


def screen_jobs(cell, netlist, corner):
    slews, loads = grid(cell)
    jobs = []
    for output in cell.function:
        for pin in states.input_names(cell):
            for state in states.states(cell, pin, output):
                for edge in states.EDGES:
                    jobs.append(Table(netlist, corner, state, edge, corner_points(slews, loads), "screen"))
    return jobs


def quiet_jobs(cell, netlist, corner):
    """One table for each input, side state with no output moving, and input edge, and one for
    each edge that turns a three-state output off."""
    slews, loads = grid(cell)
    points = tuple((slew, loads[0]) for slew in slews)
    output = next(iter(cell.function))
    jobs = []
    for pin in states.input_names(cell):
        for levels in states.quiet_states(cell, pin):
            # start an output that stays off at 0 V, where it would otherwise float
            off = states.output_value(cell, output, dict(levels, **{pin: 0})) == "z"
            for edge in states.EDGES:
                jobs.append(QuietTable(netlist, corner, pin, output, levels, edge, points, 0.0 if off else None, off))
        for three in states.three_states(cell, pin, output):
            jobs.append(QuietTable(netlist, corner, pin, output, three.levels, three.disable_edge, points,
                                   floating=True))
    return jobs


def three_state_jobs(cell, netlist, corner):
    """The enable over the whole grid and the disable over the slews, in each side state."""
    slews, loads = grid(cell)
    jobs = []
    for output in cell.three_state:
        for pin in states.input_names(cell):
            for three in states.three_states(cell, pin, output):
                jobs.append(ThreeStateTable(netlist, corner, three, "enable", all_points(slews, loads)))
                jobs.append(ThreeStateTable(netlist, corner, three, "disable",
                                            tuple((slew, loads[0]) for slew in slews)))
    return jobs


def off_cases(cell, output):
    """Every input state in which output is off, on both edges."""
    return tuple((levels, edge) for levels in states.input_states(cell)
                 if states.output_value(cell, output, dict(levels)) == "z" for edge in states.EDGES)


def chosen_states(cell, corner, screens):
    """Groups to simulate in full for each arc: the screen's merged groups that are the slowest
    or the fastest at a corner point of either output edge."""
    chosen = {}
    for output in cell.function:
        for pin in states.input_names(cell):
            found = states.states(cell, pin, output)
            if not found:
                continue
            screened = {}
            for state in found:
                screened[state] = {}
                for edge in states.EDGES:
                    job = next(job for job in screens if job.state == state and job.output_edge == edge
                               and job.corner == corner and job.netlist.cell == cell.name)
                    screened[state].update({(edge, point): (value.delay, value.slew)
                                            for point, value in zip(job.points, screens[job])})
            chosen[output, pin] = states.screen(screened)
    return chosen


def table_values(points, slews, loads, quantity):
    by_point = {(point.slew_index, point.load_index): getattr(point.value, quantity) for point in points}
    return [[by_point[row, column] for column in range(len(loads))] for row in range(len(slews))]


@dataclass(frozen=True)
class GridValue:
    slew_index: int
    load_index: int
    value: measure.Point


def edge_tables(values, slews, loads):
    points = [GridValue(index // len(loads), index % len(loads), value) for index, value in enumerate(values)]
    return {quantity: table_values(points, slews, loads, quantity) for quantity in ("delay", "slew", "energy")}


def arc_record(pin, output, when, sense, rise, fall, kind="combinational"):
    return {"pin": pin, "output": output, "when": when, "sense": sense, "type": kind, "rise": rise, "fall": fall}


def three_state_arcs(cell, output, pin, three, slews, loads):
    """The enable and disable arcs of output from pin, each edge the slowest of its side states.

    three holds the enable values over the grid and the disables over the slews, by (side state,
    kind). A disable does not depend on the load, so its figures fill every column."""
    found = states.three_states(cell, pin, output)
    if not found:
        return []
    arcs = []
    for kind in ("enable", "disable"):
        tables = {}
        for state in found:
            values = three.get((state, kind))
            if values is None:
                fail(f"{cell.name} {pin}->{output}: no {kind} table for {state.when or 'no side state'}")
            if kind == "enable":
                tables.setdefault(state.enable_output_edge, []).append(edge_tables(values, slews, loads))
            else:
                if len(values) != len(slews):
                    fail(f"{cell.name} {pin}->{output}: {len(values)} disables for {len(slews)} slews")
                tables.setdefault(state.disable_output_edge, []).append(
                    {quantity: [[getattr(value, quantity)] * len(loads) for value in values]
                     for quantity in ("delay", "slew")})
        if set(tables) != set(states.EDGES):
            fail(f"{cell.name} {pin}->{output}: the {kind} arcs do not cover both output edges")
        edges = {edge: {quantity: states.slowest([table[quantity] for table in tables[edge]])
                        for quantity in tables[edge][0]} for edge in states.EDGES}
        edge = found[0].enable_edge if kind == "enable" else found[0].disable_edge
        sense = "positive_unate" if edge == "rise" else "negative_unate"
        arcs.append(arc_record(pin, output, "", sense, edges["rise"], edges["fall"], f"three_state_{kind}"))
    return arcs


def cell_record(cell, corner, netlist, full, capacitances, powers, quiet, chosen=None, three=None, off=None):
    """The record of one cell at one corner. full holds the tables of each group's representative,
    and chosen the groups of each arc, by default every state of full as a group of its own. three
    holds the enable and disable tables of three-state outputs by (side state, kind), and off the
    charge-based capacitance of each three-state output while it is off, by edge."""
    slews, loads = grid(cell)
    site = template.load()
    outputs = {}
    for output, expression in cell.function.items():
        arcs = []
        for pin in states.input_names(cell):
            if chosen is None:
                groups = [states.Group((state,), state) for state in states.states(cell, pin, output)
                          if state in full]
            else:
                groups = chosen.get((output, pin), [])
            if not groups:
                continue
            tables = {group: {edge: edge_tables(full[group.representative][edge], slews, loads)
                              for edge in states.EDGES} for group in groups}

            # take the slowest group at each point, then each group as its own when arc
            merged = {edge: {quantity: states.slowest([tables[group][edge][quantity] for group in groups])
                             for quantity in ("delay", "slew", "energy")} for edge in states.EDGES}
            sense = states.combined_sense(state.sense for group in groups for state in group.states)
            arcs.append(arc_record(pin, output, "", sense, merged["rise"], merged["fall"]))
            if len(groups) > 1:
                for group in groups:
                    arcs.append(arc_record(pin, output, group.when, group.sense, tables[group]["rise"],
                                           tables[group]["fall"]))
        outputs[output] = {"function": verilog.liberty_function(expression), "arcs": arcs}

        # add the enable and disable arcs, and the capacitance while off
        if output in cell.three_state:
            for pin in states.input_names(cell):
                arcs += three_state_arcs(cell, output, pin, three or {}, slews, loads)
            if not off or output not in off:
                fail(f"{cell.name} {output}: no capacitance with the driver off")
            outputs[output]["three_state"] = states.high_impedance(cell, output)
            outputs[output]["capacitance"] = {edge: max(off[output][edge]) for edge in states.EDGES}

    inputs = {}
    for pin in states.input_names(cell):
        inputs[pin] = {edge: max(capacitances[pin][edge]) for edge in states.EDGES}
        inputs[pin]["power"] = [{"when": states.liberty_condition(levels),
                                 **{edge: quiet[pin, levels, edge] for edge in states.EDGES}}
                                for levels in states.quiet_states(cell, pin)]

        # the edge that turns an output off moves no output, so its energy is the pin's own
        for output in cell.three_state:
            inputs[pin]["power"] += [{"when": three_state.when,
                                      three_state.disable_edge: quiet[pin, three_state.levels,
                                                                      three_state.disable_edge]}
                                     for three_state in states.three_states(cell, pin, output)]
    leakage = [{"when": states.liberty_condition(levels), "power": power}
               for levels, power in zip(states.input_states(cell), powers)]
    return {"cell": cell.name, "corner": corner.name, "netlist_sha256": digest(netlist.text),
            "area": round(site.cell_width(cell.sites) * site.site_height, 6),
            "slews": list(slews), "loads": list(loads),
            "inputs": inputs, "outputs": outputs, "leakage": leakage}


def record_path(work, corner_name, cell_name):
    return Path(work) / corner_name / f"{cell_name}.json"


def characterise(cell_names, corner_names, work, workers, extracted=EXTRACTED):
    """Characterise the cells at the corners; returns the run, whose failures name each failed cell."""
    kit = spice.kit_files()
    cells = [check_cell(name) for name in cell_names]
    chosen_corners = [corners.get(name) for name in corner_names]
    work = Path(work)

    # drop the old records, so that a cell that fails now leaves none
    for corner in chosen_corners:
        for cell in cells:
            record_path(work, corner.name, cell.name).unlink(missing_ok=True)

    # read every netlist first; a missing one stops its cell
    netlists, failures = {}, {}
    for cell in cells:
        try:
            netlists[cell.name] = read_netlist(cell.name, extracted)
        except CharacteriseError as error:
            for corner in chosen_corners:
                failures[corner.name, cell.name] = str(error)
            print(f"char: FAILED {cell.name}: {error}", flush=True)
    ready = [cell for cell in cells if cell.name in netlists]

    with multiprocessing.Manager() as manager, worker_pool(manager, workers, work) as pool:
        run = Run(pool, kit)
        run.failures.update(failures)
        print(f"char: {len(ready)} cells at {' '.join(corner_names)} on {workers} workers", flush=True)

        # screen every side state at the corner points, with the pin and leakage tables alongside
        first = []
        for corner in chosen_corners:
            for cell in ready:
                netlist = netlists[cell.name]
                first += screen_jobs(cell, netlist, corner)
                first += quiet_jobs(cell, netlist, corner)
                first += three_state_jobs(cell, netlist, corner)
                cases = tuple((pin, output, state.levels, edge)
                              for output in cell.function for pin in states.input_names(cell)
                              for state in [*states.states(cell, pin, output), *states.three_states(cell, pin, output)]
                              for edge in states.EDGES)
                first.append(PinTable(netlist, corner, cases, grid(cell)[1][0]))
                first.append(LeakageTable(netlist, corner, tuple(states.input_states(cell))))
                for output in cell.three_state:
                    first.append(OffTable(netlist, corner, output, off_cases(cell, output)))
        results = run.gather(first)

        # simulate the chosen states over the whole grid, on both edges
        second = []
        chosen = run.chosen
        for corner in chosen_corners:
            for cell in ready:
                if (corner.name, cell.name) in run.failures:
                    continue
                screens = {job: value for job, value in results.items() if isinstance(job, Table)
                           and job.corner == corner and job.netlist.cell == cell.name}
                chosen[corner.name, cell.name] = chosen_states(cell, corner, screens)
                for groups in chosen[corner.name, cell.name].values():
                    for group in groups:
                        for edge in states.EDGES:
                            second.append(Table(netlists[cell.name], corner, group.representative, edge,
                                                all_points(*grid(cell)), "full"))
        results.update(run.gather(second))

    # write a record for each cell that finished at a corner
    for corner in chosen_corners:
        for cell in ready:
            path = record_path(work, corner.name, cell.name)
            if (corner.name, cell.name) in run.failures:
                continue
            full = {}
            for job, values in results.items():
                if isinstance(job, Table) and job.kind == "full" and job.corner == corner \
                        and job.netlist.cell == cell.name:
                    full.setdefault(job.state, {})[job.output_edge] = values
            pins = next(value for job, value in results.items() if isinstance(job, PinTable)
                        and job.corner == corner and job.netlist.cell == cell.name)
            powers = next(value for job, value in results.items() if isinstance(job, LeakageTable)
                          and job.corner == corner and job.netlist.cell == cell.name)
            quiet = {(job.pin, job.levels, job.input_edge): values for job, values in results.items()
                     if isinstance(job, QuietTable) and job.corner == corner and job.netlist.cell == cell.name}
            three = {(job.three, job.kind): values for job, values in results.items()
                     if isinstance(job, ThreeStateTable) and job.corner == corner and job.netlist.cell == cell.name}
            off = {job.output: values for job, values in results.items()
                   if isinstance(job, OffTable) and job.corner == corner and job.netlist.cell == cell.name}
            record = cell_record(cell, corner, netlists[cell.name], full, pins, powers, quiet,
                                 chosen[corner.name, cell.name], three, off)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(record, indent=1) + "\n")
    return run


def job_kind(job):
    if isinstance(job, (Table, ThreeStateTable)):
        return job.kind
    return {QuietTable: "quiet", PinTable: "capacitance", LeakageTable: "leakage", OffTable: "capacitance"}[type(job)]


def summary(run):
    """Lines with the cost of the run: tables, screened states and kept groups, and CPU time by kind."""
    counts, cpu, full = {}, {}, {}
    for job, seconds, _ in run.times:
        kind = job_kind(job)
        counts[kind] = counts.get(kind, 0) + 1
        cpu[kind] = cpu.get(kind, 0.0) + seconds
        if kind == "full":
            full.setdefault(job.netlist.cell, []).append(seconds)
    states_screened = len({(job.corner.name, job.state) for job, _, _ in run.times
                           if isinstance(job, Table) and job.kind == "screen"})
    groups = [group for chosen in run.chosen.values() for kept in chosen.values() for group in kept]
    merged = sum(len(group.states) for group in groups)
    total = sum(cpu.values())
    names = {"screen": "screens", "full": "full tables", "enable": "enable tables", "disable": "disable tables",
             "quiet": "tables of inputs that move no output", "capacitance": "capacitance tables",
             "leakage": "leakage tables"}
    lines = [f"char: {len(run.times)} tables: " + ", ".join(f"{counts.get(kind, 0)} {name}"
                                                            for kind, name in names.items()),
             f"char: {states_screened} side states screened, {len(groups)} groups of {merged} states "
             f"simulated over the whole grid",
             f"char: ngspice cpu {total:.1f} s: " + ", ".join(f"{kind} {cpu.get(kind, 0.0):.1f} s"
                                                             for kind in names)]
    for cell, times in full.items():
        lines.append(f"char: {cell} full table cpu {sum(times) / len(times):.2f} s on average "
                     f"({min(times):.2f} to {max(times):.2f} s, {len(times)} tables)")
    return lines


def write_library(corner_name, cell_names, work, out, extracted=EXTRACTED):
    """Write one corner's Liberty file from the records of every library cell; a missing or stale record fails."""
    corner = corners.get(corner_name)
    records = []
    for name in cell_names:
        path = record_path(work, corner_name, name)
        if not path.is_file():
            fail(f"{name} has no characterisation at {corner_name} ({path}); run make lib for it")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            fail(f"{path}: {error}")
        netlist = read_netlist(name, extracted)
        if record.get("netlist_sha256") != digest(netlist.text):
            fail(f"{path} was made from another netlist than {Path(extracted) / name}.spice; run make lib for it")
        records.append(record)
    note = (f"Generated by {GENERATOR} (make lib) from the extracted netlists at {corner.label}. "
            f"Edit the characteriser, not this file, and run make views.")
    text = liberty.library_text(corner, records, note)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / corner.liberty
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadensemux.characterise",
                                     description="Characterise the kadensemux cells and write Liberty")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="cells to characterise again (default: every library cell)")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", default=list(LIBRARY_CORNERS))
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the Liberty files")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the run folders and records")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    start = time.perf_counter()
    try:
        run = characterise(args.cells or library_cells(), args.corners, args.work, max(1, args.workers))
    except (CharacteriseError, corners.CornerError, spice.SpiceError, OSError) as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1
    for line in summary(run):
        print(line)
    print(f"char: wall {time.perf_counter() - start:.1f} s on {max(1, args.workers)} workers")
    if run.failures:
        for (corner, cell), message in sorted(run.failures.items()):
            print(f"char: error: {cell} at {corner}: {message}", file=sys.stderr)
        print("char: no Liberty file written", file=sys.stderr)
        return 1

    try:
        for corner in args.corners:
            print(f"char: wrote {write_library(corner, library_cells(), args.work, args.out)}")
    except (CharacteriseError, liberty.LibertyError, OSError) as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
