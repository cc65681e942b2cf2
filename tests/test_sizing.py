# Sizing study tests

import math
import subprocess
from dataclasses import replace

import pytest

from kadensemux import catalog, corners, kitcells, sizing, spice
from kadensemux.characterise import measure
from kadensemux.sizing import Arc, Figure, Job, Netlist, Pair, SizingError, Timing

HOT = corners.get("ss")
COLD = corners.get("ss_cold")

TINY_LIBERTY = """\
library (tiny) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_temperature : TEMPERATURE;
  nom_voltage : VOLTAGE;
  slew_derate_from_library : DERATE;
  slew_lower_threshold_pct_rise : LOWER;
  slew_upper_threshold_pct_rise : UPPER;
  slew_lower_threshold_pct_fall : LOWER;
  slew_upper_threshold_pct_fall : UPPER;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.001, 0.009");
  }
  cell (tiny_inv) {
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.08, 0.12", "0.10, 0.14");
        }
        cell_fall (delay_2x2) {
          values ("0.06, 0.10", "0.08, 0.12");
        }
      }
    }
  }
}
"""

# table centre at 100 ps and 5 fF, with 20-80 % thresholds and no derate
TINY_RISE = 110e-12
TINY_FALL = 90e-12
TINY_PAIR = Pair("INV_X1", "tiny_inv", "Y", {"A": "A", "Y": "Y"}, sizing.PAIRS["INV_X1"].arcs, {"A": ()})

MUX_CDL = """\
* MUX2_X1 select inverter only
.SUBCKT MUX2_X1 D0 D1 S Y VDD VSS
*.PININFO D0:I D1:I S:I Y:O VDD:B VSS:B
MN0 n_sb S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 n_sb S VDD VDD sg13_lv_pmos m=1
+ w=1.12u l=130.00n ng=1
.ENDS
"""

KIT_MUX = ".subckt sg13g2_mux2_1 X A0 A1 S VDD VSS\n.ends sg13g2_mux2_1\n"


def tiny_path(tmp_path, lower=20, upper=80, derate=1, temperature=125, voltage=1.08, name="tiny.lib"):
    text = (TINY_LIBERTY.replace("LOWER", str(lower)).replace("UPPER", str(upper))
            .replace("DERATE", str(derate)).replace("TEMPERATURE", str(temperature))
            .replace("VOLTAGE", str(voltage)))
    path = tmp_path / name
    path.write_text(text)
    return path


def tiny_library(tmp_path, **options):
    return sizing.read_liberty(tiny_path(tmp_path, **options), {"tiny_inv"})


def tiny_results(rise, fall):
    point = (100e-12, sizing.COMPARE_LOAD)
    return {("tiny_inv", 125): {(0, *point): Timing(rise, 50e-12), (1, *point): Timing(fall, 50e-12)}}


def stand_in_kit(tmp_path):
    spiceinit = tmp_path / "kit" / ".spiceinit"
    spiceinit.parent.mkdir(exist_ok=True)
    spiceinit.write_text("")
    return spice.KitFiles(spiceinit, tmp_path / "kit" / "cornerMOSlv.lib")


def inv_job(corner=HOT):
    pair = sizing.PAIRS["INV_X1"]
    netlist = Netlist("INV_X1", ".subckt INV_X1 A Y VDD VSS\n.ends\n", ("A", "Y", "VDD", "VSS"), "extracted")
    return Job(netlist, corner, {pin: pin for pin in pair.kit_pins}, pair.output, pair.arcs)


# Liberty comparison

def test_liberty_lookup(tmp_path):
    print("liberty: 100 ps and 5 fF fall in the middle of the tiny table")
    library = tiny_library(tmp_path)
    rise, outside = sizing.liberty_delay(library, "tiny_inv", "Y", "A", "rise", "fall", None, 100e-12, 5e-15)
    fall, _ = sizing.liberty_delay(library, "tiny_inv", "Y", "A", "fall", "rise", None, 100e-12, 5e-15)
    assert rise == pytest.approx(TINY_RISE, rel=1e-9, abs=0) and fall == pytest.approx(TINY_FALL, rel=1e-9, abs=0)
    assert not outside


def test_liberty_thresholds_and_derate(tmp_path):
    print("liberty: 10-90 % thresholds with a derate of 0.5 turn a 37.5 ps ramp into the 0.1 ns index")
    library = tiny_library(tmp_path, lower=10, upper=90, derate=0.5)
    rise, _ = sizing.liberty_delay(library, "tiny_inv", "Y", "A", "rise", "fall", None, 37.5e-12, 5e-15)
    assert rise == pytest.approx(TINY_RISE, rel=1e-9, abs=0)


@pytest.mark.parametrize("factor, passes", [(1.349, True), (1.351, False), (1 / 1.349, True), (1 / 1.351, False)])
def test_liberty_limit(tmp_path, factor, passes):
    print(f"liberty: a study delay {factor:.4f} times the Liberty delay {'passes' if passes else 'fails'}")
    library = tiny_library(tmp_path)
    results = tiny_results(TINY_RISE * factor, TINY_FALL)
    lines, passed = sizing.liberty_report([TINY_PAIR], results, library, tmp_path / "tiny.lib")
    assert passed is passes
    assert ("OUTSIDE" in lines[2]) is not passes


@pytest.mark.parametrize("slew, load, expected", [
    (100e-12, 0.0, 0.085e-9),
    (100e-12, 11e-15, 0.140e-9),
    (20e-12, 1e-15, 0.074e-9),
])
def test_liberty_extrapolates_past_the_index(tmp_path, slew, load, expected):
    print(f"liberty: {slew * 1e12:g} ps and {load * 1e15:g} fF lie outside the table, "
          f"so the rise delay is extended linearly to {expected * 1e12:g} ps and flagged")
    library = tiny_library(tmp_path)
    rise, outside = sizing.liberty_delay(library, "tiny_inv", "Y", "A", "rise", "fall", None, slew, load)
    assert rise == pytest.approx(expected, rel=1e-9, abs=0)
    assert outside


def test_liberty_corner(tmp_path):
    print("liberty: a kit file at 125 C and 1.08 V is the study's corner, 27 C or 1.20 V is not")
    sizing.check_liberty_corner(tiny_library(tmp_path))
    with pytest.raises(SizingError, match="Liberty is for 1.08 V, 27.0 C"):
        sizing.check_liberty_corner(tiny_library(tmp_path, temperature=27))
    with pytest.raises(SizingError, match="Liberty is for 1.2 V, 125.0 C"):
        sizing.check_liberty_corner(tiny_library(tmp_path, voltage=1.2))


def test_missing_liberty_arc_fails(tmp_path):
    print("liberty: an arc that the library does not hold must fail")
    library = tiny_library(tmp_path)
    with pytest.raises(SizingError, match="found 0 timing groups"):
        sizing.liberty_delay(library, "tiny_inv", "Y", "B", "rise", "fall", None, 100e-12, 5e-15)
    with pytest.raises(SizingError, match="found 0 timing groups"):
        sizing.liberty_delay(library, "tiny_inv", "Y", "A", "rise", "fall", "B", 100e-12, 5e-15)


# slowest line

def inv_results(cell, peak, peak_delay):
    """Timings of every arc, slew, load and temperature of one cell, one delay raised to peak_delay."""
    values = {}
    for temp in sizing.TEMPS:
        values[cell, temp] = {(arc_index, slew, load): Timing(100e-12 + slew * 0.1 + load * 1e3, 80e-12)
                              for arc_index in (0, 1) for slew in sizing.SLEWS for load in sizing.LOADS}
    temp, arc_index, slew, load = peak
    values[cell, temp][arc_index, slew, load] = Timing(peak_delay, 80e-12)
    return values


