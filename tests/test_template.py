# Row template reader tests

import re

import pytest

from kadensemux import template

GOOD = template.TEMPLATE_PATH.read_text()


def write(tmp_path, text):
    path = tmp_path / "row_template.toml"
    path.write_text(text)
    return path


def replace(text, old, new):
    assert old in text, f"fixture line '{old}' is gone from the template"
    return text.replace(old, new, 1)


def test_committed_template_loads():
    print("template: the committed row template loads and fixes the kdm_core site")
    t = template.load()
    assert t.site_name == "kdm_core"
    assert (t.site_width, t.site_height) == (0.48, 3.36)
    assert t.m1_track_y(8) == t.vdd_y
    assert t.tap_pitch == 2 * t.tapcell_distance


def test_missing_file_fails(tmp_path):
    print("template: a missing file fails with its path")
    path = tmp_path / "absent.toml"
    with pytest.raises(template.TemplateError, match=re.escape(str(path))):
        template.load(path)


def test_garbled_file_fails(tmp_path):
    print("template: garbled TOML fails with the file named")
    path = write(tmp_path, GOOD.replace("[rails]", "[rails"))
    with pytest.raises(template.TemplateError, match="not valid TOML"):
        template.load(path)


def test_missing_key_fails(tmp_path):
    print("template: a missing key fails with the key named")
    path = write(tmp_path, re.sub(r"\nwidth = 0\.28.*\n", "\n", GOOD))
    with pytest.raises(template.TemplateError, match=r"row_template.toml: missing key 'rails.width'"):
        template.load(path)


def test_wrong_type_fails(tmp_path):
    print("template: a string where a length belongs fails")
    path = write(tmp_path, replace(GOOD, "edge_y = 1.56         # NW.d", 'edge_y = "1.56"       # NW.d'))
    with pytest.raises(template.TemplateError, match="nwell.edge_y"):
        template.load(path)


# each case moves one value just past the limit of its rule
PAST_LIMIT = [
    ("rails.width", "width = 0.28 ", "width = 0.155 "),           # M1.a
    ("metal1_tracks.pitch", "pitch = 0.42 ", "pitch = 0.335 "),   # M1.a + M1.b
    ("active.nmos_top_max", "nmos_top_max = 1.25", "nmos_top_max = 1.255"),   # NW.d
    ("active.pmos_bottom_min", "pmos_bottom_min = 1.87", "pmos_bottom_min = 1.865"),  # NW.c
    ("nwell.top_y", "top_y = 3.67          # NW.c", "top_y = 3.665         # NW.c"),
    ("keepout.side.activ", "activ = 0.105         # Act.b 0.21, section 5.5\ngatpoly = 0.09        # Gat.b 0.18, section 5.8\nmetal1",
     "activ = 0.100         # Act.b 0.21, section 5.5\ngatpoly = 0.09        # Gat.b 0.18, section 5.8\nmetal1"),
    ("keepout.side.metal1", "metal1 = 0.09 ", "metal1 = 0.085 "),
    ("tap.pitch", "pitch = 38.40 ", "pitch = 40.32 "),             # LU.a
    ("layers.nbulay", "nbulay = false", "nbulay = true"),
]


@pytest.mark.parametrize("key,old,new", PAST_LIMIT)
def test_value_past_rule_fails(tmp_path, key, old, new):
    print(f"template: {key} just past its rule limit must fail")
    path = write(tmp_path, replace(GOOD, old, new))
    with pytest.raises(template.TemplateError, match=re.escape(f"key '{key}'")):
        template.load(path)


