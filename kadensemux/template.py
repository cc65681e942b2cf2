# Row template reader

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kadensemux import rules

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE_PATH = ROOT / "tech" / "row_template.toml"


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    path: Path
    site_name: str
    site_width: float
    site_height: float
    site_symmetry: str
    m1_pitch: float
    m1_offset: float
    pin_tracks: tuple
    strap_tracks: tuple
    m2_pitch: float
    m2_offset: float
    rail_width: float
    vss_y: float
    vdd_y: float
    nwell_edge_y: float
    nwell_top_y: float
    psd_edge_y: float
    psd_top_y: float
    nmos_top_max: float
    pmos_bottom_min: float
    side_activ: float
    side_gatpoly: float
    side_metal1: float
    end_activ: float
    end_gatpoly: float
    tap_cell: str
    tap_pitch: float
    tapcell_distance: float
    tap_endcap: bool
    nbulay: bool

    def m1_track_y(self, track):
        return round(self.m1_offset + track * self.m1_pitch, 6)

    def m2_track_x(self, index):
        return round(self.m2_offset + index * self.m2_pitch, 6)

    def cell_width(self, sites):
        return round(sites * self.site_width, 6)


def _get(data, path, key, kind):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise TemplateError(f"{path}: missing key '{key}'")
        node = node[part]
    if kind is float and isinstance(node, int) and not isinstance(node, bool):
        node = float(node)
    if kind is tuple:
        if not isinstance(node, list) or not all(isinstance(v, int) for v in node):
            raise TemplateError(f"{path}: key '{key}' must be a list of integers")
        return tuple(node)
    if not isinstance(node, kind) or (kind is float and isinstance(node, bool)):
        raise TemplateError(f"{path}: key '{key}' must be {kind.__name__}, not {node!r}")
    return node


def _require(ok, path, key, message):
    if not ok:
        raise TemplateError(f"{path}: key '{key}': {message}")


def _check(t):
    p = t.path
    eps = 1e-9

    # grid
    for key, value in [
        ("site.width", t.site_width), ("site.height", t.site_height),
        ("metal1_tracks.pitch", t.m1_pitch), ("metal2_tracks.pitch", t.m2_pitch),
        ("metal2_tracks.offset", t.m2_offset), ("rails.width", t.rail_width),
        ("nwell.edge_y", t.nwell_edge_y), ("nwell.top_y", t.nwell_top_y),
        ("psd.edge_y", t.psd_edge_y), ("psd.top_y", t.psd_top_y),
    ]:
        _require(rules.on_grid(value), p, key, f"{value} is off the {rules.GRID} um grid")

    # tracks
    _require(t.m1_pitch >= rules.M1_a + rules.M1_b - eps, p, "metal1_tracks.pitch",
             f"{t.m1_pitch} is under M1.a + M1.b = {rules.M1_a + rules.M1_b:.2f}")
    _require(t.m2_pitch >= rules.Mn_a + rules.Mn_b - eps, p, "metal2_tracks.pitch",
             f"{t.m2_pitch} is under Mn.a + Mn.b = {rules.Mn_a + rules.Mn_b:.2f}")
    tracks = t.site_height / t.m1_pitch
    _require(abs(tracks - round(tracks)) < 1e-6, p, "site.height",
             f"{t.site_height} is no whole number of Metal1 pitches {t.m1_pitch}")
    _require(abs(t.site_width - t.m2_pitch) < eps, p, "site.width",
             f"{t.site_width} differs from the Metal2 pitch {t.m2_pitch}")
    last = round(tracks)
    for key, group in (("metal1_tracks.pin_tracks", t.pin_tracks),
                       ("metal1_tracks.strap_tracks", t.strap_tracks)):
        _require(len(group) > 0 and all(0 < k < last for k in group), p, key,
                 f"tracks must lie strictly between the rails 0 and {last}")
    _require(not set(t.pin_tracks) & set(t.strap_tracks), p, "metal1_tracks.pin_tracks",
             "a pin track is also a strap track")

    # rails
    _require(t.rail_width >= rules.M1_a - eps, p, "rails.width",
             f"{t.rail_width} is under M1.a {rules.M1_a}")

    # space to a track-1 wire
    # The rail runs the length of the row, so its parallel run beside a
    # track-1 wire is taken to exceed the 1.0 um of M1.e.
    gap = t.m1_pitch - t.rail_width / 2 - rules.M1_a / 2
    if t.rail_width > rules.M1_e_width + eps:
        _require(gap >= rules.M1_e - eps, p, "rails.width",
                 f"{t.rail_width} is wider than M1.e_width {rules.M1_e_width} and leaves "
                 f"{gap:.3f} to a track-1 wire, under M1.e {rules.M1_e}")
    else:
        _require(gap >= rules.M1_b - eps, p, "rails.width",
                 f"leaves {gap:.3f} to a track-1 wire, under M1.b {rules.M1_b}")
    _require(abs(t.vss_y) < eps and abs(t.vdd_y - t.site_height) < eps, p, "rails.vdd_y",
             "rails must lie on the bottom and top edges of the site")

    # wells and implants
    _require(t.nwell_edge_y - t.nmos_top_max >= rules.NW_d - eps, p, "active.nmos_top_max",
             f"{t.nmos_top_max} lies closer than NW.d {rules.NW_d} to the NWell edge {t.nwell_edge_y}")
    _require(t.pmos_bottom_min - t.nwell_edge_y >= rules.NW_c - eps, p, "active.pmos_bottom_min",
             f"{t.pmos_bottom_min} lies closer than NW.c {rules.NW_c} inside the NWell edge {t.nwell_edge_y}")
    _require(t.psd_edge_y - t.nmos_top_max >= rules.pSD_j - eps, p, "psd.edge_y",
             f"{t.psd_edge_y} lies closer than pSD.j {rules.pSD_j} to NMOS gates at {t.nmos_top_max}")
    _require(t.pmos_bottom_min - t.psd_edge_y >= rules.pSD_i - eps, p, "psd.edge_y",
             f"{t.psd_edge_y} encloses PMOS gates at {t.pmos_bottom_min} by less than pSD.i {rules.pSD_i}")
    _require(t.nwell_top_y - t.site_height >= rules.NW_c - eps, p, "nwell.top_y",
             f"{t.nwell_top_y} extends less than NW.c {rules.NW_c} past the top edge")
    _require(t.psd_top_y >= t.site_height - eps, p, "psd.top_y",
             f"{t.psd_top_y} ends below the top edge")
    _require(t.nwell_top_y - t.nwell_edge_y >= rules.NW_a - eps, p, "nwell.edge_y",
             f"NWell height {t.nwell_top_y - t.nwell_edge_y:.3f} is under NW.a {rules.NW_a}")

    # keep-outs
    for key, value, rule, name in [
        ("keepout.side.activ", t.side_activ, rules.Act_b, "Act.b"),
        ("keepout.side.gatpoly", t.side_gatpoly, rules.Gat_b, "Gat.b"),
        ("keepout.side.metal1", t.side_metal1, rules.M1_b, "M1.b"),
        ("keepout.end.activ", t.end_activ, rules.Act_b, "Act.b"),
        ("keepout.end.gatpoly", t.end_gatpoly, rules.Gat_b, "Gat.b"),
    ]:
        _require(value >= rule / 2 - eps, p, key, f"{value} is under half of {name} {rule}")

    # taps
    _require(t.tap_pitch <= 2 * rules.LU_a + eps, p, "tap.pitch",
             f"{t.tap_pitch} leaves diffusion more than LU.a {rules.LU_a} from a tie")
    _require(abs(t.tap_pitch - 2 * t.tapcell_distance) < eps, p, "tap.tapcell_distance",
             f"{t.tapcell_distance} is not half the tap pitch {t.tap_pitch}")
    sites = t.tap_pitch / t.site_width
    _require(abs(sites - round(sites)) < 1e-6, p, "tap.pitch",
             f"{t.tap_pitch} is no whole number of sites")
    _require(t.nbulay is False, p, "layers.nbulay", "row cells must not draw nBuLay")