@pytest.mark.parametrize("peak, text", [
    ((-40, 0, 100e-12, 5e-15), "A->Y rise at 100 ps, 5 fF, -40 C: 400.0 ps"),
    ((125, 1, 500e-12, 20e-15), "A->Y fall at 500 ps, 20 fF, 125 C: 400.0 ps"),
])
def test_slowest_line_takes_the_largest(peak, text):
    print(f"slowest: the one delay raised above the rest is reported ({text})")
    pair = sizing.PAIRS["INV_X1"]
    line = sizing.slowest_line("INV_X1", pair, {}, inv_results("INV_X1", peak, 400e-12))
    assert line.endswith(text), line


def test_slowest_line_in_both_orders():
    print("slowest: of two raised delays the larger wins, whichever arc and temperature holds it")
    pair = sizing.PAIRS["INV_X1"]
    for first, second in ((300e-12, 301e-12), (301e-12, 300e-12)):
        results = inv_results("INV_X1", (-40, 0, 500e-12, 50e-15), first)
        results["INV_X1", 125][1, 100e-12, 20e-15] = Timing(second, 80e-12)
        line = sizing.slowest_line("INV_X1", pair, {}, results)
        expected = "A->Y rise at 500 ps, 50 fF, -40 C" if first > second else "A->Y fall at 100 ps, 20 fF, 125 C"
        assert expected in line, line


# rails

def test_rail_limit():
    print("rails: an output within 10 % of VDD of its rails passes, one millivolt further fails")
    job = inv_job()
    rise, fall = job.arcs
    margin = sizing.RAIL_MARGIN * HOT.vdd
    sizing.check_rails(job, fall, 100e-12, 5e-15, HOT.vdd - margin + 1e-4, margin - 1e-4)
    sizing.check_rails(job, rise, 100e-12, 5e-15, margin - 1e-4, HOT.vdd - margin + 1e-4)
    for start, end, arc in ((HOT.vdd, margin + 1e-3, fall), (HOT.vdd - margin - 1e-3, 0.0, fall),
                            (0.0, HOT.vdd - margin - 1e-3, rise), (margin + 1e-3, HOT.vdd, rise)):
        with pytest.raises(SizingError, match="output (starts|ends) at"):
            sizing.check_rails(job, arc, 100e-12, 5e-15, start, end)


def test_run_job_checks_rails(tmp_path, monkeypatch):
    print("rails: a run whose output ends one step short of its rail fails the job")
    job = inv_job()
    margin = sizing.RAIL_MARGIN * HOT.vdd

    def measures(folder, deck, text, names, files, kit):
        values = {}
        for name, (arc_index, slew, load, kind) in sizing.deck_text(job, kit.models)[1].items():
            rising = job.arcs[arc_index].output_edge == "rise"
            values[name] = {"delay": 50e-12, "transition": 40e-12, "start": 0.0 if rising else HOT.vdd,
                            "end": HOT.vdd if rising else 0.0}[kind]
            if (arc_index, slew, load, kind) == (1, 500e-12, 100e-15, "end"):
                values[name] = margin + 1e-3
        return values

    monkeypatch.setattr(sizing.spice, "run", measures)
    with pytest.raises(SizingError, match="A->Y fall at 500 ps, 100 fF: output ends at 0.109 V, not 0.00 V"):
        sizing.run_job(job, stand_in_kit(tmp_path), tmp_path)


# verdict

def fake_study(monkeypatch, tmp_path, factor, slow_factor=1.0, slow_temp=125, listed=(), pin_factor=1.0,
               **liberty):
    """Stand-ins for the kit, the netlists and ngspice, and a pending list of the listed keys.

    The kit's rise delay at 100 ps is factor times Liberty's, our fall delay
    at 500 ps and 100 fF is slow_factor times the kit's at slow_temp, the
    kit's pin takes pin_factor times the typical Liberty's 3.1 fF and ours
    takes 10 fF, which is outside the limit.
    """
    monkeypatch.setattr(sizing, "PAIRS", {"INV_X1": TINY_PAIR})
    typical = tiny_path(tmp_path, temperature=25, voltage=1.2, name="typical.lib")
    monkeypatch.setattr(sizing, "check_tools",
                        lambda: (stand_in_kit(tmp_path), tiny_path(tmp_path, **liberty), typical))
    ports = ("A", "Y", "VDD", "VSS")
    monkeypatch.setattr(sizing, "our_netlist",
                        lambda cell, schematic: Netlist(cell, "", ports, "extracted"))
    monkeypatch.setattr(sizing, "kit_netlists",
                        lambda cells: {cell: Netlist(cell, "", ports, "extracted") for cell in cells})

    def timings(job, kit, out):
        values = {(arc_index, slew, load): Timing(150e-12, 100e-12) for arc_index in (0, 1)
                  for slew in sizing.SLEWS for load in sizing.LOADS}
        if job.netlist.cell == "tiny_inv":
            values[0, 100e-12, sizing.COMPARE_LOAD] = Timing(TINY_RISE * factor, 100e-12)
            values[1, 100e-12, sizing.COMPARE_LOAD] = Timing(TINY_FALL, 100e-12)
        elif job.temp == slow_temp:
            values[1, 500e-12, 100e-15] = Timing(150e-12 * slow_factor, 100e-12)
        return values

    monkeypatch.setattr(sizing, "run_job", timings)
    monkeypatch.setattr(sizing, "run_pin_job", lambda job, kit, out: {
        "A": 3.1e-15 * pin_factor if job.netlist.cell == "tiny_inv" else 10e-15})
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{key}  listed\n" for key in listed))
    return pending


@pytest.mark.parametrize("factor, status", [(1.0, 0), (1.349, 0), (1.351, 1), (1 / 1.351, 1)])
def test_verdict_reaches_the_exit_status(tmp_path, monkeypatch, capsys, factor, status):
    print(f"verdict: a kit delay {factor:.4f} times its Liberty value exits with {status}")
    pending = fake_study(monkeypatch, tmp_path, factor)
    assert sizing.main(["INV_X1", "--out", str(tmp_path / "out"), "--pending", str(pending)]) == status
    output = capsys.readouterr()
    if status:
        assert "sizing: FAILED, a kit delay is outside the Liberty limit" in output.err
        assert "OUTSIDE" in output.out
    else:
        assert "sizing: passed" in output.out and "FAILED" not in output.err


@pytest.mark.parametrize("liberty", [{"temperature": 27}, {"voltage": 1.2}])
def test_wrong_liberty_corner_fails_the_study(tmp_path, monkeypatch, capsys, liberty):
    print(f"verdict: a kit Liberty file with {liberty} fails the study")
    pending = fake_study(monkeypatch, tmp_path, 1.0, **liberty)
    assert sizing.main(["INV_X1", "--out", str(tmp_path / "out"), "--pending", str(pending)]) == 1
    assert "Liberty is for" in capsys.readouterr().err


# pin capacitance against Liberty

def test_liberty_capacitance(tmp_path):
    print("liberty: pin A of the tiny library takes 0.0031 pF, read as 3.1 fF")
    library = tiny_library(tmp_path)
    assert sizing.liberty_capacitance(library, "tiny_inv", "A") == pytest.approx(3.1e-15, rel=1e-9, abs=0)


def test_liberty_capacitance_missing_fails(tmp_path):
    print("liberty: a pin without a capacitance, or a pin the cell lacks, must fail")
    library = tiny_library(tmp_path)
    with pytest.raises(SizingError, match="no readable capacitance"):
        sizing.liberty_capacitance(library, "tiny_inv", "Y")
    with pytest.raises(SizingError, match="has no pin B"):
        sizing.liberty_capacitance(library, "tiny_inv", "B")


