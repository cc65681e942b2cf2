# Sizing study at the slow corner

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from kadensemux import catalog, corners, kitcells, libertyfile, spice
from kadensemux.characterise import measure, states
from kadensemux.characterise import run as characteriser
from kadensemux.libertyfile import unwrap
from kadensemux.spice import Netlist, logical_lines, ramp_time, subckt_ports

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATICS = ROOT / "cells"
OUT = ROOT / "build" / "sizing"
PENDING = ROOT / "signoff" / "pending"

# slow corner at both ends of the range, coldest first
STUDY_CORNERS = (corners.get("ss_cold"), corners.get("ss"))
LIBERTY_CORNER = corners.get("ss")
MODEL_SECTION = LIBERTY_CORNER.section
VDD = LIBERTY_CORNER.vdd
TEMPS = tuple(corner.temp for corner in STUDY_CORNERS)
SLEWS = (100e-12, 500e-12)
LOADS = (5e-15, 20e-15, 50e-15, 100e-15)

# The ramp is straight, so its 20-80 % time is 0.6 of its 0-100 % time.
START = 100e-12
SETTLE = 3e-9
PRINT_STEP = 1e-12
MAX_STEP = 5e-12
RAIL_MARGIN = 0.1
TRANSITION_LOW = 0.2
TRANSITION_HIGH = 0.8

LIBERTY_NAME = "sg13g2_stdcell_slow_1p08V_125C.lib"
LIBERTY_TEMP = LIBERTY_CORNER.temp
COMPARE_SLEW = 100e-12
COMPARE_LOAD = 5e-15
COMPARE_LIMIT = 1.35

# drive rule at bus loads
DRIVE_PREFIX = "plan:drive:"
DRIVE_LOADS = (50e-15, 100e-15)
DRIVE_LIMIT = 1.03
QUANTITIES = ("delay", "transition")

# three-state arcs, enable at the bus loads and disable with no load
ENABLE_LOADS = DRIVE_LOADS
THREE_STATE_KINDS = ("enable", "disable")

# Ratios are rounded to six places before they are judged, so a ratio of
# exactly 1.03 in decimal is not failed by the last bit of a division.
# ngspice prints its measures to seven digits, so nothing real is lost.
RATIO_PLACES = 6

# input capacitance at the typical corner, one kit pin checked against the kit's typical Liberty
CAP_CORNER = corners.get("tt")
CAP_SLEW = 100e-12
CAP_SETTLE = 2e-9
CAP_LIBERTY_NAME = "sg13g2_stdcell_typ_1p20V_25C.lib"
CAP_COMPARE = ("INV_X1", "A")

# second simulation, one hand-written deck
BENCH = ROOT / "benches" / "sizing" / "ebufn_a_rise_100ff.sp"
BENCH_PORTS = {"EBUFN_X2": ("A", "EN_N", "Z", "VDD", "VSS"),
               "sg13g2_ebufn_2": ("Z", "A", "TE_B", "VDD", "VSS")}
BENCH_PAIR = "EBUFN_X2"
BENCH_PIN = "A"
BENCH_EDGE = "rise"
BENCH_SLEW = 500e-12
BENCH_LOAD = 100e-15
BENCH_CORNER = corners.get("ss")
BENCH_LIMIT = 0.05
BENCH_MEASURES = ("in_start", "in_end", "ours_delay", "ours_transition", "ours_start", "ours_end",
                  "kit_delay", "kit_transition", "kit_start", "kit_end")

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
NUMBER = spice.NUMBER
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAP_UNITS = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}


class SizingError(RuntimeError):
    pass


def fail(message):
    raise SizingError(message)


@dataclass(frozen=True)
class Arc:
    pin: str
    input_edge: str
    output_edge: str
    levels: tuple = ()
    conditional: bool = False

    def label(self, names, output):
        text = f"{names.get(self.pin, self.pin)}->{names.get(output, output)}"
        if self.conditional:
            text += "".join(f" {names.get(pin, pin)}={level}" for pin, level in self.levels)
        return text


@dataclass(frozen=True)
class ThreeStateArc:
    three: states.ThreeState    # in our pin names
    kind: str                   # enable or disable

    @property
    def output_edge(self):
        return self.three.enable_output_edge if self.kind == "enable" else self.three.disable_output_edge

    @property
    def quantities(self):
        return QUANTITIES if self.kind == "enable" else ("delay",)

    @property
    def loads(self):
        return ENABLE_LOADS if self.kind == "enable" else (None,)

    def label(self):
        sides = "".join(f" {pin}={level}" for pin, level in self.three.levels)
        return f"{self.three.pin}->{self.three.output} {self.kind}{sides}"


# A drive key is plan:drive:<CELL>:<arc>. The arc token is our input pin
# and the output edge, followed for a conditional arc by its side states
# (A_rise, S_fall_D0=1_D1=0). A three-state arc names its kind between
# the pin and the edge, which is Liberty's: the enable rises where Z is
# driven high, the disable rises where Z leaves 0 (EN_N_enable_rise_A=1,
# EN_N_disable_fall_A=1).
ARC_TOKEN = re.compile(r"[A-Za-z]\w*_(rise|fall)(_[A-Za-z]\w*=[01])*")


def arc_token(arc):
    if isinstance(arc, ThreeStateArc):
        parts = [arc.three.pin, arc.kind, arc.output_edge, *(f"{pin}={level}" for pin, level in arc.three.levels)]
        return "_".join(parts)
    parts = [arc.pin, arc.output_edge]
    if arc.conditional:
        parts += [f"{pin}={level}" for pin, level in arc.levels]
    return "_".join(parts)


@dataclass(frozen=True)
class Pair:
    ours: str
    kit: str
    output: str
    kit_pins: dict
    arcs: tuple
    sides: dict = field(default_factory=dict)
    enables: tuple = ()         # pins that turn the output on and off

    def drive_key(self, arc):
        return f"{DRIVE_PREFIX}{self.ours}:{arc_token(arc)}"


def pair(cell, output, kit_pins, arcs, sides, enables=()):
    """Our cell beside the nearest kit cell that the catalogue names for it."""
    return Pair(cell, catalog.get(cell).nearest_kit_cell, output, kit_pins, arcs, sides, enables)


