# Two-input multiplexer family

from kadensemux import catalog, rules
from kadensemux.cells.row import LayoutError, RowCell, strip_width
from kadensemux.pcells import Stack

EPSILON = 1e-6

# Device sizes in um, with the reason for each width. Every NMOS shares one
# strip and every PMOS another, so the select inverter is wider than the
# kit's. make sizing compares the delays with the kit's mux2_1 at slow
# 1.08 V, -40 C and 125 C.
SIZES = {
    "MUX2_X1": {
        "MN_SEL": (0.74, 0.13, "the NMOS strip's width (kit 0.55); Sb drives 1.86 um of mux gate"),
        "MP_SEL": (1.12, 0.13, "the PMOS strip's width (kit 0.84), so S to Y stays under the kit's at slow -40 C"),
        "MN_MUX": (0.74, 0.13, "the kit's stacked NMOS; D0 to Y falls faster than the kit's at slow -40 C and 5 fF"),
        "MP_MUX": (1.12, 0.13, "kit 1.0; the PMOS strip must be 1.11 or more to hold the Sb and n_yb lanes under a rail contact"),
        "MN_OUT": (0.74, 0.13, "the output NMOS of INV_X1 and of the kit's mux2_1"),
        "MP_OUT": (1.12, 0.13, "the output PMOS of INV_X1 and of the kit's mux2_1"),
    },
}


