# Catalogue tests

import tomllib
from pathlib import Path

from kadensemux import catalog
from kadensemux.cells import build

ROOT = Path(__file__).resolve().parent.parent


def test_catalogue_equals_signoff_cells():
    print("catalogue: the cells of signoff/kadensemux.toml are the catalogue's, in its order")
    config = tomllib.loads((ROOT / "signoff" / "kadensemux.toml").read_text())
    assert config["library"]["cells"] == list(catalog.CELLS)


def test_catalogue_equals_generators():
    print("catalogue: every catalogue cell has a generator and every generator a catalogue cell")
    assert sorted(build.GENERATORS) == sorted(catalog.CELLS)


def test_drawn_cells_are_not_pending():
    print("catalogue: no plan:cell row of signoff/pending names a catalogue cell")
    rows = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.startswith("plan:cell:")]
    assert not [row for row in rows if row.removeprefix("plan:cell:") in catalog.CELLS]
