# Sizing study at the slow corner

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kadensemux import catalog, corners, kitcells, spice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATICS = ROOT / "cells"
OUT = ROOT / "build" / "sizing"

# slow corner at both ends of the range, coldest first
STUDY_CORNERS = (corners.get("ss_cold"), corners.get("ss"))
LIBERTY_CORNER = corners.get("ss")
MODEL_SECTION = LIBERTY_CORNER.section
VDD = LIBERTY_CORNER.vdd
TEMPS = tuple(corner.temp for corner in STUDY_CORNERS)
SLEWS = (100e-12, 500e-12)
LOAD = 5e-15

# The ramp is straight, so its 20-80 % time is 0.6 of its 0-100 % time.
RAMP_SHARE = 0.6
START = 100e-12
SETTLE = 3e-9
MAX_STEP = 5e-12
RAIL_MARGIN = 0.1

LIBERTY_NAME = "sg13g2_stdcell_slow_1p08V_125C.lib"
LIBERTY_TEMP = LIBERTY_CORNER.temp
COMPARE_SLEW = 100e-12
COMPARE_LIMIT = 1.35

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
class Pair:
    ours: str
    kit: str
    output: str
    kit_pins: dict
    arcs: tuple


def pair(cell, output, kit_pins, arcs):
    """Our cell beside the nearest kit cell that the catalogue names for it."""
    return Pair(cell, catalog.get(cell).nearest_kit_cell, output, kit_pins, arcs)


# The S arcs are taken in both side states, because the kit's Liberty
# gives each its own timing group and the states differ in delay.
PAIRS = {
    "INV_X1": pair("INV_X1", "Y",
                   {"A": "A", "Y": "Y", "VDD": "VDD", "VSS": "VSS"},
                   (Arc("A", "fall", "rise"), Arc("A", "rise", "fall"))),
    "MUX2_X1": pair("MUX2_X1", "Y",
                    {"D0": "A0", "D1": "A1", "S": "S", "Y": "X", "VDD": "VDD", "VSS": "VSS"},
                    (Arc("D0", "rise", "rise", (("D1", 0), ("S", 0))),
                     Arc("D0", "fall", "fall", (("D1", 0), ("S", 0))),
                     Arc("S", "rise", "rise", (("D0", 0), ("D1", 1)), True),
                     Arc("S", "fall", "fall", (("D0", 0), ("D1", 1)), True),
                     Arc("S", "fall", "rise", (("D0", 1), ("D1", 0)), True),
                     Arc("S", "rise", "fall", (("D0", 1), ("D1", 0)), True))),
    "EBUFN_X2": pair("EBUFN_X2", "Z",
                     {"A": "A", "EN_N": "TE_B", "Z": "Z", "VDD": "VDD", "VSS": "VSS"},
                     (Arc("A", "rise", "rise", (("EN_N", 0),)),
                      Arc("A", "fall", "fall", (("EN_N", 0),)))),
}


@dataclass(frozen=True)
class Netlist:
    cell: str
    text: str
    ports: tuple
    source: str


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


def check_tools():
    """The kit's ngspice files and its slow Liberty file."""
    kit = spice.kit_files()
    liberty = spice.kit_folder() / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY_NAME
    if not liberty.is_file():
        fail(f"the kit's Liberty file is missing: {liberty}")
    return kit, liberty


# netlists

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell, source):
    found = []
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            found.append(tuple(word for word in words[2:] if "=" not in word))
    if len(found) != 1:
        fail(f"{source}: expected one .subckt {cell}, found {len(found)}")
    return found[0]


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
    for cell, path in paths.items():
        text = path.read_text()
        netlists[cell] = Netlist(cell, text, subckt_ports(text, cell, path), "extracted")
    return netlists


# decks

def ramp_time(slew):
    return slew / RAMP_SHARE


def stop_time():
    return START + ramp_time(max(SLEWS)) + SETTLE


