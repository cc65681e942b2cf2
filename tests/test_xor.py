# XOR study tests

import os
import re
import sys

import klayout.db as db
import pytest

from kadensemux import pcells, rules, xor

SWEEP = "tests/cases/xor_sweep.toml"
EXAMPLE_LINE = '{ device = "nmos", w = 1.0, l = 0.13, ng = 4 }'


@pytest.fixture
def layout():
    result = db.Layout()
    result.dbu = rules.DBU
    return result


def draw_pair(layout, shift=0.0):
    """Two hand-drawn nmos-like cells, the second with its contact moved up by shift."""
    cells = []
    for name, offset in (("kit", 0.0), ("ours", shift)):
        cell = layout.create_cell(name)
        drawer = pcells.Drawer(layout, cell)
        drawer.rect("Activ", 0.0, 0.0, 0.74, 0.30)
        drawer.rect("GatPoly", 0.30, -0.18, 0.43, 0.48)
        drawer.rect("Cont", 0.07, 0.07 + offset, 0.23, 0.23 + offset)
        drawer.rect("Cont", 0.51, 0.07, 0.67, 0.23)
        drawer.rect("Metal1", 0.07, 0.02, 0.23, 0.28)
        drawer.label("TEXT", "nmos", 0.365, 0.15)
        cells.append(cell)
    return cells


def sweep_text(sets, misses=""):
    return "sets = [\n" + ",\n".join(sets) + "\n]\n" + misses


