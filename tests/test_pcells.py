# Device PCell tests

import klayout.db as db
import pytest

from kadensemux import pcells, rules


def layer_region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer(name)))).merged()


@pytest.fixture
def layout():
    result = db.Layout()
    result.dbu = rules.DBU
    return result


def test_documented_example(layout):
    print("pcells: nmos w=1.0 l=0.13 ng=4 draws four gates and five contacted columns")
    cell = pcells.nmos(layout, w=1.0, l=0.13, ng=4)
    gates = layer_region(layout, cell, "GatPoly") & layer_region(layout, cell, "Activ")
    assert gates.count() == 4
    assert layer_region(layout, cell, "Cont").count() == 5
    assert layer_region(layout, cell, "pSD").is_empty()


def test_pmos_draws_well_and_implant(layout):
    print("pcells: pmos w=1.12 draws pSD and NWell around its active")
    cell = pcells.pmos(layout, w=1.12, l=0.13, ng=1)
    active = layer_region(layout, cell, "Activ")
    assert (active - layer_region(layout, cell, "pSD")).is_empty()
    assert (active - layer_region(layout, cell, "NWell")).is_empty()


def test_narrow_finger_keeps_contacts(layout):
    print("pcells: nmos w=0.45 ng=2 (0.225 um fingers) still gets a contact on every column")
    cell = pcells.nmos(layout, w=0.45, l=0.13, ng=2)
    assert layer_region(layout, cell, "Cont").count() == 3


@pytest.mark.parametrize("device,params,message", [
    ("nmos", dict(w=0.145, l=0.13, ng=1), "w = 0.145 um is under the minimum 0.15"),
    ("pmos", dict(w=0.15, l=0.125, ng=1), "l = 0.125 um is under the minimum 0.13"),
    ("nmos", dict(w=0.15, l=0.13, ng=0), "ng = 0 is under the minimum 1"),
    ("pmos", dict(w=0.152, l=0.13, ng=1), "off the 5 nm grid"),
    ("nmos", dict(w=0.4, l=0.133, ng=1), "off the 5 nm grid"),
    ("nmos", dict(w=0.29, l=0.13, ng=2), "under the minimum finger width"),
    ("nmos", dict(w="wide", l=0.13, ng=1), "w = 'wide' is not a number"),
    ("pmos", dict(w=0.5, l=None, ng=1), "l = None is not a number"),
    ("ntap1", dict(w=0.775, l=0.78), "w = 0.775 um is under the minimum 0.78"),
    ("ptap1", dict(w=0.78, l=0.775), "l = 0.775 um is under the minimum 0.78"),
])
def test_illegal_parameter_fails(layout, device, params, message):
    print(f"pcells: {device} {params} must fail")
    with pytest.raises(pcells.PCellError, match=message):
        pcells.DEVICES[device](layout, **params)
    assert layout.cells() == 0


@pytest.mark.parametrize("device", ["nmos", "pmos", "ntap1", "ptap1"])
def test_wrong_kit_fails(layout, device):
    print(f"pcells: {device} for technology nokit must fail")
    with pytest.raises(pcells.PCellError, match="technology 'nokit'"):
        pcells.DEVICES[device](layout, technology="nokit")


def test_non_integer_gates_fail(layout):
    print("pcells: ng = 2.5 must fail")
    with pytest.raises(pcells.PCellError, match="whole number"):
        pcells.nmos(layout, w=1.0, l=0.13, ng=2.5)


def test_ntap_has_nbulay_and_ptap_has_none(layout):
    print("pcells: the kit-style ntap1 draws nBuLay 0.24 around it; ptap1 draws none")
    ntap = pcells.ntap1(layout, w=0.78, l=0.78)
    ptap = pcells.ptap1(layout, w=0.78, l=0.78)
    assert layer_region(layout, ntap, "nBuLay").bbox().width() == 1260
    assert layer_region(layout, ptap, "nBuLay").is_empty()


def test_stack_without_middle_contact():
    print("pcells: a two-gate stack with no middle contact spaces its gates by Gat.b")
    stack = pcells.Stack("nmos", 0.74, [0.13, 0.13], contacts=[True, False, True])
    geometry, _ = pcells.stack_geometry(stack)
    (_, first), (second, _) = geometry.gates
    assert round(second - first, 6) == rules.Gat_b
    assert geometry.contacts[1] == []


def test_stack_open_end_fails():
    print("pcells: a stack without contacts at one end must fail")
    with pytest.raises(pcells.PCellError, match="both ends"):
        pcells.Stack("pmos", 0.5, [0.13], contacts=[True, False])


