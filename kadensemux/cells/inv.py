# Inverter family

from kadensemux import catalog, rules
from kadensemux.cells.row import RowCell
from kadensemux.pcells import Stack, stack_geometry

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

    track = t.m1_track_y(t.pin_tracks[len(t.pin_tracks) // 2])
    half_contact = rules.Cnt_a / 2
    half_via = rules.V1_a / 2
    nmos = Stack("nmos", sizes["MN"]["w"], [sizes["MN"]["l"]])
    pmos = Stack("pmos", sizes["MP"]["w"], [sizes["MP"]["l"]])
    nmos_shape, _ = stack_geometry(nmos)
    pmos_shape, _ = stack_geometry(pmos)

    # A pad on the middle pin track, between the two devices
    pad_low = track - half_contact - rules.M1_c1
    pad_high = track + half_contact + rules.M1_c1

    # place the NMOS under its strip top and clear of the A pad's Metal1
    nmos_top_contact = nmos_shape.contacts[0][-1] + rules.Cnt_a
    nmos_y = min(t.nmos_top_max - nmos_shape.diffusion[3],
                 pad_low - rules.M1_b - nmos_top_contact)

    # place the PMOS over its strip bottom, the gate contact and the A pad
    pmos_y = max(t.pmos_bottom_min,
                 track + half_contact + rules.Cnt_e,
                 track + half_contact + rules.Cnt_d + rules.Gat_d,
                 pad_high + rules.M1_b - pmos_shape.contacts[0][0])

    x0 = cell.pmos_side
    nmos_geometry = cell.stack(nmos, x0, nmos_y, "MN", poly_above=[pmos_y + rules.Gat_c])
    pmos_geometry = cell.stack(pmos, x0, pmos_y, "MP", poly_below=[nmos_geometry.active[3]])
    gate = nmos_geometry.gates[0]

    # sources to the rails
    cell.column("VSS", nmos_geometry, 0, low=t.vss_y)
    cell.column("VDD", pmos_geometry, 0, high=t.vdd_y)

    # drains joined into Y
    drain_left, drain_right = nmos_geometry.columns[1]
    cell.wire("Y", drain_left - rules.M1_c1, nmos_geometry.contacts[1][0],
              drain_right + rules.M1_c1, pmos_geometry.contacts[1][-1] + rules.Cnt_a)

    # land Y on the last Metal2 track
    y_track = t.m2_track_x(spec.sites - 1)
    cell.wire("Y", drain_left, track - half_via - rules.V1_c,
              y_track + half_via + rules.V1_c1, track + half_via + rules.V1_c)
    cell.pin("Y", (drain_left + drain_right) / 2, track)

    # gate contact for A, M1.b clear of the drain Metal1
    contact_x = drain_left - rules.M1_c1 - rules.M1_b - half_contact
    cell.gate_contact("A", contact_x, track, gate)

    # land A on the first Metal2 track
    a_track = t.m2_track_x(0)
    cell.wire("A", a_track - half_via - rules.V1_c1, pad_low, contact_x + half_contact, pad_high)
    cell.pin("A", a_track, track)
    return cell.finish()
