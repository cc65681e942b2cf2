# Tri-state buffer family

import math

from kadensemux import catalog, rules
from kadensemux.cells.row import LayoutError, RowCell, strip_width
from kadensemux.pcells import Stack

# Device sizes in um, with the reason for each width. The EN_N bar over the
# PMOS strip and the en contact under the NMOS strip set the strips, so the
# stage is narrower than the kit's ebufn_2 (1.12 and 0.74 a finger). make
# sizing compares A to Z with the kit's cell at slow 1.08 V, -40 C and 125 C.
SIZES = {
    "EBUFN_X2": {
        "MN_EN": (0.63, 0.13, "in the output strip; en drives the two stage NMOS gates"),
        "MP_EN": (0.91, 0.13, "in the output strip; EN_N reaches it through the same poly bar as the stage"),
        "MN_A": (0.63, 0.13, "the output strip's height, so the data inverter sits on the same gap row"),
        "MP_A": (0.91, 0.13, "the output strip's height; an drives 3.08 um of stage gate"),
        "MN_STAGE": (0.63, 0.13, "the tallest NMOS strip that keeps the en contact under it clear of the VSS rail"),
        "MP_STAGE": (0.91, 0.13, "the tallest PMOS strip under the EN_N bar; A to Z is no slower than the kit's at slow -40 C and 5 fF"),
    },
}


