# Sizing study tests

import subprocess

import pytest

from kadensemux import catalog, corners, kitcells, sizing, spice
from kadensemux.sizing import Arc, Job, Netlist, Pair, SizingError

HOT = corners.get("ss")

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
TINY_PAIR = Pair("INV_X1", "tiny_inv", "Y", {"A": "A", "Y": "Y"}, sizing.PAIRS["INV_X1"].arcs)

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


def tiny_path(tmp_path, lower=20, upper=80, derate=1, temperature=125, voltage=1.08):
    text = (TINY_LIBERTY.replace("LOWER", str(lower)).replace("UPPER", str(upper))
            .replace("DERATE", str(derate)).replace("TEMPERATURE", str(temperature))
            .replace("VOLTAGE", str(voltage)))
    path = tmp_path / "tiny.lib"
    path.write_text(text)
    return path


def tiny_library(tmp_path, **options):
    return sizing.read_liberty(tiny_path(tmp_path, **options), {"tiny_inv"})


def tiny_results(rise, fall):
    return {("tiny_inv", 125): {(0, 100e-12): rise, (1, 100e-12): fall}}


def stand_in_kit(tmp_path):
    spiceinit = tmp_path / "kit" / ".spiceinit"
    spiceinit.parent.mkdir(exist_ok=True)
    spiceinit.write_text("")
    return spice.KitFiles(spiceinit, tmp_path / "kit" / "cornerMOSlv.lib")


def inv_job(corner=HOT):
    pair = sizing.PAIRS["INV_X1"]
    netlist = Netlist("INV_X1", ".subckt INV_X1 A Y VDD VSS\n.ends\n", ("A", "Y", "VDD", "VSS"), "extracted")
    return Job(netlist, corner, {pin: pin for pin in pair.kit_pins}, pair.output, pair.arcs)


# slower temperature

@pytest.mark.parametrize("cold, hot, expected", [(2.0e-10, 1.5e-10, -40), (1.5e-10, 2.0e-10, 125)])
def test_slower_temperature(cold, hot, expected):
    print(f"slower: {cold * 1e12:g} ps at -40 C and {hot * 1e12:g} ps at 125 C give {expected} C")
    assert sizing.slower_temperature({-40: cold, 125: hot}) == expected


# Liberty comparison

def test_liberty_lookup(tmp_path):
    print("liberty: 100 ps and 5 fF fall in the middle of the tiny table")
    library = tiny_library(tmp_path)
    rise, outside = sizing.liberty_delay(library, "tiny_inv", "Y", "A", "rise", "fall", None, 100e-12, 5e-15)
    fall, _ = sizing.liberty_delay(library, "tiny_inv", "Y", "A", "fall", "rise", None, 100e-12, 5e-15)
    assert rise == pytest.approx(TINY_RISE) and fall == pytest.approx(TINY_FALL) and not outside


def test_liberty_thresholds_and_derate(tmp_path):
    print("liberty: 10-90 % thresholds with a derate of 0.5 turn a 37.5 ps ramp into the 0.1 ns index")
    library = tiny_library(tmp_path, lower=10, upper=90, derate=0.5)
    rise, _ = sizing.liberty_delay(library, "tiny_inv", "Y", "A", "rise", "fall", None, 37.5e-12, 5e-15)
    assert rise == pytest.approx(TINY_RISE)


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
    assert rise == pytest.approx(expected, rel=1e-9)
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
    """Delays of every arc, slew and temperature of one cell, one of them raised to peak_delay."""
    values = {}
    for temp in sizing.TEMPS:
        values[cell, temp] = {(arc_index, slew): 100e-12 + slew * 0.1 for arc_index in (0, 1)
                              for slew in sizing.SLEWS}
    temp, arc_index, slew = peak
    values[cell, temp][arc_index, slew] = peak_delay
    return values