def load(path=None):
    path = Path(path) if path else TEMPLATE_PATH
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"{path}: cannot read: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not valid TOML: {error}") from None

    def g(key, kind=float):
        return _get(data, path, key, kind)

    symmetry = g("site.symmetry", str)
    _require(symmetry in ("Y", "X Y", "X"), path, "site.symmetry", f"unknown symmetry {symmetry!r}")
    for key in ("metal1_tracks.direction", "metal2_tracks.direction"):
        g(key, str)
    _require(g("metal1_tracks.direction", str) == "horizontal", path, "metal1_tracks.direction",
             "Metal1 tracks must run horizontally")
    _require(g("metal2_tracks.direction", str) == "vertical", path, "metal2_tracks.direction",
             "Metal2 tracks must run vertically")
    _require(g("rails.layer", str) == "Metal1", path, "rails.layer", "rails must be Metal1")

    template = Template(
        path=path,
        site_name=g("site.name", str),
        site_width=g("site.width"),
        site_height=g("site.height"),
        site_symmetry=symmetry,
        m1_pitch=g("metal1_tracks.pitch"),
        m1_offset=g("metal1_tracks.offset"),
        pin_tracks=g("metal1_tracks.pin_tracks", tuple),
        strap_tracks=g("metal1_tracks.strap_tracks", tuple),
        m2_pitch=g("metal2_tracks.pitch"),
        m2_offset=g("metal2_tracks.offset"),
        rail_width=g("rails.width"),
        vss_y=g("rails.vss_y"),
        vdd_y=g("rails.vdd_y"),
        nwell_edge_y=g("nwell.edge_y"),
        nwell_top_y=g("nwell.top_y"),
        psd_edge_y=g("psd.edge_y"),
        psd_top_y=g("psd.top_y"),
        nmos_top_max=g("active.nmos_top_max"),
        pmos_bottom_min=g("active.pmos_bottom_min"),
        side_activ=g("keepout.side.activ"),
        side_gatpoly=g("keepout.side.gatpoly"),
        side_metal1=g("keepout.side.metal1"),
        end_activ=g("keepout.end.activ"),
        end_gatpoly=g("keepout.end.gatpoly"),
        tap_cell=g("tap.cell", str),
        tap_pitch=g("tap.pitch"),
        tapcell_distance=g("tap.tapcell_distance"),
        tap_endcap=g("tap.endcap", bool),
        nbulay=g("layers.nbulay", bool),
    )
    for key, value in (("site.width", template.site_width), ("site.height", template.site_height),
                       ("tap.pitch", template.tap_pitch)):
        _require(math.isfinite(value) and value > 0, path, key, f"{value} must be positive")
    _check(template)
    return template