@pytest.mark.parametrize("pin_factor, status", [(1.0, 0), (1.349, 0), (1.351, 1), (1 / 1.349, 0), (1 / 1.351, 1)])
def test_capacitance_verdict_reaches_the_exit_status(tmp_path, monkeypatch, capsys, pin_factor, status):
    print(f"verdict: a kit pin capacitance {pin_factor:.4f} times its typical Liberty value exits with {status}")
    pending = fake_study(monkeypatch, tmp_path, 1.0, pin_factor=pin_factor)
    assert sizing.main(["INV_X1", "--out", str(tmp_path / "out"), "--pending", str(pending)]) == status
    output = capsys.readouterr()
    assert "tiny_inv A against typical.lib (25 C)" in output.out
    assert ("a kit pin capacitance is outside the Liberty limit" in output.err) is bool(status)


def test_capacitance_liberty_voltage(tmp_path):
    print("liberty: a typical file at 1.08 V is not the capacitance corner and must fail")
    library = tiny_library(tmp_path)
    with pytest.raises(SizingError, match="is for 1.08 V, not 1.2 V"):
        sizing.capacitance_check(TINY_PAIR, "A", {"tiny_inv": {"A": 3.1e-15}}, library, "tiny.lib")


@pytest.mark.parametrize("ours, kit, passes", [(10e-15, 3.1e-15, True), (3.1e-15, 10e-15, False)])
def test_capacitance_check_takes_the_kit_pin(tmp_path, ours, kit, passes):
    print(f"liberty: with our pin IN at {ours * 1e15:g} fF and the kit's A at {kit * 1e15:g} fF, "
          f"only the kit's is set beside Liberty's 3.1 fF, so the check {'passes' if passes else 'fails'}")
    pair = Pair("INV_X1", "tiny_inv", "Y", {"IN": "A", "Y": "Y"}, TINY_PAIR.arcs, {"IN": ()})
    library = tiny_library(tmp_path, voltage=1.2)
    capacitances = {"INV_X1": {"IN": ours}, "tiny_inv": {"IN": kit}}
    lines, ok = sizing.capacitance_check(pair, "IN", capacitances, library, "tiny.lib")
    assert ok is passes
    assert lines[0].startswith(f"tiny_inv A against tiny.lib (125 C): study {kit * 1e15:.2f} fF, Liberty 3.10 fF")


# drive rule

@pytest.mark.parametrize("ours, kit, misses", [
    (1.03515e-9, 1.005e-9, False),
    (103e-12, 100e-12, False),
    (1.030001e-10, 1e-10, True),
    (1.0301e-10, 1e-10, True),
])
def test_drive_limit(ours, kit, misses):
    print(f"drive: {ours * 1e12:g} ps against {kit * 1e12:g} ps {'misses' if misses else 'passes'} the limit of 1.03")
    assert sizing.misses_drive(sizing.ratio_of(ours, kit)) is misses


def drive_results(quantity, value, raised_load, slew=500e-12, temp=125):
    """INV_X1 equal to its kit cell everywhere but in one quantity of the fall arc at one slew and temperature."""
    results = {}
    for cell in ("INV_X1", "sg13g2_inv_1"):
        for each in sizing.TEMPS:
            results[cell, each] = {(arc_index, ramp, load): Timing(200e-12, 150e-12) for arc_index in (0, 1)
                                   for ramp in sizing.SLEWS for load in sizing.LOADS}
    kit = results["sg13g2_inv_1", temp][1, slew, raised_load]
    raised = {"delay": Timing(value, kit.transition), "transition": Timing(kit.delay, value)}
    results["INV_X1", temp][1, slew, raised_load] = raised[quantity]
    return results


@pytest.mark.parametrize("load, factor, keys", [
    (100e-15, 1.03, []),
    (100e-15, 1.0301, ["plan:drive:INV_X1:A_fall"]),
    (50e-15, 1.0301, ["plan:drive:INV_X1:A_fall"]),
    (20e-15, 1.5, []),
])
def test_drive_misses_at_bus_loads(load, factor, keys):
    for quantity in sizing.QUANTITIES:
        print(f"drive: our {quantity} {factor} times the kit's at {load * 1e15:g} fF gives {keys or 'no miss'}")
        kit = 200e-12 if quantity == "delay" else 150e-12
        results = drive_results(quantity, kit * factor, load)
        assert list(sizing.drive_misses(sizing.PAIRS["INV_X1"], results)) == keys


@pytest.mark.parametrize("slew, temp", [(100e-12, 125), (100e-12, -40), (500e-12, -40), (500e-12, 125)])
def test_drive_misses_at_every_slew_and_temperature(slew, temp):
    for quantity in sizing.QUANTITIES:
        print(f"drive: our {quantity} 1.0301 times the kit's at {slew * 1e12:g} ps, 100 fF and {temp} C misses")
        kit = 200e-12 if quantity == "delay" else 150e-12
        results = drive_results(quantity, kit * 1.0301, 100e-15, slew, temp)
        misses = sizing.drive_misses(sizing.PAIRS["INV_X1"], results)
        assert list(misses) == ["plan:drive:INV_X1:A_fall"]
        [figure] = misses["plan:drive:INV_X1:A_fall"]
        assert (figure.quantity, figure.slew, figure.temp) == (quantity, slew, temp)


def test_arc_tokens():
    print("drive: keys name our cell, the input pin, the output edge and a conditional arc's side states")
    mux = sizing.PAIRS["MUX2_X1"]
    keys = [mux.drive_key(arc) for arc in mux.arcs]
    assert keys[0] == "plan:drive:MUX2_X1:D0_rise"
    assert keys[5] == "plan:drive:MUX2_X1:S_fall_D0=1_D1=0"
    assert len(set(keys)) == len(keys)
    for pair in sizing.PAIRS.values():
        for arc in pair.arcs:
            assert sizing.ARC_TOKEN.fullmatch(sizing.arc_token(arc)), arc


def test_worst_figure_in_both_orders():
    print("drive: the worst figure of a key is the larger ratio, whichever comes first")
    delay = Figure("delay", 100e-15, 500e-12, 125, 310e-12, 300e-12)
    transition = Figure("transition", 50e-15, 100e-12, -40, 330e-12, 300e-12)
    for figures in ([delay, transition], [transition, delay]):
        assert sizing.worst_figure(figures) is transition
        reason = sizing.miss_reason(sizing.PAIRS["INV_X1"], figures)
        assert "the transition at 50 fF, 100 ps and -40 C, 330.0 ps against 300.0 ps (ratio 1.100)" in reason
        assert reason.startswith("The worst of 2 points")


def test_compare_misses():
    print("drive: the measured misses and the listed rows must be the same set")
    rise, fall = "plan:drive:EBUFN_X2:A_rise", "plan:drive:EBUFN_X2:A_fall"
    assert sizing.compare_misses([rise, fall], [fall, rise], "pending") is None

    print("drive: a measured miss that is not listed fails")
    message = sizing.compare_misses([rise, fall], [rise], "pending")
    assert "only measured ['plan:drive:EBUFN_X2:A_fall'], only listed []" in message

    print("drive: a listed row that no longer misses fails")
    message = sizing.compare_misses([rise], [rise, fall], "pending")
    assert "only measured [], only listed ['plan:drive:EBUFN_X2:A_fall']" in message


@pytest.mark.parametrize("slow_factor, listed, status", [
    (1.0, (), 0),
    (1.1, (), 1),
    (1.1, ("plan:drive:INV_X1:A_fall",), 0),
    (1.0, ("plan:drive:INV_X1:A_fall",), 1),
])
def test_drive_verdict_reaches_the_exit_status(tmp_path, monkeypatch, capsys, slow_factor, listed, status):
    print(f"verdict: our fall delay {slow_factor} times the kit's at 100 fF with {list(listed)} listed exits with {status}")
    pending = fake_study(monkeypatch, tmp_path, 1.0, slow_factor=slow_factor, listed=listed)
    assert sizing.main(["INV_X1", "--out", str(tmp_path / "out"), "--pending", str(pending)]) == status
    output = capsys.readouterr()
    if slow_factor > 1:
        assert "plan:drive:INV_X1:A_fall" in output.out and "(ratio 1.100)" in output.out
        assert output.out.count("  miss: delay") == 1
    if status:
        assert "the drive misses and the plan:drive: rows" in output.err


