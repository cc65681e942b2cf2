# Verilog model writer

import argparse
import re
import sys
from pathlib import Path

from kadensemux import catalog, corners, libertyfile, template

GENERATOR = "kadensemux/verilog.py"
SOURCE = "kadensemux/catalog.py"
LIBERTY = template.ROOT / "lib" / corners.get("tt").liberty
SPECIFY_POINT = (2, 2)      # slew and load index of the delays
TIMESCALE = "1ns/1ps"
DRIVING = ("output", "inout")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TOKEN = re.compile(rf"1'b[01]|{IDENTIFIER.pattern}|[!~&|^?:()]")
CONSTANTS = ("1'b0", "1'b1")
BINARY = ("|", "^", "&")    # loosest first, as in Verilog
OPERATORS = {"|": "or", "^": "xor", "&": "and"}
LIBERTY_OPERATORS = {"or": "|", "xor": "^", "and": "&"}


class VerilogError(Exception):
    pass


class ExpressionError(ValueError):
    pass


class Parser:
    """Strict parser of the expressions the cells use.

    parse() returns a tree of tuples: ("name", pin), ("const", 0 or 1),
    ("not", x), ("or" | "xor" | "and", x, y) and ("if", condition, x, y).
    """

    def __init__(self, expression):
        if not isinstance(expression, str):
            raise ExpressionError(f"{expression!r} is no string")
        self.tokens = []
        self.index = 0
        self.names = set()

        # split into tokens
        position = 0
        while position < len(expression):
            if expression[position].isspace():
                position += 1
                continue
            match = TOKEN.match(expression, position)
            if not match:
                raise ExpressionError(f"unexpected '{expression[position]}' at column {position + 1}")
            self.tokens.append((match.group(), position))
            position = match.end()

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def where(self):
        if self.index < len(self.tokens):
            token, position = self.tokens[self.index]
            return f"'{token}' at column {position + 1}"
        return "the end"

    def take(self, expected=None):
        token = self.peek()
        if expected is not None and token != expected:
            raise ExpressionError(f"expected '{expected}' but found {self.where()}")
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ExpressionError("the expression is empty")
        tree = self.conditional()
        if self.peek() is not None:
            raise ExpressionError(f"unexpected {self.where()}")
        return tree

    def conditional(self):
        condition = self.binary(0)
        if self.peek() != "?":
            return condition
        self.take()
        chosen = self.conditional()
        self.take(":")
        other = self.conditional()
        return ("if", condition, chosen, other)

    def binary(self, level):
        if level == len(BINARY):
            return self.unary()
        tree = self.binary(level + 1)
        while self.peek() == BINARY[level]:
            self.take()
            tree = (OPERATORS[BINARY[level]], tree, self.binary(level + 1))
        return tree

    def unary(self):
        if self.peek() in ("!", "~"):
            self.take()
            return ("not", self.unary())
        token = self.peek()
        if token == "(":
            self.take()
            tree = self.conditional()
            self.take(")")
            return tree
        if token in CONSTANTS:
            self.take()
            return ("const", CONSTANTS.index(token))
        if token is not None and IDENTIFIER.fullmatch(token):
            self.names.add(self.take())
            return ("name", token)
        raise ExpressionError(f"expected a name, a constant or '(' but found {self.where()}")


def names(expression):
    """Return the names an expression reads, or raise ExpressionError."""
    parser = Parser(expression)
    parser.parse()
    return parser.names


def tree(expression):
    return Parser(expression).parse()


def evaluate(expression, levels):
    """Value 0 or 1 of an expression for levels, a map of pin name to 0 or 1."""
    def value(node):
        kind = node[0]
        if kind == "name":
            if node[1] not in levels:
                raise ExpressionError(f"no level is given for {node[1]}")
            return 1 if levels[node[1]] else 0
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - value(node[1])
        if kind == "if":
            return value(node[2]) if value(node[1]) else value(node[3])
        left, right = value(node[1]), value(node[2])
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]
    return value(tree(expression))


def liberty_function(expression):
    """The expression in Liberty's syntax, with a condition c ? x : y written as (c&x)|(!c&y)."""
    def text(node):
        kind = node[0]
        if kind == "name":
            return node[1]
        if kind == "const":
            return str(node[1])
        if kind == "not":
            return f"!{text(node[1])}"
        if kind == "if":
            condition = text(node[1])
            return f"(({condition}&{text(node[2])})|(!{condition}&{text(node[3])}))"
        return f"({text(node[1])}{LIBERTY_OPERATORS[kind]}{text(node[2])})"
    return text(tree(expression))


def check(cell):
    directions = {pin.name: pin.direction for pin in cell.pins}
    problems = []

    # check driven pins
    for output in sorted(set(cell.function) | set(cell.three_state)):
        if directions.get(output) not in DRIVING:
            problems.append(f"{output} is given a function but is no output or inout pin")
    for output in cell.three_state:
        if output not in cell.function:
            problems.append(f"three-state output {output} has no function")
    for pin in cell.pins:
        if pin.direction == "output" and pin.name not in cell.function:
            problems.append(f"output {pin.name} has no function")

    # check expressions
    for label, table in (("function", cell.function), ("enable", cell.three_state)):
        for output, expression in table.items():
            try:
                used = names(expression)
            except ExpressionError as error:
                problems.append(f"{label} of {output} ({expression}) does not parse: {error}")
                continue
            for name in sorted(used):
                if name not in directions:
                    problems.append(f"{label} of {output} ({expression}) uses {name}, "
                                    "which is no pin of the cell")

    if problems:
        raise VerilogError("\n".join(f"{cell.name}: {problem}" for problem in problems))


