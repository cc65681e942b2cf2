# Liberty reading through liberty-parser

import math
from pathlib import Path


class LibertyFileError(ValueError):
    pass


def fail(message):
    raise LibertyFileError(message)


def unwrap(value):
    return getattr(value, "value", value)


def read(path, cells=None):
    """The library group of a Liberty file, holding only the named cells when cells is given."""
    try:
        from liberty.parser import LibertyParser
    except ImportError:
        fail("the Python package liberty-parser is missing (pip install -e . in the venv)")
    path = Path(path)
    if not path.is_file():
        fail(f"Liberty file missing: {path}")
    parser = LibertyParser()
    if cells is not None:
        parser.set_cell_name_filter(lambda name: name in cells)
    try:
        return parser.parse_liberty(path.read_text())
    except Exception as error:
        fail(f"{path}: Liberty not readable: {error}")


def has_cell(library, cell):
    return len(library.get_groups("cell", cell)) == 1


def pin(library, cell, name):
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        fail(f"Liberty has no cell {cell}")
    pins = cells[0].get_groups("pin", name)
    if len(pins) != 1:
        fail(f"Liberty cell {cell} has no pin {name}")
    return pins[0]


def leakage_groups(library, cell):
    """Every leakage_power group of a cell as (when or None, value in the library's unit)."""
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        fail(f"Liberty has no cell {cell}")
    groups = []
    for group in cells[0].get_groups("leakage_power"):
        when = unwrap(group.get("when"))
        try:
            value = float(unwrap(group.get("value")))
        except (TypeError, ValueError):
            fail(f"Liberty {cell} leakage_power when {when} has no number")
        if not math.isfinite(value):
            fail(f"Liberty {cell} leakage_power when {when} is {value}")
        groups.append((None if when is None else str(when), value))
    return groups


def timing_type(group):
    return unwrap(group.get("timing_type")) or "combinational"


def timing_group(library, cell, output, related, kind="combinational"):
    """The one unconditional timing group of output from related, of timing type kind."""
    groups = [group for group in pin(library, cell, output).get_groups("timing")
              if unwrap(group.get("related_pin")) == related and group.get("when") is None
              and timing_type(group) == kind]
    if len(groups) != 1:
        fail(f"Liberty arc {cell} {related}->{output}: found {len(groups)} unconditional {kind} timing groups, "
             f"expected 1")
    return groups[0]


def grid_value(group, table, row, column):
    """A table's value at one grid point, with the index values of that point."""
    tables = group.get_groups(table)
    if len(tables) != 1:
        fail(f"Liberty timing group of {unwrap(group.get('related_pin'))} has no single {table} table")
    # Only tables that carry their own indexes are read, as every file of the project and the kit writes them.
    for number in (1, 2):
        if f"index_{number}" not in tables[0]:
            fail(f"Liberty {table} table of {unwrap(group.get('related_pin'))} has no index_{number} of its own")
    if "values" not in tables[0]:
        fail(f"Liberty {table} table of {unwrap(group.get('related_pin'))} has no values")

    # read values and indexes as numbers
    try:
        values = tables[0].get_array("values")
        indexes = [[float(value) for value in tables[0].get_array(f"index_{number}").flatten()] for number in (1, 2)]
    except ValueError as error:
        fail(f"Liberty {table} table of {unwrap(group.get('related_pin'))} is not a grid of numbers: {error}")
    if values.shape != (len(indexes[0]), len(indexes[1])):
        fail(f"Liberty {table} table has {values.shape} values for indexes of {len(indexes[0])} and {len(indexes[1])}")
    if not (0 <= row < len(indexes[0]) and 0 <= column < len(indexes[1])):
        fail(f"Liberty {table} table has no grid point ({row}, {column})")
    value = float(values[row][column])
    if not math.isfinite(value):
        fail(f"Liberty {table} table of {unwrap(group.get('related_pin'))} has {value} at ({row}, {column})")
    return value, indexes[0][row], indexes[1][column]
