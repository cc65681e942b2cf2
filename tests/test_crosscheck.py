# Liberty cross-check tests

import dataclasses
from pathlib import Path

import pytest

from kadensemux import spice
from kadensemux.characterise import crosscheck
from kadensemux.characterise.crosscheck import CrosscheckError

INVERTER, MUX, ENERGY, LEAKAGE, ENABLE, DISABLE, ENABLE_ENERGY, PIN_ENERGY = crosscheck.CASES
TINY_LIBERTY = (Path(__file__).parent / "cases" / "crosscheck" / "tiny.lib").read_text()
EBUFN_LIBERTY = (Path(__file__).parent / "cases" / "crosscheck" / "ebufn.lib").read_text()
FIGURES = [(case, figure) for case in crosscheck.CASES for figure in case.figures]
FIGURE_NAMES = [f"{case.name}-{figure.table}" for case, figure in FIGURES]

# the cases moved onto the tiny Liberty's grid and cell
TINY_INVERTER = dataclasses.replace(INVERTER, row=1, column=1)
TINY_ENERGY = dataclasses.replace(ENERGY, row=0, column=0, slew=0.08, load=0.025)
TINY_LEAKAGE = dataclasses.replace(LEAKAGE, liberty=INVERTER.liberty, supply=1.2, cell="INV_X1",
                                   ports=INVERTER.ports, levels=(("y_level", "low"),), when="A")
TINY_FIGURES = [(TINY_INVERTER, figure) for figure in TINY_INVERTER.figures] + [(TINY_ENERGY, ENERGY.figures[0])]

# the three-state cases moved onto the EBUFN_X2 Liberty's grid, which is at 1.08 V
TINY_DISABLE = dataclasses.replace(DISABLE, row=1, column=0)
TINY_ENABLE = dataclasses.replace(ENABLE, liberty=DISABLE.liberty, supply=DISABLE.supply, row=0, column=1)
TINY_ENABLE_ENERGY = dataclasses.replace(ENABLE_ENERGY, liberty=DISABLE.liberty, supply=DISABLE.supply, row=1,
                                         column=1, slew=0.2, load=0.008)
TINY_PIN_ENERGY = dataclasses.replace(PIN_ENERGY, liberty=DISABLE.liberty, supply=DISABLE.supply, row=1, slew=0.2)


def tiny_folder(tmp_path, text=TINY_LIBERTY, case=TINY_INVERTER):
    (tmp_path / case.liberty).write_text(text)
    return tmp_path


def edited(old, new, text=TINY_LIBERTY):
    assert old in text
    return text.replace(old, new, 1)


def ebufn_edited(old, new):
    return edited(old, new, EBUFN_LIBERTY)


def in_units(figure, value):
    return value / crosscheck.UNITS[figure.kind][1]


def deck_measures(case, figures=None):
    """Measures of a deck with every level on its rail, every input slew on the grid and
    each figure at figures[table] in SI units (1 ps, 1 fJ or 1 pW of the figure's sign when not given)."""
    figures = figures or {}
    values = {name: crosscheck.RAILS[rail] * case.supply for name, rail in case.levels + case.floating}
    values.update({name: case.slew * 1e-9 for name in case.slews})
    for figure in case.figures:
        default = figure.sign * crosscheck.UNITS[figure.kind][1]
        values.update({name: figures.get(figure.table, default) for name in figure.measures})
    for hold in case.holds:
        values.update({hold.settled: hold.sign * 50e-6, hold.pull: hold.sign * 50e-6, hold.released: 0.0})
    return values


def mux_values(up, down):
    values = deck_measures(MUX)
    values.update(up_delay=up, down_delay=down)
    return values


# ratio limit

@pytest.mark.parametrize("table", [105e-12, 95e-12])
def test_ratio_at_limit_passes(table):
    print(f"lib-check: table {table * 1e12:g} ps against deck 100 ps is exactly at the limit and passes")
    share, ok = crosscheck.ratio(table, 100e-12, crosscheck.TIMING_LIMIT)
    assert ok and share == pytest.approx(table / 100e-12, abs=0, rel=1e-12)


@pytest.mark.parametrize("table", [105.01e-12, 94.99e-12])
def test_ratio_past_limit_fails(table):
    print(f"lib-check: table {table * 1e12:g} ps against deck 100 ps is past the limit and must fail")
    _, ok = crosscheck.ratio(table, 100e-12, crosscheck.TIMING_LIMIT)
    assert not ok


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("case,figure", FIGURES, ids=FIGURE_NAMES)
def test_figure_at_limit_passes(case, figure, sign):
    deck = 100 * crosscheck.UNITS[figure.kind][1]
    table = deck * (1 + sign * figure.limit)
    print(f"lib-check: {case.name} {figure.table} table {in_units(figure, table):g} against deck 100 "
          f"is at its {figure.limit:.1%} limit and passes")
    _, failures = crosscheck.compare(case, figure, table, {"other": 10 * deck}, deck)
    assert failures == []


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("case,figure", FIGURES, ids=FIGURE_NAMES)
def test_figure_past_limit_fails(case, figure, sign):
    deck = 100 * crosscheck.UNITS[figure.kind][1]
    table = deck * (1 + sign * (figure.limit + 1e-4))
    print(f"lib-check: {case.name} {figure.table} table {in_units(figure, table):g} against deck 100 "
          f"is 0.01 % past its {figure.limit:.1%} limit and must fail")
    line, failures = crosscheck.compare(case, figure, table, {"other": 10 * deck}, deck)
    assert len(failures) == 1 and "table over deck" in failures[0] and line.endswith("DIFFERS")


# separation from the other edge or state

@pytest.mark.parametrize("order", ["other greater", "other smaller"])
@pytest.mark.parametrize("case,figure", FIGURES, ids=FIGURE_NAMES)
def test_separation_at_limit_passes(case, figure, order):
    unit = crosscheck.UNITS[figure.kind][1]
    value, other = 100 * unit, 100 * (1 + crosscheck.SEPARATION * figure.limit) * unit
    if order == "other smaller":
        value, other = other, value
    print(f"lib-check: {case.name} {figure.table} {in_units(figure, value):g} beside "
          f"{in_units(figure, other):g} is exactly {crosscheck.SEPARATION * figure.limit:.0%} apart and passes")
    crosscheck.check_separation(case, figure, value, {"other": other})


@pytest.mark.parametrize("order", ["other greater", "other smaller"])
@pytest.mark.parametrize("case,figure", FIGURES, ids=FIGURE_NAMES)
def test_separation_past_limit_fails(case, figure, order):
    unit = crosscheck.UNITS[figure.kind][1]
    value, other = 100 * unit, (100 * (1 + crosscheck.SEPARATION * figure.limit) - 0.01) * unit
    if order == "other smaller":
        value, other = other, value
    print(f"lib-check: {case.name} {figure.table} {in_units(figure, value):g} beside "
          f"{in_units(figure, other):g} is just under {crosscheck.SEPARATION * figure.limit:.0%} apart and must fail")
    with pytest.raises(CrosscheckError, match="apart, so a swap would not show"):
        crosscheck.check_separation(case, figure, value, {"other": other})


