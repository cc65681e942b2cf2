# ngspice decks of the characteriser

from dataclasses import dataclass, replace

from kadensemux import spice

START = 100e-12
SETTLE = 1e-9
SETTLE_RESISTANCE = 30e3    # settle time per farad of load, well over five time constants of an X1 output
PRINT_STEP = 10e-12
CAP_SETTLE = 2e-9


@dataclass(frozen=True)
class Step:
    """Solver settings of every characterisation transient."""
    method: str
    trtol: float
    chgtol: float           # C
    cap: float              # s

    def halved(self):
        # The truncation error of a second-order method grows with the cube of
        # the step, so an eighth of trtol halves every step that it limits.
        return replace(self, trtol=self.trtol / 8, cap=self.cap / 2)

    @property
    def option(self):
        return f".option method={self.method} trtol={self.trtol:g} chgtol={self.chgtol:g}"

    @property
    def label(self):
        return f"{self.method}, trtol {self.trtol:g}, chgtol {self.chgtol:g} C, cap {self.cap * 1e12:g} ps"


# The default chgtol of 1e-14 C lies above every charge in an X1 cell, so
# truncation control never acts and the step sits on its cap. At 1e-16 C and
# trtol 0.03 the step shrinks wherever the output or an inner node moves fast
# and grows where nothing moves. At trtol 0.05 the enable of EBUFN_X2 at ss,
# 2.5 ns and 2 fF, a 52 ps delay between two crossings 2 ns into a slow ramp,
# moved 0.51 % on halving the step. The 50 ps cap holds the slow ramps, where
# a small energy is the difference of the supply's integral and the leakage
# over the run. Gear damps the ringing that the trapezoidal method leaves in
# the supply current.
STEP = Step("gear", 0.03, 1e-16, 50e-12)


def stop_time(slew, load):
    return START + spice.ramp_time(slew) + SETTLE + SETTLE_RESISTANCE * load


def held(levels, high, low="vss"):
    return {pin: high if level else low for pin, level in levels}


def header(title, corner, models, cell):
    return [title,
            *spice.corner_lines(corner, models),
            f".include {cell}.spice",
            ""]


def rails(vdd, input_edge):
    """The input's level before and after its edge."""
    return (0, vdd) if input_edge == "rise" else (vdd, 0)


def ramp_values(vdd, input_edge, slew):
    """Corners of the input ramp as a PWL list."""
    first, last = rails(vdd, input_edge)
    return f"0 {first:g} {START:.6g} {first:g} {START + spice.ramp_time(slew):.6g} {last:g}"


def driven_cell(title, netlist, corner, models, pin, output, levels, input_edge, slew, step):
    """Deck lines up to one copy of the cell whose pin takes a ramp, its output on node out and
    the other inputs held at levels."""
    nodes = {"VDD": "vdd", "VSS": "vss", pin: "in", output: "out", **held(levels, "vdd")}
    return header(title, corner, models, netlist.cell) + [
        step.option,
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vin in 0 pwl({ramp_values(corner.vdd, input_edge, slew)})",
        f"x1 {' '.join(spice.port_nodes(netlist, nodes))} {netlist.cell}"]


