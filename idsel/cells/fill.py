# ----------------------------------------------------------------------
# fill.py  Spacer cells carrying the template's bands
# ----------------------------------------------------------------------

from idsel.layout import CellLayout


def draw(name, run_folder, sites):
    cell = CellLayout(name, sites)
    cell.template_bands()
    cell.rails()
    return cell.finish(["VDD", "VSS"])