# three-state arcs

EBUFN = sizing.PAIRS["EBUFN_X2"]
THREE_STATE_TOKENS = ["EN_N_enable_fall_A=0", "EN_N_enable_rise_A=1", "EN_N_disable_rise_A=0", "EN_N_disable_fall_A=1"]


def three_state_results(kind, level, value, slew=100e-12, load=None, temp=125, quantity="delay"):
    """EBUFN_X2 equal to ebufn_2 in every three-state figure but one of our figures, which is value.

    The enable takes 300 ps and 250 ps, the disable 100 ps."""
    arcs = sizing.three_state_arcs(EBUFN)
    results = {}
    for cell in (EBUFN.ours, EBUFN.kit):
        for each in sizing.TEMPS:
            results[cell, each] = {}
            for arc_index, arc in enumerate(arcs):
                for ramp in sizing.SLEWS:
                    for point_load in arc.loads:
                        timing = Timing(300e-12, 250e-12) if arc.kind == "enable" else Timing(100e-12, None)
                        results[cell, each][arc_index, ramp, point_load] = timing

    # add the point to both cells where the study takes none, then raise ours
    [arc_index] = [index for index, arc in enumerate(arcs) if (arc.kind, arc.three.level) == (kind, level)]
    kit = results[EBUFN.kit, temp].setdefault((arc_index, slew, load), Timing(300e-12, 250e-12))
    results[EBUFN.ours, temp][arc_index, slew, load] = replace(kit, **{quantity: value})
    return results


def test_three_state_arcs_take_liberty_edges():
    print("three-state: EN_N enables Z at A's level and disables it from there, named by Liberty's edges")
    arcs = sizing.three_state_arcs(EBUFN)
    assert [sizing.arc_token(arc) for arc in arcs] == THREE_STATE_TOKENS
    assert [(arc.kind, arc.three.level, arc.output_edge) for arc in arcs] == [
        ("enable", 0, "fall"), ("enable", 1, "rise"), ("disable", 0, "rise"), ("disable", 1, "fall")]
    assert all(arc.three.enable_edge == "fall" for arc in arcs)


def test_three_state_arcs_need_an_enable_pin():
    print("three-state: a pin that never turns Z off, or a pin the kit cell lacks, fails")
    with pytest.raises(SizingError, match="A turns Z neither on nor off"):
        sizing.three_state_arcs(replace(EBUFN, enables=("A",)))
    short = replace(EBUFN, kit_pins={pin: name for pin, name in EBUFN.kit_pins.items() if pin != "EN_N"})
    with pytest.raises(SizingError, match="pin EN_N has no pin of sg13g2_ebufn_2"):
        sizing.kit_three_state(short, sizing.three_state_arcs(EBUFN)[0].three)


def test_three_state_tables_use_each_cells_ports():
    print("three-state: both cells get a characteriser table at each corner and arc, the kit's on TE_B")
    netlists = {EBUFN.ours: Netlist(EBUFN.ours, "", ("A", "EN_N", "Z", "VDD", "VSS")),
                EBUFN.kit: Netlist(EBUFN.kit, "", ("Z", "A", "TE_B", "VDD", "VSS"))}
    tables = sizing.three_state_tables(EBUFN, netlists)
    assert len(tables) == 2 * len(sizing.STUDY_CORNERS) * 4
    enable = tables[EBUFN.kit, COLD.temp, 1]
    assert (enable.three.pin, enable.three.output, enable.three.levels, enable.three.level) == ("TE_B", "Z", (("A", 1),), 1)
    assert enable.kind == "enable" and enable.corner == COLD
    assert enable.points == ((100e-12, 50e-15), (100e-12, 100e-15), (500e-12, 50e-15), (500e-12, 100e-15))
    disable = tables[EBUFN.ours, HOT.temp, 3]
    assert (disable.three.pin, disable.kind, disable.netlist.cell) == ("EN_N", "disable", "EBUFN_X2")
    assert [slew for slew, _ in disable.points] == list(sizing.SLEWS)


def test_run_three_state_reads_the_characteriser(tmp_path, monkeypatch):
    print("three-state: the characteriser's points become timings, a disable's by slew alone, in a study folder")
    netlist = Netlist(EBUFN.kit, "", ("Z", "A", "TE_B", "VDD", "VSS"))
    tables = sizing.three_state_tables(EBUFN, {EBUFN.ours: netlist, EBUFN.kit: netlist})
    enable, disable = tables[EBUFN.kit, HOT.temp, 0], tables[EBUFN.kit, HOT.temp, 3]
    folders = []

    def characterised(table, kit, folder):
        folders.append(folder)
        if table.kind == "enable":
            return [measure.Point(100e-12 * index, 50e-12 * index, 1e-15) for index in (1, 2, 3, 4)], 0.1, 0.1
        return [measure.Disable(40e-12, 30e-12), measure.Disable(-20e-12, 60e-12)], 0.1, 0.1

    monkeypatch.setattr(sizing.characteriser, "run_three_state", characterised)
    timings = sizing.run_three_state(enable, stand_in_kit(tmp_path), tmp_path)
    assert timings[500e-12, 100e-15] == Timing(400e-12, 200e-12) and len(timings) == 4
    assert sizing.run_three_state(disable, stand_in_kit(tmp_path), tmp_path) == {
        (100e-12, None): Timing(40e-12, None), (500e-12, None): Timing(-20e-12, None)}
    assert folders == [tmp_path / "three_state" / enable.name, tmp_path / "three_state" / disable.name]

    print("three-state: a point short, or a failed measure, fails the study")
    monkeypatch.setattr(sizing.characteriser, "run_three_state",
                        lambda table, kit, folder: ([measure.Disable(40e-12, 30e-12)], 0.1, 0.1))
    with pytest.raises(SizingError, match="1 values for 2 points"):
        sizing.run_three_state(disable, stand_in_kit(tmp_path), tmp_path)

    def unmeasured(table, kit, folder):
        raise measure.MeasureError("the holding current never falls to 10% of its settled value")

    monkeypatch.setattr(sizing.characteriser, "run_three_state", unmeasured)
    with pytest.raises(SizingError, match="never falls"):
        sizing.run_three_state(disable, stand_in_kit(tmp_path), tmp_path)


@pytest.mark.parametrize("ours, kit, misses", [
    (103e-12, 100e-12, False),
    (103.0001e-12, 100e-12, True),
    (-48.5e-12, -50e-12, False),
    (-48.49995e-12, -50e-12, True),
    (-51.6e-12, -50e-12, False),
    (-5e-12, 100e-12, False),
])
def test_disable_ratio(ours, kit, misses):
    print(f"three-state: a disable of {ours * 1e12:g} ps against {kit * 1e12:g} ps "
          f"{'misses' if misses else 'passes'} the limit of 1.03")
    assert sizing.misses_drive(sizing.disable_ratio(ours, kit)) is misses


def test_disable_ratio_without_a_kit_delay_fails():
    print("three-state: a kit disable delay of exactly zero, or one that is not a number, gives no ratio")
    for kit in (0.0, math.nan):
        with pytest.raises(SizingError, match="has no ratio"):
            sizing.disable_ratio(10e-12, kit)


