# ----------------------------------------------------------------------
# selff.py  2:1 SEL flip-flop with steered clocks
# ----------------------------------------------------------------------

import math
from collections import defaultdict

from idsel.cells.chains import LEFT, RIGHT, Chains, snap
from idsel.kit import RULES
from idsel.layout import LayoutError
from idsel.template import GRID, METAL2_PITCH

# Diffusion chains from left to right. Each row reads pad, gate, pad and so
# on along the chain. The chains of the steering region stand their PMOS,
# all 1.00 um wide, on the top edge of the PMOS band, so that the gap there
# holds seven tracks.
CHAINS = (
    # name          NMOS                PMOS                NMOS row                               PMOS row
    ("clock",       ("XCKN",),          ("XCKP",),          ("CK", "CKB", "VSS", "CKB", "CK", "CKB", "VSS"),
                                                            ("CK", "CKB", "VDD", "CKB", "CK", "CKB", "VDD")),
    ("clock_bar",   ("XCKBN",),         ("XCKBP",),         ("CKB", "CLK", "VSS", "CLK", "CKB"),   ("CKB", "CLK", "VDD", "CLK", "CKB")),
    ("input_0",     ("XD0N",),          ("XD0P",),          ("VSS", "D0", "D0B"),                  ("VDD", "D0", "D0B")),
    ("gate_0",      ("XM0N",),          ("XM0P",),          ("D0B", "G0", "M"),                    ("D0B", "G0B", "M")),
    ("steer_0b",    ("XG0BN",),         ("XG0BP",),         ("CK", "G0", "G0B"),                   ("VDD", "G0", "G0B")),
    ("steer_0",     ("XG0R",),          ("XG0P",),          ("VSS", "S", "G0"),                    ("CKB", "S", "G0")),
    ("pass_0",      ("XG0N",),          (),                 ("G0", "SB", "CKB"),                   ()),
    ("select",      ("XSBN",),          ("XSBP",),          ("SB", "S", "VSS"),                    ("SB", "S", "VDD")),
    ("steer_1b",    ("XG1N",),          ("XG1R",),          ("CK", "S", "G1B"),                    ("VDD", "S", "G1B")),
    ("pass_1",      ("XG1C",),          ("XG1P",),          ("CKB", "S", "G1"),                    ("G1B", "SB", "CK")),
    ("steer_1",     ("XG1BN",),         ("XG1BP",),         ("G1", "G1B", "VSS"),                  ("G1", "G1B", "CKB")),
    ("gate_1",      ("XM1N",),          ("XM1P",),          ("M", "G1", "D1B"),                    ("M", "G1B", "D1B")),
    ("input_1",     ("XD1N",),          ("XD1P",),          ("D1B", "D1", "VSS"),                  ("D1B", "D1", "VDD")),
    ("master_fb",   ("XMFN1", "XMFN2"), ("XMFP1", "XMFP2"), ("M", "CK", "MFN", "MB", "VSS"),       ("M", "CKB", "MFP", "MB", "VDD")),
    ("master",      ("XMN",),           ("XMP",),           ("VSS", "M", "MB"),                    ("VDD", "M", "MB")),
    ("slave_gate",  ("XSTN",),          ("XSTP",),          ("MB", "CK", "SL"),                    ("MB", "CKB", "SL")),
    ("slave_fb",    ("XSFN1", "XSFN2"), ("XSFP1", "XSFP2"), ("SL", "CKB", "SFN", "SLB", "VSS"),    ("SL", "CK", "SFP", "SLB", "VDD")),
    ("output",      ("XSN", "XQN"),     ("XSP", "XQP"),     ("SLB", "SL", "VSS", "SLB", "Q"),      ("SLB", "SL", "VDD", "SLB", "Q")),
)

