# Well and substrate tie cell

from kadensemux import catalog, rules
from kadensemux.cells.row import RowCell
from kadensemux.pcells import contact_row

# Tie diffusion in um, from the TAP row of the kadensemux architecture
NTAP_BOTTOM = 1.80      # NW.e 0.24 inside the NWell edge at 1.56
NTAP_TOP = 3.02         # Activ 0.34 under the top edge
NTAP_SIDE = 0.24        # NW.e where the NWell ends at a row end
PSD_SIDE = 0.155        # half of pSD.b, so two TAPs may abut
PSD_BOTTOM = 0.155      # half of pSD.b: TAPs in the next row may sit a site aside
PSD_TOP = 1.25          # pSD.b 0.31 below the PMOS pSD strip at 1.56


def build(layout, name="TAP", template=None):
    spec = catalog.get(name)
    cell = RowCell(layout, spec, template)
    t = cell.template

    # the ntap must stay N+, so the TAP draws no pSD strip of its own
    cell.frame(nwell=True, psd=False)
    middle = cell.width / 2
    half = rules.Cnt_a / 2

    # ntap strapped to VDD
    cell.draw.rect("Activ", NTAP_SIDE, NTAP_BOTTOM, cell.width - NTAP_SIDE, NTAP_TOP)
    rows = contact_row(NTAP_BOTTOM, NTAP_TOP)
    for y in rows:
        cell.draw.rect("Cont", middle - half, y, middle + half, y + rules.Cnt_a)
    cell.column_metal("VDD", middle - half, middle + half, rows, high=t.vdd_y)

    # ptap under its own pSD, strapped to VSS
    bottom = PSD_BOTTOM + rules.pSD_c1
    top = PSD_TOP - rules.pSD_c1
    width = 2 * rules.Cnt_c + rules.Cnt_a
    cell.draw.rect("Activ", middle - width / 2, bottom, middle + width / 2, top)
    cell.draw.rect("pSD", PSD_SIDE, PSD_BOTTOM, cell.width - PSD_SIDE, PSD_TOP)
    rows = contact_row(bottom, top)
    for y in rows:
        cell.draw.rect("Cont", middle - half, y, middle + half, y + rules.Cnt_a)
    cell.column_metal("VSS", middle - half, middle + half, rows, low=t.vss_y)
    return cell.finish()
