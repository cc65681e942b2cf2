# Tri-state buffer family

import math

from kadensemux import catalog, rules
from kadensemux.cells.row import LayoutError, RowCell
from kadensemux.pcells import Stack

EPSILON = 1e-6

# Device sizes in um, with the reason for each width. make sizing compares
# A to Z with the kit's ebufn_2 at slow 1.08 V, -40 C and 125 C, at 5 to 100 fF.
SIZES = {
    "EBUFN_X2": {
        "MN_A": (0.64, 0.13, "the kit ebufn_2's data inverter, with which A to Z stays within 3 % of the kit cell"),
        "MP_A": (1.00, 0.13, "the kit ebufn_2's data inverter, which drives 3.72 um of stage gate"),
        "MN_EN": (0.64, 0.13, "the kit ebufn_2's enable inverter, which drives the two stage NMOS enable gates"),
        "MP_EN": (1.00, 0.13, "the kit ebufn_2's enable inverter"),
        "MN_STAGE": (0.74, 0.13, "a finger of the kit ebufn_2's output stage, for the same drive at bus loads"),
        "MP_STAGE": (1.12, 0.13, "a finger of the kit ebufn_2's output stage, for the same drive at bus loads"),
    },
}


def grid_up(value):
    return round(math.ceil(value / rules.GRID - EPSILON) * rules.GRID, 6)


