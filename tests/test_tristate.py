# Tri-state check tests

import math
from pathlib import Path

import pytest

from kadensemux import corners, spice, tristate
from kadensemux.tristate import TristateError

CASES = Path(__file__).parent / "cases" / "tristate"
TT = corners.get("tt")
LIBERTY = CASES / TT.liberty
OUTPUT, = tristate.three_state_outputs()
LOW, HIGH = OUTPUT.off_states
PORTS = ".subckt EBUFN_X2 A EN_N Z VDD VSS\n.ends\n"

# figures of the check's run on the extracted EBUFN_X2 at tt, in fF and pW
CAPACITANCES = {LOW: (6.357, 6.179, 5.868, 4.938, 2.775), HIGH: (2.722, 5.340, 6.304, 6.636, 6.880)}
LEAKAGES = {LOW: 135.082, HIGH: 188.272}


def measured(capacitances=CAPACITANCES, leakages=LEAKAGES):
    biases = tuple(share * TT.vdd for share in tristate.BIAS_SHARES)
    held = {(state, rail): (2 * rail - 1) * 50e-12 for state in OUTPUT.off_states for rail in (0, 1)}
    return tristate.Measured(biases,
                             {state: tuple(value * 1e-15 for value in values) for state, values in capacitances.items()},
                             {state: value * 1e-12 for state, value in leakages.items()},
                             held)


def figures(capacitance=6.14, leakages=None):
    leakages = leakages or {LOW: 121.575, HIGH: 169.445}
    return tristate.LibertyFigures(capacitance * 1e-15, {state: value * 1e-12 for state, value in leakages.items()})


