# ----------------------------------------------------------------------
# fill.py  Spacer cells carrying the template's bands
# ----------------------------------------------------------------------

from idsel.layout import CellLayout


def draw(cell, run_folder):
    layout = CellLayout(cell.name, cell.sites)
    layout.template_bands()
    layout.rails()
    return layout.finish(cell.ports)
