# ----------------------------------------------------------------------
# inv.py  Inverter of one PMOS and one NMOS finger
# ----------------------------------------------------------------------

from idsel.devices import generate
from idsel.kit import RULES
from idsel.layout import CellLayout
from idsel.template import METAL1_PITCH, METAL2_PITCH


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
    gate_left, _, gate_right, _ = lower.gates[0]

    # sources to the rails
    layout.template_bands()
    layout.rails()
    layout.metal("VSS", nmos_source[0], 0, nmos_source[2], nmos_source[3])
    layout.metal("VDD", pmos_source[0], pmos_source[1], pmos_source[2], template.height)

    # Widen the output strip under the Metal2 track, so that a Via1 lands
    # there with V1.c1 of Metal1 beyond its cut on every side.
    contact = RULES["Cnt.a"]
    endcap = RULES["M1.c1"]
    via = RULES["V1.a"]
    enclosure = RULES["V1.c1"]
    track_y = 6 * METAL1_PITCH
    track_x = 2 * METAL2_PITCH
    layout.metal("Y", nmos_drain[0], nmos_drain[1], nmos_drain[2], pmos_drain[3])
    layout.metal("Y", track_x - via / 2 - enclosure, track_y - via / 2 - enclosure,
                 nmos_drain[2], track_y + via / 2 + enclosure)
    layout.label("Y", track_x, track_y)

    # gate bridge and input contact
    layout.rect("GatPoly", gate_left, lower.activ[3], gate_right, upper.activ[1])
    input_y = 4 * METAL1_PITCH
    contact_x = gate_left + RULES["Cnt.d"] + contact / 2
    layout.contact(contact_x, input_y)
    input_x = METAL2_PITCH
    layout.metal("A", input_x - via / 2 - enclosure, input_y - contact / 2 - endcap,
                 contact_x + contact / 2 + endcap, input_y + contact / 2 + endcap)
    layout.label("A", input_x, input_y)

    return layout.finish(cell.ports)
