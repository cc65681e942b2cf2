# Corner table tests

import re
import tomllib

import pytest

from kadensemux import corners
from kadensemux.corners import CornerError

LIMITS = corners.LIMITS_PATH.read_text()


def write_limits(tmp_path, old, new):
    assert old in LIMITS, f"limits text '{old}' is gone"
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace(old, new, 1))
    return path


def test_limits_agree_with_ci_rows():
    print("corners: the corners of the locked limits equal the binding rows that CI runs")
    assert corners.differences(corners.LIMITS_PATH) == []


DIFFERING = [
    ("a hotter ss", 'name = "ss"\nprocess = "ss"\nvdd = 1.08\ntemp = 125',
     'name = "ss"\nprocess = "ss"\nvdd = 1.08\ntemp = 100', "ss: temp is 125 in the corner table and 100 in"),
    ("a lower tt supply", 'name = "tt"\nprocess = "tt"\nvdd = 1.2', 'name = "tt"\nprocess = "tt"\nvdd = 1.1',
     "tt: vdd is 1.2 in the corner table and 1.1 in"),
    ("ff process for ss", 'name = "ss"\nprocess = "ss"', 'name = "ss"\nprocess = "ff"',
     "ss: process is 'ss' in the corner table and 'ff' in"),
    ("a supply as a string", 'name = "tt"\nprocess = "tt"\nvdd = 1.2', 'name = "tt"\nprocess = "tt"\nvdd = "1.2"',
     "tt: vdd is 1.2 in the corner table and '1.2' in"),
    ("ss renamed", 'name = "ss"', 'name = "ss_slow"', "ss: in the corner table, not in"),
]


@pytest.mark.parametrize("case, old, new, message", DIFFERING, ids=[case[0] for case in DIFFERING])
def test_differing_limits_are_named(tmp_path, case, old, new, message):
    print(f"corners: limits with {case} differ from the table")
    found = corners.differences(write_limits(tmp_path, old, new))
    assert any(line.startswith(message) for line in found), found


def test_extra_corner_is_named(tmp_path):
    print("corners: a limits file with a corner the table runs elsewhere differs")
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS + '\n[[corner]]\nname = "ff"\nprocess = "ff"\nvdd = 1.32\ntemp = -40\n')
    assert corners.differences(path) == [f"ff: in {path}, not a binding ci row of the corner table"]
    assert corners.differences(path, run_by="temp-all") != []


@pytest.mark.parametrize("text, message", [
    ("kind = \"cells\"\n[[corner]\n", "limits.toml"),
    ("kind = \"cells\"\n", "no \\[\\[corner\\]\\] entries"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\n", "lacks one of"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n"
     "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n", "given twice"),
])
def test_bad_limits_fail(tmp_path, text, message):
    print(f"corners: a garbled or short limits file fails ({message})")
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=message):
        corners.differences(path)


def test_missing_limits_fail(tmp_path):
    print("corners: a missing limits file fails")
    with pytest.raises(CornerError, match="no such file"):
        corners.differences(tmp_path / "absent.toml")


def test_liberty_names():
    print("corners: every row names its Liberty file by process, supply and temperature")
    assert [corner.liberty for corner in corners.TABLE] == [
        "kadensemux_tt_1p20V_27C.lib", "kadensemux_ss_1p08V_125C.lib", "kadensemux_ff_1p32V_m40C.lib",
        "kadensemux_ff_1p32V_125C.lib", "kadensemux_ss_1p08V_m40C.lib", "kadensemux_ss_1p08V_150C.lib",
        "kadensemux_tt_1p20V_150C.lib"]


def test_rows():
    print("corners: slow at both ends of -40 to 125 C is binding, 150 C is reported only")
    assert corners.get("ss_cold").section == "mos_ss" and corners.get("ss_cold").temp == -40
    assert corners.get("ff_hot").section == "mos_ff" and corners.get("ff_hot").temp == 125
    assert [corner.name for corner in corners.TABLE if not corner.binding] == ["ss150", "tt150"]
    with pytest.raises(CornerError, match="no corner 'nocorner'"):
        corners.get("nocorner")


def test_liberty_files_named_from_the_table():
    print("corners: the Makefile, the signoff configuration and [[rebuilt]] name the Liberty files of the CI rows")
    root = corners.ROOT
    expected = sorted(corner.liberty for corner in corners.TABLE if corner.run_by == "ci")
    makefile = (root / "Makefile").read_text()
    names = re.search(r"^LIB_NAMES := (.*)$", makefile, re.MULTILINE)
    assert names and sorted(names.group(1).split()) == expected
    config = tomllib.loads((root / "signoff" / "kadensemux.toml").read_text())
    given = {entry["name"]: entry["lib"] for entry in config["corner"]}
    assert given == {corner.name: [f"build/lib/{corner.liberty}"] for corner in corners.TABLE if corner.run_by == "ci"}
    rebuilt = sorted(entry["committed"] for entry in config["rebuilt"] if entry["committed"].startswith("lib/"))
    assert rebuilt == [f"lib/{name}" for name in expected]