def write(tmp_path, text, name="sweep.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Comparison of two cells

def test_one_step_offset_gives_that_layer_and_area(layout):
    print("xor: a contact moved by one 5 nm step differs on Cont by 2 x 0.16 x 0.005 um2 and nothing else")
    kit, ours = draw_pair(layout, shift=rules.GRID)
    result = xor.compare(layout, kit, ours, "nmos", "pair")
    assert result.status == "miss"
    assert result.differs == {"Cont": pytest.approx(0.0016, abs=1e-9)}
    assert result.labels == {}


def test_equal_pair_matches(layout):
    print("xor: two equal cells match")
    kit, ours = draw_pair(layout)
    result = xor.compare(layout, kit, ours, "nmos", "pair")
    assert (result.status, result.differs, result.labels) == ("match", {}, {})


def test_layer_drawn_on_one_side_only_differs(layout):
    print("xor: a layer drawn by one cell only is a difference")
    kit, ours = draw_pair(layout)
    pcells.Drawer(layout, ours).rect("nBuLay", 0.0, 0.0, 0.74, 0.30)
    result = xor.compare(layout, kit, ours, "nmos", "pair")
    assert result.differs == {"nBuLay": pytest.approx(0.222, abs=1e-9)}


def test_moved_label_differs(layout):
    print("xor: a label moved by one database unit is a difference of its layer")
    kit, ours = draw_pair(layout)
    pcells.Drawer(layout, kit).label("NWell", "well", 0.39, 0.01)
    pcells.Drawer(layout, ours).label("NWell", "well", 0.391, 0.01)
    result = xor.compare(layout, kit, ours, "nmos", "pair")
    assert result.status == "miss"
    assert result.labels == {"NWell": 2}


def test_empty_kit_cell_is_an_error(layout):
    print("xor: an empty kit cell is an error of the set, never a match")
    kit = layout.create_cell("empty")
    _, ours = draw_pair(layout)
    result = xor.compare(layout, kit, ours, "nmos", "pair")
    assert result.status == "error"
    assert "empty" in result.message


def test_kit_transistor_without_contacts_is_an_error(layout):
    print("xor: a kit transistor without Cont is an error, even against a cell without Cont")
    kit, ours = draw_pair(layout)
    kit.shapes(layout.layer(*rules.layer("Cont"))).clear()
    ours.shapes(layout.layer(*rules.layer("Cont"))).clear()
    result = xor.compare(layout, kit, ours, "nmos", "pair")
    assert result.status == "error"
    assert "the kit's nmos draws no Cont" in result.message


def test_our_transistor_without_contacts_is_an_error(layout):
    print("xor: our transistor without Cont is an error")
    kit, ours = draw_pair(layout)
    ours.shapes(layout.layer(*rules.layer("Cont"))).clear()
    result = xor.compare(layout, kit, ours, "pmos", "pair")
    assert result.status == "error"
    assert "our pmos draws no Cont" in result.message


def clear(layout, cell, layer):
    cell.shapes(layout.layer(*rules.layer(layer))).clear()


def test_pair_without_metal1_is_an_error(layout, monkeypatch):
    print("xor: two cells that both leave out Metal1 match on the union of their layers, but are an error")
    kit, ours = draw_pair(layout)
    clear(layout, kit, "Metal1")
    clear(layout, ours, "Metal1")
    with monkeypatch.context() as patch:
        patch.setitem(xor.REQUIRED_LAYERS, "nmos", ())
        assert xor.compare(layout, kit, ours, "nmos", "pair").status == "match"
    result = xor.compare(layout, kit, ours, "nmos", "pair")
    assert result.status == "error"
    assert result.message == "the kit's nmos draws no Metal1"


def test_our_cell_without_metal1_is_an_error(layout):
    print("xor: our cell without Metal1 is an error, not a Metal1 difference")
    kit, ours = draw_pair(layout)
    clear(layout, ours, "Metal1")
    result = xor.compare(layout, kit, ours, "nmos", "pair")
    assert result.status == "error"
    assert result.message == "our nmos draws no Metal1"


def test_label_alone_does_not_draw_a_layer(layout):
    print("xor: a Metal1 label without Metal1 area still leaves the layer undrawn")
    kit, ours = draw_pair(layout)
    clear(layout, ours, "Metal1")
    pcells.Drawer(layout, ours).label("Metal1", "D", 0.15, 0.15)
    result = xor.compare(layout, kit, ours, "nmos", "pair")
    assert result.message == "our nmos draws no Metal1"


def test_kit_without_contacts_is_reported_before_other_layers(layout):
    print("xor: a kit transistor without Cont or Metal1 reports Cont, the error of the known misses")
    kit, ours = draw_pair(layout)
    clear(layout, kit, "Cont")
    clear(layout, kit, "Metal1")
    clear(layout, ours, "Metal1")
    result = xor.compare(layout, kit, ours, "nmos", "pair")
    assert result.message == "the kit's nmos draws no Cont"


def test_tap_without_its_well_is_an_error(layout):
    print("xor: an ntap1 pair without NWell is an error, with NWell on both it matches")
    kit, ours = draw_pair(layout)
    assert xor.compare(layout, kit, ours, "ntap1", "pair").message == "the kit's ntap1 draws no NWell"
    for cell in (kit, ours):
        pcells.Drawer(layout, cell).rect("NWell", -0.31, -0.31, 1.05, 0.61)
    assert xor.compare(layout, kit, ours, "ntap1", "pair").status == "match"


# Sweep file

def test_committed_sweep_loads():
    print("xor: the committed sweep has the example first and at least 80 sets")
    sweep = xor.load_sweep(SWEEP)
    assert sweep.sets[0].name == "nmos_w1_l0.13_ng4"
    assert len(sweep.sets) >= 80
    devices = [item.device for item in sweep.sets]
    assert devices.count("ntap1") >= 4 and devices.count("ptap1") >= 4


def test_committed_misses_match_pending():
    print("xor: every known miss stands in signoff/pending and no other kadensemux-xor row does")
    sweep = xor.load_sweep(SWEEP)
    assert sorted(xor.pending_rows("signoff/pending")) == sorted(sweep.misses)


def test_garbled_sweep_fails(tmp_path):
    print("xor: a garbled sweep file fails with its path")
    path = write(tmp_path, "sets = [ { device = \"nmos\", w = 1.0, \n")
    with pytest.raises(xor.SweepError, match=re.escape(str(path))):
        xor.load_sweep(path)


def test_missing_sweep_fails(tmp_path):
    print("xor: a missing sweep file fails")
    with pytest.raises(xor.SweepError, match="no such sweep file"):
        xor.load_sweep(tmp_path / "absent.toml")


PMOS_LINE = '{ device = "pmos", w = 1.0, l = 0.13, ng = 1 }'
BAD_SWEEPS = [
    ("device nokit", [EXAMPLE_LINE, '{ device = "nokit", w = 1.0, l = 0.13, ng = 1 }'], "nokit"),
    ("no ng", [EXAMPLE_LINE, '{ device = "nmos", w = 1.0, l = 0.13 }'], "takes exactly"),
    ("ng of 0", [EXAMPLE_LINE, '{ device = "nmos", w = 1.0, l = 0.13, ng = 0 }'], "whole number"),
    ("ng of 2.0", [EXAMPLE_LINE, '{ device = "nmos", w = 1.0, l = 0.13, ng = 2.0 }'], "whole number"),
    ("w as a string", [EXAMPLE_LINE, '{ device = "nmos", w = "1u", l = 0.13, ng = 1 }'], "length"),
    ("w off the grid", [EXAMPLE_LINE, '{ device = "nmos", w = 0.1525, l = 0.13, ng = 1 }'], "grid"),
    ("a tap with ng", [EXAMPLE_LINE, '{ device = "ptap1", w = 0.78, l = 0.78, ng = 1 }'], "takes exactly"),
    ("the example second", [PMOS_LINE, EXAMPLE_LINE], "documented example"),
    ("a set twice", [EXAMPLE_LINE, EXAMPLE_LINE], "twice"),
]


@pytest.mark.parametrize("case, sets, message", BAD_SWEEPS, ids=[case[0] for case in BAD_SWEEPS])
def test_bad_sweep_fails(tmp_path, case, sets, message):
    print(f"xor: a sweep with {case} fails")
    with pytest.raises(xor.SweepError, match=message):
        xor.load_sweep(write(tmp_path, sweep_text(sets)))


@pytest.mark.parametrize("miss, message", [
    ('[[miss]]\nset = "nmos_w9_l0.13_ng1"\nreason = "r"\nerror = "e"\n', "not in the sweep"),
    ('[[miss]]\nset = "nmos_w1_l0.13_ng4"\nreason = " "\nerror = "e"\n', "no reason"),
    ('[[miss]]\nset = "nmos_w1_l0.13_ng4"\nreason = "r"\n', "either an error"),
    ('[[miss]]\nset = "nmos_w1_l0.13_ng4"\nreason = "r"\nerror = "e"\ndiffers = { Cont = 0.1 }\n', "either an error"),
    ('[[miss]]\nset = "nmos_w1_l0.13_ng4"\nreason = "r"\ndiffers = { Poly = 0.1 }\n', "not a kit layer"),
    ('[[miss]]\nset = "nmos_w1_l0.13_ng4"\nreason = "r"\nlabels = { TEXT = 1.5 }\n', "count"),
])
def test_bad_miss_fails(tmp_path, miss, message):
    print(f"xor: a known miss entry fails ({message})")
    with pytest.raises(xor.SweepError, match=message):
        xor.load_sweep(write(tmp_path, sweep_text([EXAMPLE_LINE], miss)))


def test_pending_rows_must_equal_misses(tmp_path):
    print("xor: a known miss missing from the pending list stops the study before KLayout runs")
    sweep = write(tmp_path, sweep_text([EXAMPLE_LINE],
                                       '[[miss]]\nset = "nmos_w1_l0.13_ng4"\nreason = "r"\nerror = "e"\n'))
    pending = write(tmp_path, "kadensemux:routed  not built\n", "pending")
    with pytest.raises(xor.SweepError, match="only in the sweep"):
        xor.study(sweep, pending, tmp_path / "out", 1)
    pending.write_text("kadensemux-xor:pmos_w1_l0.13_ng1  a row without a set\n")
    with pytest.raises(xor.SweepError, match="only in the pending list"):
        xor.study(sweep, pending, tmp_path / "out", 1)


# Judgement against the known misses

def miss(**fields):
    return xor.KnownMiss("set", "reason", **fields)


def test_match_not_listed_passes():
    print("xor: a match that is not listed passes")
    assert xor.judge(xor.SetResult("set", "match"), None)[0] == "ok"


def test_new_difference_fails():
    print("xor: a difference that is not listed is new")
    verdict, line = xor.judge(xor.SetResult("set", "miss", {"Cont": 0.0016}), None)
    assert verdict == "new" and "Cont 0.001600 um2" in line


def test_listed_miss_that_matches_fails():
    print("xor: a listed set that now matches is new, so the list is kept exact")
    assert xor.judge(xor.SetResult("set", "match"), miss(error="no Cont"))[0] == "new"


def test_listed_area_just_past_tolerance_fails():
    print("xor: a listed area that moved by just over the tolerance is new, just under is known")
    listed = miss(differs={"Cont": 0.0016})
    past = xor.SetResult("set", "miss", {"Cont": 0.0016 + 1.5 * xor.AREA_TOLERANCE})
    within = xor.SetResult("set", "miss", {"Cont": 0.0016 + 0.5 * xor.AREA_TOLERANCE})
    assert xor.judge(past, listed)[0] == "new"
    assert xor.judge(within, listed)[0] == "known"


def test_listed_miss_with_another_layer_fails():
    print("xor: a listed miss that gains a layer or a label is new")
    listed = miss(differs={"Cont": 0.0016})
    assert xor.judge(xor.SetResult("set", "miss", {"Cont": 0.0016, "Metal1": 0.01}), listed)[0] == "new"
    assert xor.judge(xor.SetResult("set", "miss", {"Cont": 0.0016}, {"TEXT": 1}), listed)[0] == "new"


def test_listed_error_needs_the_same_error():
    print("xor: a listed error is known only while the set fails with that error")
    listed = miss(error="the kit's nmos draws no Cont")
    same = xor.SetResult("set", "error", message="the kit's nmos draws no Cont")
    other = xor.SetResult("set", "error", message="KLayout printed: ERROR: Traceback")
    assert xor.judge(same, listed)[0] == "known"
    assert xor.judge(other, listed)[0] == "new"
    assert xor.judge(xor.SetResult("set", "miss", {"Cont": 0.1}), listed)[0] == "new"


# KLayout's log

def test_traceback_inside_a_set_is_its_error():
    print("xor: a traceback between a set's markers is an error of that set only")
    log = "\n".join([
        "xor-set-begin a", "xor-set-end a",
        "xor-set-begin b", "\x1b[91m ERROR: Traceback (most recent call last):\x1b[00m",
        "  File nmos_code.py", "ValueError", "xor-set-end b",
    ])
    errors, outside = xor.parse_log(log, ["a", "b"])
    assert list(errors) == ["b"] and outside == []
    assert "Traceback" in errors["b"]


def test_any_line_inside_a_set_is_its_error():
    print("xor: a warning printed while a set is drawn makes that set an error")
    errors, outside = xor.parse_log("xor-set-begin a\nWarning: grid snap\nxor-set-end a\n", ["a"])
    assert errors == {"a": "Warning: grid snap"} and outside == []


def test_text_outside_sets_is_reported():
    print("xor: a line outside every set goes to the harness")
    errors, outside = xor.parse_log("Warning: something\nxor-set-begin a\nxor-set-end a\n", ["a"])
    assert errors == {} and outside == ["Warning: something"]


@pytest.mark.parametrize("log", [
    "xor-set-begin a\n",
    "xor-set-begin a\nxor-set-begin b\n",
    "xor-set-end a\n",
    "xor-set-begin c\nxor-set-end c\n",
])
def test_broken_markers_fail(log):
    print(f"xor: a log with broken markers fails: {log!r}")
    with pytest.raises(xor.HarnessError):
        xor.parse_log(log, ["a", "b"])


def test_missing_klayout_fails(tmp_path):
    print("xor: a session without KLayout on PATH fails")
    sets = xor.load_sweep(SWEEP).sets[:1]
    with pytest.raises(xor.HarnessError, match="not on PATH"):
        xor.run_session("nmos", sets, tmp_path, klayout="no-such-klayout")


def test_missing_kit_fails(tmp_path, monkeypatch):
    print("xor: a session without the kit fails")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    sets = xor.load_sweep(SWEEP).sets[:1]
    with pytest.raises(xor.HarnessError, match="KLayout folder"):
        xor.run_session("nmos", sets, tmp_path / "run")


# A stand-in for KLayout that writes the markers and the result as the
# session does, with at most one fault picked by STAND_IN_FAULT
STAND_IN = """\
import json
import os
import sys

fault = os.environ["STAND_IN_FAULT"]
arguments = dict(sys.argv[index + 1].split("=", 1) for index, word in enumerate(sys.argv) if word == "-rd")
with open(arguments["job"]) as stream:
    names = [entry["name"] for entry in json.load(stream)["sets"]]

# print the markers of every set
if fault == "line before":
    print("Warning: before the sets")
for index, name in enumerate(names):
    if fault == "line between" and index == 1:
        print("Warning: between the sets")
    print("xor-set-begin", name)
    print("xor-set-end", name)
if fault == "line after":
    print("Warning: after the sets")

# write the result
written = list(names)
if fault == "set missing":
    del written[1]
elif fault == "sets swapped":
    written[0], written[1] = written[1], written[0]
elif fault == "set extra":
    written.append("nmos_w9_l0.13_ng1")
with open(arguments["result"], "w") as stream:
    json.dump([{"name": name, "status": "match", "differs": {}, "labels": {}, "message": ""}
               for name in written], stream, indent=1)

# end with the status
sys.exit(1 if fault == "status 1" else 0)
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Run an nmos session of three sets on the stand-in with one fault."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "klayout"
    script.write_text(f"#!{sys.executable}\n{STAND_IN}")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout"
    kit.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    sets = [item for item in xor.load_sweep(SWEEP).sets if item.device == "nmos"][:3]

    def run(fault):
        monkeypatch.setenv("STAND_IN_FAULT", fault)
        return sets, xor.run_session("nmos", sets, tmp_path / "run")
    return run


def test_stand_in_klayout_returns_results(stand_in, tmp_path):
    print("xor: a stand-in KLayout that behaves gives one match per set, so the faults below are its only ones")
    sets, results = stand_in("none")
    assert [item.name for item in results] == [item.name for item in sets]
    assert [item.status for item in results] == ["match"] * 3
    assert "xor-set-end " + sets[2].name in (tmp_path / "run" / "klayout.log").read_text()


def test_klayout_status_fails_a_clean_session(stand_in):
    print("xor: KLayout ending with status 1 fails the session, even with a clean log and a full result")
    with pytest.raises(xor.HarnessError, match="status 1"):
        stand_in("status 1")


@pytest.mark.parametrize("fault", ["line before", "line between", "line after"])
def test_line_outside_sets_fails_the_session(stand_in, fault):
    print(f"xor: a session whose log has a {fault} the sets fails")
    with pytest.raises(xor.HarnessError, match="printed outside any set of nmos: Warning"):
        stand_in(fault)


@pytest.mark.parametrize("fault", ["set missing", "sets swapped", "set extra"])
def test_result_without_exactly_the_sets_fails(stand_in, fault):
    print(f"xor: a session whose result has a {fault} fails")
    with pytest.raises(xor.HarnessError, match="does not hold exactly the sets"):
        stand_in(fault)


def test_session_on_the_kit(tmp_path):
    print("xor: one KLayout session on the example and on nmos w=0.45 ng=2, whose kit cell has no Cont")
    sweep = xor.load_sweep(SWEEP)
    sets = [item for item in sweep.sets if item.name in ("nmos_w1_l0.13_ng4", "nmos_w0.45_l0.13_ng2")]
    results = {item.name: item for item in xor.run_session("nmos", sets, tmp_path)}
    assert results["nmos_w1_l0.13_ng4"].status == "match"
    assert results["nmos_w0.45_l0.13_ng2"].status == "error"
    assert "draws no Cont" in results["nmos_w0.45_l0.13_ng2"].message


class GarbledSet(xor.ParameterSet):
    def kit_strings(self):
        return dict(super().kit_strings(), w="garble")


def test_session_reports_garbled_kit_parameter(tmp_path):
    print("xor: a kit parameter KLayout can't parse gives an empty cell and a traceback, an error of that set")
    example = xor.load_sweep(SWEEP).sets[0]
    garbled = GarbledSet(example.device, (("w", 0.74), ("l", 0.13), ("ng", 1)))
    results = {item.name: item for item in xor.run_session("nmos", [example, garbled], tmp_path)}
    assert results[example.name].status == "match"
    assert results[garbled.name].status == "error"
    assert "Traceback" in results[garbled.name].message
    assert "Traceback" in (tmp_path / "klayout.log").read_text()