@pytest.mark.parametrize("w", [0.15, 0.155, 0.22, 0.29, 0.30])
def test_row_stack_matches_kit_diffusion(layout, w):
    print(f"pcells: a row-cell stack of w = {w} draws the kit-style diffusion under each contact")
    drawn = {}
    for style in (False, True):
        cell = layout.create_cell(f"kit_{style}")
        stack = pcells.Stack("nmos", w, [0.13, 0.13], contacts=[True, True, True], kit_style=style)
        pcells.draw_stack(pcells.Drawer(layout, cell), stack, metal=False)
        drawn[style] = (layer_region(layout, cell, "Activ"), layer_region(layout, cell, "Cont"))
    (row_active, row_contacts), (kit_active, kit_contacts) = drawn[False], drawn[True]
    assert (row_contacts ^ kit_contacts).is_empty()
    assert row_contacts.count() == 3
    enclosure = pcells.to_dbu(rules.Cnt_c)
    for contact in row_contacts.each():
        window = db.Region(contact.bbox().enlarged(enclosure, enclosure))
        assert (window - row_active).is_empty(), f"Cnt.c fails at {contact.bbox()}"
        assert ((window & row_active) ^ (window & kit_active)).is_empty()


def test_uncontacted_column_takes_its_space():
    print("pcells: an uncontacted column of 0.35 um moves the next gate 0.17 um right")
    plain = pcells.Stack("nmos", 0.74, [0.13, 0.13], contacts=[True, False, True])
    spaced = pcells.Stack("nmos", 0.74, [0.13, 0.13], contacts=[True, False, True], spaces={1: 0.35})
    plain_gates = pcells.stack_geometry(plain)[0].gates
    spaced_gates = pcells.stack_geometry(spaced)[0].gates
    assert spaced_gates[0] == plain_gates[0]
    assert spaced_gates[1][0] == pytest.approx(plain_gates[1][0] + 0.17)


@pytest.mark.parametrize("spaces,message", [
    ({1: rules.Gat_b - rules.GRID}, "under Gat.b"),
    ({0: 0.30}, "column 0 has contacts"),
    ({3: 0.30}, "column 3 is no column"),
])
def test_bad_space_fails(spaces, message):
    print(f"pcells: a column space of {spaces} must fail")
    with pytest.raises(pcells.PCellError, match=message):
        pcells.Stack("nmos", 0.74, [0.13, 0.13], contacts=[True, False, True], spaces=spaces)


def test_space_at_gat_b_passes():
    print("pcells: an uncontacted column of exactly Gat.b passes")
    pcells.Stack("nmos", 0.74, [0.13, 0.13], contacts=[True, False, True], spaces={1: rules.Gat_b})


def test_window_keeps_contacts_inside():
    print("pcells: contacts of a windowed column lie within its window, the others spread over the finger")
    stack = pcells.Stack("pmos", 1.12, [0.13], windows={1: (0.46, 1.05)})
    geometry, _ = pcells.stack_geometry(stack, 0.0, 1.90)
    rows = geometry.contacts[1]
    assert rows[0] == pytest.approx(2.36) and rows[-1] + rules.Cnt_a == pytest.approx(2.95)
    assert geometry.contacts[0][0] == pytest.approx(1.97)


@pytest.mark.parametrize("window,message", [
    ((0.46, 0.46 + rules.Cnt_a - rules.GRID), "under one contact"),
    ((rules.Cnt_c - rules.GRID, 0.50), "leaves the diffusion"),
    ((0.50, 1.12 - rules.Cnt_c + rules.GRID), "leaves the diffusion"),
])
def test_bad_window_fails(window, message):
    print(f"pcells: a contact window of {window} on a 1.12 um finger must fail")
    with pytest.raises(pcells.PCellError, match=message):
        stack = pcells.Stack("pmos", 1.12, [0.13], windows={1: window})
        pcells.stack_geometry(stack)


def test_window_at_limits_passes():
    print("pcells: a window from Cnt.c to the finger top less Cnt.c passes")
    stack = pcells.Stack("pmos", 1.12, [0.13], windows={1: (rules.Cnt_c, 1.12 - rules.Cnt_c)})
    assert pcells.stack_geometry(stack)[0].contacts[1]


def test_window_on_open_column_fails():
    print("pcells: a window on a column without contacts must fail")
    with pytest.raises(pcells.PCellError, match="no contacts to place"):
        pcells.Stack("nmos", 0.74, [0.13, 0.13], contacts=[True, False, True], windows={1: (0.07, 0.30)})
