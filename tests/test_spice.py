# ngspice module tests

import re
import subprocess
from pathlib import Path

import pytest

from kadensemux import corners, spice
from kadensemux.spice import SpiceError

DECK = Path("build/sizing/INV_X1_125C/sizing.sp")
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

# excerpt of a leakage.sp log, where print writes each let vector
PRINT_LOG = """\
Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 1
inv_a0_ivdd = 1.221431e-10
buf_z0_a1_iz = -1.15259e-09
Note: Simulation executed from .control section
"""

DELAY_LINE = "delay1              =  8.276051e-11 targ=  2.660955e-10 trig=  1.833350e-10"
GARBLED = ["1.2.3e-10", "abc", "nan", "inf", "-inf", "1e999", "", "8.2e-11 8.3e-11", "8.2e-11 targ=  x"]

DIVIDER = """\
Divider for the ngspice module test
v1 a 0 1.2
r1 a b 1k
r2 b 0 3k
.control
op
let tap = v(b)
print tap
.endc
.end
"""


def with_line(old, new):
    assert old in GOOD_LOG, f"fixture line '{old}' is gone"
    return GOOD_LOG.replace(old, new)


# measures

def test_good_log_parses():
    print("measures: a log with targ=, trig= and at= fields gives all three values")
    assert spice.read_measures(GOOD_LOG, NAMES, DECK) == {
        "delay1": 8.276051e-11, "start1": 1.08, "end1": 3.212e-07}


def test_print_output_parses():
    print("measures: print output of let vectors parses, signs kept")
    values = spice.read_measures(PRINT_LOG, ["inv_a0_ivdd", "buf_z0_a1_iz"], DECK)
    assert values == {"inv_a0_ivdd": 1.221431e-10, "buf_z0_a1_iz": -1.15259e-09}


def test_error_line_fails():
    print("measures: an error line fails with the deck's name, even with every measure present")
    text = GOOD_LOG + "Error: unknown subckt: x1 in1 out1 vdd vss inv_x1\n"
    with pytest.raises(SpiceError, match=re.escape(f"{DECK}: ngspice reports: Error: unknown subckt")):
        spice.read_measures(text, NAMES, DECK)


def test_word_failed_alone_fails():
    print("measures: a log whose only sign of failure is the word 'failed' must fail")
    text = GOOD_LOG + " .meas tran delay2 trig v(in2) val=0.54 rise=1 targ v(out2) val=0.54 fall=1 failed!\n"
    assert "error" not in text.lower()
    with pytest.raises(SpiceError, match=re.escape(f"{DECK}: ngspice reports: .meas tran delay2")):
        spice.read_measures(text, NAMES, DECK)


@pytest.mark.parametrize("value", GARBLED)
def test_garbled_measure_fails(value):
    line = f"delay1 = {value}"
    print(f"measures: the garbled line '{line}' must fail as unparsed, naming the deck")
    with pytest.raises(SpiceError, match=re.escape(f"{DECK}: unparsed measure line: {line.strip()}")):
        spice.read_measures(with_line(DELAY_LINE, line), NAMES, DECK)


def test_missing_measure_fails():
    print("measures: a log without end1 must fail, naming the deck")
    text = with_line("end1                =  3.212000e-07 at=  3.923330e-09\n", "")
    with pytest.raises(SpiceError, match=re.escape(f"{DECK}: measures missing: end1")):
        spice.read_measures(text, NAMES, DECK)


def test_repeated_measure_fails():
    print("measures: a measure given twice must fail")
    text = GOOD_LOG + "end1 = 5.0e-01\n"
    with pytest.raises(SpiceError, match="measure end1 given twice"):
        spice.read_measures(text, NAMES, DECK)


def test_names_match_in_any_case():
    print("measures: ngspice prints names in lower case, so DELAY1 finds delay1")
    assert spice.read_measures(GOOD_LOG, ["DELAY1"], DECK) == {"delay1": 8.276051e-11}


# netlists

MUX_NETLIST = """\
* extracted MUX2_X1
.subckt MUX2_X1 D0 D1 S
+ Y VDD VSS w=1
m1 Y S VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends MUX2_X1
.subckt MUX2_X1_SPARE D0 D1 S Y VDD VSS
.ends
"""


def test_subckt_ports_joined():
    print("netlist: MUX2_X1's ports are read over a continuation line, parameters and the MUX2_X1_SPARE cell left out")
    assert spice.subckt_ports(MUX_NETLIST, "MUX2_X1", "mux.spice") == ("D0", "D1", "S", "Y", "VDD", "VSS")
    assert spice.subckt_ports(MUX_NETLIST, "mux2_x1", "mux.spice")[0] == "D0"