def build(layout, name, template=None):
    spec = catalog.get(name)
    sizes = SIZES[name]
    cell = RowCell(layout, spec, template)
    t = cell.template
    cell.frame()

    length, space = rules.MOS_L_MIN, rules.Gat_b
    half = rules.Cnt_a / 2
    pad = rules.Cnt_a + 2 * rules.Cnt_d
    width_n = strip_width(sizes, ["MN_EN", "MN_A", "MN_STAGE"], "NMOS")
    width_p = strip_width(sizes, ["MP_EN", "MP_A", "MP_STAGE"], "PMOS")

    # strips meet the gap, which holds one row of gate contacts
    n_top, p_bottom = t.nmos_top_max, t.pmos_bottom_min
    n_bottom = round(n_top - width_n, 6)
    p_top = p_bottom + width_p
    row = (n_top + p_bottom) / 2
    band = (row - half - rules.Cnt_d, row + half + rules.Cnt_d)
    if band[0] < n_top + rules.Gat_d or row - half < n_top + rules.Cnt_e:
        raise LayoutError(f"{name}: the gap holds no row of gate contacts")
    via = rules.V1_a / 2 + rules.V1_c
    pin_row = t.m1_track_y(t.pin_tracks[2])

    # EN_N bar over the PMOS strip and en bar under the NMOS strip, clear of the an gates' end caps
    top_bar = (p_top + rules.Gat_c + space, p_top + rules.Gat_c + space + length)
    bottom_bar = (n_bottom - rules.Gat_c - space - length, n_bottom - rules.Gat_c - space)
    if top_bar[1] > t.site_height - t.end_gatpoly + 1e-6 or bottom_bar[0] < t.end_gatpoly - 1e-6:
        raise LayoutError(f"{name}: the EN_N and en bars leave the cell; "
                          f"strips of {width_n} and {width_p} um are too wide")

    # en contact under the enable inverter's drain, clear of the VSS rail and Cnt.e from the strip
    en_y = n_bottom - rules.Cnt_e - half
    if en_y - half < t.vss_y + t.rail_width / 2 + rules.M1_b - 1e-6:
        raise LayoutError(f"{name}: the en contact meets the VSS rail")

    # VDD contacts start M1.b above the Metal1 of a Via1 landing on the pin row, on the grid
    clear = pin_row + rules.V1_a / 2 + rules.V1_c1 + rules.M1_b - p_bottom
    vdd_window = (math.ceil(clear / rules.GRID - 1e-6) * rules.GRID, width_p - rules.Cnt_c)

    # output strip: enable inverter, two fingers of the stacked stage, moved right
    # until the en pad left of the enable gate keeps the GatPoly keep-out
    gate_offset = rules.Cnt_c + rules.Cnt_a + rules.Cnt_f
    x0 = max(cell.pmos_side, t.side_gatpoly + pad + space - gate_offset)
    stage_n = Stack("nmos", width_n, [length] * 5, contacts=[True, True, False, True, False, True],
                    spaces={4: pad + space - length})
    stage_p = Stack("pmos", width_p, [length] * 5, contacts=[True, True, False, True, False, True],
                    spaces={4: pad + space - length}, windows={1: vdd_window, 5: vdd_window})
    full_top = p_top + rules.Gat_c
    full_bottom = n_bottom - rules.Gat_c
    n_geometry = cell.stack(stage_n, x0, n_bottom, "MN",
                            poly_below=[full_bottom, bottom_bar[0], full_bottom, full_bottom, bottom_bar[0]],
                            poly_above=[top_bar[1], n_top + rules.Gat_c, full_top, full_top, n_top + rules.Gat_c])
    p_geometry = cell.stack(stage_p, x0, p_bottom, "MP",
                            poly_below=[full_bottom, p_bottom - rules.Gat_c, full_bottom, full_bottom,
                                        p_bottom - rules.Gat_c],
                            poly_above=[top_bar[1], top_bar[1], full_top, full_top, top_bar[1]])
    enable, first, an_left, an_right, second = n_geometry.gates

    # data inverter strip after an Act.b break
    x1 = n_geometry.diffusion[2] + rules.Act_b
    data_n = Stack("nmos", width_n, [length])
    data_p = Stack("pmos", width_p, [length], windows={1: vdd_window})
    data_n_geometry = cell.stack(data_n, x1, n_bottom, "MN_A", poly_above=[full_top])
    data_p_geometry = cell.stack(data_p, x1, p_bottom, "MP_A", poly_below=[full_bottom])
    data_gate = data_n_geometry.gates[0]
    if n_geometry.gates != p_geometry.gates or data_n_geometry.gates != data_p_geometry.gates:
        raise LayoutError(f"{name}: the NMOS and PMOS gates are not aligned")

    # bars and the en pad
    cell.poly(enable[0], top_bar[0], second[1], top_bar[1])
    en_x = enable[0] - space - rules.Cnt_d - half
    cell.poly(en_x - half - rules.Cnt_d, bottom_bar[0], second[1], bottom_bar[1])
    cell.poly(en_x - half - rules.Cnt_d, en_y - half - rules.Cnt_d, en_x + half + rules.Cnt_d, en_y + half + rules.Cnt_d)
    cell.poly_contact("n_en", en_x, en_y)

    # EN_N, an and A pads on the gap row, right of their gates
    enable_x = enable[0] + pad / 2
    cell.poly(enable[0], band[0], enable[0] + pad, band[1])
    cell.poly_contact("EN_N", enable_x, row, endcaps="y")
    an_x = an_right[0] + pad / 2
    cell.poly(an_left[0], band[0], an_right[0] + pad, band[1])
    cell.poly_contact("n_an", an_x, row, endcaps="y")
    data_x = data_gate[0] + pad / 2
    cell.poly(data_gate[0], band[0], data_gate[0] + pad, band[1])
    cell.poly_contact("A", data_x, row, endcaps="y")

    # rails
    for index in (1, 5):
        cell.column("VSS", n_geometry, index, low=t.vss_y)
        cell.column("VDD", p_geometry, index, high=t.vdd_y)
    cell.column("VSS", data_n_geometry, 1, low=t.vss_y)
    cell.column("VDD", data_p_geometry, 1, high=t.vdd_y)

    # en: enable inverter drains joined through the gap and down to the en contact
    cell.column("n_en", n_geometry, 0, endcaps="y", low=en_y - half)
    cell.column("n_en", p_geometry, 0, endcaps="y", low=n_geometry.contacts[0][0])

    # Z: stage drains joined through the gap
    z_left, z_right = cell.column("Z", n_geometry, 3, endcaps="y")
    cell.column("Z", p_geometry, 3, endcaps="y", low=n_geometry.contacts[3][0])

    # an: data inverter drains, then along the gap row to the an pad
    an_left_x, _ = cell.column("n_an", data_n_geometry, 0, endcaps="y")
    cell.column("n_an", data_p_geometry, 0, endcaps="y", low=data_n_geometry.contacts[0][0])
    cell.wire("n_an", an_x - half, row - half, an_left_x + rules.Cnt_a, row + half)

    # pins
    enable_track = t.m2_track_x(2)
    cell.landing("EN_N", enable_track, pin_row)
    cell.wire("EN_N", enable_x - half, pin_row - via, enable_track, pin_row + via)
    cell.pin("EN_N", enable_track, pin_row)

    z_track = t.m2_track_x(3)
    if not z_left - rules.Cnt_a < z_track < z_right + rules.Cnt_a:
        raise LayoutError(f"{name}: Z lies off Metal2 track 3")
    cell.landing("Z", z_track, pin_row, along="y")
    cell.pin("Z", z_track, pin_row)

    data_tracks = [t.m2_track_x(7), t.m2_track_x(8)]
    cell.landing("A", data_tracks[0], pin_row, along="y")
    cell.landing("A", data_tracks[1], pin_row)
    cell.wire("A", data_x - half, pin_row - via, data_tracks[1], pin_row + via)
    cell.pin("A", data_tracks[0], pin_row)
    return cell.finish()
