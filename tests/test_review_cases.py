# Review case runner tests

import importlib.util
import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "review" / "run_cases.py"


def load_script():
    spec = importlib.util.spec_from_file_location("run_cases", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load_script()
VDD = cases.CORNERS["ss"][1]
LOG = Path("build/review/runs/mux2_ss_125C_a_20ps/ngspice.log")

MUX_JOB = {
    "name": "mux2_ss_125C_a_20ps",
    "deck": "mux2_select.sp",
    "measures": ["delay", "out_slew", "x_start", "x_end"],
}

# excerpt of a mux2_select.sp log from ngspice 45
MUX_LOG = """\
Circuit: mux2 select to output, one side state

Doing analysis at TEMP = 125.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.08
x                                         1.08
vdd#branch                        -1.35827e-09

 Reference value :  0.00000e+00 Reference value :  4.37833e-10
No. of Data Rows : 1747

  Measurements for Transient Analysis

delay               =  1.621545e-10 targ=  3.788212e-10 trig=  2.166667e-10
out_slew            =  4.486010e-11 targ=  4.001476e-10 trig=  3.552875e-10
x_start             =  1.080000e+00
x_end               =  8.123082e-07


Total analysis time (seconds) = 0.7391
"""

LEAK_JOB = {
    "name": "leakage_ss_125C",
    "deck": "leakage.sp",
    "measures": ["inv_a0_ivdd", "inv_a1_ivdd", "buf_z0_a1_iz"],
}

# excerpt of a leakage.sp log, where print writes each let vector
LEAK_LOG = """\
Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 1
inv_a0_ivdd = 1.221431e-10
inv_a1_ivdd = 4.358309e-10
buf_z0_a1_iz = -1.15259e-09
Note: Simulation executed from .control section
"""


def with_line(old, new):
    assert old in MUX_LOG
    return MUX_LOG.replace(old, new)


# measure parser

def test_mux_log_parses():
    print("log: a mux2 log with targ= and trig= fields gives its four measures")
    values = cases.read_log(MUX_JOB, 0, MUX_LOG, LOG)
    assert values == {"delay": 1.621545e-10, "out_slew": 4.486010e-11,
                      "x_start": 1.08, "x_end": 8.123082e-07}


def test_at_field_parses():
    print("log: a find measure followed by at= parses")
    text = with_line("x_start             =  1.080000e+00",
                     "x_start             =  1.08000e+00 at=  2.00000e-10")
    assert cases.read_log(MUX_JOB, 0, text, LOG)["x_start"] == 1.08


def test_print_output_parses():
    print("log: print output of let vectors in a leakage log parses, signs kept")
    values = cases.read_log(LEAK_JOB, 0, LEAK_LOG, LOG)
    assert values == {"inv_a0_ivdd": 1.221431e-10, "inv_a1_ivdd": 4.358309e-10,
                      "buf_z0_a1_iz": -1.15259e-09}


GARBLED = ["1.2.3e-10", "abc", "nan", "-inf", "1e999", "", "1.6e-10 2.0e-10",
           "1.6e-10 targ=  abc"]


@pytest.mark.parametrize("value", GARBLED)
def test_garbled_measure_fails(value):
    line = f"delay = {value}"
    print(f"log: the garbled measure line '{line}' must fail naming the deck and the line")
    text = with_line("delay               =  1.621545e-10 targ=  3.788212e-10 trig=  2.166667e-10", line)
    with pytest.raises(cases.CaseError, match=rf"mux2_select\.sp.*{re.escape(line.strip())}$"):
        cases.read_log(MUX_JOB, 0, text, LOG)


def test_missing_measure_fails():
    print("log: a log without the x_end measure must fail")
    text = with_line("x_end               =  8.123082e-07\n", "")
    with pytest.raises(cases.CaseError, match="measure x_end missing"):
        cases.read_log(MUX_JOB, 0, text, LOG)


def test_repeated_measure_fails():
    print("log: a measure reported twice must fail")
    text = with_line("x_end               =  8.123082e-07\n",
                     "x_end               =  8.123082e-07\nx_end = 5.0e-01\n")
    with pytest.raises(cases.CaseError, match="measure x_end twice"):
        cases.read_log(MUX_JOB, 0, text, LOG)


# failed runs

def test_nonzero_exit_fails():
    print("log: a complete log from an ngspice run that exited with 1 must fail")
    with pytest.raises(cases.CaseError, match="ngspice exited with 1"):
        cases.read_log(MUX_JOB, 1, MUX_LOG, LOG)


def test_failed_measure_fails():
    print("log: a failed measure must fail even when every expected measure is present")
    text = MUX_LOG + (
        "Error: measure  rise_delay  trig(TARG) : out of interval\n"
        " .meas tran rise_delay trig v(s) val=0.54 rise=1 targ v(x) val=0.54 rise=1 failed!\n"
    )
    with pytest.raises(cases.CaseError, match="a measure failed"):
        cases.read_log(MUX_JOB, 0, text, LOG)


# MUX2 report

def mux_results(delays_ps=None):
    results = {}
    for temp in cases.MUX_TEMPS:
        for state in cases.SIDE_STATES:
            for slew in cases.SLEWS_PS:
                delay = (delays_ps or {}).get((temp, slew, state), 100.0)
                results[f"mux2_ss_{temp}C_{state}_{slew}ps"] = {
                    "delay": delay * 1e-12, "out_slew": 50e-12, "x_start": VDD, "x_end": 0.0}
    return results


RAIL_CASES = [
    pytest.param("x_start", 0.9 * VDD - 1e-6, False, id="x_start_past"),
    pytest.param("x_start", 0.9 * VDD + 1e-6, True, id="x_start_inside"),
    pytest.param("x_end", 0.1 * VDD + 1e-6, False, id="x_end_past"),
    pytest.param("x_end", 0.1 * VDD - 1e-6, True, id="x_end_inside"),
]


@pytest.mark.parametrize("measure, value, passes", RAIL_CASES)
def test_rail_guard(measure, value, passes):
    outcome = "passes" if passes else "must fail"
    print(f"mux2: {measure} = {value:.6f} V at {VDD} V {outcome}")
    results = mux_results()
    results["mux2_ss_-40C_b_500ps"][measure] = value
    if passes:
        cases.mux_report(results, VDD)
    else:
        with pytest.raises(cases.CaseError, match="-40 C state b 500 ps: X did not fall rail to rail"):
            cases.mux_report(results, VDD)


def test_slowest_state():
    print("mux2: the slowest state is the larger delay, with a and b each in the lead")
    delays = {
        (125, 20, "a"): 230.0, (125, 20, "b"): 160.0,
        (125, 500, "a"): 310.0, (125, 500, "b"): 390.0,
        (125, 2500, "a"): 560.0, (125, 2500, "b"): 670.0,
        (-40, 20, "a"): 170.0, (-40, 20, "b"): 230.0,
        (-40, 500, "a"): 450.0, (-40, 500, "b"): 370.0,
        (-40, 2500, "a"): 870.0, (-40, 2500, "b"): 930.0,
    }
    expected = {(125, 20): "a", (125, 500): "b", (125, 2500): "b",
                (-40, 20): "b", (-40, 500): "a", (-40, 2500): "b"}
    lines = cases.mux_report(mux_results(delays), VDD)
    for (temp, slew), state in expected.items():
        row = [line for line in lines if line.startswith(f"{temp:>5}C {slew:>4}ps")]
        assert len(row) == 1
        assert row[0].split()[-1] == state, row[0]
    assert f"{125:>5}C slowest state swaps between 20 and 2500 ps" in lines
    assert f"{-40:>5}C slowest state does not swap between 20 and 2500 ps" in lines


# leakage report

def leak_results(values):
    results = {}
    for process, temp in cases.LEAK_CORNERS:
        results[cases.leak_name(process, temp)] = {state: 0.1e-9 for state in cases.LEAK_STATES}
    for state in cases.LEAK_STATES:
        results[cases.leak_name("ff", 125)][state] = 10e-9
    for (process, temp, state), value in values.items():
        results[cases.leak_name(process, temp)][state] = value
    return results


BINDING_CASES = [
    pytest.param("inv_a0_ivdd", {("ss", 125): 2e-9, ("ff", -40): 1e-9}, "(ss 125 C)", 5.0,
                 id="ss_125_larger"),
    pytest.param("inv_a1_ivdd", {("ss", 125): 1e-9, ("ff", -40): 2e-9}, "(ff -40 C)", 5.0,
                 id="ff_-40_larger"),
    pytest.param("buf_z0_a1_iz", {("ss", 125): -2e-9, ("tt", 27): 1e-9, ("ff", 125): -30e-9},
                 "(ss 125 C)", 15.0, id="negative_larger"),
]


@pytest.mark.parametrize("state, values, corner, ratio", BINDING_CASES)
def test_largest_binding_corner(state, values, corner, ratio):
    print(f"leakage: {state} is set against the binding corner of largest magnitude {corner}")
    results = leak_results({(process, temp, state): value for (process, temp), value in values.items()})
    lines = cases.leak_report(results)
    row = [line for line in lines if line.startswith(f"  {state} ")]
    assert len(row) == 1
    assert row[0].endswith(corner), row[0]
    assert float(row[0].split()[1]) == ratio


# second method for one leakage state

OP_IVDD = 1.93e-9
OP_IZ = -1.15e-9
STEP = 1e-4


def settled_results(ivdd_factor=1.0, iz_factor=1.0):
    op = {state: 1e-9 for state in cases.LEAK_STATES}
    op["buf_z0_a1_ivdd"] = OP_IVDD
    op["buf_z0_a1_iz"] = OP_IZ
    settled = {"settled_ivdd": OP_IVDD * ivdd_factor, "settled_iz": OP_IZ * iz_factor}
    return {cases.leak_name(*cases.SETTLED_CORNER): op, cases.SETTLED_NAME: settled}


def settled_cases():
    tolerance = cases.SETTLED_TOLERANCE
    factors = [
        (1 + tolerance + STEP, False), (1 - tolerance - STEP, False),
        (1 + tolerance - STEP, True), (1 - tolerance + STEP, True),
        (1.05, False), (0.95, False), (-1.0, False),
    ]
    return [pytest.param(current, factor, passes, id=f"{current}-{factor:.4f}")
            for current in ["I(VDD)", "I(Z)"] for factor, passes in factors]


@pytest.mark.parametrize("current, factor, passes", settled_cases())
def test_settled_against_op(current, factor, passes):
    outcome = "passes" if passes else "must fail"
    print(f"second method: a settled {current} at {factor:.4f} times the op figure {outcome}")
    if current == "I(VDD)":
        results = settled_results(ivdd_factor=factor)
    else:
        results = settled_results(iz_factor=factor)
    if passes:
        lines = cases.settled_report(results)
        row = [line for line in lines if line.startswith(current)]
        assert len(row) == 1
        assert row[0].split()[-1] == f"{factor:.4f}"
    else:
        with pytest.raises(cases.CaseError, match=re.escape(f"second method: {current} ")):
            cases.settled_report(results)


def test_settled_report_figures():
    print("second method: the report shows both currents in nA and their ratios")
    lines = cases.settled_report(settled_results(ivdd_factor=1.002, iz_factor=0.996))
    assert any(line.split() == ["I(VDD)", "1.9300", "1.9339", "1.0020"] for line in lines), lines
    assert any(line.split() == ["I(Z)", "-1.1500", "-1.1454", "0.9960"] for line in lines), lines


def test_settled_zero_op_fails():
    print("second method: an op current of exactly 0 must fail rather than divide")
    results = settled_results()
    results[cases.leak_name(*cases.SETTLED_CORNER)]["buf_z0_a1_iz"] = 0.0
    with pytest.raises(cases.CaseError, match="op gives I\\(Z\\) = 0"):
        cases.settled_report(results)