def test_timing_separation_is_ten_percent():
    print("lib-check: the delay and slew points need the other output edge 10 % away, as the README states")
    for case, figure in FIGURES:
        if figure.kind == "time":
            assert crosscheck.SEPARATION * figure.limit == pytest.approx(0.10, abs=1e-12)


def test_other_edge_just_apart_passes(tmp_path):
    print("lib-check: a tiny Liberty with cell_rise 231 ps beside cell_fall 210 ps (10 % apart) passes")
    folder = tiny_folder(tmp_path, edited('"0.15, 0.24"', '"0.15, 0.231"'))
    crosscheck.table_values(TINY_INVERTER, folder)


def test_other_edge_too_close_fails(tmp_path):
    print("lib-check: a tiny Liberty with cell_rise 230.9 ps beside cell_fall 210 ps must fail")
    folder = tiny_folder(tmp_path, edited('"0.15, 0.24"', '"0.15, 0.2309"'))
    with pytest.raises(CrosscheckError, match="cell_fall at 200 ps, 50 fF is 210.0 ps and cell_rise is 230.9 ps"):
        crosscheck.table_values(TINY_INVERTER, folder)


def test_other_state_too_close_fails(tmp_path):
    print("lib-check: a tiny Liberty with leakage 470.3 pW when !A beside 475.0 pW when A must fail")
    folder = tiny_folder(tmp_path, edited("value : 131.915;", "value : 470.3;"), TINY_LEAKAGE)
    with pytest.raises(CrosscheckError, match="!A is 470.3 pW, less than 1% apart"):
        crosscheck.table_values(TINY_LEAKAGE, folder)


# swapped edge or state

@pytest.mark.parametrize("case,figure", TINY_FIGURES, ids=[figure.table for _, figure in TINY_FIGURES])
def test_swapped_edge_fails(tmp_path, case, figure):
    # give fall_power a positive value, so that the swap reaches the comparison
    folder = tiny_folder(tmp_path, edited('"-0.0006, -0.0004"', '"0.0021, -0.0004"'), case)
    value, others = crosscheck.table_values(case, folder)[figure]
    swapped = dataclasses.replace(figure, table=figure.other)
    print(f"lib-check: a deck that repeats {figure.table} ({in_units(figure, value):g}) against "
          f"{swapped.table} must fail, against {figure.table} pass")
    assert crosscheck.compare(case, figure, value, others, value)[1] == []

    case = dataclasses.replace(case, figures=(swapped,))
    table, others = crosscheck.table_values(case, folder)[swapped]
    _, failures = crosscheck.compare(case, swapped, table, others, value)
    assert len(failures) == 1 and "table over deck" in failures[0] and "may be swapped" in failures[0]


def test_swapped_negative_energy_fails(tmp_path):
    print("lib-check: a case that reads fall_power (-0.6 fJ) in place of rise_power must fail on reading")
    swapped = dataclasses.replace(ENERGY.figures[0], table="fall_power")
    case = dataclasses.replace(TINY_ENERGY, figures=(swapped,))
    with pytest.raises(CrosscheckError, match="fall_power is -0.600 fJ at 80 ps, 25 fF"):
        crosscheck.table_values(case, tiny_folder(tmp_path, case=case))


def test_swapped_state_fails(tmp_path):
    print("lib-check: a deck that repeats the leakage when A (475.0 pW) against the state !A must fail")
    folder = tiny_folder(tmp_path, case=TINY_LEAKAGE)
    case = dataclasses.replace(TINY_LEAKAGE, when="!A")
    figure = case.figures[0]
    table, others = crosscheck.table_values(case, folder)[figure]
    _, failures = crosscheck.compare(case, figure, table, others, 474.996e-12)
    assert failures and "table over deck" in failures[0]


def test_swap_that_would_pass_fails():
    print("lib-check: cell_fall 100 ps against a deck of 100 ps, with cell_rise 104 ps within 5 % too, must fail")
    figure = INVERTER.figures[0]
    _, failures = crosscheck.compare(INVERTER, figure, 100e-12, {"cell_rise": 104e-12}, 100e-12)
    assert len(failures) == 1 and "so a swap would pass" in failures[0]


# Liberty reading

def test_table_values(tmp_path):
    print("lib-check: the tiny Liberty gives cell_fall 210 ps and fall_transition 160 ps at 200 ps, 50 fF")
    found = crosscheck.table_values(TINY_INVERTER, tiny_folder(tmp_path))
    delay, transition = TINY_INVERTER.figures
    assert found[delay][0] * 1e12 == pytest.approx(210, abs=1e-9)
    assert found[delay][1]["cell_rise"] * 1e12 == pytest.approx(240, abs=1e-9)
    assert found[transition][0] * 1e12 == pytest.approx(160, abs=1e-9)
    assert found[transition][1]["rise_transition"] * 1e12 == pytest.approx(200, abs=1e-9)


def test_energy_table_value(tmp_path):
    print("lib-check: the tiny Liberty gives rise_power 3.9 fJ beside fall_power -0.6 fJ at 80 ps, 25 fF")
    figure = TINY_ENERGY.figures[0]
    value, others = crosscheck.table_values(TINY_ENERGY, tiny_folder(tmp_path, case=TINY_ENERGY))[figure]
    assert value * 1e15 == pytest.approx(3.9, abs=1e-9)
    assert others["fall_power"] * 1e15 == pytest.approx(-0.6, abs=1e-9)


def test_leakage_table_value(tmp_path):
    print("lib-check: the tiny Liberty gives leakage 474.996 pW when A beside 131.915 pW when !A")
    figure = TINY_LEAKAGE.figures[0]
    value, others = crosscheck.table_values(TINY_LEAKAGE, tiny_folder(tmp_path, case=TINY_LEAKAGE))[figure]
    assert value * 1e12 == pytest.approx(474.996, abs=1e-9)
    assert list(others) == ["!A"] and others["!A"] * 1e12 == pytest.approx(131.915, abs=1e-9)


def test_missing_liberty_fails(tmp_path):
    print("lib-check: a folder without the Liberty file must fail")
    with pytest.raises(CrosscheckError, match="Liberty file missing"):
        crosscheck.table_values(TINY_INVERTER, tmp_path)