# Regions of the cell and the track of each net in them. CK keeps to T2,
# and CKB runs three or four tracks above it. In the steering region S
# takes T1 above the NMOS pads, which carry both clocks, G0B and G1B run
# beside CK and G0 and G1 beside CKB, and M lies between each steered pair.
# The latches take CK on T2 and CKB on T5, and CKB steps down to T4 for
# the slave feedback, whose NMOS clock lies on the higher track: there a
# contact on T5 would come within Gat.b of the PMOS gate.
REGIONS = {
    "clock":     ("clock", "clock_bar", "input_0"),
    "steering":  ("gate_0", "steer_0b", "steer_0", "pass_0", "select", "steer_1b", "pass_1", "steer_1",
                  "gate_1"),
    "input":     ("input_1",),
    "latch":     ("master_fb", "master", "slave_gate"),
    "slave":     ("slave_fb", "output"),
}
TRACKS = {
    "clock":     {"CK": 2, "CLK": 3, "D0": 3, "CKB": 5},
    "steering":  {"S": 1, "CK": 2, "G0B": 3, "G1B": 3, "M": 4, "G0": 5, "G1": 5, "CKB": 6, "SB": 7},
    "input":     {"CK": 2, "D1": 3, "M": 4, "CKB": 5},
    "latch":     {"MB": 1, "CK": 2, "M": 3, "CKB": 5},
    "slave":     {"SLB": 1, "CK": 2, "SL": 3, "CKB": 4},
}
TOP_REGION = "steering"

# GatPoly jumpers in the gap after each chain, from left to right. A
# jumper joins the net's pads that face the gap and lands on the net's
# track, or on the tracks given. A jog steps a net from one track to another
# on Metal1 between regions, over the jumper before it.
JUMPERS = {
    "clock":      (("CKB", (5,)),),
    "clock_bar":  (("CKB", None),),
    "input_0":    (("D0B", ()), ("CKB", "jog", 5, 6)),
    "gate_0":     (("M", None), ("CK", None)),
    "steer_0b":   (("G0B", None), ("CKB", None)),
    "steer_0":    (("G0", None),),
    "pass_0":     (("CKB", None), ("SB", None)),
    "select":     (("CK", None),),
    "steer_1b":   (("G1B", None), ("CKB", None)),
    "pass_1":     (("CK", None), ("G1", None)),
    "steer_1":    (("CKB", None), ("M", None)),
    "gate_1":     (("D1B", ()), ("CKB", "jog", 6, 5)),
    "input_1":    (("M", (4, 3)),),
    "master":     (("MB", None),),
    "slave_gate": (("SL", None), ("CKB", "jog", 5, 4)),
    "slave_fb":   (("SLB", None),),
}

# The CK inverter's gates cross the gap on necks along the edge away from
# their CK drain, by (device, finger), and join on a GatPoly bar that runs
# into CKB's first jumper at its contact on T5. The bar stands as high as
# Gat.b to the PMOS gate ends allows.
NECKS = {("XCKN", 0): RIGHT, ("XCKN", 1): LEFT, ("XCKN", 2): RIGHT}
NECK_BAR = 5

# Gate contacts off the gate's centre, by (device, finger). The output
# gate's contact moves away from the Q strip to keep M1.b.
GATE_OFFSETS = {("XQN", 0): -0.075}

# Pads whose Metal1 crosses the whole gap where no other net's track runs,
# by (device, pad), with the tracks they join. The CK inverter's drains are
# joined on T1, far under the GatPoly bar, and CK leaves on T2 from its
# inner drain, so that it crosses one gate neck only.
STRIPS = {("XCKN", 0): (1,), ("XCKN", 2): (1, 2), ("XQN", 1): ()}

# Stack nodes of the clocked inverters, which carry no wire
FLOATING = ("MFN", "MFP", "SFN", "SFP")

# Input pins, each on its net's track over two Metal2 tracks
PINS = {"CLK": "clock_bar", "D0": "input_0", "S": "select", "D1": "input_1"}


def _region(chain):
    for region, chains in REGIONS.items():
        if chain in chains:
            return region
    raise LayoutError(f"chain {chain} lies in no region")