def build(layout, name, template=None):
    spec = catalog.get(name)
    sizes = SIZES[name]
    cell = RowCell(layout, spec, template)
    template = cell.template
    cell.frame()

    length, space = rules.MOS_L_MIN, rules.Gat_b
    half = rules.Cnt_a / 2
    pad = rules.Cnt_a + 2 * rules.Cnt_d
    endcap, spacing = rules.M1_c1, rules.M1_b
    via = rules.V1_a / 2 + rules.V1_c
    landing = rules.V1_a / 2 + rules.V1_c1
    pitch = rules.Cnt_a + rules.Cnt_b
    lengths = {length for _, length, _ in sizes.values()}
    if lengths != {rules.MOS_L_MIN}:
        raise LayoutError(f"{name}: every device takes l = {rules.MOS_L_MIN}, the table gives {sorted(lengths)}")
    width_n, width_p = sizes["MN_STAGE"][0], sizes["MP_STAGE"][0]

    # place the gap rows on pin tracks 3 and 4, each contact Cnt.e from its strip
    row_low, row_high = template.m1_track_y(template.pin_tracks[1]), template.m1_track_y(template.pin_tracks[2])
    n_top = round(row_low - half - rules.Cnt_e, 6)
    p_bottom = round(row_high + half + rules.Cnt_e, 6)
    if n_top > template.nmos_top_max + EPSILON or p_bottom < template.pmos_bottom_min - EPSILON:
        raise LayoutError(f"{name}: the gap rows leave the device strips")
    n_bottom = round(n_top - width_n, 6)
    p_top = round(p_bottom + width_p, 6)
    if n_bottom - rules.Gat_c < template.end_gatpoly - EPSILON or p_top + rules.Gat_c > template.site_height - template.end_gatpoly + EPSILON:
        raise LayoutError(f"{name}: stage fingers of {width_n} and {width_p} um leave no end caps in the row")
    band_low = (row_low - half - rules.Cnt_d, row_low + half + rules.Cnt_d)
    band_high = (row_high - half - rules.Cnt_d, row_high + half + rules.Cnt_d)

    # keep the en bar over the NMOS strip and the EN_N bar under the PMOS strip at Gat.d
    en_bar = (n_top + rules.Gat_d, n_top + rules.Gat_d + length)
    enable_bar = (p_bottom - rules.Gat_d - length, p_bottom - rules.Gat_d)
    if band_high[0] - en_bar[1] < space - EPSILON or enable_bar[0] - band_low[1] < space - EPSILON:
        raise LayoutError(f"{name}: the en and EN_N bars come within Gat.b of the other row's pads")

    # start the inverters' PMOS rail contacts M1.b above a Via1 landing on the upper row
    p_rail_low = grid_up(row_high + landing + spacing - p_bottom)

    # set the stage contacts: Z next to the gap, the rails next to their rails,
    # and two strap levels between them on each strip
    z_n = (width_n - rules.Cnt_c - rules.Cnt_a, width_n - rules.Cnt_c)
    n_strap_low = (z_n[0] - endcap - spacing - rules.Cnt_a, z_n[0] - endcap - spacing)
    n_strap_high = (n_strap_low[0] + pitch, n_strap_low[1] + pitch)
    vss = (rules.Cnt_c, rules.Cnt_c + rules.Cnt_a)
    if n_strap_high[0] < vss[1] + spacing - EPSILON or n_strap_low[0] < rules.Cnt_c - EPSILON:
        raise LayoutError(f"{name}: the NMOS strip of {width_n} um holds no inner strap")
    z_p = (rules.Cnt_c, rules.Cnt_c + 2 * rules.Cnt_a + rules.Cnt_b)
    p_strap_high = (z_p[1] + endcap + spacing, z_p[1] + endcap + spacing + rules.Cnt_a)
    p_strap_low = (p_strap_high[0] - pitch, p_strap_high[1] - pitch)
    vdd = (width_p - rules.Cnt_c - rules.Cnt_a, width_p - rules.Cnt_c)
    if p_strap_high[1] > vdd[1] + EPSILON or vdd[0] < p_strap_low[1] + spacing - EPSILON:
        raise LayoutError(f"{name}: the PMOS strip of {width_p} um holds no inner strap")
    inner_n = (n_strap_low[0], n_strap_high[1])
    inner_p = (p_strap_low[0] - pitch, p_strap_high[1])

    # draw one inverter, its rail column to both rails
    def inverter(prefix, x0, columns):
        w_n, w_p = sizes[f"MN_{prefix}"][0], sizes[f"MP_{prefix}"][0]
        top = p_bottom + w_p + rules.Gat_c
        bottom = n_top - w_n - rules.Gat_c
        rail = columns.index("rail")
        nmos = Stack("nmos", w_n, [length])
        pmos = Stack("pmos", w_p, [length], windows={rail: (p_rail_low, w_p - rules.Cnt_c)})
        n_geometry = cell.stack(nmos, x0, n_top - w_n, f"MN_{prefix}", poly_above=[top])
        p_geometry = cell.stack(pmos, x0, p_bottom, f"MP_{prefix}", poly_below=[bottom])
        if n_geometry.gates != p_geometry.gates:
            raise LayoutError(f"{name}: the {prefix} inverter's gates are not aligned")
        cell.column("VSS", n_geometry, rail, low=template.vss_y)
        cell.column("VDD", p_geometry, rail, high=template.vdd_y)
        return n_geometry, p_geometry

    # place the data inverter at the left: an drain, A gate, rail
    data_n, data_p = inverter("A", cell.pmos_side, ["drain", "rail"])
    data_gate = data_n.gates[0]

    # place the output stage: inner, an, Z, an, inner, enable, rail, enable, inner
    x_stage = data_n.diffusion[2] + rules.Act_b
    full_top, full_bottom = p_top + rules.Gat_c, n_bottom - rules.Gat_c
    stage_n = Stack("nmos", width_n, [length] * 4,
                    windows={0: inner_n, 1: z_n, 2: inner_n, 3: vss, 4: inner_n})
    stage_p = Stack("pmos", width_p, [length] * 4,
                    windows={0: inner_p, 1: z_p, 2: inner_p, 3: vdd, 4: inner_p})
    n_geometry = cell.stack(stage_n, x_stage, n_bottom, "MN_STAGE",
                            poly_above=[full_top, full_top, en_bar[1], en_bar[1]])
    p_geometry = cell.stack(stage_p, x_stage, p_bottom, "MP_STAGE",
                            poly_below=[full_bottom, full_bottom, enable_bar[0], enable_bar[0]])
    if n_geometry.gates != p_geometry.gates:
        raise LayoutError(f"{name}: the stage gates are not aligned")
    an_left, an_right, enable_left, enable_right = n_geometry.gates

    # place the enable inverter at the right: rail, EN_N gate, en drain
    enable_n, enable_p = inverter("EN", n_geometry.diffusion[2] + rules.Act_b, ["rail", "drain"])
    enable_gate = enable_n.gates[0]

    # contact A on the upper row, over the data inverter's rail column
    a_x = data_gate[0] + pad / 2
    cell.poly(data_gate[0], band_high[0], data_gate[0] + pad, band_high[1])
    cell.poly_contact("A", a_x, row_high, endcaps="y")

    # contact an left of the first an gate and bridge both an gates under Z
    an_x = an_left[1] - pad / 2
    cell.poly(an_left[1] - pad, band_low[0], an_left[1], band_low[1])
    cell.poly(an_left[0], en_bar[0], an_right[1], en_bar[1])
    cell.poly_contact("n_an", an_x, row_low, endcaps="y")

    # join the NMOS enable gates and contact en over the last inner column
    en_x = n_geometry.column_centre(4)
    cell.poly(enable_left[0], en_bar[0], en_x + pad / 2, en_bar[1])
    cell.poly(en_x - pad / 2, band_low[0], en_x + pad / 2, band_low[1])
    cell.poly_contact("n_en", en_x, row_low, endcaps="y")

    # join the PMOS enable gates to the enable inverter and contact EN_N twice
    cell.poly(enable_left[0], enable_bar[0], enable_gate[1], enable_bar[1])
    bar_x = n_geometry.column_centre(3)
    cell.poly(bar_x - pad / 2, band_high[0], bar_x + pad / 2, band_high[1])
    cell.poly_contact("EN_N", bar_x, row_high, endcaps="y")
    gate_x = enable_gate[1] - pad / 2
    cell.poly(enable_gate[1] - pad, band_high[0], enable_gate[1], band_high[1])
    cell.poly_contact("EN_N", gate_x, row_high, endcaps="y")

    # strap the stage sources to the rails
    cell.column("VSS", n_geometry, 3, low=template.vss_y)
    cell.column("VDD", p_geometry, 3, high=template.vdd_y)

    # strap the inner nodes past Z and past the rail contacts
    for index in (0, 2, 4):
        cell.column("n_n1", n_geometry, index)
        cell.column("n_p1", p_geometry, index)
    left, _ = n_geometry.columns[0]
    _, middle = n_geometry.columns[2]
    cell.wire("n_n1", left - endcap, n_bottom + n_strap_low[0], middle + endcap, n_bottom + n_strap_low[1])
    cell.wire("n_p1", left - endcap, p_bottom + p_strap_high[0], middle + endcap, p_bottom + p_strap_high[1])
    middle, _ = n_geometry.columns[2]
    _, right = n_geometry.columns[4]
    cell.wire("n_n1", middle - endcap, n_bottom + n_strap_high[0], right + endcap, n_bottom + n_strap_high[1])
    cell.wire("n_p1", middle - endcap, p_bottom + p_strap_low[0], right + endcap, p_bottom + p_strap_low[1])

    # join the stage drains into Z through the gap
    z_left, z_right = cell.column("Z", n_geometry, 1, endcaps="y", high=p_geometry.contacts[1][-1])
    cell.column("Z", p_geometry, 1, endcaps="y")

    # join the inverter drains through the gap and run an and en along the lower row
    an_drain = cell.column("n_an", data_n, 0, endcaps="y", high=data_p.contacts[0][-1])
    cell.column("n_an", data_p, 0, endcaps="y")
    cell.wire("n_an", an_drain[0], row_low - half, an_x + half, row_low + half)
    _, en_column = cell.column("n_en", enable_n, 1, endcaps="y", high=enable_p.contacts[1][-1])
    cell.column("n_en", enable_p, 1, endcaps="y")
    cell.wire("n_en", en_x - half, row_low - half, en_column, row_low + half)
    if an_x + half + spacing > z_left + EPSILON:
        raise LayoutError(f"{name}: the an contact comes within M1.b of Z")

    # land every pin on two Metal2 tracks of the upper row
    a_tracks = [template.m2_track_x(1), template.m2_track_x(2)]
    if a_x - half < an_drain[1] + spacing - EPSILON:
        raise LayoutError(f"{name}: the A contact comes within M1.b of an")
    cell.landing("A", a_tracks[0], row_high, along="y")
    cell.landing("A", a_tracks[1], row_high)
    cell.wire("A", a_x - half, row_high - via, a_tracks[1], row_high + via)
    cell.pin("A", a_tracks[0], row_high)

    z_tracks = [template.m2_track_x(3), template.m2_track_x(4)]
    if not (z_tracks[0] < z_right and z_left < z_tracks[1]):
        raise LayoutError(f"{name}: Z lies off Metal2 tracks 3 and 4")
    for track in z_tracks:
        cell.landing("Z", track, row_high)
    cell.wire("Z", z_tracks[0], row_high - via, z_tracks[1], row_high + via)
    cell.pin("Z", z_tracks[0], row_high)

    enable_tracks = [template.m2_track_x(6), template.m2_track_x(7)]
    for track in enable_tracks:
        cell.landing("EN_N", track, row_high)
    cell.wire("EN_N", bar_x - half, row_high - via, gate_x + half, row_high + via)
    if gate_x + half + spacing > en_column - rules.Cnt_a + EPSILON:
        raise LayoutError(f"{name}: the EN_N contact comes within M1.b of en")
    cell.pin("EN_N", enable_tracks[0], row_high)
    return cell.finish()
