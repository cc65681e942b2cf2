# Row cell and view agreement tests

import re
from pathlib import Path

import klayout.db as db
import pytest

from kadensemux import catalog, rules
from kadensemux.cells import build, row

ROOT = Path(__file__).resolve().parent.parent


def cdl_ports(name):
    text = (ROOT / "cells" / f"{name}.cdl").read_text()
    match = re.search(rf"^\.SUBCKT\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"cells/{name}.cdl has no .SUBCKT {name}"
    return match.group(1).split()


def lef_pins(name):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    return re.findall(r"^  PIN (\S+)$", text, re.MULTILINE)


def verilog_ports(name):
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    match = re.search(rf"^module\s+{name}\s*\((.*?)\)\s*;", text, re.MULTILINE | re.DOTALL)
    assert match, f"verilog/{name}.v has no module {name}"
    return [port.strip() for port in match.group(1).split(",") if port.strip()]


@pytest.mark.parametrize("name", sorted(catalog.CELLS))
def test_ports_agree(name):
    print(f"views: {name} has the same ports in its CDL, LEF and Verilog")
    cell = catalog.get(name)
    assert cdl_ports(name) == cell.port_names
    assert lef_pins(name) == cell.port_names
    assert verilog_ports(name) == cell.signal_names


@pytest.mark.parametrize("name", sorted(catalog.CELLS))
def test_generator_builds(name):
    print(f"gds: {name} builds with its labels on Metal1 and its width in sites")
    layout = build.build_cell(name)
    cell = layout.cell(name)
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("prBoundary"))))
    assert boundary.bbox().width() == round(catalog.get(name).sites * 480)
    texts = [shape.text.string for shape in cell.shapes(layout.layer(*rules.layer("Metal1.text"))).each()]
    assert sorted(texts) == sorted(catalog.get(name).port_names)
    assert db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("nBuLay")))).is_empty()


def frame(name="INV_X1"):
    layout = db.Layout()
    layout.dbu = rules.DBU
    cell = row.RowCell(layout, catalog.get(name))
    cell.frame()
    return cell


def wired_frame(a_left, a_label_y=1.68):
    """INV_X1 frame with an A pad starting at a_left and a Y pad on its landing."""
    cell = frame()
    cell.wire("A", a_left, 1.575, 0.60, 1.785)
    cell.wire("Y", 0.70, 0.60, 1.345, 1.785)
    cell.pin("A", 0.40, a_label_y)
    cell.pin("Y", 1.00, 1.68)
    return cell


LANDING_LEFT = 0.24 - rules.V1_a / 2 - rules.V1_c1


def test_pin_without_landing_fails():
    print("gds: a pin whose Metal1 misses every Metal2 track by 5 nm must fail")
    cell = wired_frame(LANDING_LEFT + 0.005)
    with pytest.raises(row.LayoutError, match="pin A has no Via1 landing"):
        cell.finish()


def test_pin_with_landing_passes():
    print("gds: the same pad at the exact landing size passes")
    wired_frame(LANDING_LEFT).finish()


def test_label_off_metal_fails():
    print("gds: a label placed off its net's Metal1 must fail")
    cell = wired_frame(LANDING_LEFT, a_label_y=2.50)
    with pytest.raises(row.LayoutError, match="label A"):
        cell.finish()


def test_missing_label_fails():
    print("gds: a port without a label must fail")
    cell = frame()
    cell.wire("A", 0.095, 1.575, 0.60, 1.785)
    cell.pin("A", 0.40, 1.68)
    with pytest.raises(row.LayoutError, match="port Y has no label"):
        cell.finish()