def _track(net, chain):
    table = TRACKS[_region(chain)]
    if net not in table:
        raise LayoutError(f"net {net} has no track in the {_region(chain)} region")
    return table[net]


def draw(cell, run_folder):
    chains = Chains(cell, [name for chain in CHAINS for row in (chain[1], chain[2]) for name in row], run_folder)
    layout, template, devices, gds = chains.layout, chains.template, chains.devices, chains.gds
    placed, track, neck = chains.placed, chains.track, chains.neck
    contact, half, space, poly = chains.contact, chains.half, chains.space, chains.poly
    narrow, landing, pitch = chains.narrow, chains.landing, chains.pitch
    pin_half = RULES["V1.a"] / 2 + RULES["V1.c"]
    reach    = snap(half + chains.endcap)
    spacing  = snap(poly + RULES["Gat.b"])

    # Magic draws each source and drain pad 0.02 um inside its Activ, so a
    # jumper stands far enough from a chain for its contact to keep M1.b to
    # a foreign pad.
    inset = 0.02
    side  = snap(max(reach + space - inset, poly / 2 + RULES["Gat.d"]))

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    def width_of(row):
        columns = sum(devices[name].fingers for name in row)
        return (columns - 1) * pitch + template.gate_length + 2 * (RULES["Cnt.f"] + contact + RULES["Cnt.c"])

    def place_chain(chain, left):
        name, nmos, pmos = chain[:3]
        top = _region(name) == TOP_REGION
        for row, bottom in ((nmos, lambda d: template.nmos_bottom),
                            (pmos, lambda d: snap(template.pmos_top - d.finger_width) if top
                             else template.pmos_bottom)):
            x = left
            for device in row:
                placed[device] = layout.place(gds[devices[device]], snap(x), bottom(devices[device]))
                x += devices[device].fingers * pitch
        return snap(left + max(width_of(nmos) if nmos else 0, width_of(pmos) if pmos else 0))

    # A gap holds its jumpers at the GatPoly pitch, each far enough from
    # both chains for Cnt.e and for M1.b to a foreign pad.
    def gap_after(chain):
        count = len([entry for entry in JUMPERS.get(chain[0], ()) if entry[1] != "jog"])
        if not count:
            return RULES["Act.b"]
        return snap(2 * side + (count - 1) * spacing)

    left = template.activ_keepout
    ends = {}
    for chain in CHAINS[:-1]:
        right = place_chain(chain, left)
        ends[chain[0]] = (left, right)
        left = snap(right + gap_after(chain))

    # Output chain as far right as its Q drain can stand centred on a
    # Metal2 track
    last = CHAINS[-1]
    q_track = chains.output_track()
    start = snap(q_track + RULES["Cnt.c"] + half - width_of(last[1]))
    if start < left - 1e-6:
        need = math.ceil((left - start) / METAL2_PITCH + cell.sites - 1e-6)
        raise LayoutError(f"{cell.name}: {cell.sites} sites are too narrow, the chains need {need}")
    ends[last[0]] = (start, place_chain(last, start))

    layout.template_bands()
    layout.rails()

    nmos_top = template.nmos_bottom + max(devices[n].finger_width for c in CHAINS for n in c[1])
    track[1] = snap(nmos_top + RULES["Cnt.e"] + half)
    step = snap(space + half + pin_half)
    for number in range(2, 8):
        track[number] = snap(track[number - 1] + step)
    if track[5] + half + RULES["Cnt.e"] > template.pmos_bottom + 1e-6:
        raise LayoutError(f"{cell.name}: T5 at y = {track[5]} is too close to the PMOS row")

    # ------------------------------------------------------------------
    # Chain geometry
    # ------------------------------------------------------------------

    def row_items(chain, which):
        """(device, finger) of each column, and the pad and gate nets, of one row."""
        row, sequence = chain[1 + which], chain[3 + which]
        fingers = [(name, finger) for name in row for finger in range(devices[name].fingers)]
        pads, gates = sequence[0::2], sequence[1::2]
        if row and (len(gates) != len(fingers) or len(pads) != len(fingers) + 1):
            raise LayoutError(f"{cell.name}: chain {chain[0]} row does not match its devices")
        return fingers, pads, gates

    def pad_box(chain, which, index):
        fingers, _, _ = row_items(chain, which)
        if index < len(fingers):
            name, finger = fingers[index]
            return placed[name].pads[finger]
        name, finger = fingers[-1]
        return placed[name].pads[finger + 1]

    def centre(box):
        return snap((box[0] + box[2]) / 2)

    # ------------------------------------------------------------------
    # Track terminals
    # ------------------------------------------------------------------

    # Every contact or strip on a track, by net, track and region
    terminals = defaultdict(list)

    def terminal(net, number, x, region):
        terminals[(net, number, region)].append(snap(x))

    def poly_contact(x, y):
        layout.poly_contact(snap(x), snap(y))

    # ------------------------------------------------------------------
    # Pads
    # ------------------------------------------------------------------

    def pad_names(fingers, index):
        """(device, pad) names of a row's pad, two where devices share it."""
        found = []
        for column, (device, finger) in enumerate(fingers):
            if column == index:
                found.append((device, finger))
            if column + 1 == index:
                found.append((device, finger + 1))
        return found

    strip_pads = []
    for chain in CHAINS:
        for which in (0, 1):
            fingers, pads, _ = row_items(chain, which)
            if not fingers:
                continue
            for index, net in enumerate(pads):
                box = pad_box(chain, which, index)
                if net in ("VSS", "VDD"):
                    chains.rail_pad(net, box)
                elif net in FLOATING:
                    chains.stack_node(net, box)
                else:
                    layout.metal(net, *box)
                for device, pad in pad_names(fingers, index):
                    if (device, pad) in STRIPS and which == 0:
                        strip_pads.append((net, box, pad_box(chain, 1, index), STRIPS[(device, pad)],
                                           _region(chain[0])))

    # ------------------------------------------------------------------
    # Gate columns
    # ------------------------------------------------------------------

    def crossing(x, nmos_box, pmos_box, nmos_net, pmos_net, nmos_track, pmos_track, region):
        """NMOS stub left of the centre rising to the higher track, PMOS stub right falling to the lower.

        Each passes the other's track on a neck along its outer edge."""
        low, high = nmos_box[3] + RULES["Gat.d"], pmos_box[1] - RULES["Gat.d"]
        rising, falling = chains.stubs(x, low, high, nmos_track, pmos_track)
        terminal(nmos_net, nmos_track, rising, region)
        terminal(pmos_net, pmos_track, falling, region)

    necks = []
    for chain in CHAINS:
        nmos_fingers, _, nmos_gates = row_items(chain, 0)
        pmos_fingers, _, pmos_gates = row_items(chain, 1)
        columns = max(len(nmos_fingers), len(pmos_fingers))
        for column in range(columns):
            nmos = nmos_fingers[column] if nmos_fingers else None
            pmos = pmos_fingers[column] if pmos_fingers else None
            nmos_box = placed[nmos[0]].gates[nmos[1]] if nmos else None
            pmos_box = placed[pmos[0]].gates[pmos[1]] if pmos else None
            box = nmos_box or pmos_box
            key = nmos or pmos
            x = snap((box[0] + box[2]) / 2 + GATE_OFFSETS.get(key, 0.0))
            nmos_net = nmos_gates[column] if nmos else None
            pmos_net = pmos_gates[column] if pmos else None
            region = _region(chain[0])
            nmos_track = _track(nmos_net, chain[0]) if nmos else None
            pmos_track = _track(pmos_net, chain[0]) if pmos else None

            if key in NECKS:
                edge = box[0] + narrow / 2 if NECKS[key] == LEFT else box[2] - narrow / 2
                neck(edge, nmos_box[3], pmos_box[1])
                necks.append(snap(edge))
                continue

            if nmos and pmos and nmos_net == pmos_net:
                layout.rect("GatPoly", box[0], nmos_box[3], box[2], pmos_box[1])
                poly_contact(x, track[nmos_track])
                terminal(nmos_net, nmos_track, x, region)
                continue

            if nmos and pmos and nmos_track > pmos_track:
                crossing(x, nmos_box, pmos_box, nmos_net, pmos_net, nmos_track, pmos_track, region)
                continue

            if nmos:
                y = track[nmos_track]
                layout.rect("GatPoly", box[0], nmos_box[3], box[2], snap(y + poly / 2))
                poly_contact(x, y)
                terminal(nmos_net, nmos_track, x, region)
            if pmos:
                y = track[pmos_track]
                layout.rect("GatPoly", box[0], snap(y - poly / 2), box[2], pmos_box[1])
                poly_contact(x, y)
                terminal(pmos_net, pmos_track, x, region)

    # ------------------------------------------------------------------
    # Gaps between chains
    # ------------------------------------------------------------------

    jumpers = {}
    for index, chain in enumerate(CHAINS[:-1]):
        following = CHAINS[index + 1]
        left_end = ends[chain[0]][1]
        facing = {}
        for which in (0, 1):
            _, pads, _ = row_items(chain, which)
            _, next_pads, _ = row_items(following, which)
            facing[which] = (pads[-1] if pads else None, next_pads[0] if next_pads else None)

        position = -1
        for entry in JUMPERS.get(chain[0], ()):
            if entry[1] != "jog":
                position += 1
            x = snap(left_end + side + max(position, 0) * spacing)
            net = entry[0]
            if entry[1] == "jog":
                first, second = track[entry[2]], track[entry[3]]
                layout.metal(net, snap(x - half), snap(min(first, second) - half),
                             snap(x + half), snap(max(first, second) + half))
                terminal(net, entry[2], x, _region(chain[0]))
                terminal(net, entry[3], x, _region(following[0]))
                continue
            levels = []
            for which in (0, 1):
                first, second = facing[which]
                boxes = []
                if first == net:
                    _, pads, _ = row_items(chain, which)
                    boxes.append(pad_box(chain, which, len(pads) - 1))
                if second == net:
                    boxes.append(pad_box(following, which, 0))
                if not boxes:
                    continue
                bottom, top = max(b[1] for b in boxes), min(b[3] for b in boxes)
                y = snap((bottom + top) / 2)
                west = min([b[0] for b in boxes] + [x - reach])
                east = max([b[2] for b in boxes] + [x + reach])
                layout.metal(net, snap(west), snap(y - half), snap(east), snap(y + half))
                levels.append(y)
            numbers = (_track(net, following[0]),) if entry[1] is None else entry[1]
            regions = (_region(following[0]),) if len(numbers) < 2 else (_region(chain[0]), _region(following[0]))
            for number, region in zip(numbers, regions):
                levels.append(track[number])
                terminal(net, number, x, region)
            for y in levels:
                poly_contact(x, y)
            neck(x, min(levels), max(levels))
            levels.sort()
            for low, high in zip(levels, levels[1:]):
                if high - low < poly + RULES["Gat.b"]:
                    layout.rect("GatPoly", snap(x - poly / 2), snap(low), snap(x + poly / 2), snap(high))
            jumpers.setdefault(net, []).append(x)

    # ------------------------------------------------------------------
    # Special pads
    # ------------------------------------------------------------------

    # The CK inverter's gate necks join CKB's first jumper on a bar
    pmos_bottom = min(placed[name].activ[1] for chain in CHAINS if _region(chain[0]) == "clock" for name in chain[2])
    bar = snap(min(track[NECK_BAR], pmos_bottom - RULES["Gat.c"] - RULES["Gat.b"] - narrow / 2))
    layout.rect("GatPoly", snap(min(necks) - narrow / 2), snap(bar - narrow / 2),
                snap(jumpers["CKB"][0] + narrow / 2), snap(bar + narrow / 2))

    # CK's outer drain at the left edge, and the Q drains at the right, are
    # strips across the gap, the Q strip centred on a Metal2 track.
    strips = []
    for net, nmos_box, pmos_box, numbers, region in strip_pads:
        west, east = nmos_box[0], nmos_box[2]
        if net == "Q":
            west, east = chains.centred_strip(net, nmos_box, pmos_box, q_track)
        else:
            layout.metal(net, west, nmos_box[1], east, pmos_box[3])
        strips.append((west, east, net))
        for number in numbers:
            terminal(net, number, centre(nmos_box), region)

    # ------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------

    # A net's line on a track runs from its first terminal to its last, on
    # across regions that keep the net on that track, and ends where one
    # moves it. A line of one contact grows to M1.d.
    shortest = snap(RULES["M1.d"] / contact + GRID)
    lines = defaultdict(list)
    order = list(REGIONS)

    def joined(net, number, first, second):
        if first == second:
            return True
        low, high = sorted((order.index(first), order.index(second)))
        return all(TRACKS[region].get(net) == number for region in order[low:high + 1])

    segments = defaultdict(list)
    for (net, number, region), xs in terminals.items():
        segments[(net, number)].extend((x, region) for x in xs)
    for (net, number), found in segments.items():
        found.sort()
        runs = [[found[0]]]
        for point in found[1:]:
            if joined(net, number, runs[-1][-1][1], point[1]):
                runs[-1].append(point)
            else:
                runs.append([point])
        for run in runs:
            west, east = run[0][0] - reach, run[-1][0] + reach
            if east - west < shortest:
                middle = (west + east) / 2
                west, east = middle - shortest / 2, middle + shortest / 2
            lines[number].append([snap(west), snap(east), net])

    # Strips across the gap stand in every track's way
    blockers = defaultdict(list)
    for number in range(1, 8):
        for west, east, net in strips:
            blockers[number].append([west, east, net])

    # Pins widen a stretch of their line to a Via1 landing on two Metal2
    # tracks, the pair that lengthens the line least.
    for net, chain in PINS.items():
        number = _track(net, chain)
        own = [line for line in lines[number] if line[2] == net]
        if not own:
            raise LayoutError(f"{cell.name}: pin {net} has no line on T{number}")
        line = own[0]
        others = [other for other in lines[number] + blockers[number] if other[2] != net]
        low = max([other[1] + space for other in others if other[1] <= line[0]] + [template.metal1_keepout])
        high = min([other[0] - space for other in others if other[0] >= line[1]]
                   + [layout.width - template.metal1_keepout])
        best = chains.landing_pair(low, high, line[0], line[1])
        if best is None:
            raise LayoutError(f"{cell.name}: pin {net} lands on fewer than two Metal2 tracks on T{number}")
        k, line[0], line[1] = best
        y = track[number]
        layout.metal(net, snap(k * METAL2_PITCH - landing), snap(y - pin_half),
                     snap((k + 1) * METAL2_PITCH + landing), snap(y + pin_half))
        layout.label(net, snap(k * METAL2_PITCH), y)

    # Second Q landing on T5, one Metal2 track left of the strip
    lines[5].append([snap(q_track - METAL2_PITCH - landing), snap(q_track), "Q"])
    layout.metal("Q", snap(q_track - METAL2_PITCH - landing), snap(track[5] - pin_half),
                 snap(q_track), snap(track[5] + pin_half))
    layout.label("Q", q_track, track[5])

    for number, found in lines.items():
        everything = found + blockers[number]
        for index, first in enumerate(everything):
            for second in everything[index + 1:]:
                if first[2] != second[2] and max(first[0], second[0]) - min(first[1], second[1]) < space - 1e-6:
                    raise LayoutError(f"{cell.name}: {first[2]} and {second[2]} meet on T{number} "
                                      f"near x = {max(first[0], second[0]):.3f}")
        for west, east, net in found:
            layout.metal(net, west, snap(track[number] - half), east, snap(track[number] + half))

    return layout.finish(cell.ports)
