# Liberty cross-check tests

import dataclasses
from pathlib import Path

import pytest

from kadensemux import spice
from kadensemux.characterise import crosscheck
from kadensemux.characterise.crosscheck import CrosscheckError

INVERTER, MUX, ENERGY, LEAKAGE = crosscheck.CASES
TINY_LIBERTY = (Path(__file__).parent / "cases" / "crosscheck" / "tiny.lib").read_text()
FIGURES = [(case, figure) for case in crosscheck.CASES for figure in case.figures]
FIGURE_NAMES = [f"{case.name}-{figure.table}" for case, figure in FIGURES]

# the cases moved onto the tiny Liberty's grid and cell
TINY_INVERTER = dataclasses.replace(INVERTER, row=1, column=1)
TINY_ENERGY = dataclasses.replace(ENERGY, row=0, column=0, slew=0.08, load=0.025)
TINY_LEAKAGE = dataclasses.replace(LEAKAGE, liberty=INVERTER.liberty, supply=1.2, cell="INV_X1",
                                   ports=INVERTER.ports, levels=(("y_level", "low"),), when="A")
TINY_FIGURES = [(TINY_INVERTER, figure) for figure in TINY_INVERTER.figures] + [(TINY_ENERGY, ENERGY.figures[0])]


def tiny_folder(tmp_path, text=TINY_LIBERTY, case=TINY_INVERTER):
    (tmp_path / case.liberty).write_text(text)
    return tmp_path


def edited(old, new):
    assert old in TINY_LIBERTY
    return TINY_LIBERTY.replace(old, new, 1)


def in_units(figure, value):
    return value / crosscheck.UNITS[figure.kind][1]


def deck_measures(case, figures=None):
    """Measures of a deck with every level on its rail, every input slew on the grid and
    each figure at figures[table] in SI units (1 ps, 1 fJ or 1 pW when not given)."""
    figures = figures or {}
    values = {name: crosscheck.RAILS[rail] * case.supply for name, rail in case.levels}
    values.update({name: case.slew * 1e-9 for name in case.slews})
    for figure in case.figures:
        default = crosscheck.UNITS[figure.kind][1]
        values.update({name: figures.get(figure.table, default) for name in figure.measures})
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


@pytest.mark.parametrize("case", crosscheck.CASES, ids=lambda case: case.name)
def test_deck_values(case):
    print(f"lib-check: {case.name}: a deck on its rails and grid gives each figure")
    figures = {figure.table: (index + 2) * crosscheck.UNITS[figure.kind][1] for index, figure in enumerate(case.figures)}
    found = crosscheck.deck_values(case, deck_measures(case, figures))
    assert {figure.table: value for figure, value in found.items()} == figures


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


@pytest.mark.parametrize("case", [INVERTER, MUX, ENERGY], ids=lambda case: case.name)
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