def test_garbled_liberty_fails(tmp_path):
    print("lib-check: a Liberty file cut off in its first cell must fail")
    folder = tiny_folder(tmp_path, TINY_LIBERTY[:TINY_LIBERTY.index("pin (Y)")])
    with pytest.raises(CrosscheckError, match="Liberty not readable"):
        crosscheck.table_values(TINY_INVERTER, folder)


def test_liberty_at_other_voltage_fails(tmp_path):
    print("lib-check: a Liberty at 1.08 V against a deck at 1.20 V must fail")
    folder = tiny_folder(tmp_path, edited("nom_voltage : 1.2;", "nom_voltage : 1.08;"))
    with pytest.raises(CrosscheckError, match="is at 1.08 V, the deck at 1.2 V"):
        crosscheck.table_values(TINY_INVERTER, folder)


def test_liberty_voltage_at_limit_passes(tmp_path):
    print("lib-check: a Liberty at 1.2012 V, 0.1 % over the deck's 1.20 V, passes")
    crosscheck.table_values(TINY_INVERTER, tiny_folder(tmp_path, edited("nom_voltage : 1.2;", "nom_voltage : 1.2012;")))


def test_liberty_voltage_past_limit_fails(tmp_path):
    print("lib-check: a Liberty at 1.2013 V, past 0.1 % over the deck's 1.20 V, must fail")
    folder = tiny_folder(tmp_path, edited("nom_voltage : 1.2;", "nom_voltage : 1.2013;"))
    with pytest.raises(CrosscheckError, match="is at 1.2013 V"):
        crosscheck.table_values(TINY_INVERTER, folder)


def test_liberty_without_voltage_fails(tmp_path):
    print("lib-check: a Liberty without nom_voltage must fail")
    folder = tiny_folder(tmp_path, edited("  nom_voltage : 1.2;\n", ""))
    with pytest.raises(CrosscheckError, match="has no nom_voltage"):
        crosscheck.table_values(TINY_INVERTER, folder)


def test_missing_transition_table_fails(tmp_path):
    print("lib-check: a Liberty without fall_transition must fail")
    start = TINY_LIBERTY.index("        fall_transition")
    end = TINY_LIBERTY.index("      }\n      internal_power")
    folder = tiny_folder(tmp_path, TINY_LIBERTY[:start] + TINY_LIBERTY[end:])
    with pytest.raises(CrosscheckError, match="no single fall_transition table"):
        crosscheck.table_values(TINY_INVERTER, folder)


def test_missing_power_group_fails(tmp_path):
    print("lib-check: a Liberty whose only internal_power of Y is conditional must fail")
    folder = tiny_folder(tmp_path, edited('related_pin : "A";\n        rise_power',
                                          'related_pin : "A";\n        when : "A";\n        rise_power'),
                         TINY_ENERGY)
    with pytest.raises(CrosscheckError, match="has 0 unconditional internal_power groups of INV_X1 A->Y"):
        crosscheck.table_values(TINY_ENERGY, folder)


def test_missing_leakage_state_fails(tmp_path):
    print("lib-check: a Liberty without the leakage when A must fail")
    folder = tiny_folder(tmp_path, edited('when : "A";\n    }\n    pin', 'when : "!A";\n    }\n    pin'),
                         TINY_LEAKAGE)
    with pytest.raises(CrosscheckError, match="two leakage_power groups when !A"):
        crosscheck.table_values(TINY_LEAKAGE, folder)
    folder = tiny_folder(tmp_path, edited('when : "A";\n    }\n    pin', 'when : "!A&B";\n    }\n    pin'),
                         TINY_LEAKAGE)
    with pytest.raises(CrosscheckError, match="no leakage_power when A"):
        crosscheck.table_values(TINY_LEAKAGE, folder)


def test_garbled_leakage_value_fails(tmp_path):
    print("lib-check: a leakage value that is no number must fail")
    folder = tiny_folder(tmp_path, edited("value : 474.996;", 'value : "lots";'), TINY_LEAKAGE)
    with pytest.raises(CrosscheckError, match="leakage_power when A has no number"):
        crosscheck.table_values(TINY_LEAKAGE, folder)


def test_zero_table_value_fails(tmp_path):
    print("lib-check: a cell_fall of 0 ns at the point must fail")
    folder = tiny_folder(tmp_path, edited('"0.13, 0.21"', '"0.13, 0"'))
    with pytest.raises(CrosscheckError, match="cell_fall is 0.0 ps at 200 ps, 50 fF"):
        crosscheck.table_values(TINY_INVERTER, folder)


def test_stated_slew_off_index_fails(tmp_path):
    print("lib-check: a case written for 210 ps where the Liberty index says 200 ps must fail")
    case = dataclasses.replace(TINY_INVERTER, slew=0.21)
    with pytest.raises(CrosscheckError, match="has slew 0.2 at cell_fall"):
        crosscheck.table_values(case, tiny_folder(tmp_path))


def test_grid_within_limit_passes():
    print("lib-check: a Liberty index 0.1 % off the stated slew and load passes")
    crosscheck.check_grid(INVERTER, "cell_fall", INVERTER.slew * 1.001, INVERTER.load * 0.999)


def test_grid_past_limit_fails():
    print("lib-check: a Liberty load index 0.11 % off the stated load must fail")
    with pytest.raises(CrosscheckError, match="has load"):
        crosscheck.check_grid(INVERTER, "cell_fall", INVERTER.slew, INVERTER.load * 1.0011)


# deck results

@pytest.mark.parametrize("up,down", [(392e-12, 427e-12), (427e-12, 392e-12)])
def test_greatest_state_delay_taken(up, down):
    print(f"lib-check: S rising {up * 1e12:g} ps and S falling {down * 1e12:g} ps give 427 ps")
    assert crosscheck.greatest(MUX, MUX.figures[0], mux_values(up, down)) == 427e-12


@pytest.mark.parametrize("up,down", [(1254e-12, 1100e-12), (1100e-12, 1254e-12)])
def test_greatest_state_slew_taken(up, down):
    print(f"lib-check: Y slews {up * 1e12:g} ps (S rising) and {down * 1e12:g} ps (S falling) give 1254 ps")
    values = deck_measures(MUX)
    values.update(up_y_slew=up, down_y_slew=down)
    assert crosscheck.deck_values(MUX, values)[MUX.figures[1]] == 1254e-12


def test_negative_delay_fails():
    print("lib-check: an output that crossed 50 % before the input must fail")
    with pytest.raises(CrosscheckError, match="down_delay is -20.0 ps"):
        crosscheck.greatest(MUX, MUX.figures[0], mux_values(392e-12, -20e-12))


def test_negative_energy_fails():
    print("lib-check: an internal energy of -0.5 fJ from the deck must fail")
    values = deck_measures(ENERGY, {"rise_power": -0.5e-15})
    with pytest.raises(CrosscheckError, match="energy is -0.500 fJ, not a positive value"):
        crosscheck.deck_values(ENERGY, values)


