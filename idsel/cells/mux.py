# ----------------------------------------------------------------------
# mux.py  2:1 multiplexer with a transmission-gate selector
# ----------------------------------------------------------------------

from idsel.cells.chains import LEFT, RIGHT, Chains, snap
from idsel.layout import LayoutError
from idsel.template import METAL1_PITCH, METAL2_PITCH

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


def draw(cell, run_folder):
    chains = Chains(cell, [name for chain in CHAINS for pair in chain for name in pair], run_folder)
    layout, template, track = chains.layout, chains.template, chains.track
    half, endcap, space, poly = chains.half, chains.endcap, chains.space, chains.poly
    narrow, landing = chains.narrow, chains.landing
    pad, gate, ends = chains.pad, chains.gate, chains.ends

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    # The output chain stands as far right as its X drain can stand centred
    # on a Metal2 track. SB runs on T2 and SS on T4, and T3 between them
    # carries the S and A0 pins and XB.
    x_track = chains.place_rows(CHAINS)

    # ------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------

    def pin_bar(net, number, contact_x, low, high):
        """A pin on a track over the two neighbouring Metal2 tracks that need the shortest bar.

        The bar keeps between x = low and high and takes in the contact at
        contact_x, and its label lies on the first landing."""
        best = chains.landing_pair(low, high, *ends(contact_x))
        if best is None:
            raise LayoutError(f"{cell.name}: pin {net} lands on fewer than two Metal2 tracks "
                              f"between x = {low:.3f} and {high:.3f}")
        index, left, right = best
        y = track[number]
        layout.metal(net, left, snap(y - landing), right, snap(y + landing))
        layout.label(net, snap(index * METAL2_PITCH), y)
        return left, right

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    for name, side in (("XSSN", RIGHT), ("XSBN", RIGHT), ("XA1N", RIGHT)):
        chains.rail_pad("VSS", pad(name, side))
    for name, side in (("XSSP", RIGHT), ("XSBP", RIGHT), ("XA1P", RIGHT)):
        chains.rail_pad("VDD", pad(name, side))

    # ------------------------------------------------------------------
    # Gate columns
    # ------------------------------------------------------------------

    for nmos, pmos in (("XSSN", "XSSP"), ("XSBN", "XSBP"), ("XA0N", "XA0P"), ("XA1N", "XA1P")):
        chains.full_column(nmos, pmos)

    # The output gate runs beside the X strip, so it crosses the gap on a
    # neck along its far edge.
    chains.narrow_column("XXN", "XXP", LEFT)

    # SB on T2 and SS on T4 open one device of each selector gate
    selector_0 = chains.split_column("XT0N", "XT0P", 2, 4)
    selector_1 = chains.split_column("XT1N", "XT1P", 4, 2)

    # ------------------------------------------------------------------
    # Select inverters
    # ------------------------------------------------------------------

    # SS drains joined by a strip along the left edge, on T4 to the
    # selector gates
    ss_nmos, ss_pmos = pad("XSSN", LEFT), pad("XSSP", LEFT)
    layout.metal("SS", ss_nmos[0], ss_nmos[1], ss_nmos[2], ss_pmos[3])
    chains.line("SS", 4, ss_nmos[0], ends(selector_1[0])[1])

    # SB joins its halves on a jumper beside its drains rather than through
    # the SS inverter's gate, because a return on T5 would run along SS on
    # T4, and the two switch in opposite senses. The gate contact keeps
    # M1.b to the SS strip.
    sb_nmos, sb_pmos = pad("XSBN", LEFT), pad("XSBP", LEFT)
    sb_x = snap(ss_nmos[2] + space + half + endcap)
    if sb_x + poly / 2 > gate("XSSN")[2] + 1e-6:
        raise LayoutError(f"{cell.name}: the SB contact does not fit on the SS inverter's gate")
    chains.gate_contact("XSSN", 2, sb_x)
    sb_jumper = chains.jumper_between(gate("XSSN")[2], gate("XSBN")[0])
    chains.crossing(sb_jumper, 2, 5)
    chains.rise("SB", sb_nmos, 2)
    chains.rise("SB", sb_pmos, 5)
    chains.line("SB", 2, ends(sb_x)[0], ends(selector_1[1])[1])
    chains.line("SB", 5, ends(sb_jumper)[0], sb_pmos[2])

    # ------------------------------------------------------------------
    # Selector
    # ------------------------------------------------------------------

    a0b_x = chains.jumper_between(gate("XA0N")[2], min(gate("XT0N")[0], selector_0[0] - poly / 2))
    chains.join_gap("A0B", ("XA0N", "XA0P"), ("XT0N", "XT0P"), a0b_x)

    # XB crosses SB and SS on a jumper between the selector gates and runs
    # on T3 to the output gate.
    xb_x = chains.jumper_between(max(gate("XT0N")[2], selector_0[1] + poly / 2),
                                 min(gate("XT1N")[0], selector_1[0] - poly / 2))
    chains.join_gap("XB", ("XT0N", "XT0P"), ("XT1N", "XT1P"), xb_x, 3)

    # S and A0 pins on T3 between SB and SS, left of XB
    s_x = chains.gate_contact("XSBN", 3)
    s_bar = pin_bar("S", 3, s_x, template.metal1_keepout, ends(xb_x)[0] - space)
    a0_x = chains.gate_contact("XA0N", 3)
    pin_bar("A0", 3, a0_x, s_bar[1] + space, ends(xb_x)[0] - space)

    a1b_x = chains.jumper_between(max(gate("XT1N")[2], selector_1[1] + poly / 2), gate("XA1N")[0])
    chains.join_gap("A1B", ("XT1N", "XT1P"), ("XA1N", "XA1P"), a1b_x)

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    # X drains joined by a strip centred on a Metal2 track. The XB contact
    # keeps M1.b to the strip, and the A1 pin takes T2, which SB has left.
    strip = chains.centred_strip("X", pad("XXN", RIGHT), pad("XXP", RIGHT), x_track)
    layout.label("X", x_track, 6 * METAL1_PITCH)

    xb_gate = chains.gate_contact("XXN", 3, strip[0] - space - half - endcap)
    if xb_gate - poly / 2 > gate("XXN")[0] + narrow + 1e-6:
        raise LayoutError(f"{cell.name}: the XB contact misses the output gate's neck")
    chains.line("XB", 3, ends(xb_x)[0], ends(xb_gate)[1])

    a1_x = chains.gate_contact("XA1N", 2)
    pin_bar("A1", 2, a1_x, ends(a1b_x)[1] + space, strip[0] - space)

    # Second X landing on T4 on the track left of the strip
    x_left = snap(x_track - METAL2_PITCH - landing)
    layout.metal("X", x_left, snap(track[4] - landing), strip[1], snap(track[4] + landing))

    return layout.finish(cell.ports)
