# ----------------------------------------------------------------------
# dff.py  Master-slave D flip-flop with transmission gates
# ----------------------------------------------------------------------

import math

from idsel.cells.chains import LEFT, RIGHT, Chains, snap
from idsel.kit import RULES
from idsel.layout import LayoutError
from idsel.template import METAL2_PITCH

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


def draw(cell, run_folder):
    chains = Chains(cell, [name for chain in CHAINS for pair in chain for name in pair], run_folder)
    layout, track = chains.layout, chains.track
    contact, half, space, poly = chains.contact, chains.half, chains.space, chains.poly
    narrow, landing = chains.narrow, chains.landing
    pad, gate, ends = chains.pad, chains.gate, chains.ends

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    # Put the output chain as far right as its Q drain can stand centred on
    # a Metal2 track, so that the router lands Via1 anywhere on the Q strip.
    # CK runs on T2 and CKB on T4, or on T5 at the left, so that T3 between
    # them carries the pins, M and S.
    q_track = chains.place_rows(CHAINS)

    # ------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------

    def landings(low, high):
        """Metal2 tracks whose Via1 lands on Metal1 between x = low and high."""
        found = []
        k = math.ceil((low + landing) / METAL2_PITCH - 1e-6)
        while k * METAL2_PITCH + landing <= high + 1e-6:
            found.append(snap(k * METAL2_PITCH))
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
        layout.metal(net, snap(left), y - landing, snap(right), y + landing)
        layout.label(net, tracks[0], y)
        return snap(left), snap(right)

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    for name, side in (("XCKN", RIGHT), ("XDN", LEFT), ("XMFN2", RIGHT), ("XMN", LEFT),
                       ("XSFN2", RIGHT), ("XSN", RIGHT)):
        chains.rail_pad("VSS", pad(name, side))
    for name, side in (("XCKP", RIGHT), ("XDP", LEFT), ("XMFP2", RIGHT), ("XMP", LEFT),
                       ("XSFP2", RIGHT), ("XSP", RIGHT)):
        chains.rail_pad("VDD", pad(name, side))

    # stack nodes of the feedback inverters
    for name, net in (("XMFN1", "MFN"), ("XMFP1", "MFP"), ("XSFN1", "SFN"), ("XSFP1", "SFP")):
        chains.stack_node(net, pad(name, RIGHT))

    # ------------------------------------------------------------------
    # Gate columns
    # ------------------------------------------------------------------

    for nmos, pmos in (("XCKBN", "XCKBP"), ("XDN", "XDP"), ("XMFN2", "XMFP2"),
                       ("XMN", "XMP"), ("XSFN2", "XSFP2"), ("XSN", "XSP")):
        chains.full_column(nmos, pmos)

    # The CK and Q drain strips run beside the gates that drive them, so
    # those two gates cross the gap on a neck along their far edge.
    chains.narrow_column("XCKN", "XCKP", RIGHT)
    chains.narrow_column("XQN", "XQP", LEFT)

    # split gates, CK on T2 and CKB on T4
    master_gate = chains.split_column("XMTN", "XMTP", 4, 2)
    master_feedback = chains.split_column("XMFN1", "XMFP1", 2, 4)
    slave_gate = chains.split_column("XSTN", "XSTP", 2, 4)
    slave_feedback = chains.split_column("XSFN1", "XSFP1", 4, 2)

    # ------------------------------------------------------------------
    # Clocks
    # ------------------------------------------------------------------

    # CKB's NMOS drain crosses CK on a GatPoly bar just right of its pad,
    # so that the CKB stub on T1 runs under CK for the shortest length.
    # CKB keeps to T5, away from CK, until the DB jumper takes T5, and
    # steps down to T4 there.
    ck_nmos, ck_pmos = pad("XCKN", LEFT), pad("XCKP", LEFT)
    ckb_nmos, ckb_pmos = pad("XCKBN", RIGHT), pad("XCKBP", RIGHT)
    ckb_crossing = snap(gate("XCKBN")[2] + RULES["Gat.b"] + poly / 2)
    if ckb_crossing + poly / 2 + RULES["Gat.b"] > gate("XDN")[0] + 1e-6:
        raise LayoutError(f"{cell.name}: no room for the CKB crossing between x = "
                          f"{gate('XCKBN')[2]} and {gate('XDN')[0]}")
    chains.crossing(ckb_crossing, 1, 5)
    layout.metal("CKB", ckb_nmos[2] - contact, ckb_nmos[3], ckb_nmos[2], track[1] + half)
    chains.line("CKB", 1, ckb_nmos[2] - contact, ends(ckb_crossing)[1])
    chains.rise("CKB", ckb_pmos, 5)
    ckb_x = chains.gate_contact("XCKN", 5, gate("XCKN")[2] - narrow / 2)
    db_x = chains.jumper_between(gate("XDN")[2], min(gate("XMTN")[0], master_gate[0] - poly / 2))
    step = snap(ends(db_x)[0] - space)
    chains.line("CKB", 5, ends(ckb_x)[0], step)
    layout.metal("CKB", step - contact, track[4] - half, step, track[5] + half)
    chains.line("CKB", 4, step - contact, ends(slave_feedback[0])[1])

    # CLK and D pins between the clocks
    clk_x = chains.gate_contact("XCKBN", 3, gate("XCKBN")[0] + poly / 2)
    clk_bar = pin_bar("CLK", 3, ck_nmos[2] + space, ckb_pmos[0] - space, clk_x)
    d_x = chains.gate_contact("XDN", 3)
    d_bar = pin_bar("D", 3, ends(ckb_crossing)[1] + space, pad("XMTP", RIGHT)[0] - space, d_x)

    # CK drains joined along the left edge. Between the two pins, CK lifts
    # off T2 to midway between the CKB stub on T1 and CKB on T5.
    layout.metal("CK", ck_nmos[0], ck_nmos[1], ck_nmos[2], ck_pmos[3])
    lift = (clk_bar[1] + space, ends(ckb_crossing)[1] + contact)
    if lift[1] > d_bar[0] - space + 1e-6:
        raise LayoutError(f"{cell.name}: no room to lift CK between the CLK and D pins")
    lifted = snap((track[1] + track[5]) / 2)
    chains.line("CK", 2, ck_nmos[0], lift[0] + contact)
    layout.metal("CK", lift[0], track[2] - half, lift[0] + contact, lifted + half)
    layout.metal("CK", lift[0], lifted - half, lift[1], lifted + half)
    layout.metal("CK", lift[1] - contact, track[2] - half, lift[1], lifted + half)
    chains.line("CK", 2, lift[1] - contact, ends(slave_feedback[1])[1])

    # ------------------------------------------------------------------
    # Latch nodes
    # ------------------------------------------------------------------

    def latch_node(net, gate_column, feedback_column, gate_split, feedback_split, inverter):
        """Cross the clocks on a jumper beside the node's drains, and run on T3 between them to
        the inverter's gate, whose contact is returned."""
        nmos, pmos = pad(gate_column[0], RIGHT), pad(gate_column[1], RIGHT)
        chains.bridge(net, nmos, pad(feedback_column[0], LEFT))
        chains.bridge(net, pmos, pad(feedback_column[1], LEFT))
        x = chains.jumper_between(max(gate(gate_column[0])[2], gate_split[1] + poly / 2),
                                  min(gate(feedback_column[0])[0], feedback_split[0] - poly / 2))
        chains.crossing(x, 1, 3, 5)
        chains.rise(net, nmos, 1)
        chains.rise(net, pmos, 5)
        chains.line(net, 1, nmos[0], ends(x)[1])
        chains.line(net, 5, pmos[0], ends(x)[1])
        inverter_x = chains.gate_contact(inverter, 3)
        chains.line(net, 3, ends(x)[0], ends(inverter_x)[1])
        return inverter_x

    # ------------------------------------------------------------------
    # Input inverter and master latch
    # ------------------------------------------------------------------

    chains.join_gap("DB", ("XDN", "XDP"), ("XMTN", "XMTP"), db_x)
    latch_node("M", ("XMTN", "XMTP"), ("XMFN1", "XMFP1"), master_gate, master_feedback, "XMN")

    # MB on a jumper, and on T1 to the feedback gate
    mb_x = chains.jumper_between(gate("XMN")[2], min(gate("XSTN")[0], slave_gate[0] - poly / 2))
    chains.join_gap("MB", ("XMN", "XMP"), ("XSTN", "XSTP"), mb_x)
    feedback_x = chains.gate_contact("XMFN2", 1)
    chains.line("MB", 1, ends(feedback_x)[0], ends(mb_x)[1])

    # ------------------------------------------------------------------
    # Slave latch
    # ------------------------------------------------------------------

    s_x = latch_node("S", ("XSTN", "XSTP"), ("XSFN1", "XSFP1"), slave_gate, slave_feedback, "XSN")

    # SB joins its halves through the output inverter's gate
    sb_nmos, sb_pmos = pad("XSN", LEFT), pad("XSP", LEFT)
    sb_x = chains.gate_contact("XQN", 1, gate("XQN")[0] + poly / 2)
    chains.gate_contact("XQN", 5, sb_x)
    feedback_x = chains.gate_contact("XSFN2", 5)
    chains.rise("SB", sb_nmos, 1)
    chains.rise("SB", sb_pmos, 5)
    chains.line("SB", 1, sb_nmos[0], ends(sb_x)[1])
    chains.line("SB", 5, ends(feedback_x)[0], ends(sb_x)[1])

    # Q drains joined by a strip centred on a Metal2 track, pin reaching
    # back on T3 to the track before it
    chains.centred_strip("Q", pad("XQN", RIGHT), pad("XQP", RIGHT), q_track)
    pin_bar("Q", 3, ends(s_x)[1] + space, snap(q_track + landing))

    return layout.finish(cell.ports)
