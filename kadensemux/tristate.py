# Three-state output check

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kadensemux import catalog, corners, libertyfile, spice, verilog
from kadensemux.characterise import run, states

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "build" / "lib"
EXTRACTED = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "tristate"
CORNERS = run.LIBRARY_CORNERS
WORKERS = 4

FACTOR = 1.35               # Liberty over measured, either way
FREQUENCY = 1e6             # Hz, where the source current of a few fF is almost all reactive
BIAS_SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)

# Ratios are rounded before they are judged, so a ratio of exactly 1.35 in
# decimal is not failed by the last bit of a division.
RATIO_PLACES = 6

CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6, "mf": 1e-3, "f": 1.0}
POWER_UNITS = {"fw": 1e-15, "pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}
NUMBER = re.compile(rf"\s*({spice.NUMBER})\s*([A-Za-z]+)\s*")
TERM = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)('?)")


class TristateError(RuntimeError):
    pass


def fail(message):
    raise TristateError(message)


@dataclass(frozen=True)
class Output:
    """A three-state output and the input states in which its driver is off."""
    cell: str
    pin: str
    enable: str
    off_states: tuple       # ((pin, 0 or 1), ...) in catalogue input order


@dataclass(frozen=True)
class Measured:
    biases: tuple           # V
    capacitance: dict       # state -> F at each bias
    leakage: dict           # state -> W drawn from VDD and the inputs, output open
    held: dict              # (state, 0 or 1) -> A into the output held at that rail


@dataclass(frozen=True)
class LibertyFigures:
    capacitance: float      # F, or nan when error says why not
    leakage: dict           # state -> W, or the reason it is missing
    error: str = ""


def when(state):
    return states.liberty_condition(state)


def three_state_outputs(cells=None):
    """Every three-state output of the catalogue, with its off states."""
    found = []
    for cell in (cells or catalog.CELLS).values():
        for pin, enable in cell.three_state.items():
            off = tuple(state for state in states.input_states(cell) if not verilog.evaluate(enable, dict(state)))
            found.append(Output(cell.name, pin, enable, off))
    return found


# measures

def swing_average(biases, values):
    """Mean of values over the span of biases by the trapezoid rule, which for a
    capacitance is the charge over the swing."""
    if len(biases) != len(values) or len(biases) < 2:
        fail(f"{len(values)} values at {len(biases)} biases, two or more of each are needed")
    if any(low >= high for low, high in zip(biases, biases[1:])):
        fail(f"biases {list(biases)} do not rise")
    area = sum((high - low) * (first + second) / 2
               for low, high, first, second in zip(biases, biases[1:], values, values[1:]))
    return area / (biases[-1] - biases[0])


def compare(liberty, measured, factor=FACTOR):
    """Liberty over measured, and whether it lies within factor either way."""
    if not (liberty > 0 and measured > 0):
        return math.nan, False
    share = liberty / measured
    return share, round(max(share, 1 / share), RATIO_PLACES) <= factor


def condition(text):
    """Pin levels of a Liberty when that is a product of pins, as {pin: 0 or 1}."""
    levels = {}
    terms = [term for term in re.split(r"[&*\s]+", str(text).strip()) if term]
    if not terms:
        fail(f"when \"{text}\" names no pin")
    for term in terms:
        match = TERM.fullmatch(term)
        if not match or (match.group(1) and match.group(3)):
            fail(f"when \"{text}\" is not a product of pin levels (at '{term}')")
        pin, level = match.group(2), 0 if match.group(1) or match.group(3) else 1
        if pin in levels:
            fail(f"when \"{text}\" names {pin} twice")
        levels[pin] = level
    return levels


def state_value(groups, state):
    """The value of the one group among [(when, value)] whose condition is the state."""
    matches = [value for text, value in groups if condition(text) == dict(state)]
    if len(matches) > 1:
        fail(f"{len(matches)} leakage_power groups when {when(state)}")
    if not matches:
        fail(f"no leakage_power group when {when(state)}")
    return matches[0]


# Liberty

def unit(library, attribute, units):
    """Size of a Liberty unit attribute such as "1pW" or (1,pf), in SI units."""
    if attribute == "capacitive_load_unit":
        found = library.get_attributes(attribute)
        if len(found) != 1 or len(found[0]) != 2:
            fail(f"capacitive_load_unit is missing or unreadable: {found}")
        text = f"{libertyfile.unwrap(found[0][0])}{libertyfile.unwrap(found[0][1])}"
    else:
        text = libertyfile.unwrap(library.get(attribute))
        if text is None:
            fail(f"{attribute} is missing")
    match = NUMBER.fullmatch(str(text))
    if not match or match.group(2).lower() not in units:
        fail(f"{attribute} {text} is not a number and a unit")
    return float(match.group(1)) * units[match.group(2).lower()]


def number(value, what):
    try:
        found = float(libertyfile.unwrap(value))
    except (TypeError, ValueError):
        fail(f"{what} is not a number: {value}")
    if not math.isfinite(found):
        fail(f"{what} is {found}")
    return found


def liberty_figures(path, output):
    """The output's capacitance and each off state's leakage from one Liberty file, in SI units.

    A file that can't be read fails. A missing pin or state is given as its reason instead of a figure."""
    try:
        library = libertyfile.read(path, [output.cell])
    except libertyfile.LibertyFileError as error:
        fail(str(error))
    if not libertyfile.has_cell(library, output.cell):
        fail(f"{path} has no cell {output.cell}")
    capacitance_scale = unit(library, "capacitive_load_unit", CAPACITANCE_UNITS)
    power_scale = unit(library, "leakage_power_unit", POWER_UNITS)

    # read the output pin's capacitance
    capacitance, error = math.nan, ""
    try:
        pin = libertyfile.pin(library, output.cell, output.pin)
        if pin.get("capacitance") is None:
            fail(f"Liberty pin {output.cell} {output.pin} has no capacitance")
        capacitance = number(pin.get("capacitance"), f"capacitance of pin {output.pin}") * capacitance_scale
    except (libertyfile.LibertyFileError, TristateError) as reason:
        error = str(reason)

    # match each off state to its leakage group
    try:
        groups = [(text, value) for text, value in libertyfile.leakage_groups(library, output.cell)
                  if text is not None]
    except libertyfile.LibertyFileError as error:
        fail(str(error))
    leakage = {}
    for state in output.off_states:
        try:
            leakage[state] = state_value(groups, state) * power_scale
        except TristateError as reason:
            leakage[state] = str(reason)
    return LibertyFigures(capacitance, leakage, error)


# simulation

def read_netlist(cell, extracted=EXTRACTED):
    try:
        return run.read_netlist(cell, extracted)
    except (run.CharacteriseError, spice.SpiceError) as error:
        fail(str(error))


def deck(netlist, corner, models, output):
    """One deck of every case of the output at one corner, the biases, the measure of each case and
    every measure name.

    Each case is its own copy of the cell on its own output node. The floating
    cases also have their own supply, so each supply current is one state's."""
    biases = tuple(share * corner.vdd for share in BIAS_SHARES)
    lines = [f"{netlist.cell} {output.pin} with its driver off, {corner.label}",
             *spice.corner_lines(corner, models),
             f".include {netlist.cell}.spice",
             "",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0"]
    cases = {"capacitance": {}, "leakage": {}, "held": {}}
    operating, small_signal = [], []

    def instance(index, state, supply, node):
        nodes = {"VDD": supply, "VSS": "vss", output.pin: node,
                 **{pin: supply if level else "vss" for pin, level in state}}
        named = {name.lower() for name in nodes}
        nodes.update({port: f"open{index}_{port.lower()}" for port in netlist.ports if port.lower() not in named})
        return f"x{index} {' '.join(spice.port_nodes(netlist, nodes))} {netlist.cell}"

    # bias the output for the capacitance, one copy per bias
    index = 0
    for state in output.off_states:
        cases["capacitance"][state] = []
        for bias in biases:
            index += 1
            lines += [f"vbias{index} bias{index} 0 dc {bias:.6g} ac 1", instance(index, state, "vdd", f"bias{index}")]
            cases["capacitance"][state].append(f"capacitance{index}")
            small_signal.append((f"capacitance{index}", f"-imag(i(vbias{index})) / (2 * pi * {FREQUENCY:g})"))

    # leave the output open for the leakage, on a supply of its own
    for state in output.off_states:
        index += 1
        lines += [f"vsupply{index} supply{index} 0 {{vdd}}", instance(index, state, f"supply{index}", f"open{index}")]
        cases["leakage"][state] = f"leakage{index}"
        operating.append((f"leakage{index}", f"-{corner.vdd:g} * i(vsupply{index})"))

    # hold the output at each rail
    for state in output.off_states:
        for rail in (0, 1):
            index += 1
            lines += [f"vheld{index} held{index} 0 dc {corner.vdd * rail:g}",
                      instance(index, state, "vdd", f"held{index}")]
            cases["held"][state, rail] = f"held{index}"
            operating.append((f"held{index}", f"-i(vheld{index})"))

    # solve the operating point, then the small-signal run
    lines += ["", ".control", spice.ONE_THREAD, "op"]
    lines += [f"let {name} = {expression}" for name, expression in operating]
    lines += [f"print {name}" for name, _ in operating]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let {name} = {expression}" for name, expression in small_signal]
    lines += [f"print {name}" for name, _ in small_signal]
    lines += ["quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n", biases, cases, [name for name, _ in operating + small_signal]


def simulate(netlist, corner, output, work=WORK, kit=None):
    """The output's figures at one corner from one ngspice run in its own folder."""
    kit = kit or spice.kit_files()
    text, biases, cases, names = deck(netlist, corner, kit.models, output)
    folder = Path(work) / f"{netlist.cell}_{corner.name}"
    values = spice.run(folder, "tristate.sp", text, names, {f"{netlist.cell}.spice": netlist.text}, kit)
    return Measured(biases,
                    {state: tuple(values[name] for name in found) for state, found in cases["capacitance"].items()},
                    {state: values[name] for state, name in cases["leakage"].items()},
                    {key: values[name] for key, name in cases["held"].items()})


# report

def measured_tables(corner, output, measured):
    """The capacitance at each bias and the currents of every off state, as printed lines."""
    biases = " ".join(f"{bias:>7.2f} V" for bias in measured.biases)
    lines = [f"tristate: {corner.name} {output.cell} {output.pin} capacitance with the driver off, fF, "
             f"by the DC bias of {output.pin} (1 V AC at {FREQUENCY / 1e6:g} MHz)",
             f"  {'state':<10} {biases}   swing average"]
    for state in output.off_states:
        values = measured.capacitance[state]
        row = " ".join(f"{value * 1e15:>9.3f}" for value in values)
        lines.append(f"  {when(state):<10} {row}   {swing_average(measured.biases, values) * 1e15:>13.3f}")

    # The held currents are a different quantity from a Liberty leakage state and are only shown.
    high = f"{output.pin} at {corner.vdd:.2f} V"
    lines += [f"tristate: {corner.name} {output.cell} driver off: supply leakage with {output.pin} open, pW, "
              f"and current into {output.pin} held at each rail, pA, positive into the cell (never compared)",
              f"  {'state':<10} {output.pin + ' open':>12} {output.pin + ' at 0 V':>12} {high:>14}"]
    for state in output.off_states:
        lines.append(f"  {when(state):<10} {measured.leakage[state] * 1e12:>12.3f} "
                     f"{measured.held[state, 0] * 1e12:>12.3f} {measured.held[state, 1] * 1e12:>14.3f}")
    return lines


def judge(corner, output, figures, measured):
    """Comparison lines and failure lines of one output at one corner."""
    lines, failures = [], []

    def compared(figure, liberty, found, scale, unit_name):
        share, ok = compare(liberty, found)
        lines.append(f"  {corner.name:<6} {output.cell:<10} {figure:<24} {liberty / scale:>10.3f} {unit_name} "
                     f"{found / scale:>10.3f} {unit_name} {share:>8.3f}  {'ok' if ok else 'DIFFERS'}")
        return share, ok

    # compare the swing average of each state with the pin's capacitance
    label = f"{output.cell} {output.pin} capacitance at {corner.name}"
    if figures.error:
        failures.append(f"{label}: {figures.error}")
    else:
        for state in output.off_states:
            average = swing_average(measured.biases, measured.capacitance[state])
            share, ok = compared(f"{output.pin} capacitance {when(state)}", figures.capacitance, average, 1e-15, "fF")
            if not ok:
                failures.append(f"{label}: when {when(state)} Liberty {figures.capacitance * 1e15:.3f} fF, "
                                f"swing average {average * 1e15:.3f} fF, ratio {share:.3f}, "
                                f"outside a factor of {FACTOR:g}")

    # compare the floating leakage of each state
    for state in output.off_states:
        label = f"{output.cell} leakage when {when(state)} at {corner.name}"
        liberty, found = figures.leakage[state], measured.leakage[state]
        if isinstance(liberty, str):
            failures.append(f"{label}: {liberty}")
            continue
        share, ok = compared(f"leakage when {when(state)}", liberty, found, 1e-12, "pW")
        if not ok:
            failures.append(f"{label}: Liberty {liberty * 1e12:.3f} pW, {output.pin} open {found * 1e12:.3f} pW, "
                            f"ratio {share:.3f}, outside a factor of {FACTOR:g}")
    return lines, failures


def check(corner_names=CORNERS, folder=LIB, extracted=EXTRACTED, work=WORK, outputs=None):
    """Failure lines of every three-state output at every corner, printing the tables as it goes."""
    outputs = three_state_outputs() if outputs is None else outputs
    failures = []

    def failed(message):
        failures.append(message)
        print(f"tristate: FAILED {message}", flush=True)

    if not outputs:
        failed("the catalogue has no three-state output to check")
        return failures
    try:
        kit = spice.kit_files()
    except spice.SpiceError as error:
        failed(f"ngspice: {error}")
        return failures
    corner_list = [corners.get(name) for name in corner_names]

    # read the netlists before any run
    netlists = {}
    for output in outputs:
        try:
            netlists[output.cell] = read_netlist(output.cell, extracted)
        except TristateError as error:
            failed(f"{output.cell} netlist: {error}")
    jobs = [(output, corner) for output in outputs if output.cell in netlists for corner in corner_list]
    if not jobs:
        return failures

    # run one ngspice for each output and corner
    print(f"tristate: running {len(jobs)} ngspice decks under {work}", flush=True)

    def run_job(job):
        output, corner = job
        try:
            return simulate(netlists[output.cell], corner, output, work, kit)
        except spice.SpiceError as error:
            return str(error)

    with ThreadPoolExecutor(max_workers=min(WORKERS, len(jobs))) as pool:
        results = dict(zip(jobs, pool.map(run_job, jobs)))

    # print and judge each corner
    for (output, corner), measured in results.items():
        path = Path(folder) / corner.liberty
        try:
            figures = liberty_figures(path, output)
        except TristateError as error:
            figures = None
            failed(f"{output.cell} Liberty at {corner.name}: {error}")
        if isinstance(measured, str):
            failed(f"{output.cell} simulation at {corner.name}: {measured}")
            continue
        print("\n".join(measured_tables(corner, output, measured)), flush=True)
        if figures is None:
            continue
        print(f"tristate: {corner.name} {output.cell} against {path}, ratio Liberty over measured, "
              f"limit a factor of {FACTOR:g}", flush=True)
        print(f"  {'corner':<6} {'cell':<10} {'figure':<24} {'Liberty':>13} {'measured':>13} {'ratio':>8}")
        lines, found = judge(corner, output, figures, measured)
        print("\n".join(lines), flush=True)
        for message in found:
            failed(message)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadensemux.tristate",
                                     description="Compare the off-state capacitance and floating leakage of "
                                                 "every three-state output with each Liberty file")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners of the Liberty files")
    parser.add_argument("--lib", type=Path, default=LIB, help="folder of the Liberty files")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of the extracted netlists")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the ngspice runs")
    args = parser.parse_args(argv)
    for name in args.corners:
        try:
            corners.get(name)
        except corners.CornerError as error:
            parser.error(str(error))

    failures = check(args.corners, args.lib, args.extracted, args.work)
    if failures:
        print(f"tristate: FAILED, {len(failures)} differences")
        return 1
    print("tristate: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