POSITIVE = [(case, figure) for case, figure in FIGURES if figure.sign > 0]


@pytest.mark.parametrize("case,figure", POSITIVE, ids=[f"{case.name}-{figure.table}" for case, figure in POSITIVE])
def test_positive_figure_refuses_negative_deck(case, figure):
    print(f"lib-check: {case.name}: a deck that gives {figure.table} as -1 {crosscheck.UNITS[figure.kind][2]} "
          f"must fail")
    values = deck_measures(case, {figure.table: -crosscheck.UNITS[figure.kind][1]})
    with pytest.raises(CrosscheckError, match="not a positive value"):
        crosscheck.deck_values(case, values)


@pytest.mark.parametrize("case", crosscheck.CASES, ids=lambda case: case.name)
def test_deck_values(case):
    print(f"lib-check: {case.name}: a deck on its rails and grid gives each figure")
    figures = {figure.table: (index + 2) * figure.sign * crosscheck.UNITS[figure.kind][1]
               for index, figure in enumerate(case.figures)}
    found = crosscheck.deck_values(case, deck_measures(case, figures))
    assert {figure.table: value for figure, value in found.items()} == figures


@pytest.mark.parametrize("case", crosscheck.CASES, ids=lambda case: case.name)
def test_deck_values_from_listed_measures(case):
    print(f"lib-check: {case.name}: the measures the run is asked for are all that the checks read")
    names = crosscheck.measures(case)
    values = {name: value for name, value in deck_measures(case).items() if name in names}
    crosscheck.deck_values(case, values)


def test_levels_on_rails_pass():
    print("lib-check: every start and end level exactly on its rail passes")
    crosscheck.check_levels(MUX, mux_values(392e-12, 427e-12))


def test_output_off_rail_fails():
    print("lib-check: Y of the S falling instance ending at 0.9 V of 1.08 V must fail")
    values = mux_values(392e-12, 427e-12)
    values["down_y_end"] = 0.9
    with pytest.raises(CrosscheckError, match="down_y_end is 0.900 V"):
        crosscheck.check_levels(MUX, values)


def test_leakage_output_off_rail_fails():
    print("lib-check: Y of the leakage deck at 0.9 V of 1.08 V must fail")
    values = deck_measures(LEAKAGE)
    values["y_level"] = 0.9
    with pytest.raises(CrosscheckError, match="y_level is 0.900 V"):
        crosscheck.deck_values(LEAKAGE, values)


MEASURES = [(case, name) for case in crosscheck.CASES for name in crosscheck.measures(case)]


@pytest.mark.parametrize("case,name", MEASURES, ids=[f"{case.name}-{name}" for case, name in MEASURES])
def test_missing_measure_fails(case, name):
    print(f"lib-check: {case.name}: a deck result without {name} must fail")
    values = deck_measures(case)
    del values[name]
    with pytest.raises(CrosscheckError, match=f"measure {name} missing"):
        crosscheck.deck_values(case, values)


def test_input_slew_off_grid_fails():
    print("lib-check: an input ramp whose whole 0-100 % time is the slew (300 ps at 20-80 %) must fail")
    values = mux_values(392e-12, 427e-12)
    values["up_s_slew"] = 300e-12
    with pytest.raises(CrosscheckError, match="up_s_slew is 300.0 ps"):
        crosscheck.check_slews(MUX, values)


@pytest.mark.parametrize("case", [INVERTER, MUX, ENERGY, ENABLE, DISABLE, ENABLE_ENERGY, PIN_ENERGY],
                         ids=lambda case: case.name)
def test_deck_with_input_slew_off_grid_fails(case):
    slew = case.slew * 1e-9 * 1.0101
    print(f"lib-check: {case.name}: an input slew of {slew * 1e12:.2f} ps, 1.01 % off "
          f"{case.slew * 1e3:g} ps, must fail the deck")
    values = deck_measures(case)
    values[case.slews[0]] = slew
    with pytest.raises(CrosscheckError, match=f"{case.slews[0]} is"):
        crosscheck.deck_values(case, values)


def test_input_slew_at_limit_passes():
    print("lib-check: an input slew 1 % over 200 ps (202 ps) passes")
    values = deck_measures(INVERTER)
    values["a_slew"] = 202e-12
    crosscheck.check_slews(INVERTER, values)


# deck files

def netlist_folder(tmp_path, ports="A Y VDD VSS"):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "INV_X1.spice").write_text(f".subckt INV_X1 {ports}\n.ends\n")
    return folder


def test_missing_deck_fails(tmp_path):
    print("lib-check: a benches folder without the deck must fail")
    with pytest.raises(CrosscheckError, match="deck missing"):
        crosscheck.run_deck(INVERTER, None, tmp_path, netlist_folder(tmp_path), tmp_path / "work")


def test_missing_netlist_fails(tmp_path):
    print("lib-check: an extracted folder without the cell's netlist must fail")
    (tmp_path / INVERTER.deck).write_text("title\n.end\n")
    with pytest.raises(CrosscheckError, match="netlist missing"):
        crosscheck.run_deck(INVERTER, None, tmp_path, tmp_path / "none", tmp_path / "work")


def test_netlist_port_order_fails(tmp_path):
    print("lib-check: a netlist with ports Y A VDD VSS against a deck that connects A Y VDD VSS must fail")
    (tmp_path / INVERTER.deck).write_text("title\n.end\n")
    with pytest.raises(CrosscheckError, match="has Y A VDD VSS"):
        crosscheck.run_deck(INVERTER, None, tmp_path, netlist_folder(tmp_path, "Y A VDD VSS"), tmp_path / "work")


def test_ngspice_error_fails(tmp_path, monkeypatch):
    print("lib-check: an ngspice error in the deck must fail with the case's name")

    def broken(*arguments):
        raise spice.SpiceError("deck.sp: ngspice reports: Error: no such vector")

    monkeypatch.setattr(crosscheck.spice, "run", broken)
    (tmp_path / LEAKAGE.deck).write_text("title\n.end\n")
    (tmp_path / "MUX2_X1.spice").write_text(".subckt MUX2_X1 D0 D1 S Y VDD VSS\n.ends\n")
    with pytest.raises(CrosscheckError, match="mux2_x1_leakage_ss: deck.sp: ngspice reports"):
        crosscheck.run_deck(LEAKAGE, None, tmp_path, tmp_path, tmp_path / "work")


# whole check with a stand-in for ngspice

def stand_in(monkeypatch, values):
    monkeypatch.setattr(crosscheck.spice, "kit_files", lambda: None)
    monkeypatch.setattr(crosscheck.spice, "run", lambda folder, deck, text, names, files, kit: dict(values))