@pytest.mark.parametrize("value, keys", [
    (103e-12, []),
    (103.0001e-12, ["plan:drive:EBUFN_X2:EN_N_disable_fall_A=1"]),
])
@pytest.mark.parametrize("slew, temp", [(100e-12, 125), (500e-12, -40)])
def test_disable_limit(value, keys, slew, temp):
    print(f"three-state: our disable with A=1 at {value * 1e12:.4f} ps against 100 ps, {slew * 1e12:g} ps, "
          f"{temp} C gives {keys or 'no miss'}")
    misses = sizing.three_state_misses(EBUFN, three_state_results("disable", 1, value, slew, temp=temp))
    assert list(misses) == keys
    for figure in misses.get(keys[0], []) if keys else []:
        assert (figure.quantity, figure.load, figure.slew, figure.temp) == ("delay", None, slew, temp)


@pytest.mark.parametrize("quantity, kit", [("delay", 300e-12), ("transition", 250e-12)])
@pytest.mark.parametrize("load, factor, keys", [
    (100e-15, 1.03, []),
    (100e-15, 1.0301, ["plan:drive:EBUFN_X2:EN_N_enable_rise_A=1"]),
    (50e-15, 1.0301, ["plan:drive:EBUFN_X2:EN_N_enable_rise_A=1"]),
    (20e-15, 2.0, []),
])
def test_enable_limit_at_bus_loads(quantity, kit, load, factor, keys):
    print(f"three-state: our enable {quantity} {factor} times the kit's at {load * 1e15:g} fF gives {keys or 'no miss'}")
    results = three_state_results("enable", 1, kit * factor, 500e-12, load, quantity=quantity)
    assert list(sizing.three_state_misses(EBUFN, results)) == keys


def test_three_state_misses_need_every_point():
    print("three-state: results without the enable at 100 fF fail rather than pass")
    results = three_state_results("enable", 0, 300e-12, 100e-12, 50e-15)
    del results[EBUFN.kit, -40][0, 500e-12, 100e-15]
    with pytest.raises(SizingError, match="sg13g2_ebufn_2 at -40 C has no three-state timing for arc 0 at 500 ps, 100 fF"):
        sizing.three_state_misses(EBUFN, results)


def test_worst_disable_in_both_orders():
    print("three-state: the worst disable is the later one over the kit's, whichever comes first, and names no load")
    early = Figure("delay", None, 500e-12, -40, -40e-12, -50e-12)
    late = Figure("delay", None, 100e-12, 125, 55e-12, 50e-12)
    assert (early.ratio, late.ratio) == (1.2, 1.1)
    for figures in ([early, late], [late, early]):
        assert sizing.worst_figure(figures) is early
        reason = sizing.miss_reason(EBUFN, figures)
        assert reason == ("The worst of 2 points above 1.03 times sg13g2_ebufn_2 is the delay at 500 ps and -40 C, "
                          "-40.0 ps against -50.0 ps (ratio 1.200).")


def test_three_state_table_marks_the_miss():
    print("three-state: the table gives the disable no transition and marks its miss on its own row")
    results = three_state_results("disable", 1, 103.0001e-12, 500e-12, temp=-40)
    misses = sizing.three_state_misses(EBUFN, results)
    lines = sizing.three_state_table(EBUFN, results, {EBUFN.ours: "extracted", EBUFN.kit: "extracted"}, misses)
    assert len(lines) == 2 + 16 + 8 + 2
    marked = [line for line in lines if "miss: delay" in line]
    assert marked == ["EN_N->Z disable A=1 fall  500    -  -40 C        103.0  100.0  1.030"
                      "            -      -      -  miss: delay"]
    assert "EN_N->Z enable A=1  rise  100   50  125 C        300.0  300.0  1.000        250.0  250.0  1.000" in lines


def test_three_state_tokens_round_trip(tmp_path):
    print("pending: every three-state key of EBUFN_X2 is read back from a pending list")
    keys = [EBUFN.drive_key(arc) for arc in sizing.three_state_arcs(EBUFN)]
    assert keys == [f"plan:drive:EBUFN_X2:{token}" for token in THREE_STATE_TOKENS]
    assert all(sizing.ARC_TOKEN.fullmatch(token) for token in THREE_STATE_TOKENS)
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{key}  reason\n" for key in keys))
    assert sizing.drive_rows(pending) == keys


@pytest.mark.parametrize("token, message", [
    ("EN_N_disable_A=1", "not plan:drive:<CELL>:<arc>"),
    ("EN_N_disable_fall_A=2", "not plan:drive:<CELL>:<arc>"),
    ("EN_N_disable_fall_A1", "not plan:drive:<CELL>:<arc>"),
    ("EN_N_disabled_fall_A=1", "names no arc that the study takes of EBUFN_X2"),
    ("EN_N_disable_rise_A=1", "names no arc that the study takes of EBUFN_X2"),
    ("A_enable_rise_EN_N=0", "names no arc that the study takes of EBUFN_X2"),
])
def test_malformed_three_state_token_fails(tmp_path, token, message):
    print(f"pending: the arc {token} fails with '{message}'")
    pending = tmp_path / "pending"
    pending.write_text(f"plan:drive:EBUFN_X2:{token}  reason\n")
    with pytest.raises(SizingError, match=message):
        sizing.drive_rows(pending)


def fake_three_state_study(monkeypatch, tmp_path, factor, listed):
    """The verdict stand-ins with EBUFN_X2 in place of INV_X1, and our disable with A=1 factor
    times the kit's at 100 ps and 125 C."""
    pending = fake_study(monkeypatch, tmp_path, 1.0, listed=listed)
    pair = Pair("EBUFN_X2", "tiny_inv", "Z", {"A": "A", "EN_N": "TE_B", "Z": "Y"}, TINY_PAIR.arcs,
                {"A": (("EN_N", 0),), "EN_N": (("A", 0),)}, ("EN_N",))
    monkeypatch.setattr(sizing, "PAIRS", {"EBUFN_X2": pair})
    monkeypatch.setattr(sizing, "run_pin_job", lambda job, kit, out: {"A": 3e-15, "EN_N": 3e-15})
    monkeypatch.setattr(sizing, "run_bench", lambda netlists, kit, out: {})
    monkeypatch.setattr(sizing, "bench_report", lambda pair, values, results: (["bench"], []))

    def three_state(table, kit, out):
        if table.kind == "enable":
            return {point: Timing(300e-12, 250e-12) for point in table.points}
        slow = table.netlist.cell == "EBUFN_X2" and table.three.level == 1 and table.corner.temp == 125
        return {(slew, None): Timing(100e-12 * (factor if slow and slew == 100e-12 else 1), None)
                for slew, _ in table.points}

    monkeypatch.setattr(sizing, "run_three_state", three_state)
    return pending


@pytest.mark.parametrize("factor, listed, status", [
    (1.0, (), 0),
    (1.1, (), 1),
    (1.1, ("plan:drive:EBUFN_X2:EN_N_disable_fall_A=1",), 0),
    (1.0, ("plan:drive:EBUFN_X2:EN_N_disable_fall_A=1",), 1),
])
def test_three_state_verdict_reaches_the_exit_status(tmp_path, monkeypatch, capsys, factor, listed, status):
    print(f"verdict: our disable {factor} times the kit's with {list(listed)} listed exits with {status}")
    pending = fake_three_state_study(monkeypatch, tmp_path, factor, listed)
    assert sizing.main(["EBUFN_X2", "--out", str(tmp_path / "out"), "--pending", str(pending)]) == status
    output = capsys.readouterr()
    assert "EBUFN_X2 (extracted) beside tiny_inv (extracted), three-state arcs" in output.out
    if factor > 1:
        assert ("plan:drive:EBUFN_X2:EN_N_disable_fall_A=1 The one point above 1.03 times tiny_inv is the delay "
                "at 100 ps and 125 C, 110.0 ps against 100.0 ps (ratio 1.100).") in output.out
        assert output.out.count("  miss: delay") == 1
    if status:
        assert "the drive misses and the plan:drive: rows" in output.err


# pending list

