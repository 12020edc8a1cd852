# ----------------------------------------------------------------------
# dff.py  Master-slave D flip-flop with transmission gates
# ----------------------------------------------------------------------

import math

from idsel.devices import generate
from idsel.kit import RULES
from idsel.layout import CellLayout, LayoutError
from idsel.template import GRID, METAL2_PITCH

# Gate columns from left to right as (NMOS, PMOS) of the schematic. The
# columns of one chain share diffusion, and the chains stand Act.b apart.
CHAINS = (
    (("XCKN",  "XCKP"),  ("XCKBN", "XCKBP")),
    (("XDN",   "XDP"),),
    (("XMTN",  "XMTP"),),
    (("XMFN1", "XMFP1"), ("XMFN2", "XMFP2")),
    (("XMN",   "XMP"),),
    (("XSTN",  "XSTP"),),
    (("XSFN1", "XSFP1"), ("XSFN2", "XSFP2")),
    (("XSN",   "XSP"),   ("XQN",   "XQP")),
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

    # Put the output chain against the right keep-out, so that the spare
    # width lies where the slave's S wire steps between tracks.
    left = template.activ_keepout
    for chain in CHAINS[:-1]:
        left = place_chain(chain, left) + RULES["Act.b"]
    first = placed[CHAINS[0][0][0]].activ
    last = CHAINS[-1]
    start = _snap(layout.width - template.activ_keepout - (len(last) - 1) * pitch - (first[2] - first[0]))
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
    # highest poly contacts that keep Cnt.e to the Activ bands.
    nmos_top = max(placed[pair[0]].activ[3] for chain in CHAINS for pair in chain)
    pmos_bottom = min(placed[pair[1]].activ[1] for chain in CHAINS for pair in chain)
    track = {1: _snap(nmos_top + RULES["Cnt.e"] + half)}
    track[2] = _snap(track[1] + contact + space)
    track[3] = _snap(track[2] + contact + space)
    track[5] = _snap(pmos_bottom - RULES["Cnt.e"] - half)
    track[4] = _snap((track[3] + track[5]) / 2)

    # ------------------------------------------------------------------
    # Drawing aids
    # ------------------------------------------------------------------

    def line(net, number, start, end):
        y = track[number]
        layout.metal(net, start, y - half, end, y + half)

    def ends(x):
        """Edges of a Metal1 line ending on a contact at x, endcap included."""
        return x - half - endcap, x + half + endcap

    def rise(net, box, number):
        """Extend an NMOS pad up to a track, or a PMOS pad down to it."""
        y = track[number]
        if y > box[3]:
            layout.metal(net, box[0], box[1], box[2], y + half)
        else:
            layout.metal(net, box[0], y - half, box[2], box[3])

    def bridge(net, first, second):
        layout.metal(net, first[0], max(first[1], second[1]), second[2], min(first[3], second[3]))

    def full_column(nmos, pmos):
        box = gate(nmos)
        layout.rect("GatPoly", box[0], placed[nmos].activ[3], box[2], placed[pmos].activ[1])

    def gate_contact(name, number, x=None):
        x = centre(name) if x is None else _snap(x)
        layout.poly_contact(x, track[number])
        return x

    def split_column(nmos, pmos, nmos_track, pmos_track):
        """Carry the NMOS gate up on the column's left and the PMOS gate down on its right."""
        offset = _snap((RULES["Gat.b"] + poly) / 2)
        rising = centre(nmos) - offset
        layout.rect("GatPoly", rising - poly / 2, placed[nmos].activ[3] + RULES["Gat.d"],
                    rising + poly / 2, track[nmos_track] + poly / 2)
        layout.poly_contact(rising, track[nmos_track])
        falling = centre(nmos) + offset
        layout.rect("GatPoly", falling - poly / 2, track[pmos_track] - poly / 2,
                    falling + poly / 2, placed[pmos].activ[1] - RULES["Gat.d"])
        layout.poly_contact(falling, track[pmos_track])
        return rising, falling

    def jumper(net, x, nmos_pads, pmos_pads):
        """Join a net's NMOS and PMOS pads on GatPoly under the clock tracks."""
        layout.rect("GatPoly", x - poly / 2, track[1] - poly / 2, x + poly / 2, track[5] + poly / 2)
        layout.poly_contact(x, track[1])
        layout.poly_contact(x, track[5])
        nmos_top = min(box[3] for box in nmos_pads)
        pmos_bottom = max(box[1] for box in pmos_pads)
        layout.metal(net, x - half - endcap, nmos_top, x + half + endcap, track[1] + half)
        layout.metal(net, x - half - endcap, track[5] - half, x + half + endcap, pmos_bottom)

    def jumper_between(left_edge, right_edge):
        low = left_edge + RULES["Gat.b"] + poly / 2
        high = right_edge - RULES["Gat.b"] - poly / 2
        if high < low - 1e-6:
            raise LayoutError(f"{cell.name}: no room for a jumper between x = {left_edge} and {right_edge}")
        return _snap((low + high) / 2)

    def landings(low, high):
        """Metal2 tracks whose Via1 lands on Metal1 between x = low and high."""
        found = []
        k = math.ceil((low + landing) / METAL2_PITCH - 1e-6)
        while k * METAL2_PITCH + landing <= high + 1e-6:
            found.append(_snap(k * METAL2_PITCH))
            k += 1
        if len(found) < 2:
            raise LayoutError(f"{cell.name}: fewer than two Metal2 tracks land between x = {low:.3f} and {high:.3f}")
        return found[:2]

    def pin_bar(net, number, low, high, contact_x=None):
        """A pin on a track, wide enough for a Via1 on two Metal2 tracks."""
        tracks = landings(low, high)
        left, right = tracks[0] - landing, tracks[1] + landing
        if contact_x is not None:
            left, right = min(left, ends(contact_x)[0]), max(right, ends(contact_x)[1])
        y = track[number]
        layout.metal(net, _snap(left), y - landing, _snap(right), y + landing)
        layout.label(net, tracks[0], y)

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    for name, side in (("XCKN", RIGHT), ("XDN", LEFT), ("XMFN2", RIGHT), ("XMN", LEFT),
                       ("XSFN2", RIGHT), ("XSN", RIGHT)):
        box = pad(name, side)
        layout.metal("VSS", box[0], 0, box[2], box[3])
    for name, side in (("XCKP", RIGHT), ("XDP", LEFT), ("XMFP2", RIGHT), ("XMP", LEFT),
                       ("XSFP2", RIGHT), ("XSP", RIGHT)):
        box = pad(name, side)
        layout.metal("VDD", box[0], box[1], box[2], template.height)

    # The stack nodes of the feedback inverters carry no wire, so their
    # pads grow upward until they meet M1.d.
    for name, net in (("XMFN1", "MFN"), ("XMFP1", "MFP"), ("XSFN1", "SFN"), ("XSFP1", "SFP")):
        box = pad(name, RIGHT)
        height = _snap(RULES["M1.d"] / (box[2] - box[0]) + GRID)
        layout.metal(net, box[0], box[1], box[2], max(box[3], box[1] + height))

    # ------------------------------------------------------------------
    # Gate columns
    # ------------------------------------------------------------------

    for nmos, pmos in (("XCKN", "XCKP"), ("XCKBN", "XCKBP"), ("XDN", "XDP"), ("XMFN2", "XMFP2"),
                       ("XMN", "XMP"), ("XSFN2", "XSFP2"), ("XSN", "XSP"), ("XQN", "XQP")):
        full_column(nmos, pmos)

    # split gates, CK on T2 and CKB on T3
    master_gate = split_column("XMTN", "XMTP", 3, 2)
    split_column("XMFN1", "XMFP1", 2, 3)
    slave_gate = split_column("XSTN", "XSTP", 2, 3)
    slave_feedback = split_column("XSFN1", "XSFP1", 3, 2)

    # ------------------------------------------------------------------
    # Clocks
    # ------------------------------------------------------------------

    # CK drains joined along the left edge
    ck_nmos, ck_pmos = pad("XCKN", LEFT), pad("XCKP", LEFT)
    layout.metal("CK", ck_nmos[0], ck_nmos[1], ck_nmos[2], ck_pmos[3])
    line("CK", 2, ck_nmos[0], ends(slave_feedback[1])[1])

    # CKB joins its drains through the CK inverter's gate, since CK on T2
    # runs between the NMOS drain on T1 and the PMOS drain on T3.
    ckb_x = gate_contact("XCKN", 1, gate("XCKN")[2] - poly / 2)
    gate_contact("XCKN", 3, ckb_x)
    ckb_nmos, ckb_pmos = pad("XCKBN", RIGHT), pad("XCKBP", RIGHT)
    rise("CKB", ckb_nmos, 1)
    rise("CKB", ckb_pmos, 3)
    line("CKB", 1, ends(ckb_x)[0], ckb_nmos[2])
    line("CKB", 3, ends(ckb_x)[0], ends(slave_feedback[0])[1])

    # CLK pin
    clk_x = gate_contact("XCKBN", 4, gate("XCKBN")[0] + poly / 2)
    pin_bar("CLK", 4, ck_nmos[2] + space, ckb_pmos[0] - space, clk_x)

    # ------------------------------------------------------------------
    # Input inverter and master gate
    # ------------------------------------------------------------------

    d_x = gate_contact("XDN", 4)
    pin_bar("D", 4, ckb_pmos[2] + space, pad("XMTP", RIGHT)[0] - space, d_x)

    db_nmos = (pad("XDN", RIGHT), pad("XMTN", LEFT))
    db_pmos = (pad("XDP", RIGHT), pad("XMTP", LEFT))
    bridge("DB", *db_nmos)
    bridge("DB", *db_pmos)
    jumper("DB", jumper_between(gate("XDN")[2], master_gate[0] - poly / 2), db_nmos, db_pmos)

    # ------------------------------------------------------------------
    # Master latch
    # ------------------------------------------------------------------

    # M joins its halves through the master inverter's gate
    m_x = gate_contact("XMN", 1, gate("XMN")[0] + poly / 2)
    gate_contact("XMN", 4, m_x)
    m_nmos, m_pmos = pad("XMTN", RIGHT), pad("XMTP", RIGHT)
    bridge("M", m_nmos, pad("XMFN1", LEFT))
    bridge("M", m_pmos, pad("XMFP1", LEFT))
    rise("M", m_nmos, 1)
    rise("M", m_pmos, 4)
    line("M", 1, m_nmos[0], ends(m_x)[1])
    line("M", 4, m_pmos[0], ends(m_x)[1])

    # MB on a jumper, and on T5 to the feedback gate
    mb_nmos = (pad("XMN", RIGHT), pad("XSTN", LEFT))
    mb_pmos = (pad("XMP", RIGHT), pad("XSTP", LEFT))
    bridge("MB", *mb_nmos)
    bridge("MB", *mb_pmos)
    mb_x = jumper_between(gate("XMN")[2], slave_gate[0] - poly / 2)
    jumper("MB", mb_x, mb_nmos, mb_pmos)
    feedback_x = gate_contact("XMFN2", 5)
    line("MB", 5, ends(feedback_x)[0], ends(mb_x)[1])

    # ------------------------------------------------------------------
    # Slave latch
    # ------------------------------------------------------------------

    # S joins its halves through the slave inverter's gate. The NMOS half
    # steps from T1 to T2 before the SB drain, which rises to T1.
    s_x = gate_contact("XSN", 2)
    gate_contact("XSN", 4)
    s_nmos, s_pmos = pad("XSTN", RIGHT), pad("XSTP", RIGHT)
    sb_nmos, sb_pmos = pad("XSN", LEFT), pad("XSP", LEFT)
    bridge("S", s_nmos, pad("XSFN1", LEFT))
    bridge("S", s_pmos, pad("XSFP1", LEFT))
    rise("S", s_nmos, 1)
    rise("S", s_pmos, 4)
    step = sb_nmos[0] - space
    line("S", 1, s_nmos[0], step)
    layout.metal("S", step - contact, track[1] - half, step, track[2] + half)
    line("S", 2, step - contact, ends(s_x)[1])
    line("S", 4, s_pmos[0], ends(s_x)[1])

    # SB joins its halves through the output inverter's gate
    sb_x = gate_contact("XQN", 1, gate("XQN")[0] + poly / 2)
    gate_contact("XQN", 5, sb_x)
    feedback_x = gate_contact("XSFN2", 5)
    rise("SB", sb_nmos, 1)
    rise("SB", sb_pmos, 5)
    line("SB", 1, sb_nmos[0], ends(sb_x)[1])
    line("SB", 5, ends(feedback_x)[0], ends(sb_x)[1])

    # Q drains joined along the right edge, pin reaching back on T3
    q_nmos, q_pmos = pad("XQN", RIGHT), pad("XQP", RIGHT)
    layout.metal("Q", q_nmos[0], q_nmos[1], q_nmos[2], q_pmos[3])
    pin_bar("Q", 3, ends(s_x)[1] + space, q_nmos[2])

    return layout.finish(cell.ports)
