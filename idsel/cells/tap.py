# ----------------------------------------------------------------------
# tap.py  Well and substrate tie cell
# ----------------------------------------------------------------------

from idsel.kit import RULES
from idsel.layout import CellLayout


def draw(cell, run_folder):
    layout = CellLayout(cell.name, cell.sites)
    template = layout.template
    endcap = RULES["M1.c1"]
    contact = RULES["Cnt.a"]

    # Draw pSD only in strips along the sides. The N+ tie needs NWell
    # without pSD, and the strips keep pSD.c for a neighbour's P+Activ.
    layout.template_bands(nwell_overhang=template.tap_nwell_overhang, psd=False)
    strip_top = template.height + template.psd_overhang
    layout.band("pSD", 0, template.psd_bottom, template.psd_strip, strip_top)
    layout.band("pSD", layout.width - template.psd_strip, template.psd_bottom, layout.width, strip_top)

    # Join the strips across the top edge. Two taps in rows that share VDD,
    # set a few sites apart, would otherwise meet strip corner to strip
    # corner in a neck under pSD.a.
    layout.band("pSD", *template.tap_psd_bar)
    layout.rails()

    # N+ tie to VDD, two contacts
    left, bottom, right, top = template.ntie_box
    layout.rect("Activ", left, bottom, right, top)
    middle = (bottom + top) / 2
    first = left + RULES["Cnt.c"] + contact / 2
    second = right - RULES["Cnt.c"] - contact / 2
    layout.contact(first, middle)
    layout.contact(second, middle)
    layout.metal("VDD", first - contact / 2 - endcap, middle - contact / 2 - endcap,
                 second + contact / 2 + endcap, template.height)

    # P+ tie to VSS, one contact
    layout.rect("pSD", *template.ptie_psd_box)
    left, bottom, right, top = template.ptie_box
    layout.rect("Activ", left, bottom, right, top)
    centre, middle = (left + right) / 2, (bottom + top) / 2
    layout.contact(centre, middle)
    layout.metal("VSS", centre - contact / 2 - endcap, 0, centre + contact / 2 + endcap,
                 middle + contact / 2 + endcap)

    return layout.finish(cell.ports)
