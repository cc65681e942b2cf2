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


# three-state arcs

ENABLE = stepcheck.ThreeStateCase("EBUFN_X2", "ss", "EN_N", "Z", "enable")
DISABLE = stepcheck.ThreeStateCase("EBUFN_X2", "ss", "EN_N", "Z", "disable")


def disable(delay=50e-12, slew=20e-12):
    return measure.Disable(delay, slew)


@pytest.mark.parametrize("quantity", ["delay", "slew"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, passes", [(0.0, True), (0.0002, False)])
def test_disable_limit(quantity, sign, past, passes):
    share = sign * (stepcheck.LIMITS[quantity] + past)
    print(f"a disable {quantity} moved by {share:+.2%} on halving the step {'passes' if passes else 'fails'}")
    fine = disable()
    coarse = disable(**{quantity: getattr(fine, quantity) * (1 + share)})
    line, failures = stepcheck.compare("case", coarse, fine, stepcheck.THREE_STATE_KINDS["disable"])
    assert (failures == []) == passes, line
    assert ("DIFFERS" in line) != passes
    assert "energy" not in line


def standing_in(monkeypatch, moved):
    """Replace the three-state runner by one that gives 50 ps and 20 ps at the step and moved
    (a function of the kind, the slew and the side state) at half of it."""
    calls = []

    def run_three_state(table, kit, folder, step):
        calls.append((table.kind, table.three.levels, table.points, step))
        found = []
        for slew, load in table.points:
            delay, slew_out = 50e-12, 20e-12
            if step != decks.STEP:
                delay, slew_out = moved(table.kind, slew, table.three.levels, delay, slew_out)
            value = measure.Disable(delay, slew_out) if table.kind == "disable" else \
                measure.Point(delay, slew_out, 5e-15)
            found.append(value)
        return found, 0.0, 0.0

    monkeypatch.setattr(stepcheck.run, "run_three_state", run_three_state)
    return calls


def test_disable_case_runs_both_levels_at_two_slews(tmp_path, monkeypatch):
    print("the disable case runs EBUFN_X2 with A low and high at 10 ps and 2500 ps, each at the step and half of it")
    calls = standing_in(monkeypatch, lambda kind, slew, levels, delay, slew_out: (delay, slew_out))
    lines, failures = stepcheck.check_three_state(DISABLE, spice.Netlist("EBUFN_X2", "", ()), kit=object(),
                                                  work=tmp_path)
    print("\n".join(lines))
    assert failures == []
    assert [(kind, levels, step) for kind, levels, _, step in calls] == [
        ("disable", (("A", 0),), decks.STEP), ("disable", (("A", 0),), decks.STEP.halved()),
        ("disable", (("A", 1),), decks.STEP), ("disable", (("A", 1),), decks.STEP.halved())]
    assert {points for _, _, points, _ in calls} == {((10e-12, 2e-15), (2.5e-9, 2e-15))}
    assert [line.split(":")[1] for line in lines] == [
        " EBUFN_X2 ss EN_N->Z disable when !A rise at 10 ps", " EBUFN_X2 ss EN_N->Z disable when !A rise at 2500 ps",
        " EBUFN_X2 ss EN_N->Z disable when A fall at 10 ps", " EBUFN_X2 ss EN_N->Z disable when A fall at 2500 ps"]


def test_enable_case_runs_both_levels_at_four_points(tmp_path, monkeypatch):
    print("the enable case runs EBUFN_X2 with A low and high at the four corner points and checks the energy")
    calls = standing_in(monkeypatch, lambda kind, slew, levels, delay, slew_out: (delay, slew_out))
    lines, failures = stepcheck.check_three_state(ENABLE, spice.Netlist("EBUFN_X2", "", ()), kit=object(),
                                                  work=tmp_path)
    print("\n".join(lines))
    assert failures == [] and len(lines) == 8 and all("energy" in line for line in lines)
    assert {points for _, _, points, _ in calls} == {stepcheck.check_points(run.check_cell("EBUFN_X2"))}
    assert "EBUFN_X2 ss EN_N->Z enable when A rise at 2500 ps, 2 fF" in lines[4]


@pytest.mark.parametrize("quantity", ["delay", "slew"])
@pytest.mark.parametrize("slew,levels", [(10e-12, (("A", 0),)), (2.5e-9, (("A", 1),))])
def test_disable_case_fails_past_limit(tmp_path, monkeypatch, quantity, slew, levels):
    print(f"a disable {quantity} at {slew * 1e12:g} ps with {levels[0][0]}={levels[0][1]} moved by 0.52 % "
          f"fails the case, and the other points pass")

    def moved(kind, point_slew, point_levels, delay, slew_out):
        if (point_slew, point_levels) != (slew, levels):
            return delay, slew_out
        return (delay / 1.0052, slew_out) if quantity == "delay" else (delay, slew_out / 1.0052)

    standing_in(monkeypatch, moved)
    lines, failures = stepcheck.check_three_state(DISABLE, spice.Netlist("EBUFN_X2", "", ()), kit=object(),
                                                  work=tmp_path)
    print("\n".join(lines))
    assert len(failures) == 1 and f"halving the step moves the {quantity}" in failures[0]
    assert f"at {slew * 1e12:g} ps" in failures[0]
    assert sum("DIFFERS" in line for line in lines) == 1


def test_short_three_state_result_fails(tmp_path, monkeypatch):
    print("a three-state run that returns one disable for two slews fails")

    def run_three_state(table, kit, folder, step):
        return [measure.Disable(50e-12, 20e-12)], 0.0, 0.0

    monkeypatch.setattr(stepcheck.run, "run_three_state", run_three_state)
    with pytest.raises(stepcheck.StepCheckError, match="1 and 1 results for 2 points"):
        stepcheck.check_three_state(DISABLE, spice.Netlist("EBUFN_X2", "", ()), kit=object(), work=tmp_path)


def test_short_table_result_fails(tmp_path, monkeypatch):
    print("a table run that returns three points for the four corner points fails")

    def run_table(table, kit, folder, step):
        return [measure.Point(100e-12, 50e-12, 5e-15)] * 3, 0.0, 0.0

    monkeypatch.setattr(stepcheck.run, "run_table", run_table)
    with pytest.raises(stepcheck.StepCheckError, match="3 and 3 results for 4 points"):
        stepcheck.check_case(SELECT, spice.Netlist("MUX2_X1", "", ()), kit=object(), work=tmp_path)


@pytest.mark.parametrize("case,message", [
    (stepcheck.ThreeStateCase("EBUFN_X2", "ss", "EN_N", "Z", "tristate"), "no such three-state arc"),
    (stepcheck.ThreeStateCase("EBUFN_X2", "ss", "A", "Z", "enable"), "A does not turn Z of EBUFN_X2 on or off"),
    (stepcheck.ThreeStateCase("MUX2_X1", "ss", "S", "Y", "disable"), "S does not turn Y of MUX2_X1 on or off"),
], ids=["kind", "pin", "cell"])
def test_unknown_three_state_case_fails(tmp_path, case, message):
    print(f"the three-state case {case.label} fails")
    with pytest.raises(stepcheck.StepCheckError, match=message):
        stepcheck.check_three_state(case, spice.Netlist(case.cell, "", ()), kit=object(), work=tmp_path)


def test_unknown_three_state_case_fails_the_check(tmp_path, monkeypatch):
    print("make lib-check's step check lists an unknown three-state case as a failure")
    monkeypatch.setattr(stepcheck.run, "read_netlist", lambda cell, extracted: spice.Netlist(cell, "", ()))
    monkeypatch.setattr(stepcheck.spice, "kit_files", lambda: object())
    case = stepcheck.ThreeStateCase("EBUFN_X2", "ss", "A", "Z", "disable")
    failures = stepcheck.check((case,), work=tmp_path)
    assert len(failures) == 1 and "does not turn Z" in failures[0]


def test_failed_three_state_simulation_fails(tmp_path):
    print("an EBUFN_X2 netlist that ngspice cannot run fails the three-state case")
    netlist = spice.Netlist("EBUFN_X2", "* no subcircuit here\n", ("A", "EN_N", "Z", "VDD", "VSS"))
    with pytest.raises(stepcheck.StepCheckError, match="EBUFN_X2 ss EN_N->Z disable"):
        stepcheck.check_three_state(DISABLE, netlist, work=tmp_path)


def test_disable_rule_holds_on_the_schematic(tmp_path):
    print("EBUFN_X2 disable at ss from the schematic under the characteriser's rule moves no delay or slew "
          "by more than 0.5 %")
    lines, failures = stepcheck.check_three_state(DISABLE, sizing.our_netlist("EBUFN_X2", True), work=tmp_path)
    print("\n".join(lines))
    assert len(lines) == 4
    assert failures == []


def test_lib_check_runs_the_step_check(monkeypatch, capsys):
    print("make lib-check fails when the step check fails, with every deck comparison passing")
    from kadensemux.characterise import crosscheck
    monkeypatch.setattr(crosscheck, "check", lambda cases, folder: [])
    monkeypatch.setattr(stepcheck, "check", lambda: ["INV_X1 tt A->Y: halving the step moves the slew"])
    assert crosscheck.main([]) == 1
    assert "halving the step moves the slew" in capsys.readouterr().err