def edited(tmp_path, old, new):
    text = LIBERTY.read_text()
    assert old in text, f"case line '{old}' is gone"
    (tmp_path / TT.liberty).write_text(text.replace(old, new, 1))
    return tmp_path


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A netlist of ports only, and the tt figures above in place of ngspice."""
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "EBUFN_X2.spice").write_text(PORTS)
    monkeypatch.setattr(tristate.spice, "kit_files", lambda: None)
    monkeypatch.setattr(tristate, "simulate", lambda netlist, corner, output, work, kit: measured())
    return extracted


def run_check(folder, extracted, tmp_path):
    return tristate.check(["tt"], folder, extracted, tmp_path / "work")


# catalogue

def test_off_states_from_catalogue():
    print("catalogue: EBUFN_X2 Z is off with EN_N high, for A low and A high")
    assert (OUTPUT.cell, OUTPUT.pin) == ("EBUFN_X2", "Z")
    assert [tristate.when(state) for state in OUTPUT.off_states] == ["!A&EN_N", "A&EN_N"]


# comparison

@pytest.mark.parametrize("liberty", [4.05, 3.0 / 1.35], ids=["above", "below"])
def test_capacitance_at_factor_passes(liberty):
    print(f"compare: Liberty {liberty:.4f} fF against 3.000 fF is exactly a factor of 1.35 and passes")
    share, ok = tristate.compare(liberty, 3.0)
    assert ok and share == pytest.approx(liberty / 3.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("liberty", [3.0 * 1.3501, 3.0 / 1.3501], ids=["above", "below"])
def test_capacitance_past_factor_fails(liberty):
    print(f"compare: Liberty {liberty:.4f} fF against 3.000 fF is a factor of 1.3501 and must fail")
    assert not tristate.compare(liberty, 3.0)[1]


@pytest.mark.parametrize("value", [0.0, -3.0, math.nan])
def test_capacitance_not_positive_fails(value):
    print(f"compare: a measured capacitance of {value} fF must fail")
    assert not tristate.compare(3.0, value)[1]


@pytest.mark.parametrize("factor", [1.3501, 1 / 1.3501], ids=["above", "below"])
def test_leakage_past_factor_fails(factor):
    liberty = LEAKAGES[HIGH] * factor
    print(f"judge: Liberty {liberty:.3f} pW when A&EN_N against {LEAKAGES[HIGH]} pW with Z open must fail")
    _, failures = tristate.judge(TT, OUTPUT, figures(leakages={LOW: LEAKAGES[LOW], HIGH: liberty}), measured())
    assert len(failures) == 1 and failures[0].startswith("EBUFN_X2 leakage when A&EN_N at tt: ")


def test_case_figures_pass():
    print("judge: the case Liberty's figures pass against the tt run, four lines and no failure")
    lines, failures = tristate.judge(TT, OUTPUT, figures(), measured())
    assert failures == [] and len(lines) == 4


@pytest.mark.parametrize("capacitance", [5.39 * 1.3501, 5.77 / 1.3501], ids=["above", "below"])
def test_capacitance_of_either_state_fails(capacitance):
    print(f"judge: Liberty {capacitance:.3f} fF is past a factor of 1.35 from one state's swing average")
    _, failures = tristate.judge(TT, OUTPUT, figures(capacitance), measured())
    assert len(failures) == 1 and failures[0].startswith("EBUFN_X2 Z capacitance at tt: ")


# swing average

def test_swing_average_passes_where_one_bias_fails():
    values = (2.2, 4.0, 5.0, 5.8, 6.6)
    print(f"average: {values} fF over five biases is 4.800 fF; Liberty 4.7 fF fails against the 0 V value "
          f"and passes against the average")
    average = tristate.swing_average((0.0, 0.3, 0.6, 0.9, 1.2), values)
    assert average == pytest.approx(4.8, rel=1e-12, abs=0)
    assert not tristate.compare(4.7, values[0])[1]
    assert tristate.compare(4.7, average)[1]


def test_swing_average_uneven_biases():
    print("average: 1 fF from 0 to 0.2 V and 3 fF from 0.2 to 1.0 V, flat in each, is 2.6 fF")
    average = tristate.swing_average((0.0, 0.2, 0.2 + 1e-12, 1.0), (1.0, 1.0, 3.0, 3.0))
    assert average == pytest.approx(2.6, rel=1e-9, abs=0)


@pytest.mark.parametrize("biases,values", [((0.0, 0.6, 0.3), (1, 1, 1)), ((0.0, 0.6), (1, 1, 1)), ((0.0,), (1,))],
                         ids=["falling", "unequal", "single"])
def test_swing_average_bad_biases_fail(biases, values):
    print(f"average: biases {biases} with {len(values)} values must fail")
    with pytest.raises(TristateError):
        tristate.swing_average(biases, values)


# conditions

@pytest.mark.parametrize("text", ["A&EN_N", "EN_N&A", "EN_N & A", "A*EN_N", "A EN_N"])
def test_condition_in_any_order_matches(text):
    print(f"when: \"{text}\" is the state A&EN_N")
    groups = [("!A&EN_N", 1.0), (text, 2.0), ("A&!EN_N", 3.0)]
    assert tristate.state_value(groups, HIGH) == 2.0


@pytest.mark.parametrize("text", ["!A&EN_N", "A", "A&!EN_N", "A&EN_N&B"])
def test_other_condition_does_not_match(text):
    print(f"when: \"{text}\" is not the state A&EN_N, so the state is missing")
    with pytest.raises(TristateError, match="no leakage_power group when A&EN_N"):
        tristate.state_value([(text, 1.0)], HIGH)


def test_negation_by_quote():
    print("when: \"A'&EN_N\" is A low and EN_N high")
    assert tristate.condition("A'&EN_N") == {"A": 0, "EN_N": 1}


@pytest.mark.parametrize("text", ["A|EN_N", "(A&EN_N)", "!A'", "A&!A", ""])
def test_unparsed_condition_fails(text):
    print(f"when: \"{text}\" is no product of pin levels and must fail")
    with pytest.raises(TristateError, match="when"):
        tristate.condition(text)


def test_state_twice_fails():
    print("when: two groups of the state A&EN_N must fail")
    with pytest.raises(TristateError, match="2 leakage_power groups when A&EN_N"):
        tristate.state_value([("A&EN_N", 1.0), ("EN_N&A", 2.0)], HIGH)


# Liberty

def test_case_liberty_figures():
    print("Liberty: the case file gives Z 6.14 fF and 121.575 and 169.445 pW")
    found = tristate.liberty_figures(LIBERTY, OUTPUT)
    assert found.error == ""
    assert found.capacitance * 1e15 == pytest.approx(6.14, rel=1e-9, abs=0)
    assert {state: value * 1e12 for state, value in found.leakage.items()} == pytest.approx(
        {LOW: 121.575, HIGH: 169.445}, rel=1e-9, abs=0)


def test_liberty_units_are_read(tmp_path):
    print("Liberty: capacitance in fF and leakage in nW give the same figures as pF and pW")
    text = LIBERTY.read_text().replace("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)")
    text = text.replace("capacitance : 0.00614;", "capacitance : 6.14;", 1)
    text = text.replace('"1pW"', '"1nW"').replace("value : 169.445;", "value : 0.169445;")
    (tmp_path / "units.lib").write_text(text)
    found = tristate.liberty_figures(tmp_path / "units.lib", OUTPUT)
    assert found.capacitance * 1e15 == pytest.approx(6.14, rel=1e-9, abs=0)
    assert found.leakage[HIGH] * 1e12 == pytest.approx(169.445, rel=1e-9, abs=0)


@pytest.mark.parametrize("old,new", [('leakage_power_unit : "1pW";', ""),
                                     ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1pJ";'),
                                     ("capacitive_load_unit (1,pf);", "")],
                         ids=["no-leakage-unit", "wrong-leakage-unit", "no-load-unit"])
def test_missing_unit_fails(tmp_path, old, new):
    print(f"Liberty: '{old}' replaced by '{new}' must fail")
    with pytest.raises(TristateError, match="unit"):
        tristate.liberty_figures(edited(tmp_path, old, new) / TT.liberty, OUTPUT)


# whole check with a stand-in for ngspice

def test_stand_in_passes(stand_in, tmp_path, capsys):
    print("check: the case Liberty against the tt figures passes and prints every figure")
    assert run_check(CASES, stand_in, tmp_path) == []
    out = capsys.readouterr().out
    assert "Z capacitance A&EN_N" in out and "leakage when !A&EN_N" in out and "DIFFERS" not in out


def test_no_output_pin_fails(stand_in, tmp_path):
    print("check: a Liberty cell whose output is Y, not Z, must fail naming Z")
    failures = run_check(edited(tmp_path, "pin (Z)", "pin (Y)"), stand_in, tmp_path)
    assert failures == ["EBUFN_X2 Z capacitance at tt: Liberty cell EBUFN_X2 has no pin Z"]


def test_no_capacitance_fails(stand_in, tmp_path):
    print("check: a pin Z without capacitance must fail")
    failures = run_check(edited(tmp_path, "      capacitance : 0.00614;\n", ""), stand_in, tmp_path)
    assert failures == ["EBUFN_X2 Z capacitance at tt: Liberty pin EBUFN_X2 Z has no capacitance"]


def test_missing_state_fails(stand_in, tmp_path):
    print("check: a Liberty file without the state A&EN_N must fail")
    group = '    leakage_power () {\n      value : 169.445;\n      when : "A&EN_N";\n    }\n'
    failures = run_check(edited(tmp_path, group, ""), stand_in, tmp_path)
    assert failures == ["EBUFN_X2 leakage when A&EN_N at tt: no leakage_power group when A&EN_N"]


def test_reordered_state_passes(stand_in, tmp_path):
    print("check: the state written as EN_N&A is found and passes")
    assert run_check(edited(tmp_path, 'when : "A&EN_N";', 'when : "EN_N&A";'), stand_in, tmp_path) == []


def test_garbled_liberty_fails(stand_in, tmp_path):
    print("check: a Liberty file cut off inside the cell must fail")
    (tmp_path / TT.liberty).write_text(LIBERTY.read_text()[:900])
    failures = run_check(tmp_path, stand_in, tmp_path)
    assert len(failures) == 1 and failures[0].startswith("EBUFN_X2 Liberty at tt: ")
    assert "Liberty not readable" in failures[0]


def test_missing_liberty_fails(stand_in, tmp_path):
    print("check: a folder without the tt Liberty file must fail")
    failures = run_check(tmp_path, stand_in, tmp_path)
    assert len(failures) == 1 and "Liberty file missing" in failures[0]


def test_missing_cell_fails(stand_in, tmp_path):
    print("check: a Liberty file without EBUFN_X2 must fail")
    failures = run_check(edited(tmp_path, "cell (EBUFN_X2)", "cell (INV_X1)"), stand_in, tmp_path)
    assert len(failures) == 1 and "has no cell EBUFN_X2" in failures[0]


def test_missing_netlist_fails(stand_in, tmp_path):
    print("check: a folder without the extracted EBUFN_X2 must fail")
    (stand_in / "EBUFN_X2.spice").unlink()
    failures = run_check(CASES, stand_in, tmp_path)
    assert len(failures) == 1 and "extracted netlist missing" in failures[0]


def test_simulation_error_fails(stand_in, tmp_path, monkeypatch):
    print("check: an ngspice error fails and compares nothing")

    def broken(netlist, corner, output, work, kit):
        raise spice.SpiceError("tristate.sp: ngspice reports: Error: no such vector")
    monkeypatch.setattr(tristate, "simulate", broken)
    failures = run_check(CASES, stand_in, tmp_path)
    assert failures == ["EBUFN_X2 simulation at tt: tristate.sp: ngspice reports: Error: no such vector"]


def test_missing_ngspice_fails(stand_in, tmp_path, monkeypatch):
    print("check: a machine without ngspice fails")

    def missing():
        raise spice.SpiceError("ngspice is not on PATH")
    monkeypatch.setattr(tristate.spice, "kit_files", missing)
    assert run_check(CASES, stand_in, tmp_path) == ["ngspice: ngspice is not on PATH"]


def test_exit_status(stand_in, tmp_path, capsys):
    print("main: a difference exits 1 with the count on the last line, the case Liberty exits 0")
    arguments = ["--corners", "tt", "--extracted", str(stand_in), "--work", str(tmp_path / "work")]
    assert tristate.main(arguments + ["--lib", str(CASES)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "tristate: passed"
    folder = edited(tmp_path, "capacitance : 0.00614;", "capacitance : 0.0076;")
    assert tristate.main(arguments + ["--lib", str(folder)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "tristate: FAILED, 1 differences"
    assert [line for line in lines if line.startswith("tristate: FAILED ")] == [
        "tristate: FAILED EBUFN_X2 Z capacitance at tt: when !A&EN_N Liberty 7.600 fF, swing average "
        "5.388 fF, ratio 1.411, outside a factor of 1.35"]


# ngspice

def test_broken_netlist_fails(tmp_path):
    print("ngspice: a netlist that names a model the kit lacks must fail, never pass")
    failures = tristate.check(["tt"], CASES, CASES / "broken", tmp_path)
    assert len(failures) == 1 and failures[0].startswith("EBUFN_X2 simulation at tt: ")


def test_extracted_ebufn_x2_passes(tmp_path, capsys):
    print("ngspice: the extracted EBUFN_X2 at tt passes against the case Liberty")
    failures = tristate.check(["tt"], CASES, tristate.EXTRACTED, tmp_path)
    out = capsys.readouterr().out
    print(out)
    assert failures == []
    assert "EBUFN_X2   Z capacitance !A&EN_N" in out and "leakage when A&EN_N" in out
