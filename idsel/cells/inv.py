# ----------------------------------------------------------------------
# inv.py  Inverter of one PMOS and one NMOS finger
# ----------------------------------------------------------------------

from idsel.devices import Device, generate
from idsel.layout import CellLayout
from idsel.template import RULES, METAL1_PITCH, METAL2_PITCH


def draw(name, run_folder, wn, wp):
    cell = CellLayout(name, 3)
    t = cell.template
    nmos = Device("sg13_hv_nmos", wn, t.gate_length)
    pmos = Device("sg13_hv_pmos", wp, t.gate_length)
    gds = generate([nmos, pmos], run_folder)

    # devices, NMOS on the VSS side and PMOS on the VDD side
    n = cell.place(gds[nmos], t.activ_keepout, t.nmos_bottom)
    p = cell.place(gds[pmos], t.activ_keepout, t.pmos_top - wp)
    n_source, n_drain = n.pads
    p_source, p_drain = p.pads
    gate_left, _, gate_right, _ = n.gates[0]

    # sources to the rails
    cell.template_bands()
    cell.rails()
    cell.metal("VSS", n_source[0], 0, n_source[2], n_source[3])
    cell.metal("VDD", p_source[0], p_source[1], p_source[2], t.height)

    # output strip joining the drains, widened under the Metal2 track
    cut = RULES["Cnt.a"]
    via = 0.19
    enclosure = 0.05
    track_y = 6 * METAL1_PITCH
    track_x = 2 * METAL2_PITCH
    cell.metal("Y", n_drain[0], n_drain[1], n_drain[2], p_drain[3])
    cell.metal("Y", track_x - via / 2 - enclosure, track_y - via / 2 - enclosure,
               n_drain[2], track_y + via / 2 + enclosure)
    cell.label("Y", track_x, track_y)

    # gate poly bridge and the input contact
    cell.rect("GatPoly", gate_left, n.activ[3], gate_right, p.activ[1])
    input_y = 4 * METAL1_PITCH
    contact_x = gate_left + RULES["Cnt.d"] + cut / 2
    cell.contact(contact_x, input_y)
    input_x = METAL2_PITCH
    cell.metal("A", input_x - via / 2 - enclosure, input_y - cut / 2 - enclosure,
               contact_x + cut / 2 + enclosure, input_y + cut / 2 + enclosure)
    cell.label("A", input_x, input_y)

    return cell.finish(["A", "Y", "VDD", "VSS"])