def build(layout, name, template=None):
    spec = catalog.get(name)
    sizes = SIZES[name]
    cell = RowCell(layout, spec, template)
    t = cell.template
    cell.frame()

    length, space, spacing = rules.MOS_L_MIN, rules.Gat_b, rules.M1_b
    half = rules.Cnt_a / 2
    pad = rules.Cnt_a + 2 * rules.Cnt_d
    wire = rules.M1_a / 2
    width_n = strip_width(sizes, ["MN_SEL", "MN_MUX", "MN_OUT"], "NMOS")
    width_p = strip_width(sizes, ["MP_SEL", "MP_MUX", "MP_OUT"], "PMOS")

    # tracks: N lane, two gap rows, Sb lane and P lane
    lane_n, row_low, row_high, lane_sb, lane_p = (t.m1_track_y(track) for track in t.pin_tracks)

    # devices hug the gap rows, whose contacts keep Cnt.e to both strips
    n_top = row_low - half - rules.Cnt_e
    n_bottom = round(n_top - width_n, 6)
    p_bottom = row_high + half + rules.Cnt_e
    p_top = p_bottom + width_p
    if n_top > t.nmos_top_max + EPSILON or p_bottom < t.pmos_bottom_min - EPSILON:
        raise LayoutError(f"{name}: the gap rows leave the device strips")
    band_low = (row_low - half - rules.Cnt_d, row_low + half + rules.Cnt_d)
    band_high = (row_high - half - rules.Cnt_d, row_high + half + rules.Cnt_d)

    # spacings of the D0 and D1 crossing, the PMOS data gates one gate and Gat.b right of the NMOS ones
    q1 = pad + space - length
    p1 = q1 + length + space
    p2 = 2 * pad + space - 2 * length
    q2 = p2 + length + space

    # gates: select inverter, S, the crossing pair, Sb, n_yb
    x0 = cell.pmos_side
    nmos = Stack("nmos", width_n, [length] * 6, contacts=[True, True, False, True, False, True, True],
                 spaces={2: q1, 4: q2},
                 windows={5: (rules.Cnt_c, lane_n - wire - spacing - n_bottom)})
    low_p = lane_sb + wire + spacing - p_bottom
    pmos = Stack("pmos", width_p, [length] * 6, contacts=[True, True, False, True, False, True, True],
                 spaces={2: p1, 4: p2},
                 windows={1: (low_p, width_p - rules.Cnt_c), 3: (low_p, width_p - rules.Cnt_c),
                          5: (lane_p + wire + spacing - p_bottom, width_p - rules.Cnt_c)})
    full_top = p_top + rules.Gat_c
    full_bottom = n_bottom - rules.Gat_c
    n_geometry = cell.stack(nmos, x0, n_bottom, "MN",
                            poly_above=[full_top, full_top, band_low[1], band_low[1], full_top, full_top])
    p_geometry = cell.stack(pmos, x0, p_bottom, "MP",
                            poly_below=[full_bottom, full_bottom, band_low[0], band_low[0], full_bottom, full_bottom])
    select_inv, select, d1_n, d0_n, select_bar, inverse_gate = n_geometry.gates
    _, _, d0_p, d1_p, _, _ = p_geometry.gates
    if [n_geometry.gates[index] for index in (0, 1, 4, 5)] != [p_geometry.gates[index] for index in (0, 1, 4, 5)]:
        raise LayoutError(f"{name}: the full gates are not aligned between the stacks")

    # S: both S gates joined by a pad on the upper row, over the VDD column
    cell.poly(select_inv[0], band_high[0], select[1], band_high[1])
    s_x = p_geometry.column_centre(1)
    cell.poly_contact("S", s_x, row_high)

    # D1: one pad on each half, joined by Metal1 over the D0 jog
    d1_n_x = d1_n[1] - pad / 2
    cell.poly(d1_n[1] - pad, band_low[0], d1_n[1], band_low[1])
    cell.poly_contact("D1", d1_n_x, row_low)
    d1_p_x = d1_p[0] + pad / 2
    cell.poly(d1_p[0], band_low[0], d1_p[0] + pad, band_low[1])
    cell.poly_contact("D1", d1_p_x, row_low)
    cell.wire("D1", d1_n_x - half - rules.M1_c1, row_low - half, d1_p_x + half + rules.M1_c1, row_low + half)

    # D0: the N gate jogs left to the P gate on the lower row, its pad on the upper
    cell.poly(d0_p[0], band_low[0], d0_n[1], band_low[1])
    cell.poly(d0_p[0], band_low[0], d0_p[0] + pad, band_high[1])
    d0_x = d0_p[0] + pad / 2
    cell.poly_contact("D0", d0_x, row_high)

    # Sb and n_yb gate pads on the upper row, left of their gates
    sb_x = select_bar[1] - pad / 2
    cell.poly(select_bar[1] - pad, band_high[0], select_bar[1], band_high[1])
    cell.poly_contact("n_sb", sb_x, row_high, endcaps="y")
    inverse_x = inverse_gate[1] - pad / 2
    cell.poly(inverse_gate[1] - pad, band_high[0], inverse_gate[1], band_high[1])
    cell.poly_contact("n_yb", inverse_x, row_high, endcaps="y")

    # rails: select and output sources, the mux sources under and over the lanes
    for index in (1, 5):
        cell.column("VSS", n_geometry, index, low=t.vss_y)
        cell.column("VDD", p_geometry, index, high=t.vdd_y)

    # Sb: inverter drains joined through the gap, then along the Sb lane to its gate
    left, _ = cell.column("n_sb", n_geometry, 0, endcaps="y")
    cell.column("n_sb", p_geometry, 0, endcaps="y", low=n_geometry.contacts[0][0])
    cell.wire("n_sb", left, lane_sb - wire, sb_x + half, lane_sb + wire)
    cell.wire("n_sb", sb_x - half, row_high - half - rules.M1_c1, sb_x + half, lane_sb + wire)

    # n_yb: N drain along the N lane, P drain along the P lane, joined by a bar on its gate contact
    left, _ = cell.column("n_yb", n_geometry, 3)
    cell.wire("n_yb", left, lane_n - wire, inverse_x + half, lane_n + wire)
    left, _ = cell.column("n_yb", p_geometry, 3)
    cell.wire("n_yb", left, lane_p - wire, inverse_x + half, lane_p + wire)
    cell.wire("n_yb", inverse_x - half, lane_n - wire, inverse_x + half, lane_p + wire)

    # Y: output drains joined through the gap
    y_left, _ = cell.column("Y", n_geometry, 6, endcaps="y")
    cell.column("Y", p_geometry, 6, endcaps="y", low=n_geometry.contacts[6][0])

    # pins: S and D0 on the upper row, D1 on the lower, Y on the last Metal2 track
    via = rules.V1_a / 2 + rules.V1_c
    s_tracks = [t.m2_track_x(1), t.m2_track_x(2)]
    cell.landing("S", s_tracks[0], row_high, along="y")
    cell.landing("S", s_tracks[1], row_high)
    cell.wire("S", s_tracks[0], row_high - via, s_tracks[1], row_high + via)
    cell.pin("S", s_tracks[0], row_high)

    data_tracks = [t.m2_track_x(3), t.m2_track_x(4)]
    for track in data_tracks:
        cell.landing("D0", track, row_high)
        cell.landing("D1", track, row_low)
    cell.wire("D0", data_tracks[0], row_high - via, data_tracks[1], row_high + via)
    cell.pin("D0", data_tracks[0], row_high)
    cell.pin("D1", data_tracks[0], row_low)

    y_track = t.m2_track_x(spec.sites - 1)
    cell.landing("Y", y_track, row_high)
    cell.wire("Y", y_left, row_high - via, y_track, row_high + via)
    cell.pin("Y", y_track, row_high)
    return cell.finish()
