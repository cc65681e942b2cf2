# Solver step check tests

import pytest

from kadensemux import corners, sizing, spice
from kadensemux.characterise import decks, measure, run, stepcheck

SELECT = stepcheck.Case("MUX2_X1", "ss", "S", "Y", (("D0", 1), ("D1", 0)))
OLD_RULE = decks.Step("trap", 7, 1e-14, 10e-12)


def test_halved_step():
    print("half the step is an eighth of trtol and half the cap, with the method and chgtol kept")
    half = decks.STEP.halved()
    assert (half.method, half.chgtol) == (decks.STEP.method, decks.STEP.chgtol)
    assert half.trtol * 8 == pytest.approx(decks.STEP.trtol, rel=1e-12, abs=0)
    assert half.cap * 1e12 * 2 == pytest.approx(decks.STEP.cap * 1e12, rel=1e-12, abs=0)


def test_table_deck_states_the_step():
    print("the characteriser's deck sets the rule's options once and its cap on every transient")
    netlist = spice.Netlist("INV_X1", "", ("A", "Y", "VDD", "VSS"))
    points = ((10e-12, 1e-15), (2.5e-9, 200e-15))
    deck = decks.table_deck(netlist, corners.get("tt"), "models.lib", "A", "Y", (), "rise", points, "point")
    lines = deck.splitlines()
    assert lines.count(decks.STEP.option) == 1
    transients = [line.split() for line in lines if line.startswith("tran ")]
    assert [float(words[4]) * 1e12 for words in transients] == [pytest.approx(decks.STEP.cap * 1e12)] * 2
    assert [float(words[2]) * 1e12 for words in transients] == [
        pytest.approx(decks.stop_time(slew, load) * 1e12, rel=1e-5) for slew, load in points]
    assert lines.count("op") == 2 and "print leakage_before" in lines and "print leakage_after" in lines


def point(delay=100e-12, slew=50e-12, energy=5e-15):
    return measure.Point(delay, slew, energy)


@pytest.mark.parametrize("quantity", list(stepcheck.LIMITS))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, passes", [(0.0, True), (0.0002, False)])
def test_limit(quantity, sign, past, passes):
    limit = stepcheck.LIMITS[quantity]
    share = sign * (limit + past)
    print(f"a {quantity} moved by {share:+.2%} on halving the step {'passes' if passes else 'fails'}")
    fine = point()
    coarse = point(**{quantity: getattr(fine, quantity) * (1 + share)})
    line, failures = stepcheck.compare("case", coarse, fine)
    assert (failures == []) == passes, line
    assert ("DIFFERS" in line) != passes


@pytest.mark.parametrize("coarse, fine", [(-0.01e-15, 0.01e-15), (0.01e-15, -0.01e-15), (1e-15, 0.0), (0.0, 1e-15)])
def test_energy_across_zero_fails(coarse, fine):
    print(f"an energy of {coarse * 1e15:g} fJ at the step and {fine * 1e15:g} fJ at half of it fails")
    line, failures = stepcheck.compare("case", point(energy=coarse), point(energy=fine))
    assert len(failures) == 1 and "energy" in failures[0], line


def test_missing_netlist_fails(tmp_path):
    print("a case whose extracted netlist is missing fails")
    failures = stepcheck.check((stepcheck.Case("INV_X1", "tt", "A", "Y"),), extracted=tmp_path, work=tmp_path)
    assert len(failures) == 1 and "extracted netlist missing" in failures[0]


def test_unknown_side_state_fails(tmp_path):
    print("a case in a side state where the pin moves no output fails")
    case = stepcheck.Case("MUX2_X1", "ss", "S", "Y", (("D0", 1), ("D1", 1)))
    with pytest.raises(stepcheck.StepCheckError, match="no such side state"):
        stepcheck.check_case(case, sizing.our_netlist("MUX2_X1", True), work=tmp_path)


def test_failed_simulation_fails(tmp_path):
    print("a netlist that ngspice cannot run fails the case")
    netlist = spice.Netlist("MUX2_X1", "* no subcircuit here\n", ("D0", "D1", "S", "Y", "VDD", "VSS"))
    with pytest.raises(stepcheck.StepCheckError, match="MUX2_X1 ss S->Y"):
        stepcheck.check_case(SELECT, netlist, work=tmp_path)


