# Sizing study tests

import subprocess

import pytest

from kadensemux import sizing
from kadensemux.sizing import Arc, Job, Netlist, Pair, SizingError

LOG = "build/sizing/INV_X1_125C/ngspice.log"
NAMES = ["delay1", "start1", "end1"]

# excerpt of a sizing deck's log from ngspice 45
GOOD_LOG = """\
Circuit: inv_x1 sizing, mos_ss 1.08 v, 125 c

Doing analysis at TEMP = 125.000000 and TNOM = 27.000000

Node                                   Voltage
----                                   -------
out1                                      1.08
vdd#branch                        -2.32821e-12

  Measurements for Transient Analysis

delay1              =  8.276051e-11 targ=  2.660955e-10 trig=  1.833350e-10
start1              =  1.080000e+00
end1                =  3.212000e-07 at=  3.923330e-09

Total analysis time (seconds) = 0.146137
"""

FAILED_LOG = GOOD_LOG.replace(
    "delay1              =  8.276051e-11 targ=  2.660955e-10 trig=  1.833350e-10\n",
    "Error: measure  delay1  trig(TRIG) : out of interval\n"
    " .meas tran delay1 trig v(in1) val=0.54 rise=2 targ v(out1) val=0.54 fall=1 failed!\n")

GARBLED = ["1.2.3e-10", "abc", "nan", "inf", "1e999", "", "8.2e-11 8.3e-11", "8.2e-11 targ=  x"]

TINY_LIBERTY = """\
library (tiny) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_temperature : 125;
  nom_voltage : 1.08;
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


def tiny_library(tmp_path, lower=20, upper=80, derate=1):
    text = (TINY_LIBERTY.replace("LOWER", str(lower)).replace("UPPER", str(upper))
            .replace("DERATE", str(derate)))
    path = tmp_path / "tiny.lib"
    path.write_text(text)
    return sizing.read_liberty(path, {"tiny_inv"})


def tiny_results(rise, fall):
    return {("tiny_inv", 125): {(0, 100e-12): rise, (1, 100e-12): fall}}


# measure parser

def test_good_log_parses():
    print("measures: a log with targ=, trig= and at= fields gives all three values")
    assert sizing.read_measures(GOOD_LOG, NAMES, LOG) == {
        "delay1": 8.276051e-11, "start1": 1.08, "end1": 3.212e-07}


def test_failed_measure_fails():
    print("measures: a measure that ngspice reports as failed must fail")
    with pytest.raises(SizingError, match="ngspice reports: Error: measure  delay1"):
        sizing.read_measures(FAILED_LOG, NAMES, LOG)


@pytest.mark.parametrize("value", GARBLED)
def test_garbled_measure_fails(value):
    line = f"delay1 = {value}"
    print(f"measures: the garbled line '{line}' must fail as unparsed")
    text = GOOD_LOG.replace(
        "delay1              =  8.276051e-11 targ=  2.660955e-10 trig=  1.833350e-10", line)
    with pytest.raises(SizingError, match="unparsed measure line"):
        sizing.read_measures(text, NAMES, LOG)


def test_missing_measure_fails():
    print("measures: a log without end1 must fail")
    text = GOOD_LOG.replace("end1                =  3.212000e-07 at=  3.923330e-09\n", "")
    with pytest.raises(SizingError, match="measures missing: end1"):
        sizing.read_measures(text, NAMES, LOG)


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


def test_missing_liberty_arc_fails(tmp_path):
    print("liberty: an arc that the library does not hold must fail")
    library = tiny_library(tmp_path)
    with pytest.raises(SizingError, match="found 0 timing groups"):
        sizing.liberty_delay(library, "tiny_inv", "Y", "B", "rise", "fall", None, 100e-12, 5e-15)
    with pytest.raises(SizingError, match="found 0 timing groups"):
        sizing.liberty_delay(library, "tiny_inv", "Y", "A", "rise", "fall", "B", 100e-12, 5e-15)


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
    job = Job(netlist, 125, pair.kit_pins, pair.output, pair.arcs)
    select = Arc("S", "rise", "rise", (("D0", 0), ("D1", 1)), True)
    assert sizing.instance_nodes(job, 3, select) == ["out3", "vss", "vdd", "in3", "vdd", "vss"]

    short = KIT_MUX.replace(" A1 ", " ")
    netlist = Netlist("sg13g2_mux2_1", short, sizing.subckt_ports(short, "sg13g2_mux2_1", "kit"), "extracted")
    with pytest.raises(SizingError, match="pin A1 is not a port"):
        sizing.instance_nodes(Job(netlist, 125, pair.kit_pins, pair.output, pair.arcs), 3, select)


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

    monkeypatch.setattr(sizing.subprocess, "run", rejecting)
    pair = sizing.PAIRS["INV_X1"]
    netlist = Netlist("INV_X1", ".subckt INV_X1 A Y VDD VSS\n.ends\n", ("A", "Y", "VDD", "VSS"), "extracted")
    job = Job(netlist, 125, {pin: pin for pin in pair.kit_pins}, pair.output, pair.arcs)
    paths = {"spiceinit": tmp_path / ".spiceinit", "models": tmp_path / "cornerMOSlv.lib"}
    paths["spiceinit"].write_text("")
    with pytest.raises(SizingError, match="ngspice exited with 1"):
        sizing.run_job(job, paths, tmp_path)


# one real run

def test_inv_x1_runs(tmp_path):
    print("ngspice: INV_X1 at ss 1.08 V, 125 C gives four delays, slower for the slower ramp")
    paths = sizing.check_tools()
    pair = sizing.PAIRS["INV_X1"]
    netlist = sizing.our_netlist("INV_X1", False)
    job = Job(netlist, 125, {pin: pin for pin in pair.kit_pins}, pair.output, pair.arcs)
    delays = sizing.run_job(job, paths, tmp_path)
    assert len(delays) == 4
    for arc_index in range(len(pair.arcs)):
        fast, slow = delays[arc_index, 100e-12], delays[arc_index, 500e-12]
        assert 20e-12 < fast < slow < 1e-9
