# Inverter family

from kadensemux import catalog, rules
from kadensemux.cells.row import RowCell
from kadensemux.pcells import Stack

# Device sizes in um
SIZES = {
    "INV_X1": {
        # the kit inv_1's widths, so its delays can be set beside the kit cell's
        "MN": {"w": 0.74, "l": 0.13},
        "MP": {"w": 1.12, "l": 0.13},
    },
}


def build(layout, name, template=None):
    spec = catalog.get(name)
    sizes = SIZES[name]
    cell = RowCell(layout, spec, template)
    t = cell.template
    cell.frame()

    # devices: source column left, gate, drain column right; the active starts
    # 0.315 um in, which leaves room for the A pad and NW.c at both sides
    x0 = 0.315
    nmos = Stack("nmos", sizes["MN"]["w"], [sizes["MN"]["l"]])
    pmos = Stack("pmos", sizes["MP"]["w"], [sizes["MP"]["l"]])
    n_y = t.nmos_top_max - nmos.w
    p_y = t.pmos_bottom_min + 0.10      # room for the gate contact's Cnt.e below it
    track = t.m1_track_y(4)
    n_geo = cell.stack(nmos, x0, n_y, poly_above=[p_y + rules.Gat_c])
    p_geo = cell.stack(pmos, x0, p_y, poly_below=[n_y + nmos.w])
    gate = n_geo.gates[0]

    # sources to the rails
    sx1, sx2 = n_geo.columns[0]
    cell.column_metal("VSS", sx1, sx2, n_geo.contacts[0], low=t.vss_y)
    sx1, sx2 = p_geo.columns[0]
    cell.column_metal("VDD", sx1, sx2, p_geo.contacts[0], high=t.vdd_y)

    # drains joined into Y
    dx1, dx2 = n_geo.columns[1]
    cell.wire("Y", dx1 - rules.M1_c1, n_geo.contacts[1][0], dx2 + rules.M1_c1, p_geo.contacts[1][-1] + rules.Cnt_a)

    # Y landing on the third Metal2 track
    via = rules.V1_a / 2
    y_x = t.m2_track_x(2)
    cell.wire("Y", dx1, track - via - rules.V1_c, y_x + via + rules.V1_c1, track + via + rules.V1_c)
    cell.pin("Y", (dx1 + dx2) / 2, track)

    # A: contact left of the gate, clear of the drain column by M1.b
    cx = gate[0] - 0.10
    cell.gate_contact("A", cx, track, gate)
    a_x = t.m2_track_x(0)
    cell.wire("A", a_x - via - rules.V1_c1, track - rules.Cnt_a / 2 - rules.M1_c1,
              cx + rules.Cnt_a / 2, track + rules.Cnt_a / 2 + rules.M1_c1)
    cell.pin("A", a_x, track)
    return cell.finish()
