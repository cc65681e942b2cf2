# Verilog model writer

import argparse
import re
import sys
from pathlib import Path

from kadensemux import catalog, template

GENERATOR = "kadensemux/verilog.py"
SOURCE = "kadensemux/catalog.py"
TIMESCALE = "1ns/1ps"
DRIVING = ("output", "inout")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TOKEN = re.compile(rf"1'b[01]|{IDENTIFIER.pattern}|[!~&|^?:()]")
CONSTANTS = ("1'b0", "1'b1")
BINARY = ("|", "^", "&")    # loosest first, as in Verilog


class VerilogError(Exception):
    pass


class ExpressionError(ValueError):
    pass


class Parser:
    """Strict parser of the expressions the cells use, returning the names read."""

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
        self.conditional()
        if self.peek() is not None:
            raise ExpressionError(f"unexpected {self.where()}")
        return self.names

    def conditional(self):
        self.binary(0)
        if self.peek() == "?":
            self.take()
            self.conditional()
            self.take(":")
            self.conditional()

    def binary(self, level):
        if level == len(BINARY):
            self.unary()
            return
        self.binary(level + 1)
        while self.peek() == BINARY[level]:
            self.take()
            self.binary(level + 1)

    def unary(self):
        if self.peek() in ("!", "~"):
            self.take()
            self.unary()
            return
        token = self.peek()
        if token == "(":
            self.take()
            self.conditional()
            self.take(")")
        elif token in CONSTANTS:
            self.take()
        elif token is not None and IDENTIFIER.fullmatch(token):
            self.names.add(self.take())
        else:
            raise ExpressionError(f"expected a name, a constant or '(' but found {self.where()}")


def names(expression):
    """Return the names an expression reads, or raise ExpressionError."""
    return Parser(expression).parse()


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
    lines = []
    for pin in cell.pins:
        if pin.name not in cell.function:
            continue
        value = cell.function[pin.name]
        if pin.name in cell.three_state:
            value = f"({cell.three_state[pin.name]}) ? ({value}) : 1'bz"
        lines.append(f"  assign {pin.name} = {value};")
    return lines


def timing(cell):
    """Return the lines of the specify block."""
    return []


def module_text(cell):
    check(cell)
    lines = [
        f"// Generated by {GENERATOR} from {SOURCE}.",
        "// Edit the generator, not this file, and run make views.",
        "",
        f"`timescale {TIMESCALE}",
        "`celldefine",
        f"module {cell.name} ({', '.join(cell.signal_names)});",
    ]

    # join the non-empty sections
    sections = [section for section in (declarations(cell), logic(cell), timing(cell)) if section]
    for index, section in enumerate(sections):
        if index:
            lines.append("")
        lines += section

    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write(cells, out_dir):
    """Write one model a cell, or nothing when any cell fails."""
    return catalog.write_views(cells, module_text, VerilogError, out_dir, ".v")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kadensemux.verilog",
        description="Write the Verilog models of the kadensemux cells.")
    parser.add_argument("--out", type=Path, default=template.ROOT / "build" / "verilog",
                        help="folder for the Verilog files")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells to write (default: the whole catalogue)")
    args = parser.parse_args(argv)
    return catalog.run_writer("verilog", args.cells, lambda cells: write(cells, args.out), VerilogError)


if __name__ == "__main__":
    sys.exit(main())
