# Filler cells

from kadensemux import catalog
from kadensemux.cells.row import RowCell


def build(layout, name, template=None):
    cell = RowCell(layout, catalog.get(name), template)
    cell.frame()
    return cell.finish()
