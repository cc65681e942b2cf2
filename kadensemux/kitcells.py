# Kit cells extracted by signoff

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "kit"
CELLS = ("sg13g2_inv_1", "sg13g2_mux2_1", "sg13g2_ebufn_2")
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"


class KitCellError(RuntimeError):
    pass


def netlist_path(cell, out=OUT):
    return out / "build" / "extracted" / f"{cell}.spice"


def extract(cells=CELLS, out=OUT, signoff="signoff"):
    """Extracted netlists of the kit's cells by name, made by signoff extract where missing."""
    unknown = [cell for cell in cells if cell not in CELLS]
    if unknown:
        raise KitCellError(f"no extraction of {', '.join(unknown)}, only of {', '.join(CELLS)}")
    missing = [cell for cell in CELLS if not netlist_path(cell, out).is_file()]
    if not missing:
        print(f"kit netlists: reusing {out / 'build' / 'extracted'}")
        return {cell: netlist_path(cell, out) for cell in cells}

    # write a scratch configuration for the kit's own layouts
    if shutil.which(signoff) is None:
        raise KitCellError(f"no extracted netlist for {', '.join(missing)} in {out}, "
                           f"and {signoff} is not on PATH to make one")
    out.mkdir(parents=True, exist_ok=True)
    names = ", ".join(f'"{cell}"' for cell in CELLS)
    (out / "kit_cells.toml").write_text(
        'kind = "cells"\n'
        'kit = "ihp-sg13g2"\n'
        "[library]\n"
        f"cells = [{names}]\n"
        f'layout = "{STDCELL}/gds/sg13g2_stdcell.gds"\n'
        f'schematic = "{STDCELL}/spice/sg13g2_stdcell.spice"\n'
    )

    # Remove the old netlists first, so a cell that the run skips can't pass on a stale file.
    for cell in CELLS:
        netlist_path(cell, out).unlink(missing_ok=True)

    # extract every kit cell in one run
    command = [signoff, "extract", "kit_cells.toml", *CELLS]
    print(f"kit netlists: running {' '.join(command)} in {out}")
    result = subprocess.run(command, cwd=out, capture_output=True, text=True)
    if result.returncode != 0:
        raise KitCellError(f"signoff extract failed:\n{result.stdout}{result.stderr}")
    for cell in CELLS:
        if not netlist_path(cell, out).is_file():
            raise KitCellError(f"signoff extract wrote no {netlist_path(cell, out)}")
    return {cell: netlist_path(cell, out) for cell in cells}