def test_pending_rows(tmp_path):
    print("pending: only plan:drive:<CELL>:<arc> rows count")
    pending = tmp_path / "pending"
    pending.write_text("# open items\n\n"
                       "plan:drive:MUX2_X1:S_fall_D0=1_D1=0     One arc.\n"
                       "plan:sizing:bus_loads                   Another kind of row.\n")
    assert sizing.drive_rows(pending) == ["plan:drive:MUX2_X1:S_fall_D0=1_D1=0"]


def test_missing_pending_list_fails(tmp_path):
    print("pending: a pending list that is not there fails")
    with pytest.raises(SizingError, match="pending list missing"):
        sizing.drive_rows(tmp_path / "pending")


@pytest.mark.parametrize("row, message", [
    ("plan:drive:EBUFN_X2:A_rise\n", "not a key followed by a reason"),
    ("  plan:drive:EBUFN_X2:A_rise  indented\n", "not a key followed by a reason"),
    ("plan:drive:EBUFN_X2:A rise  a space in the arc\n", "not plan:drive:<CELL>:<arc>"),
    ("plan:drive:EBUFN_X2:A_up  no edge\n", "not plan:drive:<CELL>:<arc>"),
    ("plan:drive:EBUFN_X4:A_rise  not studied\n", "not plan:drive:<CELL>:<arc>"),
    ("plan:drive:EBUFN_X2:A_rise:more  three parts\n", "not plan:drive:<CELL>:<arc>"),
    ("plan:drive:EBUFN_X2  a whole cell\n", "not plan:drive:<CELL>:<arc>"),
    ("plan:drive:EBUFN_X2:A_rise  once\nplan:drive:EBUFN_X2:A_rise  twice\n", "listed twice"),
])
def test_garbled_pending_list_fails(tmp_path, row, message):
    print(f"pending: the row {row.strip()!r} fails with '{message}'")
    pending = tmp_path / "pending"
    pending.write_text("# open items\n" + row)
    with pytest.raises(SizingError, match=message):
        sizing.drive_rows(pending)


def test_binary_pending_list_fails(tmp_path):
    print("pending: a pending list that is not text fails")
    pending = tmp_path / "pending"
    pending.write_bytes(b"plan:drive:\xff\xfe  reason\n")
    with pytest.raises(SizingError, match="not a text file"):
        sizing.drive_rows(pending)


# transition measurement

@pytest.mark.parametrize("edge, first, last", [("rise", 0.216, 0.864), ("fall", 0.864, 0.216)])
def test_transition_measure_lines(edge, first, last):
    print(f"transition: a {edge} output is timed from {first} V to {last} V, both on the {edge}")
    line = sizing.transition_measure("transition1", "out1", edge, 1.08)
    assert line == (f".meas tran transition1 trig v(out1) val={first:g} {edge}=1 "
                    f"targ v(out1) val={last:g} {edge}=1")


def test_deck_times_the_output_edge():
    print("transition: every point of the deck is timed on its own output edge")
    job = inv_job()
    deck, measures = sizing.deck_text(job, "models.lib")
    written = [line for line in deck.splitlines() if line.startswith(".meas tran transition")]
    expected = [sizing.transition_measure(name, f"out{name.removeprefix('transition')}",
                                          job.arcs[arc_index].output_edge, HOT.vdd)
                for name, (arc_index, _, _, kind) in measures.items() if kind == "transition"]
    assert written == expected and len(written) == 16


@pytest.mark.parametrize("edge, wave", [
    ("rise", "pwl(0 0 100p 0 1.1n 1.08)"),
    ("fall", "pwl(0 1.08 100p 1.08 1.1n 0)"),
])
def test_transition_measure_runs(tmp_path, edge, wave):
    print(f"transition: ngspice times a straight 1 ns {edge} from 20 % to 80 % as 600 ps; the other edge fails")
    lines = ["synthetic output edge", f"vout out 0 {wave}", "rload out 0 1meg",
             sizing.transition_measure("transition", "out", edge, 1.08),
             ".tran 1p 2n 0 5p", ".end"]
    values = spice.run(tmp_path / edge, "edge.sp", "\n".join(lines) + "\n", ["transition"], kit=stand_in_kit(tmp_path))
    assert values["transition"] == pytest.approx(600e-12, rel=1e-3, abs=0)

    other = "fall" if edge == "rise" else "rise"
    lines[3] = sizing.transition_measure("transition", "out", other, 1.08)
    with pytest.raises(spice.SpiceError, match="ngspice reports"):
        spice.run(tmp_path / other, "edge.sp", "\n".join(lines) + "\n", ["transition"], kit=stand_in_kit(tmp_path))


def test_negative_transition_fails(tmp_path, monkeypatch):
    print("transition: a transition measured as negative fails the job")
    job = inv_job()

    def measures(folder, deck, text, names, files, kit):
        values = {}
        for name, (arc_index, _, _, kind) in sizing.deck_text(job, kit.models)[1].items():
            rising = job.arcs[arc_index].output_edge == "rise"
            values[name] = {"delay": 50e-12, "transition": 40e-12, "start": 0.0 if rising else HOT.vdd,
                            "end": HOT.vdd if rising else 0.0}[kind]
        values["transition3"] = -40e-12
        return values

    monkeypatch.setattr(sizing.spice, "run", measures)
    with pytest.raises(SizingError, match="A->Y rise at 100 ps, 50 fF: transition measured as"):
        sizing.run_job(job, stand_in_kit(tmp_path), tmp_path)


# input capacitance

def test_pin_deck_holds_the_side_states():
    print("pins: the kit's mux2 S pin is driven with A0 low and A1 high, the output open, its source's charge integrated")
    pair = sizing.PAIRS["MUX2_X1"]
    netlist = Netlist("sg13g2_mux2_1", KIT_MUX, sizing.subckt_ports(KIT_MUX, "sg13g2_mux2_1", "kit"), "extracted")
    job = sizing.PinJob(netlist, sizing.CAP_CORNER, pair.kit_pins, pair.output, pair.sides)
    deck, measures = sizing.pin_deck_text(job, "models.lib")
    assert measures == {"charge1": "D0", "charge2": "D1", "charge3": "S"}
    assert "x3 out3 vss vdd in3 vdd vss sg13g2_mux2_1" in deck
    assert ".meas tran charge3 integ i(vin3) from=1e-10" in deck
    assert ".temp 27" in deck and ".lib models.lib mos_tt" in deck


KNOWN_CAPACITORS = """\
.subckt INV_X1 A Y VDD VSS
cground A VSS 5f
csupply A VDD 2f
rout Y VSS 1meg
.ends
"""


def test_pin_capacitance_of_known_capacitors(tmp_path):
    print("pins: ngspice takes a pin with 5 fF to VSS and 2 fF to VDD as 7.00 fF")
    kit = stand_in_kit(tmp_path)
    kit.models.write_text(f".lib {sizing.CAP_CORNER.section}\n.endl {sizing.CAP_CORNER.section}\n")
    pair = sizing.PAIRS["INV_X1"]
    netlist = Netlist("INV_X1", KNOWN_CAPACITORS, ("A", "Y", "VDD", "VSS"), "schematic")
    job = sizing.PinJob(netlist, sizing.CAP_CORNER, {pin: pin for pin in pair.kit_pins}, pair.output, pair.sides)
    capacitance = sizing.run_pin_job(job, kit, tmp_path)["A"]
    assert capacitance * 1e15 == pytest.approx(7.0, rel=1e-3, abs=0)


def test_pin_capacitance_sign(tmp_path, monkeypatch):
    print("pins: 6 fC drawn from a 1.2 V source is 5 fF; a charge of the wrong sign fails")
    pair = sizing.PAIRS["INV_X1"]
    job = sizing.PinJob(inv_job().netlist, sizing.CAP_CORNER, {pin: pin for pin in pair.kit_pins},
                        pair.output, pair.sides)
    monkeypatch.setattr(sizing.spice, "run", lambda *arguments: {"charge1": -6e-15})
    assert sizing.run_pin_job(job, stand_in_kit(tmp_path), tmp_path)["A"] == pytest.approx(5e-15, rel=1e-9, abs=0)
    monkeypatch.setattr(sizing.spice, "run", lambda *arguments: {"charge1": 6e-15})
    with pytest.raises(SizingError, match="not a positive value"):
        sizing.run_pin_job(job, stand_in_kit(tmp_path), tmp_path)


