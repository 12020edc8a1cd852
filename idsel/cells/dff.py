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

    # Put the output chain as far right as its Q drain can stand centred on
    # a Metal2 track, so that the router lands Via1 anywhere on the Q strip.
    left = template.activ_keepout
    for chain in CHAINS[:-1]:
        left = place_chain(chain, left) + RULES["Act.b"]
    first = placed[CHAINS[0][0][0]].activ
    last = CHAINS[-1]
    drain = RULES["Cnt.c"] + half
    q_track = _snap(math.floor((layout.width - template.activ_keepout - drain) / METAL2_PITCH + 1e-6)
                    * METAL2_PITCH)
    start = _snap(q_track + drain - (len(last) - 1) * pitch - (first[2] - first[0]))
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
    # highest poly contacts that keep Cnt.e to the Activ bands. CK runs on
    # T2 and CKB on T4, or on T5 at the left, so that T3 between them
    # carries the pins, M and S. T3 keeps M1.b to T2 and T4 around a pin's
    # Via1 landing.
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

    def neck(x, bottom, top):
        """GatPoly of the least width, where it only passes under Metal1."""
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

        Where the NMOS track lies higher, the two stubs pass each other and
        the other clock's track. They then stand on the column's left and
        right, and each passes on a neck along its outer edge."""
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

    def crossing(x, *numbers):
        """A GatPoly bar under the tracks with a poly contact on each track named."""
        neck(x, track[min(numbers)], track[max(numbers)])
        for number in numbers:
            layout.poly_contact(x, track[number])

    def jumper(net, x, nmos_pads, pmos_pads):
        """Join a net's NMOS and PMOS pads on GatPoly under the clock tracks."""
        crossing(x, 1, 5)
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
        return _snap(left), _snap(right)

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

    for nmos, pmos in (("XCKBN", "XCKBP"), ("XDN", "XDP"), ("XMFN2", "XMFP2"),
                       ("XMN", "XMP"), ("XSFN2", "XSFP2"), ("XSN", "XSP")):
        full_column(nmos, pmos)

    # The CK and Q drain strips run beside the gates that drive them, so
    # those two gates cross the gap on a neck along their far edge.
    narrow_column("XCKN", "XCKP", RIGHT)
    narrow_column("XQN", "XQP", LEFT)

    # split gates, CK on T2 and CKB on T4
    master_gate = split_column("XMTN", "XMTP", 4, 2)
    master_feedback = split_column("XMFN1", "XMFP1", 2, 4)
    slave_gate = split_column("XSTN", "XSTP", 2, 4)
    slave_feedback = split_column("XSFN1", "XSFP1", 4, 2)

    # ------------------------------------------------------------------
    # Clocks
    # ------------------------------------------------------------------

    # CKB's NMOS drain crosses CK on a GatPoly bar just right of its pad,
    # so that the CKB stub on T1 runs under CK for the shortest length.
    # CKB keeps to T5, away from CK, until the DB jumper takes T5, and
    # steps down to T4 there.
    ck_nmos, ck_pmos = pad("XCKN", LEFT), pad("XCKP", LEFT)
    ckb_nmos, ckb_pmos = pad("XCKBN", RIGHT), pad("XCKBP", RIGHT)
    ckb_crossing = _snap(gate("XCKBN")[2] + RULES["Gat.b"] + poly / 2)
    if ckb_crossing + poly / 2 + RULES["Gat.b"] > gate("XDN")[0] + 1e-6:
        raise LayoutError(f"{cell.name}: no room for the CKB crossing between x = "
                          f"{gate('XCKBN')[2]} and {gate('XDN')[0]}")
    crossing(ckb_crossing, 1, 5)
    layout.metal("CKB", ckb_nmos[2] - contact, ckb_nmos[3], ckb_nmos[2], track[1] + half)
    line("CKB", 1, ckb_nmos[2] - contact, ends(ckb_crossing)[1])
    rise("CKB", ckb_pmos, 5)
    ckb_x = gate_contact("XCKN", 5, gate("XCKN")[2] - narrow / 2)
    db_x = jumper_between(gate("XDN")[2], min(gate("XMTN")[0], master_gate[0] - poly / 2))
    step = _snap(ends(db_x)[0] - space)
    line("CKB", 5, ends(ckb_x)[0], step)
    layout.metal("CKB", step - contact, track[4] - half, step, track[5] + half)
    line("CKB", 4, step - contact, ends(slave_feedback[0])[1])

    # CLK and D pins between the clocks
    clk_x = gate_contact("XCKBN", 3, gate("XCKBN")[0] + poly / 2)
    clk_bar = pin_bar("CLK", 3, ck_nmos[2] + space, ckb_pmos[0] - space, clk_x)
    d_x = gate_contact("XDN", 3)
    d_bar = pin_bar("D", 3, ends(ckb_crossing)[1] + space, pad("XMTP", RIGHT)[0] - space, d_x)

    # CK drains joined along the left edge. Between the two pins, CK lifts
    # off T2 to midway between the CKB stub on T1 and CKB on T5.
    layout.metal("CK", ck_nmos[0], ck_nmos[1], ck_nmos[2], ck_pmos[3])
    lift = (clk_bar[1] + space, ends(ckb_crossing)[1] + contact)
    if lift[1] > d_bar[0] - space + 1e-6:
        raise LayoutError(f"{cell.name}: no room to lift CK between the CLK and D pins")
    lifted = _snap((track[1] + track[5]) / 2)
    line("CK", 2, ck_nmos[0], lift[0] + contact)
    layout.metal("CK", lift[0], track[2] - half, lift[0] + contact, lifted + half)
    layout.metal("CK", lift[0], lifted - half, lift[1], lifted + half)
    layout.metal("CK", lift[1] - contact, track[2] - half, lift[1], lifted + half)
    line("CK", 2, lift[1] - contact, ends(slave_feedback[1])[1])

    # ------------------------------------------------------------------
    # Input inverter and master gate
    # ------------------------------------------------------------------

    db_nmos = (pad("XDN", RIGHT), pad("XMTN", LEFT))
    db_pmos = (pad("XDP", RIGHT), pad("XMTP", LEFT))
    bridge("DB", *db_nmos)
    bridge("DB", *db_pmos)
    jumper("DB", db_x, db_nmos, db_pmos)

    # ------------------------------------------------------------------
    # Master latch
    # ------------------------------------------------------------------

    # M crosses the clocks on a jumper beside its drains and runs on T3
    # between them to the master inverter's gate.
    m_nmos, m_pmos = pad("XMTN", RIGHT), pad("XMTP", RIGHT)
    bridge("M", m_nmos, pad("XMFN1", LEFT))
    bridge("M", m_pmos, pad("XMFP1", LEFT))
    m_jumper = jumper_between(max(gate("XMTN")[2], master_gate[1] + poly / 2),
                              min(gate("XMFN1")[0], master_feedback[0] - poly / 2))
    crossing(m_jumper, 1, 3, 5)
    rise("M", m_nmos, 1)
    rise("M", m_pmos, 5)
    line("M", 1, m_nmos[0], ends(m_jumper)[1])
    line("M", 5, m_pmos[0], ends(m_jumper)[1])
    m_x = gate_contact("XMN", 3)
    line("M", 3, ends(m_jumper)[0], ends(m_x)[1])

    # MB on a jumper, and on T1 to the feedback gate
    mb_nmos = (pad("XMN", RIGHT), pad("XSTN", LEFT))
    mb_pmos = (pad("XMP", RIGHT), pad("XSTP", LEFT))
    bridge("MB", *mb_nmos)
    bridge("MB", *mb_pmos)
    mb_x = jumper_between(gate("XMN")[2], min(gate("XSTN")[0], slave_gate[0] - poly / 2))
    jumper("MB", mb_x, mb_nmos, mb_pmos)
    feedback_x = gate_contact("XMFN2", 1)
    line("MB", 1, ends(feedback_x)[0], ends(mb_x)[1])

    # ------------------------------------------------------------------
    # Slave latch
    # ------------------------------------------------------------------

    # S crosses the clocks on a jumper beside its drains and runs on T3
    # to the slave inverter's gate.
    s_nmos, s_pmos = pad("XSTN", RIGHT), pad("XSTP", RIGHT)
    sb_nmos, sb_pmos = pad("XSN", LEFT), pad("XSP", LEFT)
    bridge("S", s_nmos, pad("XSFN1", LEFT))
    bridge("S", s_pmos, pad("XSFP1", LEFT))
    s_jumper = jumper_between(max(gate("XSTN")[2], slave_gate[1] + poly / 2),
                              min(gate("XSFN1")[0], slave_feedback[0] - poly / 2))
    crossing(s_jumper, 1, 3, 5)
    rise("S", s_nmos, 1)
    rise("S", s_pmos, 5)
    line("S", 1, s_nmos[0], ends(s_jumper)[1])
    line("S", 5, s_pmos[0], ends(s_jumper)[1])
    s_x = gate_contact("XSN", 3)
    line("S", 3, ends(s_jumper)[0], ends(s_x)[1])

    # SB joins its halves through the output inverter's gate
    sb_x = gate_contact("XQN", 1, gate("XQN")[0] + poly / 2)
    gate_contact("XQN", 5, sb_x)
    feedback_x = gate_contact("XSFN2", 5)
    rise("SB", sb_nmos, 1)
    rise("SB", sb_pmos, 5)
    line("SB", 1, sb_nmos[0], ends(sb_x)[1])
    line("SB", 5, ends(feedback_x)[0], ends(sb_x)[1])

    # Q drains joined by a strip centred on a Metal2 track, pin reaching
    # back on T3 to the track before it
    q_nmos, q_pmos = pad("XQN", RIGHT), pad("XQP", RIGHT)
    if abs((q_nmos[0] + q_nmos[2]) / 2 - q_track) > 1e-6:
        raise LayoutError(f"{cell.name}: the Q drain is not centred on the Metal2 track at x = {q_track}")
    layout.metal("Q", _snap(q_track - landing), q_nmos[1], _snap(q_track + landing), q_pmos[3])
    pin_bar("Q", 3, ends(s_x)[1] + space, _snap(q_track + landing))

    return layout.finish(cell.ports)