def table_deck(netlist, corner, models, pin, output, levels, input_edge, points, prefix, step=STEP, start=None):
    """One arc and side state over its grid points, one transient each, each written by wrdata.

    points is a list of (slew, load); the waveform of point k, with the input, the output, the
    supply current and the load's current, goes to the file {prefix}{k}. The deck prints
    leakage_before and leakage_after, the supply current of the settled states on either side
    of the edge. start sets the output's level at the start of each transient, for an output
    that is off before the edge."""
    vdd = corner.vdd
    first, last = rails(vdd, input_edge)
    slew, load = points[0]
    lines = driven_cell(f"{netlist.cell} {pin} to {output}, input {input_edge}, {corner.label}",
                        netlist, corner, models, pin, output, levels, input_edge, slew, step)
    lines += [f"cload out 0 {load:.6g}",
              *([f".ic v(out)={start:g}"] if start is not None else []),
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save in out vdd#branch @cload[i]",
              "",
              "* solve the states before and after the edge",
              "op",
              "let leakage_before = -i(vdd)",
              "print leakage_before",
              f"alter vin dc = {last:g}",
              "op",
              "let leakage_after = -i(vdd)",
              "print leakage_after",
              f"alter vin dc = {first:g}",
              "destroy all"]

    # The load and the ramp are altered in place, because a reset to take new
    # parameters reads the model library again at about 50 ms a point.
    for index, (slew, load) in enumerate(points):
        lines += ["",
                  f"alter cload capacitance = {load:.6g}",
                  f"alter @vin[pwl] = [ {ramp_values(vdd, input_edge, slew)} ]",
                  f"tran {PRINT_STEP:.6g} {stop_time(slew, load):.6g} 0 {step.cap:.6g}",
                  f"wrdata {prefix}{index} v(in) v(out) i(vdd) @cload[i]",
                  "destroy all"]
    lines += ["", "quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


PULL = 10e3                 # ohm, to the rail opposite the driven level
OPEN = 1e15                 # ohm, a resistor that stands for no connection
SHORT = 1e-3                # ohm


def disable_deck(netlist, corner, models, pin, output, levels, level, input_edge, slews, prefix, step=STEP):
    """Three-state disable of output, which drives level while pin has not moved, over slews.

    An operating point finds where the output rests against PULL to the opposite rail. The pull
    is then cut and a DC source holds the output at that level, so the source carries the
    driver's current and nothing else. The deck prints rest, the held level, and held_settled,
    the source's current before the edge; the waveform of slew k, with the input, the output and
    the source's current, goes to the file {prefix}{k}."""
    vdd = corner.vdd
    lines = driven_cell(f"{netlist.cell} {pin} to {output} disable, input {input_edge}, {corner.label}",
                        netlist, corner, models, pin, output, levels, input_edge, slews[0], step)
    lines += [f"rpull out {'vss' if level else 'vdd'} {PULL:g}",
              f"rhold out hold {OPEN:g}",
              "vhold hold 0 dc 0",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save in out vhold#branch",
              "",
              "* find the rest level against the pull, then hold it without the pull",
              "op",
              "let rest = v(out)",
              "print rest",
              "alter vhold dc = rest",
              f"alter rhold resistance = {SHORT:g}",
              f"alter rpull resistance = {OPEN:g}",
              "op",
              "let held_settled = i(vhold)",
              "print held_settled",
              "destroy all"]
    for index, slew in enumerate(slews):
        lines += ["",
                  f"alter @vin[pwl] = [ {ramp_values(vdd, input_edge, slew)} ]",
                  f"tran {PRINT_STEP:.6g} {START + spice.ramp_time(slew) + SETTLE:.6g} 0 {step.cap:.6g}",
                  f"wrdata {prefix}{index} v(in) v(out) i(vhold)",
                  "destroy all"]
    lines += ["", "quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(netlist, corner, models, cases, slew, load):
    """Charge into each input on one ramp, for cases: [(pin, output, levels, edge)].

    Returns the deck and the measure names in the order of cases."""
    vdd = corner.vdd
    stop = START + spice.ramp_time(slew) + CAP_SETTLE
    lines = header(f"{netlist.cell} input capacitance, {corner.label}", corner, models, netlist.cell)
    lines += [STEP.option, "vdd vdd 0 {vdd}", "vss vss 0 0"]
    names = []
    for index, (pin, output, levels, edge) in enumerate(cases, 1):
        first, last = (0, "{vdd}") if edge == "rise" else ("{vdd}", 0)
        nodes = {"VDD": "vdd", "VSS": "vss", pin: f"in{index}", output: f"out{index}", **held(levels, "vdd")}
        lines += ["",
                  f"vin{index} in{index} 0 pwl(0 {first} {START:.6g} {first} "
                  f"{START + spice.ramp_time(slew):.6g} {last})",
                  f"x{index} {' '.join(spice.port_nodes(netlist, nodes))} {netlist.cell}",
                  f"cload{index} out{index} 0 {load:.6g}",
                  f".meas tran charge{index} integ i(vin{index}) from=0 to={stop:.6g}"]
        names.append(f"charge{index}")
    lines += spice.tran_end(PRINT_STEP, stop, STEP.cap)
    return "\n".join(lines) + "\n", names


def off_capacitance_deck(netlist, corner, models, output, cases, slew):
    """Charge into a three-state output that is off, driven by a ramp, for cases: [(levels, edge)],
    the levels holding every input. Returns the deck and the measure names in the order of cases."""
    stop = START + spice.ramp_time(slew) + CAP_SETTLE
    lines = header(f"{netlist.cell} {output} capacitance with the driver off, {corner.label}",
                   corner, models, netlist.cell)
    lines += [STEP.option, "vdd vdd 0 {vdd}", "vss vss 0 0"]
    names = []
    for index, (levels, edge) in enumerate(cases, 1):
        first, last = (0, "{vdd}") if edge == "rise" else ("{vdd}", 0)
        nodes = {"VDD": "vdd", "VSS": "vss", output: f"out{index}", **held(levels, "vdd")}
        lines += ["",
                  f"vout{index} out{index} 0 pwl(0 {first} {START:.6g} {first} "
                  f"{START + spice.ramp_time(slew):.6g} {last})",
                  f"x{index} {' '.join(spice.port_nodes(netlist, nodes))} {netlist.cell}",
                  f".meas tran charge{index} integ i(vout{index}) from=0 to={stop:.6g}"]
        names.append(f"charge{index}")
    lines += spice.tran_end(PRINT_STEP, stop, STEP.cap)
    return "\n".join(lines) + "\n", names


def leakage_deck(netlist, corner, models, states):
    """Operating point of one copy of the cell for each input state, each on its own supply.

    Returns the deck and the names it prints, the power drawn from each supply."""
    lines = header(f"{netlist.cell} leakage, {corner.label}", corner, models, netlist.cell)
    lines.append("vss vss 0 0")
    names = []
    for index, levels in enumerate(states, 1):
        supply = f"vdd{index}"
        nodes = {"VDD": supply, "VSS": "vss", **held(levels, supply)}
        for pin in (port for port in netlist.ports if port.lower() not in {name.lower() for name in nodes}):
            nodes[pin] = f"open{index}_{pin.lower()}"
        lines += [f"v{supply} {supply} 0 {{vdd}}",
                  f"x{index} {' '.join(spice.port_nodes(netlist, nodes))} {netlist.cell}"]
        names.append(f"leakage{index}")
    lines += ["",
              ".control",
              "set num_threads=1",
              "op"]
    lines += [f"let leakage{index} = -{corner.vdd:g}*i(vvdd{index})" for index in range(1, len(states) + 1)]
    lines += [f"print leakage{index}" for index in range(1, len(states) + 1)]
    lines += ["quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n", names
