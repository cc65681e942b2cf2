# Cell catalogue
#
# Pin order is the order of the CDL subcircuit, the LEF and the Verilog
# module; VDD and VSS follow the signal pins in the CDL and LEF.

import sys
from dataclasses import dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str          # input, output, inout


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str               # logic, tap, filler
    sites: int
    pins: tuple = ()
    function: dict = field(default_factory=dict)   # output pin -> Verilog expression
    three_state: dict = field(default_factory=dict)  # output pin -> enable expression
    nearest_kit_cell: str = ""

    @property
    def signal_names(self):
        return [pin.name for pin in self.pins]

    @property
    def port_names(self):
        return self.signal_names + ["VDD", "VSS"]


CELLS = {
    "INV_X1": Cell(
        name="INV_X1",
        kind="logic",
        sites=3,
        pins=(Pin("A", "input"), Pin("Y", "output")),
        function={"Y": "!A"},
        nearest_kit_cell="sg13g2_inv_1",
    ),
    "MUX2_X1": Cell(
        name="MUX2_X1",
        kind="logic",
        sites=9,
        pins=(Pin("D0", "input"), Pin("D1", "input"), Pin("S", "input"), Pin("Y", "output")),
        function={"Y": "S ? D1 : D0"},
        nearest_kit_cell="sg13g2_mux2_1",
    ),
    "EBUFN_X2": Cell(
        name="EBUFN_X2",
        kind="logic",
        sites=10,
        pins=(Pin("A", "input"), Pin("EN_N", "input"), Pin("Z", "output")),
        function={"Z": "A"},
        three_state={"Z": "!EN_N"},
        nearest_kit_cell="sg13g2_ebufn_2",
    ),
    "TAP": Cell(name="TAP", kind="tap", sites=2),
    "FILL1": Cell(name="FILL1", kind="filler", sites=1),
}

def get(name):
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"no cell '{name}' in the kadensemux catalogue") from None


def write_views(cells, make_text, error_type, out_dir, suffix):
    """Write one view a cell, or nothing when any cell fails; the error names every failing cell."""
    texts = {}
    errors = []
    for cell in cells:
        try:
            texts[cell.name] = make_text(cell)
        except error_type as error:
            errors.append(str(error))
    if errors:
        raise error_type("\n".join(errors))

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = out_dir / f"{name}{suffix}"
        path.write_text(text)
        written.append(path)
    return written


def run_writer(tool, names, produce, error_types):
    """Command-line body of a view writer: cells by name (all when none), then produce(cells)."""
    try:
        cells = [get(name) for name in names or CELLS]
    except KeyError as error:
        print(f"{tool}: error: {error.args[0]}", file=sys.stderr)
        return 1

    try:
        written = produce(cells)
    except error_types as error:
        for line in str(error).splitlines():
            print(f"{tool}: error: {line}", file=sys.stderr)
        return 1

    for path in written:
        print(f"{tool}: wrote {path}")
    return 0