# The S arcs are taken in both side states, because the kit's Liberty
# gives each its own timing group and the states differ in delay. The
# sides hold the other inputs while a pin's capacitance is taken, at levels
# where the pin switches the output, except that EN_N is taken with A low.
PAIRS = {
    "INV_X1": pair("INV_X1", "Y",
                   {"A": "A", "Y": "Y", "VDD": "VDD", "VSS": "VSS"},
                   (Arc("A", "fall", "rise"), Arc("A", "rise", "fall")),
                   {"A": ()}),
    "MUX2_X1": pair("MUX2_X1", "Y",
                    {"D0": "A0", "D1": "A1", "S": "S", "Y": "X", "VDD": "VDD", "VSS": "VSS"},
                    (Arc("D0", "rise", "rise", (("D1", 0), ("S", 0))),
                     Arc("D0", "fall", "fall", (("D1", 0), ("S", 0))),
                     Arc("S", "rise", "rise", (("D0", 0), ("D1", 1)), True),
                     Arc("S", "fall", "fall", (("D0", 0), ("D1", 1)), True),
                     Arc("S", "fall", "rise", (("D0", 1), ("D1", 0)), True),
                     Arc("S", "rise", "fall", (("D0", 1), ("D1", 0)), True)),
                    {"D0": (("D1", 0), ("S", 0)), "D1": (("D0", 0), ("S", 1)), "S": (("D0", 0), ("D1", 1))}),
    "EBUFN_X2": pair("EBUFN_X2", "Z",
                     {"A": "A", "EN_N": "TE_B", "Z": "Z", "VDD": "VDD", "VSS": "VSS"},
                     (Arc("A", "rise", "rise", (("EN_N", 0),)),
                      Arc("A", "fall", "fall", (("EN_N", 0),))),
                     {"A": (("EN_N", 0),), "EN_N": (("A", 0),)},
                     ("EN_N",)),
}


@dataclass(frozen=True)
class Job:
    netlist: Netlist
    corner: corners.Corner
    pins: dict
    output: str
    arcs: tuple

    @property
    def temp(self):
        return self.corner.temp


@dataclass(frozen=True)
class PinJob:
    netlist: Netlist
    corner: corners.Corner
    pins: dict
    output: str
    sides: dict


@dataclass(frozen=True)
class Timing:
    delay: float
    transition: float


@dataclass(frozen=True)
class Figure:
    quantity: str
    load: float
    slew: float
    temp: int
    ours: float
    kit: float

    @property
    def ratio(self):
        # a disable has no load
        if self.load is None:
            return disable_ratio(self.ours, self.kit)
        return ratio_of(self.ours, self.kit)


def ratio_of(ours, kit):
    if ours <= 0 or kit <= 0:
        fail(f"a ratio of {ours:.6g} to {kit:.6g} has no meaning, both must be positive")
    return round(ours / kit, RATIO_PLACES)


# A disable delay falls below zero where the driver lets go before the
# input's midpoint, and ours/kit would then read a later disable as an
# earlier one. Over a negative kit delay the ratio is therefore 1 plus our
# lateness over the kit's magnitude, which is ours/kit when the kit's is
# positive.
def disable_ratio(ours, kit):
    if not (math.isfinite(ours) and math.isfinite(kit)) or kit == 0:
        fail(f"a disable delay of {ours:.6g} against {kit:.6g} has no ratio")
    if kit > 0:
        return round(ours / kit, RATIO_PLACES)
    return round(1 + (ours - kit) / -kit, RATIO_PLACES)


def misses_drive(value):
    return value > DRIVE_LIMIT


def kit_liberty(name):
    path = spice.kit_folder() / "libs.ref" / "sg13g2_stdcell" / "lib" / name
    if not path.is_file():
        fail(f"the kit's Liberty file is missing: {path}")
    return path


def check_tools():
    """The kit's ngspice files, its slow Liberty file and its typical one."""
    kit = spice.kit_files()
    return kit, kit_liberty(LIBERTY_NAME), kit_liberty(CAP_LIBERTY_NAME)


# netlists

def cdl_to_spice(text, cell, source):
    """Turn CDL MOSFET lines into instances of the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits."""
    lines = []
    pininfo = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == "*.pininfo":
            pininfo = [word.split(":")[0] for word in words[1:]]
            lines.append(line)
        elif keyword.startswith("*") or keyword in (".subckt", ".ends"):
            lines.append(line)
        elif keyword.startswith("m"):
            if len(words) < 6 or words[5].lower() not in MOS_MODELS:
                fail(f"{source}: not an sg13_lv MOSFET line: {line.strip()}")
            params = words[6:]
            if not all(re.fullmatch(r"[A-Za-z_]\w*=\S+", word) for word in params):
                fail(f"{source}: unreadable parameters in: {line.strip()}")
            lines.append(" ".join(["X" + words[0], *words[1:6], *params]))
        else:
            fail(f"{source}: only MOSFET lines are converted, not: {line.strip()}")

    result = "\n".join(lines) + "\n"
    ports = subckt_ports(result, cell, source)
    if pininfo is not None and sorted(pininfo) != sorted(ports):
        fail(f"{source}: *.PININFO pins {pininfo} differ from the .SUBCKT pins {list(ports)}")
    return result


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def our_netlist(cell, schematic, extracted=EXTRACTED, schematics=SCHEMATICS):
    if schematic:
        path = schematics / f"{cell}.cdl"
        if not path.is_file():
            fail(f"{cell}: schematic missing: {path}")
        text = cdl_to_spice(path.read_text(), cell, path)
        return Netlist(cell, text, subckt_ports(text, cell, path), f"schematic {shown(path)}")

    path = extracted / f"{cell}.spice"
    if not path.is_file():
        fail(f"{cell}: extracted netlist missing: {path} "
             f"(run signoff extract signoff/kadensemux.toml {cell}, or study the schematic with --schematic {cell})")
    text = path.read_text()
    return Netlist(cell, text, subckt_ports(text, cell, path), "extracted")


def kit_netlists(cells):
    try:
        paths = kitcells.extract(cells)
    except kitcells.KitCellError as error:
        fail(str(error))

    netlists = {}
    for cell in cells:
        path = paths.get(cell)
        if path is None or not Path(path).is_file():
            fail(f"{cell}: kit netlist missing: {path} (remove build/kit to extract the kit's cells again)")
        text = Path(path).read_text()
        netlists[cell] = Netlist(cell, text, subckt_ports(text, cell, path), "extracted")
    return netlists


# decks

def stop_time():
    return START + ramp_time(max(SLEWS)) + SETTLE


def port_nodes(netlist, pins, nodes):
    """Nodes in the order of the netlist's ports, from nodes by our pin name."""
    try:
        return spice.port_nodes(netlist, {pins[pin]: node for pin, node in nodes.items()})
    except spice.SpiceError as error:
        fail(str(error))


def held_nodes(index, pin, output, levels):
    nodes = {"VDD": "vdd", "VSS": "vss", pin: f"in{index}", output: f"out{index}"}
    for side, level in levels:
        nodes[side] = "vdd" if level else "vss"
    return nodes


