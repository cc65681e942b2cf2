# Row cell tests

import klayout.db as db
import pytest

from kadensemux import catalog, pcells, rules, template
from kadensemux.cells import build, ebuf, inv, mux, row, tap


ROW = template.load()
STEP = rules.GRID


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer(name)))).merged()


@pytest.mark.parametrize("name", sorted(catalog.CELLS))
def test_generator_builds(name):
    print(f"gds: {name} builds with its labels on Metal1 and its width in sites")
    layout = build.build_cell(name)
    cell = layout.cell(name)
    width = region(layout, cell, "prBoundary").bbox().width()
    assert width == pcells.to_dbu(ROW.cell_width(catalog.get(name).sites))
    texts = [shape.text.string for shape in cell.shapes(layout.layer(*rules.layer("Metal1.text"))).each()]
    assert sorted(texts) == sorted(catalog.get(name).port_names)
    assert region(layout, cell, "nBuLay").is_empty()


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


@pytest.mark.parametrize("net,passes", [("n_mid", True), ("mid", False)])
def test_inner_net_prefix(net, passes):
    print(f"gds: an inner net named {net} {'passes' if passes else 'must fail'}")
    cell = wired_frame(LANDING_LEFT)
    cell.wire(net, 0.70, 2.40, 1.00, 2.60)
    if passes:
        cell.finish()
    else:
        with pytest.raises(row.LayoutError, match=f"net {net} is no port, and inner nets must start with n_"):
            cell.finish()

# each case draws one shape exactly at a keep-out and one grid step into it
KEEPOUTS = [
    ("Activ", "left", ROW.side_activ),
    ("Activ", "right", ROW.side_activ),
    ("Activ", "bottom", ROW.end_activ),
    ("Activ", "top", ROW.end_activ),
    ("GatPoly", "left", ROW.side_gatpoly),
    ("GatPoly", "top", ROW.end_gatpoly),
    ("GatPoly", "bottom", ROW.end_gatpoly),
    ("Metal1", "left", ROW.side_metal1),
    ("Metal1", "right", ROW.side_metal1),
]


def keepout_frame(layer, side, margin):
    cell = wired_frame(LANDING_LEFT)
    width, height = cell.width, cell.height
    x1, y1, x2, y2 = 0.60, 2.40, 0.80, 2.60
    if side == "left":
        x1 = margin
    elif side == "right":
        x2 = width - margin
    elif side == "bottom":
        y1, y2 = margin, 0.40
    else:
        y1, y2 = height - 0.40, height - margin
    if layer == "Metal1":
        cell.wire("n_edge", x1, y1, x2, y2)
    else:
        cell.draw.rect(layer, x1, y1, x2, y2)
    return cell


@pytest.mark.parametrize("layer,side,margin", KEEPOUTS)
def test_keepout_at_limit_passes(layer, side, margin):
    print(f"gds: {layer} exactly {margin} um from the {side} edge passes")
    keepout_frame(layer, side, margin).finish()


@pytest.mark.parametrize("layer,side,margin", KEEPOUTS)
def test_keepout_past_limit_fails(layer, side, margin):
    print(f"gds: {layer} one grid step inside the {side} keep-out must fail")
    cell = keepout_frame(layer, side, round(margin - STEP, 6))
    with pytest.raises(row.LayoutError, match=f"{layer} reaches into the cell's keep-out"):
        cell.finish()


def test_narrow_stack_outside_strip_fails():
    print("gds: a 0.22 um NMOS whose widened diffusion passes the strip top by 5 nm must fail")
    cell = frame()
    stack = pcells.Stack("nmos", 0.22, [0.13])
    top = ROW.nmos_top_max - (2 * rules.Cnt_c + rules.Cnt_a)
    cell.stack(stack, 0.40, top, "MN")
    with pytest.raises(row.LayoutError, match="nmos stack MX of w = 0.22 um spans"):
        cell.stack(stack, 0.40, round(top + STEP, 6), "MX")


def test_pmos_under_strip_fails():
    print("gds: a PMOS one grid step under the strip bottom must fail")
    cell = frame()
    stack = pcells.Stack("pmos", 1.12, [0.13])
    cell.stack(stack, 0.40, ROW.pmos_bottom_min, "MP")
    with pytest.raises(row.LayoutError, match="pmos stack MQ of w = 1.12 um spans"):
        cell.stack(stack, 0.40, round(ROW.pmos_bottom_min - STEP, 6), "MQ")


def moved_template(tmp_path, shift):
    """The committed template with the NWell and pSD edges and both device strips moved up."""
    text = template.TEMPLATE_PATH.read_text()
    values = {"edge_y = 1.56 ": ROW.nwell_edge_y, "nmos_top_max = 1.25": ROW.nmos_top_max,
              "pmos_bottom_min = 1.87": ROW.pmos_bottom_min}
    for old, value in values.items():
        assert text.count(old) >= 1, f"fixture line '{old}' is gone from the template"
        text = text.replace(old, old.replace(f"{value:.2f}", f"{value + shift:.2f}"))
    path = tmp_path / "row_template.toml"
    path.write_text(text)
    return template.load(path)


