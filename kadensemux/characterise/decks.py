# ngspice decks of the characteriser

from kadensemux import spice

START = 100e-12
SETTLE = 1e-9
SETTLE_RESISTANCE = 30e3    # settle time per farad of load, well over five time constants of an X1 output
PRINT_STEP = 10e-12
CAP_SETTLE = 2e-9


def stop_time(slew, load):
    return START + spice.ramp_time(slew) + SETTLE + SETTLE_RESISTANCE * load


def max_step(slew):
    return min(PRINT_STEP, max(1e-12, slew / 10))


def held(levels, high, low="vss"):
    return {pin: high if level else low for pin, level in levels}


def header(title, corner, models, cell):
    return [title,
            *spice.corner_lines(corner, models),
            f".include {cell}.spice",
            ""]


def table_deck(netlist, corner, models, pin, output, levels, input_edge, points, prefix):
    """One arc and side state over its grid points, one transient each, each written by wrdata.

    points is a list of (slew, load); the waveform of point k goes to the file {prefix}{k}."""
    vdd = corner.vdd
    first, last = (0, "{vdd}") if input_edge == "rise" else ("{vdd}", 0)
    nodes = {"VDD": "vdd", "VSS": "vss", pin: "in", output: "out", **held(levels, "vdd")}
    slew, load = points[0]
    lines = header(f"{netlist.cell} {pin} to {output}, input {input_edge}, {corner.label}",
                   corner, models, netlist.cell)
    lines += [f".param slew={slew:.6g} load={load:.6g} start={START:.6g}",
              "vdd vdd 0 {vdd}",
              "vss vss 0 0",
              f"vin in 0 pwl(0 {first} {{start}} {first} {{start+slew/{spice.RAMP_SHARE:g}}} {last})",
              f"x1 {' '.join(spice.port_nodes(netlist, nodes))} {netlist.cell}",
              "cload out 0 {load}",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames"]
    for index, (slew, load) in enumerate(points):
        lines += [f"alterparam slew={slew:.6g}",
                  f"alterparam load={load:.6g}",
                  "reset",
                  f"tran {PRINT_STEP:.6g} {stop_time(slew, load):.6g} 0 {max_step(slew):.6g}",
                  f"wrdata {prefix}{index} v(in) v(out) i(vdd)",
                  "destroy all"]
    lines += ["quit", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(netlist, corner, models, cases, slew, load):
    """Charge into each input on one ramp, for cases: [(pin, output, levels, edge)].

    Returns the deck and the measure names in the order of cases."""
    vdd = corner.vdd
    stop = START + spice.ramp_time(slew) + CAP_SETTLE
    lines = header(f"{netlist.cell} input capacitance, {corner.label}", corner, models, netlist.cell)
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0"]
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
    lines += spice.tran_end(PRINT_STEP, stop, max_step(slew))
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