def test_every_input_has_a_side_state():
    print("pins: a pair whose side states leave out an input fails")
    pair = sizing.PAIRS["MUX2_X1"]
    for each in sizing.PAIRS.values():
        sizing.input_pins(each)
    short = Pair(pair.ours, pair.kit, pair.output, pair.kit_pins, pair.arcs, {"D0": (), "S": ()})
    with pytest.raises(SizingError, match="side states are given for D0 S, the inputs are D0 D1 S"):
        sizing.input_pins(short)


# second simulation

BENCH_VALUES = {"in_start": 0.0, "in_end": 1.08, "ours_delay": 700e-12, "ours_transition": 600e-12,
                "ours_start": 0.0, "ours_end": 1.08, "kit_delay": 710e-12, "kit_transition": 620e-12,
                "kit_start": 0.0, "kit_end": 1.08}
BENCH_STUDY = {"ours": Timing(700e-12, 600e-12), "kit": Timing(710e-12, 620e-12)}
BENCH_NAMES = ("EBUFN_X2", "sg13g2_ebufn_2")


@pytest.mark.parametrize("side", ["ours", "kit"])
@pytest.mark.parametrize("quantity", sizing.QUANTITIES)
@pytest.mark.parametrize("factor, passes", [(1.0, True), (1.049, True), (1.051, False), (0.951, True),
                                            (0.949, False), (2.0, False), (0.5, False)])
def test_bench_limit(side, quantity, factor, passes):
    print(f"bench: a study {quantity} of {side} {factor} times the bench's {'passes' if passes else 'fails'} "
          f"the 5 % limit")
    arc = sizing.bench_arc(sizing.PAIRS["EBUFN_X2"])
    figure = getattr(BENCH_STUDY[side], quantity) * factor
    study = dict(BENCH_STUDY, **{side: replace(BENCH_STUDY[side], **{quantity: figure})})
    lines, failures = sizing.check_bench(arc, BENCH_VALUES, study, 1.08, BENCH_NAMES)
    assert (not failures) is passes
    differs = [line.split()[:2] for line in lines if "DIFFERS" in line]
    cell = BENCH_NAMES[side == "kit"]
    assert differs == ([] if passes else [[cell, quantity]])


def test_bench_swapped_edge_fails():
    print("bench: the study's A->Z fall beside the bench's rise fails, as does a bench whose output falls")
    pair = sizing.PAIRS["EBUFN_X2"]
    fall = [arc for arc in pair.arcs if arc.output_edge == "fall"][0]
    _, failures = sizing.check_bench(fall, BENCH_VALUES, BENCH_STUDY, 1.08, BENCH_NAMES)
    assert len(failures) == 4

    falling = dict(BENCH_VALUES, ours_start=1.08, ours_end=0.0)
    _, failures = sizing.check_bench(sizing.bench_arc(pair), falling, BENCH_STUDY, 1.08, BENCH_NAMES)
    assert len(failures) == 2 and all("EBUFN_X2 " in failure and "output fall" in failure for failure in failures)

    with pytest.raises(SizingError, match="not from rail to rail"):
        sizing.check_bench(sizing.bench_arc(pair), dict(BENCH_VALUES, kit_end=0.5), BENCH_STUDY, 1.08, BENCH_NAMES)


def test_bench_missing_measure_fails():
    print("bench: a bench without its transition measures fails")
    values = {name: value for name, value in BENCH_VALUES.items() if not name.endswith("_transition")}
    with pytest.raises(SizingError, match="measures missing: ours_transition kit_transition"):
        sizing.check_bench(sizing.bench_arc(sizing.PAIRS["EBUFN_X2"]), values, BENCH_STUDY, 1.08, BENCH_NAMES)


def bench_study_results():
    """EBUFN_X2 and ebufn_2 with a figure of its own at every arc, temperature and point.

    The A->Z rise at 500 ps, 100 fF and 125 C holds BENCH_STUDY. The fall
    arc has the same delays and half the transitions, -40 C is 1.2 times
    slower, and every other slew and load 3 times.
    """
    pair = sizing.PAIRS["EBUFN_X2"]
    results = {}
    for side, cell in zip(("ours", "kit"), BENCH_NAMES):
        for temp in sizing.TEMPS:
            table = {}
            for arc_index, arc in enumerate(pair.arcs):
                for slew in sizing.SLEWS:
                    for load in sizing.LOADS:
                        scale = 1.0 if temp == HOT.temp else 1.2
                        if (slew, load) != (500e-12, 100e-15):
                            scale *= 3.0
                        edge = 1.0 if arc.output_edge == "rise" else 0.5
                        figures = BENCH_STUDY[side]
                        table[arc_index, slew, load] = Timing(figures.delay * scale, figures.transition * scale * edge)
            results[cell, temp] = table
    return results


@pytest.mark.parametrize("edge, temp, passes", [("rise", 125, True), ("fall", 125, False), ("rise", -40, False)])
def test_bench_report_reads_the_bench_point(edge, temp, passes):
    print(f"bench: a bench that equals the study's A->Z {edge} at {temp} C {'passes' if passes else 'fails'}, "
          f"because the bench is the rise at 125 C")
    pair = sizing.PAIRS["EBUFN_X2"]
    results = bench_study_results()
    arc_index = [index for index, arc in enumerate(pair.arcs) if arc.output_edge == edge][0]
    values = dict(BENCH_VALUES)
    for side, cell in zip(("ours", "kit"), BENCH_NAMES):
        timing = results[cell, temp][arc_index, 500e-12, 100e-15]
        values[f"{side}_delay"], values[f"{side}_transition"] = timing.delay, timing.transition
    lines, failures = sizing.bench_report(pair, values, results)
    assert (not failures) is passes, lines
    assert "125 C" in lines[0]


@pytest.mark.parametrize("old, new, message", [
    (".temp 125", ".temp -40", "runs at the temperature -40, the study compares at ss 1.08 V 125 C"),
    (".temp 125", ".temp hot", "gives its temperature as hot, not a number"),
    (".temp 125", "", "states its temperature 0 times"),
    (".lib cornerMOSlv.lib mos_ss", ".lib cornerMOSlv.lib mos_tt", "runs at the model section mos_tt"),
    (".param supply=1.08", ".param supply=1.2", "runs at the supply 1.2"),
])
def test_bench_deck_corner(old, new, message):
    print(f"bench: the deck with {new or 'no line'} in place of {old} fails")
    text = sizing.BENCH.read_text()
    sizing.check_bench_deck(text, "bench.sp")
    assert text.count(old + "\n") == 1
    with pytest.raises(SizingError, match=message):
        sizing.check_bench_deck(text.replace(old + "\n", new + "\n"), "bench.sp")


def test_run_bench_checks_the_deck_corner(tmp_path, monkeypatch):
    print("bench: a deck at -40 C fails before ngspice runs")
    deck = tmp_path / sizing.BENCH.name
    deck.write_text(sizing.BENCH.read_text().replace(".temp 125\n", ".temp -40\n"))
    monkeypatch.setattr(sizing, "BENCH", deck)
    monkeypatch.setattr(sizing.spice, "run", lambda *arguments: pytest.fail("ngspice ran"))
    netlists = {cell: Netlist(cell, "", ports, "extracted") for cell, ports in sizing.BENCH_PORTS.items()}
    with pytest.raises(SizingError, match="runs at the temperature -40"):
        sizing.run_bench(netlists, stand_in_kit(tmp_path), tmp_path)


