# Kit cell extraction tests

import os
import re

import pytest

from kadensemux import kitcells
from kadensemux.kitcells import KitCellError

# stand-in for signoff, writing a netlist for each cell in write
STAND_IN = """\
#!/bin/sh
echo "$@" > arguments.txt
mkdir -p build/extracted
for cell in {write}; do
  printf '.subckt %s A Y VDD VSS\\n.ends\\n' "$cell" > "build/extracted/$cell.spice"
done
echo "{message}"
exit {status}
"""


def stand_in(folder, write=kitcells.CELLS, status=0, message="extracted"):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "signoff"
    script.write_text(STAND_IN.format(write=" ".join(write), status=status, message=message))
    script.chmod(0o755)
    return str(script)


def test_extract_writes_every_netlist(tmp_path):
    print("extract: a signoff run that writes all three netlists gives their paths, for the named cells only")
    out = tmp_path / "kit"
    paths = kitcells.extract(["sg13g2_mux2_1"], out, stand_in(tmp_path / "bin"))
    assert paths == {"sg13g2_mux2_1": out / "build" / "extracted" / "sg13g2_mux2_1.spice"}
    assert paths["sg13g2_mux2_1"].read_text().startswith(".subckt sg13g2_mux2_1 ")
    assert (out / "arguments.txt").read_text().split() == ["extract", "kit_cells.toml", *kitcells.CELLS]
    configuration = (out / "kit_cells.toml").read_text()
    assert 'kit = "ihp-sg13g2"' in configuration and '"sg13g2_ebufn_2"' in configuration


def test_extract_found_on_path(tmp_path, monkeypatch):
    print("extract: the default signoff is taken from PATH")
    stand_in(tmp_path / "bin")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    paths = kitcells.extract(out=tmp_path / "kit")
    assert sorted(paths) == sorted(kitcells.CELLS)


def test_extract_without_netlist_fails(tmp_path):
    print("extract: a signoff run that exits 0 but writes no netlist must fail, naming the file")
    out = tmp_path / "kit"
    with pytest.raises(KitCellError,
                       match=re.escape(f"signoff extract wrote no {out}/build/extracted/sg13g2_inv_1.spice")):
        kitcells.extract(out=out, signoff=stand_in(tmp_path / "bin", write=()))


def test_extract_skipping_one_cell_fails_despite_stale_netlist(tmp_path):
    print("extract: a run that skips sg13g2_mux2_1 must fail even with an old netlist of it in place")
    out = tmp_path / "kit"
    extracted = out / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / "sg13g2_mux2_1.spice").write_text(".subckt sg13g2_mux2_1 old\n.ends\n")
    signoff = stand_in(tmp_path / "bin", write=("sg13g2_inv_1", "sg13g2_ebufn_2"))
    with pytest.raises(KitCellError, match=re.escape("wrote no") + ".*sg13g2_mux2_1.spice"):
        kitcells.extract(out=out, signoff=signoff)


def test_extract_nonzero_exit_fails(tmp_path):
    print("extract: a signoff run that writes every netlist but exits 3 must fail with its output")
    signoff = stand_in(tmp_path / "bin", status=3, message="LVS mismatch in sg13g2_ebufn_2")
    with pytest.raises(KitCellError, match="signoff extract failed:\nLVS mismatch in sg13g2_ebufn_2"):
        kitcells.extract(out=tmp_path / "kit", signoff=signoff)


def test_extract_reuses_netlists(tmp_path):
    print("extract: with all three netlists in place no signoff is needed")
    out = tmp_path / "kit"
    stand_in(tmp_path / "bin")
    kitcells.extract(out=out, signoff=str(tmp_path / "bin" / "signoff"))
    (out / "arguments.txt").unlink()
    paths = kitcells.extract(["sg13g2_inv_1"], out, signoff="no-signoff")
    assert paths == {"sg13g2_inv_1": out / "build" / "extracted" / "sg13g2_inv_1.spice"}
    assert not (out / "arguments.txt").exists()


def test_extract_missing_signoff_fails(tmp_path):
    print("extract: one netlist missing and no signoff to make it must fail, naming the cell")
    out = tmp_path / "kit"
    kitcells.extract(out=out, signoff=stand_in(tmp_path / "bin"))
    kitcells.netlist_path("sg13g2_ebufn_2", out).unlink()
    with pytest.raises(KitCellError, match="no extracted netlist for sg13g2_ebufn_2 .* no-signoff is not on PATH"):
        kitcells.extract(out=out, signoff="no-signoff")


def test_extract_unknown_cell_fails(tmp_path):
    print("extract: a kit cell outside the extracted set must fail before signoff runs")
    with pytest.raises(KitCellError, match="no extraction of sg13g2_nokit_1"):
        kitcells.extract(["sg13g2_inv_1", "sg13g2_nokit_1"], tmp_path / "kit", stand_in(tmp_path / "bin"))
    assert not (tmp_path / "kit").exists()
