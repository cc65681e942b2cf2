# GDS writer for the row cells

import argparse
import sys
from pathlib import Path

import klayout.db as db

from kadensemux import catalog, rules
from kadensemux.cells import ebuf, fill, inv, mux, tap

GENERATORS = {
    "INV_X1": inv.build,
    "MUX2_X1": mux.build,
    "EBUFN_X2": ebuf.build,
    "TAP": tap.build,
    "FILL1": fill.build,
}


def build_cell(name):
    if name not in GENERATORS:
        raise KeyError(f"no generator for cell '{name}'")
    layout = db.Layout()
    layout.dbu = rules.DBU
    GENERATORS[name](layout, name)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS of the row cells.")
    parser.add_argument("--out", default="build/gds", help="output folder")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every catalogue cell)")
    args = parser.parse_args(argv)

    names = args.cells or list(catalog.CELLS)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        try:
            layout = build_cell(name)
        except (KeyError, ValueError) as error:
            print(f"gds: {name}: {error}", file=sys.stderr)
            return 1
        path = out / f"{name}.gds"
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(path), options)
        print(f"gds: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
