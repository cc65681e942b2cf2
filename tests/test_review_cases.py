# Review case runner tests

import importlib.util
import re
from pathlib import Path

import pytest

from kadensemux import corners

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "review" / "run_cases.py"


def load_script():
    spec = importlib.util.spec_from_file_location("run_cases", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load_script()
VDD = corners.get("ss").vdd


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
    for corner in cases.LEAK_CORNERS:
        results[cases.leak_name(corner)] = {state: 0.1e-9 for state in cases.LEAK_STATES}
    for state in cases.LEAK_STATES:
        results[cases.leak_name(corners.get("ff_hot"))][state] = 10e-9
    for (name, state), value in values.items():
        results[cases.leak_name(corners.get(name))][state] = value
    return results


BINDING_CASES = [
    pytest.param("inv_a0_ivdd", {"ss": 2e-9, "ff": 1e-9}, "(ss 125 C)", 5.0,
                 id="ss_125_larger"),
    pytest.param("inv_a1_ivdd", {"ss": 1e-9, "ff": 2e-9}, "(ff -40 C)", 5.0,
                 id="ff_-40_larger"),
    pytest.param("buf_z0_a1_iz", {"ss": -2e-9, "tt": 1e-9, "ff_hot": -30e-9},
                 "(ss 125 C)", 15.0, id="negative_larger"),
]


@pytest.mark.parametrize("state, values, corner, ratio", BINDING_CASES)
def test_largest_binding_corner(state, values, corner, ratio):
    print(f"leakage: {state} is set against the binding corner of largest magnitude {corner}")
    results = leak_results({(name, state): value for name, value in values.items()})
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
    return {cases.leak_name(cases.SETTLED_CORNER): op, cases.SETTLED_NAME: settled}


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
    results[cases.leak_name(cases.SETTLED_CORNER)]["buf_z0_a1_iz"] = 0.0
    with pytest.raises(cases.CaseError, match="op gives I\\(Z\\) = 0"):
        cases.settled_report(results)


# runs

def test_run_deck_writes_the_corner(monkeypatch):
    print("run: a mux2 job runs through the ngspice module with its corner, levels and the kit's netlist")
    seen = {}

    def record(folder, deck, text, measures, files, kit):
        seen.update(folder=folder, deck=deck, text=text, measures=measures, files=files)
        return {name: 0.0 for name in measures}

    monkeypatch.setattr(cases.spice, "run", record)
    kit = cases.spice.KitFiles(Path("/kit/.spiceinit"), Path("/kit/cornerMOSlv.lib"))
    job = next(job for job in cases.mux_jobs() if job["name"] == "mux2_ss_-40C_b_500ps")
    name, values = cases.run_deck(kit, job)
    assert name == job["name"] and set(values) == set(job["measures"])
    assert seen["folder"] == cases.OUT / "runs" / job["name"] and seen["deck"] == "mux2_select.sp"
    assert seen["text"] == (cases.DECKS / "mux2_select.sp").read_text()
    corner = seen["files"]["corner.inc"].splitlines()
    assert corner[1:] == [".lib /kit/cornerMOSlv.lib mos_ss", ".temp -40", ".param vdd=1.08",
                          ".param a0=1", ".param a1=0", ".param sfrom=0", ".param slew=500p"]
    assert seen["files"]["sg13g2_mux2_1.spice"] == cases.kitcells.netlist_path("sg13g2_mux2_1")


def test_every_job_has_a_table_corner():
    print("run: every review job takes its corner from the corner table")
    jobs = cases.mux_jobs() + cases.leak_jobs() + cases.settled_jobs() + cases.pull_jobs()
    assert len(jobs) == 20
    assert all(corners.get(job["corner"].name) is job["corner"] for job in jobs)