def instance_nodes(job, index, arc):
    return port_nodes(job.netlist, job.pins, held_nodes(index, arc.pin, job.output, arc.levels))


def ramp_source(index, edge, slew, vdd):
    first, last = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    end = START + ramp_time(slew)
    return f"vin{index} in{index} 0 pwl(0 {first} {START:.6g} {first} {end:.6g} {last})"


def transition_measure(name, node, edge, vdd):
    """20 % to 80 % of VDD on a rising edge, 80 % to 20 % on a falling one."""
    low, high = TRANSITION_LOW * vdd, TRANSITION_HIGH * vdd
    first, last = (low, high) if edge == "rise" else (high, low)
    return (f".meas tran {name} trig v({node}) val={first:.6g} {edge}=1 "
            f"targ v({node}) val={last:.6g} {edge}=1")


def deck_text(job, models):
    cell = job.netlist.cell
    vdd = job.corner.vdd
    stop = stop_time()
    lines = [f"{cell} sizing, {job.corner.section} {vdd:.2f} V, {job.temp} C",
             *spice.corner_lines(job.corner, models),
             f".include {cell}.spice",
             "",
             f"vdd vdd 0 {vdd}",
             "vss vss 0 0"]
    measures = {}
    index = 0
    for arc_index, arc in enumerate(job.arcs):
        for slew in SLEWS:
            for load in LOADS:
                index += 1
                lines += ["",
                          f"* {arc.label(job.pins, job.output)} {arc.output_edge}, "
                          f"{slew * 1e12:g} ps, {load * 1e15:g} fF",
                          ramp_source(index, arc.input_edge, slew, vdd),
                          f"x{index} {' '.join(instance_nodes(job, index, arc))} {cell}",
                          f"cload{index} out{index} 0 {load:.6g}",
                          f".meas tran delay{index} trig v(in{index}) val={vdd / 2:.6g} {arc.input_edge}=1 "
                          f"targ v(out{index}) val={vdd / 2:.6g} {arc.output_edge}=1",
                          transition_measure(f"transition{index}", f"out{index}", arc.output_edge, vdd),
                          f".meas tran start{index} find v(out{index}) at={START:.6g}",
                          f".meas tran end{index} find v(out{index}) at={stop - 10e-12:.6g}"]
                for kind in ("delay", "transition", "start", "end"):
                    measures[f"{kind}{index}"] = (arc_index, slew, load, kind)

    lines += spice.tran_end(PRINT_STEP, stop, MAX_STEP)
    return "\n".join(lines) + "\n", measures


def check_rails(job, arc, slew, load, start, end):
    vdd = job.corner.vdd
    expected = {"rise": (0.0, vdd), "fall": (vdd, 0.0)}[arc.output_edge]
    for what, value, rail in (("starts", start, expected[0]), ("ends", end, expected[1])):
        if abs(value - rail) > RAIL_MARGIN * vdd:
            fail(f"{job.netlist.cell} at {job.temp} C, {arc.label(job.pins, job.output)} "
                 f"{arc.output_edge} at {slew * 1e12:g} ps, {load * 1e15:g} fF: "
                 f"output {what} at {value:.3f} V, not {rail:.2f} V")


