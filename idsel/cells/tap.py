# ----------------------------------------------------------------------
# tap.py  Well and substrate tie cell
# ----------------------------------------------------------------------

from idsel.layout import CellLayout
from idsel.template import RULES


def draw(name, run_folder):
    cell = CellLayout(name, 3)
    t = cell.template
    endcap = 0.05
    cut = RULES["Cnt.a"]

    # bands; pSD only in strips, so the N+ tie sits in NWell without it
    cell.template_bands(nwell_overhang=t.tap_nwell_overhang, psd=False)
    cell.band("pSD", 0, t.psd_bottom, t.psd_strip, t.height + t.psd_overhang)
    cell.band("pSD", cell.width - t.psd_strip, t.psd_bottom, cell.width, t.height + t.psd_overhang)
    cell.rails()

    # N+ tie to VDD, two contacts
    x0, y0, x1, y1 = t.ntie_box
    cell.rect("Activ", x0, y0, x1, y1)
    middle = (y0 + y1) / 2
    left = x0 + RULES["Cnt.c"] + cut / 2
    right = x1 - RULES["Cnt.c"] - cut / 2
    cell.contact(left, middle)
    cell.contact(right, middle)
    cell.metal("VDD", left - cut / 2 - endcap, middle - cut / 2 - endcap,
               right + cut / 2 + endcap, t.height)

    # P+ tie to VSS, one contact
    x0, y0, x1, y1 = t.ptie_psd_box
    cell.rect("pSD", x0, y0, x1, y1)
    x0, y0, x1, y1 = t.ptie_box
    cell.rect("Activ", x0, y0, x1, y1)
    centre, middle = (x0 + x1) / 2, (y0 + y1) / 2
    cell.contact(centre, middle)
    cell.metal("VSS", centre - cut / 2 - endcap, 0, centre + cut / 2 + endcap, middle + cut / 2 + endcap)

    return cell.finish(["VDD", "VSS"])