def test_ten_ps_cap_fails_on_fast_edge_behind_slow_ramp(tmp_path):
    print("MUX2_X1 S->Y at ss from the schematic, trapezoidal at a 10 ps cap: the output slew at 2.5 ns and 1 fF "
          "moves by more than 0.5 % when the step is halved")
    lines, failures = stepcheck.check_case(SELECT, sizing.our_netlist("MUX2_X1", True), OLD_RULE, work=tmp_path)
    print("\n".join(lines))
    assert any("rise at 2500 ps, 1 fF: halving the step moves the slew" in failure for failure in failures)
    assert any("fall at 2500 ps, 1 fF: halving the step moves the slew" in failure for failure in failures)


def test_rule_holds_on_the_same_case(tmp_path):
    print("the same case under the characteriser's rule moves no delay or slew by more than 0.5 % "
          "and no energy by more than 2 %")
    lines, failures = stepcheck.check_case(SELECT, sizing.our_netlist("MUX2_X1", True), work=tmp_path)
    print("\n".join(lines))
    assert len(lines) == 8
    assert failures == []


def test_points_of_one_deck_match_single_runs(tmp_path):
    print("INV_X1 from the schematic: each point of a deck that alters the load and the ramp in place gives what a "
          "deck of that point alone gives")
    case = stepcheck.Case("INV_X1", "tt", "A", "Y")
    netlist = sizing.our_netlist("INV_X1", True)
    state = stepcheck.state_of(case, run.check_cell("INV_X1"))
    points = ((2.5e-9, 200e-15), (10e-12, 1e-15), (200e-12, 25e-15))
    kit = spice.kit_files()
    together = stepcheck.simulate(case, netlist, state, "fall", points, decks.STEP, kit, tmp_path / "together")
    for index, found in enumerate(together):
        (alone,) = stepcheck.simulate(case, netlist, state, "fall", points[index:index + 1], decks.STEP, kit,
                                      tmp_path / f"alone{index}")
        print(f"point {index}: delay {found.delay * 1e12:.3f} and {alone.delay * 1e12:.3f} ps")
        assert found.delay * 1e12 == pytest.approx(alone.delay * 1e12, rel=1e-9, abs=0)
        assert found.slew * 1e12 == pytest.approx(alone.slew * 1e12, rel=1e-9, abs=0)
        assert found.energy * 1e15 == pytest.approx(alone.energy * 1e15, rel=1e-9, abs=0)


# S switches 1 uA per volt from VDD to VSS beside 8 Mohm, so the supply
# current differs on either side of an edge of S.
SWITCHED_SUPPLY = """\
* MUX2_X1 ports on a resistor and a current source that follows S
.subckt MUX2_X1 D0 D1 S Y VDD VSS
R0 VDD VSS 8meg
G0 VDD VSS S VSS 1u
R1 Y VSS 1meg
.ends
"""


@pytest.mark.parametrize("input_edge, before, after", [("rise", 0.15, 1.35), ("fall", 1.35, 0.15)])
def test_deck_leakage_before_and_after_the_edge(tmp_path, input_edge, before, after):
    print(f"a deck with S {input_edge == 'rise' and 'rising' or 'falling'} prints the supply current of the state "
          f"before the edge, {before} uA, and after it, {after} uA")
    netlist = spice.Netlist("MUX2_X1", SWITCHED_SUPPLY, ("D0", "D1", "S", "Y", "VDD", "VSS"))
    kit = spice.kit_files()
    deck = decks.table_deck(netlist, corners.get("tt"), kit.models, "S", "Y", (("D0", 0), ("D1", 0)), input_edge,
                            ((10e-12, 1e-15),), "point")
    values = spice.run(tmp_path, "table.sp", deck, run.LEAKAGE, {"MUX2_X1.spice": netlist.text}, kit)
    assert values["leakage_before"] * 1e6 == pytest.approx(before, rel=1e-6, abs=0)
    assert values["leakage_after"] * 1e6 == pytest.approx(after, rel=1e-6, abs=0)


def test_lib_check_runs_the_step_check(monkeypatch, capsys):
    print("make lib-check fails when the step check fails, with every deck comparison passing")
    from kadensemux.characterise import crosscheck
    monkeypatch.setattr(crosscheck, "check", lambda cases, folder: [])
    monkeypatch.setattr(stepcheck, "check", lambda: ["INV_X1 tt A->Y: halving the step moves the slew"])
    assert crosscheck.main([]) == 1
    assert "halving the step moves the slew" in capsys.readouterr().err