# each case sets one rule one grid step past its limit and keeps the others,
# as its twin at the limit shows by loading
PAST_RULE = [
    ("pSD.i", "psd.edge_y",
     [("edge_y = 1.56         # pSD", "edge_y = 1.575        # pSD")],
     [("edge_y = 1.56         # pSD", "edge_y = 1.57         # pSD")]),
    ("pSD.j", "psd.edge_y",
     [("edge_y = 1.56         # pSD", "edge_y = 1.545        # pSD")],
     [("edge_y = 1.56         # pSD", "edge_y = 1.55         # pSD")]),
    ("M1.b", "rails.width",
     [("height = 3.36 ", "height = 3.16 "), ("pitch = 0.42 ", "pitch = 0.395 "),
      ("vdd_y = 3.36", "vdd_y = 3.16")],
     [("height = 3.36 ", "height = 3.20 "), ("pitch = 0.42 ", "pitch = 0.40 "),
      ("vdd_y = 3.36", "vdd_y = 3.20")]),
    ("M1.e", "rails.width",
     [("width = 0.28 ", "width = 0.305 ")],
     [("width = 0.28 ", "width = 0.30 ")]),
    ("M1.e", "rails.width",
     [("width = 0.28 ", "width = 0.40 "), ("height = 3.36 ", "height = 3.96 "),
      ("pitch = 0.42 ", "pitch = 0.495 "), ("vdd_y = 3.36", "vdd_y = 3.96"),
      ("top_y = 3.67          # NW.c", "top_y = 4.27          # NW.c"),
      ("top_y = 3.67          # as", "top_y = 4.27          # as")],
     [("width = 0.28 ", "width = 0.40 "), ("height = 3.36 ", "height = 4.00 "),
      ("pitch = 0.42 ", "pitch = 0.50 "), ("vdd_y = 3.36", "vdd_y = 4.00"),
      ("top_y = 3.67          # NW.c", "top_y = 4.31          # NW.c"),
      ("top_y = 3.67          # as", "top_y = 4.31          # as")]),
    ("Mn.a + Mn.b", "metal2_tracks.pitch",
     [("pitch = 0.48 ", "pitch = 0.405 "), ("width = 0.48 ", "width = 0.405 "),
      ("pitch = 38.40 ", "pitch = 38.88 "), ("tapcell_distance = 19.20", "tapcell_distance = 19.44")],
     [("pitch = 0.48 ", "pitch = 0.41 "), ("width = 0.48 ", "width = 0.41 "),
      ("pitch = 38.40 ", "pitch = 38.95 "), ("tapcell_distance = 19.20", "tapcell_distance = 19.475")]),
    ("NW.a", "nwell.edge_y",
     [("edge_y = 1.56         # NW.d", "edge_y = 3.055        # NW.d"),
      ("pmos_bottom_min = 1.87", "pmos_bottom_min = 3.365")],
     [("edge_y = 1.56         # NW.d", "edge_y = 3.05         # NW.d"),
      ("pmos_bottom_min = 1.87", "pmos_bottom_min = 3.36")]),
]
PAST_RULE_IDS = ["pSD.i", "pSD.j", "M1.b", "M1.e-width", "M1.e-space", "Mn.a+Mn.b", "NW.a"]


def edit(edits):
    text = GOOD
    for old, new in edits:
        text = replace(text, old, new)
    return text


@pytest.mark.parametrize("rule,key,past,limit", PAST_RULE, ids=PAST_RULE_IDS)
def test_rule_past_limit_fails(tmp_path, rule, key, past, limit):
    print(f"template: {rule} one step past its limit must fail on {key}")
    path = write(tmp_path, edit(past))
    pattern = re.escape(f"key '{key}': ") + ".*" + re.escape(rule) + r"\b"
    with pytest.raises(template.TemplateError, match=pattern):
        template.load(path)


@pytest.mark.parametrize("rule,key,past,limit", PAST_RULE, ids=PAST_RULE_IDS)
def test_rule_at_limit_loads(tmp_path, rule, key, past, limit):
    print(f"template: {rule} exactly at its limit loads")
    template.load(write(tmp_path, edit(limit)))


def test_end_keepout_past_rule_fails(tmp_path):
    print("template: keepout.end.gatpoly just under half of Gat.b must fail")
    head, tail = GOOD.split("[keepout.end]")
    tail = replace(tail, "gatpoly = 0.09 ", "gatpoly = 0.085 ")
    path = write(tmp_path, head + "[keepout.end]" + tail)
    with pytest.raises(template.TemplateError, match="keepout.end.gatpoly"):
        template.load(path)


def test_values_at_limit_pass(tmp_path):
    print("template: the widest tap pitch in whole sites under 2 x LU.a loads")
    text = replace(GOOD, "pitch = 38.40 ", "pitch = 39.84 ")
    text = replace(text, "tapcell_distance = 19.20", "tapcell_distance = 19.92")
    template.load(write(tmp_path, text))
