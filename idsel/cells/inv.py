# ----------------------------------------------------------------------
# inv.py  Inverter of one PMOS and one NMOS finger
# ----------------------------------------------------------------------

import math

from idsel.devices import generate
from idsel.kit import RULES
from idsel.layout import CellLayout
from idsel.template import GRID, METAL1_PITCH, METAL2_PITCH


def draw(cell, run_folder):
    layout = CellLayout(cell.name, cell.sites)
    template = layout.template
    nmos = cell.device("XMN")
    pmos = cell.device("XMP")
    gds = generate([nmos, pmos], run_folder)

    # NMOS below, PMOS above
    lower = layout.place(gds[nmos], template.activ_keepout, template.nmos_bottom)
    upper = layout.place(gds[pmos], template.activ_keepout, template.pmos_top - pmos.width)
    nmos_source, nmos_drain = lower.pads
    pmos_source, pmos_drain = upper.pads
    gate_left = lower.gates[0][0]

    # sources to the rails
    layout.template_bands()
    layout.rails()
    layout.metal("VSS", nmos_source[0], 0, nmos_source[2], nmos_source[3])
    layout.metal("VDD", pmos_source[0], pmos_source[1], pmos_source[2], template.height)

    # The drains stand between two Metal2 tracks, so the output strip is
    # centred on the inner one and overlaps their pads. A Via1 then lands
    # anywhere along it with V1.c1 of Metal1 beyond its cut on every side.
    landing = RULES["V1.a"] / 2 + RULES["V1.c1"]
    output_x = 2 * METAL2_PITCH
    layout.metal("Y", *nmos_drain)
    layout.metal("Y", *pmos_drain)
    layout.metal("Y", output_x - landing, nmos_drain[1], output_x + landing, pmos_drain[3])
    layout.label("Y", output_x, 6 * METAL1_PITCH)

    # The gates join on a neck along the column's left edge, away from the
    # output strip, and the input contact sits on the Metal2 track left of it.
    neck = RULES["Gat.a"]
    layout.rect("GatPoly", gate_left, lower.activ[3], gate_left + neck, upper.activ[1])
    input_x = METAL2_PITCH
    input_y = 4 * METAL1_PITCH
    layout.poly_contact(input_x, input_y)

    # The landing alone is under M1.d, so the pad grows toward the free
    # left edge.
    width = max(2 * landing, math.ceil(RULES["M1.d"] / (2 * landing) / GRID - 1e-6) * GRID)
    layout.metal("A", round(input_x + landing - width, 3), input_y - landing,
                 input_x + landing, input_y + landing)
    layout.label("A", input_x, input_y)

    return layout.finish(cell.ports)