@pytest.mark.parametrize("peak, text", [
    ((-40, 0, 100e-12), "A->Y rise at 100 ps, -40 C: 400.0 ps"),
    ((125, 1, 500e-12), "A->Y fall at 500 ps, 125 C: 400.0 ps"),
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
        results = inv_results("INV_X1", (-40, 0, 500e-12), first)
        results["INV_X1", 125][1, 100e-12] = second
        line = sizing.slowest_line("INV_X1", pair, {}, results)
        expected = "A->Y rise at 500 ps, -40 C" if first > second else "A->Y fall at 100 ps, 125 C"
        assert expected in line, line


# rails

def test_rail_limit():
    print("rails: an output within 10 % of VDD of its rails passes, one millivolt further fails")
    job = inv_job()
    rise, fall = job.arcs
    margin = sizing.RAIL_MARGIN * HOT.vdd
    sizing.check_rails(job, fall, 100e-12, HOT.vdd - margin + 1e-4, margin - 1e-4)
    sizing.check_rails(job, rise, 100e-12, margin - 1e-4, HOT.vdd - margin + 1e-4)
    for start, end, arc in ((HOT.vdd, margin + 1e-3, fall), (HOT.vdd - margin - 1e-3, 0.0, fall),
                            (0.0, HOT.vdd - margin - 1e-3, rise), (margin + 1e-3, HOT.vdd, rise)):
        with pytest.raises(SizingError, match="output (starts|ends) at"):
            sizing.check_rails(job, arc, 100e-12, start, end)


def test_run_job_checks_rails(tmp_path, monkeypatch):
    print("rails: a run whose output ends one step short of its rail fails the job")
    job = inv_job()
    margin = sizing.RAIL_MARGIN * HOT.vdd

    def measures(folder, deck, text, names, files, kit):
        values = {}
        for name, (arc_index, _, kind) in sizing.deck_text(job, kit.models)[1].items():
            rising = job.arcs[arc_index].output_edge == "rise"
            values[name] = {"delay": 50e-12, "start": 0.0 if rising else HOT.vdd,
                            "end": HOT.vdd if rising else 0.0}[kind]
        values["end4"] = margin + 1e-3
        return values

    monkeypatch.setattr(sizing.spice, "run", measures)
    with pytest.raises(SizingError, match="A->Y fall at 500 ps: output ends at 0.109 V, not 0.00 V"):
        sizing.run_job(job, stand_in_kit(tmp_path), tmp_path)


# verdict

def fake_study(monkeypatch, tmp_path, factor, **liberty):
    """Stand-ins for the kit, the netlists and ngspice; the kit's rise delay at 100 ps is factor times Liberty's."""
    monkeypatch.setattr(sizing, "PAIRS", {"INV_X1": TINY_PAIR})
    monkeypatch.setattr(sizing, "check_tools", lambda: (stand_in_kit(tmp_path), tiny_path(tmp_path, **liberty)))
    ports = ("A", "Y", "VDD", "VSS")
    monkeypatch.setattr(sizing, "our_netlist",
                        lambda cell, schematic: Netlist(cell, "", ports, "extracted"))
    monkeypatch.setattr(sizing, "kit_netlists",
                        lambda cells: {cell: Netlist(cell, "", ports, "extracted") for cell in cells})

    def delays(job, kit, out):
        values = {(arc_index, slew): 150e-12 for arc_index in (0, 1) for slew in sizing.SLEWS}
        if job.netlist.cell == "tiny_inv":
            values[0, 100e-12] = TINY_RISE * factor
            values[1, 100e-12] = TINY_FALL
        return values

    monkeypatch.setattr(sizing, "run_job", delays)


@pytest.mark.parametrize("factor, status", [(1.0, 0), (1.349, 0), (1.351, 1), (1 / 1.351, 1)])
def test_verdict_reaches_the_exit_status(tmp_path, monkeypatch, capsys, factor, status):
    print(f"verdict: a kit delay {factor:.4f} times its Liberty value exits with {status}")
    fake_study(monkeypatch, tmp_path, factor)
    assert sizing.main(["INV_X1", "--out", str(tmp_path / "out")]) == status
    output = capsys.readouterr()
    if status:
        assert "sizing: FAILED, a kit delay is outside the Liberty limit" in output.err
        assert "OUTSIDE" in output.out
    else:
        assert "sizing: passed" in output.out and "FAILED" not in output.err


@pytest.mark.parametrize("liberty", [{"temperature": 27}, {"voltage": 1.2}])
def test_wrong_liberty_corner_fails_the_study(tmp_path, monkeypatch, capsys, liberty):
    print(f"verdict: a kit Liberty file with {liberty} fails the study")
    fake_study(monkeypatch, tmp_path, 1.0, **liberty)
    assert sizing.main(["INV_X1", "--out", str(tmp_path / "out")]) == 1
    assert "Liberty is for" in capsys.readouterr().err


# catalogue and kit cells

def test_pairs_follow_the_catalogue():
    print("pairs: every studied cell is a catalogue logic cell beside its nearest kit cell, which can be extracted")
    for name, pair in sizing.PAIRS.items():
        cell = catalog.get(name)
        assert pair.ours == name and cell.kind == "logic"
        assert pair.kit in kitcells.CELLS
        assert set(pair.kit_pins) == set(cell.port_names)


def test_missing_kit_netlist_fails(tmp_path):
    print("kit: no kit netlist and no signoff to make one must fail, as must a kit cell with no extraction")
    with pytest.raises(kitcells.KitCellError, match="no-signoff is not on PATH"):
        kitcells.extract(out=tmp_path, signoff="no-signoff")
    with pytest.raises(SizingError, match="no extraction of sg13g2_nokit_1"):
        sizing.kit_netlists(["sg13g2_nokit_1"])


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
    print("ngspice: INV_X1 at ss 1.08 V, 125 C gives four delays, slower for the slower ramp")
    kit, _ = sizing.check_tools()
    pair = sizing.PAIRS["INV_X1"]
    netlist = sizing.our_netlist("INV_X1", False)
    job = Job(netlist, HOT, {pin: pin for pin in pair.kit_pins}, pair.output, pair.arcs)
    delays = sizing.run_job(job, kit, tmp_path)
    assert len(delays) == 4
    for arc_index in range(len(pair.arcs)):
        fast, slow = delays[arc_index, 100e-12], delays[arc_index, 500e-12]
        assert 20e-12 < fast < slow < 1e-9