@pytest.mark.parametrize("header", [".subckt MUX2_X1 D0 D1 S Y VDD VSS", ".SUBCKT mux2_x1 A B"])
def test_two_subckts_fail(header):
    print(f"netlist: a second '{header}' for one cell must fail, naming the file")
    text = MUX_NETLIST + f"{header}\n.ends\n"
    with pytest.raises(SpiceError, match=re.escape("mux.spice: expected one .subckt MUX2_X1, found 2")):
        spice.subckt_ports(text, "MUX2_X1", "mux.spice")


def test_no_subckt_fails():
    print("netlist: a netlist without MUX2_X1 must fail, naming the file")
    with pytest.raises(SpiceError, match=re.escape("mux.spice: expected one .subckt MUX2_X2, found 0")):
        spice.subckt_ports(MUX_NETLIST, "MUX2_X2", "mux.spice")


# runs

def stand_in_kit(tmp_path):
    spiceinit = tmp_path / "kit" / ".spiceinit"
    spiceinit.parent.mkdir()
    spiceinit.write_text("* kit spiceinit\n")
    return spice.KitFiles(spiceinit, tmp_path / "kit" / "cornerMOSlv.lib")


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    print("run: a complete log from an ngspice run that exited with 1 must fail, naming the deck")

    def exit_one(command, cwd, stdout, **options):
        stdout.write(GOOD_LOG)
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(spice.subprocess, "run", exit_one)
    folder = tmp_path / "run"
    with pytest.raises(SpiceError, match=re.escape(f"{folder / 'deck.sp'}: ngspice exited with 1")):
        spice.run(folder, "deck.sp", "title\n.end\n", NAMES, kit=stand_in_kit(tmp_path))


def test_run_folder_holds_deck_files_and_one_thread(tmp_path, monkeypatch):
    print("run: the deck, its files and the kit's .spiceinit with num_threads=1 lie in the run folder")
    seen = {}

    def record(command, cwd, stdout, env, **options):
        seen.update(command=command, cwd=cwd, env=env)
        stdout.write(GOOD_LOG)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(spice.subprocess, "run", record)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a\n.ends\n")
    folder = tmp_path / "run"
    (folder / "stale").mkdir(parents=True)
    values = spice.run(folder, "deck.sp", "title\n.end\n", NAMES,
                       {"cell.spice": netlist, "corner.inc": ".temp 125\n"}, stand_in_kit(tmp_path))
    assert values["start1"] == 1.08
    assert seen["command"] == ["ngspice", "-b", "deck.sp"] and seen["cwd"] == folder
    assert seen["env"]["PDK"] == "ihp-sg13g2" and seen["env"]["OMP_NUM_THREADS"] == "1"
    init = (folder / ".spiceinit").read_text()
    assert init.startswith("* kit spiceinit\n") and init.rstrip().endswith(spice.ONE_THREAD)
    assert (folder / "cell.spice").read_text() == ".subckt cell a\n.ends\n"
    assert (folder / "corner.inc").read_text() == ".temp 125\n"
    assert not (folder / "stale").exists()


def test_missing_file_fails(tmp_path):
    print("run: a netlist that does not exist fails before ngspice starts")
    with pytest.raises(SpiceError, match="file missing: .*absent.spice"):
        spice.run(tmp_path / "run", "deck.sp", "title\n.end\n", NAMES,
                  {"absent.spice": tmp_path / "absent.spice"}, stand_in_kit(tmp_path))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("kit: with ngspice off PATH the kit files can't be had")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spice.kit_files()


def test_missing_kit_fails(tmp_path, monkeypatch):
    print("kit: a PDK_ROOT without the kit, and no PDK_ROOT, both fail")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="the kit's file is missing"):
        spice.kit_files()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.kit_files()


def test_corner_lines():
    print("corner: ss_cold gives mos_ss, -40 C and vdd = 1.08")
    lines = spice.corner_lines(corners.get("ss_cold"), Path("/kit/cornerMOSlv.lib"))
    assert lines[1:] == [".lib /kit/cornerMOSlv.lib mos_ss", ".temp -40", ".param vdd=1.08"]


def test_divider_runs(tmp_path):
    print("run: a real ngspice run with the kit's .spiceinit gives the divider's 0.9 V")
    values = spice.run(tmp_path / "run", "divider.sp", DIVIDER, ["tap"])
    assert values == {"tap": pytest.approx(0.9, rel=1e-9, abs=0)}
    assert "failed" not in (tmp_path / "run" / "ngspice.log").read_text().lower()


def test_tran_end():
    print("deck end: the transient line with its print and largest steps, then one thread and .end")
    lines = spice.tran_end(10e-12, 2e-9, 1e-12)
    assert lines == ["", ".tran 1e-11 2e-09 0 1e-12", "", ".control", "set num_threads=1", ".endc", "", ".end"]
