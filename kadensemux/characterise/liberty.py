# Liberty writer

import math

TIME_UNIT = 1e-9            # ns
CAP_UNIT = 1e-12            # pF
ENERGY_UNIT = 1e-12         # pJ, capacitance unit times volt squared
LEAKAGE_UNIT = 1e-12        # pW
PLACES = 6
TIMING_TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                 ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew"))
POWER_TABLES = (("rise_power", "rise"), ("fall_power", "fall"))
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")


class LibertyError(ValueError):
    pass


def fail(message):
    raise LibertyError(message)


def number(value, unit, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{what}: {value!r} is no finite number")
    return f"{value / unit:.{PLACES}g}"


def index_text(values, unit, what):
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        fail(f"{what}: the index must rise through at least two values")
    return ", ".join(number(value, unit, what) for value in values)


def table_lines(name, template, table, slews, loads, unit, what, positive=False):
    """One 2-D table group; a table that is not slews by loads of finite numbers fails."""
    if not isinstance(table, list) or len(table) != len(slews) \
            or any(not isinstance(row, list) or len(row) != len(loads) for row in table):
        fail(f"{what}: the table is not {len(slews)} by {len(loads)}")
    rows = []
    for row in table:
        for value in row:
            number(value, unit, what)
            if positive and value <= 0:
                fail(f"{what}: {value!r} is not positive")
        rows.append(", ".join(number(value, unit, what) for value in row))
    lines = [f"{name} ({template}) {{",
             f"  index_1 (\"{index_text(slews, TIME_UNIT, what)}\");",
             f"  index_2 (\"{index_text(loads, CAP_UNIT, what)}\");",
             "  values ( \\"]
    lines += [f"    \"{row}\"" + (", \\" if index < len(rows) - 1 else " \\") for index, row in enumerate(rows)]
    lines += ["  );", "}"]
    return lines


def indent(lines, depth=1):
    return ["  " * depth + line if line else line for line in lines]


def templates(cells):
    """Template names by grid, one pair a distinct grid."""
    grids = {}
    for cell in cells:
        grid = (tuple(cell["slews"]), tuple(cell["loads"]))
        if grid not in grids:
            grids[grid] = f"{len(grid[0])}x{len(grid[1])}_{len(grids) + 1}"
    return grids


def passive_lines(name, template, values, slews, what):
    """One 1-D power table over the slew index."""
    if not isinstance(values, list) or len(values) != len(slews):
        fail(f"{what}: the table does not hold {len(slews)} values")
    return [f"{name} ({template}) {{",
            f"  index_1 (\"{index_text(slews, TIME_UNIT, what)}\");",
            f"  values (\"{', '.join(number(value, ENERGY_UNIT, what) for value in values)}\");",
            "}"]


def passive_name(grid):
    """Name of the 1-D template of a grid: delay_7x7_1 goes with passive_7_1."""
    size, number = grid.split("_")
    return f"{size.split('x')[0]}_{number}"


def template_lines(grids):
    lines = []
    for (slews, loads), name in grids.items():
        for kind, first, second in (("lu_table_template", "input_net_transition", "total_output_net_capacitance"),
                                    ("power_lut_template", "input_transition_time", "total_output_net_capacitance")):
            prefix = "delay" if kind == "lu_table_template" else "energy"
            lines += [f"{kind} ({prefix}_{name}) {{",
                      f"  variable_1 : {first};",
                      f"  variable_2 : {second};",
                      f"  index_1 (\"{index_text(slews, TIME_UNIT, prefix + ' template')}\");",
                      f"  index_2 (\"{index_text(loads, CAP_UNIT, prefix + ' template')}\");",
                      "}"]
        lines += [f"power_lut_template (passive_{passive_name(name)}) {{",
                  "  variable_1 : input_transition_time;",
                  f"  index_1 (\"{index_text(slews, TIME_UNIT, 'passive template')}\");",
                  "}"]
    return lines


def arc_lines(cell, arc, grid):
    what = f"{cell['cell']} {arc['pin']} to {arc['output']}" + (f" when {arc['when']}" if arc["when"] else "")
    slews, loads = cell["slews"], cell["loads"]
    kind = arc.get("type", "combinational")
    if kind not in TIMING_TYPES:
        fail(f"{what}: unknown timing type {kind!r}")
    lines = ["timing () {",
             f"  related_pin : \"{arc['pin']}\";",
             f"  timing_sense : {arc['sense']};",
             f"  timing_type : {kind};"]
    if arc["when"]:
        lines += [f"  when : \"{arc['when']}\";", f"  sdf_cond : \"{arc['when']}\";"]
    for name, edge, quantity in TIMING_TABLES:
        lines += indent(table_lines(name, f"delay_{grid}", arc[edge][quantity], slews, loads, TIME_UNIT,
                                    f"{what} {name}", positive=quantity == "slew"))
    lines.append("}")

    # A disable moves no output, so its energy goes to the input pin
    if kind == "three_state_disable":
        return lines
    lines += ["internal_power () {", f"  related_pin : \"{arc['pin']}\";"]
    if arc["when"]:
        lines.append(f"  when : \"{arc['when']}\";")
    for name, edge in POWER_TABLES:
        lines += indent(table_lines(name, f"energy_{grid}", arc[edge]["energy"], slews, loads, ENERGY_UNIT,
                                    f"{what} {name}"))
    lines.append("}")
    return lines


def capacitance_lines(capacitance, what, depth):
    """The mean, rise and fall capacitance of a pin."""
    rise, fall = capacitance["rise"], capacitance["fall"]
    for value in (rise, fall):
        number(value, CAP_UNIT, f"{what} capacitance")
        if value <= 0:
            fail(f"{what}: capacitance {value!r} is not positive")
    return indent([f"capacitance : {number((rise + fall) / 2, CAP_UNIT, what)};",
                   f"rise_capacitance : {number(rise, CAP_UNIT, what)};",
                   f"fall_capacitance : {number(fall, CAP_UNIT, what)};"], depth // 2)


def cell_lines(cell, grids):
    name = cell["cell"]
    grid = grids[(tuple(cell["slews"]), tuple(cell["loads"]))]
    leakages = cell["leakage"]
    if not leakages:
        fail(f"{name}: no leakage state")
    values = [leakage["power"] for leakage in leakages]
    for value in values:
        number(value, LEAKAGE_UNIT, f"{name} leakage")
    lines = [f"cell ({name}) {{",
             f"  area : {number(cell['area'], 1, name + ' area')};",
             f"  cell_leakage_power : {number(sum(values) / len(values), LEAKAGE_UNIT, name + ' leakage')};"]
    for leakage in leakages:
        lines += ["  leakage_power () {",
                  f"    value : {number(leakage['power'], LEAKAGE_UNIT, name + ' leakage')};",
                  f"    when : \"{leakage['when']}\";",
                  "  }"]

    # input pins
    for pin, capacitance in cell["inputs"].items():
        lines += [f"  pin ({pin}) {{", "    direction : input;"]
        lines += capacitance_lines(capacitance, f"{name} {pin}", 4)
        lines.append(f"    max_transition : {number(max(cell['slews']), TIME_UNIT, name)};")
        for power in capacitance.get("power", []):
            lines += ["    internal_power () {", f"      when : \"{power['when']}\";"]
            edges = [(table, edge) for table, edge in POWER_TABLES if edge in power]
            if not edges:
                fail(f"{name} {pin}: a power group when {power['when']} holds no table")
            for table, edge in edges:
                lines += indent(passive_lines(table, f"passive_{passive_name(grid)}", power[edge], cell["slews"],
                                              f"{name} {pin} {table} when {power['when']}"), 3)
            lines.append("    }")
        lines.append("  }")

    # output pins with their arcs
    for output, data in cell["outputs"].items():
        lines += [f"  pin ({output}) {{",
                  "    direction : output;",
                  f"    function : \"{data['function']}\";"]
        if "three_state" in data:
            lines.append(f"    three_state : \"{data['three_state']}\";")
            lines += capacitance_lines(data["capacitance"], f"{name} {output}", 4)
        lines.append(f"    max_capacitance : {number(max(cell['loads']), CAP_UNIT, name)};")
        if not data["arcs"]:
            fail(f"{name} {output}: no arc")
        for arc in data["arcs"]:
            lines += indent(arc_lines(cell, arc, grid), 2)
        lines.append("  }")
    lines.append("}")
    return lines


def library_text(corner, cells, note):
    """Text of one Liberty library for corner from characterised cells (the cache records)."""
    if not cells:
        fail(f"{corner.name}: no cell to write")
    name = corner.liberty.removesuffix(".lib")
    conditions = name.removeprefix("kadensemux_")
    grids = templates(cells)
    lines = [f"/* {note} */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  time_unit : \"1ns\";",
             "  voltage_unit : \"1V\";",
             "  current_unit : \"1uA\";",
             "  leakage_power_unit : \"1pW\";",
             "  capacitive_load_unit (1,pf);",
             "  pulling_resistance_unit : \"1kohm\";",
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0;",
             "  default_input_pin_cap : 0;",
             "  default_output_pin_cap : 0;",
             "  in_place_swap_mode : match_footprint;"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;",
                  f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;",
                  f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["  slew_derate_from_library : 1;",
              "  nom_process : 1;",
              f"  nom_temperature : {corner.temp:g};",
              f"  nom_voltage : {corner.vdd:g};",
              f"  operating_conditions ({conditions}) {{",
              "    process : 1;",
              f"    temperature : {corner.temp:g};",
              f"    voltage : {corner.vdd:g};",
              "  }",
              f"  default_operating_conditions : {conditions};"]
    lines += indent(template_lines(grids))
    for cell in cells:
        lines += indent(cell_lines(cell, grids))
    lines.append("}")
    return "\n".join(lines) + "\n"