def check_tiny(tmp_path, values, monkeypatch):
    stand_in(monkeypatch, values)
    folder = tiny_folder(tmp_path)
    (tmp_path / INVERTER.deck).write_text("title\n.end\n")
    return crosscheck.check([TINY_INVERTER], folder, tmp_path / "work", tmp_path, netlist_folder(tmp_path))


def test_check_passes(tmp_path, monkeypatch, capsys):
    print("lib-check: a deck that repeats cell_fall 210 ps and fall_transition 160 ps passes the whole check")
    values = deck_measures(TINY_INVERTER, {"cell_fall": 210e-12, "fall_transition": 160e-12})
    assert check_tiny(tmp_path, values, monkeypatch) == []
    assert "fall_transition at 200 ps, 50 fF: table 160.0 ps, deck 160.0 ps" in capsys.readouterr().out


def test_check_fails_on_one_figure(tmp_path, monkeypatch):
    print("lib-check: a deck whose output slew is 6 % over fall_transition fails the whole check")
    values = deck_measures(TINY_INVERTER, {"cell_fall": 210e-12, "fall_transition": 160e-12 * 1.06})
    failures = check_tiny(tmp_path, values, monkeypatch)
    assert len(failures) == 1 and "fall_transition table over deck is 0.943" in failures[0]


def test_check_fails_on_off_slew(tmp_path, monkeypatch):
    print("lib-check: a deck whose input slew is 300 ps at a 200 ps point fails the whole check")
    values = deck_measures(TINY_INVERTER, {"cell_fall": 210e-12, "fall_transition": 160e-12})
    values["a_slew"] = 300e-12
    failures = check_tiny(tmp_path, values, monkeypatch)
    assert len(failures) == 1 and "a_slew is 300.0 ps" in failures[0]


def test_check_fails_without_kit(tmp_path, monkeypatch):
    print("lib-check: a machine without ngspice fails the whole check")

    def missing():
        raise spice.SpiceError("ngspice is not on PATH")

    monkeypatch.setattr(crosscheck.spice, "kit_files", missing)
    failures = crosscheck.check([TINY_INVERTER], tiny_folder(tmp_path), tmp_path / "work")
    assert failures == ["ngspice is not on PATH"]


# three-state arcs

def ebufn_folder(tmp_path, text=EBUFN_LIBERTY):
    return tiny_folder(tmp_path, text, TINY_DISABLE)


def delays_in_ps(case, folder):
    """Each figure's table value and the values a swap would read, by label, in ps."""
    return {figure.table: {figure.table: value * 1e12, **{label: other * 1e12 for label, other in others.items()}}
            for figure, (value, others) in crosscheck.table_values(case, folder).items()}


def test_three_state_table_values(tmp_path):
    print("lib-check: the EBUFN_X2 Liberty gives the enable delays and transitions at 30 ps, 8 fF and the "
          "disable ones at 200 ps, each beside the other edge and the other group")
    folder = ebufn_folder(tmp_path)
    found = delays_in_ps(TINY_ENABLE, folder)
    assert found["cell_rise"] == pytest.approx({"cell_rise": 81, "cell_fall": 112,
                                                "three_state_disable cell_rise": 63}, abs=1e-9)
    assert found["fall_transition"] == pytest.approx({"fall_transition": 57, "rise_transition": 72,
                                                      "three_state_disable fall_transition": 11}, abs=1e-9)
    found = delays_in_ps(TINY_DISABLE, folder)
    assert found["cell_rise"] == pytest.approx({"cell_rise": 129, "cell_fall": 29,
                                                "three_state_enable cell_rise": 104}, abs=1e-9)
    assert found["cell_fall"] == pytest.approx({"cell_fall": 29, "cell_rise": 129,
                                                "three_state_enable cell_fall": 155}, abs=1e-9)
    assert found["rise_transition"] == pytest.approx({"rise_transition": 39, "fall_transition": 99,
                                                      "three_state_enable rise_transition": 50}, abs=1e-9)
    assert found["fall_transition"] == pytest.approx({"fall_transition": 99, "rise_transition": 39,
                                                      "three_state_enable fall_transition": 31}, abs=1e-9)


SWAPPED_GROUPS = EBUFN_LIBERTY.replace("three_state_enable", "three_state_swap").replace(
    "three_state_disable", "three_state_enable").replace("three_state_swap", "three_state_disable")
TIMINGS = [(case, figure) for case in (TINY_ENABLE, TINY_DISABLE) for figure in case.figures]


@pytest.mark.parametrize("case,figure", TIMINGS, ids=[f"{case.name}-{figure.table}" for case, figure in TIMINGS])
def test_swapped_three_state_groups_fail(tmp_path, case, figure):
    value, _ = crosscheck.table_values(case, ebufn_folder(tmp_path))[figure]
    print(f"lib-check: {case.name}: a deck that repeats {figure.table} ({value * 1e12:g} ps) against a Liberty "
          f"with the enable and disable groups swapped must fail")
    swapped = dataclasses.replace(case, figures=(figure,))
    table, others = crosscheck.table_values(swapped, ebufn_folder(tmp_path, SWAPPED_GROUPS))[figure]
    _, failures = crosscheck.compare(swapped, figure, table, others, value)
    assert len(failures) == 1 and "may be swapped" in failures[0]


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("case", [TINY_ENABLE, TINY_DISABLE], ids=lambda case: case.name)
def test_missing_disable_transition_fails(tmp_path, case, table):
    print(f"lib-check: {case.name}: a Liberty whose three_state_disable group has no {table} must fail")
    start = EBUFN_LIBERTY.index("three_state_disable")
    start = EBUFN_LIBERTY.index(f"        {table}", start)
    end = EBUFN_LIBERTY.index("        }\n", start) + len("        }\n")
    folder = ebufn_folder(tmp_path, EBUFN_LIBERTY[:start] + EBUFN_LIBERTY[end:])
    with pytest.raises(CrosscheckError, match=f"no single {table} table"):
        crosscheck.table_values(case, folder)


@pytest.mark.parametrize("figure,deck,other", [(0, 129, "cell_fall 129.0 ps"), (1, 39, "fall_transition 39.0 ps"),
                                               (2, 29, "cell_rise 29.0 ps"), (3, 99, "rise_transition 99.0 ps")],
                         ids=[figure.table for figure in TINY_DISABLE.figures])
def test_swapped_disable_edges_fail(tmp_path, figure, deck, other):
    figure = TINY_DISABLE.figures[figure]
    print(f"lib-check: a deck that repeats the disable {figure.table} {deck} ps against a Liberty whose disable "
          f"rise and fall tables are swapped must fail")
    start = EBUFN_LIBERTY.index("three_state_disable")
    disable = EBUFN_LIBERTY[start:].replace("rise", "swap").replace("fall", "rise").replace("swap", "fall")
    folder = ebufn_folder(tmp_path, EBUFN_LIBERTY[:start] + disable)
    table, others = crosscheck.table_values(TINY_DISABLE, folder)[figure]
    _, failures = crosscheck.compare(TINY_DISABLE, figure, table, others, deck * 1e-12)
    assert len(failures) == 1 and f"{other} matches the deck" in failures[0]