def run_job(job, kit, out=OUT):
    deck, measures = deck_text(job, kit.models)
    values = spice.run(out / f"{job.netlist.cell}_{job.temp}C", "sizing.sp", deck, list(measures),
                       {f"{job.netlist.cell}.spice": job.netlist.text}, kit)

    # check both rails of every output, then collect the delays and transitions
    timings = {}
    for index in range(1, len(measures) // 4 + 1):
        arc_index, slew, load, _ = measures[f"delay{index}"]
        arc = job.arcs[arc_index]
        check_rails(job, arc, slew, load, values[f"start{index}"], values[f"end{index}"])
        transition = values[f"transition{index}"]
        if transition <= 0:
            fail(f"{job.netlist.cell} at {job.temp} C, {arc.label(job.pins, job.output)} {arc.output_edge} "
                 f"at {slew * 1e12:g} ps, {load * 1e15:g} fF: transition measured as {transition:.4g} s")
        timings[arc_index, slew, load] = Timing(values[f"delay{index}"], transition)
    print(f"sizing: done {job.netlist.cell} at {job.temp} C ({len(timings)} points)")
    return timings


# input capacitance

def input_pins(pair):
    pins = [pin for pin in pair.kit_pins if pin not in (pair.output, "VDD", "VSS")]
    if sorted(pins) != sorted(pair.sides):
        fail(f"{pair.ours}: side states are given for {' '.join(sorted(pair.sides))}, "
             f"the inputs are {' '.join(sorted(pins))}")
    return pins


def pin_deck_text(job, models):
    cell = job.netlist.cell
    vdd = job.corner.vdd
    stop = START + ramp_time(CAP_SLEW) + CAP_SETTLE
    lines = [f"{cell} input capacitance, {job.corner.section} {vdd:.2f} V, {job.corner.temp} C",
             *spice.corner_lines(job.corner, models),
             f".include {cell}.spice",
             "",
             f"vdd vdd 0 {vdd}",
             "vss vss 0 0"]
    measures = {}
    for index, (pin, levels) in enumerate(job.sides.items(), 1):
        nodes = port_nodes(job.netlist, job.pins, held_nodes(index, pin, job.output, levels))
        lines += ["",
                  f"* {job.pins[pin]} rising, output open",
                  ramp_source(index, "rise", CAP_SLEW, vdd),
                  f"x{index} {' '.join(nodes)} {cell}",
                  f".meas tran charge{index} integ i(vin{index}) from={START:.6g} to={stop:.6g}"]
        measures[f"charge{index}"] = pin
    lines += spice.tran_end(PRINT_STEP, stop, MAX_STEP)
    return "\n".join(lines) + "\n", measures


def run_pin_job(job, kit, out=OUT):
    deck, measures = pin_deck_text(job, kit.models)
    values = spice.run(out / f"{job.netlist.cell}_pins", "pins.sp", deck, list(measures),
                       {f"{job.netlist.cell}.spice": job.netlist.text}, kit)

    # ngspice counts a source's current as positive when it flows into the
    # positive terminal, so the charge that lifts the pin integrates negative.
    capacitances = {}
    for name, pin in measures.items():
        capacitance = -values[name] / job.corner.vdd
        if not capacitance > 0:
            fail(f"{job.netlist.cell}: pin {job.pins[pin]} takes {capacitance * 1e15:.3f} fF, not a positive value")
        capacitances[pin] = capacitance
    print(f"sizing: done {job.netlist.cell} input capacitance ({len(capacitances)} pins)")
    return capacitances


def side_text(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels) or "none"


def capacitance_report(pairs, capacitances):
    corner = CAP_CORNER
    lines = [f"input capacitance at {corner.label}, charge of one {CAP_SLEW * 1e12:g} ps rising edge "
             f"over VDD, output open, in fF",
             f"{'cell':<9} {'pin':<5} {'side state':<12} {'ours':>6}   {'kit cell':<15} {'pin':<5} "
             f"{'kit':>6} {'ratio':>6}"]
    for pair in pairs:
        for pin, levels in pair.sides.items():
            ours, kit = capacitances[pair.ours][pin], capacitances[pair.kit][pin]
            lines.append(f"{pair.ours:<9} {pin:<5} {side_text(levels):<12} {ours * 1e15:>6.2f}   "
                         f"{pair.kit:<15} {pair.kit_pins[pin]:<5} {kit * 1e15:>6.2f} {ratio_of(ours, kit):>6.3f}")
    lines.append("ours are reported, not judged")
    return lines


# three-state arcs

def three_state_arcs(pair):
    """The enables of each enable pin, then its disables, in the order of the side states."""
    cell = catalog.get(pair.ours)
    arcs = []
    for pin in pair.enables:
        found = states.three_states(cell, pin, pair.output)
        if not found:
            fail(f"{pair.ours}: {pin} turns {pair.output} neither on nor off")
        arcs += [ThreeStateArc(three, kind) for kind in THREE_STATE_KINDS for three in found]
    return tuple(arcs)


def kit_three_state(pair, three):
    """The same side state in the kit cell's port names."""
    try:
        return replace(three, pin=pair.kit_pins[three.pin], output=pair.kit_pins[three.output],
                       levels=tuple((pair.kit_pins[pin], level) for pin, level in three.levels))
    except KeyError as error:
        fail(f"{pair.ours}: pin {error.args[0]} has no pin of {pair.kit}")


def three_state_points(arc):
    # The disable deck takes only the slews, so its load is a placeholder.
    return tuple((slew, 0.0 if load is None else load) for slew in SLEWS for load in arc.loads)


def three_state_tables(pair, netlists):
    """Characteriser tables of both cells at each corner, by (cell, temperature, arc index)."""
    tables = {}
    for cell in (pair.ours, pair.kit):
        for corner in STUDY_CORNERS:
            for arc_index, arc in enumerate(three_state_arcs(pair)):
                three = arc.three if cell == pair.ours else kit_three_state(pair, arc.three)
                tables[cell, corner.temp, arc_index] = characteriser.ThreeStateTable(
                    netlists[cell], corner, three, arc.kind, three_state_points(arc))
    return tables


def run_three_state(table, kit, out=OUT):
    """Timings of one table by (slew, load). A disable is keyed by its slew and the load None, and
    has no transition, because the slew of the driver's current is no transition of Z."""
    try:
        values, _, wall = characteriser.run_three_state(table, kit, folder=out / "three_state" / table.name)
    except measure.MeasureError as error:
        fail(str(error))
    if len(values) != len(table.points):
        fail(f"{table.label}: {len(values)} values for {len(table.points)} points")

    timings = {}
    for (slew, load), value in zip(table.points, values):
        if table.kind == "enable":
            timings[slew, load] = Timing(value.delay, value.slew)
        else:
            timings[slew, None] = Timing(value.delay, None)
    print(f"sizing: done {table.label}, wall {wall:.1f} s")
    return timings


# Liberty

def read_liberty(path, cells):
    try:
        return libertyfile.read(path, cells)
    except libertyfile.LibertyFileError as error:
        fail(str(error))


def liberty_units(library):
    match = re.fullmatch(rf"\s*({NUMBER})\s*([a-z]+)\s*", str(unwrap(library.get("time_unit", "1ns"))).lower())
    if not match or match.group(2) not in TIME_UNITS:
        fail(f"unreadable Liberty time_unit: {library.get('time_unit')}")
    time_scale = float(match.group(1)) * TIME_UNITS[match.group(2)]

    loads = library.get_attributes("capacitive_load_unit")
    if len(loads) != 1 or len(loads[0]) != 2 or str(unwrap(loads[0][1])).lower() not in CAP_UNITS:
        fail(f"unreadable Liberty capacitive_load_unit: {loads}")
    cap_scale = float(unwrap(loads[0][0])) * CAP_UNITS[str(unwrap(loads[0][1])).lower()]
    return time_scale, cap_scale


def liberty_slew(library, input_edge, slew, time_scale):
    # The table index is the time between the slew thresholds of the input
    # edge divided by slew_derate_from_library. Our straight ramp spends
    # (upper - lower) % of its 0-100 % time slew/0.6 between them. Absent
    # attributes take the Liberty defaults of 20 %, 80 % and 1.
    lower = float(library.get(f"slew_lower_threshold_pct_{input_edge}", 20.0))
    upper = float(library.get(f"slew_upper_threshold_pct_{input_edge}", 80.0))
    derate = float(library.get("slew_derate_from_library", 1.0))
    if not 0 <= lower < upper <= 100 or derate <= 0:
        fail(f"unusable Liberty slew thresholds {lower} % to {upper} % with derate {derate}")
    return ramp_time(slew) * (upper - lower) / 100 / derate / time_scale


def interpolate(axis, value):
    # find the segment, extrapolating linearly past either end of the axis
    if len(axis) < 2 or any(low >= high for low, high in zip(axis, axis[1:])):
        fail(f"Liberty index {axis} does not rise through two or more points")
    position = 0
    for position in range(len(axis) - 1):
        if value <= axis[position + 1]:
            break
    low, high = axis[position], axis[position + 1]
    return position, (value - low) / (high - low), not axis[0] <= value <= axis[-1]


def table_lookup(library, table, slew_index, load_index):
    template = library.get_groups("lu_table_template", unwrap(table.args[0]))
    if len(template) != 1:
        fail(f"Liberty template {table.args[0]} not found once")
    variables = [unwrap(template[0].get(f"variable_{number}")) for number in (1, 2)]
    if sorted(variables) != ["input_net_transition", "total_output_net_capacitance"]:
        fail(f"Liberty template {table.args[0]} has variables {variables}")

    axes = []
    for number in (1, 2):
        source = table if f"index_{number}" in table else template[0]
        axes.append([float(value) for value in source.get_array(f"index_{number}").flatten()])
    values = table.get_array("values")
    if values.shape != (len(axes[0]), len(axes[1])):
        fail(f"Liberty table {table.group_name} has {values.shape} values for indexes of "
             f"{len(axes[0])} and {len(axes[1])}")

    # interpolate bilinearly in both indexes
    points = [slew_index, load_index] if variables[0] == "input_net_transition" else [load_index, slew_index]
    (row, row_share, row_out), (column, column_share, column_out) = (
        interpolate(axes[0], points[0]), interpolate(axes[1], points[1]))
    near = values[row][column] * (1 - column_share) + values[row][column + 1] * column_share
    far = values[row + 1][column] * (1 - column_share) + values[row + 1][column + 1] * column_share
    return float(near * (1 - row_share) + far * row_share), row_out or column_out


def liberty_pin(library, cell, pin):
    try:
        return libertyfile.pin(library, cell, pin)
    except libertyfile.LibertyFileError as error:
        fail(str(error))


def liberty_delay(library, cell, output, related, output_edge, input_edge, when, slew, load):
    from liberty.boolean_functions import parse_boolean_function

    time_scale, cap_scale = liberty_units(library)
    pin = liberty_pin(library, cell, output)

    # pick the one combinational timing group by related pin and condition
    condition = parse_boolean_function(when) if when else None
    groups = []
    for group in pin.get_groups("timing"):
        if unwrap(group.get("related_pin")) != related:
            continue
        if unwrap(group.get("timing_type", "combinational")) != "combinational":
            continue
        group_when = unwrap(group.get("when"))
        if condition is None and group_when is not None:
            continue
        if condition is not None and (group_when is None or parse_boolean_function(group_when) != condition):
            continue
        groups.append(group)
    arc = f"{cell} {related}->{output}" + (f" when {when}" if when else "")
    if len(groups) != 1:
        fail(f"Liberty arc {arc}: found {len(groups)} timing groups, expected 1")
    tables = groups[0].get_groups(f"cell_{output_edge}")
    if len(tables) != 1:
        fail(f"Liberty arc {arc}: no cell_{output_edge} table")

    value, outside = table_lookup(library, tables[0], liberty_slew(library, input_edge, slew, time_scale),
                                  load / cap_scale)
    return value * time_scale, outside


def check_liberty_corner(library):
    temperature = float(library.get("nom_temperature", math.nan))
    voltage = float(library.get("nom_voltage", math.nan))
    if temperature != LIBERTY_TEMP or not math.isclose(voltage, VDD):
        fail(f"Liberty is for {voltage} V, {temperature} C, not {VDD} V, {LIBERTY_TEMP} C")


def liberty_capacitance(library, cell, pin):
    _, cap_scale = liberty_units(library)
    value = unwrap(liberty_pin(library, cell, pin).get("capacitance"))
    try:
        return float(value) * cap_scale
    except (TypeError, ValueError):
        fail(f"Liberty pin {cell} {pin} has no readable capacitance: {value}")


def capacitance_check(pair, pin, capacitances, library, liberty_path):
    """The study's capacitance of one kit pin against the kit's typical Liberty, and whether it is within the limit."""
    voltage = float(library.get("nom_voltage", math.nan))
    if not math.isclose(voltage, CAP_CORNER.vdd):
        fail(f"{Path(liberty_path).name} is for {voltage} V, not {CAP_CORNER.vdd} V")
    temperature = float(library.get("nom_temperature", math.nan))
    reference = liberty_capacitance(library, pair.kit, pair.kit_pins[pin])
    study = capacitances[pair.kit][pin]
    ratio, ok = within_limit(study, reference)
    return [f"{pair.kit} {pair.kit_pins[pin]} against {Path(liberty_path).name} ({temperature:g} C): "
            f"study {study * 1e15:.2f} fF, Liberty {reference * 1e15:.2f} fF, ratio {ratio:.3f}"
            f"{'' if ok else '  OUTSIDE'}",
            f"limit: ratio between 1/{COMPARE_LIMIT} and {COMPARE_LIMIT}"], ok


def within_limit(study, liberty, limit=COMPARE_LIMIT):
    if study <= 0 or liberty <= 0:
        return math.nan, False
    ratio = study / liberty
    return ratio, 1 / limit <= ratio <= limit


# report

def pair_table(pair, results, sources, misses):
    lines = [f"{pair.ours} ({sources[pair.ours]}) beside {pair.kit} ({sources[pair.kit]}), "
             f"{MODEL_SECTION} {VDD:.2f} V, times in ps, ratio ours/kit",
             f"{'arc':<14} {'edge':<4} {'slew':>4} {'load':>4} {'temp':>6}   "
             f"{'delay ours':>10} {'kit':>6} {'ratio':>6}   {'trans ours':>10} {'kit':>6} {'ratio':>6}"]
    for arc_index, arc in enumerate(pair.arcs):
        for slew in SLEWS:
            for load in LOADS:
                for temp in TEMPS:
                    ours = results[pair.ours, temp][arc_index, slew, load]
                    kit = results[pair.kit, temp][arc_index, slew, load]
                    row = (f"{arc.label({}, pair.output):<14} {arc.output_edge:<4} {slew * 1e12:>4.0f} "
                           f"{load * 1e15:>4.0f} {f'{temp} C':>6}")
                    for quantity in QUANTITIES:
                        mine, theirs = getattr(ours, quantity), getattr(kit, quantity)
                        row += f"   {mine * 1e12:>10.1f} {theirs * 1e12:>6.1f} {ratio_of(mine, theirs):>6.3f}"
                    missed = [figure.quantity for figure in misses.get(pair.drive_key(arc), [])
                              if (figure.slew, figure.load, figure.temp) == (slew, load, temp)]
                    if missed:
                        row += "  miss: " + ", ".join(missed)
                    lines.append(row)
    loads = " and ".join(f"{load * 1e15:g}" for load in DRIVE_LOADS)
    lines.append(f"miss: ours above {DRIVE_LIMIT} times the kit's at {loads} fF")
    return lines


def three_state_table(pair, results, sources, misses):
    """The three-state arcs of a pair; results holds the timings of each cell and temperature by
    (arc index, slew, load)."""
    lines = [f"{pair.ours} ({sources[pair.ours]}) beside {pair.kit} ({sources[pair.kit]}), three-state arcs, "
             f"{MODEL_SECTION} {VDD:.2f} V, times in ps, ratio ours/kit",
             f"{'arc':<19} {'edge':<4} {'slew':>4} {'load':>4} {'temp':>6}   "
             f"{'delay ours':>10} {'kit':>6} {'ratio':>6}   {'trans ours':>10} {'kit':>6} {'ratio':>6}"]
    negative = False
    for arc_index, arc in enumerate(three_state_arcs(pair)):
        for slew in SLEWS:
            for load in arc.loads:
                for temp in TEMPS:
                    ours = three_state_timing(results, pair.ours, temp, arc_index, slew, load)
                    kit = three_state_timing(results, pair.kit, temp, arc_index, slew, load)
                    shown_load = "-" if load is None else f"{load * 1e15:.0f}"
                    row = (f"{arc.label():<19} {arc.output_edge:<4} {slew * 1e12:>4.0f} "
                           f"{shown_load:>4} {f'{temp} C':>6}")
                    for quantity in QUANTITIES:
                        if quantity in arc.quantities:
                            figure = Figure(quantity, load, slew, temp, getattr(ours, quantity), getattr(kit, quantity))
                            row += f"   {figure.ours * 1e12:>10.1f} {figure.kit * 1e12:>6.1f} {figure.ratio:>6.3f}"
                            negative = negative or figure.kit < 0
                        else:
                            row += f"   {'-':>10} {'-':>6} {'-':>6}"
                    missed = [figure.quantity for figure in misses.get(pair.drive_key(arc), [])
                              if (figure.slew, figure.load, figure.temp) == (slew, load, temp)]
                    if missed:
                        row += "  miss: " + ", ".join(missed)
                    lines.append(row)
    loads = " and ".join(f"{load * 1e15:g}" for load in DRIVE_LOADS)
    lines.append(f"miss: ours above {DRIVE_LIMIT} times the kit's, the enable at {loads} fF and every disable")
    lines.append("the disable runs with no load, and its delay ends where the driver's current falls to "
                 f"{measure.DISABLE_SHARE * 100:g} % of its settled value")
    if negative:
        lines.append("a kit disable delay below zero, where the driver lets go before the input's midpoint, "
                     "is judged by 1 plus our lateness over its magnitude")
    return lines


def slowest_line(cell, pair, names, results):
    worst = max(((results[cell, temp][arc_index, slew, load].delay, arc_index, slew, load, temp)
                 for arc_index in range(len(pair.arcs)) for slew in SLEWS for load in LOADS for temp in TEMPS))
    delay, arc_index, slew, load, temp = worst
    arc = pair.arcs[arc_index]
    return (f"{cell:<15} slowest {arc.label(names, pair.output)} {arc.output_edge} "
            f"at {slew * 1e12:g} ps, {load * 1e15:g} fF, {temp} C: {delay * 1e12:.1f} ps")


def liberty_report(pairs, results, library, liberty_path):
    lines = [f"kit cells against {Path(liberty_path).name} at {COMPARE_SLEW * 1e12:g} ps, "
             f"{COMPARE_LOAD * 1e15:g} fF, {LIBERTY_TEMP} C, delay in ps",
             f"{'cell':<15} {'arc':<18} {'edge':<4} {'study':>7} {'Liberty':>8} {'ratio':>6}"]
    passed = True
    extrapolated = False
    for pair in pairs:
        for arc_index, arc in enumerate(pair.arcs):
            when = None
            if arc.conditional:
                when = " & ".join(("" if level else "!") + pair.kit_pins[pin] for pin, level in arc.levels)
            reference, outside = liberty_delay(library, pair.kit, pair.kit_pins[pair.output],
                                               pair.kit_pins[arc.pin], arc.output_edge, arc.input_edge,
                                               when, COMPARE_SLEW, COMPARE_LOAD)
            study = results[pair.kit, LIBERTY_TEMP][arc_index, COMPARE_SLEW, COMPARE_LOAD].delay
            ratio, ok = within_limit(study, reference)
            passed = passed and ok
            extrapolated = extrapolated or outside
            note = ("" if ok else "  OUTSIDE") + ("  extrapolated" if outside else "")
            lines.append(f"{pair.kit:<15} {arc.label(pair.kit_pins, pair.output):<18} {arc.output_edge:<4} "
                         f"{study * 1e12:>7.1f} {reference * 1e12:>8.1f} {ratio:>6.3f}{note}")
    lines.append(f"limit: ratio between 1/{COMPARE_LIMIT} and {COMPARE_LIMIT}")
    if extrapolated:
        lines.append("extrapolated: the load lies outside the table, which is extended linearly")
    return lines, passed


# drive rule

def drive_misses(pair, results):
    """Figures above the drive limit at bus loads, by pending key, in the order of the arcs."""
    misses = {}
    for arc_index, arc in enumerate(pair.arcs):
        for load in DRIVE_LOADS:
            for slew in SLEWS:
                for temp in TEMPS:
                    ours = results[pair.ours, temp][arc_index, slew, load]
                    kit = results[pair.kit, temp][arc_index, slew, load]
                    for quantity in QUANTITIES:
                        figure = Figure(quantity, load, slew, temp, getattr(ours, quantity), getattr(kit, quantity))
                        if misses_drive(figure.ratio):
                            misses.setdefault(pair.drive_key(arc), []).append(figure)
    return misses


def three_state_timing(results, cell, temp, arc_index, slew, load):
    try:
        return results[cell, temp][arc_index, slew, load]
    except KeyError:
        where = "no load" if load is None else f"{load * 1e15:g} fF"
        fail(f"{cell} at {temp} C has no three-state timing for arc {arc_index} at {slew * 1e12:g} ps, {where}")


def three_state_misses(pair, results):
    """Three-state figures above the drive limit, by pending key: the enable at bus loads and
    every disable."""
    misses = {}
    for arc_index, arc in enumerate(three_state_arcs(pair)):
        loads = DRIVE_LOADS if arc.kind == "enable" else (None,)
        for load in loads:
            for slew in SLEWS:
                for temp in TEMPS:
                    ours = three_state_timing(results, pair.ours, temp, arc_index, slew, load)
                    kit = three_state_timing(results, pair.kit, temp, arc_index, slew, load)
                    for quantity in arc.quantities:
                        figure = Figure(quantity, load, slew, temp, getattr(ours, quantity), getattr(kit, quantity))
                        if misses_drive(figure.ratio):
                            misses.setdefault(pair.drive_key(arc), []).append(figure)
    return misses


def worst_figure(figures):
    return max(figures, key=lambda figure: figure.ratio)


def miss_reason(pair, figures):
    worst = worst_figure(figures)
    count = "the one point" if len(figures) == 1 else f"the worst of {len(figures)} points"

    # A disable runs with no load, so its figures name none.
    loads = " and ".join(f"{load * 1e15:g}" for load in DRIVE_LOADS)
    where = "" if worst.load is None else f" at {loads} fF"
    point = "" if worst.load is None else f"{worst.load * 1e15:g} fF, "
    return (f"{count.capitalize()} above {DRIVE_LIMIT} times {pair.kit}{where} is the {worst.quantity} "
            f"at {point}{worst.slew * 1e12:g} ps and {worst.temp} C, "
            f"{worst.ours * 1e12:.1f} ps against {worst.kit * 1e12:.1f} ps (ratio {worst.ratio:.3f}).")


def drive_report(pairs, misses_by_pair, pending):
    lines = [f"drive misses, each a {DRIVE_PREFIX} row of {shown(pending)} with its reason"]
    for pair in pairs:
        for key, figures in misses_by_pair[pair.ours].items():
            lines.append(f"{key:<39} {miss_reason(pair, figures)}")
    if len(lines) == 1:
        lines.append("none")
    return lines


PENDING_ROW = re.compile(r"(\S+)\s+(\S.*)")


def drive_rows(path):
    """Keys of the plan:drive:<CELL>:<arc> rows of a pending list."""
    path = Path(path)
    if not path.is_file():
        fail(f"pending list missing: {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        fail(f"{path}: not a text file: {error}")

    keys = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = PENDING_ROW.fullmatch(line.rstrip())
        if not match:
            fail(f"{path}:{number}: not a key followed by a reason: {line.strip()}")
        key = match.group(1)
        if not key.startswith(DRIVE_PREFIX):
            continue
        parts = key[len(DRIVE_PREFIX):].split(":")
        if len(parts) != 2 or parts[0] not in PAIRS or not ARC_TOKEN.fullmatch(parts[1]):
            fail(f"{path}:{number}: {key} is not {DRIVE_PREFIX}<CELL>:<arc> with a studied cell "
                 f"({' '.join(PAIRS)}) and an arc such as A_rise, S_fall_D0=1_D1=0 or EN_N_disable_fall_A=1")
        pair = PAIRS[parts[0]]
        tokens = [arc_token(arc) for arc in (*pair.arcs, *three_state_arcs(pair))]
        if parts[1] not in tokens:
            fail(f"{path}:{number}: {key} names no arc that the study takes of {pair.ours} ({' '.join(tokens)})")
        if key in keys:
            fail(f"{path}:{number}: {key} is listed twice")
        keys.append(key)
    return keys


def compare_misses(measured, listed, pending_path):
    """A failure message when the measured miss keys and the listed rows differ, else None."""
    only_measured = sorted(set(measured) - set(listed))
    only_listed = sorted(set(listed) - set(measured))
    if not only_measured and not only_listed:
        return None
    return (f"the drive misses and the {DRIVE_PREFIX} rows of {pending_path} differ: "
            f"only measured {only_measured}, only listed {only_listed}")


# second simulation

def bench_edge(start, end, vdd, what):
    if start < RAIL_MARGIN * vdd and end > (1 - RAIL_MARGIN) * vdd:
        return "rise"
    if start > (1 - RAIL_MARGIN) * vdd and end < RAIL_MARGIN * vdd:
        return "fall"
    fail(f"bench: {what} goes from {start:.3f} V to {end:.3f} V, not from rail to rail")


def bench_arc(pair):
    arcs = [arc for arc in pair.arcs if arc.pin == BENCH_PIN and arc.output_edge == BENCH_EDGE]
    if len(arcs) != 1:
        fail(f"bench: {pair.ours} has {len(arcs)} arcs from {BENCH_PIN} with the output {BENCH_EDGE}, expected 1")
    return arcs[0]


def check_bench_deck(text, source):
    """Fail unless the deck states the model section, temperature and supply of the bench corner once each."""
    stated = {"model section": [], "temperature": [], "supply": []}
    for line in logical_lines(text):
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            stated["model section"].append(words[2])
        elif len(words) == 2 and words[0].lower() == ".temp":
            stated["temperature"].append(words[1])
        elif len(words) == 2 and words[0].lower() == ".param" and words[1].lower().startswith("supply="):
            stated["supply"].append(words[1].split("=", 1)[1])
    for what, values in stated.items():
        if len(values) != 1:
            fail(f"bench: {source} states its {what} {len(values)} times, expected once")

    # compare each with the bench corner
    expected = {"model section": BENCH_CORNER.section, "temperature": BENCH_CORNER.temp,
                "supply": BENCH_CORNER.vdd}
    for what, (value,) in stated.items():
        if what == "model section":
            same = value == expected[what]
        else:
            try:
                same = math.isclose(float(value), expected[what])
            except ValueError:
                fail(f"bench: {source} gives its {what} as {value}, not a number")
        if not same:
            fail(f"bench: {source} runs at the {what} {value}, the study compares at {BENCH_CORNER.label} "
                 f"({BENCH_CORNER.section})")


def run_bench(netlists, kit, out=OUT):
    if not BENCH.is_file():
        fail(f"bench: deck missing: {BENCH}")
    text = BENCH.read_text()
    check_bench_deck(text, shown(BENCH))
    for cell, ports in BENCH_PORTS.items():
        if tuple(netlists[cell].ports) != ports:
            fail(f"bench: {shown(BENCH)} connects {cell} as {' '.join(ports)}, "
                 f"the netlist has {' '.join(netlists[cell].ports)}")
    files = {f"{cell}.spice": netlists[cell].text for cell in BENCH_PORTS}
    values = spice.run(out / "bench", BENCH.name, text, list(BENCH_MEASURES), files, kit)
    print(f"sizing: done {shown(BENCH)}")
    return values


def check_bench(arc, values, study, vdd, names):
    """Lines for the bench beside the study at one point, and failures when the edges or figures differ.

    study holds the study's Timing of our cell and of the kit cell by side.
    """
    missing = [name for name in BENCH_MEASURES if name not in values]
    if missing:
        fail(f"bench: measures missing: {' '.join(missing)}")

    lines, failures = [], []
    input_edge = bench_edge(values["in_start"], values["in_end"], vdd, "the input")
    for side, cell in zip(("ours", "kit"), names):
        output_edge = bench_edge(values[f"{side}_start"], values[f"{side}_end"], vdd, f"the output of {cell}")
        same_edges = (input_edge, output_edge) == (arc.input_edge, arc.output_edge)
        for quantity in QUANTITIES:
            bench = values[f"{side}_{quantity}"]
            figure = getattr(study[side], quantity)
            share = figure / bench - 1
            ok = same_edges and abs(share) <= BENCH_LIMIT
            lines.append(f"{cell:<15} {quantity:<10} bench input {input_edge}, output {output_edge}: "
                         f"{bench * 1e12:.1f} ps, study {arc.input_edge} to {arc.output_edge}: "
                         f"{figure * 1e12:.1f} ps, {share * 100:+.2f} %{'' if ok else '  DIFFERS'}")
            if not ok:
                failures.append(f"the bench and the study differ for {cell}: {lines[-1]}")
    lines.append(f"limit: the same edges, and the study within {BENCH_LIMIT * 100:g} % of the bench")
    return lines, failures


def bench_report(pair, values, results):
    arc = bench_arc(pair)
    arc_index = pair.arcs.index(arc)
    point = (arc_index, BENCH_SLEW, BENCH_LOAD)
    study = {"ours": results[pair.ours, BENCH_CORNER.temp][point],
             "kit": results[pair.kit, BENCH_CORNER.temp][point]}
    heading = (f"second simulation {shown(BENCH)}: {arc.label({}, pair.output)} {arc.output_edge} delay and "
               f"transition at {BENCH_SLEW * 1e12:g} ps, {BENCH_LOAD * 1e15:g} fF, {BENCH_CORNER.label}")
    lines, failures = check_bench(arc, values, study, BENCH_CORNER.vdd, (pair.ours, pair.kit))
    return [heading, *lines], failures


# study

def study(cells, schematic, workers, out=OUT, pending=PENDING):
    kit, liberty_path, cap_liberty_path = check_tools()
    pairs = [PAIRS[cell] for cell in cells]

    # check the pending list and the side states before any run
    listed = [key for key in drive_rows(pending) if key.split(":")[2] in cells]
    for pair in pairs:
        input_pins(pair)

    # read our netlists first, so a missing one fails before the kit's extraction
    netlists = {pair.ours: our_netlist(pair.ours, pair.ours in schematic) for pair in pairs}
    netlists.update(kit_netlists([pair.kit for pair in pairs]))
    sources = {cell: netlist.source for cell, netlist in netlists.items()}

    # run ngspice once for each cell and temperature, once for each cell's pins, once for each
    # three-state table, and the bench
    jobs, pin_jobs, three_tables = [], [], {}
    for pair in pairs:
        for cell, pins in ((pair.ours, {pin: pin for pin in pair.kit_pins}), (pair.kit, pair.kit_pins)):
            for corner in STUDY_CORNERS:
                jobs.append(Job(netlists[cell], corner, pins, pair.output, pair.arcs))
            pin_jobs.append(PinJob(netlists[cell], CAP_CORNER, pins, pair.output, pair.sides))
        three_tables.update(three_state_tables(pair, netlists))
    benched = BENCH_PAIR in cells
    print(f"sizing: running {len(jobs) + len(pin_jobs) + len(three_tables) + benched} ngspice decks, "
          f"{workers} at a time")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        bench = pool.submit(run_bench, netlists, kit, out) if benched else None
        timings = pool.map(lambda job: run_job(job, kit, out), jobs)
        capacitances = pool.map(lambda job: run_pin_job(job, kit, out), pin_jobs)
        three_timings = pool.map(lambda table: run_three_state(table, kit, out), three_tables.values())
        timings, capacitances, three_timings = list(timings), list(capacitances), list(three_timings)
        bench_values = bench.result() if bench else None
    results = {(job.netlist.cell, job.temp): values for job, values in zip(jobs, timings)}
    pin_results = {job.netlist.cell: values for job, values in zip(pin_jobs, capacitances)}
    three_results = {}
    for (cell, temp, arc_index), values in zip(three_tables, three_timings):
        three_results.setdefault((cell, temp), {}).update(
            {(arc_index, slew, load): timing for (slew, load), timing in values.items()})

    # print the tables, the Liberty comparison and the slowest arcs
    print(f"sizing: reading {liberty_path}")
    library = read_liberty(liberty_path, {pair.kit for pair in pairs})
    check_liberty_corner(library)
    failures = []
    report = []
    misses = {pair.ours: {**drive_misses(pair, results), **three_state_misses(pair, three_results)}
              for pair in pairs}
    for pair in pairs:
        report += pair_table(pair, results, sources, misses[pair.ours]) + [""]
        if pair.enables:
            report += three_state_table(pair, three_results, sources, misses[pair.ours]) + [""]
    comparison, passed = liberty_report(pairs, results, library, liberty_path)
    report += comparison + [""]
    if not passed:
        failures.append("a kit delay is outside the Liberty limit")
    for pair in pairs:
        report.append(slowest_line(pair.ours, pair, {}, results))
        report.append(slowest_line(pair.kit, pair, pair.kit_pins, results))
    report += [""] + capacitance_report(pairs, pin_results)
    cap_cell, cap_pin = CAP_COMPARE
    if cap_cell in cells:
        print(f"sizing: reading {cap_liberty_path}")
        cap_library = read_liberty(cap_liberty_path, {PAIRS[cap_cell].kit})
        lines, ok = capacitance_check(PAIRS[cap_cell], cap_pin, pin_results, cap_library, cap_liberty_path)
        report += lines
        if not ok:
            failures.append("a kit pin capacitance is outside the Liberty limit")
    else:
        report.append(f"capacitance against Liberty: not run, because {cap_cell} is not studied")
    report.append("")

    # compare the drive misses with the pending list
    report += drive_report(pairs, misses, pending) + [""]
    measured = [key for found in misses.values() for key in found]
    difference = compare_misses(measured, listed, pending)
    if difference:
        failures.append(difference)

    # compare the bench with the study
    if benched:
        lines, bench_failures = bench_report(PAIRS[BENCH_PAIR], bench_values, results)
        report += lines
        failures += bench_failures
    else:
        report.append(f"second simulation {shown(BENCH)}: not run, because {BENCH_PAIR} is not studied")

    text = "\n".join(report) + "\n"
    print()
    print(text, end="")
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.txt").write_text(text)
    print(f"sizing: written {out / 'results.txt'}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay and transition of our cells beside the kit's "
                                                 "at ss 1.08 V, -40 C and 125 C")
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"our cells to study (default {' '.join(PAIRS)})")
    parser.add_argument("--schematic", nargs="*", metavar="CELL",
                        help="read cells/CELL.cdl instead of the extracted netlist (all cells when none is named)")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--pending", type=Path, default=PENDING,
                        help=f"pending list with the {DRIVE_PREFIX} rows (default signoff/pending)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    cells = args.cells or list(PAIRS)
    schematic = set(cells if args.schematic == [] else args.schematic or [])

    try:
        unknown = [cell for cell in cells if cell not in PAIRS]
        if unknown:
            fail(f"no study for {' '.join(unknown)}, only for {' '.join(PAIRS)}")
        unknown = sorted(schematic - set(cells))
        if unknown:
            fail(f"--schematic names cells that are not studied: {' '.join(unknown)}")
        failures = study(cells, schematic, max(1, args.workers), args.out, args.pending)
    except (SizingError, spice.SpiceError, OSError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"sizing: FAILED, {failure}", file=sys.stderr)
    if failures:
        return 1
    print("sizing: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