def test_devices_follow_template(tmp_path):
    print("gds: INV_X1 and TAP move their devices and ties with the template's edges")
    moved = moved_template(tmp_path, 0.10)
    assert moved.psd_edge_y == moved.nwell_edge_y == 1.66

    layout = db.Layout()
    layout.dbu = rules.DBU
    inverter = inv.build(layout, "INV_X1", moved)
    active = region(layout, inverter, "Activ") & region(layout, inverter, "NWell")
    assert active.bbox().bottom == pcells.to_dbu(moved.pmos_bottom_min)
    nmos = region(layout, inverter, "Activ") - region(layout, inverter, "NWell")
    assert nmos.bbox().top == pcells.to_dbu(moved.nmos_top_max)

    cell = tap.build(layout, "TAP", moved)
    ntap = region(layout, cell, "Activ") & region(layout, cell, "NWell")
    assert ntap.bbox().bottom == pcells.to_dbu(moved.nwell_edge_y + rules.NW_e)
    psd = region(layout, cell, "pSD")
    assert psd.bbox().top == pcells.to_dbu(moved.psd_edge_y - rules.pSD_b)


def test_pmos_beside_tap_keeps_psd_enclosure():
    print("gds: a PMOS one grid step closer to the side than pSD.c must fail, since a TAP beside it has no pSD")
    cell = frame()
    stack = pcells.Stack("pmos", 1.12, [0.13])
    assert cell.pmos_side == rules.pSD_c
    cell.stack(stack, cell.pmos_side, ROW.pmos_bottom_min, "MP")
    with pytest.raises(row.LayoutError, match="pmos stack MQ of w = 1.12 um spans"):
        cell.stack(stack, round(cell.pmos_side - STEP, 6), ROW.pmos_bottom_min, "MQ")


@pytest.mark.parametrize("name,counts", [
    ("MUX2_X1", {"D0": 2, "D1": 2, "S": 2, "Y": 1}),
    ("EBUFN_X2", {"A": 2, "EN_N": 2, "Z": 2}),
])
def test_pin_landings(monkeypatch, name, counts):
    print(f"gds: {name} pins land on {counts} Metal2 tracks")
    captured = {}
    original = row.RowCell.finish

    def count_then_finish(self):
        captured.update({pin: len(self.via_landings(pin)) for pin in counts})
        return original(self)

    monkeypatch.setattr(row.RowCell, "finish", count_then_finish)
    build.build_cell(name)
    assert captured == counts


@pytest.mark.parametrize("module,name,device", [
    (mux, "MUX2_X1", "MN_SEL"),
    (mux, "MUX2_X1", "MP_OUT"),
])
def test_strip_takes_one_width(monkeypatch, module, name, device):
    print(f"gds: {name} with {device} one grid step wider than its strip must fail")
    sizes = dict(module.SIZES[name])
    width, length, reason = sizes[device]
    sizes[device] = (round(width + STEP, 6), length, reason)
    monkeypatch.setitem(module.SIZES, name, sizes)
    with pytest.raises(row.LayoutError, match="strip takes one width"):
        build.build_cell(name)


@pytest.mark.parametrize("device,width,message", [
    ("MN_STAGE", 0.77, None),
    ("MN_STAGE", 0.775, "leave no end caps"),
    ("MN_STAGE", 0.69, None),
    ("MN_STAGE", 0.685, "holds no inner strap"),
    ("MP_STAGE", 1.19, None),
    ("MP_STAGE", 1.195, "leave no end caps"),
    ("MP_STAGE", 1.03, None),
    ("MP_STAGE", 1.025, "holds no inner strap"),
    ("MN_EN", 0.77, None),
    ("MN_EN", 0.775, "GatPoly reaches into the cell's keep-out"),
    ("MP_A", 1.19, None),
    ("MP_A", 1.195, "GatPoly reaches into the cell's keep-out"),
])
def test_ebuf_width_limits(monkeypatch, device, width, message):
    verdict = "builds" if message is None else "must fail"
    print(f"gds: EBUFN_X2 with {device} of {width} um {verdict}")
    sizes = dict(ebuf.SIZES["EBUFN_X2"])
    _, length, reason = sizes[device]
    sizes[device] = (width, length, reason)
    monkeypatch.setitem(ebuf.SIZES, "EBUFN_X2", sizes)
    if message is None:
        build.build_cell("EBUFN_X2")
    else:
        with pytest.raises(row.LayoutError, match=message):
            build.build_cell("EBUFN_X2")


def test_ebuf_takes_one_length(monkeypatch):
    print("gds: EBUFN_X2 with MN_EN one grid step longer than 0.13 um must fail")
    sizes = dict(ebuf.SIZES["EBUFN_X2"])
    width, length, reason = sizes["MN_EN"]
    sizes["MN_EN"] = (width, round(length + STEP, 6), reason)
    monkeypatch.setitem(ebuf.SIZES, "EBUFN_X2", sizes)
    with pytest.raises(row.LayoutError, match="every device takes l = 0.13"):
        build.build_cell("EBUFN_X2")


@pytest.mark.parametrize("shift,passes", [(0.03, True), (0.04, False)])
def test_mux_gap_rows_inside_strips(tmp_path, shift, passes):
    print(f"gds: MUX2_X1 with the PMOS strip bottom moved up {shift} um {'passes' if passes else 'must fail'}")
    moved = moved_template(tmp_path, shift)
    layout = db.Layout()
    layout.dbu = rules.DBU
    if passes:
        mux.build(layout, "MUX2_X1", moved)
    else:
        with pytest.raises(row.LayoutError, match="gap rows leave the device strips"):
            mux.build(layout, "MUX2_X1", moved)