@pytest.mark.parametrize("case", [TINY_ENABLE, TINY_DISABLE], ids=lambda case: case.name)
def test_missing_disable_group_fails(tmp_path, case):
    print(f"lib-check: {case.name}: a Liberty without the three_state_disable group must fail")
    start = EBUFN_LIBERTY.index("      timing () {\n        related_pin : \"EN_N\";\n        timing_sense : positive")
    end = EBUFN_LIBERTY.index("    }\n  }\n}")
    folder = ebufn_folder(tmp_path, EBUFN_LIBERTY[:start] + EBUFN_LIBERTY[end:])
    with pytest.raises(CrosscheckError, match="found 0 unconditional three_state_disable timing groups"):
        crosscheck.table_values(case, folder)


@pytest.mark.parametrize("enable,ok", [("0.1172", True), ("0.1173", False)])
def test_other_group_separation(tmp_path, enable, ok):
    verdict = "passes" if ok else "must fail"
    print(f"lib-check: an enable cell_rise of {float(enable) * 1e3:g} ps beside the disable's 129 ps {verdict}")
    folder = ebufn_folder(tmp_path, ebufn_edited('"0.104, 0.14"', f'"{enable}, 0.14"'))
    if ok:
        crosscheck.table_values(TINY_DISABLE, folder)
    else:
        with pytest.raises(CrosscheckError, match="three_state_enable cell_rise is 117.3 ps, less than 10% apart"):
            crosscheck.table_values(TINY_DISABLE, folder)


def check_ebufn(tmp_path, monkeypatch, case, values):
    stand_in(monkeypatch, values)
    (tmp_path / case.deck).write_text("title\n.end\n")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "EBUFN_X2.spice").write_text(".subckt EBUFN_X2 A EN_N Z VDD VSS\n.ends\n")
    return crosscheck.check([case], ebufn_folder(tmp_path), tmp_path / "work", tmp_path, extracted)


