# ----------------------------------------------------------------------
# mux.py  2:1 multiplexer with a transmission-gate selector
# ----------------------------------------------------------------------

import math

from idsel.devices import generate
from idsel.kit import RULES
from idsel.layout import CellLayout, LayoutError
from idsel.template import GRID, METAL1_PITCH, METAL2_PITCH

# Gate columns from left to right as (NMOS, PMOS) of the schematic. The
# columns of one chain share diffusion, and the chains stand Act.b apart.
# A0B, XB and A1B join their NMOS and PMOS halves on jumpers between
# chains, so that SB, SS and XB pass them on the tracks between the rows.
CHAINS = (
    (("XSSN", "XSSP"),),
    (("XSBN", "XSBP"), ("XA0N", "XA0P")),
    (("XT0N", "XT0P"),),
    (("XT1N", "XT1P"),),
    (("XA1N", "XA1P"), ("XXN",  "XXP")),
)

LEFT, RIGHT = 0, 1


def _snap(value):
    return round(round(value / GRID) * GRID, 3)


def draw(cell, run_folder):
    layout = CellLayout(cell.name, cell.sites)
    template = layout.template
    names = [name for chain in CHAINS for pair in chain for name in pair]
    devices = {name: cell.device(name) for name in names}
    gds = generate(list(devices.values()), run_folder)

    contact = RULES["Cnt.a"]
    half    = contact / 2
    endcap  = RULES["M1.c1"]
    space   = RULES["M1.b"]
    poly    = contact + 2 * RULES["Cnt.d"]
    narrow  = RULES["Gat.a"]
    landing = RULES["V1.a"] / 2 + RULES["V1.c1"]
    pitch   = template.gate_length + 2 * RULES["Cnt.f"] + contact

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    placed = {}

    def place_chain(chain, left):
        for index, (nmos, pmos) in enumerate(chain):
            x = _snap(left + index * pitch)
            placed[nmos] = layout.place(gds[devices[nmos]], x, template.nmos_bottom)
            placed[pmos] = layout.place(gds[devices[pmos]], x, template.pmos_bottom)
        return max(placed[name].activ[2] for pair in chain for name in pair)

    # The output chain stands as far right as its X drain can stand centred
    # on a Metal2 track.
    left = template.activ_keepout
    for chain in CHAINS[:-1]:
        left = place_chain(chain, left) + RULES["Act.b"]
    first = placed[CHAINS[0][0][0]].activ
    last = CHAINS[-1]
    drain = RULES["Cnt.c"] + half
    x_track = _snap(math.floor((layout.width - template.activ_keepout - drain) / METAL2_PITCH + 1e-6)
                    * METAL2_PITCH)
    start = _snap(x_track + drain - (len(last) - 1) * pitch - (first[2] - first[0]))
    if start < left - 1e-6:
        raise LayoutError(f"{cell.name}: {cell.sites} sites are too narrow for the diffusion chains")
    place_chain(last, start)

    layout.template_bands()
    layout.rails()

    def pad(name, side):
        return placed[name].pads[side]

    def gate(name):
        return placed[name].gates[0]

    def centre(name):
        box = gate(name)
        return _snap((box[0] + box[2]) / 2)

    # Horizontal tracks between the rows. T1 and T5 hold the lowest and
    # highest poly contacts that keep Cnt.e to the Activ bands. SB runs on
    # T2 and SS on T4, and T3 between them carries the S and A0 pins and XB.
    nmos_top = max(placed[pair[0]].activ[3] for chain in CHAINS for pair in chain)
    pmos_bottom = min(placed[pair[1]].activ[1] for chain in CHAINS for pair in chain)
    track = {1: _snap(nmos_top + RULES["Cnt.e"] + half)}
    track[2] = _snap(track[1] + contact + space)
    track[3] = _snap(track[2] + half + space + landing)
    track[4] = _snap(track[3] + landing + space + half)
    track[5] = _snap(pmos_bottom - RULES["Cnt.e"] - half)
    if track[5] - track[4] < contact + space - 1e-6:
        raise LayoutError(f"{cell.name}: the gap between the device rows holds no five tracks")

    # ------------------------------------------------------------------
    # Drawing aids
    # ------------------------------------------------------------------

    def line(net, number, start, end):
        y = track[number]
        layout.metal(net, start, y - half, end, y + half)

    def ends(x):
        """Edges of a Metal1 line ending on a contact at x, endcap included."""
        return _snap(x - half - endcap), _snap(x + half + endcap)

    def rise(net, box, number):
        """Extend an NMOS pad up to a track, or a PMOS pad down to it."""
        y = track[number]
        if y > box[3]:
            layout.metal(net, box[0], box[1], box[2], y + half)
        else:
            layout.metal(net, box[0], y - half, box[2], box[3])

    def bridge(net, first, second):
        layout.metal(net, first[0], max(first[1], second[1]), second[2], min(first[3], second[3]))

    def neck(x, bottom, top):
        layout.rect("GatPoly", x - narrow / 2, bottom, x + narrow / 2, top)

    def full_column(nmos, pmos):
        box = gate(nmos)
        layout.rect("GatPoly", box[0], placed[nmos].activ[3], box[2], placed[pmos].activ[1])

    def narrow_column(nmos, pmos, side):
        """Join two gates on a neck along one edge, away from the drain strip on the other."""
        box = gate(nmos)
        x = box[0] + narrow / 2 if side == LEFT else box[2] - narrow / 2
        neck(_snap(x), placed[nmos].activ[3], placed[pmos].activ[1])

    def gate_contact(name, number, x=None):
        x = centre(name) if x is None else _snap(x)
        layout.poly_contact(x, track[number])
        return x

    def split_column(nmos, pmos, nmos_track, pmos_track):
        """Carry the NMOS gate up to its track and the PMOS gate down to its own.

        Where the NMOS track lies higher, the two stubs pass each other.
        They then stand on the column's left and right, and each passes on
        a neck along its outer edge."""
        low, high = placed[nmos].activ[3] + RULES["Gat.d"], placed[pmos].activ[1] - RULES["Gat.d"]
        if track[nmos_track] < track[pmos_track]:
            x = centre(nmos)
            layout.rect("GatPoly", x - poly / 2, low, x + poly / 2, track[nmos_track] + poly / 2)
            layout.rect("GatPoly", x - poly / 2, track[pmos_track] - poly / 2, x + poly / 2, high)
            layout.poly_contact(x, track[nmos_track])
            layout.poly_contact(x, track[pmos_track])
            return x, x

        offset, spread = _snap((RULES["Gat.b"] + poly) / 2), _snap((poly - narrow) / 2)
        rising = centre(nmos) - offset
        layout.rect("GatPoly", rising - poly / 2, low, rising + poly / 2, low + poly)
        neck(rising - spread, low, track[nmos_track])
        layout.poly_contact(rising, track[nmos_track])
        falling = centre(nmos) + offset
        layout.rect("GatPoly", falling - poly / 2, high - poly, falling + poly / 2, high)
        neck(falling + spread, track[pmos_track], high)
        layout.poly_contact(falling, track[pmos_track])
        return rising, falling

    def jumper_between(left_edge, right_edge):
        low = left_edge + RULES["Gat.b"] + poly / 2
        high = right_edge - RULES["Gat.b"] - poly / 2
        if high < low - 1e-6:
            raise LayoutError(f"{cell.name}: no room for a jumper between x = {left_edge} and {right_edge}")
        return _snap((low + high) / 2)

    def jumper(net, x, nmos_pads, pmos_pads, *numbers):
        """Join a net's NMOS and PMOS pads on a GatPoly bar, with contacts on T1, T5 and any track named."""
        neck(x, track[1], track[5])
        for number in (1, 5, *numbers):
            layout.poly_contact(x, track[number])
        left, right = ends(x)
        layout.metal(net, left, min(box[3] for box in nmos_pads), right, track[1] + half)
        layout.metal(net, left, track[5] - half, right, max(box[1] for box in pmos_pads))

    def pin_bar(net, number, contact_x, low, high):
        """A pin on a track over two neighbouring Metal2 tracks, the pair that needs the shortest bar.

        The bar keeps between x = low and high and takes in the contact at
        contact_x, and its label lies on the first landing."""
        best = None
        k = math.ceil((low + landing) / METAL2_PITCH - 1e-6)
        while (k + 1) * METAL2_PITCH + landing <= high + 1e-6:
            left = min(_snap(k * METAL2_PITCH - landing), ends(contact_x)[0])
            right = max(_snap((k + 1) * METAL2_PITCH + landing), ends(contact_x)[1])
            if best is None or right - left < best[2] - best[1] - 1e-6:
                best = (_snap(k * METAL2_PITCH), left, right)
            k += 1
        if best is None:
            raise LayoutError(f"{cell.name}: pin {net} lands on fewer than two Metal2 tracks "
                              f"between x = {low:.3f} and {high:.3f}")
        y = track[number]
        layout.metal(net, best[1], _snap(y - landing), best[2], _snap(y + landing))
        layout.label(net, best[0], y)
        return best[1], best[2]

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    for name, side in (("XSSN", RIGHT), ("XSBN", RIGHT), ("XA1N", RIGHT)):
        box = pad(name, side)
        layout.metal("VSS", box[0], 0, box[2], box[3])
    for name, side in (("XSSP", RIGHT), ("XSBP", RIGHT), ("XA1P", RIGHT)):
        box = pad(name, side)
        layout.metal("VDD", box[0], box[1], box[2], template.height)

    # ------------------------------------------------------------------
    # Gate columns
    # ------------------------------------------------------------------

    for nmos, pmos in (("XSSN", "XSSP"), ("XSBN", "XSBP"), ("XA0N", "XA0P"), ("XA1N", "XA1P")):
        full_column(nmos, pmos)

    # The output gate runs beside the X strip, so it crosses the gap on a
    # neck along its far edge.
    narrow_column("XXN", "XXP", LEFT)

    # SB on T2 and SS on T4 open one device of each selector gate
    selector_0 = split_column("XT0N", "XT0P", 2, 4)
    selector_1 = split_column("XT1N", "XT1P", 4, 2)

    # ------------------------------------------------------------------
    # Select inverters
    # ------------------------------------------------------------------

    # SS drains joined by a strip along the left edge, on T4 to the
    # selector gates
    ss_nmos, ss_pmos = pad("XSSN", LEFT), pad("XSSP", LEFT)
    layout.metal("SS", ss_nmos[0], ss_nmos[1], ss_nmos[2], ss_pmos[3])
    line("SS", 4, ss_nmos[0], ends(selector_1[0])[1])

    # SB joins its halves on a jumper beside its drains rather than through
    # the SS inverter's gate, because a return on T5 would run along SS on
    # T4, and the two switch in opposite senses. The gate contact keeps
    # M1.b to the SS strip.
    sb_nmos, sb_pmos = pad("XSBN", LEFT), pad("XSBP", LEFT)
    sb_x = _snap(ss_nmos[2] + space + half + endcap)
    if sb_x + poly / 2 > gate("XSSN")[2] + 1e-6:
        raise LayoutError(f"{cell.name}: the SB contact does not fit on the SS inverter's gate")
    gate_contact("XSSN", 2, sb_x)
    sb_jumper = jumper_between(gate("XSSN")[2], gate("XSBN")[0])
    neck(sb_jumper, track[2], track[5])
    layout.poly_contact(sb_jumper, track[2])
    layout.poly_contact(sb_jumper, track[5])
    rise("SB", sb_nmos, 2)
    rise("SB", sb_pmos, 5)
    line("SB", 2, ends(sb_x)[0], ends(selector_1[1])[1])
    line("SB", 5, ends(sb_jumper)[0], sb_pmos[2])

    # ------------------------------------------------------------------
    # Selector
    # ------------------------------------------------------------------

    a0b_nmos = (pad("XA0N", RIGHT), pad("XT0N", LEFT))
    a0b_pmos = (pad("XA0P", RIGHT), pad("XT0P", LEFT))
    bridge("A0B", *a0b_nmos)
    bridge("A0B", *a0b_pmos)
    jumper("A0B", jumper_between(gate("XA0N")[2], min(gate("XT0N")[0], selector_0[0] - poly / 2)),
           a0b_nmos, a0b_pmos)

    # XB crosses SB and SS on a jumper between the selector gates and runs
    # on T3 to the output gate.
    xb_nmos = (pad("XT0N", RIGHT), pad("XT1N", LEFT))
    xb_pmos = (pad("XT0P", RIGHT), pad("XT1P", LEFT))
    bridge("XB", *xb_nmos)
    bridge("XB", *xb_pmos)
    xb_x = jumper_between(max(gate("XT0N")[2], selector_0[1] + poly / 2),
                          min(gate("XT1N")[0], selector_1[0] - poly / 2))
    jumper("XB", xb_x, xb_nmos, xb_pmos, 3)

    # S and A0 pins on T3 between SB and SS, left of XB
    s_x = gate_contact("XSBN", 3)
    s_bar = pin_bar("S", 3, s_x, template.metal1_keepout, ends(xb_x)[0] - space)
    a0_x = gate_contact("XA0N", 3)
    pin_bar("A0", 3, a0_x, s_bar[1] + space, ends(xb_x)[0] - space)

    a1b_nmos = (pad("XT1N", RIGHT), pad("XA1N", LEFT))
    a1b_pmos = (pad("XT1P", RIGHT), pad("XA1P", LEFT))
    bridge("A1B", *a1b_nmos)
    bridge("A1B", *a1b_pmos)
    a1b_x = jumper_between(max(gate("XT1N")[2], selector_1[1] + poly / 2), gate("XA1N")[0])
    jumper("A1B", a1b_x, a1b_nmos, a1b_pmos)

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    # X drains joined by a strip centred on a Metal2 track. The XB contact
    # keeps M1.b to the strip, and the A1 pin takes T2, which SB has left.
    x_nmos, x_pmos = pad("XXN", RIGHT), pad("XXP", RIGHT)
    if abs((x_nmos[0] + x_nmos[2]) / 2 - x_track) > 1e-6:
        raise LayoutError(f"{cell.name}: the X drain is not centred on the Metal2 track at x = {x_track}")
    strip = (_snap(x_track - landing), _snap(x_track + landing))
    layout.metal("X", strip[0], x_nmos[1], strip[1], x_pmos[3])
    layout.label("X", x_track, 6 * METAL1_PITCH)

    xb_gate = gate_contact("XXN", 3, strip[0] - space - half - endcap)
    if xb_gate - poly / 2 > gate("XXN")[0] + narrow + 1e-6:
        raise LayoutError(f"{cell.name}: the XB contact misses the output gate's neck")
    line("XB", 3, ends(xb_x)[0], ends(xb_gate)[1])

    a1_x = gate_contact("XA1N", 2)
    pin_bar("A1", 2, a1_x, ends(a1b_x)[1] + space, strip[0] - space)

    # Second X landing on T4 on the track left of the strip
    x_left = _snap(x_track - METAL2_PITCH - landing)
    layout.metal("X", x_left, _snap(track[4] - landing), strip[1], _snap(track[4] + landing))

    return layout.finish(cell.ports)
