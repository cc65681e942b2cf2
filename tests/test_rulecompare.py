# Rule comparison tests, on a small hand-written tech module

import contextlib
import io
import re
from pathlib import Path

import pytest

from kadensemux import rulecompare, rules

SMALL = Path(__file__).parent / "cases" / "rulecompare" / "tech_small.py"
SMALL_TEXT = SMALL.read_text()


def run(*args):
    """Run the command line; return its status, stdout lines and stderr."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = rulecompare.main([str(a) for a in args])
    return status, out.getvalue().splitlines(), err.getvalue()


def write(tmp_path, text, name="tech.py"):
    path = tmp_path / name
    path.write_text(text)
    return path


def replace(text, old, new):
    assert old in text, f"fixture text '{old}' is gone"
    return text.replace(old, new, 1)


def test_small_module():
    print("rulecompare: values above and below ours are reported with their rules, equal ones are not")
    status, lines, err = run(SMALL)
    assert status == 0, err
    # package above ours, package below ours, a layer datatype
    assert "differs  cont_spacing  Cnt.b  package 0.2  ours 0.18  layout rules 0.18 (5.14)" in lines
    assert "differs  metal1_width  M1.a  package 0.14  ours 0.16  layout rules 0.16 (5.16)" in lines
    assert "differs  GatPolypin  GatPoly.pin  package 5/3  ours 5/2  layout rules 5/2 (2)" in lines
    differs = [line for line in lines if line.startswith("differs")]
    assert len(differs) == 3
    assert "same     cont_size  Cnt.a  package 0.16  ours 0.16  layout rules 0.16 (5.14)" in lines
    assert "same     prBoundaryboundary  prBoundary  package 189/4  ours 189/4  layout rules not in section 2" in lines
    assert any(line.startswith("missing  nSDdrawing  nSD  ") for line in lines)
    assert not any("Exchange0" in line or "pin_length" in line for line in lines)
    assert lines[-1].startswith("summary  11 shared: 8 same, 3 differ; ")
    assert lines[-1].endswith("; 0 of ours differ from the layout rules")


def test_missing_file_fails(tmp_path):
    print("rulecompare: a missing tech file fails with its path")
    path = tmp_path / "absent.py"
    status, _, err = run(path)
    assert status == 2
    assert f"{path}: no such file" in err


BAD_MODULES = [
    ("is not Python", lambda t: "Layers are (1, 0) and\n  the grid is 5 nm {\n", "not Python"),
    ("has no TechIHP", lambda t: replace(t, "class TechIHP(", "class OtherTech("), "no class TechIHP"),
    ("holds a non-literal shared value",
     lambda t: replace(t, "metal1_width: float = 0.14", "metal1_width: float = 2 * nm"),
     re.escape("TechIHP.metal1_width = 2 * nm is not a plain number literal")),
    ("holds a non-literal shared layer",
     lambda t: replace(t, "Metal1pin: Layer = (8, 2)", "Metal1pin: Layer = (8, 1 + 1)"),
     re.escape("LayerMapIHP.Metal1pin = (8, 1 + 1) is not a plain (layer, datatype) literal")),
]


@pytest.mark.parametrize("case,edit,reason", BAD_MODULES, ids=[c[0] for c in BAD_MODULES])
def test_bad_module_fails(tmp_path, case, edit, reason):
    print(f"rulecompare: a tech file that {case} fails, naming the file and the reason")
    path = write(tmp_path, edit(SMALL_TEXT))
    status, lines, err = run(path)
    assert status == 2 and lines == []
    assert re.search(re.escape(str(path)) + r"(:\d+)?: " + reason, err), err


def test_ours_differs_from_document(tmp_path):
    print("rulecompare: our value differing from the document table fails")
    document = rulecompare.DOCUMENT_PATH.read_text()
    path = write(tmp_path, replace(document, "M1_a = { value = 0.16,", "M1_a = { value = 0.17,"), "rules.toml")
    status, lines, _ = run(SMALL, "--rules", path)
    assert status == 1
    assert "DEFECT   M1.a  ours 0.16 differs from layout rules 0.17 (5.16); fix kadensemux/rules.py" in lines
    assert lines[-1].endswith("; 1 of ours differ from the layout rules")


def test_m1a_against_layout_rules():
    print("rulecompare: M1.a against the value of the SG13G2 Layout Rules, section 5.16")
    # SG13G2 Layout Rules, section 5.16, table row "M1.a Min. Metal1 width 0.16",
    # read from the decoded text of the document.
    m1_a = 0.16
    layers, values = rulecompare.parse_tech(SMALL)
    document = rulecompare.load_document()
    rows = rulecompare.compare(layers, values, document, rules.LAYERS, rulecompare.ours_values())
    row = next(r for r in rows if r.field == "metal1_width")
    assert (row.name, row.reference.section) == ("M1_a", "5.16")
    assert row.reference.value == m1_a and row.ours == m1_a and row.package == 0.14
    assert row.package_differs and not row.ours_differs


def write_document(tmp_path, old, new):
    document = rulecompare.DOCUMENT_PATH.read_text()
    return write(tmp_path, replace(document, old, new), "rules.toml")


OUR_LAYER_ERRORS = [
    ("Metal1.pin", (8, 3), "8/3", "8/2"),
    ("Via1", (18, 0), "18/0", "19/0"),
]


@pytest.mark.parametrize("name,layer,ours,document", OUR_LAYER_ERRORS, ids=[c[0] for c in OUR_LAYER_ERRORS])
def test_our_layer_differs_from_document(monkeypatch, name, layer, ours, document):
    print(f"rulecompare: our {name} given as {ours} against {document} in section 2 fails")
    monkeypatch.setattr(rules, "LAYERS", {**rules.LAYERS, name: layer})
    status, lines, _ = run(SMALL)
    assert status == 1
    assert f"DEFECT   {name}  ours {ours} differs from layout rules {document} (2); fix kadensemux/rules.py" in lines
    assert lines[-1].endswith("; 1 of ours differ from the layout rules")


def test_our_layers_match_document():
    print("rulecompare: every layer of ours agrees with section 2 where the document lists it")
    status, lines, err = run(SMALL)
    assert status == 0, err
    assert not any(line.startswith("DEFECT") for line in lines)

    # check the data itself, not only the verdict
    document = rulecompare.load_document()
    for name, layer in rules.LAYERS.items():
        reference = document.layers[name].value
        assert reference is None or tuple(layer) == reference, f"{name}: ours {layer}, document {reference}"


WRONG_KINDS = [
    ("string number", "metal1_width: float = 0.14", 'metal1_width: float = "0.14"',
     "TechIHP.metal1_width = '0.14' is not a plain number literal"),
    ("boolean number", "metal1_width: float = 0.14", "metal1_width: float = True",
     "TechIHP.metal1_width = True is not a plain number literal"),
    ("three-part layer", "Metal1pin: Layer = (8, 2)", "Metal1pin: Layer = (8, 2, 0)",
     "LayerMapIHP.Metal1pin = (8, 2, 0) is not a plain (layer, datatype) literal"),
    ("list layer", "Metal1pin: Layer = (8, 2)", "Metal1pin: Layer = [8, 2]",
     "LayerMapIHP.Metal1pin = [8, 2] is not a plain (layer, datatype) literal"),
    ("string datatype", "Metal1pin: Layer = (8, 2)", 'Metal1pin: Layer = (8, "2")',
     "LayerMapIHP.Metal1pin = (8, '2') is not a plain (layer, datatype) literal"),
    ("boolean datatype", "Metal1pin: Layer = (8, 2)", "Metal1pin: Layer = (8, True)",
     "LayerMapIHP.Metal1pin = (8, True) is not a plain (layer, datatype) literal"),
]


@pytest.mark.parametrize("case,old,new,reason", WRONG_KINDS, ids=[c[0] for c in WRONG_KINDS])
def test_wrong_kind_literal_fails(tmp_path, case, old, new, reason):
    print(f"rulecompare: a shared entry with a {case} fails, naming the file, line and field")
    text = replace(SMALL_TEXT, old, new)
    line = text[:text.index(new)].count("\n") + 1
    path = write(tmp_path, text)
    status, lines, err = run(path)
    assert status == 2 and lines == []
    assert f"{path}:{line}: {reason}" in err, err


FLAG_CASES = [
    ("stated", "TAP_SIZE_MIN = { stated = false,", "TAP_SIZE_MIN = { stated = false, value = 0.3,",
     "[rules] TAP_SIZE_MIN: stated = false with a value"),
    ("listed", "prBoundary = { listed = false,", "prBoundary = { listed = false, gds = [189, 4],",
     "[layers] prBoundary: listed = false with a gds"),
]


@pytest.mark.parametrize("flag,old,new,reason", FLAG_CASES, ids=[c[0] for c in FLAG_CASES])
def test_unstated_entry_with_value_fails(tmp_path, flag, old, new, reason):
    print(f"rulecompare: {flag} = false next to a value in the document table fails")
    path = write_document(tmp_path, old, new)
    status, lines, err = run(SMALL, "--rules", path)
    assert status == 2 and lines == []
    assert f"{path}: {reason}" in err, err


GARBLED_GDS = [
    ("[8]", "[8]"),
    ('"8/2"', "'8/2'"),
    ('[8, "2"]', "[8, '2']"),
    ("[8, 2, 0]", "[8, 2, 0]"),
    ("[8, true]", "[8, True]"),
]


@pytest.mark.parametrize("gds,shown", GARBLED_GDS, ids=[c[0] for c in GARBLED_GDS])
def test_garbled_gds_fails(tmp_path, gds, shown):
    print(f"rulecompare: Metal1.pin with gds = {gds} in the document table fails, naming the layer")
    path = write_document(tmp_path, '"Metal1.pin" = { gds = [8, 2] }', f'"Metal1.pin" = {{ gds = {gds} }}')
    status, lines, err = run(SMALL, "--rules", path)
    assert status == 2 and lines == []
    assert f"{path}: [layers] Metal1.pin: gds must be [layer, datatype], not {shown}" in err, err