@pytest.mark.parametrize("edge, wave", [
    ("rise", "pwl(0 0 100p 0 1.1n 1.08)"),
    ("fall", "pwl(0 1.08 100p 1.08 1.1n 0)"),
])
def test_bench_transition_measures_run(tmp_path, edge, wave):
    print(f"bench: the deck's transition measures time a straight 1 ns {edge} of both outputs "
          f"{'as 600 ps' if edge == 'rise' else 'and fail, because the bench output rises'}")
    deck = sizing.BENCH.read_text().splitlines()
    measures = [line for line in deck if line.startswith(".meas tran") and line.split()[2].endswith("_transition")]
    names = [line.split()[2] for line in measures]
    assert names == ["ours_transition", "kit_transition"]
    lines = ["bench transition measures on synthetic edges",
             *[line for line in deck if line.startswith(".param")],
             f"vours z_ours 0 {wave}", "rours z_ours 0 1meg",
             f"vkit z_kit 0 {wave}", "rkit z_kit 0 1meg",
             *measures, ".tran 1p 2n 0 5p", ".end"]
    text = "\n".join(lines) + "\n"
    if edge == "fall":
        with pytest.raises(spice.SpiceError, match="ngspice reports"):
            spice.run(tmp_path / "run", "bench.sp", text, names, kit=stand_in_kit(tmp_path))
        return
    values = spice.run(tmp_path / "run", "bench.sp", text, names, kit=stand_in_kit(tmp_path))
    for name in names:
        assert values[name] * 1e12 == pytest.approx(600, rel=1e-3, abs=0), name


def test_bench_checks_port_order(tmp_path):
    print("bench: a netlist whose ports differ from the bench's instance lines fails before ngspice runs")
    netlists = {"EBUFN_X2": Netlist("EBUFN_X2", "", ("EN_N", "A", "Z", "VDD", "VSS"), "extracted"),
                "sg13g2_ebufn_2": Netlist("sg13g2_ebufn_2", "", ("Z", "A", "TE_B", "VDD", "VSS"), "extracted")}
    with pytest.raises(SizingError, match="connects EBUFN_X2 as A EN_N Z VDD VSS"):
        sizing.run_bench(netlists, stand_in_kit(tmp_path), tmp_path)


def test_bench_deck_is_hand_written():
    print("bench: the deck opens with its title, loads the kit's slow corner and both netlists, at 125 C")
    lines = sizing.BENCH.read_text().splitlines()
    assert lines[0].startswith("EBUFN_X2 and sg13g2_ebufn_2")
    assert ".lib cornerMOSlv.lib mos_ss" in lines and ".temp 125" in lines
    assert ".include EBUFN_X2.spice" in lines and ".include sg13g2_ebufn_2.spice" in lines
    names = [line.split()[2] for line in lines if line.startswith(".meas")]
    assert sorted(names) == sorted(sizing.BENCH_MEASURES)


# catalogue and kit cells

def test_pairs_follow_the_catalogue():
    print("pairs: every studied cell is a catalogue logic cell beside its nearest kit cell, which can be extracted")
    for name, pair in sizing.PAIRS.items():
        cell = catalog.get(name)
        assert pair.ours == name and cell.kind == "logic"
        assert pair.kit in kitcells.CELLS
        assert set(pair.kit_pins) == set(cell.port_names)


def test_missing_kit_netlist_fails(tmp_path, monkeypatch):
    print("kit: a kit cell with no extraction must fail")
    with pytest.raises(SizingError, match="no extraction of sg13g2_nokit_1"):
        sizing.kit_netlists(["sg13g2_nokit_1"])

    print("kit: a kit netlist that is gone after the extraction must fail by name")
    monkeypatch.setattr(sizing.kitcells, "extract", lambda cells: {cell: tmp_path / f"{cell}.spice" for cell in cells})
    with pytest.raises(SizingError, match="sg13g2_inv_1: kit netlist missing"):
        sizing.kit_netlists(["sg13g2_inv_1"])


# netlists and pins

def test_cdl_converts_to_kit_instances():
    print("netlist: CDL MOSFET lines become instances of the kit's subcircuits, continuations joined")
    text = sizing.cdl_to_spice(MUX_CDL, "MUX2_X1", "MUX2_X1.cdl")
    assert "XMN0 n_sb S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1" in text
    assert "XMP0 n_sb S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1" in text
    with pytest.raises(SizingError, match="only MOSFET lines"):
        sizing.cdl_to_spice(MUX_CDL.replace(".ENDS", "R0 S VSS 1k\n.ENDS"), "MUX2_X1", "MUX2_X1.cdl")


def test_kit_pins_map_by_name():
    print("netlist: the kit's mux2 ports are connected by name from its .subckt line")
    netlist = Netlist("sg13g2_mux2_1", KIT_MUX, sizing.subckt_ports(KIT_MUX, "sg13g2_mux2_1", "kit"), "extracted")
    pair = sizing.PAIRS["MUX2_X1"]
    job = Job(netlist, HOT, pair.kit_pins, pair.output, pair.arcs)
    select = Arc("S", "rise", "rise", (("D0", 0), ("D1", 1)), True)
    assert sizing.instance_nodes(job, 3, select) == ["out3", "vss", "vdd", "in3", "vdd", "vss"]

    short = KIT_MUX.replace(" A1 ", " ")
    netlist = Netlist("sg13g2_mux2_1", short, sizing.subckt_ports(short, "sg13g2_mux2_1", "kit"), "extracted")
    with pytest.raises(SizingError, match="pin A1 is not a port"):
        sizing.instance_nodes(Job(netlist, HOT, pair.kit_pins, pair.output, pair.arcs), 3, select)


def test_missing_netlist_fails(tmp_path):
    print("netlist: a missing extracted netlist must fail and name the signoff command")
    with pytest.raises(SizingError, match="extracted netlist missing.*signoff extract"):
        sizing.our_netlist("MUX2_X1", False, extracted=tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status = sizing.main(["INV_X1", "--out", str(tmp_path / "sizing")])
    error = capsys.readouterr().err
    print("tools: with ngspice off PATH the study must exit with 1")
    assert status == 1 and "ngspice is not on PATH" in error


def test_rejected_deck_fails(tmp_path, monkeypatch):
    print("ngspice: a deck that ngspice rejects with exit status 1 must fail")

    def rejecting(command, cwd, stdout, **options):
        stdout.write("Error: unknown subckt: x1 in1 out1 vdd vss inv_x1\n")
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(spice.subprocess, "run", rejecting)
    with pytest.raises(spice.SpiceError, match="sizing.sp: ngspice exited with 1"):
        sizing.run_job(inv_job(), stand_in_kit(tmp_path), tmp_path)


# one real run

def test_inv_x1_runs(tmp_path):
    print("ngspice: INV_X1 from its schematic at ss 1.08 V, 125 C gives 16 points, "
          "slower for the slower ramp and the larger load")
    kit, _, _ = sizing.check_tools()
    pair = sizing.PAIRS["INV_X1"]
    netlist = sizing.our_netlist("INV_X1", True)
    assert netlist.source == "schematic cells/INV_X1.cdl"
    job = Job(netlist, HOT, {pin: pin for pin in pair.kit_pins}, pair.output, pair.arcs)
    timings = sizing.run_job(job, kit, tmp_path)
    assert len(timings) == len(pair.arcs) * len(sizing.SLEWS) * len(sizing.LOADS)
    for arc_index in range(len(pair.arcs)):
        for load in sizing.LOADS:
            fast, slow = timings[arc_index, 100e-12, load].delay, timings[arc_index, 500e-12, load].delay
            assert 20e-12 < fast < slow < 2e-9
        transitions = [timings[arc_index, 100e-12, load].transition for load in sizing.LOADS]
        assert transitions == sorted(transitions) and 10e-12 < transitions[0]