def instance_nodes(job, index, arc):
    nodes = {"VDD": "vdd", "VSS": "vss", arc.pin: f"in{index}", job.output: f"out{index}"}
    for pin, level in arc.levels:
        nodes[pin] = "vdd" if level else "vss"

    # connect by name, every port and every driven pin exactly once
    by_port = {}
    for pin, node in nodes.items():
        port = job.pins[pin]
        matches = [name for name in job.netlist.ports if name.lower() == port.lower()]
        if len(matches) != 1:
            fail(f"{job.netlist.cell}: pin {port} is not a port of the netlist ({' '.join(job.netlist.ports)})")
        by_port[matches[0]] = node
    unconnected = [port for port in job.netlist.ports if port not in by_port]
    if unconnected:
        fail(f"{job.netlist.cell}: ports {' '.join(unconnected)} are not driven by the study")
    return [by_port[port] for port in job.netlist.ports]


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
            index += 1
            first, last = (0.0, vdd) if arc.input_edge == "rise" else (vdd, 0.0)
            end = START + ramp_time(slew)
            lines += ["",
                      f"* {arc.label(job.pins, job.output)} {arc.output_edge}, {slew * 1e12:g} ps",
                      f"vin{index} in{index} 0 pwl(0 {first} {START:.6g} {first} {end:.6g} {last})",
                      f"x{index} {' '.join(instance_nodes(job, index, arc))} {cell}",
                      f"cload{index} out{index} 0 {LOAD:.6g}",
                      f".meas tran delay{index} trig v(in{index}) val={vdd / 2:.6g} {arc.input_edge}=1 "
                      f"targ v(out{index}) val={vdd / 2:.6g} {arc.output_edge}=1",
                      f".meas tran start{index} find v(out{index}) at={START:.6g}",
                      f".meas tran end{index} find v(out{index}) at={stop - 10e-12:.6g}"]
            for kind in ("delay", "start", "end"):
                measures[f"{kind}{index}"] = (arc_index, slew, kind)

    lines += ["",
              f".tran 1p {stop:.6g} 0 {MAX_STEP:.6g}",
              "",
              ".control",
              "set num_threads=1",
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n", measures


def check_rails(job, arc, slew, start, end):
    vdd = job.corner.vdd
    expected = {"rise": (0.0, vdd), "fall": (vdd, 0.0)}[arc.output_edge]
    for what, value, rail in (("starts", start, expected[0]), ("ends", end, expected[1])):
        if abs(value - rail) > RAIL_MARGIN * vdd:
            fail(f"{job.netlist.cell} at {job.temp} C, {arc.label(job.pins, job.output)} "
                 f"{arc.output_edge} at {slew * 1e12:g} ps: output {what} at {value:.3f} V, not {rail:.2f} V")


def run_job(job, kit, out=OUT):
    deck, measures = deck_text(job, kit.models)
    values = spice.run(out / f"{job.netlist.cell}_{job.temp}C", "sizing.sp", deck, list(measures),
                       {f"{job.netlist.cell}.spice": job.netlist.text}, kit)

    # check both rails of every output, then collect the delays
    delays = {}
    for index in range(1, len(measures) // 3 + 1):
        arc_index, slew, _ = measures[f"delay{index}"]
        check_rails(job, job.arcs[arc_index], slew, values[f"start{index}"], values[f"end{index}"])
        delays[arc_index, slew] = values[f"delay{index}"]
    print(f"sizing: done {job.netlist.cell} at {job.temp} C ({len(delays)} delays)")
    return delays


# Liberty

def unwrap(value):
    return getattr(value, "value", value)


def read_liberty(path, cells):
    try:
        from liberty.parser import LibertyParser
    except ImportError:
        fail("the Python package liberty-parser is missing (pip install -e . in the venv)")
    if not Path(path).is_file():
        fail(f"Liberty file missing: {path}")
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: name in cells)
    try:
        return parser.parse_liberty(Path(path).read_text())
    except Exception as error:
        fail(f"{path}: Liberty not readable: {error}")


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


def liberty_delay(library, cell, output, related, output_edge, input_edge, when, slew, load):
    from liberty.boolean_functions import parse_boolean_function

    time_scale, cap_scale = liberty_units(library)
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        fail(f"Liberty has no cell {cell}")
    pins = cells[0].get_groups("pin", output)
    if len(pins) != 1:
        fail(f"Liberty cell {cell} has no pin {output}")

    # pick the one combinational timing group by related pin and condition
    condition = parse_boolean_function(when) if when else None
    groups = []
    for group in pins[0].get_groups("timing"):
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


def within_limit(study, liberty, limit=COMPARE_LIMIT):
    if study <= 0 or liberty <= 0:
        return math.nan, False
    ratio = study / liberty
    return ratio, 1 / limit <= ratio <= limit


# report

def slower_temperature(delays):
    """The temperature of the larger delay, or None when both are equal."""
    cold, hot = delays[TEMPS[0]], delays[TEMPS[1]]
    if cold == hot:
        return None
    return TEMPS[0] if cold > hot else TEMPS[1]


def temperature_text(temp):
    return "equal" if temp is None else f"{temp} C"


def pair_table(pair, results, sources):
    lines = [f"{pair.ours} ({sources[pair.ours]}) beside {pair.kit} ({sources[pair.kit]}), "
             f"{MODEL_SECTION} {VDD:.2f} V, {LOAD * 1e15:g} fF, delay in ps",
             f"{'arc':<16} {'edge':<4} {'slew':>5}   {'ours -40C':>9} {'125C':>7} {'slower':>7}"
             f"   {'kit -40C':>9} {'125C':>7} {'slower':>7}"]
    for arc_index, arc in enumerate(pair.arcs):
        for slew in SLEWS:
            row = f"{arc.label({}, pair.output):<16} {arc.output_edge:<4} {slew * 1e12:>5.0f}"
            for cell in (pair.ours, pair.kit):
                delays = {temp: results[cell, temp][arc_index, slew] for temp in TEMPS}
                row += (f"   {delays[TEMPS[0]] * 1e12:>9.1f} {delays[TEMPS[1]] * 1e12:>7.1f}"
                        f" {temperature_text(slower_temperature(delays)):>7}")
            lines.append(row)
    return lines


def slowest_line(cell, pair, names, results):
    worst = max(((results[cell, temp][arc_index, slew], arc_index, slew, temp)
                 for arc_index in range(len(pair.arcs)) for slew in SLEWS for temp in TEMPS))
    delay, arc_index, slew, temp = worst
    arc = pair.arcs[arc_index]
    return (f"{cell:<15} slowest {arc.label(names, pair.output)} {arc.output_edge} "
            f"at {slew * 1e12:g} ps, {temp} C: {delay * 1e12:.1f} ps")


def liberty_report(pairs, results, library, liberty_path):
    lines = [f"kit cells against {Path(liberty_path).name} at {COMPARE_SLEW * 1e12:g} ps, "
             f"{LOAD * 1e15:g} fF, {LIBERTY_TEMP} C, delay in ps",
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
                                               when, COMPARE_SLEW, LOAD)
            study = results[pair.kit, LIBERTY_TEMP][arc_index, COMPARE_SLEW]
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


# study

def study(cells, schematic, workers, out=OUT):
    kit, liberty_path = check_tools()
    pairs = [PAIRS[cell] for cell in cells]

    # read our netlists first, so a missing one fails before the kit's extraction
    netlists = {pair.ours: our_netlist(pair.ours, pair.ours in schematic) for pair in pairs}
    netlists.update(kit_netlists([pair.kit for pair in pairs]))
    sources = {cell: netlist.source for cell, netlist in netlists.items()}

    # run ngspice once for each cell and temperature
    jobs = []
    for pair in pairs:
        for cell, pins in ((pair.ours, {pin: pin for pin in pair.kit_pins}), (pair.kit, pair.kit_pins)):
            for corner in STUDY_CORNERS:
                jobs.append(Job(netlists[cell], corner, pins, pair.output, pair.arcs))
    print(f"sizing: running {len(jobs)} ngspice decks, {workers} at a time")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        delays = list(pool.map(lambda job: run_job(job, kit, out), jobs))
    results = {(job.netlist.cell, job.temp): values for job, values in zip(jobs, delays)}

    # print the tables, the Liberty comparison and the slowest arcs
    print(f"sizing: reading {liberty_path}")
    library = read_liberty(liberty_path, {pair.kit for pair in pairs})
    check_liberty_corner(library)
    report = []
    for pair in pairs:
        report += pair_table(pair, results, sources) + [""]
    comparison, passed = liberty_report(pairs, results, library, liberty_path)
    report += comparison + [""]
    for pair in pairs:
        report.append(slowest_line(pair.ours, pair, {}, results))
        report.append(slowest_line(pair.kit, pair, pair.kit_pins, results))

    text = "\n".join(report) + "\n"
    print()
    print(text, end="")
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.txt").write_text(text)
    print(f"sizing: written {out / 'results.txt'}")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay of our cells beside the kit's at ss 1.08 V, -40 C and 125 C")
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"our cells to study (default {' '.join(PAIRS)})")
    parser.add_argument("--schematic", nargs="*", metavar="CELL",
                        help="read cells/CELL.cdl instead of the extracted netlist (all cells when none is named)")
    parser.add_argument("--out", type=Path, default=OUT)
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
        passed = study(cells, schematic, max(1, args.workers), args.out)
    except (SizingError, spice.SpiceError, OSError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    if not passed:
        print("sizing: FAILED, a kit delay is outside the Liberty limit", file=sys.stderr)
        return 1
    print("sizing: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