def declarations(cell):
    return [f"  {pin.direction} {pin.name};" for pin in cell.pins]


def logic(cell):
    # Drive each output through a gate primitive, which reads a floating input as x. A
    # continuous assignment would pass a z through the conditional operator, so a floating
    # data input would look like a driver that is off and hide contention on a bus.
    lines = []
    for pin in cell.pins:
        if pin.name not in cell.function:
            continue
        value = cell.function[pin.name]
        if pin.name in cell.three_state:
            lines.append(f"  bufif1 ({pin.name}, {value}, {cell.three_state[pin.name]});")
        else:
            lines.append(f"  buf ({pin.name}, {value});")
    return lines


def delay_text(value):
    return f"{value:.3f}"


def three_state_path(library, cell, output, pin):
    """A path of six delays (01, 10, 0z, z1, 1z, z0) from an enable pin. The enable pin moves the
    output only to and from z, so 01 and 10 take the enable's z1 and z0."""
    delays = {}
    for kind in ("three_state_enable", "three_state_disable"):
        group = libertyfile.timing_group(library, cell.name, output, pin, kind)
        for table in ("cell_rise", "cell_fall"):
            delays[kind, table] = delay_text(libertyfile.grid_value(group, table, *SPECIFY_POINT)[0])
    rise, fall = delays["three_state_enable", "cell_rise"], delays["three_state_enable", "cell_fall"]
    off_low, off_high = delays["three_state_disable", "cell_rise"], delays["three_state_disable", "cell_fall"]
    return f"    ({pin} => {output}) = ({rise}, {fall}, {off_low}, {rise}, {off_high}, {fall});"


def timing(cell, library):
    """Lines of the specify block, one path a related pin, read from the library at the grid point SPECIFY_POINT."""
    if library is None or not cell.function or not libertyfile.has_cell(library, cell.name):
        return []
    lines = []
    for output in cell.function:
        related = sorted({libertyfile.unwrap(group.get("related_pin"))
                          for group in libertyfile.pin(library, cell.name, output).get_groups("timing")},
                         key=cell.signal_names.index)
        if not related:
            raise VerilogError(f"{cell.name}: Liberty gives {output} no timing group")
        for pin in related:
            if output in cell.three_state and pin in names(cell.three_state[output]):
                lines.append(three_state_path(library, cell, output, pin))
                continue
            group = libertyfile.timing_group(library, cell.name, output, pin)
            rise, slew, load = libertyfile.grid_value(group, "cell_rise", *SPECIFY_POINT)
            fall, _, _ = libertyfile.grid_value(group, "cell_fall", *SPECIFY_POINT)
            lines.append(f"    ({pin} => {output}) = ({delay_text(rise)}, {delay_text(fall)});")
    return ["  // delays at an input slew of "
            f"{slew:g} ns and a load of {load:g} pF",
            "  specify", *lines, "  endspecify"]


def module_text(cell, library=None, liberty_name=None):
    """Verilog model of cell, with specify delays from library when it holds the cell."""
    check(cell)
    specify = timing(cell, library)
    source = f"{SOURCE} and {liberty_name}" if specify else SOURCE
    lines = [
        f"// Generated by {GENERATOR} from {source}.",
        "// Edit the generator, not this file, and run make views.",
        "",
        f"`timescale {TIMESCALE}",
        "`celldefine",
        f"module {cell.name} ({', '.join(cell.signal_names)});",
    ]

    # join the non-empty sections
    sections = [section for section in (declarations(cell), logic(cell), specify) if section]
    for index, section in enumerate(sections):
        if index:
            lines.append("")
        lines += section

    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write(cells, out_dir, liberty_path=LIBERTY):
    """Write one model a cell, or nothing when any cell fails."""
    try:
        library = libertyfile.read(liberty_path, {cell.name for cell in cells})
    except libertyfile.LibertyFileError as error:
        raise VerilogError(str(error)) from None
    name = Path(liberty_path).resolve()
    name = name.relative_to(template.ROOT) if name.is_relative_to(template.ROOT) else name

    def text(cell):
        try:
            return module_text(cell, library, name)
        except libertyfile.LibertyFileError as error:
            raise VerilogError(f"{cell.name}: {error}") from None
    return catalog.write_views(cells, text, VerilogError, out_dir, ".v")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kadensemux.verilog",
        description="Write the Verilog models of the kadensemux cells.")
    parser.add_argument("--out", type=Path, default=template.ROOT / "build" / "verilog",
                        help="folder for the Verilog files")
    parser.add_argument("--liberty", type=Path, default=LIBERTY,
                        help="typical Liberty file the specify delays are read from")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells to write (default: the whole catalogue)")
    args = parser.parse_args(argv)
    return catalog.run_writer("verilog", args.cells, lambda cells: write(cells, args.out, args.liberty), VerilogError)


if __name__ == "__main__":
    sys.exit(main())
