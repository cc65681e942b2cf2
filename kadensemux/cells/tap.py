# Well and substrate tie cell

from kadensemux import catalog, rules
from kadensemux.cells.row import RowCell
from kadensemux.pcells import contact_row


def build(layout, name="TAP", template=None):
    spec = catalog.get(name)
    cell = RowCell(layout, spec, template)
    t = cell.template

    # the ntap must stay N+, so the TAP draws no pSD strip of its own
    cell.frame(nwell=True, psd=False)
    middle = cell.width / 2
    half = rules.Cnt_a / 2

    # The ntap keeps NW.e to the NWell edge and to the cell sides, where the
    # NWell ends at a row end. Its top keeps pSD.d1 to the pSD strip of the
    # flipped row above, which reaches down past the top edge.
    ntap_bottom = t.nwell_edge_y + rules.NW_e
    ntap_top = 2 * t.site_height - t.psd_top_y - rules.pSD_d1
    ntap_side = max(rules.NW_e, rules.pSD_d1, t.side_activ)

    # ntap strapped to VDD
    cell.draw.rect("Activ", ntap_side, ntap_bottom, cell.width - ntap_side, ntap_top)
    rows = contact_row(ntap_bottom, ntap_top)
    for y in rows:
        cell.draw.rect("Cont", middle - half, y, middle + half, y + rules.Cnt_a)
    cell.column_metal("VDD", middle - half, middle + half, rows, high=t.vdd_y)

    # The ptap pSD stays half of pSD.b in from the sides and the bottom edge,
    # because a TAP of the next row may sit one site aside; a first TAP that
    # drew it to the bottom edge failed pSD.a in abutment. Its top keeps pSD.b
    # to the PMOS pSD strip.
    psd_margin = rules.pSD_b / 2
    psd_top = t.psd_edge_y - rules.pSD_b

    # ptap under its own pSD, strapped to VSS
    bottom = psd_margin + rules.pSD_c1
    top = psd_top - rules.pSD_c1
    width = 2 * rules.Cnt_c + rules.Cnt_a
    cell.draw.rect("Activ", middle - width / 2, bottom, middle + width / 2, top)
    cell.draw.rect("pSD", psd_margin, psd_margin, cell.width - psd_margin, psd_top)
    rows = contact_row(bottom, top)
    for y in rows:
        cell.draw.rect("Cont", middle - half, y, middle + half, y + rules.Cnt_a)
    cell.column_metal("VSS", middle - half, middle + half, rows, low=t.vss_y)
    return cell.finish()