@pytest.mark.parametrize("share,ok", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
@pytest.mark.parametrize("table", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"])
def test_disable_deck_near_limit(tmp_path, monkeypatch, table, share, ok):
    figures = {"cell_rise": 129e-12, "rise_transition": 39e-12, "cell_fall": 29e-12, "fall_transition": 99e-12}
    figures[table] /= share
    print(f"lib-check: a disable deck at {figures[table] * 1e12:.3f} ps for {table}, table over deck {share}, "
          f"{'passes' if ok else 'must fail'}")
    failures = check_ebufn(tmp_path, monkeypatch, TINY_DISABLE, deck_measures(TINY_DISABLE, figures))
    if ok:
        assert failures == []
    else:
        assert len(failures) == 1 and f"{table} table over deck is {share:.3f}" in failures[0]


# enable energy

def energy_edited(rise, fall):
    """The EBUFN_X2 Liberty with the EN_N energies at 200 ps, 8 fF set to rise and fall, in pJ."""
    text = ebufn_edited('"0.0161, 0.0160"', f'"0.0161, {rise}"')
    return text.replace('"0.0162, 0.0161"', f'"0.0162, {fall}"', 1)


def test_enable_energy_table_value(tmp_path):
    print("lib-check: the EBUFN_X2 Liberty gives the EN_N rise_power 16.0 fJ at 200 ps, 8 fF, with fall_power "
          "16.1 fJ held within the limit and not read as a separation")
    figure = TINY_ENABLE_ENERGY.figures[0]
    value, others = crosscheck.table_values(TINY_ENABLE_ENERGY, ebufn_folder(tmp_path))[figure]
    assert value * 1e15 == pytest.approx(16.0, abs=1e-9)
    assert others == {}


@pytest.mark.parametrize("fall,ok", [("0.01632", True), ("0.016322", False), ("0.01568", True),
                                     ("0.015678", False)])
def test_enable_energy_edges_alike(tmp_path, fall, ok):
    verdict = "passes" if ok else "must fail"
    print(f"lib-check: an EN_N fall_power of {float(fall) * 1e3:g} fJ beside rise_power 16 fJ {verdict}")
    folder = ebufn_folder(tmp_path, energy_edited("0.016", fall))
    if ok:
        crosscheck.table_values(TINY_ENABLE_ENERGY, folder)
    else:
        with pytest.raises(CrosscheckError, match="more than 2% apart, so a swap of the two would not stay"):
            crosscheck.table_values(TINY_ENABLE_ENERGY, folder)


@pytest.mark.parametrize("rise,fall", [("0.0161", "0.016"), ("0.016", "0.0161")])
def test_swapped_enable_energy_stays_within_limit(tmp_path, monkeypatch, rise, fall):
    print(f"lib-check: a deck that repeats rise_power {float(fall) * 1e3:g} fJ against a Liberty whose EN_N rise "
          f"and fall energies are swapped ({float(rise) * 1e3:g} fJ) passes within 2 %")
    values = deck_measures(TINY_ENABLE_ENERGY, {"rise_power": float(fall) * 1e-12})
    stand_in(monkeypatch, values)
    (tmp_path / ENABLE_ENERGY.deck).write_text("title\n.end\n")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "EBUFN_X2.spice").write_text(".subckt EBUFN_X2 A EN_N Z VDD VSS\n.ends\n")
    folder = tiny_folder(tmp_path, energy_edited(rise, fall), TINY_DISABLE)
    assert crosscheck.check([TINY_ENABLE_ENERGY], folder, tmp_path / "work", tmp_path, extracted) == []


@pytest.mark.parametrize("share,ok", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_enable_energy_deck_near_limit(tmp_path, monkeypatch, share, ok):
    deck = 16e-15 / share
    print(f"lib-check: an enable energy deck at {deck * 1e15:.4f} fJ, table over deck {share}, "
          f"{'passes' if ok else 'must fail'}")
    values = deck_measures(TINY_ENABLE_ENERGY, {"rise_power": deck})
    failures = check_ebufn(tmp_path, monkeypatch, TINY_ENABLE_ENERGY, values)
    if ok:
        assert failures == []
    else:
        assert len(failures) == 1 and f"rise_power table over deck is {share:.3f}" in failures[0]


def test_missing_enable_energy_group_fails(tmp_path):
    print("lib-check: a Liberty without the internal_power group of Z related to EN_N must fail")
    start = EBUFN_LIBERTY.index("      internal_power () {\n        related_pin : \"EN_N\"")
    end = EBUFN_LIBERTY.index("      timing () {", start)
    folder = ebufn_folder(tmp_path, EBUFN_LIBERTY[:start] + EBUFN_LIBERTY[end:])
    with pytest.raises(CrosscheckError, match="0 unconditional internal_power groups of EBUFN_X2 EN_N->Z"):
        crosscheck.table_values(TINY_ENABLE_ENERGY, folder)


@pytest.mark.parametrize("table", ["rise_power", "fall_power"])
def test_missing_enable_energy_table_fails(tmp_path, table):
    print(f"lib-check: a Liberty whose EN_N internal_power group has no {table} must fail")
    start = EBUFN_LIBERTY.index(f"        {table}", EBUFN_LIBERTY.index("pin (Z)"))
    end = EBUFN_LIBERTY.index("        }\n", start) + len("        }\n")
    folder = ebufn_folder(tmp_path, EBUFN_LIBERTY[:start] + EBUFN_LIBERTY[end:])
    with pytest.raises(CrosscheckError, match=f"no single {table} table"):
        crosscheck.table_values(TINY_ENABLE_ENERGY, folder)


def test_negative_enable_energy_fails(tmp_path):
    print("lib-check: an EN_N rise_power of -2.6 fJ, the sign of EN_N's own pin power, must fail on reading")
    folder = ebufn_folder(tmp_path, energy_edited("-0.0026", "-0.0026"))
    with pytest.raises(CrosscheckError, match="rise_power is -2.600 fJ at 200 ps, 8 fF"):
        crosscheck.table_values(TINY_ENABLE_ENERGY, folder)


# held output

@pytest.mark.parametrize("hold", DISABLE.holds, ids=lambda hold: hold.settled)
def test_hold_with_wrong_sign_fails(hold):
    print(f"lib-check: {hold.settled} and {hold.pull} of the wrong sign must fail")
    values = deck_measures(DISABLE)
    values[hold.settled] = values[hold.pull] = -hold.sign * 50e-6
    with pytest.raises(CrosscheckError, match=f"{hold.settled} is .* uA, the driver should"):
        crosscheck.check_holds(DISABLE, values)


@pytest.mark.parametrize("share,ok", [(1.01, True), (1.0101, False), (0.99, True), (0.9899, False)])
@pytest.mark.parametrize("hold", DISABLE.holds, ids=lambda hold: hold.settled)
def test_hold_against_pull(hold, share, ok):
    print(f"lib-check: {hold.settled} at {share:.4f} of {hold.pull} {'passes' if ok else 'must fail'}")
    values = deck_measures(DISABLE)
    values[hold.settled] = hold.sign * 50e-6 * share
    if ok:
        crosscheck.check_holds(DISABLE, values)
    else:
        with pytest.raises(CrosscheckError, match="so Z is not held at the rest level"):
            crosscheck.check_holds(DISABLE, values)


@pytest.mark.parametrize("share,ok", [(0.1, True), (-0.1, True), (0.1001, False), (-0.1001, False)])
@pytest.mark.parametrize("hold", DISABLE.holds, ids=lambda hold: hold.settled)
def test_hold_release(hold, share, ok):
    print(f"lib-check: {hold.released} at {share:g} of {hold.settled} {'passes' if ok else 'must fail'}")
    values = deck_measures(DISABLE)
    values[hold.released] = values[hold.settled] * share
    if ok:
        crosscheck.check_holds(DISABLE, values)
    else:
        with pytest.raises(CrosscheckError, match="so the driver has not let go"):
            crosscheck.check_holds(DISABLE, values)


# EN_N pin energy

def pin_energy_edited(low, high):
    """The EBUFN_X2 Liberty with EN_N's own energies at 200 ps set to low (when !A) and high (when A), in pJ."""
    text = ebufn_edited('"-0.0033, -0.0034"', f'"-0.0033, {low}"')
    return text.replace('"-0.0032, -0.00335"', f'"-0.0032, {high}"', 1)


def check_pin_energy(tmp_path, monkeypatch, values, text=EBUFN_LIBERTY):
    stand_in(monkeypatch, values)
    (tmp_path / PIN_ENERGY.deck).write_text("title\n.end\n")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "EBUFN_X2.spice").write_text(".subckt EBUFN_X2 A EN_N Z VDD VSS\n.ends\n")
    return crosscheck.check([TINY_PIN_ENERGY], ebufn_folder(tmp_path, text), tmp_path / "work", tmp_path, extracted)


def test_pin_energy_table_value(tmp_path):
    print("lib-check: the EBUFN_X2 Liberty gives EN_N's rise_power -3.4 fJ when !A at 200 ps, with -3.35 fJ "
          "when A held within the limit and not read as a separation")
    figure = TINY_PIN_ENERGY.figures[0]
    value, others = crosscheck.table_values(TINY_PIN_ENERGY, ebufn_folder(tmp_path))[figure]
    assert value * 1e15 == pytest.approx(-3.4, abs=1e-9)
    assert others == {}


@pytest.mark.parametrize("high,ok", [("-0.003468", True), ("-0.0034681", False), ("-0.003332", True),
                                     ("-0.0033319", False)])
def test_pin_energy_states_alike(tmp_path, high, ok):
    verdict = "passes" if ok else "must fail"
    print(f"lib-check: an EN_N rise_power of {float(high) * 1e3:g} fJ when A beside -3.4 fJ when !A {verdict}")
    folder = ebufn_folder(tmp_path, pin_energy_edited("-0.0034", high))
    if ok:
        crosscheck.table_values(TINY_PIN_ENERGY, folder)
    else:
        with pytest.raises(CrosscheckError, match="and A .* more than 2% apart, so a swap of the two would not"):
            crosscheck.table_values(TINY_PIN_ENERGY, folder)


@pytest.mark.parametrize("share,ok", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_pin_energy_deck_near_limit(tmp_path, monkeypatch, capsys, share, ok):
    deck = -3.4e-15 / share
    print(f"lib-check: an EN_N pin energy deck at {deck * 1e15:.4f} fJ, table over deck {share}, "
          f"{'passes' if ok else 'must fail'}")
    failures = check_pin_energy(tmp_path, monkeypatch, deck_measures(TINY_PIN_ENERGY, {"rise_power": deck}))
    if ok:
        assert failures == []
    else:
        assert len(failures) == 1 and f"rise_power table over deck is {share:.3f}" in failures[0]
    assert f"EBUFN_X2 EN_N rise_power at 200 ps, 2 fF when !A: table -3.400 fJ, deck {deck * 1e15:.3f} fJ" \
        in capsys.readouterr().out


def test_pin_energy_deck_of_other_sign_fails(tmp_path, monkeypatch):
    print("lib-check: an EN_N pin energy deck at +3.4 fJ against the table's -3.4 fJ must fail")
    failures = check_pin_energy(tmp_path, monkeypatch, deck_measures(TINY_PIN_ENERGY, {"rise_power": 3.4e-15}))
    assert len(failures) == 1 and "energy is 3.400 fJ, not a negative value" in failures[0]


def test_pin_energy_table_of_other_sign_fails(tmp_path):
    print("lib-check: an EN_N rise_power of +3.4 fJ when !A and +3.35 fJ when A must fail on reading")
    text = pin_energy_edited("0.0034", "0.00335")
    with pytest.raises(CrosscheckError, match="EBUFN_X2 EN_N rise_power is 3.400 fJ at 200 ps, 2 fF when !A"):
        crosscheck.table_values(TINY_PIN_ENERGY, ebufn_folder(tmp_path, text))


@pytest.mark.parametrize("low,high", [("-0.0034", "-0.00335"), ("-0.00335", "-0.0034")])
def test_swapped_pin_energy_states_stay_within_limit(tmp_path, monkeypatch, low, high):
    print(f"lib-check: a deck that repeats the energy when !A ({float(low) * 1e3:g} fJ) against a Liberty whose "
          f"!A and A groups are swapped ({float(high) * 1e3:g} fJ when !A) passes within 2 %")
    values = deck_measures(TINY_PIN_ENERGY, {"rise_power": float(low) * 1e-12})
    text = pin_energy_edited(low, high)
    swapped = text.replace('when : "!A";', 'when : "swap";').replace('when : "A";', 'when : "!A";').replace(
        'when : "swap";', 'when : "A";')
    assert check_pin_energy(tmp_path, monkeypatch, values, swapped) == []


def pin_energy_group(when):
    start = EBUFN_LIBERTY.index(f'      internal_power () {{\n        when : "{when}";')
    end = EBUFN_LIBERTY.index("\n      }\n", start) + len("\n      }\n")
    return start, end


@pytest.mark.parametrize("when,message", [("!A", "has no internal_power when !A"),
                                          ("A", "has no internal_power state beside when !A")])
def test_missing_pin_energy_group_fails(tmp_path, when, message):
    print(f"lib-check: a Liberty without EN_N's internal_power group when {when} must fail")
    start, end = pin_energy_group(when)
    folder = ebufn_folder(tmp_path, EBUFN_LIBERTY[:start] + EBUFN_LIBERTY[end:])
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.table_values(TINY_PIN_ENERGY, folder)


@pytest.mark.parametrize("when", ["!A", "A"])
def test_pin_energy_group_without_when_fails(tmp_path, when):
    print(f"lib-check: a Liberty whose EN_N internal_power group when {when} has lost its when must fail")
    folder = ebufn_folder(tmp_path, ebufn_edited(f'        when : "{when}";\n', ""))
    with pytest.raises(CrosscheckError, match="EN_N has an internal_power group without when"):
        crosscheck.table_values(TINY_PIN_ENERGY, folder)


def test_missing_pin_energy_table_fails(tmp_path):
    print("lib-check: a Liberty whose EN_N internal_power group when !A holds fall_power in place of rise_power "
          "must fail")
    start, _ = pin_energy_group("!A")
    text = EBUFN_LIBERTY[:start] + EBUFN_LIBERTY[start:].replace("rise_power (passive_2)", "fall_power (passive_2)", 1)
    with pytest.raises(CrosscheckError, match="EN_N rise_power when !A: no single table"):
        crosscheck.table_values(TINY_PIN_ENERGY, ebufn_folder(tmp_path, text))


@pytest.mark.parametrize("old,new,message", [
    ('"-0.0033, -0.0034"', '"-0.0034"', r"\(1, 1\) values for an index of 2"),
    ('"-0.0033, -0.0034"', '"-0.0033, -0.0034", "-0.0033, -0.0034"', r"\(2, 2\) values for an index of 2"),
    ('"-0.0033, -0.0034"', '"-0.0033, lots"', "not a row of numbers"),
    ('          index_1 ("0.03, 0.2");\n          values ("-0.0033',
     '          index_1 ("0.03, 0.2");\n          index_2 ("0.002");\n          values ("-0.0033',
     "not a table of values over index_1 alone")],
    ids=["short", "two rows", "word", "two indexes"])
def test_garbled_pin_energy_table_fails(tmp_path, old, new, message):
    print(f"lib-check: an EN_N pin energy table with {new!r} in place of {old!r} must fail")
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.table_values(TINY_PIN_ENERGY, ebufn_folder(tmp_path, ebufn_edited(old, new)))


def test_pin_energy_slew_off_index_fails(tmp_path):
    print("lib-check: an EN_N pin energy case written for 210 ps where the Liberty index says 200 ps must fail")
    case = dataclasses.replace(TINY_PIN_ENERGY, slew=0.21)
    with pytest.raises(CrosscheckError, match="has slew 0.2 at EN_N rise_power when !A index 1"):
        crosscheck.table_values(case, ebufn_folder(tmp_path))


@pytest.mark.parametrize("load,ok", [(0.002002, True), (0.0020021, False)])
def test_pin_energy_load_against_grid(tmp_path, load, ok):
    verdict = "passes" if ok else "must fail"
    print(f"lib-check: an EN_N pin energy case written for {load * 1e3:g} fF beside Z's least load 2 fF {verdict}")
    case = dataclasses.replace(TINY_PIN_ENERGY, load=load)
    if ok:
        crosscheck.table_values(case, ebufn_folder(tmp_path))
    else:
        with pytest.raises(CrosscheckError, match="has load 0.002 at EN_N->Z three_state_disable cell_rise column 0"):
            crosscheck.table_values(case, ebufn_folder(tmp_path))


@pytest.mark.parametrize("level,ok", [(-0.1199, True), (-0.1201, False), (0.1199, True), (0.1201, False)])
@pytest.mark.parametrize("name", [name for name, _ in PIN_ENERGY.floating])
def test_floating_output_margin(name, level, ok):
    print(f"lib-check: a floating Z with {name} at {level:g} V of 1.20 V {'passes' if ok else 'must fail'}")
    values = deck_measures(PIN_ENERGY)
    values[name] = level
    if ok:
        crosscheck.check_levels(PIN_ENERGY, values)
    else:
        with pytest.raises(CrosscheckError, match=f"{name} is .* V, not within 10% of VDD from the low rail"):
            crosscheck.check_levels(PIN_ENERGY, values)


def test_driven_start_keeps_rail_margin():
    print("lib-check: Z at 0.061 V before EN_N rises, past 5 % of 1.20 V while still driven, must fail")
    values = deck_measures(PIN_ENERGY)
    values["z_start"] = 0.061
    with pytest.raises(CrosscheckError, match="z_start is 0.061 V, not within 5% of VDD"):
        crosscheck.check_levels(PIN_ENERGY, values)
